import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import decks, kit as kit_stage, liberty, paths, ring
from .errors import EgrisError

WRITE_SCRIPT = paths.ROOT / "tcl" / "ring_sdf.tcl"
READ_SCRIPT = paths.ROOT / "tcl" / "ring_sdf_read.tcl"
TIMEOUT = 120

# the feedback port's slew is set again from the loop's output until it moves by less than this
SLEW_TOLERANCE_PS = 0.1
SLEW_RUNS = 10

# OpenSTA writes ns to a millionth, which the project rounds to whole ps, the unit of the models' timescale,
# so Icarus runs exactly what the file says
DIGITS = 6
TIMESCALE = "1ns"

ROWS = ("cell arcs", "internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")

_MESSAGE = re.compile(r"\b(errors?|warnings?)\b", re.I)
_LOOSE = re.compile(r"\([^()\"]*:[^()\"]*:[^()\"]*\)")
_TRIPLE = re.compile(r"\(([^()]*)\)")
_HEADER = re.compile(r"^\s*\((VOLTAGE|TEMPERATURE)\s+([^()]*)\)\s*$")
_PATH = re.compile(r"=>")


def sdf_path(cell, corner):
    return ring.result_path(cell, corner).with_suffix(".sdf")


def netlist_path(cell, corner, cut=False):
    return ring.result_path(cell, corner).with_suffix(".open.v" if cut else ".v")


def model_path(cell):
    return paths.BUILD / "verilog" / f"{cell}.v"


# slew

def settle_slew(measure, start=(0.0, 0.0), tolerance=SLEW_TOLERANCE_PS, runs=SLEW_RUNS, where="slew"):
    """Run measure, which takes the feedback port's (rise, fall) slew in ps and returns the loop's, until
    both move by less than the tolerance. Returns the slews given to each run and the last slews found."""
    given = [tuple(start)]
    for _ in range(runs):
        found = tuple(measure(given[-1]))
        if max(abs(new - old) for new, old in zip(found, given[-1])) < tolerance:
            return given, found
        given.append(found)
    steps = ", ".join(f"{rise:.3f}/{fall:.3f}" for rise, fall in given)
    raise EgrisError(f"{where}: the loop's slew still moved by {tolerance} ps or more after {runs} runs "
                     f"(rise/fall ps given: {steps})")


# opensta

def run_sta(script, environment, where, log_path, timeout=TIMEOUT):
    """OpenSTA's output of a script; a non-zero exit, a time-out, any error or warning, or a missing end
    line fails."""
    if shutil.which("sta") is None:
        raise EgrisError("OpenSTA (sta) is not on PATH")
    try:
        process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                 text=True, env=dict(os.environ, **environment), timeout=timeout)
    except subprocess.TimeoutExpired:
        raise EgrisError(f"{where}: OpenSTA ran past {timeout} s") from None
    text = process.stdout + process.stderr
    paths.write_atomic(log_path, text)
    if process.returncode != 0:
        raise EgrisError(f"{where}: OpenSTA exited with {process.returncode}: {text.strip()[-400:]}; "
                         f"log {log_path}")
    for line in text.splitlines():
        if _MESSAGE.search(line):
            raise EgrisError(f"{where}: OpenSTA printed {line.strip()!r}; log {log_path}")
    if text.splitlines()[-1:] != ["EGRIS end"]:
        raise EgrisError(f"{where}: the OpenSTA output has no end line, so it is cut short; log {log_path}")
    return text


def parse_slew(text, where):
    """The loop's (rise, fall) slew in ps from the write script's output."""
    lines = text.splitlines()
    if len(lines) != 2 or not lines[0].startswith("EGRIS slew "):
        raise EgrisError(f"{where}: unparsed OpenSTA output {text.strip()[:400]!r}")
    try:
        values = [float(field) for field in lines[0].split()[2:]]
    except ValueError:
        values = []
    if len(values) != 4 or not all(math.isfinite(value) and value > 0 for value in values):
        raise EgrisError(f"{where}: unparsed line {lines[0]!r}")
    # the held arcs are disabled, so the early and late slews must agree
    if values[0] != values[2] or values[1] != values[3]:
        raise EgrisError(f"{where}: the loop's early and late slews differ in {lines[0]!r}")
    return values[0], values[1]


def parse_annotated(text, where):
    """{row: (total, annotated, not annotated)} and the totals from report_annotated_delay."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines[-1:] != ["EGRIS end"]:
        raise EgrisError(f"{where}: the OpenSTA output has no end line")
    lines = lines[:-1]
    heading = [line.split() for line in lines[:3]]
    if heading[:2] != [["Not"], ["Delay", "type", "Total", "Annotated", "Annotated"]] or len(lines) != 9 \
            or set(lines[2].strip()) != {"-"} or set(lines[7].strip()) != {"-"}:
        raise EgrisError(f"{where}: no annotated-delay report of the expected form in {text.strip()[:400]!r}")
    rows = {}
    for line in lines[3:7]:
        match = re.fullmatch(r"\s*([a-z ]+?)\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        if not match or match.group(1) not in ROWS or match.group(1) in rows:
            raise EgrisError(f"{where}: unparsed line {line!r}")
        rows[match.group(1)] = tuple(int(match.group(index)) for index in (2, 3, 4))
    match = re.fullmatch(r"\s*(\d+)\s+(\d+)\s+(\d+)\s*", lines[8])
    if not match:
        raise EgrisError(f"{where}: unparsed line {lines[8]!r}")
    totals = tuple(int(value) for value in match.groups())
    for name, counts in list(rows.items()) + [("total", totals)]:
        if counts[1] + counts[2] != counts[0]:
            raise EgrisError(f"{where}: the {name} row does not add up: {counts}")
    if tuple(sum(counts[index] for counts in rows.values()) for index in range(3)) != totals:
        raise EgrisError(f"{where}: the rows do not add up to the total {totals}")
    return rows, totals


# sdf

def _picoseconds(inner, where):
    """A min:typ:max triple in ns as one whole number of ps, which every field must round to."""
    fields = inner.split(":")
    if len(fields) != 3:
        raise EgrisError(f"{where}: ({inner}) is not a min:typ:max triple")
    try:
        values = {round(float(field) * 1000) for field in fields}
    except ValueError:
        raise EgrisError(f"{where}: ({inner}) has a field that is missing or not a number") from None
    if len(values) != 1:
        raise EgrisError(f"{where}: ({inner}) does not hold one value in its min, typical and max fields")
    return values.pop()


def _delays(line, start, where):
    """The delays of a line after its pins, in ps: one or two triples and the closing bracket."""
    rest = line[start:]
    if not re.fullmatch(r"(\s*\([^()]*\)){1,2}\s*\)+\s*", rest):
        raise EgrisError(f"{where}: {line.strip()!r} does not end in one or two delay values")
    return [_picoseconds(inner, where) for inner in _TRIPLE.findall(rest)]


def _delay_text(values):
    return " ".join(f"({value}:{value}:{value})" for value in values)


def closed_sdf(text, feedback, loop_port, driver, load, where):
    """The cut copy's SDF made the closed ring's.

    Icarus ignores the TIMESCALE of an SDF file and reads its values in the models' unit, so every delay
    is converted from OpenSTA's ns to whole ps under a TIMESCALE of 1ps. The interconnect lines from the
    feedback port and to the loop port are joined into one from the loop's driver to the enable gate, with
    their delays added. OpenSTA leaves the typical field of VOLTAGE and TEMPERATURE empty, which Icarus
    reports as an error, so it is filled. Every delay must hold one value in its min, typical and max
    fields, because the file describes one corner."""
    out = []
    headers = set()
    cut = {}
    joined_at = None
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where}: line {number}"
        words = line.split()
        header = _HEADER.match(line)
        if header:
            kind, inner = header.groups()
            fields = inner.split(":")
            if kind in headers or len(fields) != 3 or not fields[0] or fields[0] != fields[2] \
                    or fields[1] not in ("", fields[0]):
                raise EgrisError(f"{at}: {line.strip()!r} is not one value at one corner")
            headers.add(kind)
            out.append(line.replace(f"({kind} {inner})", f"({kind} {fields[0]}:{fields[0]}:{fields[2]})"))
        elif words[:1] == ["(TIMESCALE"]:
            if words != ["(TIMESCALE", f"{TIMESCALE})"] or "TIMESCALE" in headers:
                raise EgrisError(f"{at}: {line.strip()!r}, where OpenSTA writes a TIMESCALE of {TIMESCALE}")
            headers.add("TIMESCALE")
            out.append(line.replace(TIMESCALE, "1ps"))
        elif words[:1] == ["(INTERCONNECT"] and len(words) >= 4:
            values = _delays(line, line.index(words[2], line.index(words[1]) + len(words[1])) + len(words[2]), at)
            side = {(feedback, load): "feedback", (driver, loop_port): "loop"}.get((words[1], words[2]))
            if side in cut:
                raise EgrisError(f"{at}: a second interconnect at the {side} end of the cut")
            if side:
                cut[side] = values
                if side == "feedback":
                    joined_at = len(out)
                    out.append(None)
            elif feedback in words[1:3] or loop_port in words[1:3]:
                raise EgrisError(f"{at}: {line.strip()!r} names a port of the cut")
            else:
                out.append(f"{line[:line.index('(', line.index(words[2]))]}{_delay_text(values)})")
        elif words[:1] == ["(IOPATH"]:
            if len(words) < 4 or "(" in words[1] + words[2]:
                raise EgrisError(f"{at}: {line.strip()!r} is not an IOPATH between two pins")
            end = line.index(words[2], line.index(words[1]) + len(words[1])) + len(words[2])
            values = _delays(line, end, at)
            # the last delay's bracket, the IOPATH's and a COND's around it
            brackets = len(line.rstrip()) - len(line.rstrip().rstrip(")"))
            out.append(f"{line[:end]} {_delay_text(values)}{')' * (brackets - 1)}")
        elif _LOOSE.search(line):
            raise EgrisError(f"{at}: unparsed delay line {line.strip()!r}")
        else:
            out.append(line)

    missing = [kind for kind in ("VOLTAGE", "TEMPERATURE", "TIMESCALE") if kind not in headers]
    if missing:
        raise EgrisError(f"{where}: no {' or '.join(missing)} in the header")
    if set(cut) != {"feedback", "loop"}:
        raise EgrisError(f"{where}: no interconnect at the {' or '.join(sorted({'feedback', 'loop'} - set(cut)))} "
                         f"end of the cut ({feedback} to {load}, {driver} to {loop_port})")

    # one value stands for both edges
    first, second = cut["feedback"], cut["loop"]
    if len(first) != len(second):
        first, second = first * (2 // len(first)), second * (2 // len(second))
    out[joined_at] = f"    (INTERCONNECT {driver} {load} {_delay_text([a + b for a, b in zip(first, second)])})"
    return "\n".join(out) + "\n"


# counts

def model_paths(models, where):
    """Specify paths of each model, counted from its file."""
    counts = {}
    for cell, path in models.items():
        path = Path(path)
        if not path.is_file():
            raise EgrisError(f"{where}: no Verilog model {path}; run make verilog first")
        text = path.read_text()
        if text.count("specify") != 2:
            raise EgrisError(f"{where}: {path} holds no single specify block")
        block = text[text.index("specify"):text.rindex("endspecify")]
        counts[cell] = len(_PATH.findall(block))
        if not counts[cell]:
            raise EgrisError(f"{where}: {path} holds no specify path")
    return counts


def expected_arcs(kit, cell, paths_of):
    """The closed ring's cell arcs, one a specify path of each instance, and its net arcs, one from each
    driver to each load, the enable port among the drivers."""
    instances = ring.structure(kit, cell)
    cells = sum(paths_of[item["cell"]] for item in instances)
    drivers, loads = {ring.ENABLE_NET: 1}, {}
    for item in instances:
        outputs = decks.outputs(kit, item["cell"])
        for pin, net in ring.verilog_nets(item).items():
            if net.startswith("1'b"):
                continue
            side = drivers if pin in outputs else loads
            side[net] = side.get(net, 0) + 1
    nets = sum(count * loads.get(net, 0) for net, count in drivers.items())
    return cells, nets


def extrapolated_note(corner, temperature):
    """The header comment of an SDF file written at a corner outside the characterised temperatures, which
    the Liberty file of that corner marks egris_extrapolated, or None inside them."""
    low, high = liberty.TEMPERATURE_RANGE
    if low <= temperature <= high:
        return None
    return (f"// egris_extrapolated: {corner} at {temperature:g} C lies outside the {low:g} to {high:g} C "
            "of the characterisation")


# one ring

def write_ring(cell, corner, library=None, models=None, timeout=TIMEOUT):
    """build/ring/CELL/CORNER.sdf of the all-selected ring, written by OpenSTA from the cut copy and read
    back with the closed ring. A failure leaves no SDF."""
    where = f"{cell} {corner} ring SDF"
    path = sdf_path(cell, corner)
    path.unlink(missing_ok=True)
    kit = kit_stage.load_kit(corner)
    library = Path(library or liberty.merged_path(corner))
    if not library.is_file():
        raise EgrisError(f"{where}: {library}: not found; run make lib first")
    instances = ring.structure(kit, cell)
    closing = instances[0]["cell"]
    parts = sorted({item["cell"] for item in instances})
    models = models or {part: model_path(part) for part in parts}
    paths_of = model_paths({part: models[part] for part in parts}, where)
    driver, load = ring.loop_ends(kit, cell)
    loop_pin = load.split("/")[1]

    folder = paths.BUILD / "runs" / f"sdf-{cell}-{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    closed_netlist, open_netlist = netlist_path(cell, corner), netlist_path(cell, corner, cut=True)
    paths.write_atomic(closed_netlist, ring.verilog_text(kit, cell))
    paths.write_atomic(open_netlist, ring.verilog_text(kit, cell, cut=True))
    capacitance = liberty.read_tables(library, closing)["capacitance"][loop_pin]

    written = folder / "open.sdf"
    environment = {
        "EGRIS_LIBERTY": str(library),
        "EGRIS_NETLIST": str(open_netlist),
        "EGRIS_TOP": ring.module_name(cell),
        "EGRIS_HELD_ARCS": " ".join(" ".join(arc) for arc in ring.held_arcs(kit, cell)),
        "EGRIS_FEEDBACK": ring.FEEDBACK_PORT,
        "EGRIS_LOOP": ring.LOOP_NET,
        "EGRIS_LOOP_DRIVER": driver,
        "EGRIS_LOAD_RISE": repr(capacitance["rise"]),
        "EGRIS_LOAD_FALL": repr(capacitance["fall"]),
        "EGRIS_DIGITS": str(DIGITS),
        "EGRIS_SDF": str(written),
    }
    runs = []

    def measure(slew):
        log = folder / f"write_{len(runs) + 1}.log"
        text = run_sta(WRITE_SCRIPT, dict(environment, EGRIS_SLEW_RISE=repr(slew[0]), EGRIS_SLEW_FALL=repr(slew[1])),
                       where, log, timeout)
        runs.append(parse_slew(text, f"{where}, log {log}"))
        return runs[-1]

    given, found = settle_slew(measure, where=where)

    closed = closed_sdf(written.read_text(), ring.FEEDBACK_PORT, ring.LOOP_NET, driver, load, where)
    note = extrapolated_note(corner, kit["header"]["operating_conditions"]["temperature"])
    if note:
        closed = f"{note}\n{closed}"
    candidate = folder / "closed.sdf"
    candidate.write_text(closed)
    counts = read_back(library, closed_netlist, ring.module_name(cell), candidate, expected_arcs(kit, cell, paths_of),
                       where, folder / "read.log", timeout)
    paths.write_atomic(path, closed)
    return {"cell": cell, "corner": corner, "path": path, "netlist": closed_netlist, "given": given,
            "found": found, "runs": len(runs), "counts": counts}


def read_back(library, netlist, top, sdf, expected, where, log, timeout=TIMEOUT):
    """OpenSTA reads the SDF onto the netlist; every arc that the netlist holds must be annotated."""
    text = run_sta(READ_SCRIPT, {"EGRIS_LIBERTY": str(library), "EGRIS_NETLIST": str(netlist), "EGRIS_TOP": top,
                                 "EGRIS_SDF": str(sdf)}, where, log, timeout)
    rows, totals = parse_annotated(text, f"{where}, log {log}")
    cells, nets = expected
    found_cells = rows["cell arcs"][0]
    found_nets = totals[0] - found_cells
    if (found_cells, found_nets) != (cells, nets):
        raise EgrisError(f"{where}: OpenSTA found {found_cells} cell arcs and {found_nets} net arcs, "
                         f"the netlist holds {cells} and {nets}; log {log}")
    if totals[1] < cells + nets:
        raise EgrisError(f"{where}: {totals[1]} of the netlist's {cells + nets} arcs are annotated; log {log}")
    return {"cell_arcs": rows["cell arcs"][1], "net_arcs": totals[1] - rows["cell arcs"][1], "total": totals[1]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egris.sdf",
                                     description="write the SDF of every stored ring run with OpenSTA and read it back")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--corners", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        found = ring.stored(arguments.cells, arguments.corners)
    except EgrisError as error:
        print(f"egris sdf: error: {error}", file=sys.stderr)
        return 2
    failed = 0
    for run in found:
        cell, corner = run.parent.name, run.stem
        try:
            result = write_ring(cell, corner)
        except EgrisError as error:
            print(f"egris sdf: error: {error}", file=sys.stderr)
            failed += 1
            continue
        rise, fall = result["found"]
        last = result["given"][-1]
        change = max(abs(rise - last[0]), abs(fall - last[1]))
        counts = result["counts"]
        print(f"egris sdf: {paths.relative(result['path'])}: {result['runs']} OpenSTA runs, loop slew {rise:.3f} ps "
              f"rising and {fall:.3f} ps falling, {change:.4f} ps from the run before; {counts['total']} arcs "
              f"annotated ({counts['cell_arcs']} cell, {counts['net_arcs']} net)")
    print(f"egris sdf: {len(found) - failed} of {len(found)} ring runs written and read back")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
