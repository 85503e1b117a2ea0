"""Tri-state cells as the kit's Verilog primitive and subcircuit describe them."""

from dataclasses import dataclass
from itertools import product

from ubet.kit import KitError

PRIMITIVES = {
    "bufif0": (False, True),
    "bufif1": (False, False),
    "notif0": (True, True),
    "notif1": (True, False),
}
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class TristateCell:
    name: str
    ports: tuple
    output: str
    data: str
    enable: str
    inverting: bool
    enable_active_low: bool
    drive: int

    @property
    def function(self):
        return f"!{self.data}" if self.inverting else self.data

    @property
    def three_state(self):
        """Liberty's three_state: the condition under which the output floats."""
        return self.enable if self.enable_active_low else f"!{self.enable}"

    @property
    def enable_on(self):
        """Enable pin level that turns the driver on."""
        return 0 if self.enable_active_low else 1

    @property
    def enable_off(self):
        return 1 - self.enable_on

    def data_for(self, output_level):
        """Data pin level that drives the output to output_level."""
        return 1 - output_level if self.inverting else output_level

    @property
    def inputs(self):
        return (self.data, self.enable)

    def value(self, levels):
        """Output level for a mapping of both input pins to 0 or 1; None where the output floats."""
        if int(levels[self.enable]) != self.enable_on:
            return None
        level = int(levels[self.data])
        return 1 - level if self.inverting else level

    @property
    def combinational_sense(self):
        return "negative_unate" if self.inverting else "positive_unate"

    @property
    def enable_sense(self):
        """three_state_enable: the driver turns on on the enable pin's falling edge when active low."""
        return "negative_unate" if self.enable_active_low else "positive_unate"


def tristate_cell(kit, name):
    """The kit's description of one tri-state cell: one bufif/notif primitive, ports from the subcircuit."""
    kit.check_cell(name)
    module = kit.primitives[name]
    gates = [(primitive, connections) for primitive, connections in module.gates if primitive in PRIMITIVES]
    if len(gates) != 1:
        raise KitError(f"{name}: {len(gates)} tri-state primitives in its Verilog model, expected 1")
    primitive, connections = gates[0]
    if len(connections) != 3:
        raise KitError(f"{name}: {primitive} has {len(connections)} connections, expected 3")
    output, data, enable = connections
    ports = kit.subcircuits[name].ports
    missing = [p for p in (output, data, enable) + SUPPLIES if p not in ports]
    if missing:
        raise KitError(f"{name}: subcircuit ports {ports} lack {', '.join(missing)}")
    if len(ports) != 5:
        raise KitError(f"{name}: subcircuit has ports {ports}, expected output, data, enable and two supplies")
    inverting, active_low = PRIMITIVES[primitive]
    return TristateCell(name, tuple(ports), output, data, enable, inverting, active_low, kit.drive(name))


# logic cells

GATES = {
    "and": lambda values: int(all(values)),
    "or": lambda values: int(any(values)),
    "nand": lambda values: int(not all(values)),
    "nor": lambda values: int(not any(values)),
    "xor": lambda values: sum(values) % 2,
    "xnor": lambda values: 1 - sum(values) % 2,
    "buf": lambda values: values[0],
    "not": lambda values: 1 - values[0],
    "ihp_mux2": lambda values: values[1] if values[2] else values[0],
}
OPERATORS = {"and": "&", "nand": "&", "or": "|", "nor": "|", "xor": "^", "xnor": "^"}


@dataclass(frozen=True)
class Arc:
    """One combinational arc: the related pin, the side inputs held during its edge, and how the arc is named.

    when and sdf_cond are empty where the pin has a single sensitising state, so one arc stands for it.
    """
    related_pin: str
    side: tuple
    timing_sense: str
    when: str
    sdf_cond: str

    @property
    def label(self):
        return "-".join(f"{pin}{level}" for pin, level in self.side) if self.when else ""


@dataclass(frozen=True)
class LogicCell:
    name: str
    ports: tuple
    output: str
    inputs: tuple
    drive: int
    gates: tuple

    def value(self, levels):
        """Output level for a mapping of every input pin to 0 or 1."""
        missing = [pin for pin in self.inputs if pin not in levels]
        if missing:
            raise KitError(f"{self.name}: no level for {', '.join(missing)}")
        known = {pin: int(levels[pin]) for pin in self.inputs}
        for primitive, connections in self.gates:
            known[connections[0]] = GATES[primitive]([known[c] for c in connections[1:]])
        return known[self.output]

    @property
    def function(self):
        """Liberty function, built from the Verilog gates."""
        expressions = {pin: pin for pin in self.inputs}
        for primitive, connections in self.gates:
            terms = [expressions[c] for c in connections[1:]]
            expressions[connections[0]] = expression(primitive, terms)
        return strip(expressions[self.output])

    def states(self, pins):
        """Every assignment of 0 and 1 to pins, first pin slowest."""
        return [dict(zip(pins, levels)) for levels in product((0, 1), repeat=len(pins))]

    @property
    def arcs(self):
        found = []
        for pin in self.inputs:
            side_pins = [p for p in self.inputs if p != pin]
            sensitising = []
            for side in self.states(side_pins):
                low = self.value({**side, pin: 0})
                high = self.value({**side, pin: 1})
                if low != high:
                    sense = "positive_unate" if high == 1 else "negative_unate"
                    sensitising.append((tuple(side.items()), sense))
            if not sensitising:
                raise KitError(f"{self.name}: the output does not depend on {pin}")
            for side, sense in sensitising:
                if len(sensitising) == 1:
                    found.append(Arc(pin, side, sense, "", ""))
                else:
                    found.append(Arc(pin, side, sense, when(dict(side)), sdf_cond(dict(side))))
        return tuple(found)


def expression(primitive, terms):
    """Liberty text of one gate; an operand with an operator of its own is put in parentheses."""
    terms = [f"({term})" if any(o in term for o in "&|^") else term for term in terms]
    if primitive == "buf":
        return terms[0]
    if primitive == "not":
        return f"!{terms[0]}"
    if primitive == "ihp_mux2":
        first, second, select = terms
        return f"({first}&!{select})|({second}&{select})"
    joined = OPERATORS[primitive].join(terms)
    return f"!({joined})" if primitive in ("nand", "nor", "xnor") else joined


def strip(text):
    """Outer parentheses removed where they enclose the whole expression."""
    while text.startswith("(") and text.endswith(")"):
        depth = 0
        for position, character in enumerate(text):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0 and position < len(text) - 1:
                return text
        text = text[1:-1]
    return text


def when(levels):
    """Liberty's when of a state, as the kit writes it: A&!TE_B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def sdf_cond(levels):
    """SDF condition of a state, as the kit writes it: A0 == 1'b0 && A1 == 1'b1."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in levels.items())


def logic_cell(kit, name):
    """The kit's description of one single-output logic cell: its Verilog gates, ports from the subcircuit."""
    kit.check_cell(name)
    module = kit.primitives[name]
    ports = kit.subcircuits[name].ports
    if len(module.outputs) != 1:
        raise KitError(f"{name}: {len(module.outputs)} outputs in its Verilog model, expected 1")
    output = next(iter(module.outputs))
    unknown = [primitive for primitive, _ in module.gates if primitive not in GATES]
    if unknown:
        raise KitError(f"{name}: its Verilog model uses {', '.join(sorted(set(unknown)))}, which is not "
                       f"combinational logic that Ubet reads")
    for primitive, connections in module.gates:
        wanted = 4 if primitive == "ihp_mux2" else None
        if len(connections) < 2 or (wanted and len(connections) != wanted) or (
                primitive in ("buf", "not") and len(connections) != 2):
            raise KitError(f"{name}: {primitive} has {len(connections)} connections")
    missing = [p for p in (output,) + SUPPLIES if p not in ports]
    if missing:
        raise KitError(f"{name}: subcircuit ports {ports} lack {', '.join(missing)}")
    inputs = tuple(p for p in ports if p not in (output,) + SUPPLIES)
    known = set(inputs)
    for primitive, connections in module.gates:
        loose = [c for c in connections[1:] if c not in known]
        if loose:
            raise KitError(f"{name}: {primitive} reads {', '.join(loose)} before any gate or input drives it")
        known.add(connections[0])
    if output not in known:
        raise KitError(f"{name}: no gate drives {output}")
    return LogicCell(name, tuple(ports), output, inputs, kit.drive(name), tuple(module.gates))


def cell_of(kit, name):
    """A tri-state cell where the kit's Verilog drives the output through bufif or notif, else a logic cell."""
    if kit.is_tristate(name):
        return tristate_cell(kit, name)
    return logic_cell(kit, name)
