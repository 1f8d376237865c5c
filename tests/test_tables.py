# ----------------------------------------------------------------------------
# test_tables.py: gm/ID tables against ngspice, and their errors
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import jinja2
import numpy as np
import pytest

from swegm import operating, spice, tables
from tests import sources

CASES = Path(__file__).resolve().parent / "cases"

# ----------------------------------------------------------------------------
# Points off every grid line, weak, moderate and strong inversion
# ----------------------------------------------------------------------------

POINTS = {
    ("nfet_01v8", "tt", 27): ((0.7, 0.5375, 0.625, 0.1), (1.8, 0.7625, 0.925, 0.3),
                              (5.5, 1.0125, 1.375, 0.75)),
    ("nfet_01v8", "ss", -40): ((0.7, 0.7125, 0.625, 0.1), (1.8, 0.8375, 0.925, 0.3),
                               (5.5, 1.0875, 1.375, 0.75)),
    ("pfet_01v8", "tt", 27): ((0.7, 0.7375, 0.625, 0.1), (1.8, 1.1875, 0.925, 0.3),
                              (5.5, 1.5375, 1.375, 0.75)),
    ("pfet_01v8", "ss", -40): ((0.7, 0.9125, 0.625, 0.1), (1.8, 1.3375, 0.925, 0.3),
                               (5.5, 1.6375, 1.375, 0.75)),
}

# gm/ID bounds of weak, moderate and strong inversion, 1/V
INVERSION = ((20, 40), (8, 20), (0, 8))

TOLERANCE = {"id": 0.02, "gm": 0.02, "gds": 0.05, "gmb": 0.05, "cgg": 0.05}

# Deep in weak inversion gds and gmb double from one VGS grid line to the next,
# so a lookup between them tests how they are interpolated.
DEEP = {"nfet_01v8": (4.6, 0.2125, 0.925, 0.1), "pfet_01v8": (4.6, 0.6125, 0.925, 0.1)}


def off_grid(value, grid):
    return all(abs(value - line) > 1e-6 for line in grid)


@pytest.fixture(scope="module")
def typical():
    return {device: tables.load(device, "tt", 27) for device in tables.DEVICES}


@pytest.mark.parametrize("request_", list(POINTS), ids=lambda item: tables.table_name(*item))
def test_lookup_agrees_with_ngspice(request_, tmp_path):
    device, corner, temperature = request_
    table = tables.load(device, corner, temperature)
    points = [{"l": l, "vgs": vgs, "vds": vds, "vsb": vsb} for l, vgs, vds, vsb in POINTS[request_]]
    for point in points:
        assert off_grid(point["l"], tables.LENGTHS)
        assert off_grid(point["vgs"], tables.GATE)
        assert off_grid(point["vds"], tables.DRAIN)
        assert off_grid(point["vsb"], tables.BODY)

    measured = operating.operating_points(device, corner, temperature, points, tmp_path)
    for point, found, (least, most) in zip(points, measured, INVERSION):
        assert least < found["gm"] / found["id"] < most, (point, found)
        for name, tolerance in TOLERANCE.items():
            looked = table.look(name, point["l"], point["vds"], point["vsb"], vgs=point["vgs"])
            assert looked == pytest.approx(found[name], rel=tolerance, abs=0), (name, point)


@pytest.mark.parametrize("device", list(DEEP))
def test_weak_inversion_conductances_agree_with_ngspice(typical, device, tmp_path):
    l, vgs, vds, vsb = DEEP[device]
    for value, grid in ((l, tables.LENGTHS), (vgs, tables.GATE), (vds, tables.DRAIN),
                        (vsb, tables.BODY)):
        assert off_grid(value, grid)

    point = {"l": l, "vgs": vgs, "vds": vds, "vsb": vsb}
    (found,) = operating.operating_points(device, "tt", 27, [point], tmp_path)
    assert found["gm"] / found["id"] > 25
    for name in ("gds", "gmb"):
        looked = typical[device].look(name, l, vds, vsb, vgs=vgs)
        assert looked == pytest.approx(found[name], rel=TOLERANCE[name], abs=0), name


# ----------------------------------------------------------------------------
# Bin edges of the kit
# ----------------------------------------------------------------------------

# ngspice takes the lower bin below an edge and the upper one from it on. The
# corners are those where the curves jump most at 0.18 and 0.25 um, and the
# points at 0.175 and 0.26 um lie between grid lengths next to an edge.
EDGE_POINTS = {
    "nfet_01v8_ss_m40_below_0u18": ("nfet_01v8", "ss", -40, 0.17998, 0.8625),
    "nfet_01v8_ss_m40_above_0u18": ("nfet_01v8", "ss", -40, 0.18002, 0.8625),
    "nfet_01v8_ss_m40_at_0u175":   ("nfet_01v8", "ss", -40, 0.175, 0.8625),
    "nfet_01v8_ss_m40_at_0u26":    ("nfet_01v8", "ss", -40, 0.26, 0.8625),
    "pfet_01v8_ff_85_below_0u25":  ("pfet_01v8", "ff", 85, 0.249975, 0.5875),
    "pfet_01v8_ff_85_above_0u25":  ("pfet_01v8", "ff", 85, 0.250025, 0.5875),
    "pfet_01v8_ff_85_at_0u175":    ("pfet_01v8", "ff", 85, 0.175, 0.5875),
    "pfet_01v8_ff_85_at_0u26":     ("pfet_01v8", "ff", 85, 0.26, 0.5875),
}


@pytest.mark.parametrize("name", list(EDGE_POINTS))
def test_lookup_beside_a_bin_edge_agrees_with_ngspice(name, tmp_path):
    device, corner, temperature, l, vgs = EDGE_POINTS[name]
    point = {"l": l, "vgs": vgs, "vds": 0.9, "vsb": 0.0}
    assert off_grid(point["l"], tables.LENGTHS) and off_grid(point["vgs"], tables.GATE)

    table = tables.load(device, corner, temperature)
    found, = operating.operating_points(device, corner, temperature, [point], tmp_path)
    least, most = INVERSION[1]
    assert least < found["gm"] / found["id"] < most, found
    for quantity, tolerance in TOLERANCE.items():
        looked = table.look(quantity, l, 0.9, 0.0, vgs=vgs)
        assert looked == pytest.approx(found[quantity], rel=tolerance, abs=0), (quantity, point)


# ----------------------------------------------------------------------------
# Ratio lookups
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", list(tables.DEVICES))
@pytest.mark.parametrize("ratio", [6.0, 12.0, 18.0, 24.0])
def test_ratio_round_trip(typical, device, ratio):
    table = typical[device]
    density = table.look("id/w", 1.0, 0.9, 0.0, at=("gm/id", ratio))
    vgs = table.vgs_at("id/w", density, 1.0, 0.9, 0.0)
    assert table.look("gm/id", 1.0, 0.9, 0.0, vgs=vgs) == pytest.approx(ratio, rel=0.01)


def test_named_ratios_follow_their_definitions(typical):
    table = typical["nfet_01v8"]
    found = {name: table.look(name, 2.0, 0.9, 0.2, vgs=0.7)
             for name in ("id", "gm", "gds", "cgg", "ft", "vstar", "id/w", "cgg/w", "gm/gds")}
    assert found["ft"] == pytest.approx(found["gm"] / (2 * math.pi * found["cgg"]), rel=1e-9,
                                        abs=0)
    assert found["vstar"] == pytest.approx(2 * found["id"] / found["gm"], rel=1e-9, abs=0)
    assert found["id/w"] == pytest.approx(found["id"] / tables.FINGER_WIDTH, rel=1e-9, abs=0)
    assert found["cgg/w"] == pytest.approx(found["cgg"] / tables.FINGER_WIDTH, rel=1e-9, abs=0)
    assert found["gm/gds"] == pytest.approx(found["gm"] / found["gds"], rel=1e-9, abs=0)


# A comparison without abs=0 passes a capacitance of twice the expected value,
# because pytest.approx adds an absolute 1e-12 to every tolerance.
def test_doubled_capacitance_fails_in_a_copy(pytester):
    source = Path(__file__).read_text()
    start = source.index("def test_named_ratios_follow_their_definitions")
    function = source[start:source.index("\n\n\n", start)]
    expected = 'pytest.approx(found["cgg"] / tables.FINGER_WIDTH'
    assert function.count(expected) == 1
    doubled = function.replace(expected, expected.replace("(", "(2 * ", 1))

    (pytester.path / "build").symlink_to(Path(__file__).resolve().parent.parent / "build")
    chosen = ("-k", "test_named_ratios_follow_their_definitions", "-p", "no:cacheprovider")
    pytester.makepyfile(test_copy=source)
    pytester.runpytest(*chosen).assert_outcomes(passed=1)

    pytester.makepyfile(test_copy=source.replace(function, doubled))
    result = pytester.runpytest(*chosen)
    result.assert_outcomes(failed=1)
    assert 'found["cgg/w"] == pytest.approx(2 * found["cgg"]' in result.stdout.str()


def test_density_rises_with_vgs(typical):
    table = typical["pfet_01v8"]
    _, density = table.curve("id/w", 1.0, 0.9, 0.0)
    assert np.all(np.diff(density) > 0)


def test_local_pchip_matches_the_whole_bin(typical):
    from scipy.interpolate import RegularGridInterpolator

    table = typical["nfet_01v8"]
    generator = np.random.default_rng(3)
    points = [(0.15, 0.0, 0.05), (20, 0.9, 1.8), (4.1, 0.85, 1.77), (0.17999, 0.3, 0.9),
              (0.18, 0.3, 0.9), (7.99, 1.5, 0.05), (8.0, 1.5, 0.05)]
    points += [(generator.uniform(0.15, 20), generator.uniform(0, 0.9),
                generator.uniform(0.05, 1.8)) for _ in range(5)]
    for l, vsb, vds in points:
        start, stop = table._bins[sum(edge <= l for edge in tables.BIN_EDGES)]
        axes = (table._axes[0][start:stop],) + table._axes[1:]
        whole = RegularGridInterpolator(axes, table._stacked[start:stop].astype(float),
                                        method="pchip")
        found = table._across(l, vsb, vds)
        expected = whole([(math.log(l), vsb, vds)])[0]
        assert np.all(np.abs(found - expected) <= 1e-12 * np.minimum(1, np.abs(expected)))


# ----------------------------------------------------------------------------
# Crossing choice, on a table made up here
# ----------------------------------------------------------------------------

def made_up_table(vth_of_vgs):
    grid = {"l": [0.5, 1.0, 2.0, 4.0], "vsb": [0.0, 0.2, 0.4, 0.6],
            "vds": [0.3, 0.6, 0.9, 1.2], "vgs": [round(0.1 * step, 3) for step in range(19)]}
    shape = (4, 4, 4, 19)
    gate = np.broadcast_to(np.array(grid["vgs"]), shape)
    arrays = {name: np.full(shape, 1e-15) for name in tables.QUANTITIES}
    arrays["id"] = 1e-9 * np.exp(gate / 0.1)
    arrays["gm"] = arrays["id"] / 0.1
    arrays["gds"] = arrays["id"] / 10
    arrays["vth"] = vth_of_vgs(gate)
    record = {"finger_width": 1.0, "grid": grid, "bin_edges": []}
    return tables.Table(record, arrays)


@pytest.mark.parametrize("shape, low, high", [
    (lambda vgs: (vgs - 0.9) ** 2, 0.7, 1.1),
    (lambda vgs: 0.2 - (vgs - 0.9) ** 2, 0.7, 1.1),
])
def test_vgs_at_takes_the_highest_crossing(shape, low, high):
    table = made_up_table(shape)
    target = float(shape(np.array(high)))
    assert table.vgs_at("vth", target, 1.0, 0.6, 0.2) == pytest.approx(high, abs=1e-6)
    assert table.vgs_at("vth", target, 1.0, 0.6, 0.2) != pytest.approx(low, abs=1e-3)


def test_vgs_at_finds_an_exact_grid_value():
    table = made_up_table(lambda vgs: vgs)
    assert table.vgs_at("vth", 1.5, 1.0, 0.6, 0.2) == pytest.approx(1.5, abs=1e-9)


# vth takes 0.5 exactly on one grid line and again between two others
@pytest.mark.parametrize("exact, crossing, found", [
    (0.4, 1.25, 1.25),
    (1.5, 0.65, 1.5),
], ids=["exact_below", "exact_above"])
def test_vgs_at_takes_the_higher_of_an_exact_value_and_a_crossing(exact, crossing, found):
    table = made_up_table(lambda vgs: 0.5 + (vgs - exact) * (vgs - crossing))
    assert exact in table.gates
    assert table.vgs_at("vth", 0.5, 1.0, 0.6, 0.2) == pytest.approx(found, abs=0.005)


# ----------------------------------------------------------------------------
# Diffusion and sweep
# ----------------------------------------------------------------------------

# 0.29 um of contacted diffusion: 10 um finger 2.9 um2 and 2 (10 + 0.29) um,
# 3 um finger 0.87 um2 and 2 (3 + 0.29) um
@pytest.mark.parametrize("width, area, perimeter", [(10.0, 2.9, 20.58), (3.0, 0.87, 6.58)])
def test_diffusion_of_a_finger_matches_a_hand_calculation(width, area, perimeter):
    assert tables.diffusion(width) == {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


# A sweep of one length and body bias, read as make tables reads it, against
# the gate currents of an AC run with the same device at the same bias
@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_swept_cgs_and_cgd_match_ac_gate_currents(device, tmp_path, monkeypatch):
    length, vds, gates = 0.5, 0.9, (0.0, 0.3, 0.6, 0.9, 1.2, 1.8)
    monkeypatch.setattr(tables, "LENGTHS", (length,))
    monkeypatch.setattr(tables, "BODY", (0.0,))
    record = tables.expected_record(device, "tt", 27)
    arrays = tables.read_sweep(tables.run_sweep(tables.sweep_deck(record), tmp_path / "sweep"),
                               record)

    model, sign = tables.DEVICES[device]
    template = jinja2.Environment(trim_blocks=True, lstrip_blocks=True,
                                  undefined=jinja2.StrictUndefined).from_string(
        (CASES / "gate_ac.spice.j2").read_text())
    deck = template.render(model=model, sign=sign, header=spice.process_header("tt", 27),
                           width=tables.FINGER_WIDTH, length=length,
                           diffusion=tables.diffusion(tables.FINGER_WIDTH), vds=vds, gates=gates,
                           frequency="1k")
    found = spice.run(deck, tmp_path / "ac")

    drain = tables.DRAIN.index(vds)
    for index, vgs in enumerate(gates):
        gate = tables.GATE.index(vgs)
        for name in ("cgs", "cgd"):
            swept = arrays[name][0, 0, drain, gate]
            measured = found[f"{name}_{index}"][0]
            assert swept == pytest.approx(measured, rel=TOLERANCE["cgg"], abs=0), (name, vgs)


# ----------------------------------------------------------------------------
# Length bins, on a table made up here and against the kit
# ----------------------------------------------------------------------------

BELOW = 1 - tables.BELOW_EDGE


def binned_table(lengths=(0.5, 0.6, 0.7, BELOW, 1.0, 1.5, 2.0, 3.0), edges=(1.0,)):
    """ID of 1/L in each bin, twice as large from the edge on."""
    grid = {"l": list(lengths), "vsb": [0.0, 0.2, 0.4, 0.6], "vds": [0.3, 0.6, 0.9, 1.2],
            "vgs": [round(0.1 * step, 3) for step in range(19)]}
    length = np.array(lengths)[:, None, None, None]
    gate = np.array(grid["vgs"])[None, None, None, :]
    shape = (len(lengths), 4, 4, 19)
    arrays = {name: np.full(shape, 1e-15) for name in tables.QUANTITIES}
    arrays["id"] = np.broadcast_to(binned_current(length, gate, edges), shape).copy()
    arrays["gm"] = arrays["id"] / 0.1
    arrays["gds"] = arrays["id"] / 10
    record = {"finger_width": 1.0, "grid": grid, "bin_edges": list(edges)}
    return tables.Table(record, arrays)


def binned_current(length, vgs, edges=(1.0,)):
    step = 2.0 ** sum(np.asarray(length) >= edge for edge in edges)
    return step * 1e-9 * np.exp(vgs / 0.1) / length


@pytest.mark.parametrize("l", [0.55, 0.8, BELOW, 1.0, 1.2, 2.5])
def test_lookup_takes_the_bin_of_its_length(l):
    table = binned_table()
    expected = binned_current(l, 0.65)
    assert table.look("id", l, 0.6, 0.2, vgs=0.65) == pytest.approx(expected, rel=1e-5, abs=0)


# Between the last length of a bin and the edge, the last length holds
def test_lookup_just_under_an_edge_takes_the_lower_bin():
    table = binned_table()
    found = table.look("id", 1 - tables.BELOW_EDGE / 2, 0.6, 0.2, vgs=0.65)
    assert found == pytest.approx(binned_current(BELOW, 0.65), rel=1e-5, abs=0)
    assert table.look("id", 1.0, 0.6, 0.2, vgs=0.65) / found == pytest.approx(2, rel=1e-4)


@pytest.mark.parametrize("lengths, edges, message", [
    ((0.5, 0.6, 0.7, BELOW, 1.0, 1.5, 2.0), (1.0,), "3 lengths in the bin from 1 um"),
    ((0.5, 0.6, BELOW, 1.0, 1.5, 2.0, 3.0), (1.0,), "3 lengths in the bin below 1 um"),
    ((0.5, 0.6, 0.7, BELOW, 1.01, 1.5, 2.0, 3.0), (1.0,), "no length at the bin edge 1 um"),
    ((0.5, 0.6, 0.7, 1 - 1.1 * tables.BELOW_EDGE, 1.0, 1.5, 2.0, 3.0), (1.0,),
     "no length within 1e-05 um below the bin edge 1 um"),
], ids=["upper_bin_short", "lower_bin_short", "edge_off_grid", "gap_under_edge"])
def test_table_without_both_sides_of_an_edge_is_refused(lengths, edges, message):
    with pytest.raises(tables.TableError, match=message):
        binned_table(lengths, edges)


def kit_bins(device):
    """lmin and lmax in um of each bin of a device that holds the tables' finger."""
    model = tables.DEVICES[device][0]
    text = (spice.combined_models() / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.MULTILINE | re.IGNORECASE)
    assert start, f"no subcircuit {model} in the kit"
    body = text[start.end():text.index(".ends", start.end())]
    bins = []
    for model_text in re.split(r"^\.model\s", body, flags=re.MULTILINE)[1:]:
        limits = {key: float(value) for key, value in re.findall(
            r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)", model_text)}
        assert set(limits) == {"lmin", "lmax", "wmin", "wmax"}, model_text[:200]
        if limits["wmin"] <= tables.FINGER_WIDTH * 1e-6 < limits["wmax"]:
            bins.append((limits["lmin"] * 1e6, limits["lmax"] * 1e6))
    return sorted(bins)


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_grid_holds_both_sides_of_every_bin_edge_of_the_kit(device):
    bins = kit_bins(device)
    assert len(bins) == len(tables.BIN_EDGES) + 1
    for (_, upper), (lower, _) in zip(bins[:-1], bins[1:]):
        assert upper == pytest.approx(lower, rel=1e-9, abs=0)
    assert bins[0][0] == pytest.approx(tables.LENGTHS[0], rel=1e-9, abs=0)
    assert bins[-1][1] >= tables.LENGTHS[-1]
    edges = [lower for lower, _ in bins[1:]]
    assert edges == pytest.approx(list(tables.BIN_EDGES), rel=1e-9, abs=0)
    for edge in tables.BIN_EDGES:
        assert edge in tables.LENGTHS
        assert round(edge - tables.BELOW_EDGE, 9) in tables.LENGTHS


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, l, vds, vsb, vgs", [
    ("id", 25.0, 0.9, 0.0, 0.6),
    ("id", 0.1, 0.9, 0.0, 0.6),
    ("id", 1.0, 0.01, 0.0, 0.6),
    ("id", 1.0, 1.85, 0.0, 0.6),
    ("id", 1.0, 0.9, 1.6, 0.6),
    ("id", 1.0, 0.9, -0.1, 0.6),
    ("id", 1.0, 0.9, 0.0, 1.9),
    ("id", 1.0, 0.9, 0.0, -0.05),
    ("id", 1.0, float("nan"), 0.0, 0.6),
])
def test_point_outside_the_grid_fails(typical, name, l, vds, vsb, vgs):
    with pytest.raises(tables.GridError, match="outside the grid|not a number"):
        typical["nfet_01v8"].look(name, l, vds, vsb, vgs=vgs)


@pytest.mark.parametrize("ratio, value", [("gm/id", 40.0), ("gm/id", 0.5), ("id/w", 1.0)])
def test_ratio_out_of_reach_fails(typical, ratio, value):
    with pytest.raises(tables.RatioError, match="not reached"):
        typical["nfet_01v8"].look("vgs", 1.0, 0.9, 0.0, at=(ratio, value))


def test_unknown_quantity_fails(typical):
    with pytest.raises(tables.TableError, match="unknown quantity"):
        typical["nfet_01v8"].look("gain", 1.0, 0.9, 0.0, vgs=0.6)


def test_lookup_needs_one_of_vgs_and_at(typical):
    with pytest.raises(tables.TableError, match="exactly one"):
        typical["nfet_01v8"].look("id", 1.0, 0.9, 0.0)
    with pytest.raises(tables.TableError, match="exactly one"):
        typical["nfet_01v8"].look("id", 1.0, 0.9, 0.0, vgs=0.6, at=("gm/id", 10))


@pytest.mark.parametrize("device, corner, temperature, message", [
    ("nfet_01v8", "tt", -40, "no table of tt at -40 C"),
    ("nfet_01v8", "ss", 125, "no table of ss at 125 C"),
    ("nfet_01v8", "xx", 27, "unknown process corner"),
    ("nfet_01v8_lvt", "tt", 27, "unknown device"),
])
def test_missing_corner_or_temperature_fails_and_writes_nothing(tmp_path, device, corner,
                                                                temperature, message):
    with pytest.raises(tables.TableError, match=message):
        tables.build(device, corner, temperature, folder=tmp_path)
    with pytest.raises(tables.TableError, match=message):
        tables.load(device, corner, temperature, folder=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_made_up_kit_fails_and_writes_nothing(tmp_path):
    with pytest.raises(tables.TableError, match="no kit nokit"):
        tables.build("nfet_01v8", "tt", 27, folder=tmp_path, kit="nokit")
    assert list(tmp_path.iterdir()) == []


def test_failed_sweep_writes_no_table(tmp_path, monkeypatch):
    broken = "* broken sweep\nvg g 0 0\nxm1 d g 0 0 no_such_device w=1 l=1\n.dc vg 0 1 0.1\n.end\n"
    monkeypatch.setattr(tables, "sweep_deck", lambda record: broken)
    with pytest.raises(tables.TableError):
        tables.build("nfet_01v8", "tt", 27, folder=tmp_path / "tables", work=tmp_path / "run")
    assert not (tmp_path / "tables").exists() or list((tmp_path / "tables").iterdir()) == []


def copy_table(tmp_path, change=None, arrays_change=None):
    source = tables.FOLDER / f"{tables.table_name('nfet_01v8', 'tt', 27)}.npz"
    with np.load(source, allow_pickle=False) as data:
        record = json.loads(str(data["record"]))
        arrays = {name: np.array(data[name]) for name in tables.QUANTITIES}
    if change:
        change(record)
    if arrays_change:
        arrays_change(arrays)
    target = tmp_path / source.name
    with open(target, "wb") as stream:
        np.savez(stream, record=np.array(json.dumps(record)), **arrays)
    return target


def test_copied_table_loads(tmp_path):
    copy_table(tmp_path)
    assert tables.load("nfet_01v8", "tt", 27, folder=tmp_path).width == tables.FINGER_WIDTH


def test_truncated_table_fails(tmp_path):
    path = tmp_path / f"{tables.table_name('nfet_01v8', 'tt', 27)}.npz"
    whole = (tables.FOLDER / path.name).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.load("nfet_01v8", "tt", 27, folder=tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / f"{tables.table_name('nfet_01v8', 'tt', 27)}.npz"
    path.write_bytes(b"this is not a table\n" * 100)
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.load("nfet_01v8", "tt", 27, folder=tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.load("nfet_01v8", "tt", 27, folder=tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda arrays: arrays.pop("gds"), "has no gds"),
    (lambda arrays: arrays.update(gm=arrays["gm"][:, :, :, :10]), "shape"),
    (lambda arrays: arrays["cgg"].__setitem__((0, 0, 0, 0), np.nan), "not finite"),
    (lambda arrays: arrays["id"].__setitem__((0, 0, 0, 0), -1e-9), "must stay positive"),
    (lambda arrays: arrays["id"].__setitem__((20, 3, 18, 40), 0), "holds id of 0, which must"),
    (lambda arrays: arrays["gds"].__setitem__((38, 6, 35, 72), 0), "holds gds of 0, which must"),
])
def test_garbled_arrays_fail(tmp_path, change, message):
    copy_table(tmp_path, arrays_change=change)
    with pytest.raises(tables.TableError, match=message):
        tables.load("nfet_01v8", "tt", 27, folder=tmp_path)


# The error names the table and the quantity that holds the value.
@pytest.mark.parametrize("name, value", [("id", np.nan), ("gmb", np.nan), ("cgs", np.nan),
                                         ("vth", np.nan), ("css", np.inf), ("gm", -np.inf)])
def test_table_with_a_value_that_is_not_finite_fails(tmp_path, name, value):
    path = copy_table(tmp_path, arrays_change=lambda arrays: arrays[name].__setitem__(
        (20, 3, 18, 40), value))
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8", "tt", 27, folder=tmp_path)
    assert type(error.value) is tables.TableError
    assert str(error.value) == f"table {path} holds a value of {name} that is not finite"


@pytest.mark.parametrize("change", [
    lambda record: record.update(finger_width=1.0),
    lambda record: record.update(temperature=-40),
    lambda record: record.update(corner="ss"),
    lambda record: record.update(device="sky130_fd_pr__pfet_01v8"),
    lambda record: record["grid"]["l"].__setitem__(0, 0.16),
    lambda record: record["models"][4].__setitem__(1, record["models"][4][1] + 1),
    lambda record: record["models"][0].__setitem__(0, "/elsewhere/parameters_fet_tt.spice"),
    lambda record: record.update(format=tables.FORMAT + 1),
    lambda record: record.update(bin_edges=record["bin_edges"][1:]),
    lambda record: record.update(builder="0" * 64),
    lambda record: record.pop("builder"),
], ids=["width", "temperature", "corner", "device", "grid", "model_time", "model_path", "format",
        "bin_edges", "builder", "no_builder"])
def test_record_that_does_not_match_is_refused(tmp_path, change):
    copy_table(tmp_path, change=change)
    with pytest.raises(tables.TableError, match="was built for.*rebuild it with make tables"):
        tables.load("nfet_01v8", "tt", 27, folder=tmp_path)
    assert not tables.up_to_date("nfet_01v8", "tt", 27, folder=tmp_path)


def test_other_finger_width_is_refused():
    with pytest.raises(tables.TableError, match="was built for finger_width"):
        tables.load("nfet_01v8", "tt", 27, width=1.0)


# ----------------------------------------------------------------------------
# Builder code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tables.py", "spice.py", "templates/sweep.spice.j2"])
def test_change_in_a_builder_file_makes_the_tables_stale(tmp_path, monkeypatch, name):
    copy_table(tmp_path)
    root = sources.copy_package(tmp_path / "package", monkeypatch)
    assert tables.up_to_date("nfet_01v8", "tt", 27, folder=tmp_path)

    sources.change(root / name)
    assert not tables.up_to_date("nfet_01v8", "tt", 27, folder=tmp_path)
    with pytest.raises(tables.TableError, match="was built for builder code [0-9a-f]{12}, "
                                                "asked for the present code [0-9a-f]{12}; rebuild"):
        tables.load("nfet_01v8", "tt", 27, folder=tmp_path)


def test_builder_digest_reads_every_byte(tmp_path):
    names = ("first.py", "templates/second.j2")
    (tmp_path / "templates").mkdir()
    (tmp_path / "first.py").write_text("x = 1\n")
    (tmp_path / "templates" / "second.j2").write_text("{{ x }}\n")
    digest = tables.builder_digest(names, tmp_path)
    assert len(digest) == 64 and digest == tables.builder_digest(names, tmp_path)

    (tmp_path / "first.py").write_text("x = 2\n")
    changed = tables.builder_digest(names, tmp_path)
    (tmp_path / "first.py").write_text("x = 1\n")
    assert changed != digest and tables.builder_digest(names, tmp_path) == digest
    assert tables.builder_digest(names[::-1], tmp_path) != digest


def test_missing_builder_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="cannot read .*nofile.py, which builds a record"):
        tables.builder_digest(("nofile.py",), tmp_path)


# ----------------------------------------------------------------------------
# Command line and charts
# ----------------------------------------------------------------------------

def test_command_reports_progress(tmp_path):
    result = subprocess.run([sys.executable, "-m", "swegm", "tables", "--folder",
                             str(tables.FOLDER)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"{len(tables.every_table())} of {len(tables.every_table())} current" in result.stdout


def test_command_without_the_kit_fails_in_one_line(tmp_path):
    folder = tmp_path / "tables"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "swegm", "tables", "--folder", str(folder)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        f"swegm tables: no kit sky130A under PDK_ROOT ({tmp_path})"]
    assert not folder.exists()


def test_command_refuses_zero_jobs(tmp_path):
    result = subprocess.run([sys.executable, "-m", "swegm", "tables", "--folder",
                             str(tmp_path), "-j", "0"], capture_output=True, text=True)
    assert result.returncode != 0 and "--jobs" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_charts_are_written(tmp_path):
    from swegm import charts

    written = charts.write_all(tables.FOLDER, tmp_path)
    assert len(written) == 3 * len(tables.DEVICES)
    for path in written:
        assert path.suffix == ".svg" and "<svg" in path.read_text()[:2000]


def test_every_corner_of_the_specification_has_a_table():
    from swegm import spice

    held = set((corner, temperature) for _, corner, temperature in tables.every_table())
    for process, _, temperature, _, _ in spice.CORNERS.values():
        assert (process, temperature) in held
    crossings = {("ff", 85), ("sf", -40), ("sf", 85), ("fs", -40), ("fs", 85)}
    assert crossings <= held
