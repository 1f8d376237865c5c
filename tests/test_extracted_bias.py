# ----------------------------------------------------------------------------
# test_extracted_bias.py: bias and start-up of the extracted sh_ota
# ----------------------------------------------------------------------------

import functools
import math
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from swegm import bias_study, extracted, passives, sizer, spice
from swegm.sizer import ota
from swegm.sizer.devices import Design
from tests import comparison

VIEWS = bias_study.VIEWS
WORKERS = min(3, len(os.sched_getaffinity(0)))

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
# Relative. The sizer's model agreed with ngspice on the schematic within
# 1.7% for the tail and 0.3% for the bias branches, at every corner in both
# views (this testbench run once on design/sh_ota/sh_ota.spice, 2026-12-25).
# Part of the tail's share is the schematic's one xmt of six fingers,
# which the kit's ss and ff models put up to 1.8% away from six devices of
# one finger, as Magic extracts them. The wiring adds a few hundred ohm to
# the 1.6 Mohm of xrv, so it moves the DC currents far less than that.
TAIL = 0.02
BRANCH = 0.01
TOLERANCES = {"tail": TAIL, "mirror": BRANCH, "core": BRANCH, "reference": BRANCH}


def relative_miss(model, simulated):
    """Relative miss of two currents, each of which must be positive."""
    if not model > 0 or not simulated > 0:
        raise ValueError(f"no relative miss of {model!r} against {simulated!r}")
    return comparison.relative_miss(model, simulated)


# ----------------------------------------------------------------------------
# Netlist and runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def netlist():
    return extracted.extract(comparison.ROOT)


@pytest.fixture(scope="session")
def fingers(netlist):
    return extracted.branches(extracted.read(netlist), extracted.read(extracted.SCHEMATIC))


@pytest.fixture(scope="session")
def record():
    return passives.load()


def run_views(netlist, record, folder, requests, bench):
    """Figures of bench text on the netlist by (view, corner), one folder a run."""
    def one(request):
        view, corner = request
        run = folder / f"{view}_{corner}"
        if view == "coefficient":
            cell = extracted.scaled(netlist, corner, record, run / "sh_ota.spice")
        elif view == "ngspice":
            cell = netlist
        else:
            raise ValueError(f"unknown view {view!r}")
        return request, spice.run(spice.deck(bench, [cell], corner), run)

    with ThreadPoolExecutor(max(1, min(WORKERS, len(requests)))) as pool:
        return dict(pool.map(one, requests))


@pytest.fixture(scope="module")
def simulated(netlist, fingers, record, tmp_path_factory):
    """Branch currents in uA by view and corner."""
    requests = [(view, corner) for view in VIEWS for corner in spice.CORNERS]
    found = run_views(netlist, record, tmp_path_factory.mktemp("bias"), requests,
                      extracted.operating_deck(fingers))
    return {request: {name: extracted.branch_current(figures, fingers[name])
                      for name in extracted.BRANCHES}
            for request, figures in found.items()}


@functools.cache
def model(view, corner):
    """The sizer's branch currents in uA of sh_ota as drawn."""
    corners, _ = sizer.read_spec(comparison.ROOT / sizer.SPEC)
    models = sizer.Models(corners, comparison.ROOT / "build" / "tables")
    devices, resistors = sizer.read_ota(comparison.ROOT / comparison.DRAWN)
    design = Design(devices, resistors, {}, 0.0, {}, bias_study.REFERENCE_V)
    op = ota.operating_point(models, corners[corner], design,
                             coefficient=view == "coefficient")
    return {"tail": op["tail"] * 1e6, "core": op["core"] * 1e6,
            "mirror": op["points"]["ref_mirror.vv"]["id"] * 1e6,
            "reference": op["reference"] * 1e6}


# ----------------------------------------------------------------------------
# Bias against the sizer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(extracted.BRANCHES))
@pytest.mark.parametrize("corner", list(spice.CORNERS))
@pytest.mark.parametrize("view", VIEWS)
def test_branch_current(simulated, view, corner, name):
    expected = model(view, corner)[name]
    found = simulated[(view, corner)][name]
    assert relative_miss(expected, found) <= TOLERANCES[name], \
        f"{name}: sizer {expected:.4f} uA, extracted {found:.4f} uA"


# ----------------------------------------------------------------------------
# Start-up with the resistor coefficient
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def startup(netlist, record, tmp_path_factory):
    """tail_ua after each ramp of benches/startup.spice by corner, coefficient view."""
    requests = [("coefficient", corner) for corner in spice.CORNERS]
    found = run_views(netlist, record, tmp_path_factory.mktemp("startup"), requests,
                      extracted.STARTUP.read_text())
    return {corner: extracted.startup(found[(view, corner)]) for view, corner in found}


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_startup_with_the_coefficient(startup, corner):
    minimum = extracted.startup_minimum()
    ramp, least = extracted.least(startup[corner])
    figures = ", ".join(f"{value:.3f} uA after the {ramp_us} us ramp"
                        for ramp_us, value in startup[corner].items())
    assert least >= minimum, f"{figures}, against {minimum} uA"


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model_value, simulated_value, limit, passes", [
    (1.0199, 1.0, TAIL, True),
    (1.0201, 1.0, TAIL, False),
    (1.0, 1.0201, TAIL, True),
    (0.9799, 1.0, TAIL, False),
    (1.0101, 1.0, BRANCH, False),
])
def test_tolerance_just_past_its_limit(model_value, simulated_value, limit, passes):
    assert (relative_miss(model_value, simulated_value) <= limit) is passes


@pytest.mark.parametrize("model_value, simulated_value", [
    (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), (-1.0, 1.0)])
def test_miss_of_bad_figures_fails(model_value, simulated_value):
    with pytest.raises(ValueError):
        relative_miss(model_value, simulated_value)
