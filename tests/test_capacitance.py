"""Pin and Z capacitance: plans, charge and AC figures, records, and ngspice runs on capacitors and a kit cell."""

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from ubet import kit, ngspice
from ubet.kit import KitError
from ubet.timing import capacitance, cells
from ubet.timing import header as header_module
from ubet.timing.capacitance import CapacitanceError
from ubet.timing.cells import TristateCell, tristate_cell

ROOT = Path(__file__).resolve().parent.parent
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2
THRESHOLDS = {"rise": 0.5, "fall": 0.5}
TAIL = capacitance.SETTLE_TAIL_NS * 1e-9

# Plain capacitors behind the tri-state port order. The 1 Tohm resistor gives Z a DC path in the
# pin bench; on the Z rise it adds (0.5 + 2.0) ns x 1.2 V / 1 Tohm = 3e-21 C, 2.3e-7 of the 11 fF.
CAPACITORS = """.subckt capacitors Z A TE_B VDD VSS
ca1 A VSS 2f
ca2 A VDD 3f
ct TE_B VSS 7f
cz Z VSS 11f
rz Z VSS 1e12
.ends
"""
CAPACITOR_CELL = TristateCell("capacitors", ("Z", "A", "TE_B", "VDD", "VSS"), "Z", "A", "TE_B",
                              inverting=False, enable_active_low=True, drive=2)
HAND_PF = {"A": 0.005, "TE_B": 0.007, "Z": 0.011}
HAND_TOLERANCE = 1e-6
THRESHOLD_TOLERANCE = 1e-3

# Largest differences from the AC integral in the pincap runs of 2026-12-22 on all six cells, A swept
# with the driver on and TE_B at A = 0: A 0.0094%, TE_B 2.71% (_8 cells; 2.14% on the _2 cells), where
# the off output stage's internal nodes keep the level that the edge left them at, not their DC level.
SECOND_TOLERANCE = {"A": 0.001, "TE_B": 0.04}


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


@pytest.fixture(scope="module")
def corner():
    return kit.load_corners(TIMING_TOML, ["tt"])[0]


def ebufn_2():
    return TristateCell("sg13g2_ebufn_2", ("Z", "A", "TE_B", "VDD", "VSS"), "Z", "A", "TE_B",
                        inverting=False, enable_active_low=True, drive=2)


# plans

def test_pin_plan_moves_each_pin_rail_to_rail_at_each_level_of_the_other():
    pins, edges, sweeps = capacitance.pin_plan(ebufn_2(), VDD)
    assert pins == ["a", "te_b"]
    assert sweeps == []
    assert len({edge.name for edge in edges}) == len(edges) == 8
    seen = set()
    for edge in edges:
        other = {"A": "te_b", "TE_B": "a"}[edge.pin]
        assert (edge.start, edge.end) == ((0.0, VDD) if edge.edge == "rise" else (VDD, 0.0))
        assert edge.levels[other] == edge.other_level * VDD and edge.swings[other] == 0.0
        seen.add((edge.pin, edge.edge, edge.other_level))
    assert seen == {(pin, name, level) for pin in ("A", "TE_B") for name in ("rise", "fall") for level in (0, 1)}


def test_z_plan_holds_the_data_pin_and_moves_z():
    pins, edges, sweeps = capacitance.z_plan(ebufn_2(), VDD)
    assert pins == ["a", "z"]
    assert [(edge.pin, edge.edge, edge.other_level, edge.start, edge.end, edge.levels["a"]) for edge in edges] == [
        ("Z", "rise", 0, 0.0, VDD, 0.0), ("Z", "fall", 0, VDD, 0.0, 0.0),
        ("Z", "rise", 1, 0.0, VDD, VDD), ("Z", "fall", 1, VDD, 0.0, VDD)]
    assert [(sweep.driven, sweep.levels["a"]) for sweep in sweeps] == [("z", 0.0), ("z", VDD)]


@pytest.mark.parametrize("state", [("Z", 0), ("A", 2), ("A", True), ("nokit", 0)])
def test_second_simulation_of_an_unknown_pin_or_level_fails(state):
    with pytest.raises(CapacitanceError, match="no second simulation"):
        capacitance.pin_plan(ebufn_2(), VDD, [state])


def test_smallest_table_load_is_the_templates_first_load_times_the_drive(corner):
    template = header_module.read(os.path.expandvars(SHIPPED)).template("TIMING_DELAY_7x7ds1")
    assert capacitance.LOAD_PER_DRIVE_PF == template.index_2[0]
    cell = TristateCell("sg13g2_ebufn_8", ("Z", "A", "TE_B", "VDD", "VSS"), "Z", "A", "TE_B", False, True, 8)
    pins, edges, sweeps = capacitance.pin_plan(cell, VDD)
    text = capacitance.deck("pincap.sp.j2", "t", cell, "h", "n", VDD, pins, edges, sweeps, capacitance.PIN_RAMP_NS,
                            load=f"{capacitance.LOAD_PER_DRIVE_PF * 8 * 1e-12!r}")
    assert re.search(r"^cload z 0 8e-15$", text, re.M)
    assert re.search(r"^vedge edge 0 pwl\(0 0 1e-10 0 2\.66666666667e-10 1\)$", text, re.M)


def test_z_deck_holds_the_enable_at_the_level_asked_for():
    cell = ebufn_2()
    pins, edges, sweeps = capacitance.z_plan(cell, VDD)
    for level, volts in ((1, "1.2"), (0, "0.0")):
        text = capacitance.deck("zcap.sp.j2", "t", cell, "h", "n", VDD, pins, edges, sweeps, capacitance.Z_RAMP_NS,
                                enable="te_b", enable_level=repr(level * VDD))
        assert re.findall(r"^venable .*$", text, re.M) == [f"venable te_b 0 dc {volts}"]
        assert "cload" not in text


# charge over swing

def ramp(start, end, capacitance_f, direct=0.0, stop=3e-9):
    """A smooth edge from 0.1 to 1.1 ns; the current is ngspice's, from the source's + to - terminal."""
    time = np.arange(0.0, stop + 1e-15, 2e-12)
    phase = np.clip((time - 0.1e-9) / 1e-9, 0.0, 1.0)
    voltage = start + (end - start) * 0.5 * (1.0 - np.cos(math.pi * phase))
    inside = (phase > 0.0) & (phase < 1.0)
    slope = np.where(inside, (end - start) * 0.5 * math.pi / 1e-9 * np.sin(math.pi * phase), 0.0)
    return time, voltage, -capacitance_f * slope - direct


@pytest.mark.parametrize("start, end", [(0.0, VDD), (VDD, 0.0)], ids=["rise", "fall"])
def test_charge_over_swing_of_a_capacitor_is_its_value_on_both_edges(start, end):
    time, voltage, current = ramp(start, end, 5e-15)
    value = capacitance.charge_capacitance(time, voltage, current, start, end, TAIL, "here")
    assert value == pytest.approx(5e-15, rel=1e-5)


@pytest.mark.parametrize("start, end", [(0.0, VDD), (VDD, 0.0)], ids=["rise", "fall"])
def test_steady_current_is_settled_and_counted_in_the_charge(start, end):
    # 10 uA into the pin over 3 ns is 30 fC, against 6 fC of capacitor charge
    time, voltage, current = ramp(start, end, 5e-15, direct=10e-6)
    value = capacitance.charge_capacitance(time, voltage, current, start, end, TAIL, "here")
    assert value == pytest.approx((5e-15 * (end - start) + 10e-6 * 3e-9) / (end - start), rel=1e-5)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["more", "less"])
@pytest.mark.parametrize("factor, settled", [(0.9, True), (1.1, False)], ids=["inside", "past"])
def test_settle_limit(sign, factor, settled):
    """Extra current in the last tail only: its charge there is the difference between the two tails."""
    time, voltage, current = ramp(0.0, VDD, 5e-15)
    fraction = factor * capacitance.SETTLE_FRACTION
    extra = sign * fraction * 5e-15 * VDD / (1.0 - sign * fraction) / TAIL
    current = current - np.where(time > time[-1] - TAIL + 1e-15, extra, 0.0)
    if settled:
        capacitance.charge_capacitance(time, voltage, current, 0.0, VDD, TAIL, "here")
    else:
        with pytest.raises(CapacitanceError, match="here: not settled"):
            capacitance.charge_capacitance(time, voltage, current, 0.0, VDD, TAIL, "here")


@pytest.mark.parametrize("end_of_waveform", ["starts", "ends"])
@pytest.mark.parametrize("factor, passes", [(0.5, True), (1.5, False)], ids=["inside", "past"])
def test_driven_pin_must_start_and_end_at_the_planned_levels(end_of_waveform, factor, passes):
    time, voltage, current = ramp(0.0, VDD, 5e-15)
    index = 0 if end_of_waveform == "starts" else -1
    voltage[index] += factor * capacitance.LEVEL_TOLERANCE_V
    if passes:
        capacitance.charge_capacitance(time, voltage, current, 0.0, VDD, TAIL, "here")
    else:
        with pytest.raises(CapacitanceError, match=f"the driven pin {end_of_waveform} at"):
            capacitance.charge_capacitance(time, voltage, current, 0.0, VDD, TAIL, "here")


def test_a_swapped_edge_fails_on_its_levels():
    time, voltage, current = ramp(VDD, 0.0, 5e-15)
    with pytest.raises(CapacitanceError, match="starts at 1.2 V, the plan has 0.0 V"):
        capacitance.charge_capacitance(time, voltage, current, 0.0, VDD, TAIL, "here")


@pytest.mark.parametrize("damage", ["nan", "short", "time order", "zero swing", "one sample", "short window"])
def test_garbled_waveform_fails(damage):
    time, voltage, current = ramp(0.0, VDD, 5e-15)
    start, end = 0.0, VDD
    if damage == "nan":
        current[100] = math.nan
    elif damage == "short":
        current = current[:-1]
    elif damage == "time order":
        time[50], time[51] = time[51], time[50]
    elif damage == "zero swing":
        end = 0.0
    elif damage == "one sample":
        time, voltage, current = time[:1], voltage[:1], current[:1]
    else:
        keep = time <= 1.8 * TAIL
        time, voltage, current = time[keep], voltage[keep], current[keep]
        end = voltage[-1]
    with pytest.raises(CapacitanceError, match="here"):
        capacitance.charge_capacitance(time, voltage, current, start, end, TAIL, "here")


# charge to the delay threshold

def two_slopes(start, end, below_f, above_f, stop=3e-9):
    """A linear edge from 0.1 to 1.1 ns into a capacitance of below_f under VDD/2 and above_f over it."""
    time = np.arange(0.0, stop + 1e-15, 2e-12)
    voltage = start + (end - start) * np.clip((time - 0.1e-9) / 1e-9, 0.0, 1.0)
    inside = (time > 0.1e-9) & (time < 1.1e-9)
    slope = np.where(inside, (end - start) / 1e-9, 0.0)
    return time, voltage, -np.where(voltage < 0.5 * VDD, below_f, above_f) * slope


@pytest.mark.parametrize("start, end, first", [(0.0, VDD, 3e-15), (VDD, 0.0, 8e-15)], ids=["rise", "fall"])
def test_charge_to_the_threshold_is_that_of_the_first_half_alone(start, end, first):
    """Hand figure: 3 fF under VDD/2 and 8 fF over it; up to 50% an edge sees only the side it starts on, and the
    full swing their mean, 5.5 fF."""
    time, voltage, current = two_slopes(start, end, 3e-15, 8e-15)
    half = capacitance.threshold_capacitance(time, voltage, current, start, end, 0.5, "here")
    full = capacitance.charge_capacitance(time, voltage, current, start, end, TAIL, "here")
    assert half == pytest.approx(first, rel=2e-3)
    assert full == pytest.approx(5.5e-15, rel=2e-3)


def test_charge_to_a_threshold_off_the_sample_grid_is_interpolated():
    """A 10 fF capacitor to 30% of the swing: the crossing lies between samples; Q / (0.3 VDD) stays 10 fF."""
    time, voltage, current = two_slopes(0.0, VDD, 10e-15, 10e-15)
    value = capacitance.threshold_capacitance(time, voltage, current, 0.0, VDD, 0.3001, "here")
    assert value == pytest.approx(10e-15, rel=1e-6)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.1, 1.5, math.nan, "0.5", None, True])
def test_threshold_outside_the_swing_or_garbled_fails(fraction):
    time, voltage, current = two_slopes(0.0, VDD, 3e-15, 8e-15)
    with pytest.raises(CapacitanceError, match="here"):
        capacitance.threshold_capacitance(time, voltage, current, 0.0, VDD, fraction, "here")


@pytest.mark.parametrize("damage", ["nan", "short", "time order", "zero swing", "swapped edge"])
def test_garbled_waveform_fails_at_the_threshold(damage):
    time, voltage, current = two_slopes(0.0, VDD, 3e-15, 8e-15)
    start, end = 0.0, VDD
    if damage == "nan":
        voltage[200] = math.nan
    elif damage == "short":
        voltage = voltage[:-1]
    elif damage == "time order":
        time[50], time[51] = time[51], time[50]
    elif damage == "zero swing":
        end = 0.0
    else:
        start, end = VDD, 0.0
    with pytest.raises(CapacitanceError, match="here"):
        capacitance.threshold_capacitance(time, voltage, current, start, end, 0.5, "here")


@pytest.mark.parametrize("fraction, rising, part", [(0.5, True, slice(0, 241)), (0.5, False, slice(240, 481)),
                                                     (0.25, True, slice(0, 121)), (0.75, False, slice(360, 481))])
def test_threshold_part_of_the_sweep(fraction, rising, part):
    assert capacitance.threshold_part(481, fraction, rising, "here") == part


@pytest.mark.parametrize("fraction", [0.3001, 0.5 + 1 / 480, 0.0, 1.0, "0.5"], ids=["off-level", "odd-level", "rail",
                                                                               "other-rail", "text"])
def test_threshold_off_an_even_sweep_level_fails(fraction):
    with pytest.raises(CapacitanceError, match="here"):
        capacitance.threshold_part(481, fraction, True, "here")


def test_ac_integral_to_the_threshold_is_that_of_its_half():
    """C(V) = 2 fF + 5 fF V / VDD on the sweep levels of the deck: 3.25 fF from 0 to VDD/2, 5.75 fF from VDD/2 to
    VDD, against 4.5 fF over the whole swing."""
    levels, _ = capacitance.sweep_levels(VDD)
    currents = ac_currents(2e-15 + 5e-15 * levels / VDD)
    rise = capacitance.threshold_part(len(levels), 0.5, True, "here")
    fall = capacitance.threshold_part(len(levels), 0.5, False, "here")
    below, _ = capacitance.ac_capacitance(levels[rise], currents[rise], capacitance.FREQUENCY, "here")
    above, _ = capacitance.ac_capacitance(levels[fall], currents[fall], capacitance.FREQUENCY, "here")
    assert below == pytest.approx(3.25e-15, rel=1e-12)
    assert above == pytest.approx(5.75e-15, rel=1e-12)


# AC integral

def ac_currents(curve, frequency=capacitance.FREQUENCY):
    return -2.0 * math.pi * frequency * np.asarray(curve)


def test_ac_integral_of_a_capacitor_is_its_value():
    levels = np.linspace(0.0, VDD, 241)
    fine, coarse = capacitance.ac_capacitance(levels, ac_currents(np.full(241, 7e-15)), capacitance.FREQUENCY, "here")
    assert fine == pytest.approx(7e-15, rel=1e-12)
    assert coarse == pytest.approx(7e-15, rel=1e-12)


def test_ac_integral_of_a_linear_capacitance_is_its_mean():
    levels = np.linspace(0.0, VDD, 241)
    curve = 2e-15 + 5e-15 * levels / VDD
    fine, _ = capacitance.ac_capacitance(levels, ac_currents(curve), capacitance.FREQUENCY, "here")
    assert fine == pytest.approx(4.5e-15, rel=1e-12)


@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)], ids=["inside", "past"])
def test_resolution_limit(factor, passes):
    """A spike on one level that every other level skips: fine - coarse = spike x step / swing."""
    levels = np.linspace(0.0, VDD, 241)
    step = levels[1]
    fraction = factor * capacitance.RESOLUTION_FRACTION
    share = fraction * 5e-15 / (1.0 - fraction)
    curve = np.full(241, 5e-15)
    curve[121] += share * VDD / step
    arguments = (levels, ac_currents(curve), capacitance.FREQUENCY, "here")
    if passes:
        fine, coarse = capacitance.ac_capacitance(*arguments)
        assert fine - coarse == pytest.approx(share, rel=1e-9)
    else:
        with pytest.raises(CapacitanceError, match="here: the AC integral"):
            capacitance.ac_capacitance(*arguments)


@pytest.mark.parametrize("damage", ["even count", "two levels", "nan", "order", "short"])
def test_garbled_ac_sweep_fails(damage):
    levels = np.linspace(0.0, VDD, 241)
    currents = ac_currents(np.full(241, 5e-15))
    if damage == "even count":
        levels, currents = levels[:-1], currents[:-1]
    elif damage == "two levels":
        levels, currents = levels[:2], currents[:2]
    elif damage == "nan":
        currents[7] = math.nan
    elif damage == "order":
        levels[3], levels[4] = levels[4], levels[3]
    else:
        currents = currents[:-2]
    with pytest.raises(CapacitanceError, match="here"):
        capacitance.ac_capacitance(levels, currents, capacitance.FREQUENCY, "here")


# records

def pin_results(values):
    """values maps (pin, edge, other level) to pF."""
    other = {"A": "TE_B", "TE_B": "A"}
    return {"cell": "case", "edges": [{"pin": pin, "edge": edge, "state": f"{other.get(pin, 'A')}={level}",
                                       "capacitance_pf": value} for (pin, edge, level), value in values.items()]}


def unequal_pins(order):
    first, second = (0, 1) if order == "low first" else (1, 0)
    return {
        ("A", "rise", first): 0.003, ("A", "rise", second): 0.004,
        ("A", "fall", first): 0.006, ("A", "fall", second): 0.005,
        ("TE_B", "rise", first): 0.009, ("TE_B", "rise", second): 0.008,
        ("TE_B", "fall", first): 0.010, ("TE_B", "fall", second): 0.012,
    }


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_pin_record_takes_the_larger_the_range_and_the_mean(order):
    record = capacitance.pin_record(pin_results(unequal_pins(order)))
    assert record == {
        "A": {"direction": "input", "rise_capacitance_pf": 0.004, "rise_capacitance_range_pf": [0.003, 0.004],
              "fall_capacitance_pf": 0.006, "fall_capacitance_range_pf": [0.005, 0.006],
              "capacitance_pf": pytest.approx(0.005, rel=1e-12)},
        "TE_B": {"direction": "input", "rise_capacitance_pf": 0.009, "rise_capacitance_range_pf": [0.008, 0.009],
                 "fall_capacitance_pf": 0.012, "fall_capacitance_range_pf": [0.010, 0.012],
                 "capacitance_pf": pytest.approx(0.0105, rel=1e-12)},
    }


@pytest.mark.parametrize("change, message", [
    (lambda v: v.pop(("A", "rise", 1)), r"pin A rise has states \['TE_B=0'\], expected 2 states of TE_B"),
    (lambda v: v.pop(("TE_B", "fall", 0)), r"pin TE_B fall has states \['A=1'\], expected 2 states of A"),
    (lambda v: [v.pop(key) for key in list(v) if key[0] == "TE_B"], r"expected 1 states of no other pin"),
    (lambda v: v.update({("Z", "rise", 0): 0.001}), r"pin A rise has states \['TE_B=0', 'TE_B=1'\], expected 4"),
    (lambda v: v.update({("A", "rise", 2): 0.001}), "unknown edge or state"),
    (lambda v: v.update({("A", "up", 0): 0.001}), "unknown edge or state"),
    (lambda v: v.update({("A", "rise", 0): "3 fF"}), "is not a number"),
    (lambda v: v.update({("A", "rise", 0): None}), "is not a number"),
    (lambda v: v.update({("A", "rise", 0): math.nan}), "is not a finite number"),
    (lambda v: v.update({("A", "rise", 0): True}), "is not a number"),
    (lambda v: v.update({("A", "fall", 1): -0.004}), "is not a positive capacitance"),
    (lambda v: v.update({("A", "fall", 1): 0.0}), "is not a positive capacitance"),
    (lambda v: v.clear(), "no edges"),
], ids=["no-level", "no-edge", "one-pin", "third-pin", "level-2", "edge-name", "text", "none", "nan", "bool",
        "negative", "zero", "empty"])
def test_incomplete_or_garbled_pin_results_fail(change, message):
    values = unequal_pins("low first")
    change(values)
    with pytest.raises(CapacitanceError, match=message):
        capacitance.pin_record(pin_results(values))


def test_repeated_pin_figure_fails():
    results = pin_results(unequal_pins("low first"))
    results["edges"].append(dict(results["edges"][0]))
    with pytest.raises(CapacitanceError, match="is given twice"):
        capacitance.pin_record(results)


@pytest.mark.parametrize("results", [None, {}, {"edges": None}, {"edges": "edges"}, {"edges": [3]}])
def test_missing_pin_results_fail(results):
    with pytest.raises(CapacitanceError):
        capacitance.pin_record(results)


def z_results(rise, fall, full=((0.004, 0.006), (0.007, 0.003))):
    levels = {str(level): {"rise_pf": rise[level], "fall_pf": fall[level], "rise_full_swing_pf": full[0][level],
                           "fall_full_swing_pf": full[1][level]} for level in (0, 1)}
    return {"cell": "case", "a_levels": levels}


@pytest.mark.parametrize("rise, fall", [((0.0045, 0.0057), (0.0053, 0.0049)), ((0.0057, 0.0045), (0.0049, 0.0053))],
                         ids=["rise-high-at-1", "rise-high-at-0"])
def test_z_record_takes_the_larger_over_a_levels_and_their_mean(rise, fall):
    assert capacitance.z_record(z_results(rise, fall)) == {
        "direction": "output", "rise_capacitance_pf": 0.0057, "fall_capacitance_pf": 0.0053,
        "capacitance_pf": pytest.approx(0.0055, rel=1e-12)}


@pytest.mark.parametrize("full", [((0.004, 0.006), (0.007, 0.003)), ((0.006, 0.004), (0.003, 0.007))],
                         ids=["rise-high-at-1", "rise-high-at-0"])
def test_full_swing_figures_take_the_larger_over_a_levels(full):
    assert capacitance.z_full_swing(z_results((0.0045, 0.0057), (0.0053, 0.0049), full)) == {
        "rise": 0.006, "fall": 0.007}


def test_full_swing_figure_missing_fails():
    results = z_results((0.0045, 0.0057), (0.0053, 0.0049))
    results["a_levels"]["1"].pop("fall_full_swing_pf")
    with pytest.raises(CapacitanceError, match="no fall_full_swing_pf figure at data level 1"):
        capacitance.z_full_swing(results)


@pytest.mark.parametrize("change, message", [
    (lambda r: r["a_levels"].pop("1"), r"data levels \['0'\]"),
    (lambda r: r["a_levels"].update({"2": r["a_levels"]["0"]}), "data levels"),
    (lambda r: r["a_levels"].update({1: r["a_levels"].pop("1")}), "data levels"),
    (lambda r: r["a_levels"]["0"].pop("fall_pf"), "no fall_pf figure at data level 0"),
    (lambda r: r["a_levels"]["1"].update({"rise_pf": "x"}), "is not a number"),
    (lambda r: r["a_levels"]["1"].update({"rise_pf": math.inf}), "is not a finite number"),
    (lambda r: r["a_levels"]["1"].update({"fall_pf": -0.005}), "is not a positive capacitance"),
    (lambda r: r["a_levels"].clear(), r"data levels \[\]"),
    (lambda r: r.pop("a_levels"), "data levels None"),
], ids=["no-level", "extra-level", "number-key", "no-edge", "text", "inf", "negative", "empty", "absent"])
def test_incomplete_or_garbled_z_results_fail(change, message):
    results = z_results((0.0045, 0.0057), (0.0053, 0.0049))
    change(results)
    with pytest.raises(CapacitanceError, match=message):
        capacitance.z_record(results)


# jobs

def test_jobs_put_runs_and_inputs_under_the_build_folder(tmp_path, real_kit, corner):
    cells = ["sg13g2_ebufn_2", "sg13g2_einvn_4"]
    pins = capacitance.pin_jobs(real_kit, corner, cells, tmp_path)
    zs = capacitance.z_jobs(real_kit, corner, cells, tmp_path, THRESHOLDS)
    assert list(pins) == list(zs) == cells
    for name in cells:
        assert pins[name].args[0] == tmp_path / "runs" / "tt" / name / "pincap"
        assert zs[name].args[0] == tmp_path / "runs" / "tt" / name / "zcap"
        assert (tmp_path / "runs" / "tt" / "inputs" / f"{name}.spice").read_text() == real_kit.subcircuits[name].text
    assert (tmp_path / "runs" / "tt" / "inputs" / "header.spice").read_text() == corner.header()
    assert not (tmp_path / "runs" / "tt" / "sg13g2_ebufn_2").exists()


def test_jobs_refuse_a_cell_that_is_not_a_kit_cell(tmp_path, real_kit, corner):
    with pytest.raises(KitError, match="nokit is not a cell of"):
        capacitance.pin_jobs(real_kit, corner, ["nokit"], tmp_path)
    with pytest.raises(KitError, match="nokit is not a cell of"):
        capacitance.z_jobs(real_kit, corner, ["nokit"], tmp_path, THRESHOLDS)


def test_z_jobs_refuse_a_logic_cell(tmp_path, real_kit, corner):
    with pytest.raises(KitError, match="tri-state primitives"):
        capacitance.z_jobs(real_kit, corner, ["sg13g2_inv_1"], tmp_path, THRESHOLDS)


def test_pin_plan_of_a_three_input_cell_holds_every_state_of_the_other_two(real_kit):
    cell = cells.logic_cell(real_kit, "sg13g2_a21oi_1")
    pins, edges, sweeps = capacitance.pin_plan(cell, VDD, capacitance.second_states(cell))
    assert pins == ["a1", "a2", "b1"]
    assert len(edges) == 3 * 4 * 2 == len({edge.name for edge in edges})
    assert {edge.label for edge in edges if edge.pin == "B1"} == {"A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0", "A1=1 A2=1"}
    assert [(sweep.pin, sweep.label) for sweep in sweeps] == [("A1", "A2=1 B1=0"), ("A2", "A1=1 B1=0"),
                                                                ("B1", "A1=0 A2=0")]


def test_pin_plan_of_an_inverter_has_no_state(real_kit):
    cell = cells.logic_cell(real_kit, "sg13g2_inv_1")
    pins, edges, sweeps = capacitance.pin_plan(cell, VDD, capacitance.second_states(cell))
    assert [(edge.name, edge.label) for edge in edges] == [("a_rise_alone", ""), ("a_fall_alone", "")]
    assert [sweep.name for sweep in sweeps] == ["a_ac_alone"]


def test_pin_record_of_three_pins_needs_four_states_each():
    values = {(pin, edge, f"{a}={x} {b}={y}"): 0.002 + 0.001 * x + 0.0005 * y
              for pin, a, b in (("A1", "A2", "B1"), ("A2", "A1", "B1"), ("B1", "A1", "A2"))
              for edge in ("rise", "fall") for x in (0, 1) for y in (0, 1)}
    results = {"cell": "case", "edges": [{"pin": pin, "edge": edge, "state": state, "capacitance_pf": value}
                                         for (pin, edge, state), value in values.items()]}
    assert capacitance.pin_record(results)["B1"]["rise_capacitance_range_pf"] == [0.002, 0.0035]
    results["edges"].pop()
    with pytest.raises(CapacitanceError, match=r"pin B1 fall has states .*, expected 4 states of A1, A2"):
        capacitance.pin_record(results)


def test_z_measurement_refuses_an_unknown_enable_level(tmp_path, real_kit, corner):
    with pytest.raises(CapacitanceError, match="enable level 2 is not 0 or 1"):
        capacitance.measure_z(tmp_path / "run", ebufn_2(), corner, "h", "n", real_kit.spiceinit_path, THRESHOLDS,
                              enable_level=2)


@pytest.mark.parametrize("thresholds", [{"rise": 0.5}, None, {"rise": 0.5, "fall": 0.5, "both": 0.5}])
def test_z_measurement_refuses_thresholds_without_rise_and_fall(tmp_path, real_kit, corner, thresholds):
    with pytest.raises(CapacitanceError, match="do not give rise and fall"):
        capacitance.measure_z(tmp_path / "run", ebufn_2(), corner, "h", "n", real_kit.spiceinit_path, thresholds)


# ngspice: plain capacitors, hand values

@pytest.fixture(scope="module")
def capacitor_runs(tmp_path_factory, real_kit, corner):
    folder = tmp_path_factory.mktemp("capacitors")
    header = folder / "header.spice"
    header.write_text(corner.header())
    netlist = folder / "capacitors.spice"
    netlist.write_text(CAPACITORS)
    pins = capacitance.measure_pins(folder / "pincap", CAPACITOR_CELL, corner, header, netlist,
                                    real_kit.spiceinit_path, second=[("A", 0), ("TE_B", 1)])
    z = capacitance.measure_z(folder / "zcap", CAPACITOR_CELL, corner, header, netlist, real_kit.spiceinit_path,
                              THRESHOLDS)
    return folder, pins, z


def test_capacitor_pins_by_charge_and_by_ac_equal_the_hand_values(capacitor_runs):
    _, pins, _ = capacitor_runs
    assert len(pins["edges"]) == 8 and len(pins["second"]) == 2
    for entry in pins["edges"]:
        assert entry["capacitance_pf"] == pytest.approx(HAND_PF[entry["pin"]], rel=HAND_TOLERANCE), entry
    for entry in pins["second"]:
        assert entry["ac_capacitance_pf"] == pytest.approx(HAND_PF[entry["pin"]], rel=HAND_TOLERANCE), entry
    record = capacitance.pin_record(pins)
    for pin in ("A", "TE_B"):
        for key in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"):
            assert record[pin][key] == pytest.approx(HAND_PF[pin], rel=HAND_TOLERANCE)


def test_capacitor_z_by_charge_and_by_ac_equals_the_hand_value(capacitor_runs):
    _, _, z = capacitor_runs
    assert z["enable_level"] == 1
    for level in ("0", "1"):
        for key in ("rise_full_swing_pf", "fall_full_swing_pf", "ac_rise_pf", "ac_fall_pf", "ac_full_swing_pf"):
            assert z["a_levels"][level][key] == pytest.approx(HAND_PF["Z"], rel=HAND_TOLERANCE), (level, key)

        # The trapezoidal sum loses half the first step's charge after the ramp's corner, where the current
        # jumps; over the full swing the corner at the end gives it back, up to the threshold nothing does.
        for key in ("rise_pf", "fall_pf"):
            assert z["a_levels"][level][key] == pytest.approx(HAND_PF["Z"], rel=THRESHOLD_TOLERANCE), (level, key)
    assert capacitance.z_record(z)["capacitance_pf"] == pytest.approx(HAND_PF["Z"], rel=THRESHOLD_TOLERANCE)


def test_capacitor_runs_echo_every_altered_source(capacitor_runs):
    folder = capacitor_runs[0] / "pincap"
    stdout = (folder / "stdout.txt").read_text()
    assert len(re.findall(r"^tran_swing_a = ", stdout, re.M)) == 8
    assert len(re.findall(r"^ac_current = ", stdout, re.M)) == 2 * (capacitance.SWEEP_INTERVALS + 1)
    assert len(re.findall(r"^ac_level = ", stdout, re.M)) == 2 * (capacitance.SWEEP_INTERVALS + 1)
    assert len(re.findall(r"^ac_held_level_te_b = ", stdout, re.M)) == 1
    assert (folder / "stderr.txt").read_text().strip() == ""


@pytest.mark.parametrize("line, message", [
    ("alter eswing_a gain = $&swings[0]", r"ngspice reported: Error: &swings\[0\]: no such variable"),
    ("alter eswing_a gain = 1.1", r"ngspice held tran_swing_a = 1.1"),
], ids=["wrong-form", "other-value"])
def test_an_alter_that_misses_the_plan_fails_the_run(tmp_path, capacitor_runs, real_kit, line, message):
    folder = capacitor_runs[0]
    pins, edges, _ = capacitance.pin_plan(CAPACITOR_CELL, VDD)
    text = capacitance.deck("pincap.sp.j2", "altered", CAPACITOR_CELL, folder / "header.spice",
                            folder / "capacitors.spice", VDD, pins, edges, [], capacitance.PIN_RAMP_NS, load="2e-15")
    assert text.count("alter eswing_a gain = 1.2\n") == 2
    text = text.replace("alter eswing_a gain = 1.2\n", line + "\n", 1)
    with pytest.raises(ngspice.RunError, match=message):
        capacitance.simulate(tmp_path / "run", text, real_kit.spiceinit_path, pins, edges, [], VDD)


# ngspice: the second simulation on kit cells

@pytest.mark.parametrize("name", ["sg13g2_ebufn_2", "sg13g2_einvn_2"])
def test_pin_capacitance_by_charge_matches_the_ac_integral(tmp_path, real_kit, corner, name):
    cell = tristate_cell(real_kit, name)
    header, netlist = capacitance.inputs(real_kit, corner, name, tmp_path)

    # the data pin with the driver on: with it off, the einvn output stage floats, and the edges of
    # those runs differed from the AC integral by up to 11%; the enable sweep crosses both states
    states = [("A", cell.enable_on), ("TE_B", 0)]
    results = capacitance.measure_pins(tmp_path / "pincap", cell, corner, header, netlist, real_kit.spiceinit_path,
                                       second=states)
    transient = {(e["pin"], e["edge"], e["other_level"]): e["capacitance_pf"] for e in results["edges"]}
    figures, misses = [], []
    for entry in results["second"]:
        ac = entry["ac_capacitance_pf"]
        for edge in ("rise", "fall"):
            value = transient[(entry["pin"], edge, entry["other_level"])]
            error = (value - ac) / ac
            figures.append(f"{entry['pin']} {edge}: {1e3 * value:.4f} fF against AC {1e3 * ac:.4f} fF "
                           f"({100 * error:+.3f}%)")
            if abs(error) > SECOND_TOLERANCE[entry["pin"]]:
                misses.append(figures[-1])
    assert len(figures) == 4
    assert not misses, "; ".join(figures)
