"""Arc stimulus, stop time, iterations and measurement by hand; arc runs with ngspice on sg13g2_ebufn_2."""

import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ubet import kit, ngspice
from ubet.timing import arcs, cells, header, step_study
from ubet.timing.arcs import ArcError, Point, Stimulus, Thresholds

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timing"
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2
NS = 1e-9

with open(TIMING_TOML, "rb") as handle:
    CONFIG = tomllib.load(handle)
BENCH = arcs.Bench(**CONFIG["bench"])

# tests/cases/timing/header_good.lib: input 40/55%, output 50/35%, slews 10-90% rise and 30-70% fall, derate 0.5
CASE = Thresholds.of(header.read(CASES / "header_good.lib"))
TWENTY_EIGHTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


def tristate(real_kit, name):
    return cells.tristate_cell(real_kit, name)


# Thresholds

def test_case_thresholds_keep_each_edge_apart():
    assert CASE == Thresholds(0.40, 0.55, 0.50, 0.35, 0.10, 0.30, 0.90, 0.70, 0.5)


def test_ramp_of_20_80_slew_at_derate_1():
    # 0.1 ns between 20% and 80% is 0.1 / 0.6 ns from rail to rail
    assert TWENTY_EIGHTY.ramp(0.1, True) == pytest.approx(0.1666666666667, rel=1e-12)
    assert TWENTY_EIGHTY.ramp(0.1, False) == pytest.approx(0.1666666666667, rel=1e-12)


def test_ramp_at_derate_half_takes_the_thresholds_of_its_edge():
    # 0.2 ns x 0.5 over 80% (10-90%) for a rise, over 40% (30-70%) for a fall
    assert CASE.ramp(0.2, True) == pytest.approx(0.125, rel=1e-12)
    assert CASE.ramp(0.2, False) == pytest.approx(0.25, rel=1e-12)


# Group.stimulus

SLEW = 0.08
LOAD = 0.05
# sg13g2_*_2: 12 kohm / 2 = 6 kohm; 5 x 6 kohm x (0.05 + 0.01) pF = 1.8 ns, above the 0.3 ns floor
SETTLE = 1.8
# CASE ramps of 0.08 ns: 0.05 ns rising, 0.1 ns falling
RISING, FALLING = 0.05, 0.1
# enable bench: hold from 0.4037 to 0.4037 + 0.0513 + 1.5071 = 1.9621 ns, edge at 1.9621 + 0.0513 + 0.1029
ON, HELD, RELEASE, FLOATS, ENABLE_EDGE = 0.4037, 0.455, 1.9621, 2.0134, 2.1163
# (0.05 + 0.05) pF / 0.1 ns
HOLD_SIEMENS = 1e-3
START = 0.1031


def pwl(*pairs):
    """A pwl list in s and V from (ns, V) pairs, with the final level held to 1 s."""
    values = []
    for time, level in pairs:
        values += [time * NS, level]
    return [0.0, pairs[0][1]] + values + [1.0, pairs[-1][1]]


COMBINATIONAL = {
    # (cell, output edge): input rising, A wave, stop
    ("sg13g2_ebufn_2", "rise"): (True, pwl((START, 0.0), (START + RISING, VDD)), START + RISING + SETTLE),
    ("sg13g2_ebufn_2", "fall"): (False, pwl((START, VDD), (START + FALLING, 0.0)), START + FALLING + SETTLE),
    ("sg13g2_einvn_2", "rise"): (False, pwl((START, VDD), (START + FALLING, 0.0)), START + FALLING + SETTLE),
    ("sg13g2_einvn_2", "fall"): (True, pwl((START, 0.0), (START + RISING, VDD)), START + RISING + SETTLE),
}


def constant(level):
    return [0.0, level, 1.0, level]


@pytest.mark.parametrize("name, edge", sorted(COMBINATIONAL))
def test_combinational_stimulus_moves_a_with_the_enable_on(real_kit, name, edge):
    input_rising, a_wave, stop = COMBINATIONAL[(name, edge)]
    group = arcs.Group(tristate(real_kit, name), "combinational")
    stimulus = group.stimulus(Point(edge, SLEW, LOAD), BENCH, CASE, VDD)
    assert (stimulus.input, stimulus.input_rising, stimulus.output_rising) == ("a", input_rising, edge == "rise")
    assert set(stimulus.waves) == {"a", "te_b"}
    assert stimulus.waves["a"] == pytest.approx(a_wave, rel=1e-12, abs=1e-21)
    assert stimulus.waves["te_b"] == constant(0.0)
    assert stimulus.edge_start == pytest.approx(START * NS, rel=1e-12)
    assert stimulus.stop == pytest.approx(stop * NS, rel=1e-12)
    assert stimulus.rail == 0.0
    assert stimulus.load_farad == pytest.approx(LOAD * 1e-12, rel=1e-12)


@pytest.mark.parametrize("name, edge", [(name, edge) for name in ("sg13g2_ebufn_2", "sg13g2_einvn_2")
                                        for edge in ("rise", "fall")])
def test_enable_stimulus_holds_the_output_at_the_other_rail_then_lowers_te_b(real_kit, name, edge):
    group = arcs.Group(tristate(real_kit, name), "three_state_enable")
    stimulus = group.stimulus(Point(edge, SLEW, LOAD), BENCH, CASE, VDD)
    output_high = edge == "rise"
    a_high = output_high if name == "sg13g2_ebufn_2" else not output_high
    assert (stimulus.input, stimulus.input_rising, stimulus.output_rising) == ("te_b", False, output_high)
    assert stimulus.waves["a"] == constant(VDD if a_high else 0.0)
    assert stimulus.waves["te_b"] == pytest.approx(pwl((ENABLE_EDGE, VDD), (ENABLE_EDGE + FALLING, 0.0)),
                                                   rel=1e-12, abs=1e-21)
    assert stimulus.waves["hold"] == pytest.approx(
        pwl((ON, 0.0), (HELD, HOLD_SIEMENS), (RELEASE, HOLD_SIEMENS), (FLOATS, 0.0)), rel=1e-12, abs=1e-21)
    assert stimulus.rail == (0.0 if output_high else VDD)
    assert stimulus.edge_start == pytest.approx(ENABLE_EDGE * NS, rel=1e-12)
    assert stimulus.last_breakpoint == pytest.approx((ENABLE_EDGE + FALLING) * NS, rel=1e-12)
    assert stimulus.stop == pytest.approx((ENABLE_EDGE + FALLING + SETTLE) * NS, rel=1e-12)


@pytest.mark.parametrize("load, settle", [
    # 5 x 1.5 kohm x 0.012 pF = 0.09 ns, under the floor
    (0.002, 0.3),
    # 5 x 1.5 kohm x 0.039 pF = 0.2925 ns, just under the floor
    (0.029, 0.3),
    # 5 x 1.5 kohm x 0.041 pF = 0.3075 ns, just over the floor
    (0.031, 0.3075),
    # 5 x 1.5 kohm x 0.21 pF
    (0.2, 1.575),
])
def test_settle_time_is_the_larger_of_the_floor_and_five_time_constants(real_kit, load, settle):
    group = arcs.Group(tristate(real_kit, "sg13g2_ebufn_8"), "combinational")
    stimulus = group.stimulus(Point("rise", SLEW, load), BENCH, CASE, VDD)
    assert stimulus.stop - stimulus.edge_start == pytest.approx((RISING + settle) * NS, rel=1e-9)


@pytest.mark.parametrize("point, message", [
    (Point("up", SLEW, LOAD), "edge 'up' is not rise or fall"),
    (Point("rise", 0.0, LOAD), "slew 0.0 ns and load 0.05 pF must be positive"),
    (Point("fall", -SLEW, LOAD), "slew -0.08 ns"),
    (Point("rise", math.nan, LOAD), "slew nan ns"),
    (Point("rise", SLEW, 0.0), "load 0.0 pF must be positive"),
    (Point("fall", SLEW, -LOAD), "load -0.05 pF"),
])
@pytest.mark.parametrize("timing_type", arcs.GROUPS)
def test_bad_point_fails(real_kit, point, message, timing_type):
    group = arcs.Group(tristate(real_kit, "sg13g2_ebufn_2"), timing_type)
    with pytest.raises(ArcError, match=re.escape(message)):
        group.stimulus(point, BENCH, CASE, VDD)


@pytest.mark.parametrize("timing_type", ["three_state_disable", "nokit", ""])
def test_bad_group_name_fails(real_kit, timing_type):
    with pytest.raises(ArcError, match=f"arc group '{timing_type}' is not one of"):
        arcs.Group(tristate(real_kit, "sg13g2_ebufn_2"), timing_type)


def test_group_names_its_pins_and_senses(real_kit):
    ebufn = tristate(real_kit, "sg13g2_ebufn_2")
    einvn = tristate(real_kit, "sg13g2_einvn_2")
    assert arcs.Group(ebufn, "combinational").name == "sg13g2_ebufn_2 A-Z combinational"
    assert arcs.Group(ebufn, "three_state_enable").related_pin == "TE_B"
    assert arcs.Group(ebufn, "combinational").timing_sense == "positive_unate"
    assert arcs.Group(einvn, "combinational").timing_sense == "negative_unate"
    assert arcs.Group(einvn, "three_state_enable").timing_sense == "negative_unate"
    assert arcs.Group(einvn, "three_state_enable").hold and not arcs.Group(einvn, "combinational").hold


# stop_time

@pytest.mark.parametrize("stop, last, step, expected", [
    # 0.36 ns over 50 ps is 7.2 steps: 8 steps and 0.3 past the breakpoint at 2.1473 ns
    (2.5073e-9, 2.1473e-9, 50e-12, 2.5623e-9),
    # 100.01 steps of 2 ps: 101.3 steps
    (1e-9 + 100.01 * 2e-12, 1e-9, 2e-12, 1.2026e-9),
    # 99.99 steps of 2 ps: 100.3 steps
    (1e-9 + 99.99 * 2e-12, 1e-9, 2e-12, 1.2006e-9),
    # a stop on the last breakpoint: 0.3 of a step past it
    (1e-9, 1e-9, 2e-12, 1.0006e-9),
])
def test_stop_time_by_hand(stop, last, step, expected):
    assert arcs.stop_time(stop, last, step) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("step", [0.25e-12, 2e-12, 5e-12, 50e-12, 100e-12])
def test_stop_time_is_never_before_the_stop_and_lies_0_3_step_past_a_whole_step(step):
    last = 2.1473e-9
    for tenths in range(0, 2000, 7):
        stop = last + tenths * 0.1 * step
        moved = arcs.stop_time(stop, last, step)
        steps = (moved - last) / step - 0.3
        assert moved >= stop
        assert moved - stop <= 1.3 * step * (1 + 1e-9)
        assert abs(steps - round(steps)) < 1e-6


# iterations

def totals(*values):
    lines = []
    for value in values:
        lines += ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", f"Transient iterations = {value}"]
    return "\n".join(lines) + "\nngspice-45 done\n"


def test_iterations_turn_running_totals_into_counts():
    assert arcs.iterations(totals(655, 1344, 1500), 3, "here") == [655, 689, 156]


@pytest.mark.parametrize("stdout, message", [
    (totals(655, 1344), "here: 2 iteration counts for 3 points"),
    (totals(655, 1344, 1500, 1600), "here: 4 iteration counts for 3 points"),
    (totals(655, 655, 1500), r"here: iteration totals \[655, 655, 1500\] do not grow"),
    (totals(655, 1344, 1000), r"here: iteration totals \[655, 1344, 1000\] do not grow"),
    (totals(0, 1344, 1500), "do not grow"),
    (totals(655, "1344x", 1500), "here: 2 iteration counts for 3 points"),
])
def test_iterations_missing_or_not_growing_fail(stdout, message):
    with pytest.raises(ArcError, match=message):
        arcs.iterations(stdout, 3, "here")


# measure on wrdata files of tests/cases/timing

def stimulus(edge, input_rising):
    return Stimulus(Point(edge, 0.1, 0.05), "a", input_rising, edge == "rise", 1.0 * NS, 3.0 * NS, 0.0, {})


def measure(name, edge="rise", input_rising=True, thresholds=CASE):
    return arcs.measure(CASES / name, stimulus(edge, input_rising), "z", VDD, thresholds, BENCH)


def test_measure_rising_output_by_hand():
    # A 0 to 1.2 V from 1.0 to 1.1 ns, 40% at 1.04 ns; Z 0 to 1.2 V from 1.2 to 1.4 ns, 50% at 1.30 ns;
    # Z 10% and 90% at 1.22 and 1.38 ns, 0.16 ns over the derate of 0.5
    delay, transition, _, _ = measure("wrdata_rise.txt")
    assert delay == pytest.approx(0.26, abs=1e-9)
    assert transition == pytest.approx(0.32, abs=1e-9)


def test_supply_charge_by_hand():
    # VDD source current 0 until 1.2 ns, -1 mA at 1.4 ns, 0 at 3.0 ns: from the edge at 1.0 ns the source
    # delivers 0.5 * 1 mA * 0.2 ns + 0.5 * 1 mA * 1.6 ns = 0.9 pC over a window of 2.0 ns
    _, _, charge, window = measure("wrdata_rise.txt")
    assert charge == pytest.approx(0.9, abs=1e-12)
    assert window == pytest.approx(2.0, abs=1e-12)


def test_supply_charge_starts_between_samples():
    # from 1.3 ns: the current is -0.5 mA there, 0.5 * 1.5 mA * 0.1 ns + 0.8 pC = 0.875 pC
    time = np.array([0.0, 1.2e-9, 1.4e-9, 3.0e-9])
    current = np.array([0.0, 0.0, -1e-3, 0.0])
    assert arcs.supply_charge(time, current, 1.3e-9) == pytest.approx(0.875e-12, abs=1e-24)


def test_supply_charge_with_no_sample_after_the_edge_fails():
    with pytest.raises(ArcError, match="no sample after"):
        arcs.supply_charge(np.array([0.0, 1e-9]), np.array([0.0, 0.0]), 1e-9)


def test_measure_falling_output_ahead_of_a_slow_input_gives_a_negative_delay():
    # A 0 to 1.2 V from 1.0 to 2.0 ns, 40% at 1.4 ns; Z 1.2 V to 0 from 1.1 to 1.3 ns, 35% at 1.23 ns;
    # Z 70% and 30% at 1.16 and 1.24 ns, 0.08 ns over the derate of 0.5
    delay, transition, _, _ = measure("wrdata_fall_negative.txt", edge="fall")
    assert delay == pytest.approx(-0.17, abs=1e-9)
    assert transition == pytest.approx(0.16, abs=1e-9)


def test_measure_at_20_80_and_derate_1_by_hand():
    # A at 50% at 1.05 ns, Z at 50% at 1.3 ns; Z 20% and 80% at 1.24 and 1.36 ns
    delay, transition, _, _ = measure("wrdata_rise.txt", thresholds=TWENTY_EIGHTY)
    assert delay == pytest.approx(0.25, abs=1e-9)
    assert transition == pytest.approx(0.12, abs=1e-9)


def test_output_within_the_start_tolerance_passes():
    # 0.011 V from ground, under 1% of 1.2 V
    delay, *_ = measure("wrdata_start_inside.txt")
    assert delay == pytest.approx(1.2 + 0.2 * (0.6 - 0.011) / 1.189 - 1.04, abs=1e-9)


def test_output_within_the_settle_tolerance_passes():
    # ends 0.011 V short of 1.2 V
    delay, *_ = measure("wrdata_end_inside.txt")
    assert delay == pytest.approx(1.2 + 0.2 * 0.6 / 1.189 - 1.04, abs=1e-9)


@pytest.mark.parametrize("name, edge, input_rising, message", [
    ("wrdata_wrong_rail.txt", "rise", True, r"output starts at 1.2 V, not at the other rail 0.0 V"),
    ("wrdata_start_past.txt", "rise", True, r"output starts at 0.013 V, not at the other rail 0.0 V"),
    ("wrdata_rise.txt", "fall", True, r"output starts at 0.0 V, not at the other rail 1.2 V"),
    ("wrdata_unsettled.txt", "rise", True, r"output ends at 0.54 V at "),
    ("wrdata_end_past.txt", "rise", True, r"output ends at 1.187 V"),
    ("wrdata_input_falls.txt", "rise", True, r"no rising crossing of 0.48 V after 1e-09 s"),
    ("wrdata_rise.txt", "rise", False, r"no falling crossing of 0.66 V after 1e-09 s"),
], ids=["wrong-rail", "start-past", "wrong-edge", "unsettled", "end-past", "input-falls", "input-sense"])
def test_measure_fails(name, edge, input_rising, message):
    with pytest.raises(ArcError, match=re.escape(str(CASES / name)) + f": output {edge}, .*: {message}"):
        measure(name, edge=edge, input_rising=input_rising)


def test_garbled_wrdata_line_fails():
    with pytest.raises(ngspice.RunError, match=re.escape(f"{CASES / 'wrdata_garbled.txt'}:5: '1.200000000000.3e-09'")):
        measure("wrdata_garbled.txt")


def test_wrdata_of_another_input_fails():
    other = Stimulus(Point("rise", 0.1, 0.05), "te_b", False, True, 1.0 * NS, 3.0 * NS, 0.0, {})
    with pytest.raises(ngspice.RunError, match=r"columns \['time', 'v\(a\)', 'v\(z\)', 'i\(vvdd\)'\], expected"):
        arcs.measure(CASES / "wrdata_rise.txt", other, "z", VDD, CASE, BENCH)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="sweep file missing"):
        arcs.measure(tmp_path / "point0.txt", stimulus("rise", True), "z", VDD, CASE, BENCH)


# arc runs with ngspice

@pytest.fixture(scope="module")
def bench_inputs(real_kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("inputs")
    corner = kit.load_corners(TIMING_TOML, ["tt"])[0]
    (folder / "header.spice").write_text(corner.header())
    (folder / "sg13g2_ebufn_2.spice").write_text(real_kit.subcircuits["sg13g2_ebufn_2"].text)
    _, candidates = step_study.steps(CONFIG)
    step = next(candidate for candidate in candidates if candidate.name == "trap-lte-50ps")
    thresholds = Thresholds.of(header.read(os.path.expandvars(SHIPPED)))
    return corner, step, thresholds, folder / "header.spice", folder / "sg13g2_ebufn_2.spice"


POINTS = [Point("rise", 0.0186, 0.002), Point("fall", 0.0966, 0.0244)]


@pytest.fixture(scope="module")
def deck_runs(real_kit, bench_inputs, tmp_path_factory):
    """The arc deck of each group run step by step as arcs.run does, keeping the wrdata files to read."""
    _, step, thresholds, header_file, netlist = bench_inputs
    runs = {}
    for timing_type in arcs.GROUPS:
        group = arcs.Group(tristate(real_kit, "sg13g2_ebufn_2"), timing_type)
        stimuli = [group.stimulus(p, BENCH, thresholds, VDD) for p in POINTS]
        text = arcs.deck(group, stimuli, step, VDD, header_file, netlist, f"deck run {timing_type}")
        folder = ngspice.prepare(tmp_path_factory.mktemp(timing_type), real_kit.spiceinit_path, {"deck.sp": text})
        runs[timing_type] = (group, stimuli, folder, ngspice.execute(folder))
    return runs


@pytest.mark.parametrize("timing_type", arcs.GROUPS)
def test_run_gives_one_result_per_point_in_order(tmp_path, real_kit, bench_inputs, timing_type):
    corner, step, thresholds, header_file, netlist = bench_inputs
    group = arcs.Group(tristate(real_kit, "sg13g2_ebufn_2"), timing_type)
    results = arcs.run(tmp_path / "run", group, POINTS, step, corner, thresholds, BENCH, header_file, netlist,
                       real_kit.spiceinit_path)
    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in results] == [(p.edge, p.slew, p.load) for p in POINTS]
    for result in results:
        assert 0.0 < result["delay_ns"] < 1.0 and 0.0 < result["transition_ns"] < 1.0, result
        assert result["iterations"] > 0


@pytest.mark.parametrize("timing_type", arcs.GROUPS)
def test_each_output_starts_at_the_other_rail(deck_runs, timing_type):
    _, stimuli, folder, stdout = deck_runs[timing_type]
    assert len(arcs.iterations(stdout, len(POINTS), "here")) == len(POINTS)
    for index, stimulus in enumerate(stimuli):
        data = ngspice.read_wrdata(folder / f"point{index}.txt", ["time", f"v({stimulus.input})", "v(z)", "i(vvdd)"])
        start = float(data["v(z)"][data["time"] <= stimulus.edge_start][-1])
        other_rail = 0.0 if stimulus.edge == "rise" else VDD
        assert abs(start - other_rail) < BENCH.start_tolerance * VDD, (stimulus.point, start)


def test_enable_output_floats_away_from_the_rail_before_the_hold(deck_runs):
    _, stimuli, folder, _ = deck_runs["three_state_enable"]
    for index, stimulus in enumerate(stimuli):
        data = ngspice.read_wrdata(folder / f"point{index}.txt", ["time", "v(te_b)", "v(z)", "i(vvdd)"])
        other_rail = 0.0 if stimulus.edge == "rise" else VDD
        assert abs(data["v(z)"][0] - other_rail) > 0.1, (stimulus.point, data["v(z)"][0])


@pytest.mark.parametrize("timing_type", arcs.GROUPS)
def test_echoes_match_the_plan(deck_runs, timing_type):
    group, stimuli, folder, stdout = deck_runs[timing_type]
    arcs.check_echoes(stdout, group, stimuli, str(folder))


@pytest.mark.parametrize("timing_type", arcs.GROUPS)
def test_echo_check_catches_swapped_edges(deck_runs, bench_inputs, timing_type):
    _, _, thresholds, _, _ = bench_inputs
    group, _, _, stdout = deck_runs[timing_type]
    swapped = [group.stimulus(Point(edge, p.slew, p.load), BENCH, thresholds, VDD)
               for edge, p in zip(("fall", "rise"), POINTS)]
    with pytest.raises(ngspice.RunError, match=r"here: echo 0 of @va\[pwl\]"):
        arcs.check_echoes(stdout, group, swapped, "here")


def test_echo_check_catches_a_doubled_load(deck_runs, bench_inputs):
    _, _, thresholds, _, _ = bench_inputs
    group, _, _, stdout = deck_runs["combinational"]
    doubled = [group.stimulus(Point(p.edge, p.slew, 2 * p.load), BENCH, thresholds, VDD) for p in POINTS]
    with pytest.raises(ngspice.RunError, match=r"here: ngspice held @cload\[capacitance\]"):
        arcs.check_echoes(stdout, group, doubled, "here")


def test_echo_check_catches_an_input_edge_moved_by_half_a_nanosecond(deck_runs, bench_inputs):
    _, _, thresholds, _, _ = bench_inputs
    group, _, _, stdout = deck_runs["combinational"]
    later = arcs.Bench(**{**CONFIG["bench"], "start_ns": BENCH.start_ns + 0.5})
    moved = [group.stimulus(p, later, thresholds, VDD) for p in POINTS]
    with pytest.raises(ngspice.RunError, match=r"here: echo 0 of @va\[pwl\]"):
        arcs.check_echoes(stdout, group, moved, "here")


@pytest.fixture(scope="module")
def wrong_alter_run(real_kit, bench_inputs, tmp_path_factory):
    """Review R11 on the arc deck: the second point's load altered by a form that ngspice refuses."""
    _, step, thresholds, header_file, netlist = bench_inputs
    group = arcs.Group(tristate(real_kit, "sg13g2_ebufn_2"), "three_state_enable")
    stimuli = [group.stimulus(p, BENCH, thresholds, VDD) for p in POINTS]
    text = arcs.deck(group, stimuli, step, VDD, header_file, netlist, "wrong alter form")

    # The second point's line is changed because the first point's load is also the element's initial value.
    lines = text.splitlines(keepends=True)
    alters = [index for index, line in enumerate(lines) if line.startswith("alter cload = ")]
    assert len(alters) == 2
    lines[alters[1]] = "alter cload = $&loads[0]\n"
    folder = ngspice.prepare(tmp_path_factory.mktemp("wrong_alter"), real_kit.spiceinit_path,
                             {"deck.sp": "".join(lines)})
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.execute(folder)
    return group, stimuli, folder, str(caught.value)


def test_wrong_alter_form_fails_the_run(wrong_alter_run):
    _, _, folder, message = wrong_alter_run
    assert re.search(r"deck\.sp: ngspice reported: Error: &loads\[0\]: no such variable", message)
    assert ngspice.echoed((folder / "stdout.txt").read_text(), "@cload[capacitance]") == [2e-15, 2e-15]


def test_echo_check_alone_catches_the_wrong_alter_form(wrong_alter_run):
    group, stimuli, folder, _ = wrong_alter_run
    with pytest.raises(ngspice.RunError, match=r"ngspice held @cload\[capacitance\] = 2e-15, the plan has 2.44"):
        arcs.check_echoes((folder / "stdout.txt").read_text(), group, stimuli, str(folder))
