import argparse
import bisect
import csv
import datetime
import hashlib
import json
import math
import re
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import config, paths
from .errors import EgrisError

CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
SIGNOFF = Path("signoff") / "egris"
# the bound that signoff states for its arcs check: 5% of ngspice or 2 ps, whichever is larger
ARCS_SHARE, ARCS_FLOOR_PS = 0.05, 2.0

# bins hold their lower edge, so a value on an edge counts in the bin above it
EDGES = [float(edge) for edge in range(-50, 51, 5)]

_MERGE = re.compile(r"/\* egris liberty merge at (\S+) of (\d+) cells \*/$")
_CELL_RUN = re.compile(r"/\* (\S+): run (.+) \*/$")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise EgrisError(f"{paths.relative(path)}: file not found") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise EgrisError(f"{paths.relative(path)}: not valid JSON ({error})") from None


# signoff report

def read_signoff(build, corners):
    path = Path(build) / SIGNOFF / "report.json"
    where = paths.relative(path)
    report = _load_json(path)
    if not isinstance(report, dict):
        raise EgrisError(f"{where}: not a signoff report")
    for key in ("version", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise EgrisError(f"{where}: no {key}")
    figures, inputs = report.get("figures"), report.get("inputs")
    if not isinstance(figures, dict):
        raise EgrisError(f"{where}: no figures")
    if not isinstance(inputs, dict):
        raise EgrisError(f"{where}: no inputs")

    medians = {}
    arcs = read_arcs(report, corners, where)
    for corner in corners:
        key = f"kit_median_error_{corner}_plain_pct"
        if key not in figures:
            raise EgrisError(f"{where}: no figure {key}")
        if not _number(figures[key]):
            raise EgrisError(f"{where}: figure {key} is {figures[key]!r}, not a finite number")
        medians[corner] = float(figures[key])
    return {"version": report["version"], "verdict": report["verdict"], "medians": medians, "arcs": arcs,
            "inputs": inputs, "path": where}


def read_arcs(report, corners, where):
    """The item of each corner whose delay or slew table lies furthest from signoff's ngspice run of it, as a
    share of the bound that signoff states (5% or 2 ps), against the slowest side state that it simulated."""
    checks = report.get("checks")
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    items = arcs.get("items") if isinstance(arcs, dict) else None
    if not isinstance(items, list):
        raise EgrisError(f"{where}: no items of the arcs check")
    worst = {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise EgrisError(f"{where}: an arcs item without a name")
        fields = name.split("/")
        if len(fields) < 3 or fields[1] not in corners or fields[2] not in ("delay", "slew"):
            continue
        table, simulated = item.get("table_ps"), item.get("ngspice_ps")
        if not _number(table):
            raise EgrisError(f"{where}: arcs item {name} has table_ps {table!r}, not a finite number")
        if not isinstance(simulated, list) or not simulated or not all(_number(value) for value in simulated):
            raise EgrisError(f"{where}: arcs item {name} has ngspice_ps {simulated!r}, not a list of finite times")

        # a delay can be negative where a slow input drives a fast output, so shares are taken of its size
        slowest = max(simulated)
        difference = table - slowest
        share = abs(difference) / max(ARCS_SHARE * abs(slowest), ARCS_FLOOR_PS)
        if fields[1] not in worst or share > worst[fields[1]]["share"]:
            worst[fields[1]] = {"name": name, "table_ps": float(table), "ngspice_ps": float(slowest),
                                "difference_ps": difference, "share": share}
    missing = [corner for corner in corners if corner not in worst]
    if missing:
        raise EgrisError(f"{where}: no delay or slew item of the arcs check at {', '.join(missing)}")
    return worst


# merged liberty

def read_merge(build, corner, signoff):
    path = Path(build) / "lib" / f"egris__{corner}.lib"
    where = paths.relative(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise EgrisError(f"{where}: file not found") from None

    # check the file against signoff's hash, because the report itself names no commit
    key = f"build/lib/egris__{corner}.lib"
    if key not in signoff["inputs"]:
        raise EgrisError(f"{signoff['path']}: {key} is not among the inputs of the signoff run")
    if hashlib.sha256(data).hexdigest() != signoff["inputs"][key]:
        raise EgrisError(f"{where}: differs from the file that signoff read; run signoff again")

    lines = data.decode(errors="replace").splitlines()
    head = _MERGE.match(lines[0]) if lines else None
    if head is None or head.group(1) != corner:
        raise EgrisError(f"{where}: the first line is not an egris merge comment of {corner}")
    count = int(head.group(2))
    runs = {}
    for line in lines[1:1 + count]:
        match = _CELL_RUN.match(line)
        if match is None:
            raise EgrisError(f"{where}: {count} run comments expected after the first line, "
                             f"found {line.strip()!r}")
        runs.setdefault(match.group(2), []).append(match.group(1))
    if sum(len(cells) for cells in runs.values()) != count or count == 0:
        raise EgrisError(f"{where}: {count} run comments expected after the first line")
    return {"path": where, "cells": count, "runs": runs}


# reference tables

def relative_error(own, kit):
    # multiply before dividing to avoid rounding an error that lies on an edge off it
    return 100.0 * (own - kit) / kit


def _finite(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise EgrisError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise EgrisError(f"{where}: {name} {text!r} is not finite")
    return value


def read_reference(build, corner):
    path = Path(build) / SIGNOFF / "models" / f"reference.{corner}.csv"
    where = paths.relative(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise EgrisError(f"{where}: file not found") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise EgrisError(f"{where}: not a readable CSV ({error})") from None
    if not rows:
        raise EgrisError(f"{where}: empty")
    if rows[0] != HEADER:
        raise EgrisError(f"{where}: header {','.join(rows[0])!r}, expected {','.join(HEADER)!r}")
    if len(rows) == 1:
        raise EgrisError(f"{where}: no rows below the header")

    errors = []
    for number, row in enumerate(rows[1:], start=2):
        line = f"{where} line {number}"
        if len(row) != len(HEADER):
            raise EgrisError(f"{line}: {len(row)} fields, expected {len(HEADER)}")
        own = _finite(row[5], "own_ps", line)
        kit = _finite(row[6], "kit_ps", line)
        if kit == 0:
            raise EgrisError(f"{line}: kit_ps is zero, so there is no relative error")
        errors.append(relative_error(own, kit))
    return {"path": where, "errors": errors}


def bin_counts(errors, edges=EDGES):
    """Counts below the first edge, in each bin, and from the last edge up."""
    counts = [0] * (len(edges) + 1)
    for error in errors:
        counts[bisect.bisect_right(edges, error)] += 1
    return counts


def bin_labels(edges=EDGES):
    return ([f"below {edges[0]:g}"] + [f"{low:g} to {high:g}" for low, high in zip(edges, edges[1:])]
            + [f"{edges[-1]:g} and above"])


# verification results

def worst_record(records, where):
    if not isinstance(records, list) or not records:
        raise EgrisError(f"{where}: no records")
    worst = None
    for record in records:
        if not isinstance(record, dict) or not isinstance(record.get("table"), str):
            raise EgrisError(f"{where}: a record without a table name")
        if not _number(record.get("ratio")):
            raise EgrisError(f"{where}: {record['table']} has ratio {record.get('ratio')!r}, not a finite number")
        if worst is None or record["ratio"] > worst["ratio"]:
            worst = record
    return worst


def read_verify(build, corner, cell):
    path = Path(build) / "verify" / corner / f"{cell}.json"
    where = paths.relative(path)
    result = _load_json(path)
    if not isinstance(result, dict):
        raise EgrisError(f"{where}: not a verification result")
    if result.get("cell") != cell or result.get("corner") != corner:
        raise EgrisError(f"{where}: holds {result.get('cell')!r} at {result.get('corner')!r}, not {cell} at {corner}")
    if not isinstance(result.get("run"), str) or not result["run"]:
        raise EgrisError(f"{where}: no run")
    worst = worst_record(result.get("records"), where)
    return {"cell": cell, "corner": corner, "run": result["run"], "ratio": float(worst["ratio"]),
            "table": worst["table"], "path": where}


# histogram plots

def plot_path(build, corner):
    return Path(build) / "coverage" / f"kit_error.{corner}.png"


def draw(corner, counts, rows, path, edges=EDGES):
    figure = Figure(figsize=(7, 3.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    width = edges[1] - edges[0]
    axes.bar(edges[:-1], counts[1:-1], width=width, align="edge", color="tab:blue", edgecolor="white")
    axes.bar([edges[0] - width, edges[-1]], [counts[0], counts[-1]], width=width, align="edge",
             color="tab:gray", edgecolor="white", hatch="//")
    ticks = [edges[0] - width / 2] + edges[2:-1:2] + [edges[-1] + width / 2]
    axes.set_xticks(ticks, [f"< {edges[0]:g}"] + [f"{tick:g}" for tick in ticks[1:-1]] + [f">= {edges[-1]:g}"])
    axes.set_xlabel("(own_ps - kit_ps) / kit_ps (%)")
    axes.set_ylabel("table points")
    axes.set_title(f"{corner}: {rows} table points against the kit")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", dpi=100)
    return path


# report

def _runs(merge):
    if len(merge["runs"]) == 1:
        return next(iter(merge["runs"]))
    return "<br>".join(f"{run}, for {', '.join(cells)}" for run, cells in merge["runs"].items())


def _signed(value, digits=2):
    return f"{value:+.{digits}f}"


def markdown(signoff, merges, verifications, histograms, build, command, before=None):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    signoff_folder = paths.relative(Path(build) / SIGNOFF)
    corners = list(histograms)
    lines = [
        "# Coverage against the kit and direct runs", "",
        f"The written Liberty files are compared with the kit's Liberty in two ways, both taken from signoff's "
        f"output in {signoff_folder}, and with direct ngspice runs as `egris verify` records them in "
        f"{paths.relative(Path(build) / 'verify')}. The figures are quoted from those files and not computed "
        "again, except for the error histogram, which signoff does not give.", "",
        f"Run: `{command}` (`make coverage`, after `make ci` and `make signoff`) at {paths.revision()}, {stamp}.", "",
        "## Median error against the kit", "",
        f"Signoff {signoff['version']} gave the verdict {signoff['verdict']}. Its median error against the kit at "
        f"each corner is quoted from {signoff['path']}. The report names no commit, so each row names the "
        "characterise runs recorded in the merged Liberty file, which must have the SHA-256 that signoff recorded "
        "for it.", "",
        "| corner | median error (%) | signoff | Liberty file | characterise run |",
        "| --- | --- | --- | --- | --- |",
    ]
    for corner in corners:
        merge = merges[corner]
        lines.append(f"| {corner} | {signoff['medians'][corner]:.2f} | signoff {signoff['version']} "
                     f"| {merge['path']} ({merge['cells']} cells) | {_runs(merge)} |")

    lines += [
        "", "## Largest difference in signoff's arcs check", "",
        "signoff runs ngspice at one grid point and one point between grid points of every delay and slew table, "
        "at each side state that the arc's condition allows, and states its bound as 5% or 2 ps. Each row gives the "
        "item of that corner whose table value lies furthest from the slowest of those runs, as a share of that "
        f"bound, from the table_ps and ngspice_ps of the items in {signoff['path']}.", "",
        "| corner | item | table (ps) | ngspice, slowest state (ps) | difference (ps) | of the bound |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for corner in corners:
        worst = signoff["arcs"][corner]
        lines.append(f"| {corner} | {worst['name']} | {worst['table_ps']:.2f} | {worst['ngspice_ps']:.2f} "
                     f"| {_signed(worst['difference_ps'])} | {worst['share']:.2f} |")

    lines += [
        "", "## Worst verification ratio", "",
        "Each row gives the largest ratio over the tables of one cell at one corner, with the table where it "
        "occurs. The ratio is the error over its bound at the worst point compared, and a ratio above 1 is a miss. "
        "The bounds are given in reports/verify.md.", "",
        "| cell | corner | worst ratio | table | verify run |",
        "| --- | --- | --- | --- | --- |",
    ]
    for item in verifications:
        lines.append(f"| {item['cell']} | {item['corner']} | {item['ratio']:.2f} | {item['table']} | {item['run']} |")

    lines += [
        "", "## Error against the kit per table point", "",
        f"Each row of signoff's reference table ({signoff_folder}/models/reference.CORNER.csv) holds one point "
        "of a timing table in both libraries. Its signed error, (own_ps - kit_ps) / kit_ps in percent, is counted "
        f"in bins {EDGES[1] - EDGES[0]:g}% wide from {EDGES[0]:g}% to {EDGES[-1]:+g}%, with one bin below and one "
        "above that range. A bin holds its lower edge but not its upper one, so an error exactly on an edge counts "
        f"in the bin above it, and an error of exactly {EDGES[-1]:+g}% counts in the top bin.", "",
        "| error (%) | " + " | ".join(corners) + " |",
        "| --- | " + " | ".join("---" for _ in corners) + " |",
    ]
    labels = bin_labels()
    for index, label in enumerate(labels):
        lines.append(f"| {label} | " + " | ".join(str(histograms[c]["counts"][index]) for c in corners) + " |")
    lines.append("| rows | " + " | ".join(str(histograms[c]["rows"]) for c in corners) + " |")
    lines += [
        "",
        f"The histograms are drawn to {paths.relative(plot_path(build, 'CORNER'))}, one file per corner. They are "
        "build outputs and are not committed.", "",
    ]
    if before is not None:
        lines += change_section(signoff, merges, verifications, before, corners)
    return "\n".join(lines)


def change_section(signoff, merges, verifications, before, corners):
    """The figures above beside those of an earlier build, read from that build's files in the same way."""
    earlier = before["signoff"]
    lines = [
        "## Change from an earlier build", "",
        f"The earlier build is {before['label']}, read from {before['folder']}: signoff {earlier['version']} "
        f"({earlier['verdict']}) in {earlier['path']}, and the verification records beside it. Its merged "
        "libraries must have the SHA-256 that its signoff run recorded.", "",
        "| corner | median error before (%) | after (%) | change (points) | characterise run before |",
        "| --- | --- | --- | --- | --- |",
    ]
    for corner in corners:
        then, now = earlier["medians"][corner], signoff["medians"][corner]
        lines.append(f"| {corner} | {then:.2f} | {now:.2f} | {_signed(now - then)} "
                     f"| {_runs(before['merges'][corner])} |")
    lines += [
        "", "| corner | arcs item before | of the bound before | arcs item after | of the bound after |",
        "| --- | --- | --- | --- | --- |",
    ]
    for corner in corners:
        then, now = earlier["arcs"][corner], signoff["arcs"][corner]
        lines.append(f"| {corner} | {then['name']} ({_signed(then['difference_ps'])} ps) | {then['share']:.2f} "
                     f"| {now['name']} ({_signed(now['difference_ps'])} ps) | {now['share']:.2f} |")
    lines += [
        "", "| cell | corner | worst ratio before | table before | worst ratio after | table after | change |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    earlier_verify = {(item["cell"], item["corner"]): item for item in before["verifications"]}
    for item in verifications:
        then = earlier_verify[(item["cell"], item["corner"])]
        lines.append(f"| {item['cell']} | {item['corner']} | {then['ratio']:.2f} | {then['table']} "
                     f"| {item['ratio']:.2f} | {item['table']} | {_signed(item['ratio'] - then['ratio'])} |")
    runs = sorted({item["run"] for item in before["verifications"]})
    lines += ["", f"Verify runs before: {'; '.join(runs)}.", ""]
    return lines


def read_build(build, corners, cells):
    signoff = read_signoff(build, corners)
    merges = {corner: read_merge(build, corner, signoff) for corner in corners}
    verifications = [read_verify(build, corner, cell) for corner in corners for cell in cells]
    return signoff, merges, verifications


def write(corners=CORNERS, cells=None, build=None, report=None, command="python -m egris.coverage", before=None,
          before_label=None):
    build = Path(build or paths.BUILD)
    report = Path(report or paths.ROOT / "reports" / "coverage.md")
    cells = list(cells or config.cells())

    # every input is read before anything is written
    signoff, merges, verifications = read_build(build, corners, cells)
    earlier = None
    if before is not None:
        if not before_label:
            raise EgrisError("an earlier build needs a label that names its run")
        then = read_build(before, corners, cells)
        earlier = {"signoff": then[0], "merges": then[1], "verifications": then[2], "label": before_label,
                   "folder": str(before)}
    histograms = {}
    for corner in corners:
        reference = read_reference(build, corner)
        histograms[corner] = {"counts": bin_counts(reference["errors"]), "rows": len(reference["errors"])}

    for corner, histogram in histograms.items():
        draw(corner, histogram["counts"], histogram["rows"], plot_path(build, corner))
    paths.write_atomic(report, markdown(signoff, merges, verifications, histograms, build, command, earlier))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egris.coverage",
                                     description="write reports/coverage.md from signoff's and verify's results")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--build", help="the build folder (default build)")
    parser.add_argument("--report", help="the report to write (default reports/coverage.md)")
    parser.add_argument("--before", help="an earlier build folder, whose figures are set beside these")
    parser.add_argument("--before-label", help="the run that made the earlier build, as the report names it")
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m egris.coverage", *(argv if argv is not None else sys.argv[1:])])
    try:
        for corner in arguments.corners:
            config.corner(corner)
        path = write(arguments.corners, build=arguments.build, report=arguments.report, command=command,
                     before=arguments.before and Path(arguments.before), before_label=arguments.before_label)
    except EgrisError as error:
        print(f"egris coverage: error: {error}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
