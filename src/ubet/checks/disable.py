"""Our disable arc checks: unseen points against direct runs, and the median against the kit's tables."""

import math
import numbers
import statistics
from typing import NamedTuple

from ubet.timing import grid
from ubet.timing.grid import GridError

EDGES = ("rise", "fall")
FIGURES = (("delay", "delay_ns"), ("transition", "transition_ns"))
DIRECT_KEYS = ("edge", "slew_ns", "load_pf", "delay_ns", "transition_ns")

# A point within this fraction of its interval from a grid line is taken as on it. On the finest intervals of
# the tt library of 2026-12-22 (19.5 ps, 1.4 fF) that is 19.5 fs and 1.4 aF, well above the rounding of the
# written index (0.5 fs, 0.05 aF).
ON_GRID_FRACTION = 1e-3


class CheckError(ValueError):
    pass


class Row(NamedTuple):
    cell: str
    edge: str
    slew_ns: float
    load_pf: float
    figure: str
    direct_ps: float
    table_ps: float
    error_ps: float
    error_pct: float
    allowed_ps: float
    passed: bool


class Median(NamedTuple):
    cell: str
    edges: tuple
    entries: int
    clamped: int
    median_pct: float
    bound_pct: float
    passed: bool


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CheckError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise CheckError(f"{where}: {value!r} is not a finite number")
    return value


def bound(value, name):
    value = number(value, name)
    if value <= 0.0:
        raise CheckError(f"{name}: {value!r} is not positive")
    return value


def edge_tables(tables, cell, edge, where):
    """(slews, loads, delay rows, transition rows) of one edge of a reader dict, checked as a grid."""
    group = tables.get(cell) if isinstance(tables, dict) else None
    if not isinstance(group, dict):
        raise CheckError(f"{where}: no tables of {cell}")
    table = group.get(edge)
    if not isinstance(table, dict):
        raise CheckError(f"{where}: {cell} has no {edge} tables")
    found = []
    for key in ("delay_ns", "transition_ns"):
        try:
            found.append(grid.checked_table(table.get("slews_ns"), table.get("loads_pf"), table.get(key), key))
        except GridError as error:
            raise CheckError(f"{where}: {cell} {edge} {key}: {error}") from None
    (slews, loads, delay), (_, _, transition) = found
    return slews, loads, delay, transition


def lookup(slews, loads, values, slew, load, where):
    try:
        return grid.bilinear(slews, loads, values, slew, load)
    except GridError as error:
        raise CheckError(f"{where}: {error}") from None


# unseen points

def unseen(tables, direct, bound_pct=5.0, bound_ps=2.0):
    """Rows of the written disable tables against direct runs at unseen points, the worst row per cell, and
    whether all passed.

    tables maps cell to the reader's three_state_disable group of the written library; direct maps cell to
    a list of {"edge", "slew_ns", "load_pf", "delay_ns", "transition_ns"}. Each point gives a delay and a
    transition row; the error is table minus direct, the allowed error max(bound_pct % of |direct|,
    bound_ps), and the worst row of a cell is that of the largest |error| / allowed. Every edge of every cell
    must have points, one of them in the last slew interval and one in the last load interval. A point on a
    grid line or outside the grid, a cell without tables or points, and a missing or non-number figure raise
    CheckError.
    """
    bound_pct = bound(bound_pct, "bound_pct")
    bound_ps = bound(bound_ps, "bound_ps")
    if not isinstance(tables, dict) or not tables:
        raise CheckError(f"unseen: tables {tables!r} is not a non-empty dict of cell to tables")
    if not isinstance(direct, dict):
        raise CheckError(f"unseen: direct results {direct!r} are not a dict of cell to points")
    strangers = sorted((cell for cell in direct if cell not in tables), key=str)
    if strangers:
        raise CheckError(f"unseen: direct results of cells without tables: {strangers}")

    rows, worst = [], {}
    for cell in sorted(tables, key=str):
        points = direct.get(cell)
        if not isinstance(points, (list, tuple)) or not points:
            raise CheckError(f"unseen: {cell} has no direct points")
        grids = {edge: edge_tables(tables, cell, edge, "unseen") for edge in EDGES}
        seen = {edge: {"point": False, "slew": False, "load": False} for edge in EDGES}

        cell_rows = []
        for position, point in enumerate(points):
            where = f"unseen: {cell} point {position}"
            edge, slew, load, figures = direct_point(point, where)
            slews, loads, delay, transition = grids[edge]
            where = f"{where} ({edge}, {slew!r} ns, {load!r} pF)"
            seen[edge]["point"] = True
            for axis, value, name in ((slews, slew, "slew"), (loads, load, "load")):
                lower, fraction = position_in(axis, value, name, where)
                if fraction <= ON_GRID_FRACTION or fraction >= 1.0 - ON_GRID_FRACTION:
                    raise CheckError(f"{where}: the {name} lies on a grid line of the table")
                if lower == len(axis) - 2:
                    seen[edge][name] = True

            for (figure, _), values in zip(FIGURES, (delay, transition)):
                direct_value = 1e3 * figures[figure]
                table_value = 1e3 * lookup(slews, loads, values, slew, load, where)
                error = table_value - direct_value
                allowed = max(bound_pct / 100.0 * abs(direct_value), bound_ps)
                if direct_value != 0.0:
                    error_pct = 100.0 * error / abs(direct_value)
                else:
                    error_pct = math.copysign(math.inf, error) if error else 0.0
                cell_rows.append(Row(str(cell), edge, slew, load, figure, direct_value, table_value, error,
                                     error_pct, allowed, abs(error) <= allowed))

        for edge in EDGES:
            if not seen[edge]["point"]:
                raise CheckError(f"unseen: {cell} has no {edge} points")
            uncovered = [name for name in ("slew", "load") if not seen[edge][name]]
            if uncovered:
                raise CheckError(f"unseen: {cell} {edge} has no point in the last {' or '.join(uncovered)} "
                                 f"interval")
        rows.extend(cell_rows)
        worst[str(cell)] = max(cell_rows, key=lambda row: abs(row.error_ps) / row.allowed_ps)
    return rows, worst, all(row.passed for row in rows)


def direct_point(point, where):
    if not isinstance(point, dict):
        raise CheckError(f"{where}: {point!r} is not a direct result")
    missing = [key for key in DIRECT_KEYS if key not in point]
    if missing:
        raise CheckError(f"{where}: no {', '.join(missing)}")
    edge = point["edge"]
    if edge not in EDGES:
        raise CheckError(f"{where}: edge {edge!r} is not rise or fall")
    slew = number(point["slew_ns"], f"{where} slew_ns")
    load = number(point["load_pf"], f"{where} load_pf")
    figures = {figure: number(point[key], f"{where} {key}") for figure, key in FIGURES}
    if figures["transition"] <= 0.0:
        raise CheckError(f"{where}: transition_ns {figures['transition']!r} is not above 0")
    return edge, slew, load, figures


def position_in(axis, value, name, where):
    try:
        return grid.interval(axis, value, name)
    except GridError as error:
        raise CheckError(f"{where}: {error}") from None


# kit median

def kit_median(ours, kit, bound_pct=25.0):
    """The median |error| per cell of our disable delays against the kit's, and whether every cell passed.

    ours and kit map cell to the reader's disable group, ours from the written library (or a study table) and
    kit from the shipped one. The entries are the kit's own: at every (slew, load) of the kit's index our
    delay is read by bilinear interpolation, and the error is (ours - kit) / |kit|. The shipped disable tables
    do not move with load, so a kit load outside our load index is read at the nearest end of ours and counted
    as clamped; a kit slew outside our slew index raises. Note that the kit's load index includes the cell's
    own Z capacitance and ours does not; the difference is left uncorrected for the same reason. An edge that
    the kit does not ship (its sg13g2_einvn cells carry three_state_disable_rise only) is not compared, and
    each result names the edges compared. A cell missing from either side, a cell whose kit group holds no
    edge, different related pins and a kit delay of 0 raise CheckError.
    """
    bound_pct = bound(bound_pct, "bound_pct")
    results = []
    for cell, edges, errors, clamped in kit_errors(ours, kit):
        median = statistics.median([abs(error) for error in errors])
        results.append(Median(cell, edges, len(errors), clamped, median, bound_pct, median <= bound_pct))
    return results, all(result.passed for result in results)


def library_median(ours, kit, bound_pct=25.0):
    """The median |error| over every disable delay entry of every cell, as one Median named "library".

    This is the kit median that gates, as signoff's reference check takes one median per corner over the
    whole library; kit_median gives each cell's median beside it.
    """
    bound_pct = bound(bound_pct, "bound_pct")
    errors, clamped, edges = [], 0, set()
    for _, cell_edges, cell_errors, cell_clamped in kit_errors(ours, kit):
        errors += cell_errors
        clamped += cell_clamped
        edges.update(cell_edges)
    median = statistics.median([abs(error) for error in errors])
    return Median("library", tuple(e for e in EDGES if e in edges), len(errors), clamped, median, bound_pct,
                  median <= bound_pct)


def kit_errors(ours, kit):
    """(cell, edges compared, errors in percent, clamped count) per cell, in cell order."""
    for name, side in (("ours", ours), ("kit", kit)):
        if not isinstance(side, dict) or not side:
            raise CheckError(f"kit median: {name} {side!r} is not a non-empty dict of cell to tables")
    for name, side, other in (("ours", ours, kit), ("the kit", kit, ours)):
        missing = sorted((cell for cell in other if cell not in side), key=str)
        if missing:
            raise CheckError(f"kit median: cells missing from {name}: {missing}")

    found = []
    for cell in sorted(ours, key=str):
        for name, side in (("ours", ours), ("kit", kit)):
            if not isinstance(side[cell], dict):
                raise CheckError(f"kit median: {name} {cell}: {side[cell]!r} is not a disable group")
        related = (ours[cell].get("related_pin"), kit[cell].get("related_pin"))
        if related[0] != related[1]:
            raise CheckError(f"kit median: {cell} related pin is {related[0]!r} in ours, {related[1]!r} in the kit")
        edges = tuple(edge for edge in EDGES if edge in kit[cell])
        if not edges:
            raise CheckError(f"kit median: the kit's {cell} group has no rise or fall tables")

        errors, clamped = [], 0
        for edge in EDGES:
            slews, loads, delay, _ = edge_tables(ours, cell, edge, "kit median: ours")
            if edge not in edges:
                continue
            kit_slews, kit_loads, kit_delay, _ = edge_tables(kit, cell, edge, "kit median: kit")
            for i, slew in enumerate(kit_slews):
                for j, load in enumerate(kit_loads):
                    where = f"kit median: {cell} {edge} at the kit's {slew!r} ns, {load!r} pF"
                    reference = kit_delay[i][j]
                    if reference == 0.0:
                        raise CheckError(f"{where}: the kit's delay is 0")
                    read_load = min(max(load, loads[0]), loads[-1])
                    if read_load != load:
                        clamped += 1
                    ours_value = lookup(slews, loads, delay, slew, read_load, where)
                    errors.append(100.0 * (ours_value - reference) / abs(reference))

        found.append((str(cell), edges, errors, clamped))
    return found

