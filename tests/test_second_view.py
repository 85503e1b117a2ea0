"""Second view of disable time: crossings by hand, point files and the check; runs with ngspice."""

import copy
import dataclasses
import json
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ubet import kit, ngspice
from ubet.timing import disable, liberty_tables, library, second_view, step_study
from ubet.timing.arcs import Point, Step, Thresholds
from ubet.timing.disable import Transistor, Waves
from ubet.timing.second_view import SecondViewError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "second_view"
TIMING_TOML = ROOT / "config" / "timing.toml"
SAMPLE = ROOT / "lib" / "ubet_tt_sample.lib"
VDD = 1.2
NS = 1e-9
TRISTATE = ("sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8", "sg13g2_einvn_2", "sg13g2_einvn_4",
            "sg13g2_einvn_8")

with open(TIMING_TOML, "rb") as handle:
    CONFIG = tomllib.load(handle)
LIMITS = second_view.settings(CONFIG)
BENCH = second_view.bench_of(disable.Bench(**CONFIG["disable"]), LIMITS["settle_ns"])
BOUND_PS = LIMITS["crossing_bound_ps"]
# a fault must move the moment by at least this many times the check's bound
SEVERAL = 3

# every threshold at 50%, slews 20-80%, no derate
HALF = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)

# made-up transistors with W/L of 10 and 20: threshold currents 1 and 2 uA
XA = Transistor("XA", "nmos", 1.3e-6, 130e-9)
XB = Transistor("XB", "nmos", 2.6e-6, 130e-9)


# crossings on hand-made waves

TIME = np.arange(0, 571) * 7e-12
EDGE_START = 1.0 * NS


def wave(*pairs):
    """Samples at TIME, 7 ps apart, of the piecewise-linear wave through (ns, value) pairs, flat past the ends."""
    return np.interp(TIME, [t * NS for t, _ in pairs], [v for _, v in pairs])


# EARLY falls 20 uA/ns from 10 uA at 1.0 ns: 2 uA at 1.40 ns, 1 uA at 1.45 ns.
# LATE falls 20 uA/ns from 20 uA at 1.2 ns: 2 uA at 2.10 ns, 1 uA at 2.15 ns.
EARLY = wave((1.0, 10e-6), (1.5, 0.0))
LATE = wave((1.2, 20e-6), (2.2, 0.0))
SLOPE = -20e-6 / NS


def stimulus_of(stack, edge="rise", start=EDGE_START):
    rail = VDD if edge == "rise" else 0.0
    return disable.Stimulus(Point(edge, 0.1, 0.01), start, 4.0 * NS, rail, VDD - rail, stack, {})


def waves_of(*currents):
    return Waves(TIME, np.zeros(TIME.size), np.zeros(TIME.size), tuple(currents))


def test_threshold_currents_of_the_made_up_transistors():
    assert (XA.threshold_current, XB.threshold_current) == (pytest.approx(1e-6, rel=1e-12),
                                                            pytest.approx(2e-6, rel=1e-12))


@pytest.mark.parametrize("stack, currents, times, last", [
    ((XA, XB), (EARLY, LATE), {"XA": 1.45, "XB": 2.10}, "XB"),
    ((XA, XB), (LATE, EARLY), {"XA": 2.15, "XB": 1.40}, "XA"),
    ((XB, XA), (EARLY, LATE), {"XB": 1.40, "XA": 2.15}, "XA"),
    ((XB, XA), (LATE, EARLY), {"XB": 2.10, "XA": 1.45}, "XB"),
], ids=["a-b-last-b", "a-b-last-a", "b-a-last-a", "b-a-last-b"])
def test_crossings_by_hand_in_both_stack_orders(stack, currents, times, last):
    found = second_view.crossings(waves_of(*currents), stimulus_of(stack))
    assert list(found.times) == [t.name for t in stack]
    assert found.times == {name: pytest.approx(value * NS, abs=1e-16) for name, value in times.items()}
    assert found.slopes == {name: pytest.approx(SLOPE, rel=1e-9) for name in times}
    assert (found.transistor, found.last) == (last, pytest.approx(times[last] * NS, abs=1e-16))


@pytest.mark.parametrize("stack, currents, first", [((XA, XB), (EARLY, 2 * EARLY), "XA"),
                                                    ((XB, XA), (2 * EARLY, EARLY), "XB")], ids=["a-b", "b-a"])
def test_a_tie_goes_to_the_transistor_nearer_the_output(stack, currents, first):
    # both fall below their own threshold current at 1.45 ns
    found = second_view.crossings(waves_of(*currents), stimulus_of(stack))
    assert found.times["XA"] == pytest.approx(found.times["XB"], abs=1e-18)
    assert found.transistor == first


def test_a_dip_before_the_edge_starts_is_not_the_crossing():
    dip = wave((0.4, 10e-6), (0.5, 0.0), (0.6, 10e-6), (1.0, 10e-6), (1.5, 0.0))
    found = second_view.crossings(waves_of(dip, LATE), stimulus_of((XA, XB)))
    assert found.times["XA"] == pytest.approx(1.45 * NS, abs=1e-16)


@pytest.mark.parametrize("floor, crosses", [(0.999e-6, True), (1.001e-6, False)], ids=["just-under", "just-over"])
def test_a_current_that_stays_just_over_its_threshold_fails(floor, crosses):
    # the fall ends on a sample, at 1.498 ns
    current = wave((1.0, 10e-6), (1.498, floor))
    if crosses:
        found = second_view.crossings(waves_of(current, EARLY), stimulus_of((XA, XB)))
        # 9 uA of 9.001 uA down the 0.498 ns fall
        assert found.times["XA"] == pytest.approx((1.0 + 0.498 * 9.0 / 9.001) * NS, abs=1e-16)
        return
    # at 1.0 ns the current is read between the samples at 0.994 ns (10 uA) and 1.001 ns (10 uA less 0.018074 uA),
    # 6/7 of the way: 9.9845 uA
    message = ("nokit_ebufn_2: output rise to Z, slew 0.1 ns, load 0.01 pF: XA never falls below its threshold "
               "current 1.0000e-06 A inside the run, which ends at 3.9900e-09 s; it carries 9.9845e-06 A as the edge "
               "starts at 1.0000e-09 s and at least 1.0010e-06 A after")
    with pytest.raises(SecondViewError, match=re.escape(message)):
        second_view.crossings(waves_of(current, EARLY), stimulus_of((XA, XB)), "nokit_ebufn_2")


@pytest.mark.parametrize("stack, currents, failing", [((XA, XB), (EARLY, 0.5 * LATE + 2.5e-6), "XB"),
                                                      ((XB, XA), (LATE, EARLY + 1.2e-6), "XA")],
                         ids=["second", "first"])
def test_a_transistor_that_never_crosses_fails_whatever_its_place(stack, currents, failing):
    with pytest.raises(SecondViewError, match=rf"load 0\.01 pF: {failing} never falls below its threshold current"):
        second_view.crossings(waves_of(*currents), stimulus_of(stack))


def test_a_current_that_crosses_only_before_the_edge_fails():
    # XA crosses 1 uA at 2.15 ns, after the edge starts at 1.8 ns; XB crossed 2 uA at 1.40 ns
    message = ("XB never falls below its threshold current 2.0000e-06 A inside the run, which ends at 3.9900e-09 s; "
               "it carries 0.0000e+00 A as the edge starts at 1.8000e-09 s and at least 0.0000e+00 A after")
    with pytest.raises(SecondViewError, match=re.escape(message)):
        second_view.crossings(waves_of(LATE, EARLY), stimulus_of((XA, XB), start=1.8 * NS))


@pytest.mark.parametrize("currents, message", [
    ((EARLY,), "1 currents for the 2 transistors of the stack"),
    ((EARLY, LATE, LATE), "3 currents for the 2 transistors of the stack"),
    ((EARLY, np.where(TIME > 1.6 * NS, math.nan, LATE)), "XB current: voltage sample 229 is not finite"),
    ((EARLY, LATE[:-1]), "XB current: 571 time samples but 570 voltage samples"),
], ids=["missing", "extra", "nan", "short"])
def test_garbled_currents_fail(currents, message):
    with pytest.raises(SecondViewError, match=re.escape(message)):
        second_view.crossings(waves_of(*currents), stimulus_of((XA, XB)))


def test_a_time_that_goes_back_fails():
    time = TIME.copy()
    time[300] = time[299]
    waves = Waves(time, np.zeros(TIME.size), np.zeros(TIME.size), (EARLY, LATE))
    with pytest.raises(SecondViewError, match="XA current: time is not strictly increasing"):
        second_view.crossings(waves, stimulus_of((XA, XB)))


# one point from its wrdata file

@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


def kit_build(real_kit):
    return SimpleNamespace(kit=real_kit, corner=kit.load_corners(TIMING_TOML, ["tt"])[0])


@pytest.fixture(scope="module")
def ebufn_2(real_kit):
    return library.disable_group(kit_build(real_kit), "sg13g2_ebufn_2", BENCH)


def fall_case(group, start=0.1 * NS):
    return disable.Stimulus(Point("fall", 0.2, 0.01), start, 0.6 * NS, 0.0, VDD, group.stacks["fall"], {})


def test_point_file_by_hand(ebufn_2):
    # TE_B crosses 0.6 V at 0.2 ns. |ids| of XP2 falls from 40 uA at 0.1 ns to 0 at 0.3 ns, of XP3 from 40 uA at
    # 0.1 ns to 0 at 0.5 ns; each crosses its threshold current of 2.24 / 0.13 x 1e-7 A = 1.7231 uA at
    # 0.3 - 0.2 x 1.7231 / 40 = 0.29138 ns and 0.5 - 0.4 x 1.7231 / 40 = 0.48277 ns. Currents of either sign.
    result = second_view.point_result(CASES / "point_fall.txt", ebufn_2, fall_case(ebufn_2), HALF, VDD)
    threshold = 2.24 / 0.13 * 1e-7
    assert result["enable_ns"] == pytest.approx(0.2, abs=1e-12)
    assert result["crossings_ns"] == {"XP3": pytest.approx(0.3 - 0.4 * threshold / 40e-6, abs=1e-12),
                                      "XP2": pytest.approx(0.1 - 0.2 * threshold / 40e-6, abs=1e-12)}
    assert (result["transistor"], result["moment_ns"]) == ("XP3", pytest.approx(0.2827692308, abs=1e-9))
    assert result["slopes_a_per_ns"] == {"XP3": pytest.approx(-1e-4, rel=1e-9), "XP2": pytest.approx(-2e-4, rel=1e-9)}
    assert result["threshold_a"] == {"XP3": pytest.approx(threshold, rel=1e-12),
                                     "XP2": pytest.approx(threshold, rel=1e-12)}
    assert (result["edge"], result["slew_ns"], result["load_pf"]) == ("fall", 0.2, 0.01)


def test_the_pre_edge_current_check_holds_in_the_second_view(ebufn_2):
    # at 0.29 ns XP2 carries 40 uA x 0.01 / 0.2 = 2 uA, 1.16 times its threshold current
    with pytest.raises(disable.DisableError, match=r"sg13g2_ebufn_2 output fall to Z, slew 0\.2 ns, load 0\.01 pF: "
                                                   r"XP2 carries 2\.000e-06 A before the edge, 1\.16 times"):
        second_view.point_result(CASES / "point_fall.txt", ebufn_2, fall_case(ebufn_2, 0.29 * NS), HALF, VDD)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", r"garbled\.txt:4: '-2\.000000000000e-05x' is not a number"),
    ("short_row.txt", r"short_row\.txt:5: 6 fields, expected 7"),
    ("missing.txt", r"missing\.txt: sweep file missing"),
])
def test_a_garbled_or_missing_point_file_fails(ebufn_2, name, message):
    with pytest.raises(ngspice.RunError, match=message):
        second_view.point_result(CASES / name, ebufn_2, fall_case(ebufn_2), HALF, VDD)


def test_a_point_file_of_another_cell_fails(real_kit):
    einvn = library.disable_group(kit_build(real_kit), "sg13g2_einvn_2", BENCH)
    with pytest.raises(ngspice.RunError, match="point_fall.txt:1: columns"):
        second_view.point_result(CASES / "point_fall.txt", einvn, fall_case(einvn), HALF, VDD)


# table points, the checked point, gaps

TABLE = {"slews_ns": [0.05, 0.3], "loads_pf": [0.005, 0.05, 0.2],
         "delay_ns": [[0.101, 0.102, 0.103], [0.111, 0.112, 0.113]]}
FALL_TABLE = {"slews_ns": [0.05, 0.2, 0.6], "loads_pf": [0.01, 0.1],
              "delay_ns": [[0.041, 0.042], [0.051, 0.052], [0.061, 0.062]]}


@pytest.mark.parametrize("slews, loads, point", [
    ([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7], [1, 2, 3, 4, 5, 6, 7, 8], (0.4, 5)),
    ([0.1, 0.2], [1, 2, 3], (0.2, 2)),
    ([0.1, 0.2, 0.3], [1, 2], (0.2, 2)),
], ids=["7x8", "2x3", "3x2"])
def test_checked_point_is_the_middle_entry(slews, loads, point):
    tables = {"rise": {"slews_ns": slews, "loads_pf": loads}, "fall": {"slews_ns": loads, "loads_pf": slews}}
    assert second_view.checked_point(tables, "rise") == Point("rise", *point)


def test_table_points_run_over_every_entry():
    assert second_view.table_points(FALL_TABLE, "fall") == [Point("fall", s, l) for s in (0.05, 0.2, 0.6)
                                                            for l in (0.01, 0.1)]


@pytest.mark.parametrize("slew, load, delay", [(0.05, 0.005, 0.101), (0.3, 0.005, 0.111), (0.05, 0.2, 0.103),
                                               (0.3, 0.2, 0.113), (0.3, 0.05, 0.112)])
def test_liberty_delay_at_an_entry(slew, load, delay):
    assert second_view.liberty_delay(TABLE, slew, load) == delay


@pytest.mark.parametrize("slew, load", [(0.3000001, 0.05), (0.3, 0.0500001), (0.1, 0.1)])
def test_liberty_delay_off_the_index_fails(slew, load):
    with pytest.raises(SecondViewError, match="is no entry of the table"):
        second_view.liberty_delay(TABLE, slew, load)


def result_at(point, moment, transistor="XN2"):
    return {"edge": point.edge, "slew_ns": point.slew, "load_pf": point.load, "moment_ns": moment,
            "transistor": transistor}


def all_results():
    """A moment that differs at every entry: 1 ns plus the Liberty delay plus a code of the entry."""
    tables = {"rise": TABLE, "fall": FALL_TABLE}
    found = []
    for edge, table in tables.items():
        for point in second_view.table_points(table, edge):
            code = 0.001 * (table["slews_ns"].index(point.slew) * 10 + table["loads_pf"].index(point.load))
            found.append(result_at(point, 1.0 + second_view.liberty_delay(table, point.slew, point.load) + code))
    return tables, found


def test_gap_rows_by_hand():
    tables, found = all_results()
    rows = second_view.gap_rows("nokit_ebufn_2", tables, list(reversed(found)))
    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in rows] == [
        (p.edge, p.slew, p.load) for edge in ("rise", "fall") for p in second_view.table_points(tables[edge], edge)]
    by_key = {(r["edge"], r["slew_ns"], r["load_pf"]): r for r in rows}
    assert by_key[("rise", 0.3, 0.2)]["liberty_ns"] == 0.113
    assert by_key[("rise", 0.3, 0.2)]["gap_ns"] == pytest.approx(1.012, abs=1e-12)
    assert by_key[("fall", 0.6, 0.01)]["gap_ns"] == pytest.approx(1.020, abs=1e-12)
    assert by_key[("fall", 0.05, 0.1)]["gap_ns"] == pytest.approx(1.001, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop(3), "no result at output rise to Z, slew 0.3 ns, load 0.005 pF"),
    (lambda found: found.append(dict(found[0])), "two results at ('rise', 0.05, 0.005)"),
    (lambda found: found.append(result_at(Point("fall", 0.6, 0.2), 1.0)), "results at [('fall', 0.6, 0.2)] are no "
                                                                          "table entry"),
], ids=["missing", "twice", "off-table"])
def test_gap_rows_need_one_result_per_entry(change, message):
    tables, found = all_results()
    change(found)
    with pytest.raises(SecondViewError, match=re.escape(f"nokit_ebufn_2: {message}")):
        second_view.gap_rows("nokit_ebufn_2", tables, found)


# compare, settings and the check's step

def check_result(moment, crossings=None):
    return {"edge": "rise", "slew_ns": 0.3, "load_pf": 0.05, "moment_ns": moment, "transistor": "XN2",
            "crossings_ns": crossings or {"XN2": moment, "XN3": 0.05}, "slopes_a_per_ns": {"XN2": -1e-4},
            "threshold_a": {"XN2": 1e-6}}


@pytest.mark.parametrize("first, second, passed", [
    (0.2, 0.2005, True), (0.2005, 0.2, True), (0.2, 0.2005001, False), (0.2005001, 0.2, False),
], ids=["later-at", "earlier-at", "later-past", "earlier-past"])
def test_compare_at_and_just_past_the_bound_in_both_senses(first, second, passed):
    row = second_view.compare("nokit_ebufn_2", check_result(first), check_result(second), 0.5 + 1e-9)
    assert row["difference_ps"] == pytest.approx(1e3 * (second - first), abs=1e-9)
    assert row["passed"] is passed


def test_compare_keeps_every_transistor_and_judges_the_moment():
    # XN3 moves by 2 ps, which is not a reported figure
    row = second_view.compare("nokit_ebufn_2", check_result(0.2, {"XN2": 0.2, "XN3": 0.05}),
                              check_result(0.2001, {"XN2": 0.2001, "XN3": 0.052}), 0.5)
    assert row["crossing_differences_ps"] == {"XN2": pytest.approx(0.1, abs=1e-9), "XN3": pytest.approx(2.0, abs=1e-9)}
    assert row["passed"] is True


@pytest.mark.parametrize("second, message", [
    ({**check_result(0.2), "slew_ns": 0.31}, "the check compares two different points"),
    (check_result(0.2, {"XN2": 0.2, "XP3": 0.05}), "the check's transistors ['XN2', 'XP3'] are not ['XN2', 'XN3']"),
], ids=["point", "transistors"])
def test_compare_of_mismatched_results_fails(second, message):
    with pytest.raises(SecondViewError, match=re.escape(message)):
        second_view.compare("nokit_ebufn_2", check_result(0.2), second, 0.5)


def test_settings_of_the_configuration():
    assert LIMITS == {"crossing_bound_ps": 0.5, "check_max_step_divisor": 20.0, "settle_ns": 2.0}


def test_dense_step_divides_the_maximum_step_and_keeps_the_options():
    step = second_view.dense_step(Step("trap-lte-50ps", "method=trap trtol=0.15 chgtol=1e-16", 50.0), 20.0)
    assert step == Step("trap-lte-50ps-over-20", "method=trap trtol=0.15 chgtol=1e-16", 2.5)


@pytest.mark.parametrize("divisor", [1, 1.0, 0.5, True, "20"])
def test_a_dense_step_that_is_not_denser_fails(divisor):
    with pytest.raises(SecondViewError, match="is not a number above 1"):
        second_view.dense_step(Step("case", "method=trap", 50.0), divisor)


def test_the_bench_keeps_the_circuit_and_runs_longer():
    disable_bench = disable.Bench(**CONFIG["disable"])
    assert dataclasses.replace(BENCH, settle_ns=disable_bench.settle_ns) == disable_bench
    assert BENCH.settle_ns == 2.0 > disable_bench.settle_ns


# runs with ngspice

@pytest.fixture(scope="module")
def build(real_kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_view")
    found = library.Build(real_kit, kit.load_corners(TIMING_TOML, ["tt"])[0], CONFIG, folder, 1)
    found.write_inputs(list(TRISTATE))
    return found


@pytest.fixture(scope="module")
def step():
    _, candidates = step_study.steps(CONFIG)
    return next(candidate for candidate in candidates if candidate.name == "trap-lte-50ps")


def run(build, group, points, step, folder):
    header_file, netlist = build.netlist(group.cell.name)
    return second_view.run(folder, group, points, step, build.corner, build.thresholds, header_file, netlist,
                           build.kit.spiceinit_path)


# the first point crossed 2 ps after the end of a disable bench run at tt
EBUFN_2_POINTS = [Point("rise", 0.0186, 0.0244), Point("fall", 0.3294, 0.1296)]


@pytest.fixture(scope="module")
def ebufn_2_runs(build, step, tmp_path_factory):
    group = library.disable_group(build, "sg13g2_ebufn_2", BENCH)
    folder = tmp_path_factory.mktemp("ebufn_2")
    dense = second_view.dense_step(step, LIMITS["check_max_step_divisor"])
    return (group, folder, run(build, group, EBUFN_2_POINTS, step, folder / "step"),
            run(build, group, EBUFN_2_POINTS, dense, folder / "dense"))


def test_real_run_gives_the_moment_of_the_output_transistor(build, ebufn_2_runs):
    group, folder, results, _ = ebufn_2_runs
    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in results] == [(p.edge, p.slew, p.load)
                                                                         for p in EBUFN_2_POINTS]
    for result, (output, inner) in zip(results, [("XN2", "XN3"), ("XP3", "XP2")]):
        # the inner transistor's gate follows TE_B through one inverter and turns off first; the output transistor
        # conducts on while it charges the node between the two
        assert result["transistor"] == output, result
        assert result["crossings_ns"][inner] < result["crossings_ns"][output] == result["moment_ns"]
        assert 0.0 < result["moment_ns"] < LIMITS["settle_ns"], result
        assert all(slope < 0 for slope in result["slopes_a_per_ns"].values()), result
        assert result["iterations"] > 0
        half_ramp = build.thresholds.ramp(result["slew_ns"], True) / 2
        assert result["enable_ns"] == pytest.approx(BENCH.start_ns + half_ramp, abs=1e-6)
    assert not list((folder / "step").glob("point*.txt"))


def test_the_second_way_agrees_within_the_bound(ebufn_2_runs):
    _, _, results, dense = ebufn_2_runs
    for first, second in zip(results, dense):
        row = second_view.compare("sg13g2_ebufn_2", first, second, BOUND_PS)
        assert row["passed"], row
        assert row["check_transistor"] == row["transistor"]


def test_the_disable_bench_window_ends_before_the_output_transistor_crosses(build, step, tmp_path):
    group = library.disable_group(build, "sg13g2_ebufn_2", disable.Bench(**CONFIG["disable"]))
    with pytest.raises(SecondViewError, match=r"sg13g2_ebufn_2: output rise to Z, slew 0\.0186 ns, load 0\.0244 pF: "
                                              r"XN2 never falls below its threshold current 1\.1385e-06 A"):
        run(build, group, EBUFN_2_POINTS[:1], step, tmp_path / "run")


# faults at the checked points of the library sample

# The middle slew and load entries of each disable table of the tt library written by the local build of commit
# 3131575, the first with the disable tables probed at the slew quarters; the sample holds sg13g2_ebufn_2 of it.
CHECKED_POINTS = {
    "sg13g2_ebufn_2": [Point("rise", 0.4851, 0.1296), Point("fall", 0.174, 0.1296)],
    "sg13g2_ebufn_4": [Point("rise", 0.3294, 0.2592), Point("fall", 0.174, 0.2592)],
    "sg13g2_ebufn_8": [Point("rise", 0.3294, 0.5184), Point("fall", 0.0966, 0.5184)],
    "sg13g2_einvn_2": [Point("rise", 0.3294, 0.1296), Point("fall", 0.174, 0.1296)],
    "sg13g2_einvn_4": [Point("rise", 0.3294, 0.2592), Point("fall", 0.0966, 0.2592)],
    "sg13g2_einvn_8": [Point("rise", 0.3294, 0.5184), Point("fall", 0.1353, 0.5184)],
}


def sample_tables():
    return liberty_tables.read(SAMPLE, ["sg13g2_ebufn_2"], "three_state_disable")


@pytest.fixture(scope="module")
def checked(build, step, tmp_path_factory):
    """Per cell, each checked point's stimulus, waves and result by the build's step, the waves kept."""
    found = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(second_view, "discard_waveforms", lambda folder, count: None)
        for name in TRISTATE:
            group = library.disable_group(build, name, BENCH)
            points = CHECKED_POINTS[name]
            folder = tmp_path_factory.mktemp(name)
            results = run(build, group, points, step, folder)
            found[name] = []
            for index, (point, result) in enumerate(zip(points, results)):
                stimulus = group.stimulus(point, build.thresholds, VDD)
                waves = disable.read_point(folder / f"point{index}.txt", group, stimulus)
                found[name].append((group, stimulus, waves, result))
    return found


def faulted(stimulus, thresholds):
    """A copy of the stimulus whose stack transistors take the given threshold currents, through their widths."""
    stack = tuple(dataclasses.replace(t, width=current / 1e-7 * t.length) for t, current in zip(stimulus.stack,
                                                                                                    thresholds))
    return dataclasses.replace(stimulus, stack=stack)


def moves(entry, thresholds):
    """The moment's move (ps) by the run's own slope at the crossing, and by the crossing taken again."""
    _, stimulus, waves, result = entry
    last = result["transistor"]
    index = [t.name for t in stimulus.stack].index(last)
    change = thresholds[index] - stimulus.stack[index].threshold_current
    estimate = 1e3 * change / result["slopes_a_per_ns"][last]
    base = second_view.crossings(waves, stimulus).last
    taken = 1e12 * (second_view.crossings(waves, faulted(stimulus, thresholds)).last - base)
    return estimate, taken


def test_the_checked_points_are_the_middle_entries_of_the_sample():
    tables = sample_tables()
    assert [second_view.checked_point(tables["sg13g2_ebufn_2"], edge) for edge in ("rise", "fall")] == (
        CHECKED_POINTS["sg13g2_ebufn_2"])


# Listed miss: at the sg13g2_ebufn_8 fall point (0.0966 ns, 518.4 fF) the current bends past its threshold, so
# the move estimated by the slope at the crossing is 1.29 ps (half the threshold) and 0.88 ps (the other edge's
# transistor), under three bounds, while the crossing taken again moves 59.75 ps and 3.01 ps.
SLOPE_ESTIMATE_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the slope estimate at the sg13g2_ebufn_8 "
                                                            "fall point is under three bounds")


@pytest.mark.parametrize("factor, name", [
    pytest.param(factor, name, id=f"{label}-{name}",
                 marks=SLOPE_ESTIMATE_MISS if (label, name) == ("half", "sg13g2_ebufn_8") else ())
    for factor, label in ((2.0, "double"), (0.5, "half")) for name in TRISTATE])
def test_a_factor_of_two_in_the_threshold_current_moves_the_moment_several_bounds(checked, name, factor):
    for entry in checked[name]:
        stimulus = entry[1]
        estimate, taken = moves(entry, [factor * t.threshold_current for t in stimulus.stack])
        # a higher threshold is crossed earlier, a lower one later
        assert math.copysign(1, estimate) == math.copysign(1, taken) == (-1 if factor > 1 else 1)
        assert abs(estimate) >= SEVERAL * BOUND_PS and abs(taken) >= SEVERAL * BOUND_PS, (
            stimulus.point, estimate, taken)


@pytest.mark.parametrize("name", [pytest.param(name, marks=SLOPE_ESTIMATE_MISS) if name == "sg13g2_ebufn_8" else name
                                  for name in TRISTATE])
def test_the_other_edges_transistor_moves_the_moment_several_bounds(checked, name):
    # the rise edge judged by the pMOS output transistor's threshold current, the fall edge by the nMOS one's
    for entry in checked[name]:
        group, stimulus = entry[0], entry[1]
        other = group.stacks["fall" if stimulus.point.edge == "rise" else "rise"][0]
        estimate, taken = moves(entry, [other.threshold_current] * len(stimulus.stack))
        assert abs(estimate) >= SEVERAL * BOUND_PS and abs(taken) >= SEVERAL * BOUND_PS, (
            stimulus.point, estimate, taken)


SAME_SIZE = ("both transistors of each output stack are drawn at the same W and L in every kit tri-state cell "
             "(1.48/0.13 um nMOS, 2.24/0.13 um pMOS in the _2 cells), so their threshold currents are equal and "
             "swapping them moves the moment by 0.000 ps at both checked points, under 3 x 0.5 ps")


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                                             reason=SAME_SIZE))
                                  for name in TRISTATE])
def test_a_swap_within_the_stack_moves_the_moment_several_bounds(checked, name):
    for entry in checked[name]:
        stimulus = entry[1]
        swapped = [t.threshold_current for t in reversed(stimulus.stack)]
        estimate, taken = moves(entry, swapped)
        assert abs(estimate) >= SEVERAL * BOUND_PS and abs(taken) >= SEVERAL * BOUND_PS, (
            stimulus.point, estimate, taken)


# measure on a small library

def write_summary(build, **entries):
    build.results.mkdir(parents=True, exist_ok=True)
    summary = {"run": "case run", "disable": {"convention": {"name": "case", "kind": "output", "fraction": 0.1,
                                                          "load": "fixed", "current_margin": 2.5,
                                                          "describe": "case convention"}}}
    summary.update(entries)
    (build.results / "summary.json").write_text(json.dumps(summary))


@pytest.fixture(scope="module")
def measured(build, step):
    write_summary(build)
    return second_view.measure(build, ["sg13g2_ebufn_2"], step, CASES / "small.lib", 1)


def test_measure_of_the_small_library(build, measured, step):
    data = json.loads(json.dumps(measured))
    assert (data["corner"], data["run"], data["convention"]) == ("tt", "case run", "case convention")
    assert data["step"] == {"name": "trap-lte-50ps", "options": step.options, "max_step_ps": 50.0}
    assert data["settle_ns"] == 2.0
    assert (data["runs"], data["points"]) == (3, 14)
    rows = data["cells"]["sg13g2_ebufn_2"]
    tables = {"rise": TABLE, "fall": FALL_TABLE}
    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in rows] == [
        (p.edge, p.slew, p.load) for edge in ("rise", "fall") for p in second_view.table_points(tables[edge], edge)]
    for row in rows:
        assert row["liberty_ns"] == second_view.liberty_delay(tables[row["edge"]], row["slew_ns"], row["load_pf"])
        assert row["gap_ns"] == pytest.approx(row["moment_ns"] - row["liberty_ns"], abs=1e-15)
        assert row["transistor"] == {"rise": "XN2", "fall": "XP3"}[row["edge"]]
    check = data["check"]
    assert check["passed"] and check["bound_ps"] == 0.5 and check["step"]["max_step_ps"] == 2.5
    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in check["rows"]] == [("rise", 0.3, 0.05),
                                                                                ("fall", 0.2, 0.1)]
    for row in check["rows"]:
        moment = next(r["moment_ns"] for r in rows if (r["edge"], r["slew_ns"], r["load_pf"]) ==
                      (row["edge"], row["slew_ns"], row["load_pf"]))
        assert row["moment_ns"] == moment
    for part in ("rise", "fall", "check"):
        assert (build.folder / "runs" / "tt" / "sg13g2_ebufn_2" / "second_view" / part / "deck.sp").is_file()


def test_a_failed_check_makes_measure_raise(build, measured, step):
    worst = max(abs(row["difference_ps"]) for row in measured["check"]["rows"])
    build.config = copy.deepcopy(CONFIG)
    build.config["second_view"]["crossing_bound_ps"] = worst * (1 - 1e-6)
    try:
        with pytest.raises(SecondViewError, match=r"second view check: the moment by trap-lte-50ps-over-20 differs "
                                                  r"from trap-lte-50ps by more than"):
            second_view.measure(build, ["sg13g2_ebufn_2"], step, CASES / "small.lib", 1)
    finally:
        build.config = CONFIG


@pytest.mark.parametrize("summary, message", [(None, "no summary"), ({"run": None, "disable": {}}, "no 'convention'")],
                         ids=["missing", "no-convention"])
def test_measure_without_a_summary_fails(real_kit, tmp_path, step, summary, message):
    build = library.Build(real_kit, kit.load_corners(TIMING_TOML, ["tt"])[0], CONFIG, tmp_path, 1)
    if summary is not None:
        build.results.mkdir(parents=True)
        (build.results / "summary.json").write_text(json.dumps(summary))
    with pytest.raises(SecondViewError, match=message):
        second_view.measure(build, ["sg13g2_ebufn_2"], step, CASES / "small.lib", 1)


def test_measure_of_a_cell_the_library_lacks_fails(build, measured, step):
    with pytest.raises(liberty_tables.LibertyTablesError, match="0 cell groups named 'nokit_ebufn_2'"):
        second_view.measure(build, ["nokit_ebufn_2"], step, CASES / "small.lib", 1)
