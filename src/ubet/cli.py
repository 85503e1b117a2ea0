"""ubet command line."""

import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

from ubet import build as library_build
from ubet import convention as conventions
from ubet import kit as kit_module
from ubet import ngspice
from ubet.devices import acm, measure, vth
from ubet.timing import cells as cells_module
from ubet.timing import header, library
from ubet.views import device_page, device_table, timing_report

CELLS = Path("config/cells.toml")
CORNERS = Path("config/corners.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ubet")
    commands = parser.add_subparsers(dest="command", required=True)

    device = commands.add_parser("device", help="device page: thresholds of the chosen cells' transistors")
    device.add_argument("--corners", default="", help="comma-separated corner names (default: all)")
    device.add_argument("--build", default="build")
    device.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    device.add_argument("--page", help="also write the device page here (doc/device_page.md)")

    bench = commands.add_parser("bench", help="signoff bench: prints figures as name = value")
    bench.add_argument("kind", choices=("cell", "process-control"))
    bench.add_argument("--cell", required=True)

    commands.add_parser("cells", help="print the chosen cells and their device sizes")

    library_parser = commands.add_parser("library", help="Liberty of the tri-state cells at one timing corner")
    library_parser.add_argument("--corner", required=True)
    library_parser.add_argument("--build", default="build")
    library_parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    library_parser.add_argument("--write-only", action="store_true",
                                help="rewrite the views from the records of the last characterisation")
    library_parser.add_argument("--n-stack-only", action="store_true",
                                help="run only the n-stack study stage on the library of the last characterisation "
                                     "and write its record, n_stack.json")
    library_parser.add_argument("--docs", help="also write the timing report into this folder (doc)")

    study = commands.add_parser("study", help="the time-step study and the disable convention study at one timing "
                                              "corner")
    study.add_argument("--corner", required=True)
    study.add_argument("--build", default="build")
    study.add_argument("--workers", type=int, default=os.cpu_count() or 1)

    choice = commands.add_parser("convention", help="the disable convention for every timing corner, from the study "
                                                    "of each")
    choice.add_argument("--build", default="build")
    choice.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    choice.add_argument("--docs", help="also write disable_convention.md into this folder (doc)")

    sheet = commands.add_parser("datasheet", help="the datasheet of the last library build, with the second "
                                                  "view of disable time")
    sheet.add_argument("--corner", required=True)
    sheet.add_argument("--build", default="build")
    sheet.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    sheet.add_argument("--to", default="build/datasheet", help="folder of the datasheet, its PDF and plots")
    sheet.add_argument("--docs", help="also write datasheet.md into this folder (doc), naming the plots in --to")

    report = commands.add_parser("report", help="the timing report of the last library build, with signoff's "
                                                "figures")
    report.add_argument("--corner", required=True)
    report.add_argument("--build", default="build")
    report.add_argument("--signoff", required=True, help="signoff's report.json of the run on the library")
    report.add_argument("--paths", required=True, help="the record of `ubet check paths` on the library "
                                                       "(build/check/paths/tt/paths.json)")
    report.add_argument("--corners-signoff", help="signoff's report.json of the run on the other corners' "
                                                  "libraries; with it the report sets every corner built side by side")
    report.add_argument("--docs", help="also write the reports into this folder (doc)")

    sdf = commands.add_parser("sdf", help="SDF of a mapped netlist from the written library; without --netlist, "
                                          "each of the project's buses, mapped by Yosys first")
    netlist_arguments(sdf, "the SDF file to write")

    modes = commands.add_parser("sta-modes", help="OpenSTA set-up of each bus mode of a mapped netlist, one Tcl file "
                                                  "per mode; without --netlist, the project's buses after `ubet sdf`")
    netlist_arguments(modes, "the folder of the mode files")

    check = commands.add_parser("check", help="one of our own checks, with fresh runs")
    check.add_argument("kind", choices=("z-capacitance", "disable", "mapping", "power", "verilog", "sta-view", "sdf",
                                        "icarus", "paths"))
    check.add_argument("--corner", required=True)
    check.add_argument("--build", default="build/check", help="run folders of the check's own runs")
    check.add_argument("--library", default="build", help="build folder of the library under check")
    check.add_argument("--workers", type=int, default=os.cpu_count() or 1)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "device":
            return run_device(arguments)
        if arguments.command == "bench":
            return signoff_bench(arguments)
        if arguments.command == "cells":
            return list_cells()
        if arguments.command == "report":
            return run_report(arguments)
        if arguments.command == "datasheet":
            return run_datasheet(arguments)
        if arguments.command == "study":
            return run_study(arguments)
        if arguments.command == "convention":
            return run_convention(arguments)
        if arguments.command == "library":
            return run_library(arguments)
        if arguments.command == "check":
            return run_check(arguments)
        if arguments.command == "sdf":
            return run_sdf(arguments)
        if arguments.command == "sta-modes":
            return run_sta_modes(arguments)
    except (kit_module.KitError, ngspice.RunError, vth.ExtractionError, device_page.PageError,
            library.LibraryError, header.HeaderError, ValueError) as error:
        print(f"ubet: error: {error}", file=sys.stderr)
        return 1
    return 2


def netlist_arguments(parser, target):
    """The corner, build and user's netlist options of a command that writes views of a mapped netlist."""
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--netlist", help="a structural netlist mapped with the library (Yosys write_verilog -noattr)")
    parser.add_argument("--top", help="its top module")
    parser.add_argument("--environment", help="its environment: input slews, wire capacitances, output loads (as "
                                              "tests/cases/bus/bus.toml)")
    parser.add_argument("--to", help=target)


def chosen_cells(kit):
    return kit.select(kit_module.load_cells(CELLS))


def list_cells():
    kit = kit_module.Kit()
    cells = chosen_cells(kit)
    for cell in cells:
        print(cell, " ".join(d.label.replace(" ", "") for d in kit_module.devices_of(kit.subcircuits[cell])))
    return 0


def run_device(arguments):
    kit = kit_module.Kit()
    names = [n for n in arguments.corners.split(",") if n]
    corners = kit_module.load_corners(CORNERS, names)
    cells = chosen_cells(kit)
    factor, recomputed = acm.recomputed()
    print(f"ubet: gm/Id factor recomputed from the ACM model: {factor:.4f}"
          + ("" if recomputed else " (does not round to 0.531: gm/Id not recomputed)"))
    print(f"ubet: {len(cells)} cells at {len(corners)} corners, "
          f"{len(corners) * (len(cells) + 1)} runs on {arguments.workers} workers", file=sys.stderr)
    run = run_name(corners)
    tables, sweeps = measure.measure_page(kit, corners, cells, arguments.build, arguments.workers)
    failed = False
    for corner in corners:
        table = tables[corner.name]
        print()
        print(device_table.render(table), end="")
        failed |= any(e["errors"] for cell in table["cells"].values() for e in cell.values())

    folder = Path(arguments.build) / "device"
    tables = device_page.read_tables(folder, [c.name for c in corners])
    pages = [device_page.write(folder / "device_page.md", tables, run)]
    if arguments.page:
        pages.append(device_page.write(arguments.page, tables, run))
    pdf = write_pdf(folder, tables, sweeps, corners, run)
    print()
    for path in pages + [pdf]:
        print(f"ubet: wrote {path}")
    return 1 if failed else 0


def tristate_cells(kit):
    return [cell for cell in chosen_cells(kit) if kit.is_tristate(cell)]


def library_cells(kit):
    """The cells of the written Liberty: the chosen cells and the mapping cells (design review R8)."""
    return kit.select(kit_module.load_cells(CELLS), liberty=True)


def timing_corner(name):
    """The timing corner of that name and config/timing.toml, read once."""
    settings = library.load_config()
    return library.corner_of(name, settings), settings


def corner_verdict(name, reason):
    """0 when the corner that was left out stands in signoff/pending, else 1; either way it says why."""
    key = library_build.absent_corner_key(name)
    if key in library_build.pending_keys():
        print(f"ubet: corner {name} is left out of the release, and signoff/pending lists it ({key}): {reason}")
        return 0
    print(f"ubet: error: corner {name} is left out of the release and signoff/pending does not list {key}: {reason}",
          file=sys.stderr)
    return 1


def left_out(folder, name):
    """The verdict of a corner that its library build left out, or None for a corner that it kept."""
    reason = library_build.corner_left_out(folder, name)
    return None if reason is None else corner_verdict(name, reason)


def run_study(arguments):
    """The time-step study and the disable convention study of one corner, before its library build."""
    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, arguments.workers)
    names = library_cells(kit)
    tristate = [name for name in names if kit.is_tristate(name)]
    build.write_inputs(sorted(set(names) | set(settings["study"]["cells"])))
    run = run_name([corner])
    step, _ = library.study(build)
    record = conventions.study(build, tristate, step, run)
    path = build.write_json(conventions.STUDY, record)
    for row in record["candidates"]:
        print(f"ubet: {corner.name} {row['name']}: {row['median_pct']:.1f}% over {row['entries']} kit entries")
    print(f"ubet: least stack ratio {record['least_stack_ratio']:.1f}; wrote {path}")
    return 0


def run_convention(arguments):
    """The one disable convention of every timing corner, chosen from the study of each."""
    from ubet.views import convention_report

    kit = kit_module.Kit()
    settings = library.load_config()
    corners = {entry["name"]: library.corner_of(entry["name"], settings) for entry in settings["corner"]}
    tristate = [name for name in library_cells(kit) if kit.is_tristate(name)]
    tables = conventions.TableCheck(kit, settings, corners, tristate, arguments.build, arguments.workers)

    record, path = conventions.decide(arguments.build, list(corners),
                                      settings["checks"]["disable_kit_median_bound_pct"],
                                      settings["disable"]["minimum_current_ratio"], run_name(corners.values()),
                                      tables)
    for row in record["rows"]:
        print(f"ubet: {row['name']}: " + ", ".join(f"{corner} {value:.1f}%" for corner, value in row["figures"].items())
              + f"; meets {record['bound_pct']:g}% at {len(row['met'])} of {len(record['corners'])}"
              + (f"; its tables do not build or miss an unseen point at {row['not_tabulated']['corner']}"
                 if "not_tabulated" in row else ""))
    print(f"ubet: disable convention {record['chosen']}; wrote {path}")
    folders = [Path(arguments.build) / "timing"] + ([Path(arguments.docs)] if arguments.docs else [])
    for folder in folders:
        print(f"ubet: wrote {convention_report.write(folder / 'disable_convention.md', record)}")
    return 0


def refused_corner(folder, name, what):
    """1 for a user who asks for views of a corner that its library build left out, with one line that names its
    row on signoff/pending, or None for a corner that it kept. The build itself asks only for corners it wrote."""
    reason = library_build.corner_left_out(folder, name)
    if reason is None:
        return None
    key = library_build.absent_corner_key(name)
    listed = (f"signoff/pending lists it ({key})" if key in library_build.pending_keys()
              else f"signoff/pending does not list {key}")
    print(f"ubet: error: corner {name} is left out of the release, and {listed}: {reason}; no {what} written",
          file=sys.stderr)
    return 1


def run_library(arguments):
    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, arguments.workers)
    facts = build.header
    print(f"ubet: header of {facts.library}: thresholds {facts.thresholds['input_threshold_pct_rise']:g}% "
          f"in and out, slews {facts.thresholds['slew_lower_threshold_pct_rise']:g}-"
          f"{facts.thresholds['slew_upper_threshold_pct_rise']:g}%, derate {facts.slew_derate:g}, "
          f"template {build.template.name}; disable convention: "
          + ("none stated" if not facts.disable_convention else "; ".join(facts.disable_convention)))
    names = library_cells(kit)
    if arguments.write_only and arguments.n_stack_only:
        raise ValueError("--write-only and --n-stack-only go separately")
    if arguments.n_stack_only:
        return run_n_stack(build, corner)
    if arguments.write_only:
        path, summary, misses = library_build.write_views(build)
    else:
        print(f"ubet: {len(names)} cells at corner {corner.name} on {arguments.workers} workers", file=sys.stderr)
        run = run_name([corner])
        summary = library_build.characterise(build, names, run)
        path = library_build.liberty_path(build)
        misses = summary["verilog_misses"]
    for stage in summary["stages"]:
        print(f"ubet: stage {stage['name']}: {stage['runs']} runs, {stage['points']} points, "
              f"{stage['seconds']:.1f} s")
    print(f"ubet: wrote {path} with {len(summary['written'])} cells")
    print(f"ubet: wrote {library_build.sta_view_path(build)}, the OpenSTA view")
    print(f"ubet: wrote {library_build.sample_path(build)}, the sample of "
          + ", ".join(build.config["sample"]["cells"]))
    models = sorted(library_build.verilog_folder(build).glob("*.v"))
    print(f"ubet: wrote {len(models)} Verilog models under {library_build.verilog_folder(build)}")
    data = timing_report.load(build.results)
    reports = [timing_report.write(build.results / "report.md", data, build.header)]
    if arguments.docs:
        reports.append(timing_report.write(Path(arguments.docs) / "timing_report.md", data, build.header))
    for report in reports:
        print(f"ubet: wrote {report}")

    disable = summary.get("disable", {})
    if "kit_median" in disable and not disable["kit_median"]["passed"]:
        reason = (f"the disable delays miss the kit median: {disable['kit_median']['overall_pct']:.1f}% over the "
                  f"library, bound {disable['kit_median']['bound_pct']:g}%, with the convention "
                  f"{disable['convention']['name']}")
        library_build.leave_out_corner(build, reason)
        return corner_verdict(corner.name, reason)

    for cell, reasons in sorted(summary["left_out"].items()):
        print(f"ubet: left out {cell}: " + "; ".join(reasons))
    for miss in misses:
        print(f"ubet: Verilog model of {miss['cell']} not written: {miss['path']} {miss['transition']} is "
              f"{miss['value_ns']:.6f} ns at the stated point")
    listed = library_build.pending_keys()
    unlisted = (library_build.unlisted(summary["left_out"], corner.name, listed)
                + library_build.unlisted_verilog(misses, listed))
    if unlisted:
        print("ubet: error: cells left out and not listed in signoff/pending: " + ", ".join(unlisted),
              file=sys.stderr)
        return 1
    return 0


def run_n_stack(build, corner):
    """The n-stack study stage alone, on the written library and with the step and convention of the last build."""
    from ubet.timing import arcs, n_stack

    summary = library.read_json(build.results / "summary.json")
    for key in ("written", "tristate", "step", "disable"):
        if key not in summary:
            raise library.LibraryError(f"{build.results / 'summary.json'}: no {key}")
    if "convention" not in summary["disable"]:
        raise library.LibraryError(f"{build.results / 'summary.json'}: no disable convention")
    names = [name for name in summary["written"] if name in summary["tristate"]]
    convention = library.summary_convention(summary)
    build.write_inputs(names)
    record, _ = n_stack.study(build, names, arcs.Step(**summary["step"]), convention,
                                  library_build.liberty_path(build), run_name([corner]))
    figures = timing_report.n_stack_figures(record, corner.name, names)
    print(f"ubet: {timing_report.n_stack_study(figures)}")
    print(f"ubet: wrote {build.results / n_stack.RECORD}")
    return 0


def user_netlist(arguments):
    """(netlist, top, environment, target) of a user's netlist, or None for the project's buses."""
    own = [arguments.netlist, arguments.top, arguments.environment, arguments.to]
    if any(own) and not all(own):
        raise ValueError("--netlist, --top, --environment and --to go together")
    return own if arguments.netlist else None


def run_sdf(arguments):
    """The SDF of a user's mapped netlist, or of each of the project's buses after mapping it."""
    own = user_netlist(arguments)
    if (verdict := refused_corner(arguments.build, arguments.corner, "SDF")) is not None:
        return verdict
    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, 1)
    if own:
        return sdf_of(build, *own)
    status = 0
    for bus in library_build.BUSES:
        netlist = library_build.map_bus(build, bus)
        print(f"ubet: wrote {netlist}")
        status = max(status, sdf_of(build, netlist, bus.top, bus.environment, library_build.bus_sdf_path(build, bus)))
    return status


def sdf_of(build, netlist, top, environment, target):
    path, timing, misses = library_build.write_sdf(build, netlist, top, environment, target)
    for miss in misses:
        print(f"ubet: SDF refused: {miss['path']} {miss['position']} is {miss['value_ns']:.6f} ns")
    if path is None:
        print(f"ubet: error: {target} not written: {len(misses)} negative values", file=sys.stderr)
        return 1
    print(f"ubet: wrote {path}: {len(timing.paths)} IOPATHs of {len({p.instance for p in timing.paths})} instances")
    return 0


def run_sta_modes(arguments):
    """The OpenSTA set-up of each bus mode of a user's mapped netlist, or of each of the project's mapped buses. Each
    set of drivers on a bus together is said, one line each, and the modes that exist are written; a driver that is
    never alone on its bus fails the command."""
    own = user_netlist(arguments)
    if (verdict := refused_corner(arguments.build, arguments.corner, "mode file")) is not None:
        return verdict
    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, 1)
    run = library_build.sdf_header(build)["run"]
    jobs = [own] if own else [(library_build.bus_netlist_path(build, bus), bus.top, bus.environment,
                               library_build.bus_modes_folder(build, bus)) for bus in library_build.BUSES]
    for netlist, top, environment, target in jobs:
        if not Path(netlist).is_file():
            raise ValueError(f"{netlist}: netlist missing" + ("" if own else "; `ubet sdf` maps the project's buses"))
        written = library_build.write_sta_modes(library_build.sta_view_path(build), netlist, top, environment,
                                                target, corner.name, run)
        for path in written:
            print(f"ubet: wrote {path}")
    return 0


def run_datasheet(arguments):
    """The second view of disable time on fresh runs, then the datasheet from the build's results."""
    from ubet.timing import arcs, second_view
    from ubet.views import datasheet

    if (verdict := left_out(arguments.build, arguments.corner)) is not None:
        return verdict

    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, arguments.workers)
    summary = library.read_json(build.results / "summary.json")
    names = [name for name in summary["written"] if name in summary["tristate"]]
    build.write_inputs(names)
    path = build.folder / "lib" / corner.name / f"ubet_{corner.name}.lib"
    view = second_view.measure(build, names, arcs.Step(**summary["step"]), path, arguments.workers)
    view["run"] = run_name([corner])
    build.write_json("second_view.json", view)
    data = datasheet.load(build.results)
    written = datasheet.write(Path(arguments.to), data, build.header)
    if arguments.docs:
        written += datasheet.write(Path(arguments.docs), data, build.header, plots_in=arguments.to)
    for entry in written:
        if entry.suffix != ".png":
            print(f"ubet: wrote {entry}")
    print(f"ubet: wrote {sum(entry.suffix == '.png' for entry in written)} plots under {arguments.to}")
    return 0


def run_report(arguments):
    """The timing report from the results of the last build, with the figures of signoff's run on its library and
    of our path check, and the disable convention study."""
    from ubet.views import convention_report, path_report, signoff_figures

    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, 1)
    data = timing_report.load(build.results)
    tristate = data["summary"]["tristate"]
    figures = signoff_figures.read(arguments.signoff)
    enables = sorted({cells_module.tristate_cell(kit, name).enable for name in tristate})
    section = signoff_figures.render(figures, signoff_figures.classes(figures.items, tristate, enables))
    timed = path_report.render(path_report.load(arguments.paths))
    corners = corner_section(kit, settings, arguments, figures) if arguments.corners_signoff else None
    folders = [build.results] + ([Path(arguments.docs)] if arguments.docs else [])
    record = conventions.read_record(arguments.build)
    for folder in folders:
        for path in (timing_report.write(folder / "timing_report.md" if folder != build.results
                                         else folder / "report.md", data, build.header, section, timed, corners),
                     convention_report.write(folder / "disable_convention.md", record)):
            print(f"ubet: wrote {path}")
    return 0


def corner_section(kit, settings, arguments, figures):
    """Every corner of config/timing.toml whose library was built, side by side: the report's corner first, with
    its signoff figures, and the others with those of --corners-signoff."""
    from ubet.views import corner_report, path_report, signoff_figures

    others = signoff_figures.read(arguments.corners_signoff)
    rows = []
    for entry in settings["corner"]:
        name = entry["name"]
        folder = Path(arguments.build) / "timing" / name
        if not (folder / "summary.json").is_file():
            continue
        summary = library.read_json(folder / "summary.json")
        if "corner_left_out" in summary:
            rows.append(corner_report.left_out_row(name, summary))
            continue
        paths = path_report.load(Path(arguments.build) / "check" / "paths" / name / "paths.json")
        enables = sorted({cells_module.tristate_cell(kit, cell).enable for cell in summary["tristate"]})
        report = arguments.signoff if name == arguments.corner else arguments.corners_signoff
        library_file = library_build.liberty_path(library.Build(kit, library.corner_of(name, settings), settings,
                                                                arguments.build, 1))
        rows.append(corner_report.corner_row(name, summary, figures if name == arguments.corner else others, paths,
                                             enables, corner_report.signoff_run(report, name, library_file)))
    return corner_report.render(rows, conventions.read_record(arguments.build))


def run_check(arguments):
    from ubet.timing import capacitance

    if (verdict := left_out(arguments.library, arguments.corner)) is not None:
        return verdict

    if arguments.kind == "mapping":
        return run_mapping_check(arguments)
    if arguments.kind == "power":
        return run_power_check(arguments)
    if arguments.kind in ("verilog", "sta-view"):
        return run_view_check(arguments)
    if arguments.kind in ("sdf", "icarus"):
        return run_bus_check(arguments)
    if arguments.kind == "paths":
        return run_path_check(arguments)
    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, arguments.workers)
    written = library.Build(kit, corner, settings, arguments.library, arguments.workers)
    summary = library.read_json(written.results / "summary.json")
    names = [name for name in summary["cells"] if name in summary["tristate"]]
    if arguments.kind == "disable":
        return run_disable_check(arguments, kit, corner, build)
    z = ngspice.run_all(capacitance.z_jobs(kit, corner, names, build.folder, library.z_thresholds(build)),
                        arguments.workers, "Z capacitance")
    check = library_build.z_check(build, z)
    print("Z capacitance from the rail to the delay threshold; only the A level written for an edge is gated")
    print(f"{'cell':16} {'A':>2} {'edge':5} {'transient fF':>13} {'AC fF':>8} {'difference':>11}  result")
    for row in check["rows"]:
        result = ("pass" if row["passed"] else "MISS") if row["written"] else "not written"
        print(f"{row['cell']:16} {row['a_level']:>2} {row['edge']:5} {row['transient_ff']:13.3f} "
              f"{row['ac_ff']:8.3f} {row['difference_ff']:+11.3f}  {result}")
    if not check["bound_holds"]:
        print(f"ubet: Z capacitance check failed: the {check['bound_ff']} fF bound is not under half the "
              f"smallest AC figure, {check['smallest_ac_ff']:.3f} fF")
        return 1
    if not check["passed"]:
        print(f"ubet: Z capacitance check failed: a difference passes the {check['bound_ff']} fF bound")
        return 1
    print(f"ubet: Z capacitance check passed: every difference within {check['bound_ff']} fF")
    return 0


def run_power_check(arguments):
    """Internal energy of the written library against the load's C VDD^2; its leakage against fresh device
    currents."""
    from ubet.checks import power
    from ubet.timing import leakage, liberty_tables

    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, arguments.workers)
    written = library.Build(kit, corner, build.config, arguments.library, arguments.workers)
    names = library.read_json(written.results / "summary.json")["written"]
    path = written.folder / "lib" / corner.name / f"ubet_{corner.name}.lib"
    checks = build.config["checks"]

    energy_rows, energy_passed = power.energy(liberty_tables.read_energy(path, names), corner.vdd,
                                              checks["energy_load_share_bound"])
    print(f"{'cell':16} {'arc':16} {'edge':5} {'change fJ':>10} {'C VDD^2 fJ':>11} {'share':>7}  result")
    for row in energy_rows:
        arc = row.related_pin + (f" {row.when}" if row.when else "")
        print(f"{row.cell:16} {arc:16} {row.edge:5} {1e3 * row.change_pj:10.3f} {1e3 * row.load_pj:11.3f} "
              f"{row.share:+7.3f}  {'pass' if row.passed else 'MISS'}")

    results = ngspice.run_all(leakage.jobs(kit, corner, names, build.folder), arguments.workers, "leakage")
    unit = library.power_unit(build.header.units["leakage_power_unit"])
    leakage_rows, leakage_passed = power.leakage(
        {name: {"states": entry["states"]} for name, entry in liberty_tables.read_leakage(path, names).items()},
        results, unit, checks["leakage_second_bound_pct"])
    worst = max(leakage_rows, key=lambda row: (row.error_pct, row.cell, row.when))
    print(f"ubet: leakage: {len(leakage_rows)} states, worst {worst.cell} {worst.when} written {worst.written:g}, "
          f"device currents {worst.device:.6g} ({worst.error_pct:.2g}%, bound {worst.bound_pct:g}%)")
    for row in leakage_rows:
        if not row.passed:
            print(f"ubet: miss {row.cell} {row.when}: written {row.written:g}, device currents {row.device:.6g}, "
                  f"{row.error_pct:.3g}%")
    if not (energy_passed and leakage_passed):
        print("ubet: power check failed")
        return 1
    print(f"ubet: power check passed: energy shares within {checks['energy_load_share_bound']:g}, leakage within "
          f"{checks['leakage_second_bound_pct']:g}%")
    return 0


def run_mapping_check(arguments):
    """Yosys maps the bus design with the written library at the corner."""
    from ubet.checks import mapping

    corner = library.corner_of(arguments.corner)
    liberty = Path(arguments.library) / "lib" / corner.name / f"ubet_{corner.name}.lib"
    folder = Path(arguments.build) / "mapping" / corner.name
    result = mapping.check(liberty, mapping.BUS, mapping.BUS_TOP, mapping.BUS_DRIVERS, folder)
    print(f"{'cell':16} {'count':>5}")
    for cell, count in result.cells.items():
        print(f"{cell:16} {count:5d}")
    for warning in result.warnings:
        print(f"ubet: yosys warning: {warning}")
    if not result.passed:
        print("ubet: mapping check failed: " + "; ".join(result.messages))
        return 1
    print("ubet: mapping check passed")
    return 0


def run_view_check(arguments):
    """The Verilog models or the OpenSTA view of the written library, judged with Icarus or OpenSTA."""
    from ubet.checks import sta_view, verilog, verilog_playback

    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    written = library.Build(kit, corner, settings, arguments.library, arguments.workers)
    summary = library.read_json(written.results / "summary.json")
    path = library_build.liberty_path(written)
    if arguments.kind == "verilog":
        absent = {miss["cell"] for miss in summary["verilog_misses"]}
        names = [name for name in summary["written"] if name not in absent]
        models, points = library_build.verilog_folder(written), library_build.verilog_points(written, names)
        text = verilog.run(models, path, names, points)
        print()
        played = verilog_playback.run(models, path, names, points, Path(arguments.build) / "verilog" / corner.name)
        return max(text, played)
    names = [name for name in summary["written"] if name in summary["tristate"]]
    folder = Path(arguments.build) / "sta_view" / corner.name
    return sta_view.run(path, library_build.sta_view_path(written), names,
                        library_build.sta_view_points(written, names), folder)


def run_bus_check(arguments):
    """Each bus SDF read back by OpenSTA beside its own delay calculation, or the bus of its testbench played back in
    Icarus."""
    from ubet.checks import icarus
    from ubet.checks import sdf as sdf_check

    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    written = library.Build(kit, corner, settings, arguments.library, 1)
    folder = Path(arguments.build) / arguments.kind / corner.name
    if arguments.kind == "sdf":
        status = 0
        for bus in library_build.BUSES:
            print(f"ubet: SDF of {bus.top}")
            status = max(status, sdf_check.run(library_build.sta_view_path(written),
                                               library_build.bus_netlist_path(written, bus), bus.top, bus.environment,
                                               library_build.bus_sdf_path(written, bus), folder / bus.top))
        return status
    bus = library_build.BUS
    return icarus.run(library_build.liberty_path(written), library_build.verilog_folder(written),
                      library_build.bus_netlist_path(written, bus), bus.top, library_build.bus_sdf_path(written, bus),
                      folder)


def run_path_check(arguments):
    """Every timed path of each of the project's buses: OpenSTA on the OpenSTA view against ngspice runs of the whole
    bus, under the one set-up that the check gates on every bus."""
    import json

    from ubet.checks import paths

    kit = kit_module.Kit()
    corner, settings = timing_corner(arguments.corner)
    build = library.Build(kit, corner, settings, arguments.build, arguments.workers)
    written = library.Build(kit, corner, settings, arguments.library, arguments.workers)
    limits = settings["paths"]
    folder = Path(arguments.build) / "paths" / corner.name
    summary = library.read_json(written.results / "summary.json")
    records = []
    for bus in library_build.BUSES:
        print(f"ubet: timed paths of {bus.top}")
        try:
            record = paths.measure(build, summary, library_build.liberty_path(written),
                                   library_build.sta_view_path(written), library_build.bus_netlist_path(written, bus),
                                   bus.top, bus.environment, folder / bus.top, limits)
        except (ValueError, ngspice.RunError) as error:
            print(f"ubet: path check failed: {bus.top}: {error}")
            return 1
        verdict = paths.judged(record, limits["bound_pct"], limits["second_bound_pct"])
        for line in paths.lines(record, verdict, limits["bound_pct"], limits["second_bound_pct"],
                                record["receiver_pin"]):
            print(line)
        records.append(paths.saved(record, verdict))
    saved = paths.combined(records) | {"run": run_name([corner])}
    (folder / "paths.json").write_text(json.dumps(saved, indent=1, default=str) + "\n")
    print(f"ubet: wrote {folder / 'paths.json'}")
    if not saved["passed"]:
        print("ubet: path check failed: " + "; ".join(f"{record['design']} misses" for record in records
                                                       if not record["passed"]))
        return 1
    print(f"ubet: path check passed on {', '.join(record['design'] for record in records)} ({paths.CHECKED.name})")
    return 0


def run_disable_check(arguments, kit, corner, build):
    """Our disable checks on the written library, with fresh direct runs at the unseen points."""
    from ubet.timing import arcs

    written = library.Build(kit, corner, build.config, arguments.library, arguments.workers)
    summary = library.read_json(written.results / "summary.json")
    names = [name for name in summary["written"] if name in summary["tristate"]]
    convention = library.summary_convention(summary)
    step = arcs.Step(**summary["step"])
    build.write_inputs(names)
    direct, _ = library.disable_direct(build, names, step, convention)
    path = written.folder / "lib" / corner.name / f"ubet_{corner.name}.lib"
    checked = library_build.disable_checks_of(build, names, direct, path)

    unseen, kit_median = checked["unseen"], checked["kit_median"]
    print(f"{'cell':16} {'worst unseen point':>22} {'allowed':>9}  kit median")
    for cell in names:
        worst = unseen["per_cell"][cell]
        print(f"{cell:16} {worst['error_ps']:+10.2f} ps {worst['error_pct']:+7.1f}% {worst['allowed_ps']:7.2f} ps "
              f"{kit_median['per_cell'][cell]:9.1f}%")
    print(f"ubet: kit median over the library {kit_median['overall_pct']:.1f}% "
          f"(bound {kit_median['bound_pct']:g}%)")
    for row in unseen["misses"]:
        print(f"ubet: miss {row['cell']} {row['edge']} {row['figure']} at {row['slew_ns']:g} ns, "
              f"{row['load_pf']:g} pF: {row['table_ps']:.2f} ps written, {row['direct_ps']:.2f} ps direct")
    if not (unseen["passed"] and kit_median["passed"]):
        print("ubet: disable check failed")
        return 1
    print("ubet: disable check passed")
    return 0


def run_name(corners):
    """Names the run on the page: date, corners, sources and simulator."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corners = ", ".join(corner.name for corner in corners)
    return (f"run of {stamp}, corners {corners}, sources at {source_version()}, "
            f"{ngspice.version()}, kit {kit_module.KIT} from $PDK_ROOT")


def source_version():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {commit}"


def write_pdf(folder, tables, sweeps, corners, run):
    """The page's tables and one plot per method and corner, in one PDF."""
    from matplotlib.backends.backend_pdf import PdfPages

    from ubet.views import plots

    path = folder / "device_page.pdf"
    figures = folder / "plots"
    with PdfPages(path, metadata={"CreationDate": None, "ModDate": None}) as pdf:
        plots.text_page(pdf, "Ubet device page", [run])
        for corner in corners:
            for kind in ("nmos", "pmos"):
                table = dict(tables[corner.name])
                table["cells"] = {cell: {key: entry for key, entry in entries.items() if entry["kind"] == kind}
                                  for cell, entries in table["cells"].items()}
                plots.text_page(pdf, f"corner {corner.name}, {kind}", device_table.render(table).splitlines())
            curves = []
            for geometry in measure.PCM_GEOMETRIES:
                if not geometry.name.endswith("10x013"):
                    continue
                entry = tables[corner.name]["process_control"]["devices"][geometry.device.key]
                methods = {m.key for m in vth.METHODS}
                values = {k: abs(v) for k, v in entry["threshold_v"].items() if k in methods}
                curves.append(plots.PlotCurve(f"{geometry.name}, {entry['label']}", geometry.kind,
                                              geometry.width, geometry.length,
                                              sweeps[corner.name][geometry.name], values))
            plots.draw(corner.name, corner.temperature, curves, figures, pdf)
    return path


def signoff_bench(arguments):
    """Bench under signoff: models from $SIGNOFF_HEADER, the cell from $SIGNOFF_NETLIST."""
    environment = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD", "SIGNOFF_PROCESS"):
        if not os.environ.get(name):
            raise kit_module.KitError(f"{name} is not set: the bench runs under signoff")
        environment[name] = os.environ[name]
    corner = kit_module.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                               float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), ())
    netlist = Path(environment["SIGNOFF_NETLIST"])
    circuits = kit_module.read_subcircuits(netlist.read_text(), str(netlist))
    if arguments.cell not in circuits:
        raise kit_module.KitError(f"{netlist} holds no subcircuit {arguments.cell}")
    spiceinit = kit_module.Kit().spiceinit_path
    folder = Path(environment["SIGNOFF_DIR"]) / "run"
    header = environment["SIGNOFF_HEADER"]
    factor, recomputed = acm.recomputed()

    if arguments.kind == "cell":
        devices = kit_module.devices_of(circuits[arguments.cell])
        results = measure.measure_cell(folder, arguments.cell, devices, corner, header, netlist, spiceinit)
        errors = []
        for key, entry in results.items():
            for method, value in entry["threshold_v"].items():
                if method == "gmid" and not recomputed:
                    continue
                print(f"vt_{method}_{key} = {value:.6f}")
            errors += [f"{key} {method}: {text}" for method, text in entry["errors"].items()]
        for text in errors:
            print(f"ubet: extraction error: {text}", file=sys.stderr)
        print(f"extraction_errors = {len(errors)}")
        return 0

    results = measure.measure_pcm(folder, corner, header, netlist, spiceinit)
    for name, value in results["figures"].items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
