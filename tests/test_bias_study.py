# ----------------------------------------------------------------------------
# test_bias_study.py: readouts, cells and decks of the bias study
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import jinja2
import pytest

from swegm import bias_study, passives, spice

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
DRAWN = bias_study.OTA.read_text()


@pytest.fixture(scope="module")
def record():
    return passives.load()


def printout(name):
    return spice.figures((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_drawn_bias_is_split_from_the_core():
    bias, core = bias_study.split_ota(DRAWN)
    assert [line.split()[0] for line in bias] == list(bias_study.DRAWN_BIAS)
    assert {line.split()[0] for line in core} == {
        "xmt", "xm1", "xm2", "xmf1", "xmf2", "xmc1", "xmc2",
        "xmnc1", "xmnc2", "xmm1a", "xmm1b", "xmm2a", "xmm2b"}

    # nets of the bias other than its ports stay inside the cell
    inner = {net for line in bias for net in line.split()[1:4]} - set(bias_study.PORTS.split())
    assert not {net for line in core for net in line.split()[1:5]} & inner


@pytest.mark.parametrize("change", ["missing", "twice"])
def test_split_of_a_changed_ota_fails(change):
    line = next(line for line in DRAWN.splitlines() if line.startswith("xrvb "))
    text = DRAWN.replace(line, "" if change == "missing" else f"{line}\n{line}")
    with pytest.raises(bias_study.StudyError, match="instances xrvb"):
        bias_study.split_ota(text)


def test_copy_probes_the_tail_and_takes_the_cell():
    copy = bias_study.ota_copy(DRAWN, "bias_wide")
    assert "xbias vddb vss nb pb bp2 bn2 bias_wide" in copy
    assert "vprobe tail tailx 0" in copy
    assert re.search(r"^xmt\s+tailx\s+nb\s+vss", copy, re.MULTILINE)
    assert not re.search(r"^xon\s", copy, re.MULTILINE)


@pytest.mark.parametrize("kind", bias_study.TYPES)
def test_cells_hold_only_kit_devices(kind):
    text = bias_study.cell_text(kind)
    body = [line for line in text.splitlines()
            if line.strip() and not line.startswith("*") and not line.startswith(".")]
    models = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", passives.RESISTOR}
    assert body
    for line in body:
        assert line[0].lower() == "x", line
        assert models & set(line.split()), line
        assert not re.search(r"\bm\s*=", line), line
    assert f".subckt bias_{kind} {bias_study.PORTS}" in text


def test_resistors_are_scaled_to_the_coefficient(record):
    text = bias_study.cell_text("cgm")
    drawn = bias_study.resistor_lengths(text)
    scaled = bias_study.resistor_lengths(bias_study.scale_resistors(text, "slow_cold", record))
    assert drawn == [38, 60, 80]
    for length, found in zip(drawn, scaled):
        expected = record.scaled_length(length, "high", -40)
        assert abs(found / expected - 1) < 1e-5
        assert found > length


def test_scaling_of_an_unknown_corner_fails(record):
    with pytest.raises(bias_study.StudyError, match="unknown corner"):
        bias_study.scale_resistors(bias_study.cell_text("cgm"), "nokit", record)


# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def test_operating_point_is_read():
    found = bias_study.operating(printout("bias_operating.out"))
    assert found["tail_ua"] == 1.6653
    assert abs(found["pair_gm_id"] / (21.3985 / 0.83265) - 1) < 1e-12
    assert found["bias_ua"] == 1.1577


@pytest.mark.parametrize("name", ["bias_operating_garbled.out", "bias_operating_missing.out"])
def test_garbled_or_missing_printout_fails(name):
    with pytest.raises(bias_study.StudyError, match="not one"):
        bias_study.operating(printout(name))


def test_dead_ota_fails():
    found = printout("bias_operating.out")
    found["tail_ua"] = [0.0]
    with pytest.raises(bias_study.StudyError, match="no current"):
        bias_study.operating(found)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_spread_picks_largest_and_smallest(order):
    corners = ["tt", "slow_cold", "fast_hot"]
    currents = dict(zip(corners[::order], [1.5, 1.0, 2.5]))
    ratio, largest, smallest = bias_study.spread(currents)
    assert ratio == 2.5
    assert currents[largest] == 2.5 and currents[smallest] == 1.0


def test_spread_of_a_dead_corner_fails():
    with pytest.raises(bias_study.StudyError, match="positive"):
        bias_study.spread({"tt": 1.0, "slow_cold": 0.0})


def test_supply_sensitivity_of_a_known_case():
    # 1.00 to 1.18 uA over 0.18 V on 1 uA is 18% over 0.18 V
    assert abs(bias_study.sensitivity(1.0, 1.18, 1.0, 0.18) / 100 - 1) < 1e-12
    assert abs(bias_study.sensitivity(1.18, 1.0, 1.0, 0.18) / -100 - 1) < 1e-12


def startup_printout(first, second):
    return {f"startup_ua_{ramp}": values for ramp, values in zip((10, 100), (first, second))}


def test_startup_just_inside_and_just_past_the_tolerance():
    inside = [0.0, 0.5, 0.9, 0.951, 0.97, 1.0]
    past = [0.0, 0.5, 0.9, 0.97, 0.949, 1.0]
    found = bias_study.startup(startup_printout(inside, past), 1.0,
                               samples=(1, 2, 5, 10, 20, 50))
    assert found == {10: 10, 100: 50}


def test_startup_of_a_cell_left_at_zero_fails():
    dead = [0.0] * 6
    found = bias_study.startup(startup_printout(dead, [1.0] * 6), 1.0,
                               samples=(1, 2, 5, 10, 20, 50))
    assert found == {10: None, 100: 1}


def test_startup_with_a_sample_missing_fails():
    with pytest.raises(bias_study.StudyError, match="samples after the 100 us ramp"):
        bias_study.startup(startup_printout([1.0] * 6, [1.0] * 5), 1.0,
                           samples=(1, 2, 5, 10, 20, 50))


def test_mismatch_sigma_of_a_known_case():
    # 0.9 + 0.002 k for k = 0 .. 99: sigma 0.002 sqrt(100 101 / 12) on a mean of 0.999
    values = [0.9 + 0.002 * k for k in range(100)]
    expected = 100 * 0.002 * math.sqrt(100 * 101 / 12) / 0.999
    assert abs(bias_study.mismatch_sigma({"tail_ua": values}) / expected - 1) < 1e-9


@pytest.mark.parametrize("values", [[1.0] * 100, [1.0 + k * 1e-3 for k in range(99)]],
                         ids=["shared_draw", "one_missing"])
def test_mismatch_of_a_bad_printout_fails(values):
    with pytest.raises(bias_study.StudyError):
        bias_study.mismatch_sigma({"tail_ua": values})


@pytest.mark.parametrize("swap", [False, True])
def test_best_share_cancels_opposite_slopes(swap):
    rising = {"tt": 1.0, "slow_cold": 0.8, "fast_hot": 1.2}
    falling = {"tt": 2.0, "slow_cold": 2.4, "fast_hot": 1.6}
    shares = (falling, rising) if swap else (rising, falling)
    weight, ratio = bias_study.best_share(*shares)
    assert weight == 0.5
    assert abs(ratio - 1) < 1e-12


def test_best_share_drops_a_share_that_only_adds_spread():
    steep = {"tt": 1.0, "slow_cold": 0.6, "fast_hot": 1.6}
    flat = {"tt": 1.0, "slow_cold": 0.9, "fast_hot": 1.1}
    assert bias_study.best_share(steep, flat) == (0.0, pytest.approx(1.1 / 0.9, rel=1e-12,
                                                                       abs=0))
    assert bias_study.best_share(flat, steep) == (1.0, pytest.approx(1.1 / 0.9, rel=1e-12,
                                                                       abs=0))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def tail_of(netlist, folder):
    text = jinja2.Template((CASES / "bias_drawn_tail.spice.j2").read_text()).render(
        reference=bias_study.REFERENCE_V)
    return bias_study.single(spice.run(spice.deck(text, [netlist], "tt"), folder), "tail_ua")


def copy_tail(kind, record, folder):
    run = bias_study.Run("copy", kind, "ngspice", "tt", "operating", 1.8)
    return bias_study.operating(bias_study.run_all([run], record, folder)["copy"])["tail_ua"]


def test_cgm_cell_in_the_copy_gives_the_tail_of_the_former_sh_ota(record, tmp_path):
    former = tail_of(FIXTURES / "sh_ota_cgm.spice", tmp_path / "former")
    assert former > 1.0
    assert abs(copy_tail("cgm", record, tmp_path) / former - 1) < 1e-5


def test_wide_cell_in_the_copy_gives_the_tail_of_sh_ota(record, tmp_path):
    # sh_ota draws xrv as three 72 um segments in place of one of 216 um. At
    # tt the four extra heads and shorter bodies take 0.027% off R, and the
    # substrate term of the two upper segments (0.28 and 0.14 V above vss)
    # another 0.007%. The loop raises the change by 1/(1 - 1/(gm R)) = 1.10
    # (gm of xmv1 6.8 uS, R 1.59 Mohm), so the tail of sh_ota lies 0.038%
    # above the copy's, against 0.037% simulated.
    drawn = tail_of(bias_study.OTA, tmp_path / "drawn")
    excess = drawn / copy_tail("wide", record, tmp_path) - 1
    assert excess == pytest.approx(3.8e-4, rel=0.2, abs=0)
