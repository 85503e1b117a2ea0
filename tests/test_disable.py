"""Disable bench by hand: output stacks, pull resistor, pre-edge currents, conventions; runs with ngspice."""

import math
import os
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ubet import kit
from ubet.kit import KitError
from ubet.timing import cells, disable, header, library, liberty_tables, step_study, waveform
from ubet.timing.arcs import Point, Thresholds
from ubet.timing.cells import TristateCell
from ubet.timing.disable import Convention, DisableError, DisableGroup, Transistor, Waves
from ubet.timing.library import LibraryError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "disable_bench"
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2
NS = 1e-9
TRISTATE = ("sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8", "sg13g2_einvn_2", "sg13g2_einvn_4",
            "sg13g2_einvn_8")

with open(TIMING_TOML, "rb") as handle:
    CONFIG = tomllib.load(handle)
BENCH = disable.Bench(**CONFIG["disable"])

# input 40/55%, slews 10-90% rise and 30-70% fall, derate 0.5: every edge reads its own threshold
CASE = Thresholds(0.40, 0.55, 0.50, 0.35, 0.10, 0.30, 0.90, 0.70, 0.5)

# made-up cells: the enable active low as on the kit's cells, and active high
ACTIVE_LOW = TristateCell("nokit_ebufn_2", ("Z", "A", "TE_B", "VDD", "VSS"), "Z", "A", "TE_B", False, True, 2)
ACTIVE_HIGH = TristateCell("nokit_ebufn_high_2", ("Z", "A", "TE", "VDD", "VSS"), "Z", "A", "TE", False, False, 2)


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


@pytest.fixture(scope="module")
def made_up():
    return kit.read_subcircuits((CASES / "stacks.spice").read_text(), "stacks.spice")


def group_of(real_kit, name, resistance=None):
    return DisableGroup(cells.tristate_cell(real_kit, name), real_kit.subcircuits[name], BENCH, VDD, resistance)


def names(stack):
    return tuple(t.name for t in stack)


# output_stack

@pytest.mark.parametrize("name, nmos, pmos", [
    ("sg13g2_ebufn_2", ("XN2", "XN3"), ("XP3", "XP2")),
    ("sg13g2_ebufn_4", ("XN2", "XN3"), ("XP3", "XP2")),
    ("sg13g2_ebufn_8", ("XN2", "XN3"), ("XP3", "XP2")),
    ("sg13g2_einvn_2", ("XN1", "XN2"), ("XP2", "XP1")),
    ("sg13g2_einvn_4", ("XN1", "XN2"), ("XP2", "XP1")),
    ("sg13g2_einvn_8", ("XN1", "XN2"), ("XP2", "XP1")),
])
def test_kit_stacks_run_from_the_output_to_the_rail(real_kit, name, nmos, pmos):
    subcircuit = real_kit.subcircuits[name]
    assert names(disable.output_stack(subcircuit, "Z", "nmos")) == nmos
    assert names(disable.output_stack(subcircuit, "Z", "pmos")) == pmos


def test_kit_stack_keeps_the_drawn_width_and_length(real_kit):
    # ng=2: w is the total of both fingers
    stack = disable.output_stack(real_kit.subcircuits["sg13g2_ebufn_2"], "Z", "pmos")
    assert stack == (Transistor("XP3", "pmos", pytest.approx(2.24e-6, rel=1e-12), pytest.approx(130e-9, rel=1e-12)),
                     Transistor("XP2", "pmos", pytest.approx(2.24e-6, rel=1e-12), pytest.approx(130e-9, rel=1e-12)))


def test_made_up_stack_of_three_follows_drain_or_source_and_skips_gates(made_up):
    nmos = disable.output_stack(made_up["nokit_stack3"], "Z", "nmos")
    pmos = disable.output_stack(made_up["nokit_stack3"], "Z", "pmos")
    assert names(nmos) == ("XN1", "XN2", "XN3") and names(pmos) == ("XP1", "XP2")
    assert [(t.width, t.length) for t in nmos] == [pytest.approx((2.0e-6, 500e-9), rel=1e-12),
                                                  pytest.approx((1.0e-6, 130e-9), rel=1e-12),
                                                  pytest.approx((740e-9, 130e-9), rel=1e-12)]


@pytest.mark.parametrize("name, kind, error, message", [
    ("nokit_fork", "nmos", KitError, "nokit_fork: 2 nmos transistors continue the output stack at Z, expected 1"),
    ("nokit_fork_inner", "nmos", KitError,
     "nokit_fork_inner: 2 nmos transistors continue the output stack at net1, expected 1"),
    ("nokit_open", "nmos", KitError, "nokit_open: 0 nmos transistors continue the output stack at net2, expected 1"),
    ("nokit_no_pmos", "pmos", KitError,
     "nokit_no_pmos: 0 pmos transistors continue the output stack at Z, expected 1"),
    ("nokit_garbled_width", "nmos", KitError, "not a SPICE number: '1.48x'"),
    ("nokit_no_width", "nmos", KitError, "nokit_no_width: XN1 gives no w or l"),
], ids=["fork", "fork-inner", "open", "no-pmos", "garbled-width", "no-width"])
def test_made_up_stack_that_forks_or_never_reaches_the_rail_fails(made_up, name, kind, error, message):
    with pytest.raises(error, match=re.escape(message)):
        disable.output_stack(made_up[name], "Z", kind)


def test_a_fork_fails_the_disable_group(real_kit, made_up):
    cell = cells.tristate_cell(real_kit, "sg13g2_ebufn_2")
    with pytest.raises(KitError, match="nokit_fork: 2 nmos transistors"):
        DisableGroup(cell, made_up["nokit_fork"], BENCH, VDD)


# Transistor

@pytest.mark.parametrize("transistor, current", [
    # 2.24 / 0.13 x 1e-7 A
    (Transistor("XP3", "pmos", 2.24e-6, 130e-9), 1.7230769230769e-6),
    # 2 / 0.5 x 1e-7 A: W over L, not L over W
    (Transistor("XN1", "nmos", 2.0e-6, 500e-9), 4.0e-7),
    # 0.74 / 0.13 x 1e-7 A
    (Transistor("XN3", "nmos", 740e-9, 130e-9), 5.6923076923077e-7),
])
def test_threshold_current_by_hand(transistor, current):
    assert transistor.threshold_current == pytest.approx(current, rel=1e-12)


def test_threshold_current_of_the_kit_output_pmos_uses_the_total_width(real_kit):
    stack = disable.output_stack(real_kit.subcircuits["sg13g2_ebufn_8"], "Z", "pmos")
    # w=8.96u over ng=8: 8.96 / 0.13 x 1e-7 A, not 1.12 / 0.13 x 1e-7 A
    assert stack[0].threshold_current == pytest.approx(6.8923076923077e-6, rel=1e-12)


def test_vector_names_the_psp_drain_current():
    assert Transistor("XP3", "pmos", 2.24e-6, 130e-9).vector() == "@n.xdut.xp3.nsg13_lv_pmos[ids]"
    assert Transistor("XN2", "nmos", 1.48e-6, 130e-9).vector() == "@n.xdut.xn2.nsg13_lv_nmos[ids]"
    assert Transistor("XN2", "nmos", 1.48e-6, 130e-9).vector("x1") == "@n.x1.xn2.nsg13_lv_nmos[ids]"


# pull_resistance

@pytest.mark.parametrize("name, resistance", [
    # 1.2 V / (2 x 10 x 2.24 / 0.13 x 1e-7 A), XP3 and XP2 the largest
    ("sg13g2_ebufn_2", 34821.428571429),
    # 1.2 V / (2 x 10 x 8.96 / 0.13 x 1e-7 A)
    ("sg13g2_ebufn_8", 8705.3571428571),
])
def test_pull_resistance_by_hand(real_kit, name, resistance):
    group = group_of(real_kit, name)
    assert disable.pull_resistance(group.stacks, BENCH, VDD) == pytest.approx(resistance, rel=1e-10)
    assert group.resistance == pytest.approx(resistance, rel=1e-10)


def test_pull_resistance_takes_the_largest_threshold_current_whichever_stack_holds_it(made_up):
    nmos = disable.output_stack(made_up["nokit_stack3"], "Z", "nmos")
    pmos = disable.output_stack(made_up["nokit_stack3"], "Z", "pmos")
    # XP1 3 / 0.15 x 1e-7 A = 2 uA is the largest; 1.2 V / (2 x 10 x 2 uA)
    for stacks in ({"rise": nmos, "fall": pmos}, {"rise": pmos, "fall": nmos}):
        assert disable.pull_resistance(stacks, BENCH, VDD) == pytest.approx(30000.0, rel=1e-12)
    # XN2 1 / 0.13 x 1e-7 A is the largest of the nMOS stack, second in it
    assert disable.pull_resistance({"rise": nmos}, BENCH, VDD) == pytest.approx(1.2 / (20 * 7.6923076923077e-7),
                                                                                rel=1e-12)


def test_n_stack_resistance_by_hand(real_kit):
    # 1.2 V / (2 x 10 x 1.48 / 0.13 x 1e-7 A), XN2 of the n stack, where the rule takes XP3's 2.24 / 0.13
    stacks = group_of(real_kit, "sg13g2_ebufn_2").stacks
    assert disable.n_stack_resistance(stacks, BENCH, VDD) == pytest.approx(52702.702702703, rel=1e-10)


def test_n_stack_resistance_takes_the_rise_stack_even_when_the_other_carries_more(made_up):
    nmos = disable.output_stack(made_up["nokit_stack3"], "Z", "nmos")
    pmos = disable.output_stack(made_up["nokit_stack3"], "Z", "pmos")
    # XN2 1 / 0.13 x 1e-7 A is the largest of the nMOS stack; XP1's 2 uA of the pMOS stack is left out
    assert disable.n_stack_resistance({"rise": nmos, "fall": pmos}, BENCH, VDD) == pytest.approx(
        1.2 / (20 * 7.6923076923077e-7), rel=1e-12)
    assert disable.n_stack_resistance({"rise": pmos, "fall": nmos}, BENCH, VDD) == pytest.approx(30000.0, rel=1e-12)


def test_pull_resistance_follows_the_margin_and_the_supply(real_kit):
    stacks = group_of(real_kit, "sg13g2_ebufn_2").stacks
    wider = disable.Bench(**{**CONFIG["disable"], "current_margin": 4.0})
    assert disable.pull_resistance(stacks, wider, VDD) == pytest.approx(34821.428571429 / 2, rel=1e-10)
    assert disable.pull_resistance(stacks, BENCH, 0.6) == pytest.approx(34821.428571429 / 2, rel=1e-10)


# DisableGroup

@pytest.mark.parametrize("resistance", [math.inf, 0, 0.0, -1e-300, -34821.0, math.nan, "34821", [34821.0]],
                         ids=["inf", "zero", "zero-float", "just-negative", "negative", "nan", "text", "list"])
def test_a_capacitor_only_or_garbled_bench_is_refused(real_kit, resistance):
    with pytest.raises(DisableError, match=re.escape(f"sg13g2_ebufn_2: a disable bench needs a pull resistor; "
                                                     f"{resistance!r} is none")):
        group_of(real_kit, "sg13g2_ebufn_2", resistance)


def test_a_bool_resistance_is_refused(real_kit):
    with pytest.raises(DisableError):
        group_of(real_kit, "sg13g2_ebufn_2", True)


@pytest.mark.parametrize("resistance", [1e-300, 100, 2e6])
def test_a_positive_resistance_is_kept(real_kit, resistance):
    group = group_of(real_kit, "sg13g2_ebufn_2", resistance)
    assert group.resistance == float(resistance) and isinstance(group.resistance, float)


def test_group_names_its_pins_and_sense(real_kit):
    ebufn, einvn = group_of(real_kit, "sg13g2_ebufn_2"), group_of(real_kit, "sg13g2_einvn_2")
    assert ebufn.name == "sg13g2_ebufn_2 TE_B-Z three_state_disable"
    assert (ebufn.related_pin, ebufn.timing_sense) == ("TE_B", "positive_unate")
    assert (einvn.related_pin, einvn.timing_sense) == ("TE_B", "positive_unate")
    assert ebufn.devices == ["@n.xdut.xn2.nsg13_lv_nmos[ids]", "@n.xdut.xn3.nsg13_lv_nmos[ids]",
                             "@n.xdut.xp3.nsg13_lv_pmos[ids]", "@n.xdut.xp2.nsg13_lv_pmos[ids]"]


# DisableGroup.stimulus

# CASE ramps of 0.1 ns: 0.0625 ns rising (80% at derate 0.5), 0.125 ns falling; TE_B rises to disable
START = 0.1031
RAMP = 0.0625
# 0.1031 + 0.0625 + 0.5 ns, and 0.3 x 34821.43 ohm x 0.01 pF = 0.104464 ns
STOP = 0.6656 + 0.1044642857143


@pytest.mark.parametrize("name, edge, data, rail", [
    ("sg13g2_ebufn_2", "rise", 0.0, VDD),
    ("sg13g2_ebufn_2", "fall", VDD, 0.0),
    ("sg13g2_einvn_2", "rise", VDD, VDD),
    ("sg13g2_einvn_2", "fall", 0.0, 0.0),
])
def test_stimulus_by_hand(real_kit, name, edge, data, rail):
    group = group_of(real_kit, name)
    stimulus = group.stimulus(Point(edge, 0.1, 0.01), CASE, VDD)
    assert stimulus.waves["a"] == [0.0, data, 1.0, data]
    assert stimulus.waves["te_b"] == pytest.approx([0.0, 0.0, START * NS, 0.0, (START + RAMP) * NS, VDD, 1.0, VDD],
                                                   rel=1e-12, abs=1e-21)
    assert (stimulus.rail, stimulus.driven) == (rail, VDD - rail)
    assert stimulus.edge_start == pytest.approx(START * NS, rel=1e-12)
    assert stimulus.stop == pytest.approx(STOP * NS, rel=1e-10)
    assert names(stimulus.stack) == names(group.stacks[edge])


@pytest.mark.parametrize("point, message", [
    (Point("up", 0.1, 0.01), "edge 'up' is not rise or fall"),
    (Point("rise", 0.0, 0.01), "slew 0.0 ns and load 0.01 pF must be positive"),
    (Point("fall", math.nan, 0.01), "slew nan ns"),
    (Point("rise", 0.1, 0.0), "load 0.0 pF must be positive"),
    (Point("fall", 0.1, -0.01), "load -0.01 pF"),
])
def test_bad_point_fails(real_kit, point, message):
    with pytest.raises(DisableError, match=re.escape(message)):
        group_of(real_kit, "sg13g2_ebufn_2").stimulus(point, CASE, VDD)


# pre_edge_currents

XP3 = Transistor("XP3", "pmos", 2.24e-6, 130e-9)
XP2 = Transistor("XP2", "pmos", 2.24e-6, 130e-9)
SMALL = Transistor("XB", "pmos", 1.0e-6, 130e-9)
LIMIT = BENCH.minimum_current_ratio * XP3.threshold_current
EDGE_START = 1.0 * NS
TIMES = np.array([0.0, 0.5, 1.0, 2.0]) * NS


def before_edge(*currents):
    """Waves whose currents hold their value up to the edge start and vanish at 2 ns."""
    flat = tuple(np.array([value, value, value, 0.0]) for value in currents)
    return Waves(TIMES, np.zeros(4), np.zeros(4), flat)


def stimulus_of(stack, edge="fall"):
    rail = VDD if edge == "rise" else 0.0
    return disable.Stimulus(Point(edge, 0.1, 0.01), EDGE_START, 3.0 * NS, rail, VDD - rail, stack, {})


def test_limit_is_ten_times_the_threshold_current():
    # 10 x 2.24 / 0.13 x 1e-7 A
    assert LIMIT == pytest.approx(17.2307692307692e-6, rel=1e-12)


@pytest.mark.parametrize("currents", [(LIMIT, LIMIT), (30e-6, 20e-6), (20e-6, 30e-6)], ids=["at", "high-low",
                                                                                            "low-high"])
def test_currents_at_or_over_ten_times_pass_in_stack_order(currents):
    found = disable.pre_edge_currents(before_edge(*currents), stimulus_of((XP3, XP2)), BENCH, "here")
    assert found == [pytest.approx(c, rel=1e-12) for c in currents]


@pytest.mark.parametrize("currents, failing, value, ratio", [
    ((0.999 * LIMIT, LIMIT), "XP3", "1.721e-05", "9.99"),
    ((LIMIT, 0.999 * LIMIT), "XP2", "1.721e-05", "9.99"),
    ((30e-6, 17.2e-6), "XP2", "1.720e-05", "9.98"),
    ((17.2e-6, 30e-6), "XP3", "1.720e-05", "9.98"),
], ids=["first-past", "second-past", "high-low", "low-high"])
def test_a_current_just_under_ten_times_fails_naming_the_transistor(currents, failing, value, ratio):
    message = (f"here: {failing} carries {value} A before the edge, {ratio} times its threshold current "
               f"1.723e-06 A, under the 10 times that a disable point needs")
    with pytest.raises(DisableError, match=re.escape(message)):
        disable.pre_edge_currents(before_edge(*currents), stimulus_of((XP3, XP2)), BENCH, "here")


@pytest.mark.parametrize("stack", [(XP3, SMALL), (SMALL, XP3)], ids=["large-first", "small-first"])
def test_each_transistor_is_held_to_its_own_threshold_current(stack):
    # 12 uA is 12 / 17.23 of ten times XP3's threshold and over ten times XB's 0.769 uA
    with pytest.raises(DisableError, match=r"here: XP3 carries 1\.200e-05 A before the edge, 6\.96 times"):
        disable.pre_edge_currents(before_edge(12e-6, 12e-6), stimulus_of(stack), BENCH, "here")


def test_current_is_read_at_the_edge_start_not_before():
    # 2 x the limit at 0, 0.999 x the limit at the edge start
    current = np.array([2 * LIMIT, 1.5 * LIMIT, 0.999 * LIMIT, 0.0])
    waves = Waves(TIMES, np.zeros(4), np.zeros(4), (current, np.full(4, LIMIT)))
    with pytest.raises(DisableError, match="XP3 carries 1.721e-05 A before the edge"):
        disable.pre_edge_currents(waves, stimulus_of((XP3, XP2)), BENCH, "here")


def test_a_nan_current_fails():
    with pytest.raises(DisableError, match="XP2 carries nan A before the edge"):
        disable.pre_edge_currents(before_edge(LIMIT, math.nan), stimulus_of((XP3, XP2)), BENCH, "here")


def test_a_missing_current_fails():
    with pytest.raises(DisableError):
        disable.pre_edge_currents(before_edge(30e-6), stimulus_of((XP3, XP2)), BENCH, "here")


# Convention: construction

@pytest.mark.parametrize("kind, fraction, load, message", [
    ("nokit", 0.1, "table", "kind 'nokit' and load 'table' are not known"),
    ("output", 0.1, "nokit", "kind 'output' and load 'nokit' are not known"),
    ("output", 0.0, "table", "fraction 0.0 is not inside (0, 1)"),
    ("output", 1.0, "table", "fraction 1.0 is not inside (0, 1)"),
    ("current", -1e-9, "table", "fraction -1e-09 is not inside (0, 1)"),
    ("current", 1.000001, "table", "fraction 1.000001 is not inside (0, 1)"),
    ("output", math.nan, "table", "fraction nan is not inside (0, 1)"),
    ("current", 0.5, "fixed", "a current convention is read at the table load"),
], ids=["kind", "load", "zero", "one", "just-under", "just-over", "nan", "current-fixed"])
def test_bad_convention_fails(kind, fraction, load, message):
    with pytest.raises(DisableError, match=re.escape(f"convention case: {message}")):
        Convention("case", kind, fraction, load)


def test_a_text_fraction_fails():
    with pytest.raises(DisableError, match="is not a number"):
        Convention("case", "output", "0.1")


def test_an_output_fraction_that_puts_the_transition_past_the_rail_fails():
    with pytest.raises(DisableError, match="past the rail"):
        Convention("case", "output", 0.5)


@pytest.mark.parametrize("kind, fraction, load", [
    ("output", 1e-6, "table"), ("output", 0.499999, "fixed"), ("current", 1e-6, "table"),
    ("current", 0.999999, "table"),
])
def test_fractions_just_inside_the_limits_pass(kind, fraction, load):
    assert Convention("case", kind, fraction, load).fraction == fraction


def test_describe_names_the_fraction_and_the_load():
    assert Convention("case", "output", 0.1, "fixed").describe().startswith(
        "the output has moved 10% of VDD towards the pulled rail, with a fixed load;")
    assert Convention("case", "current", 0.5).describe().startswith(
        "the drain current of the output transistor has fallen to 50% of its value before the edge;")


def test_describe_names_the_current_margin():
    assert Convention("case", "output", 0.1, "fixed", 2.5).describe().startswith(
        "the output has moved 10% of VDD towards the pulled rail, with a fixed load, pull resistor of current margin "
        "2.5; the transition is the time to the next 10% of VDD")
    assert Convention("case", "current", 0.5, current_margin=4).describe().startswith(
        "the drain current of the output transistor has fallen to 50% of its value before the edge, pull resistor "
        "of current margin 4; the transition is its fall")


# Convention: current margin

@pytest.mark.parametrize("margin", [None, 2.5, 4, 1e-9], ids=["none", "float", "int", "just-over-zero"])
def test_a_positive_or_no_current_margin_is_kept(margin):
    assert Convention("case", "output", 0.1, "fixed", margin).current_margin == margin


@pytest.mark.parametrize("margin", [0, 0.0, -1e-9, -2.0, math.nan, math.inf, -math.inf, "2.5", [2.5], True, False],
                         ids=["zero", "zero-float", "just-negative", "negative", "nan", "inf", "minus-inf", "text",
                              "list", "true", "false"])
def test_a_garbled_current_margin_is_refused(margin):
    with pytest.raises(DisableError, match=re.escape(f"convention case: current margin {margin!r} is not a positive "
                                                     "number")):
        Convention("case", "current", 0.3, "table", margin)


# a bench whose every field differs
OWN_BENCH = disable.Bench(current_margin=2.0, minimum_current_ratio=10.0, start_ns=0.1031, settle_ns=0.5,
                          move_time_constants=0.3)


def test_bench_without_a_margin_keeps_the_bench():
    assert Convention("case", "current", 0.3).bench(OWN_BENCH) is OWN_BENCH


@pytest.mark.parametrize("margin", [2.5, 4, 1.5])
def test_bench_with_a_margin_replaces_only_the_current_margin(margin):
    found = Convention("case", "output", 0.1, "fixed", margin).bench(OWN_BENCH)
    assert found == disable.Bench(current_margin=float(margin), minimum_current_ratio=10.0, start_ns=0.1031,
                                  settle_ns=0.5, move_time_constants=0.3)
    assert type(found.current_margin) is float
    assert OWN_BENCH.current_margin == 2.0


def test_the_pull_resistor_of_a_convention_bench_follows_its_margin(real_kit):
    # 34821.428571429 ohm at the configured margin 2, so 2 / 2.5 of it at 2.5
    bench = Convention("case", "output", 0.1, "fixed", 2.5).bench(BENCH)
    group = DisableGroup(cells.tristate_cell(real_kit, "sg13g2_ebufn_2"), real_kit.subcircuits["sg13g2_ebufn_2"],
                         bench, VDD)
    assert BENCH.current_margin == 2.0
    assert group.resistance == pytest.approx(34821.428571429 * 2 / 2.5, rel=1e-10)


# Convention.measure on hand-made waves

TIME = np.arange(4001) * 1e-12


def wave(*pairs):
    """Samples at TIME, 1 ps apart, of the piecewise-linear wave through (ns, value) pairs, flat past the ends."""
    return np.interp(TIME, [t * NS for t, _ in pairs], [v for _, v in pairs])


# Enable 40% (0.48 V) rising at 1.08 ns, 55% (0.66 V) falling at 1.09 ns; the slow one at 1.8 ns.
ENABLE = {True: wave((1.0, 0.0), (1.2, VDD)), False: wave((1.0, VDD), (1.2, 0.0))}
SLOW_ENABLE = wave((1.0, 0.0), (3.0, VDD))
ENABLE_AT = {True: 1.08, False: 1.09}
# The output sits 0.05 V off its driven rail at the edge start, then moves at 1.5 V/ns (rise) or 3 V/ns (fall):
# 10% and 20% of VDD further at 1.18 and 1.26 ns (rise), 1.14 and 1.18 ns (fall).
OUTPUT = {"rise": wave((0.0, 0.0), (0.9, 0.05), (1.1, 0.05), (1.8, 1.1)),
          "fall": wave((0.0, VDD), (0.9, 1.15), (1.1, 1.15), (1.4, 0.25))}
MOVES = {"rise": (1.18, 1.26), "fall": (1.14, 1.18)}
# The output transistor carries 40 uA at the edge start and falls at 100 uA/ns from 1.1 ns: 50% at 1.3 ns,
# 10% at 1.46 ns, 70% and 30% at 1.22 and 1.38 ns. The second transistor falls later, from 60 uA.
OUTPUT_CURRENT = wave((0.0, 45e-6), (0.9, 40e-6), (1.1, 40e-6), (1.5, 0.0))
SECOND_CURRENT = wave((1.2, 60e-6), (1.6, 0.0))
CURRENT_FALLS = {0.5: 1.3, 0.1: 1.46}


def hand_waves(edge, enable, output=None, current=OUTPUT_CURRENT):
    output = OUTPUT[edge] if output is None else output
    return Waves(TIME, enable, output, (current, SECOND_CURRENT))


def measure(convention, edge, cell, enable=None):
    active_low = cell.enable_active_low
    waves = hand_waves(edge, ENABLE[active_low] if enable is None else enable)
    return convention.measure(waves, stimulus_of((XP3, XP2), edge), CASE, VDD, cell)


@pytest.mark.parametrize("cell", [ACTIVE_LOW, ACTIVE_HIGH], ids=["active-low", "active-high"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("load", ["table", "fixed"])
def test_output_convention_by_hand(cell, edge, load):
    first, second = MOVES[edge]
    delay, transition = measure(Convention("case", "output", 0.1, load), edge, cell)
    assert delay == pytest.approx((first - ENABLE_AT[cell.enable_active_low]) * NS, abs=1e-15)
    # the next 10% over the derate of 0.5
    assert transition == pytest.approx((second - first) / 0.5 * NS, abs=1e-15)


@pytest.mark.parametrize("cell", [ACTIVE_LOW, ACTIVE_HIGH], ids=["active-low", "active-high"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("fraction", [0.5, 0.1])
def test_current_convention_by_hand(cell, edge, fraction):
    delay, transition = measure(Convention("case", "current", fraction), edge, cell)
    assert delay == pytest.approx((CURRENT_FALLS[fraction] - ENABLE_AT[cell.enable_active_low]) * NS, abs=1e-15)
    # 70% to 30% of the pre-edge current, 1.22 to 1.38 ns, over the derate of 0.5
    assert transition == pytest.approx(0.32 * NS, abs=1e-15)


def test_output_convention_of_twice_the_fraction_reads_later():
    # 20% and 40% of VDD: 0.29 V at 1.26 ns and 0.53 V at 1.42 ns
    delay, transition = measure(Convention("case", "output", 0.2), "rise", ACTIVE_LOW)
    assert delay == pytest.approx(0.18 * NS, abs=1e-15)
    assert transition == pytest.approx(0.32 * NS, abs=1e-15)


@pytest.mark.parametrize("convention, delay, transition", [
    # 1.18 - 1.8 ns
    (Convention("case", "output", 0.1), -0.62, 0.16),
    # 1.3 - 1.8 ns
    (Convention("case", "current", 0.5), -0.5, 0.32),
], ids=["output", "current"])
def test_a_slow_enable_gives_a_negative_delay(convention, delay, transition):
    found = measure(convention, "rise", ACTIVE_LOW, enable=SLOW_ENABLE)
    assert found == (pytest.approx(delay * NS, abs=1e-15), pytest.approx(transition * NS, abs=1e-15))


@pytest.mark.parametrize("convention, waves, message", [
    (Convention("case", "output", 0.1), hand_waves("rise", ENABLE[True], output=wave((0.0, 0.05))),
     "no rising crossing of 0.1699999"),
    (Convention("case", "output", 0.1), hand_waves("rise", ENABLE[False]), "no rising crossing of 0.48"),
    (Convention("case", "output", 0.1), hand_waves("rise", ENABLE[True], output=OUTPUT["fall"]),
     "no rising crossing of"),
    (Convention("case", "current", 0.5), hand_waves("rise", ENABLE[True], current=wave((0.0, 40e-6))),
     "no falling crossing of 2e-05"),
], ids=["output-still", "enable-sense", "output-sense", "current-still"])
def test_a_missing_crossing_raises(convention, waves, message):
    with pytest.raises(waveform.WaveformError, match=re.escape(message)):
        convention.measure(waves, stimulus_of((XP3, XP2), "rise"), CASE, VDD, ACTIVE_LOW)


# conventions

CONFIGURED = [("output-5pct-fixed-load", "output", 0.05, "fixed"), ("output-10pct-fixed-load", "output", 0.1, "fixed"),
              ("output-20pct-fixed-load", "output", 0.2, "fixed"), ("output-10pct-table-load", "output", 0.1, "table"),
              ("current-70pct", "current", 0.7, "table"), ("current-50pct", "current", 0.5, "table"),
              ("current-30pct", "current", 0.3, "table"), ("current-10pct", "current", 0.1, "table")]


def test_conventions_read_every_candidate_of_the_configuration_at_every_margin():
    found = disable.conventions(CONFIG)
    assert len(found) == 32
    assert found == [Convention(f"{name}-{suffix}", kind, fraction, load, margin)
                     for margin, suffix in ((2.0, "20x"), (2.5, "25x"), (3.0, "30x"), (4.0, "40x"))
                     for name, kind, fraction, load in CONFIGURED]
    assert {c.current_margin for c in found} == {2.0, 2.5, 3.0, 4.0}
    chosen = next(c for c in found if c.name == "output-10pct-fixed-load-25x")
    assert (chosen.kind, chosen.fraction, chosen.load, chosen.current_margin) == ("output", 0.1, "fixed", 2.5)
    assert next(c for c in found if c.name == "current-30pct-20x").current_margin == 2.0


def study_config(candidates, margins, ratio=10.0):
    return {"disable": {**CONFIG["disable"], "minimum_current_ratio": ratio},
            "disable_study": {"current_margins": margins, "candidate": candidates}}


@pytest.mark.parametrize("margin, ratio, suffix", [(2.5, 8.0, "20x"), (2.0, 12.5, "25x"), (1.5, 10.0, "15x"),
                                                   (3.0, 7.0, "21x")])
def test_the_name_suffix_is_the_margin_times_the_least_ratio(margin, ratio, suffix):
    found = disable.conventions(study_config([{"name": "case", "kind": "current", "fraction": 0.3}], [margin], ratio))
    assert found == [Convention(f"case-{suffix}", "current", 0.3, "table", margin)]


def test_conventions_follow_the_order_of_the_margins_then_of_the_candidates():
    candidates = [{"name": "case-b", "kind": "current", "fraction": 0.3},
                  {"name": "case-a", "kind": "output", "fraction": 0.1, "load": "fixed"}]
    found = disable.conventions(study_config(candidates, [4.0, 2.0]))
    assert [(c.name, c.current_margin) for c in found] == [("case-b-40x", 4.0), ("case-a-40x", 4.0),
                                                           ("case-b-20x", 2.0), ("case-a-20x", 2.0)]


def test_a_repeated_convention_name_fails():
    candidates = CONFIG["disable_study"]["candidate"]
    repeated = {**CONFIG, "disable_study": {**CONFIG["disable_study"],
                                            "candidate": candidates + [{**candidates[2], "fraction": 0.3}]}}
    with pytest.raises(DisableError, match="disable conventions repeat a name"):
        disable.conventions(repeated)


@pytest.mark.parametrize("margins, name", [([2.0, 2.0], "case-20x"), ([2.5, 2.5000001], "case-25x")],
                         ids=["repeated", "same-suffix"])
def test_margins_that_give_one_name_fail(margins, name):
    # the suffix is written to six figures, so 25.000001 is named 25x
    with pytest.raises(DisableError, match=re.escape(f"disable conventions repeat a name: ['{name}', '{name}']")):
        disable.conventions(study_config([{"name": "case", "kind": "current", "fraction": 0.3}], margins))


@pytest.mark.parametrize("candidates, margins", [([], [2.0, 2.5]), (CONFIG["disable_study"]["candidate"], [])],
                         ids=["no-candidates", "no-margins"])
def test_no_candidate_or_no_margin_fails(candidates, margins):
    with pytest.raises(DisableError, match="the disable study names no candidate convention"):
        disable.conventions(study_config(candidates, margins))


@pytest.mark.parametrize("margin, error", [(0.0, DisableError), (-2.0, DisableError), (math.nan, DisableError),
                                           (True, DisableError), ("2.5", TypeError), (None, TypeError)],
                         ids=["zero", "negative", "nan", "bool", "text", "none"])
def test_a_garbled_margin_fails(margin, error):
    with pytest.raises(error):
        disable.conventions(study_config([{"name": "case", "kind": "current", "fraction": 0.3}], [2.0, margin]))


@pytest.mark.parametrize("entry, error", [
    ({"name": "case", "kind": "nokit", "fraction": 0.1}, DisableError),
    ({"name": "case", "kind": "output"}, TypeError),
    ({"name": "case", "kind": "output", "fraction": 0.1, "threshold": 0.5}, TypeError),
    ({"kind": "output", "fraction": 0.1}, KeyError),
], ids=["kind", "no-fraction", "unknown-key", "no-name"])
def test_a_garbled_candidate_fails(entry, error):
    with pytest.raises(error):
        disable.conventions(study_config([entry], [2.0]))


# disable_setup

def test_disable_setup_without_a_convention_gives_the_configured_bench():
    bench, candidates = library.disable_setup(SimpleNamespace(config=CONFIG))
    assert bench == BENCH and bench.current_margin == 2.0
    assert candidates == disable.conventions(CONFIG)


@pytest.mark.parametrize("name, margin", [("output-10pct-fixed-load-25x", 2.5), ("current-30pct-40x", 4.0)])
def test_disable_setup_with_a_convention_gives_the_bench_of_its_margin(name, margin):
    chosen = next(c for c in disable.conventions(CONFIG) if c.name == name)
    bench, candidates = library.disable_setup(SimpleNamespace(config=CONFIG), chosen)
    assert bench == disable.Bench(**{**CONFIG["disable"], "current_margin": margin})
    assert candidates == disable.conventions(CONFIG)


def test_disable_setup_with_a_convention_without_a_margin_gives_the_configured_bench():
    bench, _ = library.disable_setup(SimpleNamespace(config=CONFIG), Convention("case", "current", 0.3))
    assert bench == BENCH


# kit_disable and load_flatness

def kit_build(real_kit, corner="tt"):
    return SimpleNamespace(kit=real_kit, config=CONFIG, corner=SimpleNamespace(name=corner))


def test_kit_disable_of_the_six_cells(real_kit):
    found = library.kit_disable(kit_build(real_kit), list(TRISTATE))
    assert sorted(found) == sorted(TRISTATE)
    for name, group in found.items():
        edges = ["rise", "fall"] if "ebufn" in name else ["rise"]
        assert [edge for edge in ("rise", "fall") if edge in group] == edges, name
        assert (group["related_pin"], group["timing_sense"]) == ("TE_B", "positive_unate"), name
    shipped = os.path.expandvars(SHIPPED)
    assert found["sg13g2_einvn_2"]["rise"] == liberty_tables.read(shipped, ["sg13g2_einvn_2"],
                                                                  "three_state_disable_rise")["sg13g2_einvn_2"]["rise"]
    assert found["sg13g2_ebufn_8"]["fall"] == liberty_tables.read(shipped, ["sg13g2_ebufn_8"],
                                                                  "three_state_disable")["sg13g2_ebufn_8"]["fall"]


def test_kit_disable_of_a_made_up_cell_fails(real_kit):
    with pytest.raises(liberty_tables.LibertyTablesError, match="0 cell groups named 'nokit_ebufn_2', expected 1"):
        library.kit_disable(kit_build(real_kit), ["sg13g2_ebufn_2", "nokit_ebufn_2"])


def test_kit_disable_of_a_made_up_corner_fails(real_kit):
    with pytest.raises(LibraryError, match="0 timing corners named nokit"):
        library.kit_disable(kit_build(real_kit, "nokit"), ["sg13g2_ebufn_2"])


def test_load_flatness_by_hand():
    tables = {
        # rise rows 0.02 / 0.11 and 0; fall 0.09 / 0.33, the largest
        "case_a": {"rise": {"delay_ns": [[0.10, 0.12], [0.20, 0.20]]}, "fall": {"delay_ns": [[0.30, 0.30, 0.39]]}},
        # the same rows, the edges exchanged
        "case_b": {"rise": {"delay_ns": [[0.30, 0.30, 0.39]]}, "fall": {"delay_ns": [[0.10, 0.12], [0.20, 0.20]]}},
        # rise only, falling with load: 0.01 / 0.045; then largest in the middle: 0.05 / 0.11667
        "case_c": {"rise": {"delay_ns": [[0.05, 0.04]]}},
        "case_d": {"rise": {"delay_ns": [[0.10, 0.15, 0.10]]}},
    }
    assert library.load_flatness(tables) == {"case_a": pytest.approx(27.272727273, rel=1e-9),
                                             "case_b": pytest.approx(27.272727273, rel=1e-9),
                                             "case_c": pytest.approx(22.222222222, rel=1e-9),
                                             "case_d": pytest.approx(42.857142857, rel=1e-9)}


@pytest.mark.parametrize("tables", [{"case_a": {"rise": {"delay_ns": [[0.10, math.nan, 0.20]]}}},
                                    {"case_a": {"related_pin": "TE_B"}}], ids=["nan", "no-edges"])
def test_load_flatness_of_a_garbled_table_fails(tables):
    with pytest.raises(library.LibraryError, match="case_a"):
        library.load_flatness(tables)


# disable_job with a fixed load

class Recorder:
    """Stands for disable.run: records each call and gives one result per simulated point, last first."""

    def __init__(self):
        self.calls = []

    def __call__(self, folder, group, points, step, corner, thresholds, header_file, netlist, spiceinit, chosen):
        self.calls.append({"folder": folder, "points": list(points), "chosen": chosen})
        return [{"edge": p.edge, "slew_ns": p.slew, "load_pf": p.load, "iterations": 7,
                 "conventions": {"case": {"delay_ns": code(p), "transition_ns": 2 * code(p)}}}
                for p in reversed(points)]


def code(point):
    """A figure that differs for every edge, slew and load."""
    return (1 if point.edge == "rise" else 2) + 10 * point.slew + 1000 * point.load


ASKED = [Point(edge, slew, load) for edge in ("fall", "rise") for slew in (0.3, 0.05) for load in (0.02, 0.001, 0.2)]


def job_build(tmp_path):
    return SimpleNamespace(netlist=lambda name: (tmp_path / "header.spice", tmp_path / f"{name}.spice"),
                           runs=lambda *parts: tmp_path.joinpath(*parts), corner=SimpleNamespace(name="tt"),
                           thresholds=CASE, kit=SimpleNamespace(spiceinit_path=tmp_path / ".spiceinit"))


def test_disable_job_with_a_fixed_load_runs_each_edge_and_slew_once(tmp_path, monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(disable, "run", recorder)
    group = SimpleNamespace(cell=SimpleNamespace(name="nokit_ebufn_2"))
    found = library.disable_job(job_build(tmp_path), group, ASKED, None, ["chosen"], "study-fixed", 0.004)

    assert len(recorder.calls) == 1
    call = recorder.calls[0]
    assert call["folder"] == tmp_path / "nokit_ebufn_2" / "three_state_disable" / "study-fixed"
    assert call["points"] == [Point("fall", 0.05, 0.004), Point("fall", 0.3, 0.004), Point("rise", 0.05, 0.004),
                              Point("rise", 0.3, 0.004)]
    assert call["chosen"] == ["chosen"]

    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in found] == [(p.edge, p.slew, p.load) for p in ASKED]
    for point, result in zip(ASKED, found):
        simulated = Point(point.edge, point.slew, 0.004)
        assert result["simulated_load_pf"] == 0.004
        assert result["conventions"]["case"] == {"delay_ns": code(simulated), "transition_ns": 2 * code(simulated)}


def test_disable_job_at_the_table_load_runs_the_points_as_asked(tmp_path, monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(disable, "run", recorder)
    group = SimpleNamespace(cell=SimpleNamespace(name="nokit_ebufn_2"))
    found = library.disable_job(job_build(tmp_path), group, ASKED, None, ["chosen"], "study-table")
    assert [call["points"] for call in recorder.calls] == [ASKED]
    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in found] == [
        (p.edge, p.slew, p.load) for p in reversed(ASKED)]
    assert all("simulated_load_pf" not in r and r["conventions"]["case"]["delay_ns"] == code(
        Point(r["edge"], r["slew_ns"], r["load_pf"])) for r in found)


# disable runs with ngspice

@pytest.fixture(scope="module")
def bench_inputs(real_kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("inputs")
    corner = kit.load_corners(TIMING_TOML, ["tt"])[0]
    (folder / "header.spice").write_text(corner.header())
    for name in TRISTATE:
        (folder / f"{name}.spice").write_text(real_kit.subcircuits[name].text)
    _, candidates = step_study.steps(CONFIG)
    step = next(candidate for candidate in candidates if candidate.name == "trap-lte-50ps")
    thresholds = Thresholds.of(header.read(os.path.expandvars(SHIPPED)))
    return corner, step, thresholds, folder


def run(real_kit, bench_inputs, folder, group, points):
    corner, step, thresholds, inputs = bench_inputs
    return disable.run(folder, group, points, step, corner, thresholds, inputs / "header.spice",
                       inputs / f"{group.cell.name}.spice", real_kit.spiceinit_path, disable.conventions(CONFIG))


@pytest.mark.parametrize("name", TRISTATE)
def test_every_stack_transistor_carries_ten_times_its_threshold_current_before_the_edge(real_kit, bench_inputs,
                                                                                        tmp_path, name):
    group = group_of(real_kit, name)
    load = 0.005 * group.cell.drive
    points = [Point("rise", 0.1, load), Point("fall", 0.1, load)]
    results = run(real_kit, bench_inputs, tmp_path / "run", group, points)

    assert [(r["edge"], r["slew_ns"], r["load_pf"]) for r in results] == [(p.edge, p.slew, p.load) for p in points]
    for result in results:
        stack = group.stacks[result["edge"]]
        currents, ratios = result["pre_edge_a"], result["pre_edge_ratio"]
        assert len(currents) == len(ratios) == len(stack) == 2
        assert all(ratio >= BENCH.minimum_current_ratio for ratio in ratios), (result["edge"], ratios)
        for current, ratio, transistor in zip(currents, ratios, stack):
            assert ratio == pytest.approx(current / transistor.threshold_current, rel=1e-12)
        # the stack is in series, and the pull resistor carries VDD less the output's offset from the rail
        assert currents[1] == pytest.approx(currents[0], rel=1e-3)
        assert 0.9 * VDD / group.resistance < currents[0] <= VDD / group.resistance, (result["edge"], currents)
        assert set(result["conventions"]) == {c.name for c in disable.conventions(CONFIG)}
        for figures in result["conventions"].values():
            assert 0.0 < figures["delay_ns"] < 1.0 and 0.0 < figures["transition_ns"] < 1.0, result
    assert not list((tmp_path / "run").glob("point*.txt"))


@pytest.mark.parametrize("edge, transistor, threshold", [("rise", "XN2", "1.138e-06"), ("fall", "XP3", "1.723e-06")])
def test_a_bench_with_forty_times_the_resistance_is_refused_by_the_run(real_kit, bench_inputs, tmp_path, edge,
                                                                       transistor, threshold):
    # about 1.2 V / (40 x 34821 ohm) = 0.86 uA: 0.76 and 0.50 times the threshold currents
    group = group_of(real_kit, "sg13g2_ebufn_2", 40 * group_of(real_kit, "sg13g2_ebufn_2").resistance)
    message = (rf"output {edge} to Z, slew 0\.1 ns, load 0\.01 pF: {transistor} carries 8\.6\d\de-07 A before the "
               rf"edge, 0\.\d\d times its threshold current {threshold} A, under the 10 times")
    with pytest.raises(DisableError, match=message):
        run(real_kit, bench_inputs, tmp_path / "run", group, [Point(edge, 0.1, 0.01)])
    assert (tmp_path / "run" / "point0.txt").is_file()
