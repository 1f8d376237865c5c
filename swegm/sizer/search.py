# ----------------------------------------------------------------------------
# search.py: search over the sizer's design points
# ----------------------------------------------------------------------------

import itertools

from swegm import equations, tables
from swegm.sizer.spec import SizingError
from swegm.sizer.devices import Design
from swegm.sizer.ota import operating_point, size_ota
from swegm.sizer.bank import (SWITCH_CROSSING, corner_figures, hold_capacitor, size_switches,
                              with_coefficient)
from swegm.sizer.budgets import corner_order, misses, shortfall
from swegm.sizer.workers import Runner, cores


# Search space, ordered from least current up. Offset splits are shares of
# the variance for the pair, the folding sources and the mirror.
TAIL_RATIOS = range(6, 21, 2)
FOLD_EXTRA = (0, 1, 2)
MIRROR_LENGTHS = (8.0, 20.0)
FOLD_LENGTHS = (10.0, 20.0)
FOLD_DRAINS = (0.16, 0.2)
OFFSET_SPLITS = ((0.2, 0.6, 0.2), (0.3, 0.5, 0.2), (0.4, 0.4, 0.2), (0.3, 0.4, 0.3))
CASCODES = ((1.0, 15.0), (2.0, 22.0))   # length and gm/ID of both cascodes


def candidates():
    points = itertools.product(TAIL_RATIOS, FOLD_EXTRA, MIRROR_LENGTHS, FOLD_LENGTHS,
                               FOLD_DRAINS, OFFSET_SPLITS, CASCODES)
    return sorted(points, key=lambda point: (point[0] + point[1], point[0]))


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
              "order": corner_order(models.corners, budget)}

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


SCREEN_CHUNK = 4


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
             for name in corner_order(models.corners, budget)}
    return design, with_coefficient(models, design, found, budget), misses(design, found, budget)
