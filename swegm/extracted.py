# ----------------------------------------------------------------------------
# extracted.py: bias currents of the extracted sh_ota
# ----------------------------------------------------------------------------

import math
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swegm import bias_study, passives, spice, tables
from swegm.layout import netlist

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/sample_hold.toml")
CELL = "sh_ota"
SCHEMATIC = ROOT / "design" / "sh_ota" / "sh_ota.spice"
STARTUP = ROOT / "benches" / "startup.spice"
STARTUP_ROW = "ota_startup"

# Branches by the nets of drain, gate and source
BRANCHES = {
    "tail":      ("tail", "nb", "vss"),
    "mirror":    ("vv",   "pv", "vdd"),
    "core":      ("pv",   "pv", "vdd"),
    "reference": ("nb",   "nb", "vss"),
}

# Ramps of benches/startup.spice in the order it prints tail_ua
RAMPS_US = (10, 100)

# Magic splits a net at every terminal and names each piece NET__suffix.
SPLIT = "__"

EXTRACT_SECONDS = 600


class ExtractedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    model: str
    width: float
    length: float
    fingers: int


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def extract(root=ROOT, config=CONFIG, cell=CELL, command=("signoff", "extract")):
    """Runs signoff's extraction of one cell and returns the netlist it wrote."""
    root = Path(root)
    layout = root / "build" / "gds" / f"{cell}.gds"
    if not layout.is_file():
        raise ExtractedError(f"no layout {layout}, run make layout first")
    target = root / "build" / "extracted" / f"{cell}.spice"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run([*command, str(config), cell], cwd=root, capture_output=True,
                                text=True, timeout=EXTRACT_SECONDS)
    except FileNotFoundError:
        raise ExtractedError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractedError(f"{' '.join(command)} ran past {EXTRACT_SECONDS} s") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise ExtractedError(f"{' '.join(command)} exited {result.returncode}: "
                             f"{' / '.join(tail)}")
    if not target.is_file():
        raise ExtractedError(f"{' '.join(command)} wrote no {target}")
    return target


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def net(node):
    """Net of an extracted node."""
    return node.split(SPLIT, 1)[0].lower()


def read(path, cell=CELL):
    """Kit devices of a flat cell, with its wiring resistors and capacitors checked."""
    devices, inside, found = {}, False, False
    try:
        lines = netlist.logical_lines(path)
    except netlist.NetlistError as error:
        raise ExtractedError(str(error)) from None
    for number, text in lines:
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or found:
                raise ExtractedError(f"{where}: a second .subckt in a flat netlist")
            if len(words) < 2 or words[1].lower() != cell:
                raise ExtractedError(f"{where}: the netlist defines no {cell}")
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise ExtractedError(f"{where}: .ends with no .subckt")
            inside, found = False, True
        elif not inside:
            raise ExtractedError(f"{where}: {words[0]} outside .subckt {cell}")
        elif keyword[0] in "rc":
            _wiring(words, where)
        elif keyword[0] == "x":
            try:
                device = netlist.parse_instance(words, where, number)
            except netlist.NetlistError as error:
                raise ExtractedError(str(error)) from None
            if device.name in devices:
                raise ExtractedError(f"{where}: {device.name} is named twice")
            devices[device.name] = device
        else:
            raise ExtractedError(f"{where}: cannot read {words[0]}")
    if inside or not found:
        raise ExtractedError(f"{path}: no complete .subckt {cell}")
    if not devices:
        raise ExtractedError(f"{path}: {cell} holds no device")
    return devices


def _wiring(words, where):
    if len(words) != 4 or not netlist.NUMBER.match(words[3]) or float(words[3]) < 0:
        raise ExtractedError(f"{where}: {words[0]} is not a wire of two nodes and a value")


def branch(devices, drain, gate, source):
    """Transistors between drain and source nets with the gate net, either way round."""
    found = []
    for device in devices.values():
        if device.kind not in ("nfet", "pfet"):
            continue
        ends = {net(device.nets["d"]), net(device.nets["s"])}
        if net(device.nets["g"]) == gate and ends == {drain, source} and drain != source:
            found.append(Finger(device.name, device.model, device.params["w"],
                                device.params["l"], device.fingers))
    return found


def branch_fingers(extracted, schematic, name, nets):
    """Extracted fingers of one branch, checked against the schematic's count and size."""
    drawn = branch(schematic, *nets)
    found = branch(extracted, *nets)
    label = f"{name} ({' '.join(nets)})"
    if not drawn:
        raise ExtractedError(f"the schematic has no {label}")
    if not found:
        raise ExtractedError(f"the extracted netlist has no {label}")
    wanted = sum(finger.fingers for finger in drawn)
    count = sum(finger.fingers for finger in found)
    if count != wanted:
        raise ExtractedError(f"the extracted netlist has {count} fingers of {label}, "
                             f"the schematic {wanted}")
    width = sum(finger.width for finger in drawn)
    if abs(sum(finger.width for finger in found) / width - 1) > 1e-6:
        raise ExtractedError(f"the fingers of {label} are {sum(f.width for f in found):g} um "
                             f"wide, the schematic's {width:g} um")
    lengths = {finger.length for finger in drawn + found}
    models = {finger.model for finger in drawn + found}
    if len(lengths) != 1 or len(models) != 1:
        raise ExtractedError(f"the fingers of {label} differ from the schematic in model or "
                             f"length")
    return found


def branches(extracted, schematic):
    """Fingers of every branch read."""
    return {name: branch_fingers(extracted, schematic, name, nets)
            for name, nets in BRANCHES.items()}


# ----------------------------------------------------------------------------
# Coefficient view
# ----------------------------------------------------------------------------

def scaled(path, corner, record, target):
    """The netlist with every res_xhigh_po drawn to the kit's R(T) at the corner."""
    path, target = Path(path), Path(target)
    drawn = [device.params["l"] for device in read(path).values() if device.kind == "res"]
    if not drawn:
        raise ExtractedError(f"{path} holds no {passives.RESISTOR}")
    try:
        text = bias_study.scale_resistors(path.read_text(), corner, record)
    except bias_study.StudyError as error:
        raise ExtractedError(str(error)) from None

    # Each length must be the one the study's pattern scaled, in the same order.
    _, _, temperature, level, _ = spice.CORNERS[corner]
    lengths = bias_study.resistor_lengths(text)
    if len(lengths) != len(drawn):
        raise ExtractedError(f"{path}: {len(drawn)} resistors, {len(lengths)} of them scaled")
    for length, found in zip(drawn, lengths):
        expected = record.scaled_length(length, level, temperature)
        if abs(found - expected) > 1e-4:
            raise ExtractedError(f"{path}: a resistor of {length:g} um became {found:g} um, "
                                 f"not {expected:.4f} um")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


# ----------------------------------------------------------------------------
# Decks and readouts
# ----------------------------------------------------------------------------

def operating_deck(fingers, reference=bias_study.REFERENCE_V):
    """Bench that prints the drain current of every finger named."""
    probes = [finger for found in fingers.values() for finger in found]
    return tables.TEMPLATES.get_template("extracted_bias.spice.j2").render(
        cell=CELL, reference=reference, probes=probes)


def branch_current(found, fingers):
    """Sum of |id| in uA of the fingers of one branch."""
    if not fingers:
        raise ExtractedError("a branch current needs one finger or more")
    total = 0.0
    for finger in fingers:
        values = found.get(f"id_ua_{finger.name}")
        if not values or len(values) != 1 or not math.isfinite(values[0]):
            raise ExtractedError(f"ngspice printed {len(values or [])} currents of "
                                 f"{finger.name}, not one finite value")
        total += abs(values[0])
    return total


def startup(found, ramps=RAMPS_US):
    """tail_ua after each ramp, by ramp in us."""
    values = found.get("tail_ua")
    if not values or len(values) != len(ramps):
        raise ExtractedError(f"ngspice printed {len(values or [])} values of tail_ua, "
                             f"not {len(ramps)}")
    if not all(math.isfinite(value) for value in values):
        raise ExtractedError("a tail_ua is not finite")
    return dict(zip(ramps, values))


def least(figures):
    """Key and value of the least figure."""
    if not figures or not all(isinstance(value, (int, float)) and math.isfinite(value)
                              for value in figures.values()):
        raise ExtractedError(f"no least figure of {figures!r}")
    key = min(figures, key=figures.get)
    return key, figures[key]


def startup_minimum(config=ROOT / CONFIG, row=STARTUP_ROW):
    """Minimum in uA of the start-up row of the sign-off configuration."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except OSError as error:
        raise ExtractedError(f"cannot read {config} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ExtractedError(f"{config} is not TOML ({error})") from None
    rows = [entry for entry in data.get("spec", []) if entry.get("name") == row]
    if len(rows) != 1:
        raise ExtractedError(f"{config} holds {len(rows)} rows {row}, not one")
    found = rows[0]
    minimum = found.get("min")
    if found.get("unit") != "uA" or isinstance(minimum, bool) or \
            not isinstance(minimum, (int, float)) or not math.isfinite(minimum):
        raise ExtractedError(f"{config}: {row} has no minimum in uA")
    return float(minimum)
