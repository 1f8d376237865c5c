# ----------------------------------------------------------------------------
# test_ota_bias.py: branch currents of sh_ota over the corners
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from swegm import measure, spice
from swegm.layout import netlist

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"
DECK = ROOT / "tests" / "cases" / "ota_currents.spice"


def currents(folder, corner):
    return spice.run_file(DECK, [OTA], corner, folder)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return currents(tmp_path_factory.mktemp("typical"), "tt")


# ----------------------------------------------------------------------------
# Folding sources against the tail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folding", [[2.0, 1.5], [1.5, 2.0]])
def test_fold_excess_takes_the_weaker_source(folding):
    assert measure.fold_excess(folding, 1.6) == pytest.approx(-0.1)


def test_fold_excess_just_below_the_tail():
    assert measure.fold_excess([0.99 * 1.6, 2.0], 1.6) < 0
    assert measure.fold_excess([1.6, 2.0], 1.6) == 0


@pytest.mark.parametrize("folding, tail", [
    ([], 1.6),
    ([1.7, float("nan")], 1.6),
    ([1.7, None], 1.6),
    ([1.7, 1.8], 0.0),
    ([1.7, -1.8], 1.6),
])
def test_fold_excess_refuses_bad_readings(folding, tail):
    with pytest.raises(measure.MeasureError):
        measure.fold_excess(folding, tail)


@pytest.mark.parametrize("corner", sorted(spice.CORNERS))
def test_folding_sources_carry_the_tail(tmp_path, corner):
    found = currents(tmp_path, corner)
    assert len(found["fold_ua"]) == 2
    assert measure.fold_excess(found["fold_ua"], found["tail_ua"][0]) >= 0


# ----------------------------------------------------------------------------
# Tail and supply against hand figures
# ----------------------------------------------------------------------------

def test_tail_follows_the_mirror_ratio(typical):
    # xmt mirrors the reference branch xmb1 at equal length, so at tt the
    # tail is 6 x 0.276 uA = 1.66 uA, against 1.64 uA simulated. The 3%
    # allowance covers the drain voltages, which differ.
    devices = netlist.read(OTA, "sh_ota").devices
    ratio = (devices["xmt"].params["w"] / devices["xmt"].params["l"]) \
        / (devices["xmb1"].params["w"] / devices["xmb1"].params["l"])
    assert ratio == 6

    assert typical["tail_ua"][0] == pytest.approx(ratio * typical["reference_ua"][0], rel=0.03)


def test_supply_current_is_the_sum_of_branches(typical):
    # Two folding sources and four reference-sized branches (two in the
    # reference, two for the cascode bias) carry the current, and the
    # start-up leaks a few tens of nA besides.
    branches = sum(typical["fold_ua"]) + 4 * typical["reference_ua"][0]
    assert typical["idd_ua"][0] == pytest.approx(branches, rel=0.02)
