import json
import re
from pathlib import Path

import tomli_w
from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from . import paths
from .errors import EgrisError

# library attributes that a written library leaves out. The wire_load groups
# are not carried, so their defaults would name missing groups.
HEADER_SKIP = ("revision", "simulation", "date", "comment", "default_wire_load", "default_wire_load_mode")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# figures that egris measures itself or takes from the LEF
CELL_SKIP = ("area", "cell_leakage_power")
PIN_SKIP = ("capacitance", "rise_capacitance", "fall_capacitance")
PIN_KEYS = ("direction", "function", "related_power_pin", "related_ground_pin")

PININFO = {"I": "input", "O": "output", "B": "inout"}

CORNER_NAME = re.compile(r"^(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)$")

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DEFINE_TYPES = ("boolean", "string", "integer", "float")
WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")

# library groups that pins name by their input_voltage and output_voltage attributes
LEVEL_KINDS = ("input_voltage", "output_voltage")

# strings and comments are matched whole, so a brace or a cell inside them is not counted
LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]|\bcell\s*\(\s*("?)([^"\s()]+)\1\s*\)', re.S)


def kit_path(corner, out_dir=None):
    return Path(out_dir or paths.BUILD / "kit") / f"{corner}.json"


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise EgrisError(f"{path}: kit file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EgrisError(f"{path}: cannot read ({error})") from None


def value(item, where):
    if isinstance(item, EscapedString):
        return item.value
    if isinstance(item, (int, float)):
        return float(item)
    if isinstance(item, WithUnit):
        return f"{item.value:g}{item.unit}"
    if isinstance(item, list):
        return [value(entry, where) for entry in item]
    if isinstance(item, str):
        # liberty-parser hands back a malformed number as a bare string
        if re.match(r"[-+.\d]", item):
            raise EgrisError(f"{where}: cannot read value {item!r}")
        return item
    raise EgrisError(f"{where}: cannot read value {item!r}")


def number(item, where):
    result = value(item, where)
    if not isinstance(result, float):
        raise EgrisError(f"{where}: expected a number, found {result!r}")
    return result


def single(group, name, where):
    found = group.get_attributes(name)
    if len(found) != 1:
        raise EgrisError(f"{where}: expected one {name}, found {len(found)}")
    return found[0]


def numbers(item, where):
    text = ",".join(str(value(entry, where)) for entry in item)
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise EgrisError(f"{where}: cannot read index {text!r}") from None


def without_cells(text, keep, where):
    """The library text less every cell group not named in keep."""
    parts, last, depth, cell = [], 0, 0, None
    for match in LIBERTY_TOKEN.finditer(text):
        token = match.group(0)
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth < 0 or (cell and depth < 1):
                raise EgrisError(f"{where}: cannot parse Liberty (unbalanced braces)")
            if cell and depth == 1:
                if cell[0] not in keep:
                    parts.append(text[last:cell[1]])
                    last = match.end()
                cell = None
        elif match.group(2) is not None and depth == 1:
            cell = (match.group(2), match.start())
    if depth or cell:
        raise EgrisError(f"{where}: cannot parse Liberty (unbalanced braces)")
    parts.append(text[last:])
    return "".join(parts)


def parse_library(path, cells=None):
    """The kit's Liberty with only the cells named, which parses in about a tenth of the time
    that the whole file takes."""
    text = read_text(path)
    if cells is not None:
        text = without_cells(text, set(cells), path)
    try:
        return parse_liberty(text)
    except Exception as error:
        raise EgrisError(f"{path}: cannot parse Liberty ({error})") from None


# header

def check_define(entry, where):
    if (not isinstance(entry, list) or len(entry) != 3 or not all(isinstance(field, str) for field in entry)
            or not IDENTIFIER.fullmatch(entry[0]) or not IDENTIFIER.fullmatch(entry[1])):
        raise EgrisError(f"{where}: garbled define {entry!r}")
    if entry[2] not in DEFINE_TYPES:
        raise EgrisError(f"{where}: define of {entry[0]} in {entry[1]} has type {entry[2]!r}, "
                         f"not one of {', '.join(DEFINE_TYPES)}")
    return entry


def read_defines(library, where):
    defines = []
    for define in library.defines:
        entry = check_define([define.attribute_name, define.group_name, define.attribute_type], where)
        if any(entry[:2] == other[:2] for other in defines):
            raise EgrisError(f"{where}: {entry[0]} is defined twice for {entry[1]}")
        defines.append(entry)
    return defines


def increasing(values, where):
    if len(values) < 2 or any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise EgrisError(f"{where}: {values} is not a strictly increasing index")
    return values


def read_waveform(library, where):
    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise EgrisError(f"{where}: expected one normalized_driver_waveform, found {len(waveforms)}")
    waveform = waveforms[0]
    where = f"{where}: normalized_driver_waveform"
    if len(waveform.args) != 1:
        raise EgrisError(f"{where}: expected one template name, found {len(waveform.args)}")
    template = value(waveform.args[0], where)

    # the written waveform takes slew by normalized voltage, so the kit's must too
    templates = library.get_groups("lu_table_template", template)
    if len(templates) != 1:
        raise EgrisError(f"{where}: expected one lu_table_template {template}, found {len(templates)}")
    variables = tuple(value(found, where) for key in ("variable_1", "variable_2", "variable_3")
                      for found in templates[0].get_attributes(key))
    if variables != WAVEFORM_VARIABLES:
        raise EgrisError(f"{where}: template {template} has variables {variables}, not {WAVEFORM_VARIABLES}")

    index_1 = increasing(numbers(single(waveform, "index_1", where), f"{where} index_1"), f"{where} index_1")
    index_2 = increasing(numbers(single(waveform, "index_2", where), f"{where} index_2"), f"{where} index_2")
    if index_1[0] <= 0 or index_2[0] < 0 or index_2[-1] > 1:
        raise EgrisError(f"{where}: index_1 {index_1} needs positive slews and index_2 {index_2} "
                         "voltages from 0 to 1")
    name = value(single(waveform, "driver_waveform_name", where), where)
    return {"name": name, "template": template, "index_1": index_1, "index_2": index_2}


def read_levels(library, where):
    levels = []
    for kind in LEVEL_KINDS:
        for group in library.get_groups(kind):
            if len(group.args) != 1:
                raise EgrisError(f"{where}: {kind} needs one name, found {len(group.args)}")
            name = value(group.args[0], f"{where}: {kind}")
            if not isinstance(name, str) or any(entry[:2] == [kind, name] for entry in levels):
                raise EgrisError(f"{where}: {kind} {name!r} is unnamed or given twice")
            attributes = read_attributes(group, (), f"{where}: {kind} {name}")
            if not attributes or any(not isinstance(number, float) for _, number in attributes):
                raise EgrisError(f"{where}: {kind} {name} needs numeric levels, found {attributes}")
            levels.append([kind, name, attributes])
    return levels


def read_header(library, corner, where):
    name = library.args[0] if library.args else None
    name = value(name, where) if name is not None else None
    if library.group_name != "library" or name != f"{paths.KIT_NAME}__{corner}":
        raise EgrisError(f"{where}: library {name!r} is not {paths.KIT_NAME}__{corner}")

    attributes = []
    for attribute in library.attributes:
        # liberty-parser reads a define without exactly three fields as a plain attribute
        if attribute.name == "define":
            raise EgrisError(f"{where}: garbled define with {len(attribute.value)} fields, not 3")
        if isinstance(attribute.value, list) or attribute.name in HEADER_SKIP:
            continue
        attributes.append([attribute.name, value(attribute.value, f"{where}: {attribute.name}")])
    simple = dict(attributes)

    thresholds = {}
    for key in THRESHOLDS:
        if not isinstance(simple.get(key), float):
            raise EgrisError(f"{where}: header has no numeric {key}")
        thresholds[key] = simple[key]

    unit = value(single(library, "capacitive_load_unit", where), where)
    if len(unit) != 2 or not isinstance(unit[0], float) or not isinstance(unit[1], str):
        raise EgrisError(f"{where}: cannot read capacitive_load_unit {unit!r}")
    technology = value(single(library, "technology", where), where)
    if len(technology) != 1 or not isinstance(technology[0], str):
        raise EgrisError(f"{where}: cannot read technology {technology!r}")

    conditions_name = simple.get("default_operating_conditions")
    if conditions_name != corner:
        raise EgrisError(f"{where}: default_operating_conditions is {conditions_name!r}, not {corner}")
    groups = library.get_groups("operating_conditions", conditions_name)
    if len(groups) != 1:
        raise EgrisError(f"{where}: expected one operating_conditions ({corner}), found {len(groups)}")
    conditions = {"name": corner}
    for key in ("voltage", "process", "temperature"):
        conditions[key] = number(single(groups[0], key, where), f"{where}: operating_conditions {key}")
    conditions["tree_type"] = value(single(groups[0], "tree_type", where), where)

    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        pair = value(entry, f"{where}: voltage_map")
        if len(pair) != 2 or not isinstance(pair[0], str) or not isinstance(pair[1], float):
            raise EgrisError(f"{where}: cannot read voltage_map {pair!r}")
        voltage_map.append(pair)
    if not voltage_map:
        raise EgrisError(f"{where}: no voltage_map")

    header = {
        "attributes": attributes,
        "capacitive_load_unit": unit,
        "technology": technology[0],
        "operating_conditions": conditions,
        "thresholds": thresholds,
        "defines": read_defines(library, where),
        "driver_waveform": read_waveform(library, where),
        "voltage_levels": read_levels(library, where),
    }
    return name, header, voltage_map


# CDL and LEF

def cdl_subckts(text, where):
    blocks = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not current:
                continue
            current[-1] += " " + stripped[1:].strip()
            continue
        word = stripped.split()[0].upper()
        if word == ".SUBCKT":
            fields = stripped.split()
            if len(fields) < 2:
                raise EgrisError(f"{where}: .SUBCKT without a name")
            current = [stripped]
            blocks[fields[1]] = current
        elif word == ".ENDS":
            current = None
        elif current is not None:
            current.append(stripped)
    return blocks


def cdl_ports(lines, cell, where):
    ports = lines[0].split()[2:]
    directions = {}
    for line in lines[1:]:
        if not line.upper().startswith("*.PININFO"):
            continue
        for field in line.split()[1:]:
            pin, _, letter = field.rpartition(":")
            if letter.upper() not in PININFO or not pin:
                raise EgrisError(f"{where}: {cell} has an unreadable PININFO entry {field!r}")
            directions[pin] = PININFO[letter.upper()]
    if not ports or sorted(directions) != sorted(ports):
        raise EgrisError(f"{where}: {cell} PININFO {sorted(directions)} does not cover ports {sorted(ports)}")
    return [[port, directions[port]] for port in ports]


def lef_area(text, cell, where):
    block = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not block:
        raise EgrisError(f"{where}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if not size:
        raise EgrisError(f"{where}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise EgrisError(f"{where}: MACRO {cell} has an unreadable SIZE {size.group(0).strip()!r}") from None
    return round(width * height, 6)


# cells

def read_attributes(group, skip, where):
    if group.defines or group.get_attributes("define"):
        raise EgrisError(f"{where}: a define outside the library group")
    return [[attribute.name, value(attribute.value, f"{where}: {attribute.name}")]
            for attribute in group.attributes if attribute.name not in skip]


def read_pin(pin, where):
    entry = {}
    for key in PIN_KEYS:
        found = pin.get_attributes(key)
        if len(found) > 1:
            raise EgrisError(f"{where}: more than one {key}")
        if found:
            entry[key] = value(found[0], f"{where}: {key}")
        elif key != "function":
            raise EgrisError(f"{where}: no {key}")
    entry["attributes"] = read_attributes(pin, PIN_SKIP + PIN_KEYS, where)
    return entry


def read_axes(pin, where):
    axes = {}
    for timing in pin.get_groups("timing"):
        related = value(single(timing, "related_pin", where), f"{where}: related_pin").split()
        tables = timing.get_groups("cell_rise")
        if len(tables) != 1 or not tables[0].args:
            raise EgrisError(f"{where}: timing on {' '.join(related)} needs one cell_rise table with a template")
        table = tables[0]
        axis = {}
        for key in ("index_1", "index_2"):
            axis[key] = numbers(single(table, key, f"{where}: cell_rise"), f"{where}: cell_rise {key}")
        axis["template"] = value(table.args[0], where)
        for name in related:
            if name in axes and axes[name] != axis:
                raise EgrisError(f"{where}: timing groups on {name} have different cell_rise axes")
            axes[name] = axis
    return axes


def read_cell(library, name, subckts, lef_text, sources):
    liberty_path, cdl_path, lef_path = sources
    where = f"{liberty_path}: cell {name}"
    groups = library.get_groups("cell", name)
    if not groups:
        raise EgrisError(f"unknown cell {name}: not in {liberty_path}")
    if len(groups) > 1:
        raise EgrisError(f"{liberty_path}: {len(groups)} cell groups named {name}")
    if name not in subckts:
        raise EgrisError(f"unknown cell {name}: no .SUBCKT in {cdl_path}")
    cell = groups[0]

    ports = cdl_ports(subckts[name], name, cdl_path)
    pg_pins = [[value(group.args[0], where), dict(read_attributes(group, (), f"{where}: pg_pin"))]
               for group in cell.get_groups("pg_pin")]
    pins = [[value(group.args[0], where), read_pin(group, f"{where}: pin {value(group.args[0], where)}")]
            for group in cell.get_groups("pin")]

    port_names = sorted(port for port, _ in ports)
    liberty_names = sorted([pin for pin, _ in pins] + [pin for pin, _ in pg_pins])
    if port_names != liberty_names:
        raise EgrisError(f"cell {name}: CDL ports {port_names} ({cdl_path}) and Liberty pins {liberty_names} "
                         f"({liberty_path}) disagree")
    directions = dict(ports)
    for pin, entry in pins:
        if directions[pin] != entry["direction"]:
            raise EgrisError(f"cell {name}: pin {pin} is {directions[pin]} in {cdl_path} "
                             f"but {entry['direction']} in {liberty_path}")

    axes = {}
    for group in cell.get_groups("pin"):
        pin = value(group.args[0], where)
        found = read_axes(group, f"{where}: pin {pin}")
        if found:
            axes[pin] = found

    leakage_when = []
    for group in cell.get_groups("leakage_power"):
        when = group.get_attributes("when")
        if len(when) != 1:
            raise EgrisError(f"{where}: a leakage_power group has no when")
        leakage_when.append(value(when[0], f"{where}: leakage_power when"))

    return {
        "ports": ports,
        "area": lef_area(lef_text, name, lef_path),
        "attributes": read_attributes(cell, CELL_SKIP, where),
        "pg_pins": pg_pins,
        "pins": pins,
        "axes": axes,
        "leakage_when": leakage_when,
    }


def pair_voltages(voltage_map, cells, pair, where):
    """The base corner's voltage_map with the pair's supplies set to the pair's values; each
    level shifter must take the pair's input rail within its input_voltage_range and its
    output rail within its output_voltage_range."""
    names = [name for name, _ in voltage_map]
    for supply in pair["supplies"]:
        if supply not in names:
            raise EgrisError(f"{where}: pair names {supply}, which the voltage_map does not have")
    mapped = [[name, pair["supplies"].get(name, volts)] for name, volts in voltage_map]
    volts = dict(mapped)
    for cell, facts in cells.items():
        attributes = dict(facts["attributes"])
        pins = dict(facts["pins"])
        for pin, info in pins.items():
            key = f"{info['direction']}_voltage_range"
            rail = info["related_power_pin"]
            if key not in attributes:
                continue
            low, high = attributes[key]
            if not low <= volts[rail] <= high:
                raise EgrisError(f"{where}: {cell} pin {pin} would take {rail} at {volts[rail]:g} V, "
                                 f"outside its {key} {low:g} to {high:g} V")
    return mapped


def pair_conditions(header, voltage_map, cells, pair, corner, where):
    """The base corner's operating_conditions named after the pair, at the pair's voltage of the
    rail that powers the outputs and at the pair's temperature."""
    rails = set()
    for facts in cells.values():
        supplies = dict(facts["pg_pins"])
        for _, info in facts["pins"]:
            if info["direction"] == "output":
                rails.add(supplies.get(info["related_power_pin"], {}).get("voltage_name"))
    if len(rails) != 1 or None in rails or not rails <= {name for name, _ in voltage_map}:
        raise EgrisError(f"{where}: the outputs take {sorted(rails, key=str)}, not one rail of the voltage_map "
                         "for the operating_conditions")
    rail = rails.pop()

    # the base corner's conditions must stand for that rail, or the rule does not hold
    base = header["operating_conditions"]
    base_volts = dict(voltage_map)[rail]
    if abs(base_volts - base["voltage"]) > 1e-9 or abs(pair["temp"] - base["temperature"]) > 1e-9:
        raise EgrisError(f"{where}: the operating_conditions {base['name']} give {base['voltage']:g} V and "
                         f"{base['temperature']:g} C, but {rail} is {base_volts:g} V and the pair is at "
                         f"{pair['temp']:g} C")
    volts = pair["supplies"].get(rail, base_volts)
    conditions = dict(base, name=corner, voltage=volts, temperature=pair["temp"])
    nominal = {"default_operating_conditions": corner, "nom_voltage": volts, "nom_temperature": pair["temp"]}
    attributes = [[key, nominal.get(key, item)] for key, item in header["attributes"]]
    return dict(header, operating_conditions=conditions, attributes=attributes)


def build_kit(corner, cell_names, liberty_path=None, cdl_path=None, lef_path=None, out_dir=None, pair=None):
    """Kit facts of a corner; for a supply pair, those of its base corner with the pair's supplies."""
    base = pair["base"] if pair else corner
    if pair and sorted(set(cell_names) - set(pair["cells"])):
        raise EgrisError(f"kit {corner}: the pair holds only {', '.join(pair['cells'])}, "
                         f"not {', '.join(sorted(set(cell_names) - set(pair['cells'])))}")
    liberty_path = Path(liberty_path or paths.kit_liberty(base))
    cdl_path = Path(cdl_path or paths.kit_cdl())
    lef_path = Path(lef_path or paths.kit_lef())
    if not cell_names:
        raise EgrisError(f"kit {corner}: no cells named")

    cdl_text = read_text(cdl_path)
    lef_text = read_text(lef_path)
    library = parse_library(liberty_path, cell_names)

    name, header, voltage_map = read_header(library, base, str(liberty_path))
    subckts = cdl_subckts(cdl_text, cdl_path)
    sources = (liberty_path, cdl_path, lef_path)
    cells = {cell: read_cell(library, cell, subckts, lef_text, sources) for cell in cell_names}

    data = {"corner": corner}
    if pair:
        header = pair_conditions(header, voltage_map, cells, pair, corner, f"kit {corner}")
        voltage_map = pair_voltages(voltage_map, cells, pair, f"kit {corner}")
        data["pair"] = {"base": base, "supplies": dict(pair["supplies"])}
    data.update({
        "library": name,
        "source": str(liberty_path),
        "header": header,
        "voltage_map": voltage_map,
        "cells": cells,
    })
    out = kit_path(corner, out_dir)
    paths.write_atomic(out, json.dumps(data, indent=1) + "\n")
    return out


def load_kit(corner, out_dir=None):
    path = kit_path(corner, out_dir)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise EgrisError(f"{path}: kit facts for {corner} not built (run the kit stage)") from None
    except (OSError, ValueError) as error:
        raise EgrisError(f"{path}: cannot read kit facts ({error})") from None
    keys = ("corner", "library", "source", "header", "voltage_map", "cells")
    if not isinstance(data, dict) or any(key not in data for key in keys) or data["corner"] != corner:
        raise EgrisError(f"{path}: not a kit facts file for {corner}")
    return data


# corners file

def header_text(path):
    lines = []
    try:
        with open(path) as handle:
            for line in handle:
                if re.match(r"\s*cell\s*\(", line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except OSError as error:
        raise EgrisError(f"{path}: cannot read ({error})") from None
    return "".join(lines)


def name_conditions(corner):
    match = CORNER_NAME.match(corner)
    if not match:
        return None
    process, negative, temp, volts, hundredths = match.groups()
    temp = -float(temp) if negative else float(temp)
    return process, float(f"{volts}.{hundredths}"), temp


def kit_corners(lib_dir=None, out_path=None):
    lib_dir = Path(lib_dir or paths.kit_dir() / "lib")
    out_path = Path(out_path or paths.ROOT / "corners" / "kit.toml")
    prefix = f"{paths.KIT_NAME}__"
    files = sorted(lib_dir.glob(f"{prefix}*.lib"))
    if not files:
        raise EgrisError(f"{lib_dir}: no {prefix}*.lib files")

    corners = []
    names = {file.name[len(prefix):-len(".lib")] for file in files}
    for file in files:
        corner = file.name[len(prefix):-len(".lib")]
        if corner.endswith("_ccsnoise"):
            if corner[:-len("_ccsnoise")] not in names:
                raise EgrisError(f"{file}: no plain Liberty file for this ccsnoise corner")
            continue
        expected = name_conditions(corner)
        if expected is None:
            raise EgrisError(f"{file}: cannot read a corner from the file name")
        process, vdd, temp = expected

        try:
            library = parse_liberty(header_text(file))
        except Exception as error:
            raise EgrisError(f"{file}: cannot parse the Liberty header ({error})") from None
        library_name = value(library.args[0], str(file)) if library.args else None
        groups = library.get_groups("operating_conditions")
        if library_name != f"{prefix}{corner}" or len(groups) != 1 or value(groups[0].args[0], str(file)) != corner:
            raise EgrisError(f"{file}: library or operating_conditions name does not match {corner}")
        voltage = number(single(groups[0], "voltage", str(file)), f"{file}: voltage")
        temperature = number(single(groups[0], "temperature", str(file)), f"{file}: temperature")
        if abs(voltage - vdd) > 1e-9 or abs(temperature - temp) > 1e-9:
            raise EgrisError(f"{file}: operating_conditions give {voltage:g} V and {temperature:g} C, "
                             f"the name {corner} gives {vdd:g} V and {temp:g} C")
        corners.append({"name": corner, "process": process, "vdd": vdd, "temp": temp, "liberty": file.name})

    text = "# generated by `egris kit-corners` from the kit's Liberty files\n\n" + tomli_w.dumps({"corner": corners})
    paths.write_atomic(out_path, text)
    return out_path
