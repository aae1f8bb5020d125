import subprocess

import pytest

from egris import characterise, paths, powercheck

ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=egris", "-c", "user.email=egris@localhost",
                           "-c", "commit.gpgsign=false", *arguments], cwd=folder, check=True,
                          capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repository(tmp_path, monkeypatch):
    for name in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "project"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "cells.toml").write_text("[[cell]]\n")
    (folder / ".gitignore").write_text("build/\n")
    git(folder, "add", "cells.toml", ".gitignore")
    git(folder, "commit", "-q", "-m", "first")
    monkeypatch.setattr(paths, "ROOT", folder)
    return folder, git(folder, "rev-parse", "--short", "HEAD")


def test_clean_tree_names_the_commit(repository):
    folder, commit = repository
    (folder / "build").mkdir()
    (folder / "build" / "session.log").write_text("ignored\n")
    assert paths.revision() == commit
    assert f" at {commit}, " in characterise.run_name("refine", "tt_025C_1v80")


@pytest.mark.parametrize("change", ["tracked", "untracked"])
def test_local_changes_are_named_beside_the_commit(repository, change):
    folder, commit = repository
    if change == "tracked":
        (folder / "cells.toml").write_text("[[cell]]\nname = 'changed'\n")
    else:
        (folder / "notes.txt").write_text("new\n")
    assert paths.revision() == f"{commit} plus local changes"
    assert f" at {commit} plus local changes, " in characterise.run_name("refine", "tt_025C_1v80")


@pytest.mark.parametrize("change", ["tracked", "untracked"])
def test_a_rewritten_report_leaves_the_tree_clean(repository, change):
    folder, commit = repository
    (folder / "reports").mkdir()
    (folder / "reports" / "verify.md").write_text("first\n")
    git(folder, "add", "reports/verify.md")
    git(folder, "commit", "-q", "-m", "report")
    commit = git(folder, "rev-parse", "--short", "HEAD")
    if change == "tracked":
        (folder / "reports" / "verify.md").write_text("rewritten\n")
    else:
        (folder / "reports" / "verify_pairs.md").write_text("new\n")
    assert paths.revision() == commit
    (folder / "reportsx.md").write_text("outside reports\n")
    assert paths.revision() == f"{commit} plus local changes"


def test_power_report_names_the_same_revision(repository):
    folder, commit = repository
    (folder / "notes.txt").write_text("new\n")
    report = {"corner": "tt_025C_1v80", "cell": ISO, "lib": "egris.lib", "load_pf": 0.005, "slew_ns": 0.1,
              "period_ns": 4.0, "opensta": {"internal": 3e-6, "switching": 4e-6, "leakage": 4e-12, "total": 7e-6},
              "ngspice": 7e-6, "error": 0.0, "bound": 0.05, "pass": True, "log": str(folder / "power.log")}
    assert f"` at {commit} plus local changes, " in powercheck.markdown(report, "python -m egris.powercheck")


def test_a_repository_without_a_commit(tmp_path, monkeypatch):
    monkeypatch.delenv("GIT_DIR", raising=False)
    git(tmp_path, "init", "-q")
    (tmp_path / "cells.toml").write_text("[[cell]]\n")
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    assert " at no commit, " in characterise.run_name("refine", "tt_025C_1v80")


def test_a_folder_outside_any_repository(tmp_path, monkeypatch):
    monkeypatch.delenv("GIT_DIR", raising=False)
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    assert " at no commit, " in characterise.run_name("refine", "tt_025C_1v80")


def test_no_git_at_all(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert " at no commit, " in characterise.run_name("refine", "tt_025C_1v80")
