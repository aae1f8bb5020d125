import copy

import pytest

from egris import cli, config, grids, paths, ring, verify
from egris.errors import EgrisError


def run(argv, capsys):
    code = cli.main(argv)
    return code, capsys.readouterr().err


def test_unknown_cell(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    code, err = run(["netlist", "--cell", "sky130_fd_sc_hd__nokit_1"], capsys)
    assert code == 2 and "unknown cell sky130_fd_sc_hd__nokit_1" in err
    assert not (tmp_path / "build").exists()


def test_an_unknown_cell_among_several_writes_nothing(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    code, err = run(["liberty", "--corner", "tt_025C_1v80", "--cells", "sky130_fd_sc_hd__lpflow_isobufsrc_1",
                     "sky130_fd_sc_hd__nokit_1"], capsys)
    assert code == 2 and "unknown cell sky130_fd_sc_hd__nokit_1" in err
    assert not (tmp_path / "build").exists()


def test_unknown_corner(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    code, err = run(["characterise", "--corners", "nokit_025C_1v80"], capsys)
    assert code == 2 and "unknown corner" in err
    assert not (tmp_path / "build").exists()


def test_missing_kit_facts(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    code, err = run(["characterise", "--corners", "tt_025C_1v80"], capsys)
    assert code == 2 and "kit" in err
    assert not (tmp_path / "build" / "tables").exists()


@pytest.mark.parametrize("text, words", [
    ("[[corner]\nname = 1", "not valid TOML"),
    ('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = "high"\ntemp = 25\nliberty = "x.lib"', "needs"),
    ('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\ntemp = 25\nliberty = "x.lib"', "needs"),
    ("", "no \\[\\[corner\\]\\]"),
])
def test_garbled_corner_file(tmp_path, text, words):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(EgrisError, match=words):
        config.corners(path)


@pytest.mark.parametrize("text, words", [
    ("[[cell]]\nname = 3", "needs name and drive_kohm"),
    ('[[cell]]\nname = "sky130_fd_sc_hd__inv_2"', "needs name and drive_kohm"),
    ("", "no \\[\\[cell\\]\\]"),
    ("[[cell]", "not valid TOML"),
])
def test_garbled_cell_file(tmp_path, text, words):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(EgrisError, match=words):
        config.cells(path)


def test_missing_corner_file(tmp_path):
    with pytest.raises(EgrisError, match="not found"):
        config.corners(tmp_path / "nokit.toml")


ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
# a narrow grid, so that a session is short and bilinear interpolation between its points is close
NARROW = {"slew": [0.05, 0.06], "load": [0.002, 0.0025], "added_slew": [], "added_load": [], "runs": []}


@pytest.fixture
def narrow(in_build, monkeypatch):
    monkeypatch.setattr(grids, "load", lambda cell, corner, path=None: copy.deepcopy(NARROW))
    for argv in (["characterise", "--cells", ISO, "--corners", "tt_025C_1v80"],
                 ["liberty", "--cells", ISO, "--corner", "tt_025C_1v80"]):
        assert cli.main(argv) == 0
    return in_build


def test_verify_through_the_cli_compares_every_table(narrow, tmp_path, capsys):
    report = tmp_path / "verify.md"
    code = cli.main(["verify", "--cells", ISO, "--corners", "tt_025C_1v80", "--report", str(report)])
    captured = capsys.readouterr()
    out = captured.out
    assert code == 0, captured.err
    # two arcs of six tables, two input pins with one still state each, four leakage states
    assert "egris verify: 20 tables, 0 over the bound" in out
    text = report.read_text()
    assert f"## {ISO} at tt_025C_1v80" in text
    assert "| A->X cell_rise | 1 |" in text and "| SLEEP when !A fall_power | 1 |" in text
    assert "| leakage when A&SLEEP | 1 |" in text


def test_verify_that_compares_nothing_fails(narrow, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(verify, "judge", lambda *arguments: [])
    report = tmp_path / "verify.md"
    code = cli.main(["verify", "--cells", ISO, "--corners", "tt_025C_1v80", "--report", str(report)])
    assert code == 2 and "compared 0 tables, expected 20" in capsys.readouterr().err
    assert not report.exists()


def test_verify_with_an_earlier_build_needs_a_report_and_a_label(tmp_path, capsys):
    code, err = run(["verify", "--corners", "tt_025C_1v80", "--before", str(tmp_path)], capsys)
    assert code == 2 and "needs --report" in err
    code, err = run(["verify", "--corners", "tt_025C_1v80", "--before", str(tmp_path), "--report",
                     str(tmp_path / "verify.md")], capsys)
    assert code == 2 and "needs a label" in err
    assert not (tmp_path / "verify.md").exists()


# ring run

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


@pytest.fixture
def sessions(monkeypatch):
    asked = []
    monkeypatch.setattr(ring, "run", lambda rings: asked.append(rings) or [])
    return asked


def test_ring_run_of_the_sample_returns_0(sessions):
    assert cli.main(["ring", "run", "--corners", "tt_025C_1v80"]) == 0
    assert sessions == [[(CLKINV, "tt_025C_1v80", "odd"), (ISO, "tt_025C_1v80", "pairs")]]


def test_a_failed_ring_run_returns_2(capsys, monkeypatch):
    def failed(rings):
        raise EgrisError(f"{CLKINV} tt_025C_1v80 ring: ngspice exited with 1")

    monkeypatch.setattr(ring, "run", failed)
    code, err = run(["ring", "run", "--corners", "tt_025C_1v80"], capsys)
    assert code == 2 and "ring: ngspice exited with 1" in err


@pytest.mark.parametrize("argv, words", [
    (["ring", "run"], "egris ring run needs --corners"),
    (["ring", "run", "--cells", "sky130_fd_sc_hd__inv_2", "--corners", "tt_025C_1v80"],
     "sky130_fd_sc_hd__inv_2 has no configurations in the CI sample"),
], ids=["no corners", "cell outside the sample"])
def test_a_ring_run_that_cannot_start_returns_2(sessions, capsys, argv, words):
    code, err = run(argv, capsys)
    assert code == 2 and words in err
    assert sessions == []


def test_a_full_ring_run_takes_every_cell_under_test_at_every_corner(sessions):
    corners = ["tt_025C_1v80", "ss_100C_1v60"]
    assert cli.main(["ring", "run", "--plan", "full", "--corners", *corners]) == 0
    assert sessions == [[(cell, corner, "full") for corner in corners for cell in ring.CELLS_UNDER_TEST]]
    assert len(ring.CELLS_UNDER_TEST) == 6
