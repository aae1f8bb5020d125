import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import decks, kit as kit_stage, paths, ring, ring_solve, sdf
from .errors import EgrisError

BOUND = 0.10
GOAL = 0.03
# a run takes a fraction of a second; a loop of zero delays never advances time and holds vvp until then
TIMEOUT = 60

# without -gspecify iverilog drops the specify paths and $sdf_annotate, and without -ginterconnect vvp cannot
# place the SDF's interconnect lines
FLAGS = ("-Wall", "-gspecify", "-ginterconnect")

# the testbench stops after this many ngspice periods from the enable, whatever it has counted
LIMIT_PERIODS = 50

# the probe is the cell under test of stage 1
PROBE = "cut1"

TESTBENCH = """`timescale 1ps/1ps
module egris_ring_tb;
  reg en = 1'b0;
  integer rises = 0;
  real first = 0.0;
  real probe_in = 0.0;
  real probe_rise = -1.0;
  real probe_fall = -1.0;

  {module} dut (.{enable}(en));

  initial begin
    $sdf_annotate("{sdf}", dut);
    // the ring starts from its settled state with the enable low, as the deck does
    #1;
    wait ((^{{{nets}}}) !== 1'bx);
    $display("EGRIS settled %0t", $time);
    en = 1'b1;
    #{limit};
    $display("EGRIS stalled %0d", rises);
    $finish(0);
  end

  always @(dut.{node}) if (en) begin
    if (dut.{node} !== 1'b0 && dut.{node} !== 1'b1) begin
      $display("EGRIS unknown %0t", $time);
      $finish(0);
    end
    if (dut.{node} === 1'b1) begin
      rises = rises + 1;
      if (rises == {first_rise}) first = $realtime;
      if (rises == {last_rise}) begin
        $display("EGRIS period %0.3f", ($realtime - first) / {measured});
        $display("EGRIS probe {probe} %0.3f %0.3f", probe_rise, probe_fall);
        $finish(0);
      end
    end
  end

  always @(dut.{probe_input}) probe_in = $realtime;
  always @(dut.{probe_output}) if (en) begin
    if (dut.{probe_output} === 1'b1) probe_rise = $realtime - probe_in;
    if (dut.{probe_output} === 1'b0) probe_fall = $realtime - probe_in;
  end
endmodule
"""

_HELD_WARNING = re.compile(r"^SDF WARNING: .*:(\d+): COND not supported\.$")


def run_folder(cell, corner):
    return paths.BUILD / "runs" / f"icarus-{cell}-{corner}"


# inputs

def ngspice_period(run):
    """The all-selected period of a stored ring run, in ps."""
    configuration = run["configurations"].get(frozenset())
    if configuration is None:
        raise EgrisError(f"{run['path']}: no ngspice period with every stage selected")
    return configuration["period_ps"]


def probe_of(kit, cell):
    """The probe instance, its output pin, and the nets on its data input and output."""
    item = next(item for item in ring.structure(kit, cell) if item["name"] == PROBE)
    output = decks.outputs(kit, item["cell"])[0]
    return item, output, item["nets"][ring.DATA_PIN], item["nets"][output]


def sdf_delays(text, instance, source, target, where):
    """(rise, fall) ps of the IOPATH from source to target in the cell block of an instance, from the max
    fields, which OpenSTA always fills; the run shows whether Icarus took them from the typical field."""
    blocks = re.findall(r"\(INSTANCE\s+([^)\s]+)\)(.*?)(?=\n \(CELL|\n\)\s*$)", text, re.S)
    found = [body for name, body in blocks if name == instance]
    if len(found) != 1:
        raise EgrisError(f"{where}: {len(found)} cell blocks for {instance}")
    paths_found = re.findall(rf"^\s*\(IOPATH {re.escape(source)} {re.escape(target)} (.*)$", found[0], re.M)
    if len(paths_found) != 1:
        raise EgrisError(f"{where}: {len(paths_found)} IOPATHs {source} {target} in {instance}")
    fields = [inner.split(":") for inner in re.findall(r"\(([^()]*)\)", paths_found[0])]
    if not all(len(triple) == 3 and triple[2].isdigit() for triple in fields):
        raise EgrisError(f"{where}: unparsed IOPATH {paths_found[0]!r} in {instance}")
    values = [int(triple[2]) for triple in fields]
    if len(values) == 1:
        values *= 2
    if len(values) != 2:
        raise EgrisError(f"{where}: unparsed IOPATH {paths_found[0]!r} in {instance}")
    return tuple(values)


def specify_delays(text, source, target, where):
    """(rise, fall) ps of the unconditional specify path from source to target in a model."""
    found = re.findall(rf"^\s*\({re.escape(source)} [-+]?=> {re.escape(target)}\) = \((\d+), (\d+)\);", text, re.M)
    if len(found) != 1:
        raise EgrisError(f"{where}: {len(found)} specify paths {source} to {target}")
    return tuple(int(value) for value in found[0])


def held_conditions(text, constants):
    """SDF line numbers of each COND whose IOPATH starts at a pin that the netlist holds constant, by
    instance. Icarus does not annotate COND, so those paths keep their specify values, and they never fire."""
    lines = text.splitlines()
    instance = None
    found = set()
    for number, line in enumerate(lines, 1):
        match = re.match(r"\s*\(INSTANCE\s*([^)\s]*)\)", line)
        if match:
            instance = match.group(1)
        if line.strip().startswith("(COND") and number < len(lines):
            words = lines[number].split()
            if words[:1] == ["(IOPATH"] and len(words) > 1 and (instance, words[1]) in constants:
                found.add(number)
    return found


# run

def testbench(kit, cell, sdf_file, reference_ps):
    instances = ring.structure(kit, cell)
    nets = []
    for item in instances:
        for net in ring.verilog_nets(item).values():
            if not net.startswith("1'b") and net != ring.ENABLE_NET and net not in nets:
                nets.append(net)
    probe, _, probe_input, probe_output = probe_of(kit, cell)
    return TESTBENCH.format(
        module=ring.module_name(cell), enable=ring.ENABLE_NET, sdf=sdf_file,
        nets=", ".join(f"dut.{net}" for net in nets), limit=math.ceil(LIMIT_PERIODS * reference_ps),
        node="in1", first_rise=ring.DISCARDED + 1, last_rise=ring.DISCARDED + ring.MEASURED + 1,
        measured=ring.MEASURED, probe=ring.instance_name(probe), probe_input=probe_input, probe_output=probe_output)


def parse(text, allowed, where):
    """Period, probe delays and the count of SDF messages allowed, from vvp's output; anything else fails."""
    period, probe, settled, held = None, None, False, 0
    for line in text.splitlines():
        if line.startswith("SDF "):
            warning = _HELD_WARNING.match(line)
            if warning and int(warning.group(1)) in allowed:
                held += 1
                continue
            raise EgrisError(f"{where}: Icarus printed {line.strip()!r}")
        fields = line.split()
        try:
            if fields[:2] == ["EGRIS", "settled"] and len(fields) == 3 and not settled:
                settled = True
            elif fields[:2] == ["EGRIS", "period"] and len(fields) == 3 and period is None:
                period = float(fields[2])
            elif fields[:2] == ["EGRIS", "probe"] and len(fields) == 5 and probe is None:
                probe = (fields[2], float(fields[3]), float(fields[4]))
            elif fields[:2] == ["EGRIS", "stalled"]:
                raise EgrisError(f"{where}: the ring stopped after {fields[2:]} rising edges")
            elif fields[:2] == ["EGRIS", "unknown"]:
                raise EgrisError(f"{where}: in1 went unknown at {fields[2:]} ps")
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise EgrisError(f"{where}: unparsed line {line!r}") from None
    if not settled or period is None or probe is None:
        raise EgrisError(f"{where}: Icarus printed no {'settled line' if not settled else 'period or probe'}")
    if not math.isfinite(period) or period <= 0:
        raise EgrisError(f"{where}: the period {period} is not a positive time")
    return period, probe, held


def compare(icarus_ps, ngspice_ps, bound=BOUND):
    if not (isinstance(ngspice_ps, (int, float)) and math.isfinite(ngspice_ps) and ngspice_ps > 0):
        raise EgrisError(f"the ngspice period {ngspice_ps!r} is not a positive time")
    error = (icarus_ps - ngspice_ps) / ngspice_ps
    return error, abs(error) <= bound


def judge_probe(measured, annotated, specified, where):
    """The probe's delays must be the SDF's and not the specify block's."""
    name, rise, fall = measured
    if annotated == specified:
        raise EgrisError(f"{where}: the SDF gives {name} the specify delays {specified}, so the probe cannot "
                         "tell an annotated run from one that ignored the file")
    if (rise, fall) != tuple(float(value) for value in annotated):
        raise EgrisError(f"{where}: {name} ran with {rise:g}/{fall:g} ps, not the SDF's {annotated[0]}/"
                         f"{annotated[1]} ps (specify {specified[0]}/{specified[1]} ps)")


def run_icarus(folder, sources, outputs, where, timeout=TIMEOUT):
    """vvp's output of the compiled sources, which must hold a module path for each of the ring's outputs."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise EgrisError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise EgrisError(f"{where}: {source} not found")
    simulation = folder / "ring.vvp"
    try:
        compiled = subprocess.run(["iverilog", *FLAGS, "-o", str(simulation), *map(str, sources)],
                                  capture_output=True, text=True, timeout=timeout)
        if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
            raise EgrisError(f"{where}: iverilog exited with {compiled.returncode}: "
                             f"{(compiled.stdout + compiled.stderr).strip()[-400:]}")
        if not simulation.is_file():
            raise EgrisError(f"{where}: iverilog wrote no {simulation.name}")
        paths_compiled = simulation.read_text(errors="replace").count(" .modpath ")
        if paths_compiled != outputs:
            raise EgrisError(f"{where}: iverilog compiled {paths_compiled} module paths for the ring's {outputs} "
                             "outputs, so the specify blocks are not simulated")
        ran = subprocess.run(["vvp", "-n", str(simulation), "-sdf-warn"], capture_output=True, text=True,
                             timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        raise EgrisError(f"{where}: Icarus ran past {timeout} s") from None
    text = ran.stdout + ran.stderr
    (folder / "vvp.log").write_text(text)
    if ran.returncode != 0:
        raise EgrisError(f"{where}: vvp exited with {ran.returncode}: {text.strip()[-400:]}")
    return text


def check(cell, corner, models=None, timeout=TIMEOUT):
    """The Icarus period of the all-selected ring with its SDF, against the ngspice period of the same run."""
    where = f"{cell} {corner} Icarus ring"
    run = ring_solve.load(ring.result_path(cell, corner))
    reference = ngspice_period(run)
    kit = kit_stage.load_kit(corner)
    sdf_file, netlist = sdf.sdf_path(cell, corner), sdf.netlist_path(cell, corner)
    for path in (sdf_file, netlist):
        if not path.is_file():
            raise EgrisError(f"{where}: {paths.relative(path)} not found; run make sdf first")
    instances = ring.structure(kit, cell)
    parts = sorted({item["cell"] for item in instances})
    models = models or {part: sdf.model_path(part) for part in parts}

    folder = run_folder(cell, corner)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    bench = folder / "testbench.v"
    bench.write_text(testbench(kit, cell, sdf_file, reference))
    outputs = sum(len(decks.outputs(kit, item["cell"])) for item in instances)
    text = run_icarus(folder, [bench, netlist, *(models[part] for part in parts)], outputs, where, timeout)

    sdf_text = sdf_file.read_text()
    constants = {(ring.instance_name(item), pin) for item in instances
                 for pin, net in ring.verilog_nets(item).items() if net.startswith("1'b")}
    allowed = held_conditions(sdf_text, constants)
    period, measured, held = parse(text, allowed, f"{where}, log {folder / 'vvp.log'}")

    probe, output, _, _ = probe_of(kit, cell)
    annotated = sdf_delays(sdf_text, ring.instance_name(probe), ring.DATA_PIN, output, where)
    specified = specify_delays(Path(models[probe["cell"]]).read_text(), ring.DATA_PIN, output, where)
    judge_probe(measured, annotated, specified, where)

    error, passed = compare(period, reference)
    return {"cell": cell, "corner": corner, "run": run["run"], "icarus_ps": period, "ngspice_ps": reference,
            "error": error, "pass": passed, "probe": measured, "annotated": annotated, "specified": specified,
            "held_conditions": held}


def report(results, failures, path, command):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Icarus ring period against ngspice", "",
             f"Each ring, every stage selected, runs in Icarus under -gspecify -ginterconnect with the SDF that "
             f"OpenSTA wrote for it. The period is the mean of {ring.MEASURED} cycles after {ring.DISCARDED}, from "
             f"the rising edges of in1, and is held to the ngspice period of the same run within "
             f"{BOUND * 100:g}%. The project's goal is {GOAL * 100:g}%.", "",
             "| ring | corner | ngspice (ps) | Icarus (ps) | error | goal | probe xcut1 rise/fall (ps) | specify (ps) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        _, rise, fall = result["probe"]
        lines.append(f"| {result['cell'].removeprefix('sky130_fd_sc_hd__')} | {result['corner']} "
                     f"| {result['ngspice_ps']:.2f} | {result['icarus_ps']:.2f} | {result['error'] * 100:+.2f}% "
                     f"| {'met' if abs(result['error']) <= GOAL else 'missed'} | {rise:g}/{fall:g} "
                     f"| {result['specified'][0]}/{result['specified'][1]} |")
    lines.append("")
    if failures:
        lines += ["Runs that failed:", ""] + [f"- {failure}" for failure in failures] + [""]
    lines += [f"Run: `{command}` at {paths.revision()}, {stamp}.", ""]
    paths.write_atomic(path, "\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egris.icarus",
                                     description="run each stored ring in Icarus with its SDF and compare its period")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m egris.icarus", *(argv if argv is not None else sys.argv[1:])])
    try:
        found = ring.stored(arguments.cells, arguments.corners)
    except EgrisError as error:
        print(f"egris icarus: error: {error}", file=sys.stderr)
        return 2
    results, failures = [], []
    for path in found:
        cell, corner = path.parent.name, path.stem
        try:
            result = check(cell, corner)
        except EgrisError as error:
            print(f"egris icarus: error: {error}", file=sys.stderr)
            failures.append(str(error))
            continue
        results.append(result)
        name, rise, fall = result["probe"]
        print(f"egris icarus: {cell} {corner}: Icarus {result['icarus_ps']:.2f} ps, ngspice "
              f"{result['ngspice_ps']:.2f} ps, error {result['error'] * 100:+.2f}% "
              f"({'pass' if result['pass'] else 'MISS'} at {BOUND * 100:g}%, goal {GOAL * 100:g}% "
              f"{'met' if abs(result['error']) <= GOAL else 'missed'}); probe {name} {rise:g}/{fall:g} ps "
              f"against specify {result['specified'][0]}/{result['specified'][1]} ps")
        if not result["pass"]:
            failures.append(f"{cell} {corner}: error {result['error'] * 100:+.2f}% beyond {BOUND * 100:g}%")
    if arguments.report:
        report(results, failures, arguments.report, command)
    print(f"egris icarus: {len(results)} of {len(found)} rings ran, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
