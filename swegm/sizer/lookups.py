# ----------------------------------------------------------------------------
# lookups.py: device lookups at the sizer's corners
# ----------------------------------------------------------------------------

from pathlib import Path

from scipy.optimize import brentq

from swegm import mismatch, passives, tables
from swegm.sizer.spec import SizingError
from swegm.sizer.devices import FINGER_MIN, MODELS, Stack


BIAS_STEP = 0.001


class Models:
    """Tables, mismatch and passives of every corner, loaded once."""

    def __init__(self, corners, folder=tables.FOLDER):
        self.corners = corners
        self.folder = Path(folder)
        self._tables = {}
        self.mismatch = mismatch.load(self.folder)
        self.passives = passives.load(self.folder)
        for corner in corners.values():
            for kind in MODELS:
                self.table(kind, corner)

    def table(self, kind, corner):
        key = (kind, corner.process, corner.temperature)
        if key not in self._tables:
            temperature = int(corner.temperature)
            self._tables[key] = tables.load(kind, corner.process, temperature, self.folder)
        return self._tables[key]

    def a_vgs(self, kind):
        return self.mismatch[kind].a_vgs


def check_bin(name, part):
    if part.finger < FINGER_MIN - 1e-9:
        raise SizingError(f"{name}: fingers of {part.finger:g} um lie outside the tables' "
                          f"width bin (from {FINGER_MIN:g} um)")


# Drain and body voltages are rounded to 1 mV, so lookups at nearby points
# share one interpolated curve. Against 0.2 mV steps this moved no figure of
# the sizer by more than 0.5% at tt, slow_hot and slow_cold.
def rounded_bias(vds, vsb):
    vds = round(round(vds / BIAS_STEP) * BIAS_STEP, 4)
    vsb = round(round(vsb / BIAS_STEP) * BIAS_STEP, 4)
    if not tables.DRAIN[0] <= vds <= tables.DRAIN[-1]:
        raise tables.GridError(f"VDS = {vds:g} V is outside the tables' grid")
    if not -BIAS_STEP <= vsb <= tables.BODY[-1]:
        raise tables.GridError(f"VSB = {vsb:g} V is outside the tables' grid")
    return vds, max(vsb, 0.0)


def current(models, corner, part, vgs, vds, vsb=0.0):
    table = models.table(part.kind, corner)
    vds, vsb = rounded_bias(vds, vsb)
    return table.look("id", part.l, vds, vsb, vgs=vgs) * part.scale


def gate_voltage(models, corner, part, drain_current, vds, vsb=0.0):
    if isinstance(part, Stack):
        _check_stack(part, vsb)
        return _stack_gate(models, corner, part, drain_current, vds)
    table = models.table(part.kind, corner)
    vds, vsb = rounded_bias(vds, vsb)
    return table.vgs_at("id", drain_current / part.scale, part.l, vds, vsb)


def diode_voltage(models, corner, part, drain_current, vsb=0.0):
    vgs = 0.6
    for _ in range(3):
        vgs = gate_voltage(models, corner, part, drain_current, vgs, vsb)
    return vgs


def small_signal(models, corner, part, vgs, vds, vsb=0.0):
    if isinstance(part, Stack):
        return _stack_signal(models, corner, part, vgs, vds, vsb)
    values = models.table(part.kind, corner).point(part.l, *rounded_bias(vds, vsb), vgs)
    return _scaled(values, part, vgs, vds, vsb)


def _scaled(values, part, vgs, vds, vsb):
    scaled = {name: value * part.scale for name, value in values.items() if name != "vth"}
    scaled["vth"] = values["vth"]
    scaled["vgs"], scaled["vds"], scaled["vsb"] = vgs, vds, vsb
    return scaled


# The lower device of a stack can sit below the tables' first drain voltage.
# There its current is the difference of its forward and reverse saturation
# currents (the EKV split), each looked up at REVERSE_DRAIN, and scaled to
# meet the table at the first drain voltage. The split alone is 5 to 14%
# off in triode, so only its shape is taken.
REVERSE_DRAIN = 0.5
STACK_LENGTH = 4.0


def _saturated(models, corner, part, vgs, vsb):
    values = models.table(part.kind, corner).point(part.l, REVERSE_DRAIN, vsb, vgs)
    return {name: values[name] * part.scale for name in ("id", "gm", "gmb")}


def _lower(models, corner, part, vgs, node):
    """Current, gm and gds of the lower device of a stack with its drain at node."""
    table = models.table(part.kind, corner)
    edge = tables.DRAIN[0]
    if node >= edge:
        values = table.point(part.l, node, 0.0, vgs)
        return {name: values[name] * part.scale for name in ("id", "gm", "gds")}

    forward = _saturated(models, corner, part, vgs, 0.0)
    reverse = _saturated(models, corner, part, vgs - node, node)
    at_edge = _saturated(models, corner, part, vgs - edge, edge)
    grid = table.point(part.l, edge, 0.0, vgs)
    split = forward["id"] - reverse["id"]
    split_edge = forward["id"] - at_edge["id"]
    scale = grid["id"] * part.scale / split_edge
    scale_slope = (grid["gm"] * part.scale * split_edge
                   - grid["id"] * part.scale * (forward["gm"] - at_edge["gm"])) / split_edge ** 2
    return {"id": scale * split,
            "gm": scale * (forward["gm"] - reverse["gm"]) + split * scale_slope,
            "gds": scale * (reverse["gm"] + reverse["gmb"])}


def _lower_current(models, corner, part, vgs, node):
    return _lower(models, corner, part, vgs, node)["id"]


def _upper_current(models, corner, part, vgs, vds, node):
    if vds - node < tables.DRAIN[0]:
        return 0.0
    table = models.table(part.kind, corner)
    return table.look("id", part.l, vds - node, node, vgs=vgs - node) * part.scale


def _check_stack(stack, vsb):
    for part in (stack.upper, stack.lower):
        if part.l < STACK_LENGTH:
            raise SizingError(f"a stacked device of {part.l:g} um is too short for the "
                              f"forward and reverse split, which needs {STACK_LENGTH:g} um")
    if stack.upper.w != stack.lower.w or stack.upper.kind != stack.lower.kind:
        raise SizingError("the devices of a stack differ in width or kind")
    if vsb != 0:
        raise SizingError("a stack is modelled with its source on the body")


def _stack_node(models, corner, stack, vgs, vds):
    """Voltage between the devices of a stack at a gate and drain voltage."""

    def excess(node):
        return (_lower_current(models, corner, stack.lower, vgs, node)
                - _upper_current(models, corner, stack.upper, vgs, vds, node))

    high = vds - tables.DRAIN[0]
    if high <= 1e-4 or excess(high) < 0:
        raise SizingError(f"the stack has no operating point with {vds:.3f} V of drain at "
                          f"{corner.name}")
    return brentq(excess, 1e-6, high, xtol=1e-9)


def _stack_gate(models, corner, stack, drain_current, vds):
    """Gate voltage of a stack carrying a current, solved over its inner node."""
    table = models.table(stack.kind, corner)

    def gate(node):
        return node + table.vgs_at("id", drain_current / stack.upper.scale, stack.upper.l,
                                   vds - node, node)

    def excess(node):
        return _lower_current(models, corner, stack.lower, gate(node), node) - drain_current

    high = vds - tables.DRAIN[0]
    if high <= 1e-4:
        raise SizingError(f"the stack has {vds:.3f} V of drain at {corner.name}")

    # A long stack far from its current can need a gate above the grid, so the
    # inner node is bracketed below that point.
    top = tables.GATE[-1]
    try:
        if gate(high) > top:
            high = brentq(lambda node: gate(node) - top, 1e-6, high, xtol=1e-9)
        node = brentq(excess, 1e-6, high, xtol=1e-9)
    except ValueError:
        raise SizingError(f"the stack cannot carry {drain_current * 1e6:.3g} uA with "
                          f"{vds:.3f} V of drain at {corner.name}") from None
    return gate(node)


def _stack_signal(models, corner, stack, vgs, vds, vsb):
    """Small-signal figures of a stack, and of each of its devices."""
    _check_stack(stack, vsb)
    node = _stack_node(models, corner, stack, vgs, vds)
    upper_table = models.table(stack.kind, corner)
    upper = _scaled(upper_table.point(stack.upper.l, vds - node, node, vgs - node),
                    stack.upper, vgs - node, vds - node, node)

    # lower device, with the capacitances of the grid's first drain voltage
    lower = _scaled(upper_table.point(stack.lower.l, max(node, tables.DRAIN[0]), 0.0, vgs),
                    stack.lower, vgs, node, 0.0)
    lower.update(_lower(models, corner, stack.lower, vgs, node))

    # gates tied, the inner node free
    shunt = lower["gds"] + upper["gm"] + upper["gmb"] + upper["gds"]
    combined = dict(upper)
    combined.update({
        "id": lower["id"],
        "gm": lower["gm"] + lower["gds"] * (upper["gm"] - lower["gm"]) / shunt,
        "gds": lower["gds"] * upper["gds"] / shunt,
        "gmb": 0.0,
        "cgg": upper["cgg"] + lower["cgg"],
        "cgs": upper["cgs"] + lower["cgs"],
        "css": lower["css"],
        "vgs": vgs, "vds": vds, "vsb": vsb, "node": node,
        "parts": {"upper": upper, "lower": lower},
    })
    return combined
