import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import config, liberty, paths
from .errors import EgrisError

DESIGN = paths.ROOT / "tests" / "cases" / "small_design.v"
TOP = "small_design"
SHIFTER_DESIGN = paths.ROOT / "tests" / "cases" / "shifter_design.v"
SHIFTER_TOP = "shifter_design"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
PREFIX = "sky130_fd_sc_hd__"

# the flow's sky130hd platform keeps the lpflow cells out of synthesis by its DONT_USE_CELLS list, and
# the written Liberty marks nothing dont_use, so the same cells are kept out here by name
LOW_POWER = "lpflow_"

# synth's own generic ABC run ends in scorr, which warns that a combinational network is combinational,
# so synth leaves mapping to the one ABC run below, whose script has no such step
MAP_SCRIPT = """read_liberty -lib {library}
read_verilog -sv {design}
hierarchy -check -top {top}
synth -flatten -noabc -top {top}
abc -script +strash;dch;map -liberty {library} {dont_use}
opt_clean
select -assert-none t:$_*
{excluded}
stat
write_verilog -noattr {mapped}
"""

EQUIV_SCRIPT = """read_verilog -sv {design}
prep -flatten -top {top}
rename {top} gold
design -stash gold
read_verilog {mapped}
{models}
hierarchy -check -top {top}
prep -flatten -top {top}
rename {top} gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
equiv_status -assert
"""

SHIFTER_SCRIPT = """read_liberty -lib {library}
read_verilog -sv {design}
hierarchy -check -top {top}
write_verilog -noattr {written}
"""

_WARNING = re.compile(r"\b(warnings?|errors?)\b", re.I)
_CELL = re.compile(r"^\s*(" + PREFIX + r"\w+)\s+\S+\s*\(", re.M)


def yosys(script, folder, name):
    """Run a Yosys script in folder; any warning or error in its log fails."""
    if shutil.which("yosys") is None:
        raise EgrisError("yosys is not on PATH")
    script_path = folder / f"{name}.ys"
    log_path = folder / f"{name}.log"
    script_path.write_text(script)
    result = subprocess.run(["yosys", "-q", "-l", log_path.name, script_path.name], cwd=folder,
                            capture_output=True, text=True)
    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if result.returncode != 0:
        tail = (result.stderr.strip() or text.strip())[-400:]
        raise EgrisError(f"{folder / name}: yosys exited with {result.returncode}: {tail}; log {log_path}")
    if not text:
        raise EgrisError(f"{folder / name}: yosys wrote no log")
    warned = warnings(text)
    if warned:
        raise EgrisError(f"{folder / name}: yosys printed {warned[0]!r}; log {log_path}")
    return text


def warnings(text):
    return [line.strip() for line in text.splitlines() if _WARNING.search(line)]


def library_cells(path):
    found = re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', Path(path).read_text(), re.M)
    if not found:
        raise EgrisError(f"{path}: no cells")
    return found


def excluded(cells):
    """The library's low-power cells, which synthesis must not use."""
    return sorted(cell for cell in cells if cell.startswith(PREFIX + LOW_POWER))


def mapped_cells(text):
    """Cell types instantiated in a mapped netlist, with their counts."""
    counts = {}
    for name in _CELL.findall(text):
        counts[name] = counts.get(name, 0) + 1
    return counts


def judge_mapped(counts, cells, dont_use, where):
    if not counts:
        raise EgrisError(f"{where}: the mapped netlist holds no library cell")
    unknown = sorted(set(counts) - set(cells))
    if unknown:
        raise EgrisError(f"{where}: the mapped netlist uses {', '.join(unknown)}, which the library lacks")
    used = sorted(set(counts) & set(dont_use))
    if used:
        raise EgrisError(f"{where}: the mapped netlist uses {', '.join(used)}, which synthesis must not use")


def model_path(cell):
    return paths.BUILD / "verilog" / f"{cell}.v"


def check_library(library, folder, models=model_path):
    """Map the small design onto one merged library and prove the mapped netlist equal to its RTL."""
    library = Path(library)
    if not library.is_file():
        raise EgrisError(f"{library}: not found; run make ci first")
    folder.mkdir(parents=True, exist_ok=True)
    cells = library_cells(library)
    dont_use = excluded(cells)
    if not dont_use:
        raise EgrisError(f"{library}: no low-power cell to keep out of synthesis")
    mapped = folder / "mapped.v"
    mapped.unlink(missing_ok=True)
    yosys(MAP_SCRIPT.format(library=library, design=DESIGN, top=TOP, mapped=mapped.name,
                            dont_use=" ".join(f"-dont_use {cell}" for cell in dont_use),
                            excluded="\n".join(f"select -assert-none t:{cell}" for cell in dont_use)),
          folder, "map")
    counts = mapped_cells(mapped.read_text())
    judge_mapped(counts, cells, dont_use, f"{library.name}")
    sources = []
    for cell in sorted(counts):
        path = models(cell)
        if not path.is_file():
            raise EgrisError(f"{path}: no Verilog model of {cell}; run make verilog first")
        # Yosys takes a specify path with a polarity only with -specify
        sources.append(f"read_verilog -specify {path}")
    yosys(EQUIV_SCRIPT.format(design=DESIGN, top=TOP, mapped=mapped.name, models="\n".join(sources)),
          folder, "equiv")
    return counts


def check_shifter(library, folder):
    """A design that names the level shifter reads, elaborates and writes out with the pair's library."""
    library = Path(library)
    if not library.is_file():
        raise EgrisError(f"{library}: not found; run make ci first")
    if SHIFTER not in library_cells(library):
        raise EgrisError(f"{library}: no {SHIFTER}")
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / "written.v"
    written.unlink(missing_ok=True)
    yosys(SHIFTER_SCRIPT.format(library=library, design=SHIFTER_DESIGN, top=SHIFTER_TOP, written=written.name),
          folder, "shifter")
    counts = mapped_cells(written.read_text())
    if counts != {SHIFTER: 1}:
        raise EgrisError(f"{written}: holds {counts or 'no cell'}, not the one {SHIFTER}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egris.yosyscheck",
                                     description="map a small design onto each merged library with Yosys")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--pairs", nargs="+", required=True, help="supply pairs whose libraries hold the level shifter")
    arguments = parser.parse_args(argv)
    failed = False
    for corner in arguments.corners:
        try:
            if "base" in config.corner(corner):
                raise EgrisError(f"{corner} is a supply pair, not a kit corner")
            counts = check_library(liberty.merged_path(corner), paths.BUILD / "yosys" / corner)
        except EgrisError as error:
            print(f"egris check-yosys: error: {error}", file=sys.stderr)
            failed = True
            continue
        used = ", ".join(f"{count} {cell[len(PREFIX):]}" for cell, count in sorted(counts.items()))
        print(f"egris check-yosys: {corner}: {TOP} mapped to {used}, and proved equal to its RTL")
    for pair in arguments.pairs:
        try:
            if "base" not in config.corner(pair):
                raise EgrisError(f"{pair} is not a supply pair")
            check_shifter(liberty.merged_path(pair), paths.BUILD / "yosys" / pair)
            print(f"egris check-yosys: {pair}: {SHIFTER_TOP} names the level shifter and writes out")
        except EgrisError as error:
            print(f"egris check-yosys: error: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
