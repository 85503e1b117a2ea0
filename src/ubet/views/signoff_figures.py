"""Sign-off figures from signoff's report.json: the verdict, the kit median and the worst arcs error per class."""

import dataclasses
import json
import math
import re
from pathlib import Path

TIMED = ("delay", "slew")
OTHER = ("capacitance", "leakage", "energy", "run")
TYPES = ("combinational", "three_state_enable", "logic")
EDGES = ("rise", "fall")
STATUSES = ("pass", "fail", "error")
VERDICTS = {
    "PASS": "every check passed or had nothing to judge",
    "OPEN": "everything that failed stands on the pending list",
    "PARTIAL": "some checks were left out of the run",
    "FAIL": "at least one check failed",
}
MEDIAN_KINDS = ("plain", "extracted", "constraints")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
PIN = r"[A-Za-z_][\w\[\]]*"
ARC = re.compile(rf"(?P<related>{PIN})-(?P<pin>{PIN})(?:@(?P<when>[^/@~]+))?(?:~(?P<sense>[a-z]*))?")
PLACE = re.compile(r"between|bend\d+")
CAPACITANCE = re.compile(rf"(?P<key>\w+) is (?P<stated>{NUMBER}) fF; charge over swing in ngspice is "
                         rf"(?P<low>{NUMBER})(?: to (?P<high>{NUMBER}))? fF")
MEDIAN_FIGURE = re.compile(r"kit_median_error_(?P<corner>.+)_(?P<kind>plain|extracted|constraints)_pct")
MEDIAN_TEXT = re.compile(rf"(?P<value>{NUMBER}) % \(at most (?P<bound>{NUMBER})\), the median of (?P<entries>\d+) "
                         rf"entries; (?P<cell>\S+) is furthest, at (?P<furthest>{NUMBER})%")


class FiguresError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Item:
    """One item of the arcs check. arc is the related-pin arc label for delay and slew, else the pin or state."""

    name: str
    cell: str
    corner: str
    kind: str
    arc: str
    edge: str | None
    place: str | None
    status: str
    pending: str | None
    text: str
    related: str | None = None
    table_ps: float | None = None
    ngspice_ps: tuple = ()
    error_ps: float | None = None
    error_pct: float | None = None
    ratio: float | None = None


@dataclasses.dataclass(frozen=True)
class Median:
    corner: str
    kind: str
    status: str
    value_pct: float | None
    bound_pct: float | None
    entries: int | None
    furthest_cell: str | None
    furthest_pct: float | None
    text: str


@dataclasses.dataclass(frozen=True)
class Figures:
    name: str
    version: str
    verdict: str
    release: bool
    not_run: tuple
    medians: dict
    arcs_status: str
    arcs_notes: tuple
    reference_status: str
    reference_notes: tuple
    items: tuple


@dataclasses.dataclass(frozen=True)
class Worst:
    kind: str
    type: str
    count: int
    failed: int
    item: Item


# reading

def read(path):
    """The verdict, kit medians and arcs items of one report.json; anything missing or unparsed fails."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path}: not JSON: {error}") from None
    where = str(path)
    need_type(report, dict, where)
    verdict = need_type(need(report, "verdict", where), str, f"{where} verdict")
    if verdict not in VERDICTS:
        raise FiguresError(f"{where}: unknown verdict {verdict!r}")
    checks = need_type(need(report, "checks", where), dict, f"{where} checks")
    arcs = need_type(need(checks, "arcs", f"{where} checks"), dict, f"{where} checks arcs")
    reference = need_type(need(checks, "reference", f"{where} checks"), dict, f"{where} checks reference")

    entries = need_type(need(arcs, "items", f"{where} checks arcs"), list, f"{where} checks arcs items")
    items = tuple(parse_item(entry, f"{where} checks arcs") for entry in entries)
    names = [item.name for item in items]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise FiguresError(f"{where} checks arcs: item {twice[0]} appears more than once")

    return Figures(name=need_type(need(report, "name", where), str, f"{where} name"),
                   version=str(need(report, "version", where)),
                   verdict=verdict,
                   release=need_type(need(report, "release", where), bool, f"{where} release"),
                   not_run=tuple(need_type(need(report, "not_run", where), list, f"{where} not_run")),
                   medians=medians(reference, f"{where} checks reference"),
                   arcs_status=status_of(arcs, f"{where} checks arcs"),
                   arcs_notes=notes_of(arcs, f"{where} checks arcs"),
                   reference_status=status_of(reference, f"{where} checks reference"),
                   reference_notes=notes_of(reference, f"{where} checks reference"),
                   items=items)


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise FiguresError(f"{where}: no {key}")
    return mapping[key]


def need_type(value, kind, where):
    if not isinstance(value, kind) or (kind is not bool and isinstance(value, bool)):
        raise FiguresError(f"{where}: {value!r} is not a {kind.__name__}")
    return value


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{where}: {value!r} is not a number")
    return float(value)


def status_of(check, where):
    return need_type(need(check, "status", where), str, f"{where} status")


def notes_of(check, where):
    notes = need_type(check.get("notes", []), list, f"{where} notes")
    return tuple(need_type(note, str, f"{where} notes") for note in notes)


def parse_item(entry, where):
    entry = need_type(entry, dict, f"{where} item")
    name = need_type(need(entry, "name", f"{where} item"), str, f"{where} item name")
    here = f"{where} item {name}"
    status = need_type(need(entry, "status", here), str, f"{here} status")
    if status not in STATUSES:
        raise FiguresError(f"{here}: unknown status {status!r}")
    text = need_type(need(entry, "text", here), str, f"{here} text")
    pending = entry.get("pending")
    if pending is not None:
        need_type(pending, str, f"{here} pending")
    parts = name.split("/")
    if len(parts) < 3 or not all(parts[:3]):
        raise FiguresError(f"{here}: not a name of the form cell/corner/kind/...")
    cell, corner, kind = parts[:3]
    common = dict(name=name, cell=cell, corner=corner, kind=kind, status=status, pending=pending, text=text)

    if kind in TIMED:
        return timed_item(entry, parts[3:], common, here)
    if kind == "run" and len(parts) == 3:
        return Item(arc="", edge=None, place=None, **common)
    if kind in OTHER and len(parts) == 4 and parts[3]:
        ratio = capacitance_ratio(text, here) if kind == "capacitance" else None
        return Item(arc=parts[3], edge=None, place=None, ratio=ratio, **common)
    raise FiguresError(f"{here}: not an item name that is understood here (kind {kind!r}, {len(parts)} parts)")


def timed_item(entry, rest, common, here):
    if len(rest) not in (2, 3) or not (found := ARC.fullmatch(rest[0])) or rest[1] not in EDGES:
        raise FiguresError(f"{here}: not an arc of the form RELATED-PIN[@WHEN][~SENSE]/EDGE[/PLACE]")
    if len(rest) == 3 and not PLACE.fullmatch(rest[2]):
        raise FiguresError(f"{here}: unknown place {rest[2]!r}")
    table_ps = number(need(entry, "table_ps", here), f"{here} table_ps")
    values = need_type(need(entry, "ngspice_ps", here), list, f"{here} ngspice_ps")
    ngspice_ps = tuple(number(value, f"{here} ngspice_ps") for value in values)
    if not ngspice_ps and common["status"] == "pass":
        raise FiguresError(f"{here}: passed with no ngspice value")
    error_ps = error_pct = None
    if ngspice_ps:
        worst = max(ngspice_ps, key=lambda value: (abs(table_ps - value), -abs(value)))
        if worst == 0:
            raise FiguresError(f"{here}: ngspice value of 0 ps")
        error_ps = table_ps - worst
        error_pct = 100.0 * error_ps / abs(worst)
    return Item(arc=rest[0], edge=rest[1], place=rest[2] if len(rest) == 3 else "grid", related=found["related"],
                table_ps=table_ps, ngspice_ps=ngspice_ps, error_ps=error_ps, error_pct=error_pct, **common)


def capacitance_ratio(text, here):
    """How far Liberty's figure lies outside the ngspice span, as a factor of at least 1."""
    if not (found := CAPACITANCE.fullmatch(text)):
        raise FiguresError(f"{here}: capacitance text not understood: {text!r}")
    stated, low = float(found["stated"]), float(found["low"])
    high = float(found["high"]) if found["high"] else low
    if min(stated, low, high) <= 0 or low > high:
        raise FiguresError(f"{here}: capacitance figures are not a positive value and span: {text!r}")
    return max(stated / high, low / stated, 1.0)


def medians(reference, where):
    """{corner: [Median]} from the check's figures, each matched with its item where it has one."""
    figures = need_type(reference.get("figures", {}), dict, f"{where} figures")
    items = need_type(reference.get("items", []), list, f"{where} items")
    texts = {}
    for entry in items:
        entry = need_type(entry, dict, f"{where} item")
        name = need_type(need(entry, "name", f"{where} item"), str, f"{where} item name")
        here = f"{where} item {name}"
        parts = name.split("/")
        if len(parts) != 2 or not parts[0] or parts[1] not in ("plain", "extracted", "range"):
            raise FiguresError(f"{here}: not an item name that is understood here")
        status = need_type(need(entry, "status", here), str, f"{here} status")
        if status not in STATUSES:
            raise FiguresError(f"{here}: unknown status {status!r}")
        texts[tuple(parts)] = (status, need_type(need(entry, "text", here), str, f"{here} text"))

    found = {}
    for key, figure in figures.items():
        if not (match := MEDIAN_FIGURE.fullmatch(key)):
            raise FiguresError(f"{where} figures: {key} is not a figure that is understood here")
        corner, kind = match["corner"], match["kind"]
        value = number(need(need_type(figure, dict, f"{where} figures {key}"), "value", f"{where} figures {key}"),
                       f"{where} figures {key}")
        if kind == "constraints":
            median = Median(corner, kind, "not judged", value, None, None, None, None, "")
        else:
            median = median_item(corner, kind, value, texts.pop((corner, kind), None), f"{where} item {corner}/{kind}")
        found.setdefault(corner, []).append(median)

    for (corner, kind), (status, text) in texts.items():
        if kind == "range" and status == "pass":
            continue
        if kind == "range":
            found.setdefault(corner, []).append(Median(corner, kind, status, None, None, None, None, None, text))
        elif status == "error":
            found.setdefault(corner, []).append(Median(corner, kind, status, None, None, None, None, None, text))
        else:
            raise FiguresError(f"{where} item {corner}/{kind}: no figure kit_median_error_{corner}_{kind}_pct")
    for corner in found:
        found[corner].sort(key=lambda median: (MEDIAN_KINDS + ("range",)).index(median.kind))
    return dict(sorted(found.items()))


def median_item(corner, kind, value, entry, here):
    if entry is None:
        raise FiguresError(f"{here}: missing beside its figure")
    status, text = entry
    if not (found := MEDIAN_TEXT.fullmatch(text)):
        raise FiguresError(f"{here}: text not understood: {text!r}")
    if found["value"] != f"{value:.5g}":
        raise FiguresError(f"{here}: the text gives {found['value']} % and the figure {value!r}")
    return Median(corner, kind, status, value, float(found["bound"]), int(found["entries"]), found["cell"],
                  float(found["furthest"]), text)


# classes

def classes(items, tristate_cells, enable_pins):
    """[Worst] for each (kind, arc type) present: largest absolute % error, then largest absolute ps.

    An item with no ngspice value ranks above every measured one. enable_pins are the related pins of
    three_state_enable arcs of the tri-state cells.
    """
    tristate, enables = set(tristate_cells), set(enable_pins)
    timed = [item for item in items if item.kind in TIMED]

    # every tri-state cell must show both arc types
    for cell in sorted({item.cell for item in timed if item.cell in tristate}):
        related = {item.related for item in timed if item.cell == cell}
        if not related & enables:
            raise FiguresError(f"{cell}: no arc from an enable pin ({', '.join(sorted(enables)) or 'none given'})")
        if not related - enables:
            raise FiguresError(f"{cell}: no data arc, only arcs from {', '.join(sorted(related))}")

    groups = {}
    for item in timed:
        if item.cell not in tristate:
            arc_type = "logic"
        elif item.related in enables:
            arc_type = "three_state_enable"
        else:
            arc_type = "combinational"
        groups.setdefault((item.kind, arc_type), []).append(item)

    found = []
    for kind in TIMED:
        for arc_type in TYPES:
            if members := groups.get((kind, arc_type)):
                worst = members[0]
                for item in members[1:]:
                    if rank(item) > rank(worst):
                        worst = item
                failed = sum(item.status != "pass" for item in members)
                found.append(Worst(kind, arc_type, len(members), failed, worst))
    return found


def rank(item):
    if item.error_pct is None:
        return (math.inf, math.inf)
    return (abs(item.error_pct), abs(item.error_ps))


def others(items):
    """{kind: (count, passed, failed, pending, worst capacitance item or None)} for the untimed kinds present."""
    found = {}
    for kind in OTHER:
        members = [item for item in items if item.kind == kind]
        if not members:
            continue
        worst = None
        for item in members:
            if item.ratio is not None and (worst is None or item.ratio > worst.ratio):
                worst = item
        found[kind] = (len(members), sum(item.status == "pass" for item in members),
                       sum(item.status != "pass" and item.pending is None for item in members),
                       sum(item.status != "pass" and item.pending is not None for item in members), worst)
    return found


# rendering

def render(figures, worst):
    """The Markdown section "## Sign-off figures" from read() and classes()."""
    lines = ["## Sign-off figures", ""]
    lines += verdict_lines(figures)
    lines += median_lines(figures)
    lines += class_lines(figures, worst)
    lines += other_lines(figures)
    lines += failed_lines(figures)
    return "\n".join(lines) + "\n"


def verdict_lines(figures):
    mode = " with its release bars" if figures.release else ""
    text = (f"signoff {figures.version} judged the configuration `{figures.name}`{mode} and ended "
            f"SIGNOFF {figures.verdict}: {VERDICTS[figures.verdict]}.")
    if figures.not_run:
        text += f" Not run: {', '.join(map(str, figures.not_run))}."
    return [text, ""]


def median_lines(figures):
    lines = ["### Kit median", ""]
    rows = []
    for corner, found in figures.medians.items():
        for median in found:
            if median.kind == "range":
                continue
            rows.append((corner, median.kind, fixed(median.value_pct, "{:.2f}"), fixed(median.bound_pct, "{:g}"),
                         fixed(median.entries, "{:d}"), median.furthest_cell or "-",
                         fixed(median.furthest_pct, "{:.3g}"), median.status))
    if rows:
        lines += ["The reference check takes the median error of our delay and slew tables against the kit's tables "
                  "of the same corner, over every entry that both cover (plain: the kit's netlist without "
                  "parasitics). The furthest cell is the one whose own median error is largest. Constraint "
                  "medians are printed and not judged.", ""]
        lines += table(("corner", "netlist", "median error %", "bound %", "entries", "furthest cell",
                        "its median %", "status"), rows)
        lines.append("")
    else:
        lines += [f"signoff gave no kit median: the reference check is {figures.reference_status}.", ""]
    for corner, found in figures.medians.items():
        for median in found:
            if median.kind == "range" or median.value_pct is None:
                lines += [f"Reference item {corner}/{median.kind} is {median.status}: {median.text}", ""]
    lines += note_lines("reference", figures.reference_notes)
    return lines


def class_lines(figures, worst):
    lines = ["### Arcs against ngspice", "",
             f"The arcs check (status {figures.arcs_status}) simulates each delay and slew table again at a grid "
             "point, at a point between grid points and at any sharp bend. An arc class is the kind of table and "
             "the arc's type: combinational for a data arc of a tri-state cell, three_state_enable for an arc "
             "from its enable pin, and logic for any arc of another cell. The error is the table minus the ngspice "
             "value furthest from it, in ps and as a share of that value; the worst is the largest share, then "
             "the largest ps. An item with no ngspice value counts as the worst.", ""]
    rows = []
    for found in worst:
        item = found.item
        rows.append((f"{found.kind} {found.type}", found.count, found.failed,
                     f"{item.cell} {item.corner} {item.arc} {item.edge}{placed(item.place)}", f"{item.table_ps:.2f}",
                     span(item.ngspice_ps), signed(item.error_ps), signed(item.error_pct)))
    if rows:
        lines += table(("class", "items", "failed", "worst cell, corner, arc, edge", "table ps", "ngspice ps",
                        "error ps", "error %"), rows)
    else:
        lines.append("The arcs check holds no delay or slew item.")
    lines.append("")
    lines += note_lines("arcs", figures.arcs_notes)
    return lines


def other_lines(figures):
    found = others(figures.items)
    if not found:
        return []
    rows = []
    for kind, (count, passed, failed, pending, worst) in found.items():
        if worst is None:
            ratio = "-"
        elif worst.ratio == 1.0:
            ratio = "1.000, every figure inside its span"
        else:
            ratio = f"{worst.ratio:.3f} ({worst.cell} {worst.corner} {worst.arc})"
        rows.append((kind, count, passed, failed, pending, ratio))
    lines = ["### Other items of the arcs check", "",
             "Capacitance items print the figure that signoff judged and the span of its ngspice values, so the "
             "worst ratio is given: how far the Liberty figure lies outside that span, as a factor (1 inside it), "
             "read from the printed 4-digit figures. Leakage and energy items print only some of the forms that "
             "signoff compares, so they are counted and not ranked. A run item is a cell that signoff could not "
             "compare.", ""]
    lines += table(("kind", "items", "passed", "failed", "open", "worst ratio"), rows)
    return lines + [""]


def failed_lines(figures):
    missed = [item for item in figures.items if item.status != "pass"]
    if not missed:
        return []
    lines = ["### Items that did not pass", ""]
    lines += table(("item", "status", "signoff's text"),
                   [(item.name, item.status + (f", open: {item.pending}" if item.pending else ""), item.text)
                    for item in missed])
    return lines + [""]


def note_lines(check, notes):
    if not notes:
        return []
    return [f"signoff's notes on the {check} check:", ""] + [f"- {note}" for note in notes] + [""]


def placed(place):
    return "" if place == "grid" else ", between points" if place == "between" else f", {place}"


def span(values):
    if not values:
        return "none"
    low, high = min(values), max(values)
    return f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"


def signed(value):
    return "-" if value is None else f"{value:+.2f}"


def fixed(value, form):
    return "-" if value is None else form.format(value)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines
