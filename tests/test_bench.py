"""The cost scripts' own bookkeeping, on made-up results."""
import importlib.util
import json

import pytest

from egris import paths


def script(name):
    spec = importlib.util.spec_from_file_location(name, paths.ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(tmp_path, name, ratios):
    """A build folder holding a stage run and the verification results that it names."""
    build = tmp_path / name
    (build / "bench").mkdir(parents=True)
    (build / "bench" / "stages.json").write_text("{}")
    for (cell, corner), records in ratios.items():
        folder = build / "verify" / corner
        folder.mkdir(parents=True, exist_ok=True)
        result = {"cell": cell, "corner": corner, "records": [{"table": table, "ratio": ratio}
                                                              for table, ratio in records.items()]}
        (folder / f"{cell}.json").write_text(json.dumps(result))
    return build / "bench" / "stages.json"


def test_ratio_moves_just_past_the_limit_are_listed(tmp_path):
    stages = script("bench_stages")
    before = run_folder(tmp_path, "before", {("cell", "tt"): {"a": 0.10, "b": 0.50, "c": 0.30}})
    after = run_folder(tmp_path, "after", {("cell", "tt"): {"a": 0.1501, "b": 0.4501, "c": 0.31}})
    lines = "\n".join(stages.ratio_lines(stages.ratios(before), stages.ratios(after)))
    # a up by just past 0.05 and b down by just under it, so the sense of a move does not matter
    assert "1 moved" in lines and "| cell tt a | 0.100 | 0.150 |" in lines
    assert "largest move of the others is 0.050" in lines and "cell tt b" not in lines


def test_runs_of_other_tables_or_none_fail(tmp_path):
    stages = script("bench_stages")
    before = run_folder(tmp_path, "before", {("cell", "tt"): {"a": 0.1}})
    other = run_folder(tmp_path, "other", {("cell", "tt"): {"b": 0.1}})
    with pytest.raises(SystemExit, match="different tables"):
        stages.ratio_lines(stages.ratios(before), stages.ratios(other))
    empty = tmp_path / "empty" / "bench" / "stages.json"
    empty.parent.mkdir(parents=True)
    with pytest.raises(SystemExit, match="no verification results"):
        stages.ratios(empty)


def test_a_section_is_replaced_and_the_others_kept(tmp_path, monkeypatch):
    bench = script("bench_sessions")
    report = tmp_path / "cost.md"
    report.write_text("# Session cost\n\nfirst run\n\n## Kinds\n\nold figures\n\n## Stages\n\nstage figures\n")
    bench.replace_section(report, "## Kinds", ["## Kinds", "", "new figures"])
    text = report.read_text()
    assert "old figures" not in text and "new figures" in text
    assert "first run" in text and "stage figures" in text


def test_a_session_that_does_not_finish_is_not_timed():
    bench = script("bench_sessions")
    from egris.errors import EgrisError
    deck = "* bench\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho \"EGRIS leakage s0 1e-12\"\n.endc\n.end\n"
    with pytest.raises(EgrisError, match="stopped before its end"):
        bench.cpu_seconds(deck)
    assert bench.cpu_seconds(deck.replace(".endc", "echo \"EGRIS end\"\n.endc")) > 0


def test_a_cell_missing_from_either_run_fails():
    stages = script("bench_stages")

    def run(*kinds):
        sessions = [{"cell": "cell", "corner": "tt", "kind": kind, "cpu_s": 1.0, "points": 4} for kind in kinds]
        return {"run": "a run", "jobs": "8", "stages": [{"stage": "all", "cpu_s": 2.0, "wall_s": 1.0,
                                                          "sessions": sessions}]}

    assert "| cell | tt | 1.0 | 1.0 | 1.0 | 4 |" in stages.markdown(run("characterise", "verify"),
                                                                   run("characterise", "verify"))
    with pytest.raises(SystemExit, match="different cells"):
        stages.markdown(run("characterise"), run("characterise", "verify"))
    with pytest.raises(SystemExit, match="different cells"):
        stages.markdown(run("characterise", "verify"), run("verify"))


def test_a_reference_build_stands_in_for_the_before_run(tmp_path):
    # the ratios come from the reference build, whose tables the after run shares, and not from the before run
    stages = script("bench_stages")
    before = run_folder(tmp_path, "before", {("cell", "tt"): {"a": 0.90}})
    reference = run_folder(tmp_path, "reference", {("cell", "tt"): {"a": 0.12}})
    after = run_folder(tmp_path, "after", {("cell", "tt"): {"a": 0.10}})
    lines = "\n".join(stages.ratio_lines(stages.ratios_in(stages.build_of(reference)), stages.ratios(after),
                                         between="the reference and the after run"))
    assert "0 moved" in lines and "between the reference and the after run" in lines
    assert "1 moved" in "\n".join(stages.ratio_lines(stages.ratios(before), stages.ratios(after)))
    with pytest.raises(SystemExit, match="go together"):
        stages.main(["report", str(before), str(after), "--reference", str(reference.parent.parent)])


def test_a_session_is_counted_once_and_a_missing_or_garbled_count_fails():
    bench = script("bench_sessions")
    deck = ("* bench\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 5n\ndestroy all\ntran 10p 5n\n"
            "echo \"EGRIS leakage s0 1e-12\"\necho \"EGRIS end\"\n.endc\n.end\n")
    seconds, counts = bench.cpu_seconds(deck, with_counts=True)
    # the two runs' counts add up: an RC step of 5 ns at a 10 ps step takes at least 500 points a run
    assert seconds > 0 and counts["timepoints"] >= 1000 and counts["iterations"] >= counts["timepoints"]
    with pytest.raises(ValueError, match="lacks"):
        bench.counts("Transient iterations = 12\n")
    with pytest.raises(ValueError, match="unreadable"):
        bench.counts("Transient iterations = many\nTransient timepoints = 3\n")
    with pytest.raises(ValueError, match="twice"):
        bench.counts("Transient iterations = 1\nTransient iterations = 2\nTransient timepoints = 3\n")
    with pytest.raises(ValueError, match="single end"):
        bench.counted(deck.replace("echo \"EGRIS end\"\n", ""))


def test_the_whole_window_reference_refuses_build_and_a_folder_without_libraries(tmp_path):
    whole = script("verify_whole")
    with pytest.raises(SystemExit, match="a build folder of its own"):
        whole.main([str(paths.BUILD), "--corners", "tt_025C_1v80"])
    with pytest.raises(SystemExit, match="holds no written libraries"):
        whole.main([str(tmp_path), "--corners", "tt_025C_1v80"])


def test_the_whole_window_reference_runs_each_window_once_at_the_finer_step(in_build, monkeypatch):
    from egris import config, decks, kit
    whole = script("verify_whole")
    for name in ("window_steps", "render", "STEPS_PER_EDGE"):
        monkeypatch.setattr(decks, name, getattr(decks, name))
    whole.whole_window()
    cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
    facts = kit.load_kit("tt_025C_1v80")
    block = decks.block(facts, cell, "t0", "X", "A", {"SLEEP": 0}, "rise", "rise", [0.1], [0.01], 10)
    deck = decks.render(facts, config.corner("tt_025C_1v80"), cell, in_build / "netlists" / f"{cell}.spice", [block],
                        [], kind="verify")
    assert "let tmax = tstop / 1600" in deck and "/ 40\n" in deck
    assert "tsplit" not in deck and "/ 200" not in deck
