import pytest

from egris import characterise, decks, kit, paths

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
    verify_deck, _, _ = render("verify", [("verify", [0.05], [0.01])], method="op")
    assert "let tmax = tstop / 1600" in verify_deck
    assert "\nop\n" in verify_deck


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
