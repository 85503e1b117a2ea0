"""Reading of the SDF 3.0 subset that Ubet writes, for our checks: header, cells, IOPATH and COND IOPATH."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ubet.netlist import NetlistError

TOKEN = re.compile(r'\s+|//[^\n]*|/\*.*?\*/|(?P<open>\()|(?P<close>\))|(?P<string>"[^"\n]*")|(?P<atom>[^\s()"]+)',
                   re.S)
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
VALUE = re.compile(r"-?\d+\.\d+")
HEADER_KEYS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
               "TEMPERATURE", "TIMESCALE")


class SdfFileError(ValueError):
    pass


@dataclass
class IoPath:
    """One IOPATH: its COND text ("" without one), pins, the value texts in order, and the line it starts on."""
    condition: str
    pin: str
    output: str
    values: list
    line: int


@dataclass
class Cell:
    celltype: str
    instance: str
    paths: list = field(default_factory=list)


@dataclass
class SdfFile:
    where: str
    header: dict
    cells: list

    def cell(self, instance):
        found = [cell for cell in self.cells if cell.instance == instance]
        if len(found) != 1:
            raise SdfFileError(f"{self.where}: {len(found)} CELL entries of instance {instance}")
        return found[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SdfFileError(f"{path}: SDF file missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SdfFileError(f"{path}: not readable: {error}") from None
    return parse(text, str(path))


def parse(text, where):
    """The SDF text as header, cells and paths; anything outside the subset fails, naming the line."""
    tree = nest(tokens(text, where), where)
    if len(tree) != 1 or keyword(tree[0]) != "DELAYFILE":
        raise SdfFileError(f"{where}: the file is not one (DELAYFILE ...)")
    header, cells = {}, []
    for entry in tree[0][2:]:
        if not isinstance(entry, list):
            raise SdfFileError(f"{where} line {line_of(entry)}: unparsed word {entry[0]!r}")
        name, line = keyword(entry), line_of(entry)
        if name in HEADER_KEYS:
            if name in header:
                raise SdfFileError(f"{where} line {line}: {name} is given twice")
            if single(entry) is None:
                raise SdfFileError(f"{where} line {line}: {name} does not hold one value")
            header[name] = single(entry).strip('"')
        elif name == "CELL":
            cells.append(cell(entry, where))
        else:
            raise SdfFileError(f"{where} line {line}: unparsed entry {name}")
    for name in ("SDFVERSION", "DESIGN", "TIMESCALE"):
        if name not in header:
            raise SdfFileError(f"{where}: no {name}")
    instances = [entry.instance for entry in cells]
    repeated = sorted({name for name in instances if instances.count(name) > 1})
    if repeated:
        raise SdfFileError(f"{where}: instances with two CELL entries: {', '.join(repeated)}")
    return SdfFile(where, header, cells)


def tokens(text, where):
    """(kind, text, line) of each token."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise SdfFileError(f"{where} line {line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind:
            found.append((kind, match.group(kind), line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


def nest(found, where):
    """Nested lists of (text, line) atoms; each list is what one pair of parentheses holds, headed by the line of
    its opening parenthesis."""
    stack = [[0]]
    for kind, text, line in found:
        if kind == "open":
            stack.append([line])
        elif kind == "close":
            if len(stack) == 1:
                raise SdfFileError(f"{where} line {line}: ')' closes nothing")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append((text, line))
    if len(stack) != 1:
        raise SdfFileError(f"{where}: {len(stack) - 1} parentheses left open at the end")
    return stack[0][1:]


def keyword(entry):
    """The first word of a list, in capitals; None for an atom or a list that starts otherwise."""
    if not isinstance(entry, list) or len(entry) < 2 or isinstance(entry[1], list):
        return None
    return entry[1][0].upper()


def line_of(entry):
    return entry[0] if isinstance(entry, list) else entry[1]


def single(entry):
    """The one atom after the keyword, or None."""
    if len(entry) != 3 or isinstance(entry[2], list):
        return None
    return entry[2][0]


def cell(entry, where):
    line = line_of(entry)
    parts = {keyword(part): part for part in entry[2:] if isinstance(part, list)}
    if len(parts) != len(entry) - 2 or set(parts) != {"CELLTYPE", "INSTANCE", "DELAY"}:
        raise SdfFileError(f"{where} line {line}: a CELL is not (CELLTYPE) (INSTANCE) (DELAY)")
    celltype, instance = single(parts["CELLTYPE"]), single(parts["INSTANCE"])
    if celltype is None or not re.fullmatch(r'"[A-Za-z_][A-Za-z0-9_]*"', celltype):
        raise SdfFileError(f"{where} line {line}: CELLTYPE is not one quoted name")
    if instance is None or not NAME.fullmatch(instance):
        raise SdfFileError(f"{where} line {line}: INSTANCE is not one plain name")
    found = Cell(celltype.strip('"'), instance)
    delay = parts["DELAY"]
    if len(delay) != 3 or keyword(delay[2]) != "ABSOLUTE":
        raise SdfFileError(f"{where} line {line_of(delay)}: DELAY holds other than one ABSOLUTE")
    for path in delay[2][2:]:
        if not isinstance(path, list):
            raise SdfFileError(f"{where} line {line_of(path)}: unparsed word {path[0]!r} in ABSOLUTE")
        found.paths.append(iopath(path, where))
    if not found.paths:
        raise SdfFileError(f"{where} line {line}: CELL {found.instance} has no IOPATH")
    return found


def iopath(entry, where):
    line = line_of(entry)
    condition = ""
    if keyword(entry) == "COND":
        words = [part for part in entry[2:] if not isinstance(part, list)]
        lists = [part for part in entry[2:] if isinstance(part, list)]
        if len(lists) != 1 or entry[-1] is not lists[0] or not words:
            raise SdfFileError(f"{where} line {line}: COND is not a condition and one IOPATH")
        condition = " ".join(text for text, _ in words)
        entry = lists[0]
    if keyword(entry) != "IOPATH":
        raise SdfFileError(f"{where} line {line}: unparsed entry {keyword(entry)} in ABSOLUTE")
    parts = entry[2:]
    if len(parts) < 3 or isinstance(parts[0], list) or isinstance(parts[1], list):
        raise SdfFileError(f"{where} line {line}: IOPATH is not two pins and their values")
    pin, output = parts[0][0], parts[1][0]
    for name in (pin, output):
        if not NAME.fullmatch(name):
            raise SdfFileError(f"{where} line {line}: IOPATH pin {name!r} is not a plain name")
    values = []
    for value in parts[2:]:
        if not isinstance(value, list) or len(value) != 2 or isinstance(value[1], list) \
                or not VALUE.fullmatch(value[1][0]):
            raise SdfFileError(f"{where} line {line}: IOPATH {pin} {output} holds a value that is not one number "
                               f"in parentheses")
        values.append(value[1][0])
    if len(values) not in (2, 6):
        raise SdfFileError(f"{where} line {line}: IOPATH {pin} {output} has {len(values)} values, expected 2 or 6")
    return IoPath(condition, pin, output, values, line)


def bind(sdf, netlist):
    """[(cell, instance)] of every CELL of the SDF. TIMESCALE must be 1ns, DESIGN the netlist's top and each CELL an
    instance of the netlist of its CELLTYPE."""
    if sdf.header.get("TIMESCALE") != "1ns":
        raise SdfFileError(f"{sdf.where}: TIMESCALE {sdf.header.get('TIMESCALE')!r}, our checks read values in 1ns")
    if sdf.header.get("DESIGN") != netlist.top:
        raise SdfFileError(f"{sdf.where}: DESIGN {sdf.header.get('DESIGN')!r} is not {netlist.top}")
    found = []
    for cell in sdf.cells:
        try:
            instance = netlist.instance(cell.instance)
        except NetlistError as error:
            raise SdfFileError(str(error)) from None
        if cell.celltype != instance.cell:
            raise SdfFileError(f"{sdf.where}: CELLTYPE {cell.celltype} of {cell.instance}, the netlist's is "
                               f"{instance.cell}")
        found.append((cell, instance))
    return found
