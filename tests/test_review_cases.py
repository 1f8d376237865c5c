# ----------------------------------------------------------------------------
# test_review_cases.py: cases of the second plan review on sh_ota
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from swegm import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"


def left_at_seq(cell, folder, corner):
    return spice.run_file(CASES / "phi1_reset.spice", [cell], corner, folder)["left_mv"][0]


def test_reset_deck_on_linear_model(tmp_path):
    # gm 1 uS into 7 pF with gain 1000 settles with tau = 7 us,
    # so 1.5625 us leaves 490 mV * exp(-1.5625 / 7)
    left = left_at_seq(CASES / "fake_ota_gain1000.spice", tmp_path, "tt")
    assert left == pytest.approx(490 * 2.718281828 ** (-1.5625 / 7) + 0.5, rel=0.02)


# In the single-bank plan Seq closed ten ticks after phi1 rose, so x had to
# be back within 1 mV by then. The case stays failing to show why two banks,
# which reset x to vr, replaced the single bank.
@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_phi1_reset_before_seq_closes(tmp_path, corner):
    assert abs(left_at_seq(OTA, tmp_path, corner)) <= 1.0
