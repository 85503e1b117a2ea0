"""Header facts from the kit's typical Liberty and from small headers under tests/cases/timing."""

import os
import re
from pathlib import Path

import pytest

from ubet.timing import header
from ubet.timing.header import HeaderError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timing"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def shipped():
    return header.read(os.path.expandvars(SHIPPED))


# the kit's typical Liberty

def test_shipped_header_gives_50_percent_thresholds_and_20_80_slews(shipped):
    for edge in ("rise", "fall"):
        assert shipped.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert shipped.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert shipped.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert shipped.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert shipped.threshold("slew_upper_threshold_pct_fall") == 0.8
    assert shipped.slew_derate == 1.0


def test_shipped_header_gives_the_nominal_conditions_and_units(shipped):
    assert shipped.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert shipped.nominal["nom_voltage"] == 1.2
    assert shipped.nominal["nom_temperature"] == 25.0
    assert shipped.units == header.UNITS
    assert shipped.capacitive_load_unit == (1, "pf")


def test_shipped_header_gives_the_timing_template_grids(shipped):
    template = shipped.template("TIMING_DELAY_7x7ds1")
    assert template.variable_1 == "input_net_transition"
    assert template.variable_2 == "total_output_net_capacitance"
    assert template.index_1 == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert template.index_2 == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def test_shipped_header_states_no_disable_convention(shipped):
    assert shipped.disable_convention == ()


# headers written for the tests

def test_case_header_keeps_every_threshold_apart():
    read = header.read(CASES / "header_good.lib")
    assert read.library == "case_header"
    assert read.thresholds == {
        "input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 55.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 35.0,
        "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 30.0,
        "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 70.0,
    }
    assert read.slew_derate == 0.5
    assert read.nominal == {"nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.2}


def test_case_header_keeps_only_two_dimensional_templates():
    read = header.read(CASES / "header_good.lib")
    assert list(read.templates) == ["CASE_3x3"]
    assert read.template("CASE_3x3").index_1 == (0.02, 0.1, 0.5)
    assert read.template("CASE_3x3").index_2 == (0.002, 0.02, 0.2)
    with pytest.raises(HeaderError, match="no lu_table_template CASE_1D"):
        read.template("CASE_1D")


def test_three_state_inside_a_cell_is_no_disable_convention():
    # header_good.lib holds a cell with a three_state pin below its header
    assert "three_state" in (CASES / "header_good.lib").read_text()
    assert header.read(CASES / "header_good.lib").disable_convention == ()


def test_comment_in_the_header_is_reported_as_a_disable_convention():
    read = header.read(CASES / "header_disable_comment.lib")
    assert read.disable_convention == (
        "/* three_state_disable: delay to a 10% output move with the table load */",)


@pytest.mark.parametrize("name, message", [
    ("header_no_nom_voltage.lib", "library attribute nom_voltage is missing"),
    ("header_no_load_unit.lib", "library attribute capacitive_load_unit is missing"),
    ("header_time_unit_ps.lib", "time_unit is 1ps, Ubet writes 1ns"),
    ("header_load_unit_ff.lib", r"capacitive_load_unit is \[1, 'ff'\], Ubet writes \(1,pf\)"),
    ("header_threshold_0.lib", r"input_threshold_pct_rise = 0 is not a percentage inside \(0, 100\)"),
    ("header_threshold_100.lib", r"output_threshold_pct_fall = 100 is not a percentage inside \(0, 100\)"),
    ("header_slew_swapped.lib", "slew thresholds of the fall edge are not lower < upper"),
    ("header_derate_0.lib", r"slew_derate_from_library = 0 is outside \(0, 1\]"),
    ("header_derate_1p5.lib", r"slew_derate_from_library = 1.5 is outside \(0, 1\]"),
    ("header_index_repeated.lib", "CASE_3x3 index_2 is not a positive increasing index: 0.002, 0.02, 0.02"),
    ("header_one_dimensional.lib", "no two-dimensional lu_table_template"),
    ("header_nom_voltage_garbled.lib", "nom_voltage is not a number: '1.2.3'"),
    ("header_garbled.lib", "liberty-parser could not read the header"),
])
def test_faulty_header_fails_naming_the_fault(name, message):
    path = CASES / name
    with pytest.raises(HeaderError, match=re.escape(str(path)) + ": " + message):
        header.read(path)


def test_garbled_load_unit_fails_naming_the_fault():
    path = CASES / "header_load_unit_garbled.lib"
    with pytest.raises(HeaderError, match=re.escape(str(path)) + ": capacitive_load_unit"):
        header.read(path)


def test_missing_liberty_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    with pytest.raises(HeaderError, match=re.escape(f"{path}: shipped Liberty missing")):
        header.read(path)
