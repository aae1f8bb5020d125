import hashlib
import re
import shutil

import pytest

from egris import kit, paths, ring, sdf
from egris.errors import EgrisError
from test_ring import CASES, CLKINV, CORNER, ISOBUF, ring_build, whole  # noqa: F401

ROOT = paths.ROOT
OPEN_SDF = CASES / "ring_clkinvkapwr_2_tt_open.sdf"
CLOSED_SDF = CASES / "ring_clkinvkapwr_2_tt.sdf"
READ_REPORT = CASES / "ring_sdf_read_clkinvkapwr_2_tt.txt"
MUX = ring.MUX


def committed_models(cell):
    parts = [cell, ring.MUX, ring.INVERTER, ring.NAND if cell == ISOBUF else ring.AND]
    return {part: ROOT / "verilog" / f"{part}.v" for part in parts}


# the deck

def normalised(deck):
    return deck.replace(str(paths.BUILD), "BUILD").replace(str(paths.model_library()), "MODELS")


# hashes of the decks rendered at 5642c2a, before the deck and the netlists shared one structure, at the
# 10 ps step, Gear's method and the 3 ns first guess that they had then
@pytest.mark.parametrize("cell, plan, digest", [
    (CLKINV, "odd", "d7563d689ceb241fca33c6bf369efe60387012342fb0763f1dda6beb001d85c9"),
    (ISOBUF, "pairs", "1b50256eb36f0c141f192007fbaefb6d7580cb6cb2ec9b392c20f8d5c8814c32"),
])
def test_the_ring_deck_is_unchanged_by_the_shared_structure(whole, cell, plan, digest, monkeypatch):
    monkeypatch.setattr(ring, "FIRST_GUESS", 3e-9)
    deck, _, _ = ring.render(cell, CORNER, plan, None, 10e-12, "method=gear")
    assert hashlib.sha256(normalised(deck).encode()).hexdigest() == digest


# the step set by convergence changed the step, the method and the first guess, and nothing else; the hashes
# are of the decks so rendered
@pytest.mark.parametrize("cell, plan, digest", [
    (CLKINV, "odd", "556d57ee3fff020cb95b9dce6260b4de4d52887cc35a6c50d6f7e8449c28f124"),
    (ISOBUF, "pairs", "b1fc76f9db783d6e50372ec5df01d7a587e123dd751e81b84e07e4ca73b4fefb"),
])
def test_the_ring_deck_differs_from_the_earlier_one_in_step_method_and_guess_alone(whole, cell, plan, digest,
                                                                                    monkeypatch):
    deck, _, _ = ring.render(cell, CORNER, plan)
    assert hashlib.sha256(normalised(deck).encode()).hexdigest() == digest
    monkeypatch.setattr(ring, "FIRST_GUESS", 3e-9)
    earlier, _, _ = ring.render(cell, CORNER, plan, None, 10e-12, "method=gear")
    changed = [(old, new) for old, new in zip(earlier.splitlines(), deck.splitlines()) if old != new]
    assert len(earlier.splitlines()) == len(deck.splitlines())
    assert {(old.replace("1e-11", "4e-12").replace("method=gear", "method=trap").replace("3e-09", "3.5e-09"))
            == new for old, new in changed} == {True}
    assert {new.split()[0] for _, new in changed} == {".option", "let", "tran"}


# the netlists

def instances_of(text):
    """{instance: (cell, {pin: net})} of a Verilog netlist."""
    found = {}
    for cell, name, pins in re.findall(r"^  (\S+) (x\S+) \((.*)\);$", text, re.M):
        assert name not in found
        found[name] = (cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins)))
    return found


@pytest.mark.parametrize("cell", [CLKINV, ISOBUF])
def test_the_netlist_holds_the_deck_instances_on_the_same_nets(whole, cell):
    gate, stages, _ = ring.netlist_text(whole, cell)
    lines = [gate] + [stage[part] for stage in stages for part in ring.PARTS]
    netlist = instances_of(ring.verilog_text(whole, cell))
    assert len(netlist) == len(lines) == 36
    levels = {"0": "1'b0", "vpwr": "1'b1"}
    for line in lines:
        name, *nets, subcircuit = line.split()
        ports = [port for port, _ in whole["cells"][subcircuit]["ports"]]
        spice = dict(zip(ports, nets))
        verilog_cell, pins = netlist[name]
        assert verilog_cell == subcircuit
        for pin, net in pins.items():
            expected = spice[pin]
            if expected.startswith("sel"):
                # every stage selected: Mux1's select low and Mux2's high
                expected = "1'b1" if expected.startswith("selb") else "1'b0"
            assert net == levels.get(expected, expected), f"{name} {pin}"
        assert set(pins) == {pin for pin, _ in whole["cells"][subcircuit]["pins"]}


def test_a_bypassed_stage_turns_its_selects_over(whole):
    netlist = instances_of(ring.verilog_text(whole, CLKINV, bypassed=frozenset({2})))
    assert netlist["xmux1_2"][1]["S"] == "1'b1" and netlist["xmux2_2"][1]["S"] == "1'b0"
    assert netlist["xmux1_3"][1]["S"] == "1'b0" and netlist["xmux2_3"][1]["S"] == "1'b1"


def test_the_open_netlist_cuts_the_feedback_into_a_port(whole):
    closed, cut = ring.verilog_text(whole, CLKINV), ring.verilog_text(whole, CLKINV, cut=True)
    assert "module ring_lpflow_clkinvkapwr_2 (en);" in closed
    assert "module ring_lpflow_clkinvkapwr_2 (en, feedback, loop);" in cut
    assert "  input feedback;\n  output loop;\n" in cut and "  wire loop;\n" in closed
    closed_instances, cut_instances = instances_of(closed), instances_of(cut)
    assert closed_instances["xgate"][1] == {"A": "en", "B": "loop", "X": "in1"}
    assert cut_instances["xgate"][1] == {"A": "en", "B": "feedback", "X": "in1"}
    # the last stage still drives the loop net, which nothing else loads in the cut copy
    assert cut_instances["xinv3_5"] == closed_instances["xinv3_5"]
    assert [name for name, (_, pins) in cut_instances.items() if "loop" in pins.values()] == ["xinv3_5"]
    assert {name: item for name, item in cut_instances.items() if name != "xgate"} == \
        {name: item for name, item in closed_instances.items() if name != "xgate"}
    assert ring.loop_ends(whole, CLKINV) == ("xinv3_5/Y", "xgate/B")


def test_the_held_arcs_are_the_enable_and_each_unselected_mux_input(whole):
    held = ring.held_arcs(whole, CLKINV)
    assert held[0] == ("xgate", "A", "X")
    assert sorted(held[1:]) == sorted([(f"xmux1_{stage}", "A1", "X") for stage in range(1, 6)]
                                      + [(f"xmux2_{stage}", "A0", "X") for stage in range(1, 6)])
    turned = ring.held_arcs(whole, CLKINV, frozenset({4}))
    assert ("xmux1_4", "A0", "X") in turned and ("xmux2_4", "A1", "X") in turned
    assert ("xmux1_4", "A1", "X") not in turned
    # isobufsrc_1's SLEEP is tied low, which leaves its A arc free
    assert not [arc for arc in ring.held_arcs(whole, ISOBUF) if arc[0].startswith("xcut")]


def test_the_expected_arcs_are_counted_from_the_models_and_the_nets(whole):
    paths_of = sdf.model_paths(committed_models(CLKINV), "here")
    assert paths_of == {CLKINV: 1, MUX: 4, ring.INVERTER: 1, ring.AND: 2}
    # 5 cells under test, 10 muxes, 20 inverters and the and2; each cut net loads two muxes and each
    # stage input the cell and two muxes
    assert sdf.expected_arcs(whole, CLKINV, paths_of) == (5 + 40 + 20 + 2, 1 + 3 * 5 + 2 * 5 + 4 * 5 + 1)
    isobuf = sdf.model_paths(committed_models(ISOBUF), "here")
    assert sdf.expected_arcs(whole, ISOBUF, isobuf) == (72, 47)


def test_a_model_without_a_specify_block_fails(tmp_path):
    model = tmp_path / "bare.v"
    model.write_text("module bare (A, Y);\n  input A;\n  output Y;\n  assign Y = ~A;\nendmodule\n")
    with pytest.raises(EgrisError, match="holds no single specify block"):
        sdf.model_paths({"bare": model}, "here")
    with pytest.raises(EgrisError, match="no Verilog model"):
        sdf.model_paths({"none": tmp_path / "none.v"}, "here")


# the slew

def stub(outputs):
    """A measure that returns the given slews in turn and records what it was given."""
    given = []

    def measure(slew):
        given.append(slew)
        return outputs[len(given) - 1]
    return measure, given


def test_the_slew_stops_on_the_first_change_under_a_tenth_of_a_ps():
    measure, seen = stub([(12.0, 8.0), (12.0999, 8.0), (20.0, 20.0)])
    given, found = sdf.settle_slew(measure)
    assert seen == [(0.0, 0.0), (12.0, 8.0)] and found == (12.0999, 8.0)
    assert given == [(0.0, 0.0), (12.0, 8.0)]


@pytest.mark.parametrize("second", [(12.1001, 8.0), (12.0, 8.1001), (11.8999, 8.0), (12.0, 7.8999)],
                         ids=["rise up", "fall up", "rise down", "fall down"])
def test_a_change_just_past_a_tenth_of_a_ps_on_either_edge_runs_again(second):
    measure, seen = stub([(12.0, 8.0), second, second])
    _, found = sdf.settle_slew(measure)
    assert len(seen) == 3 and found == second


def test_the_slew_settling_on_the_tenth_run_passes_and_on_the_eleventh_fails():
    moving = [(10.0 + run, 8.0) for run in range(9)]
    measure, seen = stub(moving + [moving[-1]])
    _, found = sdf.settle_slew(measure)
    assert len(seen) == 10 and found == moving[-1]
    moving = [(10.0 + run, 8.0) for run in range(10)]
    measure, seen = stub(moving + [moving[-1]])
    with pytest.raises(EgrisError, match="still moved by 0.1 ps or more after 10 runs"):
        sdf.settle_slew(measure)
    assert len(seen) == 10


def test_a_slew_that_swings_fails_after_ten_runs():
    measure, seen = stub([(12.0, 8.0), (13.0, 8.0)] * 6)
    with pytest.raises(EgrisError, match="after 10 runs"):
        sdf.settle_slew(measure)
    assert len(seen) == 10


@pytest.mark.parametrize("text, words", [
    ("EGRIS slew 11.765486 7.702075 11.765486 7.702075\nEGRIS end", None),
    ("EGRIS slew 11.765486 7.702075 11.765486 7.702076\nEGRIS end", "early and late slews differ"),
    ("EGRIS slew 11.765486 7.702075 11.765487 7.702075\nEGRIS end", "early and late slews differ"),
    ("EGRIS slew 11.765486 7.702075 11.765486\nEGRIS end", "unparsed line"),
    ("EGRIS slew 11.765486 x 11.765486 7.702075\nEGRIS end", "unparsed line"),
    ("EGRIS slew 0 7.702075 0 7.702075\nEGRIS end", "unparsed line"),
    ("EGRIS slew 11.765486 7.702075 11.765486 7.702075\nextra\nEGRIS end", "unparsed OpenSTA output"),
    ("EGRIS end", "unparsed OpenSTA output"),
])
def test_the_slew_line_is_read_strictly(text, words):
    if words is None:
        assert sdf.parse_slew(text, "here") == (11.765486, 7.702075)
    else:
        with pytest.raises(EgrisError, match=words):
            sdf.parse_slew(text, "here")


# the annotated-arc report

def test_the_read_report_counts_every_row():
    rows, totals = sdf.parse_annotated(READ_REPORT.read_text(), "here")
    assert rows["cell arcs"] == (67, 67, 0) and rows["internal net arcs"] == (46, 46, 0)
    assert rows["net arcs from primary inputs"] == (1, 1, 0) and totals == (114, 114, 0)


def changed(old, new):
    text = READ_REPORT.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("text, words", [
    (changed("EGRIS end", ""), "no end line"),
    (changed("internal net arcs                    46          46           0\n", ""), "expected form"),
    (changed("internal net arcs                    46          46           0",
             "internal net arcs                    46          45           0"), "row does not add up"),
    (changed("    114         114           0", "    115         115           0"), "do not add up to the total"),
    (changed("cell arcs                            67", "cell arcz                            67"), "unparsed line"),
    (changed("Delay type", "Delay kind"), "expected form"),
], ids=["no end", "row missing", "row sum", "total", "row name", "heading"])
def test_a_garbled_read_report_fails(text, words):
    with pytest.raises(EgrisError, match=words):
        sdf.parse_annotated(text, "here")


# the closed ring's sdf

def close(text):
    return sdf.closed_sdf(text, "feedback", "loop", "xinv3_5/Y", "xgate/B", "here")


def test_the_open_sdf_becomes_the_closed_ring_sdf():
    closed = close(OPEN_SDF.read_text())
    assert closed == CLOSED_SDF.read_text()
    assert "(TIMESCALE 1ps)" in closed and "(VOLTAGE 1.800:1.800:1.800)" in closed
    assert "(TEMPERATURE 25.000:25.000:25.000)" in closed
    assert "feedback" not in closed and " loop " not in closed
    assert closed.count("(INTERCONNECT xinv3_5/Y xgate/B (0:0:0))") == 1
    # ns to a millionth become whole ps
    assert "(IOPATH A Y (0.037578:0.037578:0.037578) (0.043113:0.043113:0.043113))" in OPEN_SDF.read_text()
    assert "(IOPATH A Y (38:38:38) (43:43:43))" in closed
    assert "     (IOPATH S X (0:0:0)))\n" in closed


def test_the_cut_delays_are_added():
    text = OPEN_SDF.read_text()
    text = text.replace("(INTERCONNECT feedback xgate/B (0.000000:0.000000:0.000000))",
                        "(INTERCONNECT feedback xgate/B (0.002000:0.002000:0.002000))")
    text = text.replace("(INTERCONNECT xinv3_5/Y loop (0.000000:0.000000:0.000000))",
                        "(INTERCONNECT xinv3_5/Y loop (0.001000:0.001000:0.001000) (0.003000:0.003000:0.003000))")
    assert "(INTERCONNECT xinv3_5/Y xgate/B (3:3:3) (5:5:5))" in close(text)


def open_changed(old, new, count=1):
    text = OPEN_SDF.read_text()
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


@pytest.mark.parametrize("text, words", [
    (open_changed("    (INTERCONNECT feedback xgate/B (0.000000:0.000000:0.000000))\n", ""),
     "no interconnect at the feedback end of the cut"),
    (open_changed("    (INTERCONNECT xinv3_5/Y loop (0.000000:0.000000:0.000000))\n", ""),
     "no interconnect at the loop end of the cut"),
    (open_changed("    (INTERCONNECT en xgate/A", "    (INTERCONNECT feedback xgate/B (0.000000:0.000000:0.000000))\n"
                  "    (INTERCONNECT en xgate/A"), "a second interconnect at the feedback end"),
    (open_changed("    (INTERCONNECT en xgate/A", "    (INTERCONNECT feedback xcut1/A"), "names a port of the cut"),
    (open_changed("(0.037578:0.037578:0.037578)", "(0.037578::0.037578)"), "missing or not a number"),
    (open_changed("(0.037578:0.037578:0.037578)", "(0.037578:0.037578:0.038612)"), "does not hold one value"),
    (open_changed("(0.037578:0.037578:0.037578)", "(0.038612:0.037578:0.037578)"), "does not hold one value"),
    (open_changed("(0.037578:0.037578:0.037578)", "(0.037578:0.037578)"), "is not a min:typ:max triple"),
    (open_changed("(0.037578:0.037578:0.037578) (0.043113", "(0.037578:0.037578:0.037578 (0.043113"),
     "does not end in one or two delay values"),
    (open_changed("(TIMESCALE 1ns)", "(TIMESCALE 1ps)"), "where OpenSTA writes a TIMESCALE of 1ns"),
    (open_changed(" (TIMESCALE 1ns)\n", ""), "no TIMESCALE in the header"),
    (open_changed(" (VOLTAGE 1.800::1.800)\n", ""), "no VOLTAGE in the header"),
    (open_changed("(VOLTAGE 1.800::1.800)", "(VOLTAGE 1.800::1.600)"), "is not one value at one corner"),
    (open_changed("(TEMPERATURE 25.000::25.000)", "(TEMPERATURE 25.000:24.000:25.000)"),
     "is not one value at one corner"),
    (open_changed("    (IOPATH A Y (0.037578", "    (IOPATH (posedge A) Y (0.037578"),
     "not an IOPATH between two pins"),
    (open_changed("   (ABSOLUTE\n", "   (ABSOLUTE\n    (PORT A (0.1:0.1:0.1))\n"), "unparsed delay line"),
], ids=["no feedback", "no loop", "feedback twice", "port elsewhere", "empty typical", "max differs",
        "min differs", "two fields", "unbalanced", "timescale", "no timescale", "no voltage", "two voltages",
        "temperature typical", "edge", "port delay"])
def test_a_garbled_open_sdf_fails(text, words):
    with pytest.raises(EgrisError, match=words):
        close(text)


# runs with OpenSTA

@pytest.fixture
def sdf_build(ring_build, tmp_path, monkeypatch):
    """A build folder with the ring's kit facts, the committed typical library and models, and the stored
    clkinvkapwr_2 ring run at tt."""
    build = tmp_path / "build"
    shutil.copytree(ring_build / "kit", build / "kit")
    (build / "lib").mkdir()
    (build / "lib" / f"egris__{CORNER}.lib").symlink_to(ROOT / "lib" / f"egris__{CORNER}.lib")
    (build / "verilog").symlink_to(ROOT / "verilog")
    (build / "ring" / CLKINV).mkdir(parents=True)
    shutil.copy(CASES / "ring_clkinvkapwr_2_tt.json", build / "ring" / CLKINV / f"{CORNER}.json")
    monkeypatch.setattr(paths, "BUILD", build)
    return build


def test_the_sdf_of_the_stored_ring_is_written_and_read_back(sdf_build):
    result = sdf.write_ring(CLKINV, CORNER)
    assert result["path"] == sdf_build / "ring" / CLKINV / f"{CORNER}.sdf"
    assert result["path"].read_text() == CLOSED_SDF.read_text()
    assert result["counts"] == {"cell_arcs": 67, "net_arcs": 47, "total": 114}
    # the loop's slew does not move the loop's own output slew by a ten-thousandth of a ps
    assert result["runs"] == 2 and result["given"][0] == (0.0, 0.0)
    assert result["found"] == pytest.approx((11.765486, 7.702075), abs=1e-6)
    assert result["given"][1] == result["found"]
    assert result["netlist"].read_text() == ring.verilog_text(kit.load_kit(CORNER), CLKINV)


def read_back(sdf_build, text, tmp_path):
    candidate = tmp_path / "candidate.sdf"
    candidate.write_text(text)
    netlist = tmp_path / "ring.v"
    facts = kit.load_kit(CORNER)
    netlist.write_text(ring.verilog_text(facts, CLKINV))
    expected = sdf.expected_arcs(facts, CLKINV, sdf.model_paths(committed_models(CLKINV), "here"))
    return sdf.read_back(sdf_build / "lib" / f"egris__{CORNER}.lib", netlist, ring.module_name(CLKINV),
                         candidate, expected, "here", tmp_path / "read.log")


def closed_changed(old, new):
    text = CLOSED_SDF.read_text()
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


def test_the_committed_sdf_reads_back_with_every_arc(sdf_build, tmp_path):
    assert read_back(sdf_build, CLOSED_SDF.read_text(), tmp_path) == {"cell_arcs": 67, "net_arcs": 47, "total": 114}


@pytest.mark.parametrize("old, new, words", [
    ("    (IOPATH A Y (26:26:26) (34:34:34))\n", "", "113 of the netlist's 114 arcs are annotated"),
    ("    (INTERCONNECT xinv3_5/Y xgate/B (0:0:0))\n", "", "113 of the netlist's 114 arcs"),
    ("(INSTANCE xcut3)", "(INSTANCE xcut9)", "OpenSTA printed .*instance xcut9 not found"),
    ("(IOPATH A Y (38:38:38)", "(IOPATH A Y (38:38:38", "OpenSTA exited with 1: .*syntax error"),
], ids=["an iopath", "the loop", "no such instance", "garbled"])
def test_a_short_or_garbled_sdf_fails_the_read_back(sdf_build, tmp_path, old, new, words):
    with pytest.raises(EgrisError, match=words):
        read_back(sdf_build, closed_changed(old, new), tmp_path)


def test_a_netlist_with_an_arc_the_count_lacks_fails(sdf_build, tmp_path, monkeypatch):
    counted = sdf.expected_arcs
    monkeypatch.setattr(sdf, "expected_arcs", lambda *args: (counted(*args)[0] + 1, counted(*args)[1]))
    with pytest.raises(EgrisError, match="OpenSTA found 67 cell arcs and 47 net arcs, the netlist holds 68 and 47"):
        read_back(sdf_build, CLOSED_SDF.read_text(), tmp_path)


def test_a_failed_write_leaves_no_sdf(sdf_build, tmp_path, monkeypatch):
    path = sdf.sdf_path(CLKINV, CORNER)
    path.write_text("stale")
    monkeypatch.setattr(sdf, "closed_sdf", lambda *args: CLOSED_SDF.read_text().replace("(INSTANCE xcut3)",
                                                                                         "(INSTANCE xcut9)"))
    with pytest.raises(EgrisError, match="instance xcut9 not found"):
        sdf.write_ring(CLKINV, CORNER)
    assert not path.exists()


def test_a_missing_library_fails(sdf_build):
    (sdf_build / "lib" / f"egris__{CORNER}.lib").unlink()
    with pytest.raises(EgrisError, match="not found; run make lib first"):
        sdf.write_ring(CLKINV, CORNER)


def fake_sta(folder, body, monkeypatch):
    folder.mkdir()
    (folder / "sta").write_text("#!/bin/sh\n" + body)
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


@pytest.mark.parametrize("body, words, timeout", [
    ("echo 'EGRIS slew 1 1 1 1'\necho 'EGRIS end'\nexit 3\n", "OpenSTA exited with 3", 60),
    ("echo 'Warning: something'\necho 'EGRIS end'\n", "OpenSTA printed 'Warning: something'", 60),
    ("echo 'EGRIS slew 1 1 1 1'\n", "no end line, so it is cut short", 60),
    ("sleep 3\necho 'EGRIS end'\n", "OpenSTA ran past 1 s", 1),
], ids=["exit status", "warning", "no end", "time-out"])
def test_an_opensta_run_that_fails_fails(tmp_path, monkeypatch, body, words, timeout):
    fake_sta(tmp_path / "bin", body, monkeypatch)
    with pytest.raises(EgrisError, match=words):
        sdf.run_sta(sdf.WRITE_SCRIPT, {}, "here", tmp_path / "sta.log", timeout)


def test_no_opensta_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EgrisError, match="OpenSTA \\(sta\\) is not on PATH"):
        sdf.run_sta(sdf.WRITE_SCRIPT, {}, "here", tmp_path / "sta.log")


def test_the_command_writes_every_stored_run_and_fails_on_none(sdf_build, capsys):
    assert sdf.main([]) == 0
    assert "1 of 1 ring runs written and read back" in capsys.readouterr().out
    shutil.rmtree(sdf_build / "ring")
    assert sdf.main([]) == 2
    assert "no stored ring run" in capsys.readouterr().err


@pytest.mark.parametrize("temperature, marked", [(-40.0, False), (125.0, False), (25.0, False),
                                                 (-40.1, True), (125.1, True), (150.0, True)])
def test_a_corner_outside_the_characterised_temperatures_is_said_so_in_the_header(temperature, marked):
    note = sdf.extrapolated_note("nokit_corner", temperature)
    if marked:
        assert note.startswith("// egris_extrapolated: nokit_corner at ")
        assert "outside the -40 to 125 C" in note
    else:
        assert note is None
