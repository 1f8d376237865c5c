# ----------------------------------------------------------------------------
# mismatch.py: Pelgrom coefficients of the core transistors
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from swegm import spice, tables

# ----------------------------------------------------------------------------
# Sizes, bias and draws
# ----------------------------------------------------------------------------

FORMAT = 1
NAME = "mismatch.json"
PROCESS = "tt"
TEMPERATURE = 27

# Sources and templates that build the record, relative to the package
BUILDERS = ("mismatch.py", "tables.py", "spice.py", "templates/mismatch.spice.j2")

# W, L and fingers in um, every finger 10 um wide as in the tables
SIZES = ((10.0, 1.0, 1), (20.0, 5.0, 2), (40.0, 20.0, 4))

# The same current per square keeps every size at one inversion level.
CURRENT_PER_SQUARE = 0.1e-6
DRAIN = 0.9
PAIRS = 500
SEED = 1

# Mismatch multiplier of the nominal reference devices
REFERENCE = 1e8

RELATION = "sigma(dI/I) = (gm/ID) sigma(dVGS) at one bias"


class MismatchError(tables.TableError):
    pass


@dataclass(frozen=True)
class Point:
    w: float
    l: float
    nf: int
    id: float
    seed: int
    samples: int
    vgs: float
    gm_id: float
    sigma_vgs: float
    sigma_ratio: float


@dataclass(frozen=True)
class Pelgrom:
    """Coefficients in SI units, a_vgs in V m and a_ratio in m."""
    device: str
    a_vgs: float
    a_ratio: float
    points: tuple


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def expected_record(kit=tables.KIT):
    models = tables.model_stamps(PROCESS, kit=kit, error=MismatchError)
    return {
        "format": FORMAT,
        "kit": kit,
        "devices": {device: model for device, (model, _) in tables.DEVICES.items()},
        "corner": PROCESS,
        "temperature": TEMPERATURE,
        "sizes": [list(size) for size in SIZES],
        "current_per_square": CURRENT_PER_SQUARE,
        "vds": DRAIN,
        "pairs": PAIRS,
        "seed": SEED,
        "reference_mult": REFERENCE,
        "models": models,
        "builder": tables.builder_digest(BUILDERS, error=MismatchError),
    }


def fit(points):
    """Least squares of sigma against 1/sqrt(W L) through the origin, W and L in um."""
    scale = np.array([1 / math.sqrt(w * l * 1e-12) for w, l, _ in points])
    sigma = np.array([value for _, _, value in points], dtype=float)
    if scale.size == 0 or not np.all(np.isfinite(sigma)):
        raise MismatchError("a Pelgrom fit needs finite sigmas of at least one size")
    return float(scale @ sigma / (scale @ scale))


# ----------------------------------------------------------------------------
# Monte Carlo run
# ----------------------------------------------------------------------------

def groups(record):
    """One circuit per device and size, each with its own seed."""
    found = []
    for device, model in record["devices"].items():
        sign = tables.DEVICES[device][1]
        for index, (w, l, nf) in enumerate(record["sizes"]):
            name = f"{device[0]}{index}"
            found.append({"device": device, "model": model, "sign": sign, "name": name,
                          "w": w, "l": l, "nf": nf, "seed": record["seed"] + len(found),
                          "current": float(f"{record['current_per_square'] * w / l:.6g}"),
                          "circuit": f"pairs_{name}.spice", "raw": f"pairs_{name}.raw"})
    return found


def decks(record, pairs):
    """The control deck and the circuit of every group, which it sources in turn."""
    template = tables.TEMPLATES.get_template("mismatch.spice.j2")
    common = {"process": record["corner"], "temperature": record["temperature"]}
    header = spice.process_header(record["corner"], record["temperature"], mismatch=True,
                                  kit=record["kit"])
    circuits = {group["circuit"]: template.render(
        group=group, header=header, pairs=pairs, drain=record["vds"],
        reference=f"{record['reference_mult']:g}", **common) for group in groups(record)}
    return template.render(groups=groups(record), **common), circuits


# Every trace is looked up by index, because spicelib finds a name by a linear search.
def read_op(raw):
    data = RawRead(str(raw), traces_to_read="*", verbose=False)
    traces = {name.lower(): index for index, name in enumerate(data.get_trace_names())}

    def value(name):
        if name not in traces:
            raise MismatchError(f"{raw} has no trace {name}")
        return float(np.real(data.get_trace(traces[name]).get_wave()[0]))

    return value


def sample(record, work, pairs=None):
    """VGS differences and current ratios of every pair, by group, from one ngspice run."""
    pairs = pairs or record["pairs"]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    control, circuits = decks(record, pairs)
    for name, text in circuits.items():
        (work / name).write_text(text)
    for group in groups(record):
        (work / group["raw"]).unlink(missing_ok=True)
    try:
        found = spice.run(control, work)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None

    samples = {}
    for group in groups(record):
        name, sign = group["name"], group["sign"]
        raw = work / group["raw"]
        if not raw.is_file():
            raise MismatchError(f"ngspice wrote no {raw.name} in {work}")
        value = read_op(raw)
        nominal = {}
        for figure in ("vgs", "gm_id"):
            printed = found.get(f"{figure}_{name}")
            if not printed or len(printed) != 1:
                raise MismatchError(f"ngspice printed no single {figure}_{name} (see {work})")
            nominal[figure] = abs(printed[0])
        diode = np.array([[sign * value(f"v(k_{pair}{side})") for side in "ab"]
                          for pair in range(pairs)])
        drain = np.array([[value(f"i(vm_{pair}{side})") for side in "ab"]
                          for pair in range(pairs)])

        # A shared draw would show as two equal voltages or currents.
        size = f"{group['model']} W/L {group['w']:g}/{group['l']:g}"
        for label, values in (("VGS", diode), ("drain current", drain)):
            if not np.all(np.isfinite(values)):
                raise MismatchError(f"{size}: ngspice gave a {label} that is not finite "
                                    f"(see {work})")
            if np.unique(values).size != values.size:
                raise MismatchError(f"{size}: instances share a {label}, so not every one "
                                    f"has its own draw (see {work})")
        samples[name] = {**group, **nominal, "dvgs": diode[:, 0] - diode[:, 1],
                         "ratio": drain[:, 0] / drain[:, 1] - 1}
        raw.unlink()
    return samples


def measure(record, work):
    samples = sample(record, work)
    results = {}
    for device, model in record["devices"].items():
        points = []
        for group in samples.values():
            if group["device"] != device:
                continue
            points.append({"w": group["w"], "l": group["l"], "nf": group["nf"],
                           "id": group["current"], "seed": group["seed"],
                           "samples": int(group["dvgs"].size),
                           "vgs": group["vgs"], "gm_id": group["gm_id"],
                           "sigma_vgs": float(np.std(group["dvgs"], ddof=1)),
                           "sigma_ratio": float(np.std(group["ratio"], ddof=1))})
        results[device] = {
            "model": model,
            "a_vgs": fit([(point["w"], point["l"], point["sigma_vgs"]) for point in points]),
            "a_ratio": fit([(point["w"], point["l"], point["sigma_ratio"]) for point in points]),
            "points": points,
        }
    return results


def build(folder=tables.FOLDER, kit=tables.KIT, work=None):
    """Runs the Monte Carlo pairs and writes the record of both devices."""
    record = expected_record(kit)
    folder = Path(folder)
    work = Path(work) if work else folder / "runs" / "mismatch"
    results = measure(record, work)
    whole = {**record, "relation": RELATION, "results": results}
    return tables.write_json(folder / NAME, whole)


def build_if_stale(folder=tables.FOLDER, kit=tables.KIT, force=False, report=print):
    expected_record(kit)
    return tables.build_if_stale(
        "mismatch", Path(folder) / NAME, lambda: up_to_date(folder, kit), lambda: build(folder, kit),
        f"{len(SIZES)} sizes of {len(tables.DEVICES)} devices, {PAIRS} pairs each", force,
        report)


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def load(folder=tables.FOLDER, kit=tables.KIT):
    """Pelgrom coefficients by device, as in tables.DEVICES."""
    expected = expected_record(kit)
    path = Path(folder) / NAME
    record = tables.read_json(path, "mismatch record", MismatchError, expected)

    found = {}
    try:
        for device, model in expected["devices"].items():
            result = record["results"][device]
            points = tuple(Point(float(point["w"]), float(point["l"]), int(point["nf"]),
                                 float(point["id"]), int(point["seed"]), int(point["samples"]),
                                 float(point["vgs"]), float(point["gm_id"]),
                                 float(point["sigma_vgs"]), float(point["sigma_ratio"]))
                           for point in result["points"])
            found[device] = Pelgrom(model, float(result["a_vgs"]), float(result["a_ratio"]),
                                    points)
    except KeyError as error:
        raise MismatchError(f"mismatch record {path} lacks {error}, "
                            f"rebuild it with make tables") from None
    except (TypeError, ValueError) as error:
        raise MismatchError(f"mismatch record {path} is unreadable ({error}), "
                            f"rebuild it with make tables") from None
    for device, pelgrom in found.items():
        values = [pelgrom.a_vgs, pelgrom.a_ratio] + [point.sigma_vgs for point in pelgrom.points]
        if len(pelgrom.points) != len(SIZES) or not all(
                math.isfinite(value) and value > 0 for value in values):
            raise MismatchError(f"mismatch record {path} holds no valid fit of {device}, "
                                f"rebuild it with make tables")
    return found


def up_to_date(folder=tables.FOLDER, kit=tables.KIT):
    return tables.loads(load, folder, kit)
