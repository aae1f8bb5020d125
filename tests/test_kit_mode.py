import os
import subprocess

import pytest

from egris import characterise, config, decks, measure, paths, sessions
from egris.errors import EgrisError

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = "ff_n40C_1v95"

PROBE = """* kit mode
r1 a 0 1k
v1 a 0 dc 1
.control
op
echo "MODE $ngbehavior"
.endc
.end
"""


def test_a_run_folder_holds_the_kits_start_up_file(tmp_path):
    (tmp_path / "probe.sp").write_text(PROBE)
    result = sessions.batch(tmp_path, "probe.sp")
    assert result.returncode == 0, result.stdout
    assert (tmp_path / ".spiceinit").read_bytes() == paths.kit_spinit().read_bytes()
    assert "MODE hsa" in result.stdout.splitlines()


def test_a_missing_or_empty_start_up_file_fails(tmp_path, monkeypatch):
    (tmp_path / "probe.sp").write_text(PROBE)
    monkeypatch.setattr(paths, "kit_spinit", lambda: tmp_path / "nokit" / "spinit")
    with pytest.raises(EgrisError, match="start-up file could not be read"):
        sessions.batch(tmp_path, "probe.sp")
    (tmp_path / "nokit").mkdir()
    (tmp_path / "nokit" / "spinit").write_text("\n")
    with pytest.raises(EgrisError, match="start-up file is empty"):
        sessions.batch(tmp_path, "probe.sp")
    assert not (tmp_path / ".spiceinit").exists()


def test_the_cache_key_follows_the_start_up_file(tmp_path, monkeypatch):
    kit_key = sessions.cache_key(PROBE, "")
    other = tmp_path / "spinit"
    other.write_text(paths.kit_spinit().read_text().replace("set ng_nomodcheck", "* set ng_nomodcheck"))
    monkeypatch.setattr(paths, "kit_spinit", lambda: other)
    assert sessions.cache_key(PROBE, "") != kit_key


# on this point, in this test's own runs at 5bd260a, ngspice's default mode gives a rise_transition 2.2% and the leakage with
# A high 4.57% above the kit's mode, as the review's probe of the CI library found at this corner
def test_the_kits_mode_and_the_default_mode_differ_as_measured(kit_facts, typical_build, tmp_path):
    facts = kit_facts(CORNER)
    netlist = typical_build / "netlists" / f"{CELL}.spice"
    block = decks.block(facts, CELL, "r", "Y", "A", {}, "fall", "rise", [0.15], [0.02], 10)
    states = [state for state in characterise.leakage_states(facts, CELL) if state["when"] == "A"]
    deck = decks.render(facts, config.corner(CORNER), CELL, netlist, [block], states)

    kit_folder = tmp_path / "kit"
    kit_folder.mkdir()
    (kit_folder / "session.sp").write_text(deck)
    kit_run = sessions.batch(kit_folder, "session.sp")
    kit_points = sessions.parse_log(kit_run.stdout, "kit mode", kit_folder)

    # the default mode: no .spiceinit in the folder or in HOME
    default_folder = tmp_path / "default"
    default_folder.mkdir()
    (default_folder / "session.sp").write_text(deck)
    default_run = subprocess.run(["ngspice", "-b", "session.sp"], cwd=default_folder, capture_output=True, text=True,
                                 env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(default_folder)))
    default_points = sessions.parse_log(default_run.stdout + default_run.stderr, "default mode", default_folder)

    timing = ("timing", "r", 0, 0)
    transition = (measure.transition_ns(default_points[timing], 1.0)
                  / measure.transition_ns(kit_points[timing], 1.0))
    leakage = default_points[("leakage", states[0]["label"])][0] / kit_points[("leakage", states[0]["label"])][0]
    assert transition == pytest.approx(1.022, abs=0.004)
    assert leakage == pytest.approx(1.0457, abs=0.004)
