import pytest
from liberty.parser import parse_liberty

from egris import config, kit, paths, powercheck
from egris.errors import EgrisError
from egris.interp import interpolate_1d

CASES = paths.ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
REPORT = (CASES / "power_report_isobufsrc_1.txt").read_text()
LOAD, SLEW, PERIOD = 0.005, 0.1, 4.0


# opensta report

def test_parse_captured_report():
    parts = powercheck.parse_sta(REPORT, "u1", "captured")
    assert parts == {"internal": 3.124192e-06, "switching": 4.05e-06, "leakage": 3.66333e-12,
                     "total": 7.174196e-06}


@pytest.mark.parametrize("text, words", [
    (REPORT.replace("Internal", "Inside"), "no power report header"),
    (REPORT.replace(" u1", " u2"), "one power row"),
    (REPORT + REPORT.splitlines()[-1] + "\n", "one power row"),
    (REPORT.replace("4.050000e-06", "4.O50000e-06"), "unparsed"),
    (REPORT.replace("4.050000e-06 ", ""), "unparsed"),
    (REPORT.replace("4.050000e-06", "nan"), "not finite"),
    (REPORT.replace("4.050000e-06", "4.060000e-06"), "do not add up"),
    (REPORT.replace("3.124192e-06 4.050000e-06", "3.134192e-06 -0.010000e-06"), "negative"),
    ("Warning: power_isobufsrc_1.v line 5, module u1 not found.\n" + REPORT, "OpenSTA printed"),
    ("Error: cannot open 'egris.lib'.\n", "OpenSTA printed"),
    ("", "no power report header"),
])
def test_garbled_report_fails(text, words):
    with pytest.raises(EgrisError, match=words):
        powercheck.parse_sta(text, "u1", "captured")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EgrisError, match="sta"):
        powercheck.opensta_power(CORNER, ISO, paths.BUILD / "lib" / f"egris__{CORNER}.lib", LOAD, SLEW, PERIOD)


def test_cell_without_a_check_fails():
    with pytest.raises(EgrisError, match="sky130_fd_sc_hd__inv_2"):
        powercheck.setup("sky130_fd_sc_hd__inv_2")


# comparison

@pytest.mark.parametrize("opensta, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_bound_in_both_signs(opensta, passed):
    error, result = powercheck.compare(opensta * 1e-6, 1e-6)
    assert result is passed
    assert error == pytest.approx(opensta - 1.0)


@pytest.mark.parametrize("spice", [0.0, -1e-6])
def test_comparison_needs_a_positive_reference(spice):
    with pytest.raises(EgrisError, match="not positive"):
        powercheck.compare(1e-6, spice)


# ngspice log

LOG = """Circuit: * egris power check
p_mean              =  7.175068e-06 from=  4.000000e-09 to=  2.000000e-08
EGRIS power 7.17507E-06 2.12323E-09 2.12323E-09 1.8935
EGRIS end
"""


def test_parse_good_log():
    assert powercheck.parse_spice(LOG, 1.8, "cell corner", "log") == 7.17507e-06


@pytest.mark.parametrize("text, words", [
    ("Error: no such vector p_all\n" + LOG, "ngspice printed"),
    (LOG.replace("p_mean ", "meas tran p_mean failed!\np_mean "), "ngspice printed"),
    (LOG.replace("7.17507E-06", "$&p_mean"), "unparsed"),
    (LOG.replace(" 1.8935\n", "\n"), "unparsed"),
    (LOG.replace("EGRIS end\n", ""), "no power figure"),
    (LOG.replace("EGRIS power", "EGRIS other"), "unparsed"),
    (LOG.replace("7.17507E-06", "-7.17507E-06"), "not positive"),
    (LOG.replace("2.12323E-09 2.12323E-09", "2.12323E-09 0.0019"), "not low"),
    (LOG.replace("1.8935", "1.798"), "reached only"),
])
def test_failed_or_garbled_log(text, words):
    with pytest.raises(EgrisError, match=words):
        powercheck.parse_spice(text, 1.8, "cell corner", "log")


def test_failed_ngspice_run_fails(in_build, tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'EGRIS power 1e-6 0 0 1.8'\necho 'EGRIS end'\nexit 3\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(EgrisError, match="exited with 3"):
        powercheck.spice_power(CORNER, ISO, LOAD, SLEW, PERIOD)


def test_missing_ngspice_fails(in_build, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EgrisError, match="ngspice is not on PATH"):
        powercheck.spice_power(CORNER, ISO, LOAD, SLEW, PERIOD)


@pytest.mark.parametrize("period, fits", [(0.66, False), (0.67, True)])
def test_period_must_hold_both_edges(in_build, period, fits):
    facts = kit.load_kit(CORNER)
    if fits:
        deck, _ = powercheck.render(facts, config.corner(CORNER), ISO, LOAD, SLEW, period)
        assert "pulse(0 1.8 " in deck
    else:
        with pytest.raises(EgrisError, match="too short"):
            powercheck.render(facts, config.corner(CORNER), ISO, LOAD, SLEW, period)


# command

def test_miss_writes_the_report_and_exits_one(tmp_path, monkeypatch):
    result = {"corner": CORNER, "cell": ISO, "lib": "egris.lib", "load_pf": LOAD, "slew_ns": SLEW,
              "period_ns": PERIOD, "opensta": powercheck.parse_sta(REPORT, "u1", "captured"), "ngspice": 6.0e-6,
              "error": 0.1957, "bound": 0.05, "pass": False, "log": "power.log"}
    monkeypatch.setattr(powercheck, "check", lambda *arguments: result)
    report = tmp_path / "power_check.md"
    assert powercheck.main(["--corner", CORNER, "--cell", ISO, "--lib", "egris.lib", "--report", str(report)]) == 1
    assert "misses" in report.read_text()


def test_bad_input_writes_nothing(tmp_path):
    report = tmp_path / "power_check.md"
    assert powercheck.main(["--corner", "nokit", "--cell", ISO, "--lib", "egris.lib", "--report", str(report)]) == 2
    assert not report.exists()


# whole check on the built library

def built_library():
    path = paths.BUILD / "lib" / f"egris__{CORNER}.lib"
    assert path.is_file(), f"{path} is not built"
    return path


def input_energy_per_edge(path, slew):
    """Mean of A's rise and fall input internal energy at the slew, in joules."""
    cell = parse_liberty(path.read_text()).get_group("cell", ISO)
    group = cell.get_group("pin", "A").get_group("internal_power")
    energies = []
    for kind in ("rise_power", "fall_power"):
        table = group.get_group(kind)
        index = [float(value) for value in table.get_array("index_1")[0]]
        values = [float(value) for value in table.get_array("values")[0]]
        energies.append(interpolate_1d(index, values, slew, kind) * 1e-12)
    return sum(energies) / 2


def test_whole_check_passes_on_the_built_library():
    result = powercheck.check(CORNER, ISO, built_library(), LOAD, SLEW, PERIOD)
    assert result["pass"], result


def test_unconditional_input_power_counts_the_input_stage_twice(tmp_path):
    clean = built_library()
    text = clean.read_text()
    cell_at = text.index(f'cell ("{ISO}")')
    pin_at = text.index('pin ("A")', cell_at)
    when_at = text.index('when : "SLEEP";', pin_at)
    assert text.index("internal_power ()", pin_at) < when_at < text.index('pin ("SLEEP")', pin_at)
    line_start = text.rindex("\n", 0, when_at) + 1
    line_end = text.index("\n", when_at) + 1
    copy = tmp_path / clean.name
    copy.write_text(text[:line_start] + text[line_end:])

    before, _ = powercheck.opensta_power(CORNER, ISO, clean, LOAD, SLEW, PERIOD)
    after, _ = powercheck.opensta_power(CORNER, ISO, copy, LOAD, SLEW, PERIOD)
    expected = input_energy_per_edge(copy, SLEW) * 2 / (PERIOD * 1e-9)
    rise = after["total"] - before["total"]
    assert expected / 2 < rise < expected * 2, (before, after, expected)
