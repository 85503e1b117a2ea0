"""The Verilog writer and our Verilog check on the Liberty of tests/cases/verilog: its text part, and its playback
part, in which Icarus plays each model."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from ubet import kit as kit_module
from ubet.checks import verilog as verilog_check
from ubet.checks import verilog_playback
from ubet.timing import header as header_module
from ubet.timing import liberty_tables
from ubet.timing.liberty_tables import LibertyTablesError
from ubet.views import liberty
from ubet.views import verilog
from ubet.views.verilog import VerilogError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
CASE_LIBERTY = CASES / "cells.lib"
BENCH = CASES / "ebufn_bench.v"
FAULT = ROOT / "tests" / "faults" / "verilog_enable_in_to_z.patch"
SWAPPED_EDGE = ROOT / "tests" / "faults" / "verilog_mux_edge_swapped.patch"
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RUN = "test run: made-up records, no simulator"

EBUFN = "case_ebufn_2"
MUX = "case_mux2_1"
XNOR = "case_xnor2_1"
CELLS = [EBUFN, MUX]
POINTS = {EBUFN: (0.1173, 0.0094), MUX: (0.1173, 0.0047)}
TRI_STATE = ("01", "10", "0z", "z1", "1z", "z0")

# Indices of each table of the case cells; the point of POINTS lies inside every one and off its grid.
INDICES = {
    (EBUFN, "A", "rise"): ([0.02, 0.08, 0.16, 0.5], [0.002, 0.006, 0.012, 0.05]),
    (EBUFN, "A", "fall"): ([0.03, 0.1, 0.25, 0.7], [0.0025, 0.007, 0.015, 0.06]),
    (EBUFN, "enable", "rise"): ([0.015, 0.09, 0.2, 0.6], [0.003, 0.008, 0.02, 0.07]),
    (EBUFN, "enable", "fall"): ([0.018, 0.095, 0.21, 0.65], [0.0028, 0.0085, 0.021, 0.075]),
    (EBUFN, "disable", "rise"): ([0.025, 0.1, 0.3, 0.8], [0.001, 0.005, 0.03, 0.09]),
    (EBUFN, "disable", "fall"): ([0.022, 0.11, 0.32, 0.85], [0.0015, 0.0055, 0.032, 0.095]),
}
MUX_INDEX = ([0.02, 0.07, 0.15, 0.45], [0.001, 0.003, 0.008, 0.03])
MUX_IFNONE = {pin: f"ifnone ({pin} => X)" for pin in ("A0", "A1", "S")}


# made-up records

def rows(slews, loads, base, bend):
    """base + 0.6 s + 5 l + bend s l + 0.4 s^2 at 6 decimals: no two corners of a grid cell are equal."""
    return [[round(base + 0.6 * s + 5.0 * l + bend * s * l + 0.4 * s * s, 6) for l in loads] for s in slews]


def edge(slews, loads, base):
    return {"slews_ns": list(slews), "loads_pf": list(loads), "delay_ns": rows(slews, loads, base, 3.0),
            "transition_ns": rows(slews, loads, base / 2.0, 1.0)}


def arc(related_pin, timing_type, sense, rise, fall, when="", sdf_cond=""):
    return {"related_pin": related_pin, "pin": None, "timing_type": timing_type, "timing_sense": sense,
            "when": when, "sdf_cond": sdf_cond, "rise": rise, "fall": fall, "energy": None}


def input_pin(value):
    return {"direction": "input", "capacitance_pf": value, "rise_capacitance_pf": value,
            "fall_capacitance_pf": value, "rise_capacitance_range_pf": [value, value],
            "fall_capacitance_range_pf": [value, value]}


def leakage(inputs):
    states = []
    for number in range(2 ** len(inputs)):
        levels = [(number >> (len(inputs) - 1 - i)) & 1 for i in range(len(inputs))]
        when = "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))
        states.append({"when": when, "value": 100.0 + 10.0 * number})
    return {"cell_leakage_power": sum(state["value"] for state in states) / len(states), "states": states}


def ebufn_record():
    tables = {(kind, side): edge(*INDICES[(EBUFN, kind, side)], base)
              for (kind, side), base in {("A", "rise"): 0.011, ("A", "fall"): 0.023, ("enable", "rise"): 0.017,
                                         ("enable", "fall"): 0.031, ("disable", "rise"): 0.041,
                                         ("disable", "fall"): 0.007}.items()}
    arcs = [arc("A", "combinational", "positive_unate", tables[("A", "rise")], tables[("A", "fall")]),
            arc("TE_B", "three_state_enable", "negative_unate", tables[("enable", "rise")],
                tables[("enable", "fall")]),
            arc("TE_B", "three_state_disable", "positive_unate", tables[("disable", "rise")],
                tables[("disable", "fall")])]
    return {"cell": EBUFN, "corner": "tt", "area_um2": 12.5, "function": "A", "three_state": "TE_B", "output": "Z",
            "pins": {"A": input_pin(0.0021), "TE_B": input_pin(0.0034),
                     "Z": {"direction": "output", "capacitance_pf": 0.0052, "rise_capacitance_pf": 0.0052,
                           "fall_capacitance_pf": 0.0052}},
            "arcs": [dict(entry, pin="Z") for entry in arcs], "leakage": leakage(["A", "TE_B"])}


def mux_record():
    states = [("A0", "!A1&!S", "A1 == 1'b0 && S == 1'b0", 0.013), ("A0", "A1&!S", "A1 == 1'b1 && S == 1'b0", 0.019),
              ("A1", "!A0&S", "A0 == 1'b0 && S == 1'b1", 0.027), ("A1", "A0&S", "A0 == 1'b1 && S == 1'b1", 0.033),
              ("S", "!A0&A1", "A0 == 1'b0 && A1 == 1'b1", 0.037), ("S", "A0&!A1", "A0 == 1'b1 && A1 == 1'b0", 0.043)]
    arcs = [arc(pin, "combinational", "negative_unate" if when == "A0&!A1" else "positive_unate",
                edge(*MUX_INDEX, base), edge(*MUX_INDEX, base + 0.005), when, sdf_cond)
            for pin, when, sdf_cond, base in states]
    return {"cell": MUX, "corner": "tt", "area_um2": 18.75, "function": "(A0&!S)|(A1&S)", "three_state": None,
            "output": "X", "pins": {"A0": input_pin(0.0018), "A1": input_pin(0.0019), "S": input_pin(0.0031),
                                    "X": {"direction": "output"}},
            "arcs": [dict(entry, pin="X") for entry in arcs], "leakage": leakage(["A0", "A1", "S"])}


def xnor_record():
    """An XNOR with conditional paths: any side input at x leaves its output unknown, so it has no x case."""
    states = [("A", "B", "B == 1'b1", "positive_unate", 0.015), ("A", "!B", "B == 1'b0", "negative_unate", 0.021),
              ("B", "A", "A == 1'b1", "positive_unate", 0.025), ("B", "!A", "A == 1'b0", "negative_unate", 0.029)]
    arcs = [arc(pin, "combinational", sense, edge(*MUX_INDEX, base), edge(*MUX_INDEX, base + 0.004), when, sdf_cond)
            for pin, when, sdf_cond, sense, base in states]
    return {"cell": XNOR, "corner": "tt", "area_um2": 16.0, "function": "(A&B)|(!A&!B)", "three_state": None,
            "output": "Y", "pins": {"A": input_pin(0.0017), "B": input_pin(0.0018), "Y": {"direction": "output"}},
            "arcs": [dict(entry, pin="Y") for entry in arcs], "leakage": leakage(["A", "B"])}


def records():
    return [ebufn_record(), mux_record()]


def header_and_corner():
    return header_module.read(os.path.expandvars(SHIPPED)), kit_module.load_corners(TIMING_TOML, ["tt"])[0]


def write_case():
    """Rewrites tests/cases/verilog/cells.lib with the Liberty writer."""
    header, corner = header_and_corner()
    liberty.write(CASE_LIBERTY, header, corner, records(), RUN)


def liberty_of(folder, changed):
    header, corner = header_and_corner()
    path = folder / "changed.lib"
    liberty.write(path, header, corner, changed, RUN)
    return path


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    paths, misses = verilog.write(folder, records(), CASE_LIBERTY, POINTS, RUN)
    assert misses == [] and [path.name for path in paths] == [f"{cell}.v" for cell in CELLS]
    return folder


def edited(folder, cell, old, new, count=1):
    path = folder / f"{cell}.v"
    text = path.read_text()
    assert text.count(old) == count, old
    path.write_text(text.replace(old, new))


def path_line(folder, cell, label):
    lines = [line.strip() for line in (folder / f"{cell}.v").read_text().splitlines()
             if line.strip().startswith(label + " = (")]
    assert len(lines) == 1
    return lines[0]


def delays_of(line):
    return line.split(" = (")[1].rstrip(");").split(", ")


def judged(folder, points=POINTS, liberty_path=CASE_LIBERTY):
    return verilog_check.check(folder, liberty_path, CELLS, points)


# the case Liberty

def test_case_liberty_is_the_liberty_writers():
    header, corner = header_and_corner()
    assert CASE_LIBERTY.read_text() == liberty.render(header, corner, records(), RUN), \
        "rewrite tests/cases/verilog/cells.lib: python tests/test_verilog.py"


def test_corners_of_every_grid_cell_differ():
    for record in records():
        for entry in record["arcs"]:
            for side in ("rise", "fall"):
                values = entry[side]["delay_ns"]
                for i in range(len(values) - 1):
                    for j in range(len(values[0]) - 1):
                        corners = {values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1]}
                        assert len(corners) == 4


def test_reader_gives_every_arc_with_its_conditions():
    read = liberty_tables.read_arcs(CASE_LIBERTY, CELLS)
    assert (read[EBUFN]["inputs"], read[EBUFN]["output"]) == (["A", "TE_B"], "Z")
    assert [(entry["related_pin"], entry["timing_type"], entry["timing_sense"], entry["when"], entry["sdf_cond"])
            for entry in read[EBUFN]["arcs"]] == [("A", "combinational", "positive_unate", "", ""),
                                                  ("TE_B", "three_state_enable", "negative_unate", "", ""),
                                                  ("TE_B", "three_state_disable", "positive_unate", "", "")]
    assert read[EBUFN]["arcs"][2]["fall"]["delay_ns"] == ebufn_record()["arcs"][2]["fall"]["delay_ns"]
    assert [(entry["when"], entry["sdf_cond"]) for entry in read[MUX]["arcs"]][:2] == [
        ("!A1&!S", "A1 == 1'b0 && S == 1'b0"), ("A1&!S", "A1 == 1'b1 && S == 1'b0")]


def test_reader_fails_a_cell_without_timing_groups(tmp_path):
    text = CASE_LIBERTY.read_text()
    start = text.index(f"cell ({MUX})")
    path = tmp_path / "no_timing.lib"
    path.write_text(text[:start] + re.sub(r"      timing \(\) \{\n.*?\n      \}\n", "", text[start:], flags=re.S))
    with pytest.raises(LibertyTablesError, match=re.escape(f"{path}: {MUX} pin X: no timing group")):
        liberty_tables.read_arcs(path, CELLS)


# the written models

def test_written_set_passes(models, tmp_path, capsys):
    result = judged(models)
    assert result.passed, result.messages
    assert result.messages == []
    assert len(result.rows) == 2 + 6 + 6 * 2 + 3 * 2
    assert all(row.passed and abs(row.difference_fs) <= 0.5 for row in result.rows)
    assert {row.path for row in result.rows if row.path.startswith("ifnone")} == set(MUX_IFNONE.values())
    assert verilog_check.run(models, CASE_LIBERTY, CELLS, POINTS) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("ubet: Verilog check passed: 26 delays")


def test_ebufn_model_text(models):
    lines = (models / f"{EBUFN}.v").read_text().splitlines()
    assert lines[0] == (f"// {EBUFN} from cells.lib: delays at input slew 0.117300 ns and external load 0.009400 pF; "
                        f"{RUN}")
    assert lines[1] == "// Generated by ubet library (module ubet.views.verilog); do not edit."
    assert "01 and 10 repeat z1 and z0 because TE_B never moves Z between 0 and 1" in lines[3]
    assert "`timescale 1ns/1fs" in lines
    assert "  bufif0 (Z, A, TE_B);" in lines
    rise, fall = delays_of(path_line(models, EBUFN, "(A => Z)"))
    six = delays_of(path_line(models, EBUFN, "(TE_B => Z)"))
    assert (six[0], six[1]) == (six[3], six[5])
    assert len(set(six[2:])) == 4 and rise != fall


def test_mux_model_has_the_consensus_term_and_conditions(models):
    text = (models / f"{MUX}.v").read_text()
    assert ("  not (S_inverted, S);\n  and (term_1, A0, S_inverted);\n  and (term_2, A1, S);\n"
            "  and (term_3, A0, A1);\n  or (X, term_1, term_2, term_3);\n") in text
    assert "    if (A1 == 1'b0 && S == 1'b0) (A0 => X) = (" in text
    assert "    if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (" in text


# ifnone paths

def by_hand(table, slew, load):
    """The bilinear lookup of one record table, worked out here apart from ubet.timing.grid."""
    slews, loads, values = table["slews_ns"], table["loads_pf"], table["delay_ns"]
    i = max(n for n, entry in enumerate(slews) if entry < slew)
    j = max(n for n, entry in enumerate(loads) if entry < load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j] + x * y * values[i + 1][j + 1]
            + (1 - x) * y * values[i][j + 1])


def specify_of(folder, cell):
    text = (folder / f"{cell}.v").read_text()
    return [line.strip() for line in text[text.index("  specify\n"):text.index("  endspecify")].splitlines()[1:]]


def test_only_the_model_with_conditional_paths_has_ifnone_and_its_comment(models):
    ebufn = (models / f"{EBUFN}.v").read_text()
    mux = (models / f"{MUX}.v").read_text().splitlines()
    assert "ifnone" not in ebufn
    assert mux[1] == "// Generated by ubet library (module ubet.views.verilog); do not edit."
    assert mux[3] == ("// Each ifnone path carries the greatest delay of its pin's conditional paths, edge by edge, "
                      "for a state that no condition covers, such as a side input at x.")
    assert [line.split(" = ")[0] for line in specify_of(models, MUX)] == [
        MUX_PATHS[0], MUX_PATHS[1], MUX_IFNONE["A0"], MUX_PATHS[2], MUX_PATHS[3], MUX_IFNONE["A1"], MUX_PATHS[4],
        MUX_PATHS[5], MUX_IFNONE["S"]]


# The two states of A0 as the case has them (the second gives both greatest delays), with the fall tables
# exchanged (the greatest rise from the second state, the greatest fall from the first) and with the rise tables
# exchanged (the other way round).
@pytest.mark.parametrize("exchanged, rise_from, fall_from", [(None, 1, 1), ("fall", 1, 0), ("rise", 0, 1)],
                         ids=["case", "rise second fall first", "rise first fall second"])
def test_the_mux_ifnone_is_the_greatest_of_each_edge(tmp_path, exchanged, rise_from, fall_from):
    changed = records()
    first, second = changed[1]["arcs"][0], changed[1]["arcs"][1]
    if exchanged:
        first[exchanged], second[exchanged] = second[exchanged], first[exchanged]
    path = liberty_of(tmp_path, changed)
    folder = tmp_path / "models"
    verilog.write(folder, changed, path, POINTS, RUN)

    slew, load = POINTS[MUX]
    states = [{side: by_hand(entry[side], slew, load) for side in ("rise", "fall")} for entry in (first, second)]
    assert states[rise_from]["rise"] > states[1 - rise_from]["rise"] + 1e-6
    assert states[fall_from]["fall"] > states[1 - fall_from]["fall"] + 1e-6
    rise, fall = states[rise_from]["rise"], states[fall_from]["fall"]
    assert delays_of(path_line(folder, MUX, MUX_IFNONE["A0"])) == [f"{rise:.6f}", f"{fall:.6f}"]

    result = verilog_check.check(folder, path, CELLS, POINTS)
    assert result.passed, result.messages
    rows = {row.transition: row for row in result.rows if row.path == MUX_IFNONE["A0"]}
    assert abs(rows["rise"].lookup - rise) < 1e-12 and abs(rows["fall"].lookup - fall) < 1e-12

    result = verilog_playback.check(folder, path, CELLS, POINTS, tmp_path / "run")
    assert result.passed, result.messages
    assert {(row.transition, row.played_fs) for row in result.rows if row.path == MUX_IFNONE["A0"]} == {
        ("rise", int(Decimal(f"{rise:.6f}") * 10 ** 6)), ("fall", int(Decimal(f"{fall:.6f}") * 10 ** 6))}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ifnone_takes_the_greatest_of_each_position_in_either_order(order):
    groups = [dict(zip(TRI_STATE, (0.3, 0.1, 0.6, 0.3, 0.2, 0.1))),
              dict(zip(TRI_STATE, (0.2, 0.4, 0.5, 0.2, 0.7, 0.4)))]
    assert verilog.ifnone_delays("nokit", "TE_B", [groups[i] for i in order]) == [0.3, 0.4, 0.6, 0.3, 0.7, 0.4]
    expected = {("TE_B", f"A == 1'b{i}"): groups[i] for i in order}
    assert verilog_check.ifnone_paths("nokit", expected) == {
        ("TE_B", None): dict(zip(TRI_STATE, (0.3, 0.4, 0.6, 0.3, 0.7, 0.4)))}


def test_a_pin_with_an_unconditional_path_gets_no_ifnone():
    delays = {"rise": 0.1, "fall": 0.2}
    paths = [("if (B == 1'b1) (A => Y)", "B == 1'b1", "A", delays), ("(B => Y)", "", "B", delays),
             ("if (B == 1'b0) (A => Y)", "B == 1'b0", "A", delays), ("(A => Y)", "", "A", delays)]
    assert verilog.specify_lines("nokit", paths, "Y") == [
        "if (B == 1'b1) (A => Y) = (0.100000, 0.200000);", "(B => Y) = (0.100000, 0.200000);",
        "if (B == 1'b0) (A => Y) = (0.100000, 0.200000);", "(A => Y) = (0.100000, 0.200000);"]
    expected = {("A", condition): delays for _, condition, _, _ in paths} | {("B", ""): delays}
    assert verilog_check.ifnone_paths("nokit", expected) == {}


def test_conditional_paths_of_one_pin_with_other_transitions_fail():
    paths = [("if (B == 1'b1) (A => Y)", "B == 1'b1", "A", {"rise": 0.1, "fall": 0.2}),
             ("if (B == 1'b0) (A => Y)", "B == 1'b0", "A", dict(zip(TRI_STATE, [0.1] * 6)))]
    message = "nokit: the conditional paths of A do not carry the same transitions"
    with pytest.raises(VerilogError, match=message):
        verilog.specify_lines("nokit", paths, "Y")
    with pytest.raises(verilog_check.VerilogCheckError, match=message):
        verilog_check.ifnone_paths("nokit", {("A", condition): delays for _, condition, _, delays in paths})


def test_the_ifnone_follows_the_last_path_of_its_pin():
    delays = ({"rise": 0.1, "fall": 0.4}, {"rise": 0.3, "fall": 0.2})
    paths = [("if (B == 1'b1) (A => Y)", "B == 1'b1", "A", delays[0]), ("(B => Y)", "", "B", delays[0]),
             ("if (B == 1'b0) (A => Y)", "B == 1'b0", "A", delays[1])]
    assert verilog.specify_lines("nokit", paths, "Y")[2:] == [
        "if (B == 1'b0) (A => Y) = (0.300000, 0.200000);", "ifnone (A => Y) = (0.300000, 0.400000);"]


# faults in the written files

def failing(result):
    return {(row.cell, row.path, row.transition) for row in result.rows if not row.passed}


def test_rise_and_fall_exchanged_on_one_path_fail(models):
    line = path_line(models, EBUFN, "(A => Z)")
    rise, fall = delays_of(line)
    edited(models, EBUFN, line, f"(A => Z) = ({fall}, {rise});")
    result = judged(models)
    assert not result.passed
    assert failing(result) == {(EBUFN, "(A => Z)", "rise"), (EBUFN, "(A => Z)", "fall")}


def test_0z_and_z0_exchanged_fail(models):
    line = path_line(models, EBUFN, "(TE_B => Z)")
    six = delays_of(line)
    six[2], six[5] = six[5], six[2]
    edited(models, EBUFN, line, f"(TE_B => Z) = ({', '.join(six)});")
    result = judged(models)
    assert not result.passed
    assert failing(result) == {(EBUFN, "(TE_B => Z)", "0z"), (EBUFN, "(TE_B => Z)", "z0")}


def test_a_missing_path_fails(models):
    edited(models, MUX, "    " + path_line(models, MUX, "if (A0 == 1'b1 && S == 1'b1) (A1 => X)") + "\n", "")
    result = judged(models)
    assert not result.passed
    assert result.messages == [f"{models / MUX}.v: no path if (A0 == 1'b1 && S == 1'b1) (A1 => X) for its "
                               f"Liberty arcs"]


def test_an_extra_path_without_arc_fails(models):
    edited(models, EBUFN, "  endspecify", "    if (TE_B == 1'b1) (A => Z) = (0.100000, 0.100000);\n  endspecify")
    result = judged(models)
    assert not result.passed
    assert result.messages == [f"{models / EBUFN}.v: path if (TE_B == 1'b1) (A => Z) has no Liberty arc"]


def test_a_condition_other_than_the_sdf_cond_fails(models):
    edited(models, MUX, "if (A1 == 1'b0 && S == 1'b0) (A0 => X)", "if (S == 1'b0 && A1 == 1'b0) (A0 => X)")
    result = judged(models)
    assert not result.passed
    assert [message.split(": ", 1)[1] for message in result.messages] == [
        "no path if (A1 == 1'b0 && S == 1'b0) (A0 => X) for its Liberty arcs",
        "path if (S == 1'b0 && A1 == 1'b0) (A0 => X) has no Liberty arc"]


def test_the_tri_state_path_with_two_delays_fails(models):
    line = path_line(models, EBUFN, "(TE_B => Z)")
    edited(models, EBUFN, line, f"(TE_B => Z) = ({', '.join(delays_of(line)[:2])});")
    result = judged(models)
    assert result.messages == [f"{models / EBUFN}.v: (TE_B => Z) carries 2 delays, expected 6"]


def test_a_negative_written_delay_fails(models):
    line = path_line(models, EBUFN, "(A => Z)")
    rise, fall = delays_of(line)
    edited(models, EBUFN, line, f"(A => Z) = (-{rise}, {fall});")
    result = judged(models)
    assert not result.passed
    assert result.messages == [f"{models / EBUFN}.v: (A => Z) rise is negative, -{rise} ns"]


def test_a_missing_module_file_fails(models):
    (models / f"{MUX}.v").unlink()
    result = judged(models)
    assert not result.passed
    assert result.messages == [f"{models / MUX}.v: model file missing"]


def test_a_garbled_file_fails(models):
    path = models / f"{EBUFN}.v"
    text = path.read_text()
    path.write_text(text[:text.index("  specify") + 20])
    result = judged(models)
    assert not result.passed and all(row.cell == MUX for row in result.rows)
    assert len(result.messages) == 2
    assert result.messages[0].startswith(f"{path}: iverilog -gspecify -Wall exited with ")
    assert result.messages[1] == f"{path}: 1 module headers and 0 endmodule lines, expected one module"


def test_an_unparsed_specify_line_fails(models):
    edited(models, EBUFN, "  endspecify", "    specparam PATHPULSE$ = 0;\n  endspecify")
    result = judged(models)
    assert not result.passed
    assert result.messages == [f"{models / EBUFN}.v: unparsed line in the specify block: "
                               f"'specparam PATHPULSE$ = 0;'"]


def test_an_icarus_warning_fails(models):
    edited(models, EBUFN, "  bufif0 (Z, A, TE_B);", "  buf (copy, A);\n  bufif0 (Z, copy, TE_B);")
    result = judged(models)
    assert not result.passed
    assert len(result.messages) == 1
    assert "exited with 0 and printed" in result.messages[0] and "implicit definition of wire" in result.messages[0]


@pytest.mark.parametrize("position, step", [(0, 1), (1, -1)], ids=["rise 1 fs late", "fall 1 fs early"])
def test_an_ifnone_one_digit_off_fails(models, position, step):
    line = path_line(models, MUX, MUX_IFNONE["A1"])
    delays = delays_of(line)
    delays[position] = moved(delays[position], step)
    edited(models, MUX, line, f"{MUX_IFNONE['A1']} = ({', '.join(delays)});")
    result = judged(models)
    assert not result.passed and result.messages == []
    assert failing(result) == {(MUX, MUX_IFNONE["A1"], ("rise", "fall")[position])}


def test_a_missing_ifnone_fails(models):
    edited(models, MUX, "    " + path_line(models, MUX, MUX_IFNONE["A1"]) + "\n", "")
    result = judged(models)
    assert not result.passed
    assert result.messages == [f"{models / MUX}.v: no path ifnone (A1 => X) for its conditional Liberty arcs"]


@pytest.mark.parametrize("line", [
    "ifnone (A => Z) = (0.100000, 0.100000);",
    "ifnone (TE_B => Z) = (0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000);",
], ids=["combinational", "tri-state"])
def test_an_ifnone_on_an_unconditional_pin_fails(models, line):
    edited(models, EBUFN, "  endspecify", f"    {line}\n  endspecify")
    result = judged(models)
    assert not result.passed
    label = line.split(" = ")[0]
    assert result.messages == [f"{models / EBUFN}.v: path {label} is on a pin whose Liberty arcs are not all "
                               f"conditional"]


def test_a_second_ifnone_of_one_pin_fails(models):
    line = path_line(models, MUX, MUX_IFNONE["S"])
    edited(models, MUX, "  endspecify", f"    {line}\n  endspecify")
    result = judged(models)
    assert not result.passed
    assert result.messages == [f"{models / MUX}.v: path {line!r} is given twice"]


@pytest.mark.parametrize("garbled", [
    "ifnone(A0 => X) = (0.120656, 0.125656);",
    "ifnone (A0 => X) = (0.12066, 0.125656);",
    "ifnone (A0 => X) = (0.120656 0.125656);",
    "ifnone if (A1 == 1'b0) (A0 => X) = (0.120656, 0.125656);",
    "ifnone (A0 => X) (0.120656, 0.125656);",
], ids=["no space", "five decimals", "no comma", "with a condition", "no equals sign"])
def test_a_garbled_ifnone_line_fails(models, garbled):
    line = path_line(models, MUX, MUX_IFNONE["A0"])
    assert line == "ifnone (A0 => X) = (0.120656, 0.125656);"
    edited(models, MUX, line, garbled)
    result = judged(models)
    assert not result.passed
    assert f"{models / MUX}.v: unparsed line in the specify block: {garbled!r}" in result.messages


def test_a_picosecond_timescale_fails(models):
    edited(models, EBUFN, "`timescale 1ns/1fs", "`timescale 1ns/1ps")
    result = judged(models)
    assert result.messages == [f"{models / EBUFN}.v: no line `timescale 1ns/1fs"]


def test_a_first_line_of_another_point_fails(models):
    edited(models, MUX, "external load 0.004700 pF", "external load 0.004800 pF")
    result = judged(models)
    assert result.messages == [f"{models / MUX}.v: the first line states load 0.004800, expected 0.004700"]


def test_missing_iverilog_fails(models, monkeypatch):
    monkeypatch.setenv("PATH", str(models))
    result = judged(models)
    assert result == verilog_check.Result(False, [], ["iverilog is not on PATH"])


def test_missing_or_garbled_liberty_fails(models, tmp_path):
    assert not judged(models, liberty_path=tmp_path / "nokit.lib").passed
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE_LIBERTY.read_text()[:3000])
    result = judged(models, liberty_path=garbled)
    assert not result.passed and result.rows == []


def test_run_of_a_failed_check_says_so(models, tmp_path, capsys):
    (models / f"{MUX}.v").unlink()
    assert verilog_check.run(models, CASE_LIBERTY, CELLS, POINTS) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"ubet: Verilog check failed: {models / MUX}.v: model file missing"


@pytest.mark.parametrize("first, second, cell", [(0.1000004, 0.0999997, "a"), (0.1000003, 0.0999996, "b")])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_difference_is_the_largest_in_either_order(first, second, cell, order):
    rows = [verilog_check.Row("a", "(A => Z)", "rise", first, 0.1, True),
            verilog_check.Row("b", "(A => Z)", "fall", second, 0.1, True)]
    assert verilog_check.worst([rows[i] for i in order]).cell == cell


# the point

def past(points, cell, slew=None, load=None):
    changed = dict(points)
    changed[cell] = (slew or points[cell][0], load or points[cell][1])
    return changed


@pytest.mark.parametrize("slew, message", [
    (0.500001, "case_ebufn_2: (A => Z) combinational cell_rise index_1 (input slew): the point 0.500001 ns is not "
               "strictly inside [0.02, 0.5]"),
    (0.08, "case_ebufn_2: (A => Z) combinational cell_rise index_1 (input slew): the point 0.08 ns lies on the grid "
           "line 0.08"),
    (0.08008, "lies on the grid line 0.08"),
    (0.080079, "lies on the grid line 0.08"),
], ids=["past the last index", "on an index", "at the on-grid limit", "just inside the on-grid limit"])
def test_the_writer_refuses_a_point_past_the_range_or_on_the_grid(tmp_path, slew, message):
    points = past(POINTS, EBUFN, slew=slew)
    with pytest.raises(VerilogError, match=re.escape(message)):
        verilog.write(tmp_path, records(), CASE_LIBERTY, points, RUN)
    assert list(tmp_path.iterdir()) == []


def test_a_point_just_off_the_on_grid_limit_is_written_and_passes(tmp_path):
    points = past(POINTS, EBUFN, slew=0.080081)
    paths, misses = verilog.write(tmp_path, records(), CASE_LIBERTY, points, RUN)
    assert len(paths) == 2 and misses == []
    result = judged(tmp_path, points)
    assert result.passed, result.messages


def test_a_load_past_the_last_index_fails_in_the_writer(tmp_path):
    with pytest.raises(VerilogError, match=re.escape("case_mux2_1: if (A1 == 1'b0 && S == 1'b0) (A0 => X) "
                                                     "combinational cell_rise index_2 (load): the point 0.030001 pF "
                                                     "is not strictly inside [0.001, 0.03]")):
        verilog.write(tmp_path, records(), CASE_LIBERTY, past(POINTS, MUX, load=0.030001), RUN)


@pytest.mark.parametrize("slew, fault", [
    (0.500001, "(A => Z) combinational cell_rise index_1 (input slew): the point 0.500001 is not strictly "
               "inside [0.02, 0.5]"),
    (0.08, "(A => Z) combinational cell_rise index_1 (input slew): the point 0.08 lies on the grid line 0.08"),
    (0.08008, "(A => Z) combinational cell_rise index_1 (input slew): the point 0.08008 lies on the grid line 0.08"),
], ids=["past the last index", "on an index", "at the on-grid limit"])
def test_the_check_fails_a_point_past_the_range_or_on_the_grid(tmp_path, slew, fault):
    """Models written at a point off the grid, judged at another whose first line is edited to match."""
    verilog.write(tmp_path, records(), CASE_LIBERTY, POINTS, RUN)
    edited(tmp_path, EBUFN, "input slew 0.117300 ns", f"input slew {slew:.6f} ns")
    result = judged(tmp_path, past(POINTS, EBUFN, slew=slew))
    assert not result.passed
    assert f"{EBUFN}: {fault}" in result.messages


def test_lookup_by_hand_in_the_last_interval_of_both_axes(tmp_path):
    slews, loads = INDICES[(EBUFN, "A", "rise")]
    values = ebufn_record()["arcs"][0]["rise"]["delay_ns"]
    slew, load = 0.41, 0.0315
    # last intervals [0.16, 0.5] and [0.012, 0.05]
    assert slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1]
    slew_weight = (0.41 - 0.16) / (0.5 - 0.16)
    load_weight = (0.0315 - 0.012) / (0.05 - 0.012)
    corners = (values[2][2], values[3][2], values[3][3], values[2][3])
    assert len(set(corners)) == 4
    hand = ((1 - slew_weight) * (1 - load_weight) * corners[0] + slew_weight * (1 - load_weight) * corners[1]
            + slew_weight * load_weight * corners[2] + (1 - slew_weight) * load_weight * corners[3])

    points = past(POINTS, EBUFN, slew=slew, load=load)
    verilog.write(tmp_path, records(), CASE_LIBERTY, points, RUN)
    rise, _ = delays_of(path_line(tmp_path, EBUFN, "(A => Z)"))
    assert rise == f"{hand:.6f}"
    result = judged(tmp_path, points)
    assert result.passed, result.messages
    row = next(row for row in result.rows if row.path == "(A => Z)" and row.transition == "rise")
    assert abs(row.lookup - hand) < 1e-12


# writer refusals

def test_a_negative_delay_at_the_point_is_a_miss(tmp_path):
    changed = records()
    table = changed[0]["arcs"][0]["fall"]["delay_ns"]
    # the grid cell of the point: slews 0.1 to 0.25, loads 0.007 to 0.015
    table[1][1], table[2][1], table[1][2], table[2][2] = -0.004, -0.003, -0.002, 0.001
    path = liberty_of(tmp_path, changed)
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / f"{EBUFN}.v").write_text("stale\n")
    paths, misses = verilog.write(folder, changed, path, POINTS, RUN)
    assert [entry.name for entry in paths] == [f"{MUX}.v"]
    assert not (folder / f"{EBUFN}.v").exists()
    assert len(misses) == 1
    miss = misses[0]
    assert (miss["cell"], miss["path"], miss["transition"]) == (EBUFN, "(A => Z)", "fall")
    slew_weight, load_weight = (0.1173 - 0.1) / 0.15, (0.0094 - 0.007) / 0.008
    hand = ((1 - slew_weight) * (1 - load_weight) * -0.004 + slew_weight * (1 - load_weight) * -0.003
            + slew_weight * load_weight * 0.001 + (1 - slew_weight) * load_weight * -0.002)
    assert hand < 0 and abs(miss["value_ns"] - hand) < 1e-12


def test_records_other_than_the_liberty_fail(tmp_path):
    changed = records()
    changed[1]["arcs"] = changed[1]["arcs"][:-1]
    with pytest.raises(VerilogError, match="case_mux2_1: the record's arcs .* are not the Liberty's"):
        verilog.write(tmp_path, changed, CASE_LIBERTY, POINTS, RUN)


@pytest.mark.parametrize("points, message", [
    ({EBUFN: POINTS[EBUFN]}, "case_mux2_1: point None is not"),
    (past(POINTS, MUX, load=0.00470001), "case_mux2_1: point load_pf 0.00470001 has more than 6 decimals"),
    (past(POINTS, MUX, slew=-0.1), "case_mux2_1: point slew_ns -0.1 is not a positive number"),
])
def test_a_missing_or_garbled_point_fails(tmp_path, points, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        verilog.write(tmp_path, records(), CASE_LIBERTY, points, RUN)


@pytest.mark.parametrize("run", ["", "two\nlines", None])
def test_a_run_that_is_not_one_line_fails(tmp_path, run):
    with pytest.raises(VerilogError, match="the run must be one non-empty line"):
        verilog.write(tmp_path, records(), CASE_LIBERTY, POINTS, run)


def test_a_missing_liberty_fails_in_the_writer(tmp_path):
    with pytest.raises(VerilogError, match="nokit.lib: Liberty file missing"):
        verilog.write(tmp_path, records(), tmp_path / "nokit.lib", POINTS, RUN)


# gates from the Liberty function

@pytest.mark.parametrize("function, three_state, inputs, output, wires, instances", [
    ("!A", None, ["A"], "Y", [], [("not", ("Y", "A"))]),
    ("A", None, ["A"], "X", [], [("buf", ("X", "A"))]),
    ("!(A&B)", None, ["A", "B"], "Y", [], [("nand", ("Y", "A", "B"))]),
    ("!((A1&A2)|B1)", None, ["A1", "A2", "B1"], "Y", ["term_1"],
     [("and", ("term_1", "A1", "A2")), ("nor", ("Y", "term_1", "B1"))]),
    ("A", "TE_B", ["A", "TE_B"], "Z", [], [("bufif0", ("Z", "A", "TE_B"))]),
    ("!A", "TE_B", ["A", "TE_B"], "Z", [], [("notif0", ("Z", "A", "TE_B"))]),
    ("A", "!EN", ["A", "EN"], "Z", [], [("bufif1", ("Z", "A", "EN"))]),
], ids=["inv", "buf", "nand2", "a21oi", "ebufn", "einvn", "active high enable"])
def test_gates_of_each_function(function, three_state, inputs, output, wires, instances):
    assert verilog.gates(function, three_state, inputs, output, "nokit") == (wires, instances)


@pytest.mark.parametrize("function", ["(A0&!S)|(A1&S)", "(A1&S)|(A0&!S)", "(S&A1)|(!S&A0)"])
def test_the_mux_gets_its_consensus_term_in_any_order(function):
    wires, instances = verilog.gates(function, None, ["A0", "A1", "S"], "X", "nokit")
    assert instances == [("not", ("S_inverted", "S")), ("and", ("term_1", "A0", "S_inverted")),
                         ("and", ("term_2", "A1", "S")), ("and", ("term_3", "A0", "A1")),
                         ("or", ("X", "term_1", "term_2", "term_3"))]


def test_consensus_adds_nothing_without_opposed_pins():
    assert verilog.consensus_terms([frozenset({("A", 1), ("B", 1)}), frozenset({("C", 1)})]) == []
    assert verilog.consensus_terms([frozenset({("A", 1)}), frozenset({("A", 0), ("B", 1)})]) == \
        [frozenset({("B", 1)})]


@pytest.mark.parametrize("function, message", [
    ("A^B", "has no gate primitive"),
    ("A&nokit", "nokit is not an input pin"),
    ("A&(", "is not a Liberty expression"),
])
def test_a_function_without_gates_fails(function, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        verilog.gates(function, None, ["A", "B"], "Y", "nokit")


# Icarus plays the written model

def test_icarus_plays_the_written_ebufn_delays_at_1_fs(models, tmp_path):
    program = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-Wall", "-o", str(program), str(models / f"{EBUFN}.v"),
                               str(BENCH)], capture_output=True, text=True)
    assert compiled.returncode == 0 and compiled.stdout + compiled.stderr == "", compiled.stderr
    played = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=tmp_path)
    assert played.returncode == 0, played.stderr
    events = [line.split() for line in played.stdout.splitlines() if re.fullmatch(r"\d+ (A|TE_B|Z) [01xz]", line)]

    # each change of Z after 1 ns follows one input edge; Z before and after name the tri-state position
    observed = []
    level, last_edge = None, None
    for time, name, value in events:
        time = int(time)
        if name != "Z":
            last_edge = (time, name) if time >= 1_000_000 else None
            continue
        if last_edge is not None:
            start, pin = last_edge
            key = ("(A => Z)", "rise" if value == "1" else "fall") if pin == "A" else ("(TE_B => Z)", level + value)
            observed.append((key, time - start))
        level = value

    written = {}
    for label, names in (("(A => Z)", ("rise", "fall")), ("(TE_B => Z)", TRI_STATE)):
        for name, text in zip(names, delays_of(path_line(models, EBUFN, label))):
            written[(label, name)] = round(float(text) * 1e6)
    assert [key for key, _ in observed] == [("(A => Z)", "rise"), ("(A => Z)", "fall"), ("(TE_B => Z)", "0z"),
                                            ("(TE_B => Z)", "z0"), ("(A => Z)", "rise"), ("(TE_B => Z)", "1z"),
                                            ("(TE_B => Z)", "z1")]
    assert observed == [(key, written[key]) for key, _ in observed]


# the playback

MUX_PATHS = [f"if ({entry['sdf_cond']}) ({entry['related_pin']} => X)" for entry in mux_record()["arcs"]]
PLAYED = ({(EBUFN, "(A => Z)", edge) for edge in ("rise", "fall")}
          | {(EBUFN, "(TE_B => Z)", edge) for edge in ("0z", "z1", "1z", "z0")}
          | {(MUX, label, edge) for label in MUX_PATHS + [MUX_IFNONE["A0"]] for edge in ("rise", "fall")})


def played(folder, tmp_path, points=POINTS, liberty_path=CASE_LIBERTY):
    return verilog_playback.check(folder, liberty_path, CELLS, points, tmp_path / "run")


def edges_of(result, passed=None):
    return {(row.cell, row.path, row.transition) for row in result.rows if passed is None or row.passed == passed}


def moved(text, step_fs):
    return f"{Decimal(text) + Decimal(step_fs).scaleb(-6):.6f}"


def test_playback_of_the_written_set_passes(models, tmp_path, capsys):
    result = played(models, tmp_path)
    assert result.passed, result.messages
    assert result.messages == []
    assert edges_of(result) == PLAYED
    assert all(abs(row.difference_fs) <= 0.5 for row in result.rows)
    bench = (tmp_path / "run" / f"{EBUFN}_playback.v").read_text().splitlines()
    assert bench[1] == verilog_playback.GENERATED and "`timescale 1ns/1fs" in bench

    assert verilog_playback.run(models, CASE_LIBERTY, CELLS, POINTS, tmp_path / "run") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["model", "paths", "edges", "delays", "worst", "fs", "result"]
    assert lines[1].split()[:3] == [EBUFN, "2", "6"] and lines[2].split()[:3] == [MUX, "7", "14"]
    assert lines[-1].startswith(f"ubet: Verilog playback passed: {len(result.rows)} delays on 20 path edges of 2 "
                                f"models played in Icarus at the lookup to 1 fs; 2 of them ifnone delays, played "
                                f"with a side input at x")


def test_each_played_delay_is_the_written_text_in_fs(models, tmp_path):
    """Icarus holds each played delay at the written six decimals, read here from the model text."""
    written = {}
    for cell, labels in ((EBUFN, ["(A => Z)", "(TE_B => Z)"]), (MUX, MUX_PATHS + list(MUX_IFNONE.values()))):
        for label in labels:
            values = delays_of(path_line(models, cell, label))
            names = TRI_STATE if len(values) == 6 else ("rise", "fall")
            written.update({(cell, label, name): int(value.replace(".", "")) for name, value in zip(names, values)})
    result = played(models, tmp_path)
    assert {row.played_fs == written[(row.cell, row.path, row.transition)] for row in result.rows} == {True}


@pytest.mark.parametrize("step", [1, -1], ids=["1 fs late", "1 fs early"])
def test_a_delay_one_fs_off_fails_the_playback(models, tmp_path, step):
    label = MUX_PATHS[3]
    line = path_line(models, MUX, label)
    rise, fall = delays_of(line)
    edited(models, MUX, line, f"{label} = ({moved(rise, step)}, {fall});")
    result = played(models, tmp_path)
    assert not result.passed and result.messages == []
    assert edges_of(result, passed=False) == {(MUX, label, "rise")}
    for row in result.rows:
        if not row.passed:
            assert row.played_fs - row.expected_fs == step and 0.5 <= abs(row.difference_fs) <= 1.5


@pytest.mark.parametrize("errors", [(1, 3), (3, 1)])
def test_the_playback_worst_is_the_largest_error_in_either_order(models, tmp_path, errors, capsys):
    line = path_line(models, EBUFN, "(A => Z)")
    rise, fall = delays_of(line)
    edited(models, EBUFN, line, f"(A => Z) = ({moved(rise, errors[0])}, {fall});")
    line = path_line(models, MUX, MUX_PATHS[0])
    rise, fall = delays_of(line)
    edited(models, MUX, line, f"{MUX_PATHS[0]} = ({rise}, {moved(fall, -errors[1])});")

    assert verilog_playback.run(models, CASE_LIBERTY, CELLS, POINTS, tmp_path / "run") == 1
    worst = next(line for line in capsys.readouterr().out.splitlines() if "playback worst" in line)
    if errors[0] > errors[1]:
        assert re.fullmatch(rf"ubet: playback worst difference \+(2\.[5-9]|3\.[0-4])\d* fs, {EBUFN} \(A => Z\) rise",
                            worst), worst
    else:
        assert re.fullmatch(rf"ubet: playback worst difference -(2\.[5-9]|3\.[0-4])\d* fs, {MUX} "
                            rf"{re.escape(MUX_PATHS[0])} fall", worst), worst


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_played_rows_in_either_order(order):
    rows = [verilog_playback.Row("a", "A", "(A => Z)", "rise", 100001, 0.1),
            verilog_playback.Row("b", "A", "(A => Z)", "fall", 99997, 0.1)]
    assert verilog_check.worst([rows[i] for i in order]).cell == "b"


def test_a_missing_model_fails_the_playback(models, tmp_path):
    (models / f"{MUX}.v").unlink()
    result = played(models, tmp_path)
    assert not result.passed
    assert result.messages == [f"{models / MUX}.v: model file missing"]
    assert {row.cell for row in result.rows} == {EBUFN}


def test_a_garbled_model_fails_the_playback(models, tmp_path):
    path = models / f"{MUX}.v"
    text = path.read_text()
    path.write_text(text[:text.index("  specify") + 20])
    result = played(models, tmp_path)
    assert not result.passed and {row.cell for row in result.rows} == {EBUFN}
    assert len(result.messages) == 1
    assert result.messages[0].startswith(f"{(tmp_path / 'run').resolve() / MUX}_playback.v: iverilog exited with ")


def test_an_icarus_warning_fails_the_playback(models, tmp_path):
    edited(models, EBUFN, "  bufif0 (Z, A, TE_B);", "  buf (copy, A);\n  bufif0 (Z, copy, TE_B);")
    result = played(models, tmp_path)
    assert not result.passed and len(result.messages) == 1
    assert "iverilog exited with 0" in result.messages[0] and "implicit definition of wire" in result.messages[0]


def test_a_vvp_message_fails_the_playback(models, tmp_path):
    edited(models, EBUFN, "  bufif0 (Z, A, TE_B);", "  bufif0 (Z, A, TE_B);\n  initial $display(\"nokit\");")
    result = played(models, tmp_path)
    assert not result.passed
    assert result.messages == [f"{(tmp_path / 'run').resolve() / EBUFN}_playback.log line 1: unparsed line 'nokit'"]


def test_a_run_that_breaks_off_fails_the_playback(models, tmp_path):
    edited(models, EBUFN, "  bufif0 (Z, A, TE_B);", "  bufif0 (Z, A, TE_B);\n  initial #15 $finish(0);")
    result = played(models, tmp_path)
    assert result.messages == [f"{(tmp_path / 'run').resolve() / EBUFN}_playback.log: no end line; the run broke "
                               f"off"]


@pytest.mark.parametrize("cell, old, new, faults", [
    (EBUFN, "  bufif0 (Z, A, TE_B);", "  bufif0 (Z, A, 1'b0);",
     ["edge 3, TE_B to 1 at 30000000 fs: missing event Z z"]),
    (MUX, "  and (term_3, A0, A1);", "  or (term_3, A0, A1);", ["extra event X 1"]),
    (EBUFN, "  bufif0 (Z, A, TE_B);", "  bufif0 (Z, A, TE_B);\n  notif0 (Z, A, TE_B);",
     ["extra event Z x at", "x where a level is expected"]),
    (EBUFN, "  bufif0 (Z, A, TE_B);", "  bufif0 (Z, 1'b0, 1'b0);",
     ["Z never moves after the first edge", "missing event Z 1"]),
], ids=["never disabled", "consensus term as or", "contention", "constant"])
def test_a_missing_extra_or_x_event_fails_the_playback(models, tmp_path, cell, old, new, faults):
    edited(models, cell, old, new)
    result = played(models, tmp_path)
    assert not result.passed
    for fault in faults:
        assert any(fault in message for message in result.messages), (fault, result.messages)
    assert {message.split("/")[-1].split("_playback")[0] for message in result.messages if "/" in message} == {cell}


def test_missing_iverilog_fails_the_playback(models, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(models))
    assert played(models, tmp_path) == verilog_playback.Result(False, [], ["iverilog is not on PATH"])


def test_missing_vvp_fails_the_playback(models, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    assert played(models, tmp_path) == verilog_playback.Result(False, [], ["vvp (Icarus Verilog) is not on PATH"])


def test_a_missing_or_garbled_liberty_fails_the_playback(models, tmp_path):
    result = played(models, tmp_path, liberty_path=tmp_path / "nokit.lib")
    assert not result.passed and result.rows == [] and len(result.messages) == 1
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE_LIBERTY.read_text()[:3000])
    result = played(models, tmp_path, liberty_path=garbled)
    assert not result.passed and result.rows == [] and len(result.messages) == 1


def test_an_unplayed_input_and_its_path_are_reported(models, tmp_path):
    read = liberty_tables.read_arcs(CASE_LIBERTY, CELLS)
    pins = liberty_tables.read_pins(CASE_LIBERTY, CELLS)
    model = verilog_playback.model_of(EBUFN, read[EBUFN], pins[EBUFN], POINTS)
    rows = [row for row in played(models, tmp_path).rows if row.cell == EBUFN and row.pin == "A"]
    path = models / f"{EBUFN}.v"
    written = verilog_check.written_paths(path.read_text(), path)
    assert verilog_playback.coverage(model, rows, written) == (
        [f"{EBUFN}: input TE_B has no played delay"]
        + [f"{EBUFN}: (TE_B => Z) {edge} is not played" for edge in ("0z", "z1", "1z", "z0")])


def test_a_path_that_the_function_cannot_excite_is_reported(tmp_path):
    changed = records()
    entry = changed[1]["arcs"][0]
    entry["when"], entry["sdf_cond"] = "!A1&S", "A1 == 1'b0 && S == 1'b1"
    path = liberty_of(tmp_path, changed)
    folder = tmp_path / "models"
    verilog.write(folder, changed, path, POINTS, RUN)
    result = verilog_playback.check(folder, path, CELLS, POINTS, tmp_path / "run")
    assert not result.passed
    label = "if (A1 == 1'b0 && S == 1'b1) (A0 => X)"
    assert f"{MUX}: {label} rise is not played" in result.messages
    assert f"{MUX}: {label} fall is not played" in result.messages


def test_a_written_path_without_its_liberty_path_is_reported(models, tmp_path):
    edited(models, MUX, "  endspecify", "    if (A0 == 1'b1 && A1 == 1'b1) (S => X) = (0.100000, 0.100000);\n"
                                        "  endspecify")
    result = played(models, tmp_path)
    assert result.messages == [f"{MUX}: written path if (A0 == 1'b1 && A1 == 1'b1) (S => X) is not played: it is "
                               f"no Liberty path"]


def model_of(cell, liberty_path=CASE_LIBERTY, points=POINTS):
    read = liberty_tables.read_arcs(liberty_path, [cell])
    pins = liberty_tables.read_pins(liberty_path, [cell])
    return verilog_playback.model_of(cell, read[cell], pins[cell], points)


def test_the_x_case_is_the_first_pin_and_side_input_that_keep_the_output_known():
    model = model_of(MUX)
    assert verilog_playback.x_case(model) == ({"A0": "0", "A1": "x", "S": "0"}, "A0", "A1")
    assert verilog_playback.output_of(model, {"A0": "1", "A1": "x", "S": "0"}) == "1"
    assert verilog_playback.output_of(model, {"A0": "1", "A1": "x", "S": "1"}) == "x"


def test_the_x_case_is_played_with_the_side_input_at_x(models, tmp_path):
    result = played(models, tmp_path)
    assert result.passed, result.messages
    assert "    #10 A1 = 1'bx;" in (tmp_path / "run" / f"{MUX}_playback.v").read_text().splitlines()

    log = (tmp_path / "run" / f"{MUX}_playback.log").read_text().splitlines()
    levels, moves = {}, []
    for line in log[:-1]:
        time, name, value = line.split()
        if name == "A0" and levels.get("A1") == "x":
            moves.append((int(time), value, levels["S"]))
        if name == "X" and moves and len(moves[-1]) == 3:
            moves[-1] += (int(time) - moves[-1][0], value)
        levels[name] = value
    written = [int(text.replace(".", "")) for text in delays_of(path_line(models, MUX, MUX_IFNONE["A0"]))]
    assert [move[1:] for move in moves] == [("1", "0", written[0], "1"), ("0", "0", written[1], "0")]
    rows = [row for row in result.rows if row.path == MUX_IFNONE["A0"]]
    assert [(row.transition, row.played_fs) for row in rows] == [("rise", written[0]), ("fall", written[1])]


@pytest.mark.parametrize("position, step", [(0, 1), (1, -1)], ids=["rise 1 fs late", "fall 1 fs early"])
def test_an_ifnone_one_fs_off_fails_the_playback(models, tmp_path, position, step):
    line = path_line(models, MUX, MUX_IFNONE["A0"])
    delays = delays_of(line)
    delays[position] = moved(delays[position], step)
    edited(models, MUX, line, f"{MUX_IFNONE['A0']} = ({', '.join(delays)});")
    result = played(models, tmp_path)
    assert not result.passed and result.messages == []
    assert edges_of(result, passed=False) == {(MUX, MUX_IFNONE["A0"], ("rise", "fall")[position])}
    row = next(row for row in result.rows if not row.passed)
    assert row.played_fs - row.expected_fs == step


def test_a_missing_ifnone_plays_no_delay_and_fails_the_playback(models, tmp_path):
    edited(models, MUX, "    " + path_line(models, MUX, MUX_IFNONE["A0"]) + "\n", "")
    result = played(models, tmp_path)
    assert not result.passed and result.messages == []
    assert {(row.transition, row.played_fs) for row in result.rows if not row.passed} == {("rise", 0), ("fall", 0)}
    assert edges_of(result, passed=False) == {(MUX, MUX_IFNONE["A0"], "rise"), (MUX, MUX_IFNONE["A0"], "fall")}


def test_an_ifnone_on_an_unconditional_pin_is_reported_by_the_playback(models, tmp_path):
    edited(models, EBUFN, "  endspecify", "    ifnone (A => Z) = (0.100000, 0.100000);\n  endspecify")
    result = played(models, tmp_path)
    assert not result.passed
    assert f"{EBUFN}: written path ifnone (A => Z) is not played: A has Liberty paths that are not all " \
           f"conditional" in result.messages


def test_a_cell_with_conditional_paths_and_no_x_case_fails_the_playback(tmp_path):
    cells = [MUX, XNOR]
    points = dict(POINTS, **{XNOR: POINTS[MUX]})
    path = liberty_of(tmp_path, records() + [xnor_record()])
    folder = tmp_path / "models"
    verilog.write(folder, records() + [xnor_record()], path, points, RUN)
    assert verilog_check.check(folder, path, cells, points).passed

    model = model_of(XNOR, path, points)
    assert set(model.ifnone) == {"A", "B"} and verilog_playback.x_case(model) is None
    result = verilog_playback.check(folder, path, cells, points, tmp_path / "run")
    assert not result.passed
    assert result.messages == [f"{XNOR}: no x case: no side input named in a condition leaves Y known at x while a "
                               f"pin with conditional paths moves it"]
    assert all(row.passed for row in result.rows) and {row.cell for row in result.rows} == {MUX, XNOR}
    assert "1'bx" not in (tmp_path / "run" / f"{XNOR}_playback.v").read_text()


def test_a_lookup_past_the_gap_fails(monkeypatch):
    read = liberty_tables.read_arcs(CASE_LIBERTY, CELLS)
    pins = liberty_tables.read_pins(CASE_LIBERTY, CELLS)
    expected, _ = verilog_check.expected_paths(EBUFN, read[EBUFN], *POINTS[EBUFN])
    largest = max(value for lookups in expected.values() for value in lookups.values())
    monkeypatch.setattr(verilog_playback, "GAP_NS", largest)
    with pytest.raises(verilog_playback.PlaybackError, match="cannot be timed in a gap"):
        verilog_playback.model_of(EBUFN, read[EBUFN], pins[EBUFN], POINTS)
    monkeypatch.setattr(verilog_playback, "GAP_NS", math.nextafter(largest, 1.0))
    assert verilog_playback.model_of(EBUFN, read[EBUFN], pins[EBUFN], POINTS).cell == EBUFN


# planted faults

def patched_models(tmp_path, patch):
    """Models written by a copy of src with the patch applied."""
    assert patch.read_text().startswith("Deliberate test bug, not a fix")
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1"], input=patch.read_text(), text=True, cwd=tmp_path, capture_output=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    folder = tmp_path / "models"
    (tmp_path / "records.json").write_text(json.dumps(records()))
    script = ("import json, sys\n"
              "from ubet.views import verilog\n"
              "assert verilog.__file__.startswith(sys.argv[1]), verilog.__file__\n"
              "records = json.loads(open(sys.argv[2]).read())\n"
              "points = {cell: tuple(point) for cell, point in json.loads(sys.argv[4]).items()}\n"
              "paths, misses = verilog.write(sys.argv[3], records, sys.argv[5], points, 'patched run')\n"
              "assert len(paths) == 2 and not misses\n")
    written = subprocess.run([sys.executable, "-c", script, str(tmp_path / "src"), str(tmp_path / "records.json"),
                              str(folder), json.dumps(POINTS), str(CASE_LIBERTY)],
                             env=dict(os.environ, PYTHONPATH=str(tmp_path / "src")), capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    return folder


def test_enable_in_to_z_patch_fails_the_check(tmp_path):
    folder = patched_models(tmp_path, FAULT)
    result = judged(folder)
    assert not result.passed
    assert result.messages == []
    assert failing(result) == {(EBUFN, "(TE_B => Z)", transition) for transition in TRI_STATE}


def test_swapped_edge_patch_fails_the_playback(tmp_path, capsys):
    folder = patched_models(tmp_path, SWAPPED_EDGE)
    result = verilog_playback.check(folder, CASE_LIBERTY, CELLS, POINTS, tmp_path / "run")
    assert not result.passed
    assert result.messages == []
    label = MUX_PATHS[0]
    assert edges_of(result, passed=False) == {(MUX, label, "rise"), (MUX, label, "fall")}
    rise, fall = ([row for row in result.rows if row.path == label and row.transition == edge] for edge in
                  ("rise", "fall"))
    assert {row.played_fs for row in rise} == {fall[0].expected_fs} != {rise[0].expected_fs}
    assert {row.played_fs for row in fall} == {rise[0].expected_fs}

    assert verilog_playback.run(folder, CASE_LIBERTY, CELLS, POINTS, tmp_path / "run") == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"ubet: Verilog playback failed: {MUX} {label} rise: "
                                                               f"played {fall[0].expected_fs} fs")


if __name__ == "__main__":
    write_case()
