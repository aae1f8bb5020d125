import json

import pytest

from egris import liberty, paths, verify
from egris.errors import EgrisError


def test_bound_is_the_larger_of_share_and_floor():
    # 5% of 100 ps is 5 ps; 5% of 10 ps is below the 2 ps floor
    assert verify.compare("delay", 0.1049, 0.1)[1] < 1.0
    assert verify.compare("delay", 0.1051, 0.1)[1] > 1.0
    assert verify.compare("delay", 0.0119, 0.010)[1] < 1.0
    assert verify.compare("delay", 0.0121, 0.010)[1] > 1.0
    assert verify.compare("delay", 0.0079, 0.010)[1] > 1.0
    assert verify.compare("energy", 0.0104, 0.010)[1] < 1.0
    assert verify.compare("energy", 0.0106, 0.010)[1] > 1.0
    assert verify.compare("energy", -0.0106, -0.010)[1] > 1.0
    assert verify.compare("leakage", 0.00211, 0.002)[1] > 1.0   # 5.5% of 2 pW
    assert verify.compare("leakage", 0.00209, 0.002)[1] < 1.0
    assert verify.compare("leakage", 0.00031, 0.0002)[1] > 1.0  # 0.11 pW over, past the 0.1 pW floor
    assert verify.compare("leakage", 0.00029, 0.0002)[1] < 1.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_keeps_the_largest_ratio_in_either_order(order):
    points = [(0.1030, 0.1, "a"), (0.0130, 0.010, "b")]   # 0.6 and 1.5 of the bound
    worst = verify.Worst("t", "delay")
    for index in order:
        worst.add(*points[index])
    record = worst.record()
    assert record["at"] == "b" and record["ratio"] == pytest.approx(1.5) and not record["pass"]


def test_a_table_with_no_point_fails():
    with pytest.raises(EgrisError):
        verify.Worst("t", "delay").record()


def library(shift=0.0):
    table = [[0.01, 0.02], [0.03, 0.05]]
    arc = {"pin": "Y", "related_pin": "A", "when": None}
    for name in verify.KIND:
        arc[name] = [[value + shift for value in row] for row in table]
    return {"index_1": [0.01, 1.0], "index_2": [0.001, 0.1], "arcs": [arc],
            "input_power": [{"pin": "A", "when": "B", "rise_power": [0.001, 0.002], "fall_power": [0.001, 0.003]}],
            "leakage": [{"when": "A", "value": 0.005}]}


def simulated(library_tables, slews, loads):
    from egris import interp
    arc = dict(library_tables["arcs"][0])
    for name in verify.KIND:
        arc[name] = [[interp.interpolate_2d(library_tables["index_1"], library_tables["index_2"],
                                            library_tables["arcs"][0][name], s, l) for l in loads] for s in slews]
    return [arc]


def test_judge_passes_a_library_equal_to_the_runs_and_catches_a_shift():
    slews, loads = [0.05], [0.01]
    clean = library()
    arcs = simulated(clean, slews, loads)
    power = [{"pin": "A", "when": "B", "rise_power": [0.0011], "fall_power": [0.0011]}]
    leakage = [{"when": "A", "value": 0.005}]
    records = verify.judge(clean, arcs, power, leakage, slews, loads, "here")
    assert all(record["pass"] for record in records)
    shifted = verify.judge(library(0.003), arcs, power, leakage, slews, loads, "here")
    assert not any(record["pass"] for record in shifted if record["table"].startswith("A->Y"))


def test_judge_fails_on_an_arc_missing_from_the_library():
    clean = library()
    arcs = simulated(clean, [0.05], [0.01])
    arcs[0]["related_pin"] = "B"
    with pytest.raises(EgrisError, match="no arc"):
        verify.judge(clean, arcs, [], [], [0.05], [0.01], "here")


def test_judge_fails_on_a_missing_leakage_state():
    clean = library()
    with pytest.raises(EgrisError, match="leakage"):
        verify.judge(clean, [], [], [{"when": "!A", "value": 0.001}], [0.05], [0.01], "here")


FLOOR = verify.BOUNDS["energy"][1]


@pytest.mark.parametrize("simulated", [0.0001, -0.0001, 0.0])
def test_energy_just_inside_and_just_outside_the_floor(simulated):
    # 5% of 0.1 fJ is far below the floor, so the floor alone decides
    assert verify.compare("energy", simulated + 0.999 * FLOOR, simulated)[1] < 1.0
    assert verify.compare("energy", simulated - 0.999 * FLOOR, simulated)[1] < 1.0
    assert verify.compare("energy", simulated + 1.001 * FLOOR, simulated)[1] > 1.0
    assert verify.compare("energy", simulated - 1.001 * FLOOR, simulated)[1] > 1.0


def energy_tables(library):
    for arc in library["arcs"]:
        for name in ("rise_power", "fall_power"):
            yield f"{arc['related_pin']}->{arc['pin']} {name}", arc[name]
    for power in library["input_power"]:
        for name in ("rise_power", "fall_power"):
            yield f"{power['pin']} when {power['when']} {name}", [power[name]]


def largest(table):
    return max(abs(value) for row in table for value in row)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_1"])
def test_zeros_and_halves_fail_on_the_smallest_resolved_table(cell):
    # a table is resolved when a halved copy can miss the floor somewhere, so above twice the floor
    library = liberty.read_tables(paths.ROOT / "lib" / "egris__tt_025C_1v80.lib", cell)
    resolved = [(largest(table), name, table) for name, table in energy_tables(library)
                if largest(table) > 2 * FLOOR]
    assert resolved, f"{cell}: no energy table above twice the floor"
    _, name, table = min(resolved, key=lambda item: item[0])
    for scale in (0.0, 0.5):
        worst = verify.Worst(name, "energy")
        for row in table:
            for value in row:
                worst.add(scale * value, value, [])
        assert not worst.record()["pass"], f"{cell} {name} scaled by {scale} passes"


@pytest.mark.parametrize("values, below", [([0.0003, -0.0005], True), ([0.0003, -0.000501], False)])
def test_a_table_wholly_below_the_floor_is_named(values, below):
    worst = verify.Worst("A when B rise_power", "energy")
    for value in values:
        worst.add(value, value, [])
    record = worst.record()
    assert record["pass"] and record["below_floor"] == below
    summary = [{"cell": "cell", "corner": "tt_025C_1v80", "run": "run", "records": [record]}]
    assert ("pass, below the floor" in verify.markdown(summary)) == below


# an earlier verification beside this one

def _record(table, ratio):
    return {"table": table, "kind": "delay", "points": 4, "ratio": ratio, "error": 0.001, "simulated": 0.1,
            "pass": ratio <= 1.0, "below_floor": False}


def _earlier(folder, records, cell="cell", corner="tt_025C_1v80"):
    path = folder / "verify" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "run": "egris verify tt_025C_1v80 at 0a0b0c0",
                                "records": records}))


def test_the_ratio_before_stands_beside_each_table(tmp_path):
    _earlier(tmp_path, [_record("A->Y cell_rise", 0.62), _record("A->Y cell_fall", 0.30)])
    earlier = {"label": "make ci at 0a0b0c0", "folder": str(tmp_path),
               "results": {("cell", "tt_025C_1v80"): verify.earlier_result(tmp_path, "cell", "tt_025C_1v80")}}
    summary = [{"cell": "cell", "corner": "tt_025C_1v80", "run": "egris verify tt_025C_1v80 at 1a1b1c1",
                "records": [_record("A->Y cell_fall", 0.41), _record("A->Y cell_rise", 0.55),
                            _record("A->Y rise_transition", 0.2)]}]
    text = verify.markdown(summary, earlier)
    assert "Before: egris verify tt_025C_1v80 at 0a0b0c0." in text
    assert "| A->Y cell_fall | 4 | +1.000 ps | 100.000 ps | 0.41 | pass | 0.30 | +0.11 |" in text
    assert "| A->Y cell_rise | 4 | +1.000 ps | 100.000 ps | 0.55 | pass | 0.62 | -0.07 |" in text
    assert "| A->Y rise_transition | 4 | +1.000 ps | 100.000 ps | 0.20 | pass | none | none |" in text
    assert "ratio before" not in verify.markdown(summary)


@pytest.mark.parametrize("records, words", [
    (None, "file not found"),
    ([], "no run or no records"),
    ([_record("A->Y cell_rise", float("nan"))], "finite ratio"),
    ([{"ratio": 0.2}], "finite ratio"),
])
def test_a_missing_or_garbled_earlier_verification_fails(tmp_path, records, words):
    if records is not None:
        _earlier(tmp_path, records)
    with pytest.raises(EgrisError, match=words):
        verify.earlier_result(tmp_path, "cell", "tt_025C_1v80")


def test_an_earlier_build_fails_before_any_simulation(tmp_path):
    with pytest.raises(EgrisError, match="label"):
        verify.verify(["cell"], ["tt_025C_1v80"], tmp_path / "verify.md", before=tmp_path)
    with pytest.raises(EgrisError, match="cell.json: file not found"):
        verify.verify(["cell"], ["tt_025C_1v80"], tmp_path / "verify.md", before=tmp_path, before_label="earlier")
