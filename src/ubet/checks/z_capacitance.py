"""Our Z capacitance check: the rise and the fall figure each against the AC integral at the same A level."""

import math
import numbers
from typing import NamedTuple

# zcap runs of 2026-12-22 on all six tri-state cells at tt: largest difference 0.99 fF, smallest Z 4.50 fF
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
    passed: bool


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CheckError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise CheckError(f"{where}: {value!r} is not a finite number")
    return value


def check(z_results_by_cell, bound_ff):
    """Rows (cell, A level, edge, transient, AC, transient - AC, bound, pass) in fF, and whether all passed.

    A row passes when both figures are positive, the AC figure is more than twice the bound (so a
    factor of 2 stays visible) and the difference is within the bound. Missing or non-number
    figures raise CheckError.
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

        for level in LEVELS:
            figures = levels[level]
            where = f"{cell} A={level}"
            if not isinstance(figures, dict):
                raise CheckError(f"{where}: {figures!r} is not a dict of figures")
            for name in ("ac",) + EDGES:
                if f"{name}_pf" not in figures:
                    raise CheckError(f"{where}: no {name} figure")
            ac = 1e3 * number(figures["ac_pf"], f"{where} ac")
            for edge in EDGES:
                transient = 1e3 * number(figures[f"{edge}_pf"], f"{where} {edge}")
                difference = transient - ac
                passed = transient > 0.0 and ac > 2.0 * bound and abs(difference) <= bound
                rows.append(Row(str(cell), level, edge, transient, ac, difference, bound, passed))
    return rows, all(row.passed for row in rows)
