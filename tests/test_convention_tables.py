"""The table check of the convention choice, with stand-ins for the table and unseen-point runs."""

import json
from types import SimpleNamespace

import pytest

from ubet import convention
from ubet.convention import ConventionError, TableCheck
from ubet.timing.disable import Convention

CELLS = ["nokit_a", "nokit_b", "nokit_c", "nokit_d", "nokit_e"]
SETTINGS = {"checks": {"disable_unseen_bound_pct": 5.0, "disable_unseen_bound_ps": 2.0}}
CANDIDATE = Convention("case", "output", 0.1, "fixed", 2.5)
STEP = {"name": "case-step", "options": "method=trap", "max_step_ps": 50.0}


def flat(delay, transition):
    return {"slews_ns": [0.1, 0.3, 0.7], "loads_pf": [0.01, 0.05, 0.2], "delay_ns": [[delay] * 3] * 3,
            "transition_ns": [[transition] * 3] * 3}


def table(cell):
    return {"cell": cell, "related_pin": "TE_B", "timing_sense": "positive_unate", "rise": flat(0.05, 0.03),
            "fall": flat(0.04, 0.02)}


def direct(rise_delay=0.05):
    """Points in the last interval of both axes; the rise delay may differ from the table's 50 ps."""
    return [{"edge": "rise", "slew_ns": 0.5, "load_pf": 0.1, "delay_ns": rise_delay, "transition_ns": 0.03},
            {"edge": "fall", "slew_ns": 0.5, "load_pf": 0.1, "delay_ns": 0.04, "transition_ns": 0.02}]


class Runs:
    """Stands for library.disable_tables and disable_direct; records the groups asked for."""

    def __init__(self, missed=(), off=()):
        self.missed = set(missed)
        self.off = set(off)
        self.tables = []
        self.direct = []

    def disable_tables(self, build, names, step, chosen):
        self.tables.append((build.corner, list(names), step.name, chosen.name))
        found = {name: ({"cell": name, "missed": f"{name} refinement passes its limit"} if name in self.missed
                        else table(name)) for name in names}
        return found, None

    def disable_direct(self, build, names, step, chosen):
        self.direct.append(list(names))
        return {name: direct(0.045 if name in self.off else 0.05) for name in names}, None


@pytest.fixture
def check(tmp_path, monkeypatch):
    def make(runs, workers=2, corners=("tt", "ss")):
        for corner in corners:
            folder = tmp_path / "timing" / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / convention.STUDY).write_text(json.dumps({"corner": corner, "step": STEP}))
        built = []

        def stand_in_build(kit, corner, settings, folder, workers):
            built.append((corner, folder))
            return SimpleNamespace(corner=corner, write_inputs=lambda names: None)

        monkeypatch.setattr(convention.library, "Build", stand_in_build)
        monkeypatch.setattr(convention.library, "disable_tables", runs.disable_tables)
        monkeypatch.setattr(convention.library, "disable_direct", runs.disable_direct)
        found = TableCheck(None, SETTINGS, {"tt": "tt", "ss": "ss", "nokit": "nokit"}, CELLS, tmp_path, workers)
        return found, built
    return make


def test_every_group_that_builds_and_holds_gives_none(check, tmp_path):
    runs = Runs()
    found, built = check(runs)
    assert found(CANDIDATE, "tt") is None
    assert [names for _, names, _, _ in runs.tables] == [CELLS[0:2], CELLS[2:4], CELLS[4:5]]
    assert runs.direct == [CELLS[0:2], CELLS[2:4], CELLS[4:5]]
    assert {(corner, step, name) for corner, _, step, name in runs.tables} == {("tt", "case-step", "case")}
    assert built == [("tt", tmp_path / "convention")]


def test_the_build_of_a_corner_is_made_once(check):
    found, built = check(Runs())
    found(CANDIDATE, "tt")
    found(CANDIDATE, "ss")
    found(CANDIDATE, "tt")
    assert [corner for corner, _ in built] == ["tt", "ss"]


@pytest.mark.parametrize("workers, asked", [(2, [CELLS[0:2], CELLS[2:4]]), (3, [CELLS[0:3]]),
                                            (1, [[cell] for cell in CELLS[:3]])])
def test_a_miss_ends_the_candidate_at_its_group(check, workers, asked):
    runs = Runs(missed={"nokit_c"})
    found, _ = check(runs, workers)
    assert found(CANDIDATE, "tt") == "nokit_c: nokit_c refinement passes its limit"
    assert [names for _, names, _, _ in runs.tables] == asked
    assert runs.direct == asked[:-1]


def test_an_unseen_point_past_its_bound_ends_the_candidate(check):
    # the rise delay of nokit_b is 45 ps against the table's 50 ps: +5 ps, allowed max(2.25, 2) ps
    runs = Runs(off={"nokit_b"})
    found, _ = check(runs)
    reason = found(CANDIDATE, "tt")
    assert reason == "nokit_b unseen point rise delay at 0.5 ns, 0.1 pF: +5.00 ps (+11.1%, allowed 2.25 ps)"
    assert [names for _, names, _, _ in runs.tables] == [CELLS[0:2]]


def test_an_unseen_point_within_its_bound_holds(check, monkeypatch):
    # 48 ps against 50 ps: +2 ps, allowed max(2.4, 2) ps
    runs = Runs()
    monkeypatch.setattr(runs, "disable_direct", lambda build, names, step, chosen: (
        {name: direct(0.048) for name in names}, None))
    found, _ = check(runs)
    assert found(CANDIDATE, "tt") is None


def test_a_corner_without_its_study_fails(check, tmp_path):
    found, _ = check(Runs())
    (tmp_path / "timing" / "ss" / convention.STUDY).unlink()
    with pytest.raises(ConventionError, match=r"ss/disable_study.json: missing; run `ubet study --corner ss` first"):
        found(CANDIDATE, "ss")


def test_a_corner_outside_the_settings_fails(check):
    found, _ = check(Runs())
    with pytest.raises(KeyError, match="nocorner"):
        found(CANDIDATE, "nocorner")
