import sys

from . import characterise, grids, interp, jobs, kit as kit_stage
from .verify import KIND, allowed

# a midpoint is added when its bilinear error exceeds this share of the bound
SHARE = 0.5


def probe_errors(kit, cell, meta, points, grid):
    """Worst ratio of bilinear error to half the bound at each slew and each load midpoint."""
    slew, load = grid["slew"], grid["load"]
    table_arcs, table_power, _ = characterise.assemble(kit, cell, meta, points, "grid")
    worst_slew = [0.0] * (len(slew) - 1)
    worst_load = [0.0] * (len(load) - 1)
    for tag, worst in (("mid_slew", worst_slew), ("mid_load", worst_load)):
        probe_arcs, probe_power, _ = characterise.assemble(kit, cell, meta, points, tag)
        probe_slews = grids.midpoints(slew) if tag == "mid_slew" else slew
        probe_loads = load if tag == "mid_slew" else grids.midpoints(load)
        for table, probe in zip(table_arcs, probe_arcs):
            for name, kind in KIND.items():
                for i, x1 in enumerate(probe_slews):
                    for j, x2 in enumerate(probe_loads):
                        value = interp.interpolate_2d(slew, load, table[name], x1, x2)
                        simulated = probe[name][i][j]
                        ratio = abs(value - simulated) / allowed(kind, simulated, SHARE)
                        slot = i if tag == "mid_slew" else j
                        worst[slot] = max(worst[slot], ratio)
        if tag == "mid_slew":
            for table, probe in zip(table_power, probe_power):
                for edge in ("rise_power", "fall_power"):
                    for i, x1 in enumerate(probe_slews):
                        value = interp.interpolate_1d(slew, table[edge], x1)
                        ratio = abs(value - probe[edge][i]) / allowed("energy", probe[edge][i], SHARE)
                        worst[i] = max(worst[i], ratio)
    return worst_slew, worst_load


def _add(axis, worst, room):
    """Midpoints over the bound, worst first, as many as the axis has room for."""
    candidates = sorted((ratio, index) for index, ratio in enumerate(worst) if ratio > 1.0)[::-1][:room]
    middles = grids.midpoints(axis)
    return [middles[index] for _, index in candidates]


def refine(cell, corner, rounds=8):
    """Add log midpoints where bilinear interpolation misses half the bound, up to MAX_POINTS an axis."""
    if grids.grid_path(cell, corner).is_file():
        grid = grids.load(cell, corner)
    else:
        grid = grids.from_kit(kit_stage.load_kit(corner), cell)
    run = characterise.run_name("refine", corner)
    for number in range(rounds):
        sets = [("grid", grid["slew"], grid["load"]),
                ("mid_slew", grids.midpoints(grid["slew"]), grid["load"]),
                ("mid_load", grid["slew"], grids.midpoints(grid["load"]))]
        task, (kit, meta, _) = characterise.session_task(cell, corner, sets, grid=grid)
        points = jobs.run_sessions([task], jobs=1)[0]
        worst_slew, worst_load = probe_errors(kit, cell, meta, points, grid)
        add_slew = _add(grid["slew"], worst_slew, grids.MAX_POINTS - len(grid["slew"]))
        add_load = _add(grid["load"], worst_load, grids.MAX_POINTS - len(grid["load"]))
        print(f"egris refine: {cell} {corner} round {number + 1}: worst slew midpoint {max(worst_slew):.2f}, "
              f"load midpoint {max(worst_load):.2f} of half the bound; adding {len(add_slew)} slews, "
              f"{len(add_load)} loads", file=sys.stderr, flush=True)
        if not add_slew and not add_load:
            break
        grid["slew"] = sorted(grid["slew"] + add_slew)
        grid["load"] = sorted(grid["load"] + add_load)
        grid["added_slew"] = sorted(grid["added_slew"] + add_slew)
        grid["added_load"] = sorted(grid["added_load"] + add_load)
        if run not in grid["runs"]:
            grid["runs"].append(run)
    grids.save(cell, corner, grid)
    return grid, worst_slew, worst_load
