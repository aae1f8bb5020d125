import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egris.errors import EgrisError
from egris.interp import interpolate_1d, interpolate_2d

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

INDEX_1 = [0.01, 0.1, 1.0]
INDEX_2 = [0.001, 0.01, 0.05, 0.2]
TABLE = [
    [0.031, 0.052, 0.118, 0.371],
    [0.047, 0.069, 0.137, 0.392],
    [0.161, 0.193, 0.275, 0.548],
]


def look_up(x1, x2):
    return interpolate_2d(INDEX_1, INDEX_2, TABLE, x1, x2)


def test_table_corners_all_differ():
    corners = [TABLE[0][0], TABLE[0][-1], TABLE[-1][0], TABLE[-1][-1]]
    assert len(set(corners)) == 4


def test_grid_points_return_their_values():
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert look_up(x1, x2) == pytest.approx(TABLE[row][column], abs=1e-15)


def test_point_off_grid_in_both_axes():
    # 0.37 lies 0.3 of the way from 0.1 to 1, and 0.0231 lies 0.3275 of the way from 0.01 to 0.05
    expected = (0.7 * 0.6725 * 0.069 + 0.3 * 0.6725 * 0.193
                + 0.3 * 0.3275 * 0.275 + 0.7 * 0.3275 * 0.137)
    assert look_up(0.37, 0.0231) == pytest.approx(expected, abs=1e-15)
    assert look_up(0.37, 0.0231) == pytest.approx(0.1298455, abs=1e-12)


def test_interpolation_is_linear_in_the_index_not_its_log():
    midpoint = look_up(0.55, 0.01)
    assert midpoint == pytest.approx((0.069 + 0.193) / 2, abs=1e-15)
    geometric = look_up(math.sqrt(0.1 * 1.0), 0.01)
    assert geometric != pytest.approx((0.069 + 0.193) / 2, abs=1e-6)


def test_point_in_last_interval_of_both_axes():
    fraction_1 = (0.8 - 0.1) / 0.9
    fraction_2 = (0.15 - 0.05) / 0.15
    expected = ((1 - fraction_1) * (1 - fraction_2) * 0.137 + fraction_1 * (1 - fraction_2) * 0.275
                + fraction_1 * fraction_2 * 0.548 + (1 - fraction_1) * fraction_2 * 0.392)
    assert look_up(0.8, 0.15) == pytest.approx(expected, abs=1e-15)


def test_extrapolation_above_both_axes_uses_the_last_intervals():
    fraction_1 = (1.37 - 0.1) / 0.9
    fraction_2 = (0.31 - 0.05) / 0.15
    expected = ((1 - fraction_1) * (1 - fraction_2) * 0.137 + fraction_1 * (1 - fraction_2) * 0.275
                + fraction_1 * fraction_2 * 0.548 + (1 - fraction_1) * fraction_2 * 0.392)
    assert look_up(1.37, 0.31) == pytest.approx(expected, abs=1e-15)
    assert look_up(1.37, 0.31) > TABLE[-1][-1]


def test_extrapolation_below_both_axes_uses_the_first_intervals():
    fraction_1 = (0.004 - 0.01) / 0.09
    fraction_2 = (0.0004 - 0.001) / 0.009
    expected = ((1 - fraction_1) * (1 - fraction_2) * 0.031 + fraction_1 * (1 - fraction_2) * 0.047
                + fraction_1 * fraction_2 * 0.069 + (1 - fraction_1) * fraction_2 * 0.052)
    assert look_up(0.004, 0.0004) == pytest.approx(expected, abs=1e-15)
    assert look_up(0.004, 0.0004) < TABLE[0][0]


def test_extrapolation_along_one_axis_continues_the_end_slope():
    slope = (0.548 - 0.392) / (1.0 - 0.1)
    assert look_up(1.5, 0.2) == pytest.approx(0.548 + 0.5 * slope, abs=1e-15)


def test_one_dimensional_look_up():
    index = [0.01, 0.1, 1.0]
    values = [0.0006, 0.0009, 0.0021]
    assert interpolate_1d(index, values, 0.1) == pytest.approx(0.0009, abs=1e-18)
    assert interpolate_1d(index, values, 0.55) == pytest.approx(0.0015, abs=1e-15)
    assert interpolate_1d(index, values, 1.9) == pytest.approx(0.0033, abs=1e-15)
    assert interpolate_1d(index, values, 0.0) == pytest.approx(0.0006 - 0.0003 / 9, abs=1e-15)


def test_one_point_axis_is_accepted_in_one_dimension():
    assert interpolate_1d([0.2], [0.004], 0.9) == 0.004


@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, TABLE[:2]),
    (INDEX_1, INDEX_2, [TABLE[0], TABLE[1][:3], TABLE[2]]),
    (INDEX_1, INDEX_2, [row + [0.6] for row in TABLE]),
    ([0.01, 0.1, 0.1], INDEX_2, TABLE),
    ([0.01, 1.0, 0.1], INDEX_2, TABLE),
    (INDEX_1, [0.001, 0.05, 0.01, 0.2], TABLE),
    ([0.01], INDEX_2, TABLE[:1]),
    (INDEX_1, [0.001], [[0.031], [0.047], [0.161]]),
    (INDEX_1, INDEX_2, [TABLE[0], [0.047, float("nan"), 0.137, 0.392], TABLE[2]]),
    (INDEX_1, INDEX_2, [TABLE[0], [0.047, "0.069", 0.137, 0.392], TABLE[2]]),
    (INDEX_1, INDEX_2, 0.5),
])
def test_garbled_two_dimensional_table_fails(index_1, index_2, values):
    with pytest.raises(EgrisError):
        interpolate_2d(index_1, index_2, values, 0.37, 0.0231)


@pytest.mark.parametrize("index, values", [
    ([0.01, 0.1, 1.0], [0.1, 0.2]),
    ([0.01, 0.1, 1.0], [0.1, 0.2, 0.3, 0.4]),
    ([0.1, 0.01, 1.0], [0.1, 0.2, 0.3]),
    ([], []),
])
def test_garbled_one_dimensional_table_fails(index, values):
    with pytest.raises(EgrisError):
        interpolate_1d(index, values, 0.3)


def test_look_up_point_must_be_a_number():
    with pytest.raises(EgrisError):
        look_up(float("inf"), 0.01)
    with pytest.raises(EgrisError):
        look_up(0.1, None)


def read_case_table(kind):
    library = parse_liberty((CASES / "interp_cell.lib").read_text())
    pin = library.get_group("cell", "interp_buf").get_group("pin", "X")
    table = pin.get_group("timing").get_group(kind)
    index_1 = [float(value) for value in table.get_array("index_1")[0]]
    index_2 = [float(value) for value in table.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in table.get_array("values")]
    return index_1, index_2, values


def sta_delays(slew, load):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    environment = dict(os.environ,
                       EGRIS_LIBERTY=str(CASES / "interp_cell.lib"),
                       EGRIS_NETLIST=str(CASES / "interp_top.v"),
                       EGRIS_TOP="interp_top", EGRIS_FROM="u1/A", EGRIS_TO="u1/X",
                       EGRIS_SLEW=repr(slew), EGRIS_LOAD=repr(load))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "tcl" / "interp_check.tcl")],
                         capture_output=True, text=True, env=environment)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report
    assert "Warning" not in report and "Error" not in report, report

    delays = {}
    edge = None
    for line in report.splitlines():
        arc = re.fullmatch(r"A ([\^v]) -> X ([\^v])", line.strip())
        if arc:
            edge = "cell_rise" if arc.group(2) == "^" else "cell_fall"
        delay = re.fullmatch(r"Delay = (\S+)", line.strip())
        if delay and edge:
            delays[edge] = float(delay.group(1))
            edge = None
    assert sorted(delays) == ["cell_fall", "cell_rise"], report
    return delays


@pytest.mark.parametrize("slew, load", [(0.37, 0.0231), (0.8, 0.15), (1.37, 0.31)])
def test_agrees_with_opensta(slew, load):
    delays = sta_delays(slew, load)
    for kind in ("cell_rise", "cell_fall"):
        index_1, index_2, values = read_case_table(kind)
        assert interpolate_2d(index_1, index_2, values, slew, load) == pytest.approx(delays[kind], abs=1e-6)
