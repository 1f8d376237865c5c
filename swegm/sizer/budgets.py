# ----------------------------------------------------------------------------
# budgets.py: worst corners and budget checks
# ----------------------------------------------------------------------------

import math

from swegm import equations
from swegm.sizer.spec import BudgetError, FIGURES, SizingError
from swegm.sizer.devices import instances
from swegm.sizer.bank import window_of


# Figures written a second time with the kit's resistor coefficient applied
# by hand, which ngspice drops on the body of res_xhigh_po
COEFFICIENT_FIGURES = ("reference_ua", "tail_ua", "fold_ua", "pair_gm_us", "ota_current_ua",
                       "supply_current_ua", "gain_db_0v4", "gain_db_1v4", "crossing_khz",
                       "phase_margin_deg", "settling_ns")


COEFFICIENT_SUFFIX = "_tc"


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


def _figure(name):
    return lambda figures, budget: figures[name]


def _hold(name):
    return lambda budget: budget.hold[name]


def _limit(name):
    return lambda budget: budget.limits[name]


# budget name, figure, sense and bound
CHECKS = (
    ("hold_error.offset_3sigma_mv", _figure("offset_3sigma_mv"), "max", _hold("offset_3sigma_mv")),
    ("hold_error.gain_error_mv",    _figure("gain_error_mv"),    "max", _hold("gain_error_mv")),
    ("hold_error.residue_mv",       _figure("residue_mv"),       "max", _hold("residue_mv")),
    ("hold_error.total_mv",         _figure("hold_error_mv"),    "max", _hold("total_mv")),
    ("gain_db", lambda figures, budget: min(figures["gain_db_0v4"], figures["gain_db_1v4"]),
     "min", _limit("gain_db")),
    ("settling_ns",                 _figure("settling_ns"),       "max", _limit("settling_ns")),
    ("phase_margin_deg",            _figure("phase_margin_deg"),  "min",
     _limit("phase_margin_deg")),
    ("noise_uv",                    _figure("noise_uv"),          "max", _limit("noise_uv")),
    ("supply_current_ua",           _figure("supply_current_ua"), "max",
     _limit("supply_current_ua")),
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
        window = window_of(budget.conditions)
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


def corner_order(corners, budget):
    first = [budget.tracking_corner, "tt", "slow_hot", "fast_hot"]
    ordered = []
    for name in first + list(corners):
        if name in corners and name not in ordered:
            ordered.append(name)
    return ordered


def shortfall(found):
    """Misses ranked by their count, then by how far they fall short in all."""
    total = 0.0
    for name, corner, value, limit in found:
        if not math.isfinite(value):
            total += 10.0
        else:
            total += abs(value - limit) / max(abs(limit), 1e-12)
    return len(found), total


def unmet(found_misses):
    names = sorted({name for name, _, _, _ in found_misses}, key=lambda name: (_rank(name), name))
    details = "; ".join(f"{name} {value:.4g} at {corner} against {limit:g}"
                        for name, corner, value, limit in
                        sorted(found_misses, key=lambda miss: (_rank(miss[0]), miss[0])))
    return names, details


def _rank(name):
    order = [check[0] for check in CHECKS]
    return order.index(name) if name in order else len(order)
