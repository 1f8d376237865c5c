# ----------------------------------------------------------------------------
# tables.py: gm/ID tables of the kit's core transistors
# ----------------------------------------------------------------------------

import bisect
import hashlib
import json
import math
import os
import subprocess
import time
import zipfile
from collections import OrderedDict
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
from scipy.optimize import brentq
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from swegm import spice

# ----------------------------------------------------------------------------
# Devices, corners and grid
# ----------------------------------------------------------------------------

FORMAT = 1
FOLDER = Path("build/tables")
KIT = "sky130A"
PACKAGE = Path(__file__).parent

# Sources and templates that build the tables, relative to the package
BUILDERS = ("tables.py", "spice.py", "templates/sweep.spice.j2")

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1),
}

TEMPERATURES = {
    "tt": (27,),
    "ss": (-40, 27, 85),
    "ff": (-40, 27, 85),
    "sf": (-40, 27, 85),
    "fs": (-40, 27, 85),
}

# Every finger of 7 um or wider falls in the kit's widest bin, as do the
# pair, folding sources and cascodes of sh_ota.
FINGER_WIDTH = 10.0

# One contacted diffusion on each side of the finger
CONTACTED_DIFFUSION = 0.29

# Length bins of the kit's widest width bin start at these lengths, and
# ngspice takes a bin for lmin <= L < lmax. At ss and ff the curves jump at the
# edges, ID by up to 48% at 0.18 um and 25% at 0.25 um, and at every corner
# they change slope there. So each edge and a length BELOW_EDGE under it are
# on the grid, and lookups interpolate within one bin.
BIN_EDGES = (0.18, 0.25, 0.5, 1, 2, 4, 8)
BELOW_EDGE = 1e-5

# Densest below 1 um, where threshold and DIBL move fastest
LENGTHS = (0.15, 0.16, 0.17, 0.17999,
           0.18, 0.19, 0.2, 0.22, 0.23, 0.24999,
           0.25, 0.28, 0.3, 0.35, 0.4, 0.45, 0.49999,
           0.5, 0.55, 0.6, 0.65, 0.75, 0.85, 0.99999,
           1, 1.25, 1.5, 1.75, 1.99999,
           2, 2.5, 3, 3.5, 3.99999,
           4, 4.25, 4.5, 5, 6, 7, 7.99999,
           8, 10, 12, 15, 20)
BODY = (0.0, 0.2, 0.4, 0.6, 0.9, 1.2, 1.5)
VGS_STEP = 0.025
VDS_STEP = 0.05
GATE = tuple(round(VGS_STEP * step, 6) for step in range(73))
DRAIN = tuple(round(VDS_STEP * step, 6) for step in range(1, 37))

# Stored quantities, PMOS with positive currents and voltages
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "vth")

# Quantities that change by decades are interpolated as logarithms. gmb is
# interpolated as gmb/gm, because it dips a little below zero in cut-off.
LOGARITHMIC = ("id", "gm", "gds")
RELATIVE = {"gmb": "gm"}

# Device parameters saved from ngspice
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "css", "vth",
         "cgso", "cgdo", "cgbo", "capbd", "capbs")

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(PACKAGE / "templates"),
    trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)


class TableError(RuntimeError):
    pass


class GridError(TableError):
    pass


class RatioError(TableError):
    pass


class KitNgspice(NGspiceSimulator):
    _compatibility_mode = "hsa"


# ----------------------------------------------------------------------------
# Names and records
# ----------------------------------------------------------------------------

def table_name(device, corner, temperature):
    sign = "m" if temperature < 0 else ""
    return f"{device}_{corner}_{sign}{abs(temperature)}"


def every_table():
    return [(device, corner, temperature)
            for device in DEVICES
            for corner, temperatures in TEMPERATURES.items()
            for temperature in temperatures]


def polarity(record):
    for model, sign in DEVICES.values():
        if model == record["device"]:
            return sign
    raise TableError(f"unknown device {record['device']!r} in a table record")


def diffusion(width):
    area = round(CONTACTED_DIFFUSION * width, 6)
    perimeter = round(2 * (width + CONTACTED_DIFFUSION), 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def check_request(device, corner, temperature):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, the tables hold {', '.join(DEVICES)}")
    if corner not in TEMPERATURES:
        raise TableError(f"unknown process corner {corner!r}, the tables hold "
                         f"{', '.join(TEMPERATURES)}")
    if temperature not in TEMPERATURES[corner]:
        held = ", ".join(f"{value} C" for value in TEMPERATURES[corner])
        raise TableError(f"no table of {corner} at {temperature} C, {corner} is tabled at {held}")


# ----------------------------------------------------------------------------
# Records of built files
# ----------------------------------------------------------------------------

def model_stamps(process, res="typical", cap="typical", kit=KIT, error=None):
    """Path and modification time of every model file of a corner."""
    try:
        files = spice.model_files(process, res, cap, kit=kit)
    except spice.SpiceError as failure:
        raise (error or TableError)(str(failure)) from None
    return [[str(path), path.stat().st_mtime_ns] for path in files]


def builder_digest(names, root=None, error=None):
    """sha256 of the package files that build a record, names relative to root."""
    root = Path(root) if root is not None else PACKAGE
    digest = hashlib.sha256()
    for name in names:
        path = root / name
        try:
            content = path.read_bytes()
        except OSError as failure:
            raise (error or TableError)(f"cannot read {path}, which builds a record "
                                        f"({failure.strerror})") from None
        digest.update(f"{name}\0{len(content)}\0".encode())
        digest.update(content)
    return digest.hexdigest()


def check_record(record, expected, path, what, error=None):
    """Refuses a record built for another request, other models or other code."""
    for key, value in expected.items():
        found = record.get(key)
        if found == value:
            continue
        if key == "models":
            built, asked = "model files or their times", "the present ones"
        elif key == "builder":
            built = f"builder code {found[:12]}" if isinstance(found, str) else "no builder code"
            asked = f"the present code {value[:12]}"
        else:
            built, asked = f"{key} {found!r}", repr(value)
        raise (error or TableError)(f"{what} {path} was built for {built}, asked for {asked}; "
                                    f"rebuild it with make tables")


def write_json(path, record):
    """Writes a JSON record whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.parent / f".{path.name}.partial"
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, path)
    return path


def read_json(path, what, error=None, expected=None):
    """A JSON record, refused when it differs from an expected record."""
    error = error or TableError
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} {path}, build it with make tables")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as failure:
        raise error(f"{what} {path} is unreadable ({failure}), rebuild it with make tables") from None
    if not isinstance(record, dict):
        raise error(f"{what} {path} holds no record, rebuild it with make tables")
    if expected is not None:
        check_record(record, expected, path, what, error)
    return record


def build_if_stale(label, path, is_current, build, describe, force=False, report=print):
    """Builds one measurement unless its record is current; returns the seconds spent."""
    if not force and is_current():
        report(f"{label}: current in {path}")
        return 0.0
    report(f"{label}: building {describe}")
    start = time.monotonic()
    build()
    seconds = time.monotonic() - start
    report(f"{label}: done, {seconds:.1f} s")
    return seconds


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def expected_record(device, corner, temperature, width=FINGER_WIDTH, kit=KIT):
    check_request(device, corner, temperature)
    return {
        "format": FORMAT,
        "kit": kit,
        "device": DEVICES[device][0],
        "corner": corner,
        "temperature": temperature,
        "finger_width": width,
        "diffusion": diffusion(width),
        "grid": {"l": list(LENGTHS), "vsb": list(BODY), "vds": list(DRAIN), "vgs": list(GATE)},
        "bin_edges": list(BIN_EDGES),
        "quantities": list(QUANTITIES),
        "models": model_stamps(corner, kit=kit),
        "builder": builder_digest(BUILDERS),
    }


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep_deck(record):
    model = record["device"]
    sign = polarity(record)
    devices = [{"name": f"xm{bulk}_{index}", "bulk": bulk, "length": length}
               for bulk in range(len(BODY)) for index, length in enumerate(LENGTHS)]
    return TEMPLATES.get_template("sweep.spice.j2").render(
        model=model, process=record["corner"], temperature=record["temperature"],
        header=spice.process_header(record["corner"], record["temperature"], kit=record["kit"]),
        sign=sign, bulks=BODY, devices=devices, width=record["finger_width"],
        diffusion=record["diffusion"], saved=SAVED, vgs=GATE, vds=DRAIN,
        vgs_step=VGS_STEP, vds_step=VDS_STEP)


def run_sweep(deck, folder, limit_seconds=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    netlist = folder / "sweep.spice"
    netlist.write_text(deck)
    for stale in (folder / "sweep.raw", folder / "sweep.log"):
        stale.unlink(missing_ok=True)

    if not KitNgspice.is_available():
        raise TableError("ngspice is not on PATH")
    try:
        status = KitNgspice.run(netlist.name, timeout=limit_seconds, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice ran past {limit_seconds} s in {folder}") from None

    log = ""
    for path in (folder / "sweep.log", folder / "sweep.exe.log"):
        if path.is_file():
            log += path.read_text(errors="replace")
    failed = spice.log_error(log)
    if failed:
        raise TableError(f"ngspice: {failed} (see {folder})")
    if status != 0:
        raise TableError(f"ngspice exited {status} (see {folder})")
    if not (folder / "sweep.raw").is_file():
        raise TableError(f"ngspice wrote no raw file in {folder}")
    return folder / "sweep.raw"


def read_sweep(raw, record):
    model = record["device"]
    sign = polarity(record)
    data = RawRead(str(raw), traces_to_read="*", verbose=False)
    traces = {}
    for name in data.get_trace_names():
        bare = name.lower()
        if bare[:2] in ("i(", "v(") and bare.endswith(")"):
            bare = bare[2:-1]
        traces[bare] = name

    def wave(name):
        if name not in traces:
            raise TableError(f"sweep of {model} has no trace {name}")
        return np.asarray(data.get_trace(traces[name]).get_wave(), dtype=float)

    # inner sweep is VGS, outer is VDS
    shape = (len(DRAIN), len(GATE))
    gate, drain = sign * wave("g"), sign * wave("d")
    if gate.size != shape[0] * shape[1]:
        raise TableError(f"sweep of {model} has {gate.size} points, expected {shape[0] * shape[1]}")
    if (np.abs(gate.reshape(shape) - np.array(GATE)[None, :]).max() > 1e-6
            or np.abs(drain.reshape(shape) - np.array(DRAIN)[:, None]).max() > 1e-6):
        raise TableError(f"sweep of {model} is not on the table's grid")

    arrays = {name: np.empty((len(LENGTHS), len(BODY)) + shape) for name in QUANTITIES}
    for bulk in range(len(BODY)):
        for index in range(len(LENGTHS)):
            prefix = f"@m.xm{bulk}_{index}.m{model}"
            value = {name: wave(f"{prefix}[{name}]").reshape(shape) for name in SAVED}

            # ngspice gives PMOS current and threshold already positive, and
            # capacitances without overlap and junction, which are added here
            at = (index, bulk)
            arrays["id"][at] = value["id"]
            arrays["gm"][at] = value["gm"]
            arrays["gds"][at] = value["gds"]
            arrays["gmb"][at] = value["gmbs"]
            arrays["cgg"][at] = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
            arrays["cgs"][at] = -value["cgs"] + value["cgso"]
            arrays["cgd"][at] = -value["cgd"] + value["cgdo"]
            arrays["cdd"][at] = value["cdd"] + value["cgdo"] + value["capbd"]
            arrays["css"][at] = value["css"] + value["cgso"] + value["capbs"]
            arrays["vth"][at] = value["vth"]
    return arrays


def check_arrays(arrays, source):
    shape = (len(LENGTHS), len(BODY), len(DRAIN), len(GATE))
    for name in QUANTITIES:
        if name not in arrays:
            raise TableError(f"table {source} has no {name}")
        values = arrays[name]
        if values.shape != shape:
            raise TableError(f"table {source} holds {name} of shape {values.shape}, expected {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"table {source} holds a value of {name} that is not finite")
        if name in LOGARITHMIC and values.min() <= 0:
            raise TableError(f"table {source} holds {name} of {values.min():g}, "
                             f"which must stay positive")


def build(device, corner, temperature, folder=FOLDER, width=FINGER_WIDTH, kit=KIT, work=None):
    """Sweeps one device at one corner and temperature and writes its table."""
    record = expected_record(device, corner, temperature, width, kit)
    folder = Path(folder)
    name = table_name(device, corner, temperature)
    work = Path(work) if work else folder / "runs" / name

    raw = run_sweep(sweep_deck(record), work)
    arrays = read_sweep(raw, record)
    check_arrays(arrays, name)
    raw.unlink()

    # written whole or not at all
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.npz"
    partial = folder / f".{name}.partial"
    with open(partial, "wb") as stream:
        np.savez(stream, record=np.array(json.dumps(record)),
                 **{quantity: values.astype(np.float32) for quantity, values in arrays.items()})
    os.replace(partial, path)
    return path


def loads(load, *arguments):
    """True when a record loads, False when it is missing, unreadable or stale."""
    try:
        load(*arguments)
    except TableError:
        return False
    return True


def up_to_date(device, corner, temperature, folder=FOLDER, width=FINGER_WIDTH, kit=KIT):
    return loads(load, device, corner, temperature, folder, width, kit)


def build_all(folder=FOLDER, jobs=None, force=False, report=print, tables=None):
    """Builds every table that is missing or out of date, one worker a table."""
    folder = Path(folder)
    wanted = tables if tables is not None else every_table()
    for request in wanted:
        expected_record(*request)
    todo = [request for request in wanted if force or not up_to_date(*request, folder=folder)]
    jobs = jobs or os.cpu_count() or 1
    start = time.monotonic()
    done = len(wanted) - len(todo)
    report(f"tables: {done} of {len(wanted)} current, building {len(todo)} on {jobs} workers")

    failures = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build, *request, folder): request for request in todo}
        for future in as_completed(futures):
            request = futures[future]
            try:
                future.result()
            except Exception as error:
                failures.append(f"{table_name(*request)}: {error}")
            done += 1
            report(f"tables: {done} of {len(wanted)} done, {time.monotonic() - start:.1f} s")
    if failures:
        raise TableError("tables not built: " + "; ".join(sorted(failures)))
    return time.monotonic() - start


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}, build it with make tables")
    try:
        with np.load(path, allow_pickle=False) as data:
            record = json.loads(str(data["record"]))
            arrays = {name: np.array(data[name], dtype=float) for name in QUANTITIES if name in data}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile,
            json.JSONDecodeError) as error:
        raise TableError(f"table {path} is unreadable ({error}), rebuild it with make tables") from None
    if not isinstance(record, dict):
        raise TableError(f"table {path} holds no record, rebuild it with make tables")
    check_arrays(arrays, path)
    return record, arrays


def load(device, corner, temperature, folder=FOLDER, width=FINGER_WIDTH, kit=KIT):
    expected = expected_record(device, corner, temperature, width, kit)
    path = Path(folder) / f"{table_name(device, corner, temperature)}.npz"
    record, arrays = read(path)
    check_record(record, expected, path, "table")
    return Table(record, arrays, path)


# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

def _forward(arrays):
    columns = []
    for name in QUANTITIES:
        if name in LOGARITHMIC:
            columns.append(np.log(arrays[name]))
        elif name in RELATIVE:
            columns.append(arrays[name] / arrays[RELATIVE[name]])
        else:
            columns.append(arrays[name])
    return np.stack(columns, axis=-1)


def _backward(values):
    found = {}
    for index, name in enumerate(QUANTITIES):
        column = values[..., index]
        found[name] = np.exp(column) if name in LOGARITHMIC else column
    for name, reference in RELATIVE.items():
        found[name] = found[name] * found[reference]
    return found


class Table:
    """Lookups of one table. Lengths and widths in um, all else in SI units."""

    def __init__(self, record, arrays, path=None):
        self.record = record
        self.path = path
        self.width = float(record["finger_width"])
        grid = record["grid"]
        self.lengths = np.array(grid["l"], dtype=float)
        self.bodies = np.array(grid["vsb"], dtype=float)
        self.drains = np.array(grid["vds"], dtype=float)
        self.gates = np.array(grid["vgs"], dtype=float)
        self.edges = [float(edge) for edge in record["bin_edges"]]
        self._bins = self._bin_ranges()
        self._stacked = _forward(arrays).astype(np.float32)
        self._axes = (np.log(self.lengths), self.bodies, self.drains)
        self._curves = OrderedDict()

    # index ranges of the grid lengths in each bin
    def _bin_ranges(self):
        source = self.path or "the table"
        bounds = [-math.inf] + self.edges + [math.inf]
        ranges = []
        for low, high in zip(bounds[:-1], bounds[1:]):
            inside = np.nonzero((self.lengths >= low) & (self.lengths < high))[0]
            if inside.size < 4:
                span = (f" in the bin from {low:g} um" if low > 0 else
                        f" in the bin below {high:g} um" if high < math.inf else "")
                raise TableError(f"{source} holds {inside.size} lengths{span}, a lookup needs 4")
            if low > 0 and self.lengths[inside[0]] != low:
                raise TableError(f"{source} holds no length at the bin edge {low:g} um")
            if high < math.inf and self.lengths[inside[-1]] < high - BELOW_EDGE - 1e-9:
                raise TableError(f"{source} holds no length within {BELOW_EDGE:g} um below "
                                 f"the bin edge {high:g} um")
            ranges.append((int(inside[0]), int(inside[-1]) + 1))
        return ranges

    # grid checks
    def _check(self, l, vds, vsb, vgs=None):
        axes = [("L", l, self.lengths, "um"), ("VDS", vds, self.drains, "V"),
                ("VSB", vsb, self.bodies, "V")]
        if vgs is not None:
            axes.append(("VGS", vgs, self.gates, "V"))
        for label, value, grid, unit in axes:
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
                raise GridError(f"{label} = {value!r} is not a number")
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                raise GridError(f"{label} = {value:g} {unit} is outside the grid of "
                                f"{self.path or 'the table'} ({grid[0]:g} to {grid[-1]:g} {unit})")

    # transformed quantities along the VGS grid at one L, VDS and VSB
    def _curve(self, l, vds, vsb):
        key = (float(l), float(vds), float(vsb))
        if key not in self._curves:
            values = self._across(l, vsb, vds)
            self._curves[key] = PchipInterpolator(self.gates, values, axis=0)
            if len(self._curves) > 256:
                self._curves.popitem(last=False)
        return self._curves[key]

    # pchip is local, so four grid points a side give the values of the whole
    # axis. Along L the axis is the bin of the length, and a length less than
    # BELOW_EDGE under an edge takes the value of the last length of its bin.
    def _across(self, l, vsb, vds):
        start, stop = self._bins[bisect.bisect_right(self.edges, l)]
        spans = ((start, stop), (0, len(self.bodies)), (0, len(self.drains)))
        axes, box, inside = [], [], []
        for axis, (low, high), value in zip(self._axes, spans, (math.log(l), vsb, vds)):
            value = min(max(value, axis[low]), axis[high - 1])
            index = low + int(np.searchsorted(axis[low:high], value, side="right")) - 1
            first = min(max(index - 1, low), high - 4)
            axes.append(axis[first:first + 4])
            box.append(slice(first, first + 4))
            inside.append(value)
        local = RegularGridInterpolator(axes, self._stacked[tuple(box)].astype(float),
                                        method="pchip")
        return local([inside])[0]

    def _quantities(self, l, vds, vsb, vgs):
        found = _backward(self._curve(l, vds, vsb)(vgs))
        found["vgs"] = np.asarray(vgs, dtype=float)
        found["w"] = self.width
        return found

    def _evaluate(self, name, found):
        key = name.lower().replace(" ", "")
        if key == "ft":
            return found["gm"] / (2 * math.pi * found["cgg"])
        if key == "vstar":
            return 2 * found["id"] / found["gm"]
        if key in found:
            return found[key]
        top, slash, bottom = key.partition("/")
        if slash and top in found and bottom in found:
            return found[top] / found[bottom]
        known = ", ".join(QUANTITIES + ("vgs", "w", "ft", "vstar"))
        raise TableError(f"unknown quantity {name!r}, use one of {known} or a ratio of two")

    def point(self, l, vds, vsb, vgs):
        """Every stored quantity of one finger at one bias."""
        self._check(l, vds, vsb, vgs)
        found = self._quantities(l, vds, vsb, vgs)
        return {name: float(found[name]) for name in QUANTITIES}

    def look(self, name, l, vds, vsb=0.0, vgs=None, at=None):
        """A quantity or ratio at one VGS, or where another ratio takes a value."""
        if (vgs is None) == (at is None):
            raise TableError("give exactly one of vgs and at")
        if at is not None:
            vgs = self.vgs_at(at[0], at[1], l, vds, vsb)
        self._check(l, vds, vsb, vgs)
        return float(self._evaluate(name, self._quantities(l, vds, vsb, vgs)))

    def vgs_at(self, name, value, l, vds, vsb=0.0):
        """VGS where a quantity or ratio takes a value, on its highest crossing."""
        self._check(l, vds, vsb)
        along = self._evaluate(name, self._quantities(l, vds, vsb, self.gates)) - value
        along = np.broadcast_to(along, self.gates.shape)
        if not np.all(np.isfinite(along)):
            raise RatioError(f"{name} is not finite over VGS at L = {l:g} um, VDS = {vds:g} V")
        exact = np.nonzero(along == 0)[0]
        crossings = np.nonzero(np.sign(along[:-1]) * np.sign(along[1:]) < 0)[0]
        if exact.size == 0 and crossings.size == 0:
            span = along + value
            raise RatioError(f"{name} = {value:g} is not reached at L = {l:g} um, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V, where it spans {span.min():g} to {span.max():g} "
                             f"over VGS {self.gates[0]:g} to {self.gates[-1]:g} V")
        last_exact = self.gates[exact[-1]] if exact.size else -1.0
        if crossings.size == 0 or self.gates[crossings[-1]] < last_exact:
            return float(last_exact)
        low, high = self.gates[crossings[-1]], self.gates[crossings[-1] + 1]

        def offset(gate):
            return float(self._evaluate(name, self._quantities(l, vds, vsb, gate))) - value

        return float(brentq(offset, low, high, xtol=1e-9, rtol=1e-12))

    def curve(self, name, l, vds, vsb=0.0):
        """A quantity or ratio at every VGS of the grid."""
        self._check(l, vds, vsb)
        along = self._evaluate(name, self._quantities(l, vds, vsb, self.gates))
        return self.gates.copy(), np.broadcast_to(along, self.gates.shape).copy()
