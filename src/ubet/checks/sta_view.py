"""Our OpenSTA view check: OpenSTA's delay calculation on the view against our lookup in the library."""

import math
import re
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from ubet.checks import opensta
from ubet.timing import grid, liberty_tables
from ubet.timing.grid import GridError
from ubet.timing.liberty_tables import LibertyTablesError

SCRIPT = Path("sta/dcalc.tcl")
PINS = ("A", "TE_B")
OUTPUT = "Z"
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
FIGURES = (("delay", "delay_ns"), ("slew", "transition_ns"))

# OpenSTA's transition of Z -> the Liberty group and edge of its tables
TRANSITIONS = {"^": ("combinational", "rise"), "v": ("combinational", "fall"),
               "Z1": ("three_state_enable", "rise"), "Z0": ("three_state_enable", "fall"),
               "0Z": ("three_state_disable", "rise"), "1Z": ("three_state_disable", "fall")}
ARC_TYPES = {"combinational": "combinational", "three_state_enable": "tristate enable",
             "three_state_disable": "tristate disable"}

# OpenSTA 3.1.0 holds table values, indices, slew and load in single precision and interpolates in single
# precision, so a figure of 2 ns carries roundings of 0.12 fs each on top of the half unit of the 6th decimal that
# printing adds: on the tt build of 2026-12-23 00:24 UTC, 8 of 216 figures above 1.3 ns printed up to 0.69 units
# from the lookup. A printed figure must therefore equal the lookup within half a unit of the printed digit plus
# SINGLE_ROUNDINGS single-precision roundings of the largest table entry around the point: one each for the slew,
# the load, the two weights and the four products.
DIGITS = 6
HALF_UNIT = Decimal(5).scaleb(-DIGITS - 1)
SINGLE_ROUNDING = 2.0 ** -24
SINGLE_ROUNDINGS = 8

# A point within this fraction of its interval from a grid line is taken as on it, as in our disable check.
ON_GRID_FRACTION = 1e-3

NUMBER = r"-?\d+\.\d+"
FIGURE_NUMBER = re.compile(rf"-?\d+\.\d{{{DIGITS}}}")
MARKER = re.compile(r"ubet: run (\d+) from (\w+)")
END = "ubet: end of runs"
CONTEXT = re.compile(r"(Library|Cell|Arc sense|Arc type): (\S.*)")
ARC = re.compile(r"(\w+) ([\^v]) -> (\w+) (\^|v|Z1|Z0|0Z|1Z)")
FIGURE = re.compile(r"(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = (.*)")
TABLE_LINES = [re.compile(pattern) for pattern in (
    rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}",
    rf"------- input_net_transition = {NUMBER}",
    rf"\|\s+total_output_net_capacitance = {NUMBER}",
    rf"\|(\s+{NUMBER})+",
    r"v\s+-+",
    rf"{NUMBER} \|(\s+{NUMBER})+",
    r"\.+",
)]


class CheckError(ValueError):
    pass


class Row(NamedTuple):
    cell: str
    arc: str
    slew_ns: float
    load_pf: float
    figure: str
    lookup_ns: float
    view_ns: Decimal
    library_ns: Decimal
    difference_ns: Decimal
    double_ps: float
    double_pct: float
    passed: bool
    allowed_ns: Decimal = HALF_UNIT


# the report

def parse(text, where):
    """{run: {pin: {arc: {"cell", "arc_type", "delay", "slew"}}}} of the report_dcalc output of dcalc.tcl.

    Delay and slew are Decimals of the printed text. Every line must be one that report_dcalc or the script
    prints; an unknown line, a garbled number, an arc without its delay or slew, a figure outside an arc, a
    run given twice and a missing end line raise CheckError.
    """
    if not isinstance(text, str):
        raise CheckError(f"{where}: no report text")
    runs, block, arc, context, ended = {}, None, None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        place = f"{where} line {number}"
        line = line.rstrip()
        if ended and line:
            raise CheckError(f"{place}: {line!r} follows the end line")
        if not line:
            continue
        if line == END:
            _close(arc, place)
            ended = True
            continue

        marker = MARKER.fullmatch(line)
        if marker:
            _close(arc, place)
            run, pin = int(marker.group(1)), marker.group(2)
            if pin in runs.setdefault(run, {}):
                raise CheckError(f"{place}: run {run} from {pin} is given twice")
            block, arc, context = runs[run].setdefault(pin, {}), None, {}
            continue
        if block is None:
            raise CheckError(f"{place}: {line!r} comes before the first run")

        found = CONTEXT.fullmatch(line)
        if found:
            _close(arc, place)
            arc = None
            context[found.group(1)] = found.group(2)
            continue

        found = ARC.fullmatch(line)
        if found:
            _close(arc, place)
            if found.group(1) != pin:
                raise CheckError(f"{place}: arc {line!r} in the report from {pin}")
            if line in block:
                raise CheckError(f"{place}: arc {line!r} is given twice")
            if "Cell" not in context or "Arc type" not in context:
                raise CheckError(f"{place}: arc {line!r} without its Cell and Arc type lines")
            arc = block[line] = {"label": line, "cell": context["Cell"], "arc_type": context["Arc type"],
                                 "delay": None, "slew": None}
            continue

        found = FIGURE.fullmatch(line)
        if found:
            name, value = found.groups()
            if not FIGURE_NUMBER.fullmatch(value):
                raise CheckError(f"{place}: {name} {value!r} is not a number of {DIGITS} decimals")
            if name in ("Delay", "Slew"):
                key = name.lower()
                if arc is None:
                    raise CheckError(f"{place}: {name} outside an arc")
                if arc[key] is not None:
                    raise CheckError(f"{place}: {arc['label']} has a second {name}")
                arc[key] = Decimal(value)
            continue

        if any(pattern.fullmatch(line) for pattern in TABLE_LINES):
            if arc is None and not line.startswith("."):
                raise CheckError(f"{place}: table line {line!r} outside an arc")
            continue
        raise CheckError(f"{place}: unparsed line {line!r}")

    _close(arc, where)
    if not ended:
        raise CheckError(f"{where}: no end line; the report broke off")
    return runs


def _close(arc, place):
    if arc is not None:
        missing = [key for key in ("delay", "slew") if arc[key] is None]
        if missing:
            raise CheckError(f"{place}: {arc['label']} has no {' or '.join(missing)}")


# the library

def expected_arcs(groups, cell, where):
    """OpenSTA arc label -> (timing type, edge) of one tri-state cell, from the library's groups of the cell."""
    arcs = {}
    for timing_type in TIMING_TYPES:
        group = groups[timing_type][cell]
        pin, sense = group["related_pin"], group["timing_sense"]
        if pin not in PINS or (pin == "A") != (timing_type == "combinational"):
            raise CheckError(f"{where}: {cell} {timing_type} is related to {pin!r}; the check reports from A the "
                             f"combinational arcs and from TE_B the others")
        for transition, (kind, edge) in TRANSITIONS.items():
            if kind != timing_type:
                continue
            for input_edge in input_edges(sense, timing_type, edge, f"{where}: {cell} {timing_type}"):
                arcs[f"{pin} {input_edge} -> {OUTPUT} {transition}"] = (timing_type, edge)
    return arcs


def input_edges(sense, timing_type, edge, where):
    same = "^" if timing_type != "combinational" or edge == "rise" else "v"
    other = "v" if same == "^" else "^"
    edges = {"positive_unate": (same,), "negative_unate": (other,), "non_unate": ("^", "v")}
    if sense not in edges:
        raise CheckError(f"{where}: timing_sense {sense!r} is not one of {', '.join(edges)}")
    return edges[sense]


def read_groups(path, cells):
    """Timing type -> cell -> its one timing group of that type, from one reading of the library."""
    try:
        read = liberty_tables.read_arcs(path, cells)
    except LibertyTablesError as error:
        raise CheckError(str(error)) from None
    groups = {timing_type: {} for timing_type in TIMING_TYPES}
    for cell in cells:
        for timing_type in TIMING_TYPES:
            found = [arc for arc in read[cell]["arcs"] if arc["timing_type"] == timing_type]
            if len(found) != 1:
                raise CheckError(f"{path}: {cell} pin {read[cell]['output']}: {len(found)} timing groups of "
                                 f"{timing_type}, expected 1")
            groups[timing_type][cell] = found[0]
    return groups


def table_of(groups, cell, timing_type, edge, where):
    table = groups[timing_type][cell].get(edge)
    if not isinstance(table, dict):
        raise CheckError(f"{where}: {cell} {timing_type} has no {edge} tables")
    return table


def checked_points(points, cells, groups, where):
    """Each cell's (slew, load) pairs; every pair must lie inside and off the grid of every table of the cell, and
    one pair in the last interval of both axes of each table."""
    if not isinstance(points, dict):
        raise CheckError(f"{where}: points {points!r} are not a dict of cell to (slew, load) pairs")
    checked = {}
    for cell in cells:
        pairs = points.get(cell)
        if not isinstance(pairs, (list, tuple)) or not pairs:
            raise CheckError(f"{where}: {cell} has no points")
        checked[cell] = []
        for position, pair in enumerate(pairs):
            if not isinstance(pair, (list, tuple)) or len(pair) != 2:
                raise CheckError(f"{where}: {cell} point {position} {pair!r} is not a (slew, load) pair")
            try:
                checked[cell].append(tuple(grid.real(value, f"{where}: {cell} point {position}") for value in pair))
            except GridError as error:
                raise CheckError(str(error)) from None

        for timing_type in TIMING_TYPES:
            for edge in ("rise", "fall"):
                table = table_of(groups, cell, timing_type, edge, where)
                last = False
                for slew, load in checked[cell]:
                    place = f"{where}: {cell} {timing_type} {edge} at {slew!r} ns, {load!r} pF"
                    inner = []
                    for axis, value, name in ((table["slews_ns"], slew, "slew"), (table["loads_pf"], load, "load")):
                        try:
                            lower, fraction = grid.interval(grid.checked_axis(axis, name), value, name)
                        except GridError as error:
                            raise CheckError(f"{place}: {error}") from None
                        if fraction <= ON_GRID_FRACTION or fraction >= 1.0 - ON_GRID_FRACTION:
                            raise CheckError(f"{place}: the {name} lies on a grid line of the table")
                        inner.append(lower == len(axis) - 2)
                    last = last or all(inner)
                if not last:
                    raise CheckError(f"{where}: {cell} {timing_type} {edge}: no point lies in the last interval "
                                     f"of both axes")
    return checked


def lookup(table, key, slew, load, where):
    try:
        return grid.bilinear(table["slews_ns"], table["loads_pf"], table[key], slew, load)
    except GridError as error:
        raise CheckError(f"{where}: {error}") from None


def equal(printed, value, bound):
    """A printed figure equals the lookup when it lies within the bound of it, either side."""
    return abs(printed - Decimal(value)) <= bound


def allowed(table, key, slew, load, where):
    """Half a unit of the printed digit plus the single-precision roundings of the largest of the four table
    entries around (slew, load)."""
    try:
        i, _ = grid.interval(table["slews_ns"], slew, "slew")
        j, _ = grid.interval(table["loads_pf"], load, "load")
    except GridError as error:
        raise CheckError(f"{where}: {error}") from None
    largest = max(abs(table[key][a][b]) for a in (i, i + 1) for b in (j, j + 1))
    return HALF_UNIT + Decimal(SINGLE_ROUNDINGS * SINGLE_ROUNDING * largest)


# OpenSTA

def netlist(cell, top):
    return (f"module {top} (a, te_b, z);\n"
            f"  input a;\n  input te_b;\n  output z;\n"
            f"  {cell} u1 (.A(a), .TE_B(te_b), .Z(z));\n"
            f"endmodule\n")


def tcl_word(value, where):
    try:
        return opensta.word(value, where)
    except opensta.OpenStaError as error:
        raise CheckError(str(error)) from None


def write_inputs(folder, name, liberty, runs, script):
    """The netlists of the runs and the Tcl that sets the variables of dcalc.tcl and sources it."""
    words = []
    for cell, slew, load in runs:
        top = f"driver_{cell}"
        path = folder / f"{cell}.v"
        path.write_text(netlist(cell, top))
        words.append(f"{{{tcl_word(path, 'netlist')} {top} {slew!r} {load!r}}}")
    tcl = folder / f"{name}.tcl"
    tcl.write_text(f"set ubet_liberty {tcl_word(liberty, 'Liberty')}\n"
                   f"set ubet_runs [list {' '.join(words)}]\n"
                   f"source {tcl_word(script, 'script')}\n")
    return tcl


def run_sta(folder, name, liberty, runs, script):
    """OpenSTA on the view `name`: its report, parsed; a missing tool, a warning or error, a time-out or a
    non-zero exit raise CheckError."""
    tcl = write_inputs(folder, name, liberty, runs, script)
    log = folder / f"{name}.log"
    try:
        return parse(opensta.run(tcl, folder, log), str(log))
    except opensta.OpenStaError as error:
        raise CheckError(f"OpenSTA on {liberty}: {error}") from None


# the check

def check(library_path, view_path, cells, points, folder, script=SCRIPT):
    """Rows (cell, arc, S, C, figure, lookup, OpenSTA on the view, OpenSTA on the library, view - lookup, double
    count) and whether every figure of the view equals the lookup.

    For each tri-state cell and each (S, C) of points[cell], OpenSTA reports the delay and slew of every arc of one
    driver with input transition S and load C, once on the view and once on the library. A figure of the view
    passes when it equals our bilinear lookup in the library's table at (S, C) to the printed digits. The
    library's figure minus the lookup is the double count of the driver's own Z capacitance; it does not gate.
    A missing tool, file or arc, an unparsed report line, any warning or error of OpenSTA and a point on a grid
    line or outside a table raise CheckError.
    """
    if isinstance(cells, str) or not isinstance(cells, (list, tuple)) or not cells:
        raise CheckError(f"cells {cells!r} is not a non-empty list of names")
    if len(set(cells)) != len(cells):
        raise CheckError(f"cells {cells!r} name a cell twice")
    if not all(isinstance(cell, str) and re.fullmatch(r"[A-Za-z_]\w*", cell) for cell in cells):
        raise CheckError(f"cells {cells!r} are not all cell names")
    for name, path in (("view", view_path), ("script", script)):
        if not Path(path).is_file():
            raise CheckError(f"{path}: {name} missing")
    groups = read_groups(library_path, cells)
    expected = {cell: expected_arcs(groups, cell, str(library_path)) for cell in cells}
    pairs = checked_points(points, cells, groups, "points")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = [(cell, slew, load) for cell in cells for slew, load in pairs[cell]]
    script = Path(script).resolve()
    reports = {name: run_sta(folder, name, Path(path).resolve(), runs, script)
               for name, path in (("view", view_path), ("library", library_path))}

    for name, report in reports.items():
        strangers = sorted(set(report) - set(range(len(runs))))
        if strangers:
            raise CheckError(f"{folder / name}.log: runs {strangers} that were not asked for")

    rows = []
    for number, (cell, slew, load) in enumerate(runs):
        arcs = {name: found_arcs(report, number, cell, expected[cell],
                                 f"{folder / name}.log run {number} ({cell}, {slew!r} ns, {load!r} pF)")
                for name, report in reports.items()}
        for label, (timing_type, edge) in sorted(expected[cell].items()):
            table = table_of(groups, cell, timing_type, edge, str(library_path))
            for figure, key in FIGURES:
                where = f"{library_path}: {cell} {label} {figure}"
                value = lookup(table, key, slew, load, where)
                bound = allowed(table, key, slew, load, where)
                view, library = arcs["view"][label][figure], arcs["library"][label][figure]
                difference = view - Decimal(value)
                double = float(library) - value
                if value != 0.0:
                    double_pct = 100.0 * double / abs(value)
                else:
                    double_pct = math.copysign(math.inf, double) if double else 0.0
                rows.append(Row(cell, label, slew, load, figure, value, view, library, difference, 1e3 * double,
                                double_pct, equal(view, value, bound), bound))
    return rows, all(row.passed for row in rows)


def found_arcs(report, number, cell, expected, where):
    """The arcs of one run from both pins; each expected arc must be there, of the cell and its arc type, and
    no other."""
    found = {}
    for pin in PINS:
        if pin not in report.get(number, {}):
            raise CheckError(f"{where}: no report from {pin}")
        found.update(report[number][pin])
    missing = sorted(set(expected) - set(found))
    unexpected = sorted(set(found) - set(expected))
    if missing or unexpected:
        raise CheckError(f"{where}: arcs missing: {', '.join(missing) or 'none'}; arcs not in the library: "
                         f"{', '.join(unexpected) or 'none'}")
    for label, arc in found.items():
        arc_type = ARC_TYPES[expected[label][0]]
        if arc["cell"] != cell or arc["arc_type"] != arc_type:
            raise CheckError(f"{where}: {label} is reported of cell {arc['cell']!r} as {arc['arc_type']!r}, "
                             f"expected {cell} as {arc_type!r}")
    return found


def worst_difference(rows):
    """The row whose view differs most from the lookup; of equal rows, the first in cell, arc and point order."""
    return max(sorted(rows, key=_order), key=lambda row: abs(row.difference_ns))


def worst_double(rows, unit="ps"):
    """The row whose library figure differs most from the lookup, in ps or in percent; of equal rows, the first
    in order."""
    if unit not in ("ps", "pct"):
        raise CheckError(f"unit {unit!r} is not ps or pct")
    return max(sorted(rows, key=_order), key=lambda row: abs(row.double_ps if unit == "ps" else row.double_pct))


def _order(row):
    return row.cell, row.arc, row.slew_ns, row.load_pf, row.figure


def run(library_path, view_path, cells, points, folder, script=SCRIPT):
    """Prints the rows and the worst differences; 0 when the view passed, else 1."""
    try:
        rows, passed = check(library_path, view_path, cells, points, folder, script)
    except CheckError as error:
        print(f"ubet: OpenSTA view check failed: {error}")
        return 1

    print(f"{'cell':16} {'arc':16} {'S ns':>7} {'C pF':>7} {'figure':6} {'lookup ns':>10} {'view ns':>10} "
          f"{'library ns':>10} {'double ps':>9} {'%':>6}  result")
    for row in rows:
        print(f"{row.cell:16} {row.arc:16} {row.slew_ns:7.4f} {row.load_pf:7.4f} {row.figure:6} "
              f"{row.lookup_ns:10.6f} {row.view_ns:>10} {row.library_ns:>10} {row.double_ps:+9.3f} "
              f"{row.double_pct:+6.2f}  {'pass' if row.passed else 'MISS'}")

    worst = worst_difference(rows)
    print(f"ubet: worst difference on the view: {worst.cell} {worst.arc} {worst.figure} at {worst.slew_ns:g} ns, "
          f"{worst.load_pf:g} pF: OpenSTA {worst.view_ns} ns, lookup {worst.lookup_ns:.9f} ns "
          f"({float(worst.difference_ns) * 1e6:+.3f} units of the {DIGITS}th decimal, allowed "
          f"{float(worst.allowed_ns) * 1e6:.3f})")
    for unit in ("ps", "pct"):
        double = worst_double(rows, unit)
        print(f"ubet: worst double count on the library in {'percent' if unit == 'pct' else unit}: {double.cell} "
              f"{double.arc} {double.figure} at {double.slew_ns:g} ns, {double.load_pf:g} pF: OpenSTA "
              f"{double.library_ns} ns, lookup {double.lookup_ns:.6f} ns ({double.double_ps:+.3f} ps, "
              f"{double.double_pct:+.2f}%), not gated")
    if not passed:
        misses = [row for row in rows if not row.passed]
        print(f"ubet: OpenSTA view check failed: {len(misses)} of {len(rows)} figures of the view differ from "
              f"the lookup in the library by more than half a unit of the {DIGITS}th decimal and "
              f"{SINGLE_ROUNDINGS} single-precision roundings")
        return 1
    print("ubet: OpenSTA view check passed")
    return 0
