"""Time-step study: candidate settings against a fine reference at the grid's fastest and slowest points."""

from dataclasses import dataclass

from ubet.timing.arcs import EDGES, Point, Step


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One figure of one point under one setting, against the reference."""
    setting: str
    cell: str
    group: str
    edge: str
    corner_point: str
    figure: str
    reference_ps: float
    value_ps: float

    @property
    def error_ps(self):
        return self.value_ps - self.reference_ps

    @property
    def error_pct(self):
        return 100.0 * self.error_ps / abs(self.reference_ps)


def steps(config):
    """Reference and candidates of config/timing.toml [study]."""
    study = config["study"]
    reference = Step(**study["reference"])
    candidates = [Step(**entry) for entry in study["candidate"]]
    names = [reference.name] + [c.name for c in candidates]
    if len(set(names)) != len(names):
        raise StudyError(f"study settings repeat a name: {names}")
    return reference, candidates


def points(slews, loads):
    """The fastest and the slowest grid point, both output edges."""
    corners = {"fastest": (slews[0], loads[0]), "slowest": (slews[-1], loads[-1])}
    return {(edge, label): Point(edge, slew, load) for label, (slew, load) in corners.items() for edge in EDGES}


def compare(reference, results, setting, cell, group):
    """Rows of one (cell, group, setting): results and reference map (edge, label) to a point result."""
    if set(results) != set(reference):
        raise StudyError(f"{setting} {cell} {group}: points {sorted(results)} differ from the reference's")
    rows = []
    for (edge, label) in sorted(reference):
        for figure in ("delay", "transition"):
            if reference[(edge, label)][f"{figure}_ns"] == 0:
                raise StudyError(f"{cell} {group} {edge} {label}: reference {figure} is 0, no relative error")
            rows.append(Row(setting, cell, group, edge, label, figure,
                            reference[(edge, label)][f"{figure}_ns"] * 1e3,
                            results[(edge, label)][f"{figure}_ns"] * 1e3))
    return rows


def within(row, error_ps, error_pct):
    """Under both limits: the absolute error in ps and the relative error in percent."""
    return abs(row.error_ps) < error_ps and abs(row.error_pct) < error_pct


def choose(rows, costs, candidates, error_ps, error_pct):
    """The cheapest candidate (fewest Newton iterations) whose every row is within both limits.

    Returns (chosen name, {name: (passed, worst row, iterations)}). No candidate within the limits fails.
    """
    summary = {}
    for candidate in candidates:
        own = [row for row in rows if row.setting == candidate.name]
        if not own:
            raise StudyError(f"candidate {candidate.name} has no rows")
        if candidate.name not in costs:
            raise StudyError(f"candidate {candidate.name} has no iteration count")
        worst = max(own, key=lambda row: max(abs(row.error_ps) / error_ps, abs(row.error_pct) / error_pct))
        summary[candidate.name] = (all(within(row, error_ps, error_pct) for row in own), worst,
                                   costs[candidate.name])
    passing = [name for name, (passed, _, _) in summary.items() if passed]
    if not passing:
        raise StudyError(f"no time-step candidate is within {error_ps} ps and {error_pct}% of the reference")
    return min(passing, key=lambda name: (summary[name][2], name)), summary
