"""Measurement of one timing corner: header, step study, capacitances, arc tables, disable tables and records."""

import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ubet import config as config_module
from ubet import kit as kit_module
from ubet import ngspice
from ubet.timing import arcs, capacitance, cells, disable, grid, header, leakage, liberty_tables, step_study, tables

CONFIG = Path("config/timing.toml")


class LibraryError(RuntimeError):
    pass


@dataclass
class Stage:
    """Run count, points and time of one stage, printed as it ends (design review R9)."""
    name: str
    runs: int = 0
    points: int = 0
    seconds: float = 0.0

    def line(self):
        return f"ubet: stage {self.name}: {self.runs} runs, {self.points} points, {self.seconds:.1f} s"


def load_config(path=CONFIG):
    return config_module.read(path)


def corner_entry(config, name):
    entries = [entry for entry in config["corner"] if entry["name"] == name]
    if len(entries) != 1:
        raise LibraryError(f"{CONFIG}: {len(entries)} timing corners named {name}")
    return entries[0]


def read_header(kit, config, corner_name):
    entry = corner_entry(config, corner_name)
    return header.read(kit.liberty_folder / entry["kit_liberty"])


class Build:
    """Paths and shared inputs of one corner's build."""

    def __init__(self, kit, corner, config, folder, workers):
        self.kit = kit
        self.corner = corner
        self.config = config
        self.folder = Path(folder).resolve()
        self.workers = workers
        self.header = read_header(kit, config, corner.name)
        self.thresholds = arcs.Thresholds.of(self.header)
        self.bench = arcs.Bench(**config["bench"])
        self.template = self.header.template(config["grid"]["template"])
        self.results = self.folder / "timing" / corner.name
        self.inputs = self.folder / "runs" / corner.name / "inputs"

    def runs(self, *parts):
        return self.folder.joinpath("runs", self.corner.name, *parts)

    def write_inputs(self, names):
        """Header and subcircuit files of the corner under runs/<corner>/inputs, before any run starts."""
        self.inputs.mkdir(parents=True, exist_ok=True)
        (self.inputs / "header.spice").write_text(self.corner.header())
        for name in names:
            (self.inputs / f"{name}.spice").write_text(self.kit.subcircuits[self.kit.check_cell(name)].text)

    def netlist(self, cell):
        header_file = self.inputs / "header.spice"
        netlist = self.inputs / f"{cell}.spice"
        for path in (header_file, netlist):
            if not path.is_file():
                raise LibraryError(f"{path}: run input missing")
        return header_file, netlist

    def grid(self, cell):
        return grid.initial_slews(self.template.index_1), grid.initial_loads(self.template.index_2, cell.drive)

    def write_json(self, name, data):
        path = self.results / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True, default=plain) + "\n")
        return path


def plain(value):
    """A numpy scalar as the Python number or bool it holds, for JSON."""
    if hasattr(value, "item") and not hasattr(value, "__len__"):
        return value.item()
    raise TypeError(f"{type(value).__name__} {value!r} is not JSON serialisable")


def bind(function, *arguments):
    return lambda: function(*arguments)


def run_stage(stage, jobs, workers, count):
    """Run jobs in the pool; count(result) gives (runs, points) of one job's result."""
    started = time.monotonic()
    results = ngspice.run_all(jobs, workers, label=f"{stage.name} runs")
    for result in results.values():
        runs, points = count(result)
        stage.runs += runs
        stage.points += points
    stage.seconds = time.monotonic() - started
    print(stage.line(), file=sys.stderr, flush=True)
    return results


# step study

def study_job(build, cell, group, step):
    slews, loads = build.grid(cell)
    chosen = step_study.points(slews, loads)
    header_file, netlist = build.netlist(cell.name)
    keys = sorted(chosen)
    folder = build.runs(cell.name, "study", f"{group.timing_type}-{step.name}")
    started = time.monotonic()
    results = arcs.run(folder, group, [chosen[k] for k in keys], step, build.corner, build.thresholds,
                       build.bench, header_file, netlist, build.kit.spiceinit_path)
    return {"results": dict(zip(keys, results)), "seconds": time.monotonic() - started}


def study(build):
    reference, candidates = step_study.steps(build.config)
    names = build.config["study"]["cells"]
    jobs = {}
    for name in names:
        cell = cells.tristate_cell(build.kit, name)
        for timing_type in arcs.GROUPS:
            group = arcs.Group(cell, timing_type)
            for step in [reference] + candidates:
                jobs[(name, timing_type, step.name)] = bind(study_job, build, cell, group, step)
    stage = Stage("step study")
    results = run_stage(stage, jobs, build.workers, lambda r: (1, len(r["results"])))

    rows, costs, seconds = [], {}, {}
    for (name, timing_type, setting), result in sorted(results.items()):
        costs[setting] = costs.get(setting, 0) + sum(r["iterations"] for r in result["results"].values())
        seconds[setting] = seconds.get(setting, 0.0) + result["seconds"]
        if setting != reference.name:
            rows += step_study.compare(results[(name, timing_type, reference.name)]["results"],
                                       result["results"], setting, name, timing_type)
    limits = build.config["study"]
    chosen, summary = step_study.choose(rows, costs, candidates, limits["error_ps"], limits["error_pct"])
    data = {
        "reference": reference.__dict__, "chosen": chosen, "cells": names,
        "error_ps": limits["error_ps"], "error_pct": limits["error_pct"],
        "reference_iterations": costs[reference.name], "reference_seconds": seconds[reference.name],
        "candidates": [{**c.__dict__, "passed": summary[c.name][0], "iterations": summary[c.name][2],
                        "seconds": seconds[c.name], "worst": summary[c.name][1].__dict__} for c in candidates],
        "rows": [{**row.__dict__, "error_ps": row.error_ps, "error_pct": row.error_pct} for row in rows],
        "runs": stage.runs, "points": stage.points, "wall_seconds": stage.seconds,
    }
    build.write_json("study.json", data)
    print(f"ubet: time step: {chosen} (cheapest within {limits['error_ps']} ps and {limits['error_pct']}% "
          f"of {reference.name})", file=sys.stderr, flush=True)
    return next(c for c in candidates if c.name == chosen), data


def read_study(build):
    """The step chosen by the corner's step study, from its study.json, which `ubet study` writes."""
    path = build.results / "study.json"
    if not path.is_file():
        raise LibraryError(f"{path}: missing; run `ubet study --corner {build.corner.name}` first")
    data = read_json(path)
    _, candidates = step_study.steps(build.config)
    found = [c for c in candidates if c.name == data.get("chosen")]
    if len(found) != 1:
        raise LibraryError(f"{path}: the chosen step {data.get('chosen')!r} is not one of the study's candidates")
    return found[0], data


# arc tables

def groups_of(cell):
    """The transient arc groups of a cell: data and enable groups of a tri-state cell, one group per arc of a
    logic cell."""
    if isinstance(cell, cells.TristateCell):
        return [arcs.Group(cell, timing_type) for timing_type in arcs.GROUPS]
    return [arcs.LogicGroup(cell, arc) for arc in cell.arcs]


def arc_job(build, cell, group, step):
    slews, loads = build.grid(cell)
    header_file, netlist = build.netlist(cell.name)

    def run_points(index, points):
        folder = build.runs(cell.name, group.key, f"pass{index}")
        return arcs.run(folder, group, points, step, build.corner, build.thresholds, build.bench, header_file,
                        netlist, build.kit.spiceinit_path)

    try:
        result, refinement = tables.characterise(group.name, slews, loads, run_points)
    except tables.RefinementError as error:
        return {"cell": cell.name, "timing_type": group.timing_type, "key": group.key, "missed": str(error)}
    return {"cell": cell.name, "related_pin": group.related_pin, "pin": cell.output, "key": group.key,
            "timing_type": group.timing_type, "timing_sense": group.timing_sense, "when": group.when,
            "sdf_cond": group.sdf_cond, "final_levels": {edge: group.final_levels(edge) for edge in arcs.EDGES},
            **result, "refinement": refinement_record(refinement)}


def refinement_record(refinement):
    return {"passes": refinement.passes, "runs": refinement.runs, "points": refinement.points,
            "iterations": refinement.iterations,
            "misses": {edge: len(found) for edge, found in refinement.misses.items()},
            "worst": {edge: None if worst is None else {"ratio": worst[0], "name": worst[1], "i": worst[2],
                                                        "j": worst[3], "error_ns": worst[4]}
                      for edge, worst in refinement.worst.items()}}


def arc_tables(build, names, step):
    jobs = {}
    for name in names:
        cell = cells.cell_of(build.kit, name)
        for group in groups_of(cell):
            jobs[(name, group.key)] = bind(arc_job, build, cell, group, step)
    stage = Stage("arc tables")
    results = run_stage(stage, jobs, build.workers,
                        lambda r: (r["refinement"]["runs"], r["refinement"]["points"]) if "refinement" in r else (0, 0))
    for (name, key), result in results.items():
        build.write_json(f"arcs/{name}.{key}.json", result)
    return results, stage


def corner_of(name, config=None):
    """The timing corner of that name, from config/timing.toml as read by load_config, or read here."""
    return kit_module.corners_of(load_config() if config is None else config, CONFIG, [name])[0]


# capacitances

def capacitances(build, names, tristate):
    """Pin capacitance of every cell, and Z capacitance of the tri-state cells."""
    stage = Stage("capacitance")
    jobs = {("pins", name): job for name, job in capacitance.pin_jobs(build.kit, build.corner, names,
                                                                         build.folder).items()}
    jobs.update({("z", name): job for name, job in capacitance.z_jobs(build.kit, build.corner, tristate,
                                                                         build.folder, z_thresholds(build)).items()})
    results = run_stage(stage, jobs, build.workers, lambda r: (1, points_of(r)))
    pins = {name: results[("pins", name)] for name in names}
    z = {name: results[("z", name)] for name in tristate}
    return pins, z, stage


def z_thresholds(build):
    """The output delay thresholds of the header, where the Z capacitance is read."""
    return {"rise": build.thresholds.output_rise, "fall": build.thresholds.output_fall}


def leakages(build, names):
    stage = Stage("leakage")
    jobs = leakage.jobs(build.kit, build.corner, names, build.folder)
    results = run_stage(stage, jobs, build.workers, lambda r: (1, len(r["states"])))
    return results, stage


def points_of(result):
    if "edges" in result:
        return len(result["edges"]) + len(result.get("sweeps", []))
    return 2 * len(result["a_levels"])


# records

def record(build, name, pins, z, groups, disables, leaks):
    """The Liberty record of one cell from its measured results."""
    cell = cells.cell_of(build.kit, name)
    currents = {state_key(entry["levels"]): entry["current_a"] for entry in leaks["states"]}
    arcs_of_cell = []
    for result in [result for (cell_name, _), result in sorted(groups.items()) if cell_name == name]:
        arcs_of_cell.append(arc_record(result, energy_tables(result, currents, build.corner.vdd)))
    if name in disables:
        arcs_of_cell.append(arc_record(disables[name], None))
    output = capacitance.z_record(z[name]) if name in z else {"direction": "output"}
    unit = power_unit(build.header.units["leakage_power_unit"])
    return {"cell": name, "corner": build.corner.name, "area_um2": round(build.kit.area(name), 6),
            "function": cell.function, "three_state": getattr(cell, "three_state", None), "output": cell.output,
            "pins": {**capacitance.pin_record(pins), cell.output: output}, "arcs": arcs_of_cell,
            "leakage": leakage.record(leaks, unit)}


def arc_record(result, energy):
    entry = {key: result.get(key, "") for key in ("related_pin", "pin", "timing_type", "timing_sense", "when",
                                                  "sdf_cond")}
    for edge in arcs.EDGES:
        entry[edge] = {key: result[edge][key] for key in ("slews_ns", "loads_pf", "delay_ns", "transition_ns")}
    entry["energy"] = energy
    return entry


def state_key(levels):
    return tuple(sorted((pin, int(level)) for pin, level in levels.items()))


def energy_tables(result, currents, vdd):
    """Internal energy (pJ) of each point of both edges: the energy drawn from VDD over the point's window, less
    the leakage of the final state over that window, less the load's C VDD^2 on a rising output, which charges it.
    """
    tables = {}
    for edge in arcs.EDGES:
        table = result[edge]
        key = state_key(result["final_levels"][edge])
        if key not in currents:
            raise LibraryError(f"{result['cell']} {result['key']}: no leakage figure of state {dict(key)}")
        leak = currents[key]
        rows = []
        for i, _ in enumerate(table["slews_ns"]):
            row = []
            for j, load in enumerate(table["loads_pf"]):
                energy = vdd * table["charge_pc"][i][j] - vdd * leak * table["window_ns"][i][j] * 1e3
                if edge == "rise":
                    energy -= load * vdd * vdd
                row.append(energy)
            rows.append(row)
        tables[edge] = {"slews_ns": table["slews_ns"], "loads_pf": table["loads_pf"], "energy_pj": rows}
    return tables


def power_unit(text):
    """Watts of a Liberty power unit such as "1pW"."""
    match = re.fullmatch(r"\s*(1|10|100)\s*([munpf]?)W\s*", str(text))
    if not match:
        raise LibraryError(f"leakage_power_unit {text!r} is not a power unit")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return int(match.group(1)) * scale


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise LibraryError(f"{path}: not JSON: {error}") from None


# disable arcs

def summary_convention(summary):
    """The disable convention that a build's summary records."""
    try:
        found = {key: value for key, value in summary["disable"]["convention"].items() if key != "describe"}
        return disable.Convention(**found)
    except (KeyError, TypeError, AttributeError) as error:
        raise LibraryError(f"summary: no disable convention that names its kind and fraction ({error})") from None


def disable_setup(build, convention=None):
    """The disable bench, with the convention's current margin where it names one, and every candidate."""
    bench = disable.Bench(**build.config["disable"])
    if convention is not None:
        bench = convention.bench(bench)
    return bench, disable.conventions(build.config)


def disable_group(build, name, bench):
    cell = cells.tristate_cell(build.kit, name)
    return disable.DisableGroup(cell, build.kit.subcircuits[name], bench, build.corner.vdd)


def disable_job(build, group, points, step, chosen, folder, fixed_load=None):
    """Disable runs of the points; with a fixed load each (edge, slew) is run once at that load, and its result
    stands for every table load of the point list."""
    header_file, netlist = build.netlist(group.cell.name)
    simulated = points
    if fixed_load is not None:
        simulated = sorted({arcs.Point(p.edge, p.slew, fixed_load) for p in points})
    results = disable.run(build.runs(group.cell.name, "three_state_disable", folder), group, simulated, step,
                          build.corner, build.thresholds, header_file, netlist, build.kit.spiceinit_path, chosen)
    if fixed_load is None:
        return results
    by_point = {(r["edge"], r["slew_ns"]): r for r in results}
    return [{**by_point[(p.edge, p.slew)], "load_pf": p.load, "simulated_load_pf": fixed_load} for p in points]


def fixed_load(build, convention, cell):
    if convention.load != "fixed":
        return None
    return build.config["disable_study"]["fixed_load_pf_per_drive"] * cell.drive


def disable_tables(build, names, step, convention):
    bench, _ = disable_setup(build, convention)
    jobs = {}
    for name in names:
        group = disable_group(build, name, bench)
        jobs[name] = bind(disable_table_job, build, group, step, convention)
    stage = Stage("disable tables")
    results = run_stage(stage, jobs, build.workers,
                        lambda r: (r["refinement"]["runs"], r["refinement"]["points"]) if "refinement" in r else (0, 0))
    for name, result in results.items():
        build.write_json(f"arcs/{name}.three_state_disable.json", result)
    return results, stage


def disable_table_job(build, group, step, convention):
    cell = group.cell
    slews, loads = build.grid(cell)

    def run_points(index, points):
        found = disable_job(build, group, points, step, [convention], f"pass{index}",
                            fixed_load(build, convention, cell))
        return [{**r, **r["conventions"][convention.name]} for r in found]

    # The disable delay bends sharply in slew where the output stage turns off before the enable's 50% point,
    # and a centre probe alone can miss a bend off the centre, so these tables are probed at the slew quarters too.
    try:
        result, refinement = tables.characterise(group.name, slews, loads, run_points, slew_quarters=True)
    except tables.RefinementError as error:
        return {"cell": cell.name, "timing_type": group.timing_type, "missed": str(error)}
    return {"cell": cell.name, "related_pin": group.related_pin, "pin": cell.output,
            "timing_type": group.timing_type, "timing_sense": group.timing_sense, "convention": convention.name,
            "resistance_ohm": group.resistance, **result, "refinement": refinement_record(refinement)}


def unseen_points(build, cell):
    checks = build.config["checks"]
    return [arcs.Point(edge, slew, load * cell.drive) for edge in arcs.EDGES
            for slew in checks["disable_unseen_slews_ns"] for load in checks["disable_unseen_loads_pf_per_drive"]]


def disable_direct(build, names, step, convention, stage_name="disable unseen points"):
    bench, _ = disable_setup(build, convention)
    jobs = {}
    for name in names:
        group = disable_group(build, name, bench)
        jobs[name] = bind(disable_job, build, group, unseen_points(build, group.cell), step, [convention], "unseen",
                          fixed_load(build, convention, group.cell))
    stage = Stage(stage_name)
    results = run_stage(stage, jobs, build.workers, lambda r: (1, len(r)))
    direct = {name: [{**r, **r["conventions"][convention.name]} for r in found] for name, found in results.items()}
    return direct, stage


def kit_disable(build, names):
    """The shipped disable tables of the named cells; the kit gives einvn cells three_state_disable_rise only."""
    path = build.kit.liberty_folder / corner_entry(build.config, build.corner.name)["kit_liberty"]
    found = {}
    for timing_type in ("three_state_disable", "three_state_disable_rise", "three_state_disable_fall"):
        groups = liberty_tables.read_present(path, names, timing_type)
        for name, group in groups.items():
            merged = found.setdefault(name, {"related_pin": group["related_pin"],
                                             "timing_sense": group["timing_sense"]})
            for edge in arcs.EDGES:
                if edge in group:
                    if edge in merged:
                        raise LibraryError(f"{path}: {name} ships two {edge} disable tables")
                    merged[edge] = group[edge]
    missing = [name for name in names if name not in found]
    if missing:
        raise LibraryError(f"{path}: no disable tables for {', '.join(missing)}")
    return found


def load_flatness(kit):
    """Largest change across the load index of each shipped disable delay table, as a percentage of its mean."""
    spread = {}
    for name, group in kit.items():
        rows = [row for edge in arcs.EDGES for row in group.get(edge, {}).get("delay_ns", [])]
        if not rows:
            raise LibraryError(f"kit disable tables of {name}: no delay rows")
        worst = 0.0
        for row in rows:
            if not row or not all(math.isfinite(value) for value in row):
                raise LibraryError(f"kit disable tables of {name}: a row {row} is empty or not finite")
            worst = max(worst, 100.0 * (max(row) - min(row)) / (sum(row) / len(row)))
        spread[name] = worst
    return spread


