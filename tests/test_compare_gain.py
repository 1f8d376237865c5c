# ----------------------------------------------------------------------------
# test_compare_gain.py: input difference and hold-step errors against ngspice
# ----------------------------------------------------------------------------

import math

import jinja2
import pytest

from swegm import equations, sizer, tables
from tests import comparison

CASES = comparison.CASES
OTA = comparison.OTA

TRANSFER = "ota_dc_transfer.spice.j2"
HOLD     = "hold_two_banks_linear.spice.j2"
TRANSFER_MODEL = CASES / "fake_ota_dc_transfer.spice"
HOLD_MODEL     = CASES / "fake_ota_linear_input.spice"

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
# The sizer's input difference rests on the tables' gm and gds over the
# output range, and a factor of 2 still fails. The step errors of a linear
# OTA differ from the formula only by the error of the previous hold over
# the gain, a few uV.
DIFFERENCE = 0.20
STEP       = 0.05
MODEL      = 1e-3

# ----------------------------------------------------------------------------
# Models and their bank
# ----------------------------------------------------------------------------
# The transfer model's input difference is 0.1 mV/V x (u + u |u| / 2) with
# u = vout - 0.6 V. The hold model has a gain of 100 uS x 10 Mohm and its
# balance point at 0.6 V.
MODEL_BALANCE_V = 0.6
MODEL_SLOPE     = 0.1e-3
MODEL_GAIN      = 1000.0
MODEL_INPUT_PF  = 6.4
MODEL_BANK = {"ch_pf": 3.0, "load_pf": 1.2, "a_parasitic_pf": 0.2, "x_parasitic_pf": 0.3}

# ----------------------------------------------------------------------------
# Levels and corners from the sizer
# ----------------------------------------------------------------------------
_, BUDGET, DESIGN, FOUND = comparison.drawn()
CONDITIONS = BUDGET.conditions
SEQUENCE = equations.hold_levels(CONDITIONS["input_low_v"], CONDITIONS["input_middle_v"],
                                 CONDITIONS["input_high_v"])
LEVELS = sorted(set(SEQUENCE))
WORST, _ = sizer.worst({corner: figures["gain_error_mv"] for corner, figures in FOUND.items()},
                        "max")
CORNERS = sorted({"tt", WORST})

DIFFERENCE_CASES = [pytest.param(corner, level, id=f"{corner}-{level:g}")
                    for corner in CORNERS for level in LEVELS]


def model_difference(level):
    """Input difference of the transfer model at an output level, in V."""
    u = level - MODEL_BALANCE_V
    return MODEL_SLOPE * (u + u * abs(u) / 2)


def render(template, **context):
    loader = jinja2.FileSystemLoader(str(CASES))
    return tables.TEMPLATES.overlay(loader=loader).get_template(template).render(**context)


# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def single(found, name):
    values = found.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise LookupError(f"{name} printed as {values!r}, one number expected")
    return values[0]


def _levels_in_order(found, levels):
    printed = found.get("level_v", [])
    if len(printed) != len(levels) or any(abs(one - other) > 1e-9
                                          for one, other in zip(printed, levels)):
        raise LookupError(f"levels printed as {printed!r}, {list(levels)!r} expected")


def transfer(found, levels):
    """Balance point and o1 in V, and the input difference at each level in uV."""
    balance, o1 = single(found, "balance_v"), single(found, "o1_v")
    _levels_in_order(found, levels)
    differences = found.get("delta_uv", [])
    if len(differences) != len(levels) or not all(map(math.isfinite, differences)):
        raise LookupError(f"delta_uv printed as {differences!r}, {len(levels)} numbers expected")
    if any(later <= earlier for earlier, later in zip(differences, differences[1:])):
        raise LookupError(f"the input difference {differences!r} does not rise with the output")
    return balance, o1, dict(zip(levels, differences))


def held_errors(found, levels):
    """vout - vin at the end of the hold of every level, in uV."""
    _levels_in_order(found, levels)
    errors = found.get("held_error_uv", [])
    if len(errors) != len(levels) or not all(map(math.isfinite, errors)):
        raise LookupError(f"held_error_uv printed as {errors!r}, {len(levels)} numbers expected")
    return errors


# ----------------------------------------------------------------------------
# Every run of the module
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compare_gain")
    vr = DESIGN.reset_level
    transfer_deck = render(TRANSFER, levels=LEVELS, reset_level_v=vr)
    hold_deck = render(HOLD, levels=SEQUENCE, bank=MODEL_BANK, reset_level_v=vr)

    # Two runs at a time, sh_ota first
    found = comparison.run_all([(("transfer", corner), transfer_deck, [OTA], corner)
                                for corner in CORNERS], folder / "ota")
    found.update(comparison.run_all([
        (("transfer", "model"), transfer_deck, [TRANSFER_MODEL], "tt"),
        (("hold", "model"), hold_deck, [HOLD_MODEL], "tt"),
    ], folder / "models"))
    return found


@pytest.fixture(scope="module")
def model_steps():
    """The sizer's step errors for the hold model and its bank, in uV."""
    steps = sizer.step_errors(SEQUENCE, MODEL_BALANCE_V, (min(LEVELS), max(LEVELS)),
                               [MODEL_GAIN, MODEL_GAIN], MODEL_BANK["x_parasitic_pf"] * 1e-12,
                               MODEL_INPUT_PF * 1e-12, MODEL_BANK["ch_pf"] * 1e-12)
    return [(before, level, error * 1e6) for before, level, error in steps]


# ----------------------------------------------------------------------------
# Readouts on models
# ----------------------------------------------------------------------------

def test_transfer_deck_reads_the_model(runs):
    balance, o1, differences = transfer(runs[("transfer", "model")], LEVELS)
    assert balance == pytest.approx(MODEL_BALANCE_V, abs=1e-6)
    assert o1 == pytest.approx(MODEL_BALANCE_V, abs=1e-6)
    for level, found in differences.items():
        assert found == pytest.approx(model_difference(level) * 1e6, rel=MODEL), level


def test_sizer_integral_of_the_model_gain(runs):
    # 1/Av of the model is linear on each side of 0.6 V, a point of the grid,
    # so the sizer's integral over 21 points must meet the deck.
    _, _, differences = transfer(runs[("transfer", "model")], LEVELS)
    outputs = [round(0.4 + 0.05 * index, 6) for index in range(21)]
    gains = [1 / (MODEL_SLOPE * (1 + abs(output - MODEL_BALANCE_V))) for output in outputs]
    for level, found in differences.items():
        expected = equations.input_difference(level, MODEL_BALANCE_V, outputs, gains) * 1e6
        assert found == pytest.approx(expected, rel=MODEL), level


def test_hold_deck_reads_every_level_in_order(runs):
    errors = held_errors(runs[("hold", "model")], SEQUENCE)
    assert len(errors) == len(SEQUENCE) == 10


PRINTED = {"balance_v": [0.66], "o1_v": [0.66], "level_v": [0.4, 0.9, 1.4],
           "delta_uv": [-40.0, 30.0, 100.0]}


@pytest.mark.parametrize("found", [
    {},
    {**PRINTED, "balance_v": []},
    {**PRINTED, "o1_v": [0.66, 0.66]},
    {**PRINTED, "delta_uv": [-40.0, 30.0]},
    {**PRINTED, "delta_uv": [-40.0, math.nan, 100.0]},
    {**PRINTED, "delta_uv": [100.0, 30.0, -40.0]},
    {**PRINTED, "level_v": [0.4, 1.4, 0.9]},
    {**PRINTED, "level_v": [0.4, 0.9]},
], ids=["empty", "no balance", "two o1", "short", "nan", "falling", "order", "levels short"])
def test_missing_or_garbled_transfer_fails(found):
    with pytest.raises(LookupError):
        transfer(found, (0.4, 0.9, 1.4))


def test_transfer_readout_of_good_figures():
    assert transfer(PRINTED, (0.4, 0.9, 1.4)) == (0.66, 0.66, {0.4: -40.0, 0.9: 30.0,
                                                               1.4: 100.0})


@pytest.mark.parametrize("found", [
    {},
    {"level_v": [0.9, 0.4], "held_error_uv": [-330.0]},
    {"level_v": [0.9, 0.4], "held_error_uv": [-330.0, math.inf]},
    {"level_v": [0.4, 0.9], "held_error_uv": [-330.0, 1280.0]},
], ids=["empty", "short", "inf", "order"])
def test_missing_or_garbled_hold_errors_fail(found):
    with pytest.raises(LookupError):
        held_errors(found, (0.9, 0.4))


# ----------------------------------------------------------------------------
# Formula of the hold steps against two banks with a linear OTA
# ----------------------------------------------------------------------------

def test_step_errors_against_two_banks(runs, model_steps):
    # The hold of the first level follows no hold of the sequence, so the
    # steps start at the second. The sample falls short by the step error.
    simulated = held_errors(runs[("hold", "model")], SEQUENCE)[1:]
    for (before, level, expected), found in zip(model_steps, simulated):
        assert -found == pytest.approx(expected, rel=STEP, abs=0), \
            f"{before} to {level} V: ngspice {-found:.1f} uV, formula {expected:.1f} uV"


def test_dropped_terms_miss_the_two_banks(runs):
    # The simulation tells the formula from the F delta of the budget's first
    # form (the 1 V step) and from delta without F (the still step).
    simulated = held_errors(runs[("hold", "model")], SEQUENCE)[1:]
    pairs = list(zip(SEQUENCE, SEQUENCE[1:]))
    up, still = pairs.index((0.4, 1.4)), pairs.index((0.9, 0.9))
    outputs, gains = (min(LEVELS), max(LEVELS)), [MODEL_GAIN, MODEL_GAIN]
    ch, cx = MODEL_BANK["ch_pf"] * 1e-12, MODEL_BANK["x_parasitic_pf"] * 1e-12
    without_cgg = equations.step_error(1.4, 0.4, MODEL_BALANCE_V, outputs, gains, cx, 0, ch)
    without_f = equations.step_error(0.9, 0.9, MODEL_BALANCE_V, outputs, gains, 0,
                                     MODEL_INPUT_PF * 1e-12, ch)
    assert abs(-simulated[up] / (without_cgg * 1e6) - 1) > 2 * STEP
    assert abs(-simulated[still] / (without_f * 1e6) - 1) > STEP


# ----------------------------------------------------------------------------
# Sizer against the DC transfer of sh_ota
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_balance_point(runs, corner):
    balance, o1, _ = transfer(runs[("transfer", corner)], LEVELS)
    assert balance == pytest.approx(o1, abs=1e-3), \
        f"out {balance:.4f} V against o1 {o1:.4f} V with both inputs at vr"
    expected = FOUND[corner]["balance_v"]
    assert balance == pytest.approx(expected, rel=DIFFERENCE, abs=0), \
        f"ngspice {balance:.4f} V, sizer {expected:.4f} V"


@pytest.mark.parametrize("corner, level", DIFFERENCE_CASES)
def test_input_difference(runs, corner, level):
    _, _, differences = transfer(runs[("transfer", corner)], LEVELS)
    expected = FOUND[corner]["input_difference_uv"][level]
    simulated = differences[level]
    assert simulated == pytest.approx(expected, rel=DIFFERENCE, abs=0), \
        f"delta at {level} V: ngspice {simulated:.2f} uV, sizer {expected:.2f} uV"
