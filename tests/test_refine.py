import pytest

from egris import characterise, grids, jobs, paths, refine, verify
from egris.errors import EgrisError
from egris.verify import KIND

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


@pytest.mark.parametrize("worst", [[0.5, 3.0, 2.0], [0.5, 2.0, 3.0]])
def test_worst_midpoints_first_within_the_room(worst):
    axis = [1.0, 4.0, 16.0, 64.0]
    added = refine._add(axis, worst, 1)
    worse = worst.index(3.0)
    assert added == [pytest.approx((axis[worse] * axis[worse + 1]) ** 0.5)]
    assert len(refine._add(axis, worst, 5)) == 2


def test_a_midpoint_at_the_bound_is_not_added():
    assert refine._add([1.0, 4.0], [1.0], 5) == []
    assert len(refine._add([1.0, 4.0], [1.0001], 5)) == 1


def test_no_room_adds_nothing():
    assert refine._add([1.0, 4.0], [9.0], 0) == []


# refine rounds, with the sessions and the probe replaced

CORNER = "tt_025C_1v80"


class Probe:
    """Worst ratios of each round, in slot order; a slot not named is at 0.5."""

    def __init__(self, rounds):
        self.rounds, self.grids = rounds, []

    def __call__(self, kit, cell, meta, points, grid):
        self.grids.append({axis: list(grid[axis]) for axis in grids.AXES})
        number = min(len(self.grids), len(self.rounds)) - 1
        found = []
        for axis in grids.AXES:
            worst = [0.5] * (len(grid[axis]) - 1)
            for slot, ratio in self.rounds[number].get(axis, {}).items():
                worst[slot] = ratio
            found.append(worst)
        return tuple(found)


def axis_of(first, count):
    return [first * 2 ** n for n in range(count)]


@pytest.fixture
def grid_file(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "session_tasks",
                        lambda cell, corner, sets, grid=None: ([("deck", "", cell, set())], ({}, [], [])))
    monkeypatch.setattr(jobs, "run_sessions", lambda tasks, jobs=None: [{}])

    def write(slews, loads):
        grid = {"slew": axis_of(0.01, slews), "load": axis_of(0.0005, loads), "added_slew": [], "added_load": [],
                "runs": []}
        return grids.save(CELL, CORNER, grid)
    return write


def run(monkeypatch, rounds):
    probe = Probe(rounds)
    monkeypatch.setattr(refine, "probe_errors", probe)
    refine.refine(CELL, CORNER)
    return probe, grids.load(CELL, CORNER)


@pytest.mark.parametrize("slots", [{5: 300.0, 9: 200.0}, {5: 200.0, 9: 300.0}])
def test_a_full_axis_with_a_miss_that_no_spread_mends_fails(grid_file, monkeypatch, slots):
    grid_file(grids.MAX_POINTS, 3)
    probe = Probe([{"slew": slots}])
    monkeypatch.setattr(refine, "probe_errors", probe)
    worse = max(slots, key=slots.get)
    middle = grids.midpoints(axis_of(0.01, grids.MAX_POINTS))[worse]
    with pytest.raises(EgrisError, match=f"{CELL} {CORNER}: slew midpoint {middle:.6g} ns is at 300 of half the "
                                         f"bound \\(the axis holds 14 points\\)"):
        refine.refine(CELL, CORNER)
    saved = grids.load(CELL, CORNER)
    assert len(probe.grids) == 1 and len(saved["slew"]) == grids.MAX_POINTS
    assert saved["worst_slew_midpoint"] == 300.0 and saved["worst_load_midpoint"] == 0.5 and saved["spread"] == []


def test_a_full_axis_that_a_spread_mends_is_spread_and_probed_again(grid_file, monkeypatch):
    grid_file(grids.MAX_POINTS, 3)
    probe, saved = run(monkeypatch, [{"slew": {5: 3.0}}, {}])
    first, second = probe.grids[0]["slew"], probe.grids[1]["slew"]
    assert len(probe.grids) == 2 and len(second) == grids.MAX_POINTS
    assert second[0] == first[0] and second[-1] == first[-1] and second != first
    # the interval that missed is split, so points crowd around it
    assert sum(first[5] <= point <= first[6] for point in second) >= 2
    assert saved["slew"] == second and saved["added_slew"] == second[1:-1] and saved["spread"] == ["slew"]
    assert saved["worst_slew_midpoint"] == 0.5


# spreading a full axis over its measured error

@pytest.mark.parametrize("worst, placed", [
    ([1.0, 1.0, 1.0], [1.0, 10.0, 100.0, 1000.0]),
    ([4.0, 1.0, 1.0], [1.0, 10 ** (2 / 3), 10 ** (5 / 3), 1000.0]),
    ([1.0, 1.0, 4.0], [1.0, 10 ** (4 / 3), 10 ** (7 / 3), 1000.0]),
    ([0.0, 0.0, 4.0], [1.0, 10 ** (2 + 0.8 / 3), 10 ** (2 + 1.9 / 3), 1000.0]),
])
def test_spread_by_hand(worst, placed):
    # weights are the square roots of the ratios (0.1 for a zero), and each interval gets an equal share of their sum
    axis = [1.0, 10.0, 100.0, 1000.0]
    points, predicted = refine.spread(axis, worst)
    assert points == pytest.approx(placed, rel=1e-6)
    shares = [max(ratio, refine.SPREAD_FLOOR) ** 0.5 for ratio in worst]
    assert predicted == pytest.approx((sum(shares) / 3) ** 2)


@pytest.mark.parametrize("worst", [[1.0, float("nan"), 1.0], [1.0, -0.5, 1.0], [1.0, 1.0], [1.0, True, 1.0]])
def test_spread_of_garbled_ratios_fails(worst):
    with pytest.raises(EgrisError, match="finite ratios"):
        refine.spread([1.0, 10.0, 100.0, 1000.0], worst)


@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.0000001, False)])
def test_a_full_axis_just_inside_the_share_passes(grid_file, monkeypatch, ratio, passes):
    grid_file(3, grids.MAX_POINTS)
    rounds = [{"load": {0: ratio}}]
    if passes:
        run(monkeypatch, rounds)
    else:
        with pytest.raises(EgrisError, match=f"load midpoint .* pF is at {ratio:.6g} of half the bound"):
            run(monkeypatch, rounds)
    saved = grids.load(CELL, CORNER)
    assert saved["worst_load_midpoint"] == ratio and saved["worst_slew_midpoint"] == 0.5
    assert len(saved["load"]) == grids.MAX_POINTS


def test_rounds_running_out_with_a_miss_fails(grid_file, monkeypatch):
    grid_file(3, 3)
    probe = Probe([{"slew": {0: 4.0}, "load": {1: 2.0}}])
    monkeypatch.setattr(refine, "probe_errors", probe)
    with pytest.raises(EgrisError, match="slew midpoint .* at 4 of half the bound \\(3 rounds ran out\\); "
                                         "load midpoint .* at 2 of half the bound \\(3 rounds ran out\\)"):
        refine.refine(CELL, CORNER, rounds=3)
    saved = grids.load(CELL, CORNER)
    assert len(probe.grids) == 3
    assert [len(grid["slew"]) for grid in probe.grids] == [3, 4, 5]
    for axis in grids.AXES:
        assert saved[axis] == pytest.approx(probe.grids[-1][axis], rel=1e-6)
        assert len(saved[f"added_{axis}"]) == 2
    assert saved["worst_slew_midpoint"] == 4.0 and saved["worst_load_midpoint"] == 2.0


@pytest.mark.parametrize("last", [{"slew": {0: 0.9, 2: 0.4}}, {"slew": {0: 0.4, 2: 0.9}}])
def test_the_recorded_worst_is_the_last_round(grid_file, monkeypatch, last):
    grid_file(3, 3)
    probe, saved = run(monkeypatch, [{"slew": {1: 5.0}, "load": {0: 1.5}}, {"load": {1: 0.7}, **last}])
    assert len(probe.grids) == 2
    assert len(saved["slew"]) == 4 and len(saved["load"]) == 4
    assert saved["worst_slew_midpoint"] == 0.9 and saved["worst_load_midpoint"] == 0.7
    assert saved["slew"] == pytest.approx(probe.grids[-1]["slew"], rel=1e-6)
    assert saved["runs"] and saved["runs"][0].startswith(f"egris refine {CORNER} at ")


def test_a_clean_first_round_adds_nothing(grid_file, monkeypatch):
    grid_file(4, 4)
    probe, saved = run(monkeypatch, [{}])
    assert len(probe.grids) == 1 and saved["added_slew"] == [] and saved["runs"] == []
    assert saved["worst_slew_midpoint"] == 0.5 and saved["worst_load_midpoint"] == 0.5
    # a round that adds nothing is still named as the one that probed the saved grid
    assert saved["last_round"].startswith(f"egris refine {CORNER} at ")


def test_a_garbled_grid_file_stops_refine(grid_file, monkeypatch):
    grids.grid_path(CELL, CORNER).parent.mkdir(parents=True)
    grids.grid_path(CELL, CORNER).write_text(f'cell = "{CELL}"\ncorner = "{CORNER}"\nslew = [0.1]\n')
    monkeypatch.setattr(refine, "probe_errors", Probe([{}]))
    with pytest.raises(EgrisError, match="at least two"):
        refine.refine(CELL, CORNER)


# probe errors on synthetic tables

SLEW = [0.01, 0.05, 0.2, 1.0]
LOAD = [0.001, 0.01, 0.1]
ARCS = [("X", "A", None), ("X", "SLEEP", "!A")]
INPUTS = [("A", "!SLEEP"), ("SLEEP", "A")]


def surface(seed, slew, load):
    # bilinear in slew and load, so bilinear interpolation between grid points is exact
    return 0.02 * seed + 0.3 * slew + (2.0 + seed) * load + 1.5 * seed * slew * load


def axes_of(tag):
    return {"grid": (SLEW, LOAD), "mid_slew": (grids.midpoints(SLEW), LOAD),
            "mid_load": (SLEW, grids.midpoints(LOAD))}[tag]


def synthetic(tag):
    slews, loads = axes_of(tag)
    arcs = []
    for number, (pin, related_pin, when) in enumerate(ARCS):
        arc = {"pin": pin, "related_pin": related_pin, "when": when}
        for order, name in enumerate(KIND):
            seed = 1 + number * len(KIND) + order
            arc[name] = [[surface(seed, slew, load) for load in loads] for slew in slews]
        arcs.append(arc)
    power = []
    for number, (pin, when) in enumerate(INPUTS):
        record = {"pin": pin, "when": when}
        for order, edge in enumerate(("rise_power", "fall_power")):
            record[edge] = [0.003 * (number + order + 1) + (0.01 + number) * slew for slew in slews]
        power.append(record)
    return {"arcs": arcs, "power": power}


def probe_with(monkeypatch, change):
    tables = {tag: synthetic(tag) for tag in ("grid", "mid_slew", "mid_load")}
    change(tables)
    monkeypatch.setattr(characterise, "assemble",
                        lambda kit, cell, meta, points, tag: (tables[tag]["arcs"], tables[tag]["power"], {}))
    return refine.probe_errors({}, CELL, [], {}, {"slew": SLEW, "load": LOAD})


def half_bound(kind, value):
    relative, floor = verify.BOUNDS[kind]
    return 0.5 * max(relative * abs(value), floor)


@pytest.mark.parametrize("name", list(KIND))
@pytest.mark.parametrize("slew_slot, load_slot", [(0, 0), (2, 1), (1, 0)])
def test_each_midpoint_error_lands_in_its_own_slot(monkeypatch, name, slew_slot, load_slot):
    found = {}

    def change(tables):
        row = tables["mid_slew"]["arcs"][1][name][slew_slot]
        error = 0.2 * row[2]
        row[2] += error
        found["slew"] = error / half_bound(KIND[name], row[2])
        row = tables["mid_load"]["arcs"][1][name][1]
        error = 0.1 * row[load_slot]
        row[load_slot] -= error
        found["load"] = error / half_bound(KIND[name], row[load_slot])

    worst_slew, worst_load = probe_with(monkeypatch, change)
    expected_slew = [found["slew"] if slot == slew_slot else 0.0 for slot in range(len(SLEW) - 1)]
    expected_load = [found["load"] if slot == load_slot else 0.0 for slot in range(len(LOAD) - 1)]
    assert worst_slew == pytest.approx(expected_slew, abs=1e-9)
    assert worst_load == pytest.approx(expected_load, abs=1e-9)
    assert min(found.values()) > 1.0


@pytest.mark.parametrize("edge", ["rise_power", "fall_power"])
@pytest.mark.parametrize("slew_slot", [0, 2])
def test_an_input_power_error_lands_in_its_slew_slot(monkeypatch, edge, slew_slot):
    found = {}

    def change(tables):
        values = tables["mid_slew"]["power"][1][edge]
        error = 0.2 * values[slew_slot]
        values[slew_slot] += error
        found["slew"] = error / half_bound("energy", values[slew_slot])

    worst_slew, worst_load = probe_with(monkeypatch, change)
    assert worst_slew == pytest.approx([found["slew"] if slot == slew_slot else 0.0 for slot in range(3)], abs=1e-9)
    assert worst_load == pytest.approx([0.0, 0.0], abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_the_worst_of_two_tables_is_kept(monkeypatch, first, second):
    ratios = []

    def change(tables):
        for arc, name, share in ((0, "cell_rise", first), (1, "fall_transition", second)):
            row = tables["mid_slew"]["arcs"][arc][name][1]
            error = share * row[0]
            row[0] += error
            ratios.append(error / half_bound("delay", row[0]))

    worst_slew, _ = probe_with(monkeypatch, change)
    assert ratios[0] != pytest.approx(ratios[1])
    assert worst_slew[1] == pytest.approx(max(ratios))
    assert worst_slew[0] == pytest.approx(0.0, abs=1e-9) and worst_slew[2] == pytest.approx(0.0, abs=1e-9)


def drop_row(tables):
    tables["mid_slew"]["arcs"][0]["cell_fall"].pop()


def short_row(tables):
    tables["mid_load"]["arcs"][1]["rise_power"][0].pop()


def not_a_number(tables):
    tables["mid_load"]["arcs"][0]["rise_transition"][2][1] = float("nan")


def missing_arc(tables):
    tables["mid_load"]["arcs"].pop()


def renamed_arc(tables):
    tables["mid_slew"]["arcs"][1]["when"] = "A"


def missing_input(tables):
    tables["mid_slew"]["power"].pop(0)


def short_input(tables):
    tables["mid_slew"]["power"][0]["fall_power"].pop()


def garbled_grid(tables):
    tables["grid"]["arcs"][0]["cell_rise"].pop()


@pytest.mark.parametrize("change, words", [
    (drop_row, "2 rows"), (short_row, "rows of"), (not_a_number, "probe value nan"),
    (missing_arc, "do not match"), (renamed_arc, "do not match"), (missing_input, "do not match"),
    (short_input, "rows of"), (garbled_grid, "rows for 4 index_1 points"),
])
def test_garbled_probe_tables_fail(monkeypatch, change, words):
    with pytest.raises(EgrisError, match=words):
        probe_with(monkeypatch, change)
