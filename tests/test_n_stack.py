"""The n-stack study stage: its points, rows and record, with the disable runs and the written tables made up here."""

import json

import pytest

from ubet import kit
from ubet.timing import arcs, disable, library, n_stack
from ubet.timing.library import LibraryError
from ubet.views import timing_report

CELL = "sg13g2_ebufn_2"
FIXED = disable.Convention("output-10pct-fixed-load", "output", 0.1, "fixed")
STEP = arcs.Step("cheap", "method=trap", 50.0)
# eight slews, as a refined table: the lower middle one is the fourth
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074]
DELAYS = [0.075, 0.08, 0.09, 0.125, 0.14, 0.16, 0.2, 0.25]
TRANSITIONS = [0.02, 0.022, 0.025, 0.05, 0.055, 0.06, 0.07, 0.08]
# the rule's resistor of sg13g2_ebufn_2, 1.2 V / (20 x 2.24 / 0.13 x 1e-7 A), and the n stack's, of XN2's 1.48 / 0.13
RULE_OHM = 34821.428571429
N_STACK_OHM = 52702.702702703


@pytest.mark.parametrize("slews, chosen", [
    ([1, 2, 3], [1, 2, 3]),
    ([1, 2, 3, 4, 5, 6, 7], [1, 4, 7]),
    ([1, 2, 3, 4, 5, 6, 7, 8], [1, 4, 8]),
], ids=["three", "seven", "eight"])
def test_first_middle_and_last_slew(slews, chosen):
    assert n_stack.study_slews(slews) == chosen


def test_a_table_of_two_slews_has_no_middle():
    with pytest.raises(LibraryError, match="a table of 2 slews has no first, middle and last slew"):
        n_stack.study_slews([0.1, 0.2])


def figures(delay, transition):
    return {"delay_ns": delay, "transition_ns": transition}


def test_a_row_by_hand():
    # delay 0.125 to 0.15 ns: 0.025 / 0.125 = +20%; transition 0.05 to 0.04 ns: -0.01 / 0.05 = -20%
    row, misses = n_stack.row(CELL, 0.3294, 0.002, {"rule": 34821.4, "n-stack": 52702.7},
                              {"rule": figures(0.125, 0.05), "n-stack": figures(0.15, 0.04)},
                              {"delay_ns": [0.125, 0.125], "transition_ns": [0.05, 0.05]})
    assert misses == []
    assert row["change_pct"] == pytest.approx({"delay": 20.0, "transition": -20.0}, abs=1e-9)
    assert (row["rule_ohm"], row["n_stack_ohm"]) == (34821.4, 52702.7)
    assert row["written"] == {"delay_ns": 0.125, "transition_ns": 0.05}


@pytest.mark.parametrize("entries, missed", [
    ([0.125, 0.125], False),
    ([0.1250009, 0.1250009], False),
    ([0.1249991, 0.1249991], False),
    ([0.125, 0.125002], True),
    ([0.124998, 0.125], True),
], ids=["equal", "0.9 fs over", "0.9 fs under", "2 fs over at the second load", "2 fs under at the first load"])
def test_a_rule_run_must_repeat_every_written_entry_of_its_row_within_1_fs(entries, missed):
    _, misses = n_stack.row(CELL, 0.3294, 0.002, {"rule": 1.0, "n-stack": 2.0},
                            {"rule": figures(0.125, 0.05), "n-stack": figures(0.15, 0.06)},
                            {"delay_ns": entries, "transition_ns": [0.05, 0.05]})
    assert bool(misses) == missed
    if missed:
        index = 1 if entries[1] != 0.125 else 0
        assert misses == [f"{CELL} rise delay at 0.3294 ns, load index {index}: the rule run gives 0.125000000 ns, "
                          f"the library {entries[index]:.6f} ns"]


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


@pytest.fixture
def build(real_kit, tmp_path):
    return library.Build(real_kit, library.corner_of("tt"), library.load_config(), tmp_path, 2)


@pytest.fixture
def runs(monkeypatch):
    """Made-up disable runs and written tables: a rule run gives the written entry, plus `off` ns at the listed
    slews; the n-stack run 1.2 times the delay and 1.5 times the transition."""
    calls = []
    off = {}

    def written(path, names, timing_type):
        assert timing_type == "three_state_disable"
        return {name: {"rise": {"slews_ns": SLEWS, "loads_pf": [0.002, 0.02],
                                "delay_ns": [[d, d] for d in DELAYS],
                                "transition_ns": [[t, t] for t in TRANSITIONS]}} for name in names}

    def job(build, group, points, step, chosen, folder, fixed_load=None):
        calls.append((group.cell.name, group.resistance, points, step, [c.name for c in chosen], folder, fixed_load))
        rule = group.resistance == pytest.approx(RULE_OHM, rel=1e-10)
        found = []
        for point in points:
            index = SLEWS.index(point.slew)
            delay = DELAYS[index] + (off.get(point.slew, 0.0) if rule else 0.0)
            transition = TRANSITIONS[index]
            if not rule:
                delay, transition = 1.2 * delay, 1.5 * transition
            found.append({"edge": point.edge, "slew_ns": point.slew, "load_pf": point.load,
                          "conventions": {FIXED.name: figures(delay, transition)}})
        return found

    monkeypatch.setattr(n_stack.liberty_tables, "read", written)
    monkeypatch.setattr(library, "disable_job", job)
    return calls, off


def test_the_stage_runs_both_resistors_at_three_slews_and_the_fixed_load(build, runs):
    calls, _ = runs
    record, stage = n_stack.study(build, [CELL], STEP, FIXED, build.folder / "made-up.lib", "run of a test")
    assert (stage.name, stage.runs, stage.points) == ("n-stack study", 2, 6)
    # fixed_load_pf_per_drive 0.001 times the drive 2
    points = [arcs.Point("rise", slew, 0.002) for slew in (0.0186, 0.3294, 2.5074)]
    assert sorted((round(r), p, s, c, f) for _, r, p, s, c, f, _ in calls) == [
        (round(RULE_OHM), points, STEP, [FIXED.name], "n-stack-rule"),
        (round(N_STACK_OHM), points, STEP, [FIXED.name], "n-stack-n")]
    assert [call[1] for call in sorted(calls, key=lambda c: c[1])] == pytest.approx([RULE_OHM, N_STACK_OHM], rel=1e-10)

    written = json.loads((build.results / "n_stack.json").read_text())
    assert written == json.loads(json.dumps(record))
    assert (written["run"], written["corner"], written["step"]["name"], written["runs"]) == ("run of a test", "tt",
                                                                                          "cheap", 2)
    assert written["passed"] is True and written["agreement_ns"] == 1e-6
    assert [row["slew_ns"] for row in written["rows"]] == [0.0186, 0.3294, 2.5074]
    assert [row["written"]["delay_ns"] for row in written["rows"]] == [0.075, 0.125, 0.25]
    for row in written["rows"]:
        assert row["change_pct"] == pytest.approx({"delay": 20.0, "transition": 50.0}, abs=1e-9)

    study = timing_report.n_stack_figures(written, "tt", [CELL])
    assert (study.delay_pct, study.transition_pct) == (pytest.approx((20.0, 20.0)), pytest.approx((50.0, 50.0)))
    assert study.runs == 2 and study.run == "run of a test"


def test_a_rule_run_that_misses_its_entry_fails_the_stage_and_the_report(build, runs):
    _, off = runs
    off[0.3294] = 2e-6
    with pytest.raises(LibraryError, match=r"n-stack study: 2 written entries not repeated within 1 fs by the rule's "
                                           r"runs .*sg13g2_ebufn_2 rise delay at 0.3294 ns, load index 0"):
        n_stack.study(build, [CELL], STEP, FIXED, build.folder / "made-up.lib", "run of a test")
    written = json.loads((build.results / "n_stack.json").read_text())
    assert written["passed"] is False and len(written["misses"]) == 2
    with pytest.raises(timing_report.ReportError, match="the stage failed"):
        timing_report.n_stack_figures(written, "tt", [CELL])


def test_a_table_load_convention_is_refused(build, runs):
    table = disable.Convention("output-10pct-table-load", "output", 0.1, "table")
    with pytest.raises(LibraryError, match="the convention output-10pct-table-load reads the table load"):
        n_stack.study(build, [CELL], STEP, table, build.folder / "made-up.lib", "run of a test")


def test_no_cell_is_refused(build, runs):
    with pytest.raises(LibraryError, match="no tri-state cell is in the written library"):
        n_stack.study(build, [], STEP, FIXED, build.folder / "made-up.lib", "run of a test")
