import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "isobufsrc_sleep_sense.patch"
INPUT_LENGTH = ROOT / "tests" / "faults" / "lsbuf_input_length.patch"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
LEVEL_SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

# runs in the copied project, so the import picks up the copy's egris and not the installed one
WRITER = """
import json, sys
import egris.liberty
from liberty.parser import parse_liberty

path = egris.liberty.write_cell("tt_025C_1v80", sys.argv[1], kit=sys.argv[2], tables=sys.argv[3], out_dir=sys.argv[4])
cell = parse_liberty(path.read_text()).get_group("cell", sys.argv[1])
senses = {timing["related_pin"].value: timing["timing_sense"].value
          for timing in cell.get_group("pin", "X").get_groups("timing")}
print(json.dumps({"module": egris.liberty.__file__, "senses": senses}))
"""

CONVERTER = """
import json
import egris.netlist
from egris import config, kit, paths

cdl = kit.cdl_subckts(kit.read_text(paths.kit_cdl()), paths.kit_cdl())
calls = {cell: egris.netlist.cdl_as_calls(cdl[cell], cell, "kit") for cell in config.cells()}
print(json.dumps({"module": egris.netlist.__file__, "calls": calls}))
"""


def copy_project(folder):
    shutil.copytree(ROOT / "egris", folder / "egris", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def copy_netlist_stage(folder):
    copy_project(folder)
    for name in ("cells.toml", "Makefile"):
        shutil.copyfile(ROOT / name, folder / name)
    return folder


def apply_patch(patch, folder):
    assert shutil.which("patch"), "patch is not on PATH"
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True)
    report = applied.stdout + applied.stderr
    assert applied.returncode == 0, report
    assert "fuzz" not in report and "offset" not in report and "FAILED" not in report, report


def converted_calls(project):
    run = subprocess.run([sys.executable, "-c", CONVERTER], cwd=project, capture_output=True, text=True,
                         env=copy_environment())
    assert run.returncode == 0, run.stderr
    result = json.loads(run.stdout)
    assert Path(result["module"]).resolve() == (project / "egris" / "netlist.py").resolve()
    return result["calls"]


def copy_environment():
    # an inherited EGRIS_ROOT would point the copy back at the product, and the flags of an
    # outer make (make test) would run the check as its sub-make
    inherited = ("EGRIS_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    return {key: value for key, value in os.environ.items() if key not in inherited}


def check_netlist(project, cells):
    assert shutil.which("make"), "make is not on PATH"
    return subprocess.run(["make", "--no-print-directory", "check-netlist", f"CELLS={' '.join(cells)}",
                           f"PYTHON={sys.executable}"], cwd=project, capture_output=True, text=True,
                          env=copy_environment())


def written_senses(project, out_dir):
    run = subprocess.run([sys.executable, "-c", WRITER, ISO, str(CASES / "kit_tt_two_cells.json"),
                          str(CASES / "tables_tt_isobufsrc_1.json"), str(out_dir)],
                         cwd=project, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    result = json.loads(run.stdout)
    assert Path(result["module"]).resolve() == (project / "egris" / "liberty.py").resolve()
    return result["senses"]


def test_patch_says_it_is_a_deliberate_test_bug():
    preamble = PATCH.read_text().split("\n--- ", 1)[0]
    assert "Deliberate test bug" in preamble
    assert "SLEEP" in preamble and ISO in preamble and "timing_sense" in preamble


def test_sleep_sense_flips_with_the_patch(tmp_path):
    clean = copy_project(tmp_path / "clean")
    faulty = copy_project(tmp_path / "faulty")
    apply_patch(PATCH, faulty)

    assert written_senses(clean, tmp_path / "clean_lib") == {"A": "positive_unate", "SLEEP": "negative_unate"}
    assert written_senses(faulty, tmp_path / "faulty_lib") == {"A": "positive_unate", "SLEEP": "positive_unate"}


def test_input_length_patch_says_it_is_a_deliberate_test_bug():
    preamble = INPUT_LENGTH.read_text().split("\n--- ", 1)[0]
    assert "Deliberate test bug" in preamble
    assert "MI4" in preamble and "MI5" in preamble and LEVEL_SHIFTER in preamble and "l=0.3" in preamble


def test_input_length_doubled_on_the_input_pair_alone(tmp_path):
    clean = converted_calls(copy_netlist_stage(tmp_path / "clean"))
    faulty_project = copy_netlist_stage(tmp_path / "faulty")
    apply_patch(INPUT_LENGTH, faulty_project)
    faulty = converted_calls(faulty_project)

    assert faulty.keys() == clean.keys() and LEVEL_SHIFTER in clean
    assert {cell for cell in clean if faulty[cell] != clean[cell]} == {LEVEL_SHIFTER}
    changes = [(before, after) for before, after in zip(clean[LEVEL_SHIFTER].splitlines(),
                                                        faulty[LEVEL_SHIFTER].splitlines()) if before != after]
    assert len(clean[LEVEL_SHIFTER].splitlines()) == len(faulty[LEVEL_SHIFTER].splitlines())
    assert changes == [("XMI5 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15",
                        "XMI5 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.3"),
                       ("XMI4 net72 A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15",
                        "XMI4 net72 A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.3")]


def test_check_netlist_fails_on_the_input_length(tmp_path):
    clean = copy_netlist_stage(tmp_path / "clean")
    faulty = copy_netlist_stage(tmp_path / "faulty")
    apply_patch(INPUT_LENGTH, faulty)
    cells = [LEVEL_SHIFTER, INVERTER]

    run = check_netlist(clean, cells)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [f"check-netlist: {cell} matches the kit CDL" for cell in cells]
    assert all((clean / "build" / "netlists" / f"{cell}.spice").is_file() for cell in cells)

    # the first failure stops the check, so the inverter is not matched
    run = check_netlist(faulty, cells)
    assert run.returncode != 0
    assert f"netlist {LEVEL_SHIFTER} does not match the kit CDL" in run.stderr
    assert "matches the kit CDL" not in run.stdout
    assert "property errors" in (faulty / "build" / "netgen" / LEVEL_SHIFTER / "lvs.log").read_text()
    assert not (faulty / "build" / "netlists").exists()
    assert not (faulty / "build" / "netgen" / INVERTER).exists()
