# ----------------------------------------------------------------------------
# test_ota_bias.py: branch currents of sh_ota over the corners
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from swegm import spice

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"
DECK = ROOT / "tests" / "cases" / "ota_currents.spice"


def currents(folder, corner):
    return spice.run_file(DECK, [OTA], corner, folder)


# A folding source weaker than the tail starves its node while the pair
# steers, which cuts the slew current below the tail current.
@pytest.mark.parametrize("corner", sorted(spice.CORNERS))
def test_folding_sources_carry_the_tail(tmp_path, corner):
    found = currents(tmp_path, corner)
    assert len(found["fold_ua"]) == 2
    assert min(found["fold_ua"]) >= found["tail_ua"][0]


def test_supply_current_is_the_sum_of_branches(tmp_path):
    # Two folding sources and four reference-sized branches (two in the
    # reference, two for the cascode bias) carry the current, and the
    # start-up leaks a few tens of nA besides.
    found = currents(tmp_path, "tt")
    branches = sum(found["fold_ua"]) + 4 * found["reference_ua"][0]
    assert found["idd_ua"][0] == pytest.approx(branches, rel=0.02)
