"""Ring runs at a candidate maximum step, held gate by gate against the same configurations at 1 ps."""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

from egris import characterise, config, jobs, kit as kit_stage, paths, ring, ring_solve
from egris.errors import EgrisError

REFERENCE = "1ps"
REFERENCE_STEP, REFERENCE_OPTIONS = 1e-12, "method=gear"
# a candidate's solved, corrected and direct delay must lie this close to the reference's, whichever is larger
LIMIT_PS, LIMIT_SHARE = 0.2, 0.002
FIGURES = ("solved", "corrected", "direct")


def result_path(label, cell, corner):
    return paths.BUILD / "ring_step" / label / cell / f"{corner}.json"


def primary(stages, is_inverting):
    """The configurations that every gate's solved, corrected and direct delay read, in plan order."""
    found = {frozenset()}
    for gate in range(1, stages + 1):
        selecting, bypassing = ring_solve.primary_configurations(gate, stages, is_inverting)
        found.update(selecting + bypassing)
    return [bypassed for bypassed in ring.configurations("full", is_inverting) if bypassed in found]


def figures(run):
    """Solved, corrected and direct delay of every gate of a run, in ps."""
    periods = ring_solve.periods_of(run)
    found = {}
    for gate in range(1, run["stages"] + 1):
        solved = ring_solve.primary(periods, gate, run["stages"], run["inverting"])
        found[gate] = {"solved": solved, "corrected": solved - ring_solve.mux_residual(run, gate),
                       "direct": ring_solve.direct_delay(run, gate)}
    return found


def limit(reference_ps):
    return max(LIMIT_PS, LIMIT_SHARE * abs(reference_ps))


def compare(candidate, reference):
    """One record a gate and figure: the candidate's delay against the reference's, within the limit."""
    where = f"{candidate['path']} against {reference['path']}"
    for key in ("cell", "corner", "stages", "inverting"):
        if candidate[key] != reference[key]:
            raise EgrisError(f"{where}: {key} is {candidate[key]!r} against {reference[key]!r}")
    if set(candidate["configurations"]) != set(reference["configurations"]):
        raise EgrisError(f"{where}: the two runs do not hold the same configurations")
    try:
        found, against = figures(candidate), figures(reference)
    except EgrisError as error:
        raise EgrisError(f"{where}: {error}") from None

    records = []
    for gate, values in found.items():
        for figure in FIGURES:
            value, base = values[figure], against[gate][figure]
            bound = limit(base)
            records.append({"cell": candidate["cell"], "corner": candidate["corner"], "stage": gate,
                            "figure": figure, "candidate": value, "reference": base, "error_ps": value - base,
                            "limit_ps": bound, "pass": abs(value - base) <= bound})
    return records


def guesses_of(label, cell, corner):
    """Periods of an earlier probe run, in s, as first guesses; none where it was not run."""
    if not label or not result_path(label, cell, corner).is_file():
        return {}
    path = result_path(label, cell, corner)
    return {bypassed: period * 1e-12 for bypassed, period in ring_solve.periods_of(ring_solve.load(path)).items()}


def stored_matches(path, max_step, options, found):
    if not path.is_file():
        return False
    data = json.loads(path.read_text())
    return (data.get("max_step_ps") == max_step * 1e12 and data.get("options") == options
            and sorted(sorted(entry["bypassed"]) for entry in data["configurations"])
            == sorted(sorted(bypassed) for bypassed in found))


def run(label, cells, corners, max_step, options, size, guess_label):
    """Run every cell and corner not yet stored under label, each configuration part a session in the pool."""
    rings, tasks = {}, []
    names = {corner: characterise.run_name(f"probe-ring-step {label}", corner) for corner in corners}
    for corner in corners:
        config.corner(corner)
        kit = kit_stage.load_kit(corner)
        for cell in cells:
            is_inverting = ring.inverting(kit, cell)
            found = primary(ring.STAGES, is_inverting)
            path = result_path(label, cell, corner)
            if stored_matches(path, max_step, options, found):
                print(f"probe: {paths.relative(path)} is stored, not run again", file=sys.stderr)
                continue
            path.unlink(missing_ok=True)
            plan = "odd" if is_inverting else "full"
            guesses = guesses_of(guess_label, cell, corner)
            chunks = ring.parts(found, -(-len(found) // size))
            rings[cell, corner] = (plan, found, len(chunks))
            tasks += [((cell, corner, plan, chosen, number), guesses) for number, chosen in enumerate(chunks)]

    done = {}
    with ProcessPoolExecutor(max(1, min(jobs.workers(), len(tasks) or 1))) as pool:
        futures = {pool.submit(ring.run_part, task, max_step, options, guesses, f"ring_step-{label}"): task
                   for task, guesses in tasks}
        for future in as_completed(futures):
            try:
                part = future.result()
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
            cell, corner, _, _, number = futures[future]
            plan, found, count = rings[cell, corner]
            held = done.setdefault((cell, corner), {})
            held[number] = part
            print(f"probe: {label} {cell} {corner} part {number + 1} of {count}, {part['cpu_s']:.0f} CPU s",
                  file=sys.stderr, flush=True)
            if len(held) == count:
                stored = ring.merge(cell, corner, plan, [held[index] for index in sorted(held)], found,
                                    names[corner], max_step, options)
                paths.write_atomic(result_path(label, cell, corner), json.dumps(stored, indent=1) + "\n")


def table(label, cells, corners):
    """Records of every gate of the label's runs against the reference, and the lines of their table."""
    records, lines, runs = [], [], []
    for corner in corners:
        for cell in cells:
            candidate = ring_solve.load(result_path(label, cell, corner))
            reference = ring_solve.load(result_path(REFERENCE, cell, corner))
            runs.append((candidate, reference))
            records += compare(candidate, reference)
    lines += [f"| cell | corner | stage | {' | '.join(f'{figure} at 1 ps (ps) | error / limit (ps)' for figure in FIGURES)} "
              "| result |", "|" + " --- |" * (4 + 2 * len(FIGURES))]
    for start in range(0, len(records), len(FIGURES)):
        gate = records[start:start + len(FIGURES)]
        cells = [f"{record['reference']:.2f} | {record['error_ps']:+.3f} / {record['limit_ps']:.3f}" for record in gate]
        lines.append(f"| {gate[0]['cell'].removeprefix('sky130_fd_sc_hd__')} | {gate[0]['corner']} | {gate[0]['stage']} "
                     f"| {' | '.join(cells)} | {'pass' if all(record['pass'] for record in gate) else 'MISS'} |")
    return records, lines, runs


def cost(runs):
    spent = {"candidate": 0.0, "reference": 0.0}
    for candidate, reference in runs:
        for name, run in (("candidate", candidate), ("reference", reference)):
            if run["cpu_s"] is None:
                raise EgrisError(f"{run['path']}: the run recorded no CPU time")
            spent[name] += run["cpu_s"]
    return spent


def worst(records):
    """The record of each corner furthest into its limit, with the count over it."""
    found = {}
    for record in records:
        share = abs(record["error_ps"]) / record["limit_ps"]
        held = found.setdefault(record["corner"], {"record": record, "share": share, "missed": 0})
        if share > held["share"]:
            held.update(record=record, share=share)
        held["missed"] += not record["pass"]
    return found


def section(label, step_ps, options, runs, records, lines):
    """The report's section on the maximum step."""
    names = sorted({run["run"] for pair in runs for run in pair})
    spent = cost(runs)
    configurations = sum(len(candidate["configurations"]) for candidate, _ in runs)
    text = [ring_solve.STEP_SECTION, "",
            f"The candidate {label} runs at a {step_ps:g} ps maximum step with {options}, and the reference at "
            f"{REFERENCE_STEP * 1e12:g} ps with {REFERENCE_OPTIONS}. Each gate's solved, corrected and direct delay "
            f"at the candidate must lie within {LIMIT_PS} ps or {LIMIT_SHARE * 100:g}% of its reference figure, "
            "whichever is larger. Both hold only the configurations that those figures read: every stage selected "
            "and the ten two-stage bypasses for the inverting ring, every stage selected and each stage bypassed "
            f"alone for the others, {configurations} in all. The runs are {'; '.join(names)}. Their sessions took "
            f"{spent['candidate']:.0f} CPU seconds at the candidate and {spent['reference']:.0f} at the reference. "
            "scripts/probe_ring_step.py wrote this section.", "",
            "| corner | worst gate and figure | error (ps) | limit (ps) | share of the limit | figures over the limit |",
            "| --- | --- | --- | --- | --- | --- |"]
    for corner, held in worst(records).items():
        record = held["record"]
        text.append(f"| {corner} | {record['cell'].removeprefix('sky130_fd_sc_hd__')} stage {record['stage']} "
                    f"{record['figure']} | {record['error_ps']:+.3f} | {record['limit_ps']:.3f} | {held['share']:.2f} "
                    f"| {held['missed']} |")
    return text + [""] + lines + [""]


def write_section(report, text):
    """Put the section into the report, in place of an earlier one."""
    path = paths.ROOT / report
    earlier = path.read_text() if path.is_file() else ""
    kept = earlier.split(ring_solve.STEP_SECTION, 1)[0].rstrip("\n")
    paths.write_atomic(path, (kept + "\n\n" if kept else "") + "\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("label", help="the name of the candidate under build/ring_step")
    parser.add_argument("--step", type=float, required=True, help="maximum time step in ps")
    parser.add_argument("--options", default=REFERENCE_OPTIONS, help="the deck's .option line after gmin")
    parser.add_argument("--cells", nargs="+", default=list(ring.CELLS_UNDER_TEST))
    parser.add_argument("--corners", nargs="+", default=["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
    parser.add_argument("--size", type=int, default=1, help="configurations a session holds")
    parser.add_argument("--guesses", default=None, help="a label whose periods are the first guesses")
    parser.add_argument("--compare", action="store_true", help="hold the runs against the 1 ps reference")
    parser.add_argument("--report", default=None, help="write the comparison into this report's own section")
    arguments = parser.parse_args()
    try:
        if arguments.label == REFERENCE and (arguments.step * 1e-12 != REFERENCE_STEP
                                             or arguments.options != REFERENCE_OPTIONS):
            raise EgrisError(f"the reference {REFERENCE} runs at {REFERENCE_STEP * 1e12:g} ps with "
                             f"{REFERENCE_OPTIONS}")
        run(arguments.label, arguments.cells, arguments.corners, arguments.step * 1e-12, arguments.options,
            arguments.size, arguments.guesses)
        if not arguments.compare:
            return 0
        records, lines, runs = table(arguments.label, arguments.cells, arguments.corners)
        text = section(arguments.label, arguments.step, arguments.options, runs, records, lines)
    except EgrisError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    if arguments.report:
        write_section(arguments.report, text)
    return 1 if any(not record["pass"] for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())
