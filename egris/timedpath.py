import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import characterise, config, decks, jobs, kit as kit_stage, logic, paths, sessions
from .verilog import middle as middle_entry
from .errors import EgrisError

BOUND = 0.10
SOURCE = paths.ROOT / "tests" / "cases" / "timed_paths.toml"
SCRIPT = paths.ROOT / "tcl" / "timed_path.tcl"
STA_TIMEOUT = 60
SPICE_TIMEOUT = 1200

MAX_STEP = 1e-12
T_RISE = 100e-12
# each input edge is followed by this long for the chain to settle; a net that has not settled fails
HALF = 10e-9
SETTLE_SHARE = 1e-3

EDGES = ("rise", "fall")
SIGN = {"^": 1, "v": -1}
PATH_KEYS = {"name", "at", "load", "stage"}
STAGE_KEYS = {"name", "cell", "pin", "held", "library"}
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
PIN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EgrisError(f"{what} must be a positive number, not {value!r}")
    return float(value)


# chain source

def _stage(entry, at, where):
    if not isinstance(entry, dict) or not {"name", "cell", "pin"} <= set(entry) or set(entry) - STAGE_KEYS:
        raise EgrisError(f"{where}: a stage needs name, cell and pin, and may have held and library: {entry!r}")
    name, cell, pin = entry["name"], entry["cell"], entry["pin"]
    if not isinstance(name, str) or not NAME.match(name):
        raise EgrisError(f"{where}: stage name {name!r} is not a lower-case identifier")
    if not isinstance(cell, str) or not isinstance(pin, str) or not PIN.match(pin):
        raise EgrisError(f"{where}: stage {name} needs a cell and an input pin by name")
    held = entry.get("held", {})
    if not isinstance(held, dict) or not all(isinstance(key, str) and PIN.match(key) for key in held):
        raise EgrisError(f"{where}: stage {name} holds {held!r}, not a table of pins")
    for key, level in held.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise EgrisError(f"{where}: stage {name} holds {key} at {level!r}, not 0 or 1")
    library = entry.get("library", "corner")
    if library not in ("corner", "pair") or (library == "pair" and at != "pair"):
        raise EgrisError(f"{where}: stage {name} reads library {library!r}, which a path at {at} does not have")
    return {"name": name, "instance": f"x_{name}", "cell": cell, "pin": pin, "held": dict(held), "library": library}


def load(source=SOURCE):
    """Paths of the chain source by name, each with its stages in order."""
    data = config.load_toml(source)
    where = paths.relative(source)
    entries = data.get("path")
    if set(data) != {"path"} or not isinstance(entries, list) or not entries:
        raise EgrisError(f"{where}: needs [[path]] entries and nothing else")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != PATH_KEYS:
            raise EgrisError(f"{where}: a path needs exactly {', '.join(sorted(PATH_KEYS))}: {entry!r}")
        name = entry["name"]
        if not isinstance(name, str) or not NAME.match(name) or name in found:
            raise EgrisError(f"{where}: path name {name!r} is not a new lower-case identifier")
        if entry["at"] not in ("corner", "pair"):
            raise EgrisError(f"{where}: path {name} is at {entry['at']!r}, not corner or pair")
        stages = entry["stage"]
        if not isinstance(stages, list) or not stages:
            raise EgrisError(f"{where}: path {name} has no stages")
        stages = [_stage(stage, entry["at"], f"{where}, path {name}") for stage in stages]
        names = [stage["name"] for stage in stages]
        if len(set(names)) != len(names):
            raise EgrisError(f"{where}: path {name} names a stage twice")
        found[name] = {"name": name, "at": entry["at"], "load": _positive(entry["load"], f"{where}: path {name} load"),
                       "stages": stages}
    return found


# one path at one corner

def libraries(path, corner_name):
    """Corner of each library that a path's stages read, the pair's first."""
    corner = config.corner(corner_name)
    is_pair = "supplies" in corner
    if path["at"] == "corner" and is_pair:
        raise EgrisError(f"path {path['name']} runs at kit corners, and {corner_name} is a supply pair")
    if path["at"] == "pair" and not is_pair:
        raise EgrisError(f"path {path['name']} runs at supply pairs, and {corner_name} is a kit corner")
    every = {"pair": corner_name, "corner": corner["base"]} if is_pair else {"corner": corner_name}
    used = {stage["library"] for stage in path["stages"]}
    return {role: name for role, name in every.items() if role in used}


def resolve(path, corner_name, kits=None):
    """Stages of a path at one corner with their kit facts, nets, rails and senses."""
    roles = libraries(path, corner_name)
    kits = kits or {role: kit_stage.load_kit(name) for role, name in roles.items()}
    stages = []
    net = "in"
    for number, stage in enumerate(path["stages"], 1):
        kit, cell, pin = kits[stage["library"]], stage["cell"], stage["pin"]
        where = f"path {path['name']} stage {stage['name']} at {roles[stage['library']]}"
        if cell not in kit["cells"]:
            raise EgrisError(f"{where}: {cell} is not in the kit facts of {kit['corner']}")
        inputs = decks.inputs(kit, cell)
        outputs = decks.outputs(kit, cell)
        if len(outputs) != 1:
            raise EgrisError(f"{where}: one output expected, found {outputs}")
        if pin not in inputs:
            raise EgrisError(f"{where}: {cell} has no input {pin}")
        side = sorted(name for name in inputs if name != pin)
        if sorted(stage["held"]) != side:
            raise EgrisError(f"{where}: holds {', '.join(sorted(stage['held'])) or 'nothing'}, "
                             f"and the other inputs are {', '.join(side) or 'none'}")
        tree = logic.parse(characterise.function_of(kit, cell, outputs[0]))
        levels = {name: bool(level) for name, level in stage["held"].items()}
        low = logic.evaluate(tree, {**levels, pin: False})
        high = logic.evaluate(tree, {**levels, pin: True})
        if low == high:
            raise EgrisError(f"{where}: {pin} does not move {outputs[0]} with {logic.condition(stage['held'])}")
        out_net = "out" if number == len(path["stages"]) else f"n{number}"
        stages.append(dict(stage, kit=kit, corner=roles[stage["library"]], output=outputs[0],
                           sense=1 if high else -1, in_net=net, out_net=out_net,
                           in_rail=decks.rail(kit, cell, pin), out_rail=decks.rail(kit, cell, outputs[0])))
        net = out_net
    return stages, roles


def threshold(stages):
    """The one crossing level, in per cent of a net's rail, of every kit that a path reads."""
    found = set()
    for stage in stages:
        limits = stage["kit"]["header"]["thresholds"]
        for kind in ("input", "output"):
            for edge in EDGES:
                try:
                    found.add(float(limits[f"{kind}_threshold_pct_{edge}"]))
                except (KeyError, TypeError, ValueError):
                    raise EgrisError(f"{stage['kit']['corner']}: no {kind}_threshold_pct_{edge} in the kit header") \
                        from None
    # a single crossing of each net then ends one stage's delay and starts the next one's
    if len(found) != 1:
        raise EgrisError(f"the kits of the path give the thresholds {sorted(found)}, not one level")
    return found.pop()


def nets(stages):
    """Every net of the path with its rail and level before the first edge; the input starts low."""
    pct = threshold(stages)
    found = [{"name": "in", "rail": stages[0]["in_rail"], "high": False}]
    for stage in stages:
        if abs(stage["in_rail"] - found[-1]["rail"]) > 1e-9:
            raise EgrisError(f"{stage['instance']}: input {stage['pin']} is on a {stage['in_rail']:g} V rail and "
                             f"its net {stage['in_net']} swings to {found[-1]['rail']:g} V")
        high = found[-1]["high"] if stage["sense"] > 0 else not found[-1]["high"]
        found.append({"name": stage["out_net"], "rail": stage["out_rail"], "high": high})
    for net in found:
        net["mid"] = net["rail"] * pct / 100.0
    return found


def middle_slew(stages):
    """The middle slew of the kit's delay tables, which every stage's arc shares."""
    axes = set()
    for stage in stages:
        try:
            axes.add(tuple(stage["kit"]["cells"][stage["cell"]]["axes"][stage["output"]][stage["pin"]]["index_1"]))
        except KeyError:
            raise EgrisError(f"{stage['instance']}: the kit has no delay table axes for "
                             f"{stage['pin']} to {stage['output']}") from None
    if len(axes) != 1:
        raise EgrisError(f"the stages' kit tables have {len(axes)} slew axes, not one")
    return middle_entry(axes.pop())


def supplies(stages):
    found = {}
    for stage in stages:
        for supply in decks.supplies(stage["kit"], stage["cell"]):
            if supply["name"] in found and abs(found[supply["name"]] - supply["volts"]) > 1e-9:
                raise EgrisError(f"{stage['instance']}: {supply['name']} is at {supply['volts']:g} V, "
                                 f"and at {found[supply['name']]:g} V for an earlier stage")
            found[supply["name"]] = supply["volts"]
    if "KAPWR" in found and not abs(found["KAPWR"] - found.get("VPWR", math.nan)) <= 1e-9:
        raise EgrisError(f"KAPWR is at {found['KAPWR']:g} V, not at VPWR")
    return found


# the two views

def verilog(path, stages):
    lines = [f"module {path['name']} (in, out);", "  input in;", "  output out;"]
    wires = [stage["out_net"] for stage in stages[:-1]]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for stage in stages:
        connections = []
        for port, _ in stage["kit"]["cells"][stage["cell"]]["ports"]:
            if port == stage["pin"]:
                connections.append(f".{port}({stage['in_net']})")
            elif port in stage["held"]:
                connections.append(f".{port}(1'b{stage['held'][port]})")
            elif port == stage["output"]:
                connections.append(f".{port}({stage['out_net']})")
        lines.append(f"  {stage['cell']} {stage['instance']} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice_instance(stage):
    """A subcircuit call in the kit's port order; a held pin sits on its related power or ground."""
    cell_kit = stage["kit"]["cells"][stage["cell"]]
    pins = dict(cell_kit["pins"])
    rails = {name for name, _ in cell_kit["pg_pins"]}
    nodes = []
    for port, _ in cell_kit["ports"]:
        if port == stage["pin"]:
            nodes.append(stage["in_net"])
        elif port == stage["output"]:
            nodes.append(stage["out_net"])
        elif port in stage["held"]:
            nodes.append(pins[port]["related_power_pin" if stage["held"][port] else "related_ground_pin"])
        elif port in rails:
            nodes.append(port)
        else:
            raise EgrisError(f"{stage['instance']}: port {port} of {stage['cell']} is not connected")
    return f"{stage['instance']} {' '.join(nodes)} {stage['cell']}"


def deck(path, corner_name, stages, slew_ns):
    corner = config.corner(corner_name)
    path_nets = nets(stages)
    kit = stages[0]["kit"]
    slew = _positive(slew_ns, "slew") * 1e-9
    t_rise_end = T_RISE + slew * decks.ramp_per_slew(kit, "rise")
    t_fall = T_RISE + HALF
    t_fall_end = t_fall + slew * decks.ramp_per_slew(kit, "fall")
    cells = list(dict.fromkeys(stage["cell"] for stage in stages))
    context = {
        "path": path["name"],
        "corner": corner_name,
        "model_library": str(paths.model_library()),
        "process": corner["process"],
        "temp": decks.number(corner["temp"]),
        "netlists": [str(characterise.netlist_path(cell)) for cell in cells],
        "gmin": decks.number(decks.GMIN),
        "supplies": [{"name": name, "volts": decks.number(volts)} for name, volts in supplies(stages).items()],
        "t_rise": decks.number(T_RISE),
        "t_rise_end": decks.number(t_rise_end),
        "t_fall": decks.number(t_fall),
        "t_fall_end": decks.number(t_fall_end),
        "v_high": decks.number(path_nets[0]["rail"]),
        "instances": [spice_instance(stage) for stage in stages],
        "load": decks.number(path["load"] * 1e-12),
        "step": decks.number(MAX_STEP),
        "tstop": decks.number(t_fall + HALF),
        "nets": [{"name": net["name"], "mid": decks.number(net["mid"])} for net in path_nets],
    }
    return decks.TEMPLATES.get_template("timed_path.sp.j2").render(**context), path_nets


# opensta

_STA_MESSAGE = re.compile(r"\b(errors?|warnings?)\b", re.I)
_ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([\^v])\s+(\S.*?)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
_RULE = re.compile(r"^-{20,}$")
HEAD = ["Startpoint: in (input port)", "Endpoint: out (output port)", "Path Group: unconstrained", "Path Type: max"]
COLUMNS = ["Cap", "Slew", "Delay", "Time", "Description"]
# the report prints five decimals of a nanosecond, so a running sum may be a few units of the last one off
STA_ROUNDING = 3e-5


def _expected_rows(stages, edge):
    sign = 1 if edge == "rise" else -1
    rows = [("input external delay", 2, sign), ("in (in)", 4, sign)]
    for stage in stages:
        rows.append((f"{stage['instance']}/{stage['pin']} ({stage['cell']})", 3, sign))
        sign *= stage["sense"]
        rows.append((f"{stage['instance']}/{stage['output']} ({stage['cell']})", 4, sign))
    rows.append(("out (out)", 3, sign))
    return rows


def _path_report(lines, stages, edge, where):
    body = [line.rstrip() for line in lines if line.strip()]
    if any("No paths found" in line for line in body):
        raise EgrisError(f"{where}: OpenSTA found no path from in to out for the {edge} input")
    if body[:4] != HEAD or len(body) < 9:
        raise EgrisError(f"{where}: the {edge} report does not begin with the path from in to out: {body[:4]}")
    if body[4].split() != COLUMNS or not _RULE.match(body[5]):
        raise EgrisError(f"{where}: the {edge} report has no column header ({' '.join(COLUMNS)})")
    if body[-1] != "(Path is unconstrained)" or not _RULE.match(body[-2]):
        raise EgrisError(f"{where}: the {edge} report does not end with the unconstrained path's footer")
    arrival = _ARRIVAL.match(body[-3])
    if not arrival:
        raise EgrisError(f"{where}: the {edge} report has no data arrival time")

    rows = []
    for line in body[6:-3]:
        match = _ROW.match(line)
        if not match:
            raise EgrisError(f"{where}: unparsed line {line!r} in the {edge} report")
        rows.append(([float(value) for value in match.group(1).split()], SIGN[match.group(2)], match.group(3)))
    expected = _expected_rows(stages, edge)
    found = [(description, len(values), sign) for values, sign, description in rows]
    if found != expected:
        described = [f"{d} {'^' if s > 0 else 'v'}" for d, _, s in found]
        wanted = [f"{d} {'^' if s > 0 else 'v'}" for d, _, s in expected]
        raise EgrisError(f"{where}: the {edge} report runs through {described}, not {wanted}")

    times = [values[-1] for values, _, _ in rows]
    delays = [values[-2] for values, _, _ in rows]
    if times[0] != 0 or delays[0] != 0:
        raise EgrisError(f"{where}: the {edge} report gives the input an external delay")
    for number in range(1, len(rows)):
        if abs(times[number - 1] + delays[number] - times[number]) > STA_ROUNDING:
            raise EgrisError(f"{where}: the times of the {edge} report do not add up at {rows[number][2]!r}")
    total = float(arrival.group(1))
    if abs(total - times[-1]) > STA_ROUNDING or not total > 0:
        raise EgrisError(f"{where}: the {edge} report's arrival {total:g} ns is not its last time {times[-1]:g} ns")

    found_stages = []
    for number, stage in enumerate(stages):
        pin_values = rows[2 + 2 * number][0]
        out_values = rows[3 + 2 * number][0]
        found_stages.append({"instance": stage["instance"], "in_slew": pin_values[0], "cap": out_values[0],
                             "slew": out_values[1], "delay": out_values[2]})
    return {"delay": total, "stages": found_stages}


def parse_sta(text, stages, roles, where):
    """Path delay and stage figures of each input edge from tcl/timed_path.tcl's output, in ns and pF."""
    for line in text.splitlines():
        if _STA_MESSAGE.search(line):
            raise EgrisError(f"{where}: OpenSTA printed {line.strip()!r}")
    bound = {}
    reports = {}
    current = None
    ended = False
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("EGRIS ") and not ended:
            if fields[1] == "cell" and len(fields) >= 3 and current is None and fields[2] not in bound:
                bound[fields[2]] = fields[3:]
            elif fields[1] == "report" and len(fields) == 3 and fields[2] in EDGES and fields[2] not in reports:
                current = fields[2]
                reports[current] = []
            elif fields[1] == "end" and len(fields) == 2:
                ended = True
            else:
                raise EgrisError(f"{where}: unparsed line {line!r}")
        elif current is not None and not ended:
            reports[current].append(line)
        elif fields:
            raise EgrisError(f"{where}: unparsed line {line!r}")
    if not ended:
        raise EgrisError(f"{where}: the OpenSTA output has no end line, so it is cut short")

    # a cell held by two libraries would be linked to the first one read and timed with the last
    for stage in stages:
        found = bound.pop(stage["instance"], None)
        expected = f"egris__{roles[stage['library']]}/{stage['cell']}"
        if found is None:
            raise EgrisError(f"{where}: OpenSTA printed no library cell for {stage['instance']}")
        if len(found) > 1:
            raise EgrisError(f"{where}: {stage['cell']} of {stage['instance']} is in {len(found)} libraries read "
                             f"({', '.join(found)}), so its timing would not come from the library it is linked to")
        if found != [expected]:
            raise EgrisError(f"{where}: {stage['instance']} is {' '.join(found) or 'in no library'}, not {expected}")
    if bound:
        raise EgrisError(f"{where}: OpenSTA linked instances that the path does not have: {', '.join(bound)}")
    for edge in EDGES:
        if edge not in reports:
            raise EgrisError(f"{where}: OpenSTA printed no report for the {edge} input")
    return {edge: _path_report(reports[edge], stages, edge, where) for edge in EDGES}


def liberty_files(roles):
    found = [paths.BUILD / "lib" / f"egris__{name}.lib" for name in roles.values()]
    for path in found:
        if not path.is_file():
            raise EgrisError(f"{path}: Liberty file not found; run make ci first")
    return found


def opensta(path, stages, roles, slew_ns, folder, where, timeout=STA_TIMEOUT):
    if shutil.which("sta") is None:
        raise EgrisError("OpenSTA (sta) is not on PATH")
    netlist = folder / f"{path['name']}.v"
    netlist.write_text(verilog(path, stages))
    environment = dict(os.environ,
                       EGRIS_LIBERTY=" ".join(str(library) for library in liberty_files(roles)),
                       EGRIS_NETLIST=str(netlist),
                       EGRIS_TOP=path["name"],
                       EGRIS_SLEW=repr(_positive(slew_ns, "slew")),
                       EGRIS_LOAD=repr(path["load"]))
    log_path = folder / "sta.log"
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                             capture_output=True, text=True, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise EgrisError(f"{where}: OpenSTA ran past {timeout} s") from None
    text = run.stdout + run.stderr
    log_path.write_text(text)
    if run.returncode != 0:
        raise EgrisError(f"{where}: OpenSTA exited with {run.returncode}; log {log_path}")
    return parse_sta(text, stages, roles, f"{where} ({log_path})")


# ngspice

FIELDS = ("crossings", "after_rise", "after_fall", "start", "between", "end")


def parse_spice(text, path_nets, where, log_path):
    """Path delay and stage delays of each input edge from a timed-path log, in ns."""
    names = [net["name"] for net in path_nets]
    records = {}
    ended = False
    for line in text.splitlines():
        if line.startswith("EGRIS "):
            fields = line.split()
            if ended:
                raise EgrisError(f"{where}: line {line!r} after the end line; log {log_path}")
            if fields[1] == "net" and len(fields) == 3 + len(FIELDS) and fields[2] in names \
                    and fields[2] not in records:
                try:
                    values = [float(field) for field in fields[3:]]
                except ValueError:
                    raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}") from None
                if not all(math.isfinite(value) for value in values):
                    raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}")
                records[fields[2]] = dict(zip(FIELDS, values))
            elif fields[1:] == ["end"]:
                ended = True
            else:
                raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}")
        elif sessions.ERROR.search(line):
            raise EgrisError(f"{where}: ngspice printed {line.strip()!r}; log {log_path}")
    if not ended:
        raise EgrisError(f"{where}: the ngspice log has no end line; log {log_path}")
    missing = [name for name in names if name not in records]
    if missing:
        raise EgrisError(f"{where}: ngspice printed no crossings of {', '.join(missing)}; log {log_path}")

    for net in path_nets:
        record = records[net["name"]]
        if abs(record["crossings"] - 2) > 0.5:
            raise EgrisError(f"{where}: net {net['name']} crosses {net['mid']:g} V {record['crossings']:g} times, "
                             f"not twice; log {log_path}")
        for key in ("after_rise", "after_fall"):
            if not 0 < record[key] < HALF:
                raise EgrisError(f"{where}: net {net['name']} crosses {record[key]:g} s after the start of the "
                                 f"input's {key[6:]}, outside its {HALF:g} s; log {log_path}")
        first = net["rail"] if net["high"] else 0.0
        second = net["rail"] - first
        for moment, level in (("start", first), ("between", second), ("end", first)):
            if abs(record[moment] - level) > SETTLE_SHARE * net["rail"]:
                raise EgrisError(f"{where}: net {net['name']} is at {record[moment]:g} V at the {moment} of the run, "
                                 f"not settled at {level:g} V; log {log_path}")

    found = {}
    for edge in EDGES:
        times = [records[name][f"after_{edge}"] * 1e9 for name in names]
        found[edge] = {"delay": times[-1] - times[0],
                       "stages": [{"delay": later - earlier} for earlier, later in zip(times, times[1:])]}
    return found


def ngspice(path, corner_name, stages, slew_ns, folder, where, timeout=SPICE_TIMEOUT):
    text, path_nets = deck(path, corner_name, stages, slew_ns)
    deck_path = folder / f"{path['name']}.sp"
    log_path = folder / "ngspice.log"
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        try:
            run = sessions.batch(folder, deck_path.name, log, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise EgrisError(f"{where}: ngspice ran past {timeout} s; log {log_path}") from None
    if run.returncode != 0:
        raise EgrisError(f"{where}: ngspice exited with {run.returncode}; log {log_path}")
    return parse_spice(log_path.read_text(errors="replace"), path_nets, where, log_path)


# comparison

def compare(sta_ns, spice_ns, bound=BOUND):
    if not spice_ns > 0:
        raise EgrisError(f"timed path: ngspice path delay {spice_ns!r} is not positive")
    error = (sta_ns - spice_ns) / spice_ns
    return error, abs(error) <= bound


def check(path, corner_name):
    where = f"path {path['name']} at {corner_name}"
    start = time.monotonic()
    stages, roles = resolve(path, corner_name)
    slew = middle_slew(stages)
    folder = paths.BUILD / "timedpath" / path["name"] / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    sta = opensta(path, stages, roles, slew, folder, where)
    spice = ngspice(path, corner_name, stages, slew, folder, where)
    edges = {}
    for edge in EDGES:
        error, passed = compare(sta[edge]["delay"], spice[edge]["delay"])
        edges[edge] = {"sta_ps": sta[edge]["delay"] * 1e3, "spice_ps": spice[edge]["delay"] * 1e3,
                       "error": error, "pass": passed,
                       "stages": [dict(ours, spice=theirs["delay"])
                                  for ours, theirs in zip(sta[edge]["stages"], spice[edge]["stages"])]}
    result = {"path": path["name"], "corner": corner_name,
              "libraries": [paths.relative(library) for library in liberty_files(roles)],
              "slew_ns": slew, "load_pf": path["load"], "edges": edges, "bound": BOUND,
              "seconds": time.monotonic() - start, "folder": paths.relative(folder)}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# report

def _held(stage):
    return ", ".join(f"{pin} = {level}" for pin, level in stage["held"].items()) or "none"


def markdown(results, source_paths, run, seconds):
    lines = [
        "# Timed paths", "",
        f"OpenSTA's delay of each path of {paths.relative(SOURCE)}, read from the merged libraries with the "
        "Verilog netlist that egris.timedpath writes, is compared with an ngspice transient of the same chain "
        "from the same cell netlists, from the input's 50% crossing to the output's, for a rising and a "
        f"falling input. A path misses when the two differ by more than {BOUND * 100:g}% of the ngspice delay.", "",
    ]
    for path in source_paths.values():
        lines += [f"Path {path['name']}, last load {path['load']:g} pF:", "",
                  "| Instance | Cell | Input | Held |", "| --- | --- | --- | --- |"]
        lines += [f"| {stage['instance']} | {stage['cell']} | {stage['pin']} | {_held(stage)} |"
                  for stage in path["stages"]]
        lines.append("")
    lines += ["| Path | Corner | Slew (ns) | Input | OpenSTA (ps) | ngspice (ps) | Error (%) | Result |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        for edge in EDGES:
            figures = result["edges"][edge]
            lines.append(f"| {result['path']} | {result['corner']} | {result['slew_ns']:g} | {edge} | "
                         f"{figures['sta_ps']:.1f} | {figures['spice_ps']:.1f} | {figures['error'] * 100:+.2f} | "
                         f"{'pass' if figures['pass'] else 'MISS'} |")
    lines += ["", f"Run: {run}, in {seconds:.0f} s of wall time.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egris.timedpath",
                                     description="compare OpenSTA's path delays with ngspice runs of the same chains")
    parser.add_argument("--corners", nargs="+", required=True, help="kit corners of the paths at a corner")
    parser.add_argument("--pairs", nargs="+", required=True, help="supply pairs of the paths at a pair")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        source_paths = load()
        tasks = [(path, corner) for path in source_paths.values()
                 for corner in (arguments.corners if path["at"] == "corner" else arguments.pairs)]
        for path, corner in tasks:
            libraries(path, corner)
    except EgrisError as error:
        print(f"egris timed path: error: {error}", file=sys.stderr)
        return 2

    results, failed = [], False
    with ThreadPoolExecutor(max(1, min(jobs.workers(), len(tasks)))) as pool:
        futures = [pool.submit(check, path, corner) for path, corner in tasks]
        for (path, corner), future in zip(tasks, futures):
            try:
                result = future.result()
            except EgrisError as error:
                print(f"egris timed path: error: {error}", file=sys.stderr)
                failed = True
                continue
            results.append(result)
            for edge in EDGES:
                figures = result["edges"][edge]
                print(f"egris timed path: {path['name']} at {corner}, {edge} input: "
                      f"OpenSTA {figures['sta_ps']:.1f} ps, ngspice {figures['spice_ps']:.1f} ps, "
                      f"error {figures['error'] * 100:+.2f}%, {'pass' if figures['pass'] else 'MISS'}")
    if failed:
        return 2
    seconds = time.monotonic() - start
    if arguments.report:
        run = characterise.run_name("check-paths", " ".join(arguments.corners + arguments.pairs))
        paths.write_atomic(arguments.report, markdown(results, source_paths, run, seconds))
    missed = [result for result in results if not all(figures["pass"] for figures in result["edges"].values())]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
