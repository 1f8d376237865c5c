# ----------------------------------------------------------------------------
# test_layout.py: schematic reader of the layout writer
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from swegm.layout import netlist

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "layout_small.spice"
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
    root = Path(__file__).resolve().parent.parent
    circuit = netlist.read(root / "design" / "sh_ota" / "sh_ota.spice", "sh_ota")

    assert circuit.ports == ["vdd", "vss", "inp", "inn", "out"]
    assert {"xm1", "xm2", "xmf1", "xmf2", "xrb"} <= set(circuit.devices)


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
