"""The corners side by side in the timing report, from a summary, signoff's report and a path record made here."""

from pathlib import Path

import pytest

from test_paths import record
from ubet.views import corner_report, signoff_figures
from ubet.views.timing_report import ReportError

GOOD = Path(__file__).resolve().parent / "cases" / "signoff" / "good.json"


def summary(corner="tt"):
    return {"corner": corner, "run": f"run of nokit at {corner}", "written": ["sg13g2_ebufn_2", "sg13g2_mux2_1"],
            "tristate": ["sg13g2_ebufn_2"], "disable": {"kit_median": {"overall_pct": 12.74, "bound_pct": 25.0}}}


def test_each_corner_gives_its_figures_and_runs():
    figures = signoff_figures.read(GOOD)
    rows = [corner_report.corner_row(corner, summary(corner), figures, record(), ["TE_B"]) for corner in ("tt", "ss")]
    text = corner_report.render(rows)
    assert ("| tt | 2 | run of nokit at tt | `library` OPEN | 6.26% (at most 25%) | 12.7% (at most 25%) | `bus` "
            "+5.00% to bus, -3.00% through receiver; `mixed_bus` +7.00% to bus, -3.00% through receiver; `weak_bus` "
            "+9.50% to bus, -3.00% through receiver |") in text
    assert "| ss | 2 | run of nokit at ss |" in text and "8.50% (at most 25%)" in text
    assert "tt: the run of nokit; ss: the run of nokit." in text
    assert "### Worst arcs error per class" in text


def test_a_corner_without_signoffs_median_fails():
    with pytest.raises(ReportError, match="gives 0 plain kit medians"):
        corner_report.corner_row("ff", summary("ff"), signoff_figures.read(GOOD), record(), ["TE_B"])


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(corner="ss"), "the summary is of corner ss"),
    (lambda data: data.pop("run"), "no run"),
    (lambda data: data["disable"].pop("kit_median"), "no kit_median"),
])
def test_a_missing_or_garbled_summary_fails(change, message):
    data = summary()
    change(data)
    with pytest.raises(ReportError, match=message):
        corner_report.render([corner_report.corner_row("tt", data, signoff_figures.read(GOOD), record(), ["TE_B"])])


def test_a_corner_left_out_is_said_with_its_reason():
    figures = signoff_figures.read(GOOD)
    data = {**summary("ff"), "corner_left_out": "the disable delays miss the kit median: 49.1%"}
    rows = [corner_report.corner_row("tt", summary(), figures, record(), ["TE_B"]),
            corner_report.left_out_row("ff", data)]
    text = corner_report.render(rows)
    assert ("Corner ff is left out of the release, and signoff/pending lists it: the disable delays miss the kit "
            "median: 49.1% (the run of nokit at ff).") in text
    assert "| ff |" not in text
    with pytest.raises(ReportError, match="no corner_left_out"):
        corner_report.left_out_row("ff", summary("ff"))
