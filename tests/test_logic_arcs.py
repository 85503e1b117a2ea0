"""Arcs of the logic cells: side states, stimulus, and supply charge against the load's C times VDD."""

import os
import re
import tomllib
from pathlib import Path

import pytest

from ubet import kit
from ubet.timing import arcs, cells, header, step_study
from ubet.timing.arcs import ArcError, Point, Thresholds

ROOT = Path(__file__).resolve().parent.parent
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2

with open(TIMING_TOML, "rb") as handle:
    CONFIG = tomllib.load(handle)
BENCH = arcs.Bench(**CONFIG["bench"])
TWENTY_EIGHTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


def arc_of(cell, pin, when=""):
    return next(arc for arc in cell.arcs if arc.related_pin == pin and arc.when == when)


# stimulus

def test_mux_select_arc_of_falling_sense_drops_select_for_a_rising_output(real_kit):
    mux = cells.logic_cell(real_kit, "sg13g2_mux2_1")
    group = arcs.LogicGroup(mux, arc_of(mux, "S", "A0&!A1"))
    assert group.key == "combinational.S.A01-A10"
    assert group.name == "sg13g2_mux2_1 S-X combinational when A0&!A1"
    stimulus = group.stimulus(Point("rise", 0.1, 0.01), BENCH, TWENTY_EIGHTY, VDD)
    assert stimulus.input == "s" and not stimulus.input_rising and stimulus.output_rising
    assert stimulus.waves["a0"] == arcs.constant(VDD)
    assert stimulus.waves["a1"] == arcs.constant(0.0)
    assert stimulus.waves["s"][1] == VDD and stimulus.waves["s"][5] == 0.0


def test_nand_arc_holds_the_other_input_high(real_kit):
    nand = cells.logic_cell(real_kit, "sg13g2_nand2_1")
    group = arcs.LogicGroup(nand, arc_of(nand, "A"))
    assert group.key == "combinational.A"
    stimulus = group.stimulus(Point("fall", 0.1, 0.01), BENCH, TWENTY_EIGHTY, VDD)
    assert stimulus.waves["b"] == arcs.constant(VDD)
    assert stimulus.input_rising and not stimulus.output_rising


def test_side_state_that_does_not_move_the_output_fails(real_kit):
    nand = cells.logic_cell(real_kit, "sg13g2_nand2_1")
    blocked = cells.Arc("A", (("B", 0),), "negative_unate", "", "")
    with pytest.raises(ArcError, match=re.escape("sg13g2_nand2_1 A-Y combinational: the state does not move")):
        arcs.LogicGroup(nand, blocked).stimulus(Point("rise", 0.1, 0.01), BENCH, TWENTY_EIGHTY, VDD)


def test_sense_against_the_function_fails(real_kit):
    inverter = cells.logic_cell(real_kit, "sg13g2_inv_1")
    wrong = cells.Arc("A", (), "positive_unate", "", "")
    with pytest.raises(ArcError, match="the state does not move the output fall"):
        arcs.LogicGroup(inverter, wrong).stimulus(Point("fall", 0.1, 0.01), BENCH, TWENTY_EIGHTY, VDD)


@pytest.mark.parametrize("point, message", [
    (Point("up", 0.1, 0.01), "edge 'up' is not rise or fall"),
    (Point("rise", 0.0, 0.01), "must be positive"),
    (Point("rise", 0.1, -0.01), "must be positive"),
])
def test_bad_point_fails(real_kit, point, message):
    inverter = cells.logic_cell(real_kit, "sg13g2_inv_1")
    with pytest.raises(ArcError, match=message):
        arcs.LogicGroup(inverter, arc_of(inverter, "A")).stimulus(point, BENCH, TWENTY_EIGHTY, VDD)


# runs with ngspice

LOADS = (0.01, 0.05)


@pytest.fixture(scope="module")
def mux_runs(real_kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("inputs")
    corner = kit.load_corners(TIMING_TOML, ["tt"])[0]
    (folder / "header.spice").write_text(corner.header())
    (folder / "sg13g2_mux2_1.spice").write_text(real_kit.subcircuits["sg13g2_mux2_1"].text)
    _, candidates = step_study.steps(CONFIG)
    step = next(candidate for candidate in candidates if candidate.name == "trap-lte-50ps")
    thresholds = Thresholds.of(header.read(os.path.expandvars(SHIPPED)))
    mux = cells.logic_cell(real_kit, "sg13g2_mux2_1")
    points = [Point(edge, 0.0966, load) for edge in arcs.EDGES for load in LOADS]
    found = {}
    for when in ("A0&!A1", "!A0&A1"):
        group = arcs.LogicGroup(mux, arc_of(mux, "S", when))
        results = arcs.run(tmp_path_factory.mktemp("run"), group, points, step, corner, thresholds, BENCH,
                           folder / "header.spice", folder / "sg13g2_mux2_1.spice", real_kit.spiceinit_path)
        found[when] = {(r["edge"], r["load_pf"]): r for r in results}
    return found


@pytest.mark.parametrize("when", ["A0&!A1", "!A0&A1"])
def test_select_arcs_measure_both_edges(mux_runs, when):
    for result in mux_runs[when].values():
        assert 0.0 < result["delay_ns"] < 1.0 and 0.0 < result["transition_ns"] < 1.0, result
        assert result["window_ns"] > 0.3


@pytest.mark.parametrize("when", ["A0&!A1", "!A0&A1"])
def test_supply_charge_grows_by_the_load_times_vdd_on_a_rising_output(mux_runs, when):
    # By hand: the internal charge hardly moves with load, so the charge of a rising output grows by
    # VDD x the added load (1.2 V x 40 fF = 48 fC), and that of a falling output by nothing. A factor of 2 or a
    # swapped edge misses by 48 fC, 10 times the 5% allowed.
    runs = mux_runs[when]
    rising = (runs[("rise", LOADS[1])]["charge_pc"] - runs[("rise", LOADS[0])]["charge_pc"]) * 1e3
    falling = (runs[("fall", LOADS[1])]["charge_pc"] - runs[("fall", LOADS[0])]["charge_pc"]) * 1e3
    expected = VDD * (LOADS[1] - LOADS[0]) * 1e3
    assert rising == pytest.approx(expected, rel=0.05)
    assert abs(falling) < 0.05 * expected
