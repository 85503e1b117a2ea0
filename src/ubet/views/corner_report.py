"""The section of the timing report that sets the corners side by side, from each corner's records."""

from ubet.views import path_report, signoff_figures
from ubet.views.timing_report import ReportError, need, number, table


def corner_row(name, summary, figures, paths, enables):
    """One corner's figures: signoff's kit median and worst arcs per class, our disable kit median and the worst
    timed paths, each with the run that made it."""
    where = f"corner {name}"
    if need(summary, "corner", where) != name:
        raise ReportError(f"{where}: the summary is of corner {summary['corner']}")
    medians = [median for median in figures.medians.get(name, ()) if median.kind == "plain"]
    if len(medians) != 1:
        raise ReportError(f"{where}: signoff's {figures.name} gives {len(medians)} plain kit medians")
    items = [item for item in figures.items if item.corner == name]
    tristate = [cell for cell in need(summary, "written", where) if cell in need(summary, "tristate", where)]
    disable = need(need(summary, "disable", where), "kit_median", f"{where} disable")
    return {"name": name, "run": need(summary, "run", where), "written": len(summary["written"]),
            "median": medians[0], "signoff": figures, "classes": signoff_figures.classes(items, tristate, enables),
            "disable": disable, "paths": paths,
            "buses": [(bus["design"], *path_report.worst_ends(bus["view"], bus["bus"])) for bus in paths["buses"]]}


def left_out_row(name, summary):
    """A corner that its library build left out of the release, with the reason."""
    where = f"corner {name}"
    return {"name": name, "run": need(summary, "run", where), "left_out": need(summary, "corner_left_out", where)}


def render(rows):
    lines = ["## Corners", "",
             "Each corner has its own library build, our checks on what it wrote, and signoff's judgement of it; "
             "ss and ff keep the disable convention chosen at tt. The kit median is signoff's, of our delay and slew "
             "tables against the kit's tables of the same corner (plain netlist); the disable kit median is our "
             "check's, of the written disable delays against the kit's; the timed paths are OpenSTA on the OpenSTA "
             "view against ngspice under the check's set-up, the worst of each bus to the bus and through the "
             "receiver.", ""]
    kept = [row for row in rows if "left_out" not in row]
    lines += table(("corner", "cells", "library run", "signoff", "kit median", "disable kit median", "worst paths"),
                   [(row["name"], row["written"], row["run"], f"`{row['signoff'].name}` {row['signoff'].verdict}",
                     f"{number(row['median'].value_pct, 'median'):.2f}% (at most {row['median'].bound_pct:g}%)",
                     f"{number(row['disable']['overall_pct'], 'disable'):.1f}% (at most "
                     f"{number(row['disable']['bound_pct'], 'disable'):g}%)",
                     "; ".join(f"`{design}` {to_bus['error_pct']:+.2f}% to bus, {through['error_pct']:+.2f}% through "
                               f"receiver" for design, to_bus, through in row["buses"])) for row in kept])
    lines += [""] + [f"Corner {row['name']} is left out of the release, and signoff/pending lists it: {row['left_out']} "
                     f"(the {row['run']})." for row in rows if "left_out" in row]
    lines += ["", "The timed paths of each corner come from `ubet check paths` at that corner: " +
              "; ".join(f"{row['name']}: the {row['paths']['run']}" for row in kept) + ".", "",
              "### Worst arcs error per class", "",
              "The arcs check of signoff, per corner and arc class, as in the sign-off figures above.", ""]
    class_rows = []
    for row in kept:
        for found in row["classes"]:
            item = found.item
            class_rows.append((row["name"], f"{found.kind} {found.type}", found.count, found.failed,
                               f"{item.cell} {item.arc} {item.edge}{signoff_figures.placed(item.place)}",
                               signoff_figures.signed(item.error_ps), signoff_figures.signed(item.error_pct)))
    lines += table(("corner", "class", "items", "failed", "worst cell, arc, edge", "error ps", "error %"), class_rows)
    return "\n".join(lines) + "\n"
