import hashlib
import json
import math
import shutil

import pytest

from egris import coverage, paths
from egris.errors import EgrisError

CASES = paths.ROOT / "tests" / "cases" / "coverage"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"]
REPORT = "signoff/egris/report.json"
TYPICAL_CSV = "signoff/egris/models/reference.tt_025C_1v80.csv"
TYPICAL_LIB = "lib/egris__tt_025C_1v80.lib"
INV_VERIFY = "verify/tt_025C_1v80/sky130_fd_sc_hd__inv_2.json"

# the ten rows of the typical CSV, worked by hand
HAND_COUNTS = {
    "below -50": 1,       # 4 against 10
    "-50 to -45": 1,      # 5 against 10, on the lower edge
    "-5 to 0": 2,         # 9.5 (on an edge) and 9.9 against 10
    "0 to 5": 2,          # 10 (on an edge) and 10.2 against 10
    "5 to 10": 1,         # 10.5 against 10, on an edge
    "20 to 25": 1,        # 12 against 10, on an edge
    "50 and above": 2,    # 15 (on the top edge) and 30 against 10
}


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASES, folder)
    return folder


# bins

def test_bin_counts_of_the_hand_csv_equal_a_hand_count_end_to_end(build):
    errors = coverage.read_reference(build, "tt_025C_1v80")["errors"]
    counts = dict(zip(coverage.bin_labels(), coverage.bin_counts(errors)))
    assert counts == {label: HAND_COUNTS.get(label, 0) for label in coverage.bin_labels()}
    assert sum(counts.values()) == 10


@pytest.mark.parametrize("error, label", [
    (-50.0, "-50 to -45"),
    (-50.000001, "below -50"),
    (-5.0, "-5 to 0"),
    (0.0, "0 to 5"),
    (4.999999, "0 to 5"),
    (45.0, "45 to 50"),
    (50.0, "50 and above"),
])
def test_an_edge_counts_in_the_bin_above_it(error, label):
    counts = coverage.bin_counts([error])
    assert coverage.bin_labels()[counts.index(1)] == label


def test_error_on_an_edge_is_exact():
    assert coverage.relative_error(10.5, 10) == 5.0
    assert coverage.relative_error(10.7, 10) == pytest.approx(7.0)
    assert coverage.relative_error(9.5, 10) == -5.0


# verification

@pytest.mark.parametrize("ratios", [[0.9, 0.2, 0.4], [0.2, 0.4, 0.9]], ids=["largest first", "largest last"])
def test_worst_ratio_is_the_largest(ratios):
    records = [{"table": f"table {index}", "ratio": ratio} for index, ratio in enumerate(ratios)]
    worst = coverage.worst_record(records, "hand")
    assert worst["ratio"] == 0.9
    assert worst["table"] == f"table {ratios.index(0.9)}"


# garbled and missing inputs

def delete(path):
    path.unlink()


def empty(path):
    path.write_text("")


def replace(old, new):
    def edit(path):
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return edit


def rewrite(change):
    def edit(path):
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    return edit


def resigned(old, new):
    """Edit a merged Liberty file and give signoff's report its new hash, as a later signoff run would."""
    def edit(path):
        replace(old, new)(path)
        report = path.parent.parent / REPORT
        data = json.loads(report.read_text())
        data["inputs"][f"build/lib/{path.name}"] = hashlib.sha256(path.read_bytes()).hexdigest()
        report.write_text(json.dumps(data))
    return edit


@pytest.mark.parametrize("name, edit, words", [
    (REPORT, delete, "file not found"),
    (REPORT, replace('"version": "1.6c",', ""), "no version"),
    (REPORT, rewrite(lambda data: data["figures"].pop("kit_median_error_ss_100C_1v60_plain_pct")),
     "no figure kit_median_error_ss_100C_1v60_plain_pct"),
    (REPORT, replace("8.91350956081033", "NaN"), "not a finite number"),
    (REPORT, rewrite(lambda data: data["inputs"].pop("build/lib/egris__tt_025C_1v80.lib")), "not among the inputs"),
    (TYPICAL_LIB, delete, "file not found"),
    (TYPICAL_LIB, resigned("of 2 cells", "of 3 cells"), "3 run comments"),
    (TYPICAL_LIB, resigned("merge at", "merged at"), "merge comment"),
    (TYPICAL_CSV, delete, "file not found"),
    (TYPICAL_CSV, empty, "empty"),
    (TYPICAL_CSV, lambda path: path.write_text(",".join(coverage.HEADER) + "\n"), "no rows"),
    (TYPICAL_CSV, replace("own_ps,kit_ps", "own,kit"), "header"),
    (TYPICAL_CSV, replace(",10.5,10", ",10.5"), "6 fields"),
    (TYPICAL_CSV, replace(",10.5,10", ",ten,10"), "own_ps 'ten' is not a number"),
    (TYPICAL_CSV, replace(",10.5,10", ",nan,10"), "own_ps 'nan' is not finite"),
    (TYPICAL_CSV, replace(",10.5,10", ",10.5,inf"), "kit_ps 'inf' is not finite"),
    (TYPICAL_CSV, replace(",10.5,10", ",10.5,0"), "kit_ps is zero"),
    (INV_VERIFY, delete, "file not found"),
    (INV_VERIFY, rewrite(lambda data: data.update(records=[])), "no records"),
    (INV_VERIFY, rewrite(lambda data: data["records"][1].update(ratio=math.nan)), "not a finite number"),
    (INV_VERIFY, rewrite(lambda data: data.update(corner="ss_100C_1v60")), "not sky130_fd_sc_hd__inv_2 at"),
])
def test_garbled_or_missing_input_fails(build, tmp_path, name, edit, words):
    edit(build / name)
    report = tmp_path / "coverage.md"
    with pytest.raises(EgrisError, match=words) as caught:
        coverage.write(CORNERS, CELLS, build, report)
    assert name.split("/")[-1] in str(caught.value)
    assert not report.exists() and not (build / "coverage").exists()


@pytest.mark.parametrize("old, new, line", [(",0 0,10,10", ",0 0,ten,10", 2), (",0 1,10.5,10", ",0 1,ten,10", 3)],
                         ids=["line 2", "line 3"])
def test_a_garbled_row_names_its_line(build, old, new, line):
    replace(old, new)(build / TYPICAL_CSV)
    with pytest.raises(EgrisError, match=rf"reference\.tt_025C_1v80\.csv line {line}: own_ps 'ten' is not a number$"):
        coverage.read_reference(build, "tt_025C_1v80")


def test_a_liberty_file_changed_after_signoff_fails(build, tmp_path):
    with open(build / TYPICAL_LIB, "a") as handle:
        handle.write("\n")
    with pytest.raises(EgrisError, match="egris__tt_025C_1v80.lib: differs from the file that signoff read"):
        coverage.write(CORNERS, CELLS, build, tmp_path / "coverage.md")


def test_main_returns_2_on_a_missing_report(build, tmp_path, capsys):
    (build / REPORT).unlink()
    assert coverage.main(["--corners", *CORNERS, "--build", str(build),
                          "--report", str(tmp_path / "coverage.md")]) == 2
    assert "report.json: file not found" in capsys.readouterr().err


# written report

def test_report_holds_the_hand_figures_and_the_plots_exist(build, tmp_path):
    report = coverage.write(CORNERS, CELLS, build, tmp_path / "coverage.md")
    text = report.read_text()
    assert "`python -m egris.coverage`" in text and "`make coverage`" in text
    assert "| tt_025C_1v80 | 8.91 | signoff 1.6c |" in text
    assert "| ss_100C_1v60 | 15.57 | signoff 1.6c |" in text
    assert "| egris characterise tt_025C_1v80 at 1a2b3c4, 2026-12-19 23:48 UTC |" in text
    assert "egris characterise ss_100C_1v60 at 1a2b3c4, 2026-12-19 23:49 UTC, for sky130_fd_sc_hd__nand2_1" in text
    assert ("| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 0.82 | A->Y cell_rise "
            "| egris verify tt_025C_1v80 at 1a2b3c4, 2026-12-19 23:50 UTC |") in text
    assert "| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 0.93 | B->Y fall_power |" in text
    assert "| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | 1.25 | A->Y rise_power |" in text

    # ss rows: -20, +10 and +1%
    for label in coverage.bin_labels():
        ss = {"-20 to -15": 1, "10 to 15": 1, "0 to 5": 1}.get(label, 0)
        assert f"| {label} | {HAND_COUNTS.get(label, 0)} | {ss} |" in text
    assert "| rows | 10 | 3 |" in text

    for corner in CORNERS:
        plot = build / "coverage" / f"kit_error.{corner}.png"
        assert plot.stat().st_size > 0
        assert plot.read_bytes().startswith(b"\x89PNG")


# signoff's arcs items

def arcs_items(build):
    return json.loads((build / REPORT).read_text())["checks"]["arcs"]["items"]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_largest_arcs_difference_against_the_slowest_state_matches_a_hand_sum(build, order):
    report = json.loads((build / REPORT).read_text())
    if order == "reversed":
        report["checks"]["arcs"]["items"].reverse()
    worst = coverage.read_arcs(report, CORNERS, "hand")
    # tt: 50 against 47 is 3 ps over a bound of 2.35 ps (1.28), ahead of 100 against the slower of 98 and 104
    # (4 ps over 5.2 ps, 0.77), of 30 against 31 (1 ps over the 2 ps floor, 0.5) and of 100 against 101
    # (0.20), which against the faster state's 92 would be 8 ps over 4.6 ps (1.74)
    assert worst["tt_025C_1v80"]["name"] == "sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall"
    assert worst["tt_025C_1v80"]["share"] == pytest.approx(3 / 2.35)
    assert worst["tt_025C_1v80"]["difference_ps"] == pytest.approx(3.0)
    # ss: 80 against 84.5 (4.5 ps over 4.225 ps, 1.07) is further than 200 against 196 (4 ps over 9.8 ps);
    # the ff item is left out
    assert worst["ss_100C_1v60"]["name"] == "sky130_fd_sc_hd__inv_2/ss_100C_1v60/slew/A-Y/fall/between"
    assert worst["ss_100C_1v60"]["share"] == pytest.approx(4.5 / 4.225)
    assert worst["ss_100C_1v60"]["ngspice_ps"] == 84.5
    assert set(worst) == set(CORNERS)


def test_a_negative_delay_is_compared_over_its_size():
    report = {"checks": {"arcs": {"items": [
        {"name": "sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall/between", "table_ps": -12.0,
         "ngspice_ps": [-13.0, -14.0]},
        {"name": "sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/rise", "table_ps": 41.0, "ngspice_ps": [40.0]}]}}}
    worst = coverage.read_arcs(report, ["tt_025C_1v80"], "hand")["tt_025C_1v80"]
    # -12 against the slower -13 is 1 ps over the 2 ps floor (0.5); 41 against 40 is 1 ps over 2 ps as well,
    # so the first stays
    assert worst["ngspice_ps"] == -13.0
    assert worst["share"] == pytest.approx(0.5)


@pytest.mark.parametrize("change, words", [
    (lambda report: report.update(checks={}), "no items of the arcs check"),
    (lambda report: report["checks"]["arcs"].pop("items"), "no items of the arcs check"),
    (lambda report: report["checks"]["arcs"]["items"][1].update(table_ps="100"), "table_ps '100'"),
    (lambda report: report["checks"]["arcs"]["items"][1].update(ngspice_ps=[]), "ngspice_ps"),
    (lambda report: report["checks"]["arcs"]["items"][1].update(ngspice_ps=[98.0, None]), "ngspice_ps"),
    (lambda report: report["checks"]["arcs"]["items"][1].pop("name"), "without a name"),
    (lambda report: report["checks"]["arcs"].update(items=report["checks"]["arcs"]["items"][:5]),
     "no delay or slew item of the arcs check at ss_100C_1v60"),
])
def test_garbled_arcs_items_fail(build, tmp_path, change, words):
    rewrite(change)(build / REPORT)
    with pytest.raises(EgrisError, match=words):
        coverage.write(CORNERS, CELLS, build, tmp_path / "coverage.md")
    assert not (tmp_path / "coverage.md").exists()


def test_report_holds_the_arcs_rows(build, tmp_path):
    text = coverage.write(CORNERS, CELLS, build, tmp_path / "coverage.md").read_text()
    assert ("| tt_025C_1v80 | sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall | 50.00 | 47.00 | +3.00 "
            "| 1.28 |") in text
    assert ("| ss_100C_1v60 | sky130_fd_sc_hd__inv_2/ss_100C_1v60/slew/A-Y/fall/between | 80.00 | 84.50 | -4.50 "
            "| 1.07 |") in text
    assert "## Change from an earlier build" not in text


# an earlier build beside this one

@pytest.fixture
def earlier(build, tmp_path):
    folder = tmp_path / "earlier"
    shutil.copytree(build, folder)
    rewrite(lambda data: data["figures"].update(kit_median_error_tt_025C_1v80_plain_pct=10.0))(folder / REPORT)
    rewrite(lambda data: data["checks"]["arcs"]["items"][3].update(table_ps=120.0))(folder / REPORT)
    rewrite(lambda data: data["records"][0].update(ratio=0.4))(folder / INV_VERIFY)
    rewrite(lambda data: data.update(run="egris verify tt_025C_1v80 at 0a0b0c0, 2026-12-18 10:00 UTC"))(folder / INV_VERIFY)
    return folder


def test_change_section_sets_each_figure_beside_the_earlier_one(build, earlier, tmp_path):
    text = coverage.write(CORNERS, CELLS, build, tmp_path / "coverage.md", before=earlier,
                          before_label="make ci at 0a0b0c0").read_text()
    section = text.split("## Change from an earlier build")[1]
    assert "The earlier build is make ci at 0a0b0c0" in section
    # 8.91 now against 10.00 before
    assert "| tt_025C_1v80 | 10.00 | 8.91 | -1.09 |" in section
    assert "| ss_100C_1v60 | 15.57 | 15.57 | +0.00 |" in section
    # before, nand2_1's slew of 120 against the slower 101 was furthest (19 ps over 5.05 ps)
    assert ("| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1/tt_025C_1v80/slew/A-Y/rise (+19.00 ps) | 3.76 "
            "| sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall (+3.00 ps) | 1.28 |") in section
    # inv_2 at tt: cell_rise at 0.82 now; before, it read 0.4 and rise_power's 0.47 was the worst
    assert ("| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 0.47 | A->Y rise_power | 0.82 | A->Y cell_rise | +0.35 |"
            in section)
    assert "egris verify tt_025C_1v80 at 0a0b0c0, 2026-12-18 10:00 UTC" in section


def test_a_missing_earlier_file_or_label_fails(build, earlier, tmp_path):
    with pytest.raises(EgrisError, match="label"):
        coverage.write(CORNERS, CELLS, build, tmp_path / "coverage.md", before=earlier)
    (earlier / INV_VERIFY).unlink()
    with pytest.raises(EgrisError, match="sky130_fd_sc_hd__inv_2.json: file not found"):
        coverage.write(CORNERS, CELLS, build, tmp_path / "coverage.md", before=earlier, before_label="earlier")
    assert not (tmp_path / "coverage.md").exists()
