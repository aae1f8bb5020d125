import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "lsbuf_rise_fall_swap.patch"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
CORNER = "tt_025C_1v80"

# a narrow grid, so that the sessions are short and the verification midpoint lies close to the grid
NARROW = f"""cell = "{SHIFTER}"
corner = "{CORNER}"
slew = [0.05, 0.06]
load = [0.002, 0.0025]
"""


def project(folder, typical_build):
    for name in ("egris", "templates", "corners"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "cells.toml", folder / "cells.toml")
    (folder / "grids" / SHIFTER).mkdir(parents=True)
    (folder / "grids" / SHIFTER / f"{CORNER}.toml").write_text(NARROW)
    for name in ("kit", "netlists"):
        shutil.copytree(typical_build / name, folder / "build" / name)
    return folder


def egris(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(folder), EGRIS_JOBS="1")
    environment.pop("EGRIS_ROOT", None)
    return subprocess.run([sys.executable, "-m", "egris.cli", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)


def test_patch_says_it_is_a_deliberate_test_bug():
    preamble = PATCH.read_text().split("\n--- ", 1)[0]
    assert "Deliberate test bug" in preamble
    assert SHIFTER in preamble and "rise and fall swapped" in preamble


def test_verification_catches_the_swap(tmp_path, typical_build):
    assert shutil.which("patch"), "patch is not on PATH"
    clean = project(tmp_path / "clean", typical_build)
    for step in (["characterise", "--cells", SHIFTER, "--corners", CORNER],
                 ["liberty", "--cells", SHIFTER, "--corner", CORNER],
                 ["verify", "--cells", SHIFTER, "--corners", CORNER, "--report", "verify.md"]):
        run = egris(clean, *step)
        assert run.returncode == 0, run.stderr
    assert "0 over the bound" in run.stdout, run.stdout

    # the patch acts on the writer alone, so it is applied to the clean copy in place, where the decks keep their
    # absolute paths and the verification session comes from the clean run's cache
    faulty = clean
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)],
                             cwd=faulty, capture_output=True, text=True)
    report = applied.stdout + applied.stderr
    assert applied.returncode == 0, report
    assert "fuzz" not in report and "offset" not in report and "FAILED" not in report, report

    run = egris(faulty, "liberty", "--cells", SHIFTER, "--corner", CORNER)
    assert run.returncode == 0, run.stderr
    run = egris(faulty, "verify", "--cells", SHIFTER, "--corners", CORNER, "--report", "verify.md")
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{SHIFTER} {CORNER} verify (cached)" in run.stderr, run.stderr
    missed = set(re.findall(rf"MISS {SHIFTER} {CORNER} A->X (\w+):", run.stderr))
    assert missed == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}, run.stderr
