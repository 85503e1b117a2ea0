"""Our disable checks on tables built here, and the kit median of the shipped disable tables against themselves."""

import copy
import math
import os

import pytest

from ubet.checks import disable
from ubet.checks.disable import CheckError, Median
from ubet.timing import liberty_tables

SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# the specification's bounds
BOUND_PCT = 5.0
BOUND_PS = 2.0
MEDIAN_BOUND_PCT = 25.0

# Written tables of tests/cases/disable/small.lib; every corner differs.
SLEWS = [0.1, 0.3, 0.7]
LOADS = [0.01, 0.05, 0.2]
FALL_LOADS = [0.02, 0.06, 0.25]
RISE_DELAY = [[0.050, 0.060, 0.080], [0.070, 0.085, 0.110], [0.100, 0.120, 0.160]]
RISE_TRANSITION = [[0.020, 0.030, 0.055], [0.025, 0.036, 0.062], [0.031, 0.043, 0.071]]
FALL_DELAY = [[0.040, 0.052, 0.075], [0.061, 0.074, 0.101], [0.090, 0.108, 0.149]]
FALL_TRANSITION = [[0.018, 0.027, 0.050], [0.022, 0.033, 0.058], [0.029, 0.040, 0.066]]

# Points and their hand values in ns: (edge, slew, load) -> (delay, transition).
HAND = {
    # last interval of both axes, weights 0.1, 0.3, 0.45, 0.15 on (1,1), (2,1), (2,2), (1,2)
    ("rise", 0.6, 0.14): (0.133, 0.05775),
    # first interval of both axes, weights 0.5625, 0.1875, 0.0625, 0.1875 on (0,0), (1,0), (1,1), (0,1)
    ("rise", 0.15, 0.02): (0.0578125, 0.0238125),
    # last slew interval, first load interval, weights 0.25 each
    ("rise", 0.5, 0.03): (0.09375, 0.03375),
    # first slew interval, last load interval, weights 0.4, 0.4, 0.1, 0.1 on (0,1), (1,1), (1,2), (0,2)
    ("rise", 0.2, 0.08): (0.077, 0.0381),
    # last interval of both axes, weights 0.2, 0.6, 0.15, 0.05 on (1,1), (2,1), (2,2), (1,2)
    ("fall", 0.6, 0.098): (0.107, 0.0434),
    # first interval of both axes, weights 0.5625, 0.1875, 0.0625, 0.1875
    ("fall", 0.15, 0.03): (0.0483125, 0.021375),
}
RISE_LAST = ("rise", 0.6, 0.14)
RISE_FIRST = ("rise", 0.15, 0.02)
FALL_LAST = ("fall", 0.6, 0.098)
FALL_FIRST = ("fall", 0.15, 0.03)


def written(related_pin="TE_B"):
    return {"related_pin": related_pin, "timing_sense": "positive_unate",
            "rise": {"slews_ns": list(SLEWS), "loads_pf": list(LOADS), "delay_ns": copy.deepcopy(RISE_DELAY),
                     "transition_ns": copy.deepcopy(RISE_TRANSITION)},
            "fall": {"slews_ns": list(SLEWS), "loads_pf": list(FALL_LOADS), "delay_ns": copy.deepcopy(FALL_DELAY),
                     "transition_ns": copy.deepcopy(FALL_TRANSITION)}}


def point(key, delay_ps=None, transition_ps=None):
    """A direct result at a hand point; figures given in ps differ from the table's hand values."""
    edge, slew, load = key
    delay, transition = HAND[key]
    return {"edge": edge, "slew_ns": slew, "load_pf": load,
            "delay_ns": delay if delay_ps is None else 1e-3 * delay_ps,
            "transition_ns": transition if transition_ps is None else 1e-3 * transition_ps}


def points(*extra):
    """The last-interval points of both edges, exact, then the extra points."""
    return [point(RISE_LAST), point(FALL_LAST)] + list(extra)


def failing(rows):
    return [(row.cell, row.edge, row.slew_ns, row.load_pf, row.figure) for row in rows if not row.passed]


# unseen points: interpolation

def test_rows_read_the_written_tables_at_hand_values():
    direct = [point(key) for key in HAND]
    rows, worst, passed = disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)
    assert passed
    assert [(row.edge, row.slew_ns, row.load_pf, row.figure) for row in rows] == [
        key + (figure,) for key in HAND for figure in ("delay", "transition")]
    for row in rows:
        expected = HAND[(row.edge, row.slew_ns, row.load_pf)][0 if row.figure == "delay" else 1]
        assert row.table_ps == pytest.approx(1e3 * expected, rel=1e-12)
        assert row.error_ps == pytest.approx(0.0, abs=1e-9)
    assert worst["case_a"].cell == "case_a"


def test_row_figures_are_in_ps_with_the_error_of_the_table():
    rows, _, passed = disable.unseen({"case_a": written()},
                                     {"case_a": points(point(RISE_FIRST, delay_ps=60.0, transition_ps=25.0))},
                                     BOUND_PCT, BOUND_PS)
    assert passed
    delay, transition = rows[-2:]
    assert delay == disable.Row("case_a", "rise", 0.15, 0.02, "delay", pytest.approx(60.0), pytest.approx(57.8125),
                                pytest.approx(-2.1875), pytest.approx(-2.1875 / 60.0 * 100.0), pytest.approx(3.0),
                                True)
    assert transition.error_ps == pytest.approx(-1.1875)
    assert transition.allowed_ps == BOUND_PS


# unseen points: bounds

@pytest.mark.parametrize("key, figure", [(RISE_LAST, "delay"), (FALL_LAST, "delay"),
                                         (RISE_FIRST, "transition"), (FALL_FIRST, "transition")],
                         ids=["rise-5pct", "fall-5pct", "rise-2ps", "fall-2ps"])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["table-above", "table-below"])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_bound_at_both_ends_and_both_signs(key, figure, sign, factor, passes):
    table_ps = 1e3 * HAND[key][0 if figure == "delay" else 1]
    if figure == "delay":
        # error = table - direct = sign * factor * 5% of direct
        direct_ps = table_ps / (1.0 + sign * factor * BOUND_PCT / 100.0)
        assert BOUND_PCT / 100.0 * direct_ps > BOUND_PS
    else:
        direct_ps = table_ps - sign * factor * BOUND_PS
        assert BOUND_PCT / 100.0 * direct_ps < BOUND_PS
    figures = {"delay_ps": direct_ps} if figure == "delay" else {"transition_ps": direct_ps}
    direct = points() + [point(key, **figures)]

    rows, worst, passed = disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)
    assert passed is passes
    assert failing(rows) == ([] if passes else [("case_a",) + key + (figure,)])
    assert (worst["case_a"].edge, worst["case_a"].figure) == (key[0], figure)
    assert abs(worst["case_a"].error_ps) / worst["case_a"].allowed_ps == pytest.approx(factor, rel=1e-9)


@pytest.mark.parametrize("bound_pct, bound_ps, passes", [(5.0, 2.0, False), (10.0, 2.0, True), (5.0, 8.0, True)],
                         ids=["spec", "pct-10", "ps-8"])
def test_bounds_come_from_the_arguments(bound_pct, bound_ps, passes):
    # 7.5 ps against 7.025 ps, 14.05 ps and 8 ps allowed
    direct = points(point(RISE_LAST, delay_ps=133.0 + 7.5))
    _, _, passed = disable.unseen({"case_a": written()}, {"case_a": direct}, bound_pct, bound_ps)
    assert passed is passes


# unseen points: the worst row

@pytest.mark.parametrize("order", ["small-first", "large-first"])
def test_worst_is_the_largest_error_whichever_comes_first(order):
    small = point(RISE_FIRST, delay_ps=57.8125 + 1.0)
    large = point(("rise", 0.5, 0.03), delay_ps=93.75 - 4.0)
    extra = [small, large] if order == "small-first" else [large, small]
    rows, worst, passed = disable.unseen({"case_a": written()}, {"case_a": points(*extra)}, BOUND_PCT, BOUND_PS)
    assert passed
    assert (worst["case_a"].slew_ns, worst["case_a"].load_pf, worst["case_a"].figure) == (0.5, 0.03, "delay")
    assert worst["case_a"].error_ps == pytest.approx(4.0)


@pytest.mark.parametrize("order", ["ratio-first", "error-first"])
def test_worst_is_by_error_over_allowed_not_by_error(order):
    # 5.0 ps of 6.4 ps allowed (0.78) against 1.8 ps of 2 ps allowed (0.9)
    larger_error = point(RISE_LAST, delay_ps=133.0 - 5.0)
    larger_ratio = point(FALL_FIRST, transition_ps=21.375 - 1.8)
    extra = [larger_ratio, larger_error] if order == "ratio-first" else [larger_error, larger_ratio]
    rows, worst, passed = disable.unseen({"case_a": written()}, {"case_a": [point(FALL_LAST)] + extra},
                                         BOUND_PCT, BOUND_PS)
    assert passed
    assert (worst["case_a"].edge, worst["case_a"].figure) == ("fall", "transition")
    assert worst["case_a"].error_ps == pytest.approx(1.8)


@pytest.mark.parametrize("order", ["a-misses", "b-misses"])
def test_each_cell_has_its_own_worst_and_one_miss_fails_all(order):
    missed = points(point(FALL_LAST, delay_ps=107.0 - 8.0))
    kept = points(point(RISE_FIRST, transition_ps=23.8125 + 1.5))
    direct = {"case_a": missed, "case_b": kept} if order == "a-misses" else {"case_a": kept, "case_b": missed}
    rows, worst, passed = disable.unseen({"case_a": written(), "case_b": written()}, direct, BOUND_PCT, BOUND_PS)
    assert not passed
    bad, good = ("case_a", "case_b") if order == "a-misses" else ("case_b", "case_a")
    assert failing(rows) == [(bad,) + FALL_LAST + ("delay",)]
    assert not worst[bad].passed and worst[bad].error_ps == pytest.approx(8.0)
    assert worst[good].passed and worst[good].error_ps == pytest.approx(-1.5)
    assert [row.cell for row in rows] == ["case_a"] * 6 + ["case_b"] * 6


# unseen points: grid lines, grid ends and coverage

@pytest.mark.parametrize("slew, load", [(0.3, 0.14), (0.6, 0.05), (0.1, 0.02), (0.7, 0.14), (0.6, 0.2)],
                         ids=["inner-slew", "inner-load", "first-slew", "last-slew", "last-load"])
def test_a_point_on_a_grid_line_is_refused(slew, load):
    direct = points({"edge": "rise", "slew_ns": slew, "load_pf": load, "delay_ns": 0.1, "transition_ns": 0.05})
    with pytest.raises(CheckError, match="lies on a grid line"):
        disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)


@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("factor, refused", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_the_grid_line_fraction_at_its_limit(axis, factor, refused):
    # the second interval of each rise axis, [0.3, 0.7] ns and [0.05, 0.2] pF
    offset = factor * disable.ON_GRID_FRACTION
    slew, load = (0.3 + offset * 0.4, 0.14) if axis == "slew" else (0.6, 0.05 + offset * 0.15)
    direct = points({"edge": "rise", "slew_ns": slew, "load_pf": load, "delay_ns": 0.1, "transition_ns": 0.05})
    if refused:
        with pytest.raises(CheckError, match=f"the {axis} lies on a grid line"):
            disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)
    else:
        rows, _, _ = disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)
        assert len(rows) == 6


@pytest.mark.parametrize("slew, load", [(0.05, 0.14), (0.8, 0.14), (0.6, 0.005), (0.6, 0.3)],
                         ids=["slew-below", "slew-above", "load-below", "load-above"])
def test_a_point_outside_the_grid_fails(slew, load):
    direct = points({"edge": "rise", "slew_ns": slew, "load_pf": load, "delay_ns": 0.1, "transition_ns": 0.05})
    with pytest.raises(CheckError, match="lies outside the grid"):
        disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)


@pytest.mark.parametrize("direct, message", [
    ([point(RISE_LAST), point(FALL_FIRST)], "fall has no point in the last slew or load interval"),
    ([point(RISE_LAST)], "case_a has no fall points"),
    ([point(FALL_LAST), point(("rise", 0.5, 0.03))], "rise has no point in the last load interval"),
    ([point(FALL_LAST), point(("rise", 0.2, 0.08))], "rise has no point in the last slew interval"),
], ids=["fall-first-only", "no-fall", "rise-no-last-load", "rise-no-last-slew"])
def test_each_edge_needs_a_point_in_the_last_interval_of_each_axis(direct, message):
    with pytest.raises(CheckError, match=message):
        disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)


def test_the_last_intervals_may_be_covered_by_two_points():
    direct = [point(FALL_LAST), point(("rise", 0.5, 0.03)), point(("rise", 0.2, 0.08))]
    rows, _, passed = disable.unseen({"case_a": written()}, {"case_a": direct}, BOUND_PCT, BOUND_PS)
    assert passed and len(rows) == 6


# unseen points: missing and garbled input

@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("delay_ns"), "point 2: no delay_ns"),
    (lambda p: p.pop("transition_ns"), "point 2: no transition_ns"),
    (lambda p: p.pop("edge"), "point 2: no edge"),
    (lambda p: p.pop("slew_ns"), "point 2: no slew_ns"),
    (lambda p: p.pop("load_pf"), "point 2: no load_pf"),
    (lambda p: p.update(delay_ns="0.1 ns"), "delay_ns: '0.1 ns' is not a number"),
    (lambda p: p.update(delay_ns=None), "delay_ns: None is not a number"),
    (lambda p: p.update(transition_ns=math.nan), "transition_ns: nan is not a finite number"),
    (lambda p: p.update(delay_ns=math.inf), "delay_ns: inf is not a finite number"),
    (lambda p: p.update(load_pf=True), "load_pf: True is not a number"),
    (lambda p: p.update(slew_ns=[0.15]), r"slew_ns: \[0.15\] is not a number"),
    (lambda p: p.update(transition_ns=0.0), "transition_ns 0.0 is not above 0"),
    (lambda p: p.update(transition_ns=-0.02), "transition_ns -0.02 is not above 0"),
    (lambda p: p.update(edge="up"), "edge 'up' is not rise or fall"),
], ids=["no-delay", "no-transition", "no-edge", "no-slew", "no-load", "text", "none", "nan", "inf", "bool", "list",
        "zero-transition", "negative-transition", "edge"])
def test_missing_or_garbled_direct_result_fails(change, message):
    bad = point(RISE_FIRST)
    change(bad)
    with pytest.raises(CheckError, match=message):
        disable.unseen({"case_a": written()}, {"case_a": points(bad)}, BOUND_PCT, BOUND_PS)


@pytest.mark.parametrize("direct, message", [
    ({}, "case_a has no direct points"),
    ({"case_a": []}, "case_a has no direct points"),
    ({"case_a": None}, "case_a has no direct points"),
    ({"case_a": "points"}, "case_a has no direct points"),
    ({"case_a": [None]}, "point 0: None is not a direct result"),
    ({"case_a": points(), "nokit": points()}, r"direct results of cells without tables: \['nokit'\]"),
    (None, "not a dict of cell to points"),
], ids=["no-cell", "empty", "none", "text", "none-point", "stranger", "absent"])
def test_a_cell_without_points_or_with_unreadable_points_fails(direct, message):
    with pytest.raises(CheckError, match=message):
        disable.unseen({"case_a": written()}, direct, BOUND_PCT, BOUND_PS)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("fall"), "case_a has no fall tables"),
    (lambda t: t["rise"].pop("transition_ns"), "case_a rise transition_ns"),
    (lambda t: t["rise"]["delay_ns"][1].__setitem__(2, "0.11"), "case_a rise delay_ns"),
    (lambda t: t["fall"]["delay_ns"].pop(), "case_a fall delay_ns: delay_ns has 2 rows"),
    (lambda t: t["fall"]["loads_pf"].reverse(), "case_a fall delay_ns: load index is not strictly increasing"),
], ids=["no-fall", "no-transition", "text-value", "short-table", "descending-loads"])
def test_garbled_tables_fail(change, message):
    tables = written()
    change(tables)
    with pytest.raises(CheckError, match=message):
        disable.unseen({"case_a": tables}, {"case_a": points()}, BOUND_PCT, BOUND_PS)


@pytest.mark.parametrize("tables", [{}, None, [], {"case_a": None}], ids=["empty", "none", "list", "none-cell"])
def test_empty_or_unreadable_tables_fail(tables):
    with pytest.raises(CheckError):
        disable.unseen(tables, {"case_a": points()}, BOUND_PCT, BOUND_PS)


@pytest.mark.parametrize("name", ["bound_pct", "bound_ps"])
@pytest.mark.parametrize("value", [0.0, -5.0, math.nan, math.inf, "5", None, True])
def test_garbled_bound_fails(name, value):
    bounds = {"bound_pct": BOUND_PCT, "bound_ps": BOUND_PS, name: value}
    with pytest.raises(CheckError, match=name):
        disable.unseen({"case_a": written()}, {"case_a": points()}, **bounds)


# kit median: tables

# Our tables: the delay is bilinear in slew and load, so bilinear interpolation reads it exactly and every
# value below can be checked by hand. Every corner of every interval differs.
#   rise R(s, l) = 0.02 + 0.1 s + 0.4 l + 0.5 s l on slews 0.1 0.3 0.7 ns and loads 0.01 0.05 0.2 pF
#   fall F(s, l) = 0.01 + 0.2 s + 0.3 l + 0.4 s l on slews 0.1 0.3 0.7 ns and loads 0.02 0.06 0.25 pF
OUR_SLEWS = [0.1, 0.3, 0.7]
OUR_RISE_LOADS = [0.01, 0.05, 0.2]
OUR_FALL_LOADS = [0.02, 0.06, 0.25]
OUR_RISE = [[0.0345, 0.0525, 0.12], [0.0555, 0.0775, 0.16], [0.0975, 0.1275, 0.24]]
OUR_FALL = [[0.0368, 0.0504, 0.115], [0.0784, 0.0952, 0.175], [0.1616, 0.1848, 0.295]]

# The kit's own index: every entry is a (slew, load) of it, for each edge it ships. The kit's rise load 0.005
# pF lies below our first rise load and its fall load 0.3 pF above our last fall load; both are clamped.
KIT_RISE_SLEWS = [0.2, 0.6]
KIT_RISE_LOADS = [0.005, 0.03, 0.14]
KIT_FALL_SLEWS = {6: [0.2, 0.6], 9: [0.2, 0.4, 0.6]}
KIT_FALL_LOADS = [0.04, 0.1, 0.3]

# Our delay in ns at the kit's (slew, load), by hand.
# rise, kit load 0.005 read at our 0.01:  R(0.2, 0.01) = 0.045, R(0.6, 0.01) = 0.087
# rise (0.2, 0.03), off our grid in both axes, first interval of both: weights 0.25 on each of
#   0.0345, 0.0525, 0.0555, 0.0775 -> 0.055
# rise (0.6, 0.14), last interval of both axes, ds = 0.75, dl = 0.6: weights 0.1, 0.3, 0.45, 0.15 on
#   (1,1) 0.0775, (2,1) 0.1275, (2,2) 0.24, (1,2) 0.16 -> 0.178
# fall (0.2, 0.04), first interval of both, weights 0.25 each on 0.0368 0.0504 0.0784 0.0952 -> 0.0652
# fall (0.6, 0.1), last interval of both axes, ds = 0.75, dl = 0.04 / 0.19: F is exact,
#   0.01 + 0.12 + 0.03 + 0.024 -> 0.184
# fall, kit load 0.3 read at our 0.25: F(0.2, 0.25) = 0.145, F(0.4, 0.25) = 0.205, F(0.6, 0.25) = 0.265
OURS_AT_KIT = {
    "rise": {(0.2, 0.005): 0.045, (0.2, 0.03): 0.055, (0.2, 0.14): 0.110,
             (0.6, 0.005): 0.087, (0.6, 0.03): 0.101, (0.6, 0.14): 0.178},
    "fall": {(0.2, 0.04): 0.0652, (0.2, 0.1): 0.088, (0.2, 0.3): 0.145,
             (0.4, 0.04): 0.1084, (0.4, 0.1): 0.136, (0.4, 0.3): 0.205,
             (0.6, 0.04): 0.1516, (0.6, 0.1): 0.184, (0.6, 0.3): 0.265},
}

# Errors in percent, entry by entry in the kit's order: rise then fall, kit slews outer, kit loads inner.
EVEN_ERRORS = {"rise": [10.0, -30.0, 5.0, -20.0, 15.0, 40.0], "fall": [-8.0, 12.0, -25.0, 3.0, 50.0, -1.0]}
ODD_ERRORS = {"rise": [10.0, -30.0, 5.0, -20.0, 15.0, 40.0],
              "fall": [-8.0, 12.0, -25.0, 3.0, 50.0, -1.0, 7.0, -60.0, 2.0]}


def our_group(related_pin="TE_B"):
    return {"related_pin": related_pin, "timing_sense": "positive_unate",
            "rise": {"slews_ns": list(OUR_SLEWS), "loads_pf": list(OUR_RISE_LOADS), "delay_ns": copy.deepcopy(OUR_RISE),
                     "transition_ns": copy.deepcopy(OUR_RISE)},
            "fall": {"slews_ns": list(OUR_SLEWS), "loads_pf": list(OUR_FALL_LOADS), "delay_ns": copy.deepcopy(OUR_FALL),
                     "transition_ns": copy.deepcopy(OUR_FALL)}}


def kit_table(slews, loads, delay):
    return {"slews_ns": list(slews), "loads_pf": list(loads), "delay_ns": copy.deepcopy(delay),
            "transition_ns": copy.deepcopy(delay)}


def kit_group(errors=None, edges=("rise", "fall"), related_pin="TE_B"):
    """The kit's delay is our hand value divided by (1 + error / 100), so that (ours - kit) / kit is the error.

    Without errors every error is 0; 6 fall errors give the kit two fall slews, 9 give three.
    """
    errors = errors or {"rise": [0.0] * 6, "fall": [0.0] * 6}
    group = {"related_pin": related_pin, "timing_sense": "positive_unate"}
    for edge in edges:
        values = errors[edge]
        slews = KIT_RISE_SLEWS if edge == "rise" else KIT_FALL_SLEWS[len(values)]
        loads = KIT_RISE_LOADS if edge == "rise" else KIT_FALL_LOADS
        remaining = iter(values)
        delay = [[OURS_AT_KIT[edge][(slew, load)] / (1.0 + next(remaining) / 100.0) for load in loads]
                 for slew in slews]
        group[edge] = kit_table(slews, loads, delay)
    return group


def with_median(count, median):
    """Errors whose |error| has the given median: two middle values around it for an even count."""
    low = [1.0, -2.0, 3.0, -5.0, 7.0, 8.0, -9.0][:(count - 1) // 2 if count % 2 else count // 2 - 1]
    high = [-40.0, 50.0, -60.0, 70.0, 80.0, -90.0, 95.0][:len(low)]
    middle = [median] if count % 2 else [median - 1.0, -(median + 1.0)]
    values = low + middle + high
    assert len(values) == count
    return {"rise": values[:6], "fall": values[6:]}


def median_of(ours, kit, bound_pct=MEDIAN_BOUND_PCT):
    return disable.kit_median({"case_a": ours}, {"case_a": kit}, bound_pct)


# kit median: our delay at the kit's points

def test_errors_are_read_at_the_kit_points_at_hand_values():
    # a kit delay of 0.1 ns everywhere: the error is 1000 * ours - 100, ours from OURS_AT_KIT
    kit = {"related_pin": "TE_B",
           "rise": kit_table(KIT_RISE_SLEWS, KIT_RISE_LOADS, [[0.1] * 3] * 2),
           "fall": kit_table(KIT_FALL_SLEWS[9], KIT_FALL_LOADS, [[0.1] * 3] * 3)}
    [(cell, edges, errors, clamped)] = disable.kit_errors({"case_a": our_group()}, {"case_a": kit})
    assert (cell, edges, clamped) == ("case_a", ("rise", "fall"), 2 + 3)
    assert errors == pytest.approx([-55.0, -45.0, 10.0, -13.0, 1.0, 78.0,
                                    -34.8, -12.0, 45.0, 8.4, 36.0, 105.0, 51.6, 84.0, 165.0], abs=1e-9)


def test_a_kit_equal_to_our_values_at_its_points_has_no_error():
    [(_, _, errors, clamped)] = disable.kit_errors({"case_a": our_group()}, {"case_a": kit_group()})
    assert clamped == 4 and len(errors) == 12
    assert errors == pytest.approx([0.0] * 12, abs=1e-9)


def test_kit_points_are_read_in_their_own_interval_of_a_table_that_is_not_bilinear():
    # written(): rise (0.15, 0.02) 0.0578125 and (0.6, 0.14) 0.133 from HAND;
    # (0.15, 0.14): ds 0.25, dl 0.6, weights 0.3, 0.1, 0.15, 0.45 on 0.060 0.085 0.110 0.080 -> 0.079;
    # (0.6, 0.02): ds 0.75, dl 0.25, weights 0.1875, 0.5625, 0.1875, 0.0625 on 0.070 0.100 0.120 0.085 -> 0.0971875
    kit = {"related_pin": "TE_B", "rise": kit_table([0.15, 0.6], [0.02, 0.14], [[0.1, 0.1], [0.1, 0.1]])}
    [(_, edges, errors, clamped)] = disable.kit_errors({"case_a": written()}, {"case_a": kit})
    assert (edges, clamped) == (("rise",), 0)
    assert errors == pytest.approx([-42.1875, -21.0, -2.8125, 33.0], abs=1e-9)


def test_kit_slews_at_our_ends_are_read_there():
    # R(0.1, 0.02) = 0.039 against 0.03 (30%), R(0.1, 0.03) = 0.0435, R(0.7, 0.02) = 0.105 against 0.0875 (20%),
    # R(0.7, 0.03) = 0.1125
    kit = {"related_pin": "TE_B", "rise": kit_table([0.1, 0.7], [0.02, 0.03], [[0.03, 0.0435], [0.0875, 0.1125]])}
    [(_, _, errors, clamped)] = disable.kit_errors({"case_a": our_group()}, {"case_a": kit})
    assert clamped == 0
    assert errors == pytest.approx([30.0, 0.0, 20.0, 0.0], abs=1e-9)


# kit median: hand medians

@pytest.mark.parametrize("errors, entries, clamped, median", [
    # 2 rise slews x 3 loads + 2 fall slews x 3 loads; sorted |error| 1 3 5 8 10 12 | 15 20 25 30 40 50
    (EVEN_ERRORS, 12, 2 + 2, 13.5),
    # 2 x 3 + 3 fall slews x 3 loads; sorted |error| 1 2 3 5 7 8 10 | 12 | 15 20 25 30 40 50 60
    (ODD_ERRORS, 15, 2 + 3, 12.0),
], ids=["even", "odd"])
def test_median_of_hand_errors(errors, entries, clamped, median):
    results, passed = median_of(our_group(), kit_group(errors))
    assert passed
    assert results == [Median("case_a", ("rise", "fall"), entries, clamped, pytest.approx(median, abs=1e-9),
                              MEDIAN_BOUND_PCT, True)]


@pytest.mark.parametrize("count", [12, 15], ids=["even", "odd"])
@pytest.mark.parametrize("median, passes", [(MEDIAN_BOUND_PCT - 1e-6, True), (MEDIAN_BOUND_PCT + 1e-6, False)],
                         ids=["under", "past"])
def test_median_bound(count, median, passes):
    results, passed = median_of(our_group(), kit_group(with_median(count, median)))
    assert passed is passes
    assert results[0].median_pct == pytest.approx(median, abs=1e-9)
    assert results[0].entries == count and results[0].passed is passes


def test_the_bound_comes_from_the_argument():
    results, passed = median_of(our_group(), kit_group(EVEN_ERRORS), 13.0)
    assert not passed and results[0].bound_pct == 13.0


# kit median: clamping at our load index

@pytest.mark.parametrize("first, last, clamped", [
    (0.0099, 0.14, 2), (0.01, 0.2001, 2), (0.0099, 0.2001, 4), (0.01, 0.2, 0),
    (math.nextafter(0.01, 0.0), 0.14, 2), (0.01, math.nextafter(0.2, 1.0), 2),
], ids=["below", "above", "both", "at-the-ends", "one-ulp-below", "one-ulp-above"])
def test_a_kit_load_past_our_load_index_is_clamped_and_counted(first, last, clamped):
    """The kit's first and last rise loads are read at both kit rise slews, so each one past our index clamps 2."""
    # ours at the two kit rise slews: R(s, 0.01) = 0.045 and 0.087, R(s, 0.14) = 0.110 and 0.178,
    # R(s, 0.2) = 0.14 and 0.22; a clamped load reads these end values, so the kit holds them and every error is 0
    top = (0.110, 0.178) if last == 0.14 else (0.14, 0.22)
    kit = {"related_pin": "TE_B",
           "rise": kit_table(KIT_RISE_SLEWS, [first, 0.03, last], [[0.045, 0.055, top[0]], [0.087, 0.101, top[1]]])}
    results, passed = median_of(our_group(), kit)
    assert passed
    assert results == [Median("case_a", ("rise",), 6, clamped, pytest.approx(0.0, abs=1e-9), MEDIAN_BOUND_PCT,
                              True)]


def test_a_clamped_load_is_read_at_our_end_value():
    # kit rise (0.2, 0.005) against ours at 0.01 (0.045), so a kit delay of 0.05 gives -10% there;
    # fall (0.6, 0.3) against ours at 0.25 (0.265), a kit delay of 0.2 gives 32.5%
    kit = kit_group()
    kit["rise"]["delay_ns"][0][0] = 0.05
    kit["fall"]["delay_ns"][1][2] = 0.2
    [(_, _, errors, clamped)] = disable.kit_errors({"case_a": our_group()}, {"case_a": kit})
    assert clamped == 4
    assert errors == pytest.approx([-10.0] + [0.0] * 10 + [32.5], abs=1e-9)


# kit median: cells and edges

@pytest.mark.parametrize("order", ["a-misses", "b-misses"])
def test_every_cell_must_pass_whichever_misses(order):
    kit = {"case_a": kit_group(with_median(12, 30.0)), "case_b": kit_group(EVEN_ERRORS)}
    if order == "b-misses":
        kit = {"case_a": kit["case_b"], "case_b": kit["case_a"]}
    ours = {"case_a": our_group(), "case_b": our_group()}
    results, passed = disable.kit_median(ours, kit, MEDIAN_BOUND_PCT)
    assert not passed
    missed, kept = ("case_a", "case_b") if order == "a-misses" else ("case_b", "case_a")
    assert [(r.cell, r.passed) for r in results] == [("case_a", missed != "case_a"), ("case_b", missed != "case_b")]
    medians = {r.cell: r.median_pct for r in results}
    assert medians == {missed: pytest.approx(30.0, abs=1e-9), kept: pytest.approx(13.5, abs=1e-9)}


@pytest.mark.parametrize("edge, clamped, median", [
    ("rise", 2, 17.5),  # rise |error| 5 10 15 | 20 30 40
    ("fall", 2, 10.0),  # fall |error| 1 3 8 | 12 25 50
])
def test_an_edge_the_kit_does_not_ship_is_not_compared(edge, clamped, median):
    results, passed = median_of(our_group(), kit_group(EVEN_ERRORS, edges=(edge,)))
    assert passed
    assert results == [Median("case_a", (edge,), 6, clamped, pytest.approx(median, abs=1e-9), MEDIAN_BOUND_PCT,
                              True)]


# kit median: missing and garbled input

@pytest.mark.parametrize("edge, slew", [("rise", 0.09), ("rise", 0.71), ("fall", 0.09), ("fall", 0.71)],
                         ids=["rise-below", "rise-above", "fall-below", "fall-above"])
def test_a_kit_slew_outside_our_slew_index_fails(edge, slew):
    kit = kit_group()
    kit[edge]["slews_ns"][0 if slew < 0.4 else -1] = slew
    with pytest.raises(CheckError, match=rf"case_a {edge} at the kit's {slew!r} ns, .*: slew {slew!r} lies outside "
                                         r"the grid \[0.1, 0.7\]"):
        median_of(our_group(), kit)


def without_fall(group):
    group.pop("fall")
    return group


@pytest.mark.parametrize("ours, kit, message", [
    ({"case_a": our_group()}, {"case_a": kit_group(), "case_b": kit_group()},
     r"cells missing from ours: \['case_b'\]"),
    ({"case_a": our_group(), "nokit": our_group()}, {"case_a": kit_group()},
     r"cells missing from the kit: \['nokit'\]"),
    ({}, {"case_a": kit_group()}, "ours {} is not a non-empty dict"),
    ({"case_a": our_group()}, {}, "kit {} is not a non-empty dict"),
    (None, {"case_a": kit_group()}, "ours None is not a non-empty dict"),
    ({"case_a": our_group()}, None, "kit None is not a non-empty dict"),
    ({"case_a": None}, {"case_a": kit_group()}, "ours case_a: None is not a disable group"),
    ({"case_a": our_group()}, {"case_a": None}, "kit case_a: None is not a disable group"),
    ({"case_a": our_group()}, {"case_a": kit_group(related_pin="A")},
     "case_a related pin is 'TE_B' in ours, 'A' in the kit"),
    ({"case_a": our_group(related_pin=None)}, {"case_a": kit_group()},
     "case_a related pin is None in ours, 'TE_B' in the kit"),
    ({"case_a": our_group()}, {"case_a": kit_group(edges=())}, "the kit's case_a group has no rise or fall"),
    ({"case_a": without_fall(our_group())}, {"case_a": kit_group()}, "ours: case_a has no fall tables"),
], ids=["missing-ours", "missing-kit", "empty-ours", "empty-kit", "no-ours", "no-kit", "none-ours-group",
        "none-kit-group", "related-pin", "no-related-pin", "no-kit-edge", "no-fall-of-ours"])
def test_missing_cells_and_groups_fail(ours, kit, message):
    with pytest.raises(CheckError, match=message):
        disable.kit_median(ours, kit, MEDIAN_BOUND_PCT)
    with pytest.raises(CheckError, match=message):
        disable.library_median(ours, kit, MEDIAN_BOUND_PCT)


@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("change, message", [
    (lambda g: g["rise"]["delay_ns"][0].__setitem__(1, math.nan), "case_a rise delay_ns: .*nan is not a finite"),
    (lambda g: g["fall"]["delay_ns"][1].pop(), "case_a fall delay_ns: delay_ns row 1 has 2 values"),
    (lambda g: g["rise"]["delay_ns"][1].__setitem__(0, "0.09"), "case_a rise delay_ns: .*'0.09' is not a number"),
    (lambda g: g["fall"].pop("slews_ns"), "case_a fall delay_ns: slew index"),
    (lambda g: g["rise"].pop("loads_pf"), "case_a rise delay_ns: load index"),
    (lambda g: g["rise"]["transition_ns"][0].__setitem__(0, math.inf), "case_a rise transition_ns"),
], ids=["nan", "short-row", "text", "no-slews", "no-loads", "inf-transition"])
def test_garbled_tables_fail_the_median(side, change, message):
    ours, kit = our_group(), kit_group()
    change(ours if side == "ours" else kit)
    with pytest.raises(CheckError, match=f"kit median: {side}: {message}"):
        median_of(ours, kit)


def test_a_kit_delay_of_0_fails():
    kit = kit_group()
    kit["rise"]["delay_ns"][1][2] = 0.0
    with pytest.raises(CheckError, match=r"case_a rise at the kit's 0.6 ns, 0.14 pF: the kit's delay is 0"):
        median_of(our_group(), kit)


@pytest.mark.parametrize("function", [disable.kit_median, disable.library_median], ids=["kit", "library"])
@pytest.mark.parametrize("value", [0.0, -25.0, math.nan, math.inf, "25", None, True])
def test_garbled_median_bound_fails(function, value):
    with pytest.raises(CheckError, match="bound_pct"):
        function({"case_a": our_group()}, {"case_a": kit_group(EVEN_ERRORS)}, value)


# kit median on the shipped tables

@pytest.fixture(scope="module")
def shipped_buffers():
    return liberty_tables.read(os.path.expandvars(SHIPPED), [f"sg13g2_ebufn_{drive}" for drive in (2, 4, 8)],
                               "three_state_disable")


def test_the_shipped_tables_against_themselves_have_no_error(shipped_buffers):
    results, passed = disable.kit_median(shipped_buffers, shipped_buffers, MEDIAN_BOUND_PCT)
    assert passed
    assert [(r.cell, r.edges, r.entries, r.clamped) for r in results] == [
        (f"sg13g2_ebufn_{drive}", ("rise", "fall"), 98, 0) for drive in (2, 4, 8)]
    assert all(r.median_pct == pytest.approx(0.0, abs=1e-9) for r in results)


# library median: the gate, over every entry of every cell

def test_library_median_pools_every_entry_of_every_cell():
    # case_a both edges, |error| 1 3 5 8 10 12 15 20 25 30 40 50 (median 13.5, 4 clamped);
    # case_b rise only, |error| 5 10 15 20 30 40 (median 17.5, 2 clamped);
    # pooled 18: 1 3 5 5 8 10 10 12 15 | 15 20 20 25 30 30 40 40 50, median 15
    ours = {"case_a": our_group(), "case_b": our_group()}
    kit = {"case_a": kit_group(EVEN_ERRORS), "case_b": kit_group(EVEN_ERRORS, edges=("rise",))}
    found = disable.library_median(ours, kit, MEDIAN_BOUND_PCT)
    assert found == Median("library", ("rise", "fall"), 18, 6, pytest.approx(15.0, abs=1e-9), MEDIAN_BOUND_PCT, True)


def test_library_median_of_an_odd_count():
    # case_a 12 entries and case_b 15 (ODD_ERRORS): 27 |error|, the 14th of
    # 1 1 2 3 3 5 5 7 8 8 10 10 12 | 12 | 15 15 20 20 25 25 30 30 40 40 50 50 60
    ours = {"case_a": our_group(), "case_b": our_group()}
    kit = {"case_a": kit_group(EVEN_ERRORS), "case_b": kit_group(ODD_ERRORS)}
    found = disable.library_median(ours, kit, MEDIAN_BOUND_PCT)
    assert (found.entries, found.clamped) == (27, 4 + 5)
    assert found.median_pct == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("count", [12, 15], ids=["even", "odd"])
@pytest.mark.parametrize("median, passes", [(MEDIAN_BOUND_PCT - 1e-6, True), (MEDIAN_BOUND_PCT + 1e-6, False)],
                         ids=["under", "past"])
def test_library_median_just_inside_and_just_past_the_bound(count, median, passes):
    found = disable.library_median({"case_a": our_group()}, {"case_a": kit_group(with_median(count, median))},
                                   MEDIAN_BOUND_PCT)
    assert found.entries == count
    assert found.median_pct == pytest.approx(median, abs=1e-9)
    assert found.passed is passes


def test_library_median_passes_where_one_cell_misses_and_names_it_per_cell():
    # case_a |error| 1 2 3 5 7 29 31 40 50 60 70 80 (median 30), case_b and case_c 1 3 5 8 10 12 15 20 25 30 40 50
    # each; pooled 36, the 18th and 19th of 1 1 1 2 3 3 3 5 5 5 7 8 8 10 10 12 12 15 | 15 20 ... are 15 and 15
    ours = {name: our_group() for name in ("case_a", "case_b", "case_c")}
    kit = {"case_a": kit_group(with_median(12, 30.0)), "case_b": kit_group(EVEN_ERRORS),
           "case_c": kit_group(EVEN_ERRORS)}
    per_cell, every_cell = disable.kit_median(ours, kit, MEDIAN_BOUND_PCT)
    pooled = disable.library_median(ours, kit, MEDIAN_BOUND_PCT)
    assert not every_cell and [r.cell for r in per_cell if not r.passed] == ["case_a"]
    assert pooled.passed and pooled.entries == 36
    assert pooled.median_pct == pytest.approx(15.0, abs=1e-9)
