import bisect
import copy
import functools
import re

import pytest

from egris import config, kit, liberty, logic, paths, timedpath
from egris.errors import EgrisError

CASES = paths.ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"
PAIR = "tt_025C_1v80_lowlv1v20"
MUX = "sky130_fd_sc_hd__mux2_4"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
STA_TEXT = (CASES / "timed_path_sta_chain_tt.txt").read_text()
SPICE_TEXT = (CASES / "timed_path_ngspice_chain_tt.txt").read_text()


@pytest.fixture(scope="module")
def chain():
    path = timedpath.load()["chain"]
    stages, roles = timedpath.resolve(path, CORNER)
    return path, stages, roles


# the chain source

def test_the_chains_hold_every_cell_kind_and_the_mux_on_each_input():
    source = timedpath.load()
    chain, shifter = source["chain"], source["shifter"]
    assert len(chain["stages"]) >= 8
    assert {stage["cell"] for stage in chain["stages"]} == set(config.cells()) - {SHIFTER}
    assert [(stage["cell"], stage["library"]) for stage in shifter["stages"]] == [(SHIFTER, "pair")]

    mux = {stage["pin"]: stage["held"] for stage in chain["stages"] if stage["cell"] == MUX}
    assert sorted(mux) == ["A0", "A1", "S"]
    assert mux["A0"]["S"] == 0 and mux["A1"]["S"] == 1
    assert mux["S"]["A0"] != mux["S"]["A1"]


def test_every_stage_is_sensitised_and_kapwr_sits_at_vpwr(chain):
    _, stages, roles = chain
    assert roles == {"corner": CORNER}
    assert [stage["sense"] for stage in stages if stage["cell"] == MUX] == [1, 1, -1]
    volts = timedpath.supplies(stages)
    assert volts["KAPWR"] == volts["VPWR"] == 1.8


def test_kapwr_away_from_vpwr_fails(chain):
    _, stages, _ = chain
    kit = copy.deepcopy(stages[0]["kit"])
    kit["voltage_map"] = [[name, 1.6 if name == "KAPWR" else volts] for name, volts in kit["voltage_map"]]
    moved = [dict(stage, kit=kit) if stage["instance"] == "x_clkinvkapwr" else stage for stage in stages]
    with pytest.raises(EgrisError, match="KAPWR is at 1.6 V, not at VPWR"):
        timedpath.supplies(moved)


@pytest.fixture
def shifter(pair_build):
    """The shifter path at the pair, from the kit facts of the test fixtures, since make ci builds the
    pair's own facts beside the tests."""
    kits = {"pair": kit.load_kit(PAIR, out_dir=pair_build / "kit")}
    return timedpath.resolve(timedpath.load()["shifter"], PAIR, kits=kits)


def test_the_shifter_reads_the_pair_library_alone_and_a_1v2_input(shifter):
    stages, roles = shifter
    assert roles == {"pair": PAIR}
    nets = timedpath.nets(stages)
    assert (nets[0]["rail"], nets[0]["mid"]) == (1.2, 0.6)
    assert (nets[1]["rail"], nets[1]["mid"]) == (1.8, 0.9)
    assert timedpath.supplies(stages)["LOWLVPWR"] == 1.2


def test_a_1v8_stage_driving_the_shifter_fails(chain, shifter):
    _, chain_stages, _ = chain
    stages, _ = shifter
    driver = dict(chain_stages[-1], out_net="n1")
    with pytest.raises(EgrisError, match="input A is on a 1.2 V rail and its net n1 swings to 1.8 V"):
        timedpath.nets([driver, dict(stages[0], in_net="n1")])


@pytest.mark.parametrize("change, words", [
    ({"held": {"SLEEP": 1}}, "does not move X"),
    ({"held": {}}, "holds nothing, and the other inputs are SLEEP"),
    ({"pin": "B"}, "has no input B"),
    ({"cell": "sky130_fd_sc_hd__xor2_1"}, "not in the kit facts"),
])
def test_a_stage_that_cannot_pass_an_edge_fails(change, words):
    path = timedpath.load()["chain"]
    path = dict(path, stages=[dict(path["stages"][0], **change)] + path["stages"][1:])
    with pytest.raises(EgrisError, match=words):
        timedpath.resolve(path, CORNER)


@pytest.mark.parametrize("text, words", [
    ("", "needs \\[\\[path\\]\\] entries"),
    ('[[path]]\nname = "a"\nat = "corner"\nload = 0.01\nstage = []\n', "has no stages"),
    ('[[path]]\nname = "a"\nat = "corner"\nload = 0\nstage = [{name = "s", cell = "c", pin = "A"}]\n',
     "must be a positive number"),
    ('[[path]]\nname = "a"\nat = "corner"\nload = 0.01\nstage = [{name = "s", cell = "c", pin = "A", '
     'held = {B = 2}}]\n', "holds B at 2"),
    ('[[path]]\nname = "a"\nat = "corner"\nload = 0.01\nstage = [{name = "s", cell = "c", pin = "A", '
     'library = "pair"}]\n', "reads library 'pair'"),
    ('[[path]]\nname = "a"\nat = "corner"\nload = 0.01\nstage = [{name = "s", cell = "c", pin = "A"}, '
     '{name = "s", cell = "c", pin = "A"}]\n', "names a stage twice"),
    ("[[path]\n", "not valid TOML"),
])
def test_a_garbled_source_fails(tmp_path, text, words):
    source = tmp_path / "paths.toml"
    source.write_text(text)
    with pytest.raises(EgrisError, match=words):
        timedpath.load(source)


def test_a_path_runs_only_where_its_libraries_are():
    source = timedpath.load()
    with pytest.raises(EgrisError, match="is a supply pair"):
        timedpath.libraries(source["chain"], PAIR)
    with pytest.raises(EgrisError, match="is a kit corner"):
        timedpath.libraries(source["shifter"], CORNER)


# the two views

def test_verilog_and_spice_name_the_same_instances_and_nets(chain):
    path, stages, _ = chain
    verilog = timedpath.verilog(path, stages)
    deck, _ = timedpath.deck(path, CORNER, stages, timedpath.middle_slew(stages))
    written = re.findall(r"^  (sky130_fd_sc_hd__\w+) (\w+) \((.*)\);$", verilog, re.M)
    calls = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert [name for _, name, _ in written] == [call[0] for call in calls] == [stage["instance"] for stage in stages]
    assert [cell for cell, _, _ in written] == [call[-1] for call in calls]

    for (cell, _, connections), call, stage in zip(written, calls, stages):
        nodes = dict(zip([port for port, _ in stage["kit"]["cells"][cell]["ports"]], call[1:-1]))
        for port, net in re.findall(r"\.(\w+)\(([^)]*)\)", connections):
            expected = {"1'b1": "VPWR", "1'b0": "VGND"}.get(net, net)
            assert nodes[port] == expected, (stage["instance"], port)


def test_the_deck_drives_the_kit_ramp_and_measures_every_net(chain):
    path, stages, _ = chain
    deck, nets = timedpath.deck(path, CORNER, stages, 0.122474)
    # 20 to 80% over 0.122474 ns is a full swing of 0.204123 ns, from 100 ps
    assert "v_in in 0 pwl(0 0 1e-10 0 3.04123333e-10 1.8 1.01e-08 1.8 1.03041233e-08 0)" in deck
    assert deck.splitlines()[1] == f'.lib "{paths.model_library()}" tt'
    assert "set num_threads=1" in deck and "method=gear" in deck
    assert [net["name"] for net in nets] == ["in"] + [f"n{number}" for number in range(1, 12)] + ["out"]
    assert deck.count("EGRIS net") == len(nets)


# opensta report

def test_parse_captured_sta_output(chain):
    _, stages, roles = chain
    found = timedpath.parse_sta(STA_TEXT, stages, roles, "captured")
    assert found["rise"]["delay"] == pytest.approx(1.07925)
    assert found["fall"]["delay"] == pytest.approx(1.34144)
    assert found["rise"]["stages"][0] == {"instance": "x_isobufsrc_1", "in_slew": 0.12247, "cap": 0.00407,
                                          "slew": 0.10777, "delay": 0.13988}


FALL_REPORT = STA_TEXT[STA_TEXT.index("EGRIS report fall"):STA_TEXT.index("EGRIS end")]


@pytest.mark.parametrize("text, words", [
    (STA_TEXT.replace(FALL_REPORT, "EGRIS report fall\nNo paths found.\n"), "found no path"),
    (STA_TEXT.replace(FALL_REPORT, ""), "no report for the fall input"),
    (STA_TEXT.replace("EGRIS end\n", ""), "cut short"),
    ("Warning: chain.v line 5, module sky130_fd_sc_hd__buf_2 not found.\n" + STA_TEXT, "OpenSTA printed"),
    (STA_TEXT.replace("x_mux_s/S (", "x_mux_s/A0 ("), "runs through"),
    (STA_TEXT.replace("0.24207    0.84181 v x_mux_s/X", "0.24207    0.84181 ^ x_mux_s/X", 1), "runs through"),
    (STA_TEXT.replace("0.13988    0.13988 ^", "0.13988    0.13988 ^ extra", 1), "runs through"),
    (STA_TEXT.replace("0.13988    0.13988", "0.13988    O.13988", 1), "unparsed line"),
    (STA_TEXT.replace("0.13988    0.13988", "0.12988    0.13988", 1), "do not add up"),
    (STA_TEXT.replace("1.07925   data arrival time", "1.17925   data arrival time"), "is not its last time"),
    (STA_TEXT.replace("egris__tt_025C_1v80/sky130_fd_sc_hd__inv_2",
                      "egris__tt_025C_1v80/sky130_fd_sc_hd__inv_2 egris__ff_n40C_1v95/sky130_fd_sc_hd__inv_2"),
     "is in 2 libraries read"),
    (STA_TEXT.replace("egris__tt_025C_1v80/sky130_fd_sc_hd__inv_2", "egris__ff_n40C_1v95/sky130_fd_sc_hd__inv_2"),
     "not egris__tt_025C_1v80/sky130_fd_sc_hd__inv_2"),
    ("", "cut short"),
])
def test_garbled_sta_output_fails(chain, text, words):
    _, stages, roles = chain
    with pytest.raises(EgrisError, match=words):
        timedpath.parse_sta(text, stages, roles, "captured")


# ngspice log

def test_parse_captured_ngspice_log(chain):
    _, stages, _ = chain
    found = timedpath.parse_spice(SPICE_TEXT, timedpath.nets(stages), "captured", "log")
    assert found["rise"]["delay"] == pytest.approx(1.08806, abs=1e-5)
    assert found["fall"]["delay"] == pytest.approx(1.30822, abs=1e-5)
    assert sum(stage["delay"] for stage in found["rise"]["stages"]) == pytest.approx(found["rise"]["delay"])


OUT_LINE = next(line for line in SPICE_TEXT.splitlines() if line.startswith("EGRIS net out "))


@pytest.mark.parametrize("text, words", [
    ("", "no end line"),
    (SPICE_TEXT.replace("EGRIS end", ""), "no end line"),
    (SPICE_TEXT.replace(OUT_LINE + "\n", ""), "no crossings of out"),
    (SPICE_TEXT.replace(OUT_LINE, OUT_LINE.replace("1.19012E-09", "1.19O12E-09")), "unparsed line"),
    (SPICE_TEXT.replace(OUT_LINE, OUT_LINE + " 0"), "unparsed line"),
    (SPICE_TEXT.replace(OUT_LINE, OUT_LINE + "\n" + OUT_LINE), "unparsed line"),
    (SPICE_TEXT.replace(OUT_LINE, OUT_LINE.replace("EGRIS net out 2 ", "EGRIS net out 4 ")), "4 times, not twice"),
    (SPICE_TEXT.replace(OUT_LINE, OUT_LINE.replace("1.19012E-09", "1.19012E-08")), "outside its"),
    (SPICE_TEXT.replace(OUT_LINE, OUT_LINE[:OUT_LINE.rindex(" ")] + " 0.9"), "not settled at 0 V"),
    (SPICE_TEXT.replace("No. of Data Rows", "meas tran t_first_13 failed!\nNo. of Data Rows"), "ngspice printed"),
    ("Error: no such vector out\n" + SPICE_TEXT, "ngspice printed"),
])
def test_garbled_ngspice_log_fails(chain, text, words):
    _, stages, _ = chain
    with pytest.raises(EgrisError, match=words):
        timedpath.parse_spice(text, timedpath.nets(stages), "captured", "log")


# runs that cannot happen

def fake_tool(folder, name, script):
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + script + "\n")
    tool.chmod(0o755)


@pytest.mark.parametrize("script, timeout, words", [
    ("exit 0", 60, "no end line"),
    ("echo 'EGRIS end'; exit 1", 60, "exited with 1"),
    ("sleep 5", 1, "ran past 1 s"),
])
def test_a_missing_ngspice_run_fails(chain, tmp_path, monkeypatch, script, timeout, words):
    path, stages, _ = chain
    fake_tool(tmp_path, "ngspice", script)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(EgrisError, match=words):
        timedpath.ngspice(path, CORNER, stages, 0.122474, tmp_path, "fake", timeout=timeout)


def test_missing_tools_fail(chain, tmp_path, monkeypatch):
    path, stages, roles = chain
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EgrisError, match="ngspice is not on PATH"):
        timedpath.ngspice(path, CORNER, stages, 0.122474, tmp_path, "no tool")
    with pytest.raises(EgrisError, match="sta"):
        timedpath.opensta(path, stages, roles, 0.122474, tmp_path, "no tool")


def test_a_missing_library_fails(chain, tmp_path, monkeypatch):
    path, stages, roles = chain
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    with pytest.raises(EgrisError, match="Liberty file not found"):
        timedpath.opensta(path, stages, roles, 0.122474, tmp_path, "no library")


# the bound

@pytest.mark.parametrize("ratio, passed", [(1.101, False), (1.099, True), (0.901, True), (0.899, False)])
def test_bound_in_both_signs(ratio, passed):
    error, result = timedpath.compare(ratio * 1.2, 1.2)
    assert result is passed
    assert error == pytest.approx(ratio - 1.0)


@pytest.mark.parametrize("spice", [0.0, -1.0])
def test_comparison_needs_a_positive_reference(spice):
    with pytest.raises(EgrisError, match="not positive"):
        timedpath.compare(1.0, spice)


def fake_check(ratio):
    def check(path, corner):
        edges = {}
        for edge in timedpath.EDGES:
            error, passed = timedpath.compare(ratio * 1.0, 1.0)
            edges[edge] = {"sta_ps": ratio * 1000.0, "spice_ps": 1000.0, "error": error, "pass": passed}
        return {"path": path["name"], "corner": corner, "slew_ns": 0.122474, "load_pf": path["load"], "edges": edges}
    return check


ARGUMENTS = ["--corners", CORNER, "--pairs", PAIR]


@pytest.mark.parametrize("ratio, status, result", [(1.101, 1, "MISS"), (0.899, 1, "MISS"), (1.05, 0, "pass")])
def test_a_path_off_by_more_than_the_bound_fails_the_run(tmp_path, monkeypatch, ratio, status, result):
    monkeypatch.setattr(timedpath, "check", fake_check(ratio))
    report = tmp_path / "paths.md"
    assert timedpath.main(ARGUMENTS + ["--report", str(report)]) == status
    text = report.read_text()
    assert text.count(f"| {result} |") == 4
    assert f"egris check-paths {CORNER} {PAIR} at " in text


def test_a_path_that_cannot_run_fails_the_run(tmp_path, monkeypatch):
    def check(path, corner):
        raise EgrisError("ngspice exited with 1")
    monkeypatch.setattr(timedpath, "check", check)
    report = tmp_path / "paths.md"
    assert timedpath.main(ARGUMENTS + ["--report", str(report)]) == 2
    assert not report.exists()


# a hand sum of the written tables

def bilinear(index_1, index_2, values, slew, load):
    row = min(max(bisect.bisect_right(index_1, slew) - 1, 0), len(index_1) - 2)
    column = min(max(bisect.bisect_right(index_2, load) - 1, 0), len(index_2) - 2)
    x = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - x) * (1 - y) * values[row][column] + x * (1 - y) * values[row + 1][column]
            + (1 - x) * y * values[row][column + 1] + x * y * values[row + 1][column + 1])


@functools.cache
def written_tables(library, cell):
    # the mux stands on three stages and both edges read the same cells, so each cell's tables are read once
    return liberty.read_tables(library, cell)


def arc_of(tables, stage):
    found = [arc for arc in tables["arcs"] if arc["related_pin"] == stage["pin"]
             and (arc["when"] is None or logic.evaluate(logic.parse(arc["when"]),
                                                        {pin: bool(level) for pin, level in stage["held"].items()}))]
    assert len(found) == 1, stage["instance"]
    return found[0]


@pytest.mark.parametrize("edge", timedpath.EDGES)
def test_opensta_stage_delays_are_the_written_tables_by_hand(chain, tmp_path, edge):
    path, stages, roles = chain
    library = paths.BUILD / "lib" / f"egris__{CORNER}.lib"
    slew = timedpath.middle_slew(stages)
    found = timedpath.opensta(path, stages, roles, slew, tmp_path, "hand sum")[edge]

    tables = {stage["cell"]: written_tables(library, stage["cell"]) for stage in stages}
    rising = edge == "rise"
    total = 0.0
    for number, stage in enumerate(stages):
        rising = rising if stage["sense"] > 0 else not rising
        kind = "rise" if rising else "fall"
        if number + 1 < len(stages):
            following = stages[number + 1]
            load = tables[following["cell"]]["capacitance"][following["pin"]][kind]
        else:
            load = path["load"]
        table = tables[stage["cell"]]
        arc = arc_of(table, stage)
        delay = bilinear(table["index_1"], table["index_2"], arc[f"cell_{kind}"], slew, load)
        slew = bilinear(table["index_1"], table["index_2"], arc[f"{kind}_transition"], slew, load)
        reported = found["stages"][number]
        assert reported["cap"] == pytest.approx(load, abs=6e-6), stage["instance"]
        assert reported["delay"] == pytest.approx(delay, abs=6e-6), stage["instance"]
        assert reported["slew"] == pytest.approx(slew, abs=6e-6), stage["instance"]
        total += delay
    assert found["delay"] == pytest.approx(total, abs=6e-6)


def test_make_ci_ends_with_the_path_check():
    lines = (paths.ROOT / "Makefile").read_text().splitlines()
    recipe = lines[lines.index("ci:") + 1:]
    recipe = recipe[:next(number for number, line in enumerate(recipe) if not line.startswith("\t"))]
    assert recipe[-1] == "\t$(MAKE) check-paths"
    target = lines[lines.index("check-paths:") + 1]
    assert "-m egris.timedpath --corners $(CI_CORNERS) --pairs $(PAIRS) --report reports/paths.md" in target
