"""CPU of each stage of the CI run, from an empty build folder. Not a test.

    scripts/bench_stages.py run [--out build/bench/stages.json]
    scripts/bench_stages.py report BEFORE.json AFTER.json [--report reports/session_cost.md]
"""
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from bench_sessions import replace_section  # noqa: E402
from egris import characterise, config, paths, verify  # noqa: E402

CI_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
PAIRS = ("tt_025C_1v80_lowlv1v20", "tt_025C_1v80_lowlv1v40", "tt_025C_1v80_lowlv1v60", "ss_100C_1v60_lowlv1v20",
         "ff_n40C_1v95_lowlv1v20")
PAIR_CELLS = ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",)
SECTION = "## CPU of each stage of the CI run"
# the targets of make ci after verification, in its order
CI_CHECKS = ("verilog", "check-yosys", "ring", "check-ring", "sdf", "check-icarus", "check-upf", "check-paths")


def stages():
    """(name, command) in the order of .ci/run, with make ci cut at its stage boundaries."""
    egris = [str(ROOT / ".venv" / "bin" / "python"), "-m", "egris.cli"]
    cells = list(config.cells())
    corners = " ".join(CI_CORNERS)
    return [
        ("typical library", ["make", "lib"]),
        ("characterisation, CI corners", ["make", "tables", f"CORNERS={corners}"]),
        ("liberty, CI corners", ["make", "liberty", f"CORNERS={corners}"]),
        ("verification, CI corners", egris + ["verify", "--cells", *cells, "--corners", *CI_CORNERS,
                                              "--report", str(paths.BUILD / "bench" / "verify.md")]),
        ("characterisation, supply pairs", ["make", "tables", f"CORNERS={' '.join(PAIRS)}",
                                            f"CELLS={' '.join(PAIR_CELLS)}"]),
        ("liberty, supply pairs", ["make", "liberty", f"CORNERS={' '.join(PAIRS)}", f"CELLS={' '.join(PAIR_CELLS)}"]),
        ("verification, supply pairs", egris + ["verify", "--cells", *PAIR_CELLS, "--corners", *PAIRS,
                                                "--report", str(paths.BUILD / "bench" / "verify_pairs.md")]),
        *[(target, ["make", target]) for target in CI_CHECKS],
        ("tests", ["make", "test"]),
        ("check-header", ["make", "check-header"]),
        ("signoff", ["signoff", "run", "signoff/egris.toml"]),
        ("signoff, supply pairs", ["signoff", "run", "signoff/egris_lsbuf.toml"]),
        ("coverage", ["make", "coverage", f"COVERAGE_REPORT={paths.BUILD / 'bench' / 'coverage.md'}"]),
    ]


def cache_entries():
    folder = paths.BUILD / "cache"
    return {path.name for path in folder.glob("*.json")} if folder.is_dir() else set()


def sessions_of(names):
    """CPU of the sessions that a stage ran, by cell, corner and kind."""
    found = {}
    for name in sorted(names):
        stored = json.loads((paths.BUILD / "cache" / name).read_text())
        cell, corner, kind = stored["where"].split()[:3]
        entry = found.setdefault(f"{cell} {corner} {kind}", {"cell": cell, "corner": corner, "kind": kind,
                                                             "sessions": 0, "cpu_s": 0.0, "points": 0})
        entry["sessions"] += 1
        entry["cpu_s"] += stored["cpu_s"]
        entry["points"] += sum(1 for key, _ in stored["points"] if key[0] == "timing")
    return list(found.values())


def run(out):
    if cache_entries() or (paths.BUILD / "lib").exists():
        raise SystemExit(f"bench_stages: {paths.BUILD} already holds sessions or libraries; start from an empty build")
    environment = dict(os.environ, TMPDIR="/tmp")
    # as .ci/run, for the power-intent check
    if not environment.get("FLOW_HOME") and Path("/opt/orfs/flow/platforms/sky130hd").is_dir():
        environment["FLOW_HOME"] = "/opt/orfs/flow"
    results = []
    for name, command in stages():
        known = cache_entries()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        log = paths.BUILD / "bench" / f"{name.replace(', ', '-').replace(' ', '_')}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        tail = log.read_text(errors="replace").strip().splitlines()[-1:] or [""]
        results.append({"stage": name, "command": " ".join(command), "status": status.returncode,
                        "cpu_s": round(cpu, 1), "wall_s": round(wall, 1), "last_line": tail[0],
                        "sessions": sessions_of(cache_entries() - known)})
        print(f"bench_stages: {name}: exit {status.returncode}, {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes",
              flush=True)
        if status.returncode != 0 and not name.startswith("signoff"):
            raise SystemExit(f"bench_stages: {name} failed; log {log}")
    data = {"run": characterise.run_name("bench-stages", "ci"), "workers": os.cpu_count(),
            "jobs": os.environ.get("EGRIS_JOBS", str(os.cpu_count())), "stages": results}
    paths.write_atomic(out, json.dumps(data, indent=1))
    return data


def _by_cell(data, kind):
    return {(entry["cell"], entry["corner"]): entry for stage in data["stages"] for entry in stage["sessions"]
            if entry["kind"] == kind}


def markdown(before, after):
    lines = [SECTION, "",
             f"Before: {before['run']}. After: {after['run']}. Each run started from an empty build folder with "
             "scripts/bench_stages.py, which runs the stages of .ci/run one after another on "
             f"{after['jobs']} workers and counts the CPU of every process that each stage started.", "",
             "| stage | CPU min before | CPU min after | wall min before | wall min after |",
             "| --- | --- | --- | --- | --- |"]
    times = {stage["stage"]: stage for stage in before["stages"]}
    for stage in after["stages"]:
        old = times.get(stage["stage"])
        lines.append(f"| {stage['stage']} | {old['cpu_s'] / 60:.1f} | {stage['cpu_s'] / 60:.1f} | "
                     f"{old['wall_s'] / 60:.1f} | {stage['wall_s'] / 60:.1f} |" if old else
                     f"| {stage['stage']} | | {stage['cpu_s'] / 60:.1f} | | {stage['wall_s'] / 60:.1f} |")
    lines.append(f"| all | {sum(s['cpu_s'] for s in before['stages']) / 60:.1f} | "
                 f"{sum(s['cpu_s'] for s in after['stages']) / 60:.1f} | "
                 f"{sum(s['wall_s'] for s in before['stages']) / 60:.1f} | "
                 f"{sum(s['wall_s'] for s in after['stages']) / 60:.1f} |")
    lines += ["", "CPU seconds of the ngspice sessions of each cell and corner, from the count that each session "
              "stores with its cached result.", "",
              "| cell | corner | characterisation | verification before | verification after | points, verification |",
              "| --- | --- | --- | --- | --- | --- |"]
    characterised = _by_cell(after, "characterise")
    old_verify, new_verify = _by_cell(before, "verify"), _by_cell(after, "verify")
    if set(characterised) != set(new_verify) or set(old_verify) != set(new_verify):
        raise SystemExit("bench_stages: the runs characterised or verified different cells and corners")
    for key in sorted(new_verify, key=lambda key: (key[1], key[0])):
        cell, corner = key
        lines.append(f"| {cell} | {corner} | {characterised[key]['cpu_s']:.1f} | {old_verify[key]['cpu_s']:.1f} | "
                     f"{new_verify[key]['cpu_s']:.1f} | {new_verify[key]['points']} |")
    total = {name: sum(entry["cpu_s"] for entry in table.values())
             for name, table in (("characterise", characterised), ("before", old_verify), ("after", new_verify))}
    lines += [f"| all | | {total['characterise']:.1f} | {total['before']:.1f} | {total['after']:.1f} | |", ""]
    return "\n".join(lines)


def build_of(stages_path):
    """The build folder that holds a stage run."""
    return Path(stages_path).resolve().parent.parent


def ratios(stages_path):
    """Worst ratio of every verified table, from the verify results of the build that holds the run."""
    return ratios_in(build_of(stages_path))


def ratios_in(build):
    """Worst ratio of every verified table in a build folder's verify results."""
    folder = Path(build) / "verify"
    found = {}
    for path in sorted(folder.glob("*/*.json")):
        result = json.loads(path.read_text())
        for record in result["records"]:
            found[f"{result['cell']} {result['corner']} {record['table']}"] = record["ratio"]
    if not found:
        raise SystemExit(f"bench_stages: no verification results in {folder}")
    return found


def ratio_lines(before, after, limit=0.05, between="the two runs"):
    if set(before) != set(after):
        raise SystemExit(f"bench_stages: the runs verified different tables "
                         f"({len(set(before) ^ set(after))} differ)")
    moves = sorted(((abs(after[name] - before[name]), name) for name in before), reverse=True)
    over = [(move, name) for move, name in moves if move >= limit]
    lines = ["", f"Of the {len(moves)} verified tables, {len(over)} moved their ratio to the bound by {limit} or more "
             f"between {between}, and the largest move of the others is {max([m for m, _ in moves if m < limit] or [0]):.3f}.",
             ""]
    if over:
        lines += ["| table | ratio before | ratio after |", "| --- | --- | --- |"]
        lines += [f"| {name} | {before[name]:.3f} | {after[name]:.3f} |" for _, name in over]
        lines.append("")
    return lines


def verify_points(build):
    """Points of every verification session that a build folder cached, by cell and corner."""
    found = {}
    for path in (Path(build) / "cache").glob("*.json"):
        stored = json.loads(path.read_text())
        cell, corner, kind = stored["where"].split()[:3]
        if kind == "verify":
            found.setdefault((cell, corner), {}).update({tuple(key): value for key, value in stored["points"]})
    return found


def point_lines(before_build, after_build, limit=0.1, between="both runs'"):
    """The largest move of each verification figure between the runs, as a share of its bound."""
    before, after = verify_points(before_build), verify_points(after_build)
    if set(before) != set(after) or not before:
        raise SystemExit("bench_stages: the runs cached verification points of different cells and corners")
    worst, over, count = {}, {}, 0
    for (cell, corner), points in sorted(after.items()):
        _, (_, _, (kit, meta, _)) = verify.session_tasks(cell, corner)
        old = characterise.assemble(kit, cell, meta, before[(cell, corner)], "verify")
        new = characterise.assemble(kit, cell, meta, points, "verify")
        pairs = [(f"{arc['related_pin']}->{arc['pin']} {name}", kind, old_row, new_row)
                 for old_arc, arc in zip(old[0], new[0]) for name, kind in verify.KIND.items()
                 for old_row, new_row in zip(old_arc[name], arc[name])]
        pairs += [(f"{power['pin']} when {power['when']} {edge}", "still edge energy", old_power[edge], power[edge])
                  for old_power, power in zip(old[1], new[1]) for edge in ("rise_power", "fall_power")]
        for table, kind, old_row, new_row in pairs:
            for reference, value in zip(old_row, new_row):
                share = abs(value - reference) / verify.allowed("energy" if kind == "still edge energy" else kind,
                                                                 reference)
                count += 1
                if share > limit:
                    over.setdefault(kind, []).append(f"{cell} {corner} {table} ({share:.2f})")
                if share > worst.get(kind, (-1.0,))[0]:
                    worst[kind] = (share, f"{cell} {corner} {table}")
    lines = ["", f"Point by point over the {count} figures of {between} verification sessions, as a share of each "
             "figure's bound:", "", "| figure | largest move | where | moves over a tenth of the bound |",
             "| --- | --- | --- | --- |"]
    for kind, (share, place) in worst.items():
        lines.append(f"| {kind} | {share:.3f} | {place} | {'; '.join(over.get(kind, [])) or 'none'} |")
    return lines + [""]


def report(before_path, after_path, target, reference=None, reference_name=None):
    """The stage CPU of both runs; the ratios and figures of the after run's verification against the before run's,
    or against a reference build's verification of the same libraries (scripts/verify_whole.py)."""
    before = json.loads(Path(before_path).read_text())
    after = json.loads(Path(after_path).read_text())
    if reference:
        against, tables, points = Path(reference), f"{reference_name} and the after run", \
            f"{reference_name} and the after run's"
    else:
        against, tables, points = build_of(before_path), "the two runs", "both runs'"
    body = markdown(before, after).rstrip("\n").split("\n") \
        + ratio_lines(ratios_in(against), ratios(after_path), between=tables) \
        + point_lines(against, build_of(after_path), between=points)
    replace_section(Path(target), SECTION, body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_stages")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run")
    command.add_argument("--out", default=str(paths.BUILD / "bench" / "stages.json"))
    command = commands.add_parser("report")
    command.add_argument("before")
    command.add_argument("after")
    command.add_argument("--report", default=str(paths.ROOT / "reports" / "session_cost.md"))
    command.add_argument("--reference", default=None, help="a build folder whose verification the after run's "
                         "ratios and figures are held against, in place of the before run's")
    command.add_argument("--reference-name", default=None, help="how the report names that verification")
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        run(Path(arguments.out))
    else:
        if bool(arguments.reference) != bool(arguments.reference_name):
            raise SystemExit("bench_stages: --reference and --reference-name go together")
        report(arguments.before, arguments.after, arguments.report, arguments.reference, arguments.reference_name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
