import bisect
import math
from numbers import Real

from .errors import EgrisError


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise EgrisError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _axis(values, least, what):
    try:
        axis = [_number(value, what) for value in values]
    except TypeError:
        raise EgrisError(f"{what} is not a list of numbers: {values!r}") from None
    if len(axis) < least:
        raise EgrisError(f"{what} has {len(axis)} points, at least {least} are needed")
    if any(upper <= lower for lower, upper in zip(axis, axis[1:])):
        raise EgrisError(f"{what} is not strictly increasing: {axis}")
    return axis


def _row(values, length, what):
    try:
        row = [_number(value, what) for value in values]
    except TypeError:
        raise EgrisError(f"{what} is not a list of numbers: {values!r}") from None
    if len(row) != length:
        raise EgrisError(f"{what} has {len(row)} values for {length} index points")
    return row


def _interval(axis, x):
    # the end intervals also serve every point outside the axis, so such points extrapolate
    if x <= axis[0]:
        return 0
    if x >= axis[-1]:
        return len(axis) - 2
    return bisect.bisect_right(axis, x) - 1


def _fraction(axis, position, x):
    return (x - axis[position]) / (axis[position + 1] - axis[position])


def interpolate_1d(index, values, x, label="table"):
    axis = _axis(index, 1, f"{label} index_1")
    row = _row(values, len(axis), f"{label} values")
    x = _number(x, f"{label} look-up point")
    if len(axis) == 1:
        return row[0]

    position = _interval(axis, x)
    fraction = _fraction(axis, position, x)
    return (1 - fraction) * row[position] + fraction * row[position + 1]


def interpolate_2d(index_1, index_2, values, x1, x2, label="table"):
    axis_1 = _axis(index_1, 2, f"{label} index_1")
    axis_2 = _axis(index_2, 2, f"{label} index_2")
    try:
        rows = list(values)
    except TypeError:
        raise EgrisError(f"{label} values are not a list of rows") from None
    if len(rows) != len(axis_1):
        raise EgrisError(f"{label} has {len(rows)} rows for {len(axis_1)} index_1 points")
    table = [_row(row, len(axis_2), f"{label} row {number}") for number, row in enumerate(rows)]
    x1 = _number(x1, f"{label} index_1 look-up point")
    x2 = _number(x2, f"{label} index_2 look-up point")

    row = _interval(axis_1, x1)
    column = _interval(axis_2, x2)
    fraction_1 = _fraction(axis_1, row, x1)
    fraction_2 = _fraction(axis_2, column, x2)
    return ((1 - fraction_1) * (1 - fraction_2) * table[row][column]
            + fraction_1 * (1 - fraction_2) * table[row + 1][column]
            + fraction_1 * fraction_2 * table[row + 1][column + 1]
            + (1 - fraction_1) * fraction_2 * table[row][column + 1])
