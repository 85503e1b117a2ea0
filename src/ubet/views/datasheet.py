"""The datasheet of one corner: pins, arcs, plots, leakage, energy and the second view of disable time."""

import json
import math
import textwrap
from dataclasses import dataclass, replace
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib import cm, colors
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from ubet.views import plots
from ubet.views.timing_report import (NStack, ReportError, n_stack_study, pull_resistor_factors,
                                      pull_resistor_rule, pull_resistors, read_n_stack)

EDGES = ("rise", "fall")
FIGURES = (("delay", "delay_ns", "delay"), ("transition", "transition_ns", "slew"))
DIRECTIONS = ("input", "output")
BINS = 20
SIZE = (8.0, 6.0)
DPI = 100
WRAP = 110
SAME = 1e-9

# A gap or a check difference must equal the difference of its own moments to 1 fs, and a Liberty delay the
# record's entry: the written library rounds delays to 1 fs.
AGREEMENT_NS = 1e-6


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """One table of a record, rows by input slew (ns) and columns by load (pF)."""
    where: str
    slews: tuple
    loads: tuple
    values: np.ndarray

    def at(self, slew, load):
        return float(self.values[position(self.slews, slew, f"{self.where} slews_ns"),
                                 position(self.loads, load, f"{self.where} loads_pf")])


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict
    energy: dict | None

    @property
    def label(self):
        return f"{self.related_pin} to {self.pin}"

    @property
    def key(self):
        state = self.when.replace("!", "n").replace("&", "_")
        return ".".join(part for part in (self.related_pin, self.timing_type, state) if part)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float | None
    rise: float | None
    fall: float | None


@dataclass(frozen=True)
class Gap:
    edge: str
    slew: float
    load: float
    liberty: float
    moment: float
    gap: float
    transistor: str


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    three_state: str | None
    output: str
    area: float
    pins: tuple
    arcs: tuple
    leakage: tuple
    cell_leakage: float
    slews: tuple
    loads: tuple
    gaps: tuple
    unseen: dict | None
    kit_median: float | None
    pull_ohm: float | None = None
    pre_edge: tuple | None = None


@dataclass(frozen=True)
class Check:
    name: str
    compares: str
    worst: str
    at: str
    bound: str
    passed: bool
    run: str


@dataclass(frozen=True)
class Datasheet:
    corner: str
    run: str
    second_run: str
    second_step: str
    convention: str
    energy_note: str
    pull_factors: tuple
    n_stack: NStack | None
    cells: tuple
    checks: tuple
    left_out: dict


# reading

def load(folder):
    """The results of one corner's library build (build/timing/<corner>) and its second view of disable time.

    A missing or garbled file or key fails, naming the file and the key.
    """
    folder = Path(folder)
    summary = read(folder / "summary.json")
    where = "summary.json"
    corner = text(need(summary, "corner", where), f"{where} corner")
    run = text(need(summary, "run", where), f"{where} run")
    written = names(need(summary, "written", where), f"{where} written")
    if not written:
        raise DatasheetError(f"{where} written: no cell")
    tristate = names(need(summary, "tristate", where), f"{where} tristate")
    left_out = need(summary, "left_out", where)
    if not isinstance(left_out, dict):
        raise DatasheetError(f"{where} left_out: not a mapping")
    for cell, misses in left_out.items():
        names(misses, f"{where} left_out {cell}")
    notes = names(need(summary, "liberty_notes", where), f"{where} liberty_notes")
    energy_note = next((note for note in notes if note.startswith("internal_power: ")), None)
    if energy_note is None:
        raise DatasheetError(f"{where} liberty_notes: no internal_power note")
    disable = need(summary, "disable", where)
    convention = need(disable, "convention", f"{where} disable")
    describe = text(need(convention, "describe", f"{where} disable convention"),
                    f"{where} disable convention describe")
    chosen = text(need(convention, "name", f"{where} disable convention"), f"{where} disable convention name")
    unseen = need(disable, "unseen", f"{where} disable")
    kit = need(disable, "kit_median", f"{where} disable")

    cells = {}
    for name in written:
        source = f"records/{name}.json"
        cell = record(read(folder / source), name, corner, source)
        if (cell.three_state is not None) != (name in tristate):
            raise DatasheetError(f"{source} three_state: {cell.three_state!r}, but the summary's tristate list "
                                 f"{'holds' if name in tristate else 'does not hold'} {name}")
        cells[name] = cell

    drivers = {name: cell for name, cell in cells.items() if cell.three_state is not None}
    second = second_view(read(folder / "second_view.json"), corner, drivers, (chosen, describe))
    capacitance = read(folder / "capacitance.json")
    power = read(folder / "power.json")
    try:
        factors = pull_resistor_factors(summary)
        pulls = {row[0]: row[1:] for row in pull_resistors(summary, read(folder / "disable_direct.json"))}
    except ReportError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    try:
        n_stack = read_n_stack(folder, corner, list(drivers)) if drivers else None
    except ReportError as error:
        raise DatasheetError(str(error)) from None

    for name in drivers:
        worst = need(need(unseen, "per_cell", f"{where} disable unseen"), name, f"{where} disable unseen per_cell")
        median = number(need(need(kit, "per_cell", f"{where} disable kit_median"), name,
                             f"{where} disable kit_median per_cell"), f"{where} disable kit_median per_cell {name}")
        cells[name] = replace(cells[name], gaps=second["cells"][name],
                              unseen=unseen_entry(worst, f"{where} disable unseen per_cell {name}"),
                              kit_median=median,
                              pull_ohm=pulls[name][0], pre_edge=pulls[name][1:])

    checks = (z_check(capacitance), unseen_check(unseen), kit_check(kit), leakage_check(power),
              energy_check(power), second["check"])
    return Datasheet(corner, run, second["run"], second["step"], describe, energy_note, factors, n_stack,
                     tuple(cells.values()), checks, {cell: list(misses) for cell, misses in left_out.items()})


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None


def need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise DatasheetError(f"{where}: not a mapping")
    if key not in mapping:
        raise DatasheetError(f"{where}: no {key}")
    return mapping[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a number")
    return float(value)


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise DatasheetError(f"{where}: {value!r} is not above 0")
    return value


def text(value, where, empty=False):
    if not isinstance(value, str) or not (empty or value):
        raise DatasheetError(f"{where}: {value!r} is not a text")
    return value


def optional_text(value, where):
    return text(value, where, empty=True)


def flag(value, where):
    if not isinstance(value, bool):
        raise DatasheetError(f"{where}: {value!r} is not true or false")
    return value


def names(values, where):
    if not isinstance(values, list):
        raise DatasheetError(f"{where}: not a list")
    return [text(value, f"{where}[{index}]") for index, value in enumerate(values)]


def entries(values, where):
    if not isinstance(values, list) or not values:
        raise DatasheetError(f"{where}: not a non-empty list")
    for index, value in enumerate(values):
        if not isinstance(value, dict):
            raise DatasheetError(f"{where}[{index}]: not a mapping")
    return values


def field(entry, key, where, kind=number):
    return kind(need(entry, key, where), f"{where} {key}")


def position(axis, value, where):
    for index, point in enumerate(axis):
        if math.isclose(point, value, rel_tol=SAME):
            return index
    raise DatasheetError(f"{where}: no grid point at {value:g}")


# records

def record(data, name, corner, where):
    if field(data, "cell", where, text) != name:
        raise DatasheetError(f"{where} cell: {data['cell']!r}, expected {name}")
    if field(data, "corner", where, text) != corner:
        raise DatasheetError(f"{where} corner: {data['corner']!r}, expected {corner}")
    three_state = need(data, "three_state", where)
    if three_state is not None:
        text(three_state, f"{where} three_state")
    output = field(data, "output", where, text)

    pins = need(data, "pins", where)
    if not isinstance(pins, dict) or not pins:
        raise DatasheetError(f"{where} pins: not a non-empty mapping")
    written = []
    for pin, entry in pins.items():
        at = f"{where} pins {pin}"
        direction = field(entry, "direction", at, text)
        if direction not in DIRECTIONS:
            raise DatasheetError(f"{at} direction: {direction!r} is not input or output")
        if direction == "output" and three_state is None:
            written.append(Pin(pin, direction, None, None, None))
            continue
        written.append(Pin(pin, direction, *(field(entry, key, at, positive) for key in
                                             ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"))))
    if [pin.name for pin in written if pin.direction == "output"] != [output]:
        raise DatasheetError(f"{where} output: {output!r} is not the one output pin")

    arcs = tuple(arc(entry, f"{where} arcs[{index}]")
                 for index, entry in enumerate(entries(need(data, "arcs", where), f"{where} arcs")))
    keys = [a.key for a in arcs]
    if len(set(keys)) != len(keys):
        raise DatasheetError(f"{where} arcs: an arc is given twice ({', '.join(keys)})")

    leakage = need(data, "leakage", where)
    states = tuple((field(state, "when", f"{where} leakage states[{index}]", text),
                    field(state, "value", f"{where} leakage states[{index}]", positive))
                   for index, state in enumerate(entries(need(leakage, "states", f"{where} leakage"),
                                                         f"{where} leakage states")))

    slews = common([table.slews for a in arcs for table in a.tables.values()])
    loads = common([table.loads for a in arcs for table in a.tables.values()])
    if len(slews) < 3 or len(loads) < 3:
        raise DatasheetError(f"{where} arcs: the tables share {len(slews)} input slews and {len(loads)} loads; "
                             "the datasheet needs 3 of each")
    slews = (slews[0], slews[(len(slews) - 1) // 2], slews[-1])
    loads = (loads[0], loads[(len(loads) - 1) // 2])
    for a in arcs:
        for table in (a.energy or {}).values():
            table.at(slews[1], loads[1])

    return Cell(name, field(data, "function", where, text), three_state, output,
                field(data, "area_um2", where, positive), tuple(written), arcs, states,
                field(leakage, "cell_leakage_power", f"{where} leakage", positive), slews, loads, (), None, None)


def arc(data, where):
    values = [field(data, key, where, text) for key in ("related_pin", "pin", "timing_type", "timing_sense")]
    when = field(data, "when", where, optional_text)
    tables = {}
    for edge in EDGES:
        grid = need(data, edge, where)
        for figure, key, _ in FIGURES:
            tables[(edge, figure)] = grid_table(grid, key, f"{where} {edge}")
    energy = need(data, "energy", where)
    if energy is not None:
        energy = {edge: grid_table(need(energy, edge, f"{where} energy"), "energy_pj", f"{where} energy {edge}")
                  for edge in EDGES}
    return Arc(*values, when, tables, energy)


def grid_table(grid, key, where):
    slews = axis(need(grid, "slews_ns", where), f"{where} slews_ns")
    loads = axis(need(grid, "loads_pf", where), f"{where} loads_pf")
    rows = need(grid, key, where)
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise DatasheetError(f"{where} {key}: not {len(slews)} rows, one per input slew")
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(loads):
            raise DatasheetError(f"{where} {key}[{index}]: not {len(loads)} values, one per load")
    values = np.array([[number(value, f"{where} {key}[{i}][{j}]") for j, value in enumerate(row)]
                       for i, row in enumerate(rows)])
    return Table(f"{where} {key}", slews, loads, values)


def axis(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise DatasheetError(f"{where}: not a list of at least 2 points")
    points = tuple(positive(value, f"{where}[{index}]") for index, value in enumerate(values))
    if any(b <= a for a, b in zip(points, points[1:])):
        raise DatasheetError(f"{where}: not strictly increasing")
    return points


def common(axes):
    """The points of the first axis that every other axis holds."""
    first, *rest = axes
    return [point for point in first
            if all(any(math.isclose(point, other, rel_tol=SAME) for other in axis) for axis in rest)]


# second view of disable time

def second_view(view, corner, cells, convention):
    """The second view of the written tri-state cells; every point of each disable table needs exactly one gap."""
    where = "second_view.json"
    if field(view, "corner", where, text) != corner:
        raise DatasheetError(f"{where} corner: {view['corner']!r}, expected {corner}")
    stated = field(view, "convention", where, text)
    if stated not in convention:
        raise DatasheetError(f"{where} convention: {stated!r} is not the summary's convention {convention[0]}")
    found = need(view, "cells", where)
    if not isinstance(found, dict):
        raise DatasheetError(f"{where} cells: not a mapping")
    for cell in found:
        if cell not in cells:
            raise DatasheetError(f"{where} cells: {cell} is not a written tri-state cell of the summary")
    points = {name: gaps_of(cell, need(found, name, f"{where} cells"), f"{where} cells {name}")
              for name, cell in cells.items()}

    check = need(view, "check", where)
    if isinstance(check, dict) and "rows" in check:
        listed, at = check["rows"], f"{where} check rows"
    else:
        listed, at = (check if isinstance(check, list) else [check]), f"{where} check"
    rows = [crossing(entry, cells, f"{at}[{index}]") for index, entry in enumerate(entries(listed, at))]
    if isinstance(check, dict) and "rows" in check:
        if field(check, "passed", f"{where} check", flag) != all(row["passed"] for row in rows):
            raise DatasheetError(f"{where} check passed: {check['passed']} disagrees with its rows")
    worst = max(rows, key=lambda row: (abs(row["difference_ps"]) / row["bound_ps"], row["cell"], row["edge"]))
    bounds = sorted({row["bound_ps"] for row in rows})

    step = need(view, "step", where)
    step = field(step, "name", f"{where} step", text) if isinstance(step, dict) else text(step, f"{where} step")
    return {"run": field(view, "run", where, text), "step": step, "cells": points,
            "check": Check("second view crossing", "moment against the same point at a finer time step",
                           f"{worst['difference_ps']:+.3f} ps",
                           f"{worst['cell']} {worst['edge']}, {point_text(worst['slew_ns'], worst['load_pf'])}",
                           " / ".join(f"{bound:g} ps" for bound in bounds), all(row["passed"] for row in rows),
                           "second-view run")}


def gaps_of(cell, listed, where):
    """The gaps of one cell, in the order of its disable tables, checked against them."""
    disable = [arc for arc in cell.arcs if arc.timing_type == "three_state_disable"]
    if len(disable) != 1:
        raise DatasheetError(f"{where}: {cell.name} has {len(disable)} three_state_disable arcs, not 1")
    tables = {edge: disable[0].tables[(edge, "delay")] for edge in EDGES}
    found = {}
    for index, entry in enumerate(entries(listed, where)):
        point = gap(entry, f"{where}[{index}]")
        table_of = tables[point.edge]
        i = position(table_of.slews, point.slew, f"{where}[{index}] slew_ns: the disable table's slews_ns")
        j = position(table_of.loads, point.load, f"{where}[{index}] load_pf: the disable table's loads_pf")
        if (point.edge, i, j) in found:
            raise DatasheetError(f"{where}[{index}]: the point ({point.edge}, {point.slew:g} ns, {point.load:g} pF) "
                                 "is given twice")
        if abs(point.liberty - table_of.values[i, j]) > AGREEMENT_NS:
            raise DatasheetError(f"{where}[{index}] liberty_ns: {point.liberty!r} is not the disable table's "
                                 f"{table_of.values[i, j]!r}")
        found[(point.edge, i, j)] = point
    expected = [(edge, i, j) for edge in EDGES for i in range(len(tables[edge].slews))
                for j in range(len(tables[edge].loads))]
    missing = [key for key in expected if key not in found]
    if missing:
        edge, i, j = missing[0]
        raise DatasheetError(f"{where}: {len(found)} of the {len(expected)} disable points; none at "
                             f"({edge}, {tables[edge].slews[i]:g} ns, {tables[edge].loads[j]:g} pF)")
    return tuple(found[key] for key in expected)


def gap(entry, where):
    edge = field(entry, "edge", where, text)
    if edge not in EDGES:
        raise DatasheetError(f"{where} edge: {edge!r} is not rise or fall")
    point = Gap(edge, field(entry, "slew_ns", where, positive), field(entry, "load_pf", where, positive),
                field(entry, "liberty_ns", where), field(entry, "moment_ns", where), field(entry, "gap_ns", where),
                field(entry, "transistor", where, text))
    if abs(point.gap - (point.moment - point.liberty)) > AGREEMENT_NS:
        raise DatasheetError(f"{where} gap_ns: {point.gap!r} is not moment_ns - liberty_ns "
                             f"({point.moment - point.liberty!r})")
    return point


def crossing(entry, cells, where):
    """One entry of the second view's check; its finer-step moment is dense_moment_ns or check_moment_ns."""
    row = {key: field(entry, key, where, text) for key in ("cell", "edge")}
    if row["cell"] not in cells:
        raise DatasheetError(f"{where} cell: {row['cell']} is not a written tri-state cell of the summary")
    row.update({key: field(entry, key, where, positive) for key in ("slew_ns", "load_pf", "bound_ps")})
    row.update({key: field(entry, key, where) for key in ("moment_ns", "difference_ps")})
    other = "check_moment_ns" if "check_moment_ns" in entry else "dense_moment_ns"
    row["other_ns"] = field(entry, other, where)
    row["passed"] = field(entry, "passed", where, flag)
    if abs(abs(row["difference_ps"]) - 1e3 * abs(row["moment_ns"] - row["other_ns"])) > 1e3 * AGREEMENT_NS:
        raise DatasheetError(f"{where} difference_ps: {row['difference_ps']!r} is not the difference of moment_ns "
                             f"and {other}")
    if row["passed"] != (abs(row["difference_ps"]) <= row["bound_ps"]):
        raise DatasheetError(f"{where} passed: {row['passed']} for {row['difference_ps']:+.3f} ps against "
                             f"{row['bound_ps']:g} ps")
    return row


def histogram(values, edges):
    """Counts per bin; every value must land in a bin."""
    counts, _ = np.histogram(np.asarray(values, dtype=float), bins=np.asarray(edges, dtype=float))
    if int(counts.sum()) != len(values):
        raise DatasheetError(f"{len(values) - int(counts.sum())} of {len(values)} gaps lie outside the bins")
    return counts


def bins(values):
    """BINS equal bins over the values, in ps; one bin 1 ps wide when they are all equal."""
    least, greatest = min(values), max(values)
    if least == greatest:
        return np.array([least - 0.5, least + 0.5])
    return np.linspace(least, greatest, BINS + 1)


def statistics(values):
    values = np.asarray(values, dtype=float)
    least, greatest = float(values.min()), float(values.max())
    return {"points": len(values), "median": float(np.median(values)), "least": least, "greatest": greatest,
            "spread": greatest - least}


def gaps_ps(points, edge=None):
    return [1e3 * point.gap for point in points if edge in (None, point.edge)]


# checks

def z_check(capacitance):
    where = "capacitance.json z_check"
    check = need(capacitance, "z_check", "capacitance.json")
    rows = [row for row in entries(need(check, "rows", where), f"{where} rows") if field(row, "written", where, flag)]
    if not rows:
        raise DatasheetError(f"{where}: no written row")
    worst = max(rows, key=lambda row: (abs(field(row, "difference_ff", where)), field(row, "cell", where, text),
                                       str(need(row, "a_level", where)), field(row, "edge", where, text)))
    return Check("Z capacitance", "written rise and fall, rail to threshold against the AC integral over that part",
                 f"{worst['difference_ff']:+.3f} fF", f"{worst['cell']} A={worst['a_level']} {worst['edge']}",
                 f"{field(check, 'bound_ff', where, positive):g} fF", field(check, "passed", where, flag),
                 "library run")


def unseen_entry(entry, where):
    return {"error_ps": field(entry, "error_ps", where), "error_pct": field(entry, "error_pct", where),
            "allowed_ps": field(entry, "allowed_ps", where, positive), "edge": field(entry, "edge", where, text),
            "figure": field(entry, "figure", where, text), "slew_ns": field(entry, "slew_ns", where, positive),
            "load_pf": field(entry, "load_pf", where, positive), "cell": field(entry, "cell", where, text)}


def unseen_check(unseen):
    where = "summary.json disable unseen"
    per_cell = need(unseen, "per_cell", where)
    if not isinstance(per_cell, dict) or not per_cell:
        raise DatasheetError(f"{where} per_cell: not a non-empty mapping")
    rows = [unseen_entry(entry, f"{where} per_cell {cell}") for cell, entry in per_cell.items()]
    worst = max(rows, key=lambda row: (abs(row["error_ps"]) / row["allowed_ps"], row["cell"]))
    return Check("disable arcs, unseen points", "direct runs at off-grid points against the disable tables",
                 f"{worst['error_ps']:+.2f} ps ({worst['error_pct']:+.2f}%) of {worst['allowed_ps']:.2f} ps allowed",
                 f"{worst['cell']} {worst['edge']} {worst['figure']}, "
                 f"{point_text(worst['slew_ns'], worst['load_pf'])}",
                 f"{field(unseen, 'bound_pct', where, positive):g}% or "
                 f"{field(unseen, 'bound_ps', where, positive):g} ps",
                 field(unseen, "passed", where, flag), "library run")


def kit_check(kit):
    where = "summary.json disable kit_median"
    return Check("disable arcs, kit", "median error against the kit's shipped disable tables",
                 f"{field(kit, 'overall_pct', where):.1f}% median", f"{int(field(kit, 'entries', where))} entries",
                 f"{field(kit, 'bound_pct', where, positive):g}%", field(kit, "passed", where, flag), "library run")


def leakage_check(power):
    where = "power.json leakage"
    leakage = need(power, "leakage", "power.json")
    rows = [{"error_pct": field(row, "error_pct", at), "cell": field(row, "cell", at, text),
             "when": field(row, "when", at, optional_text),
             "passed": field(row, "passed", at, flag)}
            for index, row in enumerate(entries(need(leakage, "rows", where), f"{where} rows"))
            for at in [f"{where} rows[{index}]"]]
    worst = max(rows, key=lambda row: (abs(row["error_pct"]), row["cell"], row["when"]))
    return Check("leakage", "written leakage against the device terminal currents",
                 f"{worst['error_pct']:.2g}%", f"{worst['cell']} {worst['when'] or 'cell_leakage_power'}",
                 f"{field(leakage, 'bound_pct', where, positive):g}%", all(row["passed"] for row in rows),
                 "library run")


def energy_check(power):
    where = "power.json energy"
    energy = need(power, "energy", "power.json")
    rows = [{"share": field(row, "share", at), "cell": field(row, "cell", at, text),
             "related_pin": field(row, "related_pin", at, text),
             "when": field(row, "when", at, optional_text),
             "edge": field(row, "edge", at, text), "passed": field(row, "passed", at, flag)}
            for index, row in enumerate(entries(need(energy, "rows", where), f"{where} rows"))
            for at in [f"{where} rows[{index}]"]]
    worst = max(rows, key=lambda row: (abs(row["share"]), row["cell"], row["related_pin"], row["when"], row["edge"]))
    arc_text = worst["related_pin"] + (f" when {worst['when']}" if worst["when"] else "")
    return Check("internal energy", "change over the load range as a share of the load's C VDD^2",
                 f"{worst['share']:+.4f}", f"{worst['cell']} {arc_text} {worst['edge']}",
                 f"{field(energy, 'bound', where, positive):g}",
                 field(energy, "passed", where, flag) and all(row["passed"] for row in rows), "library run")


# rendering

@dataclass
class Section:
    title: str
    lines: list
    figures: list


def render(data, header=None, plots_in=None):
    """The datasheet in Markdown; with plots_in, plots are named there instead of shown."""
    return markdown(sections(data, header, plots_in))


def sections(data, header, plots_in):
    run = f"Generated by `ubet datasheet` (module ubet.views.datasheet) from the {data.run}"
    lines = [f"# Datasheet, corner {data.corner}", "",
             f"{run}; the second view of disable time from the {data.second_run}.", ""]
    if plots_in is not None:
        lines += [f"This copy leaves the plots out: they are in `{plots_in}/datasheet.pdf` and beside it as PNG "
                  "files, named below.", ""]
    lines += design(data, header)
    lines += ["## Cells", ""]
    lines += table(("cell", "function", "high impedance when", "area um2", "arcs"),
                   [(cell.name, cell.function, cell.three_state or "-", f"{cell.area:g}", len(cell.arcs))
                    for cell in data.cells])
    lines += [""] + pull_resistor_part(data)
    found = [Section(f"Datasheet, corner {data.corner}", lines, [])]
    edges = bins([gap for cell in data.cells for gap in gaps_ps(cell.gaps)] or [0.0])
    for cell in data.cells:
        found.append(cell_section(cell, data, header, edges, plots_in))
    found.append(closing(data, edges, plots_in))
    return found


def design(data, header):
    if header is None:
        timing = ("Delays run between the input's and the output's delay thresholds, and slews are the times "
                  "between the slew thresholds divided by the derate, all as the kit's Liberty header states them "
                  "(the timing report lists them).")
    else:
        value = header.thresholds
        timing = (f"Delays run from the input's {value['input_threshold_pct_rise']:g}% point to the output's "
                  f"{value['output_threshold_pct_rise']:g}% point, and slews are the "
                  f"{value['slew_lower_threshold_pct_rise']:g}-{value['slew_upper_threshold_pct_rise']:g}% "
                  f"times divided by the derate {header.slew_derate:g}, as the header of "
                  f"`{Path(header.source).name}` states them.")
    return ["## Design", "",
            "The subcircuits are the kit's schematic netlists, which carry no layout parasitics, so every figure "
            "is that of the pre-layout cell. Each cell's pins, arcs, plots, leakage and internal energy are read "
            f"from the records from which `ubet_{data.corner}.lib` was written, at grid points of its tables and "
            "without interpolation, so every such figure equals the library's own entry. The load is the external "
            "capacitor on the output, as the library's tables are indexed; note that OpenSTA adds a tri-state "
            "driver's own Z capacitance to the load of its net before it reads these tables. "
            f"{timing} A disable delay follows "
            f"the convention chosen by our study: the delay runs until {data.convention}. The second view of "
            "disable time adds, for each disable point, the moment at which the last conducting transistor of the "
            "output stage falls below its own constant-current threshold current; it is never written to Liberty. "
            "The errors of our own checks close the datasheet. Capacitances are in fF, times in ps, energies in fJ "
            "and leakage in pW.", ""]


def pull_resistor_part(data):
    drivers = [cell for cell in data.cells if cell.three_state]
    lines = ["## Pull resistor of the disable bench", ""]
    if not drivers:
        return lines + ["No tri-state cell is written, so no disable bench was used.", ""]
    lines += [pull_resistor_rule(*data.pull_factors) + " The table gives each cell's resistor and the least ratio "
              "of each stack in the unseen-point runs of the library build; the n stack conducts before a rise edge "
              "and the p stack before a fall.", ""]
    lines += table(("cell", "pull resistor kohm", "n stack ratio", "p stack ratio"),
                   [(cell.name, f"{cell.pull_ohm / 1e3:.3f}", f"{cell.pre_edge[0]:.1f}", f"{cell.pre_edge[1]:.1f}")
                    for cell in drivers])
    return lines + ["", n_stack_study(data.n_stack), ""]


def cell_section(cell, data, header, edges, plots_in):
    lines = [f"## {cell.name}", ""]
    impedance = f"; the output is high-impedance when {cell.three_state}" if cell.three_state else ""
    lines += [f"Function {cell.output} = {cell.function}{impedance}. Area {cell.area:g} um2.", ""]
    lines += pins_part(cell)
    lines += arcs_part(cell)

    figures = [(f"{cell.name}.{arc.key}.png", arc.label + f", {arc.timing_type}" + when_text(arc),
                lambda arc=arc: arc_figure(cell, arc)) for arc in cell.arcs]
    lines += ["### Delay and slew against load", "",
              "One figure per arc: delay (top) and slew (bottom) against the load, one line per input slew of the "
              "table, rise on the left and fall on the right.", ""]
    lines += figure_lines(figures, plots_in)

    if cell.three_state:
        gap_figure_entry = (f"{cell.name}.gaps.png", f"{cell.name}: gaps of the second view",
                            lambda: gap_figure(f"{cell.name}: second view less the Liberty delay",
                                               [(edge, gaps_ps(cell.gaps, edge)) for edge in EDGES], edges))
        lines += disable_part(cell, data, header)
        lines += figure_lines([gap_figure_entry], plots_in)
        figures.append(gap_figure_entry)

    lines += ["### Leakage", "",
              "Power of all sources at the operating point, inputs at the rails and the output unloaded.", ""]
    lines += table(("state", "leakage pW"), [(when, f"{value:.2f}") for when, value in cell.leakage]
                   + [("mean (cell_leakage_power)", f"{cell.cell_leakage:.2f}")])
    lines += [""] + energy_part(cell, data)
    return Section(cell.name, lines, figures)


def pins_part(cell):
    rows = []
    for pin in cell.pins:
        if pin.capacitance is None:
            rows.append((pin.name, pin.direction, "-", "-", "-", "-"))
            continue
        note = f"driver off ({cell.three_state} true)" if pin.direction == "output" else "-"
        rows.append((pin.name, pin.direction, f"{1e3 * pin.capacitance:.3f}", f"{1e3 * pin.rise:.3f}",
                     f"{1e3 * pin.fall:.3f}", note))
    lines = ["### Pins", "",
             "The library's figures: an input's rise and fall capacitance is the larger over the levels of the "
             "other inputs"]
    lines[-1] += (", and a tri-state output's the larger over the levels of its data input, with the driver "
                  "off, and its capacitance the mean of the two." if cell.three_state else ".")
    return lines + [""] + table(("pin", "direction", "capacitance fF", "rise fF", "fall fF", "note"), rows) + [""]


def arcs_part(cell):
    rows = []
    for arc in cell.arcs:
        for load in cell.loads:
            for slew in cell.slews:
                values = [f"{1e3 * arc.tables[(edge, figure)].at(slew, load):.1f}"
                          for edge in EDGES for figure, _, _ in FIGURES]
                rows.append((arc.label, arc.timing_type, arc.timing_sense, arc.when or "-",
                             f"{1e3 * slew:g}", f"{1e3 * load:g}", *values))
    lines = ["### Arcs", "",
             f"Each arc at the smallest, the middle and the largest input slew ({slew_list(cell.slews)} ps) and at "
             f"the smallest and the middle load ({slew_list(cell.loads)} fF) of the grid points that all of the "
             "cell's tables share; of an even count the middle is the lower of the two."]
    if any(arc.timing_type == "three_state_disable" for arc in cell.arcs):
        lines[-1] += (" On a three_state_disable arc, rise is the output leaving a low level for Z and fall "
                      "leaving a high level, as Liberty reads them.")
    return lines + [""] + table(("arc", "timing type", "sense", "when", "slew ps", "load fF", "rise delay ps",
                                 "rise slew ps", "fall delay ps", "fall slew ps"), rows) + [""]


def disable_part(cell, data, header):
    start = (f"the enable pin's {header.thresholds['input_threshold_pct_rise']:g}% point" if header
             else "the enable pin's input threshold")
    worst = cell.unseen
    lines = ["### Disable time", "",
             f"Convention: the delay runs from {start} until {data.convention}. Our unseen-point check found a "
             f"worst error of {worst['error_ps']:+.2f} ps ({worst['error_pct']:+.2f}%, {worst['allowed_ps']:.2f} ps "
             f"allowed) at the {worst['edge']} {worst['figure']}, {point_text(worst['slew_ns'], worst['load_pf'])}; "
             f"the median error against the kit's shipped disable tables is {cell.kit_median:.1f}%. The bench's "
             f"pull resistor is {cell.pull_ohm / 1e3:.3f} kohm; before the edge the n stack carried at least "
             f"{cell.pre_edge[0]:.1f} times its threshold current and the p stack at least {cell.pre_edge[1]:.1f} "
             "times.", "",
             f"Second view: all {len(cell.gaps)} points of the disable tables. The gap is "
             "the moment at which the last conducting transistor falls below its threshold current, less the "
             "Liberty delay at the same point; a positive gap means the stage still conducts at the convention's "
             "moment. Spread is the greatest gap less the least.", ""]
    rows = []
    for edge in EDGES + (None,):
        values = gaps_ps(cell.gaps, edge)
        transistors = sorted({point.transistor for point in cell.gaps if edge in (None, point.edge)})
        if not values:
            rows.append((edge or "both", 0, "-", "-", "-", "-", "-"))
            continue
        rows.append((edge or "both",) + statistics_row(values) + (", ".join(transistors),))
    return lines + table(("edge", "points", "median ps", "least ps", "greatest ps", "spread ps", "last transistor"),
                         rows) + [""]


def energy_part(cell, data):
    slew, load = cell.slews[1], cell.loads[1]
    rows = []
    for arc in cell.arcs:
        if arc.energy is None:
            rows.append((arc.label, arc.timing_type, arc.when or "-", "-", "-"))
            continue
        rows.append((arc.label, arc.timing_type, arc.when or "-",
                     *(f"{1e3 * arc.energy[edge].at(slew, load):.3f}" for edge in EDGES)))
    note = data.energy_note.removeprefix("internal_power: ")
    lines = ["### Internal energy", "",
             f"At the middle input slew and the middle load of the arcs table ({point_text(slew, load)}). The "
             f"energy is {note}. An arc without an internal_power table shows -."]
    return lines + [""] + table(("arc", "timing type", "when", "rise fJ", "fall fJ"), rows) + [""]


def closing(data, edges, plots_in):
    drivers = [cell for cell in data.cells if cell.three_state]
    rows = [(cell.name,) + statistics_row(gaps_ps(cell.gaps)) for cell in drivers]
    everything = [gap for cell in drivers for gap in gaps_ps(cell.gaps)]
    if everything:
        rows.append(("all cells",) + statistics_row(everything))
    figure = ("second_view.png", "gaps of the second view over all cells",
              lambda: gap_figure("All cells: second view less the Liberty delay",
                                 [(cell.name, gaps_ps(cell.gaps)) for cell in drivers], edges))
    lines = ["## Second view of disable time", "",
             f"The second view was made by the {data.second_run}, with step {data.second_step}. Each gap is the "
             "second view's moment less the Liberty delay of the same disable point, in ps.", ""]
    if drivers:
        lines += figure_lines([figure], plots_in)
        lines += table(("cell", "points", "median ps", "least ps", "greatest ps", "spread ps"), rows) + [""]
    else:
        lines += ["No tri-state cell is written, so there is no second view.", ""]

    lines += ["## Errors of our checks", "",
              "The worst case of each of our own checks, as the build recorded it, and what each compares; the "
              "runs are named below the tables.", ""]
    lines += table(("check", "worst", "at", "bound", "result"),
                   [(check.name, check.worst, check.at, check.bound, "passes" if check.passed else "MISSES")
                    for check in data.checks])
    lines += [""] + table(("check", "compares", "run"),
                          [(check.name, check.compares, check.run) for check in data.checks])
    if data.run == data.second_run:
        lines += ["", f"The library run and the second-view run are both the {data.run}.", ""]
    else:
        lines += ["", f"The library run is the {data.run}.", f"The second-view run is the {data.second_run}.", ""]
    if data.left_out:
        lines += ["## Cells left out", "",
                  "These cells missed a check and are not in the library, so this datasheet does not show them.", ""]
        lines += table(("cell", "measured miss"), [(cell, "; ".join(misses) or "-")
                                                   for cell, misses in sorted(data.left_out.items())]) + [""]
    return Section("Second view and checks", lines, [figure] if drivers else [])


def statistics_row(values):
    found = statistics(values)
    return (found["points"], f"{found['median']:+.2f}", f"{found['least']:+.2f}", f"{found['greatest']:+.2f}",
            f"{found['spread']:.2f}")


def figure_lines(figures, plots_in):
    if plots_in is None:
        return [line for name, title, _ in figures for line in (f"![{title}]({name})", "")]
    return [f"Plots: {', '.join(f'`{name}`' for name, _, _ in figures)}, in `{plots_in}`.", ""]


def when_text(arc):
    return f" when {arc.when}" if arc.when else ""


def point_text(slew, load):
    return f"slew {1e3 * slew:g} ps, load {1e3 * load:g} fF"


def slew_list(values):
    return ", ".join(f"{1e3 * value:g}" for value in values)


def table(head, rows):
    rows = [tuple(str(cell).replace("|", "\\|") for cell in row) for row in rows]
    widths = [max(len(str(item)) for item in column) for column in zip(head, *rows)]
    lines = ["| " + " | ".join(str(item).ljust(width) for item, width in zip(head, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    lines += ["| " + " | ".join(item.ljust(width) for item, width in zip(row, widths)) + " |" for row in rows]
    return lines


def markdown(found):
    return "\n".join(line for section in found for line in section.lines).rstrip("\n") + "\n"


# figures

def arc_figure(cell, arc):
    fig = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.add_gridspec(2, 2, left=0.09, right=0.86, top=0.9, bottom=0.09, hspace=0.3,
                            wspace=0.3).subplots(sharex=True)
    slews = sorted({slew for edge in EDGES for slew in arc.tables[(edge, "delay")].slews})
    norm = colors.LogNorm(vmin=1e3 * slews[0], vmax=1e3 * slews[-1])
    palette = matplotlib.colormaps["viridis"]
    for column, edge in enumerate(EDGES):
        for row, (figure, _, word) in enumerate(FIGURES):
            table_of = arc.tables[(edge, figure)]
            ax = axes[row][column]
            for index, slew in enumerate(table_of.slews):
                ax.plot(1e3 * np.asarray(table_of.loads), 1e3 * table_of.values[index], marker=".", markersize=3,
                        linewidth=1.0, color=palette(norm(1e3 * slew)))
            ax.set_xscale("log")
            ax.set_title(f"{edge} {word}", fontsize=9)
            ax.set_ylabel(f"{word} (ps)")
            ax.grid(True, linewidth=0.3, alpha=0.5)
        axes[1][column].set_xlabel("load (fF)")
    fig.colorbar(cm.ScalarMappable(norm=norm, cmap=palette), cax=fig.add_axes((0.89, 0.09, 0.025, 0.81)),
                 label="input slew (ps)")
    fig.suptitle(f"{cell.name}: {arc.label}, {arc.timing_type}{when_text(arc)}", fontsize=10)
    return fig


def gap_figure(title, groups, edges):
    """Stacked histogram of gaps (ps), one colour per group."""
    fig = Figure(figsize=(6.4, 4.2), dpi=DPI)
    FigureCanvasAgg(fig)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.9, bottom=0.12)
    ax = fig.add_subplot()
    bottom = np.zeros(len(edges) - 1)
    everything = []
    for index, (label, values) in enumerate(groups):
        if not values:
            continue
        counts = histogram(values, edges)
        ax.bar(edges[:-1], counts, width=np.diff(edges), align="edge", bottom=bottom, color=f"C{index}",
               edgecolor="white", linewidth=0.5, label=f"{label} ({len(values)})")
        bottom = bottom + counts
        everything += values
    found = statistics(everything)
    ax.axvline(found["median"], color="0.2", linestyle="--", linewidth=1.0,
               label=f"median {found['median']:+.2f} ps")
    ax.set_xlabel("gap (ps)")
    ax.set_ylabel("points")
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.set_title(f"{title}: {found['points']} points, spread {found['spread']:.2f} ps", fontsize=10)
    ax.legend(fontsize=7)
    ax.grid(True, linewidth=0.3, alpha=0.5)
    return fig


# writing

def write(folder, data, header=None, plots_in=None):
    """datasheet.md, and unless plots_in is given, datasheet.pdf and the plots (PNG) beside it.

    plots_in names, as its reader should find it, a folder where a full datasheet was written; the Markdown
    then names those plots instead of showing them, which keeps binary files out of a committed copy.
    Returns the paths written.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = sections(data, header, plots_in)
    path = folder / "datasheet.md"
    path.write_text(markdown(found))
    if plots_in is not None:
        return [path]

    from matplotlib.backends.backend_pdf import PdfPages

    written = [path]
    pdf_path = folder / "datasheet.pdf"
    with PdfPages(pdf_path, metadata={"CreationDate": None, "ModDate": None}) as pdf:
        for section in found:
            plots.text_page(pdf, section.title, page_lines(section.lines))
            for name, _, draw in section.figures:
                fig = draw()
                fig.savefig(folder / name, format="png", dpi=DPI)
                pdf.savefig(fig)
                written.append(folder / name)
    return written + [pdf_path]


def page_lines(lines):
    """Markdown lines for a text page: prose wrapped, tables kept whole, image lines left to the figures."""
    found = []
    for line in lines:
        if line.startswith("!["):
            continue
        if line.startswith("|") or not line:
            found.append(line)
            continue
        found += textwrap.wrap(line, WRAP) or [""]
    return found
