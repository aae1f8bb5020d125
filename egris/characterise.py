import datetime
import json

from . import config, decks, grids, jobs, kit as kit_stage, logic, measure, paths
from .errors import EgrisError

FLIP = {"rise": "fall", "fall": "rise"}


def run_name(command, corner):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"egris {command} {corner} at {paths.revision()}, {stamp}"


def netlist_path(cell):
    path = paths.BUILD / "netlists" / f"{cell}.spice"
    if not path.is_file():
        raise EgrisError(f"{path}: no netlist; run egris netlist --cell {cell} first")
    return path


def function_of(kit, cell, output):
    for name, info in kit["cells"][cell]["pins"]:
        if name == output:
            return info["function"]
    raise EgrisError(f"{cell}: no pin {output}")


def plan(kit, cell, drive_kohm, sets, still_load):
    """Blocks of one session: every arc, state and edge for each (tag, slews, loads) set, then the
    input-pin edges that leave the output still."""
    blocks, meta = [], []
    pins = decks.inputs(kit, cell)
    for output, pin, states in decks.arcs(kit, cell):
        for state, sense in states:
            for in_edge in ("rise", "fall"):
                out_edge = in_edge if sense > 0 else FLIP[in_edge]
                for tag, slews, loads in sets:
                    label = f"t{len(blocks)}"
                    blocks.append(decks.block(kit, cell, label, output, pin, state, in_edge, out_edge,
                                              slews, loads, drive_kohm))
                    meta.append({"label": label, "output": output, "pin": pin, "state": state, "sense": sense,
                                 "in_edge": in_edge, "out_edge": out_edge, "tag": tag,
                                 "slews": slews, "loads": loads})
    output = decks.outputs(kit, cell)[0]
    function = function_of(kit, cell, output)
    for pin in pins:
        for state in logic.still_states(function, pin, pins):
            for in_edge in ("rise", "fall"):
                for tag, slews, _ in sets:
                    label = f"t{len(blocks)}"
                    blocks.append(decks.block(kit, cell, label, output, pin, state, in_edge, None,
                                              slews, [still_load], drive_kohm))
                    meta.append({"label": label, "output": output, "pin": pin, "state": state, "sense": 0,
                                 "in_edge": in_edge, "out_edge": None, "tag": tag,
                                 "slews": slews, "loads": [still_load]})
    return blocks, meta


def leakage_states(kit, cell):
    pins = decks.inputs(kit, cell)
    method = config.cell(cell).get("leakage", "held")
    if method not in ("held", "driven"):
        raise EgrisError(f"cells.toml: {cell} leakage = {method!r}, not held or driven")

    # a cell that holds its state (the level shifter's cross-coupled stage) has each input hold
    # the other level first and then driven into this state, rather than left where the operating
    # point lands. Other cells hold the state from the start: driven into it, a stacked node that
    # only leakage reaches is still far from its level at the window (isobufsrc_1 A&SLEEP, several
    # hundred times the leakage bound)
    def first(level):
        return 1 - level if method == "driven" else level

    found = []
    for number, state in enumerate(logic.states(pins)):
        found.append({"label": f"s{number}", "when": logic.condition(state),
                      "levels": {pin: decks.number(decks.rail(kit, cell, pin) * level) for pin, level in state.items()},
                      "from": {pin: decks.number(decks.rail(kit, cell, pin) * first(level))
                               for pin, level in state.items()}})
    return found


def expected_points(meta, leakage):
    keys = set()
    for entry in meta:
        for i in range(len(entry["slews"])):
            for j in range(len(entry["loads"])):
                keys.add(("timing", entry["label"], i, j))
    for state in leakage:
        keys.add(("leakage", state["label"]))
    return keys


def figures(kit, cell, entry, points):
    """Delay, transition and energy tables of one block, rows by slew and columns by load."""
    derate = float(kit["header"]["thresholds"]["slew_derate_from_library"])
    out_volts = decks.rail(kit, cell, entry["output"])
    tables = {"delay": [], "transition": [], "energy": [], "raw": []}
    for i in range(len(entry["slews"])):
        rows = {name: [] for name in tables}
        for j, load in enumerate(entry["loads"]):
            raw = points[("timing", entry["label"], i, j)]
            if entry["out_edge"] is None:
                measure.still(raw, out_volts, f"{cell} {entry['pin']} {entry['in_edge']} when "
                              f"{logic.condition(entry['state'])} at {entry['slews'][i]} ns")
            rows["raw"].append(raw)
            rows["energy"].append(measure.energy_pj(raw, load, out_volts, entry["out_edge"]))
            if entry["out_edge"] is not None:
                rows["delay"].append(measure.delay_ns(raw))
                rows["transition"].append(measure.transition_ns(raw, derate))
        for name in tables:
            tables[name].append(rows[name])
    return tables


# written table, output edge, measured figure
TABLES = (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
          ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition"),
          ("rise_power", "rise", "energy"), ("fall_power", "fall", "energy"))


def envelope(tables):
    """Largest value of several equal-shaped tables at every point."""
    shapes = {(len(table), tuple(len(row) for row in table)) for table in tables}
    if len(shapes) != 1:
        raise EgrisError(f"tables of {len(shapes)} different shapes cannot share one envelope")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def _condition(state):
    return logic.condition(state) if state else None


def assemble(kit, cell, meta, points, tag):
    """Liberty-shaped tables of one point set: arcs, input power, capacitance."""
    arcs = {}
    for entry in meta:
        if entry["tag"] != tag or entry["out_edge"] is None:
            continue
        key = (entry["output"], entry["pin"], tuple(sorted(entry["state"].items())))
        arcs.setdefault(key, {"entry": entry, "edges": {}})["edges"][entry["out_edge"]] = (entry, figures(kit, cell, entry, points))
    grouped = {}
    for (output, pin, state_key), arc in arcs.items():
        grouped.setdefault((output, pin), []).append(arc)
    written = []
    for (output, pin), candidates in grouped.items():
        senses = {arc["entry"]["sense"] for arc in candidates}
        if len(senses) == 1:
            # a unate arc holds, at every point of every table, the slowest of its sensitising states
            chosen = [(candidates, None)]
        else:
            chosen = [([arc], _condition(arc["entry"]["state"])) for arc in candidates]
        for arcs_of_group, when in chosen:
            record = {"pin": output, "related_pin": pin, "when": when,
                      "states": [arc["entry"]["state"] for arc in arcs_of_group]}
            for name, edge, figure in TABLES:
                record[name] = envelope([arc["edges"][edge][1][figure] for arc in arcs_of_group])
            written.append(record)
    input_power = []
    for entry in meta:
        if entry["tag"] != tag or entry["out_edge"] is not None:
            continue
        tables = figures(kit, cell, entry, points)
        when = logic.condition(entry["state"])
        record = next((item for item in input_power if item["pin"] == entry["pin"] and item["when"] == when), None)
        if record is None:
            record = {"pin": entry["pin"], "when": when}
            input_power.append(record)
        record[f"{entry['in_edge']}_power"] = [row[0] for row in tables["energy"]]
    capacitance = {}
    for entry in meta:
        if entry["tag"] != tag or entry["out_edge"] is None:
            continue
        pin_caps = capacitance.setdefault(entry["pin"], {})
        if entry["in_edge"] in pin_caps:
            continue
        middle = len(entry["slews"]) // 2
        low = min(range(len(entry["loads"])), key=lambda j: entry["loads"][j])
        swing = decks.rail(kit, cell, entry["pin"]) * (1 if entry["in_edge"] == "rise" else -1)
        pin_caps[entry["in_edge"]] = measure.capacitance_pf(points[("timing", entry["label"], middle, low)], swing)
    return written, input_power, capacitance


def leakage_values(states, points, where):
    values = []
    for state in states:
        watts = points[("leakage", state["label"])][0]
        if watts <= 0:
            raise EgrisError(f"{where}: leakage of state {state['when']} is {watts:.4g} W, not positive")
        values.append({"when": state["when"], "value": watts * 1e9})
    return values


# transient points that one session holds at most, so a large cell runs on several cores
SESSION_POINTS = 400


def parts(meta, limit):
    """Consecutive blocks in groups of at most limit points; a larger block stands alone."""
    found, count = [], 0
    for index, entry in enumerate(meta):
        size = len(entry["slews"]) * len(entry["loads"])
        if not found or (limit is not None and count + size > limit):
            found.append([])
            count = 0
        found[-1].append(index)
        count += size
    return found


def session_tasks(cell, corner_name, sets, kind="characterise", leakage_method="transient", grid=None,
                  limit=SESSION_POINTS):
    kit = kit_stage.load_kit(corner_name)
    if cell not in kit["cells"]:
        raise EgrisError(f"{cell}: not in build/kit/{corner_name}.json; rerun egris kit")
    corner = config.corner(corner_name)
    entry = config.cell(cell)
    grid = grid or grids.load(cell, corner_name)
    netlist = netlist_path(cell)
    blocks, meta = plan(kit, cell, entry["drive_kohm"], sets, min(grid["load"]))
    states = leakage_states(kit, cell)

    groups = parts(meta, limit)
    tasks = []
    for number, indices in enumerate(groups):
        part_states = states if number == 0 else []
        deck = decks.render(kit, corner, cell, netlist, [blocks[index] for index in indices], part_states,
                            kind=kind, leakage_method=leakage_method)
        where = f"{cell} {corner_name} {kind}" + (f" part {number + 1} of {len(groups)}" if len(groups) > 1 else "")
        tasks.append((deck, netlist.read_text(), where,
                      expected_points([meta[index] for index in indices], part_states)))
    return tasks, (kit, meta, states)


def session_task(cell, corner_name, sets, kind="characterise", leakage_method="transient", grid=None):
    """The whole plan in one session."""
    tasks, extra = session_tasks(cell, corner_name, sets, kind, leakage_method, grid, limit=None)
    return tasks[0], extra


def work(task):
    """Points of a session times the devices of its netlist, since a point's cost grows with both."""
    devices = sum(1 for line in task[1].splitlines() if line[:1].upper() in ("M", "X"))
    return len(task[3]) * max(devices, 1)


def run_groups(groups):
    """Every session of every group, the most work first, with each group's points merged."""
    flat = [(number, task) for number, tasks in enumerate(groups) for task in tasks]
    order = sorted(range(len(flat)), key=lambda index: -work(flat[index][1]))
    results = jobs.run_sessions([flat[index][1] for index in order])
    merged = [{} for _ in groups]
    for index, points in zip(order, results):
        owner = merged[flat[index][0]]
        if owner.keys() & points.keys():
            raise EgrisError(f"{flat[index][1][2]}: returns points that another part of its session returned")
        owner.update(points)
    return merged


def grid_tasks(cell, corner_name, limit=SESSION_POINTS):
    """The characterisation sessions of one cell and corner on its committed grid."""
    grid = grids.load(cell, corner_name)
    group, extra = session_tasks(cell, corner_name, [("grid", grid["slew"], grid["load"])], grid=grid, limit=limit)
    return group, (grid, extra)


def cut(wholes, workers):
    """Which whole sessions of one corner to cut into parts: those that hold more than one worker's share of the
    corner's work. Each part loads the models again, so a small pool gains nothing from parts. The share is the
    corner's and not the run's, so a corner built alone and beside others cuts alike and its cache holds."""
    share = sum(work(task) for task in wholes) / max(workers, 1)
    return [work(task) > share for task in wholes]


def characterise(cells, corners):
    tasks, context = [], []
    for corner_name in corners:
        for cell in cells:
            group, (grid, extra) = grid_tasks(cell, corner_name, limit=None)
            tasks.append(group)
            context.append((cell, corner_name, grid, extra))
    for corner_name in corners:
        numbers = [number for number, entry in enumerate(context) if entry[1] == corner_name]
        for number, split in zip(numbers, cut([tasks[number][0] for number in numbers], jobs.workers())):
            if split:
                tasks[number], _ = grid_tasks(cell=context[number][0], corner_name=corner_name)
    results = run_groups(tasks)
    written = []
    for (cell, corner_name, grid, (kit, meta, states)), points in zip(context, results):
        where = f"{cell} {corner_name}"
        arcs, input_power, capacitance = assemble(kit, cell, meta, points, "grid")
        tables = {
            "cell": cell, "corner": corner_name, "run": run_name("characterise", corner_name),
            "index_1": grid["slew"], "index_2": grid["load"],
            "arcs": [{key: value for key, value in arc.items() if key != "states"} for arc in arcs],
            "input_power": input_power,
            "capacitance": {pin: {"rise": caps["rise"], "fall": caps["fall"]} for pin, caps in capacitance.items()},
            "leakage": leakage_values(states, points, where),
        }
        path = paths.BUILD / "tables" / corner_name / f"{cell}.json"
        paths.write_atomic(path, json.dumps(tables, indent=1))
        written.append(path)
    return written
