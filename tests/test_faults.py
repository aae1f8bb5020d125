import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "isobufsrc_sleep_sense.patch"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"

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


def copy_project(folder):
    shutil.copytree(ROOT / "egris", folder / "egris", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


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
    assert shutil.which("patch"), "patch is not on PATH"
    clean = copy_project(tmp_path / "clean")
    faulty = copy_project(tmp_path / "faulty")

    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)],
                             cwd=faulty, capture_output=True, text=True)
    report = applied.stdout + applied.stderr
    assert applied.returncode == 0, report
    assert "fuzz" not in report and "offset" not in report and "FAILED" not in report, report

    assert written_senses(clean, tmp_path / "clean_lib") == {"A": "positive_unate", "SLEEP": "negative_unate"}
    assert written_senses(faulty, tmp_path / "faulty_lib") == {"A": "positive_unate", "SLEEP": "positive_unate"}
