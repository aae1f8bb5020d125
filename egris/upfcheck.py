import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import config, paths
from .errors import EgrisError

SCRIPT = paths.ROOT / "tcl" / "upf_check.tcl"
NETLIST = paths.ROOT / "tcl" / "upf_check.v"
UPF = paths.ROOT / "tcl" / "upf_check.upf"
TOP = "upf_top"
TIMEOUT = 60

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ENABLE = "iso_en"
LOW_DOMAIN = "PD_LOW"

# each role is found by the design pin that drives the inserted cell
ROLES = {
    "clamp-0 isolation": {
        "source": "u_clamp0/u_inv/Y",
        "master": "sky130_fd_sc_hd__lpflow_isobufsrc_1",
        "domain": "PD_CLAMP0",
        "library": "corner",
        "drivers": ["u_clamp0/u_inv/Y", ENABLE],
    },
    "clamp-1 isolation": {
        "source": "u_clamp1/u_nand/Y",
        "master": "sky130_fd_sc_hd__lpflow_inputiso1p_1",
        "domain": "PD_CLAMP1",
        "library": "corner",
        "drivers": ["u_clamp1/u_nand/Y", ENABLE],
    },
    "level shifter": {
        "source": "u_low/u_inv/Y",
        "master": SHIFTER,
        "domain": "PD_CLAMP1",
        "library": "pair",
        "drivers": ["u_low/u_inv/Y"],
    },
}

_MESSAGE = re.compile(r"\b(errors?|warnings?)\b", re.I)
_INFO = re.compile(r"^\[INFO [A-Z]+-\d+\] ")
_NAME = re.compile(r"^[^\s,]+$")


# openroad output

def parse(text, where):
    """Domains and inserted instances from the output of tcl/upf_check.tcl."""
    lines = text.splitlines()
    for line in lines:
        message = _MESSAGE.search(line)
        if message:
            kind = "an error" if message.group(1).lower().startswith("error") else "a warning"
            if "UPF-" in line:
                kind = f"a UPF {kind.split()[-1]}"
            raise EgrisError(f"{where}: OpenROAD printed {kind}: {line.strip()!r}")

    domains = {}
    inserted = {}
    end = None
    for line in lines:
        if not line.strip() or _INFO.match(line):
            continue
        fields = line.split()
        if fields[0] != "EGRIS" or len(fields) < 2 or end is not None:
            raise EgrisError(f"{where}: unparsed line {line!r}")
        kind, values = fields[1], fields[2:]
        if kind == "domain" and len(values) == 2 and values[0] not in domains:
            try:
                volts = float(values[1])
            except ValueError:
                volts = math.nan
            if not math.isfinite(volts):
                raise EgrisError(f"{where}: unparsed line {line!r}")
            domains[values[0]] = volts
        elif kind == "inserted" and len(values) == 4 and all(_NAME.match(value) for value in values):
            name, master, library, domain = values
            if name in inserted:
                raise EgrisError(f"{where}: instance {name} is reported twice")
            inserted[name] = {"instance": name, "master": master, "library": library, "domain": domain,
                              "inputs": {}}
        elif kind == "input" and len(values) == 3 and values[0] in inserted:
            name, pin, drivers = values
            if pin in inserted[name]["inputs"]:
                raise EgrisError(f"{where}: pin {pin} of {name} is reported twice")
            inserted[name]["inputs"][pin] = drivers.split(",")
        elif kind == "end" and len(values) == 1 and values[0].isdigit():
            end = int(values[0])
        else:
            raise EgrisError(f"{where}: unparsed line {line!r}")

    if end is None:
        raise EgrisError(f"{where}: the OpenROAD output has no end line, so it is cut short")
    if end != len(inserted):
        raise EgrisError(f"{where}: OpenROAD counted {end} inserted instances and reported {len(inserted)}")
    if not domains:
        raise EgrisError(f"{where}: OpenROAD reported no power domain")
    return domains, list(inserted.values())


def judge(domains, inserted, corner, pair, where):
    """The inserted instance of each role, or an error that lists every miss."""
    libraries = {"corner": f"egris__{corner}", "pair": f"egris__{pair['name']}"}
    misses = []
    found = {}
    for role, expected in ROLES.items():
        matches = [record for record in inserted
                   if any(expected["source"] in drivers for drivers in record["inputs"].values())]
        if len(matches) != 1:
            misses.append(f"{len(matches)} {role} cells inserted after {expected['source']}, not 1")
            continue
        record = found[role] = matches[0]
        described = f"{role} {record['instance']}"
        if record["master"] != expected["master"]:
            misses.append(f"{described} is {record['master']}, not {expected['master']}")
        if record["domain"] != expected["domain"]:
            misses.append(f"{described} is in {record['domain']}, not {expected['domain']}")
        if record["library"] != libraries[expected["library"]]:
            misses.append(f"{described} is bound to {record['library']}, not {libraries[expected['library']]}")
        drivers = sorted(driver for names in record["inputs"].values() for driver in names)
        if drivers != sorted(expected["drivers"]):
            misses.append(f"{described} is driven by {', '.join(drivers)}, not {', '.join(expected['drivers'])}")

    roles = {record["instance"] for record in found.values()}
    for record in inserted:
        if record["instance"] not in roles:
            misses.append(f"unexpected insertion {record['instance']} ({record['master']})")

    low = pair["supplies"]["LOWLVPWR"]
    shifted_to = ROLES["level shifter"]["domain"]
    missing = [domain for domain in (LOW_DOMAIN, shifted_to) if domain not in domains]
    if missing:
        misses.append(f"no power domain {', '.join(missing)}")
    else:
        if abs(domains[LOW_DOMAIN] - low) > 1e-3:
            misses.append(f"{LOW_DOMAIN} is at {domains[LOW_DOMAIN]:g} V, not the pair's LOWLVPWR of {low:g} V")
        if domains[shifted_to] <= domains[LOW_DOMAIN]:
            misses.append(f"{shifted_to} at {domains[shifted_to]:g} V is not above {LOW_DOMAIN}")

    if misses:
        raise EgrisError(f"{where}: " + "; ".join(misses))
    return found


# run

def inputs(corner, pair):
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise EgrisError("FLOW_HOME is not set, so the sky130hd platform's LEF cannot be found")
    platform = Path(flow) / "platforms" / "sky130hd" / "lef"
    files = {
        "EGRIS_TECH_LEF": platform / "sky130_fd_sc_hd.tlef",
        "EGRIS_CELL_LEF": platform / "sky130_fd_sc_hd_merged.lef",
        "EGRIS_NETLIST": NETLIST,
        "EGRIS_UPF": UPF,
    }
    # openroad binds a master to the first library that holds the cell, so the pair's library,
    # whose shifter was characterised with LOWLVPWR below VPWR, is read first
    libraries = [paths.BUILD / "lib" / f"egris__{pair['name']}.lib", paths.BUILD / "lib" / f"egris__{corner}.lib"]
    for path in [SCRIPT, *files.values(), *libraries]:
        if not Path(path).is_file():
            raise EgrisError(f"{path}: not found" + ("; run make ci first" if path in libraries else ""))
    return dict({name: str(path) for name, path in files.items()}, EGRIS_LIBERTY=" ".join(map(str, libraries)))


def run(corner, pair_name, timeout=TIMEOUT):
    if "supplies" in config.corner(corner):
        raise EgrisError(f"{corner} is a supply pair, not a kit corner")
    pair = config.corner(pair_name)
    if "LOWLVPWR" not in pair.get("supplies", {}) or SHIFTER not in pair["cells"]:
        raise EgrisError(f"{pair_name} is not a supply pair of {SHIFTER} that sets LOWLVPWR")
    if pair["base"] != corner:
        raise EgrisError(f"{pair_name} is a supply pair of {pair['base']}, not of {corner}")
    if shutil.which("openroad") is None:
        raise EgrisError("openroad is not on PATH")

    folder = paths.BUILD / "upf" / corner
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "openroad.log"
    environment = dict(os.environ, **inputs(corner, pair), EGRIS_TOP=TOP,
                       EGRIS_RESULT=str(folder / "inserted.v"))
    where = f"power intent at {corner}"
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                     stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise EgrisError(f"{where}: OpenROAD ran past {timeout} s; log {log_path}") from None
    seconds = time.monotonic() - start
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise EgrisError(f"{where}: OpenROAD exited with {process.returncode}: {text.strip()[-400:]}; log {log_path}")
    domains, inserted = parse(text, f"{where}, log {log_path}")
    found = judge(domains, inserted, corner, pair, f"{where}, log {log_path}")
    return {"corner": corner, "found": found, "seconds": seconds, "log": str(log_path)}


def pair_of(corner, names):
    """The one supply pair among names whose base is the corner."""
    found = [name for name in names if config.corner(name).get("base") == corner]
    if len(found) != 1:
        raise EgrisError(f"{corner}: {len(found)} of the pairs {', '.join(names)} are pairs of it, not 1")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egris.upfcheck",
                                     description="insert the UPF's isolation cells and level shifter with OpenROAD")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--pairs", nargs="+", required=True,
                        help="supply pairs whose libraries hold the shifter, one a corner")
    arguments = parser.parse_args(argv)
    failed = False
    for corner in arguments.corners:
        try:
            result = run(corner, pair_of(corner, arguments.pairs))
        except EgrisError as error:
            print(f"egris upf check: error: {error}", file=sys.stderr)
            failed = True
            continue
        for role, record in result["found"].items():
            print(f"egris upf check: {corner}: {role} {record['instance']} is {record['master']} "
                  f"from {record['library']} in {record['domain']}")
        print(f"egris upf check: {corner}: pass in {result['seconds']:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
