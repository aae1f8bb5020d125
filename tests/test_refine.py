import pytest

from egris import refine


@pytest.mark.parametrize("worst", [[0.5, 3.0, 2.0], [0.5, 2.0, 3.0]])
def test_worst_midpoints_first_within_the_room(worst):
    axis = [1.0, 4.0, 16.0, 64.0]
    added = refine._add(axis, worst, 1)
    worse = worst.index(3.0)
    assert added == [pytest.approx((axis[worse] * axis[worse + 1]) ** 0.5)]
    assert len(refine._add(axis, worst, 5)) == 2


def test_a_midpoint_at_the_bound_is_not_added():
    assert refine._add([1.0, 4.0], [1.0], 5) == []
    assert len(refine._add([1.0, 4.0], [1.0001], 5)) == 1


def test_no_room_adds_nothing():
    assert refine._add([1.0, 4.0], [9.0], 0) == []
