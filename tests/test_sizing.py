# ----------------------------------------------------------------------------
# test_sizing.py: sizer inputs, worst corners, budgets and sizes
# ----------------------------------------------------------------------------

import copy
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy
import pytest

from swegm import cli, equations, sizer, tables
from swegm.sizer import lookups, search, workers

SPEC = Path("signoff/sample_hold.limits.toml")
BUDGET = Path("design/sample_hold/budget.toml")
SIZES = Path("design/sample_hold/sizes.toml")
DRAWN = Path("design/sh_ota/drawn.toml")
COMMAND = f"python -m swegm size --ota {DRAWN}"


@pytest.fixture(scope="session")
def models():
    corners, _ = sizer.read_spec(SPEC)
    return sizer.Models(corners)


@pytest.fixture(scope="session")
def budget(models):
    _, rows = sizer.read_spec(SPEC)
    return sizer.read_budget(BUDGET, models.corners, rows)


# The whole search, run once for every test that needs its result
@pytest.fixture(scope="session")
def sized(models, budget):
    return sizer.size(models, budget)


# sh_ota as drawn, in the bank the sizer sizes around it
@pytest.fixture(scope="session")
def drawn(models, budget):
    devices, resistors = sizer.read_ota(DRAWN)
    return sizer.evaluate(models, budget, devices, resistors, DRAWN)


# ----------------------------------------------------------------------------
# Bad specification or budget
# ----------------------------------------------------------------------------

def _edit(source, old, new, target):
    text = source.read_text()
    assert old in text, f"{old!r} not in {source}"
    target.write_text(text.replace(old, new, 1))
    return target


SPEC_CASES = {
    "wrong kit":        ('kit  = "sky130"', 'kit  = "nokit"', "unknown kit 'nokit'"),
    "unknown corner":   ("temp    = 85\nres     = \"high\"", "temp    = 125\nres     = \"high\"",
                         "unknown corner"),
    "missing supply":   ("vdd     = 1.71\ntemp    = 85", "temp    = 85", "vdd is missing"),
    "negative supply":  ("vdd     = 1.80", "vdd     = -1.80", "must be positive"),
    "missing limit":    ("max    = 2000\n", "\n", "max is missing"),
    "garbled":          ("[[corner]]", "[[corner]", "is not TOML"),
    "no corner tt":     ('name    = "tt"', 'name    = "typical"', "no corner tt"),
    "unknown top key":  ('kind = "analog"', 'knid = "analog"', "unknown key 'knid'"),
    "unknown corner key": ('res     = "high"', 'rse     = "high"',
                           "corner 'slow_hot': unknown key 'rse'"),
    "misspelt name":    ('name    = "slow_hot"', 'nmae    = "slow_hot"',
                         "corner number 2: unknown key 'nmae'"),
    "unnamed corner":   ('name    = "tt"\n', "", "corner number 1: name is missing"),
    "repeated corner":  ('name    = "slow_cold"', 'name    = "slow_hot"',
                         "corner name 'slow_hot' is given twice"),
    "unknown row key":  ("max    = 2000\n", "mxa    = 2000\n", "row 'settling': unknown key 'mxa'"),
    "repeated row":     ('name   = "noise"', 'name   = "settling"',
                         "row name 'settling' is given twice"),
    "repeated key":     ("vdd     = 1.80", "vdd     = 1.80\nvdd     = 1.90",
                         "is not TOML at line 16 (vdd     = 1.90)"),
}

BUDGET_CASES = {
    "missing value":    ("load_pf              = 1.2", "", "load_pf is missing"),
    "negative value":   ("settling_ns          = 2000", "settling_ns          = -2000",
                         "must be positive"),
    "not a number":     ("noise_uv             = 150", 'noise_uv             = "150"',
                         "is not a number"),
    "looser hold":      ("total_mv             = 1.95", "total_mv             = 2.05",
                         "hold_error.total_mv = 2.05 is looser than the locked hold_error"),
    "looser gain":      ("gain_db              = 64.7", "gain_db              = 59.9",
                         "gain_db = 59.9 is looser than the locked ota_gain"),
    "looser settling":  ("settling_ns          = 2000", "settling_ns          = 2001",
                         "settling_ns = 2001 is looser"),
    "looser noise":     ("noise_uv             = 150", "noise_uv             = 151",
                         "noise_uv = 151 is looser"),
    "looser current":   ("supply_current_ua    = 10", "supply_current_ua    = 10.5",
                         "supply_current_ua = 10.5 is looser"),
    "parts over total": ("pedestal_mv          = 0.25", "pedestal_mv          = 0.3",
                         "parts add up to 2 mV"),
    "unknown corner":   ('tracking_corner      = "slow_cold"', 'tracking_corner      = "slow_warm"',
                         "tracking_corner = 'slow_warm' is an unknown corner"),
    "offset factor":    ("offset_factor        = 1.1", "offset_factor        = 0.999",
                         "offset_factor = 0.999 must be at least 1"),
    "unknown table":    ("[conditions]", "[condition]", "unknown key 'condition'"),
    "unknown condition": ("load_pf              = 1.2", "laod_pf              = 1.2",
                          "conditions: unknown key 'laod_pf'"),
    "unknown budget":   ("noise_uv             = 150", "noise_vu             = 150",
                         "budget: unknown key 'noise_vu'"),
    "unknown hold part": ("pedestal_mv          = 0.25", "pedestl_mv           = 0.25",
                          "budget.hold_error: unknown key 'pedestl_mv'"),
    "repeated key":     ("clock_mhz            = 6.4", "clock_mhz            = 6.4\nclock_mhz = 3.2",
                         "is not TOML at line 23 (clock_mhz = 3.2)"),
}


def _run_size(tmp_path, capsys, *extra):
    output = tmp_path / "sizes.toml"
    status = cli.main(["size", "--output", str(output), *extra])
    error = capsys.readouterr().err.strip().splitlines()
    return status, error, output


@pytest.mark.parametrize("case", SPEC_CASES)
def test_bad_specification_fails_in_one_line(case, tmp_path, capsys):
    old, new, message = SPEC_CASES[case]
    spec = _edit(SPEC, old, new, tmp_path / "limits.toml")
    status, error, output = _run_size(tmp_path, capsys, "--spec", str(spec))
    assert status == 1
    assert len(error) == 1 and error[0].startswith("swegm size: ")
    assert str(spec) in error[0] and message in error[0]
    assert not output.exists()


@pytest.mark.parametrize("case", BUDGET_CASES)
def test_bad_budget_fails_in_one_line(case, tmp_path, capsys):
    old, new, message = BUDGET_CASES[case]
    budget = _edit(BUDGET, old, new, tmp_path / "budget.toml")
    status, error, output = _run_size(tmp_path, capsys, "--budget", str(budget))
    assert status == 1
    assert len(error) == 1 and error[0].startswith("swegm size: ")
    assert str(budget) in error[0] and message in error[0]
    assert not output.exists()


def test_specification_without_tt_is_refused(tmp_path):
    spec = _edit(SPEC, 'name    = "tt"', 'name    = "typical"', tmp_path / "limits.toml")
    with pytest.raises(sizer.SizingError, match="no corner tt"):
        sizer.read_spec(spec)
    corners, _ = sizer.read_spec(SPEC)
    assert "tt" in corners


def test_offset_factor_of_exactly_one_is_read_and_leaves_no_room_for_cx(tmp_path):
    corners, rows = sizer.read_spec(SPEC)
    exact = _edit(BUDGET, "offset_factor        = 1.1", "offset_factor        = 1",
                  tmp_path / "exact.toml")
    below = _edit(BUDGET, "offset_factor        = 1.1", "offset_factor        = 0.999",
                  tmp_path / "below.toml")
    budget = sizer.read_budget(exact, corners, rows)
    assert budget.conditions["offset_factor"] == 1.0
    with pytest.raises(sizer.SizingError, match="offset_factor of 1 leaves no room"):
        sizer.hold_capacitor(budget)
    with pytest.raises(sizer.SizingError, match="offset_factor = 0.999 must be at least 1"):
        sizer.read_budget(below, corners, rows)


# The search takes minutes, so a run that gets past the readers is stopped
# by the guard and fails.
GUARD = 60


@pytest.mark.parametrize("option, source, old, new, message", [
    ("--spec", SPEC, 'res     = "high"', 'rse     = "high"', "corner 'slow_hot': unknown key 'rse'"),
    ("--spec", SPEC, 'name    = "fast_hot"', 'nmae    = "fast_hot"',
     "corner number 4: unknown key 'nmae'"),
    ("--spec", SPEC, 'name    = "slow_cold"', 'name    = "slow_hot"',
     "corner name 'slow_hot' is given twice"),
    ("--budget", BUDGET, "follower_ua          = 0.5", "folower_ua           = 0.5",
     "conditions: unknown key 'folower_ua'"),
], ids=["rse", "nmae", "repeated corner", "budget key"])
def test_command_stops_on_bad_keys_before_sizing(option, source, old, new, message, tmp_path):
    bad = _edit(source, old, new, tmp_path / source.name)
    output = tmp_path / "sizes.toml"
    output.write_bytes(SIZES.read_bytes())
    done = subprocess.run([sys.executable, "-m", "swegm", "size", option, str(bad),
                           "--output", str(output)],
                          capture_output=True, text=True, timeout=GUARD)
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"swegm size: {bad}: ")
    assert message in lines[0]
    assert output.read_bytes() == SIZES.read_bytes()
    assert sorted(tmp_path.iterdir()) == sorted([bad, output])


def test_missing_spec_and_budget_fail(tmp_path, capsys):
    for option in ("--spec", "--budget"):
        status, error, output = _run_size(tmp_path, capsys, option, str(tmp_path / "none.toml"))
        assert status == 1 and len(error) == 1 and "none.toml" in error[0]
        assert not output.exists()


def test_missing_table_fails(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in ("mismatch.json", "passives.json"):
        (folder / name).write_bytes((tables.FOLDER / name).read_bytes())
    status, error, output = _run_size(tmp_path, capsys, "--tables", str(folder))
    assert status == 1 and len(error) == 1
    assert "no table" in error[0] and "make tables" in error[0]
    assert not output.exists()


def test_missing_mismatch_record_fails(tmp_path, capsys):
    status, error, output = _run_size(tmp_path, capsys, "--tables", str(tmp_path))
    assert status == 1 and len(error) == 1 and "make tables" in error[0]
    assert not output.exists()


# ----------------------------------------------------------------------------
# Worst corners and ranking
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, sense, corner", [
    ({"tt": 1.0, "slow_cold": 2.0}, "max", "slow_cold"),
    ({"tt": 2.0, "slow_cold": 1.0}, "max", "tt"),
    ({"tt": 1.0, "slow_cold": 2.0}, "min", "tt"),
    ({"tt": 2.0, "slow_cold": 1.0}, "min", "slow_cold"),
])
def test_worst_corner_in_both_orders(values, sense, corner):
    assert sizer.worst(values, sense) == (corner, values[corner])


@pytest.mark.parametrize("values, sense", [
    ({}, "max"), ({"tt": math.nan}, "max"), ({"tt": "1"}, "min"), ({"tt": 1.0}, "largest")])
def test_worst_corner_refuses_bad_input(values, sense):
    with pytest.raises(sizer.SizingError):
        sizer.worst(values, sense)


def test_shortfall_ranks_fewer_and_smaller_misses_first():
    small = [("settling_ns", "tt", 2100.0, 2000.0)]
    large = [("settling_ns", "tt", 4000.0, 2000.0)]
    two = [("settling_ns", "tt", 2001.0, 2000.0), ("noise_uv", "tt", 151.0, 150.0)]
    assert sizer.shortfall(small) < sizer.shortfall(large)
    assert sizer.shortfall(large) < sizer.shortfall(two)
    assert sorted([large, small], key=sizer.shortfall)[0] is small
    assert sorted([small, large], key=sizer.shortfall)[0] is small


def test_margin_short_by_a_tenth_counts_as_much_as_current_over_by_a_tenth():
    margin = [("phase_margin_deg", "slow_cold", 54.0, 60.0)]
    current = [("supply_current_ua", "fast_hot", 11.0, 10.0)]
    assert sizer.shortfall(margin) == pytest.approx(sizer.shortfall(current))


# ----------------------------------------------------------------------------
# Tracking window of the switches
# ----------------------------------------------------------------------------

TRACKING = ("s1", "seq", "s1_prime", "s2")


def _window(budget, ticks):
    changed = copy.deepcopy(budget)
    changed.conditions["tracking_ticks"] = ticks
    return changed


def _ticks_for(budget, ch, resistance):
    """Tracking ticks that settle the largest step through a series resistance."""
    conditions = budget.conditions
    ratio = conditions["hold_step_v"] / (conditions["track_accuracy_mv"] * 1e-3)
    return math.log(ratio) * (ch / 2) * resistance * conditions["clock_mhz"] * 1e6


def _switches(models, budget, ch):
    return sizer.size_switches(models, budget, ch, budget.conditions["reset_level_v"],
                                sizer.SWITCH_CROSSING)


def test_window_just_too_short_for_the_source_resistance_fails(models, budget):
    # The window below which no switch width can help, from the source alone
    ch = sizer.hold_capacitor(budget)
    least = _ticks_for(budget, ch, budget.conditions["source_ohm"])
    with pytest.raises(sizer.BudgetError) as caught:
        _switches(models, _window(budget, least * (1 - 1e-6)), ch)
    assert caught.value.budget == "tracking_ticks"
    switches = _switches(models, _window(budget, least * (1 + 1e-6)), ch)
    assert all(switches[name]["n"].w > 100 * sizer.FINGER_MIN for name in TRACKING)


def test_window_just_long_enough_keeps_the_switches_at_the_floor(models, budget):
    # Each tracking switch at the floor width has a resistance that must fit
    # its share of what the window leaves beside the source.
    ch = sizer.hold_capacitor(budget)
    conditions = budget.conditions
    corner = models.corners[budget.tracking_corner]
    levels = [conditions[key] for key in ("input_low_v", "input_middle_v", "input_high_v")]

    def floor(kinds, boost=False):
        parts = {kind: sizer.Device(f"{kind}fet_01v8", sizer.FINGER_MIN, sizer.SWITCH_LENGTH)
                 for kind in kinds}
        return {**parts, "boost": True} if boost else parts

    resistance = {
        "s1": max(sizer.switch_resistance(models, corner, floor("n", True), level)
                  for level in levels),
        "seq": sizer.switch_resistance(models, corner, floor("np"), conditions["reset_level_v"]),
        "s1_prime": sizer.switch_resistance(models, corner, floor("n"), 0.0),
    }
    needed = max(resistance[name] / share for name, share in sizer.TRACK_SHARES.items())
    enough = _ticks_for(budget, ch, needed + conditions["source_ohm"])

    switches = _switches(models, _window(budget, enough * (1 + 1e-6)), ch)
    widths = {name: [part.w for kind, part in switches[name].items() if kind in "np"]
              for name in TRACKING}
    assert all(width == sizer.FINGER_MIN for name in TRACKING for width in widths[name]), widths

    switches = _switches(models, _window(budget, enough * (1 - 1e-6)), ch)
    widened = [name for name in TRACKING
               if any(switches[name][kind].w > sizer.FINGER_MIN for kind in "np"
                      if kind in switches[name])]
    assert widened, "no switch was widened for a window just too short for the floor"


def test_window_too_short_stops_the_search_at_once(models, budget, monkeypatch):
    ch = sizer.hold_capacitor(budget)
    short = _window(budget, _ticks_for(budget, ch, budget.conditions["source_ohm"]) / 2)

    def sized(*arguments):
        pytest.fail("an OTA was sized before the tracking window was checked")

    monkeypatch.setattr(search, "size_ota", sized)
    with pytest.raises(sizer.BudgetError, match="budget tracking_ticks is not met"):
        sizer.size(models, short)


# ----------------------------------------------------------------------------
# Screening corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_screening_takes_the_corners_of_the_lowest_supply(order):
    supplies = [("typical", 1.8), ("low_a", 1.71), ("high", 1.89), ("low_b", 1.71),
                ("middle", 1.75)][::order]
    corners = {name: sizer.Corner(name, "tt", vdd, 27.0) for name, vdd in supplies}
    assert sizer.screening_corners(corners) == ["low_a", "low_b"][::order]


def test_sizer_screens_at_slow_hot_and_slow_cold(models, budget, monkeypatch):
    # Two points of least current keep the run short, and the report line
    # names the corners the points were screened at.
    points = sizer.candidates()[:2]
    monkeypatch.setattr(search, "candidates", lambda: points)
    screened = []
    figures = sizer.corner_figures

    def recorded(models, corner, design, budget, **options):
        screened.append(corner.name)
        return figures(models, corner, design, budget, **options)

    monkeypatch.setattr(search, "corner_figures", recorded)
    lines = []
    sizer.size(models, budget, report=lines.append, finalists=1, jobs=1)
    assert screened[:4] == ["slow_hot", "slow_cold"] * 2
    assert len(lines) == 1 and lines[0].startswith("size: 2 of 2 candidates sized")
    assert lines[0].endswith(" at slow_hot and slow_cold")


# ----------------------------------------------------------------------------
# Search workers
# ----------------------------------------------------------------------------

# Ten points spread over the search, three of which cannot be sized, and one
# of them twice, so two points tie
def _few_points(order):
    points = sizer.candidates()[75::151]
    return (points + [points[3]])[::order]


def _point_of(design):
    choice = design.choice
    return (choice["tail_ratio"], choice["fold_extra"], choice["mirror_length"],
            choice["fold_length"], choice["fold_drain"], choice["offset_split"],
            (choice["cascode_length"], choice["cascode_gm_id"]))


# With the budget as given no point meets it and the least shortfall wins.
# With a slack one, which keeps the offset budget that sets the devices'
# areas, two points meet it and the first in rank wins. The workers hold
# back the serial search's design, so it comes in last.
@pytest.mark.parametrize("kind, order", [("given", 1), ("slack", -1)])
def test_parallel_search_gives_the_serial_design(kind, order, models, budget, monkeypatch):
    points = _few_points(order)
    used = budget
    if kind == "slack":
        used = _slack(budget)
        used.hold.update(pedestal_mv=0.0, offset_3sigma_mv=budget.hold["offset_3sigma_mv"])
    monkeypatch.setattr(search, "candidates", lambda: points)
    serial, parallel = [], []
    expected = sizer.size(models, used, report=serial.append, finalists=6, jobs=1)
    assert bool(expected[2]) == (kind == "given")

    figures = sizer.corner_figures
    parent = os.getpid()

    def delayed(models, corner, design, budget, **options):
        if os.getpid() != parent and _point_of(design) == _point_of(expected[0]):
            time.sleep(0.2)
        return figures(models, corner, design, budget, **options)

    monkeypatch.setattr(search, "corner_figures", delayed)
    found = sizer.size(models, used, report=parallel.append, finalists=6, jobs=3)
    assert _point_of(found[0]) == _point_of(expected[0])
    assert found[0] == expected[0]
    assert found[1] == expected[1]
    assert found[2] == expected[2]
    assert parallel == serial and len(serial) == 1


def _threads_after_blas(search, size):
    matrix = numpy.random.default_rng(1).random((size, size))
    for _ in range(3):
        matrix = matrix @ matrix / size
    return len(os.listdir("/proc/self/task"))


def test_search_workers_run_one_thread_each():
    counts = [get() for get, _ in sizer.openblas()]
    assert counts and all(count >= 1 for count in counts)
    with sizer.Runner(2, {}) as run:
        assert list(run(_threads_after_blas, [400] * 4, 1)) == [1] * 4
    assert [get() for get, _ in sizer.openblas()] == counts


def test_openblas_without_a_thread_count_fails(monkeypatch):
    monkeypatch.setattr(workers, "OPENBLAS_NAMES", ("no_such_{}_function",))
    with pytest.raises(sizer.SizingError, match="cannot set the thread count of .*openblas"):
        sizer.openblas()


def test_stopped_worker_fails_the_search(models, budget, monkeypatch):
    points = _few_points(1)[:4]
    monkeypatch.setattr(search, "candidates", lambda: points)
    monkeypatch.setattr(search, "corner_figures", lambda *arguments: os._exit(3))
    with pytest.raises(sizer.SizingError, match="a search worker stopped"):
        sizer.size(models, budget, jobs=2)


def test_worker_that_stops_as_it_starts_fails(monkeypatch):
    monkeypatch.setattr(workers, "_start_worker", lambda search: os._exit(3))
    with pytest.raises(sizer.SizingError, match="a search worker stopped as it started"):
        with sizer.Runner(2, {}):
            pass


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2"])
def test_bad_worker_count_is_refused(jobs, models, budget):
    with pytest.raises(sizer.SizingError, match="must be a whole number of at least 1"):
        sizer.size(models, budget, jobs=jobs)


def test_command_refuses_no_workers(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["size", "--jobs", "0", "--output", str(tmp_path / "sizes.toml")])
    assert caught.value.code == 2
    assert "--jobs must be at least 1" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()


# ----------------------------------------------------------------------------
# Budgets just past the design's figures
# ----------------------------------------------------------------------------

def _slack(budget):
    """A budget that every figure meets, to tighten one entry at a time."""
    loose = copy.deepcopy(budget)
    loose.limits.update({"gain_db": -1e9, "phase_margin_deg": -1e9, "settling_ns": 1e12,
                         "noise_uv": 1e12, "supply_current_ua": 1e12,
                         "ota_gate_area_um2": 1e12, "capacitor_area_um2": 1e12})
    loose.hold.update({key: 1e12 for key in loose.hold})

    # the total takes the pedestal and residue budgets as they stand
    loose.hold["total_mv"] = 1e13
    return loose


def _set(budget, name, value):
    if name.startswith("hold_error."):
        budget.hold[name.split(".", 1)[1]] = value
    else:
        budget.limits[name] = value


BUDGETED = [check[0] for check in sizer.CHECKS if check[0] != "fold_current"]


@pytest.mark.parametrize("name", BUDGETED)
def test_budget_just_past_the_figure_fails_with_its_name(name, sized, budget):
    design, found, _ = sized
    figure, sense = {check[0]: (check[1], check[2]) for check in sizer.CHECKS}[name]
    _, value = sizer.worst({corner: figure(figures, budget) for corner, figures in found.items()},
                            sense)
    if not math.isfinite(value) or value == 0:
        pytest.fail(f"{name} has no finite figure ({value}) to set a budget beside")
    tighter = 1e-3 if sense == "max" else -1e-3
    past, inside = _slack(budget), _slack(budget)
    _set(past, name, value * (1 - tighter) if value > 0 else value * (1 + tighter))
    _set(inside, name, value * (1 + tighter) if value > 0 else value * (1 - tighter))
    with pytest.raises(sizer.BudgetError) as caught:
        sizer.check(design, found, past)
    assert caught.value.budget == name
    assert f"budget {name} is not met" in str(caught.value)
    sizer.check(design, found, inside)


@pytest.mark.parametrize("name, index", [("ota_gate_area_um2", 0), ("capacitor_area_um2", 1)])
def test_area_budget_just_past_fails_with_its_name(name, index, sized, budget):
    design, found, _ = sized
    value = sizer.area(design, budget)[index]
    past, inside = _slack(budget), _slack(budget)
    past.limits[name] = value * 0.999
    inside.limits[name] = value * 1.001
    with pytest.raises(sizer.BudgetError) as caught:
        sizer.check(design, found, past)
    assert caught.value.budget == name
    sizer.check(design, found, inside)


def test_unmet_budget_stops_the_sizer_without_writing(sized, tmp_path, capsys, monkeypatch):
    design, found, missed = sized
    monkeypatch.setattr(sizer, "size", lambda *arguments, **options: sized)
    status, error, output = _run_size(tmp_path, capsys)
    if missed:
        names, _ = sizer.unmet(missed)
        assert status == 1 and len(error) == 1
        assert error[0].startswith(f"swegm size: budget {', '.join(names)} cannot be met")
        assert not output.exists()
    else:
        assert status == 0 and output.is_file()


# ----------------------------------------------------------------------------
# Gain error over the hold bench's steps
# ----------------------------------------------------------------------------

# delta(V) = (V - 0.6 V) / 1000, F = 1 + 0.3 / 3 = 1.1 and Cgg/CH = 6.4 / 3
HAND = dict(balance=0.6, outputs=(0.4, 1.4), gains=[1000, 1000], cx=0.3e-12, cgg=6.4e-12,
            ch=3e-12)
HAND_STEPS_MV = [
    (0.9, 0.9, 1.1 * 0.3),
    (0.9, 0.4, 1.1 * -0.2 + 6.4 / 3 * -0.5),
    (0.4, 0.4, 1.1 * -0.2),
    (0.4, 1.4, 1.1 * 0.8 + 6.4 / 3 * 1.0),
    (1.4, 1.4, 1.1 * 0.8),
    (1.4, 0.4, 1.1 * -0.2 + 6.4 / 3 * -1.0),
    (0.4, 0.4, 1.1 * -0.2),
    (0.4, 0.65, 1.1 * 0.05 + 6.4 / 3 * 0.25),
    (0.65, 1.15, 1.1 * 0.55 + 6.4 / 3 * 0.5),
]


def test_gain_error_of_the_hold_steps_by_hand():
    steps = sizer.step_errors(equations.hold_levels(0.4, 0.9, 1.4), **HAND)
    assert [step[:2] for step in steps] == [step[:2] for step in HAND_STEPS_MV]
    for (before, level, error), (_, _, expected) in zip(steps, HAND_STEPS_MV):
        assert error * 1e3 == pytest.approx(expected, rel=1e-9, abs=0), (before, level)
    assert sizer.worst_step(steps) == steps[3]
    assert steps[3][2] == pytest.approx(3.01333e-3, rel=1e-5, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_takes_the_largest_error_of_either_sign(order):
    steps = [(0.9, 0.4, -2e-4), (0.4, 1.4, 3e-4), (1.4, 0.4, -3.5e-4)][::order]
    assert sizer.worst_step(steps) == (1.4, 0.4, -3.5e-4)
    assert sizer.worst_step(steps[:2] if order == 1 else steps[1:]) == (0.4, 1.4, 3e-4)


@pytest.mark.parametrize("steps", [[], [(0.4, 1.4, math.nan)], [(0.4, 1.4, "3e-4")]],
                         ids=["none", "nan", "text"])
def test_worst_step_refuses_bad_input(steps):
    with pytest.raises(sizer.SizingError):
        sizer.worst_step(steps)


@pytest.mark.parametrize("change", [dict(gains=[1000, 0]), dict(balance=0.3),
                                    dict(balance=1.5)], ids=["no gain", "low", "high"])
def test_steps_off_the_gain_profile_are_unbounded(change):
    steps = sizer.step_errors((0.9, 0.4, 1.4), **{**HAND, **change})
    assert [error for _, _, error in steps] == [math.inf, math.inf]
    assert sizer.worst_step(steps)[2] == math.inf


def test_level_sequence_needs_two_levels():
    with pytest.raises(sizer.SizingError, match="two levels"):
        sizer.step_errors((0.9,), **HAND)


def test_drawn_hold_error_adds_every_term(drawn, budget):
    design, found, _ = drawn
    factor = 1 + budget.conditions["x_parasitic_pf"] * 1e-12 / design.ch
    for corner, figures in found.items():
        assert figures["offset_factor"] == pytest.approx(factor, rel=1e-12), corner
        assert figures["offset_3sigma_mv"] \
            == pytest.approx(3 * factor * figures["offset_sigma_mv"], rel=1e-12), corner
        errors = figures["step_errors_uv"]
        assert len(errors) == len(HAND_STEPS_MV), corner
        assert figures["gain_error_mv"] \
            == pytest.approx(max(abs(error) for error in errors) / 1e3, rel=1e-12), corner
        total = (figures["gain_error_mv"] + figures["offset_3sigma_mv"]
                 + budget.hold["pedestal_mv"] + budget.hold["residue_mv"])
        assert figures["hold_error_mv"] == pytest.approx(total, rel=1e-12), corner


def test_drawn_hold_error_is_printed_term_by_term(drawn, models, budget):
    design, found, missed = drawn
    written = tomllib.loads(sizer.render(design, found, missed, budget, models, COMMAND))
    terms = written["hold_error"]
    corner, total = sizer.worst({name: figures["hold_error_mv"]
                                  for name, figures in found.items()}, "max")
    assert terms["corner"] == corner
    assert terms["total_mv"] == pytest.approx(total, rel=1e-4)
    parts = ("gain_error_mv", "offset_3sigma_mv", "pedestal_mv", "residue_mv")
    assert terms["total_mv"] == pytest.approx(sum(terms[part] for part in parts), rel=1e-4)
    assert (terms["pedestal_mv"], terms["residue_mv"], terms["budget_mv"]) \
        == (budget.hold["pedestal_mv"], budget.hold["residue_mv"], budget.hold["total_mv"])
    assert terms["met"] == ("hold_error.total_mv" not in sizer.unmet(missed)[0])
    assert len(terms["gain_error_step_v"]) == 2
    assert set(terms["balance_v"]) == set(found)
    steps = terms["step_error_uv"]
    assert len(steps["steps_v"]) == len(HAND_STEPS_MV)
    assert all(len(steps[name]) == len(HAND_STEPS_MV) for name in found)
    differences = terms["input_difference_uv"]
    assert differences["levels_v"] == pytest.approx([0.4, 0.65, 0.9, 1.15, 1.4], abs=1e-12)
    assert all(len(differences[name]) == 5 for name in found)


# ----------------------------------------------------------------------------
# Sizes on the specification
# ----------------------------------------------------------------------------

def _on_grid(value):
    return abs(value / sizer.GRID - round(value / sizer.GRID)) < 1e-6


def test_sizes_lie_on_the_grid_and_in_the_tables(sized):
    design, found, _ = sized
    lengths = (tables.LENGTHS[0], tables.LENGTHS[-1])
    parts = dict(design.devices)
    for name, switch in design.switches.items():
        for kind in ("n", "p"):
            if switch.get(kind) is not None:
                parts[f"{name}.{kind}"] = switch[kind]
    for name, part in parts.items():
        assert _on_grid(part.finger) and _on_grid(part.l), name
        assert lengths[0] <= part.l <= lengths[1], name
        assert part.finger >= sizer.FINGER_MIN, name
    for name, length in design.resistors.items():
        assert length > 1 and _on_grid(length), name
    for corner, figures in found.items():
        for role, point in figures["operating"]["points"].items():
            assert tables.DRAIN[0] <= point["vds"] <= tables.DRAIN[-1], (corner, role)
            assert 0 <= point["vsb"] <= tables.BODY[-1], (corner, role)


def test_every_figure_meets_its_budget_or_the_sizer_names_it(sized, budget):
    design, found, missed = sized
    assert set(found) == set(sizer.read_spec(SPEC)[0])
    listed = sizer.misses(design, found, budget)
    assert listed == missed
    if missed:
        names, details = sizer.unmet(missed)
        for name in names:
            assert name in details
        with pytest.raises(sizer.BudgetError):
            sizer.check(design, found, budget)
    else:
        sizer.check(design, found, budget)


def test_committed_sizes_are_those_the_sizer_writes(drawn, models, budget):
    design, found, missed = drawn
    text = sizer.render(design, found, missed, budget, models, COMMAND)
    assert SIZES.read_text() == text, f"rerun {COMMAND} and commit the file"
    first = text.splitlines()[0]
    assert first.startswith("# Generated by") and COMMAND in first
    written = tomllib.loads(text)
    assert written["sizer"]["meets_every_budget"] == (not missed)
    for name in ("xm1", "xm2", "xmf1", "xmc1", "xmnc1", "xmm1a", "xmm2b", "xmt", "xmv1", "xon",
                 "xppa", "xppb", "xcv", "xsv3"):
        assert {"model", "w", "l", "nf"} <= set(written["devices"][name])
    assert re.fullmatch(r"[a-z_]+", written["expected"]["settling_ns"]["corner"])


# ----------------------------------------------------------------------------
# Resistor coefficient
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "fast_hot", "slow_cold"])
def test_coefficient_scales_each_resistor_to_the_kit(drawn, models, corner):
    design, found, _ = drawn
    level, temperature = models.corners[corner].res, models.corners[corner].temperature
    plain = found[corner]["operating"]["resistance"]
    declared = found[corner]["coefficient"]["operating"]["resistance"]
    for name, length in design.resistors.items():
        ratio = models.passives.declared(length, level, temperature) / \
            models.passives.simulated(length, level, temperature)
        assert declared[name] / plain[name] == pytest.approx(ratio, rel=1e-12, abs=0), name


# The VGS/R core carries I = VGS(I)/R. With R scaled by k and the sensing
# device in weak inversion, where VGS moves by n UT ln(x) for a current ratio
# x, the core follows x = (1 + n UT ln(x) / VGS) / k. At fast_hot the kit's
# coefficient gives k = 0.860 and the loop gain 1/(1 - 1/(gm R)) lifts the
# change from 16% to 18%, so 3% is allowed, against 33% for a square law.
@pytest.mark.parametrize("corner", ["fast_hot", "slow_cold"])
def test_reference_with_the_coefficient_goes_as_vgs_over_r(drawn, models, corner):
    design, found, _ = drawn
    plain = found[corner]["operating"]
    declared = found[corner]["coefficient"]["operating"]
    names = [name for name in design.resistors if name.startswith("xrv")]
    ratio = sum(declared["resistance"][name] for name in names) / \
        sum(plain["resistance"][name] for name in names)
    assert ratio == pytest.approx(sum(
        models.passives.coefficient_ratio(design.resistors[name], models.corners[corner].res,
                                          models.corners[corner].temperature)
        * plain["resistance"][name] for name in names) / sum(
        plain["resistance"][name] for name in names), rel=1e-12, abs=0)

    sense = plain["points"]["ref_sense"]
    slope = sense["id"] / sense["gm"]
    expected = 1 / ratio
    for _ in range(20):
        expected = (1 + slope * math.log(expected) / sense["vgs"]) / ratio
    found_ratio = declared["core"] / plain["core"]
    assert found_ratio == pytest.approx(expected, rel=0.03, abs=0)
    assert abs(found_ratio - 1 / ratio ** 2) > 0.1 * abs(1 / ratio ** 2 - 1)
    assert abs(found_ratio - 1) > 0.5 * abs(1 / ratio - 1)


def test_figures_with_the_coefficient_move_the_right_way(drawn):
    _, found, _ = drawn
    hot, cold = found["fast_hot"], found["slow_cold"]
    assert hot["coefficient"]["supply_current_ua"] > 1.1 * hot["supply_current_ua"]
    assert cold["coefficient"]["reference_ua"] < 0.9 * cold["reference_ua"]
    assert cold["coefficient"]["settling_ns"] > cold["settling_ns"]


def _coefficient_case(drawn, budget, limit):
    design, found, _ = drawn
    case = _slack(budget)
    case.limits["gain_db"] = limit
    return design, found, case


def _least_gain(found, view=None):
    by_corner = {corner: min((figures[view] if view else figures)[name]
                             for name in ("gain_db_0v4", "gain_db_1v4"))
                 for corner, figures in found.items()}
    return sizer.worst(by_corner, "min")


def test_budget_missed_only_with_the_coefficient_is_listed_not_failed(drawn, budget, models):
    design, found, _ = drawn
    _, plain = _least_gain(found)
    corner, declared = _least_gain(found, "coefficient")
    assert declared < plain - 0.1
    level = min(("gain_db_0v4", "gain_db_1v4"), key=lambda name: found[corner]["coefficient"][name])

    # between the two, the budget is met as ngspice simulates and listed with the coefficient
    # The drawn OTA misses the slewing rule, which the slack budget keeps.
    design, found, case = _coefficient_case(drawn, budget, (plain + declared) / 2)
    plain_misses = sizer.misses(design, found, case)
    assert [miss[0] for miss in plain_misses] == ["slewing_share"]
    everything, only = sizer.coefficient_misses(design, found, case)
    assert [miss[:2] for miss in only] == [("gain_db", corner)]
    assert [miss[0] for miss in everything] == ["gain_db", "slewing_share"]
    written = tomllib.loads(sizer.render(design, found, plain_misses, case, models, COMMAND))
    assert written["sizer"]["unmet"] == ["slewing_share"]
    assert written["sizer"]["unmet_with_coefficient"] == ["gain_db"]
    assert written["expected"][level]["met"] is True
    assert written["expected"][f"{level}_tc"]["met"] is False
    assert written["expected"][f"{level}_tc"]["worst"] == pytest.approx(declared, rel=1e-4, abs=0)

    # just below the figure with the coefficient, nothing is listed
    design, found, case = _coefficient_case(drawn, budget, declared - 0.001)
    everything, only = sizer.coefficient_misses(design, found, case)
    assert [miss[0] for miss in everything] == ["slewing_share"] and only == []

    # just above the plain figure, it is missed both ways and listed once, as unmet
    design, found, case = _coefficient_case(drawn, budget, plain + 0.001)
    everything, only = sizer.coefficient_misses(design, found, case)
    assert [miss[0] for miss in everything] == ["gain_db", "slewing_share"]
    assert only == []
    with pytest.raises(sizer.BudgetError, match="gain_db"):
        sizer.check(design, found, case)


def test_command_prints_both_figures(tmp_path, capsys):
    output = tmp_path / "sizes.toml"
    assert cli.main(["size", "--ota", str(DRAWN), "--output", str(output)]) == 0
    printed = capsys.readouterr().out.splitlines()
    for name in sizer.COEFFICIENT_FIGURES:
        assert any(re.match(rf"size: {name} \S+ \S* ?at \w+, with the resistor coefficient ",
                            line) for line in printed), name
    written = tomllib.loads(output.read_text())
    for name in sizer.COEFFICIENT_FIGURES:
        assert {"tt", "worst", "corner"} <= set(written["expected"][name + "_tc"])
    for name in ("gain_db_0v4", "gain_db_1v4"):
        table = written["expected"][name + "_tc"]
        assert table["met"] == (table["worst"] >= table["budget"]), name


# ----------------------------------------------------------------------------
# A given OTA
# ----------------------------------------------------------------------------

OTA_CASES = {
    "missing device":   ("xmt   = {", "xmq   = {", "devices.xmt is missing"),
    "unknown device":   ("[resistors]", "xmz = { model = \"sky130_fd_pr__nfet_01v8\", w = 1, "
                         "l = 1, nf = 1 }\n\n[resistors]", "unknown device xmz"),
    "unknown key":      ("w = 140, l = 5,   nf = 8 }", "w = 140, l = 5,   nf = 8, m = 2 }",
                         "unknown key 'm'"),
    "wrong model":      ("xmt   = { model = \"sky130_fd_pr__nfet_01v8\"",
                         "xmt   = { model = \"sky130_fd_pr__pfet_01v8\"",
                         "devices.xmt: model 'sky130_fd_pr__pfet_01v8' is not"),
    "unequal pair":     ("xm2   = { model = \"sky130_fd_pr__nfet_01v8\", w = 140",
                         "xm2   = { model = \"sky130_fd_pr__nfet_01v8\", w = 141",
                         "devices.xm2 differs from the other pair device"),
    "fractional nf":    ("w = 24,  l = 8,   nf = 6 }", "w = 24,  l = 8,   nf = 6.5 }",
                         "nf = 6.5 is not a whole number"),
    "negative width":   ("w = 24,  l = 8,   nf = 6 }", "w = -24, l = 8,   nf = 6 }",
                         "must be positive"),
    "missing resistor": ("xrp  = {", "xrq  = {", "resistors.xrp is missing"),
    "missing segment":  ("xrvb = {", "xrvd = {", "resistors.xrvb is missing"),
    "unknown table":    ("[resistors]", "[capacitors]\n\n[resistors]", "unknown table"),
    "garbled":          ("[devices]", "[devices", "is not TOML"),
    "half a stack":     ("xmm2b = {", "xmm2c = {", "devices.xmm2 is missing"),
    "half the pb diode": ("xppb  = {", "xppc  = {", "devices.xpp is missing"),
}


@pytest.mark.parametrize("case", OTA_CASES)
def test_bad_ota_fails_in_one_line(case, tmp_path, capsys):
    old, new, message = OTA_CASES[case]
    ota = _edit(DRAWN, old, new, tmp_path / "ota.toml")
    status, error, output = _run_size(tmp_path, capsys, "--ota", str(ota))
    assert status == 1
    assert len(error) == 1 and error[0].startswith("swegm size: ")
    assert message in error[0]
    assert not output.exists()


def test_drawn_ota_reads_its_stacked_mirror():
    devices, resistors = sizer.read_ota(DRAWN)
    mirror = devices["mirror"]
    assert isinstance(mirror, sizer.Stack)
    assert (mirror.w, mirror.l, mirror.area) == (16.0, 40.0, 640.0)
    pb_diode = devices["bias_mirror"]
    assert isinstance(pb_diode, sizer.Stack)
    assert (pb_diode.w, pb_diode.l, pb_diode.area) == (20.0, 40.0, 800.0)
    assert resistors == {"xrva": 72.0, "xrvb": 72.0, "xrvc": 72.0, "xrp": 60.0, "xrn": 80.0}
    assert set(sizer.instances(devices)) >= {"xmm1a", "xmm1b", "xmm2a", "xmm2b", "xppa", "xppb",
                                             "xsv1a", "xsp3"}


# ----------------------------------------------------------------------------
# Devices in series
# ----------------------------------------------------------------------------

def test_stack_carries_the_current_it_was_solved_for(models):
    corner = models.corners["tt"]
    stack = sizer.Stack(sizer.Device("nfet_01v8", 16.0, 20.0, 2),
                         sizer.Device("nfet_01v8", 16.0, 20.0, 2))
    for current in (0.5e-6, 1e-6, 2e-6):
        gate = sizer.gate_voltage(models, corner, stack, current, 0.2)
        point = sizer.small_signal(models, corner, stack, gate, 0.2)
        assert point["id"] == pytest.approx(current, rel=1e-3, abs=0)
        assert point["parts"]["upper"]["id"] == pytest.approx(current, rel=1e-3, abs=0)
        assert 0 < point["node"] < 0.2 - tables.DRAIN[0]


def test_stack_of_two_long_devices_acts_as_one_of_twice_the_length(models):
    # Two 10/10 devices in series against one 10/20 device at 1 uA: a long
    # channel divides evenly, so gate voltage and gm agree, and the stack's
    # output conductance is near that of the longer device. The kit models
    # the two lengths with parameters of their own, so gm is held to 10%.
    corner = models.corners["tt"]
    half = sizer.Device("nfet_01v8", 10.0, 10.0)
    stack = sizer.Stack(half, half)
    whole = sizer.Device("nfet_01v8", 10.0, 20.0)
    gate = sizer.gate_voltage(models, corner, stack, 1e-6, 0.4)
    single = sizer.gate_voltage(models, corner, whole, 1e-6, 0.4)
    assert gate == pytest.approx(single, abs=0.01)
    ours = sizer.small_signal(models, corner, stack, gate, 0.4)
    theirs = sizer.small_signal(models, corner, whole, single, 0.4)
    assert ours["gm"] == pytest.approx(theirs["gm"], rel=0.1, abs=0)
    assert ours["gds"] == pytest.approx(theirs["gds"], rel=0.5, abs=0)
    assert ours["gds"] < 0.5 * sizer.small_signal(models, corner, half, gate, 0.4)["gds"]


def test_lower_device_meets_the_table_at_its_edge(models):
    # Below the tables' first drain voltage the forward and reverse split
    # takes over, so current and slopes must join the table there, and the
    # current must vanish with the drain voltage.
    corner = models.corners["tt"]
    part = sizer.Device("nfet_01v8", 16.0, 20.0, 2)
    edge = tables.DRAIN[0]
    for vgs in (0.5, 0.6, 0.7):
        below = lookups._lower(models, corner, part, vgs, edge - 1e-9)
        above = lookups._lower(models, corner, part, vgs, edge)
        assert below["id"] == pytest.approx(above["id"], rel=1e-6, abs=0)
        assert below["gm"] == pytest.approx(above["gm"], rel=0.03, abs=0)
        assert lookups._lower_current(models, corner, part, vgs, 1e-6) < 1e-3 * above["id"]


def test_lower_device_slopes_match_its_current(models):
    # gm and gds of the split against central differences of its current.
    # The tables' stored gm and the slope of their interpolated current
    # differ by up to 0.6%, and the split takes differences of them.
    corner = models.corners["tt"]
    part = sizer.Device("nfet_01v8", 16.0, 20.0, 2)
    step = 1e-4
    for vgs, node in ((0.55, 0.02), (0.66, 0.037), (0.75, 0.03)):
        found = lookups._lower(models, corner, part, vgs, node)
        slope_gate = (lookups._lower_current(models, corner, part, vgs + step, node)
                      - lookups._lower_current(models, corner, part, vgs - step, node)) / (2 * step)
        slope_drain = (lookups._lower_current(models, corner, part, vgs, node + step)
                       - lookups._lower_current(models, corner, part, vgs, node - step)) / (2 * step)
        assert found["gm"] == pytest.approx(slope_gate, rel=0.03, abs=0)
        assert found["gds"] == pytest.approx(slope_drain, rel=0.03, abs=0)


def test_short_stack_is_refused(models):
    corner = models.corners["tt"]
    short = sizer.Device("nfet_01v8", 10.0, 1.0)
    with pytest.raises(sizer.SizingError, match="too short"):
        sizer.gate_voltage(models, corner, sizer.Stack(short, short), 1e-6, 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_unmet_names_keep_one_order(order):
    # Budgets outside the checks share a rank, so a set's order must not
    # reach the file.
    found = [("slewing_share", "tt", 0.3, 0.25), ("ota_gate_area_um2", "layout", 9e3, 8e3),
             ("settling_ns", "slow_cold", 4e3, 2e3)][::order]
    names, details = sizer.unmet(found)
    assert names == ["settling_ns", "ota_gate_area_um2", "slewing_share"]
    assert details.index("ota_gate_area_um2") < details.index("slewing_share")
