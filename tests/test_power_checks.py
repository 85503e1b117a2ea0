"""Our power checks on tables and runs written here."""

import re

import pytest

from ubet.checks import power
from ubet.checks.power import PowerCheckError

VDD = 1.2


def table(first, last, loads=(0.001, 0.101)):
    """An energy table of two slews; the fastest row runs from first to last pJ over the loads."""
    return {"slews_ns": [0.02, 0.5], "loads_pf": list(loads), "energy_pj": [[first, last], [first + 1, last + 1]]}


def cell(rise, fall):
    return {"case": [{"related_pin": "A", "when": "", "rise": rise, "fall": fall}]}


# internal energy against C VDD^2: 0.1 pF x 1.44 V^2 = 0.144 pJ

def test_flat_energy_passes_with_a_share_of_zero():
    rows, passed = power.energy(cell(table(0.01, 0.01), table(0.01, 0.01)), VDD, 0.1)
    assert passed and [row.share for row in rows] == [0.0, 0.0]


@pytest.mark.parametrize("change, passed", [(0.0144, True), (0.01441, False), (-0.0144, True), (-0.01441, False)],
                         ids=["at the bound", "just past", "falling at the bound", "falling just past"])
def test_share_of_a_tenth_is_the_limit(change, passed):
    rows, result = power.energy(cell(table(0.01, 0.01 + change), table(0.01, 0.01)), VDD, 0.1)
    assert result is passed
    assert rows[0].share == pytest.approx(change / 0.144)


@pytest.mark.parametrize("kept, share", [(1.0, 1.0), (0.5, 0.5)], ids=["load energy kept", "half kept"])
def test_rising_output_that_keeps_the_load_energy_misses(kept, share):
    rise = table(0.01 + kept * 0.001 * 1.44, 0.01 + kept * 0.101 * 1.44)
    rows, passed = power.energy(cell(rise, table(0.01, 0.01)), VDD, 0.1)
    assert not passed and rows[0].share == pytest.approx(share)


def test_falling_output_that_loses_the_load_energy_misses():
    fall = table(0.01 - 0.001 * 1.44, 0.01 - 0.101 * 1.44)
    rows, passed = power.energy(cell(table(0.01, 0.01), fall), VDD, 0.1)
    assert not passed and rows[1].share == pytest.approx(-1.0)


@pytest.mark.parametrize("tables, vdd, bound, message", [
    ({}, VDD, 0.1, "no cells"),
    ({"case": []}, VDD, 0.1, "case has no internal power"),
    (cell(table(0.01, 0.01), table(0.01, 0.01)), 0.0, 0.1, "out of range"),
    (cell(table(0.01, 0.01), table(0.01, 0.01)), VDD, 1.5, "out of range"),
    (cell(table(0.01, float("nan")), table(0.01, 0.01)), VDD, 0.1, "case A rise: table"),
    (cell(table(0.01, 0.01, loads=(0.001,)), table(0.01, 0.01)), VDD, 0.1, "case A rise: table"),
])
def test_garbled_energy_input_fails(tables, vdd, bound, message):
    with pytest.raises(PowerCheckError, match=re.escape(message)):
        power.energy(tables, vdd, bound)


# leakage against the device currents

def run(values):
    return {"cell": "case", "states": [{"when": when, "device_power_w": value * 1e-12} for when, value in values]}


def test_leakage_within_the_bound_passes_and_past_it_misses():
    written = {"case": {"states": {"!A": 100.0, "A": 200.0}}}
    rows, passed = power.leakage(written, {"case": run([("!A", 100.0), ("A", 200.0)])}, 1e-12, 0.001)
    assert passed
    rows, passed = power.leakage(written, {"case": run([("!A", 100.0), ("A", 199.99)])}, 1e-12, 0.001)
    assert not passed and [row.passed for row in rows] == [True, False]
    assert rows[1].error_pct == pytest.approx(0.01 / 199.99 * 100)


@pytest.mark.parametrize("first, second", [(100.0, 200.0), (200.0, 100.0)], ids=["low first", "high first"])
def test_swapped_leakage_states_miss(first, second):
    written = {"case": {"states": {"!A": second, "A": first}}}
    _, passed = power.leakage(written, {"case": run([("!A", first), ("A", second)])}, 1e-12, 0.001)
    assert not passed


def test_leakage_written_twice_too_large_misses():
    written = {"case": {"states": {"!A": 200.0, "A": 400.0}}}
    _, passed = power.leakage(written, {"case": run([("!A", 100.0), ("A", 200.0)])}, 1e-12, 0.001)
    assert not passed


@pytest.mark.parametrize("written, results, message", [
    ({}, {}, "no cells written"),
    ({"case": {"states": {"A": 1.0}}}, {}, "no fresh run of case"),
    ({"case": {"states": {"A": 1.0}}}, {"case": run([("!A", 1.0), ("A", 1.0)])}, "is written with states"),
    ({"case": {"states": {"A": 1.0}}}, {"case": run([("A", 0.0)])}, "device power 0.0 is not positive"),
])
def test_garbled_leakage_input_fails(written, results, message):
    with pytest.raises(PowerCheckError, match=re.escape(message)):
        power.leakage(written, results, 1e-12, 0.001)
