"""Our Icarus playback: on captured Icarus logs of the bus, and with Icarus on the fixed bus views where marked."""

import shutil
from pathlib import Path

import pytest

from ubet import netlist as netlist_module
from ubet.checks import icarus, sdf_file
from ubet.checks.icarus import CheckError, Phase

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "tests" / "cases" / "bus_views"
CASES = ROOT / "tests" / "cases" / "icarus"
VIEW = VIEWS / "ubet_tt.sta.lib"
MODELS = VIEWS / "verilog"
NETLIST = VIEWS / "bus_mapped.v"
SDF = VIEWS / "bus.sdf"
BENCH = ROOT / "tests" / "cases" / "bus" / "bus_tb.v"
TOP = "bus"


def captured(name):
    return (CASES / f"{name}.txt").read_text()


@pytest.fixture(scope="module")
def netlist():
    return netlist_module.read(NETLIST, TOP)


@pytest.fixture(scope="module")
def circuit(netlist):
    return icarus.Circuit(netlist, icarus.read_cells(VIEW, netlist))


@pytest.fixture(scope="module")
def paths(netlist):
    return icarus.sdf_paths(sdf_file.read(SDF), netlist)


@pytest.fixture(scope="module")
def phases(netlist):
    return icarus.read_phases(captured("list"), netlist, "list")


def judged(text, number, phases, netlist, circuit, paths):
    phase = phases[number - 1]
    inputs, outputs, settled, _ = icarus.read_log(text, phase, netlist, "log")
    return icarus.judge(phase, inputs, outputs, settled, circuit, paths, "log")


# the captured logs

def test_phases_of_the_bench(phases):
    assert len(phases) == 18
    assert phases[0] == Phase(1, {"a0": "0", "a1": "0", "select": "0", "b1": "0", "b2": "0", "c": "0",
                                  "enable": "1", "turn": "0"}, "a0")
    assert {phase.moved for phase in phases} == {"a0", "a1", "select", "b1", "b2", "c", "enable", "turn"}


@pytest.mark.parametrize("number, count", [(1, 4), (9, 4), (13, 4), (16, 6), (17, 7)])
def test_captured_phase_passes(number, count, phases, netlist, circuit, paths):
    rows, misses = judged(captured(f"phase_{number}"), number, phases, netlist, circuit, paths)
    assert misses == []
    assert len(rows) == count and all(row.passed for row in rows)


def test_observed_delay_is_the_sum_along_its_path(phases, netlist, circuit, paths):
    """Phase 1 rise: the mux's A0 IOPATH under A1 0 and S 0, then the driver's A IOPATH, as written in bus.sdf;
    the receiver falls after its own A IOPATH on top."""
    rows, _ = judged(captured("phase_1"), 1, phases, netlist, circuit, paths)
    rise = rows[0]
    assert [step.label() for step in rise.steps] == ["_2_ A0->X 01 118805", "drive_chosen A->Z 01 145537"]
    assert rise.observed_fs - rise.cause_fs == 118805 + 145537
    assert rise.cause_fs == 10000000

    fall = [row for row in rows if row.net == "received" and row.cause_fs == rise.cause_fs]
    assert [(row.value, row.observed_fs - row.cause_fs) for row in fall] == [("0", 118805 + 145537 + 66179)]
    assert fall[0].steps[-1].label() == "receiver A->Y 10 66179"


def test_handover_events_are_timed_by_each_driver(phases, netlist, circuit, paths):
    rows, _ = judged(captured("phase_16"), 16, phases, netlist, circuit, paths)
    assert [(row.net, row.value, row.observed_fs) for row in rows] == [
        ("bus_z", "z", 10203956), ("bus_z", "0", 10219009), ("bus_z", "z", 20173034), ("bus_z", "0", 20266745),
        ("received", "x", 20239213), ("received", "1", 20325138)]
    assert rows[0].steps[-1].transition == "0z" and rows[1].steps[-1].instance == "drive_term"


def test_receiver_gives_x_while_the_bus_floats(phases, netlist, circuit, paths):
    """Phase 13: 0 to x takes the receiver's rise and x to 0 its fall."""
    rows, _ = judged(captured("phase_13"), 13, phases, netlist, circuit, paths)
    received = [row for row in rows if row.net == "received"]
    assert [(row.value, row.steps[-1].label()) for row in received] == [("x", "receiver A->Y 0x 58393"),
                                                                         ("0", "receiver A->Y x0 66179")]
    assert [row.observed_fs - row.cause_fs for row in received] == [78649 + 60209 + 58393, 94081 + 121513 + 66179]


def test_float_shorter_than_the_receiver_sends_the_newest_value_at_the_time_of_the_x(phases, netlist, circuit,
                                                                                       paths):
    """Phase 17: the bus floats from 10179560 to 10219009 fs; the receiver's x, due at 10179560 + 58393 fs, comes out
    as the 1 that followed it, and the 1 due at 10219009 + 58393 fs sends nothing new."""
    rows, _ = judged(captured("phase_17"), 17, phases, netlist, circuit, paths)
    row = [row for row in rows if row.net == "received"][0]
    assert (row.value, row.observed_fs, row.passed) == ("1", 10179560 + 58393, True)
    assert row.steps[-1].label() == "receiver A->Y 0x 58393"
    assert "10277402 received" not in captured("phase_17")


@pytest.mark.parametrize("name, line, miss", [
    ("phase_1", "10264342 bus_z 1\n", "phase 1: bus_z 1 expected at 10264342 fs is missing"),
    ("phase_16", "10203956 bus_z z\n", "phase 16: bus_z z expected at 10203956 fs is missing"),
    ("phase_16", "20266745 bus_z 0\n", "phase 16: bus_z 0 expected at 20266745 fs is missing"),
    ("phase_1", "10330521 received 0\n", "phase 1: received 0 expected at 10330521 fs is missing"),
    ("phase_16", "20239213 received x\n", "phase 16: received x expected at 20239213 fs is missing"),
])
def test_event_missing_fails(phases, netlist, circuit, paths, name, line, miss):
    text = captured(name)
    assert line in text
    number = int(name.split("_")[1])
    rows, misses = judged(text.replace(line, ""), number, phases, netlist, circuit, paths)
    assert misses == [miss]
    assert len(rows) == (5 if number == 16 else 3) and all(row.passed for row in rows)


@pytest.mark.parametrize("name, line, late, miss", [
    ("phase_1", "10264342 bus_z 1\n", "10264343 bus_z 1\n",
     "phase 1: bus_z 1 at 10264343 fs, expected 10264342 fs (+1 fs)"),
    ("phase_1", "10330521 received 0\n", "10330522 received 0\n",
     "phase 1: received 0 at 10330522 fs, expected 10330521 fs (+1 fs)"),
    ("phase_13", "10197251 received x\n", "10197252 received x\n",
     "phase 13: received x at 10197252 fs, expected 10197251 fs (+1 fs)"),
])
def test_event_one_fs_late_fails(phases, netlist, circuit, paths, name, line, late, miss):
    text = captured(name)
    assert line in text
    rows, misses = judged(text.replace(line, late), int(name.split("_")[1]), phases, netlist, circuit, paths)
    assert misses == [miss]
    assert [row.observed_fs for row in rows if not row.passed] == [int(late.split()[0])]


@pytest.mark.parametrize("name, line, early, miss", [
    ("phase_16", "20266745 bus_z 0\n", "20266744 bus_z 0\n",
     "phase 16: bus_z 0 at 20266744 fs, expected 20266745 fs (-1 fs)"),
    ("phase_17", "10237953 received 1\n", "10237952 received 1\n",
     "phase 17: received 1 at 10237952 fs, expected 10237953 fs (-1 fs)"),
])
def test_event_one_fs_early_fails(phases, netlist, circuit, paths, name, line, early, miss):
    text = captured(name)
    assert line in text
    _, misses = judged(text.replace(line, early), int(name.split("_")[1]), phases, netlist, circuit, paths)
    assert misses == [miss]


def test_extra_event_fails(phases, netlist, circuit, paths):
    text = captured("phase_1").replace("20272095 bus_z 0\n", "20272095 bus_z 0\n20300000 bus_z 1\n")
    _, misses = judged(text, 1, phases, netlist, circuit, paths)
    assert misses == ["phase 1: bus_z 1 at 20300000 fs is not expected"]


@pytest.mark.parametrize("name, line, wrong, misses", [
    ("phase_16", "10203956 bus_z z\n", "10203956 bus_z x\n",
     ["phase 16: bus_z z expected at 10203956 fs is missing", "phase 16: bus_z x at 10203956 fs is not expected"]),
    ("phase_1", "10330521 received 0\n", "10330521 received x\n",
     ["phase 1: received 0 expected at 10330521 fs is missing",
      "phase 1: received x at 10330521 fs is not expected"]),
    ("phase_13", "10197251 received x\n", "10197251 received 1\n",
     ["phase 13: received x expected at 10197251 fs is missing",
      "phase 13: received 1 at 10197251 fs is not expected"]),
], ids=["bus x for z", "receiver x while the bus is driven", "receiver 1 while the bus floats"])
def test_wrong_value_fails(phases, netlist, circuit, paths, name, line, wrong, misses):
    text = captured(name)
    assert line in text
    _, found = judged(text.replace(line, wrong), int(name.split("_")[1]), phases, netlist, circuit, paths)
    assert found == misses


@pytest.mark.parametrize("line, unsettled, miss", [
    ("266745 bus_z 0\n", "266745 bus_z 1\n", "phase 1: bus_z settles at 1 before the first change, expected 0"),
    ("325138 received 1\n", "325138 received 0\n",
     "phase 1: received settles at 0 before the first change, expected 1"),
])
def test_unsettled_output_fails(phases, netlist, circuit, paths, line, unsettled, miss):
    text = captured("phase_1")
    assert text.count(line) == 1
    _, misses = judged(text.replace(line, unsettled), 1, phases, netlist, circuit, paths)
    assert misses == [miss]


# garbled logs

@pytest.mark.parametrize("old, new, message", [
    ("30000000 end\n", "", "no end line"),
    ("10000000 a0 1\n", "10000000 a0 1\nbus_tb: something\n", "unparsed line"),
    ("10000000 a0 1\n", "10000000 a0 one\n", "unparsed line"),
    ("10000000 a0 1\n", "10000000 nokit 1\n", "nokit is not a port"),
    ("20000000 a0 0\n", "", "the phase moves a0 to 1 and back"),
    ("20000000 a0 0\n", "20000000 a1 1\n", "the phase moves a0 to 1 and back"),
    ("20272095 bus_z 0\n", "9000000 bus_z 0\n", "out of order"),
    ("0 a0 0\n", "0 a0 1\n", "a0 starts at 1"),
    ("phase 1 hold", "phase 2 hold", "is not phase 1 as listed"),
])
def test_garbled_log_fails(phases, netlist, circuit, paths, old, new, message):
    text = captured("phase_1")
    assert old in text
    with pytest.raises(CheckError, match=message):
        judged(text.replace(old, new, 1), 1, phases, netlist, circuit, paths)


def test_empty_log_fails(phases, netlist, circuit, paths):
    with pytest.raises(CheckError, match="empty log"):
        judged("", 1, phases, netlist, circuit, paths)


def test_sdf_message_fails(phases, netlist, circuit, paths):
    with pytest.raises(CheckError, match=r"SDF message: SDF WARNING: tests/cases/bus_views/bus.sdf:22: COND not "
                                         r"supported."):
        judged(captured("phase_1_cond"), 1, phases, netlist, circuit, paths)


def test_sdf_message_among_events_fails(phases, netlist, circuit, paths):
    text = captured("phase_1").replace("30000000 end\n", "SDF ERROR: bus.sdf:3: syntax error\n30000000 end\n")
    with pytest.raises(CheckError, match="SDF ERROR"):
        judged(text, 1, phases, netlist, circuit, paths)


def test_default_delay_of_a_dropped_cond_is_a_miss(phases, netlist, circuit, paths):
    """With the SDF messages taken out, the mux plays its specify default (0.126263 ns), 7458 fs after the
    written 0.118805 ns, and the receiver follows it."""
    text = "".join(line for line in captured("phase_1_cond").splitlines(keepends=True)
                   if not line.startswith("SDF WARNING"))
    _, misses = judged(text, 1, phases, netlist, circuit, paths)
    assert misses[0] == "phase 1: bus_z 1 at 10271800 fs, expected 10264342 fs (+7458 fs)"
    assert "phase 1: received 0 at 10337979 fs, expected 10330521 fs (+7458 fs)" in misses


@pytest.mark.parametrize("old, new, message", [
    ("phase 2 hold", "phase 3 hold", "phase 3, expected 2"),
    (" move a0\n", " move nokit\n", "moves nokit"),
    (" turn=0 move a0\n", " move a0\n", "phase holds a0 a1 select b1 b2 c enable"),
    ("phase 1 hold", "phase 1 keep", "unparsed line"),
])
def test_garbled_phase_list_fails(netlist, old, new, message):
    text = captured("list")
    assert old in text
    with pytest.raises(CheckError, match=message):
        icarus.read_phases(text.replace(old, new, 1), netlist, "list")


def test_empty_phase_list_fails(netlist):
    with pytest.raises(CheckError, match="no phase"):
        icarus.read_phases("\n", netlist, "list")


# the expected events

HANDOVER = {"a0": "0", "a1": "0", "select": "0", "b1": "0", "b2": "0", "c": "1", "enable": "1", "turn": "0"}


def with_enable(paths, z1_fs):
    """The paths with drive_term's Z1 set, so that its enable at turn's rise meets drive_chosen's disable
    (63140 + 56211 + 84605 fs) as wanted."""
    changed = dict(paths)
    condition, output, values = paths[("drive_term", "TE_B")][0]
    changed[("drive_term", "TE_B")] = [(condition, output, values[:3] + (z1_fs,) + values[4:])]
    return changed


def handover_misses(netlist, circuit, paths):
    """The misses of a phase 19 whose log holds the expected events: drive_chosen at 0 and drive_term at 1, handed
    over by turn."""
    changes = [(10000000, "turn", "1"), (20000000, "turn", "0")]
    events = circuit.play(HANDOVER, changes, paths)
    log = ("phase 19 hold a0=0 a1=0 select=0 b1=0 b2=0 c=1 enable=1 turn=0 move turn\n0 bus_z 0\n0 received 1\n"
           + "".join(f"{time} {net} {value}\n" for time, net, value in
                     sorted([*changes, *((event.time_fs, event.net, event.value) for event in events)]))
           + "30000000 end\n")
    phase = Phase(19, HANDOVER, "turn")
    inputs, outputs, settled, _ = icarus.read_log(log, phase, netlist, "log")
    _, misses = icarus.judge(phase, inputs, outputs, settled, circuit, paths, "log")
    return events, misses


def test_handover_of_the_written_bus_floats(netlist, circuit, paths):
    """drive_chosen's disable (203956 fs) leads drive_term's enable (95695 + 117405 fs) by 9144 fs, less than the
    receiver's delay: the receiver's 0 comes out at the time of its x, 203956 + 66179 fs."""
    events, misses = handover_misses(netlist, circuit, paths)
    assert [(event.time_fs, event.net, event.value) for event in events][:3] == [
        (10203956, "bus_z", "z"), (10213100, "bus_z", "1"), (10270135, "received", "0")]
    assert misses == []


def test_contention_is_a_miss(netlist, circuit, paths):
    """drive_term's Z1 at 106647 fs: its enable (95695 + 106647 fs) leads drive_chosen's disable (63140 + 56211 +
    84605 fs) and the bus goes to x for 1614 fs, less than the receiver's delay."""
    events, misses = handover_misses(netlist, circuit, with_enable(paths, 106647))
    assert [(event.time_fs, event.value) for event in events][:2] == [(10202342, "x"), (10203956, "1")]
    assert events[0].contended == "bus_z"
    assert misses == ["phase 19: the drivers of bus_z contend at 10202342 fs; the stimulus must keep one driver off"]


def test_contention_through_the_receiver_is_a_miss(netlist, circuit, paths):
    """drive_term's Z1 at 30000 fs: the bus is at x from 125695 to 203956 fs, longer than the receiver's fall of
    66179 fs, so the receiver's x comes out and is a fault too. At turn's fall the bus floats and the receiver's x
    is no fault."""
    events, misses = handover_misses(netlist, circuit, with_enable(paths, 30000))
    received = [event for event in events if event.net == "received" and event.value == "x"]
    assert [(event.time_fs, event.contended) for event in received] == [(10000000 + 125695 + 66179, "bus_z"),
                                                                        (20000000 + 82313 + 62167 + 58393, None)]
    assert misses == ["phase 19: the drivers of bus_z contend at 10125695 fs; the stimulus must keep one driver off",
                      "phase 19: received goes to x at 10191874 fs because the drivers of bus_z contend; the "
                      "stimulus must keep one driver off"]


def test_gate_with_an_input_at_z_or_x_gives_x(netlist):
    cells = icarus.read_cells(VIEW, netlist)
    inverter, nand = cells["sg13g2_inv_1"], cells["sg13g2_nand2_1"]
    assert icarus.output_value(inverter, {"A": "z"}) == "x" and icarus.output_value(inverter, {"A": "x"}) == "x"
    assert icarus.output_value(inverter, {"A": "0"}) == "1" and icarus.output_value(inverter, {"A": "1"}) == "0"
    assert icarus.output_value(nand, {"A": "z", "B": "1"}) == "x"
    assert icarus.output_value(nand, {"A": "1", "B": "x"}) == "x"


@pytest.mark.parametrize("chosen, term, sources, contended", [
    ("0", "1", {}, "bus_z"), ("1", "0", {}, "bus_z"), ("x", "0", {}, "bus_z"), ("0", "x", {}, "bus_z"),
    ("x", "z", {}, None), ("z", "x", {}, None), ("x", "z", {"drive_chosen": "chosen"}, "chosen"),
    ("z", "x", {"drive_term": "term"}, "term"),
])
def test_contention_behind_an_x(circuit, chosen, term, sources, contended):
    outputs = {"drive_chosen": chosen, "drive_term": term}
    assert circuit.contention("bus_z", icarus.resolve(outputs.values()), outputs, sources) == contended


def test_resolution():
    assert icarus.resolve(["z", "z"]) == "z"
    assert icarus.resolve(["z", "1"]) == "1" and icarus.resolve(["0", "z"]) == "0"
    assert icarus.resolve(["1", "0"]) == "x" and icarus.resolve(["0", "1"]) == "x"
    assert icarus.resolve(["1", "1"]) == "1"


def test_glitch_fails(netlist, circuit, paths):
    held = {"a0": "0", "a1": "0", "select": "0", "b1": "0", "b2": "0", "c": "0", "enable": "1", "turn": "0"}
    with pytest.raises(CheckError, match="cannot time a glitch"):
        circuit.play(held, [(10000000, "a0", "1"), (10000001, "a0", "0")], paths)


def test_two_drivers_in_the_same_fs_fail(circuit, paths):
    """drive_term's Z0 set so that its enable (95695 fs + Z0) meets drive_chosen's disable (63140 + 56211 + 84605
    fs) at turn's rise."""
    changed = dict(paths)
    condition, output, values = paths[("drive_term", "TE_B")][0]
    changed[("drive_term", "TE_B")] = [(condition, output, values[:5] + (63140 + 56211 + 84605 - 95695,))]
    held = {"a0": "0", "a1": "0", "select": "0", "b1": "0", "b2": "0", "c": "0", "enable": "1", "turn": "0"}
    with pytest.raises(CheckError, match=r"change net bus_z in the same fs \(10203956\)"):
        circuit.play(held, [(10000000, "turn", "1")], changed)


def test_input_already_at_its_value_fails(circuit, paths):
    held = {"a0": "0", "a1": "0", "select": "0", "b1": "0", "b2": "0", "c": "0", "enable": "1", "turn": "0"}
    with pytest.raises(CheckError, match="already 0"):
        circuit.play(held, [(10000000, "a0", "0")], paths)


def test_conditional_path_without_its_iopath_fails(netlist, circuit):
    text = SDF.read_text()
    line = "        (COND A1 == 1'b0 && S == 1'b0 (IOPATH A0 X (0.118805) (0.142821)))\n"
    assert line in text
    paths = icarus.sdf_paths(sdf_file.parse(text.replace(line, ""), "bus.sdf"), netlist)
    held = {"a0": "0", "a1": "0", "select": "0", "b1": "0", "b2": "0", "c": "0", "enable": "1", "turn": "0"}
    with pytest.raises(CheckError, match=r"_2_ A0: 0 written IOPATHs hold at A0=1 A1=0 S=0 X=0, expected 1"):
        circuit.play(held, [(10000000, "a0", "1")], paths)


@pytest.mark.parametrize("old, new, message", [
    ("(IOPATH A Y (0.066765) (0.063140))", "(IOPATH A Y (0.0667655) (0.063140))", "not a whole"),
    ("(IOPATH A Y (0.066765) (0.063140))", "(IOPATH A Y (-0.066765) (0.063140))", "not a whole, non-negative"),
    ("(TIMESCALE 1ns)", "(TIMESCALE 1ps)", "TIMESCALE"),
    ('(CELLTYPE "sg13g2_inv_1")', '(CELLTYPE "nokit")', "CELLTYPE nokit"),
])
def test_garbled_sdf_values_fail(netlist, old, new, message):
    text = SDF.read_text()
    assert old in text
    with pytest.raises(CheckError, match=message):
        icarus.sdf_paths(sdf_file.parse(text.replace(old, new, 1), "bus.sdf"), netlist)


# the variants

def test_variant_keeps_the_conditions_that_hold(netlist, circuit):
    text = SDF.read_text()
    steady, _ = circuit.steady({"a0": "0", "a1": "1", "select": "0", "b1": "0", "b2": "1", "c": "0",
                                "enable": "1", "turn": "0"})
    written = icarus.variant(text, sdf_file.parse(text, "bus.sdf"), netlist, steady, "bus.sdf")
    assert "COND" not in written
    assert "        (IOPATH A0 X (0.116356) (0.144064))\n" in written
    assert "        (IOPATH B1 Y (0.107590) (0.068299))\n" in written
    assert "        (IOPATH S X (0.126653) (0.155090))\n" in written
    assert "(IOPATH A1 X" not in written
    assert written.count("(IOPATH") == text.count("(IOPATH") - 6


def test_cond_over_two_lines_fails(netlist, circuit):
    text = SDF.read_text().replace("(COND A1 == 1'b0 && S == 1'b0 (IOPATH A0 X",
                                   "(COND A1 == 1'b0 && S == 1'b0\n        (IOPATH A0 X")
    steady, _ = circuit.steady({"a0": "0", "a1": "0", "select": "0", "b1": "0", "b2": "0", "c": "0",
                                "enable": "1", "turn": "0"})
    with pytest.raises(CheckError, match="does not stand on a line of its own"):
        icarus.variant(text, sdf_file.parse(text, "bus.sdf"), netlist, steady, "bus.sdf")


# coverage of the stimulus

def test_phases_left_out_are_misses(phases, netlist, circuit, paths):
    rows, _ = judged(captured("phase_13"), 13, phases, netlist, circuit, paths)
    misses = icarus.coverage(rows, circuit, paths)
    assert "no event from input a0" in misses and "no event from input enable" not in misses
    assert "drive_chosen TE_B->Z 1z is not played" not in misses
    assert "drive_chosen TE_B->Z 0z is not played" in misses
    assert "_2_ A0->X when A1=0 && S=0 01 is not played" in misses
    assert "receiver A->Y 01 is not played" in misses and "receiver A->Y 10 is not played" in misses


# Icarus on the fixed bus views

def test_bus_plays_back_in_icarus(tmp_path, capsys):
    assert icarus.run(VIEW, MODELS, NETLIST, TOP, SDF, tmp_path / "run", BENCH) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last == ("ubet: Icarus playback passed: 79 output events of 18 phases, on 7 SDF variants without COND, "
                    "each at the sum of its written IOPATHs to 1 fs")


def test_model_without_a_written_path_fails_in_icarus(tmp_path, capsys):
    """Icarus reports an SDF ERROR for an IOPATH that the model has no specify path for; the check stops there."""
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    model = models / "sg13g2_ebufn_2.v"
    text = model.read_text()
    assert text.count("(A => Z)") == 1
    model.write_text("".join(line for line in text.splitlines(keepends=True) if "(A => Z)" not in line))
    assert icarus.run(VIEW, models, NETLIST, TOP, SDF, tmp_path / "run", BENCH) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert "Icarus printed an SDF message: SDF ERROR:" in last and "Unable to match ModPath A -> Z" in last


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(icarus.shutil, "which", lambda name: None)
    assert icarus.run(VIEW, MODELS, NETLIST, TOP, SDF, tmp_path / "run", BENCH) == 1
    assert capsys.readouterr().out.strip() == "ubet: Icarus playback failed: iverilog is not on PATH"


def test_missing_simulator_fails(tmp_path, monkeypatch):
    found = shutil.which
    monkeypatch.setattr(icarus.shutil, "which", lambda name: None if name == "vvp" else found(name))
    with pytest.raises(CheckError, match=r"^vvp \(Icarus Verilog\) is not on PATH$"):
        icarus.check(VIEW, MODELS, NETLIST, TOP, SDF, tmp_path / "run", BENCH)


def test_time_out_fails(tmp_path, monkeypatch):
    run = icarus.subprocess.run

    def late(command, **options):
        if command[1:] == ["-V"]:
            return run(command, **options)
        raise icarus.subprocess.TimeoutExpired(command, options["timeout"])
    monkeypatch.setattr(icarus.subprocess, "run", late)
    with pytest.raises(CheckError, match=f"did not finish within {icarus.TIMEOUT_S} s"):
        icarus.check(VIEW, MODELS, NETLIST, TOP, SDF, tmp_path / "run", BENCH)


@pytest.mark.parametrize("name", ["view", "models", "netlist", "sdf", "bench"])
def test_missing_input_fails(tmp_path, name):
    paths = {"view": VIEW, "models": MODELS, "netlist": NETLIST, "sdf": SDF, "bench": BENCH}
    paths[name] = tmp_path / "missing"
    with pytest.raises(CheckError, match="missing"):
        icarus.check(paths["view"], paths["models"], paths["netlist"], TOP, paths["sdf"], tmp_path / "run",
                     paths["bench"])


def test_compiler_warning_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    model = models / "sg13g2_inv_1.v"
    model.write_text(model.read_text().replace("`timescale 1ns/1fs\n", ""))
    with pytest.raises(CheckError, match="iverilog"):
        icarus.check(VIEW, models, NETLIST, TOP, SDF, tmp_path / "run", BENCH)
