import subprocess

import pytest

from egris import config, paths, upfcheck
from egris.errors import EgrisError

CASES = paths.ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"
PAIR = "tt_025C_1v80_lowlv1v20"
GOOD = (CASES / "upf_check_tt_025C_1v80.txt").read_text()
ISO0 = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
ISO1 = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
CLAMP1_LINES = [line for line in GOOD.splitlines(keepends=True) if "u_clamp1/u_nand_n1_n1_o_isolation" in line]


def check(text):
    domains, inserted = upfcheck.parse(text, "captured")
    return upfcheck.judge(domains, inserted, CORNER, config.corner(PAIR), "captured")


# captured output

def test_captured_output_passes():
    found = check(GOOD)
    assert {role: record["master"] for role, record in found.items()} == {
        "clamp-0 isolation": ISO0, "clamp-1 isolation": ISO1, "level shifter": SHIFTER}
    assert found["level shifter"]["library"] == f"egris__{PAIR}"


# the clamp-0 case is a real run on a copy of the tt library whose isobufsrc_1 lost its
# isolation_cell_enable_pin; OpenROAD then took isobufsrc_8 and printed nothing
@pytest.mark.parametrize("text, words", [
    ((CASES / "upf_check_no_enable_pin.txt").read_text(),
     f"clamp-0 isolation .* is sky130_fd_sc_hd__lpflow_isobufsrc_8, not {ISO0}"),
    (GOOD.replace(ISO1, "sky130_fd_sc_hd__lpflow_inputiso0n_1"),
     f"clamp-1 isolation .* is sky130_fd_sc_hd__lpflow_inputiso0n_1, not {ISO1}"),
    (GOOD.replace(SHIFTER, "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"),
     f"level shifter .* is sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1, not {SHIFTER}"),
])
def test_wrong_master_fails(text, words):
    with pytest.raises(EgrisError, match=words):
        check(text)


def test_missing_insertion_fails():
    text = "".join(line for line in GOOD.splitlines(keepends=True) if line not in CLAMP1_LINES)
    with pytest.raises(EgrisError, match="0 clamp-1 isolation cells inserted after u_clamp1/u_nand/Y, not 1"):
        check(text.replace("EGRIS end 3", "EGRIS end 2"))


# real runs of tcl/upf_check.tcl: both isolation strategies in PD_CLAMP0, and the UPF with
# create_supply_net added at its end
@pytest.mark.parametrize("case, words", [
    ("upf_check_two_strategies.txt", "UPF warning: .*UPF-0030"),
    ("upf_check_create_supply_net.txt", 'OpenROAD printed an error: .*invalid command name "create_supply_net"'),
])
def test_warning_or_error_fails(case, words):
    with pytest.raises(EgrisError, match=words):
        check((CASES / case).read_text())


@pytest.mark.parametrize("line, words", [
    ("[WARNING IFP-0027] right core row: ROW_12_2_2 has less than 10 sites", "printed a warning: .*IFP-0027"),
    ("[ERROR UPF-0029] No TOP DOMAIN found, aborting", "printed a UPF error: .*UPF-0029"),
    ("Warnings: 1 in the floorplan", "printed a warning: .*Warnings: 1"),
])
def test_any_other_warning_or_error_fails(line, words):
    with pytest.raises(EgrisError, match=words):
        check(GOOD.replace("EGRIS domain PD_TOP", f"{line}\nEGRIS domain PD_TOP"))


@pytest.mark.parametrize("text, words", [
    ("", "no end line"),
    (GOOD[:GOOD.index("EGRIS end")], "no end line"),
    (GOOD[:GOOD.index("EGRIS input u_low")] + "EGRIS input u_low/u_inv_Y", "unparsed"),
    (GOOD.replace("EGRIS end 3", "EGRIS end 4"), "counted 4 inserted instances and reported 3"),
    (GOOD + "Signal 11 received\n", "unparsed"),
    (GOOD + "EGRIS end 3\n", "unparsed"),
    (GOOD.replace("EGRIS domain PD_LOW 1.200", "EGRIS domain PD_LOW 1,200"), "unparsed"),
    (GOOD.replace("EGRIS domain PD_LOW 1.200", "EGRIS domain PD_LOW nan"), "unparsed"),
    (GOOD.replace("EGRIS domain PD_LOW 1.200", "EGRIS domain PD_CLAMP1 1.200"), "unparsed"),
    (GOOD.replace("EGRIS input u_clamp0/u_inv_n0_n0_o_isolation A", "EGRIS input u_other A"), "unparsed"),
    (GOOD.replace(CLAMP1_LINES[0], CLAMP1_LINES[0] * 2), "reported twice"),
    (GOOD.replace(CLAMP1_LINES[1], CLAMP1_LINES[1] * 2), "reported twice"),
    ("\n".join(line for line in GOOD.splitlines() if "EGRIS domain" not in line), "no power domain"),
])
def test_garbled_output_fails(text, words):
    with pytest.raises(EgrisError, match=words):
        check(text)


@pytest.mark.parametrize("old, new, words", [
    (f"egris__{PAIR} PD_CLAMP1", f"egris__{CORNER} PD_CLAMP1", f"bound to egris__{CORNER}, not egris__{PAIR}"),
    (f"egris__{PAIR} PD_CLAMP1", f"egris__{PAIR} PD_LOW", "is in PD_LOW, not PD_CLAMP1"),
    ("SLEEP iso_en", "SLEEP -", "driven by -, u_clamp0/u_inv/Y, not u_clamp0/u_inv/Y, iso_en"),
    ("EGRIS end 3", f"EGRIS inserted u_extra sky130_fd_sc_hd__inv_2 egris__{CORNER} PD_CLAMP0\nEGRIS end 4",
     r"unexpected insertion u_extra \(sky130_fd_sc_hd__inv_2\)"),
    ("EGRIS domain PD_CLAMP1 1.800", "EGRIS domain PD_CLAMP1 1.200", "PD_CLAMP1 at 1.2 V is not above PD_LOW"),
])
def test_misplaced_or_extra_insertion_fails(old, new, words):
    assert old in GOOD
    with pytest.raises(EgrisError, match=words):
        check(GOOD.replace(old, new, 1))


@pytest.mark.parametrize("volts, passes", [("1.2005", True), ("1.2015", False)])
def test_low_domain_must_be_the_pairs_lowlvpwr(volts, passes):
    text = GOOD.replace("EGRIS domain PD_LOW 1.200", f"EGRIS domain PD_LOW {volts}")
    if passes:
        check(text)
    else:
        with pytest.raises(EgrisError, match="not the pair's LOWLVPWR of 1.2 V"):
            check(text)


# runs

# the tests run beside make ci, which builds the pair's library after they start, so the runs
# read the committed samples
SAMPLES = [paths.ROOT / "lib" / f"egris__{CORNER}.lib", paths.ROOT / "lib" / f"egris__{PAIR}.lib"]


@pytest.fixture
def upf_build(tmp_path, monkeypatch):
    """A build folder of its own whose lib holds the committed samples."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    for sample in SAMPLES:
        (build / "lib" / sample.name).symlink_to(sample)
    monkeypatch.setattr(paths, "BUILD", build)
    return build


def fake_openroad(folder, body, monkeypatch):
    folder.mkdir()
    (folder / "openroad").write_text("#!/bin/sh\n" + body)
    (folder / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_real_run_at_tt(upf_build):
    result = upfcheck.run(CORNER, PAIR)
    assert [record["master"] for record in result["found"].values()] == [ISO0, ISO1, SHIFTER]
    assert result["seconds"] < 60
    assert (upf_build / "upf" / CORNER / "inserted.v").is_file()


@pytest.mark.parametrize("command", ["create_supply_net VDD -domain PD_TOP", "create_supply_port VDD -domain PD_TOP",
                                     "connect_supply_net VDD -ports VDD",
                                     f"map_isolation_cell iso_clamp0 -domain PD_CLAMP0 -lib_cells {ISO0}",
                                     "upf_version 2.0"])
def test_openroad_rejects_the_supply_commands(upf_build, tmp_path, monkeypatch, command):
    upf = tmp_path / "upf_check.upf"
    upf.write_text(upfcheck.UPF.read_text() + command + "\n")
    monkeypatch.setattr(upfcheck, "UPF", upf)
    with pytest.raises(EgrisError, match=f'(?s)exited with 1: .*invalid command name "{command.split()[0]}"'):
        upfcheck.run(CORNER, PAIR)


def test_missing_openroad_fails(upf_build, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EgrisError, match="openroad is not on PATH"):
        upfcheck.run(CORNER, PAIR)


def test_failed_openroad_run_fails(upf_build, tmp_path, monkeypatch):
    fake_openroad(tmp_path / "bin", f"cat {CASES / 'upf_check_tt_025C_1v80.txt'}\nexit 3\n", monkeypatch)
    with pytest.raises(EgrisError, match="exited with 3"):
        upfcheck.run(CORNER, PAIR)


def test_run_past_the_time_limit_fails(upf_build, tmp_path, monkeypatch):
    fake_openroad(tmp_path / "bin", f"sleep 2\ncat {CASES / 'upf_check_tt_025C_1v80.txt'}\n", monkeypatch)
    with pytest.raises(EgrisError, match="ran past 1 s"):
        upfcheck.run(CORNER, PAIR, timeout=1)


def test_missing_library_fails(upf_build):
    (upf_build / "lib" / f"egris__{PAIR}.lib").unlink()
    with pytest.raises(EgrisError, match=f"egris__{PAIR}.lib: not found; run make ci first"):
        upfcheck.run(CORNER, PAIR)


def test_missing_flow_home_fails(upf_build, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(EgrisError, match="FLOW_HOME is not set"):
        upfcheck.run(CORNER, PAIR)


@pytest.mark.parametrize("corner, pair, words", [
    (PAIR, PAIR, "is a supply pair, not a kit corner"),
    (CORNER, CORNER, "is not a supply pair"),
    ("tt_025C_9v99", PAIR, "unknown corner"),
])
def test_wrong_corner_or_pair_fails(upf_build, corner, pair, words):
    with pytest.raises(EgrisError, match=words):
        upfcheck.run(corner, pair)


def test_each_corner_reads_its_own_pair(upf_build):
    with pytest.raises(EgrisError, match=f"{PAIR} is a supply pair of {CORNER}, not of ss_100C_1v60"):
        upfcheck.run("ss_100C_1v60", PAIR)


UPF_PAIRS = [PAIR, "ss_100C_1v60_lowlv1v20", "ff_n40C_1v95_lowlv1v20"]


@pytest.mark.parametrize("names", [UPF_PAIRS, UPF_PAIRS[::-1]])
def test_the_pair_of_a_corner_is_found_in_any_order(names):
    assert upfcheck.pair_of("ss_100C_1v60", names) == "ss_100C_1v60_lowlv1v20"
    assert upfcheck.pair_of(CORNER, names) == PAIR


@pytest.mark.parametrize("names, count", [
    (["ss_100C_1v60_lowlv1v20", "ff_n40C_1v95_lowlv1v20"], 0),
    ([PAIR, "tt_025C_1v80_lowlv1v40"], 2),
    (["tt_025C_1v80_lowlv1v40", PAIR], 2),
])
def test_a_corner_with_no_pair_or_two_fails(names, count):
    with pytest.raises(EgrisError, match=f"{CORNER}: {count} of the pairs .* are pairs of it, not 1"):
        upfcheck.pair_of(CORNER, names)


def test_a_failing_corner_fails_the_command(monkeypatch, capsys):
    given = {}

    def run(corner, pair):
        given[corner] = pair
        if corner == "ss_100C_1v60":
            raise EgrisError("power intent at ss_100C_1v60: 0 clamp-1 isolation cells inserted")
        domains, inserted = upfcheck.parse(GOOD, "captured")
        found = upfcheck.judge(domains, inserted, CORNER, config.corner(PAIR), "captured")
        return {"corner": corner, "found": found, "seconds": 0.3, "log": "openroad.log"}

    monkeypatch.setattr(upfcheck, "run", run)
    assert upfcheck.main(["--corners", CORNER, "ss_100C_1v60", "ff_n40C_1v95", "--pairs", *UPF_PAIRS]) == 1
    output = capsys.readouterr()
    assert "ff_n40C_1v95: pass" in output.out
    assert "ss_100C_1v60: 0 clamp-1 isolation" in output.err
    assert given == dict(zip([CORNER, "ss_100C_1v60", "ff_n40C_1v95"], UPF_PAIRS))


def test_every_corner_passing_passes_the_command(monkeypatch, capsys):
    def run(corner, pair):
        domains, inserted = upfcheck.parse(GOOD, "captured")
        found = upfcheck.judge(domains, inserted, CORNER, config.corner(PAIR), "captured")
        return {"corner": corner, "found": found, "seconds": 0.3, "log": "openroad.log"}

    monkeypatch.setattr(upfcheck, "run", run)
    assert upfcheck.main(["--corners", CORNER, "ss_100C_1v60", "ff_n40C_1v95", "--pairs", *UPF_PAIRS]) == 0
    assert capsys.readouterr().out.count(": pass in") == 3


def test_a_corner_without_its_pair_fails_the_command(monkeypatch, capsys):
    monkeypatch.setattr(upfcheck, "run", lambda corner, pair: pytest.fail("ran without its pair"))
    assert upfcheck.main(["--corners", "ss_100C_1v60", "--pairs", PAIR]) == 1
    assert "ss_100C_1v60: 0 of the pairs" in capsys.readouterr().err


# make

def test_make_check_upf_runs_the_ci_corners_and_their_pairs(tmp_path):
    (tmp_path / ".venv").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / ".venv" / "stamp").write_text("")
    result = subprocess.run(["make", "-n", "-f", str(paths.ROOT / "Makefile"), "-C", str(tmp_path), "check-upf"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (f"-m egris.upfcheck --corners tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 --pairs {' '.join(UPF_PAIRS)}"
            in result.stdout)


def test_make_ci_runs_check_upf():
    lines = (paths.ROOT / "Makefile").read_text().splitlines()
    start = lines.index("ci:")
    recipe = []
    for line in lines[start + 1:]:
        if not line.startswith("\t"):
            break
        recipe.append(line.strip())
    # the path check comes last (tests/test_timedpath.py)
    assert recipe[-2:] == ["$(MAKE) check-upf", "$(MAKE) check-paths"]
