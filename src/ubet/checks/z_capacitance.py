"""Our Z capacitance check: each edge's figure against the AC integral over the same part of the swing."""

import math
import numbers
from typing import NamedTuple

# capacitance stage at tt on 2026-12-23, all six tri-state cells, rail to 50%: largest difference of a written row
# 0.65 fF, smallest written AC figure 5.68 fF
BOUND_FF = 1.5
LEVELS = ("0", "1")
EDGES = ("rise", "fall")


class CheckError(ValueError):
    pass


class Row(NamedTuple):
    cell: str
    a_level: str
    edge: str
    transient_ff: float
    ac_ff: float
    difference_ff: float
    bound_ff: float
    written: bool
    passed: bool


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CheckError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise CheckError(f"{where}: {value!r} is not a finite number")
    return value


def check(z_results_by_cell, bound_ff):
    """Rows (cell, A level, edge, transient, AC, transient - AC, bound, written, pass) in fF, and whether all
    written rows passed.

    The written row of an edge is the A level of the larger transient figure, which the Liberty carries; both
    are written when they are equal. It passes when both figures are positive, the AC figure is more than twice
    the bound (so a factor of 2 stays visible) and the difference is within the bound. The other level's row is
    reported and gated only on its figures being positive: there the node behind Z's off transistor lags the
    1 ns ramp, while the AC integral holds every node at its DC level. Missing or non-number figures raise
    CheckError.
    """
    bound = number(bound_ff, "bound")
    if bound <= 0.0:
        raise CheckError(f"bound: {bound!r} fF is not positive")
    if not isinstance(z_results_by_cell, dict) or not z_results_by_cell:
        raise CheckError(f"Z capacitance results: {z_results_by_cell!r} is not a non-empty dict of cell to results")

    rows = []
    for cell in sorted(z_results_by_cell, key=str):
        result = z_results_by_cell[cell]
        if not isinstance(result, dict):
            raise CheckError(f"{cell}: {result!r} is not a result")
        if "cell" in result and result["cell"] != cell:
            raise CheckError(f"{cell}: the result is of {result['cell']!r}")
        levels = result.get("a_levels")
        if not isinstance(levels, dict):
            raise CheckError(f"{cell}: no A levels")
        missing = [level for level in LEVELS if level not in levels]
        if missing:
            raise CheckError(f"{cell}: no figures at A level {', '.join(missing)}")
        strangers = sorted((level for level in levels if level not in LEVELS), key=repr)
        if strangers:
            raise CheckError(f"{cell}: unknown A levels {strangers}")

        found = []
        for level in LEVELS:
            figures = levels[level]
            where = f"{cell} A={level}"
            if not isinstance(figures, dict):
                raise CheckError(f"{where}: {figures!r} is not a dict of figures")
            for name in EDGES + tuple(f"ac_{edge}" for edge in EDGES):
                if f"{name}_pf" not in figures:
                    raise CheckError(f"{where}: no {name} figure")
            for edge in EDGES:
                ac = 1e3 * number(figures[f"ac_{edge}_pf"], f"{where} ac_{edge}")
                transient = 1e3 * number(figures[f"{edge}_pf"], f"{where} {edge}")
                found.append((level, edge, transient, ac))

        for level, edge, transient, ac in found:
            written = transient == max(value for _, other, value, _ in found if other == edge)
            difference = transient - ac
            passed = transient > 0.0 and ac > 2.0 * bound and abs(difference) <= bound
            rows.append(Row(str(cell), level, edge, transient, ac, difference, bound, written, passed))
    positive = all(row.transient_ff > 0.0 and row.ac_ff > 0.0 for row in rows)
    return rows, positive and all(row.passed for row in rows if row.written)
