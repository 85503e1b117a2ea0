"""The library build of one corner: measure, judge, leave out what missed, write the views."""

import json
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from ubet import convention as conventions
from ubet import kit as kit_module
from ubet import ngspice
from ubet.checks import disable as disable_checks
from ubet.checks import mapping, power, z_capacitance
from ubet.timing import leakage, liberty_tables, n_stack
from ubet.timing import library as measure
from ubet.timing.library import LibraryError, Stage, read_json
from ubet.views import liberty, sdf, sta_view, verilog

PENDING = Path("signoff/pending")
BUS_ENVIRONMENT = Path("tests/cases/bus/bus.toml")
MIXED_BUS_ENVIRONMENT = Path("tests/cases/mixed_bus/mixed_bus.toml")
WEAK_BUS_ENVIRONMENT = Path("tests/cases/weak_bus/weak_bus.toml")
# the signoff configuration of each corner's library: tristate.toml at tt, corners.toml at the others
SIGNOFF_NAMES = {"tt": "tristate"}
OTHER_CORNERS = "corners"

ENERGY_NOTE = ("internal_power: the energy drawn from VDD from the input edge until the output settles, less the "
               "final state's leakage over that time, less the load's C VDD^2 on a rising output")


# the whole corner

def characterise(build, names, run):
    """Every stage of one corner: measures, writes the records, the Liberty of the cells that passed, our checks
    on that Liberty, and a summary."""
    tristate = [name for name in names if build.kit.is_tristate(name)]
    build.write_inputs(sorted(set(names) | set(build.config["study"]["cells"])))
    step, study_data = measure.read_study(build)
    convention, chosen_record, own_study = conventions.chosen(build.folder, build.corner.name)
    if own_study["step"] != step.__dict__ or own_study["cells"] != tristate:
        raise LibraryError(f"the disable study of {build.corner.name} ran with step {own_study['step']['name']} on "
                           f"{own_study['cells']}, the build with {step.name} on {tristate}; run `ubet study` again")
    studied = next(row for row in own_study["candidates"] if row["name"] == convention.name)
    print(f"ubet: disable convention: {convention.name}, chosen over {', '.join(chosen_record['corners'])}",
          file=sys.stderr, flush=True)
    pins, z, capacitance_stage = measure.capacitances(build, names, tristate)
    check = z_check(build, z)
    build.write_json("capacitance.json", {"pins": pins, "z": z, "z_check": check})
    leaks, leakage_stage = measure.leakages(build, names)
    build.write_json("leakage.json", leaks)
    groups, arc_stage = measure.arc_tables(build, names, step)

    disables, disable_stage = measure.disable_tables(build, tristate, step, convention)
    direct, direct_stage = measure.disable_direct(build, tristate, step, convention)
    build.write_json("disable_direct.json", direct)

    left_out = left_out_of(listed_absent(build.corner.name, names), check["rows"],
                           list(groups.values()) + list(disables.values()))
    leakage_rows = leakage_check(build, leaks)
    for row in leakage_rows:
        if not row["passed"]:
            left_out.setdefault(row["cell"], []).append(f"leakage: {row['message']}")

    records = {}
    for name in names:
        if name not in left_out:
            records[name] = measure.record(build, name, pins[name], z, groups, disables, leaks[name])
    energy = energy_check(build, records)
    for row in energy["rows"]:
        if not row["passed"]:
            left_out.setdefault(row["cell"], []).append(
                f"internal energy {row['related_pin']}{' when ' + row['when'] if row['when'] else ''} {row['edge']}: "
                f"moves by {row['share']:+.3f} of C VDD^2 across the loads at {row['slew_ns']:g} ns "
                f"(bound {row['bound']:g})")
    for name, entry in records.items():
        if name not in left_out:
            build.write_json(f"records/{name}.json", entry)
    build.write_json("power.json", {"energy": energy, "leakage": {
        "rows": leakage_rows, "bound_pct": build.config["checks"]["leakage_second_bound_pct"]}})
    stages = [{"name": s.name, "runs": s.runs, "points": s.points, "seconds": s.seconds}
              for s in (Stage("step study", study_data["runs"], study_data["points"], study_data["wall_seconds"]),
                        capacitance_stage, leakage_stage, arc_stage, Stage(**own_study["stage"]), disable_stage,
                        direct_stage)]
    summary = {"run": run, "corner": build.corner.name, "cells": names, "tristate": tristate,
               "groups": {name: sorted(key for cell, key in groups if cell == name) for name in names},
               "written": [name for name in names if name not in left_out], "left_out": left_out,
               "step": step.__dict__, "bench": build.config["bench"], "workers": build.workers, "stages": stages,
               "liberty_notes": [f"three_state_disable: the delay runs from the enable pin's 50% point until "
                                 f"{convention.describe()}; pull-resistor bench, convention {convention.name}, "
                                 f"chosen over the corners {', '.join(chosen_record['corners'])}",
                                 ENERGY_NOTE],
               "disable": {"convention": {**convention.__dict__, "describe": convention.describe()},
                           "candidates": own_study["candidates"], "study_run": own_study["run"],
                           "study_pct": studied["median_pct"],
                           "convention_run": chosen_record["run"], "chosen_over": chosen_record["corners"],
                           "current_margin": measure.disable_setup(build, convention)[0].current_margin,
                           "minimum_current_ratio": build.config["disable"]["minimum_current_ratio"],
                           "least_pre_edge_ratio": studied["least_stack_ratio"],
                           "resistances_ohm": studied["resistances_ohm"],
                           "kit_flatness": own_study["kit_flatness"]}}
    build.write_json("summary.json", summary)

    # our disable checks judge the library as written; a cell that misses is left out and the library rewritten
    path, _, misses = write_views(build, run)
    written_tristate = [name for name in summary["written"] if name in tristate]
    checked = disable_checks_of(build, written_tristate, {n: direct[n] for n in written_tristate}, path)
    summary["disable"].update(checked)
    for row in checked["unseen"]["misses"]:
        left_out.setdefault(row["cell"], []).append(
            f"disable unseen point {row['edge']} {row['figure']} at {row['slew_ns']:g} ns, {row['load_pf']:g} pF: "
            f"{row['table_ps']:.2f} ps in the table against {row['direct_ps']:.2f} ps direct "
            f"({row['error_pct']:+.1f}%, allowed {row['allowed_ps']:.2f} ps)")
    written = [name for name in names if name not in left_out]
    changed = written != summary["written"]
    summary["written"] = written
    build.write_json("summary.json", summary)
    if changed:
        _, _, misses = write_views(build, run)
    summary["verilog_misses"] = misses

    # the resistor sized on the n stack, against the written rising disable entries (the timing report's figures)
    _, n_stack_stage = n_stack.study(build, [name for name in written if name in tristate], step, convention,
                                     liberty_path(build), run)
    summary["stages"].append({"name": n_stack_stage.name, "runs": n_stack_stage.runs,
                              "points": n_stack_stage.points, "seconds": n_stack_stage.seconds})
    build.write_json("summary.json", summary)
    return summary


# our checks on the measurements

def z_check(build, z):
    bound = build.config["checks"]["z_capacitance_bound_ff"]
    rows, passed = z_capacitance.check(z, bound)

    # the bound must stay under half the smallest written Z capacitance, taken by AC so that a driver left on
    # cannot lower it
    smallest = min(row.ac_ff for row in rows if row.written)
    bound_holds = bound < 0.5 * smallest
    return {"bound_ff": bound, "smallest_ac_ff": smallest, "bound_holds": bound_holds,
            "passed": passed and bound_holds, "rows": [row._asdict() for row in rows]}


def leakage_check(build, leaks):
    unit = measure.power_unit(build.header.units["leakage_power_unit"])
    rows, _ = leakage.check(leaks, build.config["checks"]["leakage_second_bound_pct"], unit)
    return rows


def energy_check(build, records):
    """The energy check of ubet.checks.power on the records about to be written."""
    tables = {name: [{"related_pin": arc["related_pin"], "when": arc["when"], **arc["energy"]}
                     for arc in entry["arcs"] if arc["energy"]] for name, entry in records.items()}
    bound = build.config["checks"]["energy_load_share_bound"]
    rows, passed = power.energy(tables, build.corner.vdd, bound) if tables else ([], True)
    return {"bound": bound, "passed": passed,
            "rows": [{**row.__dict__, "share": row.share, "passed": row.passed} for row in rows]}


def disable_checks_of(build, names, direct, library_path):
    """Our two disable checks on the written library: unseen points per cell, and the kit median."""
    checks = build.config["checks"]
    ours = liberty_tables.read(library_path, names, "three_state_disable")
    rows, worst, unseen_passed = disable_checks.unseen(ours, direct, checks["disable_unseen_bound_pct"],
                                                       checks["disable_unseen_bound_ps"])
    kit = measure.kit_disable(build, names)
    per_cell, _ = disable_checks.kit_median(ours, kit, checks["disable_kit_median_bound_pct"])
    pooled = disable_checks.library_median(ours, kit, checks["disable_kit_median_bound_pct"])
    return {
        "unseen": {"passed": unseen_passed, "points": sum(len(points) for points in direct.values()),
                   "bound_pct": checks["disable_unseen_bound_pct"], "bound_ps": checks["disable_unseen_bound_ps"],
                   "slews_ns": checks["disable_unseen_slews_ns"],
                   "loads_pf_per_drive": checks["disable_unseen_loads_pf_per_drive"],
                   "per_cell": {cell: row._asdict() for cell, row in worst.items()},
                   "misses": [row._asdict() for row in rows if not row.passed]},
        "kit_median": {"passed": pooled.passed, "overall_pct": pooled.median_pct, "entries": pooled.entries,
                       "clamped": pooled.clamped, "bound_pct": pooled.bound_pct,
                       "per_cell": {r.cell: r.median_pct for r in per_cell}},
    }


# what is left out

def pending_keys(path=PENDING):
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.add(words[0])
    return keys


def absent_key(cell, corner):
    """The signoff/pending key under which a cell left out of the library is listed."""
    return f"{SIGNOFF_NAMES.get(corner, OTHER_CORNERS)}:liberty:{cell}/{corner}/present"


def absent_corner_key(corner):
    """The signoff/pending key under which a corner left out of the release is listed."""
    return f"{SIGNOFF_NAMES.get(corner, OTHER_CORNERS)}:liberty:{corner}/present"


def leave_out_corner(build, reason):
    """The corner's views are taken away, and its summary says why, so that no command judges or ships them."""
    shutil.rmtree(build.folder / "lib" / build.corner.name, ignore_errors=True)
    summary = read_json(build.results / "summary.json")
    summary["corner_left_out"] = reason
    build.write_json("summary.json", summary)


def corner_left_out(folder, corner):
    """Why the corner's library build left the corner out, or None; a corner not built yet is not left out."""
    path = Path(folder) / "timing" / corner / "summary.json"
    if not path.is_file():
        return None
    return read_json(path).get("corner_left_out")


def listed_absent(corner, names, path=PENDING):
    """Cells that signoff/pending lists as left out of this corner's library, with the reason given there."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        for name in names:
            if words[0] == absent_key(name, corner):
                found[name] = words[1].strip() if len(words) > 1 else ""
    return found


def left_out_of(listed, z_rows, results):
    """Cells to leave out of the library, each with the measured errors that put it there: those listed as absent
    on signoff/pending, a Z capacitance miss, and a table that could not be refined."""
    left_out = {}
    for name, reason in listed.items():
        left_out.setdefault(name, []).append(f"listed in signoff/pending: {reason}")
    for row in z_rows:
        if row["written"] and not row["passed"]:
            left_out.setdefault(row["cell"], []).append(
                f"Z capacitance A={row['a_level']} {row['edge']}: {row['transient_ff']:.3f} fF against "
                f"{row['ac_ff']:.3f} fF by AC, {row['difference_ff']:+.3f} fF (bound {row['bound_ff']} fF)")
    for result in results:
        if "missed" in result:
            left_out.setdefault(result["cell"], []).append(result["missed"])
    return left_out


def unlisted(left_out, corner, listed):
    """signoff/pending keys that the cells left out need and that the list lacks."""
    return [absent_key(cell, corner) for cell in sorted(left_out) if absent_key(cell, corner) not in listed]


def verilog_key(cell):
    """The signoff/pending key under which a cell without its Verilog model is listed."""
    return f"ubet:verilog:{cell}"


def unlisted_verilog(misses, listed):
    """signoff/pending keys that the Verilog misses need and that the list lacks."""
    return sorted({verilog_key(miss["cell"]) for miss in misses} - set(listed))


# the views

def lib_folder(build):
    return build.folder / "lib" / build.corner.name


def liberty_path(build):
    return lib_folder(build) / f"ubet_{build.corner.name}.lib"


def sta_view_path(build):
    return lib_folder(build) / f"ubet_{build.corner.name}.sta.lib"


def sample_path(build):
    return lib_folder(build) / f"ubet_{build.corner.name}_sample.lib"


def verilog_folder(build):
    return lib_folder(build) / "verilog"


def write_liberty(build, records, run, notes, path=None, writer=liberty.write):
    path = path or liberty_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    writer(path, build.header, build.corner, records, run, template=build.config["grid"]["template"], notes=notes)
    return path


def resistor_notes(build, summary):
    """The pull-resistor rule of the disable bench and each cell's resistor, for the Liberty comment."""
    disable = summary.get("disable", {})
    if not all(key in disable for key in ("resistances_ohm", "current_margin", "minimum_current_ratio")):
        raise LibraryError(f"{build.results / 'summary.json'}: no pull resistances of the disable bench, or no "
                           f"rule of their size")
    tristate = [name for name in summary["written"] if name in summary["tristate"]]
    missing = [name for name in tristate if name not in disable["resistances_ohm"]]
    if missing:
        raise LibraryError(f"{build.results / 'summary.json'}: no pull resistance of {', '.join(missing)}")
    ratio = disable["current_margin"] * disable["minimum_current_ratio"]
    rule = (f"three_state_disable bench: one pull resistor per cell to the rail opposite the driven level, of "
            f"VDD / ({ratio:g} x I), I the larger threshold current (W/L x 1e-7 A) of the two output stacks, so the "
            f"stack of that current carries a little under {ratio:g} times its threshold current before the edge and "
            f"the other stack more; the resistor is part of the convention")
    values = ", ".join(f"{name} {disable['resistances_ohm'][name] / 1e3:.3f} kohm" for name in tristate)
    return [rule, f"pull resistors: {values}"] if tristate else []


def verilog_points(build, names):
    """The stated point of each cell's Verilog delays: the input slew, and the load per drive times the drive."""
    point = build.config["verilog"]
    return {name: (point["slew_ns"], point["load_pf_per_drive"] * build.kit.drive(name))
            for name in names}


def sta_view_points(build, names):
    """The (slew, load) pairs of the OpenSTA view check per tri-state cell."""
    points = build.config["sta_view"]
    return {name: [(slew, load * build.kit.drive(name))
                   for slew, load in zip(points["slews_ns"], points["loads_pf_per_drive"])] for name in names}


def verilog_run(build, summary):
    """The run named in each Verilog model. Its date and commit are left out because signoff's rebuilt check compares
    the committed models with the built ones word by word."""
    corner = build.corner
    return (f"corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temperature:g} C), "
            f"{ngspice.version()}, kit {kit_module.KIT}, time step {summary['step']['name']}")


def write_views(build, run=None):
    """Liberty, its sample, the OpenSTA view and the Verilog models from the records and summary of an earlier
    characterisation; returns the Liberty's path, the summary and the Verilog misses."""
    summary_path = build.results / "summary.json"
    if not summary_path.is_file():
        raise LibraryError(f"{summary_path}: no summary; run `ubet library` without --write-only first")
    summary = read_json(summary_path)
    for key in ("written", "run", "liberty_notes", "tristate", "step"):
        if key not in summary:
            raise LibraryError(f"{summary_path}: no {key}")
    records = []
    for name in summary["written"]:
        path = build.results / "records" / f"{name}.json"
        if not path.is_file():
            raise LibraryError(f"{path}: record missing")
        records.append(read_json(path))
    if not records:
        raise LibraryError(f"{summary_path}: no cell passed, so no Liberty is written")
    run = run or summary["run"]
    notes = summary["liberty_notes"] + resistor_notes(build, summary)
    path = write_liberty(build, records, run, notes)

    # A sample cell that was left out is missing from the sample too, and signoff's rebuilt check then fails on it.
    sample_cells = build.config["sample"]["cells"]
    sample = [entry for entry in records if entry["cell"] in sample_cells]
    if not sample:
        raise LibraryError(f"no sample cell ({', '.join(sample_cells)}) is in the written library")
    write_liberty(build, sample, run, notes, sample_path(build))
    write_liberty(build, records, run, notes, sta_view_path(build), sta_view.write)

    folder = verilog_folder(build)
    if folder.is_dir():
        for old in folder.glob("*.v"):
            old.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    _, misses = verilog.write(folder, records, path, verilog_points(build, summary["written"]),
                              verilog_run(build, summary))

    # the Verilog check reads which models are missing from the summary
    summary["verilog_misses"] = misses
    summary_path.write_text(json.dumps(summary, indent=1, sort_keys=True, default=measure.plain) + "\n")
    return path, summary, misses


# the buses: their mapped netlists, SDF and OpenSTA modes

@dataclass(frozen=True)
class Bus:
    """A bus design of the project: its Verilog, top module, named tri-state drivers and environment."""
    design: Path
    top: str
    drivers: dict
    environment: Path


# The bus of the SDF, Icarus and path checks; a bus whose off drivers are weaker than the one that is on (design
# review T8); and a bus whose driver on is the weakest, beside the largest buffer and inverter off. The path check
# times all three.
BUS = Bus(mapping.BUS, mapping.BUS_TOP, mapping.BUS_DRIVERS, BUS_ENVIRONMENT)
MIXED_BUS = Bus(mapping.MIXED_BUS, mapping.MIXED_BUS_TOP, mapping.MIXED_BUS_DRIVERS, MIXED_BUS_ENVIRONMENT)
WEAK_BUS = Bus(mapping.WEAK_BUS, mapping.WEAK_BUS_TOP, mapping.WEAK_BUS_DRIVERS, WEAK_BUS_ENVIRONMENT)
BUSES = (BUS, MIXED_BUS, WEAK_BUS)


def bus_folder(build, bus=BUS):
    return lib_folder(build) / bus.top


def bus_netlist_path(build, bus=BUS):
    return bus_folder(build, bus) / f"{bus.top}_mapped.v"


def bus_sdf_path(build, bus=BUS):
    return bus_folder(build, bus) / f"{bus.top}.sdf"


def bus_modes_folder(build, bus=BUS):
    return bus_folder(build, bus) / "modes"


def sdf_header(build):
    """The run, corner and generator version that an SDF of this build names."""
    summary_path = build.results / "summary.json"
    if not summary_path.is_file():
        raise LibraryError(f"{summary_path}: no summary; run `ubet library` first")
    summary = read_json(summary_path)
    corner = build.corner
    return {"run": f"library {summary['run']}; {verilog_run(build, summary)}", "version": version(),
            "voltage": corner.vdd, "process": corner.process, "temperature": corner.temperature}


def version():
    from importlib import metadata

    try:
        return metadata.version("ubet")
    except metadata.PackageNotFoundError:
        raise LibraryError("the ubet package is not installed, so the SDF cannot name its version") from None


def map_bus(build, bus=BUS):
    """Yosys maps a bus design with the written library; the structural netlist is kept as <top>_mapped.v."""
    folder = build.folder / "runs" / build.corner.name / f"{bus.top}_mapping"
    result = mapping.check(liberty_path(build), bus.design, bus.top, bus.drivers, folder)
    if not result.passed:
        raise LibraryError(f"{bus.design}: not mapped with {liberty_path(build)}: " + "; ".join(result.messages))
    target = bus_netlist_path(build, bus)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text((folder / mapping.STRUCTURAL).read_text())
    return target


def write_sdf(build, netlist_path, top, environment_path, target):
    """The SDF of a mapped netlist from the written library; returns (path or None, timing, misses)."""
    try:
        return sdf.write(target, netlist_path, top, environment_path, liberty_path(build), sdf_header(build))
    except sdf.SdfError as error:
        raise LibraryError(str(error)) from None


def write_sta_modes(view_path, netlist_path, top, environment_path, target, corner, run, say=print):
    """One OpenSTA file per bus mode of a mapped netlist, with the set-up that our path check gates, read on the
    OpenSTA view at view_path; returns their paths. Each set of drivers on the bus together is said first, one line
    each, and the modes that exist are written; a driver that is never alone on the bus is refused."""
    from ubet import environment as environment_module
    from ubet import netlist as netlist_module
    from ubet.checks import bus_paths, paths
    from ubet.views import sta_modes

    try:
        netlist = netlist_module.read(netlist_path, top)
        environment = environment_module.bind(environment_module.read(environment_path), netlist)
        logic = bus_paths.Logic.of(netlist, view_path)
        bus = paths.bus_net(logic)
        if bus not in netlist.outputs():
            raise LibraryError(f"{netlist_path}: bus net {bus} is not an output port of {top}; OpenSTA times the "
                               f"paths of a mode to output ports")
        for clash in paths.contention(logic, bus):
            say(clash.line)
        found = bus_paths.find(logic, bus_paths.read_arcs(view_path, logic.functions), bus)
        pins = liberty_tables.read_pins(view_path, sorted(logic.functions))
        drivers = paths.Drivers(logic, bus, pins, environment.wire(bus))
        entries = paths.mode_files(logic, bus, paths.end_rows(found, bus), drivers)
        return sta_modes.write(target, entries, bus, top, view_path, netlist_path,
                               environment_module.tcl(environment, netlist).splitlines(), str(environment_path),
                               corner, run)
    except (netlist_module.NetlistError, environment_module.EnvironmentError, bus_paths.PathError,
            paths.PathCheckError, sta_modes.ModesError, liberty_tables.LibertyTablesError) as error:
        raise LibraryError(str(error)) from None
