import functools
import json
import re
from numbers import Number

import pytest
from liberty.parser import parse_liberty

from egris import config, liberty, logic, paths

ROOT = paths.ROOT
CASES = ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"
WRITTEN = ROOT / "lib" / f"egris__{CORNER}.lib"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
# cells of one input, whose every edge moves the output, so they have no input power
ONE_INPUT = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2", SHIFTER}
MUX = "sky130_fd_sc_hd__mux2_4"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
RANGES = ("input_voltage_range", "output_voltage_range")

# changes are facts only in the kit (-) or only in the written cell (+)
KNOWN = {
    "input power per still state": (
        set(config.cells()) - ONE_INPUT, r"\+pin \w+/internal_power/when=.*",
        "OpenSTA weights each input-pin group by its when and adds the output table on every edge"),
    "select arc per state": (
        {MUX}, r"\+pin X/(timing|internal_power) S/(when|sdf_cond)=.*",
        "S moves X both ways, so its arc and energy are written per state of A0 and A1"),
}


def text(value):
    return value.value if hasattr(value, "value") else str(value)


@functools.cache
def cells_of(path):
    return {text(group.args[0]): group for group in parse_liberty(path.read_text()).get_groups("cell")}


def shown(name, value, inputs):
    if name in ("function", "when"):
        states = logic.minterms(logic.parse_checked(text(value), inputs, name), inputs)
        return "=" + " | ".join(sorted(logic.condition(dict(zip(inputs, state))) for state in states))
    if name == "area":
        return f"={float(value):g}"
    if name in RANGES:
        return "=" + ",".join(f"{float(text(item)):g}" for item in value)
    if isinstance(value, (Number, list)):
        return ""
    return "=" + text(value)


def facts(group, inputs, path=""):
    found = {path + attribute.name + shown(attribute.name, attribute.value, inputs)
             for attribute in group.attributes}
    for child in group.groups:
        if "values" in child:
            found.add(path + child.group_name)
            continue
        related = [text(child["related_pin"])] if "related_pin" in child else []
        label = path + " ".join([child.group_name] + [text(arg) for arg in child.args] + related)
        found |= {label} | facts(child, inputs, label + "/")
    return found


def cell_facts(group):
    inputs = sorted(text(pin.args[0]) for pin in group.get_groups("pin") if text(pin["direction"]) == "input")
    return facts(group, inputs)


def differences(cell, kit_group, written_group):
    kit, written = cell_facts(kit_group), cell_facts(written_group)
    changes = {f"-{fact}" for fact in kit - written} | {f"+{fact}" for fact in written - kit}
    patterns = {name: pattern for name, (cells, pattern, _) in KNOWN.items() if cell in cells}
    unexplained = [change for change in sorted(changes)
                   if not any(re.fullmatch(pattern, change) for pattern in patterns.values())]
    missing = [f"{name} not seen" for name, pattern in patterns.items()
               if not any(re.fullmatch(pattern, change) for change in changes)]
    return unexplained + missing


def kit_cell(cell):
    return cells_of(paths.kit_liberty(CORNER))[cell]


def written_cell(path, cell):
    found = cells_of(path)
    if cell not in found:
        pytest.fail(f"{path} has no cell {cell}")
    return found[cell]


@pytest.mark.parametrize("cell", list(config.cells()))
def test_written_cell_carries_the_kit_attributes(cell):
    assert differences(cell, kit_cell(cell), written_cell(WRITTEN, cell)) == []


@pytest.mark.parametrize("cell", list(config.cells()))
def test_supplies_are_pg_pins_and_nothing_else(cell):
    group = written_cell(WRITTEN, cell)
    supplies = {text(pin.args[0]) for pin in group.get_groups("pg_pin")}
    signals = {text(pin.args[0]) for pin in group.get_groups("pin")}
    assert supplies == {text(pin.args[0]) for pin in kit_cell(cell).get_groups("pg_pin")}
    assert not supplies & signals


def test_level_shifter_carries_its_attributes():
    group = written_cell(WRITTEN, SHIFTER)
    facts = cell_facts(group)
    for fact in ("is_level_shifter=true", "level_shifter_type=LH", "input_voltage_range=1.2,2.1",
                 "output_voltage_range=1.2,2.1", "pin A/level_shifter_data_pin=true",
                 "pin A/input_signal_level=LOWLVPWR", "pin A/related_power_pin=LOWLVPWR",
                 "pin X/related_power_pin=VPWR", "pin X/power_down_function=(!LOWLVPWR+!VPWR+VGND)"):
        assert fact in facts
    assert {f"pg_pin {name}" for name in ("LOWLVPWR", "VPWR", "VGND", "VPB", "VNB")} <= facts


# planted drops

def test_an_isolation_attribute_the_writer_drops_is_caught(tmp_path):
    content = WRITTEN.read_text()
    line = '      isolation_cell_enable_pin : "true";\n'
    start = content.index(line, content.index(f'cell ("{ISO}")'))
    dropped = tmp_path / "dropped.lib"
    dropped.write_text(content[:start] + content[start + len(line):])

    before = differences(ISO, kit_cell(ISO), written_cell(WRITTEN, ISO))
    after = differences(ISO, kit_cell(ISO), written_cell(dropped, ISO))
    assert set(after) - set(before) == {"-pin SLEEP/isolation_cell_enable_pin=true"}


def test_a_pin_attribute_the_reader_drops_is_caught(tmp_path):
    kit = json.loads((CASES / "kit_tt_two_cells.json").read_text())
    tables = CASES / "tables_tt_isobufsrc_1.json"
    whole = liberty.write_cell(CORNER, ISO, kit=kit, tables=tables, out_dir=tmp_path / "whole")
    attributes = dict(kit["cells"][ISO]["pins"])["A"]["attributes"]
    attributes.remove(["isolation_cell_data_pin", "true"])
    dropped = liberty.write_cell(CORNER, ISO, kit=kit, tables=tables, out_dir=tmp_path / "dropped")

    before = differences(ISO, kit_cell(ISO), written_cell(whole, ISO))
    after = differences(ISO, kit_cell(ISO), written_cell(dropped, ISO))
    assert set(after) - set(before) == {"-pin A/isolation_cell_data_pin=true"}
