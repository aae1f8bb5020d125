"""CPU of a characterisation session per table point, against one ngspice process for each point. Not a test."""
import os
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from egris import characterise, config, decks, grids, kit as kit_stage, paths

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def cpu_seconds(deck):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "session.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        subprocess.run(["ngspice", "-b", "session.sp"], cwd=folder, check=True, capture_output=True,
                       env={"OMP_NUM_THREADS": "1", "PATH": os.environ["PATH"]})
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def one_point_deck(cell, corner_name, grid):
    """The deck that a process of its own would run for the grid's middle point of the first arc."""
    kit = kit_stage.load_kit(corner_name)
    middle = [grid["slew"][len(grid["slew"]) // 2]], [grid["load"][len(grid["load"]) // 2]]
    blocks, _ = characterise.plan(kit, cell, config.cell(cell)["drive_kohm"], [("bench", *middle)], min(grid["load"]))
    return decks.render(kit, config.corner(corner_name), cell, characterise.netlist_path(cell), blocks[:1], [])


def measure(job):
    cell, corner = job
    grid = grids.load(cell, corner)
    whole, (_, meta, _) = characterise.session_task(cell, corner, [("grid", grid["slew"], grid["load"])], grid=grid)
    points = sum(len(entry["slews"]) * len(entry["loads"]) for entry in meta)
    return cell, corner, points, cpu_seconds(whole[0]), cpu_seconds(one_point_deck(cell, corner, grid))


def main():
    jobs = [(cell, corner) for corner in CORNERS for cell in config.cells()]
    workers = int(os.environ.get("EGRIS_JOBS", os.cpu_count() or 1))
    lines = ["# Session cost", "",
             f"Run: {characterise.run_name('bench-sessions', 'all')}, scripts/bench_sessions.py, {workers} ngspice "
             "processes at a time on one thread each, CPU time from the operating system's count of each process.",
             "", "A grid session is the characterisation session of one cell at one corner. A process of its own is "
             "the same deck cut to one transient point (the first arc at the middle slew and load), which pays the "
             "model load again for every point.", "",
             "| cell | corner | points | CPU s, grid session | ms a point in the session | CPU s, a process of its own | ratio |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    total_session = total_single = 0.0
    total_points = 0
    with ProcessPoolExecutor(workers) as pool:
        for cell, corner, points, session, single in pool.map(measure, jobs):
            per_point = session / points
            total_session += session
            total_single += single * points
            total_points += points
            lines.append(f"| {cell} | {corner} | {points} | {session:.1f} | {per_point * 1000:.0f} | {single:.1f} "
                         f"| {single / per_point:.0f} |")
            print(lines[-1], flush=True)
    lines += ["", f"Over all {total_points} points the sessions took {total_session / 60:.1f} CPU minutes. One process "
              f"a point would take about {total_single / 60:.0f} CPU minutes, "
              f"{total_single / total_session:.0f} times as much."]
    report = paths.ROOT / "reports" / "session_cost.md"
    paths.write_atomic(report, "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
