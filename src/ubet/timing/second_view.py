"""The second view of disable time: the last output-stage transistor falling below its threshold current."""

from dataclasses import dataclass, replace

import numpy as np

from ubet.timing import arcs, disable, waveform
from ubet.timing.arcs import Point, Step, discard_waveforms, simulate

STAGE = "second view"
TIMING_TYPE = "three_state_disable"


class SecondViewError(disable.DisableError):
    pass


@dataclass(frozen=True)
class Crossings:
    """Per stack transistor, output first: the time (s) at which |ids| first falls below its threshold current
    after the edge starts, and the slope of |ids| (A/s) over the sample interval holding that time."""
    times: dict
    slopes: dict
    last: float
    transistor: str


def describe(point):
    return f"output {point.edge} to Z, slew {point.slew!r} ns, load {point.load!r} pF"


def crossings(waves, stimulus, cell=""):
    """The crossing of every stack transistor and the latest of them; a transistor that never crosses fails."""
    where = f"{cell + ': ' if cell else ''}{describe(stimulus.point)}"
    if len(waves.currents) != len(stimulus.stack):
        raise SecondViewError(f"{where}: {len(waves.currents)} currents for the {len(stimulus.stack)} transistors "
                              "of the stack")
    times, slopes = {}, {}
    for transistor, current in zip(stimulus.stack, waves.currents):
        threshold = transistor.threshold_current
        try:
            time, samples = waveform.checked(waves.time, current)
        except waveform.WaveformError as error:
            raise SecondViewError(f"{where}: {transistor.name} current: {error}") from None
        try:
            moment = waveform.crossing(time, samples, threshold, False, after=stimulus.edge_start)
        except waveform.WaveformError:
            start = float(np.interp(stimulus.edge_start, time, samples))
            least = float(np.min(samples[time >= stimulus.edge_start], initial=start))
            raise SecondViewError(f"{where}: {transistor.name} never falls below its threshold current "
                                  f"{threshold:.4e} A inside the run, which ends at {time[-1]:.4e} s; it carries "
                                  f"{start:.4e} A as the edge starts at {stimulus.edge_start:.4e} s and at least "
                                  f"{least:.4e} A after") from None
        k = int(np.searchsorted(time, moment, side="left"))
        times[transistor.name] = moment
        slopes[transistor.name] = float((samples[k] - samples[k - 1]) / (time[k] - time[k - 1]))

    # a tie goes to the transistor nearer the output
    last = max(stimulus.stack, key=lambda t: (times[t.name], -stimulus.stack.index(t)))
    return Crossings(times, slopes, times[last.name], last.name)


def run(folder, group, points, step, corner, thresholds, header_file, netlist_file, spiceinit):
    """One ngspice run of the disable bench over the points; one result per point, in order."""
    if not points:
        raise SecondViewError(f"{group.name}: no points to run")
    vdd = corner.vdd
    stimuli = [group.stimulus(p, thresholds, vdd) for p in points]
    title = f"second view {group.name} {corner.name} {step.name}, {len(points)} points"
    text = disable.deck(group, stimuli, step, vdd, header_file, netlist_file, title)
    folder, counts = simulate(folder, spiceinit, text,
                              lambda stdout, where: disable.check_echoes(stdout, group, stimuli, where), len(points))

    results = []
    for index, (stimulus, count) in enumerate(zip(stimuli, counts)):
        found = point_result(folder / f"point{index}.txt", group, stimulus, thresholds, vdd)
        results.append({**found, "iterations": count})
    discard_waveforms(folder, len(stimuli))
    return results


def point_result(path, group, stimulus, thresholds, vdd):
    """The second view of one point from its wrdata file; times in ns from the enable pin's threshold crossing."""
    place = f"{path}: {group.cell.name} {describe(stimulus.point)}"
    waves = disable.read_point(path, group, stimulus)
    disable.pre_edge_currents(waves, stimulus, group.bench, place)
    try:
        start = disable.enable_crossing(waves, stimulus, thresholds, vdd, group.cell)
    except waveform.WaveformError as error:
        raise SecondViewError(f"{place}: enable: {error}") from None
    found = crossings(waves, stimulus, f"{path}: {group.cell.name}")
    return {"edge": stimulus.point.edge, "slew_ns": stimulus.point.slew, "load_pf": stimulus.point.load,
            "enable_ns": start * 1e9, "moment_ns": (found.last - start) * 1e9, "transistor": found.transistor,
            "crossings_ns": {name: (time - start) * 1e9 for name, time in found.times.items()},
            "slopes_a_per_ns": {name: slope * 1e-9 for name, slope in found.slopes.items()},
            "threshold_a": {t.name: t.threshold_current for t in stimulus.stack}}


# the whole library

def table_points(table, edge):
    return [Point(edge, slew, load) for slew in table["slews_ns"] for load in table["loads_pf"]]


def checked_point(tables, edge):
    """The middle slew and the middle load entry of an edge's table (the upper middle of an even count)."""
    table = tables[edge]
    slews, loads = table["slews_ns"], table["loads_pf"]
    return Point(edge, slews[len(slews) // 2], loads[len(loads) // 2])


def liberty_delay(table, slew, load):
    """The table's delay at one of its own entries; a point off the index fails."""
    try:
        i, j = table["slews_ns"].index(slew), table["loads_pf"].index(load)
    except ValueError:
        raise SecondViewError(f"slew {slew!r} ns and load {load!r} pF is no entry of the table") from None
    return table["delay_ns"][i][j]


def dense_step(step, divisor):
    """The check's step: the same options with the maximum step (and so the print step) divided."""
    if isinstance(divisor, bool) or not isinstance(divisor, (int, float)) or not divisor > 1:
        raise SecondViewError(f"check step divisor {divisor!r} is not a number above 1")
    return Step(f"{step.name}-over-{divisor:g}", step.options, step.max_step_ps / divisor)


def settings(config):
    """crossing_bound_ps, check_max_step_divisor and settle_ns of the [second_view] table, as config.read checked it."""
    return {key: float(config["second_view"][key]) for key in ("crossing_bound_ps", "check_max_step_divisor",
                                                                 "settle_ns")}


def bench_of(bench, settle_ns):
    """The disable bench run settle_ns after the enable ramp, so that the output stage's current tail is seen; the
    circuit and the pre-edge current limit are the disable bench's."""
    return replace(bench, settle_ns=settle_ns)


def compare(cell, first, second, bound_ps):
    """One point by the build's step and by the check's step: the moments must agree within bound_ps. The crossing
    of every stack transistor is kept beside them."""
    if (first["edge"], first["slew_ns"], first["load_pf"]) != (second["edge"], second["slew_ns"], second["load_pf"]):
        raise SecondViewError(f"{cell}: the check compares two different points")
    if set(first["crossings_ns"]) != set(second["crossings_ns"]):
        raise SecondViewError(f"{cell}: the check's transistors {sorted(second['crossings_ns'])} are not "
                              f"{sorted(first['crossings_ns'])}")
    difference = 1e3 * (second["moment_ns"] - first["moment_ns"])
    return {"cell": cell, "edge": first["edge"], "slew_ns": first["slew_ns"], "load_pf": first["load_pf"],
            "moment_ns": first["moment_ns"], "check_moment_ns": second["moment_ns"], "difference_ps": difference,
            "transistor": first["transistor"], "check_transistor": second["transistor"],
            "crossing_differences_ps": {name: 1e3 * (second["crossings_ns"][name] - first["crossings_ns"][name])
                                        for name in first["crossings_ns"]},
            "slopes_a_per_ns": second["slopes_a_per_ns"], "threshold_a": second["threshold_a"],
            "bound_ps": bound_ps, "passed": abs(difference) <= bound_ps}


def gap_rows(cell, tables, results):
    """One row per table entry of both edges; every entry needs exactly one result."""
    by_point = {}
    for result in results:
        key = (result["edge"], result["slew_ns"], result["load_pf"])
        if key in by_point:
            raise SecondViewError(f"{cell}: two results at {key}")
        by_point[key] = result
    rows = []
    for edge in arcs.EDGES:
        for point in table_points(tables[edge], edge):
            key = (point.edge, point.slew, point.load)
            if key not in by_point:
                raise SecondViewError(f"{cell}: no result at {describe(point)}")
            result = by_point.pop(key)
            liberty = liberty_delay(tables[edge], point.slew, point.load)
            rows.append({"edge": point.edge, "slew_ns": point.slew, "load_pf": point.load, "liberty_ns": liberty,
                         "moment_ns": result["moment_ns"], "gap_ns": result["moment_ns"] - liberty,
                         "transistor": result["transistor"]})
    if by_point:
        raise SecondViewError(f"{cell}: results at {sorted(by_point)} are no table entry")
    return rows


def measure(build, names, step, library_path, workers):
    """The second view of every disable point of the named cells in the written library, and its check."""
    from ubet.timing import liberty_tables, library

    if isinstance(names, str) or not names:
        raise SecondViewError(f"cells {names!r} is not a non-empty list of names")
    summary_path = build.results / "summary.json"
    if not summary_path.is_file():
        raise SecondViewError(f"{summary_path}: no summary")
    summary = library.read_json(summary_path)
    try:
        run_name = summary["run"]
        convention = summary["disable"]["convention"]["describe"]
    except (KeyError, TypeError) as error:
        raise SecondViewError(f"{summary_path}: no {error}") from None
    limits = settings(build.config)
    check_step = dense_step(step, limits["check_max_step_divisor"])
    tables = liberty_tables.read(library_path, list(names), TIMING_TYPE)
    disable_bench, _ = library.disable_setup(build, library.summary_convention(summary))
    bench = bench_of(disable_bench, limits["settle_ns"])

    jobs, checked = {}, {}
    for name in names:
        group = library.disable_group(build, name, bench)
        header_file, netlist = build.netlist(name)
        common = (build.corner, build.thresholds, header_file, netlist, build.kit.spiceinit_path)
        for edge in arcs.EDGES:
            jobs[(name, edge)] = library.bind(run, build.runs(name, "second_view", edge), group,
                                              table_points(tables[name][edge], edge), step, *common)
        checked[name] = [checked_point(tables[name], edge) for edge in arcs.EDGES]
        jobs[(name, "check")] = library.bind(run, build.runs(name, "second_view", "check"), group, checked[name],
                                             check_step, *common)
    stage = library.Stage(STAGE)
    results = library.run_stage(stage, jobs, workers, lambda found: (1, len(found)))

    cells, rows = {}, []
    for name in names:
        found = results[(name, "rise")] + results[(name, "fall")]
        cells[name] = gap_rows(name, tables[name], found)
        by_point = {(r["edge"], r["slew_ns"], r["load_pf"]): r for r in found}
        for point, second in zip(checked[name], results[(name, "check")]):
            rows.append(compare(name, by_point[(point.edge, point.slew, point.load)], second,
                                limits["crossing_bound_ps"]))
    check = {"bound_ps": limits["crossing_bound_ps"], "step": check_step.__dict__,
             "points": "the middle slew and load entry of each edge's table",
             "passed": all(row["passed"] for row in rows), "rows": rows}
    data = {"corner": build.corner.name, "run": run_name, "step": step.__dict__, "convention": convention,
            "settle_ns": bench.settle_ns, "cells": cells, "check": check, "runs": stage.runs, "points": stage.points,
            "wall_seconds": stage.seconds}
    if not check["passed"]:
        misses = [f"{r['cell']} {r['edge']} at {r['slew_ns']:g} ns, {r['load_pf']:g} pF: {r['moment_ns']:.6f} ns "
                  f"against {r['check_moment_ns']:.6f} ns, {r['difference_ps']:+.3f} ps"
                  for r in rows if not r["passed"]]
        raise SecondViewError(f"second view check: the moment by {check_step.name} differs from {step.name} by more "
                              f"than {limits['crossing_bound_ps']:g} ps: " + "; ".join(misses))
    return data
