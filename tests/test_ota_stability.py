# ----------------------------------------------------------------------------
# test_ota_stability.py: phase margin of the hold loop
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from swegm import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"


def margin(cell, folder, corner="tt"):
    found = spice.run_file(CASES / "hold_loop_margin.spice", [cell], corner, folder)
    return found["crossing_hz"][0], found["margin_deg"][0]


def test_margin_deck_on_one_pole_model(tmp_path):
    # gm 1 uS into 1 Gohm, 4 pF on each input. The loop carries CH in series
    # with the 4 pF of inn besides the load, so beta is 0.5 and the crossing
    # is gm beta / (2 pi 3.2 pF) = 24.9 kHz.
    gm, resistance = 1e-6, 1e9
    hold, load, gate = 4e-12, 1.2e-12, 4e-12
    beta = hold / (hold + gate)
    total = load + hold * gate / (hold + gate)
    omega = math.sqrt((gm * beta * resistance) ** 2 - 1) / (resistance * total)
    expected = 180 - math.degrees(math.atan(omega * resistance * total))
    assert omega / (2 * math.pi) == pytest.approx(24.87e3, rel=1e-3)

    hertz, degrees = margin(CASES / "fake_ota_one_pole.spice", tmp_path)
    assert hertz == pytest.approx(omega / (2 * math.pi), rel=0.02)
    assert degrees == pytest.approx(expected, abs=1.0)


def test_margin_deck_on_two_pole_model(tmp_path):
    # A = 1000 / ((1 + s/p1) (1 + s/p2)) in unity feedback
    first, second = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    omega = numpy.logspace(4, 8, 200001)
    level = 1000 / numpy.sqrt((1 + (omega / first) ** 2) * (1 + (omega / second) ** 2))
    crossing = omega[numpy.argmin(abs(level - 1))]
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))

    hertz, degrees = margin(CASES / "fake_ota_two_poles.spice", tmp_path)
    assert hertz == pytest.approx(crossing / (2 * math.pi), rel=0.02)
    assert degrees == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("corner", sorted(spice.CORNERS))
def test_hold_loop_phase_margin(tmp_path, corner):
    hertz, degrees = margin(OTA, tmp_path, corner)
    assert degrees >= 60, f"{degrees:.1f} degrees at {hertz / 1e3:.0f} kHz"
