"""The step probe's comparison on made-up rings whose delays are known."""
import importlib.util
import json

import pytest

from egris import paths, ring_solve
from egris.errors import EgrisError
from test_ring_solve import CELL, ring, written


def script():
    spec = importlib.util.spec_from_file_location("probe_ring_step", paths.ROOT / "scripts" / "probe_ring_step.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probe = script()
PRIMARY = probe.primary(5, True)


def pair(tmp_path, reference_cell=CELL, candidate_cell=CELL, late=None, inverting=True):
    configurations = probe.primary(5, inverting)
    reference = ring_solve.load(written(tmp_path, ring(inverting, configurations, cell=reference_cell), "1ps.json"))
    candidate = ring_solve.load(written(tmp_path, ring(inverting, configurations, cell=candidate_cell, late=late),
                                        "candidate.json"))
    return candidate, reference


def by_figure(records, stage):
    return {record["figure"]: record for record in records if record["stage"] == stage}


def test_primary_configurations_are_those_the_figures_read():
    assert len(PRIMARY) == 11 and PRIMARY[0] == frozenset()
    assert set(PRIMARY[1:]) == {frozenset({first, second}) for first in range(1, 6) for second in range(first + 1, 6)}
    assert probe.primary(5, False) == [frozenset()] + [frozenset({stage}) for stage in range(1, 6)]


def test_the_same_ring_passes_every_figure(tmp_path):
    records = probe.compare(*pair(tmp_path))
    assert len(records) == 15 and all(record["pass"] for record in records)
    assert max(abs(record["error_ps"]) for record in records) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("delay, error, passes", [
    (35.25, 0.199, True), (35.25, 0.201, False),    # 0.2% of 35.25 ps is 0.07 ps, below the 0.2 ps floor
    (150.0, 0.25, True), (150.0, 0.294, True),      # 0.2% of 150 ps is 0.3 ps and of its solved delay 0.2955 ps
    (150.0, 0.301, False), (35.25, 0.25, False),
    (35.25, -0.201, False), (150.0, -0.294, True),
])
def test_a_gate_just_past_the_limit_misses_on_either_side_of_the_floor(tmp_path, delay, error, passes):
    reference = {**CELL, 3: delay}
    records = probe.compare(*pair(tmp_path, reference, {**reference, 3: delay + error}))
    moved = by_figure(records, 3)
    for figure in probe.FIGURES:
        assert moved[figure]["error_ps"] == pytest.approx(error, abs=1e-9)
        assert moved[figure]["limit_ps"] == pytest.approx(max(0.2, 0.002 * moved[figure]["reference"]))
        assert moved[figure]["pass"] == passes
    assert all(record["pass"] for record in records if record["stage"] != 3)


def test_a_moved_residual_misses_the_corrected_delay_alone(tmp_path):
    # a late mux3 crossing where stage 3 is bypassed lowers the residual and leaves the periods alone
    records = by_figure(probe.compare(*pair(tmp_path, late={3: 0.201})), 3)
    assert records["corrected"]["error_ps"] == pytest.approx(0.201, abs=1e-9) and not records["corrected"]["pass"]
    assert records["solved"]["pass"] and records["direct"]["pass"]


def test_a_non_inverting_ring_is_compared_on_its_two_vector_solutions(tmp_path):
    records = probe.compare(*pair(tmp_path, candidate_cell={**CELL, 2: CELL[2] + 0.201}, inverting=False))
    assert [record["stage"] for record in records if not record["pass"]] == [2, 2, 2]


def test_runs_that_differ_fail(tmp_path):
    candidate, reference = pair(tmp_path)
    with pytest.raises(EgrisError, match="corner is 'ss_100C_1v60' against 'tt_025C_1v80'"):
        probe.compare(dict(candidate, corner="ss_100C_1v60"), reference)
    short = dict(candidate, configurations={key: value for key, value in candidate["configurations"].items()
                                            if key != frozenset({2, 4})})
    with pytest.raises(EgrisError, match="the two runs do not hold the same configurations"):
        probe.compare(short, reference)
    with pytest.raises(EgrisError, match="needs the configuration with stages 2, 4 bypassed, which was not run"):
        probe.compare(short, dict(reference, configurations=short["configurations"]))


@pytest.fixture
def stored(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    cell, corner = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "tt_025C_1v80"
    for label in ("1ps", "3ps"):
        path = probe.result_path(label, cell, corner)
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(ring(True, PRIMARY)))
    return cell, corner


def test_the_table_reads_the_stored_runs(stored):
    records, lines, runs = probe.table("3ps", [stored[0]], [stored[1]])
    assert len(records) == 15 and len(lines) - 2 == 5 and len(runs) == 1
    assert lines[0].count("|") == lines[1].count("|") == lines[2].count("|") == 11
    assert lines[2].startswith("| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 1 | ") and lines[2].endswith(" | pass |")
    assert "+0.000 / 0.200" in lines[2]


def test_a_gate_with_one_figure_over_its_limit_is_a_miss_in_the_table(stored, tmp_path):
    path = probe.result_path("3ps", *stored)
    cell = {**CELL, 4: CELL[4] + 0.25}
    path.write_text(json.dumps(ring(True, PRIMARY, cell=cell)))
    records, lines, _ = probe.table("3ps", [stored[0]], [stored[1]])
    assert [line.endswith("| MISS |") for line in lines[2:]] == [False, False, False, True, False]


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "no ring run there"),
    (lambda path: path.write_text(path.read_text()[:-40]), "not a readable JSON file"),
    (lambda path: path.write_text(path.read_text().replace('"period_ps": ', '"period_ps": "x", "was": ', 1)),
     "period_ps is 'x', not a finite positive time"),
    (lambda path: path.write_text(path.read_text().replace('"crossings"', '"crossing"', 1)), "no crossings"),
], ids=["missing", "cut short", "garbled", "no crossings"])
@pytest.mark.parametrize("label", ["3ps", "1ps"])
def test_a_missing_or_garbled_run_fails(stored, spoil, message, label):
    spoil(probe.result_path(label, *stored))
    with pytest.raises(EgrisError, match=message):
        probe.table("3ps", [stored[0]], [stored[1]])


def test_the_section_gives_each_corner_its_worst_figure_and_replaces_an_earlier_one(stored, tmp_path, monkeypatch):
    path = probe.result_path("3ps", *stored)
    path.write_text(json.dumps(ring(True, PRIMARY, cell={**CELL, 4: CELL[4] + 0.25}) | {"cpu_s": 12.0}))
    reference = probe.result_path("1ps", *stored)
    reference.write_text(json.dumps(json.loads(reference.read_text()) | {"cpu_s": 100.0}))
    records, lines, runs = probe.table("3ps", [stored[0]], [stored[1]])
    text = probe.section("3ps", 3, "method=gear", runs, records, lines)
    assert "took 12 CPU seconds at the candidate and 100 at the reference" in text[2]
    assert text[6] == "| tt_025C_1v80 | lpflow_clkinvkapwr_2 stage 4 solved | +0.250 | 0.200 | 1.25 | 3 |"

    monkeypatch.setattr(paths, "ROOT", tmp_path)
    (tmp_path / "ring.md").write_text(f"# Ring\n\nthe solve\n\n{ring_solve.STEP_SECTION}\n\nan earlier one\n")
    probe.write_section("ring.md", text)
    written = (tmp_path / "ring.md").read_text()
    assert written.startswith("# Ring\n\nthe solve\n\n## Maximum time step\n") and "an earlier one" not in written


def test_a_run_without_its_cpu_fails_the_section(stored):
    records, lines, runs = probe.table("3ps", [stored[0]], [stored[1]])
    with pytest.raises(EgrisError, match="the run recorded no CPU time"):
        probe.section("3ps", 3, "method=gear", runs, records, lines)
