# ----------------------------------------------------------------------------
# test_passives.py: resistor and MiM splits and the built passives record
# ----------------------------------------------------------------------------

import json

import pytest

from swegm import passives, tables
from tests import sources


@pytest.fixture(scope="module")
def built():
    return passives.load()


def copy_record(tmp_path, change=None):
    record = json.loads((tables.FOLDER / passives.NAME).read_text())
    if change:
        change(record)
    (tmp_path / passives.NAME).write_text(json.dumps(record))


# ----------------------------------------------------------------------------
# Splits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["short_first", "long_first"])
def test_resistor_split_matches_a_hand_calculation(order):
    # 74 kohm at 10 um and 737 kohm at 100 um: 663 kohm / 90 um, then 74 kohm - 10 um of it
    per_um = 663e3 / 90
    end = 74e3 - 10 * per_um
    assert (per_um, end) == pytest.approx((7366.667, 333.333), abs=1e-3)
    per_length, found_end = passives.split([10, 100][::order], [74e3, 737e3][::order])
    assert per_length == pytest.approx(per_um * 1e6, rel=1e-9)
    assert found_end == pytest.approx(end, rel=1e-9)


def test_capacitor_split_matches_a_hand_calculation():
    # 2 fF/um2 and 0.15 fF/um: 10 um square 200 + 6 fF, 20 um 800 + 12 fF, 30 um 1800 + 18 fF
    sides = [(10, 10), (20, 20), (30, 30)]
    per_area, per_perimeter = passives.plate(sides, [206e-15, 812e-15, 1818e-15])
    assert per_area == pytest.approx(2e-3, rel=1e-9, abs=0)
    assert per_perimeter == pytest.approx(0.15e-15 * 1e6, rel=1e-9, abs=0)


def test_split_of_one_length_fails():
    with pytest.raises(passives.PassivesError, match="two lengths"):
        passives.split([10, 10], [74e3, 74e3])


# From 27 C, -40 C is 67 K away and 85 C 58 K. Per kelvin the first case holds
# 1e-5 and 2e-5 at -40 C, 5e-6 and 1e-5 at 85 C; the second 1e-5 and 5e-6 at
# -40 C, 3e-5 and 1e-5 at 85 C.
@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
@pytest.mark.parametrize("change, coefficient", [
    ([[0, 0], [6.7e-4, -1.34e-3], [-2.9e-4, 5.8e-4]], 2e-5),
    ([[0, 0], [6.7e-4, -3.35e-4], [-1.74e-3, 5.8e-4]], 3e-5),
], ids=["cold_long", "hot_short"])
def test_temperature_coefficient_matches_a_hand_calculation(change, coefficient, order):
    temperatures = [27] + [-40, 85][::order]
    rows = [change[0]] + [row[::order] for row in change[1:][::order]]
    found = passives.temperature_coefficient(rows, temperatures)
    assert found == pytest.approx(coefficient, rel=1e-9, abs=0)


@pytest.mark.parametrize("change, temperatures", [
    ([[0, 0]], [27]),
    ([[0, 0], [1e-3, 1e-3]], [27, -40, 85]),
    ([[0, 0], [1e-3, 1e-3], [1e-3, 1e-3]], [27, -40]),
    ([[0, 0], [1e-3, 1e-3], [1e-3, 1e-3]], [27, 27, 85]),
    ([[0, 0], [], [1e-3, 1e-3]], [27, -40, 85]),
], ids=["one_temperature", "row_missing", "temperature_missing", "nominal_twice", "empty_row"])
def test_temperature_coefficient_of_garbled_changes_fails(change, temperatures):
    with pytest.raises(passives.PassivesError, match="temperature coefficient needs"):
        passives.temperature_coefficient(change, temperatures)


# ----------------------------------------------------------------------------
# Built record
# ----------------------------------------------------------------------------

def test_figures_are_physical(built):
    per_length, end = built.resistor("typical")
    assert 5e3 < per_length * 1e-6 < 10e3
    assert abs(end) < 0.01 * per_length * 100e-6
    per_area, _ = built.capacitor("typical")
    assert 1.5 < per_area * 1e3 < 2.5


def test_corners_are_ordered(built):
    assert built.resistor("low")[0] < built.resistor("typical")[0] < built.resistor("high")[0]
    assert built.capacitor("low")[0] < built.capacitor("typical")[0] < built.capacitor("high")[0]


@pytest.mark.parametrize("corner", passives.CORNERS)
def test_helpers_return_the_measured_values(built, corner):
    record = built.record
    resistance = record["resistors"][corner]["resistance"][0]
    for length, measured in zip(record["lengths"], resistance):
        assert built.resistance(length, corner) == pytest.approx(measured, rel=1e-9)
    for side, measured in zip(record["sides"], record["capacitors"][corner]["capacitance"]):
        assert built.capacitance(side, side, corner) == pytest.approx(measured, rel=1e-3, abs=0)


# The kit's res_xhigh_po body holds no temperature coefficient in ngspice.
@pytest.mark.parametrize("corner", passives.CORNERS)
def test_resistor_does_not_follow_temperature(built, corner):
    record = built.record
    assert record["temperatures"] == [27, -40, 85]
    nominal = record["resistors"][corner]["resistance"][0]
    for resistance in record["resistors"][corner]["resistance"][1:]:
        for value, reference in zip(resistance, nominal):
            assert value == pytest.approx(reference, rel=1e-3)


@pytest.mark.parametrize("corner", passives.CORNERS)
def test_recorded_coefficient_follows_the_changes(built, corner):
    found = built.record["resistors"][corner]
    expected = passives.temperature_coefficient(found["change"], built.record["temperatures"])
    assert found["tc_per_kelvin"] == pytest.approx(expected, rel=1e-12, abs=0)


def test_unknown_corner_fails(built):
    with pytest.raises(passives.PassivesError, match="unknown corner"):
        built.resistor("nominal")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_missing_record_fails_in_one_line(tmp_path):
    message = "no passives record.*build it with make tables"
    with pytest.raises(passives.PassivesError, match=message) as error:
        passives.load(tmp_path)
    assert "\n" not in str(error.value)
    assert not passives.up_to_date(tmp_path)


@pytest.mark.parametrize("text", ["{\"format\": 1, \"kit\"", "not a record\n" * 20, "[1, 2]"])
def test_garbled_record_fails_in_one_line(tmp_path, text):
    (tmp_path / passives.NAME).write_text(text)
    with pytest.raises(passives.PassivesError, match="rebuild it with make tables") as error:
        passives.load(tmp_path)
    assert "\n" not in str(error.value)


def test_copied_record_loads(tmp_path):
    copy_record(tmp_path)
    assert passives.load(tmp_path).resistor("typical")[0] > 0


@pytest.mark.parametrize("change", [
    lambda record: record.update(kit="nokit"),
    lambda record: record["models"]["high"][1].__setitem__(1, record["models"]["high"][1][1] + 1),
    lambda record: record.update(lengths=[10.0, 50.0]),
    lambda record: record.update(format=passives.FORMAT + 1),
    lambda record: record.update(builder="0" * 64),
    lambda record: record.pop("builder"),
], ids=["kit", "model_time", "lengths", "format", "builder", "no_builder"])
def test_stale_record_fails(tmp_path, change):
    copy_record(tmp_path, change)
    with pytest.raises(passives.PassivesError, match="was built for.*rebuild it with make tables"):
        passives.load(tmp_path)
    assert not passives.up_to_date(tmp_path)


@pytest.mark.parametrize("name", ["passives.py", "tables.py", "spice.py",
                                  "templates/passives.spice.j2"])
def test_change_in_a_builder_file_makes_the_record_stale(tmp_path, monkeypatch, name):
    copy_record(tmp_path)
    root = sources.copy_package(tmp_path / "package", monkeypatch)
    assert passives.up_to_date(tmp_path)

    sources.change(root / name)
    with pytest.raises(passives.PassivesError, match="was built for builder code"):
        passives.load(tmp_path)
    built, lines = [], []
    monkeypatch.setattr(passives, "build", lambda folder, kit: built.append(folder))
    passives.build_if_stale(tmp_path, report=lines.append)
    assert built == [tmp_path] and lines[0].startswith("passives: building")


@pytest.mark.parametrize("change", [
    lambda record: record["resistors"]["typical"].update(ohm_per_m=float("nan")),
    lambda record: record["resistors"]["low"].update(end_ohm=float("nan")),
    lambda record: record["capacitors"]["high"].update(farad_per_m2=float("nan")),
    lambda record: record["capacitors"]["high"].update(farad_per_m=float("inf")),
    lambda record: record["capacitors"]["low"].update(farad_per_m="1.5e-10"),
], ids=["ohm_per_m", "end_ohm", "farad_per_m2", "farad_per_m", "text"])
def test_record_with_a_figure_that_is_not_a_number_fails(tmp_path, change):
    copy_record(tmp_path, change)
    message = "passives record .* holds a figure that is not a number, rebuild it with make tables"
    with pytest.raises(passives.PassivesError, match=message) as error:
        passives.load(tmp_path)
    assert "\n" not in str(error.value)
    assert not passives.up_to_date(tmp_path)


def test_record_without_a_corner_fails(tmp_path):
    copy_record(tmp_path, lambda record: record["capacitors"].pop("low"))
    with pytest.raises(passives.PassivesError, match="lacks 'low'"):
        passives.load(tmp_path)


def test_made_up_kit_fails_and_writes_nothing(tmp_path):
    with pytest.raises(passives.PassivesError, match="no kit nokit"):
        passives.build(tmp_path, kit="nokit")
    with pytest.raises(passives.PassivesError, match="no kit nokit"):
        passives.load(tmp_path, kit="nokit")
    assert list(tmp_path.iterdir()) == []
