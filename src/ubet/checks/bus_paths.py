"""The timed paths of a mapped bus, found from its cells' functions with the input levels that sensitise them."""

import itertools
from dataclasses import dataclass

from ubet.checks import icarus
from ubet.timing import liberty_tables

LEVELS = ("0", "1")
EDGES = ("rise", "fall")
ENABLE, DISABLE = "three_state_enable", "three_state_disable"


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One cell arc of a path: its instance, input pin, output pin and net, timing type, the arc's when ("" for
    none), and the output levels before and after the edge (0, 1 or z)."""
    instance: str
    cell: str
    pin: str
    output: str
    net: str
    timing_type: str
    when: str
    before: str
    after: str

    @property
    def rising(self):
        """The direction of the output's move; a move to z goes the way OpenSTA files it: 0Z as rise, 1Z as fall."""
        if self.after == "z":
            return self.before == "0"
        return self.after == "1"


@dataclass(frozen=True)
class Path:
    """A path from a primary input edge to the bus through one driver, with every other input held.

    kind is data (the driver stays on), enable, disable, or, for an edge that hands the bus from one driver to the
    other, turn-enable and turn-disable. stages run from the input to the driver; receivers are the arcs from the
    bus on to each output port that moves."""
    kind: str
    start: str
    edge: str
    state: tuple
    stages: tuple
    receivers: tuple

    @property
    def driver(self):
        return self.stages[-1]

    @property
    def enable_pin(self):
        """The driver's enable net, where an enable or disable path is split."""
        return self.stages[-2].net if len(self.stages) > 1 else self.start

    @property
    def name(self):
        held = " ".join(f"{pin}={level}" for pin, level in self.state)
        return f"{self.start} {self.edge} via {self.driver.instance} ({self.kind}; {held})"

    @property
    def run_key(self):
        """Paths of one key share one bus run: the turn-enable and turn-disable paths of one edge."""
        return (self.start, self.edge, self.state, "turn" if self.kind.startswith("turn") else self.kind)

    def ends(self, bus):
        """(end net, rising) of each end point: the bus, then each receiver output that moves."""
        found = [(bus, self.driver.rising)]
        found += [(stage.net, stage.rising) for stage in self.receivers]
        return found


class Logic:
    """Steady net values of a netlist at input levels, as the Icarus playback takes them: a gate with an input at z
    or x gives x. functions gives each cell's (input pins, output pin), and enables each tri-state cell's pins that its
    three_state names."""

    @classmethod
    def of(cls, netlist, liberty_path):
        """The netlist with the functions of its cells in the Liberty at liberty_path."""
        try:
            return cls(icarus.Circuit(netlist, icarus.read_cells(liberty_path, netlist)))
        except icarus.CheckError as error:
            raise PathError(str(error)) from None

    def __init__(self, circuit):
        self.circuit = circuit
        self.netlist = circuit.netlist
        self.drivers = circuit.drivers
        self.receivers = circuit.receivers
        self.functions = {name: (cell.inputs, cell.output) for name, cell in circuit.cells.items()}
        self.enables = {name: tuple(sorted(symbol.name for symbol in cell.three_state.free_symbols))
                        for name, cell in circuit.cells.items() if cell.three_state is not None}

    def levels(self, instance, nets):
        return self.circuit.levels(instance, nets)

    def output(self, instance, nets):
        return icarus.output_value(self.circuit.cells[instance.cell], self.levels(instance, nets))

    def values(self, inputs):
        """(net values, instance outputs) at the input levels."""
        try:
            return self.circuit.steady(inputs)
        except icarus.CheckError as error:
            raise PathError(str(error)) from None

    def fan_in(self, nets):
        """The input ports from which the nets are reached."""
        found, pending, seen = set(), list(nets), set()
        while pending:
            net = pending.pop()
            if net in seen:
                continue
            seen.add(net)
            if net in self.netlist.inputs():
                found.add(net)
            for instance in self.drivers.get(net, []):
                pending += [instance.pins[pin] for pin in self.functions[instance.cell][0]]
        return [pin for pin in self.netlist.inputs() if pin in found]

    def mode_inputs(self, bus):
        """The input ports that reach an enable pin of a driver of the bus: those that pick the bus mode."""
        return self.fan_in([instance.pins[pin] for instance in self.drivers[bus]
                            for pin in self.enables.get(instance.cell, ())])


def find(logic, arcs, bus):
    """Every distinct path of the netlist to the bus net: for each input, edge and level of the other inputs, the
    paths that the edge moves, one per distinct chain of arcs (instance, pin, when), bus move and data level of each
    driver that stays off, the first in the order of the held levels. An off driver's data level changes the load
    that it puts on the bus and no arc of the path, so a static timer, which reads one Z capacitance per edge for
    either level, is held to the slower of them. arcs: cell -> read_arcs entry with each when as a function of
    levels, or None."""
    netlist = logic.netlist
    drivers = logic.drivers[bus]
    if len(drivers) < 2:
        raise PathError(f"{netlist.path}: bus net {bus} has {len(drivers)} driver, a shared bus has two or more")
    found = {}
    for start in netlist.inputs():
        others = [pin for pin in netlist.inputs() if pin != start]
        for levels in itertools.product(LEVELS, repeat=len(others)):
            state = tuple(zip(others, levels))
            for edge in EDGES:
                moved = paths_of(logic, arcs, bus, start, edge, state)
                data = off_data(logic, bus, start, edge, state) if moved else ()
                for path in moved:
                    key = (path.kind, path.start, path.edge, path.driver.before, path.driver.after,
                           tuple((s.instance, s.pin, s.when) for s in path.stages + path.receivers), data)
                    found.setdefault(key, path)
    return list(found.values())


def off_data(logic, bus, start, edge, state):
    """(driver, data pin, level) of each driver of the bus that is off before and after the edge, at the levels
    before it."""
    first, second = ("0", "1") if edge == "rise" else ("1", "0")
    nets, outputs_before = logic.values({**dict(state), start: first})
    _, outputs_after = logic.values({**dict(state), start: second})
    found = []
    for instance in logic.drivers[bus]:
        if outputs_before[instance.name] == "z" and outputs_after[instance.name] == "z":
            inputs, _ = logic.functions[instance.cell]
            enables = logic.enables.get(instance.cell, ())
            found += [(instance.name, pin, nets[instance.pins[pin]]) for pin in inputs if pin not in enables]
    return tuple(found)


def paths_of(logic, arcs, bus, start, edge, state):
    first, second = ("0", "1") if edge == "rise" else ("1", "0")
    nets_before, outputs_before = logic.values({**dict(state), start: first})
    nets_after, outputs_after = logic.values({**dict(state), start: second})
    moved = [driver for driver in logic.drivers[bus]
             if outputs_before[driver.name] != outputs_after[driver.name]]
    if not moved:
        return []
    on_before = [d for d in logic.drivers[bus] if outputs_before[d.name] in LEVELS]
    on_after = [d for d in logic.drivers[bus] if outputs_after[d.name] in LEVELS]
    if len(on_before) > 1 or len(on_after) > 1 or "x" in {outputs_before[d.name] for d in moved} | \
            {outputs_after[d.name] for d in moved}:
        return []
    if len(moved) == 1:
        driver = moved[0]
        before, after = outputs_before[driver.name], outputs_after[driver.name]
        kind = "data" if "z" not in (before, after) else "enable" if before == "z" else "disable"
    elif len(moved) == 2 and on_before and on_after and on_before != on_after:
        kind = None
    else:
        return []

    paths = []
    for driver in moved:
        stages = chain(logic, arcs, driver, start, nets_before, nets_after, outputs_before, outputs_after)
        own = kind or ("turn-enable" if outputs_before[driver.name] == "z" else "turn-disable")
        receivers = ()
        if own != "disable" and own != "turn-disable":
            receivers = receiver_stages(logic, arcs, bus, nets_before, outputs_after[driver.name], outputs_after)
        paths.append(Path(own, start, edge, state, stages, receivers))
    return paths


def chain(logic, arcs, driver, start, nets_before, nets_after, outputs_before, outputs_after):
    """The stages from the input to the driver, followed back through the one moved input of each instance."""
    stages = []
    instance = driver
    while True:
        inputs, output = logic.functions[instance.cell]
        moved = [pin for pin in inputs if nets_before[instance.pins[pin]] != nets_after[instance.pins[pin]]]
        if len(moved) != 1:
            raise PathError(f"{instance.name}: {len(moved)} inputs move at once ({', '.join(moved)}); a path "
                            f"moves one")
        pin = moved[0]
        stages.append(stage(logic, arcs, instance, pin, nets_before, outputs_before, outputs_after))
        net = instance.pins[pin]
        if net == start:
            return tuple(reversed(stages))
        drivers = logic.drivers[net]
        if len(drivers) != 1:
            raise PathError(f"net {net} has {len(drivers)} drivers inside a path")
        instance = drivers[0]


def receiver_stages(logic, arcs, bus, nets_before, level, outputs_after):
    """The arcs from the bus to each output port that moves as the bus goes to level from the other rail: an
    enabled driver takes the bus from the rail where it floats, and a data edge from the one it drove."""
    before = {**nets_before, bus: "1" if level == "0" else "0"}
    stages = []
    for instance, pin in logic.receivers[bus]:
        output = logic.functions[instance.cell][1]
        old = logic.output(instance, before)
        new = outputs_after[instance.name]
        if old in LEVELS and new in LEVELS and old != new and instance.pins[output] in logic.netlist.outputs():
            stages.append(stage(logic, arcs, instance, pin, before, {instance.name: old}, outputs_after))
    return tuple(stages)


def stage(logic, arcs, instance, pin, nets_before, outputs_before, outputs_after):
    output = logic.functions[instance.cell][1]
    before, after = outputs_before[instance.name], outputs_after[instance.name]
    timing_type = ENABLE if before == "z" else DISABLE if after == "z" else "combinational"
    levels = logic.levels(instance, nets_before)
    whens = [arc["when"] for arc in arcs[instance.cell]["arcs"] if arc["related_pin"] == pin
             and arc["timing_type"] == timing_type and (arc["holds"] is None or arc["holds"](levels))]
    if len(whens) != 1:
        raise PathError(f"{instance.name} {pin} to {output} {timing_type}: {len(whens)} timing groups hold at "
                        f"{levels}, a path takes one")
    return Stage(instance.name, instance.cell, pin, output, instance.pins[output], timing_type, whens[0], before,
                 after)


def truth(found):
    return lambda levels: icarus.evaluate(found, levels) == "1"


def read_arcs(liberty_path, cells):
    """liberty_tables.read_arcs of the cells, each arc with `holds`: its when as a function of pin levels, or None."""
    try:
        found = liberty_tables.read_arcs(liberty_path, sorted(cells))
        for name, entry in found.items():
            for arc in entry["arcs"]:
                arc["holds"] = truth(icarus.expression(arc["when"], entry["inputs"], name)) \
                    if arc["when"] else None
    except (liberty_tables.LibertyTablesError, icarus.CheckError) as error:
        raise PathError(str(error)) from None
    return found
