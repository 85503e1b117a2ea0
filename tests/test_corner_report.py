"""The corners side by side in the timing report, from a summary, signoff's report and a path record made here."""

import datetime
import json
import os
from pathlib import Path

import pytest

from test_paths import record
from ubet.views import corner_report, signoff_figures
from ubet.views.timing_report import ReportError

GOOD = Path(__file__).resolve().parent / "cases" / "signoff" / "good.json"
# sha256 of no bytes
EMPTY_SHA256 = "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855"
PATHS = ("`bus` +5.00% to bus, -3.00% through receiver; `mixed_bus` +7.00% to bus, -3.00% through receiver; "
         "`weak_bus` +9.50% to bus, -3.00% through receiver")


def summary(corner="tt"):
    disable = {"kit_median": {"overall_pct": 12.74, "bound_pct": 25.0}, "study_pct": 12.46,
               "study_run": f"study run of nokit at {corner}", "convention_run": "run of the choice",
               "chosen_over": ["tt", "ss", "ff"], "convention": {"name": "output-10pct-fixed-load"}}
    return {"corner": corner, "run": f"run of nokit at {corner}", "written": ["sg13g2_ebufn_2", "sg13g2_mux2_1"],
            "tristate": ["sg13g2_ebufn_2"], "disable": disable}


def paths(corner):
    return dict(record(), run=f"path run of nokit at {corner}")


def row(corner, data=None, signoff=None):
    return corner_report.corner_row(corner, summary(corner) if data is None else data, signoff_figures.read(GOOD),
                                    paths(corner), ["TE_B"], signoff)


def test_each_corner_gives_its_figures_and_runs():
    text = corner_report.render([row("tt"), row("ss")])
    assert (f"| tt | 2 [1] | `library` OPEN [2] | 6.26% (at most 25%) [2] | 12.7% [1], study 12.5% [3] (at most 25%) "
            f"| {PATHS} [4] |") in text
    assert (f"| ss | 2 [5] | `library` OPEN [2] | 8.50% (at most 25%) [2] | 12.7% [5], study 12.5% [6] (at most 25%) "
            f"| {PATHS} [7] |") in text
    assert ("| [1] | `ubet library --corner tt` | run of nokit at tt |\n"
            "| [2] | signoff on `library` | signoff 1.6c on `library`; its report names no time |\n"
            "| [3] | `ubet study --corner tt` | study run of nokit at tt |\n"
            "| [4] | `ubet check paths --corner tt` | path run of nokit at tt |\n"
            "| [5] | `ubet library --corner ss` | run of nokit at ss |\n") in text
    assert "| [7] | `ubet check paths --corner ss` | path run of nokit at ss |\n" in text
    assert "### Worst arcs error per class" in text


def test_the_study_figure_is_the_corners_own():
    # 12.74% written against 28.46% in the study: each rounds on its own, and neither is the other
    data = summary()
    data["disable"]["study_pct"] = 28.46
    assert "| 12.7% [1], study 28.5% [3] (at most 25%) |" in corner_report.render([row("tt", data)])


def test_the_convention_is_one_chosen_over_every_corner():
    text = corner_report.render([row("tt"), row("ss")])
    assert ("One disable convention, `output-10pct-fixed-load`, is used at every corner. `ubet study` runs the "
            "convention study at each corner and `ubet convention` chose it over tt, ss and ff (the run of the "
            "choice).") in text
    assert "chosen at" not in text


@pytest.mark.parametrize("runs, marks", [(("signoff A", "signoff B"), ("[2]", "[6]")),
                                         (("signoff B", "signoff A"), ("[2]", "[6]")),
                                         (("signoff A", "signoff A"), ("[2]", "[2]"))],
                         ids=["two runs", "two runs reversed", "one run"])
def test_each_signoff_run_is_its_own_note(runs, marks):
    text = corner_report.render([row("tt", signoff=runs[0]), row("ss", signoff=runs[1])])
    assert f"| tt | 2 [1] | `library` OPEN {marks[0]} |" in text
    assert f"| ss | 2 [5] | `library` OPEN {marks[1]} |" in text
    assert f"| {marks[0]} | signoff on `library` | {runs[0]} |" in text
    assert f"| {marks[1]} | signoff on `library` | {runs[1]} |" in text
    assert text.count("| signoff on `library` |") == len(set(runs))


def test_a_corner_without_signoffs_median_fails():
    with pytest.raises(ReportError, match="gives 0 plain kit medians"):
        row("ff")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(corner="ss"), "the summary is of corner ss"),
    (lambda data: data.pop("run"), "no run"),
    (lambda data: data.update(run=""), "corner tt run: '' is not a text"),
    (lambda data: data["disable"].pop("kit_median"), "no kit_median"),
    (lambda data: data["disable"]["kit_median"].pop("overall_pct"), "no overall_pct"),
    (lambda data: data["disable"]["kit_median"].update(bound_pct=None), "bound_pct: None is not a number"),
    (lambda data: data["disable"].pop("study_pct"), "corner tt disable: no study_pct"),
    (lambda data: data["disable"].update(study_pct="12.46"), "study_pct: '12.46' is not a number"),
    (lambda data: data["disable"].pop("study_run"), "corner tt disable: no study_run"),
    (lambda data: data["disable"].update(study_run=None), "study_run: None is not a text"),
    (lambda data: data["disable"].pop("convention_run"), "corner tt disable: no convention_run"),
    (lambda data: data["disable"].pop("chosen_over"), "corner tt disable: no chosen_over"),
    (lambda data: data["disable"].update(chosen_over=["ss", "ff"]), r"chosen over \['ss', 'ff'\], not over tt"),
    (lambda data: data["disable"].pop("convention"), "corner tt disable: no convention"),
], ids=["other corner", "no run", "empty run", "no kit median", "no kit figure", "no kit bound", "no study figure",
        "text study figure", "no study run", "study run not a text", "no convention run", "no chosen_over",
        "not chosen over the corner", "no convention"])
def test_a_missing_or_garbled_summary_fails(change, message):
    data = summary()
    change(data)
    with pytest.raises(ReportError, match=message):
        corner_report.render([row("tt", data)])


@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop("run"), "corner tt paths: no run"),
    (lambda found: found.update(run=""), "corner tt paths run: '' is not a text"),
], ids=["no run", "empty run"])
def test_a_path_record_without_its_run_fails(change, message):
    found = paths("tt")
    change(found)
    with pytest.raises(ReportError, match=message):
        corner_report.corner_row("tt", summary(), signoff_figures.read(GOOD), found, ["TE_B"])


def test_an_empty_signoff_run_fails():
    with pytest.raises(ReportError, match="corner tt signoff run: '' is not a text"):
        row("tt", signoff="")


@pytest.mark.parametrize("key, value, message", [
    ("name", "current-50pct", "corner ss was built with current-50pct of the run of the choice, corner tt with "
                              "output-10pct-fixed-load"),
    ("run", "run of another choice", "corner ss was built with output-10pct-fixed-load of the run of another choice"),
], ids=["another convention", "another choice"])
def test_corners_built_with_different_choices_fail(key, value, message):
    data = summary("ss")
    if key == "name":
        data["disable"]["convention"]["name"] = value
    else:
        data["disable"]["convention_run"] = value
    for rows in ([row("tt"), row("ss", data)], [row("ss", data), row("tt")]):
        with pytest.raises(ReportError, match="was built with"):
            corner_report.render(rows)
    with pytest.raises(ReportError, match=message):
        corner_report.render([row("tt"), row("ss", data)])


def test_the_convention_record_must_agree_with_the_builds():
    rows = [row("tt"), row("ss")]
    record_of = {"chosen": "output-10pct-fixed-load", "run": "run of the choice", "corners": ["tt", "ss", "ff"]}
    assert "(the run of the choice)" in corner_report.render(rows, record_of)
    for key, value in (("chosen", "current-50pct"), ("run", "run of another choice"), ("corners", ["tt", "ss"])):
        with pytest.raises(ReportError, match="the convention record chose"):
            corner_report.render(rows, dict(record_of, **{key: value}))
    with pytest.raises(ReportError, match="convention record: no run"):
        corner_report.render(rows, {"chosen": "output-10pct-fixed-load", "corners": ["tt", "ss", "ff"]})


def test_no_corner_built_fails():
    with pytest.raises(ReportError, match="no corner was built"):
        corner_report.render([])


def test_a_corner_left_out_is_said_with_its_reason():
    data = {**summary("ff"), "corner_left_out": "the disable delays miss the kit median: 49.1%"}
    text = corner_report.render([row("tt"), corner_report.left_out_row("ff", data)])
    assert ("Corner ff is left out of the release, and signoff/pending lists it: the disable delays miss the kit "
            "median: 49.1% (the run of nokit at ff).") in text
    assert "| ff |" not in text and "--corner ff" not in text
    with pytest.raises(ReportError, match="no corner_left_out"):
        corner_report.left_out_row("ff", summary("ff"))
    data["disable"]["convention_run"] = "run of another choice"
    with pytest.raises(ReportError, match="corner ff was built with"):
        corner_report.render([row("tt"), corner_report.left_out_row("ff", data)])


# signoff's run

def signoff_report(folder, inputs, when=datetime.datetime(2026, 12, 24, 0, 5, 59, tzinfo=datetime.timezone.utc)):
    path = folder / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "name": "corners", "verdict": "OPEN", "inputs": inputs}))
    os.utime(path, (when.timestamp(), when.timestamp()))
    return path


def test_signoffs_run_names_the_corners_liberty(tmp_path):
    # the report's time in UTC, to the minute; the first 12 hex digits of the Liberty's sha256
    (tmp_path / "ubet_ss.lib").write_bytes(b"")
    path = signoff_report(tmp_path, {"build/lib/ss/ubet_ss.lib": EMPTY_SHA256,
                                     "build/lib/ss/ubet_ss_sample.lib": "0" * 64})
    expected = ("signoff 1.6c on `corners`, report of 2026-12-24 00:05 UTC, `build/lib/ss/ubet_ss.lib` sha256 "
                "e3b0c44298fc")
    assert corner_report.signoff_run(path, "ss") == expected
    assert corner_report.signoff_run(path, "ss", tmp_path / "ubet_ss.lib") == expected
    text = corner_report.render([row("ss", signoff=expected)])
    assert f"| [2] | signoff on `library` | {expected} |" in text


@pytest.mark.parametrize("inputs, message", [
    ({"build/lib/ss/ubet_ss.lib": EMPTY_SHA256}, "judged 0 files ubet_ff.lib, not one"),
    ({"build/lib/ff/ubet_ff_sample.lib": EMPTY_SHA256}, "judged 0 files ubet_ff.lib, not one"),
    ({"build/lib/ff/ubet_ff.lib": EMPTY_SHA256, "other/lib/ff/ubet_ff.lib": EMPTY_SHA256},
     "judged 2 files ubet_ff.lib, not one"),
    ({"build/lib/ff/ubet_ff.lib": EMPTY_SHA256[:-1]}, "is not a sha256"),
    ({"build/lib/ff/ubet_ff.lib": None}, "None is not a sha256"),
    (["build/lib/ff/ubet_ff.lib"], "inputs: not a mapping"),
], ids=["another corner", "the sample alone", "two libraries", "short digest", "no digest", "inputs not a mapping"])
def test_a_signoff_run_that_did_not_judge_the_corner_fails(tmp_path, inputs, message):
    with pytest.raises(ReportError, match=message):
        corner_report.signoff_run(signoff_report(tmp_path, inputs), "ff")


def test_a_signoff_run_of_another_library_fails(tmp_path):
    (tmp_path / "ubet_ss.lib").write_text("library (nokit) { }\n")
    path = signoff_report(tmp_path, {"build/lib/ss/ubet_ss.lib": EMPTY_SHA256})
    with pytest.raises(ReportError, match="signoff judged another ubet_ss.lib than"):
        corner_report.signoff_run(path, "ss", tmp_path / "ubet_ss.lib")
    with pytest.raises(ReportError, match="nokit.lib: missing"):
        corner_report.signoff_run(path, "ss", tmp_path / "nokit.lib")


@pytest.mark.parametrize("text, message", [(None, "report.json: missing"), ("{ not json", "report.json: not JSON"),
                                           ('{"version": "1.6c", "name": "corners"}', "report.json: no inputs")],
                         ids=["missing", "not JSON", "no inputs"])
def test_a_missing_or_garbled_signoff_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError, match=message):
        corner_report.signoff_run(path, "ss")
