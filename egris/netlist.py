import json
import re
import shutil
import subprocess
from pathlib import Path

from . import config, paths
from .errors import EgrisError
from .kit import cdl_subckts, read_text

MODEL_PREFIX = "sky130_fd_pr__"

# layout-only parameters, which a converted netlist drops, and the stress parameters,
# which it keeps but the kit SPICE does not carry
LAYOUT_ONLY = ("topography", "area", "perim")
STRESS = ("sa", "sb", "sd")
CDL_DROPPED = STRESS + LAYOUT_ONLY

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

# a cell taken from the CDL is matched against the CDL's own M lines, read by Netgen as
# transistors, so the netlist is read back as M lines of the same device classes; the
# layout-only parameters are dropped on both sides, and w, l, m, mult and the stress
# parameters, which the models read, must agree exactly
SETUP_CDL = f"""\
permute default
property default
property parallel none
foreach circuit {{-circuit1 -circuit2}} {{
    foreach device [cells list -all $circuit] {{
        if {{[string match *fet_* $device]}} {{
            property "$circuit $device" delete {' '.join(LAYOUT_ONLY)}
            property "$circuit $device" tolerance {' '.join(f'{{{key} 0}}' for key in ('w', 'l', 'm', 'mult') + STRESS)}
            property "$circuit $device" parallel enable
            property "$circuit $device" parallel {{l critical}} {{w critical}}
        }}
    }}
}}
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


def cdl_as_calls(lines, cell, where, keep=()):
    """The CDL's M lines as calls of the model subcircuits, with the parameters of `keep`
    kept beside m, w and l in the CDL's order."""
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
        if parameters.get("mult", "1") != "1":
            raise EgrisError(f"{where}: {cell} {name} has mult other than 1")
        for key in CDL_DROPPED + ("mult",):
            if key not in keep:
                parameters.pop(key, None)
        unknown = sorted(set(parameters) - {"m", "w", "l"} - set(keep))
        if unknown or "w" not in parameters or "l" not in parameters:
            raise EgrisError(f"{where}: {cell} {name} needs w and l and no other parameter than m ({' '.join(unknown)})")
        if not model.startswith(MODEL_PREFIX):
            model = MODEL_PREFIX + model
        values = " ".join(f"{key}={number}" for key, number in parameters.items())
        out.append(f"X{name} {' '.join(nets)} {model} {values}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def cdl_text(lines, cell):
    """The kit's CDL block as it stands, with its continuation lines joined."""
    return "\n".join(lines) + f"\n.ENDS {cell}\n"


def calls_as_devices(text, cell, where):
    """Netgen's reading of a converted netlist: each subcircuit call back as an M line of the
    CDL's device class, so that both sides are transistors of the same classes."""
    out = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            out.append(line)
            continue
        if not fields[0].upper().startswith("X") or len(fields) < 6 or not fields[5].startswith(MODEL_PREFIX):
            raise EgrisError(f"{where}: {cell} has a line that is not a transistor call: {line!r}")
        out.append(" ".join(["M" + fields[0][1:], *fields[1:5], fields[5][len(MODEL_PREFIX):], *fields[6:]]))
    return "\n".join(out) + "\n"


def ports(header):
    return header.split()[2:]


def check_match(run_dir, cell, result, log, report):
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0 or not text:
        raise EgrisError(f"netgen stopped on {cell} (exit {result.returncode}); see {run_dir / 'netgen.out'}")
    lines = text.splitlines()
    final = [index for index, line in enumerate(lines) if line.startswith("Final result")]
    verdict = lines[final[-1]].strip() if final else ""
    if not final or not PASS_LINE.match(verdict) or any(word in text.lower() for word in FAIL_TEXT):
        # netgen puts "Property errors were found." on the line after the final result
        summary = " ".join(line.strip() for line in lines[final[-1]:final[-1] + 2]) if final else "no final result"
        raise EgrisError(f"netlist {cell} does not match the kit CDL ({summary}); see {log}")
    try:
        top = json.loads(report.read_text())[-1]
    except (OSError, ValueError, IndexError, KeyError) as error:
        raise EgrisError(f"netgen report for {cell} is unreadable ({error}); see {log}") from None
    if (top.get("name") != [cell, cell] or top.get("badnets") or top.get("badelements")
            or top.get("properties") or "pins" not in top or sorted(top["pins"][0]) != sorted(top["pins"][1])):
        raise EgrisError(f"netlist {cell} does not match the kit CDL; see {log}")


def run_netgen(cell, build_dir, ours, reference, setup):
    netgen = shutil.which("netgen")
    if netgen is None:
        raise EgrisError(f"netlist {cell}: netgen is not on PATH, so the netlist cannot be matched")
    # stale results must not pass for this run
    run_dir = build_dir / "netgen" / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    log, report = run_dir / "lvs.log", run_dir / "lvs.json"
    for stale in (log, report):
        stale.unlink(missing_ok=True)
    (run_dir / "netlist.spice").write_text(ours)
    (run_dir / "kit_cdl.spice").write_text(reference)
    (run_dir / "setup.tcl").write_text(setup)

    command = [netgen, "-batch", "lvs", f"netlist.spice {cell}", f"kit_cdl.spice {cell}",
               "setup.tcl", log.name, "-json"]
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    except OSError as error:
        raise EgrisError(f"netgen could not start for {cell} ({error})") from None
    (run_dir / "netgen.out").write_text(result.stdout + result.stderr)
    check_match(run_dir, cell, result, log, report)


def build_netlist(cell, spice_path=None, cdl_path=None, build_dir=None):
    entry = config.cell(cell)
    source = entry.get("netlist", "spice")
    if source not in ("spice", "cdl"):
        raise EgrisError(f"cell {cell}: cells.toml names netlist {source!r}, not spice or cdl")

    spice_path = Path(spice_path or paths.kit_spice())
    cdl_path = Path(cdl_path or paths.kit_cdl())
    build_dir = Path(build_dir or paths.BUILD)
    cdl = cdl_subckts(read_text(cdl_path), cdl_path)
    if cell not in cdl:
        raise EgrisError(f"{cdl_path}: no .SUBCKT {cell}")

    if source == "cdl":
        # the kit SPICE of this cell cannot be simulated, so the CDL is converted and
        # matched against the CDL's own transistors
        subckt = cdl_as_calls(cdl[cell], cell, cdl_path, keep=STRESS + ("mult",))
        run_netgen(cell, build_dir, calls_as_devices(subckt, cell, "converted netlist"),
                   cdl_text(cdl[cell], cell), SETUP_CDL)
    else:
        subckt = spice_subckt(read_text(spice_path), cell, spice_path)
        if ports(subckt.splitlines()[0]) != ports(cdl[cell][0]):
            raise EgrisError(f"netlist {cell}: port order {ports(subckt.splitlines()[0])} in {spice_path} "
                             f"differs from {ports(cdl[cell][0])} in {cdl_path}")
        run_netgen(cell, build_dir, subckt, cdl_as_calls(cdl[cell], cell, cdl_path), SETUP)

    out = build_dir / "netlists" / f"{cell}.spice"
    paths.write_atomic(out, subckt)
    return out
