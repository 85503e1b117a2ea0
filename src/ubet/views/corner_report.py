"""The section of the timing report that sets the corners side by side, from each corner's records."""

import datetime
import hashlib
import json
from pathlib import Path

from ubet.views import path_report, signoff_figures
from ubet.views.timing_report import ReportError, need, number, table


def signoff_run(path, corner, library=None):
    """Signoff's run on the configuration that judged a corner, named from its report.json: the version, the
    configuration, the report's time and the Liberty of the corner among its inputs. With library, that file must
    be the one that signoff judged."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    inputs = need(report, "inputs", path)
    if not isinstance(inputs, dict):
        raise ReportError(f"{path} inputs: not a mapping")
    name = f"ubet_{corner}.lib"
    judged = [key for key in inputs if key == name or key.endswith(f"/{name}")]
    if len(judged) != 1:
        raise ReportError(f"{path}: signoff's run judged {len(judged)} files {name}, not one")
    digest = inputs[judged[0]]
    if not isinstance(digest, str) or len(digest) != 64:
        raise ReportError(f"{path} inputs {judged[0]}: {digest!r} is not a sha256")

    if library is not None:
        library = Path(library)
        if not library.is_file():
            raise ReportError(f"{library}: missing")
        if hashlib.sha256(library.read_bytes()).hexdigest() != digest:
            raise ReportError(f"{path}: signoff judged another {name} than {library}")

    # signoff empties its folder before a run, so the report's time is the run's
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"signoff {need(report, 'version', path)} on `{need(report, 'name', path)}`, report of {stamp}, "
            f"`{judged[0]}` sha256 {digest[:12]}")


def convention_of(name, summary):
    """The disable convention that a corner's library build used, and the run of `ubet convention` that chose it."""
    where = f"corner {name} disable"
    disable = need(summary, "disable", f"corner {name}")
    chosen_over = need(disable, "chosen_over", where)
    if not isinstance(chosen_over, list) or name not in chosen_over:
        raise ReportError(f"{where}: chosen over {chosen_over!r}, not over {name}")
    return {"name": need(need(disable, "convention", where), "name", f"{where} convention"),
            "run": text(need(disable, "convention_run", where), f"{where} convention_run"),
            "corners": chosen_over}


def text(value, where):
    if not isinstance(value, str) or not value:
        raise ReportError(f"{where}: {value!r} is not a text")
    return value


def corner_row(name, summary, figures, paths, enables, signoff=None):
    """One corner's figures, each with the run that made it: signoff's kit median and worst arcs per class, our
    disable kit median beside the study's figure of the chosen convention, and the worst timed paths. signoff names
    signoff's run (signoff_run); without it the row names the run by signoff's version and configuration alone."""
    where = f"corner {name}"
    if need(summary, "corner", where) != name:
        raise ReportError(f"{where}: the summary is of corner {summary['corner']}")
    medians = [median for median in figures.medians.get(name, ()) if median.kind == "plain"]
    if len(medians) != 1:
        raise ReportError(f"{where}: signoff's {figures.name} gives {len(medians)} plain kit medians")
    items = [item for item in figures.items if item.corner == name]
    tristate = [cell for cell in need(summary, "written", where) if cell in need(summary, "tristate", where)]
    disable = need(summary, "disable", where)
    kit = need(disable, "kit_median", f"{where} disable")
    for key in ("overall_pct", "bound_pct"):
        number(need(kit, key, f"{where} disable kit_median"), f"{where} disable kit_median {key}")
    study = number(need(disable, "study_pct", f"{where} disable"), f"{where} disable study_pct")
    if signoff is None:
        signoff = f"signoff {figures.version} on `{figures.name}`; its report names no time"
    return {"name": name, "run": text(need(summary, "run", where), f"{where} run"), "written": len(summary["written"]),
            "convention": convention_of(name, summary),
            "study_run": text(need(disable, "study_run", f"{where} disable"), f"{where} disable study_run"),
            "study_pct": study, "median": medians[0], "signoff": figures,
            "signoff_run": text(signoff, f"{where} signoff run"),
            "classes": signoff_figures.classes(items, tristate, enables), "disable": kit,
            "paths_run": text(need(paths, "run", f"{where} paths"), f"{where} paths run"),
            "buses": [(bus["design"], *path_report.worst_ends(bus["view"], bus["bus"])) for bus in paths["buses"]]}


def left_out_row(name, summary):
    """A corner that its library build left out of the release, with the reason."""
    where = f"corner {name}"
    return {"name": name, "run": text(need(summary, "run", where), f"{where} run"),
            "left_out": need(summary, "corner_left_out", where), "convention": convention_of(name, summary)}


def agreed_convention(rows, record):
    """The one convention of every row, which the convention record must also give when it is passed."""
    if not rows:
        raise ReportError("corners: no corner was built")
    first = rows[0]["convention"]
    for row in rows[1:]:
        if row["convention"] != first:
            raise ReportError(f"corners: corner {row['name']} was built with {row['convention']['name']} of the "
                              f"{row['convention']['run']}, corner {rows[0]['name']} with {first['name']} of the "
                              f"{first['run']}")
    if record is not None:
        given = {"name": need(record, "chosen", "convention record"), "run": need(record, "run", "convention record"),
                 "corners": need(record, "corners", "convention record")}
        if given != first:
            raise ReportError(f"corners: the convention record chose {given['name']} over {given['corners']} in the "
                              f"{given['run']}; the libraries were built with {first['name']} over "
                              f"{first['corners']} of the {first['run']}")
    return first


class Notes:
    """Numbered notes that name the run of each figure, one per source and run."""

    def __init__(self):
        self.rows = []

    def mark(self, source, run):
        if (source, run) not in self.rows:
            self.rows.append((source, run))
        return f"[{self.rows.index((source, run)) + 1}]"

    def lines(self):
        return table(("note", "source", "run"),
                     [(f"[{index}]", source, run) for index, (source, run) in enumerate(self.rows, 1)])


def render(rows, convention=None):
    """The corner section; convention is the record of `ubet convention`, which must agree with every corner's
    build when it is given."""
    chosen = agreed_convention(rows, convention)
    corners = chosen["corners"]
    over = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + f" and {corners[-1]}"
    lines = ["## Corners", "",
             f"One disable convention, `{chosen['name']}`, is used at every corner. `ubet study` runs the convention "
             f"study at each corner and `ubet convention` chose it over {over} (the {chosen['run']}). Each corner "
             "has its own library build, our checks on what it wrote, and signoff's judgement of it. The kit median "
             "is signoff's, of our delay and slew tables against the kit's tables of the same corner (plain "
             "netlist). The disable kit median is our check's, of the written disable delays against the kit's; "
             "beside it stands the study's figure of the chosen convention at that corner, which covers the same "
             "kit entries on the study's own runs. The timed paths are OpenSTA on the OpenSTA view against ngspice "
             "under the check's set-up, the worst of each bus to the bus and through the receiver. Each bracketed "
             "number names the run of the figure before it; the runs are listed under the table.", ""]
    notes = Notes()
    kept = []
    for row in rows:
        if "left_out" in row:
            continue
        library = notes.mark(f"`ubet library --corner {row['name']}`", row["run"])
        signoff = notes.mark(f"signoff on `{row['signoff'].name}`", row["signoff_run"])
        study = notes.mark(f"`ubet study --corner {row['name']}`", row["study_run"])
        paths = notes.mark(f"`ubet check paths --corner {row['name']}`", row["paths_run"])
        kept.append((row["name"], f"{row['written']} {library}", f"`{row['signoff'].name}` {row['signoff'].verdict} "
                     f"{signoff}",
                     f"{number(row['median'].value_pct, 'median'):.2f}% (at most {row['median'].bound_pct:g}%) "
                     f"{signoff}",
                     f"{row['disable']['overall_pct']:.1f}% {library}, study {row['study_pct']:.1f}% {study} "
                     f"(at most {row['disable']['bound_pct']:g}%)",
                     "; ".join(f"`{design}` {to_bus['error_pct']:+.2f}% to bus, {through['error_pct']:+.2f}% through "
                               f"receiver" for design, to_bus, through in row["buses"]) + f" {paths}"))
    if kept:
        lines += table(("corner", "cells", "signoff", "kit median", "disable kit median", "worst paths"), kept)
        lines += ["", "Runs:", ""] + notes.lines() + [""]
    lines += [f"Corner {row['name']} is left out of the release, and signoff/pending lists it: {row['left_out']} "
              f"(the {row['run']}).\n" for row in rows if "left_out" in row]
    lines += ["### Worst arcs error per class", "",
              "The arcs check of signoff, per corner and arc class, as in the sign-off figures above.", ""]
    class_rows = []
    for row in rows:
        if "left_out" in row:
            continue
        for found in row["classes"]:
            item = found.item
            class_rows.append((row["name"], f"{found.kind} {found.type}", found.count, found.failed,
                               f"{item.cell} {item.arc} {item.edge}{signoff_figures.placed(item.place)}",
                               signoff_figures.signed(item.error_ps), signoff_figures.signed(item.error_pct)))
    lines += table(("corner", "class", "items", "failed", "worst cell, arc, edge", "error ps", "error %"), class_rows)
    return "\n".join(lines) + "\n"
