"""The timing report of one corner: header facts, time-step study, grids, capacitances and cells written."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ubet.timing.capacitance import SWEEP_INTERVALS

GROUPS = ("combinational", "three_state_enable")
EDGES = ("rise", "fall")
# the record of the n-stack study stage of `ubet library` (ubet.timing.n_stack), beside summary.json
N_STACK_RECORD = "n_stack.json"
N_STACK_FIGURES = ("delay", "transition")
# a change in percent in the record must be the change from its own rule and n-stack figures to this
N_STACK_CHANGE_PCT = 1e-9


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class NStack:
    """The figures of the n-stack study's record: least and largest change in percent of each figure, the largest
    difference of a rule run from its written entry and the bound on it, and the run."""
    run: str
    step: str
    runs: int
    cells: tuple
    delay_pct: tuple
    transition_pct: tuple
    agreement_ns: float
    largest_difference_ns: float


def load(folder):
    """The JSON results of one corner's library build; a missing or garbled file fails, naming it."""
    folder = Path(folder)
    data = {}
    for name in ("summary", "study", "capacitance", "disable_direct"):
        data[name] = read(folder / f"{name}.json")
    if (folder / "power.json").is_file():
        data["power"] = read(folder / "power.json")
    cells = need(data["summary"], "cells", folder / "summary.json")
    groups = need(data["summary"], "groups", folder / "summary.json")
    tristate = need(data["summary"], "tristate", folder / "summary.json")
    written = need(data["summary"], "written", folder / "summary.json")
    data["n_stack"] = read_n_stack(folder, need(data["summary"], "corner", folder / "summary.json"),
                                   [name for name in tristate if name in written])
    data["arcs"] = {}
    for cell in cells:
        keys = need(groups, cell, folder / "summary.json groups")
        for key in keys + (["three_state_disable"] if cell in tristate else []):
            data["arcs"][(cell, key)] = read(folder / "arcs" / f"{cell}.{key}.json")
    return data


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON: {error}") from None


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ReportError(f"{where}: no {key}")
    return mapping[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: {value!r} is not a number")
    return float(value)


def finite(value, where):
    value = number(value, where)
    if not math.isfinite(value):
        raise ReportError(f"{where}: {value!r} is not finite")
    return value


def read_n_stack(folder, corner, cells):
    """The figures of the n-stack study's record of one corner's build; missing or garbled fails in one line."""
    path = Path(folder) / N_STACK_RECORD
    if not path.is_file():
        raise ReportError(f"{path}: missing: the n-stack study of `ubet library` writes it, and `ubet library "
                          f"--n-stack-only` reruns it on a written library")
    return n_stack_figures(read(path), corner, cells, str(path))


def n_stack_figures(record, corner, cells, where=N_STACK_RECORD):
    """Check the record of the n-stack study against the corner and the written tri-state cells, and give its
    figures. The rule runs must repeat the written entries within the record's bound, and each change in percent
    must be the change of the row's n-stack figure against its rule figure."""
    if not isinstance(record, dict):
        raise ReportError(f"{where}: not a mapping")
    run = need(record, "run", where)
    if not isinstance(run, str) or not run:
        raise ReportError(f"{where} run: {run!r} is not a text")
    if need(record, "corner", where) != corner:
        raise ReportError(f"{where} corner: {record['corner']!r}, not the build's corner {corner!r}")
    step = need(need(record, "step", where), "name", f"{where} step")
    if not isinstance(step, str) or not step:
        raise ReportError(f"{where} step name: {step!r} is not a text")
    runs = need(record, "runs", where)
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise ReportError(f"{where} runs: {runs!r} is not a count of runs")
    bound = finite(need(record, "agreement_ns", where), f"{where} agreement_ns")
    if not bound > 0:
        raise ReportError(f"{where} agreement_ns: {bound!r} is not above 0")
    if need(record, "passed", where) is not True:
        raise ReportError(f"{where}: the stage failed, its rule runs did not repeat the written entries")
    rows = need(record, "rows", where)
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{where} rows: not a non-empty list")
    changes = {figure: [] for figure in N_STACK_FIGURES}
    differences, found = [], set()
    for index, row in enumerate(rows):
        place = f"{where} rows[{index}]"
        cell = need(row, "cell", place)
        if not isinstance(cell, str):
            raise ReportError(f"{place} cell: {cell!r} is not a name")
        found.add(cell)
        if need(row, "edge", place) != "rise":
            raise ReportError(f"{place} edge: {row['edge']!r}, the study runs rising disable points only")
        for key in ("slew_ns", "load_pf", "rule_ohm", "n_stack_ohm"):
            if not finite(need(row, key, place), f"{place} {key}") > 0:
                raise ReportError(f"{place} {key}: {row[key]!r} is not above 0")
        for figure in N_STACK_FIGURES:
            key = f"{figure}_ns"
            rule, other, written = (finite(need(need(row, part, place), key, f"{place} {part}"),
                                           f"{place} {part} {key}") for part in ("rule", "n_stack", "written"))
            if rule == 0:
                raise ReportError(f"{place} rule {key}: 0, so no change in percent")
            difference = abs(rule - written)
            if not difference <= bound:
                raise ReportError(f"{place} {figure}: the rule run's {rule!r} ns does not repeat the written "
                                  f"{written!r} ns within {bound!r} ns")
            differences.append(difference)
            change = finite(need(need(row, "change_pct", place), figure, f"{place} change_pct"),
                            f"{place} change_pct {figure}")
            expected = 100.0 * (other - rule) / abs(rule)
            if not abs(change - expected) <= N_STACK_CHANGE_PCT * max(1.0, abs(expected)):
                raise ReportError(f"{place} change_pct {figure}: {change!r} is not the change from {rule!r} to "
                                  f"{other!r} ns, {expected!r}%")
            changes[figure].append(change)
    if found != set(cells):
        raise ReportError(f"{where}: rows of {', '.join(sorted(found))}; the written tri-state cells are "
                          f"{', '.join(sorted(cells)) or 'none'}")
    return NStack(run, step, runs, tuple(sorted(found)), span(changes["delay"]), span(changes["transition"]),
                  bound, max(differences))


def span(values):
    """The least and the largest of the values."""
    return min(values), max(values)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def render(data, header, signoff=None, paths=None, corners=None):
    """The report; signoff is the rendered section of signoff's figures, when signoff has judged the library, paths
    that of the timed paths, when `ubet check paths` has timed them, and corners that of every corner built."""
    summary, study, capacitance = data["summary"], data["study"], data["capacitance"]
    corner = need(summary, "corner", "summary")
    lines = [f"# Timing report, corner {corner}", "",
             f"Generated by `ubet library` (module ubet.views.timing_report) from the {need(summary, 'run', 'summary')}"
             + ("; the sign-off figures and the timed paths were added by `ubet report` from signoff's run and our path "
               "check on that library." if signoff and paths else
               "; the sign-off figures were added by `ubet report` from signoff's run on that library." if signoff
               else "."), ""]
    lines += design(summary)
    lines += header_facts(header)
    lines += step_study(study)
    lines += grids(data["arcs"], summary)
    lines += pins(capacitance)
    lines += z_capacitance(capacitance)
    lines += disable_section(summary, data["disable_direct"], data["n_stack"])
    lines += power_section(data.get("power"))
    lines += cells_written(summary)
    if signoff:
        lines += signoff.rstrip("\n").splitlines() + [""]
    else:
        lines += ["## Sign-off figures", "", "signoff has not judged this build yet; `make report` adds its "
                  "figures after `make signoff`.", ""]
    if paths:
        lines += paths.rstrip("\n").splitlines() + [""]
    else:
        lines += ["## Timed paths", "", "The timed paths of this build have not been checked yet; `make report` "
                  "adds them after `make check`.", ""]
    if corners:
        lines += corners.rstrip("\n").splitlines() + [""]
    lines += stages(summary)
    return "\n".join(lines) + "\n"


def power_section(power):
    if power is None:
        return []
    energy, leakage = need(power, "energy", "power.json"), need(power, "leakage", "power.json")
    rows = need(energy, "rows", "power.json energy")
    leakage_rows = need(leakage, "rows", "power.json leakage")
    if not rows or not leakage_rows:
        raise ReportError("power.json: no energy or leakage rows")
    worst = max(rows, key=lambda row: (abs(number(row["share"], "power.json")), row["cell"], row["related_pin"]))
    worst_leakage = max(leakage_rows, key=lambda row: (number(row["error_pct"], "power.json"), row["cell"]))
    arc = worst["related_pin"] + (f" when {worst['when']}" if worst["when"] else "")
    return ["## Power", "",
            "internal_power holds, per arc and output edge, the energy drawn from VDD from the input edge until "
            "the output settles, less the final state's leakage over that time and, on a rising output, less the "
            "load's C VDD^2; it is taken from the same runs as the delays. leakage_power holds, per input state, "
            "the power of all sources at the operating point with the inputs at the rails and the output "
            "unloaded: VDD's, and the gate leakage that inputs held high feed into the cell.", "",
            f"Our energy check takes, at the fastest slew of every table, the change of internal energy from the "
            f"first to the last load as a share of the load's C VDD^2 over those loads: {len(rows)} tables, worst "
            f"{worst['share']:+.4f} ({worst['cell']} {arc} {worst['edge']}), bound {number(energy['bound'], 'power'):g}. "
            f"Our leakage check compares each written figure with the power of the device terminal currents at VDD "
            f"and at the inputs, from the same operating point: {len(leakage_rows)} rows, worst {worst_leakage['error_pct']:.2g}% "
            f"({worst_leakage['cell']}), bound {number(leakage['bound_pct'], 'power'):g}%. Result: "
            f"{'every row passes' if energy['passed'] and all(r['passed'] for r in leakage_rows) else 'a row MISSES'}.",
            ""]


def design(summary):
    step = need(summary, "step", "summary")
    bench = need(summary, "bench", "summary")
    hold = number(need(bench, "hold_ns", "summary bench"), "summary bench hold_ns")
    gap = number(need(bench, "gap_ns", "summary bench"), "summary bench gap_ns")
    return ["## Design", "",
            "Each cell is characterised by one ngspice run per arc group and refinement pass, "
            "with the kit's subcircuit and the corner's model sections. The input is a straight ramp whose "
            "20-80% time is the index slew; the load index is the external capacitor on the output. The side "
            "inputs of a logic cell are held at each state that lets the arc's input move the output, and each "
            "such state is its own arc, written with when and sdf_cond where a pin has more than one. For a "
            "three_state_enable point, Z floats from the operating point with the driver off, is pulled to the "
            f"other rail for {hold:g} ns, and is released {gap:g} ns before the enable edge starts. Delays run "
            "from the input's 50% point to the output's 50% point; transitions are the 20-80% times divided by "
            f"the derate. Every transient uses the time step chosen below ({need(step, 'name', 'summary step')}).",
            ""]


def header_facts(header):
    rows = [(name, value) for name, value in header.units.items()]
    rows.append(("capacitive_load_unit", "1, pf"))
    rows += [(name, f"{value:g}") for name, value in header.thresholds.items()]
    rows.append(("slew_derate_from_library", f"{header.slew_derate:g}"))
    rows += [(name, f"{value:g}") for name, value in header.nominal.items()]
    for template in header.templates.values():
        rows.append((f"{template.name} index_1", ", ".join(f"{v:g}" for v in template.index_1)))
        rows.append((f"{template.name} index_2", ", ".join(f"{v:g}" for v in template.index_2)))
    lines = ["## Header of the kit's Liberty", "",
             f"Read with liberty-parser from `{Path(header.source).name}` (library {header.library}); only "
             "library-level attributes and two-dimensional `lu_table_template` groups were read.", ""]
    lines += table(("attribute", "value"), rows)
    lines.append("")
    if header.disable_convention:
        lines += ["The shipped header mentions a disable convention in these lines:", ""]
        lines += [f"    {line}" for line in header.disable_convention]
    else:
        lines.append("The shipped header states no convention for three-state disable delays: no attribute or "
                     "comment before its first cell mentions disable or three-state timing.")
    return lines + [""]


def step_study(study):
    where = "study.json"
    reference = need(study, "reference", where)
    rows = []
    for candidate in need(study, "candidates", where):
        worst = need(candidate, "worst", where)
        error_ps = number(worst["value_ps"], where) - number(worst["reference_ps"], where)
        error_pct = 100.0 * error_ps / abs(number(worst["reference_ps"], where))
        rows.append((candidate["name"], f"`{candidate['options']}`", f"{number(candidate['max_step_ps'], where):g}",
                     f"{error_ps:+.3f} ps, {error_pct:+.3f}%",
                     f"{worst['cell']} {worst['group']} {worst['edge']} {worst['corner_point']} {worst['figure']}",
                     f"{int(number(candidate['iterations'], where)):,}", "yes" if candidate["passed"] else "no"))
    lines = ["## Time step", "",
             f"Each candidate was run at the fastest and the slowest grid point (both edges, both arc groups) of "
             f"{', '.join(need(study, 'cells', where))}, and compared with the reference `{reference['name']}` "
             f"(`{reference['options']}`, maximum step {reference['max_step_ps']:g} ps, "
             f"{int(number(study['reference_iterations'], where)):,} Newton iterations). A candidate passes when "
             f"every delay and transition is within both {study['error_ps']:g} ps and {study['error_pct']:g}% of "
             "the reference; the cheapest passing candidate by Newton iterations is used.", ""]
    lines += table(("setting", "options", "max step ps", "worst error", "at", "iterations", "passes"), rows)
    lines += ["", f"Chosen: `{need(study, 'chosen', where)}`.", ""]
    return lines


def grids(arcs, summary):
    rows = []
    for (cell, group), result in sorted(arcs.items()):
        where = f"arcs/{cell}.{group}.json"
        if "missed" in result:
            rows.append((cell, group, "-", "-", "-", "-", f"missed: {result['missed']}"))
            continue
        refinement = need(result, "refinement", where)
        for edge in EDGES:
            grid = need(result, edge, where)
            worst = need(refinement, "worst", where).get(edge)
            ratio = "-" if worst is None else f"{number(worst['ratio'], where):.2f} ({worst['name']})"
            rows.append((cell, group, edge, f"{len(grid['slews_ns'])} x {len(grid['loads_pf'])}",
                         refinement["passes"], refinement["points"], ratio))
    lines = ["## Tables and refinement", "",
             "Slews start from the template's index_1; loads from its index_2 times the drive number, with the "
             "midpoint of the first interval. Every grid cell's centre is simulated and compared with the "
             "bilinear interpolation of its corners; where the difference passes half the bound (5% or 2 ps), the "
             "edge midpoints of that cell are simulated and the axis that bends is split. The last column is the "
             "worst centre difference over that tolerance after the last pass.", ""]
    lines += table(("cell", "arc group", "edge", "slews x loads", "passes", "points run", "worst centre / tolerance"),
                   rows)
    return lines + [""]


def pins(capacitance):
    rows = []
    for cell, result in sorted(need(capacitance, "pins", "capacitance.json").items()):
        where = f"capacitance.json pins {cell}"
        edges = need(result, "edges", where)
        transient = {(e["pin"], e["edge"], e["state"]): number(e["capacitance_pf"], where) for e in edges}
        for entry in need(result, "second", where):
            ac = number(entry["ac_capacitance_pf"], where)
            rise = transient[(entry["pin"], "rise", entry["state"])]
            fall = transient[(entry["pin"], "fall", entry["state"])]
            rows.append((cell, entry["pin"], entry["state"] or "-", f"{1e3 * rise:.3f}",
                         f"{1e3 * fall:.3f}", f"{1e3 * ac:.3f}", f"{100 * (rise - ac) / ac:+.2f}",
                         f"{100 * (fall - ac) / ac:+.2f}"))
    if not rows:
        raise ReportError("capacitance.json: no pin has a second simulation")
    lines = ["## Pin capacitance", "",
             "A and TE_B by charge over swing (a 0.1 ns 20-80% ramp, Z loaded with the smallest table load), "
             "rise and fall at each level of the other input; Liberty takes the larger over those levels. The "
             f"second simulation integrates the 1 MHz AC capacitance over the swing in {SWEEP_INTERVALS} equal steps, "
             "at one state per pin. Figures in fF.", ""]
    lines += table(("cell", "pin", "state", "rise", "fall", "AC", "rise - AC %", "fall - AC %"), rows)
    return lines + [""]


def z_capacitance(capacitance):
    check = need(capacitance, "z_check", "capacitance.json")
    results = need(capacitance, "z", "capacitance.json")
    rows, smallest, largest, lagging = [], None, 0.0, 0.0
    for row in need(check, "rows", "capacitance.json z_check"):
        where = f"z_check {row.get('cell')}"
        transient = number(row["transient_ff"], where)
        difference = number(row["difference_ff"], where)
        ac = number(row["ac_ff"], where)
        figures = need(need(need(results, row["cell"], "capacitance.json z"), "a_levels", where), row["a_level"],
                       where)
        full = 1e3 * number(need(figures, f"{row['edge']}_full_swing_pf", where), where)
        full_ac = 1e3 * number(need(figures, "ac_full_swing_pf", where), where)
        if row["written"]:
            smallest = ac if smallest is None else min(smallest, ac)
            largest = max(largest, abs(difference))
            result = "pass" if row["passed"] else "MISS"
        else:
            lagging = max(lagging, abs(difference))
            result = "not written"
        rows.append((row["cell"], row["a_level"], row["edge"], f"{transient:.3f}", f"{ac:.3f}", f"{difference:+.3f}",
                     f"{full:.3f}", f"{full_ac:.3f}", result))
    if not rows:
        raise ReportError("capacitance.json z_check: no rows")
    if smallest is None:
        raise ReportError("capacitance.json z_check: no written row")
    bound = number(check["bound_ff"], "z_check bound")
    lines = ["## Z capacitance with the driver off", "",
             "TE_B high, each level of A, a 1 ns ramp drives Z rail to rail. The written figure of an edge is the "
             "charge from the starting rail to the output delay threshold of the header, divided by that part of "
             "the swing, since a delay is read at that crossing; Liberty takes the larger over the A levels for "
             "rise_capacitance and fall_capacitance, and their mean for capacitance. The second method is the "
             "1 MHz AC integral over the same part of the swing at the same A level. The full swing's figure, "
             "C = Q/VDD, and its AC integral stay beside them. Figures in fF.", ""]
    lines += table(("cell", "A", "edge", "to threshold", "AC", "difference", "full swing", "AC full swing", "check"),
                   rows)
    lines += ["", f"The bound is {bound:g} fF on the written rows. The largest difference there in this run is "
                  f"{largest:.3f} fF, {bound - largest:.3f} fF under the bound, and the smallest written AC figure "
                  f"is {smallest:.3f} fF, so the bound is {'under' if bound < 0.5 * smallest else 'NOT under'} "
                  f"half of it ({0.5 * smallest:.3f} fF): a factor of 2 in any written figure moves it by more than "
                  "the bound. With the driver on, the ramp also carries the driver's current, which moves the rise "
                  "and the fall figure apart from the AC integral in opposite senses. Result: "
                  f"{'every written row passes' if check['passed'] else 'a written row MISSES'}.", "",
              "The rows not written are not gated. At that A level the transistor next to Z is off when the edge "
              "starts, and the node behind it follows Z only late and with a lag on a 1 ns ramp, while the AC "
              "integral holds every node at its DC level; their largest difference in this run is "
              f"{lagging:.3f} fF.", ""]
    return lines


def cells_written(summary):
    left_out = need(summary, "left_out", "summary")
    rows = [(cell, "yes" if cell in summary["written"] else "no", "; ".join(left_out.get(cell, [])) or "-")
            for cell in need(summary, "cells", "summary")]
    return ["## Cells written", ""] + table(("cell", "in the library", "measured miss"), rows) + [""]


def stages(summary):
    rows = [(s["name"], s["runs"], s["points"], f"{number(s['seconds'], 'stage'):.1f}")
            for s in need(summary, "stages", "summary")]
    workers = need(summary, "workers", "summary")
    return (["## Stages", "", f"Wall time of the run, on {workers} workers.", ""]
            + table(("stage", "runs", "points", "seconds"), rows) + [""])


def write(path, data, header, signoff=None, paths=None, corners=None):
    return put(path, render(data, header, signoff, paths, corners))


def put(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# disable arcs

def pull_resistors(summary, direct):
    """Resistance (ohm) and least pre-edge ratio of each stack of every written tri-state cell."""
    found = need(summary, "disable", "summary")
    resistances = need(found, "resistances_ohm", "summary disable")
    rows = []
    for cell in [name for name in need(summary, "tristate", "summary") if name in summary["written"]]:
        resistance = number(need(resistances, cell, "summary disable resistances_ohm"), f"resistances_ohm {cell}")
        if not resistance > 0:
            raise ReportError(f"summary disable resistances_ohm {cell}: {resistance!r} is not above 0")
        points = need(direct, cell, "disable_direct.json")
        if not isinstance(points, list):
            raise ReportError(f"disable_direct.json {cell}: not a list")
        least = {}
        for index, point in enumerate(points):
            where = f"disable_direct.json {cell}[{index}]"
            edge = need(point, "edge", where)
            if edge not in EDGES:
                raise ReportError(f"{where} edge: {edge!r} is not rise or fall")
            ratios = need(point, "pre_edge_ratio", where)
            if not isinstance(ratios, list) or not ratios:
                raise ReportError(f"{where} pre_edge_ratio: not a non-empty list")
            values = [number(ratio, f"{where} pre_edge_ratio") for ratio in ratios]
            if not all(value > 0 for value in values):
                raise ReportError(f"{where} pre_edge_ratio: {ratios} holds a ratio that is not above 0")
            least[edge] = min(least.get(edge, math.inf), *values)
        for edge in EDGES:
            if edge not in least:
                raise ReportError(f"disable_direct.json {cell}: no {edge} point")
        rows.append((cell, resistance, least["rise"], least["fall"]))
    return rows


def pull_resistor_rule(current_margin, minimum_ratio):
    """The rule of the disable bench's pull resistor, in two sentences."""
    factor = current_margin * minimum_ratio
    return (f"Every disable point of a cell runs on the pull-resistor bench: Z carries its load and one resistor to "
            f"the rail opposite its driven level, of VDD / ({factor:g} x I), where I is the larger threshold current "
            f"(W/L x 1e-7 A) over the transistors of the two output stacks and {factor:g} is the current margin "
            f"{current_margin:g} times the least ratio of {minimum_ratio:g} that every disable point must "
            f"show. The stack of that current carries a little under {factor:g} times its threshold current before "
            "the edge, and the other stack more.")


def n_stack_study(study):
    """The figures of the resistor sized on the n stack, from the record of the n-stack study, with their run."""
    return (f"The resistor is part of the convention: sized on the n stack instead (its threshold current in place "
            f"of I), it moved the rising disable delays by {study.delay_pct[0]:+.1f} to {study.delay_pct[1]:+.1f}% "
            f"and their transitions by {study.transition_pct[0]:+.1f} to {study.transition_pct[1]:+.1f}% at the "
            "first, middle and last slew of each cell's rising disable table (the lower middle one of an even "
            "count) and the convention's fixed load, where the same runs with the resistor of the rule repeated the "
            f"written entries within {study.largest_difference_ns * 1e6:.2f} fs (bound "
            f"{study.agreement_ns * 1e6:g} fs): the {study.runs} ngspice runs of the n-stack study, "
            f"`{N_STACK_RECORD}`, in the {study.run}, step {study.step}.")


def pull_resistor_factors(summary):
    """The current margin and the least pre-edge ratio of the summary's disable bench."""
    found = need(summary, "disable", "summary")
    return tuple(number(need(found, key, "summary disable"), f"summary disable {key}")
                 for key in ("current_margin", "minimum_current_ratio"))


def pull_resistor_lines(summary, direct, study):
    rows = [(cell, f"{resistance / 1e3:.3f}", f"{n_ratio:.1f}", f"{p_ratio:.1f}")
            for cell, resistance, n_ratio, p_ratio in pull_resistors(summary, direct)]
    lines = [pull_resistor_rule(*pull_resistor_factors(summary)) + " The n stack conducts before a rise edge and the p stack before a fall; "
             "the table gives the least ratio of each over the unseen-point runs of this build.", ""]
    lines += table(("cell", "pull resistor kohm", "n stack ratio", "p stack ratio"), rows)
    return lines + ["", n_stack_study(study), ""]


def disable_section(summary, direct, study):
    """Our disable checks on the written library beside the corner's own study of the chosen convention."""
    found = need(summary, "disable", "summary")
    corner = need(summary, "corner", "summary")
    convention = need(found, "convention", "summary disable")
    kit = need(found, "kit_median", "summary disable")
    unseen = need(found, "unseen", "summary disable")
    chosen_over = need(found, "chosen_over", "summary disable")
    if not isinstance(chosen_over, list) or corner not in chosen_over:
        raise ReportError(f"summary disable: the convention was chosen over {chosen_over!r}, not over {corner}")
    candidates = {c["name"]: c for c in need(found, "candidates", "summary disable")}
    chosen = candidates.get(convention["name"])
    if chosen is None:
        raise ReportError(f"summary disable: the chosen convention {convention['name']} is not a candidate")
    study_pct = number(need(found, "study_pct", "summary disable"), "summary disable study_pct")
    if study_pct != number(need(chosen, "median_pct", "summary disable candidate"), "candidate median_pct"):
        raise ReportError(f"summary disable: study_pct {study_pct!r} is not the study's {chosen['median_pct']!r} of "
                          f"{convention['name']}")
    rows = []
    for cell in [name for name in need(summary, "tristate", "summary") if name in summary["written"]]:
        worst = need(unseen["per_cell"], cell, "summary disable unseen")
        rows.append((cell, f"{number(worst['error_ps'], cell):+.2f} ps ({number(worst['error_pct'], cell):+.2f}%)",
                     f"{number(worst['allowed_ps'], cell):.2f} ps",
                     f"{worst['edge']} {worst['figure']} at {worst['slew_ns']:g} ns, {1e3 * worst['load_pf']:g} fF",
                     f"{number(need(kit['per_cell'], cell, 'summary disable kit_median'), cell):.1f}%",
                     f"{number(need(chosen['per_cell'], cell, 'summary disable candidate'), cell):.1f}%"))
    over = ", ".join(chosen_over[:-1]) + f" and {chosen_over[-1]}" if len(chosen_over) > 1 else chosen_over[0]
    lines = ["## Disable arcs", "",
             f"Convention `{convention['name']}`: the delay runs from the enable pin's 50% point until "
             f"{convention['describe']}. It is written into the Liberty as a comment. `ubet study` runs the "
             f"convention study at every corner, and `ubet convention` chose this one convention over {over} (the "
             f"{need(found, 'convention_run', 'summary disable')}); the candidates and their figures at each corner "
             "are in the disable convention study.", ""]
    lines += pull_resistor_lines(summary, direct, study)
    lines += ["The kit median of each cell is our check's, of the written disable delays against the kit's tables "
              f"of corner {corner}; the study median is that of the same convention in the study of corner {corner}, "
              "over the same kit entries on the study's own runs at the initial grid.", ""]
    lines += table(("cell", "worst unseen-point error", "allowed", "at", "kit median", "study median"), rows)
    lines += ["", f"Unseen points: {unseen['points']} direct runs at fixed off-grid points "
                  f"({', '.join(f'{s:g}' for s in unseen['slews_ns'])} ns by "
                  f"{', '.join(f'{l:g}' for l in unseen['loads_pf_per_drive'])} pF times the drive), both edges, "
                  f"against the written tables; bound {unseen['bound_pct']:g}% or {unseen['bound_ps']:g} ps per "
                  f"point, result: {'every point passes' if unseen['passed'] else 'a point MISSES'}. Kit median: "
                  f"{number(kit['overall_pct'], 'kit median'):.1f}% over {kit['entries']} delay entries "
                  f"({kit['clamped']} read at the end of our load index), bound {kit['bound_pct']:g}%, result: "
                  f"{'passes' if kit['passed'] else 'MISSES'}. The study gave {study_pct:.1f}% for this convention "
                  f"at corner {corner} (the {need(found, 'study_run', 'summary disable')}).", ""]
    return lines
