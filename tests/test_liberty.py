import copy
import json
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egris import kit as kit_stage
from egris import liberty
from egris.errors import EgrisError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
MUX = "sky130_fd_sc_hd__mux2_4"
KIT_FILES = {INV: "kit_tt_two_cells.json", ISO: "kit_tt_two_cells.json", MUX: "kit_tt_mux2.json"}
TABLE_FILES = {INV: "tables_tt_clkinvkapwr_2.json", ISO: "tables_tt_isobufsrc_1.json",
               MUX: "tables_tt_mux2_4.json"}


def load(name):
    return json.loads((CASES / name).read_text())


def write(cell, out_dir, kit=None, tables=None):
    return liberty.write_cell(CORNER, cell, kit=kit or CASES / KIT_FILES[cell],
                              tables=tables or CASES / TABLE_FILES[cell], out_dir=out_dir)


def text(value):
    return value.value if hasattr(value, "value") else value


def parsed_cell(path, cell):
    library = parse_liberty(path.read_text())
    return library, library.get_group("cell", cell)


def senses(path, cell):
    _, group = parsed_cell(path, cell)
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = text(timing["when"]) if "when" in timing else None
            found[(text(pin.args[0]), text(timing["related_pin"]), when)] = text(timing["timing_sense"])
    return found


def nothing_written(folder):
    return not list(Path(folder).rglob("*.lib"))


# header and pins

def test_header_equals_the_kit(tmp_path):
    path = write(ISO, tmp_path)
    kit = load(KIT_FILES[ISO])
    header = kit["header"]
    library, _ = parsed_cell(path, ISO)

    assert text(library.args[0]) == f"egris__{CORNER}"
    for name, value in header["attributes"]:
        if isinstance(value, str):
            assert text(library[name]) == value, name
        else:
            assert float(library[name]) == pytest.approx(value, rel=1e-7), name
    assert [text(item) for item in library["technology"]] == [header["technology"]]
    scale, unit = library["capacitive_load_unit"]
    assert (float(scale), text(unit)) == (header["capacitive_load_unit"][0], header["capacitive_load_unit"][1])

    conditions = library.get_group("operating_conditions")
    assert text(conditions.args[0]) == header["operating_conditions"]["name"]
    for name, value in header["operating_conditions"].items():
        if name != "name":
            written = conditions[name]
            assert (text(written) if isinstance(value, str) else float(written)) == value, name
    written_map = [(text(name), float(volts)) for name, volts in library.get_attributes("voltage_map")]
    assert written_map == [(name, volts) for name, volts in kit["voltage_map"]]
    assert "egris_extrapolated" not in library


def test_file_starts_with_generator_and_run(tmp_path):
    path = write(INV, tmp_path)
    first = path.read_text().splitlines()[0]
    assert first.startswith("/* egris liberty")
    assert load(TABLE_FILES[INV])["run"] in first
    assert path == tmp_path / f"{INV}.lib"


@pytest.mark.parametrize("cell", [INV, ISO, MUX])
def test_signal_pins_carry_their_supplies(tmp_path, cell):
    path = write(cell, tmp_path)
    _, group = parsed_cell(path, cell)
    pins = dict(load(KIT_FILES[cell])["cells"][cell]["pins"])
    written = {text(pin.args[0]): pin for pin in group.get_groups("pin")}
    assert list(written) == list(pins)
    for name, info in pins.items():
        assert text(written[name]["related_power_pin"]) == info["related_power_pin"]
        assert text(written[name]["related_ground_pin"]) == info["related_ground_pin"]
        assert text(written[name]["direction"]) == info["direction"]


@pytest.mark.parametrize("cell", [INV, ISO, MUX])
def test_every_supply_is_a_pg_pin_and_nowhere_else(tmp_path, cell):
    path = write(cell, tmp_path)
    _, group = parsed_cell(path, cell)
    facts = load(KIT_FILES[cell])["cells"][cell]
    supplies = [name for name, _ in facts["pg_pins"]]
    assert [text(pin.args[0]) for pin in group.get_groups("pg_pin")] == supplies
    for pg_pin, (name, info) in zip(group.get_groups("pg_pin"), facts["pg_pins"]):
        assert {attribute.name: text(attribute.value) for attribute in pg_pin.attributes} == info
    pins = [text(pin.args[0]) for pin in group.get_groups("pin")]
    assert not set(pins) & set(supplies)
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            assert text(timing["related_pin"]) not in supplies


def test_a_supply_among_the_signal_pins_fails(tmp_path):
    kit = load(KIT_FILES[ISO])
    facts = kit["cells"][ISO]
    facts["pins"].append(["VPWR", {"direction": "input", "related_power_pin": "VPWR",
                                   "related_ground_pin": "VGND", "attributes": []}])
    with pytest.raises(EgrisError, match="VPWR"):
        write(ISO, tmp_path, kit=kit)
    assert nothing_written(tmp_path)


# senses

def test_senses_of_the_cases(tmp_path):
    assert senses(write(INV, tmp_path), INV) == {("Y", "A", None): "negative_unate"}
    assert senses(write(ISO, tmp_path), ISO) == {("X", "A", None): "positive_unate",
                                                 ("X", "SLEEP", None): "negative_unate"}
    assert senses(write(MUX, tmp_path), MUX) == {("X", "A0", None): "positive_unate",
                                                 ("X", "A1", None): "positive_unate",
                                                 ("X", "S", "!A0&A1"): "positive_unate",
                                                 ("X", "S", "A0&!A1"): "negative_unate"}


def test_conditional_arcs_carry_a_verilog_sdf_cond(tmp_path):
    _, group = parsed_cell(write(MUX, tmp_path), MUX)
    conditions = {text(timing["when"]): text(timing["sdf_cond"])
                  for timing in group.get_group("pin", "X").get_groups("timing") if "when" in timing}
    assert conditions == {"!A0&A1": "A0 == 1'b0 && A1 == 1'b1", "A0&!A1": "A0 == 1'b1 && A1 == 1'b0"}
    plain = [timing for timing in group.get_group("pin", "X").get_groups("timing") if "when" not in timing]
    assert plain and not any("sdf_cond" in timing for timing in plain)


@pytest.mark.parametrize("function, pin, inputs, when, sense", [
    ("(!A)", "A", ["A"], None, "negative_unate"),
    ("A'", "A", ["A"], None, "negative_unate"),
    ("(A&!SLEEP)", "A", ["A", "SLEEP"], None, "positive_unate"),
    ("(A&!SLEEP)", "SLEEP", ["A", "SLEEP"], None, "negative_unate"),
    ("(A^B)", "A", ["A", "B"], None, "non_unate"),
    ("(A^B)", "A", ["A", "B"], "B", "negative_unate"),
    ("(A^B)", "A", ["A", "B"], "!B", "positive_unate"),
    ("(A0&!S) | (A1&S)", "S", ["A0", "A1", "S"], None, "non_unate"),
    ("A0 S' + A1 S", "S", ["A0", "A1", "S"], "A0&!A1", "negative_unate"),
    ("!(A B)", "B", ["A", "B"], None, "negative_unate"),
    ("A*B|C", "C", ["A", "B", "C"], None, "positive_unate"),
    ("A & 1", "A", ["A"], None, "positive_unate"),
    ("0 + !A", "A", ["A"], None, "negative_unate"),
    # ^ binds tighter than &, as in OpenSTA, so this is A&(B^C) and A is positive
    ("A&B^C", "A", ["A", "B", "C"], None, "positive_unate"),
])
def test_timing_sense(function, pin, inputs, when, sense):
    assert liberty.timing_sense(function, pin, inputs, when) == sense


@pytest.mark.parametrize("function, pin, inputs, when", [
    ("(A&B)", "B", ["A", "B"], "!A"),
    ("(A|B)", "C", ["A", "B"], None),
    ("(A&D)", "A", ["A", "B"], None),
    ("(A&", "A", ["A"], None),
    ("A ^ ^ B", "A", ["A", "B"], None),
    ("A $ B", "A", ["A", "B"], None),
    ("", "A", ["A"], None),
    ("(A^B)", "A", ["A", "B"], "A&B"),
])
def test_timing_sense_rejects_bad_input(function, pin, inputs, when):
    with pytest.raises(EgrisError):
        liberty.timing_sense(function, pin, inputs, when)


def test_sdf_condition_needs_a_product_of_pin_states():
    assert liberty.sdf_condition("A0&!A1", ["A0", "A1", "S"]) == "A0 == 1'b1 && A1 == 1'b0"
    with pytest.raises(EgrisError):
        liberty.sdf_condition("A0|A1", ["A0", "A1", "S"])


# values

def close(written, expected):
    if isinstance(expected, list):
        return len(written) == len(expected) and all(close(a, b) for a, b in zip(written, expected))
    return written == pytest.approx(expected, rel=5e-7, abs=1e-15)


@pytest.mark.parametrize("cell", [INV, ISO, MUX])
def test_read_back_equals_the_tables(tmp_path, cell):
    tables = load(TABLE_FILES[cell])
    read = liberty.read_tables(write(cell, tmp_path), cell)

    assert close(read["index_1"], tables["index_1"]) and close(read["index_2"], tables["index_2"])
    assert len(read["arcs"]) == len(tables["arcs"])
    written = {(arc["pin"], arc["related_pin"], arc["when"]): arc for arc in read["arcs"]}
    for arc in tables["arcs"]:
        found = written[(arc["pin"], arc["related_pin"], arc["when"])]
        for kind in liberty.DELAY_TABLES + liberty.POWER_TABLES:
            assert close(found[kind], arc[kind]), kind
    written = {(entry["pin"], entry["when"]): entry for entry in read["input_power"]}
    assert len(written) == len(tables["input_power"])
    for entry in tables["input_power"]:
        for kind in liberty.POWER_TABLES:
            assert close(written[(entry["pin"], entry["when"])][kind], entry[kind])
    assert read["capacitance"].keys() == tables["capacitance"].keys()
    for pin, edges in tables["capacitance"].items():
        assert close([read["capacitance"][pin]["rise"], read["capacitance"][pin]["fall"]],
                     [edges["rise"], edges["fall"]])
    assert [entry["when"] for entry in read["leakage"]] == [entry["when"] for entry in tables["leakage"]]
    assert close([entry["value"] for entry in read["leakage"]], [entry["value"] for entry in tables["leakage"]])


def test_numbers_are_written_with_seven_significant_digits(tmp_path):
    tables = load(TABLE_FILES[INV])
    tables["arcs"][0]["cell_rise"][0][0] = 0.0253123456789
    tables["capacitance"]["A"]["rise"] = 0.00531234567
    path = write(INV, tmp_path, tables=tables)
    content = path.read_text()
    assert '"0.02531235, ' in content
    assert "rise_capacitance : 0.005312346;" in content


def test_capacitance_is_the_greater_edge_in_both_orders(tmp_path):
    tables = load(TABLE_FILES[ISO])
    assert tables["capacitance"]["A"]["rise"] > tables["capacitance"]["A"]["fall"]
    assert tables["capacitance"]["SLEEP"]["fall"] > tables["capacitance"]["SLEEP"]["rise"]
    _, group = parsed_cell(write(ISO, tmp_path), ISO)
    assert float(group.get_group("pin", "A")["capacitance"]) == tables["capacitance"]["A"]["rise"]
    assert float(group.get_group("pin", "SLEEP")["capacitance"]) == tables["capacitance"]["SLEEP"]["fall"]


def test_cell_leakage_is_the_mean_of_the_states(tmp_path):
    tables = load(TABLE_FILES[ISO])
    _, group = parsed_cell(write(ISO, tmp_path), ISO)
    values = [entry["value"] for entry in tables["leakage"]]
    assert float(group["cell_leakage_power"]) == pytest.approx(sum(values) / len(values), rel=5e-7)


@pytest.mark.parametrize("temperature, extrapolated", [
    (25.0, False), (-40.0, False), (-40.5, True), (125.0, False), (125.5, True),
])
def test_corner_outside_the_temperature_range_is_marked(tmp_path, temperature, extrapolated):
    kit = load(KIT_FILES[INV])
    kit["header"]["operating_conditions"]["temperature"] = temperature
    path = write(INV, tmp_path, kit=kit)
    library, _ = parsed_cell(path, INV)
    content = path.read_text()
    assert ("egris_extrapolated : true;" in content) == extrapolated
    own = [(define.group_name, define.attribute_type) for define in library.defines
           if define.attribute_name == "egris_extrapolated"]
    assert own == ([("library", "boolean")] if extrapolated else [])
    if extrapolated:
        opensta_reads(path)


# defines and driver waveform

KIT_DEFINED = ["default_arc_mode", "default_constraint_arc_mode", "driver_model", "min_pulse_width_mode",
               "switching_power_split_model"]


def carried(group):
    found = {(group.group_name, attribute.name) for attribute in group.attributes}
    for child in group.groups:
        found |= carried(child)
    return found


def defines_of(path):
    return [(define.attribute_name, define.group_name, define.attribute_type)
            for define in parse_liberty(path.read_text()).defines]


def needed(path, kit):
    written = carried(parse_liberty(path.read_text()))
    return {tuple(entry) for entry in kit["header"]["defines"] if (entry[1], entry[0]) in written}


@pytest.mark.parametrize("cell", [INV, ISO, MUX])
def test_defines_are_exactly_those_of_the_written_attributes(tmp_path, cell):
    kit = load(KIT_FILES[cell])
    path = write(cell, tmp_path)
    written = defines_of(path)
    assert len(written) == len(set(written))
    assert set(written) == needed(path, kit)
    assert sorted(name for name, _, _ in written) == KIT_DEFINED
    kit_names = {name for name, _, _ in kit["header"]["defines"]}
    assert {"def_sim_opt", "simulator", "sim_opt", "violation_delay_degrade_pct"} <= kit_names


def test_cell_and_pin_defines_follow_the_cell_into_the_merge(tmp_path):
    kit = load(KIT_FILES[ISO])
    kit["header"]["defines"] += [["cell_note", "cell", "string"], ["pin_note", "pin", "string"]]
    kit["cells"][ISO]["attributes"].append(["cell_note", "isolation"])
    dict(kit["cells"][ISO]["pins"])["A"]["attributes"].append(["pin_note", "data"])
    write(ISO, tmp_path, kit=kit)
    write(INV, tmp_path, kit=kit)

    iso = defines_of(tmp_path / f"{ISO}.lib")
    assert ("cell_note", "cell", "string") in iso and ("pin_note", "pin", "string") in iso
    assert set(iso) == needed(tmp_path / f"{ISO}.lib", kit)
    assert set(defines_of(tmp_path / f"{INV}.lib")) == needed(tmp_path / f"{INV}.lib", kit)
    assert not {name for name, _, _ in defines_of(tmp_path / f"{INV}.lib")} & {"cell_note", "pin_note"}

    for order in ([INV, ISO], [ISO, INV]):
        merged = liberty.merge(CORNER, order, lib_dir=tmp_path, out=tmp_path / "merged.lib")
        written = defines_of(merged)
        assert len(written) == len(set(written))
        assert set(written) == needed(merged, kit) == set(iso)
        opensta_reads(merged)
        yosys_reads(merged)


def test_merge_rejects_defines_that_disagree(tmp_path):
    kit = load(KIT_FILES[ISO])
    kit["header"]["defines"].append(["cell_note", "cell", "string"])
    kit["cells"][ISO]["attributes"].append(["cell_note", "isolation"])
    write(ISO, tmp_path, kit=kit)
    kit = load(KIT_FILES[INV])
    kit["header"]["defines"].append(["cell_note", "cell", "float"])
    kit["cells"][INV]["attributes"].append(["cell_note", 2.0])
    write(INV, tmp_path, kit=kit)
    with pytest.raises(EgrisError, match="cell_note for cell"):
        liberty.merge(CORNER, [ISO, INV], lib_dir=tmp_path, out=tmp_path / "merged" / "out.lib")
    assert not (tmp_path / "merged").exists()


def redefined(entries):
    kit = load(KIT_FILES[ISO])
    kit["header"]["defines"] = [entry for entry in kit["header"]["defines"] if entry[0] != "driver_model"] + entries
    return kit


BAD_DEFINES = {
    "wrong group": ([["driver_model", "cell", "string"]], "defines driver_model for cell, but the file carries "
                                                          "it in library"),
    "wrong type": ([["driver_model", "library", "float"]],
                   "driver_model in library is \"ramp\", which its define as float"),
    "not boolean": ([["driver_model", "library", "boolean"]], "define as boolean does not allow"),
    "unknown type": ([["driver_model", "library", "strng"]], "type 'strng'"),
    "two fields": ([["driver_model", "library"]], "garbled define"),
    "four fields": ([["driver_model", "library", "string", "string"]], "garbled define"),
    "name with a space": ([["driver model", "library", "string"]], "garbled define"),
    "not a list": (["driver_model"], "garbled define"),
    "number as group": ([["driver_model", 1.0, "string"]], "garbled define"),
    "defined twice": ([["driver_model", "library", "string"], ["driver_model", "library", "string"]],
                      "defined twice"),
}


@pytest.mark.parametrize("name", sorted(BAD_DEFINES))
def test_bad_define_in_the_kit_facts_fails(tmp_path, name):
    entries, message = BAD_DEFINES[name]
    with pytest.raises(EgrisError, match=message):
        write(ISO, tmp_path, kit=redefined(entries))
    assert nothing_written(tmp_path)


def test_define_types_just_inside_and_past_their_limits(tmp_path):
    kit = redefined([["driver_model", "library", "string"], ["nom_voltage", "library", "integer"]])
    kit["header"]["attributes"] = [[name, 2.0 if name == "nom_voltage" else value]
                                   for name, value in kit["header"]["attributes"]]
    assert ("nom_voltage", "library", "integer") in defines_of(write(ISO, tmp_path / "two", kit=kit))
    kit["header"]["attributes"] = [[name, 2.5 if name == "nom_voltage" else value]
                                   for name, value in kit["header"]["attributes"]]
    with pytest.raises(EgrisError, match="nom_voltage in library is 2.5, which its define as integer"):
        write(ISO, tmp_path / "half", kit=kit)
    assert nothing_written(tmp_path / "half")


def test_cell_naming_another_waveform_fails(tmp_path):
    kit = load(KIT_FILES[ISO])
    kit["cells"][ISO]["attributes"] = [[name, "ramp_fast" if name == "driver_waveform_rise" else value]
                                       for name, value in kit["cells"][ISO]["attributes"]]
    with pytest.raises(EgrisError, match="driver_waveform_rise names the driver waveform \"ramp_fast\""):
        write(ISO, tmp_path, kit=kit)
    assert nothing_written(tmp_path)


def with_thresholds(kit, **changes):
    kit["header"]["thresholds"].update(changes)
    kit["header"]["attributes"] = [[name, changes.get(name, value)] for name, value in kit["header"]["attributes"]]
    return kit


def written_waveform(path):
    library = parse_liberty(path.read_text())
    waveforms = library.get_groups("normalized_driver_waveform")
    assert len(waveforms) == 1
    waveform = waveforms[0]
    template = library.get_group("lu_table_template", text(waveform.args[0]))
    assert (text(template["variable_1"]), text(template["variable_2"])) == ("input_net_transition",
                                                                           "normalized_voltage")
    index_1 = [float(value) for value in waveform.get_array("index_1")[0]]
    index_2 = [float(value) for value in waveform.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in waveform.get_array("values")]
    return text(waveform["driver_waveform_name"]), text(waveform.args[0]), index_1, index_2, values


@pytest.mark.parametrize("lower, upper, derate", [(20.0, 80.0, 1.0), (10.0, 90.0, 1.0), (30.0, 70.0, 0.5)])
def test_waveform_is_the_ramp_of_the_decks(tmp_path, lower, upper, derate):
    kit = with_thresholds(load(KIT_FILES[ISO]), slew_derate_from_library=derate,
                          slew_lower_threshold_pct_rise=lower, slew_lower_threshold_pct_fall=lower,
                          slew_upper_threshold_pct_rise=upper, slew_upper_threshold_pct_fall=upper)
    name, template, index_1, index_2, values = written_waveform(write(ISO, tmp_path, kit=kit))
    facts = kit["header"]["driver_waveform"]
    assert (name, template) == (facts["name"], facts["template"]) == ("ramp", "driver_waveform_template")
    assert index_1 == facts["index_1"] and index_2 == facts["index_2"]
    full_swing = derate * 100.0 / (upper - lower)
    assert close(values, [[voltage * slew * full_swing for voltage in index_2] for slew in index_1])
    assert values[-1][-1] == pytest.approx(1.5 * full_swing, rel=5e-7)


def test_waveform_moves_with_the_thresholds_and_derate(tmp_path):
    plain = written_waveform(write(ISO, tmp_path / "plain"))[4]
    wider = written_waveform(write(ISO, tmp_path / "wider", kit=with_thresholds(
        load(KIT_FILES[ISO]), slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=90.0)))[4]
    derated = written_waveform(write(ISO, tmp_path / "derated", kit=with_thresholds(
        load(KIT_FILES[ISO]), slew_derate_from_library=0.8)))[4]
    assert wider[-1][-1] == pytest.approx(plain[-1][-1] * 60 / 70, rel=5e-7)
    assert derated[-1][-1] == pytest.approx(plain[-1][-1] * 0.8, rel=5e-7)


@pytest.mark.parametrize("lower_fall, upper_fall, fails", [
    (20.0, 80.0, False),
    (30.0, 90.0, False),
    (20.1, 80.1, False),
    (20.0, 80.00001, True),
    (20.0, 90.0, True),
])
def test_rise_and_fall_ramps_must_agree(tmp_path, lower_fall, upper_fall, fails):
    kit = with_thresholds(load(KIT_FILES[ISO]), slew_lower_threshold_pct_fall=lower_fall,
                          slew_upper_threshold_pct_fall=upper_fall)
    if not fails:
        assert written_waveform(write(ISO, tmp_path, kit=kit))[0] == "ramp"
        return
    with pytest.raises(EgrisError, match="rising input .* falling one, so the one driver waveform "
                                         "\"ramp\" cannot describe both"):
        write(ISO, tmp_path, kit=kit)
    assert nothing_written(tmp_path)


def test_index_points_that_seven_digits_would_merge(tmp_path):
    kit = load(KIT_FILES[ISO])
    index_1 = [0.01, 0.0230506, 1.774768, 1.7747683, 5.0]
    kit["header"]["driver_waveform"]["index_1"] = index_1
    path = write(ISO, tmp_path, kit=kit)
    assert written_waveform(path)[2] == index_1
    assert 'index_1 ("0.01, 0.0230506, 1.774768, 1.7747683, 5");' in path.read_text()
    assert 'index_1 ("0.01, 0.13, 1.5");' in path.read_text()
    opensta_reads(path)


def waveform_facts(key, value):
    return lambda kit: kit["header"]["driver_waveform"].__setitem__(key, value)


WAVEFORM_BREAKS = {
    "missing": (lambda kit: kit["header"].pop("driver_waveform"), "malformed entry"),
    "index_1 not increasing": (waveform_facts("index_1", [0.01, 0.4, 0.07]), "not strictly increasing"),
    "index_1 one point": (waveform_facts("index_1", [0.01]), "at least two points"),
    "index_1 from zero": (waveform_facts("index_1", [0.0, 0.4]), "positive slews"),
    "index_2 past one": (waveform_facts("index_2", [0.0, 0.5, 1.01]), "voltages from 0 to 1"),
    "index_2 below zero": (waveform_facts("index_2", [-0.01, 0.5, 1.0]), "voltages from 0 to 1"),
    "index_2 text": (waveform_facts("index_2", [0.0, "0.5", 1.0]), "not a finite number"),
    "no name": (lambda kit: kit["header"]["driver_waveform"].pop("name"), "malformed entry"),
    "quoted name": (waveform_facts("name", 'ramp"'), "cannot be written as a Liberty string"),
    "slew thresholds equal": (lambda kit: with_thresholds(kit, slew_lower_threshold_pct_rise=80.0),
                              "give no rise ramp"),
    "derate zero": (lambda kit: with_thresholds(kit, slew_derate_from_library=0.0), "give no rise ramp"),
}


@pytest.mark.parametrize("name", sorted(WAVEFORM_BREAKS))
def test_bad_waveform_facts_fail(tmp_path, name):
    kit = load(KIT_FILES[ISO])
    change, message = WAVEFORM_BREAKS[name]
    change(kit)
    with pytest.raises(EgrisError, match=message):
        write(ISO, tmp_path, kit=kit)
    assert nothing_written(tmp_path)


# voltage levels

HEADER_FF = ROOT / "tests" / "fixtures" / "kit" / "headers" / "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def with_levels(cell, names):
    """The case kit with the voltage levels of the ff_n40C_1v95 header fixture, named by the pins of cell
    in names as the kit's pins at that corner name them."""
    kit = load(KIT_FILES[cell])
    kit["header"]["voltage_levels"] = kit_stage.read_levels(parse_liberty(HEADER_FF.read_text()), str(HEADER_FF))
    for name, info in kit["cells"][cell]["pins"]:
        if name in names:
            info["attributes"].insert(0, [f"{info['direction']}_voltage", names[name]])
    return kit


def level_groups(path):
    library = parse_liberty(path.read_text())
    return {(group.group_name, text(group.args[0])): {attribute.name: float(attribute.value)
                                                      for attribute in group.attributes}
            for kind in kit_stage.LEVEL_KINDS for group in library.get_groups(kind)}


def test_levels_named_by_the_pins_are_written(tmp_path):
    kit = with_levels(ISO, {"A": "GENERAL", "X": "GENERAL"})
    levels = {(kind, name): dict(attributes) for kind, name, attributes in kit["header"]["voltage_levels"]}
    iso = write(ISO, tmp_path, kit=kit)
    inv = write(INV, tmp_path, kit=kit)
    assert level_groups(iso) == levels
    assert level_groups(inv) == {}
    for order in ([INV, ISO], [ISO, INV]):
        merged = liberty.merge(CORNER, order, lib_dir=tmp_path, out=tmp_path / "merged.lib")
        assert level_groups(merged) == levels
        assert merged.read_text().count('input_voltage ("GENERAL")') == 1
        counts = liberty.check_header(merged, CORNER)
        assert (counts["input_voltage"], counts["output_voltage"]) == (1, 1)
        opensta_reads(merged)
        yosys_reads(merged)

    output_only = write(ISO, tmp_path / "output", kit=with_levels(ISO, {"X": "GENERAL"}))
    assert list(level_groups(output_only)) == [("output_voltage", "GENERAL")]


def test_pin_naming_a_level_the_kit_lacks_fails(tmp_path):
    with pytest.raises(EgrisError, match='pin attribute input_voltage names "GENERAL2", but the kit\'s header '
                                         "has no input_voltage group of that name"):
        write(ISO, tmp_path, kit=with_levels(ISO, {"A": "GENERAL", "SLEEP": "GENERAL2"}))
    kit = with_levels(ISO, {"A": "GENERAL"})
    del kit["header"]["voltage_levels"]
    with pytest.raises(EgrisError, match="malformed define, driver waveform or voltage level"):
        write(ISO, tmp_path, kit=kit)
    assert nothing_written(tmp_path)


def test_merge_rejects_levels_that_disagree(tmp_path):
    write(ISO, tmp_path, kit=with_levels(ISO, {"A": "GENERAL"}))
    kit = with_levels(INV, {"A": "GENERAL"})
    kit["header"]["voltage_levels"][0][2][0][1] += 0.01
    write(INV, tmp_path, kit=kit)
    with pytest.raises(EgrisError, match='library group input_voltage \\("GENERAL"\\) of .* differs'):
        liberty.merge(CORNER, [ISO, INV], lib_dir=tmp_path, out=tmp_path / "merged" / "out.lib")
    assert not (tmp_path / "merged").exists()


def test_kit_stage_facts_give_a_file_that_the_tools_read(tmp_path):
    fixtures = ROOT / "tests" / "fixtures" / "kit"
    facts = kit_stage.build_kit(CORNER, [ISO], liberty_path=fixtures / f"sky130_fd_sc_hd__{CORNER}.lib",
                                cdl_path=fixtures / "sky130_fd_sc_hd.cdl", lef_path=fixtures / "sky130_fd_sc_hd.lef",
                                out_dir=tmp_path / "kit")
    path = write(ISO, tmp_path, kit=facts)
    assert sorted(name for name, _, _ in defines_of(path)) == KIT_DEFINED
    assert set(defines_of(path)) == needed(path, json.loads(facts.read_text()))
    assert written_waveform(path)[2] == json.loads(facts.read_text())["header"]["driver_waveform"]["index_1"]
    opensta_reads(path)
    yosys_reads(path)


# tools

def opensta_reads(path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = path.with_suffix(".read.tcl")
    script.write_text(f"read_liberty {path}\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report
    assert "Warning" not in report and "Error" not in report, report


def yosys_reads(path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report
    assert "ERROR" not in report and "warning" not in report.lower(), report


def write_all(folder):
    for cell in (ISO, INV, MUX):
        write(cell, folder)
    return liberty.merge(CORNER, [ISO, INV, MUX], lib_dir=folder, out=folder / "merged.lib")


def test_opensta_reads_written_and_merged_files(tmp_path):
    merged = write_all(tmp_path)
    for cell in (ISO, INV, MUX):
        opensta_reads(tmp_path / f"{cell}.lib")
    opensta_reads(merged)


def test_yosys_reads_written_and_merged_files(tmp_path):
    merged = write_all(tmp_path)
    for cell in (ISO, INV, MUX):
        yosys_reads(tmp_path / f"{cell}.lib")
    yosys_reads(merged)


def test_read_check_fails_on_a_garbled_file(tmp_path):
    path = write(INV, tmp_path)
    path.write_text(path.read_text().replace('"negative_unate"', '"negative_unated"', 1))
    with pytest.raises(AssertionError):
        opensta_reads(path)
    path.write_text(path.read_text()[:2000])
    with pytest.raises(AssertionError):
        yosys_reads(path)


# merge

def test_merge_shares_templates_and_keeps_the_cell_order(tmp_path):
    merged = write_all(tmp_path)
    content = merged.read_text()
    assert content.startswith("/* egris liberty merge")
    for template in ('lu_table_template ("del_1_3_4")', 'power_lut_template ("power_outputs_3_4")',
                     'power_lut_template ("power_inputs_3")', 'lu_table_template ("del_1_4_3")',
                     'power_lut_template ("power_outputs_4_3")'):
        assert content.count(template) == 1, template
    assert "power_inputs_4" not in content

    library = parse_liberty(content)
    assert [text(group.args[0]) for group in library.get_groups("cell")] == [ISO, INV, MUX]
    for cell in (ISO, INV, MUX):
        assert liberty.read_tables(merged, cell) == liberty.read_tables(tmp_path / f"{cell}.lib", cell)

    reordered = liberty.merge(CORNER, [MUX, ISO, INV], lib_dir=tmp_path, out=tmp_path / "reordered.lib")
    assert [text(group.args[0]) for group in parse_liberty(reordered.read_text()).get_groups("cell")] == [MUX, ISO, INV]


def test_merge_rejects_unequal_headers(tmp_path):
    write(ISO, tmp_path)
    kit = load(KIT_FILES[INV])
    kit["header"]["attributes"] = [[name, 1.79 if name == "nom_voltage" else value]
                                   for name, value in kit["header"]["attributes"]]
    write(INV, tmp_path, kit=kit)
    for order in ([ISO, INV], [INV, ISO]):
        with pytest.raises(EgrisError, match="header"):
            liberty.merge(CORNER, order, lib_dir=tmp_path, out=tmp_path / "merged" / "out.lib")
    assert not (tmp_path / "merged").exists()


def test_merge_stops_on_a_missing_cell_file(tmp_path):
    write(ISO, tmp_path)
    with pytest.raises(EgrisError, match=INV):
        liberty.merge(CORNER, [ISO, INV], lib_dir=tmp_path, out=tmp_path / "merged" / "out.lib")
    assert not (tmp_path / "merged").exists()


def test_merge_rejects_a_file_of_another_corner(tmp_path):
    write(ISO, tmp_path)
    with pytest.raises(EgrisError):
        liberty.merge("ss_100C_1v60", [ISO], lib_dir=tmp_path, out=tmp_path / "merged" / "out.lib")
    assert not (tmp_path / "merged").exists()


# bad input

def test_missing_tables_file_fails(tmp_path):
    with pytest.raises(EgrisError, match="not found"):
        write(ISO, tmp_path / "out", tables=tmp_path / "absent.json")
    assert nothing_written(tmp_path)


def test_garbled_tables_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / TABLE_FILES[ISO]).read_text()[:700])
    with pytest.raises(EgrisError, match="not valid JSON"):
        write(ISO, tmp_path / "out", tables=garbled)
    assert nothing_written(tmp_path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(EgrisError, match="not found"):
        write(ISO, tmp_path / "out", kit=tmp_path / "nokit.json")
    assert nothing_written(tmp_path)


def test_kit_of_an_unbuilt_corner_fails(tmp_path):
    with pytest.raises(EgrisError, match="nokit"):
        liberty.write_cell("nokit", ISO, tables=CASES / TABLE_FILES[ISO], out_dir=tmp_path)
    assert nothing_written(tmp_path)


def test_cell_missing_from_the_kit_fails(tmp_path):
    with pytest.raises(EgrisError, match=MUX):
        write(MUX, tmp_path, kit=CASES / KIT_FILES[ISO])
    assert nothing_written(tmp_path)


def broken(change):
    tables = load(TABLE_FILES[ISO])
    change(tables)
    return tables


BREAKS = {
    "row missing": lambda tables: tables["arcs"][0]["cell_rise"].pop(),
    "short row": lambda tables: tables["arcs"][1]["fall_power"][2].pop(),
    "long row": lambda tables: tables["arcs"][1]["rise_transition"][0].append(0.9),
    "short input power": lambda tables: tables["input_power"][0]["rise_power"].pop(),
    "text value": lambda tables: tables["arcs"][0]["cell_fall"][1].__setitem__(1, "0.08"),
    "nan value": lambda tables: tables["arcs"][0]["cell_fall"][1].__setitem__(1, float("nan")),
    "table missing": lambda tables: tables["arcs"][0].pop("fall_transition"),
    "capacitance missing": lambda tables: tables.pop("capacitance"),
    "capacitance pin missing": lambda tables: tables["capacitance"].pop("SLEEP"),
    "capacitance not positive": lambda tables: tables["capacitance"]["A"].__setitem__("fall", 0.0),
    "index not increasing": lambda tables: tables.__setitem__("index_2", [0.0005, 0.019, 0.0046, 0.083]),
    "index repeated": lambda tables: tables.__setitem__("index_1", [0.01, 0.01, 1.5]),
    "unknown related pin": lambda tables: tables["arcs"][1].__setitem__("related_pin", "SLEEP_B"),
    "unknown output": lambda tables: tables["arcs"][0].__setitem__("pin", "Y"),
    "input as output": lambda tables: tables["arcs"][0].__setitem__("pin", "SLEEP"),
    "kit arc missing": lambda tables: tables["arcs"].pop(1),
    "arc twice": lambda tables: tables["arcs"].append(copy.deepcopy(tables["arcs"][0])),
    "input power of an output": lambda tables: tables["input_power"][0].__setitem__("pin", "X"),
    "input power twice": lambda tables: tables["input_power"].append(copy.deepcopy(tables["input_power"][0])),
    "leakage state missing": lambda tables: tables["leakage"].pop(),
    "leakage empty": lambda tables: tables.__setitem__("leakage", []),
    "leakage state unknown": lambda tables: tables["leakage"][0].__setitem__("when", "!A&SLEEP_B"),
    "other cell": lambda tables: tables.__setitem__("cell", INV),
    "other corner": lambda tables: tables.__setitem__("corner", "ss_100C_1v60"),
    "run missing": lambda tables: tables.pop("run"),
}


@pytest.mark.parametrize("name", sorted(BREAKS))
def test_bad_tables_fail_and_write_nothing(tmp_path, name):
    with pytest.raises(EgrisError):
        write(ISO, tmp_path, tables=broken(BREAKS[name]))
    assert nothing_written(tmp_path)


def test_input_power_written_twice_for_one_when_names_the_pin_and_when(tmp_path):
    tables = load(TABLE_FILES[ISO])
    second = copy.deepcopy(tables["input_power"][1])
    assert (second["pin"], second["when"]) == ("SLEEP", "!A")
    second["rise_power"] = [value * 2 for value in second["rise_power"]]
    tables["input_power"].append(second)
    with pytest.raises(EgrisError, match="input power of SLEEP: written twice for when '!A'"):
        write(ISO, tmp_path, tables=tables)
    assert nothing_written(tmp_path)

    tables["input_power"][-1]["when"] = "A"
    path = write(ISO, tmp_path, tables=tables)
    assert [(entry["pin"], entry["when"]) for entry in liberty.read_tables(path, ISO)["input_power"]] == [
        ("A", "SLEEP"), ("SLEEP", "!A"), ("SLEEP", "A")]


def test_leakage_states_match_the_kit_in_any_spelling(tmp_path):
    tables = load(TABLE_FILES[ISO])
    tables["leakage"][0]["when"] = "SLEEP & !A"
    path = write(ISO, tmp_path, tables=tables)
    assert liberty.read_tables(path, ISO)["leakage"][0]["when"] == "SLEEP & !A"


def test_kit_of_another_corner_fails(tmp_path):
    with pytest.raises(EgrisError, match="corner"):
        liberty.write_cell("ss_100C_1v60", ISO, kit=CASES / KIT_FILES[ISO],
                           tables=CASES / TABLE_FILES[ISO], out_dir=tmp_path)
    assert nothing_written(tmp_path)


def test_kit_without_a_header_entry_fails(tmp_path):
    kit = load(KIT_FILES[ISO])
    del kit["header"]["operating_conditions"]
    with pytest.raises(EgrisError, match="malformed"):
        write(ISO, tmp_path, kit=kit)
    assert nothing_written(tmp_path)


# reader

def test_reader_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(EgrisError, match="not found"):
        liberty.read_tables(tmp_path / "absent.lib", ISO)
    path = write(ISO, tmp_path)
    with pytest.raises(EgrisError):
        liberty.read_tables(path, INV)
    content = path.read_text()
    path.write_text(content[: len(content) // 2])
    with pytest.raises(EgrisError):
        liberty.read_tables(path, ISO)


def test_reader_fails_on_a_table_with_its_own_grid(tmp_path):
    path = write(ISO, tmp_path)
    content = path.read_text()
    grid = 'index_2 ("0.0005, 0.0046, 0.019, 0.083");'
    assert grid in content
    path.write_text(content.replace(grid, 'index_2 ("0.0005, 0.0046, 0.02, 0.083");', 1))
    with pytest.raises(EgrisError, match="grid"):
        liberty.read_tables(path, ISO)


def test_reader_fails_on_values_that_do_not_fill_the_grid(tmp_path):
    path = write(INV, tmp_path)
    content = path.read_text()
    start = content.index('values ("', content.index("cell_fall"))
    end = content.index(");", start)

    short_row = content.index(",", start)
    path.write_text(content[:short_row] + content[content.index(",", short_row + 1):])
    with pytest.raises(EgrisError):
        liberty.read_tables(path, INV)

    last_row = content.rindex(", \\", start, end)
    path.write_text(content[:last_row] + content[end:])
    with pytest.raises(EgrisError, match="index"):
        liberty.read_tables(path, INV)


def test_reader_fails_on_an_arc_without_internal_power(tmp_path):
    path = write(INV, tmp_path)
    content = path.read_text()
    start = content.index("      internal_power () {\n        related_pin")
    end = content.index("\n      }\n", start) + len("\n      }\n")
    path.write_text(content[:start] + content[end:])
    with pytest.raises(EgrisError, match="internal_power"):
        liberty.read_tables(path, INV)
