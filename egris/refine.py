import math
import sys

from . import characterise, grids, interp, kit as kit_stage
from .errors import EgrisError
from .verify import KIND, allowed

# a midpoint is added when its bilinear error exceeds this share of the bound
SHARE = 0.5


def _arc_key(arc):
    return arc["pin"], arc["related_pin"], arc["when"]


def _power_key(record):
    return record["pin"], record["when"]


def _pair(tables, probes, key, where):
    found = {key(table): table for table in tables}
    if len(found) != len(tables) or len(probes) != len(tables) or any(key(probe) not in found for probe in probes):
        raise EgrisError(f"{where}: the probe tables {sorted(map(key, probes), key=str)} do not match the grid "
                         f"tables {sorted(map(key, tables), key=str)}")
    return [(found[key(probe)], probe) for probe in probes]


def _shape(values, rows, columns, where):
    if len(values) != rows or any(len(row) != columns for row in values):
        raise EgrisError(f"{where}: {len(values)} rows of {[len(row) for row in values]} values for "
                         f"{rows} by {columns} probe points")


def probe_errors(kit, cell, meta, points, grid):
    """Worst ratio of bilinear error to half the bound at each slew and each load midpoint."""
    slew, load = grid["slew"], grid["load"]
    table_arcs, table_power, _ = characterise.assemble(kit, cell, meta, points, "grid")
    worst_slew = [0.0] * (len(slew) - 1)
    worst_load = [0.0] * (len(load) - 1)

    def judge(worst, slot, kind, value, simulated, where):
        ratio = abs(value - simulated) / allowed(kind, simulated, SHARE)
        if not math.isfinite(ratio):
            raise EgrisError(f"{where}: probe value {simulated!r} against table value {value!r}")
        worst[slot] = max(worst[slot], ratio)

    for tag, worst in (("mid_slew", worst_slew), ("mid_load", worst_load)):
        where = f"{cell} refine {tag}"
        probe_arcs, probe_power, _ = characterise.assemble(kit, cell, meta, points, tag)
        probe_slews = grids.midpoints(slew) if tag == "mid_slew" else slew
        probe_loads = load if tag == "mid_slew" else grids.midpoints(load)
        for table, probe in _pair(table_arcs, probe_arcs, _arc_key, where):
            for name, kind in KIND.items():
                label = f"{where} {probe['related_pin']} to {probe['pin']} when {probe['when']} {name}"
                _shape(probe[name], len(probe_slews), len(probe_loads), label)
                for i, x1 in enumerate(probe_slews):
                    for j, x2 in enumerate(probe_loads):
                        value = interp.interpolate_2d(slew, load, table[name], x1, x2, label)
                        judge(worst, i if tag == "mid_slew" else j, kind, value, probe[name][i][j], label)
        if tag == "mid_slew":
            for table, probe in _pair(table_power, probe_power, _power_key, where):
                for edge in ("rise_power", "fall_power"):
                    label = f"{where} input {probe['pin']} when {probe['when']} {edge}"
                    _shape([probe[edge]], 1, len(probe_slews), label)
                    for i, x1 in enumerate(probe_slews):
                        value = interp.interpolate_1d(slew, table[edge], x1, label)
                        judge(worst, i, "energy", value, probe[edge][i], label)
    return worst_slew, worst_load


def _add(axis, worst, room):
    """Midpoints over the bound, worst first, as many as the axis has room for."""
    candidates = sorted((ratio, index) for index, ratio in enumerate(worst) if ratio > 1.0)[::-1][:room]
    middles = grids.midpoints(axis)
    return [middles[index] for _, index in candidates]


# an interval measured at zero still gets a little of the spread, so no interval grows without bound
SPREAD_FLOOR = 0.01


def spread(axis, worst):
    """Interior points of a full axis placed so that every interval holds an equal share of the measured
    error, with the ratio that placement predicts. An interval's error is taken to grow with the square of
    its width in log space, so n equal pieces of an interval at ratio r come to r / n**2 each."""
    if len(worst) != len(axis) - 1 or not all(isinstance(r, (int, float)) and not isinstance(r, bool) and math.isfinite(r) and r >= 0
                                             for r in worst):
        raise EgrisError(f"spread of {len(axis)} points needs {len(axis) - 1} finite ratios, found {worst!r}")
    logs = [math.log(value) for value in axis]
    weights = [math.sqrt(max(ratio, SPREAD_FLOOR)) for ratio in worst]
    share = sum(weights) / len(weights)

    placed, reached, interval = [axis[0]], 0.0, 0
    for number in range(1, len(axis) - 1):
        target = number * share
        while reached + weights[interval] < target:
            reached += weights[interval]
            interval += 1
        fraction = (target - reached) / weights[interval]
        placed.append(float(f"{math.exp(logs[interval] + fraction * (logs[interval + 1] - logs[interval])):.7g}"))
    placed.append(axis[-1])
    return placed, share ** 2


def refine(cell, corner, rounds=8):
    """Add log midpoints where bilinear interpolation misses half the bound, up to MAX_POINTS an axis, and
    fail while a midpoint of the saved grid still misses."""
    if grids.grid_path(cell, corner).is_file():
        grid = grids.load(cell, corner)
    else:
        grid = grids.from_kit(kit_stage.load_kit(corner), cell)
    run = characterise.run_name("refine", corner)
    units = {"slew": "ns", "load": "pF"}

    # every round probes the grid as it stands, so the last round is a probe of the saved grid
    for number in range(rounds):
        sets = [("grid", grid["slew"], grid["load"]),
                ("mid_slew", grids.midpoints(grid["slew"]), grid["load"]),
                ("mid_load", grid["slew"], grids.midpoints(grid["load"]))]
        tasks, (kit, meta, _) = characterise.session_tasks(cell, corner, sets, grid=grid)
        points = characterise.run_groups([tasks])[0]
        worst = dict(zip(grids.AXES, probe_errors(kit, cell, meta, points, grid)))
        added = {axis: [] for axis in grids.AXES}
        spread_out = {}
        if number < rounds - 1:
            added = {axis: _add(grid[axis], worst[axis], grids.MAX_POINTS - len(grid[axis])) for axis in grids.AXES}
            for axis in grids.AXES:
                # a full axis that still misses is spread again over its measured error, when that promises to do
                if not added[axis] and len(grid[axis]) >= grids.MAX_POINTS and max(worst[axis]) > 1.0:
                    placed, predicted = spread(grid[axis], worst[axis])
                    if predicted <= 1.0:
                        spread_out[axis] = placed
        print(f"egris refine: {cell} {corner} round {number + 1}: worst slew midpoint {max(worst['slew']):.2f}, "
              f"load midpoint {max(worst['load']):.2f} of half the bound; adding {len(added['slew'])} slews, "
              f"{len(added['load'])} loads; spreading {', '.join(spread_out) or 'no axis'}", file=sys.stderr, flush=True)
        if not any(added.values()) and not spread_out:
            break
        for axis in grids.AXES:
            grid[axis] = sorted(grid[axis] + added[axis])
            grid[f"added_{axis}"] = sorted(grid[f"added_{axis}"] + added[axis])
        for axis, placed in spread_out.items():
            grid[axis] = placed
            grid[f"added_{axis}"] = placed[1:-1]
            grid["spread"] = sorted(set(grid.get("spread", [])) | {axis})
        if run not in grid["runs"]:
            grid["runs"].append(run)

    for axis in grids.AXES:
        grid[f"worst_{axis}_midpoint"] = max(worst[axis])
    grid["last_round"] = run
    path = grids.save(cell, corner, grid)

    misses = []
    for axis in grids.AXES:
        ratio = max(worst[axis])
        if ratio > 1.0:
            middle = grids.midpoints(grid[axis])[worst[axis].index(ratio)]
            reason = (f"the axis holds {grids.MAX_POINTS} points" if len(grid[axis]) >= grids.MAX_POINTS
                      else f"{rounds} rounds ran out")
            misses.append(f"{axis} midpoint {middle:.6g} {units[axis]} is at {ratio:.6g} of half the bound "
                          f"({reason})")
    if misses:
        raise EgrisError(f"{cell} {corner}: {'; '.join(misses)}; the grid is saved as {path}")
    return grid, worst["slew"], worst["load"]
