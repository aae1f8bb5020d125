"""Small sessions of the project's own template on a stand-in subcircuit and on the kit cell."""
import re

import pytest

from egris import characterise, config, decks, kit, measure, netlist, paths, sessions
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


def run_block(folder, facts, netlist, block, cell=CELL, kind="characterise"):
    corner = config.corner(CORNER)
    deck = decks.render(facts, corner, cell, netlist, [block], [], kind=kind)
    expected = {("timing", block["label"], 0, 0)}
    points, _ = sessions.run(deck, netlist.read_text(), f"{cell} {CORNER} test", folder, expected)
    return points[("timing", block["label"], 0, 0)]


# the meters stand at 1e6 V before the edge here, and meas keeps seven digits, so a meter read whole at the settling
# time loses the pulse (0 fJ, in a first version of that read)
@pytest.mark.parametrize("kind", ["characterise", "verify"])
def test_static_draw_beside_a_known_charge_is_taken_out_once(in_build, tmp_path, kind):
    facts = kit.load_kit(CORNER)
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    block = decks.block(facts, CELL, "t0", "X", "A", {"SLEEP": 0}, "rise", "fall", [0.01], [0.001], 10)
    raw = run_block(tmp_path / "run", facts, netlist, block, kind=kind)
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


LEVEL_SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"


def level_shifter_fall(facts, out_edge):
    axes = facts["cells"][LEVEL_SHIFTER]["axes"]["X"]["A"]
    return decks.block(facts, LEVEL_SHIFTER, "t0", "X", "A", {}, "fall", out_edge, [axes["index_1"][3]],
                       [axes["index_2"][3]], config.cell(LEVEL_SHIFTER)["drive_kohm"])


def test_the_kit_spice_level_shifter_never_pulls_x_down(in_build, tmp_path):
    facts = kit.load_kit(CORNER)
    rail = decks.rail(facts, LEVEL_SHIFTER, "X")
    spice = tmp_path / "kit_spice.spice"
    spice.write_text(netlist.spice_subckt(kit.read_text(paths.kit_spice()), LEVEL_SHIFTER, paths.kit_spice()))

    # run as a still point, so that X's largest move is printed whether or not X falls. X began
    # at 1.54 V and moved 0.024 V at most; with gmin at 1e-12 it began at 1.38 V, so only the
    # half rail is held here
    raw = run_block(tmp_path / "kit_still", facts, spice, level_shifter_fall(facts, None), cell=LEVEL_SHIFTER)
    lowest = raw[measure.V_BEGIN] - raw[measure.V_DEVIATION]
    assert lowest > rail / 2

    # as a timing point the window grows to its limit and X ends at 1.51 V
    with pytest.raises(EgrisError, match="did not settle") as error:
        run_block(tmp_path / "kit_fall", facts, spice, level_shifter_fall(facts, "fall"), cell=LEVEL_SHIFTER)
    assert float(re.search(r"vend=(\S+)", str(error.value)).group(1)) > rail / 2

    converted = characterise.netlist_path(LEVEL_SHIFTER)
    assert "XMI4 " in converted.read_text()
    raw = run_block(tmp_path / "cdl_fall", facts, converted, level_shifter_fall(facts, "fall"), cell=LEVEL_SHIFTER)
    assert raw[measure.V_BEGIN] > 0.99 * rail
    assert raw[measure.V_END] < 0.01 * rail
    assert measure.delay_ns(raw) > 0


NAND = "sky130_fd_sc_hd__nand2_1"


@pytest.mark.parametrize("label, pin, side, in_edge, out_edge, load", [
    ("B fall to Y rise with A high", "B", {"A": 1}, "fall", "rise", 0.05),
    ("A rise with B low, Y still", "A", {"B": 0}, "rise", None, 0.0005)])
def test_energy_does_not_grow_with_the_window(in_build, tmp_path, monkeypatch, label, pin, side, in_edge, out_edge,
                                              load):
    # the energy ends where the drawn current last falls through the settling threshold; summed to the window's end
    # instead, as at dc559dd, it grows with the window, since the current past the threshold still draws
    facts = kit.load_kit(CORNER)
    netlist = characterise.netlist_path(NAND)
    slews = [0.01, 0.1, 1.0]
    found = {}
    for margin in (100e-12, 5e-9):
        monkeypatch.setattr(decks, "WINDOW_MARGIN", margin)
        block = decks.block(facts, NAND, "t0", "Y", pin, side, in_edge, out_edge, slews, [load], 10)
        deck = decks.render(facts, config.corner(CORNER), NAND, netlist, [block], [])
        expected = {("timing", "t0", i, 0) for i in range(len(slews))}
        points, _ = sessions.run(deck, netlist.read_text(), f"{NAND} {CORNER} test", tmp_path / "run", expected)
        found[margin] = [points[("timing", "t0", i, 0)] for i in range(len(slews))]
    for short, long in zip(found[100e-12], found[5e-9]):
        assert abs(long[measure.T_STOP] - short[measure.T_STOP]) > 1e-9
        assert short[measure.T_SETTLE] < short[measure.T_STOP]
        energies = [measure.energy_pj(raw, load, 1.8, out_edge) for raw in (short, long)]
        assert energies[0] == pytest.approx(energies[1], rel=0, abs=0.025e-3), label


@pytest.mark.parametrize("spare, runs, fails", [(1.0, 0, True), (1.0, 2, False), (decks.EDGE_SPARE, decks.EDGE_RUNS, False)])
def test_the_finer_run_holds_its_count_on_its_own_output_edge(in_build, tmp_path, monkeypatch, spare, runs, fails):
    # SLEEP rising at 0.060 ns with A high and 1.33 fF: the window's run drew the falling edge long enough that a step
    # cut to a fortieth of it left 37.2 steps on the finer run's own edge (a probe of the decks of b269a45)
    monkeypatch.setattr(decks, "EDGE_SPARE", spare)
    monkeypatch.setattr(decks, "EDGE_RUNS", runs)
    facts = kit.load_kit(CORNER)
    block = decks.block(facts, CELL, "t0", "X", "SLEEP", {"A": 1}, "rise", "fall", [0.0602234426], [0.00133012687],
                        config.cell(CELL)["drive_kohm"])
    netlist = characterise.netlist_path(CELL)
    if fails:
        with pytest.raises(EgrisError, match="held too few steps across its output edge"):
            run_block(tmp_path / "run", facts, netlist, block, kind="verify")
    else:
        raw = run_block(tmp_path / "run", facts, netlist, block, kind="verify")
        assert raw[measure.T_SLEW_B] > raw[measure.T_SLEW_A]
