import json
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egris import config, kit
from egris.errors import EgrisError

FIXTURES = Path(__file__).parent / "fixtures" / "kit"
LIBERTY = FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CDL = FIXTURES / "sky130_fd_sc_hd.cdl"
LEF = FIXTURES / "sky130_fd_sc_hd.lef"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
NAND = "sky130_fd_sc_hd__nand2_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
CELLS = [INVERTER, ISOLATION]


def build(tmp_path, cells=CELLS, **sources):
    files = {"liberty_path": LIBERTY, "cdl_path": CDL, "lef_path": LEF} | sources
    return kit.build_kit("tt_025C_1v80", cells, out_dir=tmp_path / "kit", **files)


def copy_with(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def fails(tmp_path, match, **arguments):
    with pytest.raises(EgrisError, match=match):
        build(tmp_path, **arguments)
    assert not (tmp_path / "kit").exists()


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    path = build(tmp_path_factory.mktemp("facts"))
    return json.loads(path.read_text())


# header

def test_header(facts):
    header = facts["header"]
    assert facts["corner"] == "tt_025C_1v80"
    assert facts["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert facts["source"] == str(LIBERTY)
    names = [name for name, _ in header["attributes"]]
    assert names[:3] == ["delay_model", "bus_naming_style", "time_unit"]
    assert ["driver_model", "ramp"] in header["attributes"]
    assert ["nom_voltage", 1.8] in header["attributes"]
    assert ["default_max_transition", 1.5] in header["attributes"]
    for skipped in kit.HEADER_SKIP + ("voltage_map", "technology", "capacitive_load_unit"):
        assert skipped not in names
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["technology"] == "cmos"
    assert header["operating_conditions"] == {
        "name": "tt_025C_1v80", "voltage": 1.8, "process": 1.0, "temperature": 25.0, "tree_type": "balanced_tree"}
    assert header["thresholds"] == {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
        "slew_derate_from_library": 1.0}
    assert header["defines"] == [
        ["def_sim_opt", "library", "string"], ["default_arc_mode", "library", "string"],
        ["default_constraint_arc_mode", "library", "string"], ["driver_model", "library", "string"],
        ["leakage_sim_opt", "library", "string"], ["min_pulse_width_mode", "library", "string"],
        ["simulator", "library", "string"], ["switching_power_split_model", "library", "string"],
        ["sim_opt", "timing", "string"], ["violation_delay_degrade_pct", "timing", "string"]]
    assert header["driver_waveform"] == {
        "name": "ramp", "template": "driver_waveform_template",
        "index_1": [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5],
        "index_2": [0.0, 0.5, 1.0]}
    assert "values" not in header["driver_waveform"]
    assert facts["voltage_map"][:2] == [["VSS", 0.0], ["KAPWR", 1.8]]
    assert [name for name, _ in facts["voltage_map"]] == [
        "VSS", "KAPWR", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"]


# cells

def test_inverter(facts):
    cell = facts["cells"][INVERTER]
    assert cell["ports"] == [["A", "input"], ["KAPWR", "input"], ["VGND", "input"], ["VNB", "input"],
                             ["VPB", "input"], ["VPWR", "input"], ["Y", "output"]]
    assert cell["area"] == 5.0048
    assert cell["attributes"] == [["always_on", "true"], ["cell_footprint", "sky130_fd_sc_hd__clkinvkapwr"],
                                  ["driver_waveform_fall", "ramp"], ["driver_waveform_rise", "ramp"]]
    assert cell["pg_pins"][0] == ["KAPWR", {"pg_type": "backup_power", "voltage_name": "KAPWR"}]
    assert cell["pg_pins"][1] == ["VGND", {"pg_type": "primary_ground", "voltage_name": "VGND",
                                           "related_bias_pin": "VNB"}]
    assert [name for name, _ in cell["pg_pins"]] == ["KAPWR", "VGND", "VNB", "VPB", "VPWR"]
    assert cell["pins"] == [
        ["A", {"direction": "input", "related_power_pin": "KAPWR", "related_ground_pin": "VGND",
               "attributes": [["clock", "false"], ["max_transition", 1.5]]}],
        ["Y", {"direction": "output", "function": "(!A)", "related_power_pin": "KAPWR",
               "related_ground_pin": "VGND",
               "attributes": [["max_capacitance", 0.395518], ["max_transition", 1.498576],
                              ["power_down_function", "(!KAPWR+VGND)"]]}]]
    assert cell["axes"] == {"Y": {"A": {
        "index_1": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
        "index_2": [0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518],
        "template": "del_1_7_7"}}}
    assert cell["leakage_when"] == ["A", "!A"]


def test_isolation_cell(facts):
    cell = facts["cells"][ISOLATION]
    assert [port for port, _ in cell["ports"]] == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert cell["area"] == 6.256
    assert ["is_isolation_cell", "true"] in cell["attributes"]
    pins = dict(cell["pins"])
    assert ["isolation_cell_data_pin", "true"] in pins["A"]["attributes"]
    assert ["isolation_cell_enable_pin", "true"] in pins["SLEEP"]["attributes"]
    assert pins["X"]["function"] == "(A&!SLEEP)"
    for pin in pins.values():
        assert not {"capacitance", "rise_capacitance", "fall_capacitance"} & {name for name, _ in pin["attributes"]}
    assert sorted(cell["axes"]["X"]) == ["A", "SLEEP"]
    assert cell["axes"]["X"]["SLEEP"]["index_2"][-1] == 0.0824074
    assert cell["leakage_when"] == ["!A&SLEEP", "!A&!SLEEP", "A&SLEEP", "A&!SLEEP"]
    names = {name for name, _ in cell["attributes"]}
    assert not names & {"area", "cell_leakage_power"}


def test_load_kit(tmp_path):
    build(tmp_path)
    data = kit.load_kit("tt_025C_1v80", tmp_path / "kit")
    assert sorted(data["cells"]) == sorted(CELLS)


def test_load_kit_missing_or_garbled(tmp_path):
    with pytest.raises(EgrisError, match="not built"):
        kit.load_kit("tt_025C_1v80", tmp_path)
    (tmp_path / "tt_025C_1v80.json").write_text('{"corner": "tt_025C_1v80", ')
    with pytest.raises(EgrisError, match="cannot read"):
        kit.load_kit("tt_025C_1v80", tmp_path)
    (tmp_path / "tt_025C_1v80.json").write_text('{"corner": "tt_025C_1v80"}')
    with pytest.raises(EgrisError, match="not a kit facts file"):
        kit.load_kit("tt_025C_1v80", tmp_path)


# bad input

def test_unknown_cell(tmp_path):
    fails(tmp_path, "sky130_fd_sc_hd__nokit_1", cells=[INVERTER, "sky130_fd_sc_hd__nokit_1"])


def test_no_cells(tmp_path):
    fails(tmp_path, "kit tt_025C_1v80: no cells named", cells=[])


def test_cell_missing_from_cdl(tmp_path):
    cdl = copy_with(tmp_path, CDL, f".SUBCKT {ISOLATION} ", ".SUBCKT sky130_fd_sc_hd__nokit_1 ")
    fails(tmp_path, f"unknown cell {ISOLATION}: no .SUBCKT", cdl_path=cdl)


@pytest.mark.parametrize("source", ["liberty_path", "cdl_path", "lef_path"])
def test_missing_file(tmp_path, source):
    missing = tmp_path / "nokit" / "sky130_fd_sc_hd.missing"
    fails(tmp_path, "nokit.*not found", **{source: missing})


def test_liberty_pin_renamed(tmp_path):
    liberty = copy_with(tmp_path, LIBERTY, 'pin ("SLEEP")', 'pin ("SLEEP_B")')
    with pytest.raises(EgrisError) as error:
        build(tmp_path, liberty_path=liberty)
    message = str(error.value)
    assert ISOLATION in message
    assert "['A', 'SLEEP', 'VGND', 'VNB', 'VPB', 'VPWR', 'X']" in message
    assert "['A', 'SLEEP_B', 'VGND', 'VNB', 'VPB', 'VPWR', 'X']" in message
    assert not (tmp_path / "kit").exists()


def test_cdl_extra_port(tmp_path):
    old = f".SUBCKT {INVERTER} A KAPWR VGND VNB VPB VPWR Y\n*.PININFO A:I KAPWR:I VGND:I VNB:I VPB:I VPWR:I Y:O"
    new = f".SUBCKT {INVERTER} A KAPWR LOWLVPWR VGND VNB VPB VPWR Y\n" \
          "*.PININFO A:I KAPWR:I LOWLVPWR:I VGND:I VNB:I VPB:I VPWR:I Y:O"
    cdl = copy_with(tmp_path, CDL, old, new)
    fails(tmp_path, r"CDL ports \['A', 'KAPWR', 'LOWLVPWR'", cdl_path=cdl)


def test_direction_disagrees(tmp_path):
    cdl = copy_with(tmp_path, CDL, "VPWR:I X:O", "VPWR:I X:B")
    fails(tmp_path, "pin X is inout", cdl_path=cdl)


def test_pininfo_unreadable(tmp_path):
    cdl = copy_with(tmp_path, CDL, "VPWR:I X:O", "VPWR:I X:Q")
    fails(tmp_path, "unreadable PININFO", cdl_path=cdl)


def test_pininfo_missing_port(tmp_path):
    cdl = copy_with(tmp_path, CDL, "VPWR:I X:O", "VPWR:I")
    fails(tmp_path, "does not cover ports", cdl_path=cdl)


def test_liberty_truncated(tmp_path):
    text = LIBERTY.read_text()
    liberty = tmp_path / LIBERTY.name
    liberty.write_text(text[: len(text) // 2])
    fails(tmp_path, "cannot parse Liberty", liberty_path=liberty)


def test_liberty_bad_number(tmp_path):
    liberty = copy_with(tmp_path, LIBERTY, "max_transition : 1.5000000000;", "max_transition : 1.5.0;")
    fails(tmp_path, "cannot read value '1.5.0'", liberty_path=liberty)


def test_liberty_threshold_missing(tmp_path):
    liberty = copy_with(tmp_path, LIBERTY, "input_threshold_pct_rise : 50.000000000;\n", "")
    fails(tmp_path, "no numeric input_threshold_pct_rise", liberty_path=liberty)


def test_liberty_wrong_corner(tmp_path):
    liberty = copy_with(tmp_path, LIBERTY, 'library ("sky130_fd_sc_hd__tt_025C_1v80")',
                        'library ("sky130_fd_sc_hd__tt_100C_1v80")')
    fails(tmp_path, "is not sky130_fd_sc_hd__tt_025C_1v80", liberty_path=liberty)


DEFINE = "define(driver_model,library,string);"


@pytest.mark.parametrize("new, match", [
    ("define(driver_model,library);", "garbled define with 2 fields, not 3"),
    ("define(driver_model,library,string,string);", "garbled define with 4 fields, not 3"),
    ("define(driver_model,library,strng);", "define of driver_model in library has type 'strng'"),
    ("define(driver_model,1.5,string);", "garbled define \\['driver_model', '1.5', 'string'\\]"),
    ("define(driver_model,library,string);\n    define(driver_model,library,float);",
     "driver_model is defined twice for library"),
])
def test_liberty_define_garbled(tmp_path, new, match):
    liberty = copy_with(tmp_path, LIBERTY, DEFINE, new)
    fails(tmp_path, match, liberty_path=liberty)


def test_liberty_define_inside_a_cell(tmp_path):
    old = 'cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {\n'
    liberty = copy_with(tmp_path, LIBERTY, old, old + "        define(cell_note,cell,string);\n")
    fails(tmp_path, "define outside the library group", liberty_path=liberty)


WAVEFORM_INDEX_2 = 'index_2("0.0000000000, 0.5000000000, 1.0000000000");'


@pytest.mark.parametrize("old, new, match", [
    ('variable_2 : "normalized_voltage";', 'variable_2 : "total_output_net_capacitance";', "has variables"),
    ('lu_table_template ("driver_waveform_template")', 'lu_table_template ("nokit_template")',
     "expected one lu_table_template driver_waveform_template, found 0"),
    ('driver_waveform_name : "ramp";\n', "", "expected one driver_waveform_name, found 0"),
    (WAVEFORM_INDEX_2, WAVEFORM_INDEX_2.replace("1.0000000000", "1.0000001"), "voltages from 0 to 1"),
    (WAVEFORM_INDEX_2, WAVEFORM_INDEX_2.replace("0.5000000000", "1.5000000000"), "not a strictly increasing"),
    (WAVEFORM_INDEX_2, WAVEFORM_INDEX_2.replace("0.5000000000", "0.5x"), "cannot read index"),
    ('index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000',
     'index_1("0.0000000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000',
     "needs positive slews"),
    ('normalized_driver_waveform ("driver_waveform_template") {', 'normalized_driver_waveform () {',
     "expected one template name, found 0"),
])
def test_liberty_waveform_unreadable(tmp_path, old, new, match):
    liberty = copy_with(tmp_path, LIBERTY, old, new)
    fails(tmp_path, match, liberty_path=liberty)


def test_liberty_waveform_missing(tmp_path):
    text = LIBERTY.read_text()
    start = text.index("    normalized_driver_waveform (")
    end = text.index("    }\n", start) + len("    }\n")
    liberty = tmp_path / LIBERTY.name
    liberty.write_text(text[:start] + text[end:])
    fails(tmp_path, "expected one normalized_driver_waveform, found 0", liberty_path=liberty)


def test_liberty_index_unreadable(tmp_path):
    table = 'cell_rise ("del_1_7_7") {\n                    index_1("0.0100000000, 0.0230506000,'
    liberty = copy_with(tmp_path, LIBERTY, table, table.replace("0.0230506000", "0.02305x"))
    fails(tmp_path, "cannot read index", liberty_path=liberty)


def test_lef_size_missing(tmp_path):
    lef = copy_with(tmp_path, LEF, "  SIZE 2.300 BY 2.720 ;\n", "")
    fails(tmp_path, f"MACRO {ISOLATION} has no SIZE", lef_path=lef)


def test_lef_macro_missing(tmp_path):
    lef = copy_with(tmp_path, LEF, f"MACRO {INVERTER}\n", "MACRO sky130_fd_sc_hd__nokit_1\n")
    fails(tmp_path, f"no MACRO {INVERTER}", lef_path=lef)


# voltage levels

HEADER_FF = FIXTURES / "headers" / "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def level_text(text, kind):
    body = re.search(rf'{kind} \("GENERAL"\) {{(.*?)}}', text, re.S).group(1)
    return [[key, float(number)] for key, number in re.findall(r"(\w+) : (\S+);", body)]


def test_voltage_levels_of_the_header(facts):
    text = HEADER_FF.read_text()
    levels = kit.read_levels(parse_liberty(text), str(HEADER_FF))
    assert levels == [["input_voltage", "GENERAL", level_text(text, "input_voltage")],
                      ["output_voltage", "GENERAL", level_text(text, "output_voltage")]]
    assert [len(attributes) for _, _, attributes in levels] == [4, 4]
    assert facts["header"]["voltage_levels"] == []


def with_levels(tmp_path, old, new):
    text = HEADER_FF.read_text()
    start = text.index('    input_voltage ("GENERAL")')
    end = text.index("    library_features")
    levels = text[start:end]
    assert old in levels
    return copy_with(tmp_path, LIBERTY, "    voltage_map(", levels.replace(old, new, 1) + "    voltage_map(")


def test_voltage_levels_read_by_the_kit_stage(tmp_path):
    data = json.loads(build(tmp_path, liberty_path=with_levels(tmp_path, "", "")).read_text())
    text = HEADER_FF.read_text()
    assert data["header"]["voltage_levels"][0] == ["input_voltage", "GENERAL", level_text(text, "input_voltage")]


@pytest.mark.parametrize("old, new, match", [
    ("vih : 1.5600000000;", 'vih : "high";', "needs numeric levels"),
    ('output_voltage ("GENERAL")', 'input_voltage ("GENERAL")', "input_voltage 'GENERAL' is unnamed or given twice"),
    ('output_voltage ("GENERAL")', "output_voltage ()", "output_voltage needs one name, found 0"),
])
def test_voltage_levels_unreadable(tmp_path, old, new, match):
    fails(tmp_path, match, liberty_path=with_levels(tmp_path, old, new))


# cells left out of the parse

def library_groups(library):
    return [str(group) for group in library.groups if group.group_name != "cell"]


def test_cut_keeps_the_header_and_the_cells_named():
    text = LIBERTY.read_text()
    whole = parse_liberty(text)
    cut = parse_liberty(kit.without_cells(text, {INVERTER, SHIFTER}, "fixture"))
    assert [group.args for group in cut.get_groups("cell")] == [[INVERTER], [SHIFTER]]
    assert str(cut.get_group("cell", SHIFTER)) == str(whole.get_group("cell", SHIFTER))
    assert library_groups(cut) == library_groups(whole)
    assert [str(item) for item in cut.attributes + cut.defines] == \
           [str(item) for item in whole.attributes + whole.defines]


def test_cut_gives_the_facts_of_a_whole_parse(tmp_path):
    facts = json.loads(build(tmp_path, cells=[INVERTER, SHIFTER]).read_text())
    whole = parse_liberty(LIBERTY.read_text())
    name, header, voltage_map = kit.read_header(whole, "tt_025C_1v80", str(LIBERTY))
    assert (facts["library"], facts["header"], facts["voltage_map"]) == (name, header, voltage_map)
    cell = kit.read_cell(whole, SHIFTER, kit.cdl_subckts(CDL.read_text(), CDL), LEF.read_text(), (LIBERTY, CDL, LEF))
    assert facts["cells"][SHIFTER] == json.loads(json.dumps(cell))


def test_cut_skips_braces_and_cells_in_strings_and_comments(tmp_path):
    old = f'cell ("{NAND}") {{\n'
    new = old + '        comment : "a } brace and cell (\\"x\\") {";\n        /* } cell (nokit) { */\n'
    liberty = copy_with(tmp_path, LIBERTY, old, new)
    cut = parse_liberty(kit.without_cells(liberty.read_text(), {INVERTER}, "fixture"))
    assert [group.args for group in cut.get_groups("cell")] == [[INVERTER]]
    assert library_groups(cut) == library_groups(parse_liberty(LIBERTY.read_text()))


def test_cut_keeps_a_library_group_after_the_cells(tmp_path):
    text = LIBERTY.read_text()
    tail = '    lu_table_template ("nokit_after") {\n        variable_1 : "input_net_transition";\n    }\n}\n'
    liberty = tmp_path / LIBERTY.name
    liberty.write_text(text[:text.rindex("}")] + tail)
    cut = parse_liberty(kit.without_cells(liberty.read_text(), {INVERTER}, "fixture"))
    assert len(cut.get_groups("lu_table_template", "nokit_after")) == 1


def test_cut_fails_on_a_cell_left_open(tmp_path):
    text = LIBERTY.read_text()
    start = text.index(f'cell ("{NAND}")')
    liberty = tmp_path / LIBERTY.name
    liberty.write_text(text[:start] + text[start:].replace("        }\n", "", 1))
    fails(tmp_path, "cannot parse Liberty \\(unbalanced braces\\)", liberty_path=liberty)


# corners file

HEADERS = FIXTURES / "headers"


def corner_dir(tmp_path):
    folder = tmp_path / "lib"
    shutil.copytree(HEADERS, folder)
    return folder


def test_kit_corners(tmp_path):
    folder = corner_dir(tmp_path)
    shutil.copy(folder / "sky130_fd_sc_hd__ff_n40C_1v95.lib", folder / "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib")
    out = kit.kit_corners(folder, tmp_path / "kit.toml")
    assert out.read_text().startswith("# generated by `egris kit-corners`")
    corners = config.kit_corners(out)
    assert sorted(corners) == ["ff_n40C_1v95", "ss_100C_1v60", "tt_025C_1v80"]
    assert corners["ss_100C_1v60"] == {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100.0,
                                       "liberty": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
    assert corners["ff_n40C_1v95"]["vdd"] == 1.95
    assert corners["ff_n40C_1v95"]["temp"] == -40.0
    assert corners["tt_025C_1v80"]["process"] == "tt"
    assert corners["tt_025C_1v80"]["temp"] == 25.0


def corners_fail(tmp_path, folder, match):
    out = tmp_path / "kit.toml"
    with pytest.raises(EgrisError, match=match):
        kit.kit_corners(folder, out)
    assert not out.exists()


def test_kit_corners_renamed_file(tmp_path):
    folder = corner_dir(tmp_path)
    (folder / "sky130_fd_sc_hd__ss_100C_1v60.lib").rename(folder / "sky130_fd_sc_hd__ss_100C_1v40.lib")
    corners_fail(tmp_path, folder, "does not match ss_100C_1v40")


def test_kit_corners_voltage_disagrees(tmp_path):
    folder = corner_dir(tmp_path)
    path = folder / "sky130_fd_sc_hd__ss_100C_1v60.lib"
    path.write_text(path.read_text().replace("voltage : 1.6000000000;", "voltage : 1.6000001;", 1))
    corners_fail(tmp_path, folder, "give 1.6 V and 100 C, the name ss_100C_1v60 gives 1.6 V")


def test_kit_corners_temperature_disagrees(tmp_path):
    folder = corner_dir(tmp_path)
    path = folder / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    path.write_text(path.read_text().replace("temperature : 25.000000000;", "temperature : 25.001;", 1))
    corners_fail(tmp_path, folder, "25.001 C")


def test_kit_corners_library_name_disagrees(tmp_path):
    folder = corner_dir(tmp_path)
    shutil.copy(folder / "sky130_fd_sc_hd__tt_025C_1v80.lib", folder / "sky130_fd_sc_hd__tt_100C_1v80.lib")
    corners_fail(tmp_path, folder, "does not match tt_100C_1v80")


def test_kit_corners_lone_ccsnoise(tmp_path):
    folder = corner_dir(tmp_path)
    (folder / "sky130_fd_sc_hd__ff_n40C_1v95.lib").rename(folder / "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib")
    corners_fail(tmp_path, folder, "no plain Liberty file")


def test_kit_corners_garbled(tmp_path):
    folder = corner_dir(tmp_path)
    path = folder / "sky130_fd_sc_hd__ss_100C_1v60.lib"
    path.write_text(path.read_text().replace("voltage : 1.6000000000;", "voltage : 1.6.0;", 1))
    corners_fail(tmp_path, folder, "cannot read value")


def test_kit_corners_empty(tmp_path):
    (tmp_path / "nokit").mkdir()
    corners_fail(tmp_path, tmp_path / "nokit", "no sky130_fd_sc_hd__")
