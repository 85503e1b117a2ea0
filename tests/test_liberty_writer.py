"""The Liberty writer on the records of tests/cases/liberty, read back with liberty-parser."""

import copy
import dataclasses
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ubet import kit
from ubet.timing import header as header_module
from ubet.views import liberty
from ubet.views.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
FAULT = ROOT / "tests" / "faults" / "enable_sense_inverted.patch"
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RUN = "test run: records from tests/cases/liberty, no simulator"
CELLS = ("case_ebufn_2", "case_einvn_2")
EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))

# Half of the required 0.01 ps and 0.001 fF resolution.
TIME_TOLERANCE = 0.5e-5
CAPACITANCE_TOLERANCE = 0.5e-6


@pytest.fixture(scope="module")
def header():
    return header_module.read(os.path.expandvars(SHIPPED))


@pytest.fixture(scope="module")
def corner():
    return kit.load_corners(TIMING_TOML, ["tt"])[0]


def load_records():
    return [json.loads((CASES / f"{name}.json").read_text()) for name in CELLS]


@pytest.fixture
def records():
    return load_records()


@pytest.fixture(scope="module")
def library(header, corner):
    return parse_liberty(liberty.render(header, corner, load_records(), RUN))


def plain(value):
    return getattr(value, "value", value)


def written_pin(library, cell, pin):
    return library.get_group("cell", cell).get_group("pin", pin)


def written_timing(library, cell, related_pin, timing_type):
    found = [t for t in written_pin(library, cell, "Z").get_groups("timing")
             if plain(t.get("related_pin")) == related_pin and t.get("timing_type") == timing_type]
    assert len(found) == 1
    return found[0]


def arcs(records):
    return [(record["cell"], arc) for record in records for arc in record["arcs"]]


# library header

def test_header_attributes_equal_the_headers(library, header, corner):
    assert library.args == ["ubet_tt"]
    assert library.get("delay_model") == "table_lookup"
    for name, value in header.units.items():
        assert plain(library.get(name)) == value
    assert library.get("capacitive_load_unit") == [1, "pf"]
    for name, value in header.thresholds.items():
        assert library.get(name) == value
    assert library.get("slew_derate_from_library") == header.slew_derate
    for name, value in header.nominal.items():
        assert library.get(name) == value

    conditions = library.get_group("operating_conditions")
    assert conditions.args == ["tt"]
    assert (conditions.get("process"), conditions.get("temperature"), conditions.get("voltage")) == (1, 25, 1.2)
    assert library.get("default_operating_conditions") == "tt"
    assert library.get_attributes("voltage_map") == [["VDD", corner.vdd], ["VSS", 0]]


def test_comment_names_the_generator_the_run_and_the_kit_library(header, corner, records):
    text = liberty.render(header, corner, records, RUN)
    comment = text[:text.index("*/")]
    assert text.startswith("/*")
    assert "ubet library" in comment and "ubet.views.liberty" in comment
    assert RUN in comment
    assert f"kit's Liberty {header.library};" in comment
    assert "No cell group or table value was taken" in comment
    assert "only its header conventions were followed" in comment


def test_one_template_per_table_size_with_the_header_variables(library, header):
    variables = header.template("TIMING_DELAY_7x7ds1")
    templates = {g.args[0]: g for g in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["delay_template_2x3", "delay_template_3x2"]
    for name, template in templates.items():
        rows, columns = (int(n) for n in name.removeprefix("delay_template_").split("x"))
        assert template.get("variable_1") == variables.variable_1 == "input_net_transition"
        assert template.get("variable_2") == variables.variable_2 == "total_output_net_capacitance"
        assert template.get_array("index_1").shape == (1, rows)
        assert template.get_array("index_2").shape == (1, columns)


# tables

def test_every_table_sits_under_its_group_and_edge(library, records):
    for cell, arc in arcs(records):
        timing = written_timing(library, cell, arc["related_pin"], arc["timing_type"])
        assert [g.group_name for g in timing.groups] == [
            "cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        for edge, delay_group, transition_group in EDGES:
            table = arc[edge]
            for group, key in ((delay_group, "delay_ns"), (transition_group, "transition_ns")):
                written = timing.get_group(group)
                rows, columns = len(table["slews_ns"]), len(table["loads_pf"])
                assert written.args == [f"delay_template_{rows}x{columns}"]
                assert written.get_array("index_1")[0].tolist() == table["slews_ns"]
                assert written.get_array("index_2")[0].tolist() == table["loads_pf"]
                values = written.get_array("values")
                assert values.shape == (rows, columns)
                assert values.ravel().tolist() == pytest.approx([v for row in table[key] for v in row],
                                                                abs=TIME_TOLERANCE, rel=0)


def test_non_square_table_keeps_slews_on_index_1_and_rise_apart_from_fall(library):
    timing = written_timing(library, "case_ebufn_2", "A", "combinational")
    rise = timing.get_group("cell_rise")
    fall = timing.get_group("cell_fall")
    assert rise.get_array("index_1")[0].tolist() == [0.02, 0.5]
    assert rise.get_array("index_2")[0].tolist() == [0.002, 0.03, 0.3]
    assert rise.get_array("values")[0].tolist() == pytest.approx([0.0412345, 0.1023456, 0.7134567], abs=1e-6)
    assert fall.get_array("index_1")[0].tolist() == [0.03, 0.6]
    assert fall.get_array("values")[1].tolist() == pytest.approx([0.1456789, 0.2067891, 0.7178912], abs=1e-6)


def test_values_survive_to_0_01_ps_and_0_001_ff(header, corner, records):
    table = records[0]["arcs"][0]["rise"]
    table["delay_ns"][1] = [12.34567, 12.34568, 2.512345]
    table["loads_pf"] = [0.002, 0.002001, 0.3]
    timing = written_timing(parse_liberty(liberty.render(header, corner, records, RUN)),
                            "case_ebufn_2", "A", "combinational").get_group("cell_rise")

    delays = timing.get_array("values")[1]
    assert delays[1] - delays[0] == pytest.approx(1e-5, abs=1e-7)
    assert delays.tolist() == pytest.approx([12.34567, 12.34568, 2.512345], abs=TIME_TOLERANCE, rel=0)
    loads = timing.get_array("index_2")[0]
    assert loads[1] - loads[0] == pytest.approx(1e-6, abs=1e-8)


def test_negative_delay_is_written_with_its_sign(header, corner, records):
    set_delay(-0.15)(records)
    text = liberty.render(header, corner, records, RUN)
    assert re.search(r'"[^"]*-0\.15[,"]', text)


def test_capacitances_and_areas_are_the_records(library, records):
    for record in records:
        cell = library.get_group("cell", record["cell"])
        assert cell.get("area") == record["area_um2"]
        for name, entry in record["pins"].items():
            pin = cell.get_group("pin", name)
            assert plain(pin.get("direction")) == entry["direction"]
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert pin.get(key) == pytest.approx(entry[f"{key}_pf"], abs=CAPACITANCE_TOLERANCE, rel=0)
            if entry["direction"] == "input":
                for key in ("rise_capacitance_range", "fall_capacitance_range"):
                    assert pin.get(key) == pytest.approx(entry[f"{key}_pf"], abs=CAPACITANCE_TOLERANCE, rel=0)


# senses, pins and limits

def test_senses_and_timing_types_are_the_records(library, records):
    written = {(cell.args[0], plain(t.get("related_pin")), t.get("timing_type")): t.get("timing_sense")
               for cell in library.get_groups("cell") for t in cell.get_group("pin", "Z").get_groups("timing")}
    expected = {(cell, arc["related_pin"], arc["timing_type"]): arc["timing_sense"] for cell, arc in arcs(records)}
    assert written == expected
    assert expected[("case_ebufn_2", "TE_B", "three_state_enable")] == "negative_unate"
    assert expected[("case_einvn_2", "TE_B", "three_state_disable")] == "positive_unate"


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate", "non_unate"])
def test_enable_sense_is_written_as_recorded(header, corner, records, sense):
    records[0]["arcs"][1]["timing_sense"] = sense
    library = parse_liberty(liberty.render(header, corner, records, RUN))
    assert written_timing(library, "case_ebufn_2", "TE_B", "three_state_enable").get("timing_sense") == sense


def test_function_and_three_state_are_the_records(library, records):
    for record in records:
        pin = written_pin(library, record["cell"], "Z")
        assert plain(pin.get("function")) == record["function"]
        assert plain(pin.get("three_state")) == record["three_state"]


def test_pg_pins_and_related_pins_on_every_signal_pin(library):
    for cell in library.get_groups("cell"):
        supplies = {g.args[0]: (g.get("pg_type"), g.get("voltage_name")) for g in cell.get_groups("pg_pin")}
        assert supplies == {"VDD": ("primary_power", "VDD"), "VSS": ("primary_ground", "VSS")}
        pins = cell.get_groups("pin")
        assert [p.args[0] for p in pins] == ["A", "TE_B", "Z"]
        for pin in pins:
            assert plain(pin.get("related_power_pin")) == "VDD"
            assert plain(pin.get("related_ground_pin")) == "VSS"


@pytest.mark.parametrize("cell, transition, capacitance", [
    # largest slew on the enable arc; the enable arc's rise table ends at the least load
    ("case_ebufn_2", 1.2, 0.25),
    # largest slew on the data arc; the data arc's rise table ends at the least load
    ("case_einvn_2", 2.5, 0.1),
])
def test_max_transition_is_the_largest_slew_and_max_capacitance_the_least_last_load(library, cell, transition,
                                                                                    capacitance):
    for pin in ("A", "TE_B"):
        assert written_pin(library, cell, pin).get("max_transition") == transition
    assert written_pin(library, cell, "Z").get("max_capacitance") == capacitance


def test_limits_do_not_depend_on_arc_order(header, corner, records):
    for record in records:
        record["arcs"].reverse()
    library = parse_liberty(liberty.render(header, corner, records, RUN))
    assert written_pin(library, "case_ebufn_2", "A").get("max_transition") == 1.2
    assert written_pin(library, "case_ebufn_2", "Z").get("max_capacitance") == 0.25
    assert written_pin(library, "case_einvn_2", "TE_B").get("max_transition") == 2.5
    assert written_pin(library, "case_einvn_2", "Z").get("max_capacitance") == 0.1


def test_write_puts_the_rendered_text_at_the_path(tmp_path, header, corner, records):
    path = liberty.write(tmp_path / "ubet_tt.lib", header, corner, records, RUN)
    assert path.read_text() == liberty.render(header, corner, records, RUN)


def test_write_leaves_no_file_on_a_refusal(tmp_path, header, corner, records):
    del records[0]["area_um2"]
    with pytest.raises(LibertyError):
        liberty.write(tmp_path / "ubet_tt.lib", header, corner, records, RUN)
    assert not (tmp_path / "ubet_tt.lib").exists()


# values just inside each limit

def ebufn_rise(records):
    return records[0]["arcs"][0]["rise"]


def set_delay(value):
    return lambda records: ebufn_rise(records)["delay_ns"][1].__setitem__(2, value)


def set_transition(value):
    return lambda records: ebufn_rise(records)["transition_ns"][0].__setitem__(1, value)


def set_slews(values):
    return lambda records: ebufn_rise(records).__setitem__("slews_ns", values)


def set_pin(pin, key, value):
    return lambda records: records[0]["pins"][pin].__setitem__(key, value)


@pytest.mark.parametrize("change", [
    set_delay(0.0),
    set_delay(6e-7),
    set_delay(-0.15),
    set_transition(6e-7),
    set_slews([0.1, 0.100001]),
    set_pin("A", "capacitance_pf", 0.0020913),
    set_pin("A", "capacitance_pf", 0.0021962),
    set_pin("TE_B", "rise_capacitance_range_pf", [0.0036217, 0.0036217]),
], ids=["zero delay", "delay of 0.6 fs", "negative delay", "transition of 0.6 fs", "slews 1 fs apart",
        "capacitance at rise", "capacitance at fall", "range of one value"])
def test_values_just_inside_the_limits_pass(header, corner, records, change):
    change(records)
    parse_liberty(liberty.render(header, corner, records, RUN))


# refusals

def remove(path, key):
    def change(records):
        entry = records[0]
        for step in path:
            entry = entry[step]
        del entry[key]
    return change


def edit(function):
    def change(records):
        function(records[0])
    return change


ARC_0 = r"case_ebufn_2: arc 0 \(A to Z, combinational\)"
ARC_1 = r"case_ebufn_2: arc 1 \(TE_B to Z, three_state_enable\)"

REFUSALS = {
    "missing area": (remove((), "area_um2"), r"case_ebufn_2: missing key area_um2"),
    "missing three_state": (remove((), "three_state"), r"case_ebufn_2: missing key three_state"),
    "missing sense": (remove(("arcs", 1), "timing_sense"), ARC_1 + r": missing key timing_sense"),
    "missing edge": (remove(("arcs", 0), "fall"), ARC_0 + r": missing key fall"),
    "missing transition table": (remove(("arcs", 0, "rise"), "transition_ns"),
                                 ARC_0 + r": rise: missing key transition_ns"),
    "missing range": (remove(("pins", "A"), "fall_capacitance_range_pf"),
                      r"case_ebufn_2: pin A: missing key fall_capacitance_range_pf"),
    "missing Z capacitance": (remove(("pins", "Z"), "rise_capacitance_pf"),
                              r"case_ebufn_2: pin Z: missing key rise_capacitance_pf"),
    "key the writer would drop": (edit(lambda r: r["arcs"][0].__setitem__("mode", "TE_B")),
                                  ARC_0 + r": unexpected key mode"),
    "missing when": (remove(("arcs", 0), "when"), ARC_0 + r": missing key when"),
    "when without sdf_cond": (edit(lambda r: r["arcs"][0].__setitem__("when", "!TE_B")),
                              ARC_0 + r": sdf_cond '' is not the state of when '!TE_B'"),
    "sdf_cond of another state": (edit(lambda r: r["arcs"][0].update(when="!TE_B", sdf_cond="TE_B == 1'b1")),
                                  ARC_0 + r": sdf_cond .* is not the state of when"),
    "sdf_cond without when": (edit(lambda r: r["arcs"][0].__setitem__("sdf_cond", "TE_B == 1'b0")),
                              ARC_0 + r": when '' is not a state"),
    "when names the related pin": (edit(lambda r: r["arcs"][0].update(when="A", sdf_cond="A == 1'b1")),
                                   ARC_0 + r": when 'A' names the related pin"),
    "when names a missing pin": (edit(lambda r: r["arcs"][0].update(when="EN", sdf_cond="EN == 1'b1")),
                                 ARC_0 + r": when 'EN': 'EN' is not one more input pin"),
    "missing leakage": (remove((), "leakage"), r"case_ebufn_2: missing key leakage"),
    "three leakage states": (edit(lambda r: r["leakage"]["states"].pop()),
                             r"case_ebufn_2: leakage: 3 states, expected 4 for inputs A, TE_B"),
    "leakage state twice": (edit(lambda r: r["leakage"]["states"][2].__setitem__("when", "TE_B&A")),
                            r"case_ebufn_2: leakage: state 'A&TE_B' is given twice"),
    "leakage state of one pin": (edit(lambda r: r["leakage"]["states"][3].__setitem__("when", "TE_B")),
                                 r"case_ebufn_2: leakage state 3: when 'TE_B' does not name every input"),
    "zero leakage": (edit(lambda r: r["leakage"]["states"][0].__setitem__("value", 0.0)),
                     r"case_ebufn_2: leakage !A&!TE_B: 0.0 is not a positive leakage"),
    "leakage mean off": (edit(lambda r: r["leakage"].__setitem__("cell_leakage_power", 230.0)),
                         r"case_ebufn_2: leakage: cell_leakage_power 230.0 is not the mean of its states"),
    "energy of one edge": (edit(lambda r: r["arcs"][0]["energy"].pop("fall")),
                           ARC_0 + r": energy fall: not a mapping: None"),
    "short energy row": (edit(lambda r: r["arcs"][0]["energy"]["rise"]["energy_pj"][0].pop()),
                         ARC_0 + r": energy rise energy_pj row 0 has 2 values, expected 3"),
    "text energy": (edit(lambda r: r["arcs"][0]["energy"]["rise"]["energy_pj"][0].__setitem__(0, "1 fJ")),
                    ARC_0 + r": energy rise energy_pj\[0\]\[0\] is not a number: '1 fJ'"),
    "logic output with Z capacitance": (edit(lambda r: r.__setitem__("three_state", None)),
                                        r"case_ebufn_2: pin Z: unexpected key capacitance_pf"),
    "short row": (edit(lambda r: r["arcs"][0]["rise"]["delay_ns"][1].pop()),
                  ARC_0 + r": rise delay_ns row 1 has 2 values, expected 3"),
    "long row": (edit(lambda r: r["arcs"][0]["fall"]["transition_ns"][0].append(0.9)),
                 ARC_0 + r": fall transition_ns row 0 has 4 values, expected 3"),
    "missing row": (edit(lambda r: r["arcs"][1]["fall"]["delay_ns"].pop()),
                    ARC_1 + r": fall delay_ns has 2 rows, expected 3"),
    "row not a list": (edit(lambda r: r["arcs"][1]["rise"]["delay_ns"].__setitem__(0, 0.1)),
                       ARC_1 + r": rise delay_ns row 0 has 0.1 values"),
    "nan delay": (set_delay(math.nan), ARC_0 + r": rise delay_ns\[1\]\[2\] is not finite"),
    "infinite delay": (set_delay(math.inf), ARC_0 + r": rise delay_ns\[1\]\[2\] is not finite"),
    "delay written as 0": (set_delay(4e-7), ARC_0 + r": rise delay_ns\[1\]\[2\] = 4e-07 would be written as 0"),
    "text delay": (set_delay("0.8"), ARC_0 + r": rise delay_ns\[1\]\[2\] is not a number: '0.8'"),
    "missing delay": (set_delay(None), ARC_0 + r": rise delay_ns\[1\]\[2\] is not a number: None"),
    "zero transition": (set_transition(0.0), ARC_0 + r": rise transition_ns\[0\]\[1\] = 0.0 is not above 0"),
    "negative transition": (set_transition(-0.1), ARC_0 + r": rise transition_ns\[0\]\[1\] = -0.1 is not above 0"),
    "transition written as 0": (set_transition(4e-7), ARC_0 + r": rise transition_ns\[0\]\[1\] = 4e-07 would be"),
    "repeated slew": (set_slews([0.1, 0.1]), ARC_0 + r": rise slews_ns is not strictly increasing"),
    "descending slews": (set_slews([0.5, 0.02]), ARC_0 + r": rise slews_ns is not strictly increasing"),
    "slews equal as written": (set_slews([0.1, 0.1000004]), ARC_0 + r": rise slews_ns is not strictly increasing"),
    "zero slew": (set_slews([0.0, 0.5]), ARC_0 + r": rise slews_ns starts at 0.0"),
    "one slew": (set_slews([0.5]), ARC_0 + r": rise slews_ns is not a list of at least 2 points"),
    "text slew": (set_slews([0.02, "0.5"]), ARC_0 + r": rise slews_ns is not a number: '0.5'"),
    "descending loads": (edit(lambda r: r["arcs"][1]["fall"].__setitem__("loads_pf", [0.26, 0.003])),
                         ARC_1 + r": fall loads_pf is not strictly increasing"),
    "unknown timing_type": (edit(lambda r: r["arcs"][1].__setitem__("timing_type", "three_state")),
                            r"case_ebufn_2: arc 1 \(TE_B to Z, three_state\): timing_type 'three_state'"),
    "constraint timing_type": (edit(lambda r: r["arcs"][0].__setitem__("timing_type", "setup_rising")),
                               r"timing_type 'setup_rising' is not one of"),
    "unknown sense": (edit(lambda r: r["arcs"][1].__setitem__("timing_sense", "negative")),
                      ARC_1 + r": timing_sense 'negative' is not one of"),
    "function names a missing pin": (edit(lambda r: r.__setitem__("function", "A&B")),
                                     r"case_ebufn_2: function 'A&B' names B"),
    "garbled function": (edit(lambda r: r.__setitem__("function", "A&")),
                         r"case_ebufn_2: function 'A&' is not a Liberty expression"),
    "empty function": (edit(lambda r: r.__setitem__("function", "")), r"case_ebufn_2: function '' is not"),
    "three_state names a missing pin": (edit(lambda r: r.__setitem__("three_state", "TE")),
                                        r"case_ebufn_2: three_state 'TE' names TE"),
    "three_state names the output": (edit(lambda r: r.__setitem__("three_state", "Z")),
                                     r"case_ebufn_2: three_state 'Z' names Z"),
    "related_pin missing": (edit(lambda r: r["arcs"][1].__setitem__("related_pin", "EN")),
                            r"case_ebufn_2: arc 1 \(EN to Z, three_state_enable\): related_pin 'EN'"),
    "arc to another pin": (edit(lambda r: r["arcs"][0].__setitem__("pin", "Y")),
                           r"case_ebufn_2: arc 0 \(A to Y, combinational\): pin 'Y' is not the output Z"),
    "output not a pin": (edit(lambda r: r.__setitem__("output", "Y")), r"case_ebufn_2: output is 'Y'"),
    "inout pin": (set_pin("TE_B", "direction", "inout"), r"case_ebufn_2: pin TE_B direction 'inout'"),
    "supply as signal pin": (edit(lambda r: r["pins"].__setitem__("VDD", r["pins"]["A"])),
                             r"case_ebufn_2: pin name 'VDD' is not a signal pin name"),
    "record of another corner": (edit(lambda r: r.__setitem__("corner", "nokit")),
                                 r"case_ebufn_2: record of corner 'nokit'"),
    "zero area": (edit(lambda r: r.__setitem__("area_um2", 0)), r"case_ebufn_2: area_um2 0.0 is not positive"),
    "zero capacitance": (set_pin("Z", "capacitance_pf", 0.0), r"case_ebufn_2: pin Z: capacitance_pf 0.0"),
    # A has rise below fall, TE_B rise above fall
    "capacitance above fall": (set_pin("A", "capacitance_pf", 0.0021963),
                               r"case_ebufn_2: pin A: capacitance_pf 0.0021963 is outside"),
    "capacitance below rise": (set_pin("A", "capacitance_pf", 0.0020912),
                               r"case_ebufn_2: pin A: capacitance_pf 0.0020912 is outside"),
    "capacitance above rise": (set_pin("TE_B", "capacitance_pf", 0.0036218),
                               r"case_ebufn_2: pin TE_B: capacitance_pf 0.0036218 is outside"),
    "capacitance below fall": (set_pin("TE_B", "capacitance_pf", 0.0032904),
                               r"case_ebufn_2: pin TE_B: capacitance_pf 0.0032904 is outside"),
    "range below its value": (set_pin("TE_B", "rise_capacitance_range_pf", [0.0035402, 0.0036216]),
                              r"case_ebufn_2: pin TE_B: rise_capacitance_range_pf .* does not hold"),
    "range above its value": (set_pin("A", "fall_capacitance_range_pf", [0.0021963, 0.0022718]),
                              r"case_ebufn_2: pin A: fall_capacitance_range_pf .* does not hold"),
    "range of one number": (set_pin("A", "rise_capacitance_range_pf", [0.0020913]),
                            r"case_ebufn_2: pin A: rise_capacitance_range_pf is not a pair"),
    "capacitance written as 0": (edit(lambda r: r["pins"]["Z"].update(
        capacitance_pf=4e-8, rise_capacitance_pf=4e-8, fall_capacitance_pf=4e-8)),
        r"case_ebufn_2: pin Z: capacitance_pf = 4e-08 would be written as 0"),
    "arc given twice": (edit(lambda r: r["arcs"].append(copy.deepcopy(r["arcs"][1]))),
                        r"case_ebufn_2: arc 2 \(TE_B to Z, three_state_enable\) is given twice"),
    "no arcs": (edit(lambda r: r.__setitem__("arcs", [])), r"case_ebufn_2: arcs is not a non-empty list"),
    "garbled cell name": (edit(lambda r: r.__setitem__("cell", "case ebufn")),
                          r"record 0: cell name 'case ebufn'"),
    "cell given twice": (lambda records: records.append(copy.deepcopy(records[0])),
                         r"case_ebufn_2: two records of this cell"),
}


@pytest.mark.parametrize("change, message", list(REFUSALS.values()), ids=list(REFUSALS))
def test_refusals_name_the_cell_arc_and_key(header, corner, records, change, message):
    change(records)
    with pytest.raises(LibertyError, match=message):
        liberty.render(header, corner, records, RUN)


@pytest.mark.parametrize("records, message", [([], "ubet_tt: no cell records"),
                                              (None, "ubet_tt: no cell records"),
                                              (["case_ebufn_2"], "record 0: not a mapping")])
def test_missing_or_garbled_record_list_fails(header, corner, records, message):
    with pytest.raises(LibertyError, match=message):
        liberty.render(header, corner, records, RUN)


@pytest.mark.parametrize("run", ["", "  ", "first line\nsecond line", "run */ text", None])
def test_run_must_be_one_line(header, corner, records, run):
    with pytest.raises(LibertyError, match="the run must be one non-empty line"):
        liberty.render(header, corner, records, run)


def test_unknown_template_fails(header, corner, records):
    with pytest.raises(LibertyError, match="ubet_tt: .*no lu_table_template nokit"):
        liberty.render(header, corner, records, RUN, template="nokit")


def test_template_with_swapped_variables_fails(header, corner, records):
    template = header.template("TIMING_DELAY_7x7ds1")
    swapped = dataclasses.replace(template, variable_1=template.variable_2, variable_2=template.variable_1)
    garbled = dataclasses.replace(header, templates={**header.templates, template.name: swapped})
    with pytest.raises(LibertyError, match="TIMING_DELAY_7x7ds1 has variables total_output_net_capacitance"):
        liberty.render(garbled, corner, records, RUN)


@pytest.mark.parametrize("change", [{"vdd": 1.21}, {"temperature": 26.0}], ids=["vdd", "temperature"])
def test_header_of_another_corner_fails(header, corner, records, change):
    with pytest.raises(LibertyError, match="ubet_tt: header of sg13g2_stdcell_typ_1p20V_25C is nominal at 1.2 V"):
        liberty.render(header, dataclasses.replace(corner, **change), records, RUN)


def test_header_without_nominal_voltage_fails(header, corner, records):
    nominal = {k: v for k, v in header.nominal.items() if k != "nom_voltage"}
    with pytest.raises(LibertyError, match="ubet_tt: header nom_voltage is not a number: None"):
        liberty.render(dataclasses.replace(header, nominal=nominal), corner, records, RUN)


# planted fault

def test_enable_sense_fault_flips_only_the_enable_arcs(tmp_path, header, corner, records):
    writer = tmp_path / "src" / "ubet" / "views" / "liberty.py"
    writer.parent.mkdir(parents=True)
    shutil.copy(ROOT / "src" / "ubet" / "views" / "liberty.py", writer)
    result = subprocess.run(["patch", "-p1"], input=FAULT.read_text(), text=True, cwd=tmp_path,
                            capture_output=True)
    assert result.returncode == 0, result.stdout + result.stderr

    specification = importlib.util.spec_from_file_location("faulty_liberty", writer)
    faulty = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(faulty)
    library = parse_liberty(faulty.render(header, corner, records, RUN))

    written = {(cell.args[0], plain(t.get("related_pin")), t.get("timing_type")): t.get("timing_sense")
               for cell in library.get_groups("cell") for t in cell.get_group("pin", "Z").get_groups("timing")}
    assert written == {
        ("case_ebufn_2", "A", "combinational"): "positive_unate",
        ("case_ebufn_2", "TE_B", "three_state_enable"): "positive_unate",
        ("case_einvn_2", "A", "combinational"): "negative_unate",
        ("case_einvn_2", "TE_B", "three_state_enable"): "positive_unate",
        ("case_einvn_2", "TE_B", "three_state_disable"): "positive_unate",
    }


# when, power and logic outputs

def logic_record(records):
    """case_ebufn_2 turned into a logic cell: no three_state, no Z capacitance, its A arc split by a TE_B state."""
    record = copy.deepcopy(records[0])
    record["three_state"] = None
    record["pins"]["Z"] = {"direction": "output"}
    arc = record["arcs"][0]
    low = dict(copy.deepcopy(arc), when="!TE_B", sdf_cond="TE_B == 1'b0")
    high = dict(copy.deepcopy(arc), when="TE_B", sdf_cond="TE_B == 1'b1")
    record["arcs"] = [low, high]
    return record


def test_state_dependent_arcs_carry_when_and_sdf_cond(header, corner, records):
    library = parse_liberty(liberty.render(header, corner, [logic_record(records)], RUN))
    pin = library.get_groups("cell")[0].get_groups("pin", "Z")[0]
    found = [(str(t["when"]).strip('"'), str(t["sdf_cond"]).strip('"')) for t in pin.get_groups("timing")]
    assert found == [("!TE_B", "TE_B == 1'b0"), ("TE_B", "TE_B == 1'b1")]
    powers = [str(group["when"]).strip('"') for group in pin.get_groups("internal_power")]
    assert powers == ["!TE_B", "TE_B"]
    assert pin["three_state"] is None and pin["capacitance"] is None


def test_leakage_states_and_their_mean_are_written(header, corner, records):
    library = parse_liberty(liberty.render(header, corner, records[:1], RUN))
    cell = library.get_groups("cell")[0]
    assert float(cell["cell_leakage_power"]) == pytest.approx((186.5 + 140.25 + 290.0 + 330.75) / 4)
    states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert states == {"!A&!TE_B": 186.5, "!A&TE_B": 140.25, "A&!TE_B": 290.0, "A&TE_B": 330.75}


def test_internal_power_tables_are_written_in_their_own_template(header, corner, records):
    text = liberty.render(header, corner, records[:1], RUN)
    library = parse_liberty(text)
    templates = {str(group.args[0]): group for group in library.get_groups("power_lut_template")}
    assert list(templates) == ["energy_template_2x3"]
    assert str(templates["energy_template_2x3"]["variable_1"]) == "input_transition_time"
    pin = library.get_groups("cell")[0].get_groups("pin", "Z")[0]
    groups = pin.get_groups("internal_power")
    assert [str(group["related_pin"]).strip('"') for group in groups] == ["A"]
    rise = groups[0].get_groups("rise_power")[0].get_array("values")
    fall = groups[0].get_groups("fall_power")[0].get_array("values")
    assert rise[1][2] == pytest.approx(0.0052) and fall[1][2] == pytest.approx(0.0047)
