"""The datasheet writer on the made-up build folder of tests/cases/datasheet."""

import io
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from ubet.timing import header as header_module
from ubet.views import datasheet, plots
from ubet.views.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
KIT_LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DRIVERS = ("case_ebufn_2", "case_einvn_2")


def json_of(path):
    return json.loads(Path(path).read_text())


def rows_of(text, heading):
    """The cells of the first table after a heading, as lists of stripped texts, header row first."""
    lines = text.splitlines()
    start = lines.index(heading)
    found = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            if not line.startswith("|-"):
                found.append([cell.strip() for cell in line.strip("|").split(" | ")])
        elif found:
            return found
        elif line.startswith("#"):
            break
    return found


def section(text, cell):
    """The Markdown of one cell's section."""
    start = text.index(f"\n## {cell}\n")
    end = text.find("\n## ", start + 1)
    return text[start:end]


@pytest.fixture(scope="module")
def data():
    return datasheet.load(CASE)


@pytest.fixture(scope="module")
def text(data):
    return datasheet.render(data)


@pytest.fixture(scope="module")
def written(data, tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    return folder, datasheet.write(folder, data)


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASE, folder)
    return folder


def change(folder, name, edit):
    path = folder / name
    found = json_of(path)
    edit(found)
    path.write_text(json.dumps(found))


# reading

@pytest.mark.parametrize("name", ["summary.json", "records/case_einvn_2.json", "capacitance.json", "power.json",
                                  "second_view.json", "disable_direct.json", "n_stack.json"])
def test_a_missing_input_fails_naming_it(copy, name):
    (copy / name).unlink()
    with pytest.raises(DatasheetError, match=f"{name}: missing"):
        datasheet.load(copy)


@pytest.mark.parametrize("name", ["summary.json", "records/case_mux2_1.json", "capacitance.json", "power.json",
                                  "second_view.json", "disable_direct.json", "n_stack.json"])
def test_a_file_that_is_not_json_fails_naming_it(copy, name):
    (copy / name).write_text("{ not json")
    with pytest.raises(DatasheetError, match=f"{name}: not JSON"):
        datasheet.load(copy)


def first_point(view):
    return view["cells"]["case_ebufn_2"][0]


GARBLED = [
    ("summary.json", lambda d: d.pop("written"), "summary.json: no written"),
    ("summary.json", lambda d: d["disable"]["convention"].pop("describe"),
     "summary.json disable convention: no describe"),
    ("summary.json", lambda d: d["liberty_notes"].pop(), "summary.json liberty_notes: no internal_power note"),
    ("summary.json", lambda d: d["disable"]["unseen"]["per_cell"].pop("case_einvn_2"),
     "summary.json disable unseen per_cell: no case_einvn_2"),
    ("summary.json", lambda d: d["disable"]["kit_median"]["per_cell"].__setitem__("case_ebufn_2", "55.9"),
     "summary.json disable kit_median per_cell case_ebufn_2: '55.9' is not a number"),
    ("summary.json", lambda d: d["disable"].pop("resistances_ohm"), "summary disable: no resistances_ohm"),
    ("summary.json", lambda d: d["disable"]["resistances_ohm"].pop("case_einvn_2"),
     "summary disable resistances_ohm: no case_einvn_2"),
    ("summary.json", lambda d: d["disable"]["resistances_ohm"].__setitem__("case_ebufn_2", 0.0),
     "summary disable resistances_ohm case_ebufn_2: 0.0 is not above 0"),
    ("summary.json", lambda d: d["disable"].pop("current_margin"), "summary disable: no current_margin"),
    ("summary.json", lambda d: d["disable"].pop("minimum_current_ratio"), "summary disable: no minimum_current_ratio"),
    ("disable_direct.json", lambda d: d.pop("case_einvn_2"), "disable_direct.json: no case_einvn_2"),
    ("disable_direct.json", lambda d: d.__setitem__("case_einvn_2", d["case_einvn_2"][1::2]),
     "disable_direct.json case_einvn_2: no fall point"),
    ("disable_direct.json", lambda d: d["case_ebufn_2"][2].__setitem__("pre_edge_ratio", []),
     r"disable_direct.json case_ebufn_2\[2\] pre_edge_ratio: not a non-empty list"),
    ("disable_direct.json", lambda d: d["case_ebufn_2"][3]["pre_edge_ratio"].__setitem__(1, "19.5"),
     r"disable_direct.json case_ebufn_2\[3\] pre_edge_ratio: '19.5' is not a number"),
    ("disable_direct.json", lambda d: d["case_ebufn_2"][0].__setitem__("edge", "up"),
     r"disable_direct.json case_ebufn_2\[0\] edge: 'up' is not rise or fall"),
    ("summary.json", lambda d: d["tristate"].remove("case_einvn_2"),
     "records/case_einvn_2.json three_state: 'TE_B', but the summary's tristate list does not hold"),
    ("records/case_ebufn_2.json", lambda d: d["arcs"][1]["rise"]["delay_ns"][0].__setitem__(1, "0.1"),
     r"records/case_ebufn_2.json arcs\[1\] rise delay_ns\[0\]\[1\]: '0.1' is not a number"),
    ("records/case_ebufn_2.json", lambda d: d["arcs"][0]["fall"]["transition_ns"].pop(),
     r"records/case_ebufn_2.json arcs\[0\] fall transition_ns: not 5 rows"),
    ("records/case_ebufn_2.json", lambda d: d["arcs"][0]["rise"]["loads_pf"].reverse(),
     r"records/case_ebufn_2.json arcs\[0\] rise loads_pf: not strictly increasing"),
    ("records/case_einvn_2.json", lambda d: d["pins"]["Z"].pop("rise_capacitance_pf"),
     "records/case_einvn_2.json pins Z: no rise_capacitance_pf"),
    ("records/case_mux2_1.json", lambda d: d["leakage"]["states"][2].__setitem__("value", None),
     r"records/case_mux2_1.json leakage states\[2\] value: None is not a number"),
    ("records/case_mux2_1.json", lambda d: d["arcs"][1].pop("energy"),
     r"records/case_mux2_1.json arcs\[1\]: no energy"),
    ("records/case_mux2_1.json", lambda d: d.__setitem__("cell", "nokit"),
     "records/case_mux2_1.json cell: 'nokit', expected case_mux2_1"),
    ("capacitance.json", lambda d: d["z_check"]["rows"][3].__setitem__("difference_ff", "x"),
     "capacitance.json z_check difference_ff: 'x' is not a number"),
    ("capacitance.json", lambda d: d["z_check"].pop("passed"), "capacitance.json z_check: no passed"),
    ("power.json", lambda d: d["energy"]["rows"][1].pop("share"), r"power.json energy rows\[1\]: no share"),
    ("power.json", lambda d: d["leakage"].pop("bound_pct"), "power.json leakage: no bound_pct"),
    ("second_view.json", lambda d: d["cells"].pop("case_einvn_2"), "second_view.json cells: no case_einvn_2"),
    ("second_view.json", lambda d: d["cells"].__setitem__("nokit", []),
     "second_view.json cells: nokit is not a written tri-state cell"),
    ("second_view.json", lambda d: d["cells"]["case_ebufn_2"].pop(5),
     "second_view.json cells case_ebufn_2: 23 of the 24 disable points"),
    ("second_view.json", lambda d: d["cells"]["case_ebufn_2"].append(dict(first_point(d))), "is given twice"),
    ("second_view.json", lambda d: first_point(d).__setitem__("gap_ns", first_point(d)["gap_ns"] + 1e-5),
     r"second_view.json cells case_ebufn_2\[0\] gap_ns: .* is not moment_ns - liberty_ns"),
    ("second_view.json", lambda d: first_point(d).update(liberty_ns=first_point(d)["liberty_ns"] + 1e-5,
                                                         moment_ns=first_point(d)["moment_ns"] + 1e-5),
     r"second_view.json cells case_ebufn_2\[0\] liberty_ns: .* is not the disable table's"),
    ("second_view.json", lambda d: first_point(d).__setitem__("load_pf", 0.02),
     r"second_view.json cells case_ebufn_2\[0\] load_pf: the disable table's loads_pf: no grid point at 0.02"),
    ("second_view.json", lambda d: first_point(d).__setitem__("edge", "up"),
     r"second_view.json cells case_ebufn_2\[0\] edge: 'up' is not rise or fall"),
    ("second_view.json", lambda d: first_point(d).pop("transistor"),
     r"second_view.json cells case_ebufn_2\[0\]: no transistor"),
    ("second_view.json", lambda d: d["check"][1].__setitem__("passed", False),
     r"second_view.json check\[1\] passed: False for -0.600 ps against 1 ps"),
    ("second_view.json", lambda d: d["check"][0].__setitem__("difference_ps", 3.0),
     r"second_view.json check\[0\] difference_ps: 3.0 is not the difference"),
    ("second_view.json", lambda d: d["check"][0].pop("dense_moment_ns"), r"second_view.json check\[0\]: no dense"),
    ("second_view.json", lambda d: d.__setitem__("check", []), "second_view.json check: not a non-empty list"),
    ("second_view.json", lambda d: d.__setitem__("convention", "current-50pct"),
     "second_view.json convention: 'current-50pct' is not the summary's convention output-10pct-fixed-load"),
    ("second_view.json", lambda d: d.__setitem__("corner", "nokit"), "second_view.json corner: 'nokit', expected tt"),
    ("n_stack.json", lambda d: d.pop("runs"), "n_stack.json: no runs"),
    ("n_stack.json", lambda d: d["rows"][4]["n_stack"].__setitem__("delay_ns", "0.2"),
     r"n_stack.json rows\[4\] n_stack delay_ns: '0.2' is not a number"),
    ("n_stack.json", lambda d: d.__setitem__("rows", d["rows"][:3]),
     "n_stack.json: rows of case_ebufn_2; the written tri-state cells are case_ebufn_2, case_einvn_2"),
    ("n_stack.json", lambda d: d["rows"][0]["written"].__setitem__("transition_ns", 0.021),
     r"n_stack.json rows\[0\] transition: the rule run's 0.02 ns does not repeat the written 0.021 ns"),
]


@pytest.mark.parametrize("name, edit, message", GARBLED,
                         ids=[f"{name} {message[:48]}" for name, _, message in GARBLED])
def test_a_missing_or_garbled_key_fails_naming_the_file_and_the_key(copy, name, edit, message):
    change(copy, name, edit)
    with pytest.raises(DatasheetError, match=message):
        datasheet.load(copy)


def test_the_check_of_the_second_view_may_be_one_entry_or_rows(copy):
    change(copy, "second_view.json", lambda d: d.__setitem__("check", d["check"][0]))
    assert datasheet.load(copy).checks[-1].worst == "+0.300 ps"

    def rows(view):
        entries = [dict(entry, check_moment_ns=entry.pop("dense_moment_ns")) for entry in [view["check"]]]
        view["check"] = {"bound_ps": 1.0, "passed": True, "rows": entries}
        view["step"] = {"name": "trap-lte-50ps", "options": "method=trap", "max_step_ps": 50.0}
    change(copy, "second_view.json", rows)
    data = datasheet.load(copy)
    assert data.checks[-1].worst == "+0.300 ps" and data.second_step == "trap-lte-50ps"

    change(copy, "second_view.json", lambda d: d["check"].__setitem__("passed", False))
    with pytest.raises(DatasheetError, match="second_view.json check passed: False disagrees with its rows"):
        datasheet.load(copy)


# stated points

def test_the_stated_points_are_the_least_lower_middle_and_greatest_shared_points(data):
    # ebufn tables share slews 0.02, 0.1, 0.5, 1.2 ns and loads 0.002, 0.03, 0.3 pF; the mux shares exactly
    # three slews and three loads
    cells = {cell.name: cell for cell in data.cells}
    assert cells["case_ebufn_2"].slews == (0.02, 0.1, 1.2) and cells["case_ebufn_2"].loads == (0.002, 0.03)
    assert cells["case_mux2_1"].slews == (0.02, 0.1, 0.5) and cells["case_mux2_1"].loads == (0.001, 0.01)


def drop_load(record, arc, edge, index):
    grid = record["arcs"][arc][edge]
    for row in grid["delay_ns"] + grid["transition_ns"]:
        row.pop(index)
    grid["loads_pf"].pop(index)


@pytest.mark.parametrize("edit, message", [
    (lambda d: [d["arcs"][0]["rise"][key].pop(1) for key in ("slews_ns", "delay_ns", "transition_ns")],
     "the tables share 2 input slews and 3 loads; the datasheet needs 3 of each"),
    (lambda d: drop_load(d, 1, "fall", 1), "the tables share 3 input slews and 2 loads"),
], ids=["2 slews", "2 loads"])
def test_tables_sharing_one_point_too_few_fail(copy, edit, message):
    # the mux tables share exactly 3 slews and 3 loads, which the test above reads
    change(copy, "records/case_mux2_1.json", edit)
    with pytest.raises(DatasheetError, match=message):
        datasheet.load(copy)


def test_an_energy_table_without_the_middle_point_fails(copy):
    change(copy, "records/case_ebufn_2.json", lambda d: d["arcs"][0]["energy"]["fall"]["slews_ns"].__setitem__(1, 0.11))
    with pytest.raises(DatasheetError, match=r"arcs\[0\] energy fall energy_pj slews_ns: no grid point at 0.1"):
        datasheet.load(copy)


# figures against the records, by hand

def test_an_arcs_row_equals_the_record_at_its_stated_point(text):
    # A to Z of case_ebufn_2 at 1.2 ns and 0.03 pF: rise delay 0.041 + 0.3 x 1.2 + 2.1 x 0.03 + 0.7 x 1.2 x 0.03
    # = 0.4892 ns; rise slew 0.0205 + 0.06 + 0.099 + 0.0144 = 0.1939 ns; fall 0.5002 and 0.1994 ns
    record = json_of(CASE / "records/case_ebufn_2.json")["arcs"][0]
    rise, fall = record["rise"], record["fall"]
    assert (rise["slews_ns"][4], rise["loads_pf"][2]) == (fall["slews_ns"][4], fall["loads_pf"][1]) == (1.2, 0.03)
    expected = [f"{1e3 * value:.1f}" for value in (rise["delay_ns"][4][2], rise["transition_ns"][4][2],
                                                    fall["delay_ns"][4][1], fall["transition_ns"][4][1])]
    assert expected == ["489.2", "193.9", "500.2", "199.4"]

    rows = rows_of(section(text, "case_ebufn_2"), "### Arcs")
    assert rows[0] == ["arc", "timing type", "sense", "when", "slew ps", "load fF", "rise delay ps", "rise slew ps",
                       "fall delay ps", "fall slew ps"]
    assert ["A to Z", "combinational", "positive_unate", "-", "1200", "30"] + expected in rows
    assert len(rows) == 1 + 3 * 3 * 2
    assert {(row[4], row[5]) for row in rows[1:]} == {(s, l) for s in ("20", "100", "1200") for l in ("2", "30")}


def test_a_when_arc_keeps_its_state_and_its_own_table(text):
    # S to X when A0&!A1 at 0.5 ns and 0.01 pF: fall delay 0.038 + 0.15 + 0.021 + 0.0035 = 0.2125 ns
    rows = rows_of(section(text, "case_mux2_1"), "### Arcs")
    assert ["S to X", "combinational", "negative_unate", "A0&!A1", "500", "10",
            "207.5", "76.5", "212.5", "79.0"] in rows


def test_pins_leakage_and_energy_are_the_record_figures(text):
    part = section(text, "case_ebufn_2")
    assert ["Z", "output", "5.238", "4.712", "5.765", "driver off (TE_B true)"] in rows_of(part, "### Pins")
    assert ["A&TE_B", "330.75"] in rows_of(part, "### Leakage")
    assert ["mean (cell_leakage_power)", "236.88"] in rows_of(part, "### Leakage")

    # A to Z rise energy at 0.1 ns and 0.03 pF: 0.0051228 + 0.0002 + 0.0003 + 0.000009 = 0.0056318 pJ
    record = json_of(CASE / "records/case_ebufn_2.json")["arcs"][0]["energy"]["rise"]
    assert (record["slews_ns"][2], record["loads_pf"][2]) == (0.1, 0.03)
    assert f"{1e3 * record['energy_pj'][2][2]:.3f}" == "5.632"
    energy = rows_of(part, "### Internal energy")
    assert energy[1][:4] == ["A to Z", "combinational", "-", "5.632"]
    assert energy[3] == ["TE_B to Z", "three_state_disable", "-", "-", "-"]
    assert ["X", "output", "-", "-", "-", "-"] in rows_of(section(text, "case_mux2_1"), "### Pins")


# second view

def test_histogram_counts_equal_the_disable_points_per_cell_and_overall(data):
    records = {name: json_of(CASE / f"records/{name}.json") for name in DRIVERS}
    points = {name: sum(len(arc[edge]["slews_ns"]) * len(arc[edge]["loads_pf"]) for arc in record["arcs"]
                        if arc["timing_type"] == "three_state_disable" for edge in ("rise", "fall"))
              for name, record in records.items()}
    assert points == {"case_ebufn_2": 24, "case_einvn_2": 24}

    gaps = {cell.name: datasheet.gaps_ps(cell.gaps) for cell in data.cells if cell.three_state}
    everything = [value for values in gaps.values() for value in values]
    edges = datasheet.bins(everything)
    for name, values in gaps.items():
        assert int(datasheet.histogram(values, edges).sum()) == points[name]
    counts = datasheet.histogram(everything, edges)
    assert int(counts.sum()) == sum(points.values()) == 48

    # 20 bins of 1.1 ps from -3 to 19 ps: -3 and -2 in the first, 18 and 19 in the last
    assert edges[0] == pytest.approx(-3.0) and edges[-1] == pytest.approx(19.0) and len(edges) == 21
    assert counts[0] == 2 and counts[-1] == 2


def test_a_value_outside_the_bins_fails():
    with pytest.raises(DatasheetError, match="1 of 3 gaps lie outside the bins"):
        datasheet.histogram([1.0, 2.0, 3.5], np.array([1.0, 2.0, 3.0]))


def test_equal_gaps_fill_one_bin():
    edges = datasheet.bins([4.0, 4.0, 4.0])
    assert list(edges) == [3.5, 4.5] and list(datasheet.histogram([4.0, 4.0, 4.0], edges)) == [3]


def test_median_and_spread_by_hand(text):
    # case_ebufn_2: 5..16 and 8..19 ps, the 12th and 13th of 24 are 12; case_einvn_2: -3..8 and 0..11, both 4;
    # over all 48, the 24th and 25th are 8
    part = section(text, "case_ebufn_2")
    assert rows_of(part, "### Disable time")[1:] == [
        ["rise", "12", "+10.50", "+5.00", "+16.00", "11.00", "XN1"],
        ["fall", "12", "+13.50", "+8.00", "+19.00", "11.00", "XP1"],
        ["both", "24", "+12.00", "+5.00", "+19.00", "14.00", "XN1, XP1"]]
    assert rows_of(text, "## Second view of disable time")[1:] == [
        ["case_ebufn_2", "24", "+12.00", "+5.00", "+19.00", "14.00"],
        ["case_einvn_2", "24", "+4.00", "-3.00", "+11.00", "14.00"],
        ["all cells", "48", "+8.00", "-3.00", "+19.00", "22.00"]]


@pytest.mark.parametrize("values", [[3.0, -1.0, 2.0, 10.0], [10.0, 2.0, -1.0, 3.0]], ids=["one order", "other order"])
def test_statistics_in_both_orders(values):
    assert datasheet.statistics(values) == {"points": 4, "median": 2.5, "least": -1.0, "greatest": 10.0,
                                            "spread": 11.0}


# errors of our checks

@pytest.mark.parametrize("order", [1, -1], ids=["one order", "other order"])
def test_each_check_takes_its_worst_row_in_either_order(order):
    z = datasheet.z_check({"z_check": {"bound_ff": 1.5, "passed": True, "rows": [
        {"cell": "case_ebufn_2", "a_level": "0", "edge": "rise", "difference_ff": 0.2, "written": True},
        {"cell": "case_einvn_2", "a_level": "1", "edge": "fall", "difference_ff": -0.7, "written": True},
        {"cell": "case_einvn_2", "a_level": "0", "edge": "fall", "difference_ff": -2.9, "written": False}][::order]}})
    assert (z.worst, z.at) == ("-0.700 fF", "case_einvn_2 A=1 fall")

    worst = {"edge": "rise", "figure": "delay", "slew_ns": 0.05, "load_pf": 0.007}
    unseen = datasheet.unseen_check({"bound_pct": 5.0, "bound_ps": 2.0, "passed": True, "per_cell": dict([
        ("case_ebufn_2", dict(worst, cell="case_ebufn_2", error_ps=-3.0, error_pct=-1.0, allowed_ps=4.0)),
        ("case_einvn_2", dict(worst, cell="case_einvn_2", error_ps=1.8, error_pct=4.5, allowed_ps=2.0))][::order])})
    assert unseen.at.startswith("case_einvn_2") and unseen.worst.startswith("+1.80 ps")

    power = {"energy": {"bound": 0.05, "passed": True, "rows": [
        {"cell": "case_ebufn_2", "related_pin": "A", "when": "", "edge": "rise", "share": 0.01, "passed": True},
        {"cell": "case_mux2_1", "related_pin": "S", "when": "A0&!A1", "edge": "fall", "share": -0.03,
         "passed": True}][::order]},
             "leakage": {"bound_pct": 0.001, "rows": [
                 {"cell": "case_ebufn_2", "when": "A&TE_B", "error_pct": 0.0002, "passed": True},
                 {"cell": "case_mux2_1", "when": "", "error_pct": 0.0007, "passed": True}][::order]}}
    assert datasheet.energy_check(power).at == "case_mux2_1 S when A0&!A1 fall"
    leakage = datasheet.leakage_check(power)
    assert (leakage.worst, leakage.at) == ("0.0007%", "case_mux2_1 cell_leakage_power")


@pytest.mark.parametrize("order", [1, -1], ids=["one order", "other order"])
def test_the_second_view_check_takes_its_worst_entry_in_either_order(copy, order):
    change(copy, "second_view.json", lambda d: d.__setitem__("check", d["check"][::order]))
    check = datasheet.load(copy).checks[-1]
    assert (check.worst, check.at) == ("-0.600 ps", "case_einvn_2 fall, slew 500 ps, load 300 fF")


def test_the_checks_table_names_each_worst_case_and_its_run(text):
    rows = rows_of(text, "## Errors of our checks")
    assert rows[1:] == [
        ["Z capacitance", "-0.450 fF", "case_ebufn_2 A=1 fall", "1.5 fF", "passes"],
        ["disable arcs, unseen points", "+0.92 ps (+2.38%) of 2.00 ps allowed",
         "case_einvn_2 fall transition, slew 2200 ps, load 500 fF", "5% or 2 ps", "passes"],
        ["disable arcs, kit", "20.6% median", "96 entries", "25%", "passes"],
        ["leakage", "0.00042%", "case_mux2_1 cell_leakage_power", "0.001%", "passes"],
        ["internal energy", "-0.0123", "case_mux2_1 S when A0&!A1 fall", "0.05", "passes"],
        ["second view crossing", "-0.600 ps", "case_einvn_2 fall, slew 500 ps, load 300 fF", "1 ps", "passes"]]
    assert "The library run is the run of a test build, corners tt." in text
    assert "The second-view run is the second-view run of a test." in text


def test_a_missed_check_is_written_as_a_miss(copy):
    change(copy, "capacitance.json", lambda d: d["z_check"].__setitem__("passed", False))
    rows = rows_of(datasheet.render(datasheet.load(copy)), "## Errors of our checks")
    assert rows[1][-1] == "MISSES"


# pull resistor of the disable bench

def test_the_pull_resistor_section_states_the_rule_and_each_cells_resistor(text):
    # case_ebufn_2: 34821.43 ohm, least rise ratio 29.43, least fall 19.03; case_einvn_2: 52703.3 ohm, 19.63, 12.66
    part = text[text.index("## Pull resistor of the disable bench"):text.index("\n## case_ebufn_2\n")]
    assert ("Z carries its load and one resistor to the rail opposite its driven level, of VDD / (20 x I), where I is "
            "the larger threshold current (W/L x 1e-7 A) over the transistors of the two output stacks and 20 is the "
            "current margin 2 times the least ratio of 10") in part
    assert rows_of(part, "## Pull resistor of the disable bench") == [
        ["cell", "pull resistor kohm", "n stack ratio", "p stack ratio"],
        ["case_ebufn_2", "34.821", "29.4", "19.0"],
        ["case_einvn_2", "52.703", "19.6", "12.7"]]
    # tests/cases/datasheet/n_stack.json: delays +33.3% (case_ebufn_2 0.075 to 0.1 ns) to +5.0% (case_einvn_2 0.4 to
    # 0.42 ns), transitions +15% (case_einvn_2 0.1 to 0.115 ns) to +60% (case_einvn_2 0.025 to 0.04 ns)
    assert ("it moved the rising disable delays by +5.0 to +33.3% and their transitions by +15.0 to +60.0%" in part
            and "the 4 ngspice runs of the n-stack study, `n_stack.json`, in the run of a test, step cheap." in part)
    assert ("The bench's pull resistor is 52.703 kohm; before the edge the n stack carried at least 19.6 times its "
            "threshold current and the p stack at least 12.7 times.") in section(text, "case_einvn_2")


# the document

def test_the_markdown_holds_every_written_cell(text):
    written = json_of(CASE / "summary.json")["written"]
    assert [line[3:] for line in text.splitlines() if line.startswith("## case_")] == written
    assert [row[0] for row in rows_of(text, "## Cells")[1:]] == written
    assert "(A0&!S)\\|(A1&S)" in text
    assert rows_of(text, "## Cells left out")[1][0] == "case_nand2_1"
    assert "\n## case_nand2_1\n" not in text


def test_the_design_paragraph_comes_first_and_states_the_header_thresholds(data):
    text = datasheet.render(data, header_module.read(KIT_LIBERTY))
    assert text.index("## Design") < text.index("## Cells")
    assert "Delays run from the input's 50% point to the output's 50% point, and slews are the 20-80% times" in text
    assert "the delay runs from the enable pin's 50% point until the output has moved 10% of VDD" in text


def test_write_gives_the_markdown_the_pdf_and_every_plot(written, data):
    folder, paths = written
    names = {path.name for path in paths}
    arcs = sum(len(cell.arcs) for cell in data.cells)
    assert len([name for name in names if name.endswith(".png")]) == arcs + len(DRIVERS) + 1
    assert {"datasheet.md", "datasheet.pdf", "second_view.png", "case_ebufn_2.gaps.png",
            "case_mux2_1.S.combinational.A0_nA1.png"} <= names
    text = (folder / "datasheet.md").read_text()
    shown = [line[line.index("](") + 2:-1] for line in text.splitlines() if line.startswith("![")]
    assert sorted(shown) == sorted(name for name in names if name.endswith(".png"))
    assert all((folder / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for name in shown)

    pdf = (folder / "datasheet.pdf").read_bytes()
    assert pdf[:5] == b"%PDF-" and b"CreationDate" not in pdf and b"ModDate" not in pdf
    text_pages = sum(math.ceil(len(datasheet.page_lines(part.lines)) / plots.LINES_PER_PAGE)
                     for part in datasheet.sections(data, None, None))
    assert pdf.count(b"/Type /Page ") == text_pages + arcs + len(DRIVERS) + 1


def test_a_plot_repeats_byte_for_byte(data):
    cell = data.cells[0]
    images = []
    for _ in range(2):
        buffer = io.BytesIO()
        datasheet.arc_figure(cell, cell.arcs[0]).savefig(buffer, format="png", dpi=datasheet.DPI)
        images.append(buffer.getvalue())
    assert images[0] == images[1]


def test_the_doc_copy_names_the_plots_and_holds_none(data, tmp_path):
    paths = datasheet.write(tmp_path, data, plots_in="build/datasheet")
    assert paths == [tmp_path / "datasheet.md"] and sorted(tmp_path.iterdir()) == paths
    text = paths[0].read_text()
    assert "![" not in text
    assert "they are in `build/datasheet/datasheet.pdf`" in text
    assert "Plots: `case_ebufn_2.gaps.png`, in `build/datasheet`." in text


def test_one_run_for_both_is_named_once(copy):
    change(copy, "second_view.json", lambda d: d.__setitem__("run", "run of a test build, corners tt"))
    text = datasheet.render(datasheet.load(copy))
    assert "The library run and the second-view run are both the run of a test build, corners tt." in text
