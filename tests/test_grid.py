"""Starting grid, bilinear lookup, centre-probe misses and splits, on tables built here."""

import math

import pytest

from ubet.timing import grid
from ubet.timing.grid import GridError

TEMPLATE_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEWS = (0.1, 0.2, 0.4, 0.8)
LOADS = (0.01, 0.02, 0.05, 0.1, 0.2)


def surface(slew, load):
    return 1.0 + 2.0 * slew + 3.0 * load + 5.0 * slew * load + slew ** 2


def table(slews=SLEWS, loads=LOADS, function=surface):
    return [[function(slew, load) for load in loads] for slew in slews]


# starting grid

def test_initial_slews_are_the_template_index():
    assert grid.initial_slews([0.0075, 0.0375, 0.075]) == (0.0075, 0.0375, 0.075)


@pytest.mark.parametrize("template", [[0.1], [], [0.0, 0.1], [-0.1, 0.1], [0.2, 0.1], [0.1, 0.1],
                                      [0.1, math.nan], [0.1, math.inf], [0.1, "0.2"], [0.1, None], None, "0.1"],
                         ids=["one", "none", "zero", "negative", "descending", "repeated", "nan", "inf", "text",
                              "missing", "absent", "string"])
def test_garbled_template_slews_fail(template):
    with pytest.raises(GridError):
        grid.initial_slews(template)


def test_shortest_and_smallest_template_slews_pass():
    assert grid.initial_slews([1e-12, 0.1]) == (1e-12, 0.1)


def test_initial_loads_scale_by_drive_and_add_the_first_midpoint():
    loads = grid.initial_loads(TEMPLATE_LOADS, 2)
    assert loads == pytest.approx((0.002, 0.0244, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6), rel=1e-12)
    assert len(loads) == 8


def test_initial_loads_of_drive_one_keep_the_template():
    loads = grid.initial_loads(TEMPLATE_LOADS, 1)
    assert loads == pytest.approx((0.001, 0.0122) + TEMPLATE_LOADS[1:], rel=1e-12)


@pytest.mark.parametrize("drive", [0, -2, 1.5, 2.0, True, "2", None])
def test_initial_loads_refuse_a_bad_drive(drive):
    with pytest.raises(GridError, match="drive"):
        grid.initial_loads(TEMPLATE_LOADS, drive)


@pytest.mark.parametrize("template", [[0.1], [0.0, 0.1], [0.2, 0.1], [0.1, math.nan], None])
def test_garbled_template_loads_fail(template):
    with pytest.raises(GridError, match="load index"):
        grid.initial_loads(template, 2)


# bilinear lookup

@pytest.mark.parametrize("slew, load, expected", [
    # last interval of both axes: 1 + 1.2 + 0.45 + 0.45, and s^2 on its chord, 0.16 + 0.2 * 1.2
    (0.6, 0.15, 3.5),
    # last slew interval, inner load interval: 1 + 1.0 + 0.09 + 0.075 + (0.16 + 0.1 * 1.2)
    (0.5, 0.03, 2.445),
    # first slew interval, last load interval: 1 + 0.3 + 0.36 + 0.09 + (0.01 + 0.05 * 0.3)
    (0.15, 0.12, 1.775),
    # off the cell centre in both axes: 1 + 0.5 + 0.045 + 0.01875 + (0.04 + 0.05 * 0.6)
    (0.25, 0.015, 1.63375),
])
def test_bilinear_off_the_grid_matches_the_hand_value(slew, load, expected):
    assert grid.bilinear(SLEWS, LOADS, table(), slew, load) == pytest.approx(expected, rel=1e-12)


def test_bilinear_is_not_the_surface_itself():
    # the s^2 term is replaced by its chord, so the lookup lies above the surface
    assert surface(0.6, 0.15) == pytest.approx(3.46, rel=1e-12)
    assert grid.bilinear(SLEWS, LOADS, table(), 0.6, 0.15) - surface(0.6, 0.15) == pytest.approx(0.04, rel=1e-9)


def test_bilinear_is_exact_at_every_grid_point():
    values = table()
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, values, slew, load) == values[i][j]


@pytest.mark.parametrize("slew, load", [
    (0.1 * (1 - 1e-8), 0.05), (0.8 * (1 + 1e-8), 0.05), (0.4, 0.01 * (1 - 1e-8)), (0.4, 0.2 * (1 + 1e-8)),
    (0.0, 0.05), (1.6, 0.05), (0.4, 0.0), (0.4, 0.4), (math.nan, 0.05), (0.4, math.inf), (None, 0.05),
], ids=["below-slew", "above-slew", "below-load", "above-load", "zero-slew", "far-slew", "zero-load",
        "far-load", "nan-slew", "inf-load", "missing-slew"])
def test_bilinear_outside_the_grid_fails(slew, load):
    with pytest.raises(GridError):
        grid.bilinear(SLEWS, LOADS, table(), slew, load)


@pytest.mark.parametrize("slew, load, i, j", [
    (0.1 * (1 - 1e-10), 0.05, 0, 2), (0.8 * (1 + 1e-10), 0.05, 3, 2),
    (0.4, 0.01 * (1 - 1e-10), 2, 0), (0.4, 0.2 * (1 + 1e-10), 2, 4),
])
def test_bilinear_within_the_edge_slack_takes_the_edge(slew, load, i, j):
    assert grid.bilinear(SLEWS, LOADS, table(), slew, load) == table()[i][j]


def garbled_tables():
    good = table()
    missing_row = good[:-1]
    extra_row = good + [good[-1]]
    short_row = [row[:] for row in good]
    short_row[2] = short_row[2][:-1]
    long_row = [row[:] for row in good]
    long_row[1] = long_row[1] + [9.0]
    cases = {"missing-row": missing_row, "extra-row": extra_row, "short-row": short_row, "long-row": long_row,
             "transposed": [list(column) for column in zip(*good)], "absent": None, "text": "1 2 3"}
    for name, bad in [("nan", math.nan), ("inf", -math.inf), ("none", None), ("string", "1.0")]:
        values = [row[:] for row in good]
        values[3][4] = bad
        cases[name] = values
    return cases


@pytest.mark.parametrize("name", sorted(garbled_tables()))
def test_bilinear_on_a_garbled_table_fails(name):
    with pytest.raises(GridError):
        grid.bilinear(SLEWS, LOADS, garbled_tables()[name], 0.3, 0.03)


@pytest.mark.parametrize("slews, loads", [
    ((0.1, 0.4, 0.2, 0.8), LOADS), (SLEWS, (0.01, 0.02, 0.02, 0.1, 0.2)), (SLEWS, (0.2, 0.1, 0.05, 0.02, 0.01)),
    ((0.0, 0.2, 0.4, 0.8), LOADS),
], ids=["unsorted-slews", "repeated-load", "descending-loads", "zero-slew"])
def test_bilinear_with_bad_indices_fails(slews, loads):
    with pytest.raises(GridError):
        grid.bilinear(slews, loads, table(), 0.3, 0.03)


# cell centres and the bound

def test_centres_name_every_cell_by_its_lower_indices():
    assert grid.centres((0.1, 0.2, 0.4), (0.01, 0.03)) == [(0, 0, pytest.approx(0.15), pytest.approx(0.02)),
                                                           (1, 0, pytest.approx(0.3), pytest.approx(0.02))]
    assert len(grid.centres(SLEWS, LOADS)) == 3 * 4


@pytest.mark.parametrize("value, expected", [
    (1.0, 0.05), (-1.0, 0.05), (0.041, 0.00205), (0.039, 0.002), (0.01, 0.002), (0.0, 0.002),
])
def test_bound_takes_the_larger_of_five_percent_and_two_picoseconds(value, expected):
    assert grid.bound(value) == pytest.approx(expected, rel=1e-12)
    assert grid.refinement_tolerance(value) == pytest.approx(0.5 * expected, rel=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.1"])
def test_bound_of_a_garbled_value_fails(value):
    with pytest.raises(GridError):
        grid.bound(value)


# misses

PROBE_SLEWS = (0.1, 0.2, 0.4)
PROBE_LOADS = (0.01, 0.02, 0.05)


def delay_surface(slew, load):
    return 0.5 + slew + 2.0 * load + 4.0 * slew * load


def transition_surface(slew, load):
    return 0.004 + 0.01 * slew + 0.05 * load


def probe_tables():
    return {"delay": table(PROBE_SLEWS, PROBE_LOADS, delay_surface),
            "transition": table(PROBE_SLEWS, PROBE_LOADS, transition_surface)}


def probes_with(offsets):
    """Direct values at every centre: each interpolation moved by offsets[(i, j, name)], else left equal.

    An offset ("relative", f) puts the direct value at interpolated / (1 - f), an error of f times the
    direct value; ("absolute", d) puts it at interpolated + d.
    """
    tables = probe_tables()
    probes = {}
    for i, j, slew, load in grid.centres(PROBE_SLEWS, PROBE_LOADS):
        probe = {}
        for name, values in tables.items():
            interpolated = grid.bilinear(PROBE_SLEWS, PROBE_LOADS, values, slew, load)
            kind, amount = offsets.get((i, j, name), ("absolute", 0.0))
            probe[name] = interpolated / (1.0 - amount) if kind == "relative" else interpolated + amount
        probes[(i, j)] = probe
    return probes


def test_no_miss_when_the_probes_match():
    assert grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(), probes_with({})) == []


@pytest.mark.parametrize("offset, missed", [
    (("relative", 0.0251), True), (("relative", 0.0249), False),
    (("relative", -0.0251), True), (("relative", -0.0249), False),
], ids=["above-past", "above-inside", "below-past", "below-inside"])
def test_miss_at_the_five_percent_end(offset, missed):
    # delay values near 0.6 ns put the tolerance at 2.5% of the direct value
    found = grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(), probes_with({(1, 0, "delay"): offset}))
    assert [(miss.i, miss.j, miss.name) for miss in found] == ([(1, 0, "delay")] if missed else [])
    if missed:
        miss = found[0]
        assert miss.tolerance == pytest.approx(0.025 * miss.direct, rel=1e-12)
        assert miss.error == pytest.approx(miss.direct - miss.interpolated, rel=1e-12)
        assert abs(miss.error) == pytest.approx(0.0251 * miss.direct, rel=1e-9)


@pytest.mark.parametrize("offset, missed", [
    (("absolute", 0.00101), True), (("absolute", 0.00099), False),
    (("absolute", -0.00101), True), (("absolute", -0.00099), False),
], ids=["above-past", "above-inside", "below-past", "below-inside"])
def test_miss_at_the_two_picosecond_end(offset, missed):
    # transition values near 0.008 ns are below 40 ps, so the tolerance is half of 2 ps
    found = grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(), probes_with({(0, 1, "transition"): offset}))
    assert [(miss.i, miss.j, miss.name) for miss in found] == ([(0, 1, "transition")] if missed else [])
    if missed:
        assert found[0].tolerance == pytest.approx(0.001, rel=1e-12)
        assert abs(found[0].error) == pytest.approx(0.00101, rel=1e-9)


def test_tolerance_comes_from_the_direct_value():
    # 2.49% of the direct value is 2.55% of the interpolated one: inside for the direct, past for the other
    found = grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(),
                        probes_with({(1, 1, "delay"): ("relative", 0.0249)}))
    assert found == []


def test_order_of_cells_does_not_matter():
    offsets = {(1, 1, "delay"): ("relative", 0.03), (0, 0, "transition"): ("absolute", -0.002),
               (1, 0, "delay"): ("relative", -0.04), (0, 1, "transition"): ("absolute", 0.0005)}
    forward = probes_with(offsets)
    backward = {cell: dict(reversed(list(forward[cell].items()))) for cell in reversed(list(forward))}
    found = grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(), forward)
    assert found == grid.misses(PROBE_SLEWS, PROBE_LOADS, dict(reversed(list(probe_tables().items()))), backward)
    assert [(miss.i, miss.j, miss.name) for miss in found] == [(0, 0, "transition"), (1, 0, "delay"),
                                                               (1, 1, "delay")]


def test_probe_for_a_cell_that_does_not_exist_fails():
    probes = probes_with({})
    probes[(2, 0)] = dict(probes[(1, 0)])
    with pytest.raises(GridError, match="does not hold"):
        grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(), probes)


def test_cell_without_a_probe_fails():
    probes = probes_with({})
    del probes[(1, 1)]
    with pytest.raises(GridError, match="without a centre probe"):
        grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(), probes)


@pytest.mark.parametrize("change", ["missing-name", "extra-name", "nan", "none", "not-a-dict"])
def test_garbled_probe_fails(change):
    probes = probes_with({})
    if change == "missing-name":
        del probes[(0, 1)]["transition"]
    elif change == "extra-name":
        probes[(0, 1)]["power"] = 1.0
    elif change == "nan":
        probes[(0, 1)]["delay"] = math.nan
    elif change == "none":
        probes[(0, 1)]["delay"] = None
    else:
        probes[(0, 1)] = 0.6
    with pytest.raises(GridError):
        grid.misses(PROBE_SLEWS, PROBE_LOADS, probe_tables(), probes)


def test_garbled_table_in_misses_fails():
    tables = probe_tables()
    tables["transition"] = tables["transition"][:-1]
    with pytest.raises(GridError, match="transition"):
        grid.misses(PROBE_SLEWS, PROBE_LOADS, tables, probes_with({}))
    with pytest.raises(GridError):
        grid.misses(PROBE_SLEWS, PROBE_LOADS, {}, probes_with({}))


# splits

def test_split_inserts_each_midpoint_once():
    axis = grid.split((0.1, 0.2, 0.4, 0.8), [2, 0, 2], axis_name="slew", table="t")
    assert axis == pytest.approx((0.1, 0.15, 0.2, 0.4, 0.6, 0.8), rel=1e-12)
    assert grid.split((0.1, 0.2), [], axis_name="slew", table="t") == (0.1, 0.2)


@pytest.mark.parametrize("intervals", [[-1], [3], [1.0], [True], [None]])
def test_split_of_an_interval_that_does_not_exist_fails(intervals):
    with pytest.raises(GridError, match="interval"):
        grid.split((0.1, 0.2, 0.4, 0.8), intervals, axis_name="slew", table="t")


def test_split_stops_at_the_point_limit():
    axis = tuple(0.01 * (k + 1) for k in range(grid.MAXIMUM_POINTS - 1))
    assert len(grid.split(axis, [0], axis_name="load", table="t")) == grid.MAXIMUM_POINTS
    with pytest.raises(GridError, match=rf"ebufn_2 A rise delay: splitting the load axis gives "
                                        rf"{grid.MAXIMUM_POINTS + 1} points"):
        grid.split(axis, [0, 1], axis_name="load", table="ebufn_2 A rise delay")


def test_edge_midpoints_of_a_cell():
    midpoints = grid.edge_midpoints((0.1, 0.2, 0.4), (0.01, 0.02, 0.05), 1, 0)
    assert midpoints["slew_low"] == pytest.approx((0.3, 0.01), rel=1e-12)
    assert midpoints["slew_high"] == pytest.approx((0.3, 0.02), rel=1e-12)
    assert midpoints["load_low"] == pytest.approx((0.2, 0.015), rel=1e-12)
    assert midpoints["load_high"] == pytest.approx((0.4, 0.015), rel=1e-12)


@pytest.mark.parametrize("i, j", [(2, 0), (0, 2), (-1, 0)])
def test_edge_midpoints_of_a_cell_that_does_not_exist_fail(i, j):
    with pytest.raises(GridError, match="does not exist"):
        grid.edge_midpoints((0.1, 0.2, 0.4), (0.01, 0.02, 0.05), i, j)


# corners of a cell whose values all differ; linear midpoints 1.5 and 3.5 along slew, 2.0 and 3.0 along load
CORNERS = {(0, 0): 1.0, (1, 0): 2.0, (0, 1): 3.0, (1, 1): 4.0}
LINEAR = {"slew_low": 1.5, "slew_high": 3.5, "load_low": 2.0, "load_high": 3.0}


def bent(**offsets):
    return {key: value + offsets.get(key, 0.0) for key, value in LINEAR.items()}


@pytest.mark.parametrize("offsets, expected", [
    ({"slew_low": 0.0101, "slew_high": 0.0101}, (True, False)),
    ({"load_low": -0.0101, "load_high": -0.0101}, (False, True)),
    ({"slew_low": 0.0099, "slew_high": 0.0099, "load_low": 0.0101, "load_high": 0.0101}, (False, True)),
    ({"slew_low": 0.0101, "slew_high": 0.0101, "load_low": 0.0099, "load_high": 0.0099}, (True, False)),
    ({"slew_low": 0.02, "slew_high": 0.0, "load_low": 0.0, "load_high": 0.0202}, (True, True)),
    ({"slew_low": 0.0099, "slew_high": 0.0099, "load_low": 0.0099, "load_high": 0.0099}, (True, True)),
], ids=["slew bends", "load bends", "load just past, slew just inside", "slew just past, load just inside",
        "both past on one edge each", "neither past: both"])
def test_axes_to_split_follows_the_edge_midpoint_errors(offsets, expected):
    # half of the tolerance 0.02 is 0.01
    assert grid.axes_to_split(CORNERS, bent(**offsets), 0.02) == expected


@pytest.mark.parametrize("corners, midpoints, tolerance", [
    ({(0, 0): 1.0, (1, 0): 2.0, (0, 1): 3.0}, LINEAR, 0.02),
    (CORNERS, {"slew_low": 1.5, "slew_high": 3.5, "load_low": 2.0}, 0.02),
    (CORNERS, {**LINEAR, "slew_low": math.nan}, 0.02),
    (CORNERS, {**LINEAR, "load_high": "3.0"}, 0.02),
    (CORNERS, LINEAR, 0.0),
    (None, LINEAR, 0.02),
], ids=["missing corner", "missing midpoint", "nan midpoint", "text midpoint", "zero tolerance", "no corners"])
def test_axes_to_split_refuses_garbled_input(corners, midpoints, tolerance):
    with pytest.raises(GridError):
        grid.axes_to_split(corners, midpoints, tolerance)
