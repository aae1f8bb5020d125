import json
import subprocess
import sys
from itertools import combinations, permutations
from pathlib import Path

import pytest

from egris import ring_solve
from egris.errors import EgrisError
from test_faults import apply_patch, copy_environment, copy_project

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "ring_t3_sign.patch"
STAGES = range(1, 6)

# delays in ps, chosen as binary fractions so that the sums and differences below are exact
CELL = {1: 31.0, 2: 28.5, 3: 35.25, 4: 30.0, 5: 26.75}     # mean of rise and fall
SPLIT = 3.0                                                 # rise is CELL + SPLIT, fall CELL - SPLIT
A0 = {1: 101.0, 2: 99.5, 3: 100.25, 4: 102.0, 5: 98.0}
A1 = {1: 103.0, 2: 100.0, 3: 102.5, 4: 101.0, 5: 100.5}
BUFFERS, ENABLE = 60.0, 45.0
K = 5 * BUFFERS + ENABLE
SOLVED = {stage: CELL[stage] + A0[stage] - A1[stage] for stage in STAGES}

ODD = [frozenset(bypassed) for count in (0, 2, 4) for bypassed in combinations(STAGES, count)]
SAMPLE = ([frozenset()] + [frozenset({stage}) for stage in STAGES]
          + [frozenset({stage, stage % 5 + 1}) for stage in STAGES])
EVERY = [frozenset(bypassed) for count in range(6) for bypassed in combinations(STAGES, count)]

CHECKER = """
import json, sys
import egris.ring_solve
records = egris.ring_solve.check(egris.ring_solve.load(sys.argv[1]))
print(json.dumps({"module": egris.ring_solve.__file__,
                  "misses": [record["stage"] for record in egris.ring_solve.misses(records)]}))
"""


def periods(configurations, cell=CELL):
    return {bypassed: 2 * (K + sum(A1[stage] if stage in bypassed else cell[stage] + A0[stage] for stage in STAGES))
            for bypassed in configurations}


def ring(inverting, configurations, cell=CELL, late=None, cycles=6):
    """A run file's contents whose crossings follow the delays above edge by edge around the ring.

    late adds to a stage's mux crossings, where that stage is bypassed, without delaying the ring,
    which moves its measured residual and nothing else.
    """
    late = late or {}
    written = []
    for bypassed in configurations:
        crossings = {node: {"rise": [], "fall": []} for node in ring_solve.nodes(5)}
        time, edge = 0.0, "rise"
        for _ in range(2 * cycles):
            for stage in STAGES:
                crossings[f"in{stage}"][edge].append(time)
                out = ring_solve.OPPOSITE[edge] if inverting else edge
                cut = time + cell[stage] + (SPLIT if out == "rise" else -SPLIT)
                crossings[f"cut{stage}"][out].append(cut)
                if stage in bypassed:
                    time += A1[stage]
                    crossings[f"mux{stage}"][edge].append(time + late.get(stage, 0.0))
                else:
                    time, edge = cut + A0[stage], out
                    crossings[f"mux{stage}"][edge].append(time)
                time += BUFFERS
            time += ENABLE
            if not inverting:
                edge = ring_solve.OPPOSITE[edge]

        # the window opens at the third in1 rise and closes at the last, cutting the edges after it
        opens, closes = crossings["in1"]["rise"][2], crossings["in1"]["rise"][-1]
        crossings = {node: {edge: [time for time in times if opens <= time <= closes] for edge, times in edges.items()}
                     for node, edges in crossings.items()}
        rises = crossings["in1"]["rise"]
        written.append({"bypassed": sorted(bypassed), "period_ps": (rises[-1] - rises[0]) / (len(rises) - 1),
                        "crossings": crossings})
    return {"cell": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2" if inverting else "sky130_fd_sc_hd__lpflow_isobufsrc_1",
            "corner": "tt_025C_1v80", "run": "egris ring tt_025C_1v80 at test", "inverting": inverting,
            "stages": 5, "configurations": written}


def written(tmp_path, contents, name="run.json"):
    path = tmp_path / name
    path.write_text(contents if isinstance(contents, str) else json.dumps(contents))
    return path


def swapped(times, first, second):
    times = dict(times)
    times[first], times[second] = times[second], times[first]
    return times


@pytest.mark.parametrize("gate", STAGES)
def test_four_vector_recovers_every_gate_with_every_helper_pair(gate):
    times = periods(ODD)
    assert ring_solve.four_vector(times, gate, *ring_solve.helpers(gate, 5)) == SOLVED[gate]
    for j, k in combinations([stage for stage in STAGES if stage != gate], 2):
        assert ring_solve.four_vector(times, gate, j, k) == SOLVED[gate]
        assert ring_solve.four_vector(times, gate, k, j) == SOLVED[gate]


def test_four_vector_of_the_paper_misses_with_t3_negated_or_configurations_swapped():
    times = periods(ODD)
    t1, t2, t3 = frozenset(), frozenset({4, 5}), frozenset({3, 4})
    assert ring_solve.helpers(5, 5) == (4, 3)
    assert ring_solve.four_vector(times, 5, 4, 3) == SOLVED[5]
    assert ring_solve.four_vector(times | {t3: -times[t3]}, 5, 4, 3) != pytest.approx(SOLVED[5])
    assert ring_solve.four_vector(swapped(times, t1, t2), 5, 4, 3) != pytest.approx(SOLVED[5])
    assert ring_solve.four_vector(swapped(times, t2, t3), 5, 4, 3) != pytest.approx(SOLVED[5])


def test_two_vector_recovers_every_gate_from_every_base():
    times = periods(EVERY)
    for gate in STAGES:
        for base in EVERY:
            if gate not in base:
                assert ring_solve.two_vector(times, gate, base) == SOLVED[gate]
        assert ring_solve.two_vector(swapped(times, frozenset(), frozenset({gate})), gate, frozenset()) == -SOLVED[gate]


@pytest.mark.parametrize("configurations", [ODD, SAMPLE, EVERY], ids=["odd", "sample", "every"])
def test_least_squares_recovers_every_gate(configurations):
    times = periods(configurations)
    assert ring_solve.least_squares(times, 5) == pytest.approx(SOLVED, abs=1e-9)
    assert ring_solve.least_squares(swapped(times, frozenset(), frozenset({1, 2})), 5) != pytest.approx(SOLVED)


@pytest.mark.parametrize("configurations", [
    [frozenset(), frozenset({1}), frozenset({2}), frozenset({4}), frozenset({5}), frozenset({1, 2})],
    [frozenset(), frozenset({1, 2}), frozenset({3}), frozenset({4}), frozenset({5}), frozenset({3, 4, 5})],
], ids=["stage 3 never bypassed", "stages 1 and 2 bypassed together"])
def test_least_squares_fails_when_a_gate_is_not_determined(configurations):
    with pytest.raises(EgrisError, match="rank 5, below the 6"):
        ring_solve.least_squares(periods(configurations), 5)


def test_a_missing_configuration_or_a_helper_on_the_gate_fails():
    times = periods(ODD)
    del times[frozenset({3, 4})]
    with pytest.raises(EgrisError, match="stages 3, 4 bypassed, which was not run"):
        ring_solve.four_vector(times, 5, 4, 3)
    with pytest.raises(EgrisError, match="two other stages"):
        ring_solve.four_vector(times, 5, 5, 3)
    with pytest.raises(EgrisError, match="bypasses the gate"):
        ring_solve.two_vector(periods(EVERY), 2, frozenset({2}))


def test_spread_takes_the_least_and_greatest_in_any_order():
    for values in permutations([45.5, 44.25, 45.0]):
        assert ring_solve.spread(list(values)) == {"least": 44.25, "greatest": 45.5, "spread": 1.25}


def test_spread_of_an_inverting_gate_covers_its_six_helper_pairs():
    # {1, 2} is T3 of the pair (1, 2) alone, and {3, 5} is T2 or T4 of the pairs holding 3
    times = periods(ODD)
    times[frozenset({1, 2})] += 0.5
    times[frozenset({3, 5})] += 0.5
    values = ring_solve.solutions(times, 5, 5, True)
    assert len(values) == 6
    assert ring_solve.spread(values) == {"least": SOLVED[5] - 0.125, "greatest": SOLVED[5] + 0.125, "spread": 0.25}


def test_spread_of_a_non_inverting_gate_uses_every_base_with_its_partner():
    # stage 3 of the sample: all selected, and 2 or 4 bypassed, whose partners {2, 3} and {3, 4} were run
    times = periods(SAMPLE)
    times[frozenset({3, 4})] -= 1.0
    assert ring_solve.solutions(times, 3, 5, False) == [SOLVED[3], SOLVED[3], SOLVED[3] + 0.5]


def test_load_reads_a_run(tmp_path):
    run = ring_solve.load(written(tmp_path, ring(True, ODD)))
    assert run["stages"] == 5 and run["inverting"] and run["path"] == str(tmp_path / "run.json")
    assert ring_solve.periods_of(run) == pytest.approx(periods(ODD))


def garbled(contents):
    return json.dumps(contents)[:-40]


def without_key(contents):
    del contents["configurations"][3]["period_ps"]
    return contents


def negative_period(contents):
    contents["configurations"][2]["period_ps"] = -2612.3
    return contents


def stage_six(contents):
    contents["configurations"][1]["bypassed"] = [2, 6]
    return contents


def duplicate(contents):
    contents["configurations"].append(contents["configurations"][4])
    return contents


def descending(contents):
    contents["configurations"][0]["crossings"]["mux3"]["fall"].reverse()
    return contents


@pytest.mark.parametrize("spoil, message", [
    (garbled, "not a readable JSON file"),
    (without_key, "configuration 4: no period_ps"),
    (negative_period, "configuration 3 \\(stages 1, 3 bypassed\\): period_ps is -2612.3"),
    (stage_six, "configuration 2: bypassed \\[2, 6\\] is not a list of stage numbers 1 to 5"),
    (duplicate, "configuration 17 \\(stages 1, 5 bypassed\\): the same configuration was run before"),
    (descending, "configuration 1 \\(all selected\\): mux3 fall crossings are not ascending"),
])
def test_load_fails_on_a_bad_run_naming_the_file(tmp_path, spoil, message):
    path = written(tmp_path, spoil(ring(True, ODD)))
    with pytest.raises(EgrisError, match=f"^{path}.*{message}"):
        ring_solve.load(path)


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(EgrisError, match=f"^{tmp_path}/absent.json: no ring run there"):
        ring_solve.load(tmp_path / "absent.json")


def test_mean_delay_by_hand():
    # an inverting cell: in rise to cut fall 26 and 27 ps, in fall to cut rise 30 and 31 ps, and the
    # last in rise has no cut fall after it in the window
    crossings = {"in1": {"rise": [100.0, 300.0, 500.0], "fall": [200.0, 400.0]},
                 "cut1": {"rise": [230.0, 431.0], "fall": [126.0, 327.0]}}
    assert ring_solve.mean_delay(crossings, "in1", "cut1", True, "hand") == (26.5 + 30.5) / 2
    alone = {"in1": {"rise": [300.0], "fall": [200.0]}, "cut1": {"rise": [230.0], "fall": [126.0]}}
    with pytest.raises(EgrisError, match="hand: no fall of cut1 follows a rise of in1"):
        ring_solve.mean_delay(alone, "in1", "cut1", True, "hand")


def test_mux_residual_by_hand():
    def configuration(**crossings):
        return {"period_ps": 1.0, "crossings": {node: dict(zip(("rise", "fall"), edges))
                                                for node, edges in crossings.items()}}

    # stage 5 of the inverting ring: A0 in T1 (30, 35) and T3 (31, 36), A1 in T2 (34, 35, the fall
    # at 150 having no partner) and T4 (36, 37)
    run = {"path": "hand", "stages": 5, "inverting": True, "configurations": {
        frozenset(): configuration(cut5=([10.0, 110.0], [60.0, 160.0]), mux5=([40.0, 140.0], [95.0, 195.0])),
        frozenset({3, 4}): configuration(cut5=([10.0], [60.0]), mux5=([41.0], [96.0])),
        frozenset({4, 5}): configuration(in5=([0.0, 100.0], [50.0, 150.0]), mux5=([34.0, 134.0], [85.0])),
        frozenset({3, 5}): configuration(in5=([0.0], [50.0]), mux5=([36.0], [87.0])),
    }}
    assert ring_solve.mux_residual(run, 5) == (32.5 + 33.5) / 2 - (34.5 + 36.5) / 2

    run["configurations"][frozenset({3, 5})] = configuration(in5=([50.0], [60.0]), mux5=([36.0], [87.0]))
    with pytest.raises(EgrisError, match=r"hand \(stages 3, 5 bypassed\): no rise of mux5 follows a rise of in5"):
        ring_solve.mux_residual(run, 5)


@pytest.mark.parametrize("inverting, configurations", [(True, ODD), (False, SAMPLE)], ids=["inverting", "non-inverting"])
def test_check_passes_a_ring_with_every_figure_recovered(tmp_path, inverting, configurations):
    run = ring_solve.load(written(tmp_path, ring(inverting, configurations)))
    assert ring_solve.periods_of(run) == pytest.approx(periods(configurations), abs=1e-9)
    records = ring_solve.check(run)
    assert [record["stage"] for record in records] == list(STAGES)
    assert {record["solutions"] for record in records} == {6 if inverting else 3}
    for record in records:
        stage = record["stage"]
        assert record["solved"] == pytest.approx(SOLVED[stage])
        assert record["residual"] == pytest.approx(A0[stage] - A1[stage])
        assert record["direct"] == pytest.approx(CELL[stage])
        assert record["corrected"] == pytest.approx(CELL[stage])
        assert record["error_ps"] == pytest.approx(0.0, abs=1e-9)
        assert record["spread"] == pytest.approx(0.0, abs=1e-9)
        assert record["least_squares"] == pytest.approx(SOLVED[stage])
    assert ring_solve.misses(records) == []


@pytest.mark.parametrize("delay, error, passes", [
    (100.0, 4.9, True), (100.0, 5.1, False),   # 5% of 100 ps
    (20.0, 1.9, True), (20.0, 2.1, False),     # 5% of 20 ps is 1 ps, below the 2 ps floor
])
def test_check_holds_the_corrected_delay_to_the_larger_bound(tmp_path, delay, error, passes):
    cell = {**CELL, 3: delay}
    # a late mux3 crossing where stage 3 is bypassed lowers the residual, which raises the corrected delay
    run = ring_solve.load(written(tmp_path, ring(True, ODD, cell=cell, late={3: error})))
    records = ring_solve.check(run)
    record = records[2]
    assert record["stage"] == 3 and record["direct"] == pytest.approx(delay)
    assert record["error_ps"] == pytest.approx(error)
    assert record["bound_ps"] == pytest.approx(max(0.05 * delay, 2.0))
    assert record["ratio"] == pytest.approx(error / record["bound_ps"])
    assert ring_solve.misses(records) == ([] if passes else [record])


def test_report_gives_every_gate_and_the_paper_spread(tmp_path):
    runs = [ring_solve.load(written(tmp_path, ring(True, ODD), "inverting.json")),
            ring_solve.load(written(tmp_path, ring(False, SAMPLE), "buffer.json"))]
    records = ring_solve.report(runs, tmp_path / "ring.md")
    text = (tmp_path / "ring.md").read_text()
    assert len(records) == 10 and ring_solve.misses(records) == []
    assert "## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80" in text
    assert "Run: egris ring tt_025C_1v80 at test, 16 configurations" in text
    assert "Run: egris ring tt_025C_1v80 at test, 11 configurations" in text
    assert text.count("| pass |") == 10
    assert "10 of them are within the 0.64 ps" in text and "section III" in text


def test_report_keeps_the_step_section_of_the_report_it_replaces(tmp_path):
    runs = [ring_solve.load(written(tmp_path, ring(True, ODD), "inverting.json"))]
    path = tmp_path / "ring.md"
    path.write_text("# an earlier report\n\n## sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_025C_1v80\n\n"
                    f"{ring_solve.STEP_SECTION}\n\nthe probe's table\n")
    ring_solve.report(runs, path)
    text = path.read_text()
    assert text.endswith(f"\n{ring_solve.STEP_SECTION}\n\nthe probe's table\n") and "an earlier" not in text
    assert text.count("## sky130_fd_sc_hd__lpflow_clkinvkapwr_2") == 1
    ring_solve.report(runs, path)
    assert path.read_text() == text


def test_t3_patch_says_it_is_a_deliberate_test_bug():
    preamble = PATCH.read_text().split("\n--- ", 1)[0]
    assert "Deliberate test bug" in preamble
    assert "T3" in preamble and "four_vector" in preamble


def test_check_fails_the_inverting_ring_with_t3_flipped(tmp_path):
    path = written(tmp_path, ring(True, ODD))
    outcome = {}
    for name in ("clean", "faulty"):
        project = copy_project(tmp_path / name)
        if name == "faulty":
            apply_patch(PATCH, project)
        run = subprocess.run([sys.executable, "-c", CHECKER, str(path)], cwd=project, capture_output=True,
                             text=True, env=copy_environment())
        assert run.returncode == 0, run.stderr
        result = json.loads(run.stdout)
        assert Path(result["module"]).resolve() == (project / "egris" / "ring_solve.py").resolve()
        outcome[name] = result["misses"]
    assert outcome == {"clean": [], "faulty": [1, 2, 3, 4, 5]}


def test_cost_by_hand(tmp_path):
    contents = ring(True, ODD)
    contents["cpu_s"] = 96.0
    for number, configuration in enumerate(contents["configurations"]):
        configuration["simulated_ns"] = 10.0 + number
    spent = ring_solve.cost(ring_solve.load(written(tmp_path, contents)))
    # 16 runs of 10 to 25 ns simulate 280 ns
    assert spent == pytest.approx({"cpu_s": 96.0, "simulated_ns": 280.0, "per_ns": 96.0 / 280.0,
                                   "per_configuration": 6.0})


def test_cost_is_not_given_for_a_run_that_did_not_record_it(tmp_path):
    contents = ring(True, ODD)
    contents["cpu_s"] = 96.0
    assert ring_solve.cost(ring_solve.load(written(tmp_path, contents))) is None


@pytest.mark.parametrize("where, key, value", [("run", "cpu_s", -1.0), ("run", "cpu_s", "fast"),
                                               ("configuration", "simulated_ns", 0.0)])
def test_load_fails_on_a_bad_cost(tmp_path, where, key, value):
    contents = ring(True, ODD)
    target = contents if where == "run" else contents["configurations"][3]
    target[key] = value
    with pytest.raises(EgrisError, match=key):
        ring_solve.load(written(tmp_path, contents))
