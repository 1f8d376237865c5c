# ----------------------------------------------------------------------------
# test_mismatch.py: Pelgrom fits and the built mismatch record
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from swegm import mismatch, spice, tables
from tests import sources

# Coefficient bounds in mV um
BOUNDS = {"nfet_01v8": (2, 10), "pfet_01v8": (3, 20)}


@pytest.fixture(scope="module")
def built():
    return mismatch.load()


def copy_record(tmp_path, change=None):
    record = json.loads((tables.FOLDER / mismatch.NAME).read_text())
    if change:
        change(record)
    (tmp_path / mismatch.NAME).write_text(json.dumps(record))


def small_record(devices=tuple(tables.DEVICES)):
    """The record of make tables, cut to 10/1 um pairs of the given devices."""
    record = mismatch.expected_record()
    return {**record, "sizes": [[10.0, 1.0, 1]],
            "devices": {device: record["devices"][device] for device in devices}}


def sample_with(record, folder, pairs, change=None, replace=None):
    """Runs sample(), keeping every value it reads and changing one if asked."""
    readings = {}
    original = mismatch.read_op

    def reading(raw):
        value = original(raw)

        def read(name):
            found = value(change.get(name, name) if change else name)
            if replace and name in replace:
                found = replace[name]
            readings[Path(raw).name, name] = found
            return found

        return read

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(mismatch, "read_op", reading)
        return mismatch.sample(record, folder, pairs=pairs), readings


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    return sample_with(small_record(), tmp_path_factory.mktemp("pairs"), pairs=4)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_matches_a_hand_calculation():
    # 1/sqrt(W L) of 10/1, 20/5 and 40/20 um is 0.316228, 0.1 and 0.0353553 per um
    points = [(10, 1, 1.6e-3), (20, 5, 0.5e-3), (40, 20, 0.17e-3)]
    hand = (0.316228 * 1.6 + 0.1 * 0.5 + 0.0353553 * 0.17) / (0.1 + 0.01 + 0.00125)
    assert hand == pytest.approx(5.0514, abs=1e-4)
    assert mismatch.fit(points) * 1e9 == pytest.approx(hand, rel=1e-5)


def test_fit_of_unequal_points_in_either_order():
    # sigma sqrt(W L) of 4 and 6 mV um, weighted 0.1 and 0.00125 per um2
    points = [(10, 1, 4e-3 / 10 ** 0.5), (40, 20, 6e-3 / 800 ** 0.5)]
    hand = (0.1 * 4 + 0.00125 * 6) / (0.1 + 0.00125)
    assert mismatch.fit(points) * 1e9 == pytest.approx(hand, rel=1e-9)
    assert mismatch.fit(points[::-1]) * 1e9 == pytest.approx(hand, rel=1e-9)


def test_fit_without_points_fails():
    with pytest.raises(mismatch.MismatchError, match="at least one size"):
        mismatch.fit([])


# ----------------------------------------------------------------------------
# Built record
# ----------------------------------------------------------------------------

def test_pairs_run_at_tt_and_27_c():
    record = mismatch.expected_record()
    assert (record["corner"], record["temperature"]) == ("tt", 27)
    assert record["models"] == tables.model_stamps("tt")

    typical = {f".include {path}" for path in spice.model_files("tt")}
    _, circuits = mismatch.decks(record, 2)
    for text in circuits.values():
        lines = text.splitlines()
        assert {line for line in lines if line.startswith(".include")} == typical
        assert ".temp 27" in lines


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_coefficients_are_physical(built, device):
    pelgrom = built[device]
    least, most = BOUNDS[device]
    assert least < pelgrom.a_vgs * 1e9 < most
    assert len(pelgrom.points) == len(mismatch.SIZES)
    for point, (w, l, nf) in zip(pelgrom.points, mismatch.SIZES):
        assert (point.w, point.l, point.nf) == (w, l, nf)
        assert point.w / point.nf == tables.FINGER_WIDTH
        assert point.samples >= 300
        assert point.id == pytest.approx(mismatch.CURRENT_PER_SQUARE * w / l, rel=1e-6, abs=0)


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_sizes_share_one_inversion_level(built, device):
    ratios = [point.gm_id for point in built[device].points]
    assert max(ratios) / min(ratios) < 1.05


# At one bias sigma(dI/I) = (gm/ID) sigma(dVGS), from the other half of the pairs
@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_current_ratio_follows_vgs_mismatch(built, device):
    pelgrom = built[device]
    for point in pelgrom.points:
        assert point.sigma_ratio / (point.gm_id * point.sigma_vgs) == pytest.approx(1, abs=0.15)
    mean_gm_id = np.mean([point.gm_id for point in pelgrom.points])
    assert pelgrom.a_ratio / (mean_gm_id * pelgrom.a_vgs) == pytest.approx(1, abs=0.15)


def test_record_states_the_relation_and_seeds(built):
    record = json.loads((tables.FOLDER / mismatch.NAME).read_text())
    assert record["relation"] == mismatch.RELATION
    seeds = [point.seed for pelgrom in built.values() for point in pelgrom.points]
    assert sorted(seeds) == list(range(mismatch.SEED, mismatch.SEED + len(seeds)))


# One small deck, run twice
def test_seed_repeats_and_every_instance_draws(tmp_path):
    record = mismatch.expected_record()
    first = mismatch.sample(record, tmp_path / "first", pairs=6)
    second = mismatch.sample(record, tmp_path / "second", pairs=6)
    for name, group in first.items():
        assert np.array_equal(group["dvgs"], second[name]["dvgs"])
        assert np.array_equal(group["ratio"], second[name]["ratio"])
        assert np.all(group["dvgs"] != 0) and np.all(group["ratio"] != 0)


# Both figures of a pair are side a against side b, VGS of the diodes and
# currents of the devices at the nominal VGS.
def test_pair_figures_take_side_a_against_side_b(small_run):
    samples, readings = small_run
    for group in samples.values():
        raw, sign = group["raw"], group["sign"]
        for pair in range(4):
            side = {name: readings[raw, f"v(k_{pair}{name})"] * sign for name in "ab"}
            assert group["dvgs"][pair] == pytest.approx(side["a"] - side["b"], rel=1e-12, abs=0)
            current = {name: readings[raw, f"i(vm_{pair}{name})"] for name in "ab"}
            assert group["ratio"][pair] == pytest.approx(current["a"] / current["b"] - 1,
                                                         rel=1e-12, abs=0)

        # a few mV at 10/1 um, beside a VGS of 0.5 to 1 V
        assert np.all(np.abs(group["dvgs"]) < 0.05 * group["vgs"])


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_missing_record_fails_in_one_line(tmp_path):
    message = "no mismatch record.*build it with make tables"
    with pytest.raises(mismatch.MismatchError, match=message) as error:
        mismatch.load(tmp_path)
    assert "\n" not in str(error.value)
    assert not mismatch.up_to_date(tmp_path)


@pytest.mark.parametrize("text", ["{\"format\": 1, \"kit\"", "not a record\n" * 20, "[1, 2]"])
def test_garbled_record_fails_in_one_line(tmp_path, text):
    (tmp_path / mismatch.NAME).write_text(text)
    with pytest.raises(mismatch.MismatchError, match="rebuild it with make tables") as error:
        mismatch.load(tmp_path)
    assert "\n" not in str(error.value)


def test_copied_record_loads(tmp_path):
    copy_record(tmp_path)
    assert mismatch.load(tmp_path)["nfet_01v8"].a_vgs > 0


@pytest.mark.parametrize("change", [
    lambda record: record.update(kit="nokit"),
    lambda record: record["models"][4].__setitem__(1, record["models"][4][1] + 1),
    lambda record: record.update(seed=mismatch.SEED + 1),
    lambda record: record.update(pairs=mismatch.PAIRS - 1),
    lambda record: record.update(format=mismatch.FORMAT + 1),
    lambda record: record.update(builder="0" * 64),
    lambda record: record.pop("builder"),
], ids=["kit", "model_time", "seed", "pairs", "format", "builder", "no_builder"])
def test_stale_record_fails(tmp_path, change):
    copy_record(tmp_path, change)
    with pytest.raises(mismatch.MismatchError, match="was built for.*rebuild it with make tables"):
        mismatch.load(tmp_path)
    assert not mismatch.up_to_date(tmp_path)


@pytest.mark.parametrize("name", ["mismatch.py", "tables.py", "spice.py",
                                  "templates/mismatch.spice.j2"])
def test_change_in_a_builder_file_makes_the_record_stale(tmp_path, monkeypatch, name):
    copy_record(tmp_path)
    root = sources.copy_package(tmp_path / "package", monkeypatch)
    assert mismatch.up_to_date(tmp_path)

    sources.change(root / name)
    with pytest.raises(mismatch.MismatchError, match="was built for builder code"):
        mismatch.load(tmp_path)
    built, lines = [], []
    monkeypatch.setattr(mismatch, "build", lambda folder, kit: built.append(folder))
    mismatch.build_if_stale(tmp_path, report=lines.append)
    assert built == [tmp_path] and lines[0].startswith("mismatch: building")


def test_record_without_a_fit_fails(tmp_path):
    copy_record(tmp_path, lambda record: record["results"].pop("pfet_01v8"))
    with pytest.raises(mismatch.MismatchError, match="lacks 'pfet_01v8'"):
        mismatch.load(tmp_path)


@pytest.mark.parametrize("change", [
    lambda points: points.pop(),
    lambda points: points.append(dict(points[-1])),
], ids=["short", "long"])
def test_record_with_another_number_of_points_fails(tmp_path, change):
    copy_record(tmp_path, lambda record: change(record["results"]["pfet_01v8"]["points"]))
    with pytest.raises(mismatch.MismatchError, match="holds no valid fit of pfet_01v8"):
        mismatch.load(tmp_path)


# Without mismatch every instance is nominal, so the pairs share their figures.
def test_pairs_without_mismatch_fail(tmp_path, monkeypatch):
    header = spice.process_header
    monkeypatch.setattr(spice, "process_header",
                        lambda *args, **options: header(*args, **{**options, "mismatch": False}))
    with pytest.raises(mismatch.MismatchError, match="10/1: instances share a VGS"):
        mismatch.sample(small_record(["nfet_01v8"]), tmp_path, pairs=3)


@pytest.mark.parametrize("shared, message", [
    ({"v(k_1b)": "v(k_1a)"}, "share a VGS"),
    ({"v(k_2a)": "v(k_0b)"}, "share a VGS"),
    ({"i(vm_1b)": "i(vm_1a)"}, "share a drain current"),
    ({"i(vm_2a)": "i(vm_0b)"}, "share a drain current"),
], ids=["vgs_in_a_pair", "vgs_across_pairs", "current_in_a_pair", "current_across_pairs"])
def test_one_shared_draw_fails(tmp_path, shared, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        sample_with(small_record(["nfet_01v8"]), tmp_path, pairs=3, change=shared)


@pytest.mark.parametrize("replace, message", [
    ({"v(k_1b)": math.nan}, "VGS that is not finite"),
    ({"i(vm_0a)": math.inf}, "drain current that is not finite"),
], ids=["vgs_nan", "current_inf"])
def test_draw_that_is_not_finite_fails(tmp_path, replace, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        sample_with(small_record(["nfet_01v8"]), tmp_path, pairs=3, replace=replace)


def test_made_up_kit_fails_and_writes_nothing(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no kit nokit"):
        mismatch.build(tmp_path, kit="nokit")
    with pytest.raises(mismatch.MismatchError, match="no kit nokit"):
        mismatch.load(tmp_path, kit="nokit")
    assert list(tmp_path.iterdir()) == []
