# ----------------------------------------------------------------------------
# comparison.py: the sizer's expected figures beside ngspice runs
# ----------------------------------------------------------------------------

import copy
import dataclasses
import functools
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from swegm import sizer, spice, views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"
SIZES = views.read(ROOT / "design" / "sample_hold" / "sizes.toml")
DRAWN = Path("design/sh_ota/drawn.toml")


def corners(entry):
    """(corner, expected value) at tt and at the figure's worst corner, once each."""
    found = [("tt", entry["tt"])]
    if entry["corner"] != "tt":
        found.append((entry["corner"], entry["worst"]))
    return found


def expected(name):
    return SIZES["expected"][name]


def expected_cases(name):
    """pytest cases (corner, expected value) of one figure in sizes.toml."""
    return [pytest.param(corner, value, id=corner) for corner, value in corners(expected(name))]


def relative_miss(model, simulated):
    """|model / simulated - 1| of two finite figures, the simulated one not zero."""
    if not (math.isfinite(model) and math.isfinite(simulated)) or simulated == 0:
        raise ValueError(f"no relative miss of {model!r} against {simulated!r}")
    return abs(model / simulated - 1)


def corners_of(cases, place=0):
    """Corners named by a list of cases, once each."""
    return sorted({case.values[place] for case in cases})


def render(template):
    """Text of a deck template in tests/cases, written with the committed sizes."""
    return views.render_file(CASES / template, SIZES)


class Runs(dict):
    """Figures of each run by key, where a run that failed raises its error when read."""

    def __getitem__(self, key):
        found = super().__getitem__(key)
        if isinstance(found, spice.SpiceError):
            raise found
        return found


def run_all(requests, folder):
    """Runs (key, deck text, cells, corner[, mismatch]) requests, one worker and folder each.

    Returns the figures of every run by key. A run that ngspice could not
    finish, or whose deck reports an error, raises that error where its
    figures are read, so no figure is missing silently and the other runs
    are still judged.
    """
    folder = Path(folder)

    def one(index, request):
        key, text, cells, corner, *mismatch = request
        deck = spice.deck(text, cells, corner, mismatch=bool(mismatch and mismatch[0]))
        try:
            return key, spice.run(deck, folder / f"run{index}")
        except spice.SpiceError as error:
            return key, error

    workers = max(1, min(len(requests), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as pool:
        done = [pool.submit(one, index, request) for index, request in enumerate(requests)]
        return Runs(future.result() for future in done)


@functools.cache
def drawn():
    """The sizer's models, budget, design and figures of sh_ota as drawn."""
    corners, rows = sizer.read_spec(ROOT / sizer.SPEC)
    budget = sizer.read_budget(ROOT / sizer.BUDGET, corners, rows)
    models = sizer.Models(corners, ROOT / "build" / "tables")
    design, found, _ = sizer.evaluate(models, budget, *sizer.read_ota(ROOT / DRAWN), DRAWN)
    return models, budget, design, found


def probe_figures(corner, ch_pf, switch_ohm, a_pf):
    """The sizer's figures of sh_ota as drawn with another CH, ideal S3 and S4 and a on a."""
    models, budget, design, _ = drawn()
    probe = dataclasses.replace(design, ch=ch_pf * 1e-12, switches={
        **design.switches, "s3": {"ohm": switch_ohm}, "s4": {"ohm": switch_ohm}})
    changed = copy.deepcopy(budget)
    changed.conditions["a_parasitic_pf"] = a_pf
    return sizer.corner_figures(models, models.corners[corner], probe, changed)
