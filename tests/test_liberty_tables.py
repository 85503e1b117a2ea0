"""The table reader on the kit's shipped Liberty, on tests/cases/disable/small.lib and on a library that we write."""

import json
import re
import os
from pathlib import Path

import pytest

from ubet import kit
from ubet.timing import header as header_module
from ubet.timing import liberty_tables
from ubet.timing.liberty_tables import LibertyTablesError
from ubet.views import liberty

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "disable" / "small.lib"
RECORDS = ROOT / "tests" / "cases" / "liberty"
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = Path(os.path.expandvars(
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
RUN = "test run: records from tests/cases/liberty, no simulator"

# Half a unit of the writer's last printed digit.
TIME_TOLERANCE = 0.5 * 10.0 ** -liberty.TIME_DECIMALS * (1.0 + 1e-9)
CAPACITANCE_TOLERANCE = 0.5 * 10.0 ** -liberty.CAPACITANCE_DECIMALS * (1.0 + 1e-9)


# the kit's shipped Liberty

@pytest.fixture(scope="module")
def shipped():
    buffers = liberty_tables.read(SHIPPED, [f"sg13g2_ebufn_{drive}" for drive in (2, 4, 8)], "three_state_disable")
    inverters = liberty_tables.read(SHIPPED, [f"sg13g2_einvn_{drive}" for drive in (2, 4, 8)],
                                    "three_state_disable_rise")
    return {**buffers, **inverters}


def test_shipped_ebufn_2_disable_cell_rise(shipped):
    rise = shipped["sg13g2_ebufn_2"]["rise"]
    assert rise["slews_ns"][0] == 0.0186
    assert len(rise["slews_ns"]) == 7 and len(rise["loads_pf"]) == 7
    assert len(rise["delay_ns"]) == 7 and all(len(row) == 7 for row in rise["delay_ns"])
    assert len(rise["transition_ns"]) == 7 and all(len(row) == 7 for row in rise["transition_ns"])


def test_shipped_disable_groups_of_all_six_cells(shipped):
    for cell, group in shipped.items():
        edges = ["rise", "fall"] if "ebufn" in cell else ["rise"]
        assert (group["related_pin"], group["timing_sense"]) == ("TE_B", "positive_unate"), cell
        assert [key for key in ("rise", "fall") if key in group] == edges, cell
        for edge in edges:
            assert group[edge]["slews_ns"][0] == 0.0186 and group[edge]["slews_ns"][-1] == 2.5074, cell


def test_shipped_einvn_cells_have_no_two_edge_disable_group():
    with pytest.raises(LibertyTablesError, match="sg13g2_einvn_2 pin Z: 0 timing groups of three_state_disable,"):
        liberty_tables.read(SHIPPED, ["sg13g2_einvn_2"], "three_state_disable")


def test_a_wrong_cell_name_fails_on_the_shipped_file():
    with pytest.raises(LibertyTablesError, match=f"{SHIPPED}: 0 cell groups named 'nokit'"):
        liberty_tables.read(SHIPPED, ["sg13g2_ebufn_2", "nokit"], "three_state_disable")


# small.lib: hand values

def test_small_library_reads_the_hand_values():
    group = liberty_tables.read(SMALL, ["case_buffer"], "three_state_disable")["case_buffer"]
    assert (group["related_pin"], group["timing_sense"]) == ("TE_B", "positive_unate")
    assert group["rise"] == {"slews_ns": [0.1, 0.3, 0.7], "loads_pf": [0.01, 0.05, 0.2],
                             "delay_ns": [[0.05, 0.06, 0.08], [0.07, 0.085, 0.11], [0.1, 0.12, 0.16]],
                             "transition_ns": [[0.02, 0.03, 0.055], [0.025, 0.036, 0.062], [0.031, 0.043, 0.071]]}
    assert group["fall"]["delay_ns"] == [[0.04, 0.052, 0.075], [0.061, 0.074, 0.101], [0.09, 0.108, 0.149]]
    assert group["fall"]["transition_ns"] == [[0.018, 0.027, 0.05], [0.022, 0.033, 0.058], [0.029, 0.04, 0.066]]


def test_a_table_without_its_own_index_takes_its_templates():
    group = liberty_tables.read(SMALL, ["case_buffer"], "three_state_disable")["case_buffer"]
    # rise_transition has neither index, cell_fall and fall_transition only their own index_2
    assert (group["rise"]["slews_ns"], group["rise"]["loads_pf"]) == ([0.1, 0.3, 0.7], [0.01, 0.05, 0.2])
    assert (group["fall"]["slews_ns"], group["fall"]["loads_pf"]) == ([0.1, 0.3, 0.7], [0.02, 0.06, 0.25])


def test_a_group_of_one_edge_gives_that_edge_only():
    group = liberty_tables.read(SMALL, ["case_inverter"], "three_state_disable_rise")["case_inverter"]
    assert sorted(group) == ["related_pin", "rise", "timing_sense"]
    assert group["rise"]["delay_ns"] == [[0.051, 0.052], [0.093, 0.094]]
    assert group["rise"]["transition_ns"] == [[0.061, 0.062], [0.103, 0.104]]


def test_several_cells_and_another_timing_type():
    groups = liberty_tables.read(SMALL, ["case_buffer"], "combinational")
    assert groups["case_buffer"]["related_pin"] == "A"
    assert groups["case_buffer"]["fall"]["transition_ns"] == [[0.41, 0.42], [0.43, 0.44]]


# small.lib: missing and garbled input

ONE_EDGE_FALL = '''timing_type : three_state_disable_rise;
        cell_fall (case_2x2) {
          index_1 ("0.2, 0.6");
          index_2 ("0.03, 0.3");
          values ("0.051, 0.052", "0.093, 0.094");
        }'''


@pytest.mark.parametrize("old, new, cell, timing_type, message", [
    ('"0.070, 0.085, 0.110"', '"0.070, 0.08x5, 0.110"', "case_buffer", "three_state_disable",
     "case_buffer pin Z three_state_disable cell_rise \\(case_3x3\\) values row 1: '0.08x5' is not a number"),
    ('"0.070, 0.085, 0.110"', '"0.070, nan, 0.110"', "case_buffer", "three_state_disable",
     "cell_rise \\(case_3x3\\) values row 1: 'nan' is not a finite number"),
    ('"0.070, 0.085, 0.110"', '"0.070, 0.085"', "case_buffer", "three_state_disable",
     "cell_rise \\(case_3x3\\): values row 1 has 2 values, index_2 has 3"),
    ('"0.070, 0.085, 0.110", \\\n            "0.100, 0.120, 0.160"', '"0.070, 0.085, 0.110"', "case_buffer",
     "three_state_disable", "cell_rise \\(case_3x3\\): 2 rows of values, index_1 has 3"),
    ("cell_fall (case_3x3)", "other_table (case_3x3)", "case_buffer", "three_state_disable",
     "case_buffer pin Z three_state_disable: 0 cell_fall tables, expected 1"),
    ("rise_transition (case_3x3) {\n          values", "rise_transition (case_3x3) {\n          other_values",
     "case_buffer", "three_state_disable", "rise_transition \\(case_3x3\\): no values"),
    ("rise_transition (case_3x3)", "rise_transition (case_2x2)", "case_buffer", "three_state_disable",
     "rise_transition \\(case_2x2\\): no index_1 in the table or its template"),
    ("lu_table_template (case_3x3)", "lu_table_template (case_4x4)", "case_buffer", "three_state_disable",
     "cell_rise \\(case_3x3\\): no lu_table_template case_3x3"),
    ('          index_1 ("0.1, 0.3, 0.7");', '          index_1 ("0.1, 0.7, 0.3");', "case_buffer",
     "three_state_disable", "cell_rise \\(case_3x3\\): index_1 \\[0.1, 0.7, 0.3\\] is not at least 2 positive"),
    ('          index_2 ("0.02, 0.06, 0.25");\n          values ( \\\n            "0.018',
     '          index_2 ("0.02, 0.07, 0.25");\n          values ( \\\n            "0.018', "case_buffer",
     "three_state_disable", "three_state_disable: fall_transition is not indexed as cell_fall"),
    ("timing_type : combinational;", "timing_type : three_state_disable;", "case_buffer", "three_state_disable",
     "case_buffer pin Z: 2 timing groups of three_state_disable, expected 1"),
    ("timing_type : three_state_disable_rise;", ONE_EDGE_FALL, "case_inverter", "three_state_disable_rise",
     "case_inverter pin Z three_state_disable_rise: a group of three_state_disable_rise holds fall tables"),
    ("direction : output;", "direction : input;", "case_buffer", "three_state_disable",
     "case_buffer: 0 output pins, expected 1"),
    ("direction : input;", "direction : output;", "case_buffer", "three_state_disable",
     "case_buffer: 2 output pins, expected 1"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "case_buffer", "three_state_disable",
     "time_unit is '1ps', the tables are read in 1ns"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "case_buffer", "three_state_disable",
     "capacitive_load_unit is .* the tables are read in \\(1,pf\\)"),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;", "case_buffer",
     "three_state_disable", "cell_rise \\(case_3x3\\): template variables are total_output_net_capacitance"),
    ('related_pin : "TE_B";\n        timing_sense : positive_unate;\n        timing_type : three_state_disable;',
     'timing_sense : positive_unate;\n        timing_type : three_state_disable;', "case_buffer",
     "three_state_disable", "three_state_disable: related_pin None is missing"),
    ("\n}\n", "\n", "case_buffer", "three_state_disable", "liberty-parser could not read the file"),
], ids=["garbled-number", "nan", "short-row", "missing-row", "no-table", "no-values", "template-without-index",
        "no-template", "index-descending", "transition-index", "two-groups", "one-edge-with-fall", "no-output",
        "two-outputs", "time-unit", "load-unit", "variables-swapped", "no-related-pin", "syntax"])
def test_garbled_small_library_fails_naming_file_cell_and_table(tmp_path, old, new, cell, timing_type, message):
    text = SMALL.read_text()
    assert text.count(old) >= 1
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyTablesError, match=message) as raised:
        liberty_tables.read(path, [cell], timing_type)
    assert str(raised.value).startswith(f"{path}: ")


@pytest.mark.parametrize("cells, timing_type, message", [
    (["nokit"], "three_state_disable", "0 cell groups named 'nokit'"),
    (["case_inverter"], "three_state_disable", "case_inverter pin Z: 0 timing groups of three_state_disable"),
    (["case_buffer"], "three_state_enable", "case_buffer pin Z: 0 timing groups of three_state_enable"),
    ([], "three_state_disable", "is not a non-empty list of names"),
    ("case_buffer", "three_state_disable", "is not a non-empty list of names"),
    (["case_buffer"], "", "timing_type '' is not a name"),
], ids=["no-cell", "no-group", "no-enable", "no-cells", "text-cells", "no-type"])
def test_missing_cell_or_group_fails(cells, timing_type, message):
    with pytest.raises(LibertyTablesError, match=message):
        liberty_tables.read(SMALL, cells, timing_type)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyTablesError, match=f"{tmp_path / 'nokit.lib'}: Liberty file missing"):
        liberty_tables.read(tmp_path / "nokit.lib", ["case_buffer"], "three_state_disable")


# a library written by ubet.views.liberty

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    header = header_module.read(SHIPPED)
    corner = kit.load_corners(TIMING_TOML, ["tt"])[0]
    records = [json.loads((RECORDS / f"{name}.json").read_text()) for name in ("case_ebufn_2", "case_einvn_2")]
    path = tmp_path_factory.mktemp("written") / "ubet_tt.lib"
    liberty.write(path, header, corner, records, RUN)
    return path, {record["cell"]: record for record in records}


def test_written_library_reads_back_the_record_numbers(written):
    path, records = written
    compared = 0
    for cell, record in records.items():
        for arc in record["arcs"]:
            group = liberty_tables.read(path, [cell], arc["timing_type"])[cell]
            assert (group["related_pin"], group["timing_sense"]) == (arc["related_pin"], arc["timing_sense"])
            for edge in ("rise", "fall"):
                table, read_back = arc[edge], group[edge]
                assert read_back["slews_ns"] == pytest.approx(table["slews_ns"], abs=TIME_TOLERANCE)
                assert read_back["loads_pf"] == pytest.approx(table["loads_pf"], abs=CAPACITANCE_TOLERANCE)
                for key in ("delay_ns", "transition_ns"):
                    assert len(read_back[key]) == len(table[key])
                    for row, expected in zip(read_back[key], table[key]):
                        assert row == pytest.approx(expected, abs=TIME_TOLERANCE)
                compared += 1
    assert compared == 10


def test_written_library_without_a_disable_arc_fails(written):
    path, _ = written
    with pytest.raises(LibertyTablesError, match="case_ebufn_2 pin Z: 0 timing groups of three_state_disable"):
        liberty_tables.read(path, ["case_ebufn_2", "case_einvn_2"], "three_state_disable")


# leakage and internal power of a library that we write

@pytest.fixture()
def written_power(tmp_path):
    records = [json.loads((RECORDS / f"{name}.json").read_text()) for name in ("case_ebufn_2", "case_einvn_2")]
    corner = kit.load_corners(TIMING_TOML, ["tt"])[0]
    text = liberty.render(header_module.read(SHIPPED), corner, records, RUN)
    path = tmp_path / "written.lib"
    path.write_text(text)
    return path, records


def test_leakage_reads_back_every_state_and_the_mean(written_power):
    path, records = written_power
    found = liberty_tables.read_leakage(path, ["case_ebufn_2"])["case_ebufn_2"]
    assert found["states"] == {state["when"]: state["value"] for state in records[0]["leakage"]["states"]}
    assert found["cell_leakage_power"] == pytest.approx(records[0]["leakage"]["cell_leakage_power"], rel=1e-6)


def test_energy_reads_back_each_edge_off_its_own_index(written_power):
    path, records = written_power
    found = liberty_tables.read_energy(path, ["case_ebufn_2"])["case_ebufn_2"]
    energy = records[0]["arcs"][0]["energy"]
    assert [(entry["related_pin"], entry["when"]) for entry in found] == [("A", "")]
    for edge in ("rise", "fall"):
        assert found[0][edge]["loads_pf"] == pytest.approx(energy[edge]["loads_pf"], abs=CAPACITANCE_TOLERANCE)
        assert found[0][edge]["energy_pj"] == energy[edge]["energy_pj"]


@pytest.mark.parametrize("old, new, reader, message", [
    ("leakage_power () {", "leakage_probe () {", "read_leakage", "no leakage_power group"),
    ("cell_leakage_power : ", "cell_leakage_probe : ", "read_leakage", "cell_leakage_power None"),
    ("internal_power () {", "internal_probe () {", "read_energy", "no internal_power group"),
    ("power_lut_template (energy_template_2x3)", "power_lut_template (other_2x3)", "read_energy",
     "no power_lut_template energy_template_2x3"),
    ("variable_1 : input_transition_time;", "variable_1 : input_net_transition;", "read_energy",
     "template variables are input_net_transition"),
], ids=["no-leakage", "no-mean", "no-internal-power", "no-template", "wrong-variable"])
def test_power_groups_missing_or_garbled_fail(written_power, old, new, reader, message):
    path, _ = written_power
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(LibertyTablesError, match=message):
        getattr(liberty_tables, reader)(path, ["case_ebufn_2"])


# timing groups as SDF and specify paths

BUS_LIBRARY = ROOT / "tests" / "cases" / "bus_views" / "ubet_tt.lib"


def test_path_groups_of_the_bus_cells():
    read = liberty_tables.read_arcs(BUS_LIBRARY, ["sg13g2_mux2_1", "sg13g2_ebufn_2"])
    mux = liberty_tables.path_groups("sg13g2_mux2_1", read["sg13g2_mux2_1"])
    assert [(pin, condition, sorted(kinds)) for pin, condition, kinds in mux][:2] == [
        ("A0", "A1 == 1'b0 && S == 1'b0", ["combinational"]), ("A0", "A1 == 1'b1 && S == 1'b0", ["combinational"])]
    assert len(mux) == 6
    driver = liberty_tables.path_groups("sg13g2_ebufn_2", read["sg13g2_ebufn_2"])
    assert [(pin, condition, sorted(kinds)) for pin, condition, kinds in driver] == [
        ("A", "", ["combinational"]), ("TE_B", "", ["three_state_disable", "three_state_enable"])]


def bus_arcs(cell, change):
    read = liberty_tables.read_arcs(BUS_LIBRARY, [cell])[cell]
    return dict(read, arcs=change([dict(arc) for arc in read["arcs"]]))


def without_sdf_cond(arcs):
    arcs[0]["sdf_cond"] = ""
    return arcs


def lone_enable(arcs):
    return [arc for arc in arcs if arc["timing_type"] != "three_state_disable"]


def twice(arcs):
    return arcs + [arcs[0]]


@pytest.mark.parametrize("cell, change, message", [
    ("sg13g2_mux2_1", without_sdf_cond, "sg13g2_mux2_1: A0 -> X when !A1&!S: no sdf_cond for its path"),
    ("sg13g2_ebufn_2", lone_enable, "sg13g2_ebufn_2: TE_B -> Z: the groups three_state_enable make no path"),
    ("sg13g2_ebufn_2", twice, "sg13g2_ebufn_2: A -> Z: two combinational groups"),
    ("sg13g2_mux2_1", twice, "sg13g2_mux2_1: A0 -> X when A1 == 1'b0 && S == 1'b0: two combinational groups"),
])
def test_path_groups_that_make_no_path_fail(cell, change, message):
    with pytest.raises(LibertyTablesError, match=f"^{re.escape(message)}$"):
        liberty_tables.path_groups(cell, bus_arcs(cell, change))
