# ----------------------------------------------------------------------------
# test_loadcheck.py: schematic load check of the Makefile
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from swegm import loadcheck, spice

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"
TIES = ["vdd:vdd", "vss:vss", "inp:inp", "inn:out", "out:out"]


def write(folder, body):
    path = folder / "cell.spice"
    path.write_text(f".subckt cell vdd vss inp inn out\n{body}\n.ends cell\n")
    return path


# The load check once ran without the kit's HSPICE-compatible settings and
# read 4.88 uA where every bench reads 4.70 uA.
def test_make_agrees_with_the_benches(tmp_path):
    check = ROOT / "build" / "netlist" / "sh_ota.check"
    result = subprocess.run(["make", "-s", "-o", "build/venv/.stamp", str(check.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    bench = spice.run_file(ROOT / "tests" / "cases" / "ota_currents.spice", [OTA], "tt", tmp_path)
    assert float(check.read_text()) == pytest.approx(bench["idd_ua"][0], rel=1e-3)


def test_reads_linear_model(tmp_path):
    # 1.8 V across 1 Mohm
    cell = write(tmp_path, "rsup vdd vss 1meg\nrout out vss 1meg\nrin inp inn 1meg")
    assert loadcheck.check(cell, "cell", TIES, tmp_path / "run") == pytest.approx(1.8, rel=1e-3)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

def test_port_without_tie_fails():
    with pytest.raises(loadcheck.LoadError, match="port inn has no load-check connection"):
        loadcheck.bench(OTA, "sh_ota", [tie for tie in TIES if not tie.startswith("inn")])


@pytest.mark.parametrize("tie", ["inn", "inn:", ":out"])
def test_garbled_tie_fails(tie):
    with pytest.raises(loadcheck.LoadError, match="is not PORT:NODE"):
        loadcheck.bench(OTA, "sh_ota", TIES[:3] + [tie, "out:out"])


def test_reads_ports_on_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell vdd vss\n+ inp inn\n+ out\nrsup vdd vss 1meg\n.ends cell\n")
    assert loadcheck.ports(path, "cell") == ["vdd", "vss", "inp", "inn", "out"]


def test_missing_subcircuit_fails():
    with pytest.raises(loadcheck.LoadError, match="has no .subckt absent"):
        loadcheck.bench(OTA, "absent", TIES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(loadcheck.LoadError, match="no schematic"):
        loadcheck.check(tmp_path / "no_such.spice", "cell", TIES, tmp_path)


def test_garbled_cell_fails(tmp_path):
    cell = write(tmp_path, "rbad out")
    assert loadcheck.main([str(cell), *TIES, "--folder", str(tmp_path / "run")]) == 1


def test_troubles_in_the_log():
    log = "\n".join(["Note: Dynamic gmin stepping completed",
                     "Warning: Dynamic gmin stepping failed",
                     "doAnalyses: Error in op",
                     "Note: errors are checked",
                     "op simulation(s) aborted"])
    assert loadcheck.troubles(log) == ["Warning: Dynamic gmin stepping failed",
                                       "doAnalyses: Error in op",
                                       "op simulation(s) aborted"]
    assert loadcheck.troubles("Note: Dynamic gmin stepping completed") == []
