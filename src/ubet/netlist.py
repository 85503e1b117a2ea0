"""A structural Verilog netlist as Yosys writes it with `write_verilog -noattr`: ports, nets and cell instances."""

import re
from dataclasses import dataclass, field
from pathlib import Path

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
MODULE = re.compile(rf"module\s+({NAME})\s*\(([^()]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(rf"(input|output|inout|wire|tri)\s+({NAME}(?:\s*,\s*{NAME})*)\s*;")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)\s*;", re.S)
CONNECTION = re.compile(rf"\s*\.({NAME})\s*\(\s*({NAME})\s*\)\s*")
ADDED_NET = re.compile(r"_\d+_")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    """The top module: ports by direction, every net, and the instances in the order of the file."""
    path: str
    top: str
    ports: dict
    nets: list
    instances: list = field(default_factory=list)

    def inputs(self):
        return [name for name, direction in self.ports.items() if direction == "input"]

    def outputs(self):
        return [name for name, direction in self.ports.items() if direction == "output"]

    def instance(self, name):
        for entry in self.instances:
            if entry.name == name:
                return entry
        raise NetlistError(f"{self.path}: no instance {name} in {self.top}")


def read(path, top):
    """The module `top` of a structural netlist file; anything but ports, scalar nets and cell instances with
    named connections fails, naming the file and the statement."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: not readable: {error}") from None
    return parse(text, top, str(path))


def parse(text, top, where):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = {match.group(1): match for match in MODULE.finditer(text)}
    if top not in modules:
        raise NetlistError(f"{where}: no module {top}")
    match = modules[top]
    header = [name.strip() for name in match.group(2).split(",") if name.strip()]
    for name in header:
        if not re.fullmatch(NAME, name):
            raise NetlistError(f"{where}: port {name!r} of {top} is not a plain name")

    ports, nets, instances = {}, [], []
    for statement in split_statements(match.group(3), where):
        declared = DECLARATION.fullmatch(statement)
        if declared:
            kind, names = declared.group(1), [name.strip() for name in declared.group(2).split(",")]
            for name in names:
                if kind in ("input", "output", "inout"):
                    if name in ports:
                        raise NetlistError(f"{where}: port {name} of {top} is declared twice")
                    ports[name] = kind
                if name not in nets:
                    nets.append(name)
            continue
        instance = INSTANCE.fullmatch(statement)
        if instance:
            instances.append(Instance(instance.group(2), instance.group(1),
                                      connections(instance.group(3), statement, where)))
            continue
        raise NetlistError(f"{where}: unparsed statement in {top}: {statement[:80]!r}")

    if sorted(header) != sorted(ports):
        raise NetlistError(f"{where}: the header of {top} lists {header}, its declarations {list(ports)}")
    if "inout" in ports.values():
        raise NetlistError(f"{where}: {top} has an inout port, which the netlist reader does not take")
    names = [entry.name for entry in instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"{where}: instances named twice in {top}: {', '.join(repeated)}")
    for entry in instances:
        for pin, net in entry.pins.items():
            if net not in nets:
                raise NetlistError(f"{where}: {entry.name}.{pin} is connected to {net}, which {top} does not "
                                   f"declare")
    if not instances:
        raise NetlistError(f"{where}: {top} holds no cell instance")
    return Netlist(where, top, ports, nets, instances)


def split_statements(body, where):
    statements = [statement.strip() for statement in body.split(";")]
    if statements[-1]:
        raise NetlistError(f"{where}: text after the last statement: {statements[-1][:80]!r}")
    return [statement + ";" for statement in statements[:-1] if statement]


def connections(text, statement, where):
    pins = {}
    for part in text.split(","):
        found = CONNECTION.fullmatch(part)
        if not found:
            raise NetlistError(f"{where}: connection {part.strip()!r} of {statement[:60]!r} is not .PIN(net) with "
                               f"a plain net name")
        pin, net = found.groups()
        if pin in pins:
            raise NetlistError(f"{where}: pin {pin} is connected twice in {statement[:60]!r}")
        pins[pin] = net
    return pins


def added(name):
    """Whether a net name is one that Yosys gave a net that mapping added (such as _0_)."""
    return bool(ADDED_NET.fullmatch(name))


def connectivity(netlist, pins):
    """net -> [(instance, output pin)] of its drivers and net -> [(instance, input pin)] of its receivers, from
    pins as liberty_tables.read_pins gives them. Each instance must connect its cell's pins, an input port must have
    no driver, a net with receivers must have one, and a net with several must have tri-state drivers only."""
    drivers = {net: [] for net in netlist.nets}
    receivers = {net: [] for net in netlist.nets}
    for instance in netlist.instances:
        if instance.cell not in pins:
            raise NetlistError(f"{netlist.path}: {instance.name} is a {instance.cell}, which the library lacks")
        own = pins[instance.cell]
        if sorted(instance.pins) != sorted(own):
            raise NetlistError(f"{netlist.path}: {instance.name} connects pins {sorted(instance.pins)}, its cell "
                              f"{instance.cell} has {sorted(own)}")
        for pin, net in instance.pins.items():
            (drivers if own[pin]["direction"] == "output" else receivers)[net].append((instance, pin))

    for net in netlist.nets:
        found = drivers[net]
        if net in netlist.inputs() and found:
            raise NetlistError(f"{netlist.path}: input port {net} is also driven by {found[0][0].name}")
        if len(found) > 1:
            plain = [instance.name for instance, pin in found if pins[instance.cell][pin]["three_state"] is None]
            if plain:
                raise NetlistError(f"{netlist.path}: net {net} has {len(found)} drivers and {plain[0]} is not "
                                  f"three-state")
        if receivers[net] and not found and net not in netlist.inputs():
            raise NetlistError(f"{netlist.path}: net {net} has receivers and no driver")
    return drivers, receivers
