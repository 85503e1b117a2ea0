"""The disable convention study at every timing corner, and the one convention chosen for all of them."""

import json
import math
import numbers
import sys
from pathlib import Path

from ubet.checks import disable as disable_checks
from ubet.timing import arcs, disable, library
from ubet.timing.library import LibraryError, Stage, bind, disable_group, disable_job, disable_setup, kit_disable, \
    load_flatness, read_json, run_stage

STUDY = "disable_study.json"
RECORD = "convention.json"
CONVENTION_KEYS = ("name", "kind", "fraction", "load", "current_margin")


class ConventionError(LibraryError):
    pass


# the study at one corner

def study(build, names, step, run):
    """Every candidate on every tri-state cell at its table's initial grid, and each candidate's figure against
    the kit's disable tables of the corner, with the kit-median check's own entries and rule."""
    _, candidates = disable_setup(build)
    fixed_per_drive = build.config["disable_study"]["fixed_load_pf_per_drive"]
    benches = sorted({(c.current_margin, c.load) for c in candidates}, key=str)
    jobs, groups = {}, {}
    for name in names:
        for margin, load in benches:
            chosen = [c for c in candidates if (c.current_margin, c.load) == (margin, load)]
            group = groups[(name, margin)] = disable_group(build, name, disable_setup(build, chosen[0])[0])
            slews, loads = build.grid(group.cell)
            points = [arcs.Point(edge, slew, load) for edge in arcs.EDGES for slew in slews for load in loads]
            fixed = fixed_per_drive * group.cell.drive if load == "fixed" else None
            jobs[(name, margin, load)] = bind(disable_job, build, group, points, step, chosen,
                                              f"study-{margin:g}-{load}", fixed)
    stage = Stage("disable study")
    results = run_stage(stage, jobs, build.workers, lambda r: (1, len(r)))

    kit = kit_disable(build, names)
    rows = []
    for convention in candidates:
        key = (convention.current_margin, convention.load)
        tables = {name: study_table(groups[(name, key[0])], build.grid(groups[(name, key[0])].cell),
                                    results[(name, *key)], convention) for name in names}
        per_cell, _ = disable_checks.kit_median(tables, kit)
        pooled = disable_checks.library_median(tables, kit)
        ratios = [ratio for name in names for result in results[(name, *key)] for ratio in result["pre_edge_ratio"]]
        rows.append({**convention.__dict__, "describe": convention.describe(), "median_pct": pooled.median_pct,
                     "entries": pooled.entries, "clamped": pooled.clamped, "least_stack_ratio": min(ratios),
                     "resistances_ohm": {name: groups[(name, key[0])].resistance for name in names},
                     "per_cell": {row.cell: row.median_pct for row in per_cell}})
    ratios = [ratio for found in results.values() for result in found for ratio in result["pre_edge_ratio"]]
    bench = disable_setup(build)[0]
    return {"run": run, "corner": build.corner.name, "step": step.__dict__, "cells": list(names),
            "current_margins": sorted({c.current_margin for c in candidates}),
            "minimum_current_ratio": bench.minimum_current_ratio, "least_stack_ratio": min(ratios),
            "fixed_load_pf_per_drive": fixed_per_drive, "kit_flatness": load_flatness(kit), "candidates": rows,
            "stage": {"name": stage.name, "runs": stage.runs, "points": stage.points, "seconds": stage.seconds}}


def study_table(group, grid, found, convention):
    """One cell's disable group in the reader's form, from the study runs of one candidate."""
    slews, loads = grid
    entry = {"related_pin": group.related_pin, "timing_sense": group.timing_sense}
    for edge in arcs.EDGES:
        rows = {(r["slew_ns"], r["load_pf"]): r["conventions"][convention.name] for r in found if r["edge"] == edge}
        entry[edge] = {"slews_ns": list(slews), "loads_pf": list(loads),
                       "delay_ns": [[rows[(s, l)]["delay_ns"] for l in loads] for s in slews],
                       "transition_ns": [[rows[(s, l)]["transition_ns"] for l in loads] for s in slews]}
    return entry


# the choice over every corner

def choose(studies, bound_pct, minimum_ratio):
    """The first candidate and every candidate's row in the order of choice: the most corners that meet bound_pct,
    then the least largest per-corner figure, then the name. The first is chosen where its tables build (see
    `tabulated`).

    studies maps corner to its study record. Every corner must hold the same candidates, each with a finite
    figure, and a least stack ratio of at least minimum_ratio; otherwise ConventionError.
    """
    bound_pct = positive(bound_pct, "bound_pct")
    minimum_ratio = positive(minimum_ratio, "minimum_ratio")
    if not isinstance(studies, dict) or not studies:
        raise ConventionError(f"convention: studies {studies!r} are not a non-empty dict of corner to study")

    figures, names = {}, None
    for corner, record in studies.items():
        where = f"convention: corner {corner}"
        if not isinstance(record, dict):
            raise ConventionError(f"{where}: {record!r} is not a study")
        ratio = number(record.get("least_stack_ratio"), f"{where} least_stack_ratio")
        if ratio < minimum_ratio:
            raise ConventionError(f"{where}: a disable point carries {ratio:.4g} times its threshold current before "
                                  f"the edge, under the least stack ratio of {minimum_ratio:g}")
        rows = record.get("candidates")
        if not isinstance(rows, list) or not rows:
            raise ConventionError(f"{where}: no candidates")
        found = {}
        for row in rows:
            name = row.get("name") if isinstance(row, dict) else None
            if not isinstance(name, str) or name in found:
                raise ConventionError(f"{where}: candidate {name!r} is unnamed or repeated")
            found[name] = number(row.get("median_pct"), f"{where} {name} median_pct")
            if found[name] < 0.0:
                raise ConventionError(f"{where} {name} median_pct: {found[name]!r} is below 0")
        if names is None:
            names = sorted(found)
        elif sorted(found) != names:
            raise ConventionError(f"{where}: candidates {sorted(found)} differ from {names}")
        figures[corner] = found

    rows = []
    for name in names:
        met = [corner for corner in studies if figures[corner][name] <= bound_pct]
        largest = max(figures[corner][name] for corner in studies)
        rows.append({"name": name, "met": met, "largest_pct": largest,
                     "figures": {corner: figures[corner][name] for corner in studies}})
    rows.sort(key=lambda row: (-len(row["met"]), row["largest_pct"], row["name"]))
    return rows[0]["name"], rows


def tabulated(rows, conventions, corners, tables):
    """The first row, in the order of choice, whose disable tables build and hold at their unseen points at every
    corner; tables(convention, corner) builds and checks them and gives None, or the reason they cannot be used,
    which goes into the row."""
    if not corners:
        raise ConventionError("convention: no corner to build the disable tables at")
    for row in rows:
        for corner in corners:
            reason = tables(conventions[row["name"]], corner)
            if reason is not None:
                row["not_tabulated"] = {"corner": corner, "reason": reason}
                break
        else:
            return row["name"]
    raise ConventionError("convention: no candidate's disable tables build at every corner")


def positive(value, name):
    value = number(value, name)
    if value <= 0.0:
        raise ConventionError(f"convention: {name} {value!r} is not positive")
    return value


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ConventionError(f"{where}: {value!r} is not a finite number")
    return float(value)


# the tables of a candidate

class TableCheck:
    """tables(convention, corner) for `tabulated`: the candidate's disable tables at the corner, built in groups of
    one cell per worker under <folder>/convention with the step of the corner's study, then our unseen-point check
    on them; None where every group builds and holds, else the reason of the first group that does not."""

    def __init__(self, kit, settings, corners, cells, folder, workers):
        self.kit = kit
        self.settings = settings
        self.corners = corners
        self.cells = list(cells)
        self.folder = Path(folder)
        self.workers = workers
        self.builds = {}

    def build(self, corner):
        if corner not in self.builds:
            build = library.Build(self.kit, self.corners[corner], self.settings, self.folder / "convention",
                                  self.workers)
            build.write_inputs(self.cells)
            path = study_path(self.folder, corner)
            if not path.is_file():
                raise ConventionError(f"{path}: missing; run `ubet study --corner {corner}` first")
            self.builds[corner] = build, arcs.Step(**read_json(path)["step"])
        return self.builds[corner]

    def __call__(self, convention, corner):
        build, step = self.build(corner)
        checks = self.settings["checks"]
        print(f"ubet: {convention.name}: the disable tables at {corner}", file=sys.stderr, flush=True)

        # the first group with a miss ends the candidate
        for start in range(0, len(self.cells), self.workers):
            group = self.cells[start:start + self.workers]
            found, _ = library.disable_tables(build, group, step, convention)
            missed = [f"{cell}: {found[cell]['missed']}" for cell in group if "missed" in found[cell]]
            if missed:
                return "; ".join(missed)
            direct, _ = library.disable_direct(build, group, step, convention)
            ours = {cell: {key: found[cell][key] for key in ("related_pin", "timing_sense", "rise", "fall")}
                    for cell in group}
            rows, _, passed = disable_checks.unseen(ours, direct, checks["disable_unseen_bound_pct"],
                                                    checks["disable_unseen_bound_ps"])
            if not passed:
                return "; ".join(f"{row.cell} unseen point {row.edge} {row.figure} at {row.slew_ns:g} ns, "
                                 f"{row.load_pf:g} pF: {row.error_ps:+.2f} ps ({row.error_pct:+.1f}%, allowed "
                                 f"{row.allowed_ps:.2f} ps)" for row in rows if not row.passed)
        return None


# records

def study_path(folder, corner):
    return Path(folder) / "timing" / corner / STUDY


def record_path(folder):
    return Path(folder) / "timing" / RECORD


def decide(folder, corners, bound_pct, minimum_ratio, run, tables):
    """The choice over the study records of the corners, written as the convention record; tables(convention,
    corner) builds a candidate's disable tables at a corner, as for `tabulated`."""
    studies = {}
    for corner in corners:
        path = study_path(folder, corner)
        if not path.is_file():
            raise ConventionError(f"{path}: missing; run `ubet study --corner {corner}` first")
        studies[corner] = read_json(path)
        if studies[corner].get("corner") != corner:
            raise ConventionError(f"{path}: the study of corner {studies[corner].get('corner')!r}")
    _, rows = choose(studies, bound_pct, minimum_ratio)
    found = {row["name"]: row for row in studies[corners[0]]["candidates"]}
    for corner in corners[1:]:
        for row in studies[corner]["candidates"]:
            if {key: row.get(key) for key in CONVENTION_KEYS} != {key: found[row["name"]].get(key)
                                                                  for key in CONVENTION_KEYS}:
                raise ConventionError(f"convention: candidate {row['name']} is defined otherwise at {corner} than "
                                      f"at {corners[0]}")
    candidates = {name: disable.Convention(**{key: found[name][key] for key in CONVENTION_KEYS}) for name in found}
    chosen = tabulated(rows, candidates, corners, tables)
    record = {"run": run, "corners": list(corners), "bound_pct": bound_pct, "minimum_ratio": minimum_ratio,
              "chosen": chosen, "convention": {key: found[chosen][key] for key in CONVENTION_KEYS},
              "describe": found[chosen]["describe"], "rows": rows, "studies": studies}
    path = record_path(folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record, path


def read_record(folder):
    path = record_path(folder)
    if not path.is_file():
        raise ConventionError(f"{path}: missing; run `ubet convention` after `ubet study` at every corner")
    return read_json(path)


def chosen(folder, corner):
    """The convention of the record and this corner's study, for a library build; both must exist and agree."""
    path = record_path(folder)
    record = read_record(folder)
    if corner not in record.get("corners", []):
        raise ConventionError(f"{path}: the convention was chosen at {record.get('corners')}, not at {corner}")
    if not study_path(folder, corner).is_file():
        raise ConventionError(f"{study_path(folder, corner)}: missing; run `ubet study --corner {corner}` first")
    own = read_json(study_path(folder, corner))
    if own != record["studies"][corner]:
        raise ConventionError(f"{study_path(folder, corner)}: differs from the study that {path} chose from; "
                              "run `ubet convention` again")
    return disable.Convention(**record["convention"]), record, own
