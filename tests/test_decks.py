import re

import pytest

from egris import characterise, decks, kit, measure, paths
from egris.errors import EgrisError

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


@pytest.fixture
def typical(in_build):
    return kit.load_kit("tt_025C_1v80")


def render(kind, sets, method="transient"):
    grid = {"slew": [0.01, 1.5], "load": [0.0005, 0.08]}
    task, (facts, meta, states) = characterise.session_task(CELL, "tt_025C_1v80", sets, kind=kind,
                                                            leakage_method=method, grid=grid)
    return task[0], meta, states


def test_ramp_follows_the_kit_thresholds(typical):
    assert decks.ramp_per_slew(typical, "rise") == pytest.approx(1 / 0.6)
    changed = dict(typical, header=dict(typical["header"], thresholds=dict(typical["header"]["thresholds"],
                                                                           slew_lower_threshold_pct_rise=10.0,
                                                                           slew_upper_threshold_pct_rise=90.0)))
    assert decks.ramp_per_slew(changed, "rise") == pytest.approx(1 / 0.8)


def test_step_rule_and_options(typical):
    deck, _, _ = render("characterise", [("grid", [0.01, 1.5], [0.0005, 0.08])])
    assert "let tmax = tstop / 400" in deck and "ramp / 10" not in deck
    assert ".option gmin=1e-15 method=gear" in deck
    assert "option abstol=1e-16" in deck
    assert "set num_threads=1" in deck
    assert "tsplit" not in deck
    verify_deck, _, _ = render("verify", [("verify", [0.05], [0.01])], method="op")
    # the window's run at half the characterisation's count, a slow ramp's rest at the count itself,
    # and the edges again at four times it, once in every block
    blocks = len(re.findall(r"^\* t\d+$", verify_deck, re.M))
    assert "let tmax = tstop / 200" in verify_deck and "let tmax = tstop / 400" in verify_deck
    assert "let tmax = tstop / 1600" in verify_deck and "/ 40" in verify_deck
    assert len(re.findall(r"^      tran \$&tmax \$&tsplit 0 \$&tmax$", verify_deck, re.M)) == blocks > 0
    # the finer run's own output edge is checked in every block that has one, and run again with the step cut to it
    edges = len(re.findall(r"^\* t\d+$", verify_deck, re.M)) - verify_deck.count("let tsplit = t1 + ")
    assert verify_deck.count("if tfit / 1.1 < tmax") == edges > 0
    assert verify_deck.count("if fine_edge >= 40 * tmax") == edges
    assert len(re.findall(r"^            tran \$&tmax \$&tsplit 0 \$&tmax$", verify_deck, re.M)) == edges
    assert "\nop\n" in verify_deck


def test_a_cell_with_its_own_step_count_keeps_the_ratios(in_build):
    shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
    assert decks.window_steps(shifter, "characterise") == 1600
    task, _ = characterise.session_task(shifter, "tt_025C_1v80", [("verify", [0.05], [0.01])], kind="verify",
                                        leakage_method="op", grid={"slew": [0.01, 1.5], "load": [0.0005, 0.5]})
    assert all(f"let tmax = tstop / {count}" in task[0] for count in (800, 1600, 6400))


def test_one_value_lists_are_two_element_vectors(typical):
    deck, meta, _ = render("verify", [("verify", [0.05], [0.01])])
    assert "let slews = vector(2)" in deck and "let loads = vector(2)" in deck
    assert "let nslew = 1" in deck and "let nload = 1" in deck


def test_blocks_cover_every_arc_edge_and_still_state(typical):
    _, meta, states = render("characterise", [("grid", [0.01, 1.5], [0.0005, 0.08])])
    arcs = {(entry["pin"], entry["in_edge"], entry["out_edge"]) for entry in meta}
    assert ("A", "rise", "rise") in arcs and ("A", "fall", "fall") in arcs
    assert ("SLEEP", "rise", "fall") in arcs and ("SLEEP", "fall", "rise") in arcs
    still = {(entry["pin"], tuple(entry["state"].items())) for entry in meta if entry["out_edge"] is None}
    assert still == {("A", (("SLEEP", 1),)), ("SLEEP", (("A", 0),))}
    assert sorted(state["when"] for state in states) == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]


def test_every_supply_and_input_has_a_charge_meter(typical):
    deck, _, _ = render("characterise", [("grid", [0.01, 1.5], [0.0005, 0.08])])
    for source in ("VPWR", "VPB", "A", "SLEEP"):
        assert f"b_q_{source} 0 q_{source} i=-i(v_{source})" in deck
    assert paths.model_library().name in deck


# a made-up header whose every threshold differs by edge, so a swapped edge or a typed-in level moves a number
ODD_THRESHOLDS = {
    "input_threshold_pct_rise": 45.0, "input_threshold_pct_fall": 55.0,
    "output_threshold_pct_rise": 40.0, "output_threshold_pct_fall": 60.0,
    "slew_lower_threshold_pct_rise": 30.0, "slew_upper_threshold_pct_rise": 70.0,
    "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 0.5,
}


def odd_kit(typical):
    return dict(typical, header=dict(typical["header"], thresholds=dict(ODD_THRESHOLDS)))


def odd_deck(typical):
    facts = odd_kit(typical)
    corner = {"name": "tt_025C_1v80", "process": "tt", "temp": 25.0}
    blocks, meta = characterise.plan(facts, CELL, 10, [("grid", [0.1], [0.01])], 0.0005)
    text = decks.render(facts, corner, CELL, paths.BUILD / "netlists" / f"{CELL}.spice", blocks, [])
    return text, blocks, meta


def section(text, label):
    return re.split(r"\n\* t\d+\n", text.split(f"* {label}\n", 1)[1], maxsplit=1)[0]


@pytest.mark.parametrize("pin, in_edge, ramp, v_in, v_out, first, second", [
    # A rising drives X up: input at 45%, output at 40%, slew from 30% to 70%, ramp 0.5 / 0.4 of the slew
    ("A", "rise", 1.25, 0.81, 0.72, 0.54, 1.26),
    # A falling drives X down: input at 55%, output at 60%, slew from 90% down to 10%, ramp 0.5 / 0.8
    ("A", "fall", 0.625, 0.99, 1.08, 1.62, 0.18),
    # SLEEP rising drives X down
    ("SLEEP", "rise", 1.25, 0.81, 1.08, 1.62, 0.18),
    ("SLEEP", "fall", 0.625, 0.99, 0.72, 0.54, 1.26),
])
def test_crossings_and_ramp_follow_the_header_by_edge(typical, pin, in_edge, ramp, v_in, v_out, first, second):
    text, blocks, meta = odd_deck(typical)
    entry = next(entry for entry in meta if entry["pin"] == pin and entry["in_edge"] == in_edge
                 and entry["out_edge"] is not None)
    out_edge = entry["out_edge"]
    body = section(text, entry["label"])
    assert f"let ramp = slews[i] * {ramp:g}\n" in body
    assert f"meas tran t_in when v({pin})={v_in:g} {in_edge}=1" in body
    assert f"meas tran t_out when v(X)={v_out:g} {out_edge}=1" in body
    assert f"meas tran t_slew_a when v(X)={first:g} {out_edge}=1" in body
    assert f"meas tran t_slew_b when v(X)={second:g} {out_edge}=1" in body


def test_transition_is_divided_by_the_header_derate(typical):
    facts = odd_kit(typical)
    point = [0.0] * measure.FIELDS
    point[measure.T_SLEW_A], point[measure.T_SLEW_B] = 100e-12, 130e-12
    point[measure.T_OUT], point[measure.V_END] = 80e-12, 1.8
    entry = {"label": "t0", "output": "X", "pin": "A", "state": {"SLEEP": 0}, "out_edge": "rise",
             "slews": [0.1], "loads": [0.01]}
    tables = characterise.figures(facts, CELL, entry, {("timing", "t0", 0, 0): point})
    assert tables["transition"][0][0] == pytest.approx(0.060)


@pytest.mark.parametrize("steps, characterise, verify", [(None, 400, 1600), (400, 400, 1600), (1600, 1600, 6400),
                                                         (401, 401, 1604)])
def test_window_steps_of_a_cell(monkeypatch, steps, characterise, verify):
    entry = {"name": "sky130_fd_sc_hd__nokit_1", "drive_kohm": 1} | ({"steps_per_window": steps} if steps else {})
    monkeypatch.setattr(decks.config, "cell", lambda name: entry)
    assert decks.window_steps(entry["name"], "characterise") == characterise
    assert decks.window_steps(entry["name"], "verify") == verify


@pytest.mark.parametrize("steps", [399, 1600.0, True, "1600"])
def test_window_steps_below_or_not_a_count_fail(monkeypatch, steps):
    entry = {"name": "sky130_fd_sc_hd__nokit_1", "drive_kohm": 1, "steps_per_window": steps}
    monkeypatch.setattr(decks.config, "cell", lambda name: entry)
    with pytest.raises(EgrisError, match="steps_per_window"):
        decks.window_steps(entry["name"], "characterise")
