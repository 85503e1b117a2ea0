"""The n-stack study: the written rising disable points rerun with the pull resistor sized on the n stack."""

from ubet.timing import arcs, disable, liberty_tables
from ubet.timing import library
from ubet.timing.library import LibraryError, Stage, bind

RECORD = "n_stack.json"
EDGE = "rise"
FIGURES = ("delay", "transition")
RULE = "rule"
N_STACK = "n-stack"

# The written library gives times in ns to 6 decimals, 1 fs; its rounding alone takes up to 0.5 fs. A rule run
# repeats its written entry when it is within that unit of it.
AGREEMENT_NS = 1e-6


def study_slews(slews):
    """The first, middle and last slew of a table's index; of an even count, the lower of the two middle ones."""
    if len(slews) < 3:
        raise LibraryError(f"n-stack study: a table of {len(slews)} slews has no first, middle and last slew")
    return [slews[0], slews[(len(slews) - 1) // 2], slews[-1]]


def change_pct(base, value, where):
    """The change of value against base, in percent of base."""
    if base == 0:
        raise LibraryError(f"{where}: the rule's figure is 0, so no change in percent")
    return 100.0 * (value - base) / abs(base)


def row(cell, slew, load, resistances, figures, written):
    """One record row. figures maps RULE and N_STACK to the run's delay_ns and transition_ns; written maps delay_ns
    and transition_ns to the written table's row at the slew, whose every entry stands for the fixed-load run.

    Returns the row and the texts of the written entries that the rule run does not repeat within AGREEMENT_NS.
    """
    where = f"n-stack study {cell} {EDGE} at {slew:g} ns, {load:g} pF"
    misses = []
    for figure in FIGURES:
        key = f"{figure}_ns"
        for index, entry in enumerate(written[key]):
            if not abs(figures[RULE][key] - entry) <= AGREEMENT_NS:
                misses.append(f"{cell} {EDGE} {figure} at {slew:g} ns, load index {index}: the rule run gives "
                              f"{figures[RULE][key]:.9f} ns, the library {entry:.6f} ns")
    entry = {"cell": cell, "edge": EDGE, "slew_ns": slew, "load_pf": load,
             "rule_ohm": resistances[RULE], "n_stack_ohm": resistances[N_STACK],
             "rule": {f"{f}_ns": figures[RULE][f"{f}_ns"] for f in FIGURES},
             "n_stack": {f"{f}_ns": figures[N_STACK][f"{f}_ns"] for f in FIGURES},
             "written": {f"{f}_ns": written[f"{f}_ns"][0] for f in FIGURES},
             "change_pct": {f: change_pct(figures[RULE][f"{f}_ns"], figures[N_STACK][f"{f}_ns"], where)
                            for f in FIGURES}}
    return entry, misses


def study(build, names, step, convention, liberty_path, run):
    """The stage: runs, record (written also when a rule run misses) and the stage's counts; a miss fails.

    The points are the first, middle and last slew of each written rising disable table, at the convention's fixed
    load. Each cell has one ngspice run per resistor, on the build's workers and time step. The runs with the rule's
    resistor compute the written entries a second time: each must repeat its written entry within AGREEMENT_NS. The
    record, n_stack.json beside summary.json, holds per cell and slew both resistors, both runs' delays and
    transitions, the written entry and the change in percent of the n-stack run against the rule's.
    """
    if not names:
        raise LibraryError("n-stack study: no tri-state cell is in the written library")
    if convention.load != "fixed":
        raise LibraryError(f"n-stack study: the convention {convention.name} reads the table load; the study runs "
                           "at the fixed load of a fixed-load convention")
    try:
        written = liberty_tables.read(liberty_path, names, "three_state_disable")
    except liberty_tables.LibertyTablesError as error:
        raise LibraryError(f"n-stack study: {error}") from None
    bench, _ = library.disable_setup(build, convention)
    vdd = build.corner.vdd
    jobs, plan = {}, {}
    for name in names:
        rule = library.disable_group(build, name, bench)
        other = disable.DisableGroup(rule.cell, build.kit.subcircuits[name], bench, vdd,
                                     disable.n_stack_resistance(rule.stacks, bench, vdd))
        if EDGE not in written[name]:
            raise LibraryError(f"n-stack study: {liberty_path}: {name} has no {EDGE} disable table")
        table = written[name][EDGE]
        load = library.fixed_load(build, convention, rule.cell)
        points = [arcs.Point(EDGE, slew, load) for slew in study_slews(table["slews_ns"])]
        plan[name] = (table, points, {RULE: rule.resistance, N_STACK: other.resistance})
        jobs[(name, RULE)] = bind(library.disable_job, build, rule, points, step, [convention], "n-stack-rule")
        jobs[(name, N_STACK)] = bind(library.disable_job, build, other, points, step, [convention], "n-stack-n")
    stage = Stage("n-stack study")
    results = library.run_stage(stage, jobs, build.workers, lambda found: (1, len(found)))

    rows, misses = [], []
    for name in names:
        table, points, resistances = plan[name]
        for point in points:
            index = table["slews_ns"].index(point.slew)
            figures = {}
            for kind in (RULE, N_STACK):
                found = [r for r in results[(name, kind)] if r["slew_ns"] == point.slew]
                if len(found) != 1:
                    raise LibraryError(f"n-stack study: {len(found)} {kind} results of {name} at {point.slew:g} ns")
                figures[kind] = found[0]["conventions"][convention.name]
            entry, missed = row(name, point.slew, point.load, resistances, figures,
                                {key: table[key][index] for key in ("delay_ns", "transition_ns")})
            rows.append(entry)
            misses += missed
    record = {"run": run, "corner": build.corner.name, "step": step.__dict__, "convention": convention.name,
              "edge": EDGE, "agreement_ns": AGREEMENT_NS, "library": str(liberty_path), "runs": stage.runs,
              "points": stage.points, "seconds": stage.seconds, "workers": build.workers, "passed": not misses,
              "misses": misses, "rows": rows}
    path = build.write_json(RECORD, record)
    if misses:
        raise LibraryError(f"n-stack study: {len(misses)} written entries not repeated within "
                           f"{AGREEMENT_NS * 1e6:g} fs by the rule's runs (record {path}): " + "; ".join(misses))
    return record, stage
