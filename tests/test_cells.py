"""Tri-state cells read from the kit's Verilog primitives and subcircuits."""

import re

import pytest

from ubet import kit
from ubet.kit import KitError
from ubet.timing import cells

EBUFN = ("sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8")
EINVN = ("sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8")


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


# the kit's six tri-state cells

@pytest.mark.parametrize("name", EBUFN + EINVN)
def test_kit_tristate_cell(real_kit, name):
    cell = cells.tristate_cell(real_kit, name)
    inverting = name in EINVN
    assert cell.name == name
    assert cell.ports == ("Z", "A", "TE_B", "VDD", "VSS")
    assert (cell.output, cell.data, cell.enable) == ("Z", "A", "TE_B")
    assert cell.drive == int(name.rsplit("_", 1)[1])
    assert cell.inverting is inverting
    assert cell.function == ("!A" if inverting else "A")
    assert cell.combinational_sense == ("negative_unate" if inverting else "positive_unate")
    assert cell.three_state == "TE_B"
    assert cell.enable_sense == "negative_unate"
    assert (cell.enable_on, cell.enable_off) == (0, 1)
    assert (cell.data_for(1), cell.data_for(0)) == ((0, 1) if inverting else (1, 0))


@pytest.mark.parametrize("name, message", [
    ("sg13g2_inv_1", "sg13g2_inv_1: 0 tri-state primitives in its Verilog model, expected 1"),
    ("nokit", "nokit is not a cell of sg13g2_stdcell"),
])
def test_cell_that_is_not_a_kit_tristate_cell_fails(real_kit, name, message):
    with pytest.raises(KitError, match=re.escape(message)):
        cells.tristate_cell(real_kit, name)


# cells described here

class SmallKit:
    """The parts of kit.Kit that tristate_cell reads, from Verilog and SPICE text given here."""

    def __init__(self, verilog, spice):
        self.primitives = kit.read_primitives(verilog)
        self.subcircuits = kit.read_subcircuits(spice)

    def check_cell(self, name):
        if name not in self.primitives or name not in self.subcircuits:
            raise KitError(f"{name} is not a cell of this kit")
        return name

    def drive(self, name):
        return int(name.rsplit("_", 1)[1])


def small_kit(gates, ports="Z A EN VDD VSS"):
    verilog = f"module nokit_ebuf_4 (Z, A, EN);\n  output Z;\n  input A, EN;\n  {gates}\nendmodule\n"
    spice = f".subckt nokit_ebuf_4 {ports}\nr1 Z VSS 1k\n.ends\n"
    return SmallKit(verilog, spice)


@pytest.mark.parametrize("primitive, function, three_state, enable_on, data_for_rise, senses", [
    ("bufif0", "A", "EN", 0, 1, ("positive_unate", "negative_unate")),
    ("bufif1", "A", "!EN", 1, 1, ("positive_unate", "positive_unate")),
    ("notif0", "!A", "EN", 0, 0, ("negative_unate", "negative_unate")),
    ("notif1", "!A", "!EN", 1, 0, ("negative_unate", "positive_unate")),
])
def test_each_primitive_gives_its_function_and_senses(primitive, function, three_state, enable_on,
                                                      data_for_rise, senses):
    cell = cells.tristate_cell(small_kit(f"{primitive} (Z, A, EN);"), "nokit_ebuf_4")
    assert (cell.function, cell.three_state, cell.enable_on) == (function, three_state, enable_on)
    assert cell.enable_off == 1 - enable_on
    assert (cell.data_for(1), cell.data_for(0)) == (data_for_rise, 1 - data_for_rise)
    assert (cell.combinational_sense, cell.enable_sense) == senses
    assert cell.drive == 4


@pytest.mark.parametrize("gates, ports, message", [
    ("bufif0 (Z, A, EN);\n  bufif0 (Z, A, EN);", "Z A EN VDD VSS", "2 tri-state primitives"),
    ("bufif0 (Z, A, EN, A);", "Z A EN VDD VSS", "bufif0 has 4 connections, expected 3"),
    ("bufif0 (Z, A, EN);", "Z A VDD VSS", "lack EN"),
    ("bufif0 (Z, A, EN);", "Z A EN VDD", "lack VSS"),
    ("bufif0 (Z, A, EN);", "Z A EN B VDD VSS", "expected output, data, enable and two supplies"),
], ids=["two-primitives", "four-connections", "no-enable-port", "no-ground-port", "extra-port"])
def test_cell_that_does_not_match_one_primitive_fails(gates, ports, message):
    with pytest.raises(KitError, match=f"nokit_ebuf_4: .*{message}"):
        cells.tristate_cell(small_kit(gates, ports), "nokit_ebuf_4")
