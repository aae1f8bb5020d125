"""Delay, slew and energy of clkinvkapwr_2 at tt under four maximum-step rules, written to reports/timestep_probe.md."""
import re
import sys

from egris import characterise, jobs, paths

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = "tt_025C_1v80"
SLEWS = [0.01, 0.1224745, 1.5]
LOADS = [0.0005, 0.0140627, 0.3955177]
RULES = {
    "window/400": "tstop / 400",
    "window/1600": "tstop / 1600",
    "window/6400": "tstop / 6400",
    "larger of ramp/10 and window/400": "max(tstop / 400, ramp / 10)",
}


def main():
    grid = {"slew": SLEWS, "load": LOADS}
    task, (kit, meta, _) = characterise.session_task(CELL, CORNER, [("probe", SLEWS, LOADS)], grid=grid)
    deck, netlist, where, expected = task
    tasks = []
    for name, rule in RULES.items():
        text = re.sub(r"let tmax = tstop / \d+", f"let tmax = {rule}", deck)
        tasks.append((f"* step rule {name}\n" + text, netlist, f"{where} {name}", expected))
    results = jobs.run_sessions(tasks)
    tables = {}
    for name, points in zip(RULES, results):
        arcs, _, _ = characterise.assemble(kit, CELL, meta, points, "probe")
        tables[name] = arcs[0]
    reference = tables["window/6400"]
    lines = ["# Maximum time step against a fine reference", "",
             f"Run: {characterise.run_name('probe-timestep', CORNER)}, scripts/probe_timestep.py. Cell {CELL}, "
             "A to Y, every slew and load below, figures as characterisation measures them.", "",
             "| rule | worst cell_rise error | worst cell_fall error | worst rise_transition error | worst rise_power error |",
             "| --- | --- | --- | --- | --- |"]
    for name, arc in tables.items():
        cells = []
        for table, unit, scale in (("cell_rise", "ps", 1000), ("cell_fall", "ps", 1000),
                                   ("rise_transition", "ps", 1000), ("rise_power", "fJ", 1000)):
            worst = max(((abs(arc[table][i][j] - reference[table][i][j]), i, j)
                         for i in range(len(SLEWS)) for j in range(len(LOADS))))
            error, i, j = worst
            cells.append(f"{error * scale:.2f} {unit} at {SLEWS[i]} ns, {LOADS[j]} pF "
                         f"({error / abs(reference[table][i][j]) * 100:.1f}%)")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    report = paths.ROOT / "reports" / "timestep_probe.md"
    paths.write_atomic(report, "\n".join(lines) + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
