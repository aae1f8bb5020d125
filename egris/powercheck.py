import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import config, decks, kit as kit_stage, paths, sessions
from .errors import EgrisError

BOUND = 0.05
SETTLE_PERIODS = 1
MEASURE_PERIODS = 4
SETTLE_SHARE = 1e-3

# the toggled input rises a quarter period in and falls at three quarters, so the window
# edges at whole periods fall where the cell is quiet
DELAY_SHARE = 0.25

SCRIPT = paths.ROOT / "tcl" / "power_check.tcl"

CHECKS = {
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": {
        "netlist": paths.ROOT / "tests" / "cases" / "power_isobufsrc_1.v",
        "top": "power_isobufsrc_1",
        "instance": "u1",
        "toggle": "A",
        "held_low": ["SLEEP"],
    },
}

COLUMNS = ["Internal", "Switching", "Leakage", "Total"]
PARTS = ["internal", "switching", "leakage", "total"]

_STA_ERROR = re.compile(r"\b(error|warning)\b", re.I)


def setup(cell):
    if cell not in CHECKS:
        raise EgrisError(f"{cell}: no power check is set up for this cell (known: {', '.join(CHECKS)})")
    return CHECKS[cell]


def positive(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EgrisError(f"power check: {name} must be a positive number, not {value!r}")
    return float(value)


# opensta

def parse_sta(text, instance, where):
    """Power parts of one instance from report_power -instances, in watts."""
    for line in text.splitlines():
        if _STA_ERROR.search(line):
            raise EgrisError(f"{where}: OpenSTA printed {line.strip()!r}")
    lines = text.splitlines()
    header = [number for number, line in enumerate(lines) if line.split() == COLUMNS]
    if len(header) != 1:
        raise EgrisError(f"{where}: no power report header ({' '.join(COLUMNS)}) in the OpenSTA output")
    rows = [line.split() for line in lines[header[0] + 1:] if line.split()[-1:] == [instance]]
    if len(rows) != 1:
        raise EgrisError(f"{where}: expected one power row for instance {instance}, found {len(rows)}")
    fields = rows[0][:-1]
    if len(fields) != len(PARTS):
        raise EgrisError(f"{where}: unparsed power row {' '.join(rows[0])!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise EgrisError(f"{where}: unparsed power row {' '.join(rows[0])!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise EgrisError(f"{where}: power row {' '.join(rows[0])!r} is not finite")
    parts = dict(zip(PARTS, values))
    if parts["switching"] < 0 or parts["leakage"] < 0 or parts["total"] <= 0:
        raise EgrisError(f"{where}: power row {' '.join(rows[0])!r} has a negative part or no total")
    # six significant digits per column
    if abs(sum(values[:3]) - parts["total"]) > 1e-5 * abs(parts["total"]):
        raise EgrisError(f"{where}: the parts of {' '.join(rows[0])!r} do not add up to the total")
    return parts


def opensta_power(corner, cell, lib_path, load_pf, slew_ns, period_ns):
    check_setup = setup(cell)
    if shutil.which("sta") is None:
        raise EgrisError("OpenSTA (sta) is not on PATH")
    kit = kit_stage.load_kit(corner)
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise EgrisError(f"{lib_path}: Liberty file not found")
    where = f"{cell} at {corner} in {lib_path}"
    environment = dict(os.environ,
                       EGRIS_LIBERTY=str(lib_path),
                       EGRIS_NETLIST=str(check_setup["netlist"]),
                       EGRIS_TOP=check_setup["top"],
                       EGRIS_INSTANCE=check_setup["instance"],
                       EGRIS_TOGGLE=check_setup["toggle"],
                       EGRIS_HELD_LOW=" ".join(check_setup["held_low"]),
                       EGRIS_OUTPUT=output_of(kit, cell),
                       EGRIS_SLEW=repr(positive(slew_ns, "slew")),
                       EGRIS_LOAD=repr(positive(load_pf, "load")),
                       EGRIS_DENSITY=repr(2.0 / positive(period_ns, "period")))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                         text=True, env=environment)
    text = run.stdout + run.stderr
    if run.returncode != 0:
        raise EgrisError(f"{where}: OpenSTA exited with {run.returncode}: {text.strip()[-400:]}")
    return parse_sta(text, check_setup["instance"], where), text


# ngspice

def output_of(kit, cell):
    if cell not in kit["cells"]:
        raise EgrisError(f"{cell}: not in the kit facts of {kit['corner']}")
    outputs = decks.outputs(kit, cell)
    if len(outputs) != 1:
        raise EgrisError(f"{cell}: one output expected, found {outputs}")
    return outputs[0]


def render(kit, corner, cell, load_pf, slew_ns, period_ns):
    check_setup = setup(cell)
    output = output_of(kit, cell)
    netlist = paths.BUILD / "netlists" / f"{cell}.spice"
    if not netlist.is_file():
        raise EgrisError(f"{netlist}: no netlist; run egris netlist --cell {cell} first")
    pins = decks.inputs(kit, cell)
    for pin in [check_setup["toggle"], *check_setup["held_low"]]:
        if pin not in pins:
            raise EgrisError(f"{cell}: no input {pin} at {corner['name']}")

    period = positive(period_ns, "period") * 1e-9
    slew = positive(slew_ns, "slew") * 1e-9
    rise = slew * decks.ramp_per_slew(kit, "rise")
    fall = slew * decks.ramp_per_slew(kit, "fall")
    if (rise + fall) / 2 >= DELAY_SHARE * period:
        raise EgrisError(f"{cell}: a {period_ns} ns period is too short for a {slew_ns} ns slew")
    # 50% crossings half a period apart
    width = period / 2 - (rise + fall) / 2
    start = SETTLE_PERIODS * period
    stop = start + MEASURE_PERIODS * period
    step = min(min(rise, fall) / 10, period / 400)

    supplies = decks.supplies(kit, cell)
    context = {
        "cell": cell,
        "corner": corner["name"],
        "model_library": str(paths.model_library()),
        "process": corner["process"],
        "temp": decks.number(corner["temp"]),
        "netlist": str(netlist),
        "gmin": decks.number(decks.GMIN),
        "supplies": [{"name": s["name"], "volts": decks.number(s["volts"])} for s in supplies],
        "drawing": [{"name": s["name"], "volts": decks.number(s["volts"])} for s in supplies if s["volts"] > 0],
        "toggle": check_setup["toggle"],
        "held_low": check_setup["held_low"],
        "high": decks.number(decks.rail(kit, cell, check_setup["toggle"])),
        "delay": decks.number(DELAY_SHARE * period),
        "rise": decks.number(rise),
        "fall": decks.number(fall),
        "width": decks.number(width),
        "period": decks.number(period),
        "ports": [name for name, _ in kit["cells"][cell]["ports"]],
        "output": output,
        "load": decks.number(positive(load_pf, "load") * 1e-12),
        "step": decks.number(step),
        "start": decks.number(start),
        "stop": decks.number(stop),
    }
    return decks.TEMPLATES.get_template("power.sp.j2").render(**context), netlist


def parse_spice(text, rail, where, log_path):
    """Mean supply power in watts from a power-check log, after the output checks."""
    values = None
    ended = False
    for line in text.splitlines():
        if line.startswith("EGRIS "):
            fields = line.split()
            if fields[1] == "end":
                ended = True
            elif fields[1] == "power" and values is None:
                try:
                    values = [float(field) for field in fields[2:]]
                except ValueError:
                    raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}") from None
                if len(values) != 4 or not all(math.isfinite(value) for value in values):
                    raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}")
            else:
                raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}")
        elif sessions.ERROR.search(line):
            raise EgrisError(f"{where}: ngspice printed {line.strip()!r}; log {log_path}")
    if values is None or not ended:
        raise EgrisError(f"{where}: ngspice printed no power figure; log {log_path}")
    mean, v_start, v_stop, v_high = values
    if abs(v_start) > SETTLE_SHARE * rail or abs(v_stop) > SETTLE_SHARE * rail:
        raise EgrisError(f"{where}: the output is not low at the window edges ({v_start:g} V, {v_stop:g} V); "
                         f"log {log_path}")
    # the falling edge kicks the output above its rail through the gate-drain capacitance
    if v_high < (1 - SETTLE_SHARE) * rail:
        raise EgrisError(f"{where}: the output reached only {v_high:g} V of its {rail:g} V rail; log {log_path}")
    if mean <= 0:
        raise EgrisError(f"{where}: mean supply power {mean:g} W is not positive; log {log_path}")
    return mean


def spice_power(corner_name, cell, load_pf, slew_ns, period_ns):
    corner = config.corner(corner_name)
    kit = kit_stage.load_kit(corner_name)
    deck, _ = render(kit, corner, cell, load_pf, slew_ns, period_ns)
    where = f"{cell} at {corner_name}, power check"
    workdir = paths.BUILD / "runs" / f"powercheck-{os.getpid()}"
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / "power.sp"
    log_path = workdir / "power.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        run = sessions.batch(workdir, deck_path.name, log)
    if run.returncode != 0:
        raise EgrisError(f"{where}: ngspice exited with {run.returncode}; log {log_path}")
    rail = decks.rail(kit, cell, output_of(kit, cell))
    return parse_spice(log_path.read_text(errors="replace"), rail, where, log_path), log_path


# comparison

def compare(opensta_total, spice_mean, bound=BOUND):
    if not spice_mean > 0:
        raise EgrisError(f"power check: ngspice mean power {spice_mean!r} is not positive")
    error = (opensta_total - spice_mean) / spice_mean
    return error, abs(error) <= bound


def check(corner, cell, lib_path, load_pf, slew_ns, period_ns):
    sta_parts, _ = opensta_power(corner, cell, lib_path, load_pf, slew_ns, period_ns)
    spice_mean, log_path = spice_power(corner, cell, load_pf, slew_ns, period_ns)
    error, passed = compare(sta_parts["total"], spice_mean)
    return {
        "corner": corner,
        "cell": cell,
        "lib": str(lib_path),
        "load_pf": load_pf,
        "slew_ns": slew_ns,
        "period_ns": period_ns,
        "opensta": sta_parts,
        "ngspice": spice_mean,
        "error": error,
        "bound": BOUND,
        "pass": passed,
        "log": str(log_path),
    }


# report

def markdown(result, command):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    check_setup = CHECKS[result["cell"]]
    held = ", ".join(check_setup["held_low"])
    parts = result["opensta"]
    micro = 1e6
    lines = [
        "# Power check of the written Liberty", "",
        f"OpenSTA's total power for one {result['cell']} instance, read from {result['lib']}, is compared with "
        f"the mean supply power of an ngspice run of the same cell at {result['corner']}. "
        f"{check_setup['toggle']} toggles once each way per period with {held} held at 0, so every "
        f"{check_setup['toggle']} edge switches the output.", "",
        "OpenSTA weights each input-pin internal_power group by the probability of its `when`. An input group "
        f"whose `when` is false while {held} is held at 0 therefore adds nothing, and the output table carries "
        f"the whole energy of each {check_setup['toggle']} edge. "
        "The low input is held with set_case_analysis and with a power activity of no transitions at duty 0, "
        "because OpenSTA's power analysis does not take the case value into account. "
        f"The ngspice deck drives {check_setup['toggle']} as a periodic ramp of the same 20 to 80% slew and "
        f"averages V times I over every supply with a voltage, across {MEASURE_PERIODS} periods after "
        f"{SETTLE_PERIODS} settling period.", "",
        "| Point | Value |",
        "| --- | --- |",
        f"| load on the output | {result['load_pf']:g} pF |",
        f"| input slew (20 to 80%) | {result['slew_ns']:g} ns |",
        f"| period | {result['period_ns']:g} ns |",
        f"| transition density | {2 / result['period_ns']:g} per ns |",
        "",
        "| Figure | Power (µW) |",
        "| --- | --- |",
        f"| OpenSTA internal | {parts['internal'] * micro:.4f} |",
        f"| OpenSTA switching | {parts['switching'] * micro:.4f} |",
        f"| OpenSTA leakage | {parts['leakage'] * micro:.6f} |",
        f"| OpenSTA total | {parts['total'] * micro:.4f} |",
        f"| ngspice mean supply power | {result['ngspice'] * micro:.4f} |",
        "",
        f"The error of OpenSTA against ngspice is {result['error'] * 100:+.2f}%, against a bound of "
        f"{result['bound'] * 100:g}%, so the check {'passes' if result['pass'] else 'misses'}.", "",
        f"Run: `{command}` at {paths.revision()}, {stamp}. The ngspice log was {paths.relative(result['log'])}.", "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egris.powercheck",
                                     description="compare OpenSTA's power of one switching cell with ngspice")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--report")
    parser.add_argument("--load", type=float, default=0.005, help="pF")
    parser.add_argument("--slew", type=float, default=0.1, help="ns")
    parser.add_argument("--period", type=float, default=4.0, help="ns")
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m egris.powercheck", *(argv if argv is not None else sys.argv[1:])])
    try:
        config.corner(arguments.corner)
        result = check(arguments.corner, arguments.cell, arguments.lib, arguments.load, arguments.slew,
                       arguments.period)
    except EgrisError as error:
        print(f"egris power check: error: {error}", file=sys.stderr)
        return 2
    print(f"egris power check: OpenSTA {result['opensta']['total']:.6e} W, ngspice {result['ngspice']:.6e} W, "
          f"error {result['error'] * 100:+.2f}%, {'pass' if result['pass'] else 'MISS'}")
    if arguments.report:
        paths.write_atomic(arguments.report, markdown(result, command))
    return 0 if result["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
