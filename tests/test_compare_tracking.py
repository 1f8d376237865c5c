# ----------------------------------------------------------------------------
# test_compare_tracking.py: tracking time constants and sampled noise
# ----------------------------------------------------------------------------

import copy
import math

import numpy
import pytest

from swegm import views
from tests import comparison

CASES     = comparison.CASES
OTA       = comparison.OTA
LEVELS    = len(views.LEVELS)
BOLTZMANN = 1.380649e-23

SAMPLE        = "track_sample.spice.j2"
BANK          = "track_bank.spice.j2"
NOISE         = "sampled_noise.spice.j2"
GM_MODEL      = CASES / "track_ota_gm.spice"
RINGING_MODEL = CASES / "track_ota_ringing.spice"

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
# Time constants get the 20% that settling has, being the same kind of
# figure, and a factor of 2 still fails. Noise gets 20% from the issue.
TIME_CONSTANT = 0.20
NOISE_SHARE   = 0.20

# Decks on ideal parts must meet their hand figures within 2%.
IDEAL = 0.02

# ----------------------------------------------------------------------------
# Ideal parts
# ----------------------------------------------------------------------------
# Resistors take the place of S1, Seq and S1', the parasitics are left out
# and CH' differs from CH, so a deck that reads CH twice is caught.
IDEAL_S1_OHM       = 500
IDEAL_SEQ_OHM      = 2000
IDEAL_S1_PRIME_OHM = 300
IDEAL_CH_PF        = 3.0
IDEAL_CH_PRIME_PF  = 2.0
IDEAL_CX_PF        = 0.5
SOURCE_OHM         = 1000

# S1 as 10 kohm onto 2 pF, held in unity gain by track_ota_gm.spice or by
# track_ota_ringing.spice, whose stages are given here
SAMPLE_S1_OHM = 10e3
SAMPLE_CH_PF  = 2.0
MODEL_GM      = 20e-6
MODEL_OHM     = 1e9
RINGING_GM    = 1e-6
RINGING_OHM   = 1e6
RINGING_PF    = 0.3


def ideal_sizes(s1_ohm, ch_pf, cx_pf=0.0):
    sizes = copy.deepcopy(comparison.SIZES)
    bank = sizes["bank"]
    bank.update(ch_pf=ch_pf, ch_prime_pf=IDEAL_CH_PRIME_PF, load_pf=0.0,
                x_parasitic_pf=cx_pf, a_parasitic_pf=0.0)
    bank["switches"].update(s1={"ohm": s1_ohm}, seq={"ohm": IDEAL_SEQ_OHM},
                            s1_prime={"ohm": IDEAL_S1_PRIME_OHM})
    return sizes


def render_ideal(template, s1_ohm=IDEAL_S1_OHM, ch_pf=IDEAL_CH_PF, cx_pf=0.0):
    return views.render_file(CASES / template, ideal_sizes(s1_ohm, ch_pf, cx_pf))


# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def per_level(found, name):
    values = found.get(name, [])
    if len(values) != LEVELS:
        raise LookupError(f"{name} printed {len(values)} times, {LEVELS} expected")
    for value in values:
        if not math.isfinite(value) or value <= 0:
            raise LookupError(f"{name} = {value!r} is not a positive number")
    return values


def largest(found, name):
    return max(per_level(found, name))


# ----------------------------------------------------------------------------
# Cases from sizes.toml
# ----------------------------------------------------------------------------

SAMPLE_CASES = comparison.expected_cases("tau_sample_ns")
TRACK_CASES  = comparison.expected_cases("tau_track_ns")
NOISE_CASES  = comparison.expected_cases("noise_sampled_uv")


# ----------------------------------------------------------------------------
# Every run of the module
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    sample, bank, noise = (comparison.render(name) for name in (SAMPLE, BANK, NOISE))
    ideal_sample = render_ideal(SAMPLE, SAMPLE_S1_OHM, SAMPLE_CH_PF)
    requests = [(("sample", corner), sample, [OTA], corner)
                for corner in comparison.corners_of(SAMPLE_CASES)]
    requests += [(("bank", corner), bank, [], corner)
                 for corner in comparison.corners_of(TRACK_CASES)]
    requests += [(("noise", corner), noise, [], corner)
                 for corner in comparison.corners_of(NOISE_CASES)]
    requests += [
        (("sample", "ideal"), ideal_sample, [GM_MODEL], "tt"),
        (("sample", "ringing"), ideal_sample, [RINGING_MODEL], "tt"),
        (("bank", "ideal"), render_ideal(BANK), [], "tt"),
        (("noise", "ideal"), render_ideal(NOISE), [], "tt"),
        (("noise", "ideal_cx"), render_ideal(NOISE, cx_pf=IDEAL_CX_PF), [], "tt"),
    ]

    return comparison.run_all(requests, tmp_path_factory.mktemp("compare_tracking"))


# ----------------------------------------------------------------------------
# Readouts and decks on ideal parts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[2.0, 5.0, 3.0], [5.0, 3.0, 2.0], [3.0, 2.0, 5.0]])
def test_largest_takes_the_greatest_level(values):
    assert largest({"tau_ns": values}, "tau_ns") == 5.0


@pytest.mark.parametrize("found", [
    {},
    {"tau_ns": [2.0, 5.0]},
    {"tau_ns": [2.0, 5.0, 3.0, 4.0]},
    {"tau_ns": [2.0, float("nan"), 3.0]},
    {"tau_ns": [2.0, -5.0, 3.0]},
])
def test_missing_or_garbled_levels_fail(found):
    with pytest.raises(LookupError):
        largest(found, "tau_ns")


def test_sample_deck_on_resistor_and_gm_model(runs):
    # (R1 + 1/(gm + 1/ro)) CH = (10 k + 50.0 k) x 2 pF = 120 ns
    expected = (SAMPLE_S1_OHM + 1 / (MODEL_GM + 1 / MODEL_OHM)) * SAMPLE_CH_PF * 1e-12 * 1e9
    assert expected == pytest.approx(120.0, rel=1e-3)
    assert per_level(runs[("sample", "ideal")], "tau_ns") \
        == [pytest.approx(expected, rel=IDEAL)] * LEVELS


def ringing_settling_ns():
    """Settling of the ringing model to 1 % over ln 100, from its state equations.

    With q the voltage across CH less its final value and m the model's
    inner node, CH q' = -gm2 m and Cm m' = gm1 (q - gm2 R1 m) - m / Rm.
    """
    matrix = numpy.array([
        [0, -MODEL_GM / (SAMPLE_CH_PF * 1e-12)],
        [RINGING_GM / (RINGING_PF * 1e-12),
         -(RINGING_GM * MODEL_GM * SAMPLE_S1_OHM + 1 / RINGING_OHM) / (RINGING_PF * 1e-12)],
    ])
    roots, vectors = numpy.linalg.eig(matrix)
    weights = numpy.linalg.solve(vectors, [1.0, 0.0])
    times = numpy.arange(0, 10e-6, 0.1e-9)
    error = abs(((vectors[0] * weights) @ numpy.exp(numpy.outer(roots, times))).real)
    return times[error >= 0.01][-1] / math.log(100) * 1e9


def test_sample_deck_waits_for_ringing_to_end(runs):
    # Poles at (-2.0 +- 5.4j) per us, so the error falls through 1 % four
    # times and stays below it from 2.0 us, which gives 434 ns. The first
    # crossing would give 76 ns.
    expected = ringing_settling_ns()
    assert expected == pytest.approx(433.6, rel=1e-3)
    assert per_level(runs[("sample", "ringing")], "tau_ns") \
        == [pytest.approx(expected, rel=IDEAL)] * LEVELS


def test_bank_deck_on_resistors(runs):
    # (1 k + 500 + 2 k + 300) x 3 pF x 2 pF / 5 pF = 3.8 k x 1.2 pF = 4.56 ns
    series = IDEAL_CH_PF * IDEAL_CH_PRIME_PF / (IDEAL_CH_PF + IDEAL_CH_PRIME_PF)
    expected = (SOURCE_OHM + IDEAL_S1_OHM + IDEAL_SEQ_OHM + IDEAL_S1_PRIME_OHM) * series * 1e-3
    assert expected == pytest.approx(4.56, rel=1e-3)
    assert per_level(runs[("bank", "ideal")], "tau_ns") \
        == [pytest.approx(expected, rel=IDEAL)] * LEVELS


def test_noise_deck_on_resistors(runs):
    # sqrt(kT / 1.2 pF) at 300.15 K = 58.8 uV, whatever the resistors
    series = IDEAL_CH_PF * IDEAL_CH_PRIME_PF / (IDEAL_CH_PF + IDEAL_CH_PRIME_PF) * 1e-12
    expected = math.sqrt(BOLTZMANN * 300.15 / series) * 1e6
    assert expected == pytest.approx(58.77, rel=1e-3)
    assert per_level(runs[("noise", "ideal")], "noise_uv") \
        == [pytest.approx(expected, rel=IDEAL)] * LEVELS


def test_noise_deck_on_resistors_with_cx(runs):
    # 0.5 pF on x and on y: q has a variance of kT (3.5 pF in series with
    # 2.5 pF) and moves vout by q (1 + 3.5/2.5) / 3 pF, 62.19 uV. The
    # voltages across CH and CH' alone read 58.77 uV there, 5.5% low.
    x_side, y_side = IDEAL_CH_PF + IDEAL_CX_PF, IDEAL_CH_PRIME_PF + IDEAL_CX_PF
    series = x_side * y_side / (x_side + y_side) * 1e-12
    expected = math.sqrt(BOLTZMANN * 300.15 * series) * (1 + x_side / y_side) \
        / (IDEAL_CH_PF * 1e-12) * 1e6
    assert expected == pytest.approx(62.19, rel=1e-3)
    assert per_level(runs[("noise", "ideal_cx")], "noise_uv") \
        == [pytest.approx(expected, rel=IDEAL)] * LEVELS


# ----------------------------------------------------------------------------
# Sizer against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, value", SAMPLE_CASES)
def test_tau_sample(runs, corner, value):
    measured = largest(runs[("sample", corner)], "tau_ns")
    assert measured == pytest.approx(value, rel=TIME_CONSTANT), \
        f"{measured:.1f} ns in ngspice, {value:.1f} ns from the sizer"


@pytest.mark.parametrize("corner, value", TRACK_CASES)
def test_tau_track(runs, corner, value):
    measured = largest(runs[("bank", corner)], "tau_ns")
    assert measured == pytest.approx(value, rel=TIME_CONSTANT), \
        f"{measured:.2f} ns in ngspice, {value:.2f} ns from the sizer"


@pytest.mark.parametrize("corner, value", NOISE_CASES)
def test_noise_sampled(runs, corner, value):
    measured = largest(runs[("noise", corner)], "noise_uv")
    assert measured == pytest.approx(value, rel=NOISE_SHARE), \
        f"{measured:.1f} uV in ngspice, {value:.1f} uV from the sizer"
