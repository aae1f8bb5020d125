import pytest

from egris import logic
from egris.errors import EgrisError


def test_liberty_syntax():
    tree = logic.parse("(A&!SLEEP)")
    assert logic.evaluate(tree, {"A": 1, "SLEEP": 0})
    assert not logic.evaluate(tree, {"A": 1, "SLEEP": 1})
    assert logic.evaluate(logic.parse("A B'"), {"A": 1, "B": 0})
    assert logic.evaluate(logic.parse("A+B*C"), {"A": 0, "B": 1, "C": 1})
    assert not logic.evaluate(logic.parse("A^B"), {"A": 1, "B": 1})
    assert logic.names(logic.parse("(A0&!S)|(A1&S)")) == {"A0", "A1", "S"}


@pytest.mark.parametrize("text", ["A&", "(A", "A)", "&B", ""])
def test_garbled_function(text):
    with pytest.raises(EgrisError):
        logic.parse(text)


def test_sensitising_states():
    assert logic.sensitising_states("(A&!SLEEP)", "A", ["A", "SLEEP"]) == [({"SLEEP": 0}, 1)]
    assert logic.sensitising_states("(A&!SLEEP)", "SLEEP", ["A", "SLEEP"]) == [({"A": 1}, -1)]
    assert logic.sensitising_states("(!A)", "A", ["A"]) == [({}, -1)]
    mux = logic.sensitising_states("(A0&!S)|(A1&S)", "S", ["A0", "A1", "S"])
    assert mux == [({"A0": 0, "A1": 1}, 1), ({"A0": 1, "A1": 0}, -1)]


def test_still_states():
    assert logic.still_states("(A&!SLEEP)", "A", ["A", "SLEEP"]) == [{"SLEEP": 1}]
    assert logic.still_states("(A&!SLEEP)", "SLEEP", ["A", "SLEEP"]) == [{"A": 0}]
    assert logic.still_states("(!A)", "A", ["A"]) == []


def test_condition_text():
    assert logic.condition({"A": 1, "SLEEP": 0}) == "A&!SLEEP"
    assert logic.condition({}) == ""
