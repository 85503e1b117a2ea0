"""Table refinement with a run_points that evaluates known surfaces instead of ngspice."""

import math

import pytest

from ubet.timing import grid, tables
from ubet.timing.arcs import ArcError
from ubet.timing.tables import RefinementError

SLEWS = (0.02, 0.1, 0.5)
LOADS = (0.002, 0.02, 0.2)
ITERATIONS = 7


def bilinear(edge, slew, load):
    # corners all differ, and the fall table is not the rise table
    scale = 1.0 if edge == "rise" else 1.1
    return scale * (0.05 + 0.4 * slew + 2.0 * load + 3.0 * slew * load)


def transition(edge, slew, load):
    return (0.02 if edge == "rise" else 0.03) + 0.3 * slew + 4.0 * load + 1.0 * slew * load


def bends_along_load(edge, slew, load):
    return 0.1 + 0.2 * slew + 0.8 * math.sqrt(load)


def bends_along_slew(edge, slew, load):
    return 0.1 + 0.8 * math.sqrt(slew) + 2.0 * load


def rise_along_load_fall_along_slew(edge, slew, load):
    return bends_along_load(edge, slew, load) if edge == "rise" else bends_along_slew(edge, slew, load)


class Runs:
    """A run_points that records every call and answers from the given delay surface."""

    def __init__(self, delay, extra=0):
        self.delay = delay
        self.extra = extra
        self.calls = []

    def __call__(self, index, points):
        self.calls.append((index, list(points)))
        results = [{"delay_ns": self.delay(p.edge, p.slew, p.load), "transition_ns": transition(p.edge, p.slew, p.load),
                    "iterations": ITERATIONS} for p in points]
        return results[:len(results) + self.extra] if self.extra < 0 else results + results[:self.extra]

    @property
    def points(self):
        return [point for _, points in self.calls for point in points]


def check_tables(result, delay):
    for edge in ("rise", "fall"):
        table = result[edge]
        slews, loads = table["slews_ns"], table["loads_pf"]
        assert table["delay_ns"] == [[delay(edge, s, l) for l in loads] for s in slews]
        assert table["transition_ns"] == [[transition(edge, s, l) for l in loads] for s in slews]
        probes = {(i, j): {"delay": delay(edge, s, l), "transition": transition(edge, s, l)}
                  for i, j, s, l in grid.centres(slews, loads)}
        values = {"delay": table["delay_ns"], "transition": table["transition_ns"]}
        assert grid.misses(slews, loads, values, probes) == []


def check_no_point_twice(runs, refinement):
    keys = [tables.key(point) for point in runs.points]
    assert len(keys) == len(set(keys))
    assert [index for index, _ in runs.calls] == list(range(len(runs.calls)))
    assert refinement.runs == len(runs.calls)
    assert refinement.points == len(keys)
    assert refinement.iterations == ITERATIONS * len(keys)


def test_bilinear_table_converges_in_one_pass_without_a_split():
    runs = Runs(bilinear)
    result, refinement = tables.characterise("bilinear", SLEWS, LOADS, runs)
    assert (refinement.passes, refinement.runs) == (1, 1)
    # 9 grid points and 4 centres per edge
    assert refinement.points == 26
    assert refinement.splits == {} and refinement.misses == {}
    for edge in ("rise", "fall"):
        assert (result[edge]["slews_ns"], result[edge]["loads_pf"]) == (list(SLEWS), list(LOADS))
    check_tables(result, bilinear)
    check_no_point_twice(runs, refinement)


@pytest.mark.parametrize("delay, rise_axis, fall_axis", [
    (bends_along_load, "load", "load"),
    (bends_along_slew, "slew", "slew"),
    (rise_along_load_fall_along_slew, "load", "slew"),
], ids=["load", "slew", "rise-load-fall-slew"])
def test_table_that_bends_along_one_axis_splits_only_that_axis(delay, rise_axis, fall_axis):
    runs = Runs(delay)
    result, refinement = tables.characterise("bends", SLEWS, LOADS, runs)
    assert refinement.passes > 1
    for edge, axis in (("rise", rise_axis), ("fall", fall_axis)):
        other = "slew" if axis == "load" else "load"
        assert refinement.splits[edge][axis] > 0
        assert refinement.splits[edge][other] == 0
        kept = result[edge]["slews_ns"] if other == "slew" else result[edge]["loads_pf"]
        grown = result[edge]["loads_pf"] if axis == "load" else result[edge]["slews_ns"]
        assert kept == list(SLEWS if other == "slew" else LOADS)
        assert len(grown) == 3 + refinement.splits[edge][axis]
    check_tables(result, delay)
    check_no_point_twice(runs, refinement)

    # edge midpoints (the odd calls) become grid points of the next pass, which must not run them again
    midpoints = {tables.key(point) for index, points in runs.calls if index % 2 for point in points}
    final = {(edge, round(s, 12), round(l, 12)) for edge in ("rise", "fall")
             for s in result[edge]["slews_ns"] for l in result[edge]["loads_pf"]}
    assert midpoints & final


@pytest.mark.parametrize("extra", [-1, -26, 1], ids=["one-short", "none", "one-over"])
def test_run_points_with_the_wrong_result_count_fails(extra):
    with pytest.raises(ArcError, match=f"count: {26 + extra} results for 26 points"):
        tables.characterise("count", SLEWS, LOADS, Runs(bilinear, extra=extra))


def test_table_with_a_step_stops_after_the_last_pass():
    # the load interval around 0.0123 pF halves every pass and its centre always misses by 100 ps
    runs = Runs(lambda edge, slew, load: 0.3 + (0.2 if load > 0.0123 else 0.0))
    with pytest.raises(RefinementError, match=f"step: centre probes still miss after {tables.MAXIMUM_PASSES} "
                                              "refinement passes, worst delay"):
        tables.characterise("step", SLEWS, LOADS, runs)
    # a grid run and a midpoint run per pass, and the grid run of the last pass
    assert len(runs.calls) == 2 * tables.MAXIMUM_PASSES + 1


def test_table_that_splits_past_the_point_limit_fails():
    runs = Runs(lambda edge, slew, load: 0.5 + 0.3 * abs(math.sin(1e4 * load)))
    with pytest.raises(RefinementError, match=f"more than the limit of {grid.MAXIMUM_POINTS}; worst centre miss"):
        tables.characterise("wave", SLEWS, LOADS, runs)
    assert len(runs.calls) <= 2 * tables.MAXIMUM_PASSES + 1


# probes at the slew quarters

def kinked_off_centre(edge, slew, load):
    """Flat at 20 ps until 0.035 ns, then rising 0.11 ns per ns; on (0.02, 0.1), where the tolerance is 1 ps, the
    centre 0.06 lies 0.825 ps under the chord and the quarter 0.04 lies 1.2375 ps under it. Split once at 0.06, the
    kink lies within 0.825 ps of the chord everywhere."""
    return 0.02 + 0.11 * max(0.0, slew - 0.035) + 0.001 * load


@pytest.mark.parametrize("fraction, where", [(0.25, 0.04), (0.75, 0.08), (0.5, 0.06)])
def test_centres_at_a_slew_fraction(fraction, where):
    found = grid.centres((0.02, 0.1, 0.5), (0.002, 0.02), fraction)
    assert [(i, j) for i, j, _, _ in found] == [(0, 0), (1, 0)]
    assert found[0][2] == pytest.approx(where)
    assert found[1][2] == pytest.approx(0.1 + fraction * 0.4)
    assert all(load == pytest.approx(0.011) for _, _, _, load in found)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.25, math.nan, "0.25", None])
def test_a_slew_fraction_outside_the_interval_fails(fraction):
    with pytest.raises(grid.GridError, match="slew fraction"):
        grid.centres(SLEWS, LOADS, fraction)


def test_misses_read_the_probes_at_their_slew_fraction():
    # delay 0.1 + 0.5 slew on (0.02, 0.1): a probe 0.004 ns over the line at the quarter misses there only
    slews, loads = (0.02, 0.1), (0.002, 0.02)
    values = {"delay": [[0.11, 0.11], [0.15, 0.15]]}
    line = {(0, 0): {"delay": 0.1 + 0.5 * 0.04}}
    assert grid.misses(slews, loads, values, line, 0.25) == []
    over = {(0, 0): {"delay": 0.1 + 0.5 * 0.04 + 0.004}}
    found = grid.misses(slews, loads, values, over, 0.25)
    assert [(m.i, m.j, m.name) for m in found] == [(0, 0, "delay")]
    assert found[0].interpolated == pytest.approx(0.12) and found[0].error == pytest.approx(0.004)
    assert grid.misses(slews, loads, values, over, 0.75)[0].interpolated == pytest.approx(0.14)


def test_a_bend_off_the_centre_is_split_only_with_the_quarter_probes():
    centred, _ = tables.characterise("off centre", SLEWS, LOADS, Runs(kinked_off_centre))
    assert centred["rise"]["slews_ns"] == list(SLEWS)

    runs = Runs(kinked_off_centre)
    quartered, refinement = tables.characterise("off centre", SLEWS, LOADS, runs, slew_quarters=True)
    for edge in ("rise", "fall"):
        assert quartered[edge]["slews_ns"] == pytest.approx([0.02, 0.06, 0.1, 0.5])
        assert quartered[edge]["loads_pf"] == list(LOADS)
        assert refinement.splits[edge] == {"slew": 1, "load": 0}
    assert refinement.passes == 2
    check_no_point_twice(runs, refinement)
    for edge in ("rise", "fall"):
        table = quartered[edge]
        slews, loads = table["slews_ns"], table["loads_pf"]
        for fraction in (0.25, 0.5, 0.75):
            probes = {(i, j): {"delay": kinked_off_centre(edge, s, l)}
                      for i, j, s, l in grid.centres(slews, loads, fraction)}
            assert grid.misses(slews, loads, {"delay": table["delay_ns"]}, probes, fraction) == []


def test_quarter_probes_add_points_but_no_split_on_a_bilinear_table():
    runs = Runs(bilinear)
    result, refinement = tables.characterise("bilinear", SLEWS, LOADS, runs, slew_quarters=True)
    assert result["rise"]["slews_ns"] == list(SLEWS) and refinement.passes == 1
    assert refinement.points == 2 * (9 + 4 + 2 * 4)
