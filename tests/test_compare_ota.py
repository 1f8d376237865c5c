# ----------------------------------------------------------------------------
# test_compare_ota.py: sizer figures of sh_ota against ngspice
# ----------------------------------------------------------------------------

import functools
import math
import statistics

import pytest

from tests import comparison

BENCH = comparison.ROOT / "benches" / "ota.spice"
CASES = comparison.CASES
OTA = comparison.OTA
SIZES = comparison.SIZES

FIGURES = ("id_ua", "gm_us", "gds_nanosiemens")
GAINS = ("gain_db_0v4", "gain_db_0v9", "gain_db_1v4")    # printed order of the ota bench
COPIES = 200
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
# Relative, apart from the gain in dB. gds is given 25% because a saturated
# device's output conductance moves by tens of percent with a few tens of mV
# at its drain, and the sizer takes the lower mirror devices in triode as the
# difference of two saturation currents. A factor of 2 still fails.
CURRENT = 0.10
CONDUCTANCE = 0.25
GAIN_DB = 1.5

# The sample sigma of 200 draws has a relative error of 1/sqrt(2 x 199) =
# 5.0%, and the tolerance is three times that.
SIGMA = 0.15

# ----------------------------------------------------------------------------
# Cases from sizes.toml
# ----------------------------------------------------------------------------

DEVICE_CASES = [
    pytest.param(name, figure, corner, value, id=f"{name}-{figure}-{corner}")
    for name, entry in SIZES["devices"].items()
    if all(figure in entry for figure in FIGURES)
    for figure in FIGURES
    for corner, value in comparison.corners(entry[figure])
]


GAIN_CASES = [pytest.param(index, corner, value, id=f"{name}-{corner}")
              for index, name in enumerate(GAINS)
              for corner, value in comparison.corners(comparison.expected(name))]


PAIR_GM_CASES = [pytest.param(corner, value, id=corner)
                 for corner, value in comparison.corners(SIZES["devices"]["xm1"]["gm_us"])]
CURRENT_CASES = comparison.expected_cases("ota_current_ua")
SLEW_CASES    = comparison.expected_cases("slew_current_ua")
OFFSET_CASES  = comparison.expected_cases("offset_sigma_mv")

OPERATING_CORNERS = sorted({"tt", *comparison.corners_of(DEVICE_CASES, 2),
                            *comparison.corners_of(CURRENT_CASES)})
SLEW_CORNERS   = comparison.corners_of(SLEW_CASES)
GAIN_CORNERS   = comparison.corners_of(GAIN_CASES, 1)
OFFSET_CORNERS = comparison.corners_of(OFFSET_CASES)

SLEW_MODELS = ("fake_ota_limits_2u_3u", "fake_ota_limits_3u_2u", "fake_ota_swapped")
OFFSET_MODELS = ("fake_ota_gain1000", "fake_ota_gain2000", "fake_ota_drawn_offset")
GAIN_MODELS = ("fake_ota_level_gain",)

# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def single(found, name):
    values = found.get(name, [])
    if len(values) != 1:
        raise LookupError(f"{name} printed {len(values)} times, once expected")
    return values[0]


def slew_current(found):
    return min(single(found, "source_ua"), single(found, "sink_ua"))


def offset_sigma(found):
    offsets = found.get("offset_mv", [])
    if len(offsets) != COPIES:
        raise LookupError(f"{len(offsets)} offsets printed, {COPIES} expected")
    return statistics.stdev(offsets)


# ----------------------------------------------------------------------------
# Every run of the module at once
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    operating = comparison.render("ota_operating.spice.j2")
    slew = comparison.render("ota_slew.spice.j2")
    offset = comparison.render("ota_offset_mc.spice.j2")
    gain = BENCH.read_text()

    def model(name):
        return [CASES / f"{name}.spice"]

    # Monte Carlo runs go first because they take longest.
    requests = [(("offset", corner), offset, [OTA], corner, True) for corner in OFFSET_CORNERS]
    requests += [(("operating", corner), operating, [OTA], corner)
                 for corner in OPERATING_CORNERS]
    requests += [(("slew", corner), slew, [OTA], corner) for corner in SLEW_CORNERS]
    requests += [(("gain", corner), gain, [OTA], corner) for corner in GAIN_CORNERS]
    requests += [(("slew", name), slew, model(name), "tt") for name in SLEW_MODELS]
    requests += [(("offset", name), offset, model(name), "tt") for name in OFFSET_MODELS]
    requests += [(("gain", name), gain, model(name), "tt") for name in GAIN_MODELS]
    return comparison.run_all(requests, tmp_path_factory.mktemp("compare_ota"))


# ----------------------------------------------------------------------------
# Readouts on models
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, source, sink", [
    ("fake_ota_limits_2u_3u", 2.0, 3.0),
    ("fake_ota_limits_3u_2u", 3.0, 2.0),
])
def test_slew_deck_reads_current_limits(runs, name, source, sink):
    found = runs[("slew", name)]
    assert single(found, "source_ua") == pytest.approx(source, rel=1e-3)
    assert single(found, "sink_ua") == pytest.approx(sink, rel=1e-3)
    assert slew_current(found) == pytest.approx(2.0, rel=1e-3)


def test_slew_deck_reads_swapped_inputs_as_negative(runs):
    # 1 uS against inp across 0.3 V, with out at the model's own 0.9 V, so
    # 1 Gohm carries nothing.
    found = runs[("slew", "fake_ota_swapped")]
    assert single(found, "source_ua") == pytest.approx(-0.3, rel=1e-3)
    assert single(found, "sink_ua") == pytest.approx(-0.3, rel=1e-3)


@pytest.mark.parametrize("name, gain, offset", [
    ("fake_ota_gain1000", 1000, 0.5),
    ("fake_ota_gain2000", 2000, -0.3),
])
def test_offset_deck_reads_fixed_offset(runs, name, gain, offset):
    # out sits at the model's 0.9 V, so only vos A/(1 + A) is left at inn.
    found = runs[("offset", name)]
    assert found["offset_mv"] == [pytest.approx(offset * gain / (1 + gain), abs=1e-4)] * COPIES
    assert offset_sigma(found) == pytest.approx(0, abs=1e-6)


def test_offset_deck_reads_drawn_sigma(runs):
    # Each copy draws its offset with a sigma of 0.5 mV, and the gain of 1e6
    # leaves all of it at inn.
    assert offset_sigma(runs[("offset", "fake_ota_drawn_offset")]) \
        == pytest.approx(0.5, rel=SIGMA)


def test_ota_bench_prints_levels_in_order(runs):
    # gm / (1 nS x (1 + vout/1 V)) at 0.4, 0.9 and 1.4 V
    expected = [20 * math.log10(1e-6 / (1e-9 * (1 + vout))) for vout in (0.4, 0.9, 1.4)]
    assert runs[("gain", "fake_ota_level_gain")]["gain_db"] \
        == [pytest.approx(value, abs=0.05) for value in expected]


@pytest.mark.parametrize("read", [functools.partial(single, name="source_ua"), slew_current,
                                  offset_sigma], ids=["single", "slew", "offset"])
def test_missing_figure_fails(read):
    with pytest.raises(LookupError):
        read({})


def test_repeated_or_short_figures_fail():
    with pytest.raises(LookupError):
        slew_current({"source_ua": [2.0, 2.0], "sink_ua": [3.0]})
    with pytest.raises(LookupError):
        offset_sigma({"offset_mv": [0.1, -0.1] * (COPIES // 2 - 1)})


# ----------------------------------------------------------------------------
# Device readout on the netlist
# ----------------------------------------------------------------------------

def test_sizes_give_operating_points_of_the_mirror():
    names = {case.values[0] for case in DEVICE_CASES}
    assert {"xmt", "xm1", "xmf1", "xmc1", "xmnc1", "xmm1a", "xmm1b", "xmm2a", "xmm2b"} <= names


def test_operating_deck_balances_the_halves(runs):
    found = runs[("operating", "tt")]
    assert abs(single(found, "out_na")) < 1.0
    for first, second in (("xm1", "xm2"), ("xmf1", "xmf2"), ("xmm1b", "xmm2b")):
        for figure in FIGURES:
            assert single(found, f"{figure}_{first}") \
                == pytest.approx(single(found, f"{figure}_{second}"), rel=1e-4)


def test_operating_deck_currents_meet_at_the_nodes(runs):
    # f1 takes the folding source's current into the pair and the cascode,
    # and the tail splits into the pair.
    found = runs[("operating", "tt")]
    fold = single(found, "id_ua_xmf1")
    assert fold == pytest.approx(single(found, "id_ua_xm1") + single(found, "id_ua_xmc1"),
                                 rel=1e-4)
    tail = single(found, "id_ua_xmt")
    assert tail == pytest.approx(single(found, "id_ua_xm1") + single(found, "id_ua_xm2"),
                                 rel=1e-4)


def test_operating_deck_tail_follows_the_reference(runs):
    # xmt is six times the bp2 sink xmn5 at equal length (1.661 against
    # 6 x 0.2771 = 1.663 uA at tt), with 3% for their drain voltages. It is
    # twelve times the nb diode xon in W/L at half its length, and the
    # nfet_01v8 tables at tt give 11.69 times at the node voltages of the
    # deck (11.69 simulated, on 0.1421 uA), so 6% holds the length effect.
    found = runs[("operating", "tt")]
    tail = single(found, "id_ua_xmt")
    assert tail == pytest.approx(6 * single(found, "branch_ua_xmn5"), rel=0.03)
    assert tail == pytest.approx(12 * single(found, "reference_ua"), rel=0.06)


def test_operating_deck_supply_is_the_sum_of_branches(runs):
    # The folding sources (2 x 1.805 uA at tt), the core mirror xmv3, xmv4
    # (0.269 + 0.267), xo2 (0.142), xpn (0.143), xmn5 and xmp6 (0.277 +
    # 0.279) and the start-up pull-ups xsv1a and xsp1a (0.133 + 0.007) add
    # up to the 5.129 uA simulated. xsv3 and xsp3 are off, and junction and
    # gate leakage stays below 1 nA.
    found = runs[("operating", "tt")]
    branches = single(found, "id_ua_xmf1") + single(found, "id_ua_xmf2") + sum(
        single(found, f"branch_ua_{name}") for name in (
            "xmv3", "xmv4", "xo2", "xpn", "xmn5", "xmp6", "xsv1a", "xsv3", "xsp1a", "xsp3"))
    assert single(found, "idd_ua") == pytest.approx(branches, rel=1e-3)


def test_operating_deck_reads_pair_gm_per_current(runs):
    # The pair carries 0.8 uA through W/L = 28, about 30 nA a square, so its
    # gm/ID lies between 20 /V, well into moderate inversion, and 1/UT =
    # 38.7 /V, which no device exceeds.
    found = runs[("operating", "tt")]
    ratio = single(found, "gm_us_xm1") / single(found, "id_ua_xm1")
    assert 20 < ratio < 1 / THERMAL_VOLTAGE


def test_pair_copy_sits_at_the_pair_bias(runs):
    found = runs[("operating", "tt")]
    for figure in ("id_ua", "gm_us"):
        assert single(found, f"{figure}_copy") \
            == pytest.approx(single(found, f"{figure}_xm1"), rel=1e-4)


def test_pair_gm_at_the_terminals_is_the_model_gm(runs):
    # At L = 5 um and gm/ID near 25 the kit's source and drain resistance
    # takes less than 0.1% off gm, and the 1 Hz readout sees no capacitance.
    found = runs[("operating", "tt")]
    assert single(found, "gm_ac_us_xm1") == pytest.approx(single(found, "gm_us_copy"), rel=0.01)


def test_operating_deck_reads_triode_gds(runs):
    # xmm1b sits in triode with VDS = v(m1x), about 40 mV. Its current is a
    # forward less a reverse part, so gds lies below the chord ID/VDS and
    # above the weak-inversion limit ID/(UT (exp(VDS/UT) - 1)), where the
    # reverse part falls fastest with the drain (9.7 and 23 uS at tt).
    found = runs[("operating", "tt")]
    drain = single(found, "m1x_v")
    current = single(found, "id_ua_xmm1b") * 1e-6
    gds = single(found, "gds_nanosiemens_xmm1b") * 1e-9
    least = current / (THERMAL_VOLTAGE * math.expm1(drain / THERMAL_VOLTAGE))
    assert least < gds < current / drain


# ----------------------------------------------------------------------------
# Sizer against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, figure, corner, expected", DEVICE_CASES)
def test_device_operating_point(runs, name, figure, corner, expected):
    simulated = single(runs[("operating", corner)], f"{figure}_{name}")
    tolerance = CONDUCTANCE if figure == "gds_nanosiemens" else CURRENT
    assert simulated == pytest.approx(expected, rel=tolerance), \
        f"{name} {figure} at {corner}: ngspice {simulated:.4g}, sizer {expected:.4g}"


@pytest.mark.parametrize("corner, expected", PAIR_GM_CASES)
def test_pair_gm_from_small_signal(runs, corner, expected):
    simulated = single(runs[("operating", corner)], "gm_ac_us_xm1")
    assert simulated == pytest.approx(expected, rel=CURRENT), \
        f"xm1 gm at {corner}: ngspice ac {simulated:.4g} uS, sizer {expected:.4g} uS"


@pytest.mark.parametrize("corner, expected", CURRENT_CASES)
def test_ota_supply_current(runs, corner, expected):
    simulated = single(runs[("operating", corner)], "idd_ua")
    assert simulated == pytest.approx(expected, rel=CURRENT), \
        f"ngspice {simulated:.4g} uA, sizer {expected:.4g} uA"


@pytest.mark.parametrize("corner, expected", SLEW_CASES)
def test_slew_current(runs, corner, expected):
    found = runs[("slew", corner)]
    source, sink = single(found, "source_ua"), single(found, "sink_ua")
    assert source > 0 and sink > 0, f"out sources {source:.4g} uA with inp high, " \
        f"sinks {sink:.4g} uA with inn high"
    simulated = slew_current(found)
    assert simulated == pytest.approx(expected, rel=CURRENT), \
        f"ngspice {simulated:.4g} uA, sizer {expected:.4g} uA"


@pytest.mark.parametrize("index, corner, expected", GAIN_CASES)
def test_dc_gain(runs, index, corner, expected):
    gains = runs[("gain", corner)].get("gain_db", [])
    if len(gains) != len(GAINS):
        raise LookupError(f"{len(gains)} gains printed, {len(GAINS)} expected")
    assert gains[index] == pytest.approx(expected, abs=GAIN_DB), \
        f"ngspice {gains[index]:.2f} dB, sizer {expected:.2f} dB"


@pytest.mark.parametrize("corner, expected", OFFSET_CASES)
def test_offset_sigma(runs, corner, expected):
    simulated = offset_sigma(runs[("offset", corner)])
    assert simulated == pytest.approx(expected, rel=SIGMA), \
        f"ngspice {simulated:.4g} mV over {COPIES} copies, sizer {expected:.4g} mV"
