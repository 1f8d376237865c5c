# ----------------------------------------------------------------------------
# test_ota_bias.py: branch currents of sh_ota over the corners
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from swegm import measure, spice
from swegm.layout import netlist

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "design" / "sh_ota" / "sh_ota.spice"
DECK = ROOT / "tests" / "cases" / "ota_currents.spice"


def currents(folder, corner):
    return spice.run_file(DECK, [OTA], corner, folder)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return currents(tmp_path_factory.mktemp("typical"), "tt")


# ----------------------------------------------------------------------------
# Folding sources against the tail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folding", [[2.0, 1.5], [1.5, 2.0]])
def test_fold_excess_takes_the_weaker_source(folding):
    assert measure.fold_excess(folding, 1.6) == pytest.approx(-0.1)


def test_fold_excess_just_below_the_tail():
    assert measure.fold_excess([0.99 * 1.6, 2.0], 1.6) < 0
    assert measure.fold_excess([1.6, 2.0], 1.6) == 0


@pytest.mark.parametrize("folding, tail", [
    ([], 1.6),
    ([1.7, float("nan")], 1.6),
    ([1.7, None], 1.6),
    ([1.7, 1.8], 0.0),
    ([1.7, -1.8], 1.6),
])
def test_fold_excess_refuses_bad_readings(folding, tail):
    with pytest.raises(measure.MeasureError):
        measure.fold_excess(folding, tail)


@pytest.mark.parametrize("corner", sorted(spice.CORNERS))
def test_folding_sources_carry_the_tail(tmp_path, corner):
    found = currents(tmp_path, corner)
    assert len(found["fold_ua"]) == 2
    assert measure.fold_excess(found["fold_ua"], found["tail_ua"][0]) >= 0


# ----------------------------------------------------------------------------
# Tail and supply against hand figures
# ----------------------------------------------------------------------------

def ratio(first, second):
    devices = netlist.read(OTA, "sh_ota").devices
    return (devices[first].params["w"] / devices[first].params["l"]) \
        / (devices[second].params["w"] / devices[second].params["l"])


def test_tail_follows_the_mirror_ratio(typical):
    # xmt mirrors the bp2 sink xmn5 at equal length, so at tt the tail is
    # 6 x 0.277 uA = 1.663 uA, against 1.633 uA simulated. The drain of xmt
    # sits 0.31 V below that of xmn5, and the gds of xmn5 (15.5 nS) takes
    # 6 x 4.8 nA off, which leaves 1.634 uA. The 3% allowance covers it.
    lengths = {name: device.params["l"] for name, device in
               netlist.read(OTA, "sh_ota").devices.items()}
    assert lengths["xmt"] == lengths["xmn5"]
    assert ratio("xmt", "xmn5") == 6

    assert typical["tail_ua"][0] == pytest.approx(6 * typical["bp2_sink_ua"][0], rel=0.03)


def test_tail_follows_the_nb_diode(typical):
    # xon is twice as long as xmt at a twelfth of its W/L. At the VGS of nb
    # the nfet_01v8 tables at tt give a 16 um device 3.0% more current per
    # square than an 8 um one, and the tail's drain 0.21 V below nb takes
    # another 1.3%, so the tail should be 11.49 times the reference, as
    # simulated (1.633 against 0.142 uA). The 6% allowance holds both.
    assert ratio("xmt", "xon") == 12
    assert typical["tail_ua"][0] == pytest.approx(12 * typical["reference_ua"][0], rel=0.06)


def test_supply_current_is_the_sum_of_branches(typical):
    # At tt the branches are the folding sources (2 x 1.804 uA), the core
    # mirror xmv3, xmv4 (0.269 + 0.267), xo2 (0.142), xpn (0.143), the
    # cascode bias xmn5 and xmp6 (0.277 + 0.279) and the start-up pull-ups
    # xsv1a and xsp1a (0.133 + 0.007, with xsv3 and xsp3 off). They add up
    # to the 5.127 uA simulated, and the junction and gate leakage left is
    # below 1 nA.
    branches = sum(typical["fold_ua"]) + sum(typical["core_ua"]) \
        + typical["output_ua"][0] + typical["pb_branch_ua"][0] \
        + typical["bp2_sink_ua"][0] + typical["bn2_source_ua"][0] + sum(typical["startup_ua"])
    assert len(typical["core_ua"]) == 2 and len(typical["startup_ua"]) == 4
    assert typical["idd_ua"][0] == pytest.approx(branches, rel=1e-3)
