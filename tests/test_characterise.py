import pytest

from egris import characterise, kit

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


def raw(delay, edge):
    # t_in, t_out, slew a, slew b, energy, power before, input charge, v begin, v end, t stop, tries
    charge = -2e-15 if edge == "rise" else 2e-15
    return [1e-10, 1e-10 + delay, 1e-10, 1.3e-10, 1e-14, -1e-12, charge, 0.0, 1.8, 1e-9, 0]


def block(label, state, in_edge):
    return {"label": label, "output": "X", "pin": "A", "state": state, "sense": 1, "in_edge": in_edge,
            "out_edge": in_edge, "tag": "grid", "slews": [0.01, 0.1], "loads": [0.001, 0.01]}


@pytest.mark.parametrize("slow_first", [True, False])
def test_a_unate_arc_takes_its_slowest_state_in_either_order(in_build, slow_first):
    facts = kit.load_kit("tt_025C_1v80")
    states = [({"SLEEP": 0}, 20e-12), ({"SLEEP": 1}, 10e-12)]
    if not slow_first:
        states.reverse()
    meta, points = [], {}
    for state, delay in states:
        for edge in ("rise", "fall"):
            label = f"t{len(meta)}"
            meta.append(block(label, state, edge))
            for i in range(2):
                for j in range(2):
                    points[("timing", label, i, j)] = raw(delay, edge)
    arcs, _, capacitance = characterise.assemble(facts, CELL, meta, points, "grid")
    assert len(arcs) == 1 and arcs[0]["when"] is None
    assert arcs[0]["state"] == {"SLEEP": 0}
    assert arcs[0]["cell_rise"][1][1] == pytest.approx(0.020)
    assert capacitance["A"]["rise"] == pytest.approx(2e-15 / 1.8 * 1e12)


def test_a_pin_with_opposite_senses_gets_a_group_per_state(in_build):
    facts = kit.load_kit("tt_025C_1v80")
    meta, points = [], {}
    for state, sense in (({"SLEEP": 0}, 1), ({"SLEEP": 1}, -1)):
        for edge in ("rise", "fall"):
            label = f"t{len(meta)}"
            entry = block(label, state, edge)
            entry["sense"] = sense
            entry["out_edge"] = edge if sense > 0 else {"rise": "fall", "fall": "rise"}[edge]
            meta.append(entry)
            for i in range(2):
                for j in range(2):
                    points[("timing", label, i, j)] = raw(15e-12, edge)
    arcs, _, _ = characterise.assemble(facts, CELL, meta, points, "grid")
    assert sorted(arc["when"] for arc in arcs) == ["!SLEEP", "SLEEP"]
