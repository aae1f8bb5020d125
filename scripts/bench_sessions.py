"""CPU of ngspice sessions. Not a test.

    scripts/bench_sessions.py single   a characterisation session per table point, against one process a point
    scripts/bench_sessions.py kinds    characterisation against verification of every cell and corner, interleaved
"""
import os
import resource
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from egris import characterise, config, decks, grids, kit as kit_stage, paths, sessions, verify

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


COUNTS = {"Transient iterations": "iterations", "Transient timepoints": "timepoints"}
END = 'echo "EGRIS end"'


def counted(deck):
    """The deck with ngspice's own count of transient iterations and time points, summed over the session's runs,
    printed before its end."""
    if deck.count(END) != 1:
        raise ValueError("the deck has no single end line to count before")
    return deck.replace(END, "rusage traniter tranpoints\n" + END)


def counts(text):
    """Transient iterations and time points from a session log; both must be there, once each."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in COUNTS:
            key = COUNTS[name.strip()]
            if key in found:
                raise ValueError(f"the log counts {key} twice")
            try:
                found[key] = int(value)
            except ValueError:
                raise ValueError(f"an unreadable count: {line!r}") from None
    if set(found) != set(COUNTS.values()):
        raise ValueError(f"the log lacks {sorted(set(COUNTS.values()) - set(found))}")
    return found


def cpu_seconds(deck, with_counts=False):
    """CPU of one session, which must print every point and its end, as the stages require; with its counts
    of transient iterations and time points where asked, which do not vary from run to run as CPU does."""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "session.sp").write_text(counted(deck) if with_counts else deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = sessions.batch(folder, "session.sp")
        if result.returncode != 0:
            raise RuntimeError(f"bench session: ngspice exited with {result.returncode}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        sessions.parse_log(result.stdout, "bench session", Path(folder) / "session.sp")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return (seconds, counts(result.stdout)) if with_counts else seconds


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


def replace_section(report, heading, lines):
    """Write one section of the report, keeping the others."""
    text = report.read_text() if report.is_file() else "# Session cost\n"
    sections = text.split("\n## ")
    kept = [section for section in sections[1:] if not section.startswith(heading[3:])]
    body = [sections[0].rstrip() + "\n"] + ["## " + section.rstrip() + "\n" for section in kept]
    paths.write_atomic(report, "\n".join(body + ["\n".join(lines) + "\n"]))


def _kind_cpu(job):
    cell, corner, kind, deck = job
    return (cell, corner, kind, *cpu_seconds(deck, with_counts=True))


def kinds():
    """Every session of both stages, uncached, in one pool with the two kinds of a cell and corner side by
    side, so both kinds run on the machine as it is at that time."""
    corners = list(CORNERS) + [name for name, entry in config.corners().items() if "base" in entry]
    jobs = []
    for corner in corners:
        names = config.corner(corner).get("cells") or config.cells()
        for cell in names:
            grid_sessions, _ = characterise.grid_tasks(cell, corner)
            verify_sessions, _ = verify.session_tasks(cell, corner)
            pairs = [(cell, corner, "characterise", task[0]) for task in grid_sessions]
            pairs += [(cell, corner, "verify", task[0]) for task in verify_sessions]
            jobs.append(pairs)
    jobs.sort(key=lambda pairs: -sum(len(job[3]) for job in pairs))
    flat = [job for pairs in jobs for job in pairs]
    workers = int(os.environ.get("EGRIS_JOBS", os.cpu_count() or 1))
    found = {}
    with ProcessPoolExecutor(workers) as pool:
        for cell, corner, kind, seconds, count in pool.map(_kind_cpu, flat):
            entry = found.setdefault((cell, corner), {"sessions": [0, 0], **{
                f"{kind_}_{measure}": 0.0 for kind_ in ("characterise", "verify") for measure in ("cpu", "iterations")}})
            entry[f"{kind}_cpu"] += seconds
            entry[f"{kind}_iterations"] += count["iterations"]
            entry["sessions"][kind == "verify"] += 1
    lines = ["## Characterisation against verification", "",
             f"Run: {characterise.run_name('bench-sessions kinds', 'all')}, scripts/bench_sessions.py kinds, "
             f"{workers} ngspice processes at a time on one thread each. Every session of both stages ran uncached in "
             "one pool, the sessions of one cell and corner side by side, so both kinds met the same load on the "
             "machine. CPU time is the operating system's count of each process. Iterations are ngspice's own count "
             "of transient Newton iterations over all runs of the sessions (``rusage traniter``), which is the same "
             "in every run of the same decks.", "",
             "| cell | corner | sessions | CPU s, characterisation | CPU s, verification | CPU ratio "
             "| iterations, characterisation | iterations, verification | iteration ratio |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    totals = {key: 0.0 for key in ("characterise_cpu", "verify_cpu", "characterise_iterations", "verify_iterations")}
    for (cell, corner), entry in sorted(found.items(), key=lambda item: (item[0][1], item[0][0])):
        for key in totals:
            totals[key] += entry[key]
        lines.append(f"| {cell} | {corner} | {entry['sessions'][0]} and {entry['sessions'][1]} | "
                     f"{entry['characterise_cpu']:.1f} | {entry['verify_cpu']:.1f} | "
                     f"{entry['verify_cpu'] / entry['characterise_cpu']:.2f} | "
                     f"{entry['characterise_iterations']:.0f} | {entry['verify_iterations']:.0f} | "
                     f"{entry['verify_iterations'] / entry['characterise_iterations']:.2f} |")
    lines.append(f"| all | | | {totals['characterise_cpu']:.1f} | {totals['verify_cpu']:.1f} | "
                 f"{totals['verify_cpu'] / totals['characterise_cpu']:.2f} | "
                 f"{totals['characterise_iterations']:.0f} | {totals['verify_iterations']:.0f} | "
                 f"{totals['verify_iterations'] / totals['characterise_iterations']:.2f} |")
    print("\n".join(lines))
    replace_section(paths.ROOT / "reports" / "session_cost.md", lines[0], lines)
    return 0


def single():
    jobs = [(cell, corner) for corner in CORNERS for cell in config.cells()]
    workers = int(os.environ.get("EGRIS_JOBS", os.cpu_count() or 1))
    lines = ["## A session against a process a point", "",
             f"Run: {characterise.run_name('bench-sessions', 'all')}, scripts/bench_sessions.py single, {workers} ngspice "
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
    replace_section(paths.ROOT / "reports" / "session_cost.md", lines[0], lines)
    return 0


if __name__ == "__main__":
    commands = {"single": single, "kinds": kinds}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        sys.exit(f"usage: bench_sessions.py {'|'.join(commands)}")
    sys.exit(commands[sys.argv[1]]())
