import shutil

import pytest
from liberty.parser import parse_liberty

from egris import cli, config, kit, liberty
from egris.errors import EgrisError

from conftest import borrowed_tables
from test_liberty import opensta_reads

CORNERS = sorted(config.kit_corners())
CELLS = list(config.cells())
FF = "ff_n40C_1v95"


@pytest.fixture(scope="module")
def written(tmp_path_factory, kit_facts):
    """The merged library of every cell at every kit corner, from the kit stage's facts of that corner
    and the made-up tables of the test cases."""
    folder = tmp_path_factory.mktemp("header")
    libraries = {}
    for corner in CORNERS:
        facts = kit_facts(corner)
        for cell in CELLS:
            liberty.write_cell(corner, cell, kit=facts, tables=borrowed_tables(facts["cells"][cell], cell, corner),
                               out_dir=folder / corner)
        libraries[corner] = facts, liberty.merge(corner, CELLS, lib_dir=folder / corner,
                                                 out=folder / f"{liberty.library_name(corner)}.lib")
    return libraries


def named_levels(facts):
    named = {}
    for cell in facts["cells"].values():
        for _, info in cell["pins"]:
            for key, name in info["attributes"]:
                if key in kit.LEVEL_KINDS:
                    named[(key, name)] = named.get((key, name), 0) + 1
    return named


# every kit corner

@pytest.mark.parametrize("corner", CORNERS)
def test_every_name_resolves_at_every_kit_corner(written, corner):
    facts, path = written[corner]
    counts = liberty.check_header(path, corner)
    named = named_levels(facts)
    for kind in kit.LEVEL_KINDS:
        assert counts.get(kind, 0) == sum(count for (key, _), count in named.items() if key == kind)

    library = parse_liberty(path.read_text())
    carried = {(kind, group.args[0].value): [[attribute.name, float(attribute.value)] for attribute in group.attributes]
               for kind in kit.LEVEL_KINDS for group in library.get_groups(kind)}
    levels = {(kind, name): attributes for kind, name, attributes in facts["header"]["voltage_levels"]}
    assert carried == {key: levels[key] for key in named}
    opensta_reads(path)


def test_some_kit_corners_name_voltage_levels(written):
    assert len(written) == 16
    naming = sorted(corner for corner, (facts, _) in written.items() if named_levels(facts))
    assert naming == ["ff_n40C_1v95", "ss_n40C_1v60"]
    counts = liberty.check_header(written[FF][1], FF)
    assert (counts["input_voltage"], counts["output_voltage"]) == (19, 11)


# the check on a written library

def copy(written, tmp_path, old="", new="", count=1):
    text = written[FF][1].read_text()
    assert text.count(old) >= count
    path = tmp_path / f"{liberty.library_name(FF)}.lib"
    path.write_text(text.replace(old, new, count))
    return path


def fails(path, match, corner=FF):
    with pytest.raises(EgrisError, match=match):
        liberty.check_header(path, corner)


def test_check_passes_on_the_written_library(written, tmp_path):
    counts = liberty.check_header(copy(written, tmp_path), FF)
    assert set(counts) == {"input_voltage", "output_voltage", "lu_table_template", "power_lut_template",
                           "normalized_driver_waveform", "operating_conditions", "voltage_map"}


BREAKS = {
    "pin names one level the header lacks": ('input_voltage : "GENERAL";', 'input_voltage : "GENERAL2";',
                                             "1 of .* names do not resolve: .* pin A names input_voltage 'GENERAL2'"),
    "header lacks a named level": ('output_voltage ("GENERAL")', 'output_voltage ("GENERAL2")',
                                   "11 of .* names do not resolve"),
    "table names a missing template": ('cell_rise ("del_1_3_4")', 'cell_rise ("del_1_3_5")',
                                       "1 of .* cell_rise del_1_3_5 names lu_table_template 'del_1_3_5'"),
    "power table names a missing template": ('rise_power ("power_outputs_3_4")', 'rise_power ("power_outputs_3_5")',
                                             "names power_lut_template 'power_outputs_3_5'"),
    "cell names another waveform": ('driver_waveform_rise : "ramp";', 'driver_waveform_rise : "ramp2";',
                                    "names normalized_driver_waveform 'ramp2'"),
    "supply names a missing voltage": ('voltage_name : "KAPWR";', 'voltage_name : "KAPWR2";',
                                       "names voltage_map 'KAPWR2'"),
    "conditions that do not resolve": ('operating_conditions ("ff_n40C_1v95")', 'operating_conditions ("ff")',
                                       "library names operating_conditions 'ff_n40C_1v95'"),
    "conditions named after another corner": ('"ff_n40C_1v95"', '"tt_025C_1v80"',
                                              "default_operating_conditions is \\['tt_025C_1v80'\\], not the corner"),
    "table of no known kind": ('cell_rise ("del_1_3_4")', 'cell_rize ("del_1_3_4")',
                               "cell_rize del_1_3_4 is a table without a known template kind"),
    "level given twice": ('  output_voltage ("GENERAL") {', '  input_voltage ("GENERAL") {\n  }\n'
                          '  output_voltage ("GENERAL") {', "input_voltage GENERAL is defined twice"),
    "garbled group head": ("  cell (", "  cell ( {", "liberty-parser cannot read it"),
    "supply names a number": ('voltage_name : "KAPWR";', "voltage_name : 1.8;",
                              "gives voltage_name 1.8, which is not a name"),
    "voltage_map of one field": ('voltage_map ("VGND", 0);', 'voltage_map ("VGND");', "cannot read voltage_map"),
}


@pytest.mark.parametrize("name", sorted(BREAKS))
def test_check_fails_on_a_broken_library(written, tmp_path, name):
    old, new, match = BREAKS[name]
    fails(copy(written, tmp_path, old, new, 2 if name == "conditions named after another corner" else 1), match)


def test_check_fails_on_a_missing_or_garbled_file(written, tmp_path):
    fails(tmp_path / "nokit.lib", "Liberty file not found")
    path = copy(written, tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    fails(path, "liberty-parser cannot read it")
    path.write_text("")
    fails(path, "liberty-parser cannot read it")


def test_check_fails_on_another_library(written, tmp_path):
    fails(copy(written, tmp_path), "library 'egris__ff_n40C_1v95' is not egris__ss_100C_1v60", corner="ss_100C_1v60")


def test_check_fails_when_it_finds_nothing_to_check(written, tmp_path):
    path = copy(written, tmp_path)
    header = kit.without_cells(path.read_text(), set(), str(path))
    path.write_text(header)
    fails(path, "no cell group")
    path.write_text(header[:header.rindex("}")] + '  cell ("sky130_fd_sc_hd__inv_2") {\n    area : 1;\n  }\n}\n')
    fails(path, "cell sky130_fd_sc_hd__inv_2 names nothing")


def test_cli_checks_each_corner_and_stops_on_a_failure(written, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(liberty, "merged_path", lambda corner: tmp_path / f"{liberty.library_name(corner)}.lib")
    shutil.copy(written[FF][1], tmp_path)
    assert cli.main(["check-header", "--corners", FF]) == 0
    assert "names resolve" in capsys.readouterr().out
    assert cli.main(["check-header", "--corners", FF, "tt_025C_1v80"]) == 2
    assert "egris__tt_025C_1v80.lib: Liberty file not found" in capsys.readouterr().err
    assert cli.main(["check-header", "--corners", "nokit_025C_1v80"]) == 2
