import pytest

from egris import cli, config, paths
from egris.errors import EgrisError


def run(argv, capsys):
    code = cli.main(argv)
    return code, capsys.readouterr().err


def test_unknown_cell(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    code, err = run(["netlist", "--cell", "sky130_fd_sc_hd__nokit_1"], capsys)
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
