# ----------------------------------------------------------------------------
# test_equations.py: design equations against hand calculations
# ----------------------------------------------------------------------------

import cmath
import functools
import math

import pytest

from swegm import equations

BOLTZMANN = 1.380649e-23
KT_27 = BOLTZMANN * 300.15
KT_85 = BOLTZMANN * 358.15
NAN = float("nan")


# Absolute tolerance off, because the default of 1e-12 spans a whole picofarad.
def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def two_pole_margin(zeta):
    """Phase margin in degrees of a two-pole loop with a given damping."""
    ratio = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / ratio)), ratio


# ----------------------------------------------------------------------------
# Finite gain
# ----------------------------------------------------------------------------

# ECE 517, Lecture 16 (sample-and-hold), section "Finite gain"
def test_worked_case():
    assert equations.gain_for_precision(0.001, 0.5e-12, 2e-12) == pytest.approx(1250, rel=1e-9)
    assert equations.gain_for_precision(0.001, 0, 2e-12) == pytest.approx(1000, rel=1e-9)
    assert 20 * math.log10(equations.gain_for_precision(0.001, 0, 2e-12)) == pytest.approx(60, rel=1e-9)
    assert equations.gain_error(1250, 0.5e-12, 2e-12) == pytest.approx(0.001, rel=1e-9)


def test_gain_error_with_cin_equal_to_ch():
    # (1 pF / 1 pF + 1) / 1000 = 2e-3
    assert equations.gain_error(1000, 1e-12, 1e-12) == near(2e-3)


def test_gain_for_precision_with_cin_equal_to_ch():
    # (1 + 1) / 1e-3 = 2000
    assert equations.gain_for_precision(1e-3, 1e-12, 1e-12) == near(2000)


# Design review of the sample-and-hold plan, section 6 (F1): CH 4 pF, Cx
# 0.3 pF, Cgg 1.5 pF and Av 1710 after a 1 V step, with the balance point
# then taken at 0.9 V. 1.075 x 0.5 V / 1710 = 0.3143 mV, and 0.375 x 1 V /
# 1710 = 0.2193 mV more.
def test_step_error_of_the_review_case():
    review = dict(balance=0.9, outputs=(0.4, 1.4), gains=(1710, 1710), cx=0.3e-12, ch=4e-12)
    old = equations.step_error(1.4, 0.4, cgg=0, **review)
    assert old == near(1.075 * 0.5 / 1710)
    assert old == pytest.approx(0.314e-3, abs=0.5e-6)
    assert equations.step_error(1.4, 0.4, cgg=1.5e-12, **review) == pytest.approx(0.534e-3,
                                                                                 abs=0.5e-6)


@pytest.mark.parametrize("level", [1.4, 0.4], ids=["above", "below"])
def test_held_error_with_one_gain(level):
    # (V - Vbalance) F / Av with F = 1 + 0.3 / 3 = 1.1 and Av 1000
    profile = dict(balance=0.6, outputs=(0.4, 0.9, 1.4), gains=(1000, 1000, 1000))
    assert equations.input_difference(level, **profile) == near((level - 0.6) / 1000)
    assert equations.held_error(level, cin=0.3e-12, ch=3e-12, **profile) \
        == near((level - 0.6) * 1.1 / 1000)


def test_input_difference_of_a_falling_gain():
    # 1/Av is 0.2 mV/V up to 0.9 V and rises linearly to 1 mV/V at 1.4 V.
    # From 0.6 V: 0.3 x 0.2 = 60 uV to 0.9 V, then 0.5 x (0.2 + 1) / 2 = 300 uV
    # to 1.4 V, or 0.25 x (0.2 + 0.6) / 2 = 100 uV to 1.15 V.
    profile = dict(balance=0.6, outputs=(0.4, 0.9, 1.4), gains=(5000, 5000, 1000))
    assert equations.input_difference(1.4, **profile) == near(360e-6)
    assert equations.input_difference(1.15, **profile) == near(160e-6)
    assert equations.input_difference(0.4, **profile) == near(-40e-6)
    assert equations.input_difference(0.6, **profile) == 0


@pytest.mark.parametrize("before, level, expected", [
    (0.4, 1.4, 1.1 * 0.8e-3 + 6.4 / 3 * 1.0e-3),
    (1.4, 0.4, -1.1 * 0.2e-3 - 6.4 / 3 * 1.0e-3),
    (0.9, 0.9, 1.1 * 0.3e-3),
], ids=["up", "down", "still"])
def test_step_error_keeps_the_previous_difference(before, level, expected):
    # F delta(V) + (Cgg/CH)(delta(V) - delta(Vbefore)), delta(V) = (V - 0.6 V) / 1000
    profile = dict(balance=0.6, outputs=(0.4, 1.4), gains=(1000, 1000))
    found = equations.step_error(level, before, cx=0.3e-12, cgg=6.4e-12, ch=3e-12, **profile)
    assert found == near(expected)


@pytest.mark.parametrize("outputs, gains, level", [
    ((0.4, 1.4), (1000, 1000), 1.5),
    ((0.4, 1.4), (1000, 1000), 0.3),
    ((1.4, 0.4), (1000, 1000), 0.9),
    ((0.4, 0.9, 1.4), (1000, 1000), 0.9),
    ((0.4, 1.4), (1000, 0), 0.9),
    ((0.4,), (1000,), 0.4),
], ids=["above", "below", "falling", "short", "no gain", "one point"])
def test_input_difference_refuses_a_bad_profile(outputs, gains, level):
    with pytest.raises(equations.EquationError):
        equations.input_difference(level, 0.6, outputs, gains)


def test_hold_levels_of_the_bench():
    # Each bank steps by +1 V and -1 V, and the two hold all five levels.
    sequence = equations.hold_levels(0.4, 0.9, 1.4)
    assert sequence == pytest.approx((0.9, 0.9, 0.4, 0.4, 1.4, 1.4, 0.4, 0.4, 0.65, 1.15),
                                     abs=1e-12)
    assert sorted(set(sequence[0::2])) == pytest.approx([0.4, 0.65, 0.9, 1.4], abs=1e-12)
    assert sorted(set(sequence[1::2])) == pytest.approx([0.4, 0.9, 1.15, 1.4], abs=1e-12)


@pytest.mark.parametrize("levels", [(0.9, 0.4, 1.4), (0.4, 1.4, 0.9), (0.4, 0.4, 1.4)])
def test_input_levels_must_rise(levels):
    with pytest.raises(equations.EquationError, match="do not rise"):
        equations.input_levels(*levels)
    with pytest.raises(equations.EquationError, match="do not rise"):
        equations.hold_levels(*levels)


def test_input_capacitance():
    # 2 pF / 2 + (2.6 - 2) pF + 0.3 pF = 1.9 pF
    assert equations.input_capacitance(2e-12, 2.6e-12, 0.3e-12) == near(1.9e-12)


def test_feedback_factor():
    # 2 pF / (2 pF + 2 pF) = 0.5, and 4 / (4 + 1.8) = 0.6897
    assert equations.feedback_factor(2e-12, 2e-12) == near(0.5)
    assert equations.feedback_factor(4e-12, 1.8e-12) == near(0.689655, rel=1e-6)


def test_output_offset():
    # 1 mV x (1 + 1 pF / 1 pF) = 2 mV, sign kept
    assert equations.output_offset(1e-3, 1e-12, 1e-12) == near(2e-3)
    assert equations.output_offset(-1e-3, 0.3e-12, 4e-12) == near(-1.075e-3)


def test_half_lsb():
    # 1.8 V / 2^11 = 0.879 mV
    assert equations.half_lsb(1.8, 10) == near(0.87890625e-3)
    assert equations.half_lsb(1.0, 1) == near(0.25)


# ----------------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------------

# ECE 517, Lecture 16 (sample-and-hold), section "Speed Consideration"
def test_tau_sample():
    # (10 kohm + 1 / 100 uS) x 1 pF = 20 ns
    assert equations.tau_sample(10e3, 100e-6, 1e-12) == near(20e-9)


def test_tau_track_with_equal_resistances():
    # 4 x 1 kohm x (2 pF x 2 pF / 4 pF) = 4 ns
    assert equations.tau_track(1e3, 1e3, 1e3, 1e3, 2e-12, 2e-12) == near(4e-9)


def test_tau_track_with_unequal_capacitors():
    # 4 kohm x (4 pF x 1 pF / 5 pF) = 3.2 ns
    assert equations.tau_track(1e3, 1e3, 1e3, 1e3, 4e-12, 1e-12) == near(3.2e-9)


# ECE 517, Lecture 16 (sample-and-hold), section "Speed Consideration, b) Amplification Mode"
def test_tracking_window_and_time_constants():
    # 27 ticks at 6.4 MHz = 4.21875 us, and 1 V to 0.1 mV takes ln(1e4) = 9.2103
    assert equations.tracking_window(27, 6.4e6) == near(4.21875e-6)
    assert equations.time_constants(1.0, 1e-4) == near(9.21034, rel=1e-6)
    with pytest.raises(equations.EquationError, match="not below the step"):
        equations.time_constants(1e-4, 1e-4)


def test_tau_amp_with_equal_capacitors():
    # 3 x (1 pF)^2 / (10 uS x 1 pF) = 0.3 us
    assert equations.tau_amp(10e-6, 1e-12, 1e-12, 1e-12) == near(0.3e-6)


def test_tau_amp_of_the_plan():
    # (1.2 x 1.8 + 1.8 x 4 + 4 x 1.2) pF2 / 4 pF = 3.54 pF, over 22 uS = 0.161 us
    assert equations.tau_amp(22e-6, 1.2e-12, 1.8e-12, 4e-12) == near(3.54e-12 / 22e-6)


def test_tau_amp_without_cin_is_cl_over_gm():
    assert equations.tau_amp(10e-6, 1e-12, 0, 4e-12) == near(0.1e-6)


def test_hold_load():
    # 1 pF + 2 pF x 2 pF / 4 pF = 2 pF
    assert equations.hold_load(1e-12, 2e-12, 2e-12) == near(2e-12)


# ECE 517, Lecture 16 (sample-and-hold), section "Slewing in opamp"
def test_slew_rate():
    # 1.6 uA / 2.6 pF = 0.615 V/us
    assert equations.slew_rate(1.6e-6, 2.6e-12) == near(0.615385e6, rel=1e-6)


@pytest.mark.parametrize("tail, fold, expected", [
    (1.6e-6, 1.9e-6, 1.6e-6),   # min(1.6, 3.8 - 1.6) uA
    (2.0e-6, 1.2e-6, 0.4e-6),   # min(2, 2.4 - 2) uA
    (2.0e-6, 0.8e-6, 0.0),      # 1.6 - 2 uA is below zero
], ids=["tail", "fold", "starved"])
def test_slew_current(tail, fold, expected):
    assert equations.slew_current(tail, fold) == near(expected)


# ECE 517, Lecture 16 (sample-and-hold), section "Rule of Thumb"
def test_settling_window_and_slewing_limit():
    # 5 us / 2.5 = 2 us, of which 25% is 0.5 us
    assert equations.settling_window(5e-6) == near(2e-6)
    assert equations.slewing_time_limit(2e-6) == near(0.5e-6)


def test_slewing_time():
    # Linear range 1.6 uA / (0.69 x 22 uS) = 0.1054 V, then 0.3946 V x 2.6 pF / 1.6 uA = 0.641 us
    linear = 1.6e-6 / (0.69 * 22e-6)
    assert linear == near(0.10540, rel=1e-4)
    expected = (0.5 - linear) * 2.6e-12 / 1.6e-6
    assert expected == near(0.64122e-6, rel=1e-4)
    assert equations.slewing_time(0.5, 1.6e-6, 2.6e-12, 22e-6, 0.69) == near(expected)


def test_slewing_time_of_a_small_step_and_of_no_current():
    assert equations.slewing_time(0.05, 1.6e-6, 2.6e-12, 22e-6, 0.69) == 0
    assert equations.slewing_time(0.5, 0, 2.6e-12, 22e-6, 0.69) == math.inf


@pytest.mark.parametrize("step, expected", [(0.5, 0.10540184), (0.05, 0.05)],
                         ids=["slews", "linear"])
def test_linear_start(step, expected):
    assert equations.linear_start(step, 1.6e-6, 22e-6, 0.69) == near(expected, rel=1e-7)


# ----------------------------------------------------------------------------
# Hold loop
# ----------------------------------------------------------------------------

def test_loop_gain_at_one_frequency():
    # Dominant pole 2 pi 1 uS / (2 pi 1000 x 1 pF) = 1 kHz. At 1 kHz with a
    # pole at 1 kHz and a doublet (2 kHz, 1 kHz):
    # 500 / (1 + j)^2 x (1 + j/2) / (1 + j) = -250j x (0.75 - 0.25j) = -62.5 - 187.5j
    gm = 2 * math.pi * 1e-6
    assert equations.loop_gain(0, 1000, gm, 0.5, 1e-12) == near(500)
    value = equations.loop_gain(1e3, 1000, gm, 0.5, 1e-12, poles=(1e3,), doublets=((2e3, 1e3),))
    assert value.real == near(-62.5)
    assert value.imag == near(-187.5)


def test_loop_phase_agrees_with_loop_gain():
    # -45 - 45 + atan(0.5) - 45 = -108.43 degrees
    gm = 2 * math.pi * 1e-6
    phase = equations.loop_phase(1e3, 1000, gm, 1e-12, poles=(1e3,), doublets=((2e3, 1e3),))
    assert phase == near(-135 + math.degrees(math.atan(0.5)))
    assert phase == near(math.degrees(cmath.phase(complex(-62.5, -187.5))))


def test_phase_margin_of_one_pole():
    # |L| = 1 at f = fd sqrt((beta A)^2 - 1), margin 90 + atan(1 / sqrt((beta A)^2 - 1))
    dominant = 20e-6 / (2 * math.pi * 1000 * 2e-12)
    ratio = math.sqrt(500 ** 2 - 1)
    margin, crossing = equations.phase_margin(1000, 20e-6, 0.5, 2e-12)
    assert crossing == near(dominant * ratio)
    assert margin == near(90 + math.degrees(math.atan(1 / ratio)))
    assert margin == pytest.approx(90, abs=0.2)


def test_phase_margin_of_two_poles():
    # Second pole at beta gm / (2 pi CL) = 795.8 kHz. |L| = 1 solves
    # x^2 / (fd fp)^2 + x (1 / fd^2 + 1 / fp^2) + 1 - (beta A)^2 = 0 in x = f^2,
    # and the margin is 180 - atan(f / fd) - atan(f / fp), near 52 degrees.
    dominant = 20e-6 / (2 * math.pi * 1000 * 2e-12)
    pole = 0.5 * 20e-6 / (2 * math.pi * 2e-12)
    a = 1 / (dominant * pole) ** 2
    b = 1 / dominant ** 2 + 1 / pole ** 2
    c = 1 - 500 ** 2
    expected_crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_margin = 180 - math.degrees(math.atan(expected_crossing / dominant)
                                         + math.atan(expected_crossing / pole))
    margin, crossing = equations.phase_margin(1000, 20e-6, 0.5, 2e-12, poles=(pole,))
    assert crossing == near(expected_crossing)
    assert margin == near(expected_margin)
    assert margin == pytest.approx(52.0, abs=0.1)


def test_phase_margin_without_loop_gain_fails():
    with pytest.raises(equations.EquationError, match="never exceeds one"):
        equations.phase_margin(1.5, 20e-6, 0.5, 2e-12)


def test_folding_pole():
    # (5 uS + 5 uS) / (2 pi 1 pF) = 1.5915 MHz
    assert equations.folding_pole(5e-6, 5e-6, 1e-12) == near(1.59155e6, rel=1e-5)


def test_mirror_doublet():
    # pole 10 uS / (2 pi 1 pF) = 1.5915 MHz, zero twice that
    zero, pole = equations.mirror_doublet(10e-6, 1e-12)
    assert pole == near(1.59155e6, rel=1e-5)
    assert zero == near(3.18310e6, rel=1e-5)


def test_mirror_doublet_with_its_inner_node():
    # An inner node at the gate node's 1.5915 MHz halves the pole to 0.7958 MHz.
    zero, pole = equations.mirror_doublet(10e-6, 1e-12, 1.59155e6)
    assert pole == near(0.795775e6, rel=1e-5)
    assert zero == near(1.59155e6, rel=1e-5)


@pytest.mark.parametrize("margin, zeta", [
    (60, math.sqrt(3 / 8)),
    (two_pole_margin(1.0)[0], 1.0),
    (two_pole_margin(0.5)[0], 0.5),
    (two_pole_margin(2.0)[0], 2.0),
], ids=["60deg", "critical", "half", "two"])
def test_damping(margin, zeta):
    # zeta^2 = 3/8: sqrt(1 + 9/16) - 3/4 = 1/2, so atan(2 zeta sqrt(2)) = atan(sqrt(3)) = 60 degrees
    assert equations.damping(margin) == near(zeta)


def test_damping_of_round_margins():
    assert equations.damping(60) == pytest.approx(0.61, abs=0.01)
    assert equations.damping(76.35) == pytest.approx(1.0, abs=1e-3)


def test_linear_settling_time_underdamped():
    # zeta^2 = 3/8 gives wn = sqrt(2) wc. ln(0.1 / (1e-4 sqrt(5/8))) / (zeta wn)
    zeta = math.sqrt(3 / 8)
    natural = math.sqrt(2) * 2 * math.pi * 1e6
    expected = math.log(0.1 / (1e-4 * math.sqrt(1 - zeta ** 2))) / (zeta * natural)
    assert expected == near(1.3127e-6, rel=1e-4)
    assert equations.linear_settling_time(0.1, 1e-4, 1e6, 60) == near(expected)


def test_linear_settling_time_overdamped():
    # zeta = 2: roots wn (2 -+ sqrt(3)), error 0.1 fast / (fast - slow) e^(-slow t)
    margin, ratio = two_pole_margin(2.0)
    natural = 2 * math.pi * 1e6 / ratio
    slow = natural * (2 - math.sqrt(3))
    fast = natural * (2 + math.sqrt(3))
    expected = math.log(0.1 * fast / ((fast - slow) * 1e-4)) / slow
    assert equations.linear_settling_time(0.1, 1e-4, 1e6, margin) == near(expected)


def test_linear_settling_time_within_accuracy():
    assert equations.linear_settling_time(1e-4, 1e-3, 1e6, 60) == 0


def test_doublet_settling_time():
    # 0.5 V x (200 - 100) kHz / 1 MHz = 50 mV, then ln(50 mV / 1 mV) / (2 pi 200 kHz) = 3.113 us
    expected = math.log(0.05 / 1e-3) / (2 * math.pi * 200e3)
    assert expected == near(3.1131e-6, rel=1e-4)
    assert equations.doublet_settling_time(0.5, 1e-3, 200e3, 100e3, 1e6) == near(expected)


def test_doublet_settling_time_follows_the_zero():
    # Zero below its pole: the same 50 mV decays at 100 kHz, 6.226 us
    expected = math.log(0.05 / 1e-3) / (2 * math.pi * 100e3)
    assert expected == near(6.2262e-6, rel=1e-4)
    assert equations.doublet_settling_time(0.5, 1e-3, 100e3, 200e3, 1e6) == near(expected)


def test_doublet_settling_time_above_crossing_or_small():
    assert equations.doublet_settling_time(0.5, 1e-3, 2e6, 1e6, 1e6) == 0
    assert equations.doublet_settling_time(0.5, 1e-3, 101e3, 100e3, 1e6) == 0


# Step 0.5 V, 1.6 uA into 2.6 pF, gm 22 uS, beta 0.69, crossing 1 MHz at 60 degrees
SLEWING = (0.5 - 1.6e-6 / (0.69 * 22e-6)) * 2.6e-12 / 1.6e-6
LINEAR = 1.6e-6 / (0.69 * 22e-6)
NATURAL = math.sqrt(2) * 2 * math.pi * 1e6
ZETA = math.sqrt(3 / 8)


def test_settling_time_is_slewing_plus_linear():
    # 0.641 us of slewing, then ln(0.1054 / (1 mV sqrt(5/8))) / (zeta wn) = 0.899 us
    linear = math.log(LINEAR / (1e-3 * math.sqrt(1 - ZETA ** 2))) / (ZETA * NATURAL)
    assert SLEWING + linear == near(1.5404e-6, rel=1e-4)
    found = equations.settling_time(0.5, 1.6e-6, 2.6e-12, 22e-6, 0.69, 1e6, 60, 1e-3)
    assert found == near(SLEWING + linear)


@pytest.mark.parametrize("doublets", [
    ((50e3, 40e3), (300e3, 150e3)),
    ((300e3, 150e3), (50e3, 40e3)),
], ids=["slow_first", "slow_last"])
def test_settling_time_takes_the_slowest_doublet(doublets):
    # Half of 1 mV each. 0.1054 V x 10 kHz / 1 MHz = 1.054 mV, so
    # ln(1.054 / 0.5) / (2 pi 50 kHz) = 2.374 us, against 1.832 us and 1.027 us
    slow = math.log(LINEAR * 10e3 / 1e6 / 0.5e-3) / (2 * math.pi * 50e3)
    assert slow == near(2.3738e-6, rel=1e-4)
    found = equations.settling_time(0.5, 1.6e-6, 2.6e-12, 22e-6, 0.69, 1e6, 60, 1e-3, doublets)
    assert found == near(SLEWING + slow)


def test_settling_time_with_a_fast_doublet_halves_the_accuracy():
    linear = math.log(LINEAR / (0.5e-3 * math.sqrt(1 - ZETA ** 2))) / (ZETA * NATURAL)
    found = equations.settling_time(0.5, 1.6e-6, 2.6e-12, 22e-6, 0.69, 1e6, 60, 1e-3,
                                    ((2e6, 1e6),))
    assert found == near(SLEWING + linear)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_thermal_energy():
    # 1.380649e-23 x 300.15 K = 4.1440e-21 J
    assert equations.thermal_energy(27) == near(4.14402e-21, rel=1e-5)


def test_ktc_noise():
    # sqrt(4.144e-21 J / 1 pF) = 64.37 uV
    assert equations.ktc_noise(1e-12, 27) == near(64.374e-6, rel=1e-4)


def test_smallest_capacitor_against_ktc():
    # 4.144e-21 J / (100 uV)^2 = 0.4144 pF
    capacitor = equations.smallest_capacitor(100e-6, 27)
    assert capacitor == near(0.41440e-12, rel=1e-4)
    assert equations.ktc_noise(capacitor, 27) == near(100e-6)


def test_noise_factor():
    # 2 x 2/3 x (1 + 10/20 + 10/20) = 8/3
    assert equations.noise_factor(20e-6, [10e-6, 10e-6], 2 / 3) == near(8 / 3)
    assert equations.noise_factor(20e-6, [], 2 / 3) == near(4 / 3)


def test_hold_noise():
    # sqrt(2.4 x 4.144e-21 J / (0.69 x 2.6 pF)) = 74.46 uV
    expected = math.sqrt(2.4 * KT_27 / (0.69 * 2.6e-12))
    assert expected == near(74.457e-6, rel=1e-4)
    assert equations.hold_noise(2.4, 0.69, 2.6e-12, 27) == near(expected)


# Seq leaves a charge q of variance kT CH CH' / (CH + CH') on x and -q on y.
# In the hold y moves by q / CH' and vout by q / CH more, so without Cx vout
# carries the whole sampled x-y voltage, sqrt(kT (CH + CH') / (CH CH')). With
# 3 pF and 1 pF that is sqrt(kT / 0.75 pF).
def test_sampled_noise():
    expected = math.sqrt(KT_85 / 0.75e-12)
    assert expected == near(81.198e-6, rel=1e-4)
    assert equations.sampled_noise(3e-12, 1e-12, 0.0, 85) == near(expected)


# With 3 pF and 0.3 pF a side, q has a variance of kT 1.65 pF and reaches
# vout as 2q / 3 pF, which is F = 1.1 times sqrt(kT / 1.65 pF), 60.22 uV
# at 85 C. Without Cx and F the term is sqrt(kT / 1.5 pF), 4.6% lower.
def test_sampled_noise_reaches_vout_multiplied_by_f():
    expected = 1.1 * math.sqrt(KT_85 / 1.65e-12)
    assert expected == near(60.218e-6, rel=1e-4)
    assert 2 * math.sqrt(KT_85 * 1.65e-12) / 3e-12 == near(expected)
    assert equations.sampled_noise(3e-12, 3e-12, 0.3e-12, 85) == near(expected)


# Unequal sides: x has 3.5 pF and y 2.5 pF, so q has a variance of kT
# 1.458 pF and vout moves by q (1 + 3.5/2.5) / 3 pF.
def test_sampled_noise_of_unequal_sides():
    expected = math.sqrt(KT_27 * 3.5e-12 * 2.5e-12 / 6e-12) * 2.4 / 3e-12
    assert expected == near(62.191e-6, rel=1e-4)
    assert equations.sampled_noise(3e-12, 2e-12, 0.5e-12, 27) == near(expected)
    assert equations.sampled_noise(2e-12, 3e-12, 0.5e-12, 27) != near(expected)


def test_root_sum_square():
    assert equations.root_sum_square(3e-6, -4e-6) == near(5e-6)


# ----------------------------------------------------------------------------
# Folded cascode and offset
# ----------------------------------------------------------------------------

def test_cascode_resistance():
    # 1 Mohm + (1 + 120 uS x 1 Mohm) / 1 uS = 122 Mohm
    assert equations.cascode_resistance(100e-6, 20e-6, 1e-6, 1e6) == near(122e6)


def test_folded_cascode_gain_with_unequal_sides():
    # Up: below 1 / (0.1 + 0.4) uS = 2 Mohm, 2 M + (1 + 50 uS x 2 M) / 1 uS = 103 Mohm
    # Down: below 1 / 0.5 uS = 2 Mohm, 2 M + (1 + 30 uS x 2 M) / 1 uS = 63 Mohm
    # 20 uS x 103 x 63 / 166 Mohm = 781.8
    gain = equations.folded_cascode_gain(
        20e-6, 0.1e-6,
        fold=(30e-6, 0, 0.4e-6),
        cascode=(40e-6, 10e-6, 1e-6),
        mirror=(20e-6, 0, 0.5e-6),
        mirror_cascode=(30e-6, 0, 1e-6))
    assert gain == near(20e-6 * 103e6 * 63e6 / 166e6)
    assert gain == near(781.81, rel=1e-5)


def test_pelgrom_sigma():
    # 4.7 mV um / sqrt(10 um x 4 um) = 0.743 mV
    assert equations.pelgrom_sigma(4.7e-3, 10, 4) == near(0.74314e-3, rel=1e-4)


def test_input_offset():
    # sqrt(0.3^2 + (1 x 0.4)^2) = 0.5 mV, and with a second load at half weight
    assert equations.input_offset(0.3e-3, [(1.0, 0.4e-3)]) == near(0.5e-3)
    assert equations.input_offset(0.3e-3, [(1.0, 0.4e-3), (0.5, 0.4e-3)]) == near(
        math.sqrt(0.29) * 1e-3)
    assert equations.input_offset(0.3e-3, []) == near(0.3e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

DEVICE = (20e-6, 4e-6, 1e-6)

GOOD = {
    "thermal_energy":        dict(temperature=27),
    "gain_error":            dict(gain=1250, cin=0.5e-12, ch=2e-12),
    "gain_for_precision":    dict(precision=1e-3, cin=0.5e-12, ch=2e-12),
    "input_difference":      dict(level=1.4, balance=0.6, outputs=(0.4, 1.4), gains=(1000, 2000)),
    "held_error":            dict(level=1.4, balance=0.6, outputs=(0.4, 1.4), gains=(1000, 2000),
                                  cin=0.3e-12, ch=3e-12),
    "step_error":            dict(level=1.4, before=0.4, balance=0.6, outputs=(0.4, 1.4),
                                  gains=(1000, 2000), cx=0.3e-12, cgg=6.4e-12, ch=3e-12),
    "input_capacitance":     dict(cgs=2e-12, cgg=2.6e-12, wiring=0.3e-12),
    "input_levels":          dict(low=0.4, middle=0.9, high=1.4),
    "hold_levels":           dict(low=0.4, middle=0.9, high=1.4),
    "tracking_window":       dict(ticks=27, clock=6.4e6),
    "time_constants":        dict(step=1.0, accuracy=1e-4),
    "feedback_factor":       dict(ch=4e-12, cin=1.8e-12),
    "output_offset":         dict(offset=1e-3, cin=0.3e-12, ch=4e-12),
    "half_lsb":              dict(reference=1.8, bits=10),
    "tau_sample":            dict(ron1=10e3, gm=100e-6, ch=1e-12),
    "tau_track":             dict(rs=1e3, ron1=1e3, ron_eq=1e3, ron1_prime=1e3, ch=4e-12, ch_prime=4e-12),
    "tau_amp":               dict(gm=22e-6, cl=1.2e-12, cin=1.8e-12, cf=4e-12),
    "hold_load":             dict(cl=1.2e-12, cin=1.8e-12, ch=4e-12),
    "slew_rate":             dict(current=1.6e-6, cl=2.6e-12),
    "slew_current":          dict(tail=1.6e-6, fold=1.9e-6),
    "slewing_time_limit":    dict(window=2e-6),
    "settling_window":       dict(clock_period=5e-6),
    "slewing_time":          dict(step=0.5, current=1.6e-6, load=2.6e-12, gm=22e-6, beta=0.69),
    "linear_start":          dict(step=0.5, current=1.6e-6, gm=22e-6, beta=0.69),
    "loop_gain":             dict(frequency=1e3, gain=1000, gm=20e-6, beta=0.5, load=2e-12, poles=(1e6,)),
    "loop_phase":            dict(frequency=1e3, gain=1000, gm=20e-6, load=2e-12),
    "phase_margin":          dict(gain=1000, gm=20e-6, beta=0.5, load=2e-12, poles=(1e6,)),
    "folding_pole":          dict(gm_cascode=5e-6, gmb_cascode=1e-6, capacitance=1e-12),
    "mirror_doublet":        dict(gm_mirror=10e-6, capacitance=1e-12, inner=2e6),
    "damping":               dict(margin=60),
    "linear_settling_time":  dict(error=0.1, accuracy=1e-4, crossing=1e6, margin=60),
    "doublet_settling_time": dict(error=0.5, accuracy=1e-3, zero=200e3, pole=100e3, crossing=1e6),
    "settling_time":         dict(step=0.5, current=1.6e-6, load=2.6e-12, gm=22e-6, beta=0.69,
                                  crossing=1e6, margin=60, accuracy=1e-3, doublets=((50e3, 40e3),)),
    "ktc_noise":             dict(capacitance=1e-12, temperature=27),
    "smallest_capacitor":    dict(noise=100e-6, temperature=27),
    "noise_factor":          dict(gm_pair=20e-6, gm_others=[10e-6, 10e-6], gamma=2 / 3),
    "hold_noise":            dict(factor=2.4, beta=0.69, load=2.6e-12, temperature=27),
    "sampled_noise":         dict(ch=4e-12, ch_prime=4e-12, cx=0.3e-12, temperature=85),
    "root_sum_square":       dict(terms=(3e-6, 4e-6)),
    "cascode_resistance":    dict(gm=100e-6, gmb=20e-6, gds=1e-6, below=1e6),
    "folded_cascode_gain":   dict(gm_pair=20e-6, gds_pair=0.1e-6, fold=DEVICE, cascode=DEVICE,
                                  mirror=DEVICE, mirror_cascode=DEVICE),
    "pelgrom_sigma":         dict(coefficient=4.7e-3, width=10, length=4),
    "input_offset":          dict(pair=0.3e-3, loads=[(1.0, 0.4e-3)]),
    "vgs_over_r":            dict(gate_voltage=lambda current: 0.4, resistance=1.6e6),
    "spread":                dict(values={"slow_cold": 1.4e-6, "fast_hot": 1.9e-6}),
    "temperature_slope":     dict(cold=1.4e-6, hot=1.5e-6, cold_temperature=-40,
                                  hot_temperature=85),
}

BAD = [
    ("thermal_energy",        "temperature",    -300),
    ("thermal_energy",        "temperature",    NAN),
    ("thermal_energy",        "temperature",    "27"),
    ("gain_error",            "ch",             0),
    ("gain_error",            "cin",            -0.5e-12),
    ("gain_error",            "gain",           NAN),
    ("gain_error",            "ch",             "2p"),
    ("gain_for_precision",    "ch",             0),
    ("gain_for_precision",    "cin",            -0.5e-12),
    ("gain_for_precision",    "precision",      NAN),
    ("gain_for_precision",    "precision",      "0.1%"),
    ("input_difference",      "level",          NAN),
    ("input_difference",      "balance",        "0.6"),
    ("input_difference",      "gains",          (1000, NAN)),
    ("input_difference",      "gains",          (1000, -1000)),
    ("input_difference",      "outputs",        (0.4, NAN)),
    ("held_error",            "ch",             0),
    ("held_error",            "cin",            -0.3e-12),
    ("held_error",            "gains",          (1000, 0)),
    ("held_error",            "balance",        2.0),
    ("step_error",            "cgg",            -1e-12),
    ("step_error",            "before",         NAN),
    ("step_error",            "ch",             "3p"),
    ("step_error",            "gains",          (1000,)),
    ("input_capacitance",     "cgg",            0),
    ("input_capacitance",     "cgs",            3e-12),
    ("input_capacitance",     "wiring",         -0.3e-12),
    ("input_capacitance",     "cgs",            NAN),
    ("input_levels",          "middle",         1.5),
    ("input_levels",          "low",            NAN),
    ("input_levels",          "high",           "1.4"),
    ("hold_levels",           "middle",         0.4),
    ("hold_levels",           "high",           NAN),
    ("tracking_window",       "ticks",          0),
    ("tracking_window",       "clock",          NAN),
    ("tracking_window",       "clock",          "6.4M"),
    ("time_constants",        "accuracy",       0),
    ("time_constants",        "accuracy",       2.0),
    ("time_constants",        "step",           NAN),
    ("feedback_factor",       "ch",             0),
    ("feedback_factor",       "cin",            -1e-12),
    ("feedback_factor",       "cin",            NAN),
    ("feedback_factor",       "ch",             "4p"),
    ("output_offset",         "ch",             0),
    ("output_offset",         "cin",            -1e-12),
    ("output_offset",         "offset",         NAN),
    ("output_offset",         "offset",         "1m"),
    ("half_lsb",              "bits",           0),
    ("half_lsb",              "reference",      NAN),
    ("half_lsb",              "reference",      "1.8"),
    ("tau_sample",            "ch",             0),
    ("tau_sample",            "ron1",           -1e3),
    ("tau_sample",            "gm",             NAN),
    ("tau_sample",            "ch",             "1p"),
    ("tau_track",             "ch_prime",       0),
    ("tau_track",             "ch",             -4e-12),
    ("tau_track",             "rs",             NAN),
    ("tau_track",             "ron_eq",         "1k"),
    ("tau_amp",               "cf",             0),
    ("tau_amp",               "cl",             -1e-12),
    ("tau_amp",               "cin",            NAN),
    ("tau_amp",               "gm",             "22u"),
    ("hold_load",             "ch",             0),
    ("hold_load",             "cl",             -1e-12),
    ("hold_load",             "cin",            NAN),
    ("hold_load",             "cl",             "1p"),
    ("slew_rate",             "cl",             0),
    ("slew_rate",             "cl",             -1e-12),
    ("slew_rate",             "current",        NAN),
    ("slew_rate",             "current",        "1.6u"),
    ("slew_current",          "tail",           -1e-6),
    ("slew_current",          "fold",           NAN),
    ("slew_current",          "tail",           "1.6u"),
    ("slewing_time_limit",    "window",         0),
    ("slewing_time_limit",    "window",         NAN),
    ("slewing_time_limit",    "window",         "2u"),
    ("settling_window",       "clock_period",   0),
    ("settling_window",       "clock_period",   NAN),
    ("settling_window",       "clock_period",   "5u"),
    ("slewing_time",          "load",           0),
    ("slewing_time",          "step",           -0.5),
    ("slewing_time",          "current",        NAN),
    ("slewing_time",          "current",        "1.6u"),
    ("linear_start",          "gm",             0),
    ("linear_start",          "step",           -0.5),
    ("linear_start",          "current",        NAN),
    ("linear_start",          "beta",           "0.69"),
    ("loop_gain",             "load",           0),
    ("loop_gain",             "gain",           NAN),
    ("loop_gain",             "frequency",      NAN),
    ("loop_gain",             "frequency",      "1k"),
    ("loop_gain",             "poles",          (0,)),
    ("loop_phase",            "load",           0),
    ("loop_phase",            "gm",             NAN),
    ("loop_phase",            "gain",           "1000"),
    ("phase_margin",          "load",           0),
    ("phase_margin",          "load",           -2e-12),
    ("phase_margin",          "gain",           NAN),
    ("phase_margin",          "beta",           "0.5"),
    ("phase_margin",          "poles",          (-1e6,)),
    ("folding_pole",          "capacitance",    0),
    ("folding_pole",          "capacitance",    -1e-12),
    ("folding_pole",          "gm_cascode",     NAN),
    ("folding_pole",          "gmb_cascode",    "1u"),
    ("mirror_doublet",        "capacitance",    0),
    ("mirror_doublet",        "capacitance",    -1e-12),
    ("mirror_doublet",        "gm_mirror",      NAN),
    ("mirror_doublet",        "gm_mirror",      "10u"),
    ("mirror_doublet",        "inner",          0),
    ("mirror_doublet",        "inner",          NAN),
    ("damping",               "margin",         0),
    ("damping",               "margin",         90),
    ("damping",               "margin",         NAN),
    ("damping",               "margin",         "60"),
    ("linear_settling_time",  "accuracy",       0),
    ("linear_settling_time",  "crossing",       NAN),
    ("linear_settling_time",  "error",          "0.1"),
    ("linear_settling_time",  "margin",         "60"),
    ("doublet_settling_time", "zero",           0),
    ("doublet_settling_time", "pole",           NAN),
    ("doublet_settling_time", "crossing",       "1M"),
    ("settling_time",         "load",           0),
    ("settling_time",         "gm",             NAN),
    ("settling_time",         "margin",         0),
    ("settling_time",         "current",        "1.6u"),
    ("settling_time",         "accuracy",       "1m"),
    ("ktc_noise",             "capacitance",    0),
    ("ktc_noise",             "capacitance",    -1e-12),
    ("ktc_noise",             "capacitance",    NAN),
    ("ktc_noise",             "temperature",    "27"),
    ("smallest_capacitor",    "noise",          0),
    ("smallest_capacitor",    "noise",          NAN),
    ("smallest_capacitor",    "temperature",    "27"),
    ("noise_factor",          "gm_pair",        0),
    ("noise_factor",          "gamma",          NAN),
    ("noise_factor",          "gm_others",      [10e-6, -10e-6]),
    ("noise_factor",          "gm_others",      [10e-6, "10u"]),
    ("hold_noise",            "load",           0),
    ("hold_noise",            "load",           -2.6e-12),
    ("hold_noise",            "factor",         NAN),
    ("hold_noise",            "temperature",    "27"),
    ("sampled_noise",         "ch",             0),
    ("sampled_noise",         "ch_prime",       -4e-12),
    ("sampled_noise",         "cx",             -0.3e-12),
    ("sampled_noise",         "cx",             NAN),
    ("sampled_noise",         "temperature",    NAN),
    ("sampled_noise",         "temperature",    "85"),
    ("root_sum_square",       "terms",          (3e-6, NAN)),
    ("root_sum_square",       "terms",          (3e-6, "4u")),
    ("cascode_resistance",    "gds",            0),
    ("cascode_resistance",    "below",          -1e6),
    ("cascode_resistance",    "gm",             NAN),
    ("cascode_resistance",    "gmb",            "20u"),
    ("folded_cascode_gain",   "gm_pair",        0),
    ("folded_cascode_gain",   "gds_pair",       NAN),
    ("folded_cascode_gain",   "gds_pair",       "0.1u"),
    ("folded_cascode_gain",   "mirror",         (20e-6, 4e-6, 0)),
    ("folded_cascode_gain",   "cascode",        (20e-6, "4u", 1e-6)),
    ("pelgrom_sigma",         "width",          0),
    ("pelgrom_sigma",         "length",         -4),
    ("pelgrom_sigma",         "coefficient",    NAN),
    ("pelgrom_sigma",         "width",          "10"),
    ("input_offset",          "pair",           NAN),
    ("input_offset",          "pair",           "0.3m"),
    ("input_offset",          "loads",          [(-1.0, 0.4e-3)]),
    ("vgs_over_r",            "resistance",     0),
    ("vgs_over_r",            "resistance",     NAN),
    ("vgs_over_r",            "resistance",     "1.6M"),
    ("vgs_over_r",            "gate_voltage",   functools.partial(max, NAN)),
    ("spread",                "values",         {"slow_cold": 1.4e-6}),
    ("spread",                "values",         {"slow_cold": 0, "fast_hot": 1.9e-6}),
    ("spread",                "values",         {"slow_cold": NAN, "fast_hot": 1.9e-6}),
    ("spread",                "values",         {"slow_cold": "1.4u", "fast_hot": 1.9e-6}),
    ("temperature_slope",     "hot",            NAN),
    ("temperature_slope",     "cold",           "1.4u"),
    ("temperature_slope",     "hot_temperature", -40),
]


def call(name, arguments):
    function = getattr(equations, name)
    if name == "root_sum_square":
        return function(*arguments["terms"])
    if name == "spread":
        return function(**arguments)[0]
    return function(**arguments)


def test_every_function_is_covered():
    public = {name for name, value in vars(equations).items()
              if callable(value) and not name.startswith("_")
              and getattr(value, "__module__", None) == equations.__name__}
    public.discard("EquationError")
    assert public == set(GOOD)
    assert public == {name for name, _, _ in BAD}


@pytest.mark.parametrize("name", sorted(GOOD))
def test_good_arguments_are_accepted(name):
    result = call(name, GOOD[name])
    values = result if isinstance(result, tuple) else (result,)
    assert all(cmath.isfinite(value) for value in values)


@pytest.mark.parametrize("name, argument, value", BAD,
                         ids=[f"{name}-{argument}={value!r}" for name, argument, value in BAD])
def test_bad_input_raises(name, argument, value):
    with pytest.raises(equations.EquationError):
        call(name, {**GOOD[name], argument: value})
