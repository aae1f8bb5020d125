"""Small sessions of the project's own template on a stand-in subcircuit and on the kit cell."""
import pytest

from egris import characterise, config, decks, kit, measure, sessions
from egris.errors import EgrisError

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
CORNER = "tt_025C_1v80"

# same name and ports as the kit cell: 1 uA of static draw, a 9 fC triangle from VPWR between
# 40 and 100 ps, and an ideal inverter that takes nothing from VPWR
STAND_IN = f""".subckt {CELL} A SLEEP VGND VNB VPB VPWR X
r_static VPWR VGND 1.8meg
i_pulse VPWR VGND pwl(0 0 40p 0 70p 300u 100p 0)
e_out X VGND VPWR A 1
.ends
"""


def run_block(folder, facts, netlist, block, cell=CELL):
    corner = config.corner(CORNER)
    deck = decks.render(facts, corner, cell, netlist, [block], [])
    expected = {("timing", block["label"], 0, 0)}
    points, _ = sessions.run(deck, netlist.read_text(), f"{cell} {CORNER} test", folder, expected)
    return points[("timing", block["label"], 0, 0)]


def test_static_draw_beside_a_known_charge_is_taken_out_once(in_build, tmp_path):
    facts = kit.load_kit(CORNER)
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    block = decks.block(facts, CELL, "t0", "X", "A", {"SLEEP": 0}, "rise", "fall", [0.01], [0.001], 10)
    raw = run_block(tmp_path / "run", facts, netlist, block)
    pulse = 1.8 * 9e-15 * 1e12
    assert measure.energy_pj(raw, 0.001, 1.8, "fall") == pytest.approx(pulse, rel=0.01)
    # leakage taken out a second time would cost 1.8 uW over the window, far more than 1%
    assert measure.leakage_watts(raw) == pytest.approx(1.8e-6, rel=0.01)
    assert measure.leakage_watts(raw) * raw[measure.T_STOP] * 1e12 > 0.05 * pulse


def test_a_side_input_at_the_wrong_level_fails_the_still_point(in_build, tmp_path):
    facts = kit.load_kit(CORNER)
    netlist = characterise.netlist_path(CELL)
    # SLEEP leaves X still only with A low; with A high it moves X
    block = decks.block(facts, CELL, "t0", "X", "SLEEP", {"A": 1}, "rise", None, [0.1], [0.0005], 10)
    raw = run_block(tmp_path / "run", facts, netlist, block)
    entry = {"label": "t0", "output": "X", "pin": "SLEEP", "state": {"A": 1}, "in_edge": "rise",
             "out_edge": None, "slews": [0.1], "loads": [0.0005]}
    with pytest.raises(EgrisError, match="SLEEP rise when A at 0.1 ns: the output ended 1.[78]"):
        characterise.figures(facts, CELL, entry, {("timing", "t0", 0, 0): raw})

    right = decks.block(facts, CELL, "t0", "X", "SLEEP", {"A": 0}, "rise", None, [0.1], [0.0005], 10)
    raw = run_block(tmp_path / "run", facts, netlist, right)
    entry["state"] = {"A": 0}
    assert raw[measure.V_DEVIATION] < 0.01
    characterise.figures(facts, CELL, entry, {("timing", "t0", 0, 0): raw})


def test_a_coupled_bump_that_comes_back_leaves_the_output_still(in_build, tmp_path):
    nand = "sky130_fd_sc_hd__nand2_1"
    facts = kit.load_kit(CORNER)
    netlist = characterise.netlist_path(nand)
    # Y is held high through B's pull-up while A rises in 10 ps, and A's gate-drain capacitance lifts it
    block = decks.block(facts, nand, "t0", "Y", "A", {"B": 0}, "rise", None, [0.01], [0.0005], 10)
    raw = run_block(tmp_path / "run", facts, netlist, block, cell=nand)
    assert raw[measure.V_DEVIATION] > measure.STILL_SHARE * 1.8
    assert abs(raw[measure.V_END] - raw[measure.V_BEGIN]) < 0.01
    entry = {"label": "t0", "output": "Y", "pin": "A", "state": {"B": 0}, "in_edge": "rise",
             "out_edge": None, "slews": [0.01], "loads": [0.0005]}
    characterise.figures(facts, nand, entry, {("timing", "t0", 0, 0): raw})


def test_a_fast_output_edge_after_a_slow_input_gets_enough_steps(in_build, tmp_path):
    facts = kit.load_kit(CORNER)
    netlist = characterise.netlist_path(CELL)
    derate = float(facts["header"]["thresholds"]["slew_derate_from_library"])
    block = decks.block(facts, CELL, "t0", "X", "A", {"SLEEP": 0}, "rise", "rise", [1.5], [0.0005], 10)
    deck = decks.render(facts, config.corner(CORNER), CELL, netlist, [block], [])
    expected = {("timing", "t0", 0, 0)}

    def transition(text, folder):
        points, _ = sessions.run(text, netlist.read_text(), f"{CELL} {CORNER} test", folder, expected)
        return measure.transition_ns(points[("timing", "t0", 0, 0)], derate)

    found = transition(deck, tmp_path / "rule")
    # the same point with the step held to a hundred-and-sixtieth of the edge from the start
    fine = deck.replace("let tedge = 1\n", f"let tedge = {found * 1e-9 / 160:.6g}\n").replace("let edged = 0\n", "let edged = 1\n")
    assert fine != deck
    fine_value = transition(fine, tmp_path / "fine")
    assert found == pytest.approx(fine_value, rel=0.005)
    # without the rule the window's share alone is too coarse for this edge
    coarse = deck.replace("let edged = 0\n", "let edged = 1\n")
    coarse_value = transition(coarse, tmp_path / "coarse")
    assert abs(coarse_value - fine_value) > 0.015 * fine_value
