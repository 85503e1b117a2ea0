"""The netlist and environment readers and the SDF writer, on tests/cases/sdf_writer and the bus views."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ubet import environment, netlist
from ubet.environment import EnvironmentError
from ubet.netlist import NetlistError
from ubet.timing import grid, liberty_tables
from ubet.views import sdf
from ubet.views.sdf import SdfError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sdf_writer"
CASE_NETLIST = CASES / "case.v"
CASE_ENVIRONMENT = CASES / "case.toml"
CASE_LIBERTY = ROOT / "tests" / "cases" / "verilog" / "cells.lib"
BUS = ROOT / "tests" / "cases" / "bus"
VIEWS = ROOT / "tests" / "cases" / "bus_views"
FAULT = ROOT / "tests" / "faults" / "sdf_own_z_counted.patch"
HEADER = {"run": "test run: made-up tables", "version": "0.1.0", "voltage": 1.2, "process": "tt",
          "temperature": 25.0}


def case_timing():
    return sdf.compute(netlist.read(CASE_NETLIST, "case_bus"), environment.read(CASE_ENVIRONMENT), CASE_LIBERTY)


def path_of(timing, instance, pin, condition=""):
    found = [path for path in timing.paths if (path.instance, path.pin, path.condition) == (instance, pin, condition)]
    assert len(found) == 1, found
    return found[0]


# the netlist

def test_the_mapped_bus_reads():
    read = netlist.read(VIEWS / "bus_mapped.v", "bus")
    assert read.inputs() == ["a0", "a1", "select", "b1", "b2", "c", "enable", "turn"]
    assert read.outputs() == ["bus_z", "received"]
    assert [(entry.name, entry.cell) for entry in read.instances][-3:] == [("drive_chosen", "sg13g2_ebufn_2"),
                                                                            ("drive_term", "sg13g2_einvn_2"),
                                                                            ("receiver", "sg13g2_inv_1")]
    assert read.instance("receiver").pins == {"A": "bus_z", "Y": "received"}
    assert read.instance("_3_").pins == {"A": "turn", "Y": "_0_"}
    assert netlist.added("_0_") and not netlist.added("chosen")


@pytest.mark.parametrize("text, message", [
    ("module top (a, y);\n input a;\n output y;\n assign y = a;\nendmodule\n", "unparsed statement"),
    ("module top (a, y);\n input a;\n output y;\n cell u1 (.A(a), .Y(w));\nendmodule\n", "does not declare"),
    ("module top (a, y);\n input a;\n output y;\n cell u1 (.A(a[0]), .Y(y));\nendmodule\n", "not .PIN(net)"),
    ("module top (a, y);\n input a;\n output y;\n cell u1 (.A(a), .A(y));\nendmodule\n", "connected twice"),
    ("module top (a, y);\n input a;\n output y;\nendmodule\n", "holds no cell instance"),
    ("module other (a);\n input a;\nendmodule\n", "no module top"),
    ("module top (a, y);\n input a;\n cell u1 (.A(a));\nendmodule\n", "the header of top lists"),
], ids=["assign", "undeclared net", "bit select", "pin twice", "no instance", "no top", "port not declared"])
def test_a_netlist_outside_the_structural_form_fails(text, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        netlist.parse(text, "top", "case.v")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="nokit.v: netlist missing"):
        netlist.read(tmp_path / "nokit.v", "bus")


# the environment

def test_the_bus_environment_reads_in_ns_and_pf():
    read = environment.read(BUS / "bus.toml")
    assert read.design == "bus"
    assert read.input_slew_ns["select"] == 0.0932
    assert read.wire("bus_z") == pytest.approx(0.0124, abs=1e-15)
    assert read.wire("_0_") == pytest.approx(0.0019, abs=1e-15)
    assert read.wire("received") == pytest.approx(0.0016, abs=1e-15)
    assert read.load_pf == {"bus_z": pytest.approx(0.005, abs=1e-15), "received": pytest.approx(0.004, abs=1e-15)}
    assert read.wire("bus_z") >= 0.010
    environment.bind(read, netlist.read(VIEWS / "bus_mapped.v", "bus"))


def edited(tmp_path, old, new):
    text = (BUS / "bus.toml").read_text()
    assert old in text
    path = tmp_path / "bus.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("a0 = 0.0813\n", "", "[input_slew_ns] has no input port a0"),
    ("chosen = 3.1\n", "", "[wire_ff] has no net chosen"),
    ("[load_ff]\nbus_z = 5.0\n", "[load_ff]\nnokit = 5.0\n", "[load_ff] has no output port bus_z"),
    ("received = 4.0\n", "", "[load_ff] has no output port received"),
    ("chosen = 3.1\n", "chosen = 3.1\nnokit = 1.0\n", "[wire_ff] nokit is not a net"),
    ("a0 = 0.0813\n", "a0 = 0.0813\nnokit = 0.05\n", "[input_slew_ns] nokit is not an input port"),
], ids=["input slew missing", "net missing", "load missing", "receiver's load missing", "unknown net",
        "unknown input"])
def test_an_environment_that_misses_the_netlist_fails(tmp_path, old, new, message):
    read = environment.read(edited(tmp_path, old, new))
    with pytest.raises(EnvironmentError, match=re.escape(message)):
        environment.bind(read, netlist.read(VIEWS / "bus_mapped.v", "bus"))


@pytest.mark.parametrize("old, new, message", [
    ("a0 = 0.0813", "a0 = \"fast\"", "[input_slew_ns] a0: 'fast' is not a positive number"),
    ("bus_z = 12.4", "bus_z = -12.4", "[wire_ff] bus_z: -12.4 is not a positive number"),
    ("bus_z = 12.4", "bus_z = 0.0", "[wire_ff] bus_z: 0.0 is not a positive number"),
    ("added_net_wire_ff = 1.9\n", "", "no added_net_wire_ff"),
    ("design = \"bus\"\n", "design = \"bus\"\nnokit = 1\n", "unknown key or table nokit"),
    ("[load_ff]\nbus_z = 5.0\nreceived = 4.0\n", "", "no [load_ff] table"),
    ("a0 = 0.0813", "a0 = 0.0813 0.1", "garbled environment file"),
    ("design = \"bus\"", "design = 3", "design 3 is not a module name"),
], ids=["word", "negative", "zero", "no added wire", "unknown key", "no table", "garbled", "design"])
def test_a_garbled_environment_fails_naming_the_entry(tmp_path, old, new, message):
    with pytest.raises(EnvironmentError, match=re.escape(message)):
        environment.read(edited(tmp_path, old, new))


def test_a_missing_environment_fails(tmp_path):
    with pytest.raises(EnvironmentError, match="environment file missing"):
        environment.read(tmp_path / "nokit.toml")


def test_the_environment_of_another_design_fails(tmp_path):
    read = environment.read(edited(tmp_path, 'design = "bus"', 'design = "nokit"'))
    with pytest.raises(EnvironmentError, match="states the environment of nokit"):
        environment.bind(read, netlist.read(VIEWS / "bus_mapped.v", "bus"))


def test_the_opensta_set_up_states_every_entry():
    read = netlist.read(VIEWS / "bus_mapped.v", "bus")
    lines = environment.tcl(environment.read(BUS / "bus.toml"), read).splitlines()
    assert "set_input_transition 0.0874 [get_ports {a1}]" in lines
    assert "set_load 0.0124 [get_nets {bus_z}]" in lines
    assert "set_load 0.0019 [get_nets {_0_}]" in lines
    assert "set_load 0.005 [get_ports {bus_z}]" in lines
    assert "set_load 0.0016 [get_nets {received}]" in lines
    assert "set_load 0.004 [get_ports {received}]" in lines
    assert len(lines) == len(read.inputs()) + len(read.nets) + len(read.outputs())


# one value against a hand lookup

def test_one_value_equals_a_hand_lookup_in_the_table():
    # pick A0 -> X rise when A1 == 0 and S == 0: input slew 0.05 ns (a0), load 1.5 fF of wire plus the rise
    # capacitance 2.1 fF of drive/A; the table of that arc in tests/cases/verilog/cells.lib around the point:
    #   slew 0.02: 0.04034 at 0.003 pF, 0.06564 at 0.008 pF; slew 0.07: 0.07259 and 0.09864
    timing = case_timing()
    value = path_of(timing, "pick", "A0", "A1 == 1'b0 && S == 1'b0").values["rise"]
    assert (value.slew_ns, value.load_pf) == (0.05, pytest.approx(0.0036, abs=1e-15))
    along_slew = (0.05 - 0.02) / (0.07 - 0.02)
    along_load = (0.0036 - 0.003) / (0.008 - 0.003)
    hand = ((1 - along_slew) * (1 - along_load) * 0.04034 + along_slew * (1 - along_load) * 0.07259
            + along_slew * along_load * 0.09864 + (1 - along_slew) * along_load * 0.06564)
    assert sdf.text_of(value.ns) == sdf.text_of(hand) == "0.062780"


def test_cond_and_the_six_tri_state_positions_are_written(tmp_path):
    path, timing, misses = sdf.write(tmp_path / "case.sdf", CASE_NETLIST, "case_bus", CASE_ENVIRONMENT,
                                     CASE_LIBERTY, HEADER)
    assert misses == []
    text = path.read_text()
    assert "(TIMESCALE 1ns)" in text and '(CELLTYPE "case_mux2_1")' in text and "(INSTANCE pick)" in text
    assert "// Generated by ubet sdf (module ubet.views.sdf)" in text and "cells.lib" in text
    assert "test run: made-up tables" in text

    tri = path_of(timing, "drive", "TE_B")
    enable_rise, enable_fall = tri.values["z1"], tri.values["z0"]
    assert (enable_rise.timing_type, enable_rise.edge) == ("three_state_enable", "rise")
    assert (tri.values["0z"].timing_type, tri.values["0z"].edge) == ("three_state_disable", "rise")
    assert (tri.values["1z"].timing_type, tri.values["1z"].edge) == ("three_state_disable", "fall")
    assert tri.values["01"] is enable_rise and tri.values["10"] is enable_fall
    written = " ".join(f"({sdf.text_of(tri.values[key].ns)})" for key in ("01", "10", "0z", "z1", "1z", "z0"))
    assert f"(IOPATH TE_B Z {written})" in text

    mux = path_of(timing, "pick", "S", "A0 == 1'b1 && A1 == 1'b0")
    line = (f"(COND A0 == 1'b1 && A1 == 1'b0 (IOPATH S X ({sdf.text_of(mux.values['rise'].ns)}) "
            f"({sdf.text_of(mux.values['fall'].ns)})))")
    assert line in text
    assert re.findall(r"\((-?\d+\.\d+)\)", text) and all(len(value.split(".")[1]) == 6
                                                          for value in re.findall(r"\((-?\d+\.\d+)\)", text))


def test_the_enable_slew_is_that_of_the_falling_enable_and_the_disable_slew_of_the_rising():
    # a negative_unate enable and a positive_unate disable, with the enable's rise and fall slews made unequal
    timing = case_timing()
    timing.slews["enable_b"] = {"rise": 0.11, "fall": 0.14}
    arcs = liberty_tables.read_arcs(CASE_LIBERTY, ["case_ebufn_2"])["case_ebufn_2"]
    instance = netlist.read(CASE_NETLIST, "case_bus").instance("drive")
    paths, _ = sdf.instance_paths(instance, arcs, timing.slews, timing.loads, CASE_LIBERTY)
    tri = [entry for entry in paths if entry.pin == "TE_B"][0]
    assert {key: tri.values[key].slew_ns for key in ("z1", "z0", "0z", "1z")} == {"z1": 0.14, "z0": 0.14,
                                                                                   "0z": 0.11, "1z": 0.11}


# loads: the own Z capacitance is never counted

def test_each_driver_on_the_bus_sees_the_other_drivers_z_and_not_its_own():
    read = netlist.read(VIEWS / "bus_mapped.v", "bus")
    bus = environment.read(BUS / "bus.toml")
    timing = sdf.compute(read, bus, VIEWS / "ubet_tt.sta.lib")
    pins = liberty_tables.read_pins(VIEWS / "ubet_tt.sta.lib", ["sg13g2_ebufn_2", "sg13g2_einvn_2", "sg13g2_inv_1"])
    for own, other, pin in (("drive_chosen", "sg13g2_einvn_2", "Z"), ("drive_term", "sg13g2_ebufn_2", "Z")):
        for edge in ("rise", "fall"):
            expected = (bus.wire("bus_z") + bus.load_pf["bus_z"] + pins[other][pin][f"{edge}_capacitance"]
                        + pins["sg13g2_inv_1"]["A"][f"{edge}_capacitance"])
            assert timing.loads[(own, "Z")][edge] == pytest.approx(expected, abs=1e-15), (own, edge)

    # the capacitances differ by edge and by cell, so a swapped edge or an own Z would change the load
    assert pins["sg13g2_einvn_2"]["Z"]["rise_capacitance"] != pins["sg13g2_einvn_2"]["Z"]["fall_capacitance"]
    assert pins["sg13g2_ebufn_2"]["Z"]["rise_capacitance"] != pins["sg13g2_einvn_2"]["Z"]["rise_capacitance"]
    assert pins["sg13g2_inv_1"]["A"]["rise_capacitance"] != pins["sg13g2_inv_1"]["A"]["fall_capacitance"]


def test_the_receiver_drives_its_wire_and_port_load():
    timing = sdf.compute(netlist.read(VIEWS / "bus_mapped.v", "bus"), environment.read(BUS / "bus.toml"),
                         VIEWS / "ubet_tt.sta.lib")
    assert timing.loads[("receiver", "Y")] == {"rise": pytest.approx(0.0056, abs=1e-15),
                                               "fall": pytest.approx(0.0056, abs=1e-15)}


def test_a_receiver_counts_its_rise_or_fall_capacitance_by_the_edge():
    timing = sdf.compute(netlist.read(VIEWS / "bus_mapped.v", "bus"), environment.read(BUS / "bus.toml"),
                         VIEWS / "ubet_tt.sta.lib")
    pins = liberty_tables.read_pins(VIEWS / "ubet_tt.sta.lib", ["sg13g2_ebufn_2"])["sg13g2_ebufn_2"]
    for edge in ("rise", "fall"):
        assert timing.loads[("_5_", "Y")][edge] == pytest.approx(0.0023 + pins["TE_B"][f"{edge}_capacitance"],
                                                                 abs=1e-15)


# slews: the greatest transition into a net, per edge

def reordered(arcs_of, order):
    def read(path, cells):
        found = arcs_of(path, cells)
        for entry in found.values():
            entry["arcs"] = order(entry["arcs"])
        return found
    return read


@pytest.mark.parametrize("order", [lambda arcs: arcs, lambda arcs: list(reversed(arcs))], ids=["file", "reversed"])
def test_the_slew_of_a_net_is_the_greatest_transition_in_either_order(monkeypatch, order):
    monkeypatch.setattr(liberty_tables, "read_arcs", reordered(liberty_tables.read_arcs, order))
    timing = case_timing()
    arcs = liberty_tables.read_arcs(CASE_LIBERTY, ["case_mux2_1"])["case_mux2_1"]["arcs"]
    read = netlist.read(CASE_NETLIST, "case_bus")
    bus = environment.read(CASE_ENVIRONMENT)
    for edge in ("rise", "fall"):
        transitions = []
        for arc in arcs:
            pin = read.instance("pick").pins[arc["related_pin"]]
            source = edge if arc["timing_sense"] == "positive_unate" else ("fall" if edge == "rise" else "rise")
            table = arc[edge]
            assert source in ("rise", "fall")
            transitions.append(grid.bilinear(table["slews_ns"], table["loads_pf"], table["transition_ns"],
                                             bus.input_slew_ns[pin], timing.loads[("pick", "X")][edge]))
        assert len(set(transitions)) == len(transitions)
        assert timing.slews["picked"][edge] == max(transitions)
        assert path_of(timing, "drive", "A").values[edge].slew_ns == max(transitions)


def test_a_bus_net_takes_the_greatest_transition_of_both_drivers():
    timing = sdf.compute(netlist.read(VIEWS / "bus_mapped.v", "bus"), environment.read(BUS / "bus.toml"),
                         VIEWS / "ubet_tt.sta.lib")
    assert set(timing.slews["bus_z"]) == {"rise", "fall"}
    assert timing.slews["bus_z"]["rise"] > 0 and timing.slews["bus_z"]["fall"] > 0

    # the receiver inverts: its rise reads the bus's fall slew, which differs from the rise slew
    receiver = path_of(timing, "receiver", "A")
    assert timing.slews["bus_z"]["rise"] != timing.slews["bus_z"]["fall"]
    assert receiver.values["rise"].slew_ns == timing.slews["bus_z"]["fall"]
    assert receiver.values["fall"].slew_ns == timing.slews["bus_z"]["rise"]


# refusals

def test_a_negative_value_is_refused_and_listed(tmp_path, monkeypatch):
    def lowered(path, cells):
        found = liberty_tables.read_arcs.__wrapped__(path, cells)
        for arc in found.get("case_ebufn_2", {}).get("arcs", []):
            if arc["timing_type"] == "three_state_disable":
                arc["fall"]["delay_ns"] = [[value - 0.5 for value in row] for row in arc["fall"]["delay_ns"]]
        return found

    lowered.__wrapped__ = liberty_tables.read_arcs
    monkeypatch.setattr(liberty_tables, "read_arcs", lowered)
    target = tmp_path / "case.sdf"
    target.write_text("old")
    path, _, misses = sdf.write(target, CASE_NETLIST, "case_bus", CASE_ENVIRONMENT, CASE_LIBERTY, HEADER)
    assert path is None and not target.exists()
    assert sorted((miss["instance"], miss["position"]) for miss in misses) == [("drive", "1z"), ("other", "1z")]
    assert all(miss["value_ns"] < 0 for miss in misses)


def test_a_value_that_rounds_to_zero_is_written_and_one_just_below_is_not():
    value = sdf.Value(0.0, 0.1, 0.01, "combinational", "rise")
    below = sdf.Value(-0.0000006, 0.1, 0.01, "combinational", "fall")
    timing = sdf.Timing([sdf.IoPath("u1", "cell", "", "A", "Y", {"rise": value, "fall": below})])
    assert [miss["position"] for miss in sdf.misses(timing)] == ["fall"]
    assert sdf.text_of(-0.0000004) == "-0.000000"


def test_a_cell_that_the_library_lacks_fails(tmp_path):
    text = CASE_NETLIST.read_text().replace("case_mux2_1 pick", "nokit pick")
    path = tmp_path / "case.v"
    path.write_text(text)
    with pytest.raises(SdfError, match="0 cell groups named 'nokit'"):
        sdf.compute(netlist.read(path, "case_bus"), environment.read(CASE_ENVIRONMENT), CASE_LIBERTY)


def test_a_slew_outside_the_table_fails(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(CASE_ENVIRONMENT.read_text().replace("a0 = 0.05", "a0 = 3.0"))
    with pytest.raises(SdfError, match="lies outside the grid"):
        sdf.compute(netlist.read(CASE_NETLIST, "case_bus"), environment.read(path), CASE_LIBERTY)


def test_two_plain_drivers_on_one_net_fail(tmp_path):
    text = CASE_NETLIST.read_text().replace(".X(picked)", ".X(bus)").replace(".A(picked)", ".A(a0)")
    path = tmp_path / "case.v"
    path.write_text(text)
    with pytest.raises(SdfError, match="is not three-state"):
        sdf.compute(netlist.read(path, "case_bus"), environment.read(CASE_ENVIRONMENT), CASE_LIBERTY)


# planted fault

def test_own_z_patch_adds_the_drivers_own_capacitance(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug, not a fix")
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1"], input=FAULT.read_text(), text=True, cwd=tmp_path, capture_output=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    script = ("import sys\n"
              "from ubet import environment, netlist\n"
              "from ubet.views import sdf\n"
              "assert sdf.__file__.startswith(sys.argv[1]), sdf.__file__\n"
              "timing = sdf.compute(netlist.read(sys.argv[2], 'bus'), environment.read(sys.argv[3]), sys.argv[4])\n"
              "print(repr(timing.loads[('drive_chosen', 'Z')]['rise']))\n")
    patched = subprocess.run([sys.executable, "-c", script, str(tmp_path / "src"), str(VIEWS / "bus_mapped.v"),
                              str(BUS / "bus.toml"), str(VIEWS / "ubet_tt.sta.lib")],
                             env=dict(os.environ, PYTHONPATH=str(tmp_path / "src")), capture_output=True, text=True)
    assert patched.returncode == 0, patched.stderr
    timing = sdf.compute(netlist.read(VIEWS / "bus_mapped.v", "bus"), environment.read(BUS / "bus.toml"),
                         VIEWS / "ubet_tt.sta.lib")
    own = liberty_tables.read_pins(VIEWS / "ubet_tt.sta.lib", ["sg13g2_ebufn_2"])["sg13g2_ebufn_2"]["Z"]
    assert float(patched.stdout) == pytest.approx(timing.loads[("drive_chosen", "Z")]["rise"]
                                                  + own["rise_capacitance"], abs=1e-15)


# the pins of the library

def test_the_pins_of_a_cell_read_with_their_capacitances():
    pins = liberty_tables.read_pins(CASE_LIBERTY, ["case_ebufn_2"])["case_ebufn_2"]
    assert list(pins) == ["A", "TE_B", "Z"]
    assert pins["TE_B"] == {"direction": "input", "function": None, "three_state": None, "rise_capacitance": 0.0034,
                            "fall_capacitance": 0.0034}
    assert (pins["Z"]["function"], pins["Z"]["three_state"], pins["Z"]["rise_capacitance"]) == ("A", "TE_B", 0.0052)


@pytest.mark.parametrize("old, new, message", [
    ("      rise_capacitance : 0.0034;\n", "", "pin TE_B: rise_capacitance None is missing"),
    ("      fall_capacitance : 0.0052;\n", "      fall_capacitance : -0.0052;\n", "pin Z: fall_capacitance -0.0052"),
    ('      function : "A";\n', "", "output pin Z has no function"),
], ids=["input without rise capacitance", "negative Z capacitance", "output without function"])
def test_a_pin_without_its_capacitance_or_function_fails(tmp_path, old, new, message):
    text = CASE_LIBERTY.read_text()
    assert old in text
    path = tmp_path / "cells.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(liberty_tables.LibertyTablesError, match=re.escape(message)):
        liberty_tables.read_pins(path, ["case_ebufn_2"])
