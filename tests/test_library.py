"""Pending keys, the absent-cell key, and write_views on build folders made here."""

import json
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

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
    assert library.pending_keys(path) == {"ubet:liberty:sg13g2_ebufn_2", "tristate:liberty:sg13g2_einvn_8/tt/present",
                                          "ubet:arc:combinational"}


def test_pending_keys_of_an_empty_file_are_none(tmp_path):
    path = tmp_path / "pending"
    path.write_text("")
    assert library.pending_keys(path) == set()


def test_pending_keys_of_a_missing_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        library.pending_keys(tmp_path / "pending")


def test_absent_key_names_the_signoff_check():
    assert library.absent_key("sg13g2_ebufn_2", "tt") == "tristate:liberty:sg13g2_ebufn_2/tt/present"
    assert library.absent_key("sg13g2_einvn_8", "ff") == "tristate:liberty:sg13g2_einvn_8/ff/present"


# write_views

def build_folder(tmp_path, summary=None, records=()):
    results = tmp_path / "build" / "timing" / "tt"
    results.mkdir(parents=True)
    if summary is not None:
        (results / "summary.json").write_text(summary if isinstance(summary, str) else json.dumps(summary))
    for name in records:
        (results / "records").mkdir(exist_ok=True)
        (results / "records" / f"{name}.json").write_text((RECORDS / f"{name}.json").read_text())
    return SimpleNamespace(
        results=results, folder=tmp_path / "build", corner=kit.load_corners(TIMING_TOML, ["tt"])[0],
        header=header.read(os.path.expandvars(SHIPPED)), config={"grid": {"template": "TIMING_DELAY_7x7ds1"}})


def summary(written):
    return {"run": RUN, "corner": "tt", "cells": ["case_ebufn_2", "case_einvn_2"], "written": written,
            "left_out": {}, "liberty_notes": ["three_state_disable: a note of the test"]}


def test_write_views_of_a_summary_without_notes_fails_naming_it(tmp_path):
    found = summary(["case_ebufn_2"])
    del found["liberty_notes"]
    build = build_folder(tmp_path, found, records=["case_ebufn_2"])
    with pytest.raises(LibraryError, match=re.escape(str(build.results / "summary.json")) + ": no liberty_notes"):
        library.write_views(build)


def test_write_views_without_a_summary_fails_naming_it(tmp_path):
    build = build_folder(tmp_path)
    with pytest.raises(LibraryError, match=re.escape(f"{build.results / 'summary.json'}: no summary")):
        library.write_views(build)


def test_write_views_without_a_record_fails_naming_it(tmp_path):
    build = build_folder(tmp_path, summary(["case_ebufn_2", "case_einvn_2"]), records=["case_ebufn_2"])
    path = build.results / "records" / "case_einvn_2.json"
    with pytest.raises(LibraryError, match=re.escape(f"{path}: record missing")):
        library.write_views(build)
    assert not (build.folder / "lib").exists()


def test_write_views_with_no_written_cell_fails(tmp_path):
    build = build_folder(tmp_path, summary([]))
    with pytest.raises(LibraryError, match="no cell passed, so no Liberty is written"):
        library.write_views(build)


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
        library.write_views(build)
    assert not (build.folder / "lib").exists()


def test_write_views_writes_the_cells_of_the_summary(tmp_path):
    build = build_folder(tmp_path, summary(["case_einvn_2"]), records=["case_ebufn_2", "case_einvn_2"])
    path, read = library.write_views(build)
    assert path == build.folder / "lib" / "tt" / "ubet_tt.lib"
    assert read["written"] == ["case_einvn_2"]
    text = path.read_text()
    assert "cell (case_einvn_2)" in text and "case_ebufn_2" not in text
    assert RUN in text
