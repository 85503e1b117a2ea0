"""Our SDF check: OpenSTA reads our SDF back, beside its own delay calculation on the OpenSTA view."""

import re
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from ubet import environment as environment_module
from ubet import netlist as netlist_module
from ubet.checks import opensta, sdf_file
from ubet.checks.sdf_file import SdfFileError
from ubet.environment import EnvironmentError
from ubet.netlist import NetlistError
from ubet.timing import liberty_tables
from ubet.timing.liberty_tables import LibertyTablesError

SCRIPT = Path("sta/sdf.tcl")
DIGITS = 6

# OpenSTA's own delay must give the written value within this bound, either side; the bound itself passes.
NS_TO_FS = Decimal(10) ** 6
NS_TO_PS = Decimal(10) ** 3
SECOND_BOUND_PS = Decimal("0.5")
SECOND_BOUND_NS = SECOND_BOUND_PS / NS_TO_PS

# SDF positions of a combinational and a tri-state IOPATH; 01 and 10 repeat Z1 and Z0 and are not reported by OpenSTA
COMBINATIONAL = ("rise", "fall")
TRI_STATE = ("01", "10", "0Z", "Z1", "1Z", "Z0")
REPEATS = {"01": "Z1", "10": "Z0"}

# OpenSTA's arc role -> its output transitions -> the SDF transition
ROLES = {"combinational": {"^": "rise", "v": "fall"},
         "tristate enable": {"Z1": "Z1", "Z0": "Z0"},
         "tristate disable": {"0Z": "0Z", "1Z": "1Z"}}

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = rf"-?\d+\.\d{{{DIGITS}}}"
SECTIONS = ("own calculation", "annotation", "annotated")
SECTION = re.compile(r"ubet: (own calculation|annotation|annotated)")
EDGES_MARKER = re.compile(rf"ubet: edges ({NAME}) ({NAME}) ({NAME})")
END = "ubet: end of report"
GROUP = re.compile(rf"({NAME}) -> ({NAME}) (combinational|tristate enable|tristate disable)")
CONDITION = re.compile(r"  Condition: (.+)")
ARC = re.compile(rf"  ([\^v]) -> (\^|v|0Z|1Z|Z0|Z1) ({NUMBER}):({NUMBER})")

ANNOTATION_LINES = ("Not", "Delay type Total Annotated Annotated")
RULE = re.compile(r"-{20,}")
CELL_ARCS = re.compile(r"cell arcs\s+(\d+)\s+(\d+)\s+(\d+)")
TOTALS = re.compile(r"(\d+)\s+(\d+)\s+(\d+)")
UNANNOTATED_HEADING = "Unannotated Arcs"
UNANNOTATED = re.compile(rf"delay\s+({NAME})/({NAME}) -> ({NAME})/({NAME})(?: (\S.*))?")

WHEN_LITERAL = re.compile(rf"(!?)({NAME})")
COND_LITERAL = re.compile(rf"({NAME})\s*==\s*1'b([01])")


class CheckError(ValueError):
    pass


class Group(NamedTuple):
    """One arc group of report_edges: role, condition as {(pin, level)} or None, and its arcs as (input edge,
    output transition, min, max)."""
    role: str
    condition: frozenset
    arcs: list


class Annotation(NamedTuple):
    total: int
    annotated: int
    unannotated: int
    missing: list


class Report(NamedTuple):
    own: dict
    annotation: Annotation
    annotated: dict


class Row(NamedTuple):
    """One written value. A row of 01 or 10 names in repeats the Z1 or Z0 that it must equal, holds None for the
    OpenSTA figures, and read_back_passed says whether it equals that value in the file."""
    instance: str
    path: str
    transition: str
    written_ns: Decimal
    annotated_ns: Decimal
    own_ns: Decimal
    read_back_fs: Decimal
    second_ps: Decimal
    read_back_passed: bool
    second_passed: bool
    repeats: str = ""

    @property
    def passed(self):
        return self.read_back_passed and self.second_passed


# conditions

def when_literals(text, where):
    """OpenSTA's print of a Liberty when (A1*!S) as {(pin, level)}; any other form raises."""
    return _literals([WHEN_LITERAL.fullmatch(part.strip()) for part in text.split("*")],
                     lambda found: (found.group(2), 0 if found.group(1) else 1), text, where)


def cond_literals(text, where):
    """An SDF COND (A1 == 1'b0 && S == 1'b0) as {(pin, level)}; any other form raises."""
    return _literals([COND_LITERAL.fullmatch(part.strip()) for part in text.split("&&")],
                     lambda found: (found.group(1), int(found.group(2))), text, where)


def _literals(matches, literal, text, where):
    if not all(matches):
        raise CheckError(f"{where}: condition {text!r} is not a product of pin levels")
    found = [literal(match) for match in matches]
    pins = [pin for pin, _ in found]
    if len(set(pins)) != len(pins):
        raise CheckError(f"{where}: condition {text!r} names a pin twice")
    return frozenset(found)


def condition_text(condition):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in sorted(condition)) if condition else ""


# the report

def parse(text, where):
    """The sections of the output of sdf.tcl: OpenSTA's own arcs per (instance, pin, output), the annotation
    counts, and the arcs after read_sdf. Every line must be one that the script or OpenSTA prints there; an unknown
    line, a garbled number, a group without arcs, a section or pair given twice, and a missing end line raise."""
    if not isinstance(text, str):
        raise CheckError(f"{where}: no report text")
    sections, section, pair, group, annotation = {}, None, None, None, None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        place = f"{where} line {number}"
        line = line.rstrip()
        if ended and line:
            raise CheckError(f"{place}: {line!r} follows the end line")
        if line == END:
            _close(group, place)
            ended = True
            continue

        found = SECTION.fullmatch(line)
        if found:
            _close(group, place)
            section, pair, group = found.group(1), None, None
            if section in sections:
                raise CheckError(f"{place}: section {section} is given twice")
            sections[section] = {} if section != "annotation" else []
            continue
        if section is None:
            if line:
                raise CheckError(f"{place}: {line!r} comes before the first section")
            continue

        if section == "annotation":
            sections[section].append((place, line))
            continue
        if not line:
            continue

        found = EDGES_MARKER.fullmatch(line)
        if found:
            _close(group, place)
            pair, group = found.groups(), None
            if pair in sections[section]:
                raise CheckError(f"{place}: edges of {' '.join(pair)} are given twice")
            sections[section][pair] = []
            continue
        if pair is None:
            raise CheckError(f"{place}: {line!r} outside the edges of a pin pair")

        found = GROUP.fullmatch(line)
        if found:
            _close(group, place)
            if found.group(1) != pair[1] or found.group(2) != pair[2]:
                raise CheckError(f"{place}: group {line!r} in the edges of {pair[1]} -> {pair[2]}")
            group = Group(found.group(3), None, [])
            sections[section][pair].append(group)
            continue
        if group is None:
            raise CheckError(f"{place}: {line!r} outside an arc group")

        found = CONDITION.fullmatch(line)
        if found:
            if group.arcs or group.condition is not None:
                raise CheckError(f"{place}: a condition after the arcs or a second condition")
            group = group._replace(condition=when_literals(found.group(1), place))
            sections[section][pair][-1] = group
            continue

        found = ARC.fullmatch(line)
        if found:
            start, transition, low, high = found.groups()
            if transition not in ROLES[group.role]:
                raise CheckError(f"{place}: transition {transition} in a {group.role} group")
            group.arcs.append((start, transition, Decimal(low), Decimal(high)))
            continue
        raise CheckError(f"{place}: unparsed line {line!r}")

    _close(group, where)
    if not ended:
        raise CheckError(f"{where}: no end line; the report broke off")
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise CheckError(f"{where}: no {' or '.join(missing)} section")
    return Report(sections["own calculation"], annotation_counts(sections["annotation"], where),
                  sections["annotated"])


def _close(group, place):
    if group is not None and not group.arcs:
        raise CheckError(f"{place}: a {group.role} group without arcs")


def annotation_counts(lines, where):
    """The counts of report_annotated_delay -cell -report_unannotated and its unannotated arcs as (instance, pin,
    output, COND text)."""
    cells, totals, heading, missing = None, None, False, []
    for place, line in lines:
        text = " ".join(line.split())
        if not text or text in ANNOTATION_LINES or RULE.fullmatch(text):
            continue
        found = CELL_ARCS.fullmatch(text)
        if found and cells is None and not heading:
            cells = tuple(int(value) for value in found.groups())
            continue
        found = TOTALS.fullmatch(text)
        if found and cells is not None and totals is None and not heading:
            totals = tuple(int(value) for value in found.groups())
            continue
        if text == UNANNOTATED_HEADING and totals is not None and not heading:
            heading = True
            continue
        found = UNANNOTATED.fullmatch(text)
        if found and heading:
            source, pin, target, output, condition = found.groups()
            if source != target:
                raise CheckError(f"{place}: unannotated arc {text!r} between two instances")
            missing.append((source, pin, output, condition or ""))
            continue
        raise CheckError(f"{place}: unparsed line {line!r} in the annotation report")
    if cells is None or totals is None or not heading:
        raise CheckError(f"{where}: the annotation report lacks its cell arcs, totals or unannotated arcs")
    if cells != totals:
        raise CheckError(f"{where}: the annotation totals {totals} are not the cell arcs {cells}")
    total, annotated, unannotated = cells
    if annotated + unannotated != total or len(missing) != unannotated:
        raise CheckError(f"{where}: {annotated} annotated and {unannotated} unannotated of {total} cell arcs, "
                         f"{len(missing)} listed")
    return Annotation(total, annotated, unannotated, missing)


def figures(arcs, where):
    """(instance, pin, output, condition, transition) -> (min, max) of a section of the report."""
    found = {}
    for (instance, pin, output), groups in arcs.items():
        for group in groups:
            for _, transition, low, high in group.arcs:
                key = (instance, pin, output, group.condition, ROLES[group.role][transition])
                if key in found:
                    raise CheckError(f"{where}: two arcs give {_label(key)}")
                found[key] = (low, high)
    return found


def _label(key):
    instance, pin, output, condition, transition = key
    path = f"{instance} {pin} -> {output}"
    return f"{path} when {condition_text(condition)} {transition}" if condition else f"{path} {transition}"


# the library and the written file

def library_arcs(view_path, netlist):
    """Each instance's (pin, output) pairs in the order of the library, and the number of its cell's timing
    groups."""
    cells = sorted({instance.cell for instance in netlist.instances})
    try:
        read = liberty_tables.read_arcs(view_path, cells)
    except LibertyTablesError as error:
        raise CheckError(str(error)) from None
    pairs, count = [], 0
    for instance in netlist.instances:
        arcs = read[instance.cell]
        for pin in [arcs["output"], *(arc["related_pin"] for arc in arcs["arcs"])]:
            if pin not in instance.pins:
                raise CheckError(f"{netlist.path}: {instance.name} ({instance.cell}) does not connect pin {pin}")
        for arc in arcs["arcs"]:
            pair = (instance.name, arc["related_pin"], arcs["output"])
            if pair not in pairs:
                pairs.append(pair)
        count += len(arcs["arcs"])
    return pairs, count


def written_values(sdf, netlist):
    """[(instance, IOPATH label, key, transition, value)] of every written value, in file order; key is the figure
    key of OpenSTA's arcs. Units, design, cells and digits must be ours."""
    where = sdf.where
    try:
        cells = sdf_file.bind(sdf, netlist)
    except SdfFileError as error:
        raise CheckError(str(error)) from None
    values = []
    for cell, _ in cells:
        for path in cell.paths:
            place = f"{where} line {path.line}"
            condition = cond_literals(path.condition, place) if path.condition else None
            label = f"{path.pin} -> {path.output}" + (f" when {path.condition}" if path.condition else "")
            positions = COMBINATIONAL if len(path.values) == 2 else TRI_STATE
            for transition, value in zip(positions, path.values):
                if not re.fullmatch(NUMBER, value):
                    raise CheckError(f"{place}: {value} is not a number of {DIGITS} decimals")
                key = (cell.instance, path.pin, path.output, condition, transition)
                values.append((cell.instance, label, key, transition, Decimal(value)))
    keys = [entry[2] for entry in values]
    repeated = sorted({_label(key) for key in keys if keys.count(key) > 1})
    if repeated:
        raise CheckError(f"{where}: values written twice: {', '.join(repeated)}")
    return values


# the judgement

def judge(report, sdf, netlist, pairs, count, where):
    """Rows of every written value, and the number of annotated cell arcs.

    Every cell arc must be annotated and their number must be the library's count of the instances' timing groups;
    every written value but 01 and 10 must find its OpenSTA arc in both sections, and every OpenSTA arc its written
    value. Each row passes the read-back when OpenSTA's annotated min and max equal the written value, and the second
    computation when OpenSTA's own max lies within SECOND_BOUND_NS of it. 01 and 10 pass when they equal the written
    Z1 and Z0."""
    annotation = report.annotation
    if annotation.missing or annotation.unannotated:
        listed = ", ".join(f"{instance} {pin} -> {output}" + (f" when {condition}" if condition else "")
                           for instance, pin, output, condition in annotation.missing[:5])
        raise CheckError(f"{where}: {annotation.annotated} of {annotation.total} cell arcs annotated; "
                         f"unannotated: {listed}")
    if annotation.total != count:
        raise CheckError(f"{where}: OpenSTA counts {annotation.total} cell arcs, the instances have {count} timing "
                         f"groups in the library")
    for name, section in (("own calculation", report.own), ("annotated", report.annotated)):
        if list(section) != [tuple(pair) for pair in pairs]:
            raise CheckError(f"{where}: the {name} section reports the pin pairs {list(section)}, expected {pairs}")

    own, annotated = figures(report.own, where), figures(report.annotated, where)
    if set(own) != set(annotated):
        raise CheckError(f"{where}: the arcs after read_sdf are not those before it")
    values = written_values(sdf, netlist)
    written = {key: value for _, _, key, _, value in values}
    compared = {key for key in written if key[4] not in REPEATS}
    unwritten = sorted(_label(key) for key in set(own) - compared)
    unreported = sorted(_label(key) for key in compared - set(own))
    if unwritten or unreported:
        raise CheckError(f"{where}: OpenSTA arcs without a written value: {', '.join(unwritten[:5]) or 'none'}; "
                         f"written values without an OpenSTA arc: {', '.join(unreported[:5]) or 'none'}")

    rows = []
    for instance, label, key, transition, value in values:
        if transition in REPEATS:
            repeated = written.get(key[:4] + (REPEATS[transition],))
            rows.append(Row(instance, label, transition, value, None, None, None, None, value == repeated, True,
                            REPEATS[transition]))
            continue
        low, high = annotated[key]
        own_ns = own[key][1]
        read_back = max((high - value, low - value), key=abs)
        second = own_ns - value
        rows.append(Row(instance, label, transition, value, high, own_ns, read_back * NS_TO_FS, second * NS_TO_PS,
                        low == value and high == value, second_passed(own_ns, value)))
    return rows, annotation.annotated


def second_passed(own_ns, written_ns):
    """OpenSTA's own delay gives the written value within the bound, either side; the bound passes."""
    return abs(Decimal(own_ns) - Decimal(written_ns)) <= SECOND_BOUND_NS


def worst(rows, field):
    """The row of the largest |field| (read_back_fs or second_ps); of equal rows, the first in instance, path and
    transition order. Rows without the figure (01 and 10) are passed over."""
    found = [row for row in rows if getattr(row, field) is not None]
    if not found:
        raise CheckError(f"no row holds {field}")
    return max(sorted(found, key=_order), key=lambda row: abs(getattr(row, field)))


def _order(row):
    return row.instance, row.path, row.transition


# OpenSTA

def tcl_word(value, where):
    try:
        return opensta.word(value, where)
    except opensta.OpenStaError as error:
        raise CheckError(str(error)) from None


def write_inputs(folder, view_path, netlist_path, netlist, environment, sdf_path, pairs, script):
    """The environment's Tcl and the Tcl that sets the variables of sdf.tcl and sources it."""
    try:
        commands = environment_module.tcl(environment, netlist)
    except EnvironmentError as error:
        raise CheckError(str(error)) from None
    environment_tcl = folder / "environment.tcl"
    environment_tcl.write_text(commands)
    edges = " ".join("{" + " ".join(pair) + "}" for pair in pairs)
    tcl = folder / "sdf_check.tcl"
    tcl.write_text(f"set ubet_liberty {tcl_word(view_path, 'view')}\n"
                   f"set ubet_netlist {tcl_word(netlist_path, 'netlist')}\n"
                   f"set ubet_top {tcl_word(netlist.top, 'top')}\n"
                   f"set ubet_environment {tcl_word(environment_tcl, 'environment')}\n"
                   f"set ubet_sdf {tcl_word(sdf_path, 'SDF')}\n"
                   f"set ubet_edges [list {edges}]\n"
                   f"source {tcl_word(script, 'script')}\n")
    return tcl


def run_sta(folder, tcl):
    """OpenSTA on the script: its output, parsed; a missing tool, a warning or error, a time-out or a non-zero exit
    raise CheckError."""
    log = folder / "sdf_check.log"
    try:
        stdout, stderr, returncode = opensta.execute(tcl, folder, log)
    except opensta.OpenStaError as error:
        raise CheckError(str(error)) from None
    return read_output(stdout, stderr, returncode, str(log))


def read_output(stdout, stderr, returncode, where):
    """OpenSTA's output, parsed; a warning or error line, a non-zero exit or text on stderr raise CheckError."""
    try:
        return parse(opensta.judge(stdout, stderr, returncode, where), where)
    except opensta.OpenStaError as error:
        raise CheckError(str(error)) from None


# the check

def check(view_path, netlist_path, top, environment_path, sdf_path, folder, script=SCRIPT):
    """Rows of every written value, the number of annotated cell arcs and whether every row passed.

    OpenSTA reads the OpenSTA view, the netlist and its environment, reports its own delay of every cell arc, reads
    our SDF and reports the annotation and every arc again. A missing tool or file, a garbled SDF, an unparsed report
    line, any warning or error of OpenSTA, an unannotated arc and an arc or value without its counterpart raise
    CheckError.
    """
    for name, path in (("view", view_path), ("script", script), ("environment", environment_path)):
        if not Path(path).is_file():
            raise CheckError(f"{path}: {name} missing")
    try:
        netlist = netlist_module.read(netlist_path, top)
        environment = environment_module.read(environment_path)
        sdf = sdf_file.read(sdf_path)
    except (NetlistError, EnvironmentError, SdfFileError) as error:
        raise CheckError(str(error)) from None
    written_values(sdf, netlist)
    pairs, count = library_arcs(view_path, netlist)

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tcl = write_inputs(folder, Path(view_path).resolve(), Path(netlist_path).resolve(), netlist, environment,
                       Path(sdf_path).resolve(), pairs, Path(script).resolve())
    report = run_sta(folder, tcl)
    rows, annotated = judge(report, sdf, netlist, pairs, count, str(folder / "sdf_check.log"))
    return rows, annotated, count, all(row.passed for row in rows)


def causes(rows):
    """The failed parts of the rows, the second computation first."""
    found = []
    second = [row for row in rows if not row.second_passed]
    if second:
        row = worst(second, "second_ps")
        found.append(f"second computation: {len(second)} of {sum(row.second_ps is not None for row in rows)} values "
                     f"differ from OpenSTA's own delay by more than {SECOND_BOUND_PS} ps, worst "
                     f"{row.instance} {row.path} {row.transition}: written {row.written_ns} ns, OpenSTA {row.own_ns} "
                     f"ns ({row.second_ps:+.3f} ps)")
    read_back = [row for row in rows if not row.read_back_passed and not row.repeats]
    if read_back:
        row = read_back[0]
        found.append(f"read-back: {len(read_back)} annotated values differ from the written, first {row.instance} "
                     f"{row.path} {row.transition}: written {row.written_ns} ns, annotated {row.annotated_ns} ns")
    repeats = [row for row in rows if not row.read_back_passed and row.repeats]
    if repeats:
        row = repeats[0]
        found.append(f"{len(repeats)} written 01 or 10 values differ from their Z1 or Z0, first {row.instance} "
                     f"{row.path} {row.transition}")
    return found


def run(view_path, netlist_path, top, environment_path, sdf_path, folder, script=SCRIPT):
    """Prints the rows, the counts and the worst differences; 0 when the SDF passed, else 1."""
    try:
        rows, annotated, count, passed = check(view_path, netlist_path, top, environment_path, sdf_path, folder,
                                               script)
        worst_read_back, worst_second = worst(rows, "read_back_fs"), worst(rows, "second_ps")
    except CheckError as error:
        print(f"ubet: SDF check failed: {error}")
        return 1

    print(f"{'instance':14} {'IOPATH':40} {'edge':4} {'written ns':>10} {'annotated':>10} {'own ns':>10} "
          f"{'back fs':>7} {'second ps':>9}  result")
    for row in rows:
        result = "pass" if row.passed else "MISS"
        if row.repeats:
            figures_text = f"{'-':>10} {'-':>10} {'-':>7} {'-':>9}  {result} (= {row.repeats})"
        else:
            figures_text = (f"{row.annotated_ns:>10} {row.own_ns:>10} {row.read_back_fs:>+7.0f} "
                            f"{row.second_ps:>+9.3f}  {result}")
        print(f"{row.instance:14} {row.path:40} {row.transition:4} {row.written_ns:>10} {figures_text}")

    compared = sum(not row.repeats for row in rows)
    print(f"ubet: annotated cell arcs {annotated} of {count}; values compared {compared}, and "
          f"{len(rows) - compared} written 01 and 10 values against their Z1 and Z0")
    for name, row, figure in (("read-back", worst_read_back, f"{worst_read_back.read_back_fs:+.0f} fs"),
                              ("second computation", worst_second, f"{worst_second.second_ps:+.3f} ps")):
        print(f"ubet: worst {name} difference {figure}: {row.instance} {row.path} {row.transition}, written "
              f"{row.written_ns} ns, annotated {row.annotated_ns} ns, OpenSTA's own {row.own_ns} ns")
    if not passed:
        print(f"ubet: SDF check failed: {'; '.join(causes(rows))}")
        return 1
    print(f"ubet: SDF check passed: {annotated} of {count} cell arcs annotated, {compared} values read back to "
          f"the written digits, OpenSTA's own delays within {SECOND_BOUND_PS} ps of them (worst "
          f"{worst_second.second_ps:+.3f} ps)")
    return 0
