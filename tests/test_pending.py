import pytest

from egris import paths, pending
from egris.errors import EgrisError


def test_the_pending_list_names_no_accuracy_check():
    entries = pending.rows((paths.ROOT / "signoff" / "pending").read_text())
    assert entries
    assert pending.problems(entries) == []


@pytest.mark.parametrize("key", [
    "egris:reference", "egris:reference:tt_025C_1v80", "egris:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80",
    "plan:verify", "plan:kit-median", "plan:unseen-points", "plan:timed-path", "plan:path-stage", "plan:check-paths",
    "plan:ring-solve", "plan:check-ring",
])
def test_rows_naming_an_accuracy_check_fail(key):
    assert pending.problems([(key, "not built yet")])


CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
PAIR = "ff_n40C_1v95_lowlv1v20"


@pytest.mark.parametrize("figure", ["capacitance", "leakage", "energy"])
def test_a_rough_figure_of_the_arcs_check_may_stand(figure):
    assert pending.problems([(f"egris_lsbuf:arcs:{CELL}/{PAIR}/{figure}/A", "tool: another definition")]) == []


@pytest.mark.parametrize("item", [
    f"{CELL}/{PAIR}/delay/A", f"{CELL}/{PAIR}/slew/A", f"{CELL}/{PAIR}/capacitance", f"{CELL}/*/capacitance/A",
    f"{CELL}/{PAIR}/capacitance/A/X", f"{CELL}//capacitance/A", f"{CELL}/{PAIR}/capacitances/A",
])
def test_any_other_item_of_the_arcs_check_may_not(item):
    assert pending.problems([(f"egris_lsbuf:arcs:{item}", "tool: another definition")])


def test_a_rough_figure_under_another_check_is_judged_by_its_key():
    assert pending.problems([(f"egris:reference:{CELL}/{PAIR}/capacitance/A", "not built yet")])


def test_a_plan_row_must_name_a_missing_part():
    assert pending.problems([("plan:datasheet", "12% over")])
    assert not pending.problems([("plan:datasheet", "the datasheet is not built yet")])
    assert not pending.problems([("egris:liberty:sky130_fd_sc_hd__inv_2/*/present", "not characterised yet")])


@pytest.mark.parametrize("text", ["egris:liberty", "no key here at all", "egris reason"])
def test_garbled_rows_fail(text):
    with pytest.raises(EgrisError):
        pending.rows(text)
