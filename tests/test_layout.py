# ----------------------------------------------------------------------------
# test_layout.py: schematic reader, placement and end dummies of the writer
# ----------------------------------------------------------------------------

from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from swegm.layout import netlist, sh_ota
from swegm.layout.blocks import Block, check_dummies
from swegm.layout.devices import LayoutError, Resistor

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "layout_small.spice"
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"
MATCHED = ["fold_top", "fold_bottom", "pcas", "ncas",
           "mirror_top", "mirror_bottom", "pair_top", "pair_bottom"]
DEVICE = "xn1  out  in   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  nf=2"


def write(folder, *body):
    path = folder / "damaged.spice"
    path.write_text("\n".join(["* damaged copy", ".subckt small vdd vss in out",
                               *body, ".ends small", ""]))
    return path


# ----------------------------------------------------------------------------
# Good netlist
# ----------------------------------------------------------------------------

def test_reads_the_named_subcircuit():
    circuit = netlist.read(SMALL, "small")

    assert circuit.name == "small"
    assert circuit.ports == ["vdd", "vss", "in", "out"]
    assert list(circuit.devices) == ["xn1", "xp1", "xr1"]


def test_reads_nets_and_sizes():
    devices = netlist.read(SMALL, "small").devices

    nmos = devices["xn1"]
    assert nmos.kind == "nfet"
    assert nmos.nets == {"d": "out", "g": "in", "s": "vss", "b": "vss"}
    assert nmos.params == {"w": 8.0, "l": 0.5, "nf": 2.0}
    assert nmos.fingers == 2
    assert nmos.line == 11


def test_joins_continuation_and_lowers_case():
    pmos = netlist.read(SMALL, "small").devices["xp1"]

    assert pmos.model == "sky130_fd_pr__pfet_01v8"
    assert pmos.nets == {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}
    assert pmos.params == {"w": 4.0, "l": 0.5, "nf": 1.0}


def test_gives_the_resistor_its_model_width():
    resistor = netlist.read(SMALL, "small").devices["xr1"]

    assert resistor.kind == "res"
    assert resistor.nets == {"p": "out", "n": "vss", "b": "vss"}
    assert resistor.params == {"w": 0.35, "l": 10.0}


def test_reads_the_committed_ota():
    circuit = netlist.read(OTA, "sh_ota")

    assert circuit.ports == ["vdd", "vss", "inp", "inn", "out"]
    assert {"xm1", "xm2", "xmf1", "xmf2", "xmv1", "xrva"} <= set(circuit.devices)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

def test_fails_on_missing_file(tmp_path):
    missing = tmp_path / "no_such.spice"
    with pytest.raises(netlist.NetlistError, match="no_such.spice: no such netlist"):
        netlist.read(missing, "small")


def test_fails_on_missing_subcircuit():
    with pytest.raises(netlist.NetlistError, match="no .subckt absent"):
        netlist.read(SMALL, "absent")


def test_fails_on_garbled_line():
    with pytest.raises(netlist.NetlistError, match=r"layout_garbled.spice:6: xn1: .*l="):
        netlist.read(CASES / "layout_garbled.spice", "small")


@pytest.mark.parametrize("line, message", [
    ("xn1 out in vss sky130_fd_pr__nfet_01v8 w=8 l=0.5", "takes 4 nets, not 3"),
    ("xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=8u l=0.5", "w=8u is not a plain number"),
    ("xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1.5", "nf=1.5 is not a whole"),
    ("xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2", "m is not drawn"),
    ("xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=8", "l is missing"),
    ("xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 extra", "follows the parameters"),
    ("xn1 out in vss vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9", "is not drawn by this writer"),
    ("rload out vss 10k", "not a kit subcircuit instance"),
    (f"{DEVICE}\n{DEVICE}", "xn1 is named twice"),
])
def test_fails_on_damaged_device(tmp_path, line, message):
    path = write(tmp_path, line)
    with pytest.raises(netlist.NetlistError, match=rf"damaged.spice:\d+: .*{message}"):
        netlist.read(path, "small")


def test_fails_on_unclosed_subcircuit(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(f".subckt small vdd vss in out\n{DEVICE}\n")
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.read(path, "small")


# ----------------------------------------------------------------------------
# Placement of the OTA
# ----------------------------------------------------------------------------

def build(circuit=None):
    return sh_ota.build(circuit or netlist.read(OTA, "sh_ota"))


def test_ota_places_every_finger_once():
    circuit = netlist.read(OTA, "sh_ota")
    drawing, _ = build(circuit)

    placed = Counter(element.device for element, *_ in drawing.instances if element.device)
    wanted = {name: 1 if device.kind == "res" else device.fingers
              for name, device in circuit.devices.items()}
    assert placed == wanted
    names = [name for _, name, *_ in drawing.instances]
    assert len(names) == len(set(names))


def test_reference_mirror_is_interleaved():
    drawing, _ = build()
    order = [element.device for element, *_ in drawing.instances
             if element.device in ("xmv3", "xmv4")]

    assert order == ["xmv3", "xmv4", "xmv4", "xmv3"] * 4


def test_fails_on_device_left_out():
    circuit = netlist.read(OTA, "sh_ota")
    circuit.devices["xsv4"] = replace(circuit.devices["xsv3"], name="xsv4")
    with pytest.raises(LayoutError, match="the floorplan does not place xsv4$"):
        build(circuit)


def test_fails_on_unequal_reference_mirror():
    circuit = netlist.read(OTA, "sh_ota")
    circuit.devices["xmv4"].params["l"] = 1.0
    with pytest.raises(LayoutError, match="xmv3 and xmv4 must have equal w, l and nf"):
        build(circuit)


# ----------------------------------------------------------------------------
# End dummies of the matched rows
# ----------------------------------------------------------------------------


def rows():
    return {block.name: block for block in build()[1].matched}


def test_ota_rows_end_in_dummies():
    drawing, summary = build()
    check_dummies(summary.matched, sh_ota.RAILS)

    assert [block.name for block in summary.matched] == MATCHED
    dummies = [element for element, *_ in drawing.instances if not element.device]
    ends = [block.elements[index] for block in summary.matched for index in (0, -1)]
    assert len(dummies) == 2 * len(MATCHED)
    assert {id(dummy) for dummy in dummies} == {id(end) for end in ends}


def test_ota_dummies_sit_on_the_rails():
    for block in build()[1].matched:
        rail = "vdd" if block.kind == "pfet" else "vss"
        for dummy in (block.elements[0], block.elements[-1]):
            assert (dummy.left, dummy.gate, dummy.right) == (rail, rail, rail)


def test_build_runs_the_dummy_check(monkeypatch):
    drawn = sh_ota.row
    monkeypatch.setattr(sh_ota, "row", lambda *arguments: drawn(*arguments)[:-1])
    with pytest.raises(LayoutError, match="row fold_top has no dummy at its right end"):
        build()


def test_fails_without_left_dummy():
    matched = rows()
    matched["pcas"].elements.pop(0)
    with pytest.raises(LayoutError, match="row pcas has no dummy at its left end, xmc1_0 "):
        check_dummies(list(matched.values()), sh_ota.RAILS)


def test_fails_without_right_dummy():
    matched = rows()
    matched["mirror_bottom"].elements.pop()
    with pytest.raises(LayoutError, match="row mirror_bottom has no dummy at its right end"):
        check_dummies(list(matched.values()), sh_ota.RAILS)


def test_fails_on_dummy_gate_on_a_signal():
    matched = rows()
    matched["ncas"].elements[0].gate = "bn2"
    with pytest.raises(LayoutError, match="ncas: left dummy has its gate on bn2, not on vss"):
        check_dummies(list(matched.values()), sh_ota.RAILS)


def test_fails_on_dummy_on_the_other_rail():
    matched = rows()
    dummy = matched["fold_bottom"].elements[-1]
    dummy.left = dummy.gate = dummy.right = "vss"
    with pytest.raises(LayoutError,
                       match="fold_bottom: right dummy has its left contact on vss, not on vdd"):
        check_dummies(list(matched.values()), sh_ota.RAILS)


def test_fails_on_row_of_dummies_only():
    matched = rows()
    elements = matched["pair_top"].elements
    elements[1:-1] = []
    with pytest.raises(LayoutError, match="row pair_top holds dummies only"):
        check_dummies(list(matched.values()), sh_ota.RAILS)


def test_fails_on_no_rows():
    with pytest.raises(LayoutError, match="no matched rows"):
        check_dummies([], sh_ota.RAILS)


def test_fails_on_resistor_block():
    block = Block("res", [Resistor(350, 72000, "rv2", "vss", "xrvc")])
    with pytest.raises(LayoutError, match="block res is not a row of fingers"):
        check_dummies([block], sh_ota.RAILS)
