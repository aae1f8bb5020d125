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


@pytest.mark.parametrize("text, why", [
    ("A)", "unexpected ')'"),
    ("A B C)", "unexpected ')'"),
    ("(A&B))", "unexpected ')'"),
    ("A$B", "unexpected '$'"),
    ("A & #", "unexpected '#'"),
    ("A&", "operand missing"),
    ("&B", "operand missing"),
    ("A+)", "operand missing"),
    ("(A", "unbalanced parentheses"),
    ("(A B", "unbalanced parentheses"),
    ("", "empty"),
])
def test_garbled_function(text, why):
    with pytest.raises(EgrisError) as error:
        logic.parse(text, "X function")
    assert str(error.value) == f"X function: cannot read the expression {text!r} ({why})"


@pytest.mark.parametrize("function, inputs, expected", [
    ("(A&!SLEEP)", ["A", "SLEEP"], {(1, 0)}),
    ("(!A)", ["A"], {(0,)}),
    ("A0 S' + A1 S", ["A0", "A1", "S"], {(1, 0, 0), (1, 1, 0), (0, 1, 1), (1, 1, 1)}),
    ("A^B", ["A", "B"], {(0, 1), (1, 0)}),
    ("0", ["A"], set()),
    ("1", ["A", "B"], {(0, 0), (0, 1), (1, 0), (1, 1)}),
])
def test_minterms_are_the_states_that_make_the_function_true(function, inputs, expected):
    found = logic.minterms(logic.parse(function), inputs)
    assert {tuple(int(level) for level in state) for state in found} == expected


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
