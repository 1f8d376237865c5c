# ----------------------------------------------------------------------------
# bias.py: model of the wide VGS/R bias cell
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from swegm import equations, tables
from swegm.sizer.spec import SizingError
from swegm.sizer.devices import MODELS, RESISTOR_MODEL, Device
from swegm.sizer.lookups import current, diode_voltage, gate_voltage


WIDE = Path(__file__).resolve().parent.parent / "templates" / "bias_wide.spice"

# Instances the model takes from the cell, with the nets it expects of each
ROLES = {
    "sense":        ("xmv1", ("vv", "nv", "vss", "vss")),
    "follower":     ("xmv2", ("pv", "vv", "nv", "vss")),
    "mirror":       ("xmv3", ("vv", "pv", "vdd", "vdd")),
    "mirror_diode": ("xmv4", ("pv", "pv", "vdd", "vdd")),
    "output":       ("xo2",  ("nb", "pv", "vdd", "vdd")),
    "output_diode": ("xon",  ("nb", "nb", "vss", "vss")),
    "resistor":     ("xrv",  ("nv", "vss", "vss")),
}

# The pair's drains sit this far below vdd, at the folding sources' drain
# voltage of the drawn sh_ota. The pair's VGS moves by well under 1 mV over
# 0.1 V of drain, so the tail node does not need the folding branch solved.
FOLD_DROP = 0.2

# Current range of the fixed point, in A. The top also keeps half the
# supply or less across xrv, which leaves the follower and mirror on the
# tables' drain grid.
LOWEST = 1e-8
HIGHEST = 2e-5

SETTLE_LOOPS = 12
SETTLED = 1e-5

VIEWS = ("ngspice", "coefficient")

PARAMETER = re.compile(r"^([a-z]+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


@dataclass(frozen=True)
class Cell:
    devices: dict                    # role: Device
    resistance_length: float         # xrv in um
    source: str


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def instances(text, source="netlist"):
    """Kit instances of a netlist as name: (nets, model, parameters)."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise SizingError(f"{source}:{number}: cannot find the model of {words[0]}")
        index = models[0]
        parameters = {}
        for word in words[index + 1:]:
            match = PARAMETER.match(word.lower())
            if not match:
                raise SizingError(f"{source}:{number}: cannot read {word!r} of {words[0]}")
            parameters[match.group(1)] = float(match.group(2))
        name = words[0].lower()
        if name in found:
            raise SizingError(f"{source}:{number}: {name} is drawn twice")
        found[name] = (tuple(words[1:index]), words[index], parameters)
    return found


def read_cell(path=None):
    """The devices and resistor of the wide cell that set its current."""
    path = Path(path or WIDE)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the bias cell {path} ({error.strerror})") from None
    found = instances(text, path.name)
    kinds = {model: kind for kind, model in MODELS.items()}
    devices, length = {}, None
    for role, (name, nets) in ROLES.items():
        if name not in found:
            raise SizingError(f"{path.name}: {name} is missing")
        drawn, model, parameters = found[name]
        if drawn != nets:
            raise SizingError(f"{path.name}: {name} connects {' '.join(drawn)}, the model "
                              f"expects {' '.join(nets)}")
        if role == "resistor":
            if model != RESISTOR_MODEL or set(parameters) != {"l"}:
                raise SizingError(f"{path.name}: {name} is not a {RESISTOR_MODEL} of one length")
            length = parameters["l"]
            continue
        if model not in kinds or not {"w", "l", "nf"} <= set(parameters):
            raise SizingError(f"{path.name}: {name} is not a kit transistor with w, l and nf")
        if parameters["nf"] != int(parameters["nf"]) or parameters["nf"] < 1:
            raise SizingError(f"{path.name}: {name} has nf = {parameters['nf']:g}")
        devices[role] = Device(kinds[model], parameters["w"], parameters["l"],
                               int(parameters["nf"]))
    if not (length and length > 0):
        raise SizingError(f"{path.name}: xrv has no positive length")
    return Cell(devices, length, str(path))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def resistance(models, corner, length, view):
    """xrv at the corner, as ngspice simulates it or with the kit's coefficient."""
    if view == "ngspice":
        return models.passives.simulated(length, corner.res, corner.temperature)
    if view == "coefficient":
        return models.passives.declared(length, corner.res, corner.temperature)
    raise SizingError(f"unknown view {view!r}, use one of {', '.join(VIEWS)}")


def settled(step, start, name, corner):
    value = start
    for _ in range(SETTLE_LOOPS):
        before = value
        value = step(value)
        if abs(value - before) < SETTLED:
            return value
    raise SizingError(f"the {name} still moves {abs(value - before) * 1e3:.3f} mV after "
                      f"{SETTLE_LOOPS} passes at {corner.name}")


def core_point(models, corner, devices, ohm):
    """Current in A and nodes in V of the VGS/R core with ohm in its resistor.

    The core current solves I = VGS(I)/R, with VGS that of the sensing device
    at the current the mirror returns to it and at the drain voltage vv where
    the follower holds it.
    """
    vdd = corner.vdd

    # Far from the fixed point a drain can fall below the grid, so it is held
    # at the grid's first drain voltage there.
    edge = tables.DRAIN[0]

    def core(present):
        nv = present * ohm
        vsg = diode_voltage(models, corner, devices["mirror_diode"], present)
        pv = vdd - vsg
        vv = nv + gate_voltage(models, corner, devices["follower"], present,
                               max(pv - nv, edge), nv)
        returned = current(models, corner, devices["mirror"], vsg, max(vdd - vv, edge))
        return {"nv": nv, "pv": pv, "vv": vv, "vsg": vsg, "returned": returned}

    def sensed(present):
        nodes = core(present)
        return gate_voltage(models, corner, devices["sense"], nodes["returned"], nodes["vv"])

    try:
        core_current = equations.vgs_over_r(sensed, ohm, LOWEST,
                                            min(HIGHEST, vdd / (2 * ohm)))
    except (equations.EquationError, tables.TableError) as error:
        raise SizingError(f"the wide cell has no operating point at {corner.name} "
                          f"({error})") from None
    return {"current": core_current, **core(core_current)}


def output_point(models, corner, output, diode, vsg):
    """Current of the output device into the nb diode, and nb."""
    found = {}

    def nb_step(nb):
        found["current"] = current(models, corner, output, vsg, corner.vdd - nb)
        return diode_voltage(models, corner, diode, found["current"])

    nb = settled(nb_step, 0.6, "nb diode", corner)
    return found["current"], nb


def wide_point(models, corner, cell, tail, pair, reference, view="ngspice"):
    """Currents in A and nodes in V of the wide cell driving the tail of sh_ota.

    The output xo2 mirrors the diode xmv4 into the nb diode xon, and the tail
    is looked up at nb and at the drain voltage the pair leaves it with both
    inputs at the reference.
    """
    devices = cell.devices
    vdd = corner.vdd
    edge = tables.DRAIN[0]
    ohm = resistance(models, corner, cell.resistance_length, view)
    nodes = core_point(models, corner, devices, ohm)
    output, nb = output_point(models, corner, devices["output"], devices["output_diode"],
                              nodes["vsg"])

    # Tail at the drain voltage the pair leaves it. Passes of node = vr - VGS
    # still moved 0.2 mV after 12 passes at fast_cold, so the node is solved
    # by bracketing.
    def tail_excess(node):
        tail_current = current(models, corner, tail, nb, node)
        drain = vdd - FOLD_DROP - node
        return node - reference + gate_voltage(models, corner, pair, tail_current / 2, drain,
                                               node)

    try:
        tail_node = brentq(tail_excess, edge, reference - edge, xtol=1e-6)
    except (ValueError, tables.TableError) as error:
        raise SizingError(f"the tail of sh_ota has no drain voltage at {corner.name} "
                          f"({error})") from None
    return {
        "core": nodes["current"], "returned": nodes["returned"], "output": output,
        "tail": current(models, corner, tail, nb, tail_node), "resistance": ohm,
        "nodes": {"nv": nodes["nv"], "vv": nodes["vv"], "pv": nodes["pv"], "nb": nb,
                  "tail": tail_node},
    }


def tail_currents(models, cell, tail, pair, reference, view="ngspice"):
    """Tail current in A of every corner of the models."""
    return {name: wide_point(models, corner, cell, tail, pair, reference, view)["tail"]
            for name, corner in models.corners.items()}


def temperature_slopes(models, currents):
    """Change of current per kelvin between the hot and cold corner of each process."""
    pairs = {}
    for name, corner in models.corners.items():
        if corner.process != "tt":
            pairs.setdefault(corner.process, []).append((corner.temperature, name))
    slopes = {}
    for process, found in pairs.items():
        if len(found) != 2:
            raise SizingError(f"process {process} has {len(found)} corners, a slope needs a "
                              f"hot and a cold one")
        (cold, cold_name), (hot, hot_name) = sorted(found)
        slopes[process] = equations.temperature_slope(currents[cold_name], currents[hot_name],
                                                      cold, hot)
    return slopes


def figures(models, cell, tail, pair, reference):
    """Tail currents, temperature slopes and spread of each view."""
    result = {}
    for view in VIEWS:
        currents = tail_currents(models, cell, tail, pair, reference, view)
        result[view] = {"currents": currents,
                        "slopes": temperature_slopes(models, currents),
                        "spread": equations.spread(currents)}
    return result


def table(result):
    """Lines of the figures, currents in uA and slopes in nA/K."""
    corners = list(next(iter(result.values()))["currents"])
    processes = list(next(iter(result.values()))["slopes"])
    head = ["view", *corners, *(f"slope {process}" for process in processes), "spread"]
    lines = [" ".join(f"{word:>12}" for word in head)]
    for view, found in result.items():
        ratio, largest, smallest = found["spread"]
        row = [view, *(f"{found['currents'][name] * 1e6:.4f}" for name in corners),
               *(f"{found['slopes'][process] * 1e9:.3f}" for process in processes),
               f"{ratio:.3f}"]
        lines.append(" ".join(f"{word:>12}" for word in row) + f"  ({largest} over {smallest})")
    return lines

