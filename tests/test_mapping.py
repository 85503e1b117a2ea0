"""Our mapping check: Yosys runs on the bus design and small cases, and the netlist reader on JSON cases."""

import json
import re
import shutil
from pathlib import Path

import pytest

from ubet import build as library_build
from ubet import cli
from ubet import environment as environment_module
from ubet import netlist as netlist_module
from ubet.checks import mapping
from ubet.checks.mapping import MappingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mapping"
CELLS = CASES / "cells.lib"
BUS = ROOT / mapping.BUS
DRIVERS = mapping.BUS_DRIVERS
ELEVEN = {"sg13g2_mux2_1", "sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1",
          "sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8", "sg13g2_einvn_2", "sg13g2_einvn_4",
          "sg13g2_einvn_8"}


def without(cell, folder):
    """A copy of the test library without one cell group."""
    text, count = re.subn(r"  cell \(" + cell + r"\) \{\n.*?\n  \}\n", "", CELLS.read_text(), flags=re.S)
    assert count == 1
    path = folder / f"without_{cell}.lib"
    path.write_text(text)
    return path


def without_receiver(folder):
    """A copy of the bus design without its receiver."""
    text = BUS.read_text()
    line = "  sg13g2_inv_1 receiver (.A(bus_z), .Y(received));\n"
    assert text.count(line) == 1
    path = folder / "bus_without_receiver.v"
    path.write_text(text.replace(line, ""))
    return path


def netlist(folder, change=None, name="netlist.json"):
    """A copy of the JSON case, changed in place by `change`."""
    data = json.loads((CASES / name).read_text())
    if change:
        change(data["modules"]["bus"])
    path = folder / "mapped.json"
    path.write_text(json.dumps(data))
    return path


def judged(path, drivers=DRIVERS):
    return mapping.judge(mapping.read_netlist(path, "bus"), mapping.library_cells(CELLS), drivers, "cells.lib")


# the bus design

def test_bus_maps_with_the_eleven_cells(tmp_path):
    result = mapping.check(CELLS, BUS, "bus", DRIVERS, tmp_path / "run")
    assert result.passed, result.messages
    assert result.messages == []
    assert set(result.cells) <= ELEVEN
    assert result.cells["sg13g2_ebufn_2"] == 1 and result.cells["sg13g2_einvn_2"] == 1
    assert {"sg13g2_mux2_1", "sg13g2_a21oi_1"} <= set(result.cells)
    assert (tmp_path / "run" / "yosys.log").is_file()


def test_the_receiver_comes_through_by_name(tmp_path):
    result = mapping.check(CELLS, BUS, "bus", DRIVERS, tmp_path / "run")
    assert result.passed, result.messages
    module = mapping.read_netlist(tmp_path / "run" / mapping.NETLIST, "bus")
    receiver = module["cells"]["receiver"]
    assert receiver["type"] == "sg13g2_inv_1"
    assert receiver["connections"]["A"] == module["ports"]["bus_z"]["bits"]
    assert receiver["connections"]["Y"] == module["ports"]["received"]["bits"]
    assert module["ports"]["received"]["direction"] == "output"


@pytest.mark.parametrize("bus", library_build.BUSES, ids=lambda bus: bus.top)
def test_each_bus_maps_and_its_environment_states_the_mapped_netlist(tmp_path, bus):
    result = mapping.check(CELLS, ROOT / bus.design, bus.top, bus.drivers, tmp_path / "run")
    assert result.passed, result.messages
    assert set(result.cells) <= ELEVEN
    netlist = netlist_module.read(tmp_path / "run" / mapping.STRUCTURAL, bus.top)
    environment_module.bind(environment_module.read(ROOT / bus.environment), netlist)


def test_the_weak_bus_has_the_weakest_driver_on_and_the_largest_off(tmp_path):
    bus = library_build.WEAK_BUS
    result = mapping.check(CELLS, ROOT / bus.design, bus.top, bus.drivers, tmp_path / "run")
    assert result.passed, result.messages
    assert sorted(bus.drivers.values()) == ["sg13g2_ebufn_8", "sg13g2_einvn_2", "sg13g2_einvn_8"]
    module = mapping.read_netlist(tmp_path / "run" / mapping.NETLIST, bus.top)
    assert module["cells"]["drive_chosen"]["connections"]["TE_B"] == module["ports"]["enable_b"]["bits"]
    assert module["cells"]["receiver"]["type"] == "sg13g2_buf_1"


@pytest.mark.parametrize("cell", mapping.SMALLEST)
def test_library_without_a_smallest_cell_fails(tmp_path, cell):
    """On the bus without its receiver, so that the receiver's sg13g2_inv_1 does not fail first."""
    liberty = without(cell, tmp_path)
    assert set(mapping.library_cells(liberty)) == ELEVEN - {cell}
    result = mapping.check(liberty, without_receiver(tmp_path), "bus", DRIVERS, tmp_path / "run")
    assert not result.passed
    assert "ABC" in result.messages[0] and f"the library lacks {cell}" in result.messages[0]


def test_library_without_the_receivers_cell_fails_on_the_receiver(tmp_path):
    result = mapping.check(without("sg13g2_inv_1", tmp_path), BUS, "bus", DRIVERS, tmp_path / "run")
    assert not result.passed
    assert result.messages[0].startswith("Yosys exited with 1: ERROR: Module `\\sg13g2_inv_1' referenced in "
                                         "module `\\bus' in cell `\\receiver' is not part of the design")


def test_swapped_driver_types_fail(tmp_path):
    swapped = {"drive_chosen": "sg13g2_einvn_2", "drive_term": "sg13g2_ebufn_2"}
    result = mapping.check(CELLS, BUS, "bus", swapped, tmp_path / "run")
    assert not result.passed
    assert result.messages == ["driver drive_chosen is a sg13g2_ebufn_2, expected sg13g2_einvn_2",
                               "driver drive_term is a sg13g2_einvn_2, expected sg13g2_ebufn_2"]


def test_named_driver_missing_fails(tmp_path):
    result = mapping.check(CELLS, BUS, "bus", dict(DRIVERS, drive_nokit="sg13g2_ebufn_4"), tmp_path / "run")
    assert result.messages == ["driver drive_nokit (sg13g2_ebufn_4) missing from the mapped netlist"]


# failures before or inside Yosys

def test_missing_liberty_fails(tmp_path):
    result = mapping.check(tmp_path / "nokit.lib", BUS, "bus", DRIVERS, tmp_path / "run")
    assert not result.passed
    assert result.messages == [f"{tmp_path / 'nokit.lib'}: Liberty file missing"]


def test_garbled_liberty_fails(tmp_path):
    text = CELLS.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:text.index("  cell (sg13g2_inv_1)") + 40])
    result = mapping.check(garbled, BUS, "bus", DRIVERS, tmp_path / "run")
    assert not result.passed
    assert "garbled Liberty" in result.messages[0]


def test_liberty_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (case_empty) {\n  time_unit : \"1ns\";\n}\n")
    result = mapping.check(empty, BUS, "bus", DRIVERS, tmp_path / "run")
    assert result.messages == [f"{empty}: no cell group"]


def test_missing_design_fails(tmp_path):
    result = mapping.check(CELLS, tmp_path / "nokit.v", "bus", DRIVERS, tmp_path / "run")
    assert result.messages == [f"{tmp_path / 'nokit.v'}: design file missing"]


def test_absent_top_fails(tmp_path):
    result = mapping.check(CELLS, BUS, "nokit", DRIVERS, tmp_path / "run")
    assert not result.passed
    assert result.messages[0].startswith("Yosys exited with 1: ERROR: Module `nokit' not found")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = mapping.check(CELLS, BUS, "bus", DRIVERS, tmp_path / "run")
    assert result.messages == ["yosys is not on PATH"]


def test_undeclared_cell_fails_in_yosys(tmp_path):
    design = tmp_path / "undeclared.v"
    design.write_text((CASES / "other_library.v").read_text().split("endmodule\n", 1)[1])
    assert "module sg13g2_nor2_1" not in design.read_text()
    result = mapping.check(CELLS, design, "bus", {}, tmp_path / "run")
    assert not result.passed
    assert "sg13g2_nor2_1' referenced in module `\\bus'" in result.messages[0]


# mapped netlists that Yosys wrote

def test_cell_of_another_library_fails(tmp_path):
    result = mapping.check(CELLS, CASES / "other_library.v", "bus", {}, tmp_path / "run")
    assert not result.passed
    assert result.cells == {"sg13g2_nor2_1": 1}
    assert result.messages == [f"cells not in {CELLS}: sg13g2_nor2_1 x1"]


def test_behavioural_tristate_leaves_tbuf_and_fails(tmp_path):
    result = mapping.check(CELLS, CASES / "behavioural_tristate.v", "bus", {}, tmp_path / "run")
    assert not result.passed
    assert "$_TBUF_" in result.cells
    assert result.messages == ["Yosys internal cells left unmapped: $_TBUF_ x1"]


def test_flop_stays_unmapped_and_fails(tmp_path):
    result = mapping.check(CELLS, CASES / "flop.v", "bus", {}, tmp_path / "run")
    assert not result.passed
    assert len(result.messages) == 1
    assert result.messages[0].startswith("Yosys internal cells left unmapped: $_DFF_P_ x1")
    assert result.messages[0].endswith("(the check maps no flip-flop or latch)")


# netlist reader

def test_netlist_case_passes():
    assert judged(CASES / "netlist.json") == []


def test_unmapped_internal_cell_fails():
    assert judged(CASES / "netlist_tbuf.json") == ["Yosys internal cells left unmapped: $_TBUF_ x1"]


def test_cell_outside_the_library_fails(tmp_path):
    def stranger(module):
        module["cells"]["gate"]["type"] = "sg13g2_nor2_1"

    assert judged(netlist(tmp_path, stranger)) == ["cells not in cells.lib: sg13g2_nor2_1 x1"]


def test_empty_netlist_fails(tmp_path):
    def empty(module):
        module["cells"] = {}

    with pytest.raises(MappingError, match="holds no cell"):
        judged(netlist(tmp_path, empty))


def test_top_missing_from_netlist_fails():
    with pytest.raises(MappingError, match="top module nokit missing"):
        mapping.read_netlist(CASES / "netlist.json", "nokit")


@pytest.mark.parametrize("text, match", [("", "garbled netlist"), ("{\"modules\": [", "garbled netlist"),
                                         ("{\"creator\": \"case\"}", "no modules")])
def test_garbled_netlist_fails(tmp_path, text, match):
    path = tmp_path / "mapped.json"
    path.write_text(text)
    with pytest.raises(MappingError, match=match):
        mapping.read_netlist(path, "bus")


def test_cell_without_type_fails(tmp_path):
    def untyped(module):
        del module["cells"]["gate"]["type"]

    with pytest.raises(MappingError, match="cell gate of bus has no type"):
        judged(netlist(tmp_path, untyped))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="mapped netlist missing"):
        mapping.read_netlist(tmp_path / "mapped.json", "bus")


@pytest.mark.parametrize("first, second", [("drive_chosen", "drive_term"), ("drive_term", "drive_chosen")])
def test_drivers_on_different_nets_fail(tmp_path, first, second):
    def apart(module):
        module["cells"][first]["connections"]["Z"] = [6]

    assert judged(netlist(tmp_path, apart)) == [
        "drivers on different nets: " + ", ".join(f"{name} on net {6 if name == first else 7}"
                                                 for name in ("drive_chosen", "drive_term"))]


def test_drivers_off_the_output_port_fail(tmp_path):
    def inward(module):
        module["ports"]["bus_z"]["direction"] = "input"

    assert judged(netlist(tmp_path, inward)) == ["the drivers' net 7 is not an output port of the top"]


@pytest.mark.parametrize("net", [[], ["z"], [7, 7]], ids=["open", "constant", "two-bits"])
def test_driver_output_not_on_one_net_fails(tmp_path, net):
    def loose(module):
        module["cells"]["drive_term"]["connections"]["Z"] = net

    assert judged(netlist(tmp_path, loose)) == ["driver drive_term: output Z is not connected to one net"]


def test_driver_that_is_not_three_state_fails(tmp_path):
    assert judged(CASES / "netlist.json", dict(DRIVERS, gate="sg13g2_nand2_1")) == [
        "driver gate: sg13g2_nand2_1 is not a cell of cells.lib with one three-state output"]


def test_three_state_pins_of_the_test_library():
    cells = mapping.library_cells(CELLS)
    assert set(cells) == ELEVEN
    assert {name for name, pins in cells.items() if pins} == {name for name in ELEVEN if "_e" in name}
    assert all(pins in ([], ["Z"]) for pins in cells.values())


# command line

def build_folder(tmp_path, liberty):
    folder = tmp_path / "library"
    (folder / "lib" / "tt").mkdir(parents=True)
    shutil.copyfile(liberty, folder / "lib" / "tt" / "ubet_tt.lib")
    return folder


def test_command_prints_the_cells_and_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    library = build_folder(tmp_path, CELLS)
    assert cli.main(["check", "mapping", "--corner", "tt", "--library", str(library),
                     "--build", str(tmp_path / "check")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "ubet: mapping check passed"
    assert any(line.split() == ["sg13g2_ebufn_2", "1"] for line in lines)
    assert (tmp_path / "check" / "mapping" / "tt" / "mapped.json").is_file()


def test_command_fails_without_nand(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    library = build_folder(tmp_path, without("sg13g2_nand2_1", tmp_path))
    assert cli.main(["check", "mapping", "--corner", "tt", "--library", str(library),
                     "--build", str(tmp_path / "check")]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("ubet: mapping check failed: Yosys exited with 1: ")
    assert last.endswith("note that the library lacks sg13g2_nand2_1 (design review R8)")


def test_command_fails_without_a_library(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["check", "mapping", "--corner", "tt", "--library", str(tmp_path / "nokit"),
                     "--build", str(tmp_path / "check")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        f"ubet: mapping check failed: {tmp_path / 'nokit' / 'lib' / 'tt' / 'ubet_tt.lib'}: Liberty file missing")
