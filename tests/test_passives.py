# ----------------------------------------------------------------------------
# test_passives.py: resistor and MiM splits and the built passives record
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import jinja2
import pytest

from swegm import passives, spice, tables
from tests import sources

CASES = Path(__file__).parent / "cases"
TEMPERATURES = (-40, 27, 85)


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
# Declared coefficients
# ----------------------------------------------------------------------------

def render(name, **values):
    environment = jinja2.Environment(trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined)
    return environment.from_string((CASES / name).read_text()).render(**values)


def run_at_temperatures(deck, folder, temperatures):
    found = spice.run(deck, folder)
    done = [float(value) for value in
            passives.ANALYSIS.findall((folder / "run.out").read_text())]
    assert done == [float(value) for value in temperatures], "ngspice did not set temperature"
    return found


@pytest.mark.parametrize("temperature, factor", [(85, 0.86152), (-40, 1.1719575), (25, 1.0)])
def test_resistance_at_a_temperature_matches_a_hand_calculation(temperature, factor):
    # tc1 -2.47e-3 and tc2 2.7e-6 from 25 C: 85 C is 60 K above, 1 - 0.1482 + 0.00972;
    # -40 C is 65 K below, 1 + 0.16055 + 0.0114075
    found = passives.at_temperature(100e3, -2.47e-3, 2.7e-6, 25, temperature)
    assert found == pytest.approx(100e3 * factor, rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [
    (float("nan"), -2.47e-3, 2.7e-6, 25, 85),
    (100e3, -2.47e-3, float("inf"), 25, 85),
    (100e3, "-2.47e-3", 2.7e-6, 25, 85),
    (-100e3, -2.47e-3, 2.7e-6, 25, 85),
    (0.0, -2.47e-3, 2.7e-6, 25, 85),
    (100e3, -2.47e-3, 2.7e-6, 25, -273.15),
    (100e3, -2e-2, 0.0, 25, 85),
], ids=["nan_resistance", "infinite_tc2", "text_tc1", "negative", "zero", "absolute_zero",
        "factor_below_zero"])
def test_resistance_at_a_temperature_refuses_bad_input(values):
    with pytest.raises(passives.PassivesError):
        passives.at_temperature(*values)


def test_record_names_the_file_and_holds_the_kit_coefficients(built):
    source = built.record["coefficients"]
    models = spice.model_files(passives.PROCESS)
    assert Path(source["file"]) in models and Path(source["file"]).name == "models_resistors.spice"
    assert source["subcircuit"] == "sky130_fd_pr__res_xhigh_po"
    declared = source["declared"]
    assert declared["body"]["tc1"] == "{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"
    assert (declared["head"]["tc1"], declared["head"]["tc2"]) == ("-4.3e-4", "-1.3e-5")

    # rs is 2000 ohm per square at typical and moves by 300 at high and low
    for corner, rs in (("typical", 2000), ("high", 2300), ("low", 1700)):
        assert built.coefficients("body", corner) == pytest.approx(
            (-1.47e-3 - 5e-7 * rs, 2.7e-6, 25), rel=1e-12, abs=0)
        assert built.coefficients("head", corner) == pytest.approx(
            (-4.3e-4, -1.3e-5, 25), rel=1e-12, abs=0)


# The kit's head is 188.2 / (weff - 0.0672 (0.69 - w) + 1.41) ohm, with
# weff = w - 0.056 um at tt, times 1.125 at high and 0.875 at low.
@pytest.mark.parametrize("corner, scale", [("typical", 1.0), ("high", 1.125), ("low", 0.875)])
def test_head_matches_a_hand_calculation(built, corner, scale):
    width = 0.35
    head = 188.2 / (width - 0.056 - 0.0672 * (0.69 - width) + 1.41) * scale
    assert built.head(corner) == pytest.approx(head, rel=1e-6, abs=0)


def test_unknown_part_fails(built):
    with pytest.raises(passives.PassivesError, match="unknown part 'contact'"):
        built.coefficients("contact")


# A plain R element with a model is the case ngspice does apply tc1 and tc2 to.
def test_resistance_at_a_temperature_matches_ngspice_on_a_plain_resistor(built, tmp_path):
    parts = []
    for corner in passives.CORNERS:
        for part in passives.ELEMENTS:
            tc1, tc2, tnom = built.coefficients(part, corner)
            parts.append({"name": f"{part}_{corner}", "ohm": 100e3 if part == "body" else 112.0,
                          "tc1": f"{tc1:.10g}", "tc2": f"{tc2:.10g}", "tnom": f"{tnom:g}",
                          "coefficients": (tc1, tc2, tnom)})
    deck = render("plain_resistor.spice.j2", parts=parts, bias=0.1, temperatures=TEMPERATURES)
    found = run_at_temperatures(deck, tmp_path, TEMPERATURES)
    for step, temperature in enumerate(TEMPERATURES):
        for part in parts:
            expected = passives.at_temperature(part["ohm"], *part["coefficients"], temperature)
            measured = found[f"r_{part['name']}_{step}"][0]
            assert measured == pytest.approx(expected, rel=1e-6, abs=0), (part["name"],
                                                                          temperature)


# 50 um measures 368.58 kohm at -40, 27 and 85 C, where the kit's coefficient
# gives 17% more and 14% less. This fails once ngspice applies it.
def test_kit_resistor_stays_flat_in_ngspice(built, tmp_path):
    scaled = [built.scaled_length(50.0, "typical", temperature) for temperature in TEMPERATURES]
    lengths = [50.0] + scaled
    deck = render("kit_resistor.spice.j2", resistor=passives.RESISTOR, bias=passives.BIAS,
                  header=spice.process_header(passives.PROCESS, 27), lengths=lengths,
                  temperatures=TEMPERATURES)
    found = run_at_temperatures(deck, tmp_path, TEMPERATURES)
    nominal = found["r_1_0"][0]
    for step, temperature in enumerate(TEMPERATURES):
        measured = found[f"r_{step}_0"][0]
        assert abs(measured / nominal - 1) < 1e-3, (
            f"ngspice now moves {passives.RESISTOR} by {measured / nominal - 1:+.2%} from 27 C "
            f"to {temperature} C, so it applies the body's coefficient itself; the hand "
            f"scaling of passives and the sizer must then be dropped")
        assert built.simulated(50.0, "typical", temperature) == pytest.approx(
            measured, rel=1e-5, abs=0), temperature

        # the scaled length gives in ngspice what the kit declares for 50 um
        declared = built.declared(50.0, "typical", temperature)
        assert found[f"r_{step}_{step + 1}"][0] == pytest.approx(declared, rel=1e-5, abs=0)
    assert built.declared(50.0, "typical", 85) / built.simulated(50.0, "typical", 85) < 0.87
    assert built.declared(50.0, "typical", -40) / built.simulated(50.0, "typical", -40) > 1.16


def test_scaled_length_matches_a_hand_calculation(built):
    per_length, end = built.resistor("typical")
    head = built.head("typical")
    tc1, tc2, tnom = built.coefficients("body", "typical")
    head_tc1, head_tc2, _ = built.coefficients("head", "typical")

    # tnom is 25 C for both. At 85 C the heads follow their coefficient in
    # ngspice, the body does not.
    head_27 = head * (1 + head_tc1 * 2 + head_tc2 * 4)
    head_85 = head * (1 + head_tc1 * 60 + head_tc2 * 3600)
    body = per_length * 50e-6 + end - 2 * head_27
    declared = body * (1 + tc1 * (85 - tnom) + tc2 * (85 - tnom) ** 2) + 2 * head_85
    length = (declared - (end - 2 * head_27 + 2 * head_85)) / (per_length * 1e-6)
    assert built.declared(50.0, "typical", 85) == pytest.approx(declared, rel=1e-12, abs=0)
    assert built.scaled_length(50.0, "typical", 85) == pytest.approx(length, rel=1e-12, abs=0)
    assert 42 < length < 44
    assert built.length_for(built.simulated(80.0, "high", -40), "high", -40) == pytest.approx(
        80.0, rel=1e-12, abs=0)


def test_length_for_a_resistance_below_the_ends_fails(built):
    with pytest.raises(passives.PassivesError, match="no length"):
        built.length_for(-500.0, "typical", 27)


# ----------------------------------------------------------------------------
# Reading the kit's coefficients
# ----------------------------------------------------------------------------

MODEL_CASE = CASES / "xhigh_model.spice"
SHEET_CASE = CASES / "xhigh_sheet.spice"


def test_coefficients_of_a_written_case_are_read_and_evaluated():
    declared = passives.declared_coefficients(MODEL_CASE)
    assert declared == {
        "body": {"model": "resbody", "tc1": "{-1.0e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs}",
                 "tc2": "3.0e-6", "tnom": "20"},
        "head": {"model": "reshead", "tc1": "-5e-4", "tc2": "-1e-5", "tnom": "30"}}

    # rs = 1500 + 1 * 250, the Monte Carlo term switched off by the header
    found = passives.corner_coefficients(declared, SHEET_CASE, spice.process_header("tt", 27),
                                         str(MODEL_CASE))
    assert found["body"] == pytest.approx({"tc1": -2.75e-3, "tc2": 3e-6, "tnom": 20},
                                          rel=1e-12, abs=0)
    assert found["head"] == pytest.approx({"tc1": -5e-4, "tc2": -1e-5, "tnom": 30},
                                          rel=1e-12, abs=0)


MODEL_CASES = {
    "no_tc2":         ("tc2 = 3.0e-6", "", "resbody declares no tc2"),
    "no_tnom":        ("+ tnom = 20", "", "resbody declares no tnom"),
    "no_subcircuit":  (".subckt  sky130_fd_pr__res_xhigh_po", ".subckt  other_res",
                       "0 definitions of sky130_fd_pr__res_xhigh_po"),
    "no_ends":        (".ends sky130_fd_pr__res_xhigh_po", "", "has no .ends"),
    "no_body_model":  (".model resbody r", ".model resbulk r", "no .model resbody"),
    "no_body":        ("rbody t1 t2 resbody", "rbulk t1 t2 resbody", "no element rbody"),
    "heads_differ":   ("rend2 t2 r1 reshead", "rend2 t2 r1 resbody",
                       "head elements .* use the models resbody, reshead"),
    "no_equals":      ("tc1 = -5e-4", "tc1 -5e-4", "cannot read the assignments"),
}


@pytest.mark.parametrize("case", MODEL_CASES)
def test_garbled_model_file_fails(case, tmp_path):
    old, new, message = MODEL_CASES[case]
    text = MODEL_CASE.read_text()
    assert old in text
    path = tmp_path / "model.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(passives.PassivesError, match=message) as error:
        passives.declared_coefficients(path)
    assert "\n" not in str(error.value)


SHEET_CASES = {
    "no_rs":         ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_other_rs",
                      "names sw_sky130_fd_pr__res_xhigh_po_rs, which is not a known parameter"),
    "garbled":       ("{1500.0+corner_factor*250.0}", "{1500.0+corner_factor*}",
                      "cannot read the expression"),
    "unknown_call":  ("GAUSS(0,0.04,1)", "LIMIT(0,0.04,1)", "cannot evaluate"),
    "division":      ("{1500.0+corner_factor*250.0}", "{1500.0/(corner_factor-1)}",
                      "has no value"),
}


@pytest.mark.parametrize("case", SHEET_CASES)
def test_garbled_sheet_fails(case, tmp_path):
    old, new, message = SHEET_CASES[case]
    text = SHEET_CASE.read_text()
    assert old in text
    path = tmp_path / "sheet.spice"
    path.write_text(text.replace(old, new, 1))
    declared = passives.declared_coefficients(MODEL_CASE)
    with pytest.raises(passives.PassivesError, match=message):
        passives.corner_coefficients(declared, path, spice.process_header("tt", 27),
                                     str(MODEL_CASE))


def test_garbled_coefficient_fails(tmp_path):
    path = tmp_path / "model.spice"
    path.write_text(MODEL_CASE.read_text().replace("tc2 = 3.0e-6", "tc2 = 3.0e-6e", 1))
    declared = passives.declared_coefficients(path)
    with pytest.raises(passives.PassivesError, match="tc2 of resbody: cannot read"):
        passives.corner_coefficients(declared, SHEET_CASE, spice.process_header("tt", 27),
                                     str(path))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(passives.PassivesError, match="cannot read"):
        passives.declared_coefficients(tmp_path / "models_resistors.spice")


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


@pytest.mark.parametrize("name", ["passives.py", "tables.py", "spice.py", "layout/netlist.py",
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
    lambda record: record["resistors"]["high"].update(head_ohm=float("nan")),
    lambda record: record["coefficients"]["corners"]["low"]["body"].update(tc1="-2.3e-3"),
], ids=["ohm_per_m", "end_ohm", "farad_per_m2", "farad_per_m", "text", "head_ohm", "tc1"])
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


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("coefficients"), "lacks 'coefficients'"),
    (lambda record: record["coefficients"]["corners"]["high"].pop("head"), "lacks 'head'"),
    (lambda record: record["coefficients"]["corners"]["typical"]["body"].pop("tc2"),
     "lacks 'tc2'"),
    (lambda record: record["coefficients"].update(file=None), "is unreadable"),
], ids=["coefficients", "head", "tc2", "file"])
def test_record_without_coefficients_fails(tmp_path, change, message):
    copy_record(tmp_path, change)
    with pytest.raises(passives.PassivesError, match=message):
        passives.load(tmp_path)


def test_made_up_kit_fails_and_writes_nothing(tmp_path):
    with pytest.raises(passives.PassivesError, match="no kit nokit"):
        passives.build(tmp_path, kit="nokit")
    with pytest.raises(passives.PassivesError, match="no kit nokit"):
        passives.load(tmp_path, kit="nokit")
    assert list(tmp_path.iterdir()) == []
