import json
import re
import shutil
import subprocess
from pathlib import Path

from . import config, paths
from .errors import EgrisError
from .kit import cdl_subckts, read_text

MODEL_PREFIX = "sky130_fd_pr__"

# layout and stress parameters that the kit SPICE does not carry
CDL_DROPPED = ("sa", "sb", "sd", "topography", "area", "perim")

# netgen reads the X lines of both sides as calls of the same placeholder
# cells, so it has to be told that they are transistors with swappable
# source and drain, and which parallel devices it may merge
SETUP = """\
permute default
property default
property parallel none
foreach circuit {-circuit1 -circuit2} {
    foreach device [cells list -all $circuit] {
        if {[string match sky130_fd_pr__* $device]} {
            permute "$circuit $device" 1 3
            property "$circuit $device" parallel enable
            property "$circuit $device" parallel {l critical} {w critical}
        }
    }
}
"""

PASS_LINE = re.compile(r"Final result: Circuits match (uniquely|with \d+ symmetr\w+)\.$")
FAIL_TEXT = ("property errors", "port errors", "do not match", "failed")


def spice_subckt(text, cell, where):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise EgrisError(f"{where}: expected one .subckt {cell}, found {len(starts)}")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return "\n".join(lines[starts[0]:end + 1]) + "\n"
        if re.match(r"\.subckt\b", lines[end], re.I):
            break
    raise EgrisError(f"{where}: .subckt {cell} has no .ends")


def cdl_as_calls(lines, cell, where):
    out = [lines[0]]
    for line in lines[1:]:
        if line.startswith("*"):
            continue
        fields = line.split()
        if not fields[0].upper().startswith("M") or len(fields) < 6:
            raise EgrisError(f"{where}: {cell} has a line that is not a transistor: {line!r}")
        name, nets, model = fields[0], fields[1:5], fields[5]
        parameters = {}
        for field in fields[6:]:
            key, equals, number = field.partition("=")
            if not equals:
                raise EgrisError(f"{where}: {cell} {name} has an unreadable parameter {field!r}")
            parameters[key.lower()] = number
        for key in CDL_DROPPED:
            parameters.pop(key, None)
        if parameters.pop("mult", "1") != "1":
            raise EgrisError(f"{where}: {cell} {name} has mult other than 1")
        unknown = sorted(set(parameters) - {"m", "w", "l"})
        if unknown or "w" not in parameters or "l" not in parameters:
            raise EgrisError(f"{where}: {cell} {name} needs w and l and no other parameter than m ({' '.join(unknown)})")
        if not model.startswith(MODEL_PREFIX):
            model = MODEL_PREFIX + model
        values = " ".join(f"{key}={parameters[key]}" for key in ("m", "w", "l") if key in parameters)
        out.append(f"X{name} {' '.join(nets)} {model} {values}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def ports(header):
    return header.split()[2:]


def check_match(run_dir, cell, result, log, report):
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0 or not text:
        raise EgrisError(f"netgen stopped on {cell} (exit {result.returncode}); see {run_dir / 'netgen.out'}")
    final = [line.strip() for line in text.splitlines() if line.startswith("Final result")]
    if not final or not PASS_LINE.match(final[-1]) or any(word in text.lower() for word in FAIL_TEXT):
        summary = final[-1] if final else "no final result"
        raise EgrisError(f"netlist {cell} does not match the kit CDL ({summary}); see {log}")
    try:
        top = json.loads(report.read_text())[-1]
    except (OSError, ValueError, IndexError, KeyError) as error:
        raise EgrisError(f"netgen report for {cell} is unreadable ({error}); see {log}") from None
    if (top.get("name") != [cell, cell] or top.get("badnets") or top.get("badelements")
            or top.get("properties") or "pins" not in top or sorted(top["pins"][0]) != sorted(top["pins"][1])):
        raise EgrisError(f"netlist {cell} does not match the kit CDL; see {log}")


def build_netlist(cell, spice_path=None, cdl_path=None, build_dir=None):
    entry = config.cell(cell)
    if entry.get("netlist") == "cdl":
        raise EgrisError(f"cell {cell}: cells.toml takes its netlist from the CDL, and the CDL conversion is not built yet")

    spice_path = Path(spice_path or paths.kit_spice())
    cdl_path = Path(cdl_path or paths.kit_cdl())
    build_dir = Path(build_dir or paths.BUILD)
    netgen = shutil.which("netgen")
    if netgen is None:
        raise EgrisError(f"netlist {cell}: netgen is not on PATH, so the netlist cannot be matched")

    subckt = spice_subckt(read_text(spice_path), cell, spice_path)
    cdl = cdl_subckts(read_text(cdl_path), cdl_path)
    if cell not in cdl:
        raise EgrisError(f"{cdl_path}: no .SUBCKT {cell}")
    reference = cdl_as_calls(cdl[cell], cell, cdl_path)
    if ports(subckt.splitlines()[0]) != ports(cdl[cell][0]):
        raise EgrisError(f"netlist {cell}: port order {ports(subckt.splitlines()[0])} in {spice_path} "
                         f"differs from {ports(cdl[cell][0])} in {cdl_path}")

    # stale results must not pass for this run
    run_dir = build_dir / "netgen" / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    log, report = run_dir / "lvs.log", run_dir / "lvs.json"
    for stale in (log, report):
        stale.unlink(missing_ok=True)
    (run_dir / "netlist.spice").write_text(subckt)
    (run_dir / "kit_cdl.spice").write_text(reference)
    (run_dir / "setup.tcl").write_text(SETUP)

    command = [netgen, "-batch", "lvs", f"netlist.spice {cell}", f"kit_cdl.spice {cell}",
               "setup.tcl", log.name, "-json"]
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    except OSError as error:
        raise EgrisError(f"netgen could not start for {cell} ({error})") from None
    (run_dir / "netgen.out").write_text(result.stdout + result.stderr)
    check_match(run_dir, cell, result, log, report)

    out = build_dir / "netlists" / f"{cell}.spice"
    paths.write_atomic(out, subckt)
    return out
