# ----------------------------------------------------------------------------
# test_loop_bench.py: hold-loop bench on models and against the sizer
# ----------------------------------------------------------------------------

import math

import numpy
import pytest

from swegm import spice

from tests import comparison

BENCH = comparison.ROOT / "benches" / "loop.spice"
LEVELS = 3


def loop(cell, folder, corner="tt"):
    found = spice.run_file(BENCH, [cell], corner, folder)
    for name in ("margin_deg", "crossing_hz", "unity_hz"):
        assert len(found.get(name, [])) == LEVELS, f"{name} not printed at every level"
    return found


# ----------------------------------------------------------------------------
# Bench on models
# ----------------------------------------------------------------------------

def test_loop_bench_on_one_pole_model(tmp_path):
    # gm 1 uS into 1 Gohm with 4 pF on each input. In the hold, CH of 3 pF
    # feeds out back to inn across 0.3 pF on x and the model's 4 pF, so
    # beta is 3/7.3, and out carries the 1.2 pF load, 0.2 pF on a and CH in
    # series with 4.3 pF, 3.167 pF in all. The switches' own capacitance is
    # left out, about 2% of that.
    bank = comparison.SIZES["bank"]
    hold, cx = bank["ch_pf"] * 1e-12, bank["x_parasitic_pf"] * 1e-12
    gate = 4e-12
    gm, resistance = 1e-6, 1e9
    beta = hold / (hold + cx + gate)
    total = (bank["load_pf"] + bank["a_parasitic_pf"]) * 1e-12 \
        + hold * (cx + gate) / (hold + cx + gate)
    omega = math.sqrt((gm * beta * resistance) ** 2 - 1) / (resistance * total)
    margin = 180 - math.degrees(math.atan(omega * resistance * total))
    assert omega / (2 * math.pi) == pytest.approx(20.66e3, rel=1e-2)

    found = loop(comparison.CASES / "fake_ota_one_pole.spice", tmp_path)
    for hertz, degrees, unity in zip(found["crossing_hz"], found["margin_deg"],
                                     found["unity_hz"]):
        assert hertz == pytest.approx(omega / (2 * math.pi), rel=0.05)
        assert degrees == pytest.approx(margin, abs=1.0)

        # one pole, so the extrapolation from 10 kHz lands on the crossing
        assert unity == pytest.approx(hertz, rel=0.02)


def test_loop_bench_on_two_pole_model(tmp_path):
    # A = 1000 / ((1 + s/p1) (1 + s/p2)) with poles at 1 kHz and 1 MHz and a
    # voltage source at out. CH feeds back across 0.3 pF on x into an input
    # that draws nothing, so beta is 3/3.3, and the crossing sits near the
    # second pole, which costs 36 degrees.
    bank = comparison.SIZES["bank"]
    beta = bank["ch_pf"] / (bank["ch_pf"] + bank["x_parasitic_pf"])
    first, second = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    omega = numpy.logspace(4, 8, 400001)
    level = beta * 1000 / numpy.sqrt((1 + (omega / first) ** 2) * (1 + (omega / second) ** 2))
    crossing = omega[numpy.argmin(abs(level - 1))]
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert margin == pytest.approx(53.8, abs=0.1)

    found = loop(comparison.CASES / "fake_ota_two_poles.spice", tmp_path)
    for hertz, degrees in zip(found["crossing_hz"], found["margin_deg"]):
        assert hertz == pytest.approx(crossing / (2 * math.pi), rel=0.02)
        assert degrees == pytest.approx(margin, abs=1.0)


def test_loop_bench_refuses_dead_ota(tmp_path):
    with pytest.raises(spice.SpiceError, match="servo left an output"):
        spice.run_file(BENCH, [comparison.CASES / "fake_ota_dead.spice"], "tt", tmp_path)


def test_loop_bench_fails_without_cell(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing cell"):
        spice.run_file(BENCH, [comparison.CASES / "no_such_ota.spice"], "tt", tmp_path)


# ----------------------------------------------------------------------------
# Sizer against the bench
# ----------------------------------------------------------------------------

MIDDLE = 1                        # vout 0.9 V, where the sizer reads the loop
MARGIN_DEG = 5.0
CROSSING = 0.15                   # relative, a factor of 2 is far outside
TAU = 0.15

SIZER = {
    "margin": ("phase_margin_deg", "margin_deg"),
    "crossing": ("crossing_khz", "crossing_hz"),
    "tau_amp": ("tau_amp_ns", "unity_hz"),
}
POINTS = [(figure, corner) for figure, (name, _) in SIZER.items()
          for corner, _ in comparison.corners(comparison.expected(name))]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    corners = sorted({corner for _, corner in POINTS})
    text = BENCH.read_text()
    return comparison.run_all([(corner, text, [comparison.OTA], corner) for corner in corners],
                              tmp_path_factory.mktemp("loop"))


@pytest.mark.parametrize("figure, corner", POINTS)
def test_sizer_against_loop_bench(bench, figure, corner):
    name, printed = SIZER[figure]
    predicted = dict(comparison.corners(comparison.expected(name)))[corner]
    measured = bench[corner][printed][MIDDLE]
    if figure == "margin":
        assert predicted == pytest.approx(measured, abs=MARGIN_DEG), \
            f"sizer {predicted:.1f} degrees, bench {measured:.1f} degrees"
    elif figure == "crossing":
        assert predicted == pytest.approx(measured / 1e3, rel=CROSSING), \
            f"sizer {predicted:.0f} kHz, bench {measured / 1e3:.0f} kHz"
    else:
        # The loop gain extrapolated from 10 kHz crosses at 1/(2 pi tau_amp)
        tau = 1e9 / (2 * math.pi * measured)
        assert predicted == pytest.approx(tau, rel=TAU), \
            f"sizer {predicted:.0f} ns, bench {tau:.0f} ns"


# ----------------------------------------------------------------------------
# Sizer in the conditions of the first injection deck
# ----------------------------------------------------------------------------

# CH of 4 pF from out to inn with 0.3 pF on inn and no switches, in which
# the drawn sh_ota was quoted at 41.8 degrees and 462 kHz (tt) and 37.9
# degrees and 389 kHz (slow_cold).
INJECTION = comparison.CASES / "hold_loop_margin.spice"
ON_INN = "cinn  x   0     0.3p\n"


@pytest.fixture(scope="module")
def injection(tmp_path_factory):
    text = INJECTION.read_text()
    anchor = "lfb   out x   1e12\n"
    assert anchor in text
    text = text.replace(anchor, anchor + ON_INN)
    return comparison.run_all([(corner, text, [comparison.OTA], corner)
                               for corner in ("tt", "slow_cold")],
                              tmp_path_factory.mktemp("injection"))


@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_sizer_margin_in_injection_conditions(injection, corner):
    predicted = comparison.probe_figures(corner, 4.0, 0.0, 0.0)["phase_margin_deg"]
    measured = injection[corner]["margin_deg"][0]
    assert predicted == pytest.approx(measured, abs=MARGIN_DEG), \
        f"sizer {predicted:.1f} degrees, deck {measured:.1f} degrees"


@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_sizer_crossing_in_injection_conditions(injection, corner):
    predicted = comparison.probe_figures(corner, 4.0, 0.0, 0.0)["crossing_khz"]
    measured = injection[corner]["crossing_hz"][0] / 1e3
    assert predicted == pytest.approx(measured, rel=CROSSING), \
        f"sizer {predicted:.0f} kHz, deck {measured:.0f} kHz"
