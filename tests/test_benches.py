# ----------------------------------------------------------------------------
# test_benches.py: bench measurements against known models
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from swegm import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"


def run_bench(name, cells, folder, corner="tt"):
    return spice.run_file(ROOT / "benches" / f"{name}.spice", cells, corner, folder)


# ----------------------------------------------------------------------------
# ota bench on linear models
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model, gain, offset", [
    ("fake_ota_gain1000.spice", 1000, 0.5),
    ("fake_ota_gain2000.spice", 2000, -0.3),
])
def test_ota_bench_reads_known_gain(tmp_path, model, gain, offset):
    found = run_bench("ota", [CASES / model], tmp_path)

    assert len(found["gain_db"]) == 3
    for value in found["gain_db"]:
        assert value == pytest.approx(20 * math.log10(gain), abs=0.05)

    # unity gain leaves vos * A / (1 + A) at the output
    assert found["offset_mv"] == [pytest.approx(offset * gain / (1 + gain), abs=2e-3)]


def test_ota_bench_reads_supply_current(tmp_path):
    # 1.8 V across the model's 1 Mohm
    found = run_bench("ota", [CASES / "fake_ota_gain1000.spice"], tmp_path)
    assert found["idd_ua"] == [pytest.approx(1.8, rel=1e-3)]


def test_ota_bench_refuses_inverted_ota(tmp_path):
    # Exchanged inputs still settle at DC, but the output moves against inp.
    with pytest.raises(spice.SpiceError, match="against inp"):
        run_bench("ota", [CASES / "fake_ota_swapped.spice"], tmp_path)


def test_ota_bench_fails_without_cell(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing cell"):
        run_bench("ota", [CASES / "no_such_ota.spice"], tmp_path)


def test_ota_bench_fails_on_garbled_cell(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt sh_ota vdd vss inp inn out\nrbad out\n.ends sh_ota\n")
    with pytest.raises(spice.SpiceError):
        run_bench("ota", [garbled], tmp_path / "run")


# ----------------------------------------------------------------------------
# startup bench on behavioural models
# ----------------------------------------------------------------------------

def test_startup_bench_reads_tail_current(tmp_path):
    # The model's supply passes 1.5 V at 8.33 us on the 10 us ramp and at
    # 83.3 us on the 100 us ramp, and its tail reads 0.1 uA for each
    # microsecond after the next 15 us, so reads 20 us after each ramp ends
    # give 0.667 and 2.167 uA.
    found = run_bench("startup", [CASES / "fake_ota_tail.spice"], tmp_path)
    assert found["tail_ua"] == [pytest.approx(0.1 * (30 - 15 - 10 * 1.5 / 1.8), abs=0.01),
                                pytest.approx(0.1 * (120 - 15 - 100 * 1.5 / 1.8), abs=0.01)]


def test_startup_bench_reads_zero_for_dead_bias(tmp_path):
    found = run_bench("startup", [CASES / "fake_ota_dead.spice"], tmp_path)
    assert len(found["tail_ua"]) == 2
    assert all(abs(value) < 0.01 for value in found["tail_ua"])


# ----------------------------------------------------------------------------
# Gain of sh_ota, AC bench against DC transfer slope
# ----------------------------------------------------------------------------

def dc_slope_gains(folder, levels=(0.4, 0.9, 1.4)):
    spice.run_file(CASES / "ota_dc_slope.spice", [OTA], "tt", folder)
    table = numpy.loadtxt(folder / "slope.txt")
    vin, vout = table[:, 0], table[:, 1]
    slope = numpy.gradient(vout, vin)
    gains = []
    for level in levels:
        if not vout.min() < level < vout.max():
            raise AssertionError(f"DC sweep never reaches {level} V")
        index = int(numpy.argmin(abs(vout - level)))
        gains.append(20 * math.log10(abs(slope[index])))
    return gains


def test_ota_gain_matches_dc_slope(tmp_path):
    bench = run_bench("ota", [OTA], tmp_path / "bench")["gain_db"]
    slope = dc_slope_gains(tmp_path / "slope")
    for ac_db, dc_db in zip(bench, slope):
        assert ac_db == pytest.approx(dc_db, abs=1.0)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing deck"):
        spice.run_file(CASES / "no_such_bench.spice", [OTA], "tt", tmp_path)
