import json
import math
from pathlib import Path

from . import characterise, decks, grids, interp, liberty, logic, paths
from .errors import EgrisError

# bounds of the verification: a share of the simulated value or a floor, whichever is larger
BOUNDS = {
    "delay": (0.05, 0.002),        # ns
    "transition": (0.05, 0.002),   # ns
    "energy": (0.05, 0.0005),      # pJ; a floor of 0.5 fJ, below the smallest resolved table
    "leakage": (0.05, 1e-4),       # nW; a floor of 0.1 pW, below the smallest state's leakage
}
# one session a cell and corner, since each part pays the model load again and the cells of the
# three corners already fill the cores
SESSION_POINTS = None
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}


def allowed(kind, simulated, share=1.0):
    relative, floor = BOUNDS[kind]
    return share * max(relative * abs(simulated), floor)


def compare(kind, table_value, simulated):
    """Error and its ratio to the bound (a miss above 1)."""
    error = table_value - simulated
    return error, abs(error) / allowed(kind, simulated)


class Worst:
    """Worst point of one table, by its ratio to the bound."""

    def __init__(self, name, kind):
        self.name, self.kind = name, kind
        self.ratio, self.error, self.simulated, self.at, self.points = -1.0, 0.0, 0.0, None, 0
        self.largest = 0.0

    def add(self, table_value, simulated, at):
        error, ratio = compare(self.kind, table_value, simulated)
        self.points += 1
        self.largest = max(self.largest, abs(simulated))
        if ratio > self.ratio:
            self.ratio, self.error, self.simulated, self.at = ratio, error, simulated, at

    def record(self):
        if self.points == 0:
            raise EgrisError(f"{self.name}: no point was compared")
        # a table that lies wholly below the floor passes a table of zeros, and is named so
        below = self.largest <= BOUNDS[self.kind][1]
        return {"table": self.name, "kind": self.kind, "points": self.points, "ratio": self.ratio,
                "error": self.error, "simulated": self.simulated, "at": self.at, "pass": self.ratio <= 1.0,
                "largest": self.largest, "below_floor": below}


def expected_tables(kit, cell, slews, loads):
    """Every table that verification must compare, with its count of points, from the kit's function."""
    expected = {}
    for output, pin, states in decks.arcs(kit, cell):
        if len({sense for _, sense in states}) == 1:
            conditions = [None]
        else:
            conditions = [logic.condition(state) for state, _ in states]
        for when in conditions:
            for name in KIND:
                expected[f"{pin}->{output}{' when ' + when if when else ''} {name}"] = len(slews) * len(loads)
    output = decks.outputs(kit, cell)[0]
    function = characterise.function_of(kit, cell, output)
    pins = decks.inputs(kit, cell)
    for pin in pins:
        for state in logic.still_states(function, pin, pins):
            for edge in ("rise_power", "fall_power"):
                expected[f"{pin} when {logic.condition(state)} {edge}"] = len(slews)
    for state in characterise.leakage_states(kit, cell):
        expected[f"leakage when {state['when']}"] = 1
    return expected


def check_counts(records, expected, where):
    found = {record["table"]: record["points"] for record in records}
    if len(found) != len(records):
        raise EgrisError(f"{where}: a table was compared twice")
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    short = sorted(name for name in set(found) & set(expected) if found[name] != expected[name])
    if missing or extra or short:
        details = []
        if missing:
            details.append(f"not compared: {', '.join(missing)}")
        if extra:
            details.append(f"not expected: {', '.join(extra)}")
        if short:
            details.append("wrong count of points: " + ", ".join(f"{name} ({found[name]} of {expected[name]})"
                                                               for name in short))
        raise EgrisError(f"{where}: compared {len(found)} tables, expected {len(expected)}; {'; '.join(details)}")


def _find_arc(arcs, pin, related_pin, when, where):
    for arc in arcs:
        if arc["pin"] == pin and arc["related_pin"] == related_pin and arc.get("when") == when:
            return arc
    raise EgrisError(f"{where}: the written library has no arc {related_pin} to {pin} when {when}")


def judge(library, simulated_arcs, simulated_power, leakage, slews, loads, where):
    """Worst error of every table of the written library against direct runs at (slews x loads)."""
    records = []
    for arc in simulated_arcs:
        written = _find_arc(library["arcs"], arc["pin"], arc["related_pin"], arc["when"], where)
        for name, kind in KIND.items():
            worst = Worst(f"{arc['related_pin']}->{arc['pin']}{' when ' + arc['when'] if arc['when'] else ''} {name}", kind)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    value = interp.interpolate_2d(library["index_1"], library["index_2"], written[name], slew, load, label=name)
                    worst.add(value, arc[name][i][j], [slew, load])
            records.append(worst.record())
    for power in simulated_power:
        written = next((item for item in library["input_power"] if item["pin"] == power["pin"] and item.get("when") == power["when"]), None)
        if written is None:
            raise EgrisError(f"{where}: the written library has no internal_power of pin {power['pin']} when {power['when']}")
        for edge in ("rise_power", "fall_power"):
            worst = Worst(f"{power['pin']} when {power['when']} {edge}", "energy")
            for i, slew in enumerate(slews):
                value = interp.interpolate_1d(library["index_1"], written[edge], slew, label=edge)
                worst.add(value, power[edge][i], [slew])
            records.append(worst.record())
    written_leakage = {item["when"]: item["value"] for item in library["leakage"]}
    for state in leakage:
        if state["when"] not in written_leakage:
            raise EgrisError(f"{where}: the written library has no leakage_power when {state['when']}")
        worst = Worst(f"leakage when {state['when']}", "leakage")
        worst.add(written_leakage[state["when"]], state["value"], [])
        records.append(worst.record())
    return records


def session_tasks(cell, corner):
    """The verification sessions of one cell and corner, with their points and plan."""
    grid = grids.load(cell, corner)
    slews = grids.verification_points(grid["slew"])
    loads = grids.verification_points(grid["load"])
    group, extra = characterise.session_tasks(cell, corner, [("verify", slews, loads)], kind="verify",
                                              leakage_method="op", grid=grid, limit=SESSION_POINTS)
    return group, (slews, loads, extra)


def verify(cells, corners, report=None, before=None, before_label=None):
    # the earlier build is read first, so that a missing file fails before any simulation
    earlier = None
    if before is not None:
        if not before_label:
            raise EgrisError("an earlier build needs a label that names its run")
        earlier = {"label": before_label, "folder": str(before),
                   "results": {(cell, corner): earlier_result(before, cell, corner)
                               for corner in corners for cell in cells}}
    tasks, context = [], []
    for corner in corners:
        for cell in cells:
            group, (slews, loads, extra) = session_tasks(cell, corner)
            tasks.append(group)
            context.append((cell, corner, slews, loads, extra))
    results = characterise.run_groups(tasks)
    summary = []
    for (cell, corner, slews, loads, (kit, meta, states)), points in zip(context, results):
        where = f"{cell} {corner}"
        path = paths.BUILD / "lib" / corner / f"{cell}.lib"
        if not path.is_file():
            raise EgrisError(f"{where}: {path} is missing; write the library before verifying it")
        library = liberty.read_tables(path, cell)
        arcs, power, _ = characterise.assemble(kit, cell, meta, points, "verify")
        leakage = characterise.leakage_values(states, points, where)
        records = judge(library, arcs, power, leakage, slews, loads, where)
        check_counts(records, expected_tables(kit, cell, slews, loads), where)
        result = {"cell": cell, "corner": corner, "run": characterise.run_name("verify", corner),
                  "library": paths.relative(path), "records": records}
        paths.write_atomic(paths.BUILD / "verify" / corner / f"{cell}.json", json.dumps(result, indent=1))
        summary.append(result)
    if len(summary) != len(cells) * len(corners) or not summary:
        raise EgrisError(f"verification compared {len(summary)} cell and corner pairs, "
                         f"not {len(cells) * len(corners)}")
    if report:
        paths.write_atomic(report, markdown(summary, earlier))
    return summary


def earlier_result(build, cell, corner):
    """The run and the ratio of each table of an earlier verification of the cell and corner."""
    path = Path(build) / "verify" / corner / f"{cell}.json"
    where = paths.relative(path)
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise EgrisError(f"{where}: file not found") from None
    except (OSError, ValueError) as error:
        raise EgrisError(f"{where}: not readable JSON ({error})") from None
    if not isinstance(result, dict) or result.get("cell") != cell or result.get("corner") != corner:
        raise EgrisError(f"{where}: not the verification of {cell} at {corner}")
    if not isinstance(result.get("run"), str) or not isinstance(result.get("records"), list) or not result["records"]:
        raise EgrisError(f"{where}: no run or no records")
    ratios = {}
    for record in result["records"]:
        ratio = record.get("ratio") if isinstance(record, dict) else None
        if not isinstance(record, dict) or not isinstance(record.get("table"), str) or isinstance(ratio, bool) \
                or not isinstance(ratio, (int, float)) or not math.isfinite(ratio):
            raise EgrisError(f"{where}: a record without a table name or a finite ratio")
        ratios[record["table"]] = float(ratio)
    return {"run": result["run"], "ratios": ratios}


def _unit(kind):
    return {"delay": "ps", "transition": "ps", "energy": "fJ", "leakage": "pW"}[kind]


def _scaled(kind, value):
    return value * 1000.0


def _result(record):
    verdict = "pass" if record["pass"] else "MISS"
    return f"{verdict}, below the floor" if record["below_floor"] else verdict


def markdown(summary, earlier=None):
    lines = ["# Verification against direct ngspice runs", "",
             "Each table of the written Liberty file, read back and interpolated as OpenSTA does, against direct "
             "runs at one point inside every rectangle of its grid (0.3 of each interval in log space). A first run "
             "finds the point's window at half the characterisation's step count, and a second covers the input "
             "edge and the output edge with a time step four times finer than characterisation, and twice as fine "
             "across an output edge short enough to set the step. Leakage is compared with an operating-point deck "
             "of its own. The ratio is the worst error over the bound, which is 5% or 2 ps for delay and slew, "
             f"5% or {BOUNDS['energy'][1] * 1000:g} fJ for energy and 5% or {BOUNDS['leakage'][1] * 1000:g} pW "
             "for leakage. A table whose simulated values all lie within the floor would pass a table of zeros, "
             "so it is marked as below the floor.", ""]
    if earlier:
        lines += [f"Each table's ratio is set beside the ratio of the same table in {earlier['label']}, read "
                  f"from {earlier['folder']}. A table that the earlier run did not compare reads none.", ""]
    for result in summary:
        lines += [f"## {result['cell']} at {result['corner']}", "", f"Run: {result['run']}."]
        header = "| table | points | worst error | simulated there | ratio | result |"
        if earlier:
            before = earlier["results"][(result["cell"], result["corner"])]
            lines.append(f"Before: {before['run']}.")
            header += " ratio before | change |"
        lines += ["", header, "|" + " --- |" * (header.count("|") - 1)]
        for record in result["records"]:
            unit = _unit(record["kind"])
            row = (f"| {record['table']} | {record['points']} | {_scaled(record['kind'], record['error']):+.3f} {unit} "
                   f"| {_scaled(record['kind'], record['simulated']):.3f} {unit} | {record['ratio']:.2f} "
                   f"| {_result(record)} |")
            if earlier:
                then = before["ratios"].get(record["table"])
                row += (" none | none |" if then is None
                        else f" {then:.2f} | {record['ratio'] - then:+.2f} |")
            lines.append(row)
        lines.append("")
    return "\n".join(lines)


def misses(summary):
    return [(result["cell"], result["corner"], record) for result in summary for record in result["records"]
            if not record["pass"]]
