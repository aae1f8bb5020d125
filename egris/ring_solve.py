import json
import math
from bisect import bisect_right
from itertools import combinations
from pathlib import Path

import numpy as np

from . import paths
from .errors import EgrisError

EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
KEYS = ("cell", "corner", "run", "inverting", "stages", "configurations")
CONFIGURATION_KEYS = ("bypassed", "period_ps", "crossings")

# the corrected delay must lie within this share of the direct delay or the floor, whichever is larger
SHARE, FLOOR_PS = 0.05, 2.0

# the paper's 22 gates, each solved with 6 configurations, agreed within this
PAPER_SPREAD_PS = 0.64
PAPER = "Within-Die Gate Delay Variability Measurement using Re-configurable Ring Oscillator"

# written by scripts/probe_ring_step.py from runs that the ring stage does not make, so a new report keeps it
STEP_SECTION = "## Maximum time step"


def label(bypassed):
    if not bypassed:
        return "all selected"
    return f"stages {', '.join(str(stage) for stage in sorted(bypassed))} bypassed"


def nodes(stages):
    return [f"{kind}{stage}" for stage in range(1, stages + 1) for kind in ("in", "cut", "mux")]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _require(data, keys, where):
    if not isinstance(data, dict):
        raise EgrisError(f"{where}: expected an object, found {type(data).__name__}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise EgrisError(f"{where}: no {', '.join(missing)}")


def _crossings(crossings, stages, where):
    _require(crossings, nodes(stages), f"{where} crossings")
    for node in nodes(stages):
        _require(crossings[node], EDGES, f"{where} {node}")
        for edge in EDGES:
            times = crossings[node][edge]
            if not isinstance(times, list) or not all(_number(time) for time in times):
                raise EgrisError(f"{where}: {node} {edge} is not a list of finite times")
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise EgrisError(f"{where}: {node} {edge} crossings are not ascending")
    return crossings


def load(path):
    """A ring run, with its configurations keyed by the set of stages they bypass."""
    path = Path(path)
    where = paths.relative(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise EgrisError(f"{where}: no ring run there") from None
    except (OSError, ValueError) as error:
        raise EgrisError(f"{where}: not a readable JSON file ({error})") from None

    _require(data, KEYS, where)
    for key in ("cell", "corner", "run"):
        if not isinstance(data[key], str):
            raise EgrisError(f"{where}: {key} is not a string")
    if not isinstance(data["inverting"], bool):
        raise EgrisError(f"{where}: inverting is not true or false")
    stages = data["stages"]
    if not _integer(stages) or stages < 1:
        raise EgrisError(f"{where}: stages is {stages!r}, not a count of stages")
    if not isinstance(data["configurations"], list):
        raise EgrisError(f"{where}: configurations is not a list")

    configurations = {}
    for index, entry in enumerate(data["configurations"], 1):
        at = f"{where} configuration {index}"
        _require(entry, CONFIGURATION_KEYS, at)
        listed = entry["bypassed"]
        if not isinstance(listed, list) or not all(_integer(stage) and 1 <= stage <= stages for stage in listed):
            raise EgrisError(f"{at}: bypassed {listed!r} is not a list of stage numbers 1 to {stages}")
        bypassed = frozenset(listed)
        if len(bypassed) != len(listed):
            raise EgrisError(f"{at}: bypassed {listed!r} names a stage twice")
        at = f"{where} configuration {index} ({label(bypassed)})"
        if bypassed in configurations:
            raise EgrisError(f"{at}: the same configuration was run before")
        # an even count of inverting cells in a loop closed through and2_1 does not oscillate
        if data["inverting"] and (stages - len(bypassed)) % 2 == 0:
            raise EgrisError(f"{at}: an even number of inverting cells is selected")
        period = entry["period_ps"]
        if not _number(period) or period <= 0:
            raise EgrisError(f"{at}: period_ps is {period!r}, not a finite positive time")
        simulated = entry.get("simulated_ns")
        if simulated is not None and (not _number(simulated) or simulated <= 0):
            raise EgrisError(f"{at}: simulated_ns is {simulated!r}, not a finite positive time")
        configurations[bypassed] = {"period_ps": float(period), "simulated_ns": simulated,
                                    "crossings": _crossings(entry["crossings"], stages, at)}

    cpu = data.get("cpu_s")
    if cpu is not None and (not _number(cpu) or cpu < 0):
        raise EgrisError(f"{where}: cpu_s is {cpu!r}, not a finite CPU time")
    return {"path": where, "cell": data["cell"], "corner": data["corner"], "run": data["run"],
            "inverting": data["inverting"], "stages": stages, "configurations": configurations, "cpu_s": cpu}


def cost(run):
    """CPU of a run's session, the time it simulated and the CPU a simulated ns and a configuration,
    or None where the run did not record them."""
    simulated = [configuration["simulated_ns"] for configuration in run["configurations"].values()]
    if run["cpu_s"] is None or None in simulated:
        return None
    total = sum(simulated)
    return {"cpu_s": run["cpu_s"], "simulated_ns": total, "per_ns": run["cpu_s"] / total,
            "per_configuration": run["cpu_s"] / len(simulated)}


def periods_of(run):
    return {bypassed: configuration["period_ps"] for bypassed, configuration in run["configurations"].items()}


def _period(periods, bypassed, what):
    bypassed = frozenset(bypassed)
    if bypassed not in periods:
        raise EgrisError(f"{what} needs the configuration with {label(bypassed)}, which was not run")
    return periods[bypassed]


def four_vector(periods, gate, j, k):
    """Delay of an inverting gate, with its Mux1 residual, from the paper's equation 7 (section III).

    T1 has every stage selected, and T2, T3 and T4 bypass the gate and j, j and k, and the gate and k.
    Exchanging j and k exchanges T2 and T4, so the result does not depend on their order.
    """
    what = f"the four-vector solution of stage {gate} with helpers {j} and {k}"
    if len({gate, j, k}) != 3:
        raise EgrisError(f"{what}: the helpers must be two other stages")
    t1, t2, t3, t4 = (_period(periods, bypassed, what) for bypassed in ((), (gate, j), (j, k), (gate, k)))
    return (t1 - t2 + t3 - t4) / 4


def two_vector(periods, gate, base):
    """Delay of a non-inverting gate, with its Mux1 residual, from a base that selects it and the
    base with the gate also bypassed."""
    base = frozenset(base)
    what = f"the two-vector solution of stage {gate} from the base with {label(base)}"
    if gate in base:
        raise EgrisError(f"{what}: the base bypasses the gate")
    return (_period(periods, base, what) - _period(periods, base | {gate}, what)) / 2


def least_squares(periods, stages):
    """Delays that fit T/2 = K + the sum of the selected delays over every configuration run."""
    order = sorted(periods, key=sorted)
    matrix = np.array([[1.0] + [0.0 if stage in bypassed else 1.0 for stage in range(1, stages + 1)]
                       for bypassed in order])
    halves = np.array([periods[bypassed] / 2 for bypassed in order])
    rank = np.linalg.matrix_rank(matrix) if order else 0
    if rank < stages + 1:
        raise EgrisError(f"least squares: the {len(order)} configurations run give a system of rank {rank}, "
                         f"below the {stages + 1} needed to determine every stage")
    solution = np.linalg.lstsq(matrix, halves, rcond=None)[0]
    return {stage: float(solution[stage]) for stage in range(1, stages + 1)}


def helpers(gate, stages):
    """The paper's helpers of a gate, the two stages before it around the ring."""
    j = (gate - 2) % stages + 1
    return j, (j - 2) % stages + 1


def primary(periods, gate, stages, inverting):
    if inverting:
        return four_vector(periods, gate, *helpers(gate, stages))
    return two_vector(periods, gate, frozenset())


def primary_configurations(gate, stages, inverting):
    """The configurations of a gate's primary solution that select it, and those that bypass it."""
    if inverting:
        j, k = helpers(gate, stages)
        return [frozenset(), frozenset({j, k})], [frozenset({gate, j}), frozenset({gate, k})]
    return [frozenset()], [frozenset({gate})]


def solutions(periods, gate, stages, inverting):
    """Every solution of a gate: one for each helper pair j < k of the other stages, or one for each
    base run that selects the gate and whose partner was run."""
    others = [stage for stage in range(1, stages + 1) if stage != gate]
    if inverting:
        return [four_vector(periods, gate, j, k) for j, k in combinations(others, 2)]
    bases = sorted((base for base in periods if gate not in base and base | {gate} in periods), key=sorted)
    return [two_vector(periods, gate, base) for base in bases]


def spread(values):
    if not values:
        raise EgrisError("no solution to take the spread of")
    least, greatest = min(values), max(values)
    return {"least": least, "greatest": greatest, "spread": greatest - least}


def mean_delay(crossings, source, target, inverting, where):
    """Mean of the rise and fall delays from node source to node target.

    Each source crossing is paired with the next target crossing of the edge it causes, and one
    with no such crossing in the window is dropped.
    """
    means = []
    for edge in EDGES:
        caused = OPPOSITE[edge] if inverting else edge
        later = crossings[target][caused]
        delays = [later[index] - time for time in crossings[source][edge]
                  if (index := bisect_right(later, time)) < len(later)]
        if not delays:
            raise EgrisError(f"{where}: no {caused} of {target} follows a {edge} of {source}")
        means.append(sum(delays) / len(delays))
    return sum(means) / len(means)


def _delay(run, bypassed, source, target, inverting=False):
    where = f"{run['path']} ({label(bypassed)})"
    if bypassed not in run["configurations"]:
        raise EgrisError(f"{where}: the delay from {source} to {target} needs this configuration, which was not run")
    return mean_delay(run["configurations"][bypassed]["crossings"], source, target, inverting, where)


def mux_residual(run, gate):
    """A0-to-X less A1-to-X delay of the gate's Mux1, in the configurations of its primary solution."""
    selecting, bypassing = primary_configurations(gate, run["stages"], run["inverting"])
    a0 = [_delay(run, bypassed, f"cut{gate}", f"mux{gate}") for bypassed in selecting]
    a1 = [_delay(run, bypassed, f"in{gate}", f"mux{gate}") for bypassed in bypassing]
    return sum(a0) / len(a0) - sum(a1) / len(a1)


def direct_delay(run, stage):
    return _delay(run, frozenset(), f"in{stage}", f"cut{stage}", run["inverting"])


def check(run):
    """One record a gate: its corrected delay held against its direct delay, with the other figures."""
    periods = periods_of(run)
    stages, inverting = run["stages"], run["inverting"]
    gates = range(1, stages + 1)
    try:
        solved = {gate: primary(periods, gate, stages, inverting) for gate in gates}
        every = {gate: solutions(periods, gate, stages, inverting) for gate in gates}
        fitted = least_squares(periods, stages)
    except EgrisError as error:
        raise EgrisError(f"{run['path']}: {error}") from None

    records = []
    for gate in gates:
        residual = mux_residual(run, gate)
        direct = direct_delay(run, gate)
        corrected = solved[gate] - residual
        error = corrected - direct
        bound = max(SHARE * abs(direct), FLOOR_PS)
        records.append({"cell": run["cell"], "corner": run["corner"], "stage": gate, "solved": solved[gate],
                        "residual": residual, "corrected": corrected, "direct": direct, "error_ps": error,
                        "bound_ps": bound, "ratio": abs(error) / bound, "pass": abs(error) <= bound,
                        "solutions": len(every[gate]), **spread(every[gate]), "least_squares": fitted[gate]})
    return records


def misses(records):
    return [record for record in records if not record["pass"]]


def _cost_sentence(run):
    spent = cost(run)
    if spent is None:
        return "The run recorded no CPU time."
    return (f"Its session simulated {spent['simulated_ns']:.0f} ns in {spent['cpu_s']:.0f} CPU seconds, "
            f"{spent['per_ns']:.2f} s a simulated ns and {spent['per_configuration']:.1f} s a configuration.")


def report(runs, path):
    """Write the ring report of every run, and return the records of every gate."""
    if not runs:
        raise EgrisError("no ring run to report")
    lines = ["# Ring solve against direct delays", "",
             "Each gate is solved from the ring periods of its own configurations. The inverting ring uses the "
             "four-vector solution (T1 - T2 + T3 - T4) / 4 with helpers j = i - 1 and k = i - 2 around the ring, "
             "and a non-inverting ring the two-vector solution (T1 - T2) / 2 with every stage selected in T1. "
             "The solved delay holds the residual of Mux1, its A0-to-X delay less its A1-to-X delay, which is "
             "measured from Mux1's own crossings in the configurations of that solution. The corrected delay, "
             "the solved delay less the residual, is held against the direct delay, the mean of the cell's "
             "input-to-output rise and fall delays with every stage selected, within 5% of the direct delay or "
             "2 ps, whichever is larger. The spread is the range of a gate's solutions over the six helper pairs "
             "of the other four stages, or over every base run that selects the gate and whose partner was run. "
             "The least-squares delay fits T/2 = K + the sum of the selected delays over every configuration "
             "run, and holds the residual as the solved delay does.", ""]

    records = []
    for run in runs:
        checked = check(run)
        records += checked
        lines += [f"## {run['cell']} at {run['corner']}", "",
                  f"Run: {run['run']}, {len(run['configurations'])} configurations, read from {run['path']}. "
                  + _cost_sentence(run), "",
                  "| stage | solved (ps) | residual (ps) | corrected (ps) | direct (ps) | error (ps) | bound (ps) "
                  "| ratio | spread (ps) | least squares (ps) | result |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for record in checked:
            lines.append(f"| {record['stage']} | {record['solved']:.2f} | {record['residual']:+.2f} "
                         f"| {record['corrected']:.2f} | {record['direct']:.2f} | {record['error_ps']:+.2f} "
                         f"| {record['bound_ps']:.2f} | {record['ratio']:.2f} "
                         f"| {record['spread']:.2f} ({record['solutions']} solutions, {record['least']:.2f} to "
                         f"{record['greatest']:.2f}) "
                         f"| {record['least_squares']:.2f} | {'pass' if record['pass'] else 'MISS'} |")
        lines.append("")

    spreads = [record["spread"] for record in records]
    within = sum(value <= PAPER_SPREAD_PS for value in spreads)
    lines += [f"Over the {len(spreads)} gates the spreads lie between {min(spreads):.2f} and {max(spreads):.2f} ps, "
              f"and {within} of them are within the {PAPER_SPREAD_PS} ps to which the paper's 22 gates, each solved "
              f"with 6 configurations, agreed ({PAPER}, section III).", ""]
    earlier = Path(path).read_text() if Path(path).is_file() else ""
    if STEP_SECTION in earlier:
        lines += [STEP_SECTION + earlier.split(STEP_SECTION, 1)[1].rstrip("\n"), ""]
    paths.write_atomic(path, "\n".join(lines))
    return records
