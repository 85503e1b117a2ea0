"""Delay and transition tables of one arc group, refined by centre probes until interpolation holds."""

from dataclasses import dataclass, field

from ubet.timing import grid
from ubet.timing.arcs import EDGES, ArcError, Point

NAMES = ("delay", "transition")
# figures measured at every point beside the timing, carried on the same axes but not refined for
FIGURES = ("charge_pc", "window_ns")
MAXIMUM_PASSES = 8
# slew positions of the off-centre probes, as shares of a cell's slew interval
QUARTERS = (0.25, 0.75)


class RefinementError(ArcError):
    """A table that cannot be refined within the limits: a model miss, not a failed run."""


@dataclass
class Refinement:
    """What the refinement ran and found, per edge."""
    passes: int = 0
    runs: int = 0
    points: int = 0
    iterations: int = 0
    misses: dict = field(default_factory=dict)
    splits: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)


def key(point):
    return (point.edge, round(point.slew, 12), round(point.load, 12))


def table(measured, edge, slews, loads, name):
    return [[measured[key(Point(edge, slew, load))][f"{name}_ns"] for load in loads] for slew in slews]


class Runner:
    """Runs only points not measured yet, one ngspice run per call."""

    def __init__(self, name, run_points, refinement):
        self.name = name
        self.run_points = run_points
        self.refinement = refinement
        self.measured = {}

    def __call__(self, points):
        todo = {}
        for point in points:
            if key(point) not in self.measured:
                todo.setdefault(key(point), point)
        todo = [point for _, point in sorted(todo.items())]
        if not todo:
            return
        results = self.run_points(self.refinement.runs, todo)
        if len(results) != len(todo):
            raise ArcError(f"{self.name}: {len(results)} results for {len(todo)} points")
        for point, result in zip(todo, results):
            self.measured[key(point)] = result
        self.refinement.runs += 1
        self.refinement.points += len(todo)
        self.refinement.iterations += sum(r["iterations"] for r in results)

    def value(self, edge, slew, load, name):
        return self.measured[key(Point(edge, slew, load))][f"{name}_ns"]


def characterise(name, slews, loads, run_points, slew_quarters=False):
    """Tables per output edge on a grid refined until every centre probe holds.

    run_points(run_index, points) runs one ngspice run over the points and returns their results in order.
    A missed cell's edge midpoints are run next, and grid.axes_to_split picks the axis to split. With
    slew_quarters, each cell is also probed a quarter and three quarters along its slew interval at its load
    centre, and a miss there splits that slew interval. A table still missing after MAXIMUM_PASSES, or whose axes
    would pass grid.MAXIMUM_POINTS, fails.
    """
    fractions = QUARTERS if slew_quarters else ()
    axes = {edge: (tuple(slews), tuple(loads)) for edge in EDGES}
    refinement = Refinement()
    run = Runner(name, run_points, refinement)

    for passes in range(MAXIMUM_PASSES + 1):
        points = []
        for edge in EDGES:
            edge_slews, edge_loads = axes[edge]
            points += [Point(edge, s, l) for s in edge_slews for l in edge_loads]
            points += [Point(edge, s, l) for _, _, s, l in grid.centres(edge_slews, edge_loads)]
            points += [Point(edge, s, l) for fraction in fractions
                       for _, _, s, l in grid.centres(edge_slews, edge_loads, fraction)]
        run(points)

        found = {}
        for edge in EDGES:
            edge_slews, edge_loads = axes[edge]
            tables = {n: table(run.measured, edge, edge_slews, edge_loads, n) for n in NAMES}
            probes = {(i, j): {n: run.value(edge, s, l, n) for n in NAMES}
                      for i, j, s, l in grid.centres(edge_slews, edge_loads)}
            refinement.worst[edge] = worst_probe(edge_slews, edge_loads, tables, probes)
            misses = grid.misses(edge_slews, edge_loads, tables, probes)
            off_centre = []
            for fraction in fractions:
                probes = {(i, j): {n: run.value(edge, s, l, n) for n in NAMES}
                          for i, j, s, l in grid.centres(edge_slews, edge_loads, fraction)}
                off_centre += grid.misses(edge_slews, edge_loads, tables, probes, fraction)
            if misses or off_centre:
                found[edge] = (misses, off_centre)
                refinement.misses.setdefault(edge, []).extend(misses + off_centre)
        refinement.passes = passes + 1
        if not found:
            break
        if passes == MAXIMUM_PASSES:
            worst = max((m for pair in found.values() for misses in pair for m in misses),
                        key=lambda m: abs(m.error) / m.tolerance)
            raise RefinementError(f"{name}: centre probes still miss after {MAXIMUM_PASSES} refinement passes, "
                                  f"worst {describe(worst)}")

        run([Point(edge, s, l) for edge, (misses, _) in found.items() for miss in misses
             for s, l in grid.edge_midpoints(*axes[edge], miss.i, miss.j).values()])
        for edge, (misses, off_centre) in found.items():
            axes[edge] = split(run, edge, axes[edge], misses, f"{name} {edge}", refinement,
                               {miss.i for miss in off_centre})

    result = {}
    for edge in EDGES:
        edge_slews, edge_loads = axes[edge]
        result[edge] = {"slews_ns": list(edge_slews), "loads_pf": list(edge_loads),
                        "delay_ns": table(run.measured, edge, edge_slews, edge_loads, "delay"),
                        "transition_ns": table(run.measured, edge, edge_slews, edge_loads, "transition")}
        for name in FIGURES:
            if all(name in value for value in run.measured.values()):
                result[edge][name] = [[run.measured[key(Point(edge, s, l))][name] for l in edge_loads]
                                      for s in edge_slews]
    return result, refinement


def split(run, edge, axes, misses, where, refinement, slew_intervals=()):
    """The axes with each missed cell split along the axis that its edge midpoints show to bend, and the slew
    intervals named split as well."""
    slews, loads = axes
    slew_intervals, load_intervals = set(slew_intervals), set()
    for miss in misses:
        corners = {(a, b): run.value(edge, slews[miss.i + a], loads[miss.j + b], miss.name)
                   for a in (0, 1) for b in (0, 1)}
        midpoints = {side: run.value(edge, s, l, miss.name)
                     for side, (s, l) in grid.edge_midpoints(slews, loads, miss.i, miss.j).items()}
        along_slew, along_load = grid.axes_to_split(corners, midpoints, miss.tolerance)
        if along_slew:
            slew_intervals.add(miss.i)
        if along_load:
            load_intervals.add(miss.j)
    counts = refinement.splits.setdefault(edge, {"slew": 0, "load": 0})
    counts["slew"] += len(slew_intervals)
    counts["load"] += len(load_intervals)
    try:
        return (grid.split(slews, slew_intervals, axis_name="slew", table=where),
                grid.split(loads, load_intervals, axis_name="load", table=where))
    except grid.GridError as error:
        if not misses:
            raise RefinementError(f"{error}; the off-centre slew probes miss") from None
        worst = max(misses, key=lambda miss: abs(miss.error) / miss.tolerance)
        raise RefinementError(f"{error}; worst centre miss {describe(worst)}") from None


def describe(miss):
    return (f"{miss.name} {miss.direct * 1e3:.2f} ps against {miss.interpolated * 1e3:.2f} ps interpolated "
            f"({miss.error * 1e3:+.2f} ps, tolerance {miss.tolerance * 1e3:.2f} ps)")


def worst_probe(slews, loads, tables, probes):
    """Largest centre error relative to the refinement tolerance, as (ratio, name, i, j, error in ns)."""
    worst = None
    for (i, j), values in sorted(probes.items()):
        slew = 0.5 * (slews[i] + slews[i + 1])
        load = 0.5 * (loads[j] + loads[j + 1])
        for name in sorted(values):
            error = values[name] - grid.bilinear(slews, loads, tables[name], slew, load)
            ratio = abs(error) / grid.refinement_tolerance(values[name])
            if worst is None or ratio > worst[0]:
                worst = (ratio, name, i, j, error)
    return worst
