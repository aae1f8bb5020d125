import math
from pathlib import Path

from . import config, paths
from .errors import EgrisError
from .interp import interpolate_2d
from .liberty import cell_tables
from .logic import minterms, parse_checked, sdf_condition, timing_sense

# delays are written in whole picoseconds, the timescale's unit, because Yosys reads a specify path only
# with -specify and then warns that each fractional delay is turned into a string
TIMESCALE = "`timescale 1ps/1ps"
STEPS_PER_NS = 1000
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))
PATH_ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
OPERATORS = {"and": "&", "or": "|", "xor": "^"}

# a bound within a millionth of a step of a whole step counts as that step
STEP_SLACK = 1e-6


def verilog_path(cell, out_dir=None):
    return Path(out_dir or paths.BUILD / "verilog") / f"{cell}.v"


# corners

def held_corners(cell, corners, known=None):
    """The given corners at which the cell has tables: every kit corner, and each supply pair whose
    definition lists the cell."""
    known = config.corners() if known is None else known
    held = []
    for corner in corners:
        if corner not in known:
            raise EgrisError(f"unknown corner {corner}; the corners file lists {', '.join(known)}")
        if corner in held:
            raise EgrisError(f"corner {corner} is given twice")
        if "cells" not in known[corner] or cell in known[corner]["cells"]:
            held.append(corner)
    if not held:
        raise EgrisError(f"{cell}: none of the corners {', '.join(corners)} holds the cell")
    return held


# delays

def middle(axis):
    """The kit's middle index point: the centre entry, or the lower of the two centre entries."""
    return axis[(len(axis) - 1) // 2]


def stated_point(facts, pin, related, where):
    try:
        axes = facts["axes"][pin][related]
        return middle(axes["index_1"]), middle(axes["index_2"])
    except (KeyError, TypeError, IndexError):
        raise EgrisError(f"{where}: the kit facts give no index for the arc {related} to {pin}") from None


def table_range(values):
    flat = [value for row in values for value in row]
    return min(flat), max(flat)


def choose_delay(value, ranges, where):
    """value clipped into the intersection of ranges, a list of (corner, least, greatest) in ns, and
    rounded to a whole step, inward where plain rounding would leave the intersection. Returns
    the delay in steps, at least one."""
    low_corner, low = max(((corner, least) for corner, least, _ in ranges), key=lambda item: item[1])
    high_corner, high = min(((corner, greatest) for corner, _, greatest in ranges), key=lambda item: item[1])
    if low > high:
        raise EgrisError(f"{where}: the corners share no range; the largest least value is {low:.6g} ns "
                         f"at {low_corner} and the smallest greatest value {high:.6g} ns at {high_corner}")
    # Verilog takes no path delay below zero, and signoff reads a zero delay as none, so one step is the least
    first = max(math.ceil(low * STEPS_PER_NS - STEP_SLACK), 1)
    last = math.floor(high * STEPS_PER_NS + STEP_SLACK)
    if first > last:
        raise EgrisError(f"{where}: the corners share only {low:.6g} to {high:.6g} ns ({low_corner} to "
                         f"{high_corner}), which holds no positive whole step of {1000 / STEPS_PER_NS:g} ps")
    return min(max(round(value * STEPS_PER_NS), first), last)


def _arc_name(cell, arc):
    text = f"{cell} arc {arc['related_pin']} to {arc['pin']}"
    return text + (f" when {arc['when']}" if arc["when"] is not None else "")


def _key(arc):
    return arc["pin"], arc["related_pin"], arc["when"]


def arc_delays(cell, held, facts, read):
    """{(pin, related_pin, when): (rise steps, fall steps)} over the held corners, with read giving
    the checked tables of each."""
    first = read[held[0]]
    keys = [_key(arc) for arc in first["arcs"]]
    for corner in held[1:]:
        found = [_key(arc) for arc in read[corner]["arcs"]]
        if sorted(found, key=str) != sorted(keys, key=str):
            raise EgrisError(f"{cell}: the arcs at {corner} differ from those at {held[0]}")

    delays = {}
    for arc in first["arcs"]:
        name = _arc_name(cell, arc)
        slew, load = stated_point(facts, arc["pin"], arc["related_pin"], name)
        pair = []
        for edge, kind in EDGES:
            value = interpolate_2d(first["index_1"], first["index_2"], arc[kind], slew, load,
                                   f"{name} {kind} at {held[0]}")
            ranges = []
            for corner in held:
                other = next(entry for entry in read[corner]["arcs"] if _key(entry) == _key(arc))
                ranges.append((corner, *table_range(other[kind])))
            pair.append(choose_delay(value, ranges, f"{name} {edge}"))
        delays[_key(arc)] = tuple(pair)
    return delays


# function

def expression(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return f"~{expression(tree[1])}"
    return f"({expression(tree[1])} {OPERATORS[kind]} {expression(tree[2])})"


def proved_expression(function, inputs, where):
    """The Verilog form of a Liberty function, read back as Liberty and compared on every input state.
    Every operation is bracketed, so the two languages' precedence never decides."""
    tree = parse_checked(function, inputs, where)
    text = expression(tree)
    if text.startswith("("):
        text = text[1:-1]
    liberty_text = text.replace("~", "!").replace("1'b0", "0").replace("1'b1", "1")
    if minterms(parse_checked(liberty_text, inputs, where), inputs) != minterms(tree, inputs):
        raise EgrisError(f"{where}: the Verilog expression {text!r} differs from the function {function!r}")
    return text


# module

def _same_facts(cell, held, kit_cells):
    def shape(kit_cell):
        facts = kit_cell["facts"]
        return (facts["ports"], [name for name, _ in facts["pg_pins"]],
                [(name, info["direction"], info.get("function")) for name, info in facts["pins"]])
    first = shape(kit_cells[held[0]])
    for corner in held[1:]:
        if shape(kit_cells[corner]) != first:
            raise EgrisError(f"{cell}: the kit's ports, pins or functions at {corner} differ from those at {held[0]}")


def module_lines(cell, held, kit_cell, arcs, delays):
    facts = kit_cell["facts"]
    supplies = [name for name, _ in kit_cell["pg_pins"]]
    ports = [name for name, _ in facts["ports"]]
    signals = [name for name in ports if name not in supplies]
    directions = dict(kit_cell["pins"])
    inputs = kit_cell["inputs"]

    lines = [f"// generated by egris verilog from the tables of {cell} at {', '.join(held)}",
             TIMESCALE,
             "`celldefine",
             "`ifdef USE_POWER_PINS",
             f"module {cell} ({', '.join(ports)});",
             "`else",
             f"module {cell} ({', '.join(signals)});",
             "`endif"]
    lines += [f"  {directions[name]['direction']} {name};" for name in signals]
    lines += ["`ifdef USE_POWER_PINS", *[f"  input {name};" for name in supplies], "`endif", ""]

    for name in signals:
        info = directions[name]
        if info["direction"] == "output":
            text = proved_expression(info["function"], inputs, f"{cell} output {name}")
            lines.append(f"  assign {name} = {text};")

    lines += ["", "  specify"]
    for output in kit_cell["outputs"]:
        for arc in arcs:
            if arc["pin"] != output:
                continue
            name = _arc_name(cell, arc)
            function = directions[output]["function"]
            sense = timing_sense(function, arc["related_pin"], inputs, arc["when"], name)
            rise, fall = delays[_key(arc)]
            path = f"({arc['related_pin']} {PATH_ARROWS[sense]} {output}) = ({rise}, {fall});"
            if arc["when"] is not None:
                path = f"if ({sdf_condition(arc['when'], inputs, name)}) {path}"
            lines.append(f"    {path}")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return lines


def write_cell(cell, corners, kits=None, tables=None, out_dir=None, known=None):
    """build/verilog/CELL.v from the kit facts and tables of the cell at the given corners that hold
    it. kits and tables may map a corner to facts or tables (or their files) in place of build/."""
    held = held_corners(cell, corners, known)
    kits, tables = kits or {}, tables or {}
    kit_cells, read = {}, {}
    for corner in held:
        _, _, kit_cells[corner], read[corner], _ = cell_tables(corner, cell, kits.get(corner), tables.get(corner))
    _same_facts(cell, held, kit_cells)

    delays = arc_delays(cell, held, kit_cells[held[0]]["facts"], read)
    lines = module_lines(cell, held, kit_cells[held[0]], read[held[0]]["arcs"], delays)
    path = verilog_path(cell, out_dir)
    paths.write_atomic(path, "\n".join(lines) + "\n")
    return path


def write(cells, corners, out_dir=None):
    """Every cell's model, and a list of (cell, reason) for those that have none. A cell that fails
    loses its earlier file, so no stale model is left for a reader to take."""
    known = config.corners()
    written, failed = [], []
    for cell in cells:
        try:
            written.append(write_cell(cell, corners, out_dir=out_dir, known=known))
        except EgrisError as error:
            verilog_path(cell, out_dir).unlink(missing_ok=True)
            failed.append((cell, str(error)))
    return written, failed
