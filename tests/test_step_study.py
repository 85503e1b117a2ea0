"""Step study: rows against the reference, both limits, the cheapest passing candidate, and the study points."""

import itertools
import tomllib
from pathlib import Path

import pytest

from ubet.timing import step_study
from ubet.timing.arcs import Point, Step
from ubet.timing.step_study import Row, StudyError

ROOT = Path(__file__).resolve().parent.parent
TIMING_TOML = ROOT / "config" / "timing.toml"
ERROR_PS = 0.5
ERROR_PCT = 0.5


def row(reference_ps, value_ps, setting="candidate", edge="rise", figure="delay"):
    return Row(setting, "sg13g2_ebufn_2", "combinational", edge, "fastest", figure, reference_ps, value_ps)


# compare

def point_results(delay_ns, transition_ns):
    return {(edge, label): {"delay_ns": delay_ns[(edge, label)], "transition_ns": transition_ns[(edge, label)]}
            for edge, label in delay_ns}


KEYS = [("fall", "fastest"), ("fall", "slowest"), ("rise", "fastest"), ("rise", "slowest")]


def test_compare_gives_one_row_per_point_and_figure_in_ps():
    reference = point_results(dict(zip(KEYS, (0.1, 0.2, 0.3, -0.04))), dict(zip(KEYS, (0.05, 0.06, 0.07, 0.08))))
    results = point_results(dict(zip(KEYS, (0.1002, 0.2, 0.2997, -0.0401))), dict(zip(KEYS, (0.05, 0.06, 0.07, 0.08))))
    rows = step_study.compare(reference, results, "trap-2ps", "sg13g2_ebufn_2", "combinational")
    assert [(r.edge, r.corner_point, r.figure) for r in rows] == [
        (edge, label, figure) for edge, label in KEYS for figure in ("delay", "transition")]
    delays = {(r.edge, r.corner_point): r for r in rows if r.figure == "delay"}
    assert delays[("fall", "fastest")].error_ps == pytest.approx(0.2, rel=1e-9)
    assert delays[("fall", "fastest")].error_pct == pytest.approx(0.2, rel=1e-9)
    assert delays[("rise", "fastest")].error_ps == pytest.approx(-0.3, rel=1e-9)
    assert delays[("rise", "fastest")].error_pct == pytest.approx(-0.1, rel=1e-9)
    # a negative reference: the error is taken against its size, keeping the sign of the error
    assert delays[("rise", "slowest")].reference_ps == pytest.approx(-40.0, rel=1e-12)
    assert delays[("rise", "slowest")].error_pct == pytest.approx(-0.25, rel=1e-9)
    assert all(r.setting == "trap-2ps" for r in rows)


@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_compare_with_a_reference_of_zero_fails(figure):
    reference = point_results(dict.fromkeys(KEYS, 0.1), dict.fromkeys(KEYS, 0.1))
    reference[("rise", "slowest")][f"{figure}_ns"] = 0.0
    with pytest.raises(StudyError, match=f"rise slowest: reference {figure} is 0, no relative error"):
        step_study.compare(reference, point_results(dict.fromkeys(KEYS, 0.1), dict.fromkeys(KEYS, 0.1)),
                           "trap-2ps", "sg13g2_ebufn_2", "combinational")


def test_compare_with_other_points_fails():
    reference = point_results(dict.fromkeys(KEYS, 0.1), dict.fromkeys(KEYS, 0.1))
    results = point_results(dict.fromkeys(KEYS[:3], 0.1), dict.fromkeys(KEYS[:3], 0.1))
    with pytest.raises(StudyError, match="trap-2ps sg13g2_ebufn_2 combinational: points .* differ"):
        step_study.compare(reference, results, "trap-2ps", "sg13g2_ebufn_2", "combinational")


# within

@pytest.mark.parametrize("reference_ps, error_ps, passes", [
    # at 1000 ps the 0.5 ps limit binds: 0.049% and 0.051%
    (1000.0, 0.49, True), (1000.0, 0.51, False), (1000.0, -0.49, True), (1000.0, -0.51, False),
    # at 40 ps the 0.5% limit binds: 0.475% and 0.525%
    (40.0, 0.19, True), (40.0, 0.21, False), (40.0, -0.19, True), (40.0, -0.21, False),
    (-40.0, 0.19, True), (-40.0, -0.21, False),
])
def test_within_both_limits(reference_ps, error_ps, passes):
    assert step_study.within(row(reference_ps, reference_ps + error_ps), ERROR_PS, ERROR_PCT) is passes


# choose

CANDIDATES = [Step("cheap", "method=trap", 50.0), Step("middle", "method=gear", 10.0),
              Step("dear", "method=trap", 2.0)]
COSTS = {"cheap": 1000, "middle": 2000, "dear": 4000, "trap-0.25ps": 30000}


def candidate_rows(cheap_error_ps):
    return [row(1000.0, 1000.0 + cheap_error_ps, "cheap"), row(1000.0, 1000.0, "cheap", figure="transition"),
            row(1000.0, 1000.3, "middle"), row(40.0, 40.1, "middle", figure="transition"),
            row(1000.0, 1000.1, "dear"), row(40.0, 40.0, "dear", figure="transition")]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_choose_takes_the_cheapest_passing_candidate_in_any_order(order):
    candidates = [CANDIDATES[i] for i in order]
    for cheap_error_ps, chosen in ((0.6, "middle"), (-0.6, "middle"), (0.4, "cheap"), (-0.4, "cheap")):
        rows = candidate_rows(cheap_error_ps)
        for rows_in_order in (rows, rows[::-1]):
            name, summary = step_study.choose(rows_in_order, COSTS, candidates, ERROR_PS, ERROR_PCT)
            assert name == chosen
            assert summary["cheap"][0] is (abs(cheap_error_ps) < ERROR_PS)
            assert summary["middle"][0] and summary["dear"][0]
            assert {key: value[2] for key, value in summary.items()} == {"cheap": 1000, "middle": 2000, "dear": 4000}


@pytest.mark.parametrize("costs, chosen", [({"cheap": 3000, "middle": 2000, "dear": 1000}, "dear"),
                                           ({"cheap": 1000, "middle": 2000, "dear": 2000}, "cheap")])
def test_choose_follows_the_iterations_not_the_list(costs, chosen):
    rows = candidate_rows(0.0)
    for candidates in (CANDIDATES, CANDIDATES[::-1]):
        assert step_study.choose(rows, costs, candidates, ERROR_PS, ERROR_PCT)[0] == chosen


def test_choose_breaks_an_equal_count_by_name_in_either_order():
    costs = {"cheap": 2000, "middle": 2000, "dear": 4000}
    for candidates in (CANDIDATES, CANDIDATES[::-1]):
        assert step_study.choose(candidate_rows(0.0), costs, candidates, ERROR_PS, ERROR_PCT)[0] == "cheap"


def test_worst_row_is_the_largest_against_its_limit_in_either_order():
    # 0.45 ps at 1000 ps is 0.9 of the ps limit; 0.19 ps at 40 ps is 0.95 of the % limit
    rows = [row(1000.0, 1000.45, "cheap"), row(40.0, 40.19, "cheap", figure="transition")]
    for rows_in_order in (rows, rows[::-1]):
        _, summary = step_study.choose(rows_in_order, {"cheap": 1}, CANDIDATES[:1], ERROR_PS, ERROR_PCT)
        assert summary["cheap"][1] == rows[1]


def test_no_passing_candidate_fails():
    rows = [row(1000.0, 1000.6, name) for name in ("cheap", "middle", "dear")]
    with pytest.raises(StudyError, match="no time-step candidate is within 0.5 ps and 0.5% of the reference"):
        step_study.choose(rows, COSTS, CANDIDATES, ERROR_PS, ERROR_PCT)


def test_candidate_without_rows_or_count_fails():
    rows = [r for r in candidate_rows(0.0) if r.setting != "dear"]
    with pytest.raises(StudyError, match="candidate dear has no rows"):
        step_study.choose(rows, COSTS, CANDIDATES, ERROR_PS, ERROR_PCT)
    with pytest.raises(StudyError, match="candidate middle has no iteration count"):
        step_study.choose(candidate_rows(0.0), {"cheap": 1000, "dear": 4000}, CANDIDATES, ERROR_PS, ERROR_PCT)


# points and settings

def test_points_are_the_first_and_last_index_of_both_axes_for_both_edges():
    slews = (0.0186, 0.0966, 2.5074)
    loads = (0.002, 0.0122, 0.0468, 0.6)
    assert step_study.points(slews, loads) == {
        ("rise", "fastest"): Point("rise", 0.0186, 0.002), ("fall", "fastest"): Point("fall", 0.0186, 0.002),
        ("rise", "slowest"): Point("rise", 2.5074, 0.6), ("fall", "slowest"): Point("fall", 2.5074, 0.6),
    }


def test_steps_of_the_timing_config():
    with open(TIMING_TOML, "rb") as handle:
        config = tomllib.load(handle)
    reference, candidates = step_study.steps(config)
    assert reference == Step("trap-0.25ps", "method=trap", 0.25)
    assert Step("trap-lte-50ps", "method=trap trtol=0.15 chgtol=1e-16", 50.0) in candidates
    assert len({c.name for c in candidates}) == len(candidates) == len(config["study"]["candidate"])


def test_steps_with_a_repeated_name_fail():
    entry = {"name": "trap-2ps", "options": "method=trap", "max_step_ps": 2.0}
    config = {"study": {"reference": {**entry, "name": "trap-0.25ps"}, "candidate": [entry, entry]}}
    with pytest.raises(StudyError, match="study settings repeat a name"):
        step_study.steps(config)
