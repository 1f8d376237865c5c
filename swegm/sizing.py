# ----------------------------------------------------------------------------
# sizing.py: sh_ota and one bank sized from the specification
# ----------------------------------------------------------------------------

import ctypes
import functools
import itertools
import math
import multiprocessing
import os
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from swegm import equations, mismatch, passives, tables

SPEC = Path("signoff/sample_hold.limits.toml")
BUDGET = Path("design/sample_hold/budget.toml")
SIZES = Path("design/sample_hold/sizes.toml")
SPEC_KIT = "sky130"

GRID = 0.005
BIAS_STEP = 0.001
SETTLE_LOOPS = 12
LEVELS = ("typical", "high", "low")

# Channel thermal noise factor. The long-channel value in saturation, which
# lies within a few percent of n/2 in weak inversion for these devices.
GAMMA = 2 / 3

# Fixed choices of the sizer
REFERENCE = 0.25e-6          # current of each beta-multiplier branch
MULTIPLIER = 4               # width ratio of the beta multiplier
BIAS_LENGTH = 8.0            # nfet bias devices and the tail
BIAS_FINGER = 10.0           # width of the nfet bias diode
MIRROR_DRAIN = 0.20          # VDS of the mirror devices
PAIR_GM_ID = 20.0
FOLD_GM_ID = 12.0
MIRROR_GM_ID = 10.0
FINGER_MIN = 7.0             # widest bin of the kit, where the tables hold
FINGER_MAX = 40.0
SWITCH_LENGTH = 0.15
SWITCH_CHORD = 0.05          # VDS of the Ron chord, the first point of the tables
SWITCH_POLE_RATIO = 10.0     # S3 and S4 poles above the crossing
SWITCH_CROSSING = 1e6        # crossing the S3 and S4 poles are placed against
TRACK_SHARES = {"s1": 0.4, "seq": 0.4, "s1_prime": 0.2}
GAIN_OUTPUTS = (0.4, 0.9, 1.4)   # vout of the ota bench's gain figures

# Outputs at which the gain is looked up for the input difference, evenly
# over the input range. The gain falls steeply in the last 100 mV below
# 1.4 V and above 0.4 V, and 1/Av taken linear between 21 points stays
# within 1.3% of a 5 mV grid at every level and corner for sh_ota as drawn
# (11 points: 4.5%, 5 points: 20%).
GAIN_POINTS = 21

# Search space, ordered from least current up. Offset splits are shares of
# the variance for the pair, the folding sources and the mirror.
TAIL_RATIOS = range(6, 21, 2)
FOLD_EXTRA = (0, 1, 2)
PAIR_LENGTH = 2.0
MIRROR_LENGTHS = (8.0, 20.0)
FOLD_LENGTHS = (10.0, 20.0)
FOLD_DRAINS = (0.16, 0.2)
OFFSET_SPLITS = ((0.2, 0.6, 0.2), (0.3, 0.5, 0.2), (0.4, 0.4, 0.2), (0.3, 0.4, 0.3))
CASCODES = ((1.0, 15.0), (2.0, 22.0))   # length and gm/ID of both cascodes

# Figures with their sense: "max" where a larger value is worse
FIGURES = {
    "offset_sigma_mv":    ("max", "mV", "input-referred offset sigma"),
    "hold_error_mv":      ("max", "mV", "worst step's gain error, 3 sigma offset times F, "
                                        "pedestal and residue as budgeted"),
    "offset_3sigma_mv":   ("max", "mV", "input-referred offset at vout, 3 sigma times F"),
    "gain_db_0v4":        ("min", "dB", "DC gain at vout 0.4 V"),
    "gain_db_0v9":        ("min", "dB", "DC gain at vout 0.9 V"),
    "gain_db_1v4":        ("min", "dB", "DC gain at vout 1.4 V"),
    "gain_error_mv":      ("max", "mV", "worst step of the hold bench, "
                                        "F delta(V) + (Cgg/CH)(delta(V) - delta(Vprev))"),
    "slew_current_ua":    ("min", "uA", "min(I_tail, 2 I_fold - I_tail)"),
    "slew_rate_v_us":     ("min", "V/us", "slew current into the hold load"),
    "slewing_share":      ("max", "", "share of the settling window spent slewing"),
    "tau_amp_ns":         ("max", "ns", "(CL Cin + Cin CH + CH CL)/(gm CH)"),
    "phase_margin_deg":   ("min", "deg", "hold loop phase margin"),
    "crossing_khz":       ("min", "kHz", "hold loop crossing frequency"),
    "settling_ns":        ("max", "ns", "0.5 V step to 1 mV"),
    "residue_mv":         ("max", "mV", "error of the largest step at the end of the hold, "
                                        "searched down to 1e-6 mV"),
    "noise_hold_uv":      ("max", "uV", "hold-phase noise of the pair, folding sources and "
                                        "mirror"),
    "noise_sampled_uv":   ("max", "uV", "charge trapped by Seq, at vout"),
    "noise_uv":           ("max", "uV", "root sum square of both"),
    "ota_current_ua":     ("max", "uA", "sh_ota with its bias"),
    "supply_current_ua":  ("max", "uA", "block: sh_ota, vr follower, logic"),
    "tau_track_ns":       ("max", "ns", "(Rs + Ron1 + Ron_eq + Ron1') CH CH'/(CH + CH')"),
    "tau_sample_ns":      ("max", "ns", "(Ron1 + 1/gm) CH"),
    "track_time_ns":      ("max", "ns", "largest step to the tracking accuracy"),
    "reference_ua":       ("max", "uA", "beta-multiplier branch current"),
    "tail_ua":            ("max", "uA", "tail current"),
    "fold_ua":            ("max", "uA", "current of each folding source"),
    "pair_gm_us":         ("min", "uS", "gm of each input device"),
}

# Figures written a second time with the kit's resistor coefficient applied
# by hand, which ngspice drops on the body of res_xhigh_po
COEFFICIENT_FIGURES = ("reference_ua", "tail_ua", "fold_ua", "pair_gm_us", "ota_current_ua",
                       "supply_current_ua", "gain_db_0v4", "gain_db_1v4", "crossing_khz",
                       "phase_margin_deg", "settling_ns")
COEFFICIENT_SUFFIX = "_tc"


class SizingError(RuntimeError):
    pass


class BudgetError(SizingError):
    def __init__(self, budget, message):
        super().__init__(message)
        self.budget = budget


# ----------------------------------------------------------------------------
# Specification and budget
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    res: str = "typical"
    cap: str = "typical"


# Keys of the limits file. The sizer reads the corners and the bounds of the
# locked rows, and it passes over the keys after them, which only signoff reads.
LEVEL_KEYS = ("res", "cap")
CORNER_KEYS = ("name", "process", "temp", "vdd", *LEVEL_KEYS)
SPEC_KEYS = ("kit", "corner", "spec") + ("kind",)
ROW_KEYS = ("name", "min", "max") + ("figure", "unit", "cell", "about", "samples", "statistic",
                                     "stretch")


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no {what} {path}")
    try:
        text = path.read_text()
        return tomllib.loads(text)
    except UnicodeDecodeError as error:
        raise SizingError(f"{what} {path} is not TOML ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{what} {path} is not TOML{_toml_place(text, error)}") from None


# tomllib gives the line of a fault but not its key, so the line is quoted
def _toml_place(text, error):
    found = re.fullmatch(r"(.*) \(at line (\d+), column \d+\)", str(error))
    if not found:
        return f" ({error})"
    number = int(found[2])
    lines = text.splitlines()
    line = lines[number - 1].strip() if number <= len(lines) else ""
    return f" at line {number} ({line}): {found[1][:1].lower()}{found[1][1:]}"


def _known(table, keys, where):
    for key in table:
        if key not in keys:
            raise SizingError(f"{where}: unknown key {key!r}")


def _number(table, key, where, positive=True, allow_zero=False):
    if key not in table:
        raise SizingError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise SizingError(f"{where}: {key} = {value!r} must be positive")
    return float(value)


def _entries(data, key, path):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SizingError(f"{path}: {key} must be a list of tables")
    return entries


def _named(data, key, what, keys, path):
    """Tables of an array by their names, as (where, table), each name once."""
    named = {}
    for number, entry in enumerate(_entries(data, key, path), 1):
        name = entry.get("name")
        where = f"{path}: {what} " + (repr(name) if isinstance(name, str) else f"number {number}")
        _known(entry, keys, where)
        if "name" not in entry:
            raise SizingError(f"{where}: name is missing")
        if not isinstance(name, str):
            raise SizingError(f"{where}: name = {name!r} is not a string")
        if name in named:
            raise SizingError(f"{path}: {what} name {name!r} is given twice")
        named[name] = (where, entry)
    return named


def read_spec(path=SPEC):
    data = _read_toml(path, "specification")
    _known(data, SPEC_KEYS, path)
    kit = data.get("kit")
    if kit != SPEC_KIT:
        raise SizingError(f"{path}: unknown kit {kit!r}, the sizer knows {SPEC_KIT}")

    corners = {}
    for name, (where, entry) in _named(data, "corner", "corner", CORNER_KEYS, path).items():
        process = entry.get("process")
        if process not in tables.TEMPERATURES:
            raise SizingError(f"{where}: unknown corner, process {process!r} has no tables")
        temperature = _number(entry, "temp", where, positive=False)
        if temperature not in tables.TEMPERATURES[process]:
            raise SizingError(f"{where}: unknown corner, no {process} tables at {temperature:g} C")
        vdd = _number(entry, "vdd", where)
        levels = [entry.get(key, "typical") for key in LEVEL_KEYS]
        for level in levels:
            if level not in LEVELS:
                raise SizingError(f"{where}: unknown corner, res or cap {level!r}")
        corners[name] = Corner(name, process, vdd, temperature, *levels)
    if "tt" not in corners:
        raise SizingError(f"{path}: no corner tt")

    named = _named(data, "spec", "row", ROW_KEYS, path)
    for name, bound in LOCKED.values():
        if name not in named:
            raise SizingError(f"{path}: row {name!r} is missing")
        where, entry = named[name]
        _number(entry, bound, where)
    rows = {name: entry for name, (_, entry) in named.items()}
    return corners, rows


# budget key: (locked row, its bound)
LOCKED = {
    "hold_error.total_mv": ("hold_error", "max"),
    "settling_ns":         ("settling", "max"),
    "noise_uv":            ("noise", "max"),
    "supply_current_ua":   ("supply_current", "max"),
    "gain_db":             ("ota_gain", "min"),
}

BUDGET_KEYS = ("gain_db", "settling_ns", "phase_margin_deg", "noise_uv", "supply_current_ua",
               "ota_gate_area_um2", "capacitor_area_um2")
HOLD_KEYS = ("offset_3sigma_mv", "gain_error_mv", "pedestal_mv", "residue_mv", "total_mv")
CONDITION_KEYS = ("reset_level_v", "input_low_v", "input_high_v", "input_middle_v",
                  "source_ohm", "load_pf", "x_parasitic_pf", "a_parasitic_pf",
                  "offset_factor", "step_v", "settle_accuracy_mv", "hold_step_v",
                  "clock_mhz", "period_ticks", "tracking_ticks", "held_ticks",
                  "track_accuracy_mv", "follower_ua", "digital_ua", "startup_ua",
                  "capacitor_array")
ZERO_ALLOWED = ("a_parasitic_pf", "x_parasitic_pf", "follower_ua", "digital_ua", "startup_ua")
CHOSEN_CORNERS = ("slewing_corner", "tracking_corner")


@dataclass
class Budget:
    conditions: dict
    limits: dict
    hold: dict
    slewing_corner: str
    tracking_corner: str


def read_budget(path, corners, rows):
    data = _read_toml(path, "budget")
    _known(data, ("conditions", "budget"), path)
    conditions = data.get("conditions", {})
    budget = data.get("budget", {})
    hold = budget.get("hold_error", {}) if isinstance(budget, dict) else {}
    for name, table, keys in (("conditions", conditions, CONDITION_KEYS + CHOSEN_CORNERS),
                              ("budget", budget, BUDGET_KEYS + ("hold_error",)),
                              ("budget.hold_error", hold, HOLD_KEYS)):
        if not isinstance(table, dict):
            raise SizingError(f"{path}: {name} must be a table")
        _known(table, keys, f"{path}: {name}")

    values = {}
    for key in CONDITION_KEYS:
        values[key] = _number(conditions, key, f"{path}: conditions",
                              allow_zero=key in ZERO_ALLOWED)
    limits = {key: _number(budget, key, f"{path}: budget") for key in BUDGET_KEYS}
    parts = {key: _number(hold, key, f"{path}: budget.hold_error", allow_zero=True)
             for key in HOLD_KEYS}
    if values["offset_factor"] < 1:
        raise SizingError(f"{path}: conditions: offset_factor = {values['offset_factor']:g} "
                          f"must be at least 1")

    # never looser than the locked rows
    for key, (row, bound) in LOCKED.items():
        value = parts["total_mv"] if key == "hold_error.total_mv" else limits[key]
        locked = float(rows[row][bound])
        looser = value > locked if bound == "max" else value < locked
        if looser:
            raise SizingError(f"{path}: budget {key} = {value:g} is looser than the locked "
                              f"{row} {bound} of {locked:g}")
    spent = sum(parts[key] for key in HOLD_KEYS if key != "total_mv")
    if spent > parts["total_mv"] + 1e-12:
        raise SizingError(f"{path}: budget.hold_error parts add up to {spent:g} mV, above "
                          f"total_mv = {parts['total_mv']:g}")

    chosen = []
    for key in CHOSEN_CORNERS:
        name = conditions.get(key)
        if name not in corners:
            raise SizingError(f"{path}: conditions: {key} = {name!r} is an unknown corner")
        chosen.append(name)
    return Budget(values, limits, parts, *chosen)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def scale(self):
        return self.w / tables.FINGER_WIDTH

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Stack:
    """Two devices of one width in series with their gates tied, the lower on the rail."""
    upper: Device
    lower: Device

    @property
    def kind(self):
        return self.upper.kind

    @property
    def w(self):
        return self.upper.w

    @property
    def l(self):
        return self.upper.l + self.lower.l

    @property
    def area(self):
        return self.upper.area + self.lower.area


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fingers(width, even=False):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    if even and count % 2:
        count += 1
    while count > 1 and width / count < FINGER_MIN:
        count -= 2 if even and count > 2 else 1
    return count


def device(kind, width, length, even=False):
    count = fingers(width, even)
    finger = snap(width / count)
    return Device(kind, round(finger * count, 3), snap(length), count)


# Instance names of sh_ota and the role of each
INSTANCES = {
    "xmb1":  ("bias_diode",     "beta multiplier, diode"),
    "xmb2":  ("bias_wide",      "beta multiplier, wide device"),
    "xmb3":  ("bias_mirror",    "beta multiplier, PMOS mirror"),
    "xmb4":  ("bias_mirror",    "beta multiplier, PMOS diode"),
    "xms1a": ("startup_p",      "start-up pull-up"),
    "xms1b": ("startup_p",      "start-up pull-up"),
    "xms2":  ("startup_n",      "start-up sense"),
    "xms3":  ("startup_kick",   "start-up kick"),
    "xmp5":  ("cascode_bias_p", "PMOS cascode bias diode"),
    "xmn5":  ("bias_sink",      "PMOS cascode bias sink"),
    "xmp6":  ("bias_source",    "NMOS cascode bias source"),
    "xmn6":  ("cascode_bias_n", "NMOS cascode bias diode"),
    "xmt":   ("tail",           "tail"),
    "xm1":   ("pair",           "input pair"),
    "xm2":   ("pair",           "input pair"),
    "xmf1":  ("fold",           "folding source"),
    "xmf2":  ("fold",           "folding source"),
    "xmc1":  ("cascode",        "PMOS cascode"),
    "xmc2":  ("cascode",        "PMOS cascode"),
    "xmnc1": ("mirror_cascode", "NMOS mirror cascode"),
    "xmnc2": ("mirror_cascode", "NMOS mirror cascode"),
    "xmm1":  ("mirror",         "NMOS mirror"),
    "xmm2":  ("mirror",         "NMOS mirror"),
}
RESISTORS = {"xrb": "beta multiplier", "xrp": "PMOS cascode bias", "xrn": "NMOS cascode bias"}

# A mirror drawn as two devices in series names them by their place
STACK_PLACES = {"a": "upper", "b": "lower"}

ROLE_KINDS = {
    "bias_diode": "nfet_01v8", "bias_wide": "nfet_01v8", "bias_mirror": "pfet_01v8",
    "startup_p": "pfet_01v8", "startup_n": "nfet_01v8", "startup_kick": "nfet_01v8",
    "cascode_bias_p": "pfet_01v8", "bias_sink": "nfet_01v8", "bias_source": "pfet_01v8",
    "cascode_bias_n": "nfet_01v8", "tail": "nfet_01v8", "pair": "nfet_01v8",
    "fold": "pfet_01v8", "cascode": "pfet_01v8", "mirror_cascode": "nfet_01v8",
    "mirror": "nfet_01v8",
}

# Start-up devices carry no current once the bias runs, so they are sized by
# rule, with narrow long pull-ups outside the tables' width bin.
STARTUP_NOTE = "carries no current once the bias runs, no operating point"
STARTUP = {
    "startup_p":    Device("pfet_01v8", 1.0, 20.0),
    "startup_n":    Device("nfet_01v8", 10.0, BIAS_LENGTH),
    "startup_kick": Device("nfet_01v8", 1.0, 1.0),
}


# The PMOS mirror of the beta multiplier works at two drain voltages
POINT_KEYS = {"xmb3": "bias_mirror.nb"}


def instances(devices):
    """Every instance of sh_ota as (role, description, device, operating point key)."""
    found = {}
    for name, (role, description) in INSTANCES.items():
        part = devices.get(role) or STARTUP[role]
        if isinstance(part, Stack):
            for suffix, place in STACK_PLACES.items():
                found[name + suffix] = (role, f"{description}, {place} device",
                                        getattr(part, place), f"{role}.{place}")
        else:
            found[name] = (role, description, part, POINT_KEYS.get(name, role))
    return found


@dataclass
class Design:
    devices: dict                    # role: Device or Stack
    resistors: dict                  # name: length in um
    currents: dict                   # nominal currents at tt in A
    ch: float
    switches: dict                   # name: {"n": Device or None, "p": Device or None}
    reset_level: float
    choice: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Corner models
# ----------------------------------------------------------------------------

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


def _check_bin(name, part):
    if part.finger < FINGER_MIN - 1e-9:
        raise SizingError(f"{name}: fingers of {part.finger:g} um lie outside the tables' "
                          f"width bin (from {FINGER_MIN:g} um)")


# Drain and body voltages are rounded to 1 mV, so lookups at nearby points
# share one interpolated curve. Against 0.2 mV steps this moved no figure of
# the sizer by more than 0.5% at tt, slow_hot and slow_cold.
def _bias(vds, vsb):
    vds = round(round(vds / BIAS_STEP) * BIAS_STEP, 4)
    vsb = round(round(vsb / BIAS_STEP) * BIAS_STEP, 4)
    if not tables.DRAIN[0] <= vds <= tables.DRAIN[-1]:
        raise tables.GridError(f"VDS = {vds:g} V is outside the tables' grid")
    if not -BIAS_STEP <= vsb <= tables.BODY[-1]:
        raise tables.GridError(f"VSB = {vsb:g} V is outside the tables' grid")
    return vds, max(vsb, 0.0)


def current(models, corner, part, vgs, vds, vsb=0.0):
    table = models.table(part.kind, corner)
    vds, vsb = _bias(vds, vsb)
    return table.look("id", part.l, vds, vsb, vgs=vgs) * part.scale


def gate_voltage(models, corner, part, drain_current, vds, vsb=0.0):
    if isinstance(part, Stack):
        _check_stack(part, vsb)
        return _stack_gate(models, corner, part, drain_current, vds)
    table = models.table(part.kind, corner)
    vds, vsb = _bias(vds, vsb)
    return table.vgs_at("id", drain_current / part.scale, part.l, vds, vsb)


def diode_voltage(models, corner, part, drain_current, vsb=0.0):
    vgs = 0.6
    for _ in range(3):
        vgs = gate_voltage(models, corner, part, drain_current, vgs, vsb)
    return vgs


def small_signal(models, corner, part, vgs, vds, vsb=0.0):
    if isinstance(part, Stack):
        return _stack_signal(models, corner, part, vgs, vds, vsb)
    values = models.table(part.kind, corner).point(part.l, *_bias(vds, vsb), vgs)
    return _scaled(values, part, vgs, vds, vsb)


def _scaled(values, part, vgs, vds, vsb):
    scaled = {name: value * part.scale for name, value in values.items() if name != "vth"}
    scaled["vth"] = values["vth"]
    scaled["vgs"], scaled["vds"], scaled["vsb"] = vgs, vds, vsb
    return scaled


# ----------------------------------------------------------------------------
# Devices in series
# ----------------------------------------------------------------------------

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
    try:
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


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def reference_current(models, corner, design, resistance):
    """Branch current of the beta multiplier with its resistor at the corner."""
    diode, wide = design.devices["bias_diode"], design.devices["bias_wide"]
    pmos = design.devices["bias_mirror"]

    def excess(log_current):
        branch = math.exp(log_current)
        nb = diode_voltage(models, corner, diode, branch)
        drop = branch * resistance
        if nb - drop <= 0:
            return -1.0
        pb = corner.vdd - diode_voltage(models, corner, pmos, branch)
        wide_current = current(models, corner, wide, nb - drop, max(pb - drop, 0.05),
                               min(drop, tables.BODY[-1]))
        return math.log(wide_current / branch)

    try:
        return math.exp(brentq(excess, math.log(1e-9), math.log(5e-6), xtol=1e-6))
    except ValueError:
        raise SizingError(f"the beta multiplier has no operating point at {corner.name}") from None


def operating_point(models, corner, design, outputs=(0.4, 0.9, 1.4), coefficient=False):
    """Currents, node voltages and small-signal figures of sh_ota at a corner.

    With coefficient, each resistor is scaled from what ngspice gives to what
    the kit's tc1 and tc2 declare at the corner's temperature.
    """
    devices = design.devices
    vdd, vr = corner.vdd, design.reset_level
    level = corner.res
    resistance = {name: models.passives.resistance(length, level)
                  for name, length in design.resistors.items()}
    if coefficient:
        resistance = {name: value * models.passives.coefficient_ratio(
                          design.resistors[name], level, corner.temperature)
                      for name, value in resistance.items()}

    reference = reference_current(models, corner, design, resistance["xrb"])
    nb = diode_voltage(models, corner, devices["bias_diode"], reference)
    vsg_mirror = diode_voltage(models, corner, devices["bias_mirror"], reference)
    pb = vdd - vsg_mirror

    # cascode bias branches, each sink at the voltage of the node it feeds
    bp2, bn2 = vdd / 2, vdd / 2
    for _ in range(3):
        sink = current(models, corner, devices["bias_sink"], nb, bp2)
        drop_p = sink * resistance["xrp"]
        bp2 = vdd - drop_p - diode_voltage(models, corner, devices["cascode_bias_p"], sink,
                                            drop_p)
        source = current(models, corner, devices["bias_source"], vsg_mirror, vdd - bn2)
        drop_n = source * resistance["xrn"]
        bn2 = drop_n + diode_voltage(models, corner, devices["cascode_bias_n"], source, drop_n)

    # signal path, iterated until no node moves by a rounding step
    fold_node, tail_node, mirror_node, o1 = vdd - 0.2, 0.5, MIRROR_DRAIN, 0.5
    moved = math.inf
    for _ in range(SETTLE_LOOPS):
        if moved < BIAS_STEP:
            break
        before = (fold_node, tail_node, mirror_node, o1)
        tail = current(models, corner, devices["tail"], nb, max(tail_node, 0.05))
        pair_vgs = gate_voltage(models, corner, devices["pair"], tail / 2,
                                max(fold_node - tail_node, 0.05), min(max(tail_node, 0), 1.5))
        tail_node = vr - pair_vgs
        if tail_node < 0.05:
            raise SizingError(f"the tail has {tail_node:.3f} V at {corner.name}")
        fold = current(models, corner, devices["fold"], vsg_mirror, max(vdd - fold_node, 0.05))
        branch = fold - tail / 2
        if branch <= 0:
            raise SizingError(f"the folding sources starve at {corner.name}")
        cascode_vsg = gate_voltage(models, corner, devices["cascode"], branch,
                                   max(fold_node - o1, 0.05), min(vdd - fold_node, 1.5))
        fold_node = min(bp2 + cascode_vsg, vdd - 0.05)
        o1 = gate_voltage(models, corner, devices["mirror"], branch, max(mirror_node, 0.05))
        mirror_vgs = gate_voltage(models, corner, devices["mirror_cascode"], branch,
                                  max(o1 - mirror_node, 0.05), min(max(mirror_node, 0), 1.5))
        mirror_node = bn2 - mirror_vgs
        if mirror_node < 0.05:
            raise SizingError(f"the mirror has {mirror_node:.3f} V of drain at {corner.name}")
        moved = max(abs(now - then) for now, then in
                    zip((fold_node, tail_node, mirror_node, o1), before))
    if moved >= BIAS_STEP:
        raise SizingError(f"the operating point at {corner.name} still moves {moved * 1e3:.2f} mV "
                          f"after {SETTLE_LOOPS} passes")

    points = {
        "pair": small_signal(models, corner, devices["pair"], pair_vgs,
                             fold_node - tail_node, tail_node),
        "tail": small_signal(models, corner, devices["tail"], nb, tail_node),
        "fold": small_signal(models, corner, devices["fold"], vsg_mirror, vdd - fold_node),
        "cascode": small_signal(models, corner, devices["cascode"], cascode_vsg,
                                fold_node - o1, vdd - fold_node),
        "mirror": small_signal(models, corner, devices["mirror"], o1, mirror_node),
        "mirror_cascode": small_signal(models, corner, devices["mirror_cascode"], mirror_vgs,
                                       o1 - mirror_node, mirror_node),
    }

    # bias devices, each at the nodes the branches above settled on
    drop_b = reference * resistance["xrb"]
    vsg_p = vdd - drop_p - bp2
    vgs_n = bn2 - drop_n
    points.update({
        "bias_diode": small_signal(models, corner, devices["bias_diode"], nb, nb),
        "bias_wide": small_signal(models, corner, devices["bias_wide"], nb - drop_b,
                                  pb - drop_b, drop_b),
        "bias_mirror": small_signal(models, corner, devices["bias_mirror"], vsg_mirror,
                                    vsg_mirror),
        "bias_mirror.nb": small_signal(models, corner, devices["bias_mirror"], vsg_mirror,
                                       vdd - nb),
        "bias_sink": small_signal(models, corner, devices["bias_sink"], nb, bp2),
        "cascode_bias_p": small_signal(models, corner, devices["cascode_bias_p"], vsg_p, vsg_p,
                                       drop_p),
        "bias_source": small_signal(models, corner, devices["bias_source"], vsg_mirror,
                                    vdd - bn2),
        "cascode_bias_n": small_signal(models, corner, devices["cascode_bias_n"], vgs_n, vgs_n,
                                       drop_n),
    })

    for role, point in list(points.items()):
        for place, part in point.get("parts", {}).items():
            points[f"{role}.{place}"] = part

    # output devices at each vout
    outputs_at = {}
    for vout in outputs:
        up, down = fold_node - vout, vout - mirror_node
        if up < tables.DRAIN[0] or down < tables.DRAIN[0]:
            outputs_at[vout] = None
            continue
        outputs_at[vout] = {
            "cascode": small_signal(models, corner, devices["cascode"], cascode_vsg, up,
                                    vdd - fold_node),
            "mirror_cascode": small_signal(models, corner, devices["mirror_cascode"],
                                           mirror_vgs, down, mirror_node),
        }

    bias_current = 2 * reference + sink + source
    return {
        "reference": reference, "tail": tail, "fold": fold, "branch": branch,
        "sink": sink, "source": source, "bias": bias_current,
        "ota": 2 * fold + bias_current,
        "nodes": {"nb": nb, "pb": pb, "bp2": bp2, "bn2": bn2, "tail": tail_node,
                  "f": fold_node, "o1": o1, "m": mirror_node},
        "points": points, "outputs": outputs_at, "resistance": resistance,
    }


# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

def switch_resistance(models, corner, switch, level):
    """Chord resistance of an nfet, pfet or CMOS switch at a level, bulks on the rails.

    A gate drive above the tables' 1.8 V is looked up at 1.8 V, which
    overstates Ron at the corners of 1.89 V.
    """
    if "ohm" in switch:
        return switch["ohm"]
    conductance = 0.0
    nfet, pfet = switch.get("n"), switch.get("p")
    if nfet is not None:
        vgs = corner.vdd if switch.get("boost") else corner.vdd - level
        if vgs > 0:
            conductance += current(models, corner, nfet, min(vgs, tables.GATE[-1]),
                                   SWITCH_CHORD, level) / SWITCH_CHORD
    if pfet is not None and level > 0:
        conductance += current(models, corner, pfet, min(level, tables.GATE[-1]),
                               SWITCH_CHORD, corner.vdd - level) / SWITCH_CHORD
    if conductance <= 0:
        raise SizingError(f"a switch does not conduct at {level:g} V at {corner.name}")
    return 1 / conductance


def switch_capacitance(models, corner, switch, level):
    """Drain capacitance of a switch, seen on each of its sides."""
    if "ohm" in switch:
        return 0.0
    total = 0.0
    for kind in ("n", "p"):
        part = switch.get(kind)
        if part is not None:
            vgs = corner.vdd - level if kind == "n" else level
            values = models.table(part.kind, corner).point(
                part.l, SWITCH_CHORD, min(level if kind == "n" else corner.vdd - level,
                                          tables.BODY[-1]), min(max(vgs, 0), tables.GATE[-1]))
            total += values["cdd"] * part.scale
    return total


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _gain(op, vout):
    found = op["outputs"][vout]
    if found is None:
        return 0.0
    points = op["points"]
    pair, fold, mirror = points["pair"], points["fold"], points["mirror"]
    cascode, mirror_cascode = found["cascode"], found["mirror_cascode"]
    return equations.folded_cascode_gain(
        pair["gm"], pair["gds"], (fold["gm"], fold["gmb"], fold["gds"]),
        (cascode["gm"], cascode["gmb"], cascode["gds"]),
        (mirror["gm"], mirror["gmb"], mirror["gds"]),
        (mirror_cascode["gm"], mirror_cascode["gmb"], mirror_cascode["gds"]))


def _db(gain):
    return 20 * math.log10(gain) if gain > 0 else 0.0


def corner_figures(models, corner, design, budget, coefficient=False):
    conditions = budget.conditions
    outputs = _outputs(conditions)
    op = operating_point(models, corner, design, outputs, coefficient=coefficient)
    points = op["points"]
    pair, fold, mirror = points["pair"], points["fold"], points["mirror"]
    cascode, mirror_cascode = points["cascode"], points["mirror_cascode"]
    devices = design.devices
    ch = design.ch
    cx = conditions["x_parasitic_pf"] * 1e-12
    figures = {}

    # offset
    ratio_fold, ratio_mirror = fold["gm"] / pair["gm"], mirror["gm"] / pair["gm"]
    sigma_pair = equations.pelgrom_sigma(models.a_vgs("nfet_01v8"), devices["pair"].w * 1e-6,
                                         devices["pair"].l * 1e-6)
    sigma_fold = equations.pelgrom_sigma(models.a_vgs("pfet_01v8"), devices["fold"].w * 1e-6,
                                         devices["fold"].l * 1e-6)
    sigma_mirror = equations.pelgrom_sigma(models.a_vgs("nfet_01v8"),
                                           devices["mirror"].w * 1e-6,
                                           devices["mirror"].l * 1e-6)
    offset = equations.input_offset(sigma_pair, [(ratio_fold, sigma_fold),
                                                 (ratio_mirror, sigma_mirror)])
    figures["offset_sigma_mv"] = offset * 1e3

    # gain
    gains = {vout: _gain(op, vout) for vout in GAIN_OUTPUTS}
    for vout, gain in gains.items():
        figures[f"gain_db_{str(vout).replace('.', 'v')}"] = _db(gain)

    # gain error over the hold bench's steps
    profile = [_gain(op, vout) for vout in outputs]
    balance = op["nodes"]["o1"]
    sequence = equations.hold_levels(*_levels(conditions))
    steps = step_errors(sequence, balance, outputs, profile, cx, pair["cgg"], ch)
    before, level, error = worst_step(steps)
    figures["gain_error_mv"] = abs(error) * 1e3
    figures["gain_error_step_v"] = [before, level]
    figures["step_errors_uv"] = [step[2] * 1e6 for step in steps]
    figures["balance_v"] = balance
    figures["input_difference_uv"] = {
        level: (equations.input_difference(level, balance, outputs, profile) * 1e6
                if math.isfinite(error) else math.inf) for level in sorted(set(sequence))}

    # hold loop capacitances
    switch_x = switch_capacitance(models, corner, design.switches["s4"], design.reset_level)
    cin = equations.input_capacitance(pair["cgs"], pair["cgg"], cx)
    beta = equations.feedback_factor(ch, cin)
    output = (conditions["load_pf"] + conditions["a_parasitic_pf"]) * 1e-12
    output += points["cascode"]["cdd"] + points["mirror_cascode"]["cdd"]
    load = equations.hold_load(output, cin, ch)
    figures["tau_amp_ns"] = equations.tau_amp(pair["gm"], output, cin, ch) * 1e9

    # poles of the folding node, the mirror and the switches in the loop
    fold_capacitance = pair["cdd"] + fold["cdd"] + cascode["css"]
    fold_pole = equations.folding_pole(cascode["gm"], cascode["gmb"], fold_capacitance)
    o1_capacitance = 2 * mirror["cgg"] + cascode["cdd"] + mirror_cascode["cdd"]
    m_capacitance = mirror["cdd"] + mirror_cascode["css"]
    m_pole = equations.folding_pole(mirror_cascode["gm"], mirror_cascode["gmb"], m_capacitance)
    doublet = equations.mirror_doublet(mirror["gm"], o1_capacitance, m_pole)
    mirror_pole = doublet[1]
    levels = _levels(conditions)
    r3 = max(switch_resistance(models, corner, design.switches["s3"], level) for level in levels)
    r4 = switch_resistance(models, corner, design.switches["s4"], design.reset_level)
    gate = equations.input_capacitance(pair["cgs"], pair["cgg"], switch_x)
    poles = [fold_pole]
    s4_pole = s3_pole = math.inf
    if r4 > 0:
        s4_pole = 1 / (2 * math.pi * r4 * gate)
        poles.append(s4_pole)
    if r3 > 0:
        s3_pole = 1 / (2 * math.pi * r3 * (ch * cin / (ch + cin)))
        poles.append(s3_pole)
    doublets = [doublet]
    margin, crossing = equations.phase_margin(gains[0.9], pair["gm"], beta, load, poles, doublets)
    figures["phase_margin_deg"] = margin
    figures["crossing_khz"] = crossing / 1e3
    figures["poles_khz"] = {"fold": fold_pole / 1e3, "mirror": mirror_pole / 1e3,
                            "s3": s3_pole / 1e3, "s4": s4_pole / 1e3}

    # slewing and settling
    slew = equations.slew_current(op["tail"], op["fold"])
    figures["slew_current_ua"] = slew * 1e6
    figures["slew_rate_v_us"] = equations.slew_rate(slew, load) / 1e6
    window = equations.settling_window(conditions["period_ticks"] / (conditions["clock_mhz"] * 1e6))
    slewing = equations.slewing_time(conditions["step_v"], slew, load, pair["gm"], beta)
    figures["slewing_share"] = slewing / window
    accuracy = conditions["settle_accuracy_mv"] * 1e-3
    if margin <= 0:
        figures["settling_ns"] = math.inf
        figures["residue_mv"] = math.inf
    else:
        clipped = min(margin, 89.9)
        figures["settling_ns"] = equations.settling_time(
            conditions["step_v"], slew, load, pair["gm"], beta, crossing, clipped, accuracy,
            doublets) * 1e9
        held = conditions["held_ticks"] / (conditions["clock_mhz"] * 1e6)
        figures["residue_mv"] = _residue(conditions["hold_step_v"], slew, load, pair["gm"],
                                         beta, crossing, clipped, held, doublets) * 1e3

    # noise
    temperature = corner.temperature
    factor_noise = equations.noise_factor(pair["gm"], [fold["gm"], mirror["gm"]], GAMMA)
    hold_noise = equations.hold_noise(factor_noise, beta, load, temperature)
    sampled = equations.sampled_noise(ch, ch, conditions["x_parasitic_pf"] * 1e-12, temperature)
    figures["noise_hold_uv"] = hold_noise * 1e6
    figures["noise_sampled_uv"] = sampled * 1e6
    figures["noise_uv"] = equations.root_sum_square(hold_noise, sampled) * 1e6

    # tracking
    r1 = max(switch_resistance(models, corner, design.switches["s1"], level) for level in levels)
    req = switch_resistance(models, corner, design.switches["seq"], design.reset_level)
    r1_prime = switch_resistance(models, corner, design.switches["s1_prime"], 0.0)
    tau_track = equations.tau_track(conditions["source_ohm"], r1, req, r1_prime, ch, ch)
    figures["tau_track_ns"] = tau_track * 1e9
    figures["tau_sample_ns"] = equations.tau_sample(r1, pair["gm"], ch) * 1e9
    figures["track_time_ns"] = tau_track * _track_count(conditions) * 1e9
    figures["switch_kohm"] = {"s1": r1 / 1e3, "seq": req / 1e3, "s1_prime": r1_prime / 1e3,
                              "s3": r3 / 1e3, "s4": r4 / 1e3}

    # currents
    scale = op["reference"] / design.currents["reference"]
    block = (op["ota"] + (conditions["follower_ua"] * scale + conditions["startup_ua"]
                          + conditions["digital_ua"] * corner.vdd / 1.8) * 1e-6)
    figures["ota_current_ua"] = op["ota"] * 1e6
    figures["supply_current_ua"] = block * 1e6
    figures["reference_ua"] = op["reference"] * 1e6
    figures["tail_ua"] = op["tail"] * 1e6
    figures["fold_ua"] = op["fold"] * 1e6
    figures["pair_gm_us"] = pair["gm"] * 1e6

    # hold error at vout
    # The offset term is the random part alone. The systematic input
    # difference, which is also the mean of an offset Monte Carlo, is the
    # gain error's delta and is counted there once.
    hold = budget.hold
    figures["offset_factor"] = equations.output_offset(1.0, cx, ch)
    figures["offset_3sigma_mv"] = equations.output_offset(3 * offset, cx, ch) * 1e3
    figures["hold_error_mv"] = (figures["gain_error_mv"] + figures["offset_3sigma_mv"]
                                + hold["pedestal_mv"] + hold["residue_mv"])

    figures["cin_pf"] = cin * 1e12
    figures["beta"] = beta
    figures["load_pf"] = load * 1e12
    figures["operating"] = op
    return figures


def with_coefficient(models, design, found, budget):
    """Adds to each corner's figures, under coefficient, those with the resistor coefficient."""
    for name, figures in found.items():
        figures["coefficient"] = corner_figures(models, models.corners[name], design, budget,
                                                coefficient=True)
    return found


def _levels(conditions):
    return equations.input_levels(conditions["input_low_v"], conditions["input_middle_v"],
                                  conditions["input_high_v"])


def _outputs(conditions):
    """Outputs for the gain profile, evenly over the input range and the ota bench's."""
    low, _, high = _levels(conditions)
    grid = {round(low + (high - low) * index / (GAIN_POINTS - 1), 6)
            for index in range(GAIN_POINTS)}
    return tuple(sorted(grid | set(GAIN_OUTPUTS)))


def _window(conditions):
    return equations.tracking_window(conditions["tracking_ticks"], conditions["clock_mhz"] * 1e6)


def _track_count(conditions):
    return equations.time_constants(conditions["hold_step_v"],
                                    conditions["track_accuracy_mv"] * 1e-3)


def step_errors(levels, balance, outputs, gains, cx, cgg, ch):
    """Gain error at vout of every step of a level sequence, as (before, level, error in V).

    A gain of zero, where an output device leaves the tables, or a balance
    point outside the outputs makes every error unbounded.
    """
    steps = list(zip(levels, levels[1:]))
    if not steps:
        raise SizingError("a level sequence needs two levels or more")
    if min(gains) <= 0 or not outputs[0] <= balance <= outputs[-1]:
        return [(before, level, math.inf) for before, level in steps]
    return [(before, level, equations.step_error(level, before, balance, outputs, gains, cx,
                                                 cgg, ch))
            for before, level in steps]


def worst_step(steps):
    """The step of greatest error, either sign; the first one on a tie."""
    if not steps:
        raise SizingError("no step to pick a worst one from")
    for before, level, error in steps:
        if not isinstance(error, (int, float)) or math.isnan(error):
            raise SizingError(f"step {before:g} to {level:g} V has no error: {error!r}")
    return max(steps, key=lambda step: abs(step[2]))


def _residue(step, slew, load, gm, beta, crossing, margin, held, doublets):
    """Error left at the end of the hold after the largest step."""

    def time_to(accuracy):
        return equations.settling_time(step, slew, load, gm, beta, crossing, margin, accuracy,
                                       doublets)

    low, high = 1e-9, step
    if time_to(high) > held:
        return step
    for _ in range(60):
        middle = math.sqrt(low * high)
        if time_to(middle) > held:
            low = middle
        else:
            high = middle
    return high


# ----------------------------------------------------------------------------
# Worst corners and budgets
# ----------------------------------------------------------------------------

def worst(by_corner, sense):
    """The corner where a figure is worst, and its value; the first one on a tie."""
    if not by_corner:
        raise SizingError("no corner to pick a worst one from")
    if sense not in ("max", "min"):
        raise SizingError(f"unknown sense {sense!r}")
    for name, value in by_corner.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise SizingError(f"figure at {name} is not a number: {value!r}")
    pick = max if sense == "max" else min
    name = pick(by_corner, key=lambda corner: by_corner[corner])
    return name, by_corner[name]


def area(design, budget):
    """Gate area of sh_ota and the array area of the four hold capacitors, in um2."""
    gates = sum(part.area for _, _, part, _ in instances(design.devices).values())
    plates = 4 * design.ch / design.choice["capacitance_density"]
    return gates, plates * budget.conditions["capacitor_array"]


CHECKS = (
    ("hold_error.offset_3sigma_mv", lambda figures, budget: figures["offset_3sigma_mv"], "max",
     lambda budget: budget.hold["offset_3sigma_mv"]),
    ("hold_error.gain_error_mv", lambda figures, budget: figures["gain_error_mv"], "max",
     lambda budget: budget.hold["gain_error_mv"]),
    ("hold_error.residue_mv", lambda figures, budget: figures["residue_mv"], "max",
     lambda budget: budget.hold["residue_mv"]),
    ("hold_error.total_mv", lambda figures, budget: figures["hold_error_mv"], "max",
     lambda budget: budget.hold["total_mv"]),
    ("gain_db", lambda figures, budget: min(figures["gain_db_0v4"], figures["gain_db_1v4"]),
     "min", lambda budget: budget.limits["gain_db"]),
    ("settling_ns", lambda figures, budget: figures["settling_ns"], "max",
     lambda budget: budget.limits["settling_ns"]),
    ("phase_margin_deg", lambda figures, budget: figures["phase_margin_deg"], "min",
     lambda budget: budget.limits["phase_margin_deg"]),
    ("noise_uv", lambda figures, budget: figures["noise_uv"], "max",
     lambda budget: budget.limits["noise_uv"]),
    ("supply_current_ua", lambda figures, budget: figures["supply_current_ua"], "max",
     lambda budget: budget.limits["supply_current_ua"]),
    ("fold_current", lambda figures, budget: figures["fold_ua"] - figures["tail_ua"], "min",
     lambda budget: 0.0),
)


def misses(design, figures_by_corner, budget):
    """Every budget the figures miss, as (budget, corner, value, bound)."""
    found = []
    for name, figure, sense, bound in CHECKS:
        values = {corner: figure(figures, budget) for corner, figures in figures_by_corner.items()}
        corner, value = worst(values, sense)
        limit = bound(budget)
        if (value > limit) if sense == "max" else (value < limit):
            found.append((name, corner, value, limit))

    # rules of a corner of their own
    slewing = budget.slewing_corner
    if slewing in figures_by_corner:
        share = figures_by_corner[slewing]["slewing_share"]
        if share > equations.SLEWING_SHARE:
            found.append(("slewing_share", slewing, share, equations.SLEWING_SHARE))
    tracking = budget.tracking_corner
    if tracking in figures_by_corner:
        window = _window(budget.conditions)
        value = figures_by_corner[tracking]["track_time_ns"]
        if value > window * 1e9:
            found.append(("tracking_ticks", tracking, value, window * 1e9))

    gates, capacitors = area(design, budget)
    if gates > budget.limits["ota_gate_area_um2"]:
        found.append(("ota_gate_area_um2", "layout", gates, budget.limits["ota_gate_area_um2"]))
    if capacitors > budget.limits["capacitor_area_um2"]:
        found.append(("capacitor_area_um2", "layout", capacitors,
                      budget.limits["capacitor_area_um2"]))
    return found


def coefficient_misses(design, figures_by_corner, budget):
    """Budgets the figures miss with the resistor coefficient, and those missed only so."""
    plain = {name for name, _, _, _ in misses(design, figures_by_corner, budget)}
    declared = misses(design, {corner: figures["coefficient"]
                               for corner, figures in figures_by_corner.items()}, budget)
    return declared, [miss for miss in declared if miss[0] not in plain]


def coefficient_lines(figures_by_corner):
    """Worst of each figure as ngspice simulates it and with the resistor coefficient."""
    lines = []
    for name in COEFFICIENT_FIGURES:
        sense, unit, _ = FIGURES[name]
        plain = worst({corner: figures[name] for corner, figures in figures_by_corner.items()},
                      sense)
        declared = worst({corner: figures["coefficient"][name]
                          for corner, figures in figures_by_corner.items()}, sense)
        lines.append(f"{name} {plain[1]:.4g} {unit} at {plain[0]}, with the resistor "
                     f"coefficient {declared[1]:.4g} {unit} at {declared[0]}")
    return lines


def check(design, figures_by_corner, budget):
    """Raises on the first budget the figures miss, naming it."""
    found = misses(design, figures_by_corner, budget)
    if found:
        name, corner, value, limit = found[0]
        raise BudgetError(name, f"budget {name} is not met: {value:.4g} at {corner} "
                                f"against {limit:g}")


def _corner_order(corners, budget):
    first = [budget.tracking_corner, "tt", "slow_hot", "fast_hot"]
    ordered = []
    for name in first + list(corners):
        if name in corners and name not in ordered:
            ordered.append(name)
    return ordered


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def _matched(models, corner, kind, drain_current, length, area_for, least_gm_id, vds, vsb,
             even=False):
    """Width at a length that gives a device the area its offset share needs."""
    table = models.table(kind, corner)
    vds, vsb = _bias(vds, vsb)
    width = drain_current / table.look("id/w", length, vds, vsb, at=("gm/id", least_gm_id))
    for _ in range(8):
        gm_id = table.look("gm/id", length, vds, vsb, at=("id/w", drain_current / width))
        needed = area_for(gm_id) / length
        if needed <= width * 1.001:
            return device(kind, max(width, FINGER_MIN), length, even), gm_id
        width = needed
    raise SizingError(f"the {kind} of {length:g} um at {drain_current * 1e6:.3g} uA never "
                      f"reaches the area of its offset share")


def _sized_by_density(models, corner, kind, drain_current, gm_id, length, vds, vsb):
    table = models.table(kind, corner)
    vds, vsb = _bias(vds, vsb)
    density = table.look("id/w", length, vds, vsb, at=("gm/id", gm_id))
    return device(kind, max(drain_current / density, FINGER_MIN), length)


def size_ota(models, budget, tail_ratio, fold_extra, mirror_length, fold_length, fold_drain,
             split, cascode):
    """sh_ota for one point of the search, nominal at tt."""
    corner = models.corners["tt"]
    conditions = budget.conditions
    tail = tail_ratio * REFERENCE
    fold = (tail_ratio + fold_extra) * REFERENCE
    branch = fold - tail / 2

    # offset shares of the input-referred sigma
    sigma = budget.hold["offset_3sigma_mv"] * 1e-3 / (3 * conditions["offset_factor"])
    share_pair, share_fold, share_mirror = (math.sqrt(part) * sigma * 1e3 for part in split)
    a_n, a_p = models.a_vgs("nfet_01v8") * 1e9, models.a_vgs("pfet_01v8") * 1e9

    pair, pair_gm_id = _matched(models, corner, "nfet_01v8", tail / 2, PAIR_LENGTH,
                                lambda gm_id: (a_n / share_pair) ** 2, PAIR_GM_ID, 0.8, 0.6,
                                even=True)
    gm_pair = pair_gm_id * tail / 2
    fold_part, _ = _matched(models, corner, "pfet_01v8", fold, fold_length,
                            lambda gm_id: (gm_id * fold / gm_pair * a_p / share_fold) ** 2,
                            FOLD_GM_ID, fold_drain, 0.0, even=True)
    mirror, _ = _matched(models, corner, "nfet_01v8", branch, mirror_length,
                         lambda gm_id: (gm_id * branch / gm_pair * a_n / share_mirror) ** 2,
                         MIRROR_GM_ID, MIRROR_DRAIN, 0.0)
    cascode_length, cascode_gm_id = cascode
    cascode = _sized_by_density(models, corner, "pfet_01v8", branch, cascode_gm_id,
                                cascode_length, 0.4, fold_drain)
    mirror_cascode = _sized_by_density(models, corner, "nfet_01v8", branch, cascode_gm_id,
                                       cascode_length, 0.4, MIRROR_DRAIN)

    # bias devices mirror by width at equal length
    diode = Device("nfet_01v8", BIAS_FINGER, BIAS_LENGTH)
    wide = device("nfet_01v8", MULTIPLIER * BIAS_FINGER, BIAS_LENGTH)
    tail_part = device("nfet_01v8", BIAS_FINGER * tail_ratio, BIAS_LENGTH)
    mirror_width = fold_part.w * REFERENCE / fold
    if mirror_width < FINGER_MIN:
        raise SizingError(f"the PMOS bias diode would be {mirror_width:.2f} um wide")
    bias_mirror = device("pfet_01v8", mirror_width, fold_part.l)
    sink = Device("nfet_01v8", BIAS_FINGER, BIAS_LENGTH)
    source = bias_mirror
    bias_p = device("pfet_01v8", max(cascode.w * REFERENCE / branch, FINGER_MIN), cascode.l)
    bias_n = device("nfet_01v8", max(mirror_cascode.w * REFERENCE / branch, FINGER_MIN),
                    mirror_cascode.l)

    devices = {"bias_diode": diode, "bias_wide": wide, "bias_mirror": bias_mirror,
               "bias_sink": sink, "bias_source": source, "cascode_bias_p": bias_p,
               "cascode_bias_n": bias_n, "tail": tail_part, "pair": pair, "fold": fold_part,
               "cascode": cascode, "mirror_cascode": mirror_cascode, "mirror": mirror}
    for role, part in devices.items():
        _check_bin(role, part)

    resistors = _size_resistors(models, corner, devices, branch, fold_drain)
    return devices, resistors, {"reference": REFERENCE, "tail": tail, "fold": fold,
                                "branch": branch}


def _length_for(models, resistance):
    ohm_per_m, end = models.passives.resistor("typical")
    length = (resistance - end) / (ohm_per_m * 1e-6)
    if length <= 1:
        raise SizingError(f"a resistor of {resistance / 1e3:.1f} kohm is too short to draw")
    return snap(length)


def _size_resistors(models, corner, devices, branch, fold_drain):
    diode, wide = devices["bias_diode"], devices["bias_wide"]
    nb = diode_voltage(models, corner, diode, REFERENCE)
    pb = corner.vdd - diode_voltage(models, corner, devices["bias_mirror"], REFERENCE)

    # beta multiplier
    resistance = 100e3
    for _ in range(8):
        drop = REFERENCE * resistance
        vgs_wide = gate_voltage(models, corner, wide, REFERENCE, max(pb - drop, 0.05), drop)
        resistance = (nb - vgs_wide) / REFERENCE
        if resistance <= 0:
            raise SizingError("the beta multiplier's devices give no resistor")

    # PMOS cascode bias sets VSD of the folding sources
    cascode_vsg = gate_voltage(models, corner, devices["cascode"], branch, 0.4, fold_drain)
    bp2 = corner.vdd - fold_drain - cascode_vsg
    rp = 100e3
    for _ in range(8):
        drop = REFERENCE * rp
        vsg = diode_voltage(models, corner, devices["cascode_bias_p"], REFERENCE, drop)
        rp = (corner.vdd - bp2 - vsg) / REFERENCE
        if rp <= 0:
            raise SizingError("the PMOS cascode bias needs no resistor")

    # NMOS cascode bias sets VDS of the mirror
    bn2 = MIRROR_DRAIN + gate_voltage(models, corner, devices["mirror_cascode"], branch, 0.4,
                                      MIRROR_DRAIN)
    rn = 100e3
    for _ in range(8):
        drop = REFERENCE * rn
        vgs = diode_voltage(models, corner, devices["cascode_bias_n"], REFERENCE, drop)
        rn = (bn2 - vgs) / REFERENCE
        if rn <= 0:
            raise SizingError("the NMOS cascode bias needs no resistor")
    return {name: _length_for(models, value)
            for name, value in (("xrb", resistance), ("xrp", rp), ("xrn", rn))}


def size_switches(models, budget, ch, reset_level, crossing_guess):
    """Switches of one bank, fingers in the tables' bin, L = 0.15 um."""
    conditions = budget.conditions
    tracking = models.corners[budget.tracking_corner]
    series = ch / 2
    allowed = _window(conditions) / _track_count(conditions) / series - conditions["source_ohm"]
    if allowed <= 0:
        raise BudgetError("tracking_ticks", "budget tracking_ticks is not met: the source "
                                            "resistance alone is too slow")
    levels = _levels(conditions)

    def unit(kinds, boost=False):
        parts = {kind: Device(f"{kind}fet_01v8", tables.FINGER_WIDTH, SWITCH_LENGTH)
                 for kind in kinds}
        if boost:
            parts["boost"] = True
        return parts

    def widen(parts, resistance, target):
        scale = max(resistance / target, FINGER_MIN / tables.FINGER_WIDTH)
        sized = {}
        for kind, part in parts.items():
            if kind == "boost":
                sized[kind] = part
            else:
                sized[kind] = device(part.kind, math.ceil(part.w * scale * 2) / 2, part.l)
        return sized

    switches = {}
    s1 = unit("n", boost=True)
    r1 = max(switch_resistance(models, tracking, s1, level) for level in levels)
    switches["s1"] = widen(s1, r1, allowed * TRACK_SHARES["s1"])
    seq = unit("np")
    req = switch_resistance(models, tracking, seq, reset_level)
    switches["seq"] = widen(seq, req, allowed * TRACK_SHARES["seq"])
    s1_prime = unit("n")
    r1_prime = switch_resistance(models, tracking, s1_prime, 0.0)
    switches["s1_prime"] = widen(s1_prime, r1_prime, allowed * TRACK_SHARES["s1_prime"])
    switches["s2"] = dict(switches["seq"])

    # S3 and S4 keep their poles a decade above the loop's crossing
    cin_guess = ch / 2
    s3 = unit("np")
    r3 = max(switch_resistance(models, tracking, s3, level) for level in levels)
    target3 = 1 / (2 * math.pi * SWITCH_POLE_RATIO * crossing_guess * cin_guess)
    switches["s3"] = widen(s3, r3, target3)
    s4 = unit("np")
    r4 = switch_resistance(models, tracking, s4, reset_level)
    target4 = 1 / (2 * math.pi * SWITCH_POLE_RATIO * crossing_guess * cin_guess)
    switches["s4"] = widen(s4, r4, target4)
    switches["s3_prime"] = {"n": switches["s3"]["n"]}
    return switches


def hold_capacitor(budget):
    """Smallest CH, in 0.5 pF steps, whose offset factor stays within the budget's."""
    conditions = budget.conditions
    cx = conditions["x_parasitic_pf"]
    needed = cx / (conditions["offset_factor"] - 1) if conditions["offset_factor"] > 1 else math.inf
    if not math.isfinite(needed):
        raise SizingError("offset_factor of 1 leaves no room for Cx")
    return max(math.ceil(needed * 2 - 1e-9) / 2, 0.5) * 1e-12


def candidates():
    points = itertools.product(TAIL_RATIOS, FOLD_EXTRA, MIRROR_LENGTHS, FOLD_LENGTHS,
                               FOLD_DRAINS, OFFSET_SPLITS, CASCODES)
    return sorted(points, key=lambda point: (point[0] + point[1], point[0]))


def shortfall(found):
    """Misses ranked by their count, then by how far they fall short in all."""
    total = 0.0
    for name, corner, value, limit in found:
        if not math.isfinite(value):
            total += 10.0
        else:
            total += abs(value - limit) / max(abs(limit), 1e-12)
    return len(found), total


def _design(models, budget, point, ch, density, switches):
    tail_ratio, fold_extra, mirror_length, fold_length, fold_drain, split, cascode = point
    devices, resistors, currents = size_ota(models, budget, *point)
    vr = budget.conditions["reset_level_v"]
    design = Design(devices, resistors, currents, ch, {}, vr,
                    {"capacitance_density": density, "tail_ratio": tail_ratio,
                     "fold_extra": fold_extra, "mirror_length": mirror_length,
                     "fold_length": fold_length, "fold_drain": fold_drain,
                     "offset_split": split, "cascode_length": cascode[0],
                     "cascode_gm_id": cascode[1]})
    design.switches = {name: dict(parts) for name, parts in switches.items()}
    return design


def screening_corners(corners):
    """Names of the corners of the lowest supply, where headroom and speed are worst."""
    lowest = min(corner.vdd for corner in corners.values())
    return [name for name, corner in corners.items() if corner.vdd == lowest]


def size(models, budget, report=None, finalists=30, jobs=None):
    """The design of least current that meets every budget at every corner.

    Candidates are screened at the corners of the lowest supply, where
    headroom and settling are worst, and the best of them are then judged at
    every corner. Returns the design, its figures and its misses, which are
    empty when it meets every budget. The points are shared among jobs
    workers, one a core by default, and the result does not depend on their
    number.
    """
    jobs = cores() if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SizingError(f"jobs = {jobs!r} must be a whole number of at least 1")
    ch = hold_capacitor(budget)
    density = models.passives.capacitance(100.0, 100.0, "typical") / 1e4

    # The switches do not depend on the point, and a tracking window they
    # cannot meet must stop the sizer here rather than skip every point.
    switches = size_switches(models, budget, ch, budget.conditions["reset_level_v"],
                             SWITCH_CROSSING)
    points = candidates()
    search = {"models": models, "budget": budget, "bank": (ch, density, switches),
              "screen": screening_corners(models.corners),
              "order": _corner_order(models.corners, budget)}

    with Runner(max(1, min(jobs, len(points))), search) as run:
        ranked = [found for found in run(_screen, list(enumerate(points)), SCREEN_CHUNK)
                  if found is not None]
        if not ranked:
            raise SizingError("no point of the search could be sized")
        ranked.sort()
        if report:
            report(f"size: {len(ranked)} of {len(points)} candidates sized, "
                   f"{sum(1 for rank in ranked if rank[0][0] == 0)} meet every budget at "
                   f"{' and '.join(search['screen'])}")

        # finalists in their rank, the first that meets every budget wins
        best = None
        for judged in run(_judge, [point for _, _, point in ranked[:finalists]], 1):
            if judged is None:
                continue
            if not judged[2]:
                design, found, _ = judged
                return design, with_coefficient(models, design, found, budget), []
            if best is None or shortfall(judged[2]) < shortfall(best[2]):
                best = judged
    if best is None:
        raise SizingError("no finalist could be judged at every corner")
    design, found, found_misses = best
    return design, with_coefficient(models, design, found, budget), found_misses


# ----------------------------------------------------------------------------
# Search workers
# ----------------------------------------------------------------------------

SCREEN_CHUNK = 4
THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")
OPENBLAS_NAMES = ("openblas_{}_num_threads", "openblas_{}_num_threads64_",
                  "scipy_openblas_{}_num_threads", "scipy_openblas_{}_num_threads64_")

# models, budget and bank of a worker, set as it starts
_search = {}


def cores():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def _screen(search, item):
    """Rank of one point at the screening corners, or None where it cannot be sized."""
    index, point = item
    models, budget = search["models"], search["budget"]
    try:
        design = _design(models, budget, point, *search["bank"])
        found = {name: corner_figures(models, models.corners[name], design, budget)
                 for name in search["screen"]}
    except (SizingError, tables.TableError, equations.EquationError):
        return None
    return shortfall(misses(design, found, budget)), index, point


def _judge(search, point):
    """Design, figures and misses of one point at every corner."""
    models, budget = search["models"], search["budget"]
    design = _design(models, budget, point, *search["bank"])
    try:
        found = {name: corner_figures(models, models.corners[name], design, budget)
                 for name in search["order"]}
    except (SizingError, tables.TableError, equations.EquationError):
        return None
    return design, found, misses(design, found, budget)


def _in_worker(task, item):
    return task(_search, item)


def _start_worker(search):
    for name in THREAD_VARIABLES:
        os.environ[name] = "1"
    _search.clear()
    _search.update(search)


def openblas():
    """Functions that get and set the thread count of each OpenBLAS in this process."""
    with open("/proc/self/maps") as maps:
        paths = sorted({line.split()[-1] for line in maps if len(line.split()) == 6})
    found = []
    for path in paths:
        if "openblas" not in Path(path).name.lower():
            continue
        library = ctypes.CDLL(path)
        for name in OPENBLAS_NAMES:
            if hasattr(library, name.format("get")) and hasattr(library, name.format("set")):
                found.append((getattr(library, name.format("get")),
                              getattr(library, name.format("set"))))
                break
        else:
            raise SizingError(f"cannot set the thread count of {path}")
    return found


class Runner:
    """Maps a task over items in their order, here or in forked workers.

    Forked workers share the loaded tables with the sizer, which spares
    each of them the loading of its own copy.
    """

    def __init__(self, jobs, search):
        self.jobs, self.search, self.pool = jobs, search, None

    def __enter__(self):
        if self.jobs == 1:
            return self.run

        # OpenBLAS reads its thread count at import, and a forked worker
        # starts that many threads again on its first call. The count is set
        # to one while the workers are forked, and restored after. A pool
        # that forks forks all its workers on the first task.
        libraries = openblas()
        counts = [get() for get, _ in libraries]
        try:
            for _, set_count in libraries:
                set_count(1)
            self.pool = ProcessPoolExecutor(self.jobs, multiprocessing.get_context("fork"),
                                            initializer=_start_worker, initargs=(self.search,))
            self.pool.submit(int).result()
        except BrokenProcessPool as error:
            self.__exit__()
            raise SizingError(f"a search worker stopped as it started ({error})") from None
        except BaseException:
            self.__exit__()
            raise
        finally:
            for (_, set_count), count in zip(libraries, counts):
                set_count(count)
        return self.run

    def __exit__(self, *error):
        if self.pool is not None:
            self.pool.shutdown(wait=True, cancel_futures=True)
        return False

    def run(self, task, items, chunk):
        if self.pool is None:
            yield from map(functools.partial(task, self.search), items)
            return
        try:
            yield from self.pool.map(functools.partial(_in_worker, task), items,
                                     chunksize=chunk)
        except BrokenProcessPool as error:
            raise SizingError(f"a search worker stopped ({error})") from None


# ----------------------------------------------------------------------------
# A given OTA
# ----------------------------------------------------------------------------

OTA_KEYS = {"devices": ("model", "w", "l", "nf"), "resistors": ("model", "l")}


def read_ota(path):
    """Devices by role and resistor lengths of an sh_ota whose sizes are given."""
    data = _read_toml(path, "OTA")
    for key in data:
        if key not in OTA_KEYS:
            raise SizingError(f"{path}: unknown table {key!r}")
    entries = {}
    for table, keys in OTA_KEYS.items():
        found = data.get(table)
        if not isinstance(found, dict) or not found:
            raise SizingError(f"{path}: {table} is missing")
        for name, entry in found.items():
            where = f"{path}: {table}.{name}"
            if not isinstance(entry, dict):
                raise SizingError(f"{where} must be a table")
            for key in entry:
                if key not in keys:
                    raise SizingError(f"{where}: unknown key {key!r}")
            for key in keys:
                if key == "model":
                    if key not in entry:
                        raise SizingError(f"{where}: model is missing")
                else:
                    _number(entry, key, where)
            if "nf" in entry and entry["nf"] != int(entry["nf"]):
                raise SizingError(f"{where}: nf = {entry['nf']!r} is not a whole number")
        entries[table] = found

    resistors = {}
    for name in RESISTORS:
        entry = entries["resistors"].pop(name, None)
        if entry is None:
            raise SizingError(f"{path}: resistors.{name} is missing")
        if entry["model"] != RESISTOR_MODEL:
            raise SizingError(f"{path}: resistors.{name}: model {entry['model']!r} is not "
                              f"{RESISTOR_MODEL}")
        resistors[name] = float(entry["l"])
    if entries["resistors"]:
        raise SizingError(f"{path}: unknown resistor {', '.join(entries['resistors'])}")

    # each role once, equal wherever it is drawn twice
    given = entries["devices"]
    parts = {}
    for name, (role, _) in INSTANCES.items():
        stacked = [name + suffix for suffix in STACK_PLACES]
        if role == "mirror" and name not in given and all(one in given for one in stacked):
            part = Stack(*(_given_device(path, one, given.pop(one), role) for one in stacked))
        elif name in given:
            part = _given_device(path, name, given.pop(name), role)
        else:
            raise SizingError(f"{path}: devices.{name} is missing")
        if role in parts and parts[role] != part:
            raise SizingError(f"{path}: devices.{name} differs from the other {role} device")
        parts[role] = part
    if given:
        raise SizingError(f"{path}: unknown device {', '.join(given)}")
    return parts, resistors


def _given_device(path, name, entry, role):
    kind = ROLE_KINDS[role]
    if entry["model"] != MODELS[kind]:
        raise SizingError(f"{path}: devices.{name}: model {entry['model']!r} is not "
                          f"{MODELS[kind]}")
    return Device(kind, float(entry["w"]), float(entry["l"]), int(entry["nf"]))


def evaluate(models, budget, devices, resistors, source):
    """Figures of a given sh_ota at every corner, in the bank the sizer sizes around it."""
    ch = hold_capacitor(budget)
    vr = budget.conditions["reset_level_v"]
    density = models.passives.capacitance(100.0, 100.0, "typical") / 1e4
    design = Design(devices, resistors, {}, ch, {}, vr,
                    {"capacitance_density": density, "ota": str(source)})
    typical = operating_point(models, models.corners["tt"], design)
    design.currents = {name: typical[name] for name in ("reference", "tail", "fold", "branch")}
    design.switches = size_switches(models, budget, ch, vr, SWITCH_CROSSING)
    found = {name: corner_figures(models, models.corners[name], design, budget)
             for name in _corner_order(models.corners, budget)}
    return design, with_coefficient(models, design, found, budget), misses(design, found, budget)


def unmet(found_misses):
    names = sorted({name for name, _, _, _ in found_misses}, key=lambda name: (_rank(name), name))
    details = "; ".join(f"{name} {value:.4g} at {corner} against {limit:g}"
                        for name, corner, value, limit in
                        sorted(found_misses, key=lambda miss: (_rank(miss[0]), miss[0])))
    return names, details


def _rank(name):
    order = [check[0] for check in CHECKS]
    return order.index(name) if name in order else len(order)


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"

# Device figures: name, quantity, scale, sense
DEVICE_FIGURES = (("id_ua", "id", 1e6, "min"), ("gm_us", "gm", 1e6, "min"),
                  ("gds_ns", "gds", 1e9, "max"))


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isnan(value):
            return "nan"
        if math.isinf(value):
            return "inf" if value > 0 else "-inf"
        text = f"{value:.5g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + " }"
    raise SizingError(f"cannot write {value!r} to TOML")


def _table(lines, name, values):
    lines.append(f"[{name}]")
    width = max((len(key) for key in values), default=0)
    for key, value in values.items():
        lines.append(f"{key.ljust(width)} = {_value(value)}")
    lines.append("")


def _spread(by_corner, sense):
    corner, value = worst(by_corner, sense)
    return {"tt": by_corner["tt"], "worst": value, "corner": corner}


def _ruled(lines, title):
    lines += ["# " + "-" * 76, f"# {title}", "# " + "-" * 76, ""]


def render(design, figures_by_corner, found_misses, budget, models, command):
    """Text of sizes.toml for a design and its figures at every corner."""
    lines = [f"# Generated by `{command}` (swegm/sizing.py); edits are lost when it runs again.",
             "# " + "-" * 76, "# sizes.toml: sizes and expected figures of sh_ota and one bank",
             "# " + "-" * 76, ""]
    names, _ = unmet(found_misses)
    declared_misses, only_misses = coefficient_misses(design, figures_by_corner, budget)
    declared_names, _ = unmet(declared_misses)
    only_declared, _ = unmet(only_misses)
    a_vgs = {kind: models.a_vgs(kind) * 1e9 for kind in MODELS}
    choice = {key: (list(value) if isinstance(value, tuple) else value)
              for key, value in design.choice.items() if key != "capacitance_density"}
    _table(lines, "sizer", {
        "meets_every_budget": not found_misses,
        "unmet": names,
        "unmet_with_coefficient": only_declared,
        "corners": list(figures_by_corner),
        "a_vgs_mv_um": a_vgs,
        "capacitance_ff_um2": design.choice["capacitance_density"] * 1e15,
        **choice,
    })

    # devices
    _ruled(lines, "sh_ota devices")
    operating = {corner: figures["operating"] for corner, figures in figures_by_corner.items()}
    declared = {corner: figures["coefficient"]["operating"]
                for corner, figures in figures_by_corner.items()}
    for name, (role, description, part, key) in instances(design.devices).items():
        values = {"model": MODELS[part.kind], "w": part.w, "l": part.l, "nf": part.nf,
                  "role": description}
        if key in operating["tt"]["points"]:
            for label, quantity, scale, sense in DEVICE_FIGURES:
                values[label] = _spread({corner: op["points"][key][quantity] * scale
                                         for corner, op in operating.items()}, sense)
        elif role in STARTUP:
            values["sized"] = STARTUP_NOTE
        if part.w / part.nf < FINGER_MIN - 1e-9 and role not in STARTUP:
            values["bin"] = "fingers below the tables' width bin, looked up as 10 um fingers"
        _table(lines, f"devices.{name}", values)

    for name, length in design.resistors.items():
        _table(lines, f"resistors.{name}", {
            "model": RESISTOR_MODEL, "l": length, "role": RESISTORS[name],
            "kohm": _spread({corner: op["resistance"][name] / 1e3
                             for corner, op in operating.items()}, "max"),
            "kohm" + COEFFICIENT_SUFFIX: _spread({corner: op["resistance"][name] / 1e3
                                                  for corner, op in declared.items()}, "max")})

    currents = {}
    for label, key in (("reference_ua", "reference"), ("tail_ua", "tail"), ("fold_ua", "fold"),
                       ("branch_ua", "branch"), ("bias_ua", "bias"), ("ota_ua", "ota")):
        currents[label] = _spread({corner: op[key] * 1e6 for corner, op in operating.items()},
                                  "max")
    _table(lines, "currents", currents)
    _table(lines, "nodes_v", {node: _spread({corner: op["nodes"][node]
                                            for corner, op in operating.items()}, "min")
                              for node in operating["tt"]["nodes"]})

    # bank
    _ruled(lines, "Bank")
    conditions = budget.conditions
    _table(lines, "bank", {"ch_pf": design.ch * 1e12, "ch_prime_pf": design.ch * 1e12,
                           "reset_level_v": design.reset_level,
                           "load_pf": conditions["load_pf"],
                           "x_parasitic_pf": conditions["x_parasitic_pf"],
                           "a_parasitic_pf": conditions["a_parasitic_pf"]})
    for name, switch in design.switches.items():
        values = {}
        for kind in ("n", "p"):
            part = switch.get(kind)
            if part is not None:
                values[kind] = {"model": MODELS[part.kind], "w": part.w, "l": part.l,
                                "nf": part.nf}
        if "boost" in switch:
            values["gate"] = "bootstrapped, vin + vdd"
        if name in figures_by_corner["tt"]["switch_kohm"]:
            values["ron_kohm"] = _spread({corner: figures["switch_kohm"][name]
                                          for corner, figures in figures_by_corner.items()},
                                         "max")
        _table(lines, f"bank.switches.{name}", values)

    # expected figures
    _ruled(lines, "Expected figures")
    checks = {name: (figure, sense, bound) for name, figure, sense, bound in CHECKS}
    budgets = {"gain_db_0v4": "gain_db", "gain_db_1v4": "gain_db", "settling_ns": "settling_ns",
               "phase_margin_deg": "phase_margin_deg", "noise_uv": "noise_uv",
               "supply_current_ua": "supply_current_ua", "gain_error_mv":
               "hold_error.gain_error_mv", "residue_mv": "hold_error.residue_mv",
               "hold_error_mv": "hold_error.total_mv",
               "offset_3sigma_mv": "hold_error.offset_3sigma_mv"}
    for name, (sense, unit, about) in FIGURES.items():
        values = _spread({corner: figures[name] for corner, figures in figures_by_corner.items()},
                         sense)
        values.update({"unit": unit, "about": about})
        budget_name = budgets.get(name)
        if name == "offset_sigma_mv":
            values["budget"] = budget.hold["offset_3sigma_mv"] / (
                3 * budget.conditions["offset_factor"])
            values["met"] = "hold_error.offset_3sigma_mv" not in names
        elif name.startswith("gain_db_") and budget_name:
            values["budget"] = budget.limits["gain_db"]
            values["met"] = values["worst"] >= values["budget"]
        elif budget_name in checks:
            values["budget"] = checks[budget_name][2](budget)
            values["met"] = budget_name not in names
        _table(lines, f"expected.{name}", values)

    # the same with the resistor coefficient, judged but not counted as unmet
    for name in COEFFICIENT_FIGURES:
        sense, unit, about = FIGURES[name]
        values = _spread({corner: figures["coefficient"][name]
                          for corner, figures in figures_by_corner.items()}, sense)
        values.update({"unit": unit, "about": f"{about}, with the kit's resistor coefficient"})
        budget_name = budgets.get(name)
        if name.startswith("gain_db_") and budget_name:
            values["budget"] = budget.limits["gain_db"]
            values["met"] = values["worst"] >= values["budget"]
        elif budget_name in checks:
            values["budget"] = checks[budget_name][2](budget)
            values["met"] = budget_name not in declared_names
        _table(lines, f"expected.{name}{COEFFICIENT_SUFFIX}", values)
    gates, capacitors = area(design, budget)
    _table(lines, "expected.area", {
        "gates_um2": gates, "gates_budget_um2": budget.limits["ota_gate_area_um2"],
        "capacitors_um2": capacitors,
        "capacitors_budget_um2": budget.limits["capacitor_area_um2"]})

    # hold error, every term at the corner of the worst total
    _ruled(lines, "Hold error")
    corner, total = worst({corner: figures["hold_error_mv"]
                           for corner, figures in figures_by_corner.items()}, "max")
    terms = figures_by_corner[corner]
    _table(lines, "hold_error", {
        "corner": corner, "gain_error_mv": terms["gain_error_mv"],
        "gain_error_step_v": terms["gain_error_step_v"],
        "offset_3sigma_mv": terms["offset_3sigma_mv"], "offset_factor": terms["offset_factor"],
        "pedestal_mv": budget.hold["pedestal_mv"], "residue_mv": budget.hold["residue_mv"],
        "total_mv": total, "budget_mv": budget.hold["total_mv"],
        "met": "hold_error.total_mv" not in names})
    _table(lines, "hold_error.balance_v", {name: figures["balance_v"]
                                           for name, figures in figures_by_corner.items()})
    differences = {"levels_v": list(terms["input_difference_uv"])}
    differences.update({name: list(figures["input_difference_uv"].values())
                        for name, figures in figures_by_corner.items()})
    _table(lines, "hold_error.input_difference_uv", differences)
    sequence = equations.hold_levels(*_levels(conditions))
    errors = {"steps_v": [list(step) for step in zip(sequence, sequence[1:])]}
    errors.update({name: figures["step_errors_uv"] for name, figures in figures_by_corner.items()})
    _table(lines, "hold_error.step_error_uv", errors)
    return "\n".join(lines).rstrip() + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path
