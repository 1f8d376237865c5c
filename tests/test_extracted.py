# ----------------------------------------------------------------------------
# test_extracted.py: reader, scaling and readouts of the extracted sh_ota
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from swegm import bias_study, extracted, passives

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "extracted_small.spice"
SCHEMATIC = CASES / "extracted_schematic.spice"
ROWS = CASES / "startup_rows.toml"


@pytest.fixture(scope="module")
def record():
    return passives.load()


def edited(source, old, new, target):
    text = source.read_text()
    assert old in text, f"{old!r} not in {source}"
    target.write_text(text.replace(old, new, 1))
    return target


def names(fingers):
    return sorted(finger.name for finger in fingers)


# ----------------------------------------------------------------------------
# Reader and branches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("node, name", [
    ("tail__a_n8878_n25016t16", "tail"),
    ("vss__label1xt44", "vss"),
    ("VSS", "vss"),
    ("net_n38_08_n216_71", "net_n38_08_n216_71"),
    ("net_n38_08_n216_71__a_n7616_n43342t0", "net_n38_08_n216_71"),
])
def test_split_nodes_join_their_net(node, name):
    assert extracted.net(node) == name


def test_branches_are_found_by_nets_either_way_round():
    found = extracted.branches(extracted.read(SMALL), extracted.read(SCHEMATIC))
    assert {name: names(fingers) for name, fingers in found.items()} == {
        "tail": ["x0", "x1"], "mirror": ["x2", "x3"], "core": ["x4", "x5"],
        "reference": ["x6"]}
    assert [finger.width for finger in found["core"]] == [10, 10]


def test_netlist_with_no_tail_fails():
    devices = extracted.read(CASES / "extracted_no_tail.spice")
    with pytest.raises(extracted.ExtractedError, match="has no tail"):
        extracted.branches(devices, extracted.read(SCHEMATIC))


def test_extra_tail_finger_fails(tmp_path):
    finger = ("X11 tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8\n"
              "X0 tail__a_1t0")
    path = edited(SMALL, "X0 tail__a_1t0", finger, tmp_path / "extra.spice")
    with pytest.raises(extracted.ExtractedError, match="3 fingers of tail .* schematic 2"):
        extracted.branches(extracted.read(path), extracted.read(SCHEMATIC))


def test_narrow_tail_finger_fails(tmp_path):
    path = edited(SMALL, "ps=8.58 w=4 l=8", "ps=8.58 w=3.99 l=8", tmp_path / "narrow.spice")
    with pytest.raises(extracted.ExtractedError, match="7.99 um wide"):
        extracted.branches(extracted.read(path), extracted.read(SCHEMATIC))


def test_tail_finger_of_another_length_fails(tmp_path):
    path = edited(SMALL, "ps=8.58 w=4 l=8", "ps=8.58 w=4 l=4", tmp_path / "short.spice")
    with pytest.raises(extracted.ExtractedError, match="model or length"):
        extracted.branches(extracted.read(path), extracted.read(SCHEMATIC))


def test_garbled_length_fails(record, tmp_path):
    garbled = CASES / "extracted_garbled_length.spice"
    with pytest.raises(extracted.ExtractedError, match="l=7x2 is not a plain number"):
        extracted.read(garbled)
    with pytest.raises(extracted.ExtractedError, match="l=7x2"):
        extracted.scaled(garbled, "slow_cold", record, tmp_path / "scaled.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 tail vss 1.5e-15", "V1 tail 0 1", "cannot read V1"),
    ("Rw1 tail tail__a_1t1 13.25", "Rw1 tail tail__a_1t1", "is not a wire"),
    ("Rw1 tail tail__a_1t1 13.25", "Rw1 tail tail__a_1t1 13.25x", "is not a wire"),
    (".ends sh_ota", "", "no complete .subckt"),
    (".subckt sh_ota", ".subckt other", "defines no sh_ota"),
])
def test_unread_netlist_fails(tmp_path, old, new, message):
    path = edited(SMALL, old, new, tmp_path / "bad.spice")
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no such netlist"):
        extracted.read(tmp_path / "sh_ota.spice")


# ----------------------------------------------------------------------------
# Coefficient view
# ----------------------------------------------------------------------------

def test_resistors_are_scaled_at_a_known_point(record, tmp_path):
    path = extracted.scaled(SMALL, "slow_cold", record, tmp_path / "scaled.spice")
    found = bias_study.resistor_lengths(path.read_text())
    assert len(found) == 2
    for drawn, length in zip((72, 60), found):
        assert abs(length / record.scaled_length(drawn, "high", -40) - 1) < 2e-6
        assert length > drawn

        # as ngspice simulates the new length, it gives what the kit declares for the old
        assert abs(record.simulated(length, "high", -40)
                   / record.declared(drawn, "high", -40) - 1) < 2e-6

    # the rest of the netlist is left as it was
    before = [line for line in SMALL.read_text().splitlines() if "res_xhigh" not in line]
    after = [line for line in path.read_text().splitlines() if "res_xhigh" not in line]
    assert before == after


def test_resistor_the_pattern_misses_fails(record, tmp_path):
    path = edited(SMALL, "res_xhigh_po_0p35 l=60", "res_xhigh_po_0p35 w=0.35 l=60",
                  tmp_path / "reordered.spice")
    with pytest.raises(extracted.ExtractedError, match="2 resistors, 1 of them scaled"):
        extracted.scaled(path, "slow_cold", record, tmp_path / "scaled.spice")


def test_resistor_scaled_to_another_length_fails(record, tmp_path, monkeypatch):
    monkeypatch.setattr(bias_study, "scale_resistors", lambda text, corner, record: text)
    with pytest.raises(extracted.ExtractedError, match="of 72 um became 72 um"):
        extracted.scaled(SMALL, "slow_cold", record, tmp_path / "scaled.spice")


def test_scaling_at_an_unknown_corner_fails(record, tmp_path):
    with pytest.raises(extracted.ExtractedError, match="unknown corner"):
        extracted.scaled(SMALL, "slow", record, tmp_path / "scaled.spice")


def test_netlist_with_no_resistor_fails(record, tmp_path):
    text = "".join(line + "\n" for line in SMALL.read_text().splitlines()
                   if "res_xhigh" not in line)
    path = tmp_path / "no_resistor.spice"
    path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match="holds no"):
        extracted.scaled(path, "tt", record, tmp_path / "scaled.spice")


# ----------------------------------------------------------------------------
# Deck and branch currents
# ----------------------------------------------------------------------------

def test_deck_probes_every_finger():
    fingers = extracted.branches(extracted.read(SMALL), extracted.read(SCHEMATIC))
    deck = extracted.operating_deck(fingers, reference=1.25)
    assert deck.startswith("* extracted_bias:")
    assert "vr    vr   0     1.25" in deck
    assert "@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]" in deck
    assert "@m.xdut.x4.msky130_fd_pr__pfet_01v8[id]" in deck
    assert deck.count('echo "id_ua_') == 7


def test_branch_current_sums_magnitudes():
    fingers = extracted.branches(extracted.read(SMALL), extracted.read(SCHEMATIC))["tail"]
    found = {"id_ua_x0": [0.75], "id_ua_x1": [-0.5]}
    assert extracted.branch_current(found, fingers) == pytest.approx(1.25, rel=1e-12, abs=0)


@pytest.mark.parametrize("found", [
    {"id_ua_x0": [0.75]},
    {"id_ua_x0": [0.75], "id_ua_x1": []},
    {"id_ua_x0": [0.75], "id_ua_x1": [0.5, 0.5]},
    {"id_ua_x0": [0.75], "id_ua_x1": [math.nan]},
])
def test_missing_or_garbled_finger_current_fails(found):
    fingers = extracted.branches(extracted.read(SMALL), extracted.read(SCHEMATIC))["tail"]
    with pytest.raises(extracted.ExtractedError, match="x1"):
        extracted.branch_current(found, fingers)


def test_branch_of_no_finger_fails():
    with pytest.raises(extracted.ExtractedError, match="one finger"):
        extracted.branch_current({"id_ua_x0": [1.0]}, [])


# ----------------------------------------------------------------------------
# Start-up readouts
# ----------------------------------------------------------------------------

def test_startup_figures_follow_the_printed_order():
    assert extracted.startup({"tail_ua": [1.25, 1.63]}) == {10: 1.25, 100: 1.63}


def bench_ramps(text):
    """Ramp in us and read time in us of each tail_ua the bench prints, in order."""
    ramps = {name: float(end) for name, end in
             re.findall(r"^(v\w+)\s+\w+\s+0\s+pwl\(0 0 ([\d.]+)u \{vdd\}\)", text, re.M)}
    outputs = {node: supply for supply, node in
               re.findall(r"^x\w+\s+(\w+)\s+0\s+\w+\s+\w+\s+(\w+)\s+sh_ota$", text, re.M)}
    probes = {source.lower(): node for source, node in
              re.findall(r"^(v\w+)\s+(\w+)\s+\w+\s+0$", text, re.M)}
    reads = {name: (source, float(time)) for name, source, time in
             re.findall(r"^meas tran (\w+) find i\((\w+)\) at=([\d.]+)u$", text, re.M)}
    scaled = dict(re.findall(r"^let (\w+) = 1e6 \* (\w+)$", text, re.M))
    found = []
    for name in re.findall(r'^echo "tail_ua = \$&(\w+)"$', text, re.M):
        source, time = reads[scaled[name]]
        found.append((ramps[outputs[probes[source]]], time))
    return found


def test_ramps_follow_the_order_the_bench_prints():
    found = bench_ramps(extracted.STARTUP.read_text())
    assert found == [(ramp, ramp + 20) for ramp in extracted.RAMPS_US]


def test_bench_with_its_reads_swapped_is_seen():
    text = extracted.STARTUP.read_text()
    swapped = text.replace('"tail_ua = $&fast_ua"', '"tail_ua = $&first"').replace(
        '"tail_ua = $&slow_ua"', '"tail_ua = $&fast_ua"').replace(
        '"tail_ua = $&first"', '"tail_ua = $&slow_ua"')
    assert swapped != text
    assert bench_ramps(swapped) == [(100, 120), (10, 30)]


@pytest.mark.parametrize("values", [[], [1.25], [1.25, 1.63, 1.7], [1.25, math.inf]])
def test_missing_or_garbled_startup_fails(values):
    with pytest.raises(extracted.ExtractedError):
        extracted.startup({"tail_ua": values})


@pytest.mark.parametrize("figures, expected", [
    ({10: 0.79, 100: 1.63}, (10, 0.79)),
    ({10: 1.63, 100: 0.79}, (100, 0.79)),
])
def test_least_figure_in_both_orders(figures, expected):
    assert extracted.least(figures) == expected


@pytest.mark.parametrize("figures", [{}, {10: 1.2, 100: math.nan}, {10: "1.2"}])
def test_least_of_bad_figures_fails(figures):
    with pytest.raises(extracted.ExtractedError, match="no least"):
        extracted.least(figures)


def test_startup_minimum_is_read():
    assert extracted.startup_minimum(ROWS) == 0.75


@pytest.mark.parametrize("old, new, message", [
    ('name   = "ota_startup"', 'name   = "ota_start"', "0 rows"),
    ('min    = 0.75', 'min    = "0.75"', "no minimum"),
    ('unit   = "uA"', 'unit   = "mA"', "no minimum"),
    ('[[spec]]', '[[spec]', "not TOML"),
])
def test_bad_startup_row_fails(tmp_path, old, new, message):
    path = edited(ROWS, old, new, tmp_path / "rows.toml")
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.startup_minimum(path)


def test_two_startup_rows_fail(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(ROWS.read_text() * 2)
    with pytest.raises(extracted.ExtractedError, match="2 rows"):
        extracted.startup_minimum(path)


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def layout_root(tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "sh_ota.gds").write_bytes(b"")
    return tmp_path


def test_extraction_without_a_layout_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no layout"):
        extracted.extract(tmp_path)


def test_extraction_without_the_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(extracted.ExtractedError, match="signoff is not on PATH"):
        extracted.extract(layout_root(tmp_path))


def test_extraction_that_fails_is_reported(tmp_path):
    assert shutil.which("false")
    with pytest.raises(extracted.ExtractedError, match="exited 1"):
        extracted.extract(layout_root(tmp_path), command=("false",))


def test_extraction_that_writes_no_netlist_fails(tmp_path):
    root = layout_root(tmp_path)
    stale = root / "build" / "extracted" / "sh_ota.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(SMALL.read_text())
    assert shutil.which("true")
    with pytest.raises(extracted.ExtractedError, match="wrote no"):
        extracted.extract(root, command=("true",))
    assert not stale.exists()
    assert os.listdir(stale.parent) == []
