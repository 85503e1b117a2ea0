"""Leakage power per input state: plan, deck, figures, Liberty entries, our check, and ngspice runs of two cells."""

import copy
import math
import tomllib
from itertools import combinations
from pathlib import Path

import pytest

from ubet import kit, ngspice
from ubet.kit import KitError, read_subcircuits
from ubet.timing import leakage
from ubet.timing.cells import LogicCell, TristateCell, cell_of, when
from ubet.timing.leakage import LeakageError

ROOT = Path(__file__).resolve().parent.parent
TIMING_TOML = ROOT / "config" / "timing.toml"
with open(TIMING_TOML, "rb") as handle:
    BOUND_PCT = tomllib.load(handle)["checks"]["leakage_second_bound_pct"]
VDD = 1.2
PICOWATT = 1e-12

# A made-up inverter with an n-channel device from VDD to the output, so that both polarities and both ends of
# PSP's drain-source GMIN meet the supply.
MIXED = """.subckt case_mixed Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 VDD A Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""
MIXED_CELL = LogicCell("case_mixed", ("Y", "A", "VDD", "VSS"), "Y", ("A",), 1, (("not", ("Y", "A")),))


def mixed():
    return read_subcircuits(MIXED)["case_mixed"]


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


@pytest.fixture(scope="module")
def corner():
    return kit.load_corners(TIMING_TOML, ["tt"])[0]


# plan and deck

def test_states_are_every_assignment_first_pin_slowest():
    cell = LogicCell("case", ("Y", "A", "B", "C", "VDD", "VSS"), "Y", ("A", "B", "C"), 1, ())
    found = leakage.states(cell)
    assert [list(state.levels.values()) for state in found] == [
        [0, 0, 0], [0, 0, 1], [0, 1, 0], [0, 1, 1], [1, 0, 0], [1, 0, 1], [1, 1, 0], [1, 1, 1]]
    assert [list(state.levels) for state in found] == [["A", "B", "C"]] * 8
    assert found[5].name == "a1_b0_c1"


def test_plan_probes_every_terminal_on_vdd_and_the_nodes_of_each_channel(real_kit):
    cell = TristateCell("sg13g2_ebufn_2", ("Z", "A", "TE_B", "VDD", "VSS"), "Z", "A", "TE_B",
                        inverting=False, enable_active_low=True, drive=2)
    work = leakage.plan(cell, real_kit.subcircuits["sg13g2_ebufn_2"])
    assert work.pins == ("a", "te_b")
    assert [(t.instance, t.terminal, t.kind) for t in work.terminals if t.net == "VDD"] == [
        ("xp2", "s", "pmos"), ("xp2", "b", "pmos"), ("xp3", "b", "pmos"), ("xp1", "s", "pmos"),
        ("xp1", "b", "pmos"), ("xp0", "s", "pmos"), ("xp0", "b", "pmos")]
    assert {t.terminal for t in work.terminals if t.net != "VDD"} == {"g"}
    assert {t.net for t in work.terminals} == {"VDD", "A", "TE_B"}
    assert work.terminals[0].vector == "@n.xdut.xp2.nsg13_lv_pmos[ise]"
    assert [(c.instance, c.drain, c.source) for c in work.channels] == [
        ("xp2", "net2", "VDD"), ("xp1", "net3", "VDD"), ("xp0", "net1", "VDD")]
    assert work.nodes == {"net2": ("voltage_net2", "xdut.net2"), "net3": ("voltage_net3", "xdut.net3"),
                          "net1": ("voltage_net1", "xdut.net1")}


@pytest.mark.parametrize("text, message", [
    (MIXED.replace("XN0", "R1 VDD Y 1k\nXN0"), "R1 are not lv devices"),
    (MIXED.replace("XN0 Y A VSS VSS sg13_lv_nmos", "XN0 Y A VDD VSS sg13_lv_nmos_hv"), "is not an lv device"),
    (".subckt case_mixed Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n",
     "no lv device has a terminal on VDD"),
    (MIXED.replace("XN0 Y A VSS VSS", "XN0 Y A VSS"), "has 3 nodes"),
    (MIXED.replace("XP0 Y A VDD VDD", "XP0 Y A VDD VDD VDD"), "has 5 nodes"),
    (MIXED.replace("XN1 VDD A Y", "XN1 VDD A net-1"), "cannot name an ngspice vector"),
], ids=["resistor", "other-model-on-vdd", "no-vdd-device", "three-nodes", "five-nodes", "odd-node-name"])
def test_plan_refuses_a_cell_whose_supply_current_it_cannot_account_for(text, message):
    with pytest.raises(KitError, match=message):
        leakage.plan(MIXED_CELL, read_subcircuits(text)["case_mixed"])


def test_plan_refuses_ports_that_differ_from_the_cell():
    cell = LogicCell("case_mixed", ("A", "Y", "VDD", "VSS"), "Y", ("A",), 1, (("not", ("Y", "A")),))
    with pytest.raises(KitError, match="subcircuit ports"):
        leakage.plan(cell, mixed())


@pytest.mark.parametrize("name, count", [("sg13g2_ebufn_2", 4), ("sg13g2_mux2_1", 8)])
def test_deck_alters_every_input_per_state_and_echoes_every_figure(real_kit, corner, name, count):
    cell = cell_of(real_kit, name)
    work, text = leakage.deck(cell, real_kit.subcircuits[name], corner, "header.spice", "cell.spice")
    lines = text.splitlines()
    assert len(work.states) == count
    assert lines.count("op") == count
    assert f"xdut {' '.join(port.lower() for port in cell.ports)} {name}" in lines
    assert f"option {leakage.OPTIONS}" in lines
    assert not any(line.startswith(("cload", "rload")) for line in lines)
    for pin in work.pins:
        assert f"vlevel_{pin} {pin} 0 dc 0" in lines
        alters = [line.split("= ")[1] for line in lines if line.startswith(f"alter vlevel_{pin} dc = ")]
        assert alters == [repr(state.levels[pin.upper()] * VDD) for state in work.states]
    echoes = ["supply_level", "supply_current", "output_voltage"]
    echoes += [f"{kind}_{pin}" for pin in work.pins for kind in ("level", "input_current")]
    echoes += [terminal.name for terminal in work.terminals] + [name_ for name_, _ in work.nodes.values()]
    for echo in echoes:
        assert lines.count(f"print {echo}") == count, echo
        assert sum(line.startswith(f"let {echo} = ") for line in lines) == count, echo
    assert lines.index("op") > lines.index(f"alter vlevel_{work.pins[-1]} dc = 0.0")


# device currents against a hand calculation

def test_device_current_adds_both_polarities_and_the_drain_source_gmin_by_hand():
    work = leakage.plan(MIXED_CELL, mixed())
    assert [t.name for t in work.terminals] == ["current_xp0_s", "current_xp0_b", "current_xn1_d", "current_xp0_g",
                                                "current_xn1_g", "current_xn0_g"]
    reported = {"current_xp0_s": -30e-12, "current_xp0_b": -2e-15, "current_xn1_d": 7e-12, "current_xp0_g": 3e-15,
                "current_xn1_g": 5e-15, "current_xn0_g": 4e-15}
    # A high: the output at 0.1 V. XP0 takes 30 pA + 2 fA into its source and bulk (PSP gives them negative),
    # XN1 7 pA into its drain; GMIN takes 1e-15 x 1.1 V into XP0's source and into XN1's drain.
    hand = 30e-12 + 2e-15 + 7e-12 + 2 * 1.1e-15
    assert leakage.device_current(reported, {"Y": 0.1}, work, VDD) == pytest.approx(hand, rel=1e-12)
    # from A: 5 fA and 4 fA into the n-channel gates, 3 fA out of the p-channel one (PSP's sign again)
    assert leakage.device_current(reported, {"Y": 0.1}, work, VDD, "A") == pytest.approx(6e-15, rel=1e-12)


# reading a run

MIXED_FIGURES = {"supply_level": (VDD, VDD), "level_a": (0.0, VDD), "input_current_a": (1e-12, 1e-12),
                 "supply_current": (-40e-12, -54e-12), "output_voltage": (VDD, 5e-8),
                 "current_xp0_s": (-40e-12, -54e-12), "current_xp0_b": (-1e-21, -1e-21), "current_xn1_d": (0.0, 0.0),
                 "current_xp0_g": (0.0, 0.0), "current_xn1_g": (0.0, 0.0), "current_xn0_g": (-1e-12, -1e-12),
                 "voltage_y": (VDD, 5e-8)}


def fake_stdout(figures=None, drop=None, replace=None, **changes):
    """Stdout of a run as the deck prints it, state by state; drop removes an echo, replace garbles one."""
    figures = {**(figures or MIXED_FIGURES), **changes}
    lines = ["Circuit: * leakage case tt"]
    for index in range(len(figures["supply_level"])):
        for name, values in figures.items():
            if drop == (name, index):
                continue
            lines.append(replace[1] if replace and replace[0] == (name, index) else f"{name} = {values[index]!r}")
    return "\n".join(lines) + "\n"


def read_mixed(stdout):
    return leakage.read(stdout, MIXED_CELL, leakage.plan(MIXED_CELL, mixed()), VDD, "case")


def test_read_takes_the_delivered_current_and_the_device_sum_per_state():
    found = read_mixed(fake_stdout())
    assert [state["when"] for state in found] == ["!A", "A"]
    assert [state["levels"] for state in found] == [{"A": 0}, {"A": 1}]
    assert [state["output_level"] for state in found] == [1, 0]
    assert found[0]["current_a"] == 40e-12
    # all sources: the supply's 54 pA, and the input, which takes 1 pA back from the cell at VDD
    assert found[1]["power_w"] == pytest.approx(VDD * 54e-12 - VDD * 1e-12, rel=1e-12)
    assert found[1]["device_input_power_w"] == pytest.approx(-VDD * 1e-12, rel=1e-12)
    assert found[0]["device_input_power_w"] == 0.0
    assert found[1]["device_current_a"] == pytest.approx(54e-12 + 1e-21 + 2e-15 * (VDD - 5e-8), rel=1e-12)
    assert found[0]["device_current_a"] == pytest.approx(40e-12 + 1e-21, rel=1e-12)
    assert found[0]["input_current_a"] == {"A": -1e-12}
    assert [state["input_power_w"] for state in found] == [0.0, pytest.approx(-VDD * 1e-12, rel=1e-12)]


@pytest.mark.parametrize("damage, message", [
    ({"drop": ("supply_current", 1)}, "1 values of supply_current, the plan has 2"),
    ({"drop": ("current_xp0_b", 0)}, "1 values of current_xp0_b"),
    ({"drop": ("output_voltage", 0)}, "output_voltage"),
    ({"drop": ("supply_level", 1)}, "1 echoes of supply_level"),
    ({"drop": ("level_a", 0)}, "1 echoes of level_a"),
    ({"replace": (("supply_current", 0), "supply_current = -4.0e-11x")}, "is not a number"),
    ({"replace": (("current_xn1_d", 1), "current_xn1_d = nan")}, "is not a finite number"),
    ({"replace": (("level_a", 0), "level_a = 1.2")}, "ngspice held level_a = 1.2"),
    ({"replace": (("supply_level", 1), "supply_level = 1.08")}, "ngspice held supply_level = 1.08"),
    ({"level_a": (VDD, 0.0)}, "ngspice held level_a"),
], ids=["no-supply", "no-terminal", "no-output", "no-supply-echo", "no-level-echo", "garbled", "nan",
        "wrong-level", "wrong-supply", "swapped-states"])
def test_missing_or_garbled_echo_fails(damage, message):
    with pytest.raises(ngspice.RunError, match=message):
        read_mixed(fake_stdout(**damage))


def test_an_extra_state_in_the_run_fails():
    stdout = fake_stdout({name: values + values[-1:] for name, values in MIXED_FIGURES.items()})
    with pytest.raises(ngspice.RunError, match="3 echoes of supply_level, the plan has 2"):
        read_mixed(stdout)


@pytest.mark.parametrize("output, passes", [
    ((VDD - 0.00099, 0.00099), True),
    ((VDD - 0.00101, 0.0), False),
    ((VDD, 0.00101), False),
], ids=["inside", "high-past", "low-past"])
def test_a_driven_output_must_sit_at_its_rail(output, passes):
    stdout = fake_stdout(output_voltage=output)
    if passes:
        read_mixed(stdout)
    else:
        with pytest.raises(LeakageError, match="the output is at"):
            read_mixed(stdout)


TRISTATE = """.subckt case_tristate Y A TE_B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN1 Y TE_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_a_floating_output_is_taken_where_it_settles():
    cell = TristateCell("case_tristate", ("Y", "A", "TE_B", "VDD", "VSS"), "Y", "A", "TE_B", inverting=True,
                        enable_active_low=True, drive=1)
    work = leakage.plan(cell, read_subcircuits(TRISTATE)["case_tristate"])
    figures = {"supply_level": (VDD,) * 4, "level_a": (0.0, 0.0, VDD, VDD), "input_current_a": (0.0,) * 4,
               "level_te_b": (0.0, VDD, 0.0, VDD), "input_current_te_b": (0.0,) * 4,
               "supply_current": (-3e-11,) * 4, "output_voltage": (VDD, 0.63, 0.0, 1.08),
               "current_xp0_s": (-3e-11,) * 4, "current_xp0_b": (0.0,) * 4, "current_xp0_g": (0.0,) * 4,
               "current_xn0_g": (0.0,) * 4, "current_xn1_g": (0.0,) * 4, "voltage_y": (VDD, 0.63, 0.0, 1.08)}
    found = leakage.read(fake_stdout(figures), cell, work, VDD, "case")
    assert [(state["when"], state["output_level"], state["output_v"]) for state in found] == [
        ("!A&!TE_B", 1, VDD), ("!A&TE_B", None, 0.63), ("A&!TE_B", 0, 0.0), ("A&TE_B", None, 1.08)]


@pytest.mark.parametrize("text", [
    "Warning: source stepping failed\n",
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "Warning: True gmin stepping failed\n",
])
def test_an_operating_point_that_left_newtons_method_fails(text):
    with pytest.raises(ngspice.RunError, match="did not converge"):
        leakage.converged("Note: Starting dynamic gmin stepping\n" + text, "case")


def test_gmin_stepping_that_completes_passes():
    leakage.converged("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "case")


# Liberty entries

def result(powers, devices=None, cell="case", pins=("A", "B")):
    """Powers in pW, in state order; devices defaults to the same figures."""
    devices = powers if devices is None else devices
    states = leakage.states(LogicCell(cell, pins + ("Y", "VDD", "VSS"), "Y", pins, 1, ()))
    return {"cell": cell, "corner": "tt", "vdd_v": VDD, "states": [
        {"levels": dict(state.levels), "when": when(state.levels), "power_w": power * PICOWATT,
         "device_power_w": device * PICOWATT} for state, power, device in zip(states, powers, devices)]}


@pytest.mark.parametrize("powers", [(10.0, 20.0, 30.0, 40.0), (40.0, 30.0, 20.0, 10.0)], ids=["rising", "falling"])
def test_record_writes_each_state_and_their_mean(powers):
    entries = leakage.record(result(powers), PICOWATT)
    assert entries == {"cell_leakage_power": 25.0, "states": [
        {"when": "!A&!B", "value": powers[0]}, {"when": "!A&B", "value": powers[1]},
        {"when": "A&!B", "value": powers[2]}, {"when": "A&B", "value": powers[3]}]}


def test_record_rounds_to_six_digits_in_the_unit():
    entries = leakage.record(result((40.658765937, 54.094689544, 320.47248494, 1.23456789e-3)), 1e-9)
    assert [state["value"] for state in entries["states"]] == [0.0406588, 0.0540947, 0.320472, 1.23457e-6]
    assert entries["cell_leakage_power"] == 0.103807


def garble(change):
    values = result((10.0, 20.0, 30.0, 40.0))
    change(values)
    return values


@pytest.mark.parametrize("change, message", [
    (lambda r: r["states"].pop(), "3 states of 2 pins, expected 4"),
    (lambda r: r["states"].append(dict(r["states"][0])), "state !A&!B is given twice"),
    (lambda r: r["states"][1].update({"when": "A&!B"}), "carries when 'A&!B', expected '!A&B'"),
    (lambda r: r["states"][1].update({"levels": {"B": 1, "A": 0}}), "names pins other than"),
    (lambda r: r["states"][1].update({"levels": {"A": 0, "B": 2}}), "has no levels of 0 and 1"),
    (lambda r: r["states"][1].update({"levels": {"A": 0, "B": True}}), "has no levels of 0 and 1"),
    (lambda r: r["states"][2].pop("power_w"), "A&!B power_w: None is not a number"),
    (lambda r: r["states"][2].update({"power_w": "30 pW"}), "is not a number"),
    (lambda r: r["states"][2].update({"power_w": math.inf}), "is not a finite number"),
    (lambda r: r["states"][2].update({"power_w": -3e-11}), "is not above zero"),
    (lambda r: r["states"][2].update({"power_w": 0.0}), "is not above zero"),
    (lambda r: r["states"][3].update({"device_power_w": math.nan}), "A&B device_power_w"),
    (lambda r: r["states"].clear(), "no states"),
    (lambda r: r.pop("states"), "no states"),
], ids=["missing-state", "repeated-state", "wrong-when", "pin-order", "level-2", "bool", "no-power", "text", "inf",
        "negative", "zero", "device-nan", "empty", "absent"])
def test_incomplete_or_garbled_results_fail(change, message):
    with pytest.raises(LeakageError, match=message):
        leakage.record(garble(change), PICOWATT)


@pytest.mark.parametrize("unit", [0.0, -1e-12, math.nan, "1pW", None, True])
def test_record_refuses_a_unit_that_is_not_a_positive_number(unit):
    with pytest.raises(LeakageError):
        leakage.record(result((10.0, 20.0, 30.0, 40.0)), unit)


@pytest.mark.parametrize("text, watts", [("1pW", 1e-12), ("1nW", 1e-9), ("10uW", 1e-5), (" 1 pW ", 1e-12)])
def test_unit_watts_reads_a_leakage_power_unit(text, watts):
    assert leakage.unit_watts(text) == pytest.approx(watts, rel=1e-12)


@pytest.mark.parametrize("text", ["1pA", "pW", "1 kW", "", None, 1e-12])
def test_unit_watts_refuses_a_garbled_unit(text):
    with pytest.raises(LeakageError, match="leakage_power_unit"):
        leakage.unit_watts(text)


def test_the_written_unit_is_the_headers():
    assert leakage.UNIT_W == 1e-12


# our check

def failing(rows):
    return [(row["cell"], row["when"]) for row in rows if not row["passed"]]


def test_check_compares_the_rounded_figure():
    rows, passed = leakage.check({"case": result((40.658765937, 20.0, 30.0, 40.0))}, BOUND_PCT)
    assert passed
    assert rows[0]["written"] == 40.6588 and rows[0]["second"] == pytest.approx(40.658765937, rel=1e-12)
    assert rows[0]["error_pct"] == pytest.approx((40.6588 / 40.658765937 - 1.0) * 100.0, rel=1e-6)
    assert [(row["entry"], row["when"]) for row in rows] == [
        ("leakage_power", "!A&!B"), ("leakage_power", "!A&B"), ("leakage_power", "A&!B"), ("leakage_power", "A&B"),
        ("cell_leakage_power", "")]


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)], ids=["inside", "past"])
@pytest.mark.parametrize("position", [0, 3], ids=["first", "last"])
def test_bound_limit(factor, passes, position):
    devices = [100.0, 100.0, 100.0, 100.0]
    devices[position] = 100.0 / (1.0 + factor * BOUND_PCT / 100.0)
    rows, passed = leakage.check({"case": result((100.0,) * 4, devices)}, BOUND_PCT)
    assert passed == passes
    assert failing(rows) == ([] if passes else [("case", ["!A&!B", "!A&B", "A&!B", "A&B"][position])])


@pytest.mark.parametrize("order", ["miss-first", "miss-second"])
def test_a_miss_in_either_cell_fails_and_is_named(order):
    good = result((10.0, 20.0, 30.0, 40.0), cell="good")
    bad = result((10.0, 20.0, 30.0, 40.0), (10.0, 20.0, 31.0, 40.0), cell="bad")
    results = {"bad": bad, "good": good} if order == "miss-first" else {"good": good, "bad": bad}
    rows, passed = leakage.check(results, BOUND_PCT)
    assert not passed
    assert failing(rows) == [("bad", "A&!B"), ("bad", "")]
    miss = next(row for row in rows if not row["passed"])
    assert miss["message"] == ("bad state A&!B: written 30.0 pW, device currents give 31 pW, apart by 3.226% "
                               "against a bound of 0.001%")


def test_the_mean_is_checked_too():
    rows, _ = leakage.check({"case": result((10.0, 20.0, 30.0, 40.0), (10.0, 20.0, 30.0, 40.0))}, BOUND_PCT)
    assert rows[-1]["entry"] == "cell_leakage_power" and rows[-1]["written"] == 25.0 and rows[-1]["passed"]


@pytest.mark.parametrize("results, bound, message", [
    ({}, BOUND_PCT, "no results"),
    (None, BOUND_PCT, "no results"),
    ({"other": result((10.0, 20.0, 30.0, 40.0))}, BOUND_PCT, "is not one of other"),
    ({"case": None}, BOUND_PCT, "is not one of case"),
    ({"case": result((10.0, 20.0, 30.0, 40.0))}, 0.0, "leakage bound"),
    ({"case": result((10.0, 20.0, 30.0, 40.0))}, math.nan, "leakage bound"),
    ({"case": result((10.0, 20.0, 30.0, 40.0))}, True, "leakage bound"),
    ({"case": result((10.0, 20.0, 30.0))}, BOUND_PCT, "3 states"),
], ids=["empty", "none", "wrong-name", "no-result", "zero-bound", "nan-bound", "bool-bound", "missing-state"])
def test_check_that_cannot_run_fails(results, bound, message):
    with pytest.raises(LeakageError, match=message):
        leakage.check(results, bound)


# jobs

def test_jobs_put_runs_and_inputs_under_the_build_folder(tmp_path, real_kit, corner):
    names = ["sg13g2_ebufn_2", "sg13g2_a21oi_1"]
    found = leakage.jobs(real_kit, corner, names, tmp_path)
    assert list(found) == names
    for name in names:
        assert found[name].args[0] == tmp_path / "runs" / "tt" / name / "leakage"
        assert (tmp_path / "runs" / "tt" / "inputs" / f"{name}.spice").read_text() == real_kit.subcircuits[name].text
    assert found["sg13g2_a21oi_1"].args[1].inputs == ("A1", "A2", "B1")


def test_jobs_refuse_a_cell_that_is_not_a_kit_cell(tmp_path, real_kit, corner):
    with pytest.raises(KitError, match="nokit is not a cell of"):
        leakage.jobs(real_kit, corner, ["nokit"], tmp_path)


# ngspice runs

@pytest.fixture(scope="module")
def runs(tmp_path_factory, real_kit, corner):
    build = tmp_path_factory.mktemp("leakage")
    found = leakage.jobs(real_kit, corner, ["sg13g2_inv_1", "sg13g2_ebufn_2"], build)
    return {name: job() for name, job in found.items()}


def test_every_state_runs_and_the_driven_outputs_sit_at_their_rails(runs):
    assert [state["when"] for state in runs["sg13g2_inv_1"]["states"]] == ["!A", "A"]
    assert [state["when"] for state in runs["sg13g2_ebufn_2"]["states"]] == ["!A&!TE_B", "!A&TE_B", "A&!TE_B",
                                                                            "A&TE_B"]
    for result_ in runs.values():
        assert result_["vdd_v"] == VDD
        for state in result_["states"]:
            assert state["power_w"] > 0.0
            if state["output_level"] is None:
                assert 0.1 < state["output_v"] < VDD - 0.1
            else:
                assert state["output_v"] == pytest.approx(state["output_level"] * VDD, abs=1e-6)


def test_the_source_current_and_the_device_currents_agree(runs):
    for result_ in runs.values():
        for state in result_["states"]:
            assert state["device_power_w"] == pytest.approx(state["power_w"], rel=1e-6), state["when"]
    rows, passed = leakage.check(runs, BOUND_PCT)
    assert passed, [row["message"] for row in rows if not row["passed"]]
    assert len(rows) == 3 + 5


def pairs():
    return [(name, first, second) for name, count in (("sg13g2_inv_1", 2), ("sg13g2_ebufn_2", 4))
            for first, second in combinations(range(count), 2)]


# The runs of 2026-12-22 read, in pW: sg13g2_inv_1 40.6588 (!A) and 54.0947 (A); sg13g2_ebufn_2 320.472 (!A&!TE_B),
# 108.075 (!A&TE_B), 256.047 (A&!TE_B) and 136.451 (A&TE_B). The closest pair is 25% apart, over 20000 times
# the bound.
@pytest.mark.parametrize("name, first, second", pairs())
def test_a_swapped_pair_of_states_is_caught(runs, name, first, second):
    swapped = copy.deepcopy(runs[name])
    states = swapped["states"]
    low, high = sorted((states[first]["power_w"], states[second]["power_w"]))
    assert (high - low) / low * 100.0 > 1000.0 * BOUND_PCT, (states[first]["when"], states[second]["when"], low, high)
    states[first]["power_w"], states[second]["power_w"] = states[second]["power_w"], states[first]["power_w"]
    rows, passed = leakage.check({name: swapped}, BOUND_PCT)
    assert not passed
    assert {states[first]["when"], states[second]["when"]} <= {row["when"] for row in rows if not row["passed"]}


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_ebufn_2"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_is_caught(runs, name, factor):
    doubled = copy.deepcopy(runs[name])
    doubled["states"][-1]["power_w"] *= factor
    rows, passed = leakage.check({name: doubled}, BOUND_PCT)
    assert not passed
    assert failing(rows) == [(name, doubled["states"][-1]["when"]), (name, "")]
