import json
import re
import shutil
import subprocess
import sys
from itertools import combinations
from pathlib import Path

import pytest

from egris import kit, paths, ring, ring_solve
from egris.errors import EgrisError
from test_faults import copy_environment

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STORED = CASES / "ring_clkinvkapwr_2_tt.json"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
NAND = "sky130_fd_sc_hd__nand2_1"
CORNER = "tt_025C_1v80"
STAGES = range(1, 6)
SUPPLIES = [["VGND", "input"], ["VNB", "input"], ["VPB", "input"], ["VPWR", "input"]]

# inv_2 and and2_1 are not in the kit fixtures, so the full ring is rendered with stand-in facts
# holding the kit's CDL port order and Liberty function; their netlists are only named by the deck
STAND_INS = {
    "sky130_fd_sc_hd__inv_2": ([["A", "input"]] + SUPPLIES + [["Y", "output"]],
                               [["A", {"direction": "input"}], ["Y", {"direction": "output", "function": "(!A)"}]]),
    "sky130_fd_sc_hd__and2_1": ([["A", "input"], ["B", "input"]] + SUPPLIES + [["X", "output"]],
                                [["A", {"direction": "input"}], ["B", {"direction": "input"}],
                                 ["X", {"direction": "output", "function": "(A&B)"}]]),
}


@pytest.fixture
def typical(in_build):
    return kit.load_kit(CORNER)


@pytest.fixture(scope="module")
def ring_build(typical_build, tmp_path_factory):
    """The typical build with the facts and netlist files of every part of the ring."""
    build = tmp_path_factory.mktemp("ring") / "build"
    shutil.copytree(typical_build, build)
    facts = kit.load_kit(CORNER, build / "kit")
    facts["cells"].update(json.loads((CASES / "kit_tt_mux2.json").read_text())["cells"])
    for cell, (ports, pins) in STAND_INS.items():
        facts["cells"][cell] = {"ports": ports, "pins": pins}
    kit.kit_path(CORNER, build / "kit").write_text(json.dumps(facts))
    for cell in (ring.MUX, ring.INVERTER, ring.AND):
        (build / "netlists" / f"{cell}.spice").write_text(f"* stand-in for {cell}, never simulated\n")
    return build


@pytest.fixture
def whole(ring_build, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", ring_build)
    return kit.load_kit(CORNER)


def hand_kit(function, inputs=("A", "B"), output="Y"):
    pins = [[pin, {"direction": "input"}] for pin in inputs] + [[output, {"direction": "output", "function": function}]]
    ports = [[pin, "input"] for pin in inputs] + SUPPLIES + [[output, "output"]]
    return {"cells": {"hand": {"ports": ports, "pins": pins}}}


def subsets(sizes):
    return {frozenset(chosen) for size in sizes for chosen in combinations(STAGES, size)}


# configurations

def test_inverting_ring_runs_its_sixteen_odd_sub_rings_all_selected_first():
    found = ring.configurations("odd", True)
    assert len(found) == 16 and set(found) == subsets((0, 2, 4))
    assert found[0] == frozenset()
    assert [len(bypassed) for bypassed in found] == sorted(len(bypassed) for bypassed in found)
    # a full plan of the inverting ring still leaves out the even sub-rings
    assert ring.configurations("full", True) == found


def test_non_inverting_pairs_are_all_selected_each_single_and_each_adjacent_pair():
    found = ring.configurations("pairs", False)
    assert len(found) == 11 and found[0] == frozenset()
    adjacent = {frozenset({1, 2}), frozenset({2, 3}), frozenset({3, 4}), frozenset({4, 5}), frozenset({5, 1})}
    assert set(found) == {frozenset()} | {frozenset({stage}) for stage in STAGES} | adjacent
    assert frozenset({1, 3}) not in found


def test_non_inverting_full_plan_runs_all_32():
    found = ring.configurations("full", False)
    assert len(found) == 32 and set(found) == subsets(range(6))
    assert found[0] == frozenset() and found[-1] == frozenset(STAGES)


@pytest.mark.parametrize("plan, is_inverting, message", [
    ("pairs", True, "an inverting ring runs its odd sub-rings, not the plan 'pairs'"),
    ("sample", True, "not the plan 'sample'"),
    ("odd", False, "no ring plan 'odd' for a non-inverting cell"),
    ("", False, "no ring plan '' for a non-inverting cell"),
])
def test_a_wrong_plan_fails(plan, is_inverting, message):
    with pytest.raises(EgrisError, match=message):
        ring.configurations(plan, is_inverting)


# senses and side levels

def test_clkinvkapwr_2_inverts_with_no_side_input(typical):
    assert ring.inverting(typical, CLKINV) is True
    assert ring.side_levels(typical, CLKINV) == {}


def test_isobufsrc_1_follows_a_with_sleep_low(typical):
    assert ring.inverting(typical, ISOBUF) is False
    assert ring.side_levels(typical, ISOBUF) == {"SLEEP": "0"}


def test_nand2_1_holds_b_high(typical):
    assert ring.inverting(typical, NAND) is True
    assert ring.side_levels(typical, NAND) == {"B": "vpwr"}


def test_a_cell_whose_a_does_not_move_the_output_fails():
    with pytest.raises(EgrisError, match="hand: A never moves Y"):
        ring.inverting(hand_kit("(B)"), "hand")


def test_side_levels_of_a_cell_whose_a_does_not_move_the_output_fails():
    with pytest.raises(EgrisError, match="A never moves Y"):
        ring.side_levels(hand_kit("(B)"), "hand")


def test_a_non_unate_cell_or_an_output_without_function_fails():
    with pytest.raises(EgrisError, match="hand: A to Y is not unate"):
        ring.inverting(hand_kit("(A^B)"), "hand")
    with pytest.raises(EgrisError, match="hand: output Y has no function"):
        ring.inverting(hand_kit(""), "hand")


# netlist

def connections(line, facts):
    """Instance name, cell and the net on each port of a subcircuit call."""
    name, *nets, cell = line.split()
    ports = [port for port, _ in facts["cells"][cell]["ports"]]
    assert len(nets) == len(ports), line
    return name, cell, dict(zip(ports, nets))


def test_instance_follows_the_kit_port_order(whole):
    line = ring._instance("probe", ring.MUX, whole, {"A0": "a", "A1": "b", "S": "s", "X": "x"})
    assert line == "xprobe a b s 0 0 vpwr vpwr x sky130_fd_sc_hd__mux2_4"
    assert ring._instance("cut", CLKINV, whole, {"A": "in", "Y": "out"}) == \
        f"xcut in vpwr 0 0 vpwr vpwr out {CLKINV}"


def test_an_unconnected_port_fails(whole):
    with pytest.raises(EgrisError, match="sky130_fd_sc_hd__mux2_4: port S of probe is not connected"):
        ring._instance("probe", ring.MUX, whole, {"A0": "a", "A1": "b", "X": "x"})
    extra = json.loads(json.dumps(whole))
    extra["cells"][CLKINV]["ports"].insert(1, ["VPWRIN", "input"])
    with pytest.raises(EgrisError, match=f"{CLKINV}: port VPWRIN of cut1 is not connected"):
        ring.netlist_text(extra, CLKINV)


@pytest.mark.parametrize("cell, closing, output, sides", [
    (CLKINV, ring.AND, "Y", {"KAPWR": "vpwr"}),
    (ISOBUF, ring.NAND, "X", {"SLEEP": "0", "VPWR": "vpwr"}),
])
def test_each_stage_is_the_gate_delay_measurement_cell(whole, cell, closing, output, sides):
    gate, stages, closed = ring.netlist_text(whole, cell)
    assert closed == closing
    name, gate_cell, nets = connections(gate, whole)
    gate_out = [pin for pin, info in whole["cells"][closing]["pins"] if info["direction"] == "output"][0]
    assert (name, gate_cell) == ("xgate", closing)
    assert (nets["A"], nets["B"], nets[gate_out], nets["VGND"]) == ("en", "loop", "in1", "0")

    assert [stage["number"] for stage in stages] == list(STAGES)
    for stage in stages:
        number = stage["number"]
        stage_in, cut, after = f"in{number}", f"cut{number}", f"in{number + 1}" if number < 5 else "loop"
        _, under, nets = connections(stage["cut"], whole)
        assert under == cell and nets["A"] == stage_in and nets[output] == cut and nets["VGND"] == "0"
        assert {pin: nets[pin] for pin in sides} == sides
        _, mux, first = connections(stage["mux1"], whole)
        _, mux_again, second = connections(stage["mux2"], whole)
        assert mux == mux_again == ring.MUX
        assert (first["A0"], first["A1"], first["S"], first["X"]) == (cut, stage_in, f"sel{number}", f"mux{number}")
        assert (second["A0"], second["A1"], second["S"]) == (cut, stage_in, f"selb{number}")
        assert second["X"] not in (first["X"], after)
        chain = [connections(stage[part], whole)[2] for part in ("inv2", "inv3", "inv4", "inv5")]
        assert [(nets["A"], nets["Y"]) for nets in chain[:2]] == [(f"mux{number}", f"buf{number}"),
                                                                  (f"buf{number}", after)]
        assert chain[2]["A"] == second["X"] and chain[3]["A"] == chain[2]["Y"]
        assert chain[3]["Y"] not in (after, "loop", "in1")


def selects(block):
    found = {}
    for kind, number, volts in re.findall(r"^alter v_(selb?)(\d) dc = (\S+)$", block, re.M):
        assert (kind, int(number)) not in found, block
        found[kind, int(number)] = float(volts)
    return found


@pytest.mark.parametrize("cell, plan, count, parts", [
    (CLKINV, "odd", 16, [CLKINV, ring.MUX, ring.INVERTER, ring.AND]),
    (ISOBUF, "pairs", 11, [ISOBUF, ring.MUX, ring.INVERTER, ring.NAND]),
])
def test_rendered_deck_alters_every_select_in_every_configuration(whole, cell, plan, count, parts):
    deck, found, is_inverting = ring.render(cell, CORNER, plan)
    assert found == ring.configurations(plan, is_inverting) and len(found) == count
    assert is_inverting == (cell == CLKINV)
    included = re.findall(r'^\.include "(.*)"$', deck, re.M)
    assert [Path(path).name for path in included] == [f"{part}.spice" for part in parts]

    # static sources select every cell until the first configuration alters them
    for number in STAGES:
        assert f"v_sel{number} sel{number} 0 0\n" in deck and f"v_selb{number} selb{number} 0 1.8\n" in deck

    body = deck.split(".control", 1)[1]
    blocks = re.split(r"^\* configuration (\d+): .*$", body, flags=re.M)
    assert [int(number) for number in blocks[1::2]] == list(range(count))
    for number, (bypassed, block) in enumerate(zip(found, blocks[2::2])):
        expected = {("sel", stage): 1.8 if stage in bypassed else 0.0 for stage in STAGES}
        expected.update({("selb", stage): 0.0 if stage in bypassed else 1.8 for stage in STAGES})
        assert selects(block) == expected, f"configuration {number}"
        assert f'echo "EGRIS ring {number} ' in block and f'echo "EGRIS fail {number} ' in block
    assert body.count("EGRIS end") == 1


# logs

FOUND = [frozenset(), frozenset({1, 2})]
PERIOD_PS, FIRST_PS = 2500, 5000


def log_lines(found=FOUND):
    """A session log: period 2.5 ns from 5 ns, each node crossing rise and fall once a period."""
    lines = ["Circuit: * egris ring session", "Note: No compatibility mode selected!"]
    last = FIRST_PS + 3 * PERIOD_PS
    for number in range(len(found)):
        lines.append(f"EGRIS ring {number} {PERIOD_PS}e-12 {FIRST_PS}e-12 {last}e-12 1.7e-08 {number}")
        for index, node in enumerate(ring.nodes()):
            for edge, offset in (("rise", 50 * index), ("fall", 50 * index + 1000)):
                times = " ".join(f"{FIRST_PS + offset + cycle * PERIOD_PS}e-12" for cycle in range(3))
                lines.append(f"EGRIS cross {number} {node} {edge} {times}")
    return lines + ["EGRIS end", "ngspice-42 done"]


GOOD = "\n".join(log_lines()) + "\n"


def test_parse_good_log():
    runs = ring.parse(GOOD, FOUND, "ring here", "log")
    assert [run["bypassed"] for run in runs] == [[], [1, 2]]
    assert [run["extensions"] for run in runs] == [0, 1]
    first = runs[0]
    assert first["period_ps"] == pytest.approx(2500.0)
    assert first["window_ps"] == pytest.approx([5000.0, 12500.0])
    assert first["simulated_ns"] == pytest.approx(17.0)
    assert set(first["crossings"]) == set(ring.nodes())
    assert first["crossings"]["in1"]["rise"] == pytest.approx([5000.0, 7500.0, 10000.0])
    # mux5 is the fifteenth node, 700 ps after in1, and falls a nanosecond after it rises
    assert first["crossings"]["mux5"]["fall"] == pytest.approx([6700.0, 9200.0, 11700.0])


def test_parse_takes_crossings_on_both_ends_of_the_window():
    text = GOOD.replace("EGRIS cross 1 cut2 rise 5200e-12", "EGRIS cross 1 cut2 rise 5000e-12")
    text = text.replace("6250e-12 8750e-12 11250e-12", "6250e-12 8750e-12 12500e-12", 1)
    runs = ring.parse(text, FOUND, "ring here", "log")
    assert runs[1]["crossings"]["cut2"]["rise"][0] == pytest.approx(5000.0)
    assert runs[0]["crossings"]["mux2"]["fall"][-1] == pytest.approx(12500.0)


def replaced(old, new, count=1):
    assert GOOD.count(old) >= count, old
    return GOOD.replace(old, new, count)


def dropped(prefix):
    lines = [line for line in GOOD.splitlines() if not line.startswith(prefix)]
    assert len(lines) == len(GOOD.splitlines()) - 1, prefix
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    (dropped("EGRIS end"), "ring here: the session stopped before its end; log log"),
    (replaced("EGRIS end", "EGRIS fail 1 rises=4 tstop=2.1e-08\nEGRIS end"),
     r"ring here: configuration 1 did not reach its last measured crossing \(rises=4 tstop=2.1e-08\); log log"),
    (replaced("EGRIS cross 0 in2 rise 5150e-12 7650e-12 10150e-12", "EGRIS cross 0 in2 rise 5150e-12 7650e-12"),
     "ring here: unparsed line 'EGRIS cross 0 in2 rise 5150e-12 7650e-12'; log log"),
    (replaced("EGRIS cross 0 in2 rise", "EGRIS cross 0 in2 up"), "unparsed line 'EGRIS cross 0 in2 up"),
    (replaced("EGRIS ring 1 ", "EGRIS ring one "), "unparsed line 'EGRIS ring one"),
    (replaced("5000e-12 12500e-12 1.7e-08 0", "$&t_first 12500e-12 1.7e-08 0"), "unparsed line 'EGRIS ring 0"),
    (replaced("5000e-12 12500e-12 1.7e-08 1", "5000e-12 12500e-12 1.7e-08"), "unparsed line 'EGRIS ring 1"),
    (replaced("EGRIS end", "EGRIS other 0\nEGRIS end"), "unparsed line 'EGRIS other 0'"),
    (replaced("EGRIS end", "EGRIS \nEGRIS end"), "unparsed line 'EGRIS '"),
    (replaced("EGRIS end", "EGRIS ring 2 2500e-12 5000e-12 12500e-12 1.7e-08 0\nEGRIS end"),
     "unparsed line 'EGRIS ring 2 "),
    (replaced("EGRIS end", "EGRIS ring 0 2500e-12 5000e-12 12500e-12 1.7e-08 0\nEGRIS end"),
     "unparsed line 'EGRIS ring 0 "),
    (replaced("EGRIS end", "EGRIS cross 0 in2 rise 5150e-12 7650e-12 10150e-12\nEGRIS end"),
     "unparsed line 'EGRIS cross 0 in2 rise"),
    (replaced("EGRIS end", "EGRIS cross 0 out9 rise 5150e-12 7650e-12 10150e-12\nEGRIS end"),
     "unparsed line 'EGRIS cross 0 out9 rise"),
    (replaced("EGRIS ring 0 2500e-12 5000e-12 12500e-12", "EGRIS ring 0 -2500e-12 5000e-12 12500e-12"),
     "configuration 0 printed a period of -2.5e-09 s"),
    (replaced("EGRIS ring 0 2500e-12 5000e-12 12500e-12", "EGRIS ring 0 2500e-12 12500e-12 5000e-12"),
     "configuration 0 printed a period of"),
    (dropped("EGRIS ring 1 "), "ring here: configuration 1 printed no period; log log"),
    (dropped("EGRIS cross 1 mux4 fall"), "ring here: configuration 1 printed no mux4 crossings; log log"),
    (replaced("EGRIS cross 1 cut2 rise 5200e-12", "EGRIS cross 1 cut2 rise 4999e-12"),
     "ring here: configuration 1 cut2 crossings lie outside the measured cycles; log log"),
    (replaced("6250e-12 8750e-12 11250e-12", "6250e-12 8750e-12 12501e-12"),
     "configuration 0 mux2 crossings lie outside the measured cycles"),
    (replaced("5200e-12 7700e-12 10200e-12", "7700e-12 5200e-12 10200e-12"),
     "configuration 0 cut2 crossings are not ascending"),
    (replaced("5200e-12 7700e-12 10200e-12", "5200e-12 nan 10200e-12"), "a value that is not a number"),
    (replaced("5000e-12 12500e-12 1.7e-08 0", "5000e-12 inf 1.7e-08 0"), "a value that is not a number"),
    (replaced("Note: No compatibility", "Error: measure  t_mux3_fall_2  when(WHEN) : out of interval\nNote: No"),
     "ring here: Error: measure  t_mux3_fall_2  when\\(WHEN\\) : out of interval; log log"),
    (replaced("EGRIS cross 1 in1", " meas tran t_cut4_rise_1 failed!\nEGRIS cross 1 in1"), "t_cut4_rise_1 failed!"),
    (replaced("EGRIS end", "doAnalyses: TRAN:  Timestep too small; time = 5.1e-09\nEGRIS end"), "Timestep too small"),
    (replaced("EGRIS end", "Warning: singular matrix:  check node in3\nEGRIS end"), "singular matrix"),
], ids=["no end", "fail line", "two crossings", "edge word", "configuration word", "unexpanded vector",
        "four ring values", "unknown kind", "bare prefix", "no period", "no crossings", "before the window",
        "after the window", "descending", "nan crossing", "inf window", "measure error", "meas failed",
        "timestep too small", "singular matrix", "configuration past the plan", "period twice", "crossings twice",
            "unknown node", "negative period", "window backwards"])
def test_a_bad_log_fails(text, message):
    with pytest.raises(EgrisError, match=message):
        ring.parse(text, FOUND, "ring here", "log")


def test_a_fail_line_without_its_configuration_fails():
    with pytest.raises(EgrisError, match="ring here"):
        ring.parse(replaced("EGRIS end", "EGRIS fail\nEGRIS end"), FOUND, "ring here", "log")


# sessions and parts

FAKE = """#!/bin/sh
cp session.sp {seen}
case $(pwd) in *-{failing}) exit 1;; esac
cat {logs}/fake-$(sed -n '1s/.* //p' session.sp).log
exit {status}
"""


def one_config_log(number=0):
    """A log of one configuration, numbered as the first of its part."""
    lines = log_lines([FOUND[number]])
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_session(tmp_path, monkeypatch):
    """A stand-in ngspice first on PATH that prints the log given for the count of configurations in its deck,
    exits with a given status, and fails outright in the folder of one part where asked."""
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    monkeypatch.setattr(ring.kit_stage, "load_kit", lambda corner: {})
    monkeypatch.setattr(ring, "inverting", lambda kit, cell: True)
    monkeypatch.setattr(ring, "configurations", lambda plan, is_inverting: list(FOUND))
    monkeypatch.setattr(ring, "render", lambda cell, corner, plan, chosen, *settings:
                        (f"* configurations {len(chosen)}\n.end\n", chosen, True))
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")

    def install(logs, status=0, failing="none"):
        for count, text in logs.items():
            (tmp_path / f"fake-{count}.log").write_text(text)
        script = folder / "ngspice"
        script.write_text(FAKE.format(seen=tmp_path / "seen.sp", logs=tmp_path, status=status, failing=failing))
        script.chmod(0o755)
        return ring.result_path(CLKINV, CORNER)

    return install


def test_parts_hold_every_configuration_once_in_plan_order():
    found = ring.configurations("odd", True)
    for count in range(1, len(found) + 2):
        cut = ring.parts(found, count)
        assert [bypassed for part in cut for bypassed in part] == found
        sizes = [len(part) for part in cut]
        assert len(cut) == min(count, len(found)) and max(sizes) - min(sizes) <= 1 and min(sizes) >= 1
    with pytest.raises(EgrisError, match="at least one session"):
        ring.parts(found, 0)


def test_the_ci_sample_takes_four_sessions_a_ring_on_eight_workers():
    assert ring.sessions_a_ring(2, 8) == 4 and ring.sessions_a_ring(18, 8) == 1 and ring.sessions_a_ring(2, 1) == 1
    assert [len(part) for part in ring.parts(ring.configurations("odd", True), 4)] == [4, 4, 4, 4]
    assert [len(part) for part in ring.parts(ring.configurations("pairs", False), 4)] == [3, 3, 3, 2]


@pytest.mark.parametrize("text, status, message", [
    (replaced("EGRIS end", "EGRIS fail 1 rises=4 tstop=2.1e-08\nEGRIS end"), 0, "configuration 1 did not reach"),
    (GOOD, 1, "ngspice exited with 1"),
    (dropped("EGRIS end"), 0, "the session stopped before its end"),
], ids=["fail line", "exit status", "no end"])
def test_a_failed_session_writes_no_ring_run(fake_session, tmp_path, text, status, message):
    result = fake_session({2: text}, status)
    result.parent.mkdir(parents=True)
    result.write_text("an earlier run")
    log = tmp_path / "build" / "runs" / f"ring-{CLKINV}-{CORNER}-1" / "session.log"
    with pytest.raises(EgrisError, match=f"^{CLKINV} {CORNER} ring part 1: {message}.*log {log}"):
        ring.run([(CLKINV, CORNER, "odd")], workers=1)
    assert (tmp_path / "seen.sp").read_text() == "* configurations 2\n.end\n"
    assert not result.exists()


def test_a_failed_part_writes_no_ring_run(fake_session, tmp_path):
    result = fake_session({1: one_config_log()}, failing="2")
    result.parent.mkdir(parents=True)
    result.write_text("an earlier run")
    with pytest.raises(EgrisError, match=f"^{CLKINV} {CORNER} ring part 2: ngspice exited with 1"):
        ring.run([(CLKINV, CORNER, "odd")], workers=2)
    assert not result.exists()


def test_no_ngspice_on_path_fails(fake_session, tmp_path, monkeypatch):
    result = fake_session({2: GOOD})
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(EgrisError, match="ngspice is not on PATH"):
        ring.run([(CLKINV, CORNER, "odd")], workers=1)
    assert not result.exists()


def test_a_good_session_writes_a_run_that_the_solver_reads(fake_session, tmp_path):
    result = fake_session({2: GOOD})
    assert ring.run([(CLKINV, CORNER, "odd")], workers=1) == [result]
    assert result == tmp_path / "build" / "ring" / CLKINV / f"{CORNER}.json"
    stored = json.loads(result.read_text())
    assert set(ring_solve.KEYS) <= set(stored)
    assert all(set(ring_solve.CONFIGURATION_KEYS) <= set(entry) for entry in stored["configurations"])
    assert (stored["cell"], stored["corner"], stored["plan"], stored["inverting"]) == (CLKINV, CORNER, "odd", True)
    assert stored["run"].startswith(f"egris ring {CORNER} at ") and stored["sessions"] == 1

    run = ring_solve.load(result)
    assert (run["cell"], run["corner"], run["inverting"], run["stages"]) == (CLKINV, CORNER, True, 5)
    assert ring_solve.periods_of(run) == pytest.approx({frozenset(): 2500.0, frozenset({1, 2}): 2500.0})
    assert run["configurations"][frozenset({1, 2})]["crossings"]["in1"]["fall"] == pytest.approx([6000.0, 8500.0,
                                                                                                  11000.0])
    assert ring.stored() == [result]


def test_parts_merge_into_the_run_of_one_session(fake_session, tmp_path):
    result = fake_session({1: one_config_log(), 2: GOOD})
    ring.run([(CLKINV, CORNER, "odd")], workers=1)
    whole = ring_solve.load(result)
    assert ring.run([(CLKINV, CORNER, "odd")], workers=2) == [result]
    stored = json.loads(result.read_text())
    assert stored["sessions"] == 2 and [entry["bypassed"] for entry in stored["configurations"]] == [[], [1, 2]]
    split = ring_solve.load(result)
    assert split["configurations"] == whole["configurations"]
    assert {key: split[key] for key in ring_solve.KEYS if key != "run"} == \
        {key: whole[key] for key in ring_solve.KEYS if key != "run"}


def test_merge_fails_on_a_configuration_missing_or_run_twice():
    part = {"inverting": True, "cpu_s": 1.0, "configurations": ring.parse(GOOD, FOUND, "ring here", "log")}
    single = dict(part, configurations=part["configurations"][:1])
    first, second = (dict(part, configurations=[entry]) for entry in part["configurations"])
    merged = ring.merge(CLKINV, CORNER, "odd", [second, first], FOUND, "a run")
    assert (merged["cpu_s"], merged["sessions"]) == (2.0, 2)
    assert merged["configurations"] == part["configurations"]
    for done in ([single], [part, single], [single, single]):
        with pytest.raises(EgrisError, match="do not hold each configuration of the plan 'odd' once"):
            ring.merge(CLKINV, CORNER, "odd", done, FOUND, "a run")
    with pytest.raises(EgrisError, match="disagree on whether the cell inverts"):
        ring.merge(CLKINV, CORNER, "odd", [single, dict(single, inverting=False)], FOUND, "a run")


def test_run_refuses_a_cell_that_is_not_under_test():
    with pytest.raises(EgrisError, match=f"{NAND} is not a cell under test of the ring"):
        ring.run([(NAND, CORNER, "odd")])


# stored runs

def test_stored_runs_are_narrowed_by_cell_and_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    with pytest.raises(EgrisError, match="build/ring: no stored ring run$"):
        ring.stored()
    (tmp_path / "build" / "ring" / ISOBUF).mkdir(parents=True)
    with pytest.raises(EgrisError, match="no stored ring run$"):
        ring.stored()

    runs = {(cell, corner): tmp_path / "build" / "ring" / cell / f"{corner}.json"
            for cell in (CLKINV, ISOBUF) for corner in (CORNER, "ss_100C_1v60")}
    for path in runs.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("{}")
    assert ring.stored() == sorted(runs.values())
    assert ring.stored([ISOBUF]) == sorted(runs[ISOBUF, corner] for corner in (CORNER, "ss_100C_1v60"))
    assert ring.stored(corners=[CORNER]) == sorted(runs[cell, CORNER] for cell in (CLKINV, ISOBUF))
    assert ring.stored([CLKINV], ["ss_100C_1v60"]) == [runs[CLKINV, "ss_100C_1v60"]]
    with pytest.raises(EgrisError, match="no stored ring run of the cells and corners named"):
        ring.stored([NAND])
    with pytest.raises(EgrisError, match="no stored ring run of the cells and corners named"):
        ring.stored([CLKINV], ["ff_n40C_1v95"])


# the stored CI sample, with stage 3's crossings copied from the file as literals

def test_stored_sample_is_the_odd_plan():
    run = ring_solve.load(STORED)
    assert (run["cell"], run["corner"], run["inverting"]) == (CLKINV, CORNER, True)
    assert set(run["configurations"]) == set(ring.configurations("odd", True))


def test_direct_delay_of_stage_3_by_hand():
    # all selected: each in3 edge is followed by the opposite cut3 edge
    in3_rise = [6102.39, 8787.12, 11472.7]
    cut3_fall = [6134.24, 8818.96, 11504.5]
    in3_fall = [7502.01, 10188.3, 12872.6]
    cut3_rise = [7529.04, 10215.1, 12899.6]
    falling = (31.85 + 31.84 + 31.80) / 3
    rising = (27.03 + 26.80 + 27.00) / 3
    assert [b - a for a, b in zip(in3_rise, cut3_fall)] == pytest.approx([31.85, 31.84, 31.80])
    assert [b - a for a, b in zip(in3_fall, cut3_rise)] == pytest.approx([27.03, 26.80, 27.00])
    direct = (falling + rising) / 2
    assert direct == pytest.approx(29.3867, abs=1e-4)
    assert ring_solve.direct_delay(ring_solve.load(STORED), 3) == pytest.approx(direct, abs=0.01)


def test_mux_residual_of_stage_3_by_hand():
    assert ring_solve.helpers(3, 5) == (2, 1)
    # A0 to X, cut3 to mux3 with stage 3 selected: all selected, then stages 1 and 2 bypassed
    all_selected = ((7630.19 - 7529.04 + 10316.4 - 10215.1 + 13000.7 - 12899.6) / 3
                    + (6329.72 - 6134.24 + 9014.5 - 8818.96 + 11700.0 - 11504.5) / 3) / 2
    first_two = ((7303.31 - 7202.2 + 9882.6 - 9781.5 + 12462.3 - 12361.2) / 3
                 + (5986.51 - 5791.02 + 8565.02 - 8369.48 + 11144.2 - 10948.6) / 3) / 2
    # A1 to X, in3 to mux3 with stage 3 bypassed: stages 2 and 3, then stages 1 and 3
    second_third = ((7299.34 - 7184.93 + 9872.9 - 9758.7 + 12447.0 - 12332.8) / 3
                    + (6128.61 - 5943.3 + 8700.29 - 8514.99 + 11274.1 - 11088.7) / 3) / 2
    first_third = ((7311.05 - 7196.73 + 9890.12 - 9775.74 + 12469.6 - 12355.2) / 3
                   + (6067.03 - 5881.67 + 8645.64 - 8460.27 + 11224.8 - 11039.4) / 3) / 2
    assert [all_selected, first_two] == pytest.approx([148.345, 148.3233], abs=1e-4)
    assert [second_third, first_third] == pytest.approx([149.8033, 149.8717], abs=1e-4)
    residual = (all_selected + first_two) / 2 - (second_third + first_third) / 2
    assert residual == pytest.approx(-1.5033, abs=1e-4)
    assert ring_solve.mux_residual(ring_solve.load(STORED), 3) == pytest.approx(residual, abs=0.01)


def project_with(tmp_path, contents):
    """A project folder whose build holds one stored clkinvkapwr_2 ring run."""
    path = tmp_path / "project" / "build" / "ring" / CLKINV / f"{CORNER}.json"
    path.parent.mkdir(parents=True)
    path.write_text(contents)
    return tmp_path / "project"


def egris_ring(project, action):
    environment = dict(copy_environment(), EGRIS_ROOT=str(project), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "egris.cli", "ring", action], cwd=project, capture_output=True,
                          text=True, env=environment)


def test_ring_check_passes_the_stored_sample(tmp_path):
    run = egris_ring(project_with(tmp_path, STORED.read_text()), "check")
    assert run.returncode == 0, run.stderr
    assert "egris ring: 5 gates in 1 runs, 0 over the bound" in run.stdout
    assert f"{CLKINV} {CORNER} stage 3: solved 28.01 ps, residual -1.50, corrected 29.52, direct 29.39" in run.stdout
    assert "MISS" not in run.stdout + run.stderr


def test_ring_check_misses_a_gate_whose_direct_delay_moved_and_solve_still_passes(tmp_path):
    # cut3 made 6 ps late with every stage selected: the direct delay rises by 6 ps and the residual
    # falls by 3 ps, so stage 3's error of +0.13 ps becomes about -2.87 ps against 2 ps
    contents = json.loads(STORED.read_text())
    selected = next(entry for entry in contents["configurations"] if entry["bypassed"] == [])
    for edge in ("rise", "fall"):
        selected["crossings"]["cut3"][edge] = [time + 6.0 for time in selected["crossings"]["cut3"][edge]]
    project = project_with(tmp_path, json.dumps(contents))

    check = egris_ring(project, "check")
    assert check.returncode == 1, check.stderr
    assert re.search(f"MISS {CLKINV} {CORNER} stage 3: 1.4[0-9] of the bound", check.stderr)
    assert check.stderr.count("MISS") == 1
    assert "egris ring: 5 gates in 1 runs, 1 over the bound" in check.stdout
    assert "stage 3: solved 28.01 ps, residual -4.50, corrected 32.52, direct 35.39, error -2.87" in check.stdout

    solve = egris_ring(project, "solve")
    assert solve.returncode == 0, solve.stderr
    assert "1 over the bound" in solve.stdout


def test_ring_check_with_no_stored_run_fails(tmp_path):
    project = tmp_path / "project"
    (project / "build").mkdir(parents=True)
    run = egris_ring(project, "check")
    assert run.returncode == 2
    assert "build/ring: no stored ring run" in run.stderr
