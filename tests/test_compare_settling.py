# ----------------------------------------------------------------------------
# test_compare_settling.py: hold settling and hold noise against ngspice
# ----------------------------------------------------------------------------

import copy
import math

import numpy
import pytest

from swegm import spice, views
from tests import comparison

CASES = comparison.CASES
OTA = comparison.OTA
FORMER_OTA = comparison.ROOT / "tests" / "fixtures" / "sh_ota_cgm.spice"
BOLTZMANN = 1.380649e-23

SETTLE = "settle_two_banks.spice.j2"
NOISE  = "hold_noise.spice.j2"
SETTLE_MODEL  = CASES / "settle_one_pole_ota.spice"
RINGING_MODEL = CASES / "settle_two_pole_ota.spice"
NOISE_MODEL   = CASES / "hold_noise_one_pole.spice"

# Both steps start from the middle level
START_V = dict(views.LEVELS)["mid"]
STEPS = [(name, level) for name, level in views.LEVELS if name != "mid"]

# Noise bands as printed by the deck, each (lowest, highest) in Hz
BANDS = {"1hz": (1.0, 10e6), "10khz": (10e3, 10e6), "1ghz": (10e3, 1e9)}

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
SETTLING    = 0.20
NOISE_SHARE = 0.20

# The kit switches' junctions are left out of the hand figure of the
# one-pole settling model, and they lengthen its time constant by a few
# percent. The ringing model runs with ideal switches instead.
SETTLE_MODEL_SHARE  = 0.05
RINGING_MODEL_SHARE = 0.02
NOISE_MODEL_SHARE   = 0.03

# A step must start and end within 10 mV of its levels.
LEVEL_V = 0.01

# ----------------------------------------------------------------------------
# Models and their bank
# ----------------------------------------------------------------------------
MODEL_GM        = 20e-6
MODEL_OHM       = 500e6
MODEL_INPUT_PF  = 2.0
MODEL_NOISE_OHM = 250e3
MODEL_BANK = {"ch_pf": 3.0, "ch_prime_pf": 3.0, "load_pf": 1.2, "a_parasitic_pf": 0.2,
              "x_parasitic_pf": 0.3}

# Inner node of the ringing model, and the ideal S3, S3', S4 and S4' it runs with
RINGING_OHM        = 50e3
RINGING_PF         = 6.0
RINGING_SWITCH_OHM = 10.0

# sh_ota's own settling runs hold for 31 us. At slow_hot its output still
# moved by more than 0.1 mV over the last 2 us of an 11 us hold.
OTA_HOLD_NS = 31000

# ----------------------------------------------------------------------------
# Third review's two-bank probe
# ----------------------------------------------------------------------------
# Its conditions, and the figures it quotes for sh_ota as then drawn, with
# its constant-gm bias
REVIEW_BANK = {"ch_pf": 4.0, "ch_prime_pf": 4.0, "a_parasitic_pf": 0.3, "x_parasitic_pf": 0.3}
REVIEW_SWITCH_OHM = 2000.0
REVIEW_NS = {"tt": 3940.0, "slow_cold": 4680.0}
REVIEW_CORNERS = sorted(REVIEW_NS)


def sizes_with(bank, switch_ohm=None):
    sizes = copy.deepcopy(comparison.SIZES)
    sizes["bank"].update(bank)
    if switch_ohm is not None:
        for name in ("s3", "s3_prime", "s4"):
            sizes["bank"]["switches"][name] = {"ohm": switch_ohm}
    return sizes


def render_with(template, bank, switch_ohm=None):
    return views.render_file(CASES / template, sizes_with(bank, switch_ohm))


# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def single(found, name):
    values = found.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise LookupError(f"{name} printed as {values!r}, one number expected")
    return values[0]


def settling(found):
    """Settling time of each step in ns, once its start and final levels are checked."""
    times = {}
    for name, level in STEPS:
        start, final = single(found, f"start_{name}_v"), single(found, f"final_{name}_v")
        if abs(start - START_V) > LEVEL_V or abs(final - level) > LEVEL_V:
            raise LookupError(f"step {name} ran from {start:.4f} V to {final:.4f} V, "
                              f"not from {START_V} V to {level} V")
        time = single(found, f"settling_{name}_ns")
        if time <= 0:
            raise LookupError(f"settling_{name}_ns = {time!r} is not a positive time")
        times[name] = time
    return times


def slower(times):
    return max(times.values())


def noise(found, band):
    value = single(found, f"noise_{band}_uv")
    if value <= 0:
        raise LookupError(f"noise_{band}_uv = {value!r} is not a positive figure")
    return value


def steps_message(times):
    return ", ".join(f"{START_V} to {level} V in {times[name]:.0f} ns" for name, level in STEPS)


# ----------------------------------------------------------------------------
# Cases from sizes.toml
# ----------------------------------------------------------------------------

SETTLING_CASES = comparison.expected_cases("settling_ns")
NOISE_CASES = comparison.expected_cases("noise_hold_uv")


# ----------------------------------------------------------------------------
# Every run of the module
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    settle, hold_noise = render_with(SETTLE, {"hold_ns": OTA_HOLD_NS}), comparison.render(NOISE)
    review = render_with(SETTLE, REVIEW_BANK, REVIEW_SWITCH_OHM)
    requests = [(("settle", corner), settle, [OTA], corner)
                for corner in comparison.corners_of(SETTLING_CASES)]
    requests += [(("review", corner), review, [OTA], corner) for corner in REVIEW_CORNERS]
    requests += [(("review_former", corner), review, [FORMER_OTA], corner)
                 for corner in REVIEW_CORNERS]
    requests += [(("noise", corner), hold_noise, [OTA], corner)
                 for corner in comparison.corners_of(NOISE_CASES)]
    requests += [
        (("settle", "model"), render_with(SETTLE, MODEL_BANK), [SETTLE_MODEL], "tt"),
        (("settle", "ringing"), render_with(SETTLE, MODEL_BANK, RINGING_SWITCH_OHM),
         [RINGING_MODEL], "tt"),
        (("noise", "model"), render_with(NOISE, MODEL_BANK), [NOISE_MODEL], "tt"),
    ]

    return comparison.run_all(requests, tmp_path_factory.mktemp("compare_settling"))


# sh_ota as drawn, evaluated by the sizer in the review's conditions
@pytest.fixture(scope="module")
def review_prediction():
    return {corner: comparison.probe_figures(corner, REVIEW_BANK["ch_pf"], REVIEW_SWITCH_OHM,
                                             REVIEW_BANK["a_parasitic_pf"])["settling_ns"]
            for corner in REVIEW_CORNERS}


# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def test_failed_run_raises_where_it_is_read():
    found = comparison.Runs({"good": {"x": [1.0]}, "bad": spice.SpiceError("still moves")})
    assert found["good"] == {"x": [1.0]}
    with pytest.raises(spice.SpiceError, match="still moves"):
        found["bad"]


@pytest.mark.parametrize("times", [{"low": 2.0, "high": 3.0}, {"low": 3.0, "high": 2.0}])
def test_slower_takes_the_greater_step(times):
    assert slower(times) == 3.0


def printed(**changes):
    found = {"start_low_v": [0.9], "final_low_v": [0.4], "settling_low_ns": [2000.0],
             "start_high_v": [0.9], "final_high_v": [1.4], "settling_high_ns": [3000.0]}
    found.update(changes)
    return {name: values for name, values in found.items() if values is not None}


def test_readout_of_both_steps():
    assert settling(printed()) == {"low": 2000.0, "high": 3000.0}


@pytest.mark.parametrize("found", [
    {},
    printed(settling_high_ns=None),
    printed(settling_low_ns=[2000.0, 2100.0]),
    printed(settling_low_ns=[float("nan")]),
    printed(settling_high_ns=[-3000.0]),
    printed(start_low_v=[0.4]),
    printed(final_high_v=[0.9]),
    printed(final_low_v=None),
])
def test_missing_or_garbled_steps_fail(found):
    with pytest.raises(LookupError):
        settling(found)


@pytest.mark.parametrize("found", [{}, {"noise_10khz_uv": []}, {"noise_10khz_uv": [0.0]},
                                   {"noise_10khz_uv": [float("inf")]}])
def test_missing_or_garbled_noise_fails(found):
    with pytest.raises(LookupError):
        noise(found, "10khz")


# ----------------------------------------------------------------------------
# Decks on models with known answers
# ----------------------------------------------------------------------------

def model_loop():
    """Feedback factor, load at vout in F and bandwidth in rad/s of the models' hold loop."""
    hold = MODEL_BANK["ch_pf"] * 1e-12
    inner = (MODEL_BANK["x_parasitic_pf"] + MODEL_INPUT_PF) * 1e-12
    beta = hold / (hold + inner)
    load = (MODEL_BANK["load_pf"] + MODEL_BANK["a_parasitic_pf"]) * 1e-12 \
        + hold * inner / (hold + inner)
    return beta, load, (MODEL_GM * beta + 1 / MODEL_OHM) / load


def test_settle_deck_on_one_pole_model(runs):
    # Charge sharing at the swap leaves vout 1.2 pF x 0.5 V / 2.70 pF = 222 mV
    # from its final value, and the error decays with 2.70 pF / (20 uS x 0.566)
    # = 239 ns to 1 mV after 239 ns x ln 222 = 1289 ns.
    _, load, rate = model_loop()
    expected = {}
    for name, level in STEPS:
        first = MODEL_BANK["load_pf"] * 1e-12 * abs(level - START_V) / load
        expected[name] = math.log(first / 1e-3) / rate * 1e9
    assert expected["high"] == pytest.approx(1289.3, rel=1e-3)
    assert settling(runs[("settle", "model")]) == {
        name: pytest.approx(value, rel=SETTLE_MODEL_SHARE) for name, value in expected.items()}


def ringing_settling_ns(difference):
    """Last time the ringing model's error exceeds 1 mV, from its state equations.

    With e the error at vout and m the inner node, both less their final
    values, C de/dt = gm m - e/Ro and Cm dm/dt = -gm beta e - m/Rm. The swap
    leaves e at C_L d / C and m at d / (gm Ro), with d the old level less
    the new one.
    """
    beta, load, _ = model_loop()
    inner = RINGING_PF * 1e-12
    matrix = numpy.array([
        [-1 / (MODEL_OHM * load), MODEL_GM / load],
        [-MODEL_GM * beta / inner, -1 / (RINGING_OHM * inner)],
    ])
    start = [MODEL_BANK["load_pf"] * 1e-12 * difference / load,
             difference / (MODEL_GM * MODEL_OHM)]
    roots, vectors = numpy.linalg.eig(matrix)
    weights = numpy.linalg.solve(vectors, start)
    times = numpy.arange(0, 10e-6, 0.1e-9)
    error = abs(((vectors[0] * weights) @ numpy.exp(numpy.outer(roots, times))).real)
    return times[error >= 1e-3][-1] * 1e9


def test_settle_deck_waits_for_ringing_to_end(runs):
    # Poles at (-1.67 +- 3.35j) per us. The error peaks at 2.0 mV at 2.82 us
    # and at 0.42 mV at 3.76 us, so it stays below 1 mV from 3158 ns. Its
    # first fall through 1 mV comes within the first microsecond.
    expected = {name: ringing_settling_ns(START_V - level) for name, level in STEPS}
    assert expected["high"] == pytest.approx(3158.1, rel=1e-3)
    assert settling(runs[("settle", "ringing")]) == {
        name: pytest.approx(value, rel=RINGING_MODEL_SHARE) for name, value in expected.items()}


def test_noise_deck_on_one_pole_model(runs):
    # The resistor's 4kTR reaches vout as 4kTR gm^2 / (gm beta + 1/R)^2 below
    # the loop's 667 kHz bandwidth, so kT R gm^2 / ((gm beta + 1/R) C) = 116 uV
    # over every frequency, and 113 uV from 10 kHz to 10 MHz.
    _, load, rate = model_loop()
    power = BOLTZMANN * 300.15 * MODEL_NOISE_OHM * MODEL_GM ** 2 / (rate * load ** 2)
    corner = rate / (2 * math.pi)
    assert math.sqrt(power) * 1e6 == pytest.approx(116.4, rel=1e-3)
    assert corner == pytest.approx(667e3, rel=1e-3)

    found = runs[("noise", "model")]
    for band in ("1hz", "10khz"):
        lowest, highest = BANDS[band]
        share = 2 / math.pi * (math.atan(highest / corner) - math.atan(lowest / corner))
        expected = math.sqrt(power * share) * 1e6
        assert noise(found, band) == pytest.approx(expected, rel=NOISE_MODEL_SHARE), band


# ----------------------------------------------------------------------------
# Sizer against ngspice
# ----------------------------------------------------------------------------
# The sizer gives one figure for a 0.5 V step, so the slower direction is
# judged against it.

@pytest.mark.parametrize("corner, value", SETTLING_CASES)
def test_settling(runs, corner, value):
    times = settling(runs[("settle", corner)])
    assert slower(times) == pytest.approx(value, rel=SETTLING), \
        f"ngspice {steps_message(times)}, {value:.0f} ns from the sizer"


@pytest.mark.parametrize("corner", REVIEW_CORNERS)
def test_settling_in_review_conditions(runs, corner):
    times = settling(runs[("review_former", corner)])
    quoted = REVIEW_NS[corner]
    assert slower(times) == pytest.approx(quoted, rel=SETTLING), \
        f"ngspice {steps_message(times)}, {quoted:.0f} ns quoted by the review"


@pytest.mark.parametrize("corner", REVIEW_CORNERS)
def test_sizer_in_review_conditions(runs, review_prediction, corner):
    times = settling(runs[("review", corner)])
    predicted = review_prediction[corner]
    assert slower(times) == pytest.approx(predicted, rel=SETTLING), \
        f"ngspice {steps_message(times)}, {predicted:.0f} ns from the sizer"


@pytest.mark.parametrize("corner", REVIEW_CORNERS)
def test_sizer_against_review_figure(review_prediction, corner):
    predicted, quoted = review_prediction[corner], REVIEW_NS[corner]
    assert quoted == pytest.approx(predicted, rel=SETTLING), \
        f"{quoted:.0f} ns quoted by the review, {predicted:.0f} ns from the sizer"


# The sizer leaves flicker noise out, so it is judged on the band from
# 10 kHz, where the flicker noise of the kit's models has fallen below the
# thermal floor, to 10 MHz, over 20 times the loop's crossing. The other two
# bands go into the message.
@pytest.mark.parametrize("corner, value", NOISE_CASES)
def test_noise_hold(runs, corner, value):
    found = runs[("noise", corner)]
    measured = noise(found, "10khz")
    assert measured == pytest.approx(value, rel=NOISE_SHARE), \
        (f"ngspice {measured:.1f} uV from 10 kHz to 10 MHz, {noise(found, '1hz'):.1f} uV "
         f"from 1 Hz, {noise(found, '1ghz'):.1f} uV from 10 kHz to 1 GHz, "
         f"{value:.1f} uV from the sizer")
