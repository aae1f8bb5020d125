import json
import math
import re
from numbers import Real
from pathlib import Path

from liberty.parser import parse_liberty

from . import paths
from .decks import ramp_per_slew
from .errors import EgrisError
from .kit import LEVEL_KINDS, WAVEFORM_VARIABLES, check_define, kit_path, load_kit, value as kit_value
from .logic import minterms as _minterms, parse_checked as _parse, sdf_condition, timing_sense

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TEMPERATURE_RANGE = (-40.0, 125.0)
SHARED_KINDS = ("lu_table_template", "power_lut_template", "normalized_driver_waveform") + LEVEL_KINDS
WAVEFORM_ATTRIBUTES = ("driver_waveform", "driver_waveform_rise", "driver_waveform_fall")

# library groups and voltage_map entries that an attribute names, and the template kind of each table
NAMED_BY = {
    "input_voltage": "input_voltage",
    "output_voltage": "output_voltage",
    "driver_waveform": "normalized_driver_waveform",
    "driver_waveform_rise": "normalized_driver_waveform",
    "driver_waveform_fall": "normalized_driver_waveform",
    "default_operating_conditions": "operating_conditions",
    "default_wire_load": "wire_load",
    "voltage_name": "voltage_map",
    "input_signal_level": "voltage_map",
    "output_signal_level": "voltage_map",
}
TEMPLATE_OF = {kind: "lu_table_template" for kind in DELAY_TABLES + ("normalized_driver_waveform",)}
TEMPLATE_OF.update({kind: "power_lut_template" for kind in POWER_TABLES})
OWN_DEFINES = [["egris_extrapolated", "library", "boolean"]]

# rise and fall ramps may differ by rounding only, since one waveform stands for both
RAMP_MATCH = 1e-9

# attributes that the writer derives itself, so the kit must not repeat them
OWN_CELL_ATTRIBUTES = {"area", "cell_leakage_power"}
OWN_PIN_ATTRIBUTES = {"direction", "function", "related_power_pin", "related_ground_pin",
                      "capacitance", "rise_capacitance", "fall_capacitance"}

FIRST_LINE = re.compile(r"/\* egris liberty: (\S+) at (\S+), run (.*) \*/")
DEFINE_LINE = re.compile(r"  define \((\w+), (\w+), (\w+)\);")
WRITTEN_ATTRIBUTE = re.compile(r"(\w+)\s*(?::\s*(.*);|\()")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def library_name(corner):
    return f"egris__{corner}"


def cell_path(corner, cell, out_dir=None):
    return Path(out_dir or paths.BUILD / "lib" / corner) / f"{cell}.lib"


# values and groups

def _number(value, where, digits=7):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise EgrisError(f"{where}: {value!r} is not a finite number")
    text = f"{float(value):.{digits}g}"
    return "0" if text == "-0" else text


def _string(value, where):
    if not isinstance(value, str) or not value or any(mark in value for mark in '"\\\n'):
        raise EgrisError(f"{where}: {value!r} cannot be written as a Liberty string")
    return f'"{value}"'


def _value(value, where):
    if isinstance(value, bool):
        return '"true"' if value else '"false"'
    if isinstance(value, str):
        return _string(value, where)
    return _number(value, where)


def _attribute(name, value, depth, where):
    pad = "  " * depth
    if isinstance(value, list):
        parts = ", ".join(_value(item, f"{where} {name}") for item in value)
        return f"{pad}{name} ({parts});"
    return f"{pad}{name} : {_value(value, f'{where} {name}')};"


def _row_text(row):
    return ", ".join(_number(value, "table") for value in row)


def _index_text(index):
    """Seven significant digits, or as many more as keep every point above the one before, because
    two points of the kit's waveform index at ss_n40C_1v60 differ only in the eighth digit."""
    for digits in range(7, 18):
        texts = [_number(value, "index", digits) for value in index]
        if all(float(upper) > float(lower) for lower, upper in zip(texts, texts[1:])):
            return ", ".join(texts)
    raise EgrisError(f"index {index} is not strictly increasing")


def _table(kind, template, index_1, index_2, values, depth):
    pad = "  " * depth
    lines = [f'{pad}{kind} ("{template}") {{', f'{pad}  index_1 ("{_index_text(index_1)}");']
    if index_2 is None:
        lines.append(f'{pad}  values ("{_row_text(values)}");')
    else:
        lines.append(f'{pad}  index_2 ("{_index_text(index_2)}");')
        rows = [f'"{_row_text(row)}"' for row in values]
        lines.append(f"{pad}  values ({rows[0]}" + "".join(f", \\\n{pad}    {row}" for row in rows[1:]) + ");")
    lines.append(f"{pad}}}")
    return lines


def _templates(rows, columns, input_power):
    placeholder_1 = ", ".join(str(number) for number in range(1, rows + 1))
    placeholder_2 = ", ".join(str(number) for number in range(1, columns + 1))
    groups = [
        [f'  lu_table_template ("del_1_{rows}_{columns}") {{',
         '    variable_1 : "input_net_transition";',
         '    variable_2 : "total_output_net_capacitance";',
         f'    index_1 ("{placeholder_1}");',
         f'    index_2 ("{placeholder_2}");',
         "  }"],
        [f'  power_lut_template ("power_outputs_{rows}_{columns}") {{',
         '    variable_1 : "input_transition_time";',
         '    variable_2 : "total_output_net_capacitance";',
         f'    index_1 ("{placeholder_1}");',
         f'    index_2 ("{placeholder_2}");',
         "  }"],
    ]
    if input_power:
        groups.append([f'  power_lut_template ("power_inputs_{rows}") {{',
                       '    variable_1 : "input_transition_time";',
                       f'    index_1 ("{placeholder_1}");',
                       "  }"])
    return groups


# inputs

def _load(source, what):
    if isinstance(source, dict):
        return source, what
    path = Path(source)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise EgrisError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EgrisError(f"{path}: cannot read {what} ({error})") from None
    except json.JSONDecodeError as error:
        raise EgrisError(f"{path}: {what} is not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise EgrisError(f"{path}: {what} is not a JSON object")
    return data, str(path)


def _axis(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise EgrisError(f"{where}: needs a list of at least two points, found {values!r}")
    for value in values:
        _number(value, where)
    if any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise EgrisError(f"{where}: {values} is not strictly increasing")
    return [float(value) for value in values]


def _vector(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise EgrisError(f"{where}: needs {length} values, found {values!r}")
    for value in values:
        _number(value, where)
    return [float(value) for value in values]


def _matrix(values, rows, columns, where):
    if not isinstance(values, list) or len(values) != rows:
        count = len(values) if isinstance(values, list) else values
        raise EgrisError(f"{where}: needs {rows} rows of {columns}, found {count!r} rows")
    return [_vector(row, columns, f"{where} row {number}") for number, row in enumerate(values)]


def _header(kit, corner, source):
    header = kit["header"]
    lines = []
    temperature = header["operating_conditions"]["temperature"]
    _number(temperature, f"{source} operating temperature")
    extrapolated = not TEMPERATURE_RANGE[0] <= temperature <= TEMPERATURE_RANGE[1]

    lines.append(f"  technology ({_string(header['technology'], source + ' technology')});")
    for name, value in header["attributes"]:
        lines.append(_attribute(name, value, 1, source))
    scale, unit = header["capacitive_load_unit"]
    lines.append(f"  capacitive_load_unit ({_number(scale, source)}, {_string(unit, source)});")

    conditions = header["operating_conditions"]
    lines.append(f"  operating_conditions ({_string(conditions['name'], source)}) {{")
    for name, value in conditions.items():
        if name != "name":
            lines.append(_attribute(name, value, 2, f"{source} operating_conditions"))
    lines.append("  }")

    for name, volts in kit["voltage_map"]:
        lines.append(f"  voltage_map ({_string(name, source)}, {_number(volts, source)});")
    if extrapolated:
        lines.append("  egris_extrapolated : true;")
    return lines


def _waveform(kit, source):
    facts = kit["header"]["driver_waveform"]
    where = f"{source} driver_waveform"
    index_1 = _axis(facts["index_1"], f"{where} index_1")
    index_2 = _axis(facts["index_2"], f"{where} index_2")
    if index_1[0] <= 0 or index_2[0] < 0 or index_2[-1] > 1:
        raise EgrisError(f"{where}: index_1 {index_1} needs positive slews and index_2 {index_2} "
                         "voltages from 0 to 1")
    name = _string(facts["name"], f"{where} name")
    template = _string(facts["template"], f"{where} template")

    rise, fall = ramp_per_slew(kit, "rise"), ramp_per_slew(kit, "fall")
    if not math.isclose(rise, fall, rel_tol=RAMP_MATCH):
        raise EgrisError(f"{source}: the slew thresholds give a full-swing ramp of {rise:.7g} times the slew "
                         f"for a rising input and {fall:.7g} for a falling one, so the one driver waveform "
                         f"{name} cannot describe both")
    values = [[voltage * slew * rise for voltage in index_2] for slew in index_1]

    lines = [f"  lu_table_template ({template}) {{",
             f'    variable_1 : "{WAVEFORM_VARIABLES[0]}";',
             f'    variable_2 : "{WAVEFORM_VARIABLES[1]}";',
             f'    index_1 ("{", ".join(str(number) for number in range(1, len(index_1) + 1))}");',
             f'    index_2 ("{", ".join(str(number) for number in range(1, len(index_2) + 1))}");',
             "  }"]
    table = _table("normalized_driver_waveform", facts["template"], index_1, index_2, values, 1)
    return lines + table[:3] + [f"    driver_waveform_name : {name};"] + table[3:]


def _written(lines):
    """(group, attribute, value text) of every attribute in written library lines, with None as
    the value of a complex attribute."""
    groups = ["library"]
    for line in lines:
        stripped = line.strip()
        if stripped.endswith("{"):
            groups.append(stripped.split("(")[0].strip())
        elif stripped == "}":
            groups.pop()
        else:
            match = WRITTEN_ATTRIBUTE.match(stripped)
            if match and match.group(1) != "define":
                yield groups[-1], match.group(1), match.group(2)


def _fits(text, kind):
    if text is None:
        return False
    if kind == "string":
        return len(text) > 1 and text[0] == text[-1] == '"'
    if kind == "boolean":
        return text.strip('"') in ("true", "false")
    if not NUMBER.fullmatch(text):
        return False
    return kind == "float" or float(text).is_integer()


def _defines(kit, lines, source):
    defined = {}
    for entry in OWN_DEFINES + kit["header"]["defines"]:
        name, group, kind = check_define(entry, f"{source} define")
        if group in defined.setdefault(name, {}):
            raise EgrisError(f"{source}: {name} is defined twice for {group}")
        defined[name][group] = kind
    waveform = kit["header"]["driver_waveform"]["name"]

    needed = []
    for group, name, text in _written(lines):
        if name in WAVEFORM_ATTRIBUTES and group in ("cell", "pin") and text != f'"{waveform}"':
            raise EgrisError(f"{source}: {group} attribute {name} names the driver waveform {text}, "
                             f"but the kit's normalized_driver_waveform is {waveform}")
        if name not in defined:
            continue
        if group not in defined[name]:
            raise EgrisError(f"{source}: the kit defines {name} for {', '.join(defined[name])}, "
                             f"but the file carries it in {group}")
        kind = defined[name][group]
        if not _fits(text, kind):
            raise EgrisError(f"{source}: {name} in {group} is {text}, which its define as {kind} does not allow")
        if (name, group) not in needed:
            needed.append((name, group))
    return [f"  define ({name}, {group}, {defined[name][group]});" for name, group in needed]


def _levels(kit, lines, source):
    """The kit's input_voltage and output_voltage groups that the written pins name."""
    groups = {}
    for kind, name, attributes in kit["header"]["voltage_levels"]:
        groups[(kind, name)] = attributes
    named = []
    for group, attribute, text in _written(lines):
        if attribute not in LEVEL_KINDS:
            continue
        if not _fits(text, "string") or (attribute, text[1:-1]) not in groups:
            raise EgrisError(f"{source}: {group} attribute {attribute} names {text}, but the kit's header "
                             f"has no {attribute} group of that name")
        if (attribute, text[1:-1]) not in named:
            named.append((attribute, text[1:-1]))

    written = []
    for kind, name in named:
        written.append(f"  {kind} ({_string(name, source)}) {{")
        written += [_attribute(key, level, 2, f"{source} {kind} {name}") for key, level in groups[(kind, name)]]
        written.append("  }")
    return written


def _kit_cell(kit, corner, cell, source):
    if kit.get("corner") != corner:
        raise EgrisError(f"{source}: kit facts are for corner {kit.get('corner')!r}, not {corner}")
    cells = kit["cells"]
    if cell not in cells:
        raise EgrisError(f"{source}: no cell {cell} at corner {corner}")
    facts = cells[cell]
    where = f"{source} {cell}"

    pg_pins = [(name, dict(info)) for name, info in facts["pg_pins"]]
    pins = [(name, dict(info)) for name, info in facts["pins"]]
    supplies = [name for name, _ in pg_pins]
    signals = [name for name, _ in pins]
    voltages = {name for name, _ in kit["voltage_map"]}
    if set(supplies) & set(signals):
        raise EgrisError(f"{where}: {', '.join(sorted(set(supplies) & set(signals)))} "
                         "is both a supply and a signal pin")
    ports = [name for name, _ in facts["ports"]]
    if sorted(ports) != sorted(supplies + signals):
        raise EgrisError(f"{where}: ports {ports} do not match the pg_pins {supplies} and pins {signals}")
    for name, info in pg_pins:
        if "pg_type" not in info or info.get("voltage_name") not in voltages:
            raise EgrisError(f"{where}: pg_pin {name} needs pg_type and a voltage_name from the voltage_map")
    for name, info in pins:
        if info.get("direction") not in ("input", "output"):
            raise EgrisError(f"{where}: pin {name} has direction {info.get('direction')!r}")
        for role in ("related_power_pin", "related_ground_pin"):
            if info.get(role) not in supplies:
                raise EgrisError(f"{where}: pin {name} has {role} {info.get(role)!r}, not a pg_pin")
        if info["direction"] == "output" and "function" not in info:
            raise EgrisError(f"{where}: output {name} has no function")
        clash = {attribute for attribute, _ in info.get("attributes", [])} & OWN_PIN_ATTRIBUTES
        if clash:
            raise EgrisError(f"{where}: pin {name} attributes repeat {', '.join(sorted(clash))}")
    clash = {attribute for attribute, _ in facts["attributes"]} & OWN_CELL_ATTRIBUTES
    if clash:
        raise EgrisError(f"{where}: cell attributes repeat {', '.join(sorted(clash))}")

    inputs = [name for name, info in pins if info["direction"] == "input"]
    outputs = [name for name, info in pins if info["direction"] == "output"]
    arcs = {(pin, related) for pin, related_pins in facts["axes"].items() for related in related_pins}
    leakage = [_parse(when, inputs, f"{where} leakage_when") for when in facts["leakage_when"]]
    return {"facts": facts, "pg_pins": pg_pins, "pins": pins, "inputs": inputs, "outputs": outputs,
            "arcs": arcs, "leakage": {_minterms(tree, inputs) for tree in leakage}}


def _tables(tables, corner, cell, kit_cell, source):
    if tables.get("cell") != cell or tables.get("corner") != corner:
        raise EgrisError(f"{source}: tables are for {tables.get('cell')!r} at {tables.get('corner')!r}, "
                         f"not {cell} at {corner}")
    run = tables["run"]
    if not isinstance(run, str) or not run.strip() or "*/" in run or "\n" in run:
        raise EgrisError(f"{source}: run {run!r} cannot name the run in a comment")
    index_1 = _axis(tables["index_1"], f"{source} index_1")
    index_2 = _axis(tables["index_2"], f"{source} index_2")
    rows, columns = len(index_1), len(index_2)
    inputs, outputs = kit_cell["inputs"], kit_cell["outputs"]

    arcs = []
    keys = set()
    for arc in tables["arcs"]:
        pin, related, when = arc["pin"], arc["related_pin"], arc.get("when")
        where = f"{source} arc {related} to {pin}" + (f" when {when}" if when is not None else "")
        if pin not in outputs or related not in inputs:
            raise EgrisError(f"{where}: the kit has outputs {outputs} and inputs {inputs}")
        if (pin, related) not in kit_cell["arcs"]:
            raise EgrisError(f"{where}: the kit has no such arc")
        if (pin, related, when) in keys:
            raise EgrisError(f"{where}: written twice")
        keys.add((pin, related, when))
        entry = {"pin": pin, "related_pin": related, "when": when}
        for kind in DELAY_TABLES + POWER_TABLES:
            entry[kind] = _matrix(arc[kind], rows, columns, f"{where} {kind}")
        arcs.append(entry)
    missing = kit_cell["arcs"] - {(pin, related) for pin, related, _ in keys}
    if missing:
        names = ", ".join(f"{related} to {pin}" for pin, related in sorted(missing))
        raise EgrisError(f"{source}: no tables for the kit arcs {names}")

    input_power = []
    keys = set()
    for entry in tables["input_power"]:
        pin, when = entry["pin"], entry.get("when")
        where = f"{source} input power of {pin}"
        if pin not in inputs:
            raise EgrisError(f"{where}: {pin} is not an input ({', '.join(inputs)})")
        if (pin, when) in keys:
            raise EgrisError(f"{where}: written twice for when {when!r}")
        keys.add((pin, when))
        if when is not None:
            _parse(when, inputs, where)
        input_power.append({"pin": pin, "when": when,
                            **{kind: _vector(entry[kind], rows, f"{where} {kind}") for kind in POWER_TABLES}})

    capacitance = tables["capacitance"]
    if not isinstance(capacitance, dict) or sorted(capacitance) != sorted(inputs):
        raise EgrisError(f"{source}: capacitance needs exactly the inputs {inputs}")
    for pin, edges in capacitance.items():
        for edge in ("rise", "fall"):
            _number(edges[edge], f"{source} capacitance {pin} {edge}")
            if edges[edge] <= 0:
                raise EgrisError(f"{source}: capacitance {pin} {edge} is {edges[edge]}, not positive")

    leakage = tables["leakage"]
    if not isinstance(leakage, list) or not leakage:
        raise EgrisError(f"{source}: no leakage states")
    states = [_minterms(_parse(entry["when"], inputs, f"{source} leakage"), inputs) for entry in leakage]
    if len(set(states)) != len(states) or set(states) != kit_cell["leakage"]:
        raise EgrisError(f"{source}: leakage states {[entry['when'] for entry in leakage]} differ from "
                         f"the kit's {kit_cell['facts']['leakage_when']}")
    for entry in leakage:
        _number(entry["value"], f"{source} leakage when {entry['when']}")

    return {"run": run, "index_1": index_1, "index_2": index_2, "arcs": arcs,
            "input_power": input_power, "capacitance": capacitance, "leakage": leakage}


def _input_lines(name, tables, where):
    edges = tables["capacitance"][name]
    lines = [f"      capacitance : {_number(max(edges['rise'], edges['fall']), where)};",
             f"      rise_capacitance : {_number(edges['rise'], where)};",
             f"      fall_capacitance : {_number(edges['fall'], where)};"]
    template = f"power_inputs_{len(tables['index_1'])}"
    for entry in tables["input_power"]:
        if entry["pin"] != name:
            continue
        lines.append("      internal_power () {")
        if entry["when"] is not None:
            lines.append(f"        when : {_string(entry['when'], where)};")
        for kind in POWER_TABLES:
            lines += _table(kind, template, tables["index_1"], None, entry[kind], 4)
        lines.append("      }")
    return lines


def _output_lines(name, function, inputs, tables, where):
    index_1, index_2 = tables["index_1"], tables["index_2"]
    grid = f"{len(index_1)}_{len(index_2)}"
    arcs = [arc for arc in tables["arcs"] if arc["pin"] == name]
    lines = []
    for arc in arcs:
        arc_where = f"{where} arc from {arc['related_pin']}"
        sense = timing_sense(function, arc["related_pin"], inputs, arc["when"], arc_where)
        lines += ["      timing () {",
                  f"        related_pin : {_string(arc['related_pin'], arc_where)};",
                  '        timing_type : "combinational";',
                  f'        timing_sense : "{sense}";']
        if arc["when"] is not None:
            condition = sdf_condition(arc["when"], inputs, arc_where)
            lines += [f"        when : {_string(arc['when'], arc_where)};",
                      f"        sdf_cond : {_string(condition, arc_where)};"]
        for kind in DELAY_TABLES:
            lines += _table(kind, f"del_1_{grid}", index_1, index_2, arc[kind], 4)
        lines.append("      }")

    for arc in arcs:
        lines += ["      internal_power () {",
                  f"        related_pin : {_string(arc['related_pin'], where)};"]
        if arc["when"] is not None:
            lines.append(f"        when : {_string(arc['when'], where)};")
        for kind in POWER_TABLES:
            lines += _table(kind, f"power_outputs_{grid}", index_1, index_2, arc[kind], 4)
        lines.append("      }")
    return lines


def _cell_group(cell, kit_cell, tables, source):
    facts = kit_cell["facts"]
    where = f"{source} {cell}"

    lines = [f'  cell ("{cell}") {{', f"    area : {_number(facts['area'], where + ' area')};"]
    for name, value in facts["attributes"]:
        lines.append(_attribute(name, value, 2, where))
    leakage = tables["leakage"]
    mean = sum(entry["value"] for entry in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {_number(mean, where)};")
    for entry in leakage:
        lines += ["    leakage_power () {",
                  f"      when : {_string(entry['when'], where)};",
                  f"      value : {_number(entry['value'], where)};",
                  "    }"]

    for name, info in kit_cell["pg_pins"]:
        lines.append(f"    pg_pin ({_string(name, where)}) {{")
        lines += [_attribute(key, value, 3, f"{where} pg_pin {name}") for key, value in info.items()]
        lines.append("    }")

    for name, info in kit_cell["pins"]:
        pin_where = f"{where} pin {name}"
        lines += [f"    pin ({_string(name, where)}) {{",
                  f'      direction : "{info["direction"]}";']
        if info["direction"] == "output":
            lines.append(f"      function : {_string(info['function'], pin_where)};")
        lines += [f"      related_power_pin : {_string(info['related_power_pin'], pin_where)};",
                  f"      related_ground_pin : {_string(info['related_ground_pin'], pin_where)};"]
        lines += [_attribute(key, value, 3, pin_where) for key, value in info.get("attributes", [])]
        if info["direction"] == "input":
            lines += _input_lines(name, tables, pin_where)
        else:
            lines += _output_lines(name, info["function"], kit_cell["inputs"], tables, pin_where)
        lines.append("    }")

    lines.append("  }")
    return lines


# writer, merge and reader

MALFORMED = (KeyError, TypeError, ValueError, AttributeError)


def tables_path(corner, cell):
    return paths.BUILD / "tables" / corner / f"{cell}.json"


def cell_tables(corner, cell, kit=None, tables=None):
    """A cell's kit facts and its checked tables at a corner, read as the writer reads them, with
    the kit facts and their source."""
    if kit is None:
        kit, kit_source = load_kit(corner), str(kit_path(corner))
    else:
        kit, kit_source = _load(kit, f"kit facts of {corner}")
    if tables is None:
        tables = tables_path(corner, cell)
    tables, tables_source = _load(tables, f"tables of {cell} at {corner}")
    try:
        kit_cell = _kit_cell(kit, corner, cell, kit_source)
    except MALFORMED as error:
        raise EgrisError(f"{kit_source}: missing or malformed entry for {cell} "
                         f"({type(error).__name__}: {error})") from None
    try:
        checked = _tables(tables, corner, cell, kit_cell, tables_source)
    except MALFORMED as error:
        raise EgrisError(f"{tables_source}: missing or malformed entry "
                         f"({type(error).__name__}: {error})") from None
    return kit, kit_source, kit_cell, checked, tables_source


def write_cell(corner, cell, kit=None, tables=None, out_dir=None):
    kit, kit_source, kit_cell, checked, tables_source = cell_tables(corner, cell, kit, tables)
    try:
        header = _header(kit, corner, kit_source)
        waveform = _waveform(kit, kit_source)
    except MALFORMED as error:
        raise EgrisError(f"{kit_source}: missing or malformed entry for {cell} "
                         f"({type(error).__name__}: {error})") from None
    try:
        body = _cell_group(cell, kit_cell, checked, tables_source)
    except MALFORMED as error:
        raise EgrisError(f"{tables_source}: missing or malformed entry "
                         f"({type(error).__name__}: {error})") from None

    shared = []
    for template in _templates(len(checked["index_1"]), len(checked["index_2"]), checked["input_power"]):
        shared += template
    shared += waveform
    try:
        shared += _levels(kit, header + shared + body, kit_source)
        defines = _defines(kit, header + shared + body, kit_source)
    except MALFORMED as error:
        raise EgrisError(f"{kit_source}: missing or malformed define, driver waveform or voltage level "
                         f"({type(error).__name__}: {error})") from None

    lines = [f"/* egris liberty: {cell} at {corner}, run {checked['run']} */",
             f'library ("{library_name(corner)}") {{',
             *defines, *header, *shared, *body, "}"]

    path = cell_path(corner, cell, out_dir)
    paths.write_atomic(path, "\n".join(lines) + "\n")
    return path


def _split(path, corner, cell):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise EgrisError(f"{path}: Liberty file of {cell} at {corner} not found; run egris liberty first") from None
    match = FIRST_LINE.fullmatch(lines[0]) if lines else None
    if not match or match.group(1) != cell or match.group(2) != corner:
        raise EgrisError(f"{path}: not an egris liberty file of {cell} at {corner}")
    if len(lines) < 3 or lines[1] != f'library ("{library_name(corner)}") {{' or lines[-1] != "}":
        raise EgrisError(f"{path}: does not hold the library {library_name(corner)}")

    header, templates, cells = [], [], []
    item, depth = [], 0
    for line in lines[2:-1]:
        item.append(line)
        depth += line.count("{") - line.count("}")
        if depth < 0:
            raise EgrisError(f"{path}: unbalanced braces")
        if depth:
            continue
        head = item[0].strip()
        if head.startswith(SHARED_KINDS):
            templates.append((head, item))
        elif head.startswith("cell ("):
            if head != f'cell ("{cell}") {{':
                raise EgrisError(f"{path}: holds {head}, expected the cell {cell}")
            cells.append(item)
        else:
            header += item
        item = []
    if item or len(cells) != 1:
        raise EgrisError(f"{path}: expected one complete cell group of {cell}")
    return {"run": match.group(3), "header": header, "templates": templates, "cell": cells[0]}


def merge(corner, cells, lib_dir=None, out=None):
    cells = list(cells)
    if not cells:
        raise EgrisError(f"merge of {corner}: no cells given")
    if len(set(cells)) != len(cells):
        raise EgrisError(f"merge of {corner}: a cell is named twice in {cells}")
    parts = [_split(cell_path(corner, cell, lib_dir), corner, cell) for cell in cells]

    # each file defines what it carries, so the merged file takes the union of the defines
    defines = {}
    first = [line for line in parts[0]["header"] if not DEFINE_LINE.fullmatch(line)]
    for cell, part in zip(cells, parts):
        if [line for line in part["header"] if not DEFINE_LINE.fullmatch(line)] != first:
            raise EgrisError(f"merge of {corner}: the header of {cell} differs from that of {cells[0]}")
        for line in part["header"]:
            match = DEFINE_LINE.fullmatch(line)
            if match and defines.setdefault(match.group(1, 2), line) != line:
                raise EgrisError(f"merge of {corner}: {cell} defines {match.group(1)} for {match.group(2)} "
                                 "unlike an earlier cell")

    templates = {}
    for cell, part in zip(cells, parts):
        for head, group in part["templates"]:
            if templates.setdefault(head, group) != group:
                raise EgrisError(f"merge of {corner}: library group {head.rstrip('{ ')} of {cell} "
                                 "differs from an earlier one")

    lines = [f"/* egris liberty merge at {corner} of {len(cells)} cells */"]
    lines += [f"/* {cell}: run {part['run']} */" for cell, part in zip(cells, parts)]
    lines.append(f'library ("{library_name(corner)}") {{')
    lines += list(defines.values()) + first
    for group in templates.values():
        lines += group
    for part in parts:
        lines += part["cell"]
    lines.append("}")

    path = Path(out or merged_path(corner))
    paths.write_atomic(path, "\n".join(lines) + "\n")
    return path


def merged_path(corner):
    return paths.BUILD / "lib" / f"{library_name(corner)}.lib"


# header check

def _defined(library, where):
    defined = set()
    for group in library.groups:
        if group.group_name == "normalized_driver_waveform":
            names = group.get_attributes("driver_waveform_name")
            name = kit_value(names[0], where) if names else None
        elif len(group.args) == 1:
            name = kit_value(group.args[0], where)
        else:
            continue
        if (group.group_name, name) in defined:
            raise EgrisError(f"{where}: {group.group_name} {name} is defined twice")
        defined.add((group.group_name, name))
    for entry in library.get_attributes("voltage_map"):
        pair = kit_value(entry, where)
        if not isinstance(pair, list) or len(pair) != 2 or not isinstance(pair[0], str):
            raise EgrisError(f"{where}: cannot read voltage_map {pair!r}")
        defined.add(("voltage_map", pair[0]))
    return defined


def _named(group, place, where):
    """(kind, name, place) of every library-level name that the group and its children give."""
    for attribute in group.attributes:
        if attribute.name in NAMED_BY:
            name = kit_value(attribute.value, where)
            if not isinstance(name, str):
                raise EgrisError(f"{where}: {place} gives {attribute.name} {name!r}, which is not a name")
            yield NAMED_BY[attribute.name], name, place
    for child in group.groups:
        argument = kit_value(child.args[0], where) if child.args else None
        child_place = f"{place} / {child.group_name} {argument}" if argument is not None else \
            f"{place} / {child.group_name}"
        if child.get_attributes("values"):
            if child.group_name not in TEMPLATE_OF or argument is None:
                raise EgrisError(f"{where}: {child_place} is a table without a known template kind")
            if argument != "scalar":
                yield TEMPLATE_OF[child.group_name], argument, child_place
        yield from _named(child, child_place, where)


def check_header(path, corner):
    """Every library group and voltage_map entry that a written library names must be in its
    header, and its default operating_conditions must carry the corner's name. Returns the count
    of names resolved by kind."""
    where = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise EgrisError(f"{where}: Liberty file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EgrisError(f"{where}: cannot read ({error})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise EgrisError(f"{where}: liberty-parser cannot read it ({error})") from None
    name = kit_value(library.args[0], where) if library.args else None
    if library.group_name != "library" or name != library_name(corner):
        raise EgrisError(f"{where}: library {name!r} is not {library_name(corner)}")
    conditions = [kit_value(entry, where) for entry in library.get_attributes("default_operating_conditions")]
    if conditions != [corner]:
        raise EgrisError(f"{where}: default_operating_conditions is {conditions}, not the corner {corner}")
    cells = library.get_groups("cell")
    if not cells:
        raise EgrisError(f"{where}: no cell group, so nothing names the header")
    for cell in cells:
        place = f"cell {kit_value(cell.args[0], where)}"
        if not any(True for _ in _named(cell, place, where)):
            raise EgrisError(f"{where}: {place} names nothing in the header")

    defined = _defined(library, where)
    counts, missing = {}, []
    for kind, named, place in _named(library, "library", where):
        if (kind, named) not in defined:
            missing.append(f"{place} names {kind} {named!r}")
        counts[kind] = counts.get(kind, 0) + 1
    if missing:
        raise EgrisError(f"{where}: {len(missing)} of {sum(counts.values())} names do not resolve: "
                         + "; ".join(missing[:5]) + (" and more" if len(missing) > 5 else ""))
    return counts


def _text(value):
    return value.value if hasattr(value, "value") else str(value)


def _read_table(group, two_axes):
    read_1 = [float(value) for value in group.get_array("index_1")[0]]
    read_2 = [float(value) for value in group.get_array("index_2")[0]] if two_axes else None
    values = [[float(value) for value in row] for row in group.get_array("values")]
    shape = (len(read_1), len(read_2)) if two_axes else (1, len(read_1))
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise ValueError(f"{group.group_name} values do not match its index")
    return read_1, read_2, values if two_axes else values[0]


def read_tables(lib_path, cell):
    path = Path(lib_path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise EgrisError(f"{path}: Liberty file not found") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise EgrisError(f"{path}: liberty-parser cannot read it ({error})") from None
    found = [group for group in library.get_groups("cell") if group.args and _text(group.args[0]) == cell]
    if len(found) != 1:
        raise EgrisError(f"{path}: {len(found)} cell groups named {cell}")

    indices = set()
    result = {"cell": cell, "index_1": None, "index_2": None, "arcs": [], "input_power": [],
              "capacitance": {}, "leakage": []}
    try:
        group = found[0]
        for leakage in group.get_groups("leakage_power"):
            result["leakage"].append({"when": _text(leakage["when"]), "value": float(leakage["value"])})

        for pin in group.get_groups("pin"):
            name = _text(pin.args[0])
            direction = _text(pin["direction"])
            if direction == "input":
                result["capacitance"][name] = {"rise": float(pin["rise_capacitance"]),
                                               "fall": float(pin["fall_capacitance"])}
                for power in pin.get_groups("internal_power"):
                    entry = {"pin": name, "when": _text(power["when"]) if "when" in power else None}
                    for kind in POWER_TABLES:
                        read_1, _, values = _read_table(power.get_group(kind), False)
                        indices.add((tuple(read_1), None))
                        entry[kind] = values
                    result["input_power"].append(entry)
                continue

            powers = {}
            for power in pin.get_groups("internal_power"):
                key = (_text(power["related_pin"]), _text(power["when"]) if "when" in power else None)
                if key in powers:
                    raise EgrisError(f"{path}: {cell} pin {name} has two internal_power groups for {key}")
                powers[key] = power
            for timing in pin.get_groups("timing"):
                key = (_text(timing["related_pin"]), _text(timing["when"]) if "when" in timing else None)
                if key not in powers:
                    raise EgrisError(f"{path}: {cell} pin {name} has no internal_power for the arc {key}")
                entry = {"pin": name, "related_pin": key[0], "when": key[1]}
                power = powers.pop(key)
                for kind in DELAY_TABLES + POWER_TABLES:
                    owner = timing if kind in DELAY_TABLES else power
                    read_1, read_2, values = _read_table(owner.get_group(kind), True)
                    indices.add((tuple(read_1), tuple(read_2)))
                    entry[kind] = values
                result["arcs"].append(entry)
            if powers:
                raise EgrisError(f"{path}: {cell} pin {name} has internal_power without a timing arc: {sorted(powers)}")
    except (KeyError, TypeError, ValueError, AttributeError, AssertionError, IndexError) as error:
        raise EgrisError(f"{path}: cell {cell} is incomplete ({type(error).__name__}: {error})") from None

    grids = {index for index in indices if index[1] is not None}
    if len(grids) != 1:
        raise EgrisError(f"{path}: {cell} tables do not share one grid ({len(grids)} found)")
    index_1, index_2 = grids.pop()
    if any(index[0] != index_1 for index in indices):
        raise EgrisError(f"{path}: {cell} input power index differs from the delay index_1")
    result["index_1"], result["index_2"] = list(index_1), list(index_2)
    return result
