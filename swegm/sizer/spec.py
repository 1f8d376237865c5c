# ----------------------------------------------------------------------------
# spec.py: specification and budget of the sizer
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swegm import tables


SPEC = Path("signoff/sample_hold.limits.toml")
BUDGET = Path("design/sample_hold/budget.toml")
SIZES = Path("design/sample_hold/sizes.toml")
SPEC_KIT = "sky130"
LEVELS = ("typical", "high", "low")


# Figures with their sense: "max" where a larger value is worse
FIGURES = {
    # hold error
    "offset_sigma_mv":    ("max", "mV", "input-referred offset sigma"),
    "hold_error_mv":      ("max", "mV", "worst step's gain error, 3 sigma offset times F, "
                                        "pedestal and residue as budgeted"),
    "offset_3sigma_mv":   ("max", "mV", "input-referred offset at vout, 3 sigma times F"),

    # gain
    "gain_db_0v4":        ("min", "dB", "DC gain at vout 0.4 V"),
    "gain_db_0v9":        ("min", "dB", "DC gain at vout 0.9 V"),
    "gain_db_1v4":        ("min", "dB", "DC gain at vout 1.4 V"),
    "gain_error_mv":      ("max", "mV", "worst step of the hold bench, "
                                        "F delta(V) + (Cgg/CH)(delta(V) - delta(Vprev))"),

    # slewing and settling
    "slew_current_ua":    ("min", "uA", "min(I_tail, 2 I_fold - I_tail)"),
    "slew_rate_v_us":     ("min", "V/us", "slew current into the hold load"),
    "slewing_share":      ("max", "", "share of the settling window spent slewing"),
    "tau_amp_ns":         ("max", "ns", "(CL Cin + Cin CH + CH CL)/(gm CH)"),
    "phase_margin_deg":   ("min", "deg", "hold loop phase margin"),
    "crossing_khz":       ("min", "kHz", "hold loop crossing frequency"),
    "settling_ns":        ("max", "ns", "0.5 V step to 1 mV"),
    "residue_mv":         ("max", "mV", "error of the largest step at the end of the hold, "
                                        "searched down to 1e-6 mV"),

    # noise
    "noise_hold_uv":      ("max", "uV", "hold-phase noise of the pair, folding sources and "
                                        "mirror"),
    "noise_sampled_uv":   ("max", "uV", "charge trapped by Seq, at vout"),
    "noise_uv":           ("max", "uV", "root sum square of both"),

    # currents
    "ota_current_ua":     ("max", "uA", "sh_ota with its bias"),
    "supply_current_ua":  ("max", "uA", "block: sh_ota, vr follower, logic"),

    # tracking
    "tau_track_ns":       ("max", "ns", "(Rs + Ron1 + Ron_eq + Ron1') CH CH'/(CH + CH')"),
    "tau_sample_ns":      ("max", "ns", "(Ron1 + 1/gm) CH"),
    "track_time_ns":      ("max", "ns", "largest step to the tracking accuracy"),

    # bias branches
    "reference_ua":       ("max", "uA", "beta-multiplier branch current"),
    "tail_ua":            ("max", "uA", "tail current"),
    "fold_ua":            ("max", "uA", "current of each folding source"),
    "pair_gm_us":         ("min", "uS", "gm of each input device"),
}


class SizingError(RuntimeError):
    pass


class BudgetError(SizingError):
    def __init__(self, budget, message):
        super().__init__(message)
        self.budget = budget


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


def read_toml(path, what):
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


def read_number(table, key, where, positive=True, allow_zero=False):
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
    data = read_toml(path, "specification")
    _known(data, SPEC_KEYS, path)
    kit = data.get("kit")
    if kit != SPEC_KIT:
        raise SizingError(f"{path}: unknown kit {kit!r}, the sizer knows {SPEC_KIT}")

    corners = {}
    for name, (where, entry) in _named(data, "corner", "corner", CORNER_KEYS, path).items():
        process = entry.get("process")
        if process not in tables.TEMPERATURES:
            raise SizingError(f"{where}: unknown corner, process {process!r} has no tables")
        temperature = read_number(entry, "temp", where, positive=False)
        if temperature not in tables.TEMPERATURES[process]:
            raise SizingError(f"{where}: unknown corner, no {process} tables at {temperature:g} C")
        vdd = read_number(entry, "vdd", where)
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
        read_number(entry, bound, where)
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
    data = read_toml(path, "budget")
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
        values[key] = read_number(conditions, key, f"{path}: conditions",
                              allow_zero=key in ZERO_ALLOWED)
    limits = {key: read_number(budget, key, f"{path}: budget") for key in BUDGET_KEYS}
    parts = {key: read_number(hold, key, f"{path}: budget.hold_error", allow_zero=True)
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
