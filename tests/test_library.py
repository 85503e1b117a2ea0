"""Pending keys, the absent-cell key, and write_views on build folders made here."""

import json
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ubet import build as library_build
from ubet import kit
from ubet.timing import header, library
from ubet.timing.library import LibraryError

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "tests" / "cases" / "liberty"
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RUN = "test run: records from tests/cases/liberty, no simulator"


# pending keys

def test_pending_keys_skip_comments_and_blank_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text(
        "# Parts not built yet, one row each.\n"
        "\n"
        "ubet:liberty:sg13g2_ebufn_2             not built yet: release 0.2 cell\n"
        "   # an indented comment\n"
        "tristate:liberty:sg13g2_einvn_8/tt/present    Z capacitance 2.1 fF against 1.4 fF by AC\n"
        "  ubet:arc:combinational\n"
        "   \t \n"
        "#ubet:arc:pg_pin                         a key commented out\n")
    assert library_build.pending_keys(path) == {"ubet:liberty:sg13g2_ebufn_2", "tristate:liberty:sg13g2_einvn_8/tt/present",
                                          "ubet:arc:combinational"}


def test_pending_keys_of_an_empty_file_are_none(tmp_path):
    path = tmp_path / "pending"
    path.write_text("")
    assert library_build.pending_keys(path) == set()


def test_pending_keys_of_a_missing_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        library_build.pending_keys(tmp_path / "pending")


def test_absent_key_names_the_signoff_check():
    assert library_build.absent_key("sg13g2_ebufn_2", "tt") == "tristate:liberty:sg13g2_ebufn_2/tt/present"
    assert library_build.absent_key("sg13g2_einvn_8", "ff") == "corners:liberty:sg13g2_einvn_8/ff/present"


# write_views

def build_folder(tmp_path, summary=None, records=(), sample=("case_ebufn_2", "case_einvn_2")):
    results = tmp_path / "build" / "timing" / "tt"
    results.mkdir(parents=True)
    if summary is not None:
        (results / "summary.json").write_text(summary if isinstance(summary, str) else json.dumps(summary))
    for name in records:
        (results / "records").mkdir(exist_ok=True)
        (results / "records" / f"{name}.json").write_text((RECORDS / f"{name}.json").read_text())
    config = {"grid": {"template": "TIMING_DELAY_7x7ds1"}, "sample": {"cells": sample}, "verilog": {"slew_ns": 0.1173, "load_pf_per_drive": 0.0047}}
    return SimpleNamespace(
        results=results, folder=tmp_path / "build", corner=kit.load_corners(TIMING_TOML, ["tt"])[0],
        header=header.read(os.path.expandvars(SHIPPED)), config=config,
        kit=SimpleNamespace(drive=lambda name: int(name.rsplit("_", 1)[1])))


def summary(written):
    return {"run": RUN, "corner": "tt", "cells": ["case_ebufn_2", "case_einvn_2"], "written": written,
            "tristate": ["case_ebufn_2", "case_einvn_2"], "left_out": {},
            "liberty_notes": ["three_state_disable: a note of the test"], "step": {"name": "trap-lte-50ps"},
            "disable": {"current_margin": 2.0, "minimum_current_ratio": 10.0, "resistances_ohm": {"case_ebufn_2": 34821.4, "case_einvn_2": 34821.4}}}


def test_write_views_of_a_summary_without_notes_fails_naming_it(tmp_path):
    found = summary(["case_ebufn_2"])
    del found["liberty_notes"]
    build = build_folder(tmp_path, found, records=["case_ebufn_2"])
    with pytest.raises(LibraryError, match=re.escape(str(build.results / "summary.json")) + ": no liberty_notes"):
        library_build.write_views(build)


def test_write_views_without_a_summary_fails_naming_it(tmp_path):
    build = build_folder(tmp_path)
    with pytest.raises(LibraryError, match=re.escape(f"{build.results / 'summary.json'}: no summary")):
        library_build.write_views(build)


def test_write_views_without_a_record_fails_naming_it(tmp_path):
    build = build_folder(tmp_path, summary(["case_ebufn_2", "case_einvn_2"]), records=["case_ebufn_2"])
    path = build.results / "records" / "case_einvn_2.json"
    with pytest.raises(LibraryError, match=re.escape(f"{path}: record missing")):
        library_build.write_views(build)
    assert not (build.folder / "lib").exists()


def test_write_views_with_no_written_cell_fails(tmp_path):
    build = build_folder(tmp_path, summary([]))
    with pytest.raises(LibraryError, match="no cell passed, so no Liberty is written"):
        library_build.write_views(build)


@pytest.mark.parametrize("garbled", ["summary-cut", "summary-empty", "record-cut"])
def test_write_views_with_a_garbled_file_fails_naming_it(tmp_path, garbled):
    if garbled == "record-cut":
        build = build_folder(tmp_path, summary(["case_ebufn_2"]), records=["case_ebufn_2"])
        path = build.results / "records" / "case_ebufn_2.json"
        path.write_text(path.read_text()[:200])
    else:
        build = build_folder(tmp_path, '{"run": "x", "written": [' if garbled == "summary-cut" else "")
        path = build.results / "summary.json"
    with pytest.raises(LibraryError, match=re.escape(str(path))):
        library_build.write_views(build)
    assert not (build.folder / "lib").exists()


def test_write_views_writes_the_cells_of_the_summary(tmp_path):
    build = build_folder(tmp_path, summary(["case_einvn_2"]), records=["case_ebufn_2", "case_einvn_2"],
                         sample=["case_einvn_2"])
    path, read, misses = library_build.write_views(build)
    assert path == build.folder / "lib" / "tt" / "ubet_tt.lib"
    assert read["written"] == ["case_einvn_2"]
    text = path.read_text()
    assert "cell (case_einvn_2)" in text and "case_ebufn_2" not in text
    assert RUN in text
    assert misses == []
    assert (build.folder / "lib" / "tt" / "verilog" / "case_einvn_2.v").is_file()
    assert "cell (case_einvn_2)" in (build.folder / "lib" / "tt" / "ubet_tt.sta.lib").read_text()
    assert "cell (case_einvn_2)" in (build.folder / "lib" / "tt" / "ubet_tt_sample.lib").read_text()


# only what passed is written (second review, case 2)

def z_row(cell, passed, written=True):
    return {"cell": cell, "a_level": "1", "edge": "fall", "transient_ff": 5.2 if passed else 9.4, "ac_ff": 5.0,
            "difference_ff": 0.2 if passed else 4.4, "bound_ff": 1.5, "written": written, "passed": passed}


def test_cell_with_a_planted_z_miss_is_left_out_of_the_library_and_must_be_listed(tmp_path):
    rows = [z_row("case_einvn_2", True), z_row("case_ebufn_2", False), z_row("case_einvn_2", False, written=False)]
    left_out = library_build.left_out_of({}, rows, [])
    assert left_out == {"case_ebufn_2": ["Z capacitance A=1 fall: 9.400 fF against 5.000 fF by AC, +4.400 fF "
                                         "(bound 1.5 fF)"]}
    written = [name for name in ("case_ebufn_2", "case_einvn_2") if name not in left_out]
    build = build_folder(tmp_path, summary(written), records=["case_ebufn_2", "case_einvn_2"])
    path, _, _ = library_build.write_views(build)
    text = path.read_text()
    assert "cell (case_einvn_2)" in text and "case_ebufn_2" not in text

    key = "tristate:liberty:case_ebufn_2/tt/present"
    assert library_build.unlisted(left_out, "tt", {"ubet:datasheet"}) == [key]
    assert library_build.unlisted(left_out, "tt", {key}) == []


def test_unrefined_table_leaves_its_cell_out():
    results = [{"cell": "case_einvn_2", "timing_type": "combinational", "missed": "centre probes still miss"},
               {"cell": "case_ebufn_2", "timing_type": "combinational", "rise": {}}]
    assert library_build.left_out_of({}, [], results) == {"case_einvn_2": ["centre probes still miss"]}


def test_cell_listed_absent_on_pending_is_left_out_with_the_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# a comment\ntristate:liberty:case_ebufn_2/tt/present   delay 7.1% off at 0.3 pF\n"
                       "tristate:liberty:case_einvn_2/ss/present   another corner\n")
    listed = library_build.listed_absent("tt", ["case_ebufn_2", "case_einvn_2"], pending)
    assert listed == {"case_ebufn_2": "delay 7.1% off at 0.3 pF"}
    assert library_build.left_out_of(listed, [], []) == {
        "case_ebufn_2": ["listed in signoff/pending: delay 7.1% off at 0.3 pF"]}


# the views of release 0.3

def test_points_scale_the_load_by_the_drive(tmp_path):
    build = build_folder(tmp_path)
    build.config["sta_view"] = {"slews_ns": [0.0431, 2.2013], "loads_pf_per_drive": [0.0029, 0.2471]}
    assert library_build.verilog_points(build, ["case_ebufn_2", "case_ebufn_8"]) == {
        "case_ebufn_2": (0.1173, 0.0047 * 2), "case_ebufn_8": (0.1173, 0.0047 * 8)}
    assert library_build.sta_view_points(build, ["case_ebufn_4"]) == {
        "case_ebufn_4": [(0.0431, 0.0029 * 4), (2.2013, 0.2471 * 4)]}


def test_resistor_notes_give_the_rule_and_each_written_cell(tmp_path):
    build = build_folder(tmp_path)
    rule, values = library_build.resistor_notes(build, summary(["case_einvn_2"]))
    assert "VDD / (20 x I)" in rule and "the resistor is part of the convention" in rule
    assert values == "pull resistors: case_einvn_2 34.821 kohm"


@pytest.mark.parametrize("change", ["no-resistances", "no-cell", "no-margin", "no-ratio"])
def test_resistor_notes_without_a_resistance_fail(tmp_path, change):
    build = build_folder(tmp_path)
    found = summary(["case_ebufn_2", "case_einvn_2"])
    if change == "no-resistances":
        del found["disable"]["resistances_ohm"]
    elif change == "no-cell":
        del found["disable"]["resistances_ohm"]["case_einvn_2"]
    elif change == "no-margin":
        del found["disable"]["current_margin"]
    else:
        del found["disable"]["minimum_current_ratio"]
    with pytest.raises(LibraryError, match="pull resistance"):
        library_build.resistor_notes(build, found)


def test_sample_without_a_written_sample_cell_fails(tmp_path):
    build = build_folder(tmp_path, summary(["case_einvn_2"]), records=["case_einvn_2"], sample=["case_ebufn_2"])
    with pytest.raises(LibraryError, match=r"no sample cell \(case_ebufn_2\) is in the written library"):
        library_build.write_views(build)


def test_sample_holds_the_written_sample_cells_only(tmp_path):
    build = build_folder(tmp_path, summary(["case_einvn_2"]), records=["case_ebufn_2", "case_einvn_2"],
                         sample=["case_einvn_2", "case_ebufn_2"])
    library_build.write_views(build)
    text = (build.folder / "lib" / "tt" / "ubet_tt_sample.lib").read_text()
    assert "cell (case_einvn_2)" in text and "case_ebufn_2" not in text
    assert text.splitlines()[:8] == (build.folder / "lib" / "tt" / "ubet_tt.lib").read_text().splitlines()[:8]


def test_verilog_misses_must_be_listed():
    misses = [{"cell": "case_ebufn_2", "path": "(TE_B => Z)", "transition": "z1", "value_ns": -0.1}]
    assert library_build.unlisted_verilog(misses, {"ubet:paths:timed"}) == ["ubet:verilog:case_ebufn_2"]
    assert library_build.unlisted_verilog(misses, {"ubet:verilog:case_ebufn_2"}) == []
    assert library_build.unlisted_verilog([], set()) == []


@pytest.mark.parametrize("summary", [{}, {"disable": {}}, {"disable": {"convention": None}},
                                     {"disable": {"convention": {"describe": "case"}}},
                                     {"disable": {"convention": {"name": "case", "kind": "output", "fraction": 0.1,
                                                                 "colour": "red"}}}],
                         ids=["no-disable", "no-convention", "none", "describe-only", "unknown-key"])
def test_a_summary_without_a_whole_convention_fails_in_one_line(summary):
    with pytest.raises(library.LibraryError, match="no disable convention that names its kind and fraction"):
        library.summary_convention(summary)


def test_the_summary_convention_keeps_its_margin():
    found = library.summary_convention({"disable": {"convention": {
        "name": "case", "kind": "output", "fraction": 0.1, "load": "fixed", "current_margin": 2.5, "describe": "x"}}})
    assert (found.name, found.fraction, found.load, found.current_margin) == ("case", 0.1, "fixed", 2.5)
