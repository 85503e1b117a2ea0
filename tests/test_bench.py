"""The library build bench's own functions: table, deck and run counts, and the time step it takes."""

import importlib.util
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ubet.timing.arcs import ArcError, Step

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("library_build", ROOT / "bench" / "library_build.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CONFIG = {"study": {
    "reference": {"name": "trap-0.25ps", "options": "method=trap", "max_step_ps": 0.25},
    "candidate": [{"name": "trap-2ps", "options": "method=trap", "max_step_ps": 2.0},
                  {"name": "gear-lte-50ps", "options": "method=gear trtol=0.15", "max_step_ps": 50.0}]}}


# table

def test_row_share_and_seconds_per_point_by_hand():
    row = bench.Row("sg13g2_inv_1", 7, 400, 10.0, 1.5, 7.5)
    assert row.ours_s == pytest.approx(2.5)
    assert row.ours_pct == pytest.approx(25.0)
    assert row.per_point_s == pytest.approx(0.025)


def test_render_gives_one_line_per_row_under_the_header():
    rows = [bench.Row("sg13g2_inv_1", 7, 400, 10.0, 1.5, 7.5), bench.Row("all 2", 9, 800, 4.0, 0.5, 4.4)]
    lines = bench.render(rows).splitlines()
    assert lines[0].startswith("| cells | runs | points | build wall s | build CPU s | ngspice alone s |")
    assert lines[2] == "| sg13g2_inv_1 | 7 | 400 | 10.0 | 1.5 | 7.5 | 2.5 | 25.0 | 0.0250 |"
    assert lines[3] == "| all 2 | 9 | 800 | 4.0 | 0.5 | 4.4 | -0.4 | -10.0 | 0.0050 |"


@pytest.mark.parametrize("points, wall", [(0, 1.0), (10, 0.0)])
def test_render_fails_without_points_or_time(points, wall):
    with pytest.raises(bench.BenchError):
        bench.render([bench.Row("sg13g2_inv_1", 1, points, wall, 0.1, 0.1)])


# decks and counts

def fake_build(folder):
    return SimpleNamespace(runs=lambda *parts: Path(folder, "runs", "tt", *parts))


def test_expected_decks_follow_the_refinement_run_counts(tmp_path):
    results = {("sg13g2_inv_1", "combinational.A"): {"refinement": {"runs": 3}},
               ("sg13g2_ebufn_2", "combinational"): {"refinement": {"runs": 1}}}
    decks = bench.expected_decks(fake_build(tmp_path), results)
    runs = tmp_path / "runs" / "tt"
    assert decks == [runs / "sg13g2_ebufn_2" / "combinational" / "pass0" / "deck.sp"] + [
        runs / "sg13g2_inv_1" / "combinational.A" / f"pass{index}" / "deck.sp" for index in range(3)]


def test_expected_decks_fail_on_a_missed_table(tmp_path):
    results = {("sg13g2_inv_1", "combinational.A"): {"cell": "sg13g2_inv_1", "missed": "centre probes still miss"}}
    with pytest.raises(bench.BenchError, match="centre probes still miss"):
        bench.expected_decks(fake_build(tmp_path), results)


def test_compare_decks_passes_the_same_set_in_any_order():
    bench.compare_decks([Path("a/deck.sp"), Path("b/deck.sp")], [Path("b/deck.sp"), Path("a/deck.sp")])


@pytest.mark.parametrize("found", [[Path("a/deck.sp")], [Path("a/deck.sp"), Path("b/deck.sp"), Path("c/deck.sp")]])
def test_compare_decks_fails_on_a_missing_or_uncounted_deck(found):
    with pytest.raises(bench.BenchError, match="2 decks counted"):
        bench.compare_decks([Path("a/deck.sp"), Path("b/deck.sp")], found)


def test_counts_of_reads_points_and_iterations_from_running_totals():
    stdout = ("Transient iterations = 10\nother line\n  Transient iterations = 25\n"
              "Transient iterations = 31\n")
    assert bench.counts_of(stdout, "deck") == (3, 31)


def test_counts_of_fails_without_totals():
    with pytest.raises(bench.BenchError):
        bench.counts_of("Transient iterations: 10\nTransient iterations = ten\n", "deck")


def test_counts_of_fails_on_a_total_that_does_not_grow():
    with pytest.raises(ArcError):
        bench.counts_of("Transient iterations = 10\nTransient iterations = 10\n", "deck")


# time step

def test_step_named_finds_the_reference_and_a_candidate():
    assert bench.step_named(CONFIG, "trap-0.25ps") == Step("trap-0.25ps", "method=trap", 0.25)
    assert bench.step_named(CONFIG, "gear-lte-50ps") == Step("gear-lte-50ps", "method=gear trtol=0.15", 50.0)


def test_step_named_fails_on_an_unknown_name():
    with pytest.raises(bench.BenchError, match="trap-2ps"):
        bench.step_named(CONFIG, "trap-3ps")


def study(tmp_path, text):
    path = tmp_path / "study.json"
    path.write_text(text)
    return path


def test_chosen_step_takes_the_study_choice_with_the_configured_settings(tmp_path):
    path = study(tmp_path, json.dumps({"chosen": "trap-2ps", "candidates": [
        {"name": "gear-lte-50ps", "options": "method=gear trtol=0.15", "max_step_ps": 50.0},
        {"name": "trap-2ps", "options": "method=trap", "max_step_ps": 2.0, "passed": True}]}))
    assert bench.chosen_step(CONFIG, path) == Step("trap-2ps", "method=trap", 2.0)


@pytest.mark.parametrize("recorded", [{"options": "method=gear", "max_step_ps": 2.0},
                                      {"options": "method=trap", "max_step_ps": 5.0}])
def test_chosen_step_fails_on_a_stale_study(tmp_path, recorded):
    path = study(tmp_path, json.dumps({"chosen": "trap-2ps", "candidates": [{"name": "trap-2ps", **recorded}]}))
    with pytest.raises(bench.BenchError, match="config/timing.toml now gives"):
        bench.chosen_step(CONFIG, path)


@pytest.mark.parametrize("text", ['{"chosen": "trap-2ps", "candidates": [', '{"candidates": []}',
                                  '{"chosen": "trap-2ps", "candidates": []}'])
def test_chosen_step_fails_on_a_garbled_or_incomplete_study(tmp_path, text):
    with pytest.raises(bench.BenchError, match="no chosen step"):
        bench.chosen_step(CONFIG, study(tmp_path, text))


def test_chosen_step_fails_without_a_study(tmp_path):
    with pytest.raises(bench.BenchError, match="no step study"):
        bench.chosen_step(CONFIG, tmp_path / "study.json")
