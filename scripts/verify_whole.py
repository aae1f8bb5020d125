"""Verification with each point run once over its whole window at the verification's step and edge rule, as
verification ran before it took two runs a point, in a build folder of its own. Not a test: reports/session_cost.md
compares its figures with those of the two runs a point, on the same written libraries.

    scripts/verify_whole.py BUILD --corners CORNER... [--cells CELL...] [--report REPORT]

BUILD holds the kit facts, netlists and written libraries (a copy of build/ after make ci); the sessions, results
and report go there too, so the two-run results in build/ are not touched.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from egris import config, decks, paths, verify  # noqa: E402


def whole_window():
    """Render verification decks as one run of the whole window at the verification's step and edge rule."""
    steps, render = decks.window_steps, decks.render
    decks.window_steps = lambda cell, kind: steps(cell, "verify")
    decks.STEPS_PER_EDGE = dict(decks.STEPS_PER_EDGE, characterise=decks.STEPS_PER_EDGE["verify"])

    def whole(kit, corner, cell, netlist, timing, leakage, kind="characterise", leakage_method="transient"):
        return render(kit, corner, cell, netlist, timing, leakage, kind="characterise", leakage_method=leakage_method)

    decks.render = whole


def main(argv=None):
    parser = argparse.ArgumentParser(prog="verify_whole")
    parser.add_argument("build")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--cells", nargs="+", default=None)
    parser.add_argument("--report", default=None)
    arguments = parser.parse_args(argv)
    build = Path(arguments.build).resolve()
    if build == paths.BUILD.resolve():
        raise SystemExit("verify_whole: give a build folder of its own, not build/")
    if not (build / "lib").is_dir():
        raise SystemExit(f"verify_whole: {build} holds no written libraries")
    paths.BUILD = build
    whole_window()
    cells = arguments.cells or list(config.cells())
    verify.verify(cells, arguments.corners, report=Path(arguments.report) if arguments.report else build / "verify.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
