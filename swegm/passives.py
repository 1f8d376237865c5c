# ----------------------------------------------------------------------------
# passives.py: poly resistor and MiM capacitor per unit size
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from swegm import spice, tables

# ----------------------------------------------------------------------------
# Devices, corners and sizes
# ----------------------------------------------------------------------------

FORMAT = 1
NAME = "passives.json"
PROCESS = "tt"

# Sources and templates that build the record, relative to the package
BUILDERS = ("passives.py", "tables.py", "spice.py", "templates/passives.spice.j2")

RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# Resistor and capacitor corners move together, as in the kit's rescap files.
CORNERS = ("typical", "high", "low")

# The first temperature is the nominal one.
TEMPERATURES = (27, -40, 85)

# Lengths and sides in um
LENGTHS = (10.0, 100.0)
SIDES = (10.0, 20.0, 30.0)

# A small bias keeps the resistor's voltage coefficient out of the figures.
BIAS = 0.1
FREQUENCY = 1e3

ANALYSIS = re.compile(r"^Doing analysis at TEMP = ([-+\d.eE]+)", re.MULTILINE)

TEMPERATURE_NOTE = ("the body of res_xhigh_po is a resistance expression of its own voltage, "
                    "to which ngspice applies no tc1 or tc2, so only its heads follow temperature")


class PassivesError(tables.TableError):
    pass


# ----------------------------------------------------------------------------
# Record and fits
# ----------------------------------------------------------------------------

def expected_record(kit=tables.KIT):
    models = {corner: tables.model_stamps(PROCESS, corner, corner, kit, PassivesError)
              for corner in CORNERS}
    return {
        "format": FORMAT,
        "kit": kit,
        "process": PROCESS,
        "resistor": RESISTOR,
        "capacitor": CAPACITOR,
        "corners": list(CORNERS),
        "temperatures": list(TEMPERATURES),
        "lengths": list(LENGTHS),
        "bias": BIAS,
        "sides": list(SIDES),
        "frequency": FREQUENCY,
        "models": models,
        "builder": tables.builder_digest(BUILDERS, error=PassivesError),
    }


def split(lengths, resistances):
    """Ohm per m of length and the end part in ohm, from lengths in um."""
    lengths = np.asarray(lengths, dtype=float) * 1e-6
    resistances = np.asarray(resistances, dtype=float)
    if lengths.size < 2 or np.unique(lengths).size < 2 or lengths.size != resistances.size:
        raise PassivesError("a resistor split needs resistances of two lengths or more")
    matrix = np.stack([lengths, np.ones_like(lengths)], axis=1)
    (per_length, end), *_ = np.linalg.lstsq(matrix, resistances, rcond=None)
    return float(per_length), float(end)


def plate(sides, capacitances):
    """F per m2 of area and F per m of perimeter, from (w, l) pairs in um."""
    sides = np.asarray(sides, dtype=float).reshape(-1, 2) * 1e-6
    capacitances = np.asarray(capacitances, dtype=float)
    if sides.shape[0] < 2 or sides.shape[0] != capacitances.size:
        raise PassivesError("a capacitor split needs capacitances of two sizes or more")
    matrix = np.stack([sides[:, 0] * sides[:, 1], 2 * (sides[:, 0] + sides[:, 1])], axis=1)
    (per_area, per_perimeter), *_ = np.linalg.lstsq(matrix, capacitances, rcond=None)
    return float(per_area), float(per_perimeter)


def temperature_coefficient(change, temperatures):
    """Greatest relative change per kelvin from the first temperature, one row each."""
    if (len(temperatures) < 2 or len(change) != len(temperatures)
            or temperatures[0] in temperatures[1:] or not all(change[1:])):
        raise PassivesError("a temperature coefficient needs a row of changes at each of two "
                            "temperatures or more")
    nominal = temperatures[0]
    return max(abs(value) / abs(temperature - nominal)
               for row, temperature in zip(change[1:], temperatures[1:])
               for value in row)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def decks(record):
    """The control deck and the circuit of every corner, which it sources in turn."""
    template = tables.TEMPLATES.get_template("passives.spice.j2")
    common = {"resistor": record["resistor"], "capacitor": record["capacitor"],
              "lengths": record["lengths"], "sides": record["sides"], "bias": record["bias"],
              "frequency": f"{record['frequency']:g}"}
    files = {corner: f"corner_{corner}.spice" for corner in record["corners"]}
    circuits = {files[corner]: template.render(
        corner=corner, process=record["process"],
        header=spice.process_header(record["process"], record["temperatures"][0], corner,
                                    corner, kit=record["kit"]), **common)
        for corner in record["corners"]}
    control = template.render(corners=record["corners"], files=files,
                              temperatures=record["temperatures"], **common)
    return control, circuits


def measure(record, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    control, circuits = decks(record)
    for name, text in circuits.items():
        (work / name).write_text(text)
    try:
        found = spice.run(control, work)
    except spice.SpiceError as error:
        raise PassivesError(str(error)) from None

    # Temperature hardly moves these resistors, so the log must show that it was set.
    temperatures = record["temperatures"]
    wanted = (temperatures + temperatures[:1]) * len(record["corners"])
    done = [float(value) for value in ANALYSIS.findall((work / "run.out").read_text())]
    if done != wanted:
        raise PassivesError(f"ngspice ran its analyses at {done} C, expected {wanted} "
                            f"(see {work})")

    def single(name):
        values = found.get(name)
        if not values or len(values) != 1 or not math.isfinite(values[0]) or values[0] <= 0:
            raise PassivesError(f"ngspice printed no single positive {name} (see {work})")
        return values[0]

    resistors, capacitors = {}, {}
    for corner in record["corners"]:
        resistance = [[single(f"r_{corner}_{step}_{index}")
                       for index in range(len(record["lengths"]))]
                      for step in range(len(temperatures))]
        per_length, end = split(record["lengths"], resistance[0])
        change = [[value / reference - 1 for value, reference in zip(row, resistance[0])]
                  for row in resistance]
        resistors[corner] = {"resistance": resistance, "ohm_per_m": per_length,
                             "end_ohm": end, "change": change,
                             "tc_per_kelvin": temperature_coefficient(change, temperatures)}

        capacitance = [single(f"c_{corner}_{index}") for index in range(len(record["sides"]))]
        per_area, per_perimeter = plate([(side, side) for side in record["sides"]], capacitance)
        capacitors[corner] = {"capacitance": capacitance, "farad_per_m2": per_area,
                              "farad_per_m": per_perimeter}
    return {"resistors": resistors, "capacitors": capacitors}


def build(folder=tables.FOLDER, kit=tables.KIT, work=None):
    """Measures both passives at every corner and writes their record."""
    record = expected_record(kit)
    folder = Path(folder)
    work = Path(work) if work else folder / "runs" / "passives"
    whole = {**record, "temperature_note": TEMPERATURE_NOTE, **measure(record, work)}
    return tables.write_json(folder / NAME, whole)


def build_if_stale(folder=tables.FOLDER, kit=tables.KIT, force=False, report=print):
    expected_record(kit)
    return tables.build_if_stale(
        "passives", Path(folder) / NAME, lambda: up_to_date(folder, kit), lambda: build(folder, kit),
        f"{RESISTOR} and {CAPACITOR} at {len(CORNERS)} corners", force, report)


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

class Passives:
    """Per unit figures in SI units, lengths and sides of the helpers in um."""

    def __init__(self, record, path=None):
        self.record = record
        self.path = path

    def _corner(self, corner):
        if corner not in CORNERS:
            raise PassivesError(f"unknown corner {corner!r}, the passives hold "
                                f"{', '.join(CORNERS)}")
        return corner

    def resistor(self, corner="typical"):
        found = self.record["resistors"][self._corner(corner)]
        return found["ohm_per_m"], found["end_ohm"]

    def capacitor(self, corner="typical"):
        found = self.record["capacitors"][self._corner(corner)]
        return found["farad_per_m2"], found["farad_per_m"]

    def resistance(self, length_um, corner="typical"):
        per_length, end = self.resistor(corner)
        return per_length * length_um * 1e-6 + end

    def capacitance(self, w_um, l_um, corner="typical"):
        per_area, per_perimeter = self.capacitor(corner)
        return per_area * w_um * l_um * 1e-12 + per_perimeter * 2 * (w_um + l_um) * 1e-6


def load(folder=tables.FOLDER, kit=tables.KIT):
    expected = expected_record(kit)
    path = Path(folder) / NAME
    record = tables.read_json(path, "passives record", PassivesError)
    tables.check_record(record, expected, path, "passives record", PassivesError)

    try:
        figures = [value for corner in CORNERS for value in (
            record["resistors"][corner]["ohm_per_m"], record["resistors"][corner]["end_ohm"],
            record["capacitors"][corner]["farad_per_m2"],
            record["capacitors"][corner]["farad_per_m"])]
    except KeyError as error:
        raise PassivesError(f"passives record {path} lacks {error}, "
                            f"rebuild it with make tables") from None
    except TypeError as error:
        raise PassivesError(f"passives record {path} is unreadable ({error}), "
                            f"rebuild it with make tables") from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures):
        raise PassivesError(f"passives record {path} holds a figure that is not a number, "
                            f"rebuild it with make tables")
    return Passives(record, path)


def up_to_date(folder=tables.FOLDER, kit=tables.KIT):
    return tables.loads(load, folder, kit)
