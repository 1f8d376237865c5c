# ----------------------------------------------------------------------------
# test_compare_bias.py: model of the wide bias cell against ngspice
# ----------------------------------------------------------------------------

import functools
import math

import pytest

from swegm import bias_study, cli, equations, passives, sizer, spice
from swegm.sizer import bias
from tests import comparison

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
# Relative. A slope that moves the current by less than NEAR_ZERO of the
# larger of its two currents over its span is near zero, and its tolerance is
# taken on the larger magnitude of the model's and ngspice's slope, because a
# relative error of a value near zero is dominated by that value alone.
CURRENT = 0.10
SLOPE = 0.10
SPREAD = 0.10
NEAR_ZERO = 0.10

CORNERS = ("tt", "slow_cold", "fast_hot")
PROCESSES = ("ss", "ff")


relative_miss = comparison.relative_miss


def slope_limit(model, simulated, span, largest):
    """Allowed difference of two slopes over a span in K with the larger current."""
    if not all(math.isfinite(value) for value in (model, simulated, span, largest)) or \
            span <= 0 or largest <= 0:
        raise ValueError(f"no slope limit for {model!r}, {simulated!r}, {span!r}, {largest!r}")
    if abs(simulated) * span < NEAR_ZERO * largest:
        return SLOPE * max(abs(model), abs(simulated))
    return SLOPE * abs(simulated)


def process_corners(process):
    """Cold and hot corner of a process, with their temperatures in C."""
    found = sorted((temperature, name) for name, (kind, _, temperature, _, _)
                   in spice.CORNERS.items() if kind == process)
    if len(found) != 2:
        raise ValueError(f"process {process} has {len(found)} corners, two expected")
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@functools.cache
def loaded():
    """The sizer's models and the tail and pair of sh_ota as drawn."""
    corners, _ = sizer.read_spec(comparison.ROOT / sizer.SPEC)
    models = sizer.Models(corners, comparison.ROOT / "build" / "tables")
    devices, _ = sizer.read_ota(comparison.ROOT / comparison.DRAWN)
    return models, devices["tail"], devices["pair"]


@functools.cache
def model():
    """Tail currents in uA, slopes in nA/K and spreads of the sizer's model."""
    models, tail, pair = loaded()
    found = bias.figures(models, bias.read_cell(), tail, pair, bias_study.REFERENCE_V)
    return {view: {"currents": {name: value * 1e6 for name, value in entry["currents"].items()},
                   "slopes": {name: value * 1e9 for name, value in entry["slopes"].items()},
                   "spread": entry["spread"][0]}
            for view, entry in found.items()}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Tail currents in uA of the wide cell in the copy of sh_ota, by view and corner."""
    runs = [run for run in bias_study.plan(["wide"])
            if run.name == f"wide_{run.view}_{run.corner}"]
    assert len(runs) == len(bias_study.VIEWS) * len(spice.CORNERS)
    found = bias_study.run_all(runs, passives.load(), tmp_path_factory.mktemp("wide"),
                               bias_study.WORKERS)
    return {view: {corner: bias_study.operating(found[f"wide_{view}_{corner}"])["tail_ua"]
                   for corner in spice.CORNERS}
            for view in bias_study.VIEWS}


def simulated_slope(currents, process):
    (cold, cold_name), (hot, hot_name) = process_corners(process)
    return equations.temperature_slope(currents[cold_name], currents[hot_name], cold,
                                       hot) * 1e3


# ----------------------------------------------------------------------------
# Sizer against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("view", bias_study.VIEWS)
@pytest.mark.parametrize("corner", CORNERS)
def test_output_current(simulated, view, corner):
    expected = model()[view]["currents"][corner]
    found = simulated[view][corner]
    assert relative_miss(expected, found) <= CURRENT, \
        f"model {expected:.4f} uA, ngspice {found:.4f} uA"


@pytest.mark.parametrize("view", bias_study.VIEWS)
@pytest.mark.parametrize("process", PROCESSES)
def test_temperature_slope(simulated, view, process):
    expected = model()[view]["slopes"][process]
    found = simulated_slope(simulated[view], process)
    (cold, cold_name), (hot, hot_name) = process_corners(process)
    largest = max(simulated[view][cold_name], simulated[view][hot_name])
    limit = slope_limit(expected, found, hot - cold, largest * 1e3)
    assert abs(expected - found) <= limit, \
        f"model {expected:.3f} nA/K, ngspice {found:.3f} nA/K, limit {limit:.3f} nA/K"


@pytest.mark.parametrize("view", bias_study.VIEWS)
def test_spread(simulated, view):
    expected = model()[view]["spread"]
    found = bias_study.spread(simulated[view])[0]
    assert relative_miss(expected, found) <= SPREAD, f"model {expected:.3f}, ngspice {found:.3f}"


# ----------------------------------------------------------------------------
# Fixed point
# ----------------------------------------------------------------------------

def test_fixed_point_of_a_linear_vgs():
    # VGS = 0.4 V + 10 kohm I on 300 kohm: I = 0.4 / 290e3
    found = equations.vgs_over_r(lambda current: 0.4 + 1e4 * current, 3e5)
    assert relative_miss(found, 0.4 / 2.9e5) < 1e-8


def test_fixed_point_of_a_square_law():
    # VGS = 0.5 + sqrt(I/k): R x^2 - x/sqrt(k) - 0.5 = 0 with x = sqrt(I)
    k, ohm = 1e-4, 1e6
    root = (1 / math.sqrt(k) + math.sqrt(1 / k + 2 * ohm)) / (2 * ohm)
    found = equations.vgs_over_r(lambda current: 0.5 + math.sqrt(current / k), ohm)
    assert relative_miss(found, root ** 2) < 1e-8


def test_fixed_point_outside_the_range_fails():
    # 1 V on 1 kohm is 1 mA, above the top of the range
    with pytest.raises(equations.EquationError, match="no current"):
        equations.vgs_over_r(lambda current: 1.0, 1e3, 1e-9, 1e-4)


def test_fixed_point_just_inside_the_range():
    # 0.1 mV on 1 ohm is just below 1e-4 A
    found = equations.vgs_over_r(lambda current: 0.99999e-4, 1.0, 1e-9, 1e-4)
    assert relative_miss(found, 0.99999e-4) < 1e-8


@pytest.mark.parametrize("value", [float("nan"), None, "0.4"])
def test_fixed_point_with_a_garbled_vgs_fails(value):
    with pytest.raises(equations.EquationError):
        equations.vgs_over_r(lambda current: value, 3e5)


@pytest.mark.parametrize("ohm", [0.0, -1e5, float("inf")])
def test_fixed_point_without_a_resistor_fails(ohm):
    with pytest.raises(equations.EquationError):
        equations.vgs_over_r(lambda current: 0.4, ohm)


# ----------------------------------------------------------------------------
# Spread, slope and limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_spread_picks_greatest_and_least(order):
    names = ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]
    values = dict(zip(names[::order], [1.6, 1.3, 2.2, 1.7, 1.4]))
    ratio, largest, smallest = equations.spread(values)
    assert relative_miss(ratio, 2.2 / 1.3) < 1e-12
    assert values[largest] == 2.2 and values[smallest] == 1.3


@pytest.mark.parametrize("values", [{"tt": 1.0}, {"tt": 1.0, "fast_hot": 0.0},
                                    {"tt": 1.0, "fast_hot": float("nan")}],
                         ids=["one", "dead", "garbled"])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(equations.EquationError):
        equations.spread(values)


@pytest.mark.parametrize("cold, hot, slope", [(2.0, 1.5, -0.004), (1.5, 2.0, 0.004)],
                         ids=["falling", "rising"])
def test_temperature_slope_takes_its_sense(cold, hot, slope):
    assert relative_miss(equations.temperature_slope(cold, hot, -40, 85), slope) < 1e-12


def test_temperature_slope_with_swapped_temperatures_fails():
    with pytest.raises(equations.EquationError, match="not above"):
        equations.temperature_slope(2.0, 1.5, 85, -40)


def test_slope_limit_just_inside_and_past():
    # -4 nA/K over 125 K on 2 uA moves 25%, so 10% of the ngspice value
    limit = slope_limit(-4.4, -4.0, 125, 2000)
    assert abs(limit - 0.4) < 1e-12
    assert abs(-4.399 - -4.0) <= slope_limit(-4.399, -4.0, 125, 2000)
    assert abs(-4.401 - -4.0) > slope_limit(-4.401, -4.0, 125, 2000)

    # 0.5 nA/K over 125 K on 2 uA moves 3%, so 10% of the larger slope
    assert abs(slope_limit(0.55, 0.5, 125, 2000) - 0.055) < 1e-12
    assert abs(0.555 - 0.5) <= slope_limit(0.555, 0.5, 125, 2000)
    assert abs(0.5 - 0.556) > slope_limit(0.5, 0.556, 125, 2000)


def test_slope_of_the_wrong_sense_fails_the_limit():
    assert abs(-0.5 - 0.5) > slope_limit(-0.5, 0.5, 125, 2000)
    assert abs(-8.0 - -4.0) > slope_limit(-8.0, -4.0, 125, 2000)


def test_relative_miss_just_past_ten_percent():
    assert relative_miss(1.0999, 1.0) <= CURRENT
    assert relative_miss(1.1001, 1.0) > CURRENT
    assert relative_miss(0.9001, 1.0) <= CURRENT
    assert relative_miss(0.8999, 1.0) > CURRENT


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def test_cell_sizes_come_from_the_netlist():
    cell = bias.read_cell()
    assert cell.devices["sense"] == sizer.Device("nfet_01v8", 40.0, 1.0, 4)
    assert cell.devices["mirror"] == sizer.Device("pfet_01v8", 80.0, 0.5, 8)
    assert cell.devices["output"] == sizer.Device("pfet_01v8", 40.0, 0.5, 4)
    assert cell.devices["output_diode"] == sizer.Device("nfet_01v8", 4.0, 16.0, 1)
    assert cell.resistance_length == 216.0


@pytest.mark.parametrize("change, message", [
    (("xrv   nv   vss  vss", "* xrv"), "xrv is missing"),
    (("w=40    l=1    nf=4", "w=40    l=1u   nf=4"), "cannot read"),
    (("xmv3  vv   pv   vdd", "xmv3  pv   vv   vdd"), "connects"),
    (("xo2   nb   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=40    l=0.5  nf=4",
      "xo2   nb   pv   vdd  vdd   sky130_fd_pr__pfet_01v8          w=40    l=0.5"), "w, l and nf"),
], ids=["missing", "garbled", "rewired", "no_fingers"])
def test_changed_cell_fails(tmp_path, change, message):
    text = bias.WIDE.read_text()
    assert change[0] in text
    path = tmp_path / "bias_wide.spice"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(sizer.SizingError, match=message):
        bias.read_cell(path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(sizer.SizingError, match="cannot read"):
        bias.read_cell(tmp_path / "bias_none.spice")


def test_unknown_view_fails():
    models, _, _ = loaded()
    with pytest.raises(sizer.SizingError, match="unknown view"):
        bias.resistance(models, models.corners["tt"], 216.0, "nokit")


def test_model_holds_the_resistor_voltage_at_the_sensing_gate():
    models, tail, pair = loaded()
    cell = bias.read_cell()
    corner = models.corners["slow_cold"]
    point = bias.wide_point(models, corner, cell, tail, pair, bias_study.REFERENCE_V,
                            "coefficient")
    vgs = sizer.gate_voltage(models, corner, cell.devices["sense"], point["returned"],
                             point["nodes"]["vv"])
    assert abs(point["core"] * point["resistance"] - vgs) < 1e-6
    assert relative_miss(point["resistance"], models.passives.declared(216.0, "high", -40)) \
        < 1e-12


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_both_views(capsys, monkeypatch):
    monkeypatch.chdir(comparison.ROOT)
    assert cli.main(["bias-model"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["view", *spice.CORNERS, "slope", "ss", "slope", "ff", "spread"]
    for line, view in zip(lines[2:], bias_study.VIEWS):
        words = line.split()
        assert words[0] == view
        currents = [float(word) for word in words[1:6]]
        assert abs(currents[0] - model()[view]["currents"]["tt"]) < 1e-4
        assert abs(float(words[8]) - model()[view]["spread"]) < 1e-3
    assert len(lines) == 4


def test_command_with_a_missing_cell_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(comparison.ROOT)
    assert cli.main(["bias-model", "--cell", str(tmp_path / "bias_none.spice")]) == 1
    assert "cannot read the bias cell" in capsys.readouterr().err
