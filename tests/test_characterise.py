import json
import re

import pytest

from egris import characterise, kit, logic, measure, paths
from egris.errors import EgrisError

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
MUX = "sky130_fd_sc_hd__mux2_4"
FLIP = {"rise": "fall", "fall": "rise"}


def raw(delay, edge, transition=30e-12, energy=1e-14):
    point = [0.0] * measure.FIELDS
    point[measure.T_IN] = 1e-10
    point[measure.T_OUT] = 1e-10 + delay
    point[measure.T_SLEW_A] = 1e-10
    point[measure.T_SLEW_B] = 1e-10 + transition
    point[measure.E_SUPPLY] = energy
    point[measure.P_BEGIN] = -1e-12
    point[measure.Q_IN] = -2e-15 if edge == "rise" else 2.2e-15
    point[measure.V_END] = point[measure.V_SETTLE] = 1.8
    point[measure.T_STOP] = 1e-9
    return point


def block(label, pin, state, in_edge, sense=1):
    return {"label": label, "output": "X", "pin": pin, "state": state, "sense": sense, "in_edge": in_edge,
            "out_edge": in_edge if sense > 0 else FLIP[in_edge], "tag": "grid",
            "slews": [0.01, 0.1], "loads": [0.001, 0.01]}


def session(states, pin="A"):
    """Meta and points of one arc; each state gives its delay as a function of (output edge, i, j)."""
    meta, points = [], {}
    for state, delay in states:
        for edge in ("rise", "fall"):
            label = f"t{len(meta)}"
            entry = block(label, pin, state, edge)
            meta.append(entry)
            for i in range(2):
                for j in range(2):
                    points[("timing", label, i, j)] = raw(delay(entry["out_edge"], i, j), edge)
    return meta, points


@pytest.fixture
def typical(in_build):
    return kit.load_kit("tt_025C_1v80")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_crossing_edges_take_the_slower_state_of_each_edge(typical, order):
    # one state rises in 20 ps and falls in 5, the other rises in 10 and falls in 12
    states = [({"SLEEP": 0}, lambda edge, i, j: 20e-12 if edge == "rise" else 5e-12),
              ({"SLEEP": 1}, lambda edge, i, j: 10e-12 if edge == "rise" else 12e-12)]
    meta, points = session([states[index] for index in order])
    arcs, _, _ = characterise.assemble(typical, CELL, meta, points, "grid")
    assert len(arcs) == 1 and arcs[0]["when"] is None
    assert arcs[0]["cell_rise"] == [[pytest.approx(0.020)] * 2] * 2
    assert arcs[0]["cell_fall"] == [[pytest.approx(0.012)] * 2] * 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slower_state_is_taken_at_each_point(typical, order):
    # the first state is slower at the small load, the second at the large one
    states = [({"SLEEP": 0}, lambda edge, i, j: (30e-12 if j == 0 else 40e-12) + i * 1e-12),
              ({"SLEEP": 1}, lambda edge, i, j: (20e-12 if j == 0 else 50e-12) + i * 2e-12)]
    meta, points = session([states[index] for index in order])
    arcs, _, _ = characterise.assemble(typical, CELL, meta, points, "grid")
    expected = [[0.030, 0.050], [0.031, 0.052]]
    for name in ("cell_rise", "cell_fall"):
        assert arcs[0][name] == [[pytest.approx(value) for value in row] for row in expected]


def test_a_pin_with_opposite_senses_gets_a_group_per_state(typical):
    meta, points = [], {}
    for state, sense in (({"SLEEP": 0}, 1), ({"SLEEP": 1}, -1)):
        for edge in ("rise", "fall"):
            label = f"t{len(meta)}"
            meta.append(block(label, "A", state, edge, sense))
            for i in range(2):
                for j in range(2):
                    points[("timing", label, i, j)] = raw(15e-12, edge)
    arcs, _, _ = characterise.assemble(typical, CELL, meta, points, "grid")
    assert sorted(arc["when"] for arc in arcs) == ["!SLEEP", "SLEEP"]


def test_rise_and_fall_capacitance_each_come_from_their_own_edge(typical):
    meta, points = session([({"SLEEP": 0}, lambda edge, i, j: 20e-12)])
    _, _, capacitance = characterise.assemble(typical, CELL, meta, points, "grid")
    assert capacitance["A"]["rise"] == pytest.approx(2e-15 / 1.8 * 1e12)
    assert capacitance["A"]["fall"] == pytest.approx(2.2e-15 / 1.8 * 1e12)


def still_session(states, end=0.0):
    meta, points = [], {}
    for state, energy in states:
        for edge in ("rise", "fall"):
            label = f"t{len(meta)}"
            meta.append({"label": label, "output": "X", "pin": "A", "state": state, "sense": 0, "in_edge": edge,
                         "out_edge": None, "tag": "grid", "slews": [0.01, 0.1], "loads": [0.0005]})
            for i in range(2):
                point = raw(0.0, edge, energy=energy * (1 if edge == "rise" else 2))
                point[measure.V_END] = end
                point[measure.V_DEVIATION] = abs(end)
                points[("timing", label, i, 0)] = point
    return meta, points


def test_every_still_state_gets_its_own_input_power(typical):
    meta, points = still_session([({"SLEEP": 1}, 1e-15), ({"SLEEP": 0}, 3e-15)])
    _, power, _ = characterise.assemble(typical, CELL, meta, points, "grid")
    found = {entry["when"]: (entry["rise_power"], entry["fall_power"]) for entry in power}
    assert found == {"SLEEP": ([pytest.approx(0.001)] * 2, [pytest.approx(0.002)] * 2),
                     "!SLEEP": ([pytest.approx(0.003)] * 2, [pytest.approx(0.006)] * 2)}


def test_a_still_edge_that_moves_the_output_fails(typical):
    meta, points = still_session([({"SLEEP": 1}, 1e-15)], end=0.5)
    with pytest.raises(EgrisError, match="A rise when SLEEP at 0.01 ns: the output ended 0.5 V from where it began"):
        characterise.assemble(typical, CELL, meta, points, "grid")


def test_every_still_state_is_planned(typical):
    # X = A&!SLEEP: A edges leave X still only with SLEEP high, SLEEP edges only with A low
    blocks, meta = characterise.plan(typical, CELL, 10, [("grid", [0.1], [0.01])], 0.0005)
    still = sorted((entry["pin"], tuple(entry["state"].items()), entry["in_edge"]) for entry in meta
                   if entry["out_edge"] is None)
    assert still == [("A", (("SLEEP", 1),), "fall"), ("A", (("SLEEP", 1),), "rise"),
                     ("SLEEP", (("A", 0),), "fall"), ("SLEEP", (("A", 0),), "rise")]


def test_envelope_needs_equal_shapes():
    assert characterise.envelope([[[1, 5]], [[3, 2]]]) == [[3, 5]]
    assert characterise.envelope([[[3, 2]], [[1, 5]]]) == [[3, 5]]
    with pytest.raises(EgrisError, match="shapes"):
        characterise.envelope([[[1, 2]], [[1, 2, 3]]])


def test_every_still_state_of_a_mux_input_is_planned():
    facts = json.loads((paths.ROOT / "tests" / "cases" / "kit_tt_mux2.json").read_text())
    _, meta = characterise.plan(facts, MUX, 10, [("grid", [0.1], [0.01])], 0.0005)
    still = {(entry["pin"], logic.condition(entry["state"])) for entry in meta if entry["out_edge"] is None}
    # A0 toggling with S high leaves X still whichever level A1 holds, and S toggling with A0 equal to A1
    assert still == {("A0", "!A1&S"), ("A0", "A1&S"), ("A1", "!A0&!S"), ("A1", "A0&!S"),
                     ("S", "!A0&!A1"), ("S", "A0&A1")}
    timing = {(entry["pin"], logic.condition(entry["state"])) for entry in meta if entry["out_edge"] is not None}
    assert timing == {("A0", "!A1&!S"), ("A0", "A1&!S"), ("A1", "!A0&S"), ("A1", "A0&S"),
                      ("S", "!A0&A1"), ("S", "A0&!A1")}


# sessions split by point count

def blocks_of(*sizes):
    return [{"slews": [0.1] * rows, "loads": [0.01] * columns} for rows, columns in sizes]


@pytest.mark.parametrize("limit, found", [(300, [[0, 1, 2]]), (299, [[0, 1], [2]]), (99, [[0], [1], [2]]),
                                          (None, [[0, 1, 2]])])
def test_blocks_are_grouped_by_point_count(limit, found):
    assert characterise.parts(blocks_of((10, 10), (10, 10), (10, 10)), limit) == found


def task_of(points, devices):
    return ("deck", "\n".join(["* cell"] + ["M1 a b c d nfet"] * devices), "where", set(range(points)))


@pytest.mark.parametrize("sizes, workers, found", [
    ([(100, 1), (300, 1)], 2, [False, True]),
    ([(300, 1), (100, 1)], 2, [True, False]),
    ([(200, 1), (200, 1)], 2, [False, False]),
    ([(201, 1), (199, 1)], 2, [True, False]),
    ([(199, 1), (201, 1)], 2, [False, True]),
    ([(100, 4), (300, 1)], 2, [True, False]),
    ([(300, 1), (100, 1)], 1, [False, False]),
    ([(300, 1)], 2, [True]),
])
def test_a_session_is_cut_only_past_one_workers_share_of_its_corner(sizes, workers, found):
    assert characterise.cut([task_of(*size) for size in sizes], workers) == found


def test_a_two_worker_pool_runs_each_cell_of_a_corner_whole(monkeypatch):
    asked = []
    cells = ["big", "a", "b", "c"]
    corners = ["tt_025C_1v80", "ss_100C_1v60"]

    def grid_tasks(cell, corner_name, limit=characterise.SESSION_POINTS):
        asked.append((cell, corner_name, limit))
        size = 290 if cell == "big" else 100
        tasks = [task_of(size, 1)] if limit is None else [task_of(size // 2, 1), task_of(size - size // 2, 1)]
        return tasks, ({"slew": [], "load": []}, (None, [], []))

    def run_groups(groups):
        raise EgrisError(f"sessions {[len(group) for group in groups]}")

    monkeypatch.setattr(characterise, "grid_tasks", grid_tasks)
    monkeypatch.setattr(characterise, "run_groups", run_groups)
    # two workers share 295 of the 590 work units of a corner, four 147.5
    for workers, sessions in ((2, [1, 1, 1, 1, 1, 1, 1, 1]), (4, [2, 1, 1, 1, 2, 1, 1, 1])):
        asked.clear()
        monkeypatch.setenv("EGRIS_JOBS", str(workers))
        with pytest.raises(EgrisError, match=re.escape(f"sessions {sessions}")):
            characterise.characterise(cells, corners)
        assert [(cell, corner) for cell, corner, limit in asked if limit is None] == [
            (cell, corner) for corner in corners for cell in cells]


def test_a_split_session_holds_every_point_once_and_the_leakage_first(in_build):
    whole, _ = characterise.session_tasks(CELL, "tt_025C_1v80", [("grid", [0.01, 0.1, 1.0], [0.001, 0.01])])
    split, (_, meta, states) = characterise.session_tasks(CELL, "tt_025C_1v80",
                                                          [("grid", [0.01, 0.1, 1.0], [0.001, 0.01])], limit=6)
    assert len(whole) == 1 and len(split) == len(characterise.parts(meta, 6)) > 2
    expected = [task[3] for task in split]
    assert set().union(*expected) == whole[0][3]
    assert sum(len(points) for points in expected) == len(whole[0][3])
    leakage = [{key for key in points if key[0] == "leakage"} for points in expected]
    assert len(leakage[0]) == len(states) and not any(leakage[1:])
    assert [task[2] for task in split][-1].endswith(f"part {len(split)} of {len(split)}")


@pytest.mark.parametrize("sizes", [(1, 3), (3, 1)])
def test_groups_run_the_largest_session_first_and_merge(monkeypatch, sizes):
    order = []

    def fake(tasks, jobs=None):
        order.extend(task[2] for task in tasks)
        return [{key: task[2] for key in task[3]} for task in tasks]

    monkeypatch.setattr(characterise.jobs, "run_sessions", fake)
    groups = [[("deck", "", f"a{number}", {("timing", f"a{number}", i, 0) for i in range(size)})
               for number, size in enumerate(sizes)], [("deck", "", "b", {("timing", "b", 0, 0), ("timing", "b", 1, 0)})]]
    merged = characterise.run_groups(groups)
    largest = f"a{sizes.index(3)}"
    assert order[0] == largest and order[1] == "b"
    assert len(merged[0]) == 4 and set(merged[1].values()) == {"b"}


def test_a_point_returned_by_two_parts_fails(monkeypatch):
    monkeypatch.setattr(characterise.jobs, "run_sessions",
                        lambda tasks, jobs=None: [{("timing", "t0", 0, 0): 1.0} for _ in tasks])
    with pytest.raises(EgrisError, match="another part"):
        characterise.run_groups([[("deck", "", "p1", set()), ("deck", "", "p2", set())]])


@pytest.mark.parametrize("devices", [(1, 4), (4, 1)])
def test_groups_run_the_most_devices_first_at_equal_points(monkeypatch, devices):
    order = []
    monkeypatch.setattr(characterise.jobs, "run_sessions",
                        lambda tasks, jobs=None: order.extend(task[2] for task in tasks) or [{} for _ in tasks])
    netlists = ["\n".join([".subckt cell A Y"] + [f"M{n} Y A 0 0 nfet" for n in range(count)] + [".ends"])
                for count in devices]
    characterise.run_groups([[("deck", netlists[0], "first", {("timing", "a", 0, 0)})],
                             [("deck", netlists[1], "second", {("timing", "b", 0, 0)})]])
    assert order[0] == ("first" if devices[0] > devices[1] else "second")


@pytest.mark.parametrize("method, first", [(None, {"A": "1.8", "SLEEP": "0"}), ("held", {"A": "1.8", "SLEEP": "0"}),
                                            ("driven", {"A": "0", "SLEEP": "1.8"})])
def test_leakage_states_start_where_the_cell_asks(in_build, monkeypatch, method, first):
    entry = {"name": CELL, "drive_kohm": 10} | ({"leakage": method} if method else {})
    monkeypatch.setattr(characterise.config, "cell", lambda name: entry)
    states = {state["when"]: state for state in characterise.leakage_states(kit.load_kit("tt_025C_1v80"), CELL)}
    assert states["A&!SLEEP"]["levels"] == {"A": "1.8", "SLEEP": "0"}
    assert states["A&!SLEEP"]["from"] == first


def test_an_unknown_leakage_method_fails(in_build, monkeypatch):
    monkeypatch.setattr(characterise.config, "cell", lambda name: {"name": CELL, "drive_kohm": 10, "leakage": "drivn"})
    with pytest.raises(EgrisError, match="leakage = 'drivn', not held or driven"):
        characterise.leakage_states(kit.load_kit("tt_025C_1v80"), CELL)
