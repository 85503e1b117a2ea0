"""Our timed-path check: OpenSTA's report read, paths paired with their references and judged, and the measures of the
ngspice reference on waveforms whose crossings are known by hand."""

import dataclasses
import re

import numpy as np
import pytest

from ubet.checks import paths
from ubet.checks.bus_paths import Path, Stage
from ubet.checks.paths import PathCheckError, Query
from ubet.timing import path_reference
from ubet.timing.arcs import Thresholds
from ubet.timing.path_reference import ReferenceError, Run, Waves

BOUND = 10.0

REPORT = """ubet: path q1
Startpoint: a0 (input port)
Endpoint: bus_z (output port)
Path Group: unconstrained
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000 ^ input external delay
   0.081300    0.000000    0.000000 ^ a0 (in)
   0.081300    0.000000    0.000000 ^ _2_/A0 (sg13g2_mux2_1)
   0.042319    0.116356    0.116356 ^ _2_/X (sg13g2_mux2_1)
   0.042319    0.000000    0.116356 ^ drive_chosen/A (sg13g2_ebufn_2)
   0.122308    0.145536    0.261892 ^ drive_chosen/Z (sg13g2_ebufn_2)
   0.122312    0.000000    0.261892 ^ receiver/A (sg13g2_inv_1)
   0.039431    0.063653    0.325545 v receiver/Y (sg13g2_inv_1)
   0.039431    0.000000    0.325545 v received (out)
                           0.325545   data arrival time
----------------------------------------------------------------------------
(Path is unconstrained)


ubet: path q2
No paths found.
ubet: end of report
"""


def stage(instance, pin, net, before, after, timing_type="combinational"):
    return Stage(instance, "nokit_cell", pin, "Y", net, timing_type, "", before, after)


def data_path(start="a0", edge="rise", state=(("enable", "1"), ("turn", "0"))):
    return Path("data", start, edge, state, (stage("mux", "A0", "chosen", "0", "1"),
                                               stage("drive", "A", "bus_z", "0", "1")),
                (stage("receiver", "A", "received", "1", "0"),))


def row(label, reference_ns, end="bus_z", rising=True, path=None, bus_slew_ns=0.1):
    return {"label": label, "path": path or data_path(), "end": end, "rising": rising, "reference_ns": reference_ns,
            "bus_slew_ns": bus_slew_ns}


def report(arrival_ns, start_rising=True, end_rising=True):
    return paths.Report(arrival_ns, start_rising, end_rising, {"receiver/A": 0.1})


def query(label, rows, end="bus_z", rising=True):
    path = rows[0]["path"]
    return Query(label, path.start, path.edge, "drive/A", end, rising, (), (), tuple(rows))


# OpenSTA's report

def test_a_report_gives_each_path_its_arrival_edges_and_load_pin_slews():
    found = paths.parse(REPORT, ["q1", "q2"], "case")
    assert found["q2"] is None
    assert found["q1"].arrival_ns == 0.325545
    assert (found["q1"].start_rising, found["q1"].end_rising) == (True, False)
    assert found["q1"].slews["receiver/A"] == 0.122312
    assert found["q1"].slews["drive_chosen/Z"] == 0.122308


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ubet: end of report\n", ""), "no end line"),
    (lambda text: text.replace("   0.042319    0.116356    0.116356 ^ _2_/X", "   0.042319    0.11635x    0.116356 ^ _2_/X"),
     "unparsed line"),
    (lambda text: text.replace("Path Type: max", "Path Type: min"), "unparsed line"),
    (lambda text: text.replace("ubet: path q2", "ubet: path q1"), "reported twice"),
    (lambda text: text.replace("ubet: path q2\nNo paths found.\n", ""), "no report of path q2"),
    (lambda text: text.replace("ubet: path q2", "ubet: path q3"), "no report of path q2"),
    (lambda text: "stray text\n" + text, "unparsed line before the first path"),
    (lambda text: text.replace("0.325545   data arrival time", "0.335545   data arrival time"),
     "is not the sum of the delays"),
    (lambda text: text.replace("                           0.325545   data arrival time\n", ""), "no arrival time"),
])
def test_a_garbled_report_fails(change, message):
    with pytest.raises(PathCheckError, match=re.escape(message)):
        paths.parse(change(REPORT), ["q1", "q2"], "case")


def test_a_report_of_a_path_not_asked_for_fails():
    with pytest.raises(PathCheckError, match="which was not asked for"):
        paths.parse(REPORT, ["q1"], "case")


# pairing and the bound

@pytest.mark.parametrize("end, rising", [("bus_z", True), ("received", False)])
@pytest.mark.parametrize("arrival, passed", [(0.10999, True), (0.11001, False), (0.09001, True), (0.08999, False)])
def test_an_error_just_past_the_bound_fails_and_one_just_inside_passes(end, rising, arrival, passed):
    rows = [row("r1", 0.1, end, rising)]
    found = paths.timed([query("q1", rows, end, rising)], {"q1": report(arrival, True, rising)}, "case")
    assert paths.judge(found, BOUND)[0] is passed


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_path_is_found_in_either_order(order):
    first = row("r1", 0.2, "bus_z", True)
    second = row("r2", 0.3, "received", False, data_path("a1"))
    queries = [query("q1", [first]), query("q2", [second], "received", False)]
    reports = {"q1": report(0.21), "q2": report(0.28, True, False)}
    if order:
        queries.reverse()
    passed, worst = paths.judge(paths.timed(queries, reports, "case"), BOUND)
    assert passed and worst.key[3] == "received" and worst.error_pct == pytest.approx(-20.0 / 3)


@pytest.mark.parametrize("order", [0, 1])
def test_a_path_is_judged_on_its_worst_run_and_openstas_worst_query(order):
    slow, fast = row("r1", 0.25), row("r2", 0.2)
    rows = [slow, fast] if order else [fast, slow]
    queries = [query("q1", rows[:1]), query("q2", rows[1:])]
    reports = {"q1": report(0.26 if order else 0.24), "q2": report(0.24 if order else 0.26)}
    (found,) = paths.timed(queries, reports, "case")
    assert found.reference_ns == 0.25 and found.arrival_ns == 0.26
    assert found.error_pct == pytest.approx(4.0)


@pytest.mark.parametrize("start_rising, end_rising", [(False, True), (True, False)])
def test_a_path_whose_edge_is_swapped_is_caught(start_rising, end_rising):
    rows = [row("r1", 0.2)]
    with pytest.raises(PathCheckError, match="OpenSTA reports"):
        paths.timed([query("q1", rows)], {"q1": report(0.2, start_rising, end_rising)}, "case")


def test_a_query_without_a_path_fails():
    with pytest.raises(PathCheckError, match="OpenSTA finds no path"):
        paths.timed([query("q1", [row("r1", 0.2)])], {"q1": None}, "case")


@pytest.mark.parametrize("value", [None, 0.0, -0.1, "0.2", True])
def test_a_missing_or_garbled_reference_fails(value):
    broken = row("r1", 0.2)
    if value is None:
        del broken["reference_ns"]
    else:
        broken["reference_ns"] = value
    with pytest.raises(PathCheckError, match="no reference"):
        paths.timed([query("q1", [broken])], {"q1": report(0.2)}, "case")


def test_no_path_to_judge_fails():
    with pytest.raises(PathCheckError, match="no path to judge"):
        paths.judge([], BOUND)


@pytest.mark.parametrize("sum_ns, passed", [(0.10199, True), (0.10201, False), (0.09801, True), (0.09799, False)])
def test_the_second_computation_just_past_its_bound_fails(sum_ns, passed):
    found = paths.timed([query("q1", [row("r1", 0.1)])], {"q1": report(0.1)}, "case")
    record = {"view": found, "second": {"sum_ns": sum_ns, "whole_ns": 0.1}, "contention": []}
    verdict = paths.judged(record, BOUND, 2.0)
    assert verdict["passed"] is passed and verdict["paths_passed"]


# contention on the bus

SHARED = paths.Contention("bus_z", ("drive", "idle"), ((("enable_b", "0"), ("sel", "0")),
                                                       (("enable_b", "0"), ("sel", "1"))))


def timed_record(contention=()):
    """A record of one bus whose paths and second computation are within their bounds."""
    to_bus = row("r1", 0.2)
    through = row("r2", 0.3, "received", False)
    queries = [query("q1", [to_bus]), query("q2", [through], "received", False)]
    found = paths.timed(queries, {"q1": report(0.205), "q2": report(0.297, True, False)}, "case")
    return {"design": "bus", "bus": "bus_z", "receiver_pin": "receiver/A", "view": found, "library": found,
            "setups": {paths.CHECKED.name: found}, "handovers": [], "rows": [to_bus, through],
            "second": {"path": "a0 rise", "end": "received", "sum_ns": 0.3001, "whole_ns": 0.3},
            "contention": list(contention)}


def test_a_contention_names_its_drivers_and_every_level_in_one_line():
    assert SHARED.line == "ubet: contention on bus_z: drive and idle on together at enable_b=0 sel=0, enable_b=0 sel=1"
    three = paths.Contention("bus_z", ("drive_a", "drive_b", "drive_c"), ((("enable", "1"),),))
    assert three.line == "ubet: contention on bus_z: drive_a, drive_b and drive_c on together at enable=1"


def test_contention_on_a_bus_is_named_and_not_timed():
    clear = timed_record()
    verdict = paths.judged(clear, BOUND, 2.0)
    assert verdict["passed"] and verdict["contended_levels"] == 0
    assert paths.lines(clear, verdict, BOUND, 2.0, "receiver/A")[-1] == \
        "ubet: bus: 2 timed paths within 10% on the OpenSTA view"
    assert paths.saved(clear, verdict)["contention"] == []

    contended = timed_record([SHARED])
    verdict = paths.judged(contended, BOUND, 2.0)
    assert verdict["passed"] and verdict["contended_levels"] == 2
    assert paths.lines(contended, verdict, BOUND, 2.0, "receiver/A")[-2:] == [
        "ubet: bus: not timed at 2 levels of the mode pins, where drive and idle are on together",
        "ubet: bus: 2 timed paths within 10% on the OpenSTA view"]
    saved = paths.saved(contended, verdict)
    assert saved["passed"] is True
    assert saved["contention"] == [{"drivers": ["drive", "idle"], "levels": [{"enable_b": "0", "sel": "0"},
                                                                             {"enable_b": "0", "sel": "1"}]}]


def test_a_record_without_its_contention_fails():
    record = timed_record()
    del record["contention"]
    with pytest.raises(KeyError, match="contention"):
        paths.judged(record, BOUND, 2.0)


@pytest.mark.parametrize("name, said, refused", [
    ("shared_enable", ["ubet: contention on bus_z: drive and idle on together at enable_b=0 sel=0, enable_b=0 sel=1"],
     "bus_z: drivers drive and idle are never alone on the bus at any level of enable_b, sel"),
    ("never_alone", ["ubet: contention on bus_z: drive_b and drive_c on together at enable=1 turn=1 park=1"],
     "bus_z: driver drive_c is never alone on the bus at any level of enable, turn, park"),
])
def test_a_driver_never_alone_is_refused_before_any_run(tmp_path, name, said, refused):
    cases = VIEWS.parent / "sta_modes"
    lines = []
    with pytest.raises(PathCheckError) as raised:
        paths.measure(None, {}, VIEWS / "ubet_tt.lib", VIEWS / "ubet_tt.sta.lib", cases / f"{name}.v", name,
                      cases / f"{name}.toml", tmp_path / "paths", {}, say=lines.append)
    assert lines == said
    assert str(raised.value).startswith(refused) and "\n" not in str(raised.value)
    assert not (tmp_path / "paths").exists()


# the set-ups

def test_the_set_ups_hold_their_inputs_and_disable_their_arcs():
    class Held:
        def side(self, path):
            return (("mux", "S", "Y"),)

        def arcs(self, path, with_drivers):
            return (("other", "A", "Y"),) + ((("drive", "TE_B", "Y"),) if with_drivers else ())

        def off(self, path):
            return (("drive_off", "A", "Z"),)

    class Drivers:
        def detached(self, driver):
            return (("bus_z", "drive_off/Z"),)

        def load(self, driver, rising):
            return ("bus_z", 0.0181 if rising else 0.0177, 0.0124)

    rows = [row("r1", 0.2, path=data_path(state=(("a1", "0"), ("enable", "1"), ("turn", "0")))),
            row("r2", 0.21, path=data_path(state=(("a1", "1"), ("enable", "1"), ("turn", "0"))))]
    by_name = {setup.name: paths.queries(rows, setup, ["enable", "turn"], Held(), Drivers())
               for setup in paths.SETUPS}
    mode = by_name["bus mode by case analysis"]
    assert len(mode) == 1 and mode[0].cases == (("enable", "1"), ("turn", "0")) and len(mode[0].rows) == 2
    held = by_name["every other input by case analysis"]
    assert [q.cases for q in held] == [rows[0]["path"].state, rows[1]["path"].state]
    side = by_name["every other input by case analysis, the side arcs of the path's gates disabled"]
    assert side[0].disabled == (("mux", "S", "Y"),) and side[0].detached == () and side[0].load == ()
    assert by_name["as the last, on the bus drivers too"][0].disabled == (("other", "A", "Y"), ("drive", "TE_B", "Y"))
    assert by_name["no case analysis"][0].cases == ()
    assert by_name["bus mode by case analysis, off drivers disabled"][0].disabled == (("drive_off", "A", "Z"),)
    checked = by_name[paths.CHECKED.name]
    assert [q.cases for q in checked] == [q.cases for q in held] and checked[0].disabled == (("mux", "S", "Y"),)
    assert checked[0].detached == (("bus_z", "drive_off/Z"),) and checked[0].load == ("bus_z", 0.0181, 0.0124)
    assert paths.entry(held[0]) == "{q1 a0 rise drive/A bus_z rise {{a1 0} {enable 1} {turn 0}} {} {} {}}"
    assert paths.entry(checked[0]).endswith("{{mux S Y}} {{bus_z drive_off/Z}} {bus_z 0.0181 0.0124}}")


def test_a_set_up_with_one_driver_needs_the_drivers():
    with pytest.raises(PathCheckError, match="no Z capacitances of the bus drivers"):
        paths.queries([row("r1", 0.2)], paths.CHECKED, ["enable", "turn"], None)


@pytest.mark.parametrize("order", [0, 1])
def test_an_enable_and_a_handover_on_one_edge_are_two_timed_paths(order):
    enable = data_path("enable")
    enable = dataclasses.replace(enable, kind="enable", state=(("park", "0"),))
    turn = dataclasses.replace(enable, kind="turn-enable", state=(("park", "1"),))
    rows = [row("r1", 0.2, path=enable), row("r2", 0.25, path=turn)]
    if order:
        rows.reverse()
    found = paths.queries(rows, paths.SETUPS[5], ["enable", "park"], None)
    assert len(found) == 2 and {q.kind for q in found} == {"enable", "turn-enable"}
    timed = paths.timed(found, {q.label: report(0.22) for q in found}, "case")
    assert sorted((t.kind, t.reference_ns) for t in timed) == [("enable", 0.2), ("turn-enable", 0.25)]


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_reference_of_a_path_in_either_order(order):
    rows = [row("r1", 0.25), row("r2", 0.2)]
    if order:
        rows.reverse()
    (found,) = paths.timed([query("q1", rows)], {"q1": report(0.24)}, "case")
    assert found.least_reference_ns == 0.2 and found.reference_ns == 0.25


# the reference's measures, by hand

THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 0.6)


def ramp_waves(start_s, duration_s, rising, vdd=1.2):
    time = np.linspace(0.0, 2e-9, 2001)
    level = np.clip((time - start_s) / duration_s, 0.0, 1.0)
    return time, vdd * (level if rising else 1.0 - level)


def test_a_crossing_and_a_slew_by_hand():
    run = Run("case", {}, 0.1e-9, 2e-9)
    waves = Waves(run, {"a": ramp_waves(0.3e-9, 0.5e-9, True), "b": ramp_waves(0.4e-9, 0.2e-9, False)}, THRESHOLDS,
                  1.2, "case")
    assert waves.crossing("a", True) == pytest.approx(0.55e-9, abs=1e-15)
    assert waves.crossing("b", False) == pytest.approx(0.5e-9, abs=1e-15)
    # 20 to 80% of a 0.5 ns ramp is 0.3 ns, over the derate of 0.6
    assert waves.slew("a", True) == pytest.approx(0.5, abs=1e-9)
    assert waves.slew("b", False) == pytest.approx(0.2, abs=1e-9)


def test_a_net_that_never_crosses_fails():
    run = Run("case", {}, 0.1e-9, 2e-9)
    waves = Waves(run, {"a": ramp_waves(0.3e-9, 0.5e-9, True)}, THRESHOLDS, 1.2, "case")
    with pytest.raises(ReferenceError, match="case: a: no falling crossing"):
        waves.crossing("a", False)
    with pytest.raises(ReferenceError, match="no waveform of net nokit"):
        waves.crossing("nokit", True)


def test_a_wave_holds_its_moves_in_order():
    assert path_reference.wave(0, [(1e-10, 5e-11, 1), (4e-10, 5e-11, 0)], 1.2) == [
        0.0, 0.0, 1e-10, 0.0, 1.5e-10, 1.2, 4e-10, 1.2, 4.5e-10, 0.0, 1.0, 0.0]
    with pytest.raises(ReferenceError, match="overlap"):
        path_reference.wave(0, [(1e-10, 5e-11, 1), (1.2e-10, 5e-11, 0)], 1.2)


def test_a_handover_by_hand():
    class Logic:
        class netlist:
            instances = ()

        drivers = {"bus": [type("I", (), {"name": "first"})(), type("I", (), {"name": "second"})()]}

        def values(self, levels):
            turn = levels["turn"]
            return ({"bus": "0", "first_off": turn, "second_off": "1" if turn == "0" else "0"},
                    {"first": "0" if turn == "0" else "z", "second": "z" if turn == "0" else "0"})

    run = Run("case", {}, 0.1e-9, 2e-9)
    waves = Waves(run, {"turn": ramp_waves(0.2e-9, 0.1e-9, True), "first_off": ramp_waves(0.3e-9, 0.1e-9, True),
                        "second_off": ramp_waves(0.25e-9, 0.1e-9, False),
                        "bus": (np.array([0.0, 0.5e-9, 0.6e-9, 2e-9]), np.array([0.0, 0.0, 0.012, 0.0]))},
                  THRESHOLDS, 1.2, "case")
    found = path_reference.handovers({("turn", "rise", (("enable", "1"),), "turn"): waves}, Logic(), "bus",
                                     lambda instance: f"{instance.name}_off")
    (handover,) = found
    # turn crosses at 0.25 ns, second_off (going on) at 0.3 ns, first_off (going off) at 0.35 ns
    assert handover["on"] == "second" and handover["off"] == "first"
    assert handover["on_ns"] == pytest.approx(0.05, abs=1e-9)
    assert handover["off_ns"] == pytest.approx(0.1, abs=1e-9)
    assert handover["overlap_ps"] == pytest.approx(50.0, abs=1e-6)
    assert handover["bus_move_mv"] == pytest.approx(12.0, abs=1e-6)


def test_a_driver_that_stays_off_takes_no_part_in_a_handover():
    class Logic:
        class netlist:
            instances = ()

        drivers = {"bus": [type("I", (), {"name": name})() for name in ("first", "second", "third")]}

        def values(self, levels):
            turn = levels["turn"]
            return ({"bus": "0", "first_off": turn, "second_off": "1" if turn == "0" else "0", "third_off": "1"},
                    {"first": "0" if turn == "0" else "z", "second": "z" if turn == "0" else "0", "third": "z"})

    run = Run("case", {}, 0.1e-9, 2e-9)
    waves = Waves(run, {"turn": ramp_waves(0.2e-9, 0.1e-9, True), "first_off": ramp_waves(0.3e-9, 0.1e-9, True),
                        "second_off": ramp_waves(0.25e-9, 0.1e-9, False),
                        "bus": (np.array([0.0, 2e-9]), np.array([0.0, 0.0]))},
                  THRESHOLDS, 1.2, "case")
    (handover,) = path_reference.handovers({("turn", "rise", (("enable", "1"),), "turn"): waves}, Logic(), "bus",
                                           lambda instance: f"{instance.name}_off")
    assert (handover["on"], handover["off"]) == ("second", "first")


# the report section

def bus_record(design="bus", shift=0.0):
    def entry(path, end, reference, arrival, slew=0.1, least=None):
        return {"path": path, "kind": "data", "runs": 2, "end": end, "reference_ns": reference,
                "least_reference_ns": reference if least is None else least, "arrival_ns": arrival,
                "error_pct": 100.0 * (arrival - reference) / reference, "slews_ns": {"receiver/A": slew},
                "bus_slew_ns": 0.08}
    view = [entry("a0 rise via drive/A to bus_z rise", "bus_z", 0.2, 0.21 + shift, least=0.19),
            entry("a0 rise via drive/A to received fall", "received", 0.3, 0.291, least=0.294)]
    library = [entry("a0 rise via drive/A to bus_z rise", "bus_z", 0.2, 0.224),
               entry("a0 rise via drive/A to received fall", "received", 0.3, 0.33)]
    return {"design": design, "bus": "bus_z", "receiver_pin": "receiver/A", "view": view, "library": library,
            "setups": {"checked": view, "other": [entry("x", "bus_z", 0.2, 0.24),
                                                  entry("y", "received", 0.3, 0.36, 0.12)]},
            "handovers": [{"start": "turn", "edge": "rise", "on": "drive", "off": "other", "on_ns": 0.09,
                           "off_ns": 0.115, "overlap_ps": 25.0, "bus_before": "0", "bus_after": "1", "bus_ns": 0.2236}],
            "second": {"path": "a0 rise", "end": "received", "sum_ns": 0.3281, "whole_ns": 0.3271},
            "second_pct": 0.3057, "bound_pct": 10.0, "second_bound_pct": 2.0, "contention": [], "passed": True}


WEAK_CONTENTION = [{"drivers": ["drive_buffer", "drive_chosen"],
                    "levels": [{"enable_b": "0", "buffer_enable_b": "0", "inverter_enable_b": "1"}]},
                   {"drivers": ["drive_buffer", "drive_inverter"],
                    "levels": [{"enable_b": "1", "buffer_enable_b": "0", "inverter_enable_b": "0"}]}]


def record():
    return {"run": "run of nokit", "setup": "checked", "bound_pct": 10.0, "passed": True,
            "buses": [bus_record(), bus_record("mixed_bus", 0.004),
                      dict(bus_record("weak_bus", 0.009), handovers=[], contention=WEAK_CONTENTION)]}


def test_the_report_section_gives_the_record_figures(tmp_path):
    from ubet.views import path_report
    path = tmp_path / "paths.json"
    path.write_text(__import__("json").dumps(record()))
    text = path_report.render(path_report.load(path))
    assert "from the run of nokit" in text and "(`bus`, `mixed_bus`, `weak_bus`, in `tests/cases/`)" in text
    assert all(f"### Bus `{name}`" in text for name in ("bus", "mixed_bus", "weak_bus"))
    assert "+5.00% to `bus_z` (a0 rise via drive/A to bus_z rise) and -3.00% through the receiver" in text
    assert "+7.00% to `bus_z` (a0 rise via drive/A to bus_z rise)" in text
    assert "+9.50% to `bus_z` (a0 rise via drive/A to bus_z rise)" in text
    assert "the same set-up gives +12.00% and +10.00%" in text
    # 0.19 to 0.2 ns is the greater move, 5.26%, against 0.294 to 0.3 ns, 2.04%
    assert "by up to 5.26% (a0 rise via drive/A to bus_z rise, data, 190.00 to 200.00 ps)" in text
    assert "| a0 rise via drive/A to bus_z rise | data | 2 | 200.00 | 210.00 | +5.00% | 224.00 | +12.00% |" in text
    # the other set-up: OpenSTA's 0.12 ns at receiver/A against the bus's 0.08 ns is +50%, on every bus
    assert "| set-up | `bus` to bus | through receiver | receiver slew | `mixed_bus` to bus |" in text
    assert "| `weak_bus` to bus | through receiver | receiver slew |" in text
    assert "| other | +20.00% | +20.00% | +50.0% | +20.00% | +20.00% | +50.0% | +20.00% | +20.00% | +50.0% |" in text
    assert ("| checked (the check's) | +5.00% | -3.00% | +25.0% | +7.00% | -3.00% | +25.0% | +9.50% | -3.00% "
            "| +25.0% |") in text
    assert "| turn rise | other | drive | 115.00 | 90.00 | 25.00 | 0 to 1 at 223.60 ps |" in text
    assert "Handovers of `mixed_bus`" in text and "Handovers of `weak_bus`" not in text
    assert "No input edge of `weak_bus` hands the bus from one driver to another." in text
    assert "sum to 328.10 ps; the bus run gives 327.10 ps to `received` (+0.31%, bound 2%)" in text
    assert text.count("Not timed: the levels of the mode pins") == 1
    assert "two or more drivers of `weak_bus` are on together" in text
    assert "| drive_buffer, drive_chosen | enable_b=0 buffer_enable_b=0 inverter_enable_b=1 |" in text
    assert "| drive_buffer, drive_inverter | enable_b=1 buffer_enable_b=0 inverter_enable_b=0 |" in text


@pytest.mark.parametrize("order", [0, 1])
def test_the_greatest_move_of_a_reference_in_either_order(order):
    from ubet.views import path_report
    rows = bus_record()["view"]
    if order:
        rows.reverse()
    chosen, move = path_report.spread(rows)
    assert chosen["end"] == "bus_z" and move == pytest.approx(100.0 / 19)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["buses"][0].pop("second"), "no second"),
    (lambda data: data["buses"][1]["view"][0].pop("arrival_ns"), "no arrival_ns"),
    (lambda data: data["buses"][0]["view"][0].pop("least_reference_ns"), "no least_reference_ns"),
    (lambda data: data["buses"][0]["view"][0].update(error_pct="x"), "is not a number"),
    (lambda data: data["buses"][0].update(view=[]), "no timed paths"),
    (lambda data: data.update(setup="nokit"), "has no rows"),
    (lambda data: data.update(buses=[]), "no bus"),
    (lambda data: data.pop("buses"), "no buses"),
    (lambda data: data["buses"][1]["setups"].pop("other"), "not timed under the same set-ups"),
    (lambda data: data["buses"][2].pop("handovers"), "weak_bus: no handovers"),
    (lambda data: data["buses"][2].update(handovers="x"), "handovers 'x' is not a list"),
    (lambda data: data["buses"][0].pop("contention"), "bus: no contention"),
    (lambda data: data["buses"][2].update(contention="x"), "contention 'x' is not a list"),
    (lambda data: data["buses"][2]["contention"][0].update(drivers=["drive_buffer"]), "two or more drivers"),
    (lambda data: data["buses"][2]["contention"][1].update(levels=[]), "two or more drivers and their levels"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, change, message):
    from ubet.views import path_report
    from ubet.views.timing_report import ReportError
    data = record()
    change(data)
    path = tmp_path / "paths.json"
    path.write_text(__import__("json").dumps(data))
    with pytest.raises(ReportError, match=re.escape(message)):
        path_report.load(path)
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(ReportError, match="not JSON"):
        path_report.load(tmp_path / "garbled.json")


def test_the_record_of_every_bus_passes_only_when_each_does():
    first, second = bus_record(), dict(bus_record("mixed_bus"), passed=False)
    assert paths.combined([first])["passed"] is True
    for order in ([first, second], [second, first]):
        combined = paths.combined(order)
        assert combined["passed"] is False and combined["setup"] == paths.CHECKED.name
    with pytest.raises(PathCheckError, match="no bus was timed"):
        paths.combined([])


# the paths of the fixed bus views

VIEWS = __import__("pathlib").Path(__file__).resolve().parent / "cases" / "bus_views"


@pytest.fixture(scope="module")
def bus():
    from ubet import netlist
    from ubet.checks import bus_paths
    logic = bus_paths.Logic.of(netlist.read(VIEWS / "bus_mapped.v", "bus"), VIEWS / "ubet_tt.lib")
    return logic, bus_paths.find(logic, bus_paths.read_arcs(VIEWS / "ubet_tt.lib", logic.functions), "bus_z")


def test_every_path_of_the_bus_is_found(bus):
    logic, found = bus
    kinds = {}
    for path in found:
        kinds[path.kind] = kinds.get(path.kind, 0) + 1
    # a0, a1 and select at two mux states each and both edges (12), b1 and b2 (4), c at three a21oi states (6),
    # each at both data levels of the driver that stays off (44); each driver on and off at 0 and 1 from enable, at
    # both data levels of the other (16); handed over from turn, where no driver stays off (8)
    assert kinds == {"data": 44, "enable": 8, "disable": 8, "turn-enable": 4, "turn-disable": 4}
    a0_rise = [path for path in found if path.start == "a0" and path.edge == "rise"]
    assert sorted((dict(path.state)["a1"], logic.values({**dict(path.state), "a0": "0"})[0]["term"])
                  for path in a0_rise) == [("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")]
    assert logic.mode_inputs("bus_z") == ["enable", "turn"]
    assert all(not path.receivers for path in found if "disable" in path.kind)
    assert all([(s.instance, s.net) for s in path.receivers] == [("receiver", "received")]
               for path in found if "disable" not in path.kind)
    c_fall = [path for path in found if path.start == "c" and path.edge == "fall"]
    assert sorted(path.stages[0].when for path in c_fall) == ["!A1&!A2", "!A1&!A2", "!A1&A2", "!A1&A2", "A1&!A2",
                                                              "A1&!A2"]
    assert all((path.stages[0].before, path.stages[0].after, path.driver.after) == ("0", "1", "0") for path in c_fall)


def test_a_turn_edge_is_split_at_each_drivers_enable_pin(bus):
    _, found = bus
    turn = [path for path in found if path.start == "turn" and path.edge == "rise"
            and dict(path.state)["c"] == "0" and dict(path.state)["select"] == "0"]
    assert {(path.kind, path.driver.instance, path.enable_pin) for path in turn} == {
        ("turn-enable", "drive_term", "term_off"), ("turn-disable", "drive_chosen", "chosen_off")}
    assert [s.instance for s in next(p for p in turn if p.kind == "turn-disable").stages] == ["_3_", "_5_",
                                                                                              "drive_chosen"]


def test_the_side_arcs_of_a_path_and_the_arcs_of_an_off_driver(bus):
    logic, found = bus
    held = paths.Held(logic, "bus_z")
    a0 = next(path for path in found if path.start == "a0" and path.edge == "rise")
    assert held.side(a0) == (("_2_", "A1", "X"), ("_2_", "S", "X"))
    assert {arc[0] for arc in held.off(a0)} == {"drive_term"}
    assert ("drive_chosen", "TE_B", "Z") not in held.arcs(a0, False)
    assert ("drive_chosen", "TE_B", "Z") in held.arcs(a0, True)
    assert ("_2_", "A0", "X") not in held.arcs(a0, True)


def test_each_path_in_one_openSTA_run_equals_a_run_of_its_own(bus, tmp_path):
    from ubet import environment, netlist
    logic, found = bus
    design = netlist.read(VIEWS / "bus_mapped.v", "bus")
    bound = environment.bind(environment.read(VIEWS.parent / "bus" / "bus.toml"), design)
    (tmp_path / "environment.tcl").write_text(environment.tcl(bound, design))
    c_rise = [path for path in found if path.start == "c" and path.edge == "rise"]
    rows = [row(f"r{n}", 0.2, path=path) for n, path in enumerate(c_rise, 1)]
    # each row without and then with the side arcs disabled, so that only the disabled arcs change between two
    # reports under the same case analysis
    held = [setup for setup in paths.SETUPS if setup.cases == "held" and setup.disable == "none"][0]
    side = [setup for setup in paths.SETUPS if setup.cases == "held" and setup.disable == "side"
            and setup.drivers == "all"][0]
    chosen = []
    for pair in zip(*(paths.queries(rows, setup, logic.mode_inputs("bus_z"), paths.Held(logic, "bus_z"))
                      for setup in (held, side))):
        chosen += [dataclasses.replace(query, label=f"q{len(chosen) + number}") for number, query in enumerate(pair, 1)]

    def arrivals(name, queries):
        tcl = paths.write_tcl(tmp_path, name, VIEWS / "ubet_tt.sta.lib", VIEWS / "bus_mapped.v", "bus",
                              tmp_path / "environment.tcl", queries)
        text = paths.opensta.run(tcl, tmp_path, tmp_path / f"{name}.log")
        return {label: found.arrival_ns for label, found in paths.parse(text, [q.label for q in queries],
                                                                       name).items()}

    together = arrivals("together", chosen)
    alone = {}
    for query in chosen:
        alone.update(arrivals(f"alone_{query.label}", [query]))
    assert together == alone
    # with the side arcs of the a21oi taken out, the einvn sees the B1 arc's own fall slew, not that of A1 or A2
    assert all(together[f"q{n}"] > together[f"q{n + 1}"] for n in (1, 3, 5))


def test_the_capacitance_on_a_stage_by_hand(bus):
    from ubet import environment, netlist
    from ubet.timing import liberty_tables
    logic, _ = bus
    design = netlist.read(VIEWS / "bus_mapped.v", "bus")
    bound = environment.bind(environment.read(VIEWS.parent / "bus" / "bus.toml"), design)
    pins = liberty_tables.read_pins(VIEWS / "ubet_tt.lib", sorted(logic.functions))
    # bus_z rising from drive_chosen: 12.4 fF of wire, 5 fF of port load, the receiver's A and drive_term's Z
    by_hand = 0.0124 + 0.005 + pins["sg13g2_inv_1"]["A"]["rise_capacitance"] + \
        pins["sg13g2_einvn_2"]["Z"]["rise_capacitance"]
    assert path_reference.capacitance(design, bound, pins, logic, "bus_z", True, "drive_chosen") == \
        pytest.approx(by_hand, rel=1e-12)
    # chosen falling from the mux: 3.1 fF of wire and drive_chosen's A
    assert path_reference.capacitance(design, bound, pins, logic, "chosen", False, "_2_") == \
        pytest.approx(0.0031 + pins["sg13g2_ebufn_2"]["A"]["fall_capacitance"], rel=1e-12)


def test_an_enable_run_is_led_in_by_the_same_driver(bus):
    from ubet import environment, netlist
    logic, found = bus
    design = netlist.read(VIEWS / "bus_mapped.v", "bus")
    bound = environment.bind(environment.read(VIEWS.parent / "bus" / "bus.toml"), design)
    timing = path_reference.Timing(0.2, 0.6, 2.1, 2.5)
    path = next(p for p in found if p.kind == "enable" and p.driver.instance == "drive_chosen"
                and p.driver.after == "1")
    run = path_reference.bus_run(path, logic, bound, THRESHOLDS, timing, 1.2)
    # enable goes off at 0.2 ns and on 2.1 ns later, each a ramp of its slew over 0.6 (20-80% over the derate 0.6)
    enable = run.waves["enable"]
    duration = 0.1037 * 0.6 / 0.6 * 1e-9
    assert enable[:2] == [0.0, 1.2] and enable[2:6] == [0.2e-9, 1.2, pytest.approx(0.2e-9 + duration), 0.0]
    assert enable[6] == pytest.approx(2.3e-9) and enable[9] == 1.2
    # the data input that takes drive_chosen to the other rail goes back 0.6 ns after, while the driver is off
    moved = [net for net, wave in run.waves.items() if len(wave) > 4 and net != "enable"]
    assert len(moved) == 1 and run.waves[moved[0]][2] == pytest.approx(0.8e-9)
    assert run.edge_start == pytest.approx(2.3e-9) and run.stop == pytest.approx(4.8e-9)


# the second computation's run

class Crossings:
    """Waves stand-in: the crossing time of each (net, rising), in s."""

    def __init__(self, times):
        self.times = times

    def crossing(self, net, rising):
        return self.times[(net, rising)]


def second_case(order):
    """Three data paths: two runs of one chain at the off driver's data levels (300 and 340 ps to the receiver),
    and a slower run of another chain, which is never taken."""
    fast = data_path(state=(("b", "0"), ("enable", "1")))
    slow = data_path(state=(("b", "1"), ("enable", "1")))
    other = Path("data", "a1", "rise", (("b", "0"),), fast.stages, fast.receivers)
    measured = {fast.run_key: Crossings({("a0", True): 1e-9, ("received", False): 1.30e-9}),
                slow.run_key: Crossings({("a0", True): 1e-9, ("received", False): 1.34e-9}),
                other.run_key: Crossings({("a1", True): 1e-9, ("received", False): 1.90e-9})}
    data = [fast, slow, other] if order == "fast first" else [slow, fast, other]
    return data, measured, slow


@pytest.mark.parametrize("order", ["fast first", "slow first"])
def test_the_second_computation_takes_the_slowest_run_of_the_first_chain(order):
    data, measured, slow = second_case(order)
    assert paths.slowest_alike(data, measured) == slow


def test_the_second_computation_needs_the_run_of_its_path():
    data, measured, slow = second_case("fast first")
    del measured[slow.run_key]
    with pytest.raises(KeyError):
        paths.slowest_alike(data, measured)
