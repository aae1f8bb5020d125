import json
import shutil

import pytest

from egris import icarus, kit, paths, ring, sdf
from egris.errors import EgrisError
from test_ring import CASES, CLKINV, CORNER, ring_build, whole  # noqa: F401
from test_sdf import CLOSED_SDF

ROOT = paths.ROOT
RUN = CASES / "ring_clkinvkapwr_2_tt.json"
NGSPICE_PS = 2684.92


@pytest.fixture
def icarus_build(ring_build, tmp_path, monkeypatch):
    """A build folder with the ring's kit facts, the committed models, the stored clkinvkapwr_2 ring run at
    tt, and its SDF and closed netlist as make sdf writes them."""
    build = tmp_path / "build"
    shutil.copytree(ring_build / "kit", build / "kit")
    (build / "verilog").symlink_to(ROOT / "verilog")
    folder = build / "ring" / CLKINV
    folder.mkdir(parents=True)
    shutil.copy(RUN, folder / f"{CORNER}.json")
    shutil.copy(CLOSED_SDF, folder / f"{CORNER}.sdf")
    monkeypatch.setattr(paths, "BUILD", build)
    (folder / f"{CORNER}.v").write_text(ring.verilog_text(kit.load_kit(CORNER), CLKINV))
    return build


def test_the_icarus_period_is_the_hand_sum_of_the_annotated_delays(icarus_build):
    result = icarus.check(CLKINV, CORNER)
    # rise plus fall of each instance on the loop, from the SDF: the and2 from B, stage 1 (its input comes
    # from the and2), stages 2 to 4 alike, and stage 5, whose second inverter drives the and2 alone
    gate = 123 + 124
    cut = (38 + 43) + 4 * (26 + 34)
    mux = (111 + 216) + 4 * (110 + 213)
    first_inverter = 5 * (43 + 23)
    second_inverter = 4 * (48 + 29) + (19 + 15)
    assert gate + cut + mux + first_inverter + second_inverter == 2859
    assert result["icarus_ps"] == 2859.0
    assert result["ngspice_ps"] == NGSPICE_PS
    assert result["error"] == pytest.approx(2859 / NGSPICE_PS - 1) and result["pass"]
    assert result["probe"] == ("xcut1", 38.0, 43.0)
    assert result["annotated"] == (38, 43) and result["specified"] == (99, 90)
    # the COND paths of the ten muxes' selects, which Icarus does not annotate
    assert result["held_conditions"] == 20


def sdf_changed(build, old, new, count=1):
    path = build / "ring" / CLKINV / f"{CORNER}.sdf"
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("old, new, words", [
    ("(INSTANCE xcut3)", "(INSTANCE xcut9)", "Icarus printed 'SDF ERROR: .*Unable to find xcut9"),
    ("(INTERCONNECT xinv3_5/Y xgate/B", "(INTERCONNECT xinv3_5/Y xgate/C", "Icarus printed 'SDF ERROR: "),
    ("    (IOPATH A Y (38:38:38) (43:43:43))", "    (IOPATH A Z (38:38:38) (43:43:43))",
     "Unable to match ModPath A -> Z"),
    ("(IOPATH A Y (38:38:38)", "(IOPATH A Y (38:38:38", "Icarus printed 'SDF ERROR: "),
    (" (TEMPERATURE 25.000:25.000:25.000)", " (TEMPERATURE 25.000::25.000)", "Chosen value not defined"),
], ids=["no such instance", "no such pin", "no such path", "garbled", "empty typical in the header"])
def test_an_sdf_that_icarus_does_not_take_whole_fails(icarus_build, old, new, words):
    sdf_changed(icarus_build, old, new)
    with pytest.raises(EgrisError, match=words):
        icarus.check(CLKINV, CORNER)


def test_an_sdf_without_typical_values_fails_on_the_probe(icarus_build):
    # OpenSTA's own form without -include_typ: Icarus keeps the specify delays and says nothing
    path = icarus_build / "ring" / CLKINV / f"{CORNER}.sdf"
    text = path.read_text()
    for value in range(0, 400):
        text = text.replace(f"({value}:{value}:{value})", f"({value}::{value})")
    path.write_text(text)
    with pytest.raises(EgrisError, match="xcut1 ran with 99/90 ps, not the SDF's 38/43 ps"):
        icarus.check(CLKINV, CORNER)


@pytest.mark.parametrize("flag, words", [
    ("-gspecify", "iverilog compiled 0 module paths for the ring's 36 outputs"),
    ("-ginterconnect", "Icarus printed 'SDF ERROR: .*Could not find intermodpath"),
])
def test_icarus_without_its_flags_fails(icarus_build, monkeypatch, flag, words):
    monkeypatch.setattr(icarus, "FLAGS", tuple(kept for kept in icarus.FLAGS if kept != flag))
    with pytest.raises(EgrisError, match=words):
        icarus.check(CLKINV, CORNER)


def test_an_sdf_that_gives_the_probe_its_specify_delays_fails(icarus_build):
    sdf_changed(icarus_build, "    (IOPATH A Y (38:38:38) (43:43:43))", "    (IOPATH A Y (99:99:99) (90:90:90))")
    with pytest.raises(EgrisError, match="gives xcut1 the specify delays"):
        icarus.check(CLKINV, CORNER)


@pytest.mark.parametrize("icarus_ps, passes", [
    (NGSPICE_PS * 1.099, True), (NGSPICE_PS * 1.101, False), (NGSPICE_PS * 0.901, True), (NGSPICE_PS * 0.899, False),
], ids=["9.9% slow", "10.1% slow", "9.9% fast", "10.1% fast"])
def test_the_period_is_held_within_ten_per_cent(icarus_ps, passes):
    error, passed = icarus.compare(icarus_ps, NGSPICE_PS)
    assert passed == passes and error == pytest.approx(icarus_ps / NGSPICE_PS - 1)


def test_a_period_ten_per_cent_off_fails_the_command(icarus_build, monkeypatch, capsys):
    monkeypatch.setattr(icarus, "ngspice_period", lambda run: 2859 / 1.101)
    assert icarus.main([]) == 1
    out = capsys.readouterr()
    assert "error +10.10% (MISS at 10%" in out.out and "1 failed" in out.out


@pytest.mark.parametrize("value", [0.0, -2684.92, float("nan"), None])
def test_a_reference_that_is_not_a_period_fails(value):
    with pytest.raises(EgrisError, match="is not a positive time"):
        icarus.compare(2859.0, value)


def test_a_missing_ngspice_period_fails(icarus_build):
    path = icarus_build / "ring" / CLKINV / f"{CORNER}.json"
    data = json.loads(path.read_text())
    data["configurations"] = [entry for entry in data["configurations"] if entry["bypassed"]]
    path.write_text(json.dumps(data))
    with pytest.raises(EgrisError, match="no ngspice period with every stage selected"):
        icarus.check(CLKINV, CORNER)
    path.unlink()
    with pytest.raises(EgrisError, match="no ring run there"):
        icarus.check(CLKINV, CORNER)


@pytest.mark.parametrize("name, words", [
    (f"{CORNER}.sdf", "tt_025C_1v80.sdf not found; run make sdf first"),
    (f"{CORNER}.v", "tt_025C_1v80.v not found; run make sdf first"),
])
def test_a_missing_sdf_or_netlist_fails(icarus_build, name, words):
    (icarus_build / "ring" / CLKINV / name).unlink()
    with pytest.raises(EgrisError, match=words):
        icarus.check(CLKINV, CORNER)


def test_a_missing_model_fails(icarus_build, tmp_path):
    models = {cell: ROOT / "verilog" / f"{cell}.v" for cell in (CLKINV, ring.MUX, ring.INVERTER, ring.AND)}
    models[ring.MUX] = tmp_path / "none.v"
    with pytest.raises(EgrisError, match="none.v not found"):
        icarus.check(CLKINV, CORNER, models=models)


# the output of vvp

GOOD = "EGRIS settled 1332\nEGRIS period 2859.000\nEGRIS probe xcut1 38.000 43.000\n"
HELD = "SDF WARNING: /b/ring.sdf:309: COND not supported.\n"


def test_a_clean_run_is_read():
    assert icarus.parse(HELD + GOOD, {309, 311}, "here") == (2859.0, ("xcut1", 38.0, 43.0), 1)


@pytest.mark.parametrize("text, words", [
    ("SDF WARNING: /b/ring.sdf:310: COND not supported.\n" + GOOD, "Icarus printed 'SDF WARNING: /b/ring.sdf:310"),
    ("SDF WARNING: /b/ring.sdf:309: Pulse rejection limits ignored\n" + GOOD, "Pulse rejection"),
    ("VPI error: Could not insert intermodpath!\n" + GOOD, "unparsed line 'VPI error"),
    (GOOD + "tb.v:40: $finish called at 15627 (1ps)\n", "unparsed line"),
    (GOOD.replace("EGRIS period 2859.000\n", ""), "no period or probe"),
    (GOOD.replace("EGRIS probe xcut1 38.000 43.000\n", ""), "no period or probe"),
    (GOOD.replace("EGRIS settled 1332\n", ""), "no settled line"),
    (GOOD + "EGRIS period 2859.000\n", "unparsed line 'EGRIS period"),
    (GOOD.replace("2859.000", "-2859.000"), "is not a positive time"),
    (GOOD.replace("2859.000", "nan"), "is not a positive time"),
    ("EGRIS settled 1332\nEGRIS stalled 4\n", "the ring stopped after \\['4'\\] rising edges"),
    ("EGRIS settled 1332\nEGRIS unknown 2000\n", "in1 went unknown"),
], ids=["cond elsewhere", "other warning", "vpi error", "stray line", "no period", "no probe", "not settled",
        "period twice", "negative period", "nan period", "stalled", "unknown"])
def test_a_bad_run_fails(text, words):
    with pytest.raises(EgrisError, match=words):
        icarus.parse(text, {309, 311}, "here")


def test_the_held_conditions_are_the_select_paths_of_the_muxes(whole):
    constants = {(ring.instance_name(item), pin) for item in ring.structure(whole, CLKINV)
                 for pin, net in ring.verilog_nets(item).items() if net.startswith("1'b")}
    text = CLOSED_SDF.read_text()
    found = icarus.held_conditions(text, constants)
    lines = text.splitlines()
    assert len(found) == 20
    assert all(lines[number - 1].strip().startswith("(COND") and "(IOPATH S X" in lines[number]
               for number in found)
    assert icarus.held_conditions(text, constants - {("xmux1_1", "S")}) == found - {309, 311}


@pytest.mark.parametrize("measured, annotated, specified, words", [
    (("xcut1", 38.0, 43.0), (38, 43), (99, 90), None),
    (("xcut1", 99.0, 90.0), (38, 43), (99, 90), "ran with 99/90 ps, not the SDF's 38/43 ps"),
    (("xcut1", 38.0, 90.0), (38, 43), (99, 90), "ran with 38/90 ps"),
    (("xcut1", 99.0, 43.0), (38, 43), (99, 90), "ran with 99/43 ps"),
    (("xcut1", 99.0, 90.0), (99, 90), (99, 90), "cannot tell"),
], ids=["annotated", "ignored", "fall ignored", "rise ignored", "same as specify"])
def test_the_probe_must_show_the_annotated_delays(measured, annotated, specified, words):
    if words is None:
        icarus.judge_probe(measured, annotated, specified, "here")
    else:
        with pytest.raises(EgrisError, match=words):
            icarus.judge_probe(measured, annotated, specified, "here")


def test_no_icarus_on_path_fails(icarus_build, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EgrisError, match="iverilog is not on PATH"):
        icarus.check(CLKINV, CORNER)


def test_an_icarus_run_past_its_time_limit_fails(icarus_build, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    # a compiled file with the ring's 36 module paths, written where -o names it
    (folder / "iverilog").write_text('#!/bin/sh\nfor word; do [ "$last" = -o ] && out=$word; last=$word; done\n'
                                     + "echo ' .modpath ' >> \"$out\"\n" * 36)
    (folder / "vvp").write_text("#!/bin/sh\nsleep 3\n")
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    with pytest.raises(EgrisError, match="Icarus ran past 1 s"):
        icarus.check(CLKINV, CORNER, timeout=1)


def test_the_report_lists_every_run(icarus_build, tmp_path):
    report = tmp_path / "icarus.md"
    assert icarus.main(["--report", str(report)]) == 0
    text = report.read_text()
    assert "| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 2684.92 | 2859.00 | +6.48% | missed | 38/43 | 99/90 |" in text
    assert sdf.sdf_path(CLKINV, CORNER).is_file()
