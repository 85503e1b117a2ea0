"""Table grid: starting indices, bilinear lookup and refinement by centre probes."""

import bisect
import math
import numbers
from typing import NamedTuple

MAXIMUM_POINTS = 32
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 0.002
EDGE_SLACK = 1e-9


class GridError(ValueError):
    pass


class Miss(NamedTuple):
    i: int
    j: int
    name: str
    direct: float
    interpolated: float
    error: float
    tolerance: float


def real(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise GridError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise GridError(f"{where}: {value!r} is not a finite number")
    return value


def checked_axis(values, name):
    """The index as a tuple of floats: at least 2 values, positive and strictly increasing."""
    if values is None or isinstance(values, (str, bytes)):
        raise GridError(f"{name} index: {values!r} is not a sequence of numbers")
    try:
        axis = tuple(real(value, f"{name} index") for value in values)
    except TypeError:
        raise GridError(f"{name} index: {values!r} is not a sequence of numbers") from None
    if len(axis) < 2:
        raise GridError(f"{name} index has {len(axis)} values, at least 2 are needed")
    if axis[0] <= 0.0:
        raise GridError(f"{name} index starts at {axis[0]!r}, which is not positive")
    for lower, upper in zip(axis, axis[1:]):
        if upper <= lower:
            raise GridError(f"{name} index is not strictly increasing: {upper!r} follows {lower!r}")
    return axis


def checked_table(slews, loads, values, name="table"):
    """The table as a tuple of rows of floats, one row per slew and one column per load."""
    slews = checked_axis(slews, "slew")
    loads = checked_axis(loads, "load")
    if values is None or isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise GridError(f"{name}: {values!r} is not a list of rows")
    if len(values) != len(slews):
        raise GridError(f"{name} has {len(values)} rows, the slew index has {len(slews)} values")
    rows = []
    for i, row in enumerate(values):
        if row is None or isinstance(row, (str, bytes)) or not hasattr(row, "__len__"):
            raise GridError(f"{name} row {i}: {row!r} is not a row of values")
        if len(row) != len(loads):
            raise GridError(f"{name} row {i} has {len(row)} values, the load index has {len(loads)}")
        rows.append(tuple(real(value, f"{name}[{i}][{j}]") for j, value in enumerate(row)))
    return slews, loads, tuple(rows)


def initial_slews(template_slews):
    """The template's index_1 as given."""
    return checked_axis(template_slews, "slew")


def initial_loads(template_loads, drive):
    """The template's index_2 times the drive number, plus the midpoint of the first interval."""
    if isinstance(drive, bool) or not isinstance(drive, numbers.Integral) or drive < 1:
        raise GridError(f"drive {drive!r} is not an integer of 1 or more")
    loads = [value * int(drive) for value in checked_axis(template_loads, "load")]
    loads.append(0.5 * (loads[0] + loads[1]))
    return checked_axis(sorted(loads), "load")


def interval(axis, value, name):
    """Lower index of the interval that holds value; raises beyond either end of the axis."""
    value = real(value, f"{name} point")
    first, last = axis[0], axis[-1]
    if value < first - EDGE_SLACK * abs(first) or value > last + EDGE_SLACK * abs(last):
        raise GridError(f"{name} {value!r} lies outside the grid [{first!r}, {last!r}]")
    value = min(max(value, first), last)
    lower = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def bilinear(slews, loads, values, slew, load):
    """Bilinear interpolation inside the grid, with the weights that OpenSTA uses."""
    slews, loads, values = checked_table(slews, loads, values)
    i, ds = interval(slews, slew, "slew")
    j, dl = interval(loads, load, "load")
    return ((1.0 - ds) * (1.0 - dl) * values[i][j]
            + ds * (1.0 - dl) * values[i + 1][j]
            + ds * dl * values[i + 1][j + 1]
            + (1.0 - ds) * dl * values[i][j + 1])


def centres(slews, loads, slew_fraction=0.5):
    """(i, j, slew, load) at the centre of every grid cell, i and j its lower indices; with slew_fraction, the
    slew lies that share of the way along the cell's slew interval instead."""
    slews = checked_axis(slews, "slew")
    loads = checked_axis(loads, "load")
    fraction = real(slew_fraction, "slew fraction")
    if not 0.0 < fraction < 1.0:
        raise GridError(f"slew fraction {fraction!r} is not inside (0, 1)")
    return [(i, j, slews[i] + fraction * (slews[i + 1] - slews[i]), 0.5 * (loads[j] + loads[j + 1]))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def bound(value):
    """The arc bound: 5% of the value or 2 ps, whichever is larger."""
    return max(RELATIVE_BOUND * abs(real(value, "bound")), ABSOLUTE_BOUND)


def refinement_tolerance(value):
    """Half the bound, so the bound between grid points keeps margin."""
    return 0.5 * bound(value)


def misses(slews, loads, tables, probes, slew_fraction=0.5):
    """Every cell and table whose centre probe differs from the interpolation by more than the tolerance; with
    slew_fraction, the probes lie that share of the way along each slew interval (see centres).

    The error is direct minus interpolated, and the tolerance is taken from the direct value.
    """
    if not isinstance(tables, dict) or not tables:
        raise GridError(f"tables: {tables!r} is not a non-empty dict of name to values")
    checked = {name: checked_table(slews, loads, values, name)[2] for name, values in tables.items()}
    slews = checked_axis(slews, "slew")
    loads = checked_axis(loads, "load")
    if not isinstance(probes, dict):
        raise GridError(f"probes: {probes!r} is not a dict of cell to values")

    cells = {(i, j): (slew, load) for i, j, slew, load in centres(slews, loads, slew_fraction)}
    strangers = sorted(set(probes) - set(cells), key=repr)
    if strangers:
        raise GridError(f"probes for cells that the grid does not hold: {strangers}")
    unprobed = sorted(set(cells) - set(probes))
    if unprobed:
        raise GridError(f"cells without a centre probe: {unprobed}")

    found = []
    for (i, j), (slew, load) in sorted(cells.items()):
        probe = probes[(i, j)]
        if not isinstance(probe, dict):
            raise GridError(f"probe ({i}, {j}): {probe!r} is not a dict of name to value")
        if set(probe) != set(checked):
            raise GridError(f"probe ({i}, {j}) has names {sorted(probe)}, the tables are {sorted(checked)}")
        for name in sorted(checked):
            direct = real(probe[name], f"probe ({i}, {j}) {name}")
            interpolated = bilinear(slews, loads, checked[name], slew, load)
            error = direct - interpolated
            tolerance = refinement_tolerance(direct)
            if abs(error) > tolerance:
                found.append(Miss(i, j, name, direct, interpolated, error, tolerance))
    return found


def split(axis, intervals, *, axis_name, table):
    """The axis with the midpoint of each named interval (by lower index) inserted.

    A split that would give the axis more than MAXIMUM_POINTS raises, so that the table fails
    rather than being written coarse.
    """
    axis = checked_axis(axis, axis_name)
    lowers = set()
    for lower in intervals:
        if isinstance(lower, bool) or not isinstance(lower, numbers.Integral):
            raise GridError(f"{table} {axis_name} interval {lower!r} is not an index")
        if not 0 <= lower < len(axis) - 1:
            raise GridError(f"{table} {axis_name} interval {lower} does not exist in {len(axis)} points")
        lowers.add(int(lower))
    if len(axis) + len(lowers) > MAXIMUM_POINTS:
        raise GridError(f"{table}: splitting the {axis_name} axis gives {len(axis) + len(lowers)} points, "
                        f"more than the limit of {MAXIMUM_POINTS}")
    midpoints = [0.5 * (axis[lower] + axis[lower + 1]) for lower in lowers]
    return tuple(sorted(axis + tuple(midpoints)))


def edge_midpoints(slews, loads, i, j):
    """Midpoints of the four edges of cell (i, j): the slew midpoint at both loads, the load midpoint at both slews."""
    slews = checked_axis(slews, "slew")
    loads = checked_axis(loads, "load")
    if not (0 <= i < len(slews) - 1 and 0 <= j < len(loads) - 1):
        raise GridError(f"cell ({i}, {j}) does not exist in a {len(slews)} x {len(loads)} grid")
    slew = 0.5 * (slews[i] + slews[i + 1])
    load = 0.5 * (loads[j] + loads[j + 1])
    return {"slew_low": (slew, loads[j]), "slew_high": (slew, loads[j + 1]),
            "load_low": (slews[i], load), "load_high": (slews[i + 1], load)}


def axes_to_split(corners, midpoints, tolerance):
    """Which axes of a missed cell to split, from the direct values at its edge midpoints.

    corners maps (0 or 1, 0 or 1) (slew side, load side) to the table value; midpoints maps the keys of
    edge_midpoints to direct values. The error of linear interpolation along each axis, averaged over the
    two edges of that axis, is that axis's share of the centre miss. An axis whose share exceeds half the
    tolerance is split; where neither does, both are, since the centre still missed.
    """
    for key in ((0, 0), (0, 1), (1, 0), (1, 1)):
        real(corners.get(key) if isinstance(corners, dict) else None, f"corner {key}")
    for key in ("slew_low", "slew_high", "load_low", "load_high"):
        real(midpoints.get(key) if isinstance(midpoints, dict) else None, f"edge midpoint {key}")
    tolerance = real(tolerance, "tolerance")
    if tolerance <= 0:
        raise GridError(f"tolerance {tolerance!r} is not positive")
    along_slew = 0.5 * ((midpoints["slew_low"] - 0.5 * (corners[(0, 0)] + corners[(1, 0)]))
                        + (midpoints["slew_high"] - 0.5 * (corners[(0, 1)] + corners[(1, 1)])))
    along_load = 0.5 * ((midpoints["load_low"] - 0.5 * (corners[(0, 0)] + corners[(0, 1)]))
                        + (midpoints["load_high"] - 0.5 * (corners[(1, 0)] + corners[(1, 1)])))
    split_slew = abs(along_slew) > 0.5 * tolerance
    split_load = abs(along_load) > 0.5 * tolerance
    if not (split_slew or split_load):
        return True, True
    return split_slew, split_load
