"""Cost of a session: the model load, and each transient point, on one core. Not a test."""
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from egris import characterise, grids, paths


def cpu_seconds(deck):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "session.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.perf_counter()
        subprocess.run(["ngspice", "-b", "session.sp"], cwd=folder, check=True, capture_output=True,
                       env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
        wall = time.perf_counter() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, wall


def main():
    lines = ["# Session cost", "", f"Run: {characterise.run_name('bench-sessions', 'all')}, scripts/bench_sessions.py, "
             "one ngspice process at a time on an otherwise idle machine.", "",
             "| cell | corner | points in the grid session | CPU s, session of one slew and two loads | CPU s, grid session | ms a further point |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        for cell in ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_1"):
            grid = grids.load(cell, corner)
            one, _ = characterise.session_task(cell, corner, [("bench", grid["slew"][:1], grid["load"][:2])], grid=grid)
            whole, (_, meta, _) = characterise.session_task(cell, corner, [("bench", grid["slew"], grid["load"])], grid=grid)
            base, _ = cpu_seconds(one[0])
            full, _ = cpu_seconds(whole[0])
            points = sum(len(entry["slews"]) * len(entry["loads"]) for entry in meta)
            small = sum(len(entry["slews"][:1]) * min(2, len(entry["loads"])) for entry in meta)
            per_point = (full - base) / (points - small) * 1000
            lines.append(f"| {cell} | {corner} | {points} | {base:.1f} | {full:.1f} | {per_point:.0f} |")
            print(lines[-1], flush=True)
    report = paths.ROOT / "reports" / "session_cost.md"
    paths.write_atomic(report, "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
