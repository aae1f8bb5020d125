import subprocess

from egris import paths


def dry_run(folder, *arguments):
    """make -n in a folder that holds a set-up stamp and nothing else of the project."""
    (folder / ".venv").mkdir()
    (folder / "pyproject.toml").write_text("")
    (folder / ".venv" / "stamp").write_text("")
    return subprocess.run(["make", "-n", "-f", str(paths.ROOT / "Makefile"), "-C", str(folder), *arguments],
                          capture_output=True, text=True)


def test_make_test_keeps_a_typical_library_that_is_there(tmp_path):
    library = tmp_path / "build" / "lib" / "egris__tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("")
    result = dry_run(tmp_path, "test")
    assert result.returncode == 0, result.stderr
    commands = result.stdout
    assert "pytest" in commands
    assert "characterise" not in commands and "egris.cli liberty" not in commands


def test_make_test_builds_a_missing_typical_library(tmp_path):
    # the recursive make then stops, since the folder holds no Makefile of its own
    commands = dry_run(tmp_path, "test").stdout
    assert "make lib CORNERS=tt_025C_1v80" in commands.splitlines()
