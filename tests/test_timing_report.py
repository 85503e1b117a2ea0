"""The timing report writer on small results written here."""

import copy
import json
import os
from pathlib import Path

import pytest

from ubet.timing import header as header_module
from ubet.views import timing_report
from ubet.views.timing_report import ReportError

ROOT = Path(__file__).resolve().parent.parent
N_STACK_CASE = ROOT / "tests" / "cases" / "n_stack" / "n_stack.json"
KIT_LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL = "nokit_ebufn_2"


@pytest.fixture(scope="module")
def header():
    return header_module.read(KIT_LIBERTY)


def arc(group):
    grid = {"slews_ns": [0.1, 0.2, 0.4], "loads_pf": [0.01, 0.02], "delay_ns": [[1, 2], [3, 4], [5, 6]],
            "transition_ns": [[1, 2], [3, 4], [5, 6]]}
    worst = {"ratio": 0.75, "name": "delay", "i": 0, "j": 0, "error_ns": 0.001}
    return {"cell": CELL, "timing_type": group, "rise": grid, "fall": grid,
            "refinement": {"passes": 2, "runs": 3, "points": 40, "iterations": 1000, "misses": {},
                           "worst": {"rise": worst, "fall": worst}}}


def disable_summary():
    worst = {"cell": CELL, "edge": "rise", "slew_ns": 2.2, "load_pf": 0.5, "figure": "delay", "direct_ps": 100.0,
             "table_ps": 101.5, "error_ps": 1.5, "error_pct": 1.5, "allowed_ps": 5.0, "passed": True}
    candidates = [{"name": "output-fixed", "describe": "the output has moved", "median_pct": 15.25, "entries": 42,
                   "per_cell": {CELL: 36.1}},
                  {"name": "current-half", "describe": "the current has fallen", "median_pct": 21.6, "entries": 42,
                   "per_cell": {CELL: 25.0}}]
    return {"convention": {"name": "output-fixed", "describe": "the output has moved 10% of VDD"},
            "candidates": candidates, "study_pct": 15.25, "study_run": "run of the study at tt",
            "convention_run": "run of the choice", "chosen_over": ["tt", "ss", "ff"], "current_margin": 2.0, "minimum_current_ratio": 10.0, "least_pre_edge_ratio": 19.03,
            "resistances_ohm": {CELL: 34821.43},
            "kit_flatness": {CELL: 0.5422},
            "unseen": {"passed": True, "points": 18, "bound_pct": 5.0, "bound_ps": 2.0, "slews_ns": [0.05, 2.2],
                       "loads_pf_per_drive": [0.0035, 0.25], "per_cell": {CELL: worst}, "misses": []},
            "kit_median": {"passed": True, "overall_pct": 20.49, "entries": 608, "clamped": 76, "bound_pct": 25.0,
                           "per_cell": {CELL: 55.9}}}


def direct_points():
    """Pre-edge ratios of the unseen-point runs; the least of each edge is neither first nor last."""
    return [{"edge": "rise", "pre_edge_ratio": [29.91, 29.87]}, {"edge": "fall", "pre_edge_ratio": [19.52, 19.61]},
            {"edge": "rise", "pre_edge_ratio": [29.95, 29.43]}, {"edge": "fall", "pre_edge_ratio": [19.03, 19.55]},
            {"edge": "rise", "pre_edge_ratio": [29.88, 29.96]}, {"edge": "fall", "pre_edge_ratio": [19.58, 19.49]}]


def rise_only(data):
    data["disable_direct"][CELL] = [point for point in data["disable_direct"][CELL] if point["edge"] == "rise"]


def results():
    worst = {"setting": "cheap", "cell": CELL, "group": "combinational", "edge": "rise", "corner_point": "fastest",
             "figure": "transition", "reference_ps": 100.0, "value_ps": 100.4}
    z_rows = [{"cell": CELL, "a_level": level, "edge": edge, "transient_ff": t, "ac_ff": ac,
               "difference_ff": t - ac, "bound_ff": 1.5, "written": written, "passed": abs(t - ac) <= 1.5}
              for level, edge, t, ac, written in (("0", "rise", 5.5, 5.7, True), ("0", "fall", 3.2, 5.1, False),
                                                  ("1", "rise", 3.9, 4.6, False), ("1", "fall", 6.3, 6.6, True))]
    z = {CELL: {"a_levels": {"0": {"rise_full_swing_pf": 0.0045, "fall_full_swing_pf": 0.0049,
                                   "ac_full_swing_pf": 0.0047},
                             "1": {"rise_full_swing_pf": 0.0057, "fall_full_swing_pf": 0.0053,
                                   "ac_full_swing_pf": 0.0056}}}}
    edges = [{"pin": pin, "edge": edge, "state": f"{other}=0", "capacitance_pf": value}
             for pin, other, edge, value in (("A", "TE_B", "rise", 0.0033), ("A", "TE_B", "fall", 0.0034),
                                             ("TE_B", "A", "rise", 0.0061), ("TE_B", "A", "fall", 0.0063))]
    second = [{"pin": "A", "state": "TE_B=0", "ac_capacitance_pf": 0.0033},
              {"pin": "TE_B", "state": "A=0", "ac_capacitance_pf": 0.0062}]
    return {
        "summary": {"run": "run of a test", "corner": "tt", "cells": [CELL], "written": [CELL], "left_out": {},
                    "tristate": [CELL], "groups": {CELL: ["combinational", "three_state_enable"]},
                    "step": {"name": "cheap"}, "bench": {"hold_ns": 1.5, "gap_ns": 0.1}, "workers": 2,
                    "stages": [{"name": "arc tables", "runs": 3, "points": 40, "seconds": 1.25}],
                    "disable": disable_summary()},
        "study": {"reference": {"name": "fine", "options": "method=trap", "max_step_ps": 0.25},
                  "reference_iterations": 5000, "cells": [CELL], "error_ps": 0.5, "error_pct": 0.5,
                  "chosen": "cheap",
                  "candidates": [{"name": "cheap", "options": "method=trap", "max_step_ps": 50.0, "passed": True,
                                  "iterations": 100, "seconds": 1.0, "worst": worst}]},
        "capacitance": {"pins": {CELL: {"edges": edges, "second": second}},
                        "z": z, "z_check": {"bound_ff": 1.5, "passed": True, "rows": z_rows}},
        "disable_direct": {CELL: direct_points()},
        "n_stack": json.loads(N_STACK_CASE.read_text()),
    }


def write_folder(folder, data):
    for name in ("summary", "study", "capacitance", "disable_direct", "n_stack"):
        (folder / f"{name}.json").write_text(json.dumps(data[name]))
    (folder / "arcs").mkdir()
    for group in timing_report.GROUPS + ("three_state_disable",):
        (folder / "arcs" / f"{CELL}.{group}.json").write_text(json.dumps(arc(group)))


@pytest.fixture
def folder(tmp_path):
    write_folder(tmp_path, results())
    return tmp_path


def test_report_states_the_header_has_no_disable_convention(folder, header):
    text = timing_report.render(timing_report.load(folder), header)
    assert "The shipped header states no convention for three-state disable delays" in text
    assert "| slew_derate_from_library | 1 |" in text
    assert "| TIMING_DELAY_7x7ds1 index_2 | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |" in text


def test_step_study_error_is_computed_by_hand(folder, header):
    # 100.4 ps against a 100 ps reference: +0.4 ps and +0.4%
    text = timing_report.render(timing_report.load(folder), header)
    assert "| cheap | `method=trap` | 50 | +0.400 ps, +0.400% |" in text
    assert "Chosen: `cheap`." in text


def test_z_bound_paragraph_uses_the_largest_difference_and_the_smallest_ac(folder, header):
    # written rows: differences -0.2 and -0.3 fF, AC 5.7 and 6.6 fF; the rows not written differ by -1.9 and -0.7 fF
    text = timing_report.render(timing_report.load(folder), header)
    assert "The largest difference there in this run is 0.300 fF, 1.200 fF under the bound" in text
    assert "the smallest written AC figure is 5.700 fF, so the bound is under half of it (2.850 fF)" in text
    assert "their largest difference in this run is 1.900 fF" in text


def test_z_table_gives_both_figures_of_every_cell_level_and_edge(folder, header):
    text = timing_report.render(timing_report.load(folder), header)
    assert "| nokit_ebufn_2 | 0 | rise | 5.500 | 5.700 | -0.200 | 4.500 | 4.700 | pass |" in text
    assert "| nokit_ebufn_2 | 0 | fall | 3.200 | 5.100 | -1.900 | 4.900 | 4.700 | not written |" in text
    assert "| nokit_ebufn_2 | 1 | fall | 6.300 | 6.600 | -0.300 | 5.300 | 5.600 | pass |" in text


def test_pin_second_simulation_percentages_by_hand(folder, header):
    # TE_B: rise 6.1 and fall 6.3 fF against 6.2 fF by AC
    text = timing_report.render(timing_report.load(folder), header)
    assert "| nokit_ebufn_2 | TE_B | A=0 | 6.100 | 6.300 | 6.200 | -1.61 | +1.61 |" in text


@pytest.mark.parametrize("missing", ["summary.json", "study.json", "capacitance.json", "disable_direct.json",
                                     f"arcs/{CELL}.three_state_enable.json", "n_stack.json"])
def test_a_missing_result_fails_naming_it(folder, missing):
    (folder / missing).unlink()
    with pytest.raises(ReportError, match=f"{missing}: missing"):
        timing_report.load(folder)


def test_garbled_json_fails_naming_the_file(folder):
    (folder / "study.json").write_text("{ not json")
    with pytest.raises(ReportError, match="study.json: not JSON"):
        timing_report.load(folder)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["capacitance"]["pins"][CELL].__setitem__("second", []), "no pin has a second simulation"),
    (lambda d: d["capacitance"]["z_check"].__setitem__("rows", []), "z_check: no rows"),
    (lambda d: d["summary"].pop("bench"), "summary: no bench"),
    (lambda d: d["study"]["candidates"][0]["worst"].__setitem__("value_ps", "100.4"), "is not a number"),
    (lambda d: d["capacitance"]["z_check"]["rows"][0].__setitem__("ac_ff", None), "is not a number"),
], ids=["no second simulation", "no Z rows", "no bench", "text figure", "missing AC figure"])
def test_incomplete_or_garbled_results_fail(tmp_path, header, change, message):
    data = copy.deepcopy(results())
    change(data)
    write_folder(tmp_path, data)
    with pytest.raises(ReportError, match=message):
        timing_report.render(timing_report.load(tmp_path), header)


def test_disable_section_gives_the_worst_unseen_point_and_both_medians(folder, header):
    text = timing_report.render(timing_report.load(folder), header)
    assert "| nokit_ebufn_2 | +1.50 ps (+1.50%) | 5.00 ps | rise delay at 2.2 ns, 500 fF | 55.9% | 36.1% |" in text
    assert "Kit median: 20.5% over 608 delay entries (76 read at the end of our load index)" in text
    assert "The study gave 15.2% for this convention at corner tt (the run of the study at tt)." in text


def test_the_convention_is_said_to_be_chosen_over_every_corner(folder, header):
    part = section(timing_report.render(timing_report.load(folder), header), "## Disable arcs")
    assert ("Convention `output-fixed`: the delay runs from the enable pin's 50% point until the output has moved 10% "
            "of VDD.") in part
    assert ("`ubet study` runs the convention study at every corner, and `ubet convention` chose this one convention "
            "over tt, ss and ff (the run of the choice)") in part
    assert "chosen at" not in part and "doc/disable_convention.md" not in part


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_the_study_median_is_that_of_the_chosen_convention_in_either_order(tmp_path, header, order):
    # the second candidate chosen: its 25.0% for the cell, not the first one's 36.1%
    data = copy.deepcopy(results())
    found = data["summary"]["disable"]
    found.update(convention={"name": "current-half", "describe": "the current has fallen to half"}, study_pct=21.6)
    if order == "reversed":
        found["candidates"].reverse()
    write_folder(tmp_path, data)
    text = timing_report.render(timing_report.load(tmp_path), header)
    assert "| nokit_ebufn_2 | +1.50 ps (+1.50%) | 5.00 ps | rise delay at 2.2 ns, 500 fF | 55.9% | 25.0% |" in text
    assert "The study gave 21.6% for this convention at corner tt" in text


RULE = ("Every disable point of a cell runs on the pull-resistor bench: Z carries its load and one resistor to the "
        "rail opposite its driven level, of VDD / (20 x I), where I is the larger threshold current (W/L x 1e-7 A) "
        "over the transistors of the two output stacks and 20 is the current margin 2 times the least ratio of 10 "
        "that every disable point must show.")
# the figures of tests/cases/n_stack/n_stack.json
STUDY = ("it moved the rising disable delays by +5.0 to +30.0% and their transitions by +20.0 to +60.0% at the first, "
         "middle and last slew of each cell's rising disable table (the lower middle one of an even count) and the "
         "convention's fixed load, where the same runs with the resistor of the rule repeated the written entries "
         "within 0.40 fs (bound 1 fs): the 2 ngspice runs of the n-stack study, `n_stack.json`, in the run of a test, "
         "step cheap.")


def section(text, heading):
    start = text.index(f"\n{heading}\n")
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def test_the_pull_resistor_rule_and_each_cells_resistor_are_stated(folder, header):
    # 34821.43 ohm is 34.821 kohm; the least rise (n stack) ratio is 29.43 and the least fall (p stack) 19.03
    part = section(timing_report.render(timing_report.load(folder), header), "## Disable arcs")
    assert RULE in part
    assert ("| cell | pull resistor kohm | n stack ratio | p stack ratio |\n|---|---|---|---|\n"
            "| nokit_ebufn_2 | 34.821 | 29.4 | 19.0 |\n") in part
    assert STUDY in part


def test_the_least_ratio_of_each_stack_in_either_order(folder):
    summary = timing_report.load(folder)["summary"]
    points = direct_points()
    backwards = [dict(point, pre_edge_ratio=point["pre_edge_ratio"][::-1]) for point in points[::-1]]
    for listed in (points, backwards):
        assert timing_report.pull_resistors(summary, {CELL: listed}) == [(CELL, 34821.43, 29.43, 19.03)]


def test_a_ratio_of_zero_fails(folder):
    summary = timing_report.load(folder)["summary"]
    points = direct_points()
    points[3] = dict(points[3], pre_edge_ratio=[19.03, 0.0])
    with pytest.raises(ReportError, match=r"nokit_ebufn_2\[3\] pre_edge_ratio: \[19.03, 0.0\] holds a ratio that is not "
                                          r"above 0"):
        timing_report.pull_resistors(summary, {CELL: points})


def test_the_rule_takes_its_factors_from_the_summary(folder):
    summary = timing_report.load(folder)["summary"]
    summary["disable"]["minimum_current_ratio"] = 12.0
    assert timing_report.pull_resistor_factors(summary) == (2.0, 12.0)
    assert "of VDD / (24 x I)" in timing_report.pull_resistor_rule(2.0, 12.0)
    del summary["disable"]["minimum_current_ratio"]
    with pytest.raises(ReportError, match="summary disable: no minimum_current_ratio"):
        timing_report.pull_resistor_factors(summary)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["summary"]["disable"].pop("resistances_ohm"), "summary disable: no resistances_ohm"),
    (lambda d: d["summary"]["disable"]["resistances_ohm"].clear(), "summary disable resistances_ohm: no nokit_ebufn_2"),
    (lambda d: d["summary"]["disable"]["resistances_ohm"].__setitem__(CELL, 0.0), "0.0 is not above 0"),
    (lambda d: d["summary"]["disable"].pop("current_margin"), "summary disable: no current_margin"),
    (lambda d: d["disable_direct"].clear(), "disable_direct.json: no nokit_ebufn_2"),
    (rise_only, "disable_direct.json nokit_ebufn_2: no fall point"),
    (lambda d: d["disable_direct"][CELL][1].__setitem__("pre_edge_ratio", []),
     r"nokit_ebufn_2\[1\] pre_edge_ratio: not a non-empty list"),
    (lambda d: d["disable_direct"][CELL][0]["pre_edge_ratio"].__setitem__(0, "29.9"), "'29.9' is not a number"),
    (lambda d: d["summary"]["disable"].pop("unseen"), "summary disable: no unseen"),
    (lambda d: d["summary"]["disable"]["convention"].__setitem__("name", "nokit"), "is not a candidate"),
    (lambda d: d["summary"]["disable"]["kit_median"]["per_cell"].clear(), "no nokit_ebufn_2"),
    (lambda d: d["summary"]["disable"]["candidates"][0]["per_cell"].clear(),
     "summary disable candidate: no nokit_ebufn_2"),
    (lambda d: d["summary"]["disable"].pop("chosen_over"), "summary disable: no chosen_over"),
    (lambda d: d["summary"]["disable"].__setitem__("chosen_over", ["ss", "ff"]),
     r"chosen over \['ss', 'ff'\], not over tt"),
    (lambda d: d["summary"]["disable"].__setitem__("chosen_over", "tt"), "chosen over 'tt', not over tt"),
    (lambda d: d["summary"]["disable"].pop("study_pct"), "summary disable: no study_pct"),
    (lambda d: d["summary"]["disable"].__setitem__("study_pct", "15.25"), "'15.25' is not a number"),
    (lambda d: d["summary"]["disable"].__setitem__("study_pct", 21.6),
     "study_pct 21.6 is not the study's 15.25 of output-fixed"),
    (lambda d: d["summary"]["disable"].pop("study_run"), "summary disable: no study_run"),
    (lambda d: d["summary"]["disable"].pop("convention_run"), "summary disable: no convention_run"),
], ids=["no resistances", "no resistance of the cell", "zero resistance", "no current margin",
        "no direct runs of the cell", "no fall point", "no ratio", "text ratio", "no unseen points",
        "chosen not a candidate", "no kit median of the cell", "no study median of the cell", "no chosen_over",
        "not chosen over the corner", "chosen_over not a list", "no study figure", "text study figure",
        "study figure of another candidate", "no study run", "no convention run"])
def test_incomplete_disable_results_fail(tmp_path, header, change, message):
    data = copy.deepcopy(results())
    change(data)
    write_folder(tmp_path, data)
    with pytest.raises(ReportError, match=message):
        timing_report.render(timing_report.load(tmp_path), header)


# the n-stack study's record

def test_the_n_stack_figures_are_the_records(folder):
    study = timing_report.load(folder)["n_stack"]
    assert study.run == "run of a test" and study.step == "cheap" and study.runs == 2 and study.cells == (CELL,)
    assert study.delay_pct == pytest.approx((5.0, 30.0), abs=1e-9)
    assert study.transition_pct == pytest.approx((20.0, 60.0), abs=1e-9)
    assert study.agreement_ns == 1e-6
    assert study.largest_difference_ns == pytest.approx(4e-7, abs=1e-15)


def test_the_largest_delay_change_by_hand(folder, header):
    # at 0.3294 ns: 0.16250039 - 0.1250003 = 0.03750009 ns, which is 0.3 of 0.1250003 ns: +30.0%, the largest
    row = json.loads(N_STACK_CASE.read_text())["rows"][1]
    assert (row["rule"]["delay_ns"], row["n_stack"]["delay_ns"]) == (0.1250003, 0.16250039)
    assert row["change_pct"]["delay"] == pytest.approx(30.0, abs=1e-9)
    assert timing_report.load(folder)["n_stack"].delay_pct[1] == pytest.approx(30.0, abs=1e-9)
    assert "disable delays by +5.0 to +30.0%" in timing_report.render(timing_report.load(folder), header)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_the_range_and_the_largest_difference_in_either_order(order):
    record = json.loads(N_STACK_CASE.read_text())
    if order == "reversed":
        record["rows"] = record["rows"][::-1]
    study = timing_report.n_stack_figures(record, "tt", [CELL])
    assert study.delay_pct == pytest.approx((5.0, 30.0), abs=1e-9)
    assert study.transition_pct == pytest.approx((20.0, 60.0), abs=1e-9)
    assert study.largest_difference_ns == pytest.approx(4e-7, abs=1e-15)


@pytest.mark.parametrize("values", [(5.0, 30.0), (30.0, 5.0), (-2.5, 7.5), (7.5, -2.5)])
def test_the_span_of_two_unequal_values_in_either_order(values):
    assert timing_report.span(list(values)) == (min(values), max(values))


def change_row(index, part, key, value):
    def edit(record):
        record["rows"][index][part][key] = value
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.pop("run"), r"n_stack.json: no run"),
    (lambda r: r.pop("rows"), r"n_stack.json: no rows"),
    (lambda r: r["rows"][1].pop("n_stack"), r"n_stack.json rows\[1\]: no n_stack"),
    (lambda r: r["rows"][2]["change_pct"].pop("transition"), r"rows\[2\] change_pct: no transition"),
    (lambda r: r["step"].pop("name"), r"n_stack.json step: no name"),
    (lambda r: r.__setitem__("rows", {"0": r["rows"][0]}), r"n_stack.json rows: not a non-empty list"),
    (lambda r: r.__setitem__("rows", []), r"n_stack.json rows: not a non-empty list"),
    (lambda r: r.__setitem__("runs", "2"), r"n_stack.json runs: '2' is not a count of runs"),
    (lambda r: r.__setitem__("run", 7), r"n_stack.json run: 7 is not a text"),
    (lambda r: r["rows"].__setitem__(0, [1, 2]), r"n_stack.json rows\[0\]: no cell"),
    (change_row(0, "rule", "delay_ns", "0.08"), r"rows\[0\] rule delay_ns: '0.08' is not a number"),
    (change_row(0, "n_stack", "transition_ns", None), r"rows\[0\] n_stack transition_ns: None is not a number"),
    (change_row(1, "written", "delay_ns", float("nan")), r"rows\[1\] written delay_ns: nan is not finite"),
    (change_row(0, "change_pct", "delay", True), r"rows\[0\] change_pct delay: True is not a number"),
    (lambda r: r["rows"][2].__setitem__("slew_ns", -2.5074), r"rows\[2\] slew_ns: -2.5074 is not above 0"),
    (change_row(2, "rule", "delay_ns", 0.250002), r"rows\[2\] delay: the rule run's 0.250002 ns does not repeat the "
                                                  r"written 0.25 ns within 1e-06 ns"),
    (change_row(0, "change_pct", "delay", 26.0), r"rows\[0\] change_pct delay: 26.0 is not the change from 0.08 to "
                                                 r"0.1 ns"),
    (lambda r: r["rows"][1].__setitem__("edge", "fall"), r"rows\[1\] edge: 'fall'"),
    (lambda r: r["rows"][1].__setitem__("cell", "nokit_ebufn_4"), r"rows of nokit_ebufn_2, nokit_ebufn_4; the written "
                                                                   r"tri-state cells are nokit_ebufn_2"),
    (lambda r: [row.__setitem__("cell", "other") for row in r["rows"]],
     r"rows of other; the written tri-state cells are nokit_ebufn_2"),
    (lambda r: r.__setitem__("corner", "ff"), r"n_stack.json corner: 'ff', not the build's corner 'tt'"),
    (lambda r: r.__setitem__("passed", False), r"n_stack.json: the stage failed"),
    (lambda r: r.__setitem__("agreement_ns", 0.0), r"n_stack.json agreement_ns: 0.0 is not above 0"),
], ids=["no run", "no rows", "no n-stack figures", "no transition change", "no step name", "rows not a list",
        "no row", "text run count", "run not a text", "row not a mapping", "text figure", "missing figure",
        "NaN figure", "bool change", "negative slew", "rule run not repeated", "change not of its figures", "fall row",
        "a cell not written", "written cell missing", "other corner", "failed stage", "zero bound"])
def test_a_garbled_n_stack_record_fails_in_one_line(tmp_path, header, edit, message):
    data = copy.deepcopy(results())
    edit(data["n_stack"])
    write_folder(tmp_path, data)
    with pytest.raises(ReportError, match=message) as caught:
        timing_report.render(timing_report.load(tmp_path), header)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("text, message", [("{ not json", "n_stack.json: not JSON"),
                                           ("[]", "n_stack.json: not a mapping")], ids=["not JSON", "a list"])
def test_a_record_that_is_no_mapping_fails(folder, text, message):
    (folder / "n_stack.json").write_text(text)
    with pytest.raises(ReportError, match=message) as caught:
        timing_report.load(folder)
    assert "\n" not in str(caught.value)


def test_a_missing_n_stack_record_says_what_writes_it(folder):
    (folder / "n_stack.json").unlink()
    with pytest.raises(ReportError, match=r"n_stack.json: missing: the n-stack study of `ubet library` writes "
                                          r"it") as caught:
        timing_report.load(folder)
    assert "\n" not in str(caught.value)
