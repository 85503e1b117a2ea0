"""The disable convention chosen over every timing corner: choose, tabulated, decide and chosen, study_table and
study."""

import itertools
import json
import math
import re
from types import SimpleNamespace

import pytest

from ubet import convention
from ubet.timing import disable
from ubet.convention import ConventionError
from ubet.timing.disable import Convention

CORNERS = ("tt", "ss", "ff")
BOUND = 25.0
RATIO = 10.0


def study_of(corner, figures, ratio=20.0):
    """A study record holding only what choose reads: the least stack ratio and each candidate's figure."""
    return {"corner": corner, "least_stack_ratio": ratio,
            "candidates": [{"name": name, "median_pct": value} for name, value in figures.items()]}


def studies_of(figures, order=None):
    """figures maps candidate to its figure per corner, in CORNERS order; order lists the candidates."""
    order = order or list(figures)
    return {corner: study_of(corner, {name: figures[name][k] for name in order}) for k, corner in enumerate(CORNERS)}


def with_figure(corner, value, other):
    return tuple(value if c == corner else other for c in CORNERS)


# the least largest figure

@pytest.mark.parametrize("winner, winner_corner, loser_corner, listed", [
    (winner, w, l, listed) for winner in ("case-a", "case-b") for w, l in itertools.product(CORNERS, CORNERS)
    for listed in ("a-first", "b-first")])
def test_the_least_largest_figure_wins_wherever_it_lies(winner, winner_corner, loser_corner, listed):
    # the loser is lower at the other corners, and case-a also wins a tie by name
    loser = "case-b" if winner == "case-a" else "case-a"
    figures = {winner: with_figure(winner_corner, 18.0, 15.0), loser: with_figure(loser_corner, 20.0, 5.0)}
    order = ["case-a", "case-b"] if listed == "a-first" else ["case-b", "case-a"]
    chosen, rows = convention.choose(studies_of(figures, order), BOUND, RATIO)
    assert chosen == winner
    assert [(row["name"], row["largest_pct"]) for row in rows] == [(winner, 18.0), (loser, 20.0)]


@pytest.mark.parametrize("winner", ["case-a", "case-b"])
@pytest.mark.parametrize("listed", ["a-first", "b-first"])
def test_more_corners_met_beat_a_smaller_largest_figure(winner, listed):
    loser = "case-b" if winner == "case-a" else "case-a"
    figures = {winner: (10.0, 10.0, 60.0), loser: (30.0, 26.0, 24.0)}
    order = ["case-a", "case-b"] if listed == "a-first" else ["case-b", "case-a"]
    chosen, rows = convention.choose(studies_of(figures, order), BOUND, RATIO)
    assert chosen == winner
    assert [(row["name"], row["met"], row["largest_pct"]) for row in rows] == [
        (winner, ["tt", "ss"], 60.0), (loser, ["ff"], 30.0)]


@pytest.mark.parametrize("lower", ["case-a", "case-b"])
@pytest.mark.parametrize("listed", ["a-first", "b-first"])
def test_a_tie_goes_to_the_first_by_name(lower, listed):
    # the same corners met and the same largest; the other figures differ either way
    other = "case-b" if lower == "case-a" else "case-a"
    figures = {lower: (20.0, 5.0, 5.0), other: (20.0, 15.0, 10.0)}
    order = ["case-a", "case-b"] if listed == "a-first" else ["case-b", "case-a"]
    chosen, rows = convention.choose(studies_of(figures, order), BOUND, RATIO)
    assert chosen == "case-a"
    assert [row["name"] for row in rows] == ["case-a", "case-b"]


# the bound

def test_a_figure_at_the_bound_meets_it_and_one_just_past_does_not():
    figures = {"case-a": (25.0, 1.0, 1.0), "case-b": (25.0001, 0.5, 0.5)}
    chosen, rows = convention.choose(studies_of(figures), BOUND, RATIO)
    assert chosen == "case-a"
    assert [(row["name"], row["met"]) for row in rows] == [("case-a", ["tt", "ss", "ff"]), ("case-b", ["ss", "ff"])]


def test_no_candidate_within_the_bound_still_chooses_the_least_largest():
    figures = {"case-a": (40.0, 30.0, 26.0), "case-b": (35.0, 36.0, 30.0)}
    chosen, rows = convention.choose(studies_of(figures), BOUND, RATIO)
    assert chosen == "case-b"
    assert [(row["name"], row["met"], row["largest_pct"]) for row in rows] == [("case-b", [], 36.0),
                                                                               ("case-a", [], 40.0)]


# the rows

def test_the_rows_by_hand():
    figures = {"case-c": (12.5, 30.0, 7.25), "case-a": (26.0, 24.0, 25.0), "case-b": (3.0, 3.5, 2.0)}
    chosen, rows = convention.choose(studies_of(figures), BOUND, RATIO)
    assert chosen == "case-b"
    assert rows == [
        {"name": "case-b", "met": ["tt", "ss", "ff"], "largest_pct": 3.5,
         "figures": {"tt": 3.0, "ss": 3.5, "ff": 2.0}},
        {"name": "case-a", "met": ["ss", "ff"], "largest_pct": 26.0, "figures": {"tt": 26.0, "ss": 24.0, "ff": 25.0}},
        {"name": "case-c", "met": ["tt", "ff"], "largest_pct": 30.0, "figures": {"tt": 12.5, "ss": 30.0, "ff": 7.25}}]


# every key of the order: the most corners met, then the least largest, then the name; case-e has the least
# largest figure of all but meets no corner
ORDERED = {"case-d": (20.0, 5.0, 5.0), "case-c": (24.0, 5.0, 5.0), "case-a": (30.0, 5.0, 5.0),
           "case-b": (5.0, 30.0, 5.0), "case-e": (26.0, 27.0, 28.0)}


@pytest.mark.parametrize("order", list(itertools.permutations(ORDERED)), ids=lambda order: "-".join(
    name.removeprefix("case-") for name in order))
def test_the_rows_are_in_the_order_of_choice_whatever_the_order_of_the_study(order):
    chosen, rows = convention.choose(studies_of(ORDERED, list(order)), BOUND, RATIO)
    assert chosen == "case-d"
    assert [(row["name"], len(row["met"]), row["largest_pct"]) for row in rows] == [
        ("case-d", 3, 20.0), ("case-c", 3, 24.0), ("case-a", 2, 30.0), ("case-b", 2, 30.0), ("case-e", 0, 28.0)]


def test_one_corner_alone_chooses_the_least_figure():
    chosen, rows = convention.choose({"ss": study_of("ss", {"case-a": 12.0, "case-b": 11.0})}, BOUND, RATIO)
    assert chosen == "case-b"
    assert [(row["name"], row["met"]) for row in rows] == [("case-b", ["ss"]), ("case-a", ["ss"])]


# the least stack ratio

@pytest.mark.parametrize("corner", CORNERS)
def test_a_stack_ratio_just_under_the_least_is_refused(corner):
    studies = studies_of({"case-a": (10.0, 10.0, 10.0)})
    studies[corner]["least_stack_ratio"] = 9.999
    # note that the message rounds 9.999 to 10.00
    with pytest.raises(ConventionError, match=f"corner {corner}: a disable point carries .* times its threshold "
                                              "current before the edge, under the least stack ratio of 10$"):
        convention.choose(studies, BOUND, RATIO)


def test_a_stack_ratio_at_the_least_is_accepted():
    studies = studies_of({"case-a": (10.0, 10.0, 10.0)})
    for study in studies.values():
        study["least_stack_ratio"] = 10.0
    assert convention.choose(studies, BOUND, RATIO)[0] == "case-a"


# missing or garbled studies

def garbled(edit):
    studies = studies_of({"case-a": (10.0, 12.0, 14.0), "case-b": (11.0, 13.0, 15.0)})
    edit(studies)
    return studies


@pytest.mark.parametrize("edit, message", [
    (lambda s: s["ss"]["candidates"].pop(1), r"corner ss: candidates \['case-a'\] differ from \['case-a', 'case-b'\]"),
    (lambda s: s["tt"]["candidates"].pop(0), r"corner ss: candidates \['case-a', 'case-b'\] differ from \['case-b'\]"),
    (lambda s: s["ff"]["candidates"].append({"name": "case-c", "median_pct": 1.0}), r"corner ff: candidates"),
    (lambda s: s["ss"]["candidates"].append({"name": "case-a", "median_pct": 1.0}),
     "corner ss: candidate 'case-a' is unnamed or repeated"),
    (lambda s: s["ss"]["candidates"][0].pop("name"), "corner ss: candidate None is unnamed or repeated"),
    (lambda s: s["ss"]["candidates"][0].update(name=7), "corner ss: candidate 7 is unnamed or repeated"),
    (lambda s: s["ss"]["candidates"].__setitem__(0, "case-a"), "corner ss: candidate None is unnamed or repeated"),
    (lambda s: s["ff"]["candidates"][1].update(median_pct="15.0"), "ff case-b median_pct: '15.0' is not a finite"),
    (lambda s: s["ff"]["candidates"][1].update(median_pct=math.nan), "ff case-b median_pct: nan is not a finite"),
    (lambda s: s["ff"]["candidates"][1].update(median_pct=math.inf), "ff case-b median_pct: inf is not a finite"),
    (lambda s: s["ff"]["candidates"][1].update(median_pct=True), "ff case-b median_pct: True is not a finite"),
    (lambda s: s["ff"]["candidates"][1].pop("median_pct"), "corner ff case-b median_pct: None is not a finite"),
    (lambda s: s["tt"].update(candidates=[]), "corner tt: no candidates"),
    (lambda s: s["tt"].pop("candidates"), "corner tt: no candidates"),
    (lambda s: s["tt"].pop("least_stack_ratio"), "corner tt least_stack_ratio: None is not a finite"),
    (lambda s: s["tt"].update(least_stack_ratio=math.nan), "corner tt least_stack_ratio: nan is not a finite"),
    (lambda s: s.update(ss=None), "corner ss: None is not a study"),
], ids=["missing-at-ss", "missing-at-tt", "extra-at-ff", "repeated", "unnamed", "name-not-text", "row-not-dict",
        "text-figure", "nan-figure", "inf-figure", "bool-figure", "no-figure", "no-candidates", "candidates-missing",
        "no-ratio", "nan-ratio", "study-not-dict"])
def test_a_missing_or_garbled_study_fails(edit, message):
    with pytest.raises(ConventionError, match=message):
        convention.choose(garbled(edit), BOUND, RATIO)


@pytest.mark.parametrize("studies", [{}, None, []], ids=["empty", "none", "list"])
def test_no_studies_fail(studies):
    with pytest.raises(ConventionError, match="are not a non-empty dict of corner to study"):
        convention.choose(studies, BOUND, RATIO)


@pytest.mark.parametrize("bound, ratio, message", [
    ("25", RATIO, "bound_pct: '25' is not a finite number"),
    (math.nan, RATIO, "bound_pct: nan is not a finite number"),
    (True, RATIO, "bound_pct: True is not a finite number"),
    (0.0, RATIO, "bound_pct 0.0 is not positive"),
    (-25.0, RATIO, "bound_pct -25.0 is not positive"),
    (BOUND, None, "minimum_ratio: None is not a finite number"),
    (BOUND, math.inf, "minimum_ratio: inf is not a finite number"),
    (BOUND, 0, "minimum_ratio 0.0 is not positive"),
    (BOUND, -10.0, "minimum_ratio -10.0 is not positive"),
], ids=["bound-text", "bound-nan", "bound-bool", "bound-zero", "bound-negative", "ratio-none", "ratio-inf",
        "ratio-zero", "ratio-negative"])
def test_a_garbled_bound_or_ratio_fails(bound, ratio, message):
    with pytest.raises(ConventionError, match=re.escape(message)):
        convention.choose(studies_of({"case-a": (10.0, 10.0, 10.0)}), bound, ratio)


@pytest.mark.parametrize("figure", [-1.0, -1e-12])
def test_a_negative_figure_fails(figure):
    # a median of absolute errors is never negative
    with pytest.raises(ConventionError, match=re.escape(f"corner ss case-a median_pct: {figure!r} is below 0")):
        convention.choose(studies_of({"case-a": (10.0, figure, 10.0), "case-b": (11.0, 12.0, 13.0)}), BOUND, RATIO)


def test_a_figure_of_zero_is_accepted():
    chosen, rows = convention.choose(studies_of({"case-a": (10.0, 0.0, 10.0), "case-b": (11.0, 12.0, 13.0)}), BOUND,
                                     RATIO)
    assert chosen == "case-a"
    assert rows[0]["figures"]["ss"] == 0.0


# tabulated

class Tables:
    """Stands for the disable tables of a candidate at a corner: refused where `refused` names the pair, and each
    call recorded."""

    def __init__(self, refused=()):
        self.refused = set(refused)
        self.calls = []

    def __call__(self, found, corner):
        self.calls.append((found, corner))
        if (found.name, corner) in self.refused:
            return f"{found.name} at {corner}: the refinement passes its limit of points"
        return None


TABULATED = {"case-a": Convention("case-a", "current", 0.1, current_margin=4.0),
             "case-b": Convention("case-b", "current", 0.3, current_margin=2.0),
             "case-c": Convention("case-c", "output", 0.1, "fixed", 2.5),
             "case-d": Convention("case-d", "output", 0.05, "fixed", 2.0)}

# the order of choice is case-a, case-b, case-c, case-d, each ahead of the next on its figures
TABULATED_FIGURES = {"case-c": (11.5, 21.9, 21.1), "case-a": (15.5, 11.7, 18.7), "case-d": (17.0, 27.5, 16.3),
                     "case-b": (11.4, 19.8, 11.4)}


def ordered_rows():
    _, rows = convention.choose(studies_of(TABULATED_FIGURES), BOUND, RATIO)
    assert [row["name"] for row in rows] == ["case-a", "case-b", "case-c", "case-d"]
    return rows


def test_tabulated_takes_the_first_row_where_every_corner_builds():
    rows = ordered_rows()
    tables = Tables()
    assert convention.tabulated(rows, TABULATED, list(CORNERS), tables) == "case-a"
    assert tables.calls == [(TABULATED["case-a"], corner) for corner in CORNERS]
    assert all("not_tabulated" not in row for row in rows)


def test_tabulated_passes_rows_with_better_figures_whose_tables_do_not_build():
    rows = ordered_rows()
    tables = Tables({("case-a", "tt"), ("case-b", "ss")})
    assert convention.tabulated(rows, TABULATED, list(CORNERS), tables) == "case-c"
    assert rows[0]["not_tabulated"] == {"corner": "tt", "reason": "case-a at tt: the refinement passes its limit of "
                                                                  "points"}
    assert rows[1]["not_tabulated"] == {"corner": "ss", "reason": "case-b at ss: the refinement passes its limit of "
                                                                  "points"}
    assert "not_tabulated" not in rows[2] and "not_tabulated" not in rows[3]


@pytest.mark.parametrize("refused, chosen", [("case-a", "case-b"), ("case-b", "case-a")])
def test_a_candidate_whose_tables_fail_at_the_last_corner_only_is_refused(refused, chosen):
    rows = ordered_rows()
    tables = Tables({(refused, "ff")})
    assert convention.tabulated(rows, TABULATED, list(CORNERS), tables) == chosen
    assert [row["name"] for row in rows if "not_tabulated" in row] == (["case-a"] if refused == "case-a" else [])
    if refused == "case-a":
        assert rows[0]["not_tabulated"] == {"corner": "ff", "reason": "case-a at ff: the refinement passes its limit "
                                                                      "of points"}


def test_tabulated_asks_in_the_order_of_choice_and_stops_at_the_chosen_row():
    rows = ordered_rows()
    tables = Tables({("case-a", "ss"), ("case-b", "tt")})
    assert convention.tabulated(rows, TABULATED, list(CORNERS), tables) == "case-c"

    # a candidate ends at its first corner that does not build; case-d is never asked for
    assert [(found.name, corner) for found, corner in tables.calls] == [
        ("case-a", "tt"), ("case-a", "ss"), ("case-b", "tt"), ("case-c", "tt"), ("case-c", "ss"), ("case-c", "ff")]
    assert all(found is TABULATED[found.name] for found, _ in tables.calls)


def test_tabulated_without_a_candidate_that_builds_fails():
    rows = ordered_rows()
    tables = Tables({("case-a", "ff"), ("case-b", "tt"), ("case-c", "ss"), ("case-d", "ff")})
    with pytest.raises(ConventionError, match="convention: no candidate's disable tables build at every corner"):
        convention.tabulated(rows, TABULATED, list(CORNERS), tables)
    assert [row["not_tabulated"]["corner"] for row in rows] == ["ff", "tt", "ss", "ff"]
    assert len(tables.calls) == 3 + 1 + 2 + 3


def test_tabulated_without_rows_fails():
    with pytest.raises(ConventionError, match="no candidate's disable tables build at every corner"):
        convention.tabulated([], TABULATED, list(CORNERS), Tables())


def test_tabulated_with_a_row_that_names_no_candidate_fails():
    rows = [{"name": "nokit"}]
    with pytest.raises(KeyError, match="nokit"):
        convention.tabulated(rows, TABULATED, list(CORNERS), Tables())


def test_tabulated_over_no_corner_fails():
    with pytest.raises(ConventionError):
        convention.tabulated(ordered_rows(), TABULATED, [], Tables())


# decide and chosen

CANDIDATES = {"case-a": {"kind": "output", "fraction": 0.05, "load": "fixed", "current_margin": 2.0},
              "case-b": {"kind": "current", "fraction": 0.3, "load": "table", "current_margin": 2.5},
              "case-c": {"kind": "output", "fraction": 0.1, "load": "table", "current_margin": 3.0}}

# case-b meets 25% at every corner with the least largest figure, 21%
FIGURES = {"tt": {"case-a": 16.0, "case-b": 11.0, "case-c": 540.0},
           "ss": {"case-a": 30.0, "case-b": 21.0, "case-c": 610.0},
           "ff": {"case-a": 19.0, "case-b": 14.0, "case-c": 480.0}}


def full_study(corner):
    rows = []
    for name, fields in CANDIDATES.items():
        described = Convention(name, **fields).describe()
        rows.append({"name": name, **fields, "describe": described, "median_pct": FIGURES[corner][name],
                     "entries": 12, "clamped": 0, "per_cell": {"nokit_ebufn_2": FIGURES[corner][name]}})
    return {"run": f"run of {corner}", "corner": corner, "least_stack_ratio": 19.0, "candidates": rows}


def write_studies(folder, corners=CORNERS):
    for corner in corners:
        path = convention.study_path(folder, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(full_study(corner), indent=1) + "\n")


def test_decide_writes_the_record_of_the_chosen_convention(tmp_path):
    write_studies(tmp_path)
    tables = Tables()
    record, path = convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", tables)
    assert path == tmp_path / "timing" / "convention.json"
    assert json.loads(path.read_text()) == record
    assert record["chosen"] == "case-b"
    assert record["convention"] == {"name": "case-b", "kind": "current", "fraction": 0.3, "load": "table",
                                    "current_margin": 2.5}
    assert record["describe"] == Convention("case-b", "current", 0.3, current_margin=2.5).describe()
    assert (record["corners"], record["bound_pct"], record["minimum_ratio"], record["run"]) == (
        list(CORNERS), BOUND, RATIO, "run of the choice")
    assert record["studies"] == {corner: full_study(corner) for corner in CORNERS}
    assert [(row["name"], row["met"], row["largest_pct"]) for row in record["rows"]] == [
        ("case-b", ["tt", "ss", "ff"], 21.0), ("case-a", ["tt", "ff"], 30.0), ("case-c", [], 610.0)]
    assert tables.calls == [(Convention("case-b", "current", 0.3, "table", 2.5), corner) for corner in CORNERS]


def test_decide_passes_a_candidate_whose_tables_do_not_build(tmp_path):
    write_studies(tmp_path)
    tables = Tables({("case-b", "ss")})
    record, path = convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", tables)
    assert json.loads(path.read_text()) == record
    assert record["chosen"] == "case-a"
    assert record["convention"] == {"name": "case-a", "kind": "output", "fraction": 0.05, "load": "fixed",
                                    "current_margin": 2.0}
    assert record["describe"] == Convention("case-a", "output", 0.05, "fixed", 2.0).describe()
    assert [row["name"] for row in record["rows"]] == ["case-b", "case-a", "case-c"]
    assert record["rows"][0]["not_tabulated"] == {"corner": "ss", "reason": "case-b at ss: the refinement passes its "
                                                                            "limit of points"}
    assert [(found.name, corner) for found, corner in tables.calls] == [
        ("case-b", "tt"), ("case-b", "ss"), ("case-a", "tt"), ("case-a", "ss"), ("case-a", "ff")]
    assert convention.chosen(tmp_path, "tt")[0] == Convention("case-a", "output", 0.05, "fixed", 2.0)


def test_decide_without_a_candidate_that_builds_writes_no_record(tmp_path):
    write_studies(tmp_path)
    tables = Tables({(name, "tt") for name in CANDIDATES})
    with pytest.raises(ConventionError, match="no candidate's disable tables build at every corner"):
        convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", tables)
    assert not convention.record_path(tmp_path).exists()
    assert [found.name for found, _ in tables.calls] == ["case-b", "case-a", "case-c"]


def test_decide_without_the_study_of_a_corner_fails(tmp_path):
    write_studies(tmp_path, ("tt", "ff"))
    with pytest.raises(ConventionError, match=re.escape("ss/disable_study.json: missing; run `ubet study --corner ss` "
                                                        "first")):
        convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", Tables())
    assert not convention.record_path(tmp_path).exists()


def test_decide_with_the_study_of_another_corner_fails(tmp_path):
    write_studies(tmp_path)
    convention.study_path(tmp_path, "ff").write_text(json.dumps(full_study("tt")))
    with pytest.raises(ConventionError, match=re.escape("ff/disable_study.json: the study of corner 'tt'")):
        convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", Tables())
    assert not convention.record_path(tmp_path).exists()


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("key, value", [("kind", "output"), ("fraction", 0.5), ("load", "fixed"),
                                        ("current_margin", 3.0), ("current_margin", None)],
                         ids=["kind", "fraction", "load", "margin", "no-margin"])
def test_decide_with_a_candidate_defined_otherwise_at_one_corner_fails(tmp_path, corner, key, value):
    write_studies(tmp_path)
    study = full_study(corner)
    if value is None:
        del study["candidates"][1][key]
    else:
        study["candidates"][1][key] = value
    convention.study_path(tmp_path, corner).write_text(json.dumps(study))
    tables = Tables()
    with pytest.raises(ConventionError, match=f"convention: candidate case-b is defined otherwise at {corner} than "
                                              "at tt$"):
        convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", tables)
    assert not convention.record_path(tmp_path).exists()
    assert tables.calls == []


def test_decide_with_a_candidate_defined_otherwise_at_the_first_corner_names_the_next_corner(tmp_path):
    write_studies(tmp_path)
    study = full_study("tt")
    study["candidates"][2]["fraction"] = 0.2
    convention.study_path(tmp_path, "tt").write_text(json.dumps(study))
    with pytest.raises(ConventionError, match="convention: candidate case-c is defined otherwise at ss than at tt$"):
        convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", Tables())


def test_chosen_without_a_record_fails(tmp_path):
    write_studies(tmp_path)
    with pytest.raises(ConventionError, match=re.escape("convention.json: missing; run `ubet convention` after "
                                                        "`ubet study` at every corner")):
        convention.chosen(tmp_path, "tt")


def test_chosen_at_a_corner_outside_the_record_fails(tmp_path):
    write_studies(tmp_path, ("tt", "ss"))
    convention.decide(tmp_path, ["tt", "ss"], BOUND, RATIO, "run of the choice", Tables())
    write_studies(tmp_path, ("ff",))
    with pytest.raises(ConventionError, match=re.escape("the convention was chosen at ['tt', 'ss'], not at ff")):
        convention.chosen(tmp_path, "ff")


def test_chosen_with_the_study_changed_after_the_choice_fails(tmp_path):
    write_studies(tmp_path)
    convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", Tables())
    study = full_study("ss")
    study["candidates"][0]["median_pct"] = 29.0
    convention.study_path(tmp_path, "ss").write_text(json.dumps(study))
    assert convention.chosen(tmp_path, "tt")[0].name == "case-b"
    with pytest.raises(ConventionError, match=re.escape("ss/disable_study.json: differs from the study that")):
        convention.chosen(tmp_path, "ss")


def test_chosen_with_the_study_removed_after_the_choice_fails(tmp_path):
    write_studies(tmp_path)
    convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", Tables())
    convention.study_path(tmp_path, "ff").unlink()
    with pytest.raises(ConventionError, match=re.escape("ff/disable_study.json: missing; run `ubet study --corner ff` "
                                                        "first")):
        convention.chosen(tmp_path, "ff")


@pytest.mark.parametrize("corner", CORNERS)
def test_chosen_gives_the_convention_of_the_record(tmp_path, corner):
    write_studies(tmp_path)
    record, _ = convention.decide(tmp_path, list(CORNERS), BOUND, RATIO, "run of the choice", Tables())
    found, read, own = convention.chosen(tmp_path, corner)
    assert found == disable.Convention("case-b", "current", 0.3, "table", 2.5)
    assert read == record
    assert own == full_study(corner)


# study_table

GROUP = SimpleNamespace(related_pin="TE_B", timing_sense="positive_unate")
SLEWS = (0.05, 0.3)
LOADS = (0.002, 0.02, 0.2)


def code(edge, slew, load):
    """A delay that differs for every edge, slew and load."""
    return (1 if edge == "rise" else 2) + 10 * slew + 1000 * load


def table_results():
    """Results at the table load, as disable.run gives them, in an order of their own."""
    return [{"edge": edge, "slew_ns": slew, "load_pf": load,
             "conventions": {"case-a": {"delay_ns": code(edge, slew, load), "transition_ns": -code(edge, slew, load)},
                             "case-b": {"delay_ns": 0.0, "transition_ns": 0.0}}}
            for load in reversed(LOADS) for edge in ("fall", "rise") for slew in SLEWS]


def test_study_table_at_the_table_load_by_hand():
    found = convention.study_table(GROUP, (SLEWS, LOADS), table_results(), Convention("case-a", "current", 0.5))
    assert found["related_pin"] == "TE_B" and found["timing_sense"] == "positive_unate"
    assert found["rise"] == {"slews_ns": [0.05, 0.3], "loads_pf": [0.002, 0.02, 0.2],
                             "delay_ns": [[1.5 + 2.0, 1.5 + 20.0, 1.5 + 200.0], [4.0 + 2.0, 4.0 + 20.0, 4.0 + 200.0]],
                             "transition_ns": [[-3.5, -21.5, -201.5], [-6.0, -24.0, -204.0]]}
    assert found["fall"]["delay_ns"] == [[4.5, 22.5, 202.5], [7.0, 25.0, 205.0]]
    assert found["fall"]["transition_ns"] == [[-4.5, -22.5, -202.5], [-7.0, -25.0, -205.0]]


def test_study_table_at_a_fixed_load_by_hand():
    # as disable_job gives them: each (edge, slew) simulated once at 0.004 pF and repeated at every table load
    results = [{"edge": edge, "slew_ns": slew, "load_pf": load, "simulated_load_pf": 0.004,
                "conventions": {"case-a": {"delay_ns": code(edge, slew, 0.004),
                                           "transition_ns": 2 * code(edge, slew, 0.004)}}}
               for edge in ("rise", "fall") for slew in reversed(SLEWS) for load in LOADS]
    found = convention.study_table(GROUP, (SLEWS, LOADS), results, Convention("case-a", "output", 0.1, "fixed"))
    assert found["rise"]["delay_ns"] == [[5.5, 5.5, 5.5], [8.0, 8.0, 8.0]]
    assert found["rise"]["transition_ns"] == [[11.0, 11.0, 11.0], [16.0, 16.0, 16.0]]
    assert found["fall"]["delay_ns"] == [[6.5, 6.5, 6.5], [9.0, 9.0, 9.0]]
    assert (found["fall"]["slews_ns"], found["fall"]["loads_pf"]) == ([0.05, 0.3], [0.002, 0.02, 0.2])


def test_study_table_without_a_point_of_the_grid_fails():
    results = [r for r in table_results() if not (r["edge"] == "fall" and r["slew_ns"] == 0.3 and r["load_pf"] == 0.02)]
    with pytest.raises(KeyError, match=re.escape("(0.3, 0.02)")):
        convention.study_table(GROUP, (SLEWS, LOADS), results, Convention("case-a", "current", 0.5))


def test_study_table_of_a_candidate_not_run_fails():
    with pytest.raises(KeyError, match="case-c"):
        convention.study_table(GROUP, (SLEWS, LOADS), table_results(), Convention("case-c", "current", 0.5))


# study, with disable.run standing in for ngspice

KIT_SLEWS = [0.1, 0.5]
KIT_LOADS = [0.01, 0.1]
OUR_LOADS = (0.01, 0.05)

# flat across load, as the shipped disable tables are, so that a fixed-load candidate reads one error per slew
KIT_DELAY = {"rise": [0.040, 0.060], "fall": [0.030, 0.052]}


def kit_group(edges):
    group = {"related_pin": "TE_B", "timing_sense": "positive_unate"}
    for edge in edges:
        delay = [[value, value] for value in KIT_DELAY[edge]]
        group[edge] = {"slews_ns": list(KIT_SLEWS), "loads_pf": list(KIT_LOADS), "delay_ns": delay,
                       "transition_ns": [list(row) for row in delay]}
    return group


# case_a ships rise only (2 slews x 2 loads = 4 entries), case_b both edges (8 entries)
STUDY_KIT = {"case_a": kit_group(["rise"]), "case_b": kit_group(["rise", "fall"])}

# Errors per cell (case_a, case_b) in percent at each current margin, the suffix 10 x the margin. Pooled over 12
# entries the figure is case_b's (8 of the 12): output-fixed-30x is least at 4% (4 x 30, 8 x 4), where the worst
# cell (9%) and the mean of the cells (8.5%) would pick current-10-30x instead.
STUDY_ERRORS = {"case-output-fixed-20x": (40.0, 5.0), "case-current-50-20x": (12.0, 12.0),
                "case-current-10-20x": (20.0, 15.0), "case-output-fixed-30x": (30.0, 4.0),
                "case-current-50-30x": (2.0, 25.0), "case-current-10-30x": (9.0, 8.0)}
STUDY_POOLED = {"case-output-fixed-20x": 5.0, "case-current-50-20x": 12.0, "case-current-10-20x": 15.0,
                "case-output-fixed-30x": 4.0, "case-current-50-30x": 25.0, "case-current-10-30x": 8.0}
STUDY_CANDIDATES = {"case-output-fixed": {"name": "case-output-fixed", "kind": "output", "fraction": 0.1,
                                          "load": "fixed"},
                    "case-current-50": {"name": "case-current-50", "kind": "current", "fraction": 0.5},
                    "case-current-10": {"name": "case-current-10", "kind": "current", "fraction": 0.1}}
SUFFIX = {2.0: "20x", 3.0: "30x"}
DISABLE = {"current_margin": 2.5, "minimum_current_ratio": 10.0, "start_ns": 0.1, "settle_ns": 0.5,
           "move_time_constants": 0.3}


class Runs:
    """Stands for disable.run: the kit's delay times 1 + error / 100 at each point, the sign alternating by slew,
    and stack ratios that grow with the slew, the load, the cell and the bench's current margin."""

    def __init__(self):
        self.calls = []

    def __call__(self, folder, group, points, step, corner, thresholds, header_file, netlist, spiceinit, chosen):
        self.calls.append({"folder": folder, "cell": group.cell.name, "points": list(points),
                           "chosen": [c.name for c in chosen], "bench": group.bench})
        index = {"case_a": 0, "case_b": 1}[group.cell.name]
        found = []
        for point in points:
            ratio = 10 * point.slew + 100 * point.load + 5 * index + 10 * group.bench.current_margin
            i = KIT_SLEWS.index(point.slew)
            sign = (-1) ** i
            kit = KIT_DELAY[point.edge][i]
            found.append({"edge": point.edge, "slew_ns": point.slew, "load_pf": point.load,
                          "pre_edge_ratio": [40.0 + ratio, 25.0 + ratio],
                          "conventions": {c.name: {"delay_ns": kit * (1 + sign * STUDY_ERRORS[c.name][index] / 100),
                                                   "transition_ns": kit} for c in chosen}})
        return found


def study_build(tmp_path, order, margins):
    config = {"disable": DISABLE, "disable_study": {"fixed_load_pf_per_drive": 0.001, "current_margins": margins,
                                                    "candidate": [STUDY_CANDIDATES[name] for name in order]}}
    return SimpleNamespace(config=config, corner=SimpleNamespace(name="tt"), workers=1,
                           grid=lambda cell: (KIT_SLEWS, OUR_LOADS), thresholds=None,
                           netlist=lambda name: (tmp_path / "header.spice", tmp_path / f"{name}.spice"),
                           runs=lambda *parts: tmp_path.joinpath(*parts),
                           kit=SimpleNamespace(spiceinit_path=tmp_path / ".spiceinit"))


def stand_in_group(build, name, bench):
    # the pull resistor is VDD / (margin x ratio x I)
    cell = SimpleNamespace(name=name, drive=2)
    return SimpleNamespace(cell=cell, bench=bench, related_pin="TE_B", timing_sense="positive_unate",
                           resistance={"case_a": 6000.0, "case_b": 12000.0}[name] / bench.current_margin)


@pytest.mark.parametrize("margins", [[2.0, 3.0], [3.0, 2.0]], ids=["20x-first", "30x-first"])
@pytest.mark.parametrize("order", list(itertools.permutations(STUDY_CANDIDATES)),
                         ids=lambda order: "-".join(name.removeprefix("case-") for name in order))
def test_study_pools_each_candidate_over_every_kit_entry_in_any_order(tmp_path, monkeypatch, order, margins):
    runs = Runs()
    monkeypatch.setattr(disable, "run", runs)
    monkeypatch.setattr(convention, "disable_group", stand_in_group)
    monkeypatch.setattr(convention, "kit_disable", lambda build, names: STUDY_KIT)
    step = SimpleNamespace(name="case-step", max_step_ps=5.0)
    record = convention.study(study_build(tmp_path, order, margins), ["case_a", "case_b"], step, "run of the case")

    # one table-load and one fixed-load run per cell and margin, on the bench of that margin, the fixed load
    # 0.001 pF x drive 2
    calls = sorted((call["cell"], call["folder"].name, call["bench"], call["chosen"], sorted(call["points"]))
                   for call in runs.calls)
    table_names = [name for name in order if name != "case-output-fixed"]
    for cell, folder, bench, chosen, points in calls:
        margin = bench.current_margin
        assert bench == disable.Bench(**{**DISABLE, "current_margin": margin})
        if folder.endswith("-fixed"):
            assert folder == f"study-{margin:g}-fixed"
            assert chosen == [f"case-output-fixed-{SUFFIX[margin]}"]
            assert {p.load for p in points} == {0.002} and len(points) == 4
        else:
            assert folder == f"study-{margin:g}-table"
            assert chosen == [f"{name}-{SUFFIX[margin]}" for name in table_names]
            assert sorted((p.edge, p.slew, p.load) for p in points) == sorted(
                itertools.product(("rise", "fall"), KIT_SLEWS, OUR_LOADS))
    assert [(cell, folder) for cell, folder, _, _, _ in calls] == [
        (cell, f"study-{margin}-{load}") for cell in ("case_a", "case_b") for margin in (2, 3)
        for load in ("fixed", "table")]

    assert [row["name"] for row in record["candidates"]] == [f"{name}-{SUFFIX[margin]}" for margin in margins
                                                             for name in order]
    for row in record["candidates"]:
        base, margin = row["name"][:-4], row["current_margin"]
        a, b = STUDY_ERRORS[row["name"]]
        assert row["name"].endswith(SUFFIX[margin])
        assert row["median_pct"] == pytest.approx(STUDY_POOLED[row["name"]], abs=1e-9)
        assert (row["entries"], row["clamped"]) == (12, 6)
        assert row["per_cell"] == {"case_a": pytest.approx(a, abs=1e-9), "case_b": pytest.approx(b, abs=1e-9)}
        assert row["describe"] == Convention(**{**STUDY_CANDIDATES[base], "name": row["name"],
                                                "current_margin": margin}).describe()
        assert {key: row[key] for key in ("kind", "fraction", "load")} == {
            "load": "table", **{key: value for key, value in STUDY_CANDIDATES[base].items() if key != "name"}}

        # case_a's second stack at 0.1 ns and the least load: 25 + 1 + 10 x margin, and 0.2 or 1 for the load
        least = 25.0 + 1.0 + 10 * margin + (0.2 if base == "case-output-fixed" else 1.0)
        assert row["least_stack_ratio"] == pytest.approx(least, abs=1e-12)
        assert row["resistances_ohm"] == {"case_a": 6000.0 / margin, "case_b": 12000.0 / margin}

    # the least ratio over every run is the fixed load's at margin 2: 25 + 1 + 20 + 0.2
    assert record["least_stack_ratio"] == pytest.approx(46.2, abs=1e-12)
    assert (record["corner"], record["run"], record["cells"]) == ("tt", "run of the case", ["case_a", "case_b"])
    assert record["step"] == {"name": "case-step", "max_step_ps": 5.0}
    assert "resistances_ohm" not in record and "current_margin" not in record
    assert record["kit_flatness"] == {"case_a": 0.0, "case_b": 0.0}
    assert (record["current_margins"], record["minimum_current_ratio"]) == ([2.0, 3.0], 10.0)
    assert (record["stage"]["runs"], record["stage"]["points"]) == (8, 64)
    assert convention.choose({"tt": record}, BOUND, RATIO)[0] == "case-output-fixed-30x"
