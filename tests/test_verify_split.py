"""Verification's two runs a point against one run of the whole window at the verification's step."""
import pytest

from egris import characterise, decks, jobs, verify

CELLS = ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_1")
SLEWS = [0.1, 1.2]        # ns, a fast edge and one whose output edge ends before the input's
LOADS = [0.0005, 0.35]    # pF; the large load puts 0.9 pC on the output, so 0.1 mV between runs is 0.16 fJ
SHARE = 0.1               # of the verification bound


def tables(cell, kind):
    grid = {"slew": [0.01, 1.5], "load": [0.0005, 0.4]}
    task, (kit, meta, _) = characterise.session_task(cell, "tt_025C_1v80", [("probe", SLEWS, LOADS)], kind=kind,
                                                     leakage_method="op", grid=grid)
    points = jobs.run_sessions([task], jobs=1)[0]
    arcs, power, _ = characterise.assemble(kit, cell, meta, points, "probe")
    return arcs, power, task[0]


@pytest.fixture(scope="module", params=CELLS)
def both(request, typical_build):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise.paths, "BUILD", typical_build)
        split = tables(request.param, "verify")

        # the reference runs the whole window at the verification's step, with the edge rule of verification
        patch.setattr(decks, "window_steps", lambda cell, kind: decks.STEPS_PER_WINDOW["verify"])
        patch.setattr(decks, "STEPS_PER_EDGE", dict(decks.STEPS_PER_EDGE, characterise=decks.STEPS_PER_EDGE["verify"]))
        whole = tables(request.param, "characterise")
    return split, whole


def test_the_decks_differ_as_intended(both):
    (_, _, split_deck), (_, _, whole_deck) = both
    assert "tran $&tmax $&tsplit 0 $&tmax" in split_deck and "let tmax = tstop / 200" in split_deck
    assert "tsplit" not in whole_deck and "let tmax = tstop / 1600" in whole_deck


def test_arcs_within_a_tenth_of_the_bound(both):
    (split_arcs, _, _), (whole_arcs, _, _) = both
    assert len(split_arcs) == len(whole_arcs) > 0
    for split, whole in zip(split_arcs, whole_arcs):
        for name, kind in verify.KIND.items():
            for split_row, whole_row in zip(split[name], whole[name]):
                for value, reference in zip(split_row, whole_row):
                    assert abs(value - reference) <= SHARE * verify.allowed(kind, reference), \
                        (split["related_pin"], name, value, reference)


def test_input_power_within_a_tenth_of_the_bound(both):
    (_, split_power, _), (_, whole_power, _) = both
    assert len(split_power) == len(whole_power)
    for split, whole in zip(split_power, whole_power):
        for edge in ("rise_power", "fall_power"):
            for value, reference in zip(split[edge], whole[edge]):
                assert abs(value - reference) <= SHARE * verify.allowed("energy", reference), \
                    (split["pin"], split["when"], edge, value, reference)
