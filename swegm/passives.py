# ----------------------------------------------------------------------------
# passives.py: poly resistor and MiM capacitor per unit size
# ----------------------------------------------------------------------------

import ast
import math
import re
from pathlib import Path

import numpy as np

from swegm import spice, tables
from swegm.layout import netlist

# ----------------------------------------------------------------------------
# Devices, corners and sizes
# ----------------------------------------------------------------------------

FORMAT = 1
NAME = "passives.json"
PROCESS = "tt"

# Sources and templates that build the record, relative to the package
BUILDERS = ("passives.py", "tables.py", "spice.py", "layout/netlist.py",
            "templates/passives.spice.j2")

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
                    "to which ngspice applies no tc1 or tc2, so only its heads follow temperature; "
                    "the coefficients the kit declares are under coefficients and are applied "
                    "by hand")

# Where the kit declares the coefficients of the resistor's body and heads
COEFFICIENT_FILE = "models_resistors.spice"
SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"
ELEMENTS = {"body": ("rbody",), "head": ("rend1", "rend2")}
COEFFICIENTS = ("tc1", "tc2", "tnom")
SHEET_FILE = "parameters_res_{level}.spice"

# Instance of a head inside the resistor of the passives decks
HEAD_INSTANCE = "r.xr0.x0.rend1"

# Monte Carlo sources of the kit's parameters, at their mean. The switches
# of the process header set their terms to zero.
DISTRIBUTIONS = ("gauss", "agauss")


class PassivesError(tables.TableError):
    pass


# ----------------------------------------------------------------------------
# Declared temperature coefficients
# ----------------------------------------------------------------------------

def at_temperature(resistance, tc1, tc2, tnom, temperature):
    """R(T) = R(tnom) (1 + tc1 dT + tc2 dT^2), as SPICE applies a resistor's coefficients."""
    values = (resistance, tc1, tc2, tnom, temperature)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PassivesError(f"a resistance at a temperature needs finite numbers, got {values}")
    if resistance <= 0 or temperature <= -273.15:
        raise PassivesError(f"no resistance of {resistance:g} ohm at {temperature:g} C")
    change = temperature - tnom
    factor = 1 + tc1 * change + tc2 * change ** 2
    if factor <= 0:
        raise PassivesError(f"tc1 {tc1:g} and tc2 {tc2:g} leave no resistance at "
                            f"{temperature:g} C")
    return resistance * factor


def _logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        return [text for _, text in netlist.logical_lines(path)]
    except (netlist.NetlistError, UnicodeDecodeError) as failure:
        raise PassivesError(f"cannot read {path} ({failure})") from None


def _assignments(text, where):
    """name = value pairs of a .param or .model line, values as written."""
    marks = list(re.finditer(r"([A-Za-z_]\w*)\s*=(?!=)", text))
    if not marks or text[:marks[0].start()].strip():
        raise PassivesError(f"{where}: cannot read the assignments {text!r}")
    found = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end():following.start() if following else len(text)].strip()
        if not value:
            raise PassivesError(f"{where}: {mark.group(1)} has no value")
        found[mark.group(1).lower()] = value
    return found


def parameters(lines, where):
    """Every .param of some logical lines, names in lower case."""
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            rest = line[len(".param"):].strip()
            if rest:
                found.update(_assignments(rest, where))
    return found


def evaluate(text, known, where, depth=0):
    """Value of a SPICE expression, names taken from known and evaluated in turn."""
    if depth > 10:
        raise PassivesError(f"{where}: parameters refer to each other too deeply")
    source = text.strip().replace("{", "(").replace("}", ")").strip("'")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise PassivesError(f"{where}: cannot read the expression {text!r}") from None

    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                 ast.Pow: lambda a, b: a ** b}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            inner = value(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in known:
                raise PassivesError(f"{where}: {text!r} names {node.id}, which is not "
                                    f"a known parameter")
            return evaluate(known[name], known, where, depth + 1)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in DISTRIBUTIONS and node.args):
            return value(node.args[0])
        raise PassivesError(f"{where}: cannot evaluate {text!r}")

    try:
        result = value(tree)
    except (ZeroDivisionError, OverflowError):
        raise PassivesError(f"{where}: {text!r} has no value") from None
    if not math.isfinite(result):
        raise PassivesError(f"{where}: {text!r} has no finite value")
    return result


def declared_coefficients(path, subcircuit=SUBCIRCUIT):
    """tc1, tc2 and tnom of the body and heads of a resistor, as the kit writes them."""
    lines = _logical_lines(path)
    opening = [index for index, line in enumerate(lines)
               if line.lower().split()[:2] == [".subckt", subcircuit.lower()]]
    if len(opening) != 1:
        raise PassivesError(f"{path}: {len(opening)} definitions of {subcircuit}, expected one")
    start = opening[0]
    closing = [index for index in range(start + 1, len(lines))
               if lines[index].lower().startswith(".ends")]
    if not closing:
        raise PassivesError(f"{path}: {subcircuit} has no .ends")
    inside = lines[start + 1:closing[0]]

    elements = {line.split()[0].lower(): line.split() for line in inside
                if not line.startswith(".")}
    models = {}
    for line in inside:
        words = line.split(None, 3)
        if words[0].lower() == ".model" and len(words) == 4 and words[2].lower() == "r":
            models[words[1].lower()] = words[3]

    found = {}
    for part, names in ELEMENTS.items():
        chosen = set()
        for name in names:
            words = elements.get(name)
            if not words or len(words) < 4 or "=" in words[3]:
                raise PassivesError(f"{path}: {subcircuit} has no element {name} with a model")
            chosen.add(words[3].lower())
        if len(chosen) != 1:
            raise PassivesError(f"{path}: the {part} elements of {subcircuit} use the models "
                                f"{', '.join(sorted(chosen))}, expected one")
        model = chosen.pop()
        if model not in models:
            raise PassivesError(f"{path}: no .model {model} inside {subcircuit}")
        where = f"{path}: .model {model}"
        values = _assignments(models[model], where)
        missing = [key for key in COEFFICIENTS if key not in values]
        if missing:
            raise PassivesError(f"{where} declares no {', '.join(missing)}")
        found[part] = {"model": model, **{key: values[key] for key in COEFFICIENTS}}
    return found


def corner_coefficients(declared, sheet, header, where):
    """The declared coefficients evaluated with one corner's sheet parameters."""
    known = {**parameters(_logical_lines(sheet), str(sheet)),
             **parameters(header.splitlines(), "process header")}
    return {part: {key: evaluate(values[key], known, f"{where}: {key} of {values['model']}")
                   for key in COEFFICIENTS}
            for part, values in declared.items()}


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
              "frequency": f"{record['frequency']:g}", "head": HEAD_INSTANCE}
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
                             "tc_per_kelvin": temperature_coefficient(change, temperatures),
                             "head_ohm": single(f"h_{corner}")}

        capacitance = [single(f"c_{corner}_{index}") for index in range(len(record["sides"]))]
        per_area, per_perimeter = plate([(side, side) for side in record["sides"]], capacitance)
        capacitors[corner] = {"capacitance": capacitance, "farad_per_m2": per_area,
                              "farad_per_m": per_perimeter}
    return {"resistors": resistors, "capacitors": capacitors}


def _one_file(files, pattern, corner):
    chosen = [path for path in files if re.fullmatch(pattern, Path(path).name)]
    if len(chosen) != 1:
        raise PassivesError(f"the models of res and cap {corner} hold {len(chosen)} files "
                            f"named {pattern}, expected one")
    return Path(chosen[0])


def coefficients(record):
    """The coefficients the kit declares, with the file read, and their values by corner."""
    declared, source, by_corner = None, None, {}
    for corner in record["corners"]:
        try:
            files = spice.model_files(record["process"], corner, corner, kit=record["kit"])
            header = spice.process_header(record["process"], record["temperatures"][0], corner,
                                          corner, kit=record["kit"])
        except spice.SpiceError as error:
            raise PassivesError(str(error)) from None
        path = _one_file(files, re.escape(COEFFICIENT_FILE), corner)
        if source is None:
            source, declared = path, declared_coefficients(path)
        elif path != source:
            raise PassivesError(f"res and cap {corner} read {path}, the others {source}")
        sheet = _one_file(files, SHEET_FILE.format(level=r"\w+"), corner)
        by_corner[corner] = {"sheet": str(sheet),
                             **corner_coefficients(declared, sheet, header, str(source))}
    return {"file": str(source), "subcircuit": SUBCIRCUIT, "declared": declared,
            "corners": by_corner}


def build(folder=tables.FOLDER, kit=tables.KIT, work=None):
    """Measures both passives at every corner and writes their record."""
    record = expected_record(kit)
    folder = Path(folder)
    work = Path(work) if work else folder / "runs" / "passives"
    declared = coefficients(record)
    whole = {**record, "temperature_note": TEMPERATURE_NOTE, "coefficients": declared,
             **measure(record, work)}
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

    # ------------------------------------------------------------------------
    # Resistor at a temperature
    # ------------------------------------------------------------------------

    def coefficients(self, part, corner="typical"):
        """tc1, tc2 and tnom the kit declares for the body or the heads."""
        found = self.record["coefficients"]["corners"][self._corner(corner)]
        if part not in found:
            raise PassivesError(f"unknown part {part!r} of {RESISTOR}, the record holds "
                                f"body and head")
        return tuple(found[part][key] for key in COEFFICIENTS)

    def head(self, corner="typical", temperature=None):
        """One head in ohm, at tnom or at a temperature."""
        found = self.record["resistors"][self._corner(corner)]["head_ohm"]
        if temperature is None:
            return found
        return at_temperature(found, *self.coefficients("head", corner), temperature)

    def body(self, length_um, corner="typical"):
        """The body in ohm, which ngspice holds at this value at every temperature."""
        nominal = self.record["temperatures"][0]
        return self.resistance(length_um, corner) - 2 * self.head(corner, nominal)

    def simulated(self, length_um, corner="typical", temperature=27):
        """Resistance as ngspice gives it, the heads alone following temperature."""
        return self.body(length_um, corner) + 2 * self.head(corner, temperature)

    def declared(self, length_um, corner="typical", temperature=27):
        """Resistance with the kit's coefficients applied to the body and the heads."""
        body = at_temperature(self.body(length_um, corner), *self.coefficients("body", corner),
                              temperature)
        return body + 2 * self.head(corner, temperature)

    def coefficient_ratio(self, length_um, corner="typical", temperature=27):
        return self.declared(length_um, corner, temperature) / self.simulated(
            length_um, corner, temperature)

    def length_for(self, resistance, corner="typical", temperature=27):
        """Length in um that ngspice gives this resistance at a temperature."""
        per_length, _ = self.resistor(corner)
        length = (resistance - self.simulated(0.0, corner, temperature)) / (per_length * 1e-6)
        if not math.isfinite(length) or length <= 0:
            raise PassivesError(f"no length of {RESISTOR} gives {resistance:g} ohm at "
                                f"{temperature:g} C")
        return length

    def scaled_length(self, length_um, corner="typical", temperature=27):
        """Length that gives in ngspice what the kit declares for length_um at a temperature."""
        return self.length_for(self.declared(length_um, corner, temperature), corner,
                               temperature)


def load(folder=tables.FOLDER, kit=tables.KIT):
    path = Path(folder) / NAME
    record = tables.read_json(path, "passives record", PassivesError, expected_record(kit))

    try:
        figures = [value for corner in CORNERS for value in (
            record["resistors"][corner]["ohm_per_m"], record["resistors"][corner]["end_ohm"],
            record["resistors"][corner]["head_ohm"],
            record["capacitors"][corner]["farad_per_m2"],
            record["capacitors"][corner]["farad_per_m"])]
        figures += [record["coefficients"]["corners"][corner][part][key]
                    for corner in CORNERS for part in ELEMENTS for key in COEFFICIENTS]
        if not isinstance(record["coefficients"]["file"], str):
            raise TypeError("the file of the coefficients is not named")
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
