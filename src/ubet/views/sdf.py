"""SDF 3.0 of a mapped netlist: each IOPATH is the library's table read at its instance's input slew and load."""

from dataclasses import dataclass, field
from pathlib import Path

from ubet import environment as environment_module
from ubet import netlist as netlist_module
from ubet.environment import EnvironmentError
from ubet.netlist import NetlistError
from ubet.timing import grid, liberty_tables
from ubet.timing.grid import GridError
from ubet.timing.liberty_tables import LibertyTablesError

GENERATOR = "ubet sdf"
DECIMALS = 6
EDGES = ("rise", "fall")
TRI_STATE_POSITIONS = ("01", "10", "0z", "z1", "1z", "z0")
TRI_STATE_TYPES = ("three_state_enable", "three_state_disable")



class SdfError(ValueError):
    pass


@dataclass
class Value:
    """One written delay and the point where it was read: input slew and external load."""
    ns: float
    slew_ns: float
    load_pf: float
    timing_type: str
    edge: str


@dataclass
class IoPath:
    instance: str
    cell: str
    condition: str
    pin: str
    output: str
    values: dict

    def label(self):
        path = f"{self.instance} {self.pin} -> {self.output}"
        return f"{path} when {self.condition}" if self.condition else path


@dataclass
class Timing:
    """The IOPATHs in netlist order, each net's slew per edge and each driver's external load per edge."""
    paths: list
    slews: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)


# slews and loads

def compute(netlist, environment, library_path):
    """Every IOPATH of the netlist read in the library at its input slew and external load.

    The external load of a driver is the net's wire capacitance, the rise or fall capacitance of its receivers and
    output ports by the edge, and the Z capacitance of every other tri-state driver on the net, never its own. The
    slew of a net per edge is the greatest transition of every arc of every driver of the net, side states
    included, that ends in that edge; slews propagate in topological order from the input ports' stated slews.
    """
    environment_module.bind(environment, netlist)
    cells = sorted({instance.cell for instance in netlist.instances})
    try:
        pins = liberty_tables.read_pins(library_path, cells)
        arcs = liberty_tables.read_arcs(library_path, cells)
    except LibertyTablesError as error:
        raise SdfError(str(error)) from None

    try:
        drivers, receivers = netlist_module.connectivity(netlist, pins)
    except NetlistError as error:
        raise SdfError(str(error)) from None
    loads = external_loads(netlist, environment, pins, drivers, receivers)
    slews = {port: {edge: environment.input_slew_ns[port] for edge in EDGES} for port in netlist.inputs()}
    timing = Timing([], slews, loads)

    waiting = list(netlist.instances)
    transitions = {}
    while waiting:
        ready = [instance for instance in waiting
                 if all(net in slews for pin, net in instance.pins.items()
                        if pins[instance.cell][pin]["direction"] == "input")]
        if not ready:
            names = ", ".join(instance.name for instance in waiting[:5])
            raise SdfError(f"{netlist.path}: no input slew reaches {names}: a loop or an undriven net")
        for instance in ready:
            waiting.remove(instance)
        for instance in ready:
            paths, produced = instance_paths(instance, arcs[instance.cell], slews, loads, library_path)
            timing.paths.extend(paths)
            for net, edges in produced.items():
                for edge, value in edges.items():
                    transitions.setdefault(net, {}).setdefault(edge, []).extend(value)
        for net, edges in transitions.items():
            if net not in slews and all(instance not in waiting for instance, _ in drivers[net]):
                slews[net] = {edge: max(edges[edge]) for edge in EDGES}
    order = {instance.name: position for position, instance in enumerate(netlist.instances)}
    timing.paths.sort(key=lambda path: order[path.instance])
    return timing


def external_loads(netlist, environment, pins, drivers, receivers):
    """(instance, output pin) -> {edge: external load in pF} of each driver."""
    loads = {}
    for net in netlist.nets:
        for instance, pin in drivers[net]:
            loads[(instance.name, pin)] = {}
            for edge in EDGES:
                key = f"{edge}_capacitance"
                total = environment.wire(net)
                total += sum(pins[other.cell][other_pin][key] for other, other_pin in receivers[net])
                total += environment.load_pf.get(net, 0.0) if net in netlist.outputs() else 0.0
                total += sum(pins[other.cell][other_pin][key] for other, other_pin in drivers[net]
                             if (other.name, other_pin) != (instance.name, pin))
                loads[(instance.name, pin)][edge] = total
    return loads


def input_edge(timing_type, sense, edge, where):
    """The edge of the related pin that gives the output edge, by the arc's sense."""
    if timing_type in TRI_STATE_TYPES:
        edges = {"positive_unate": "rise", "negative_unate": "fall"}
    else:
        edges = {"positive_unate": edge, "negative_unate": "fall" if edge == "rise" else "rise"}
    if sense not in edges:
        raise SdfError(f"{where}: timing_sense {sense!r}; the SDF takes unate arcs only")
    return edges[sense]


def instance_paths(instance, arcs, slews, loads, library_path):
    """The IOPATHs of one instance and, per output net and edge, the transitions that its arcs give there."""
    output = arcs["output"]
    net = instance.pins[output]
    try:
        groups = liberty_tables.path_groups(instance.cell, arcs)
    except LibertyTablesError as error:
        raise SdfError(f"{library_path}: {error}") from None

    paths, produced = [], {}
    for pin, condition, kinds in groups:
        values = {}
        for timing_type, arc in kinds.items():
            for edge in EDGES:
                where = f"{instance.name} ({instance.cell}) {pin} -> {output} {timing_type} {edge}"
                table = arc.get(edge)
                if table is None:
                    raise SdfError(f"{library_path}: {where}: no table")
                slew = slews[instance.pins[pin]][input_edge(timing_type, arc["timing_sense"], edge, where)]
                load = loads[(instance.name, output)][edge]
                try:
                    delay = grid.bilinear(table["slews_ns"], table["loads_pf"], table["delay_ns"], slew, load)
                    transition = grid.bilinear(table["slews_ns"], table["loads_pf"], table["transition_ns"], slew,
                                               load)
                except GridError as error:
                    raise SdfError(f"{library_path}: {where}: {error}") from None
                values[(timing_type, edge)] = Value(delay, slew, load, timing_type, edge)

                # OpenSTA files a disable's transition under the edge it leaves from (0Z as a rise, 1Z as a fall) and
                # merges it into the pin's slew: a probe on the tt build (sg13g2_ebufn_2 into sg13g2_inv_1, TE_B at
                # 2.2 ns) gave the inverter's input the 1Z transition as its fall slew.
                produced.setdefault(net, {}).setdefault(edge, []).append(transition)
        if "combinational" in kinds:
            ordered = {edge: values[("combinational", edge)] for edge in EDGES}
        else:
            enable, disable = "three_state_enable", "three_state_disable"
            ordered = dict(zip(TRI_STATE_POSITIONS, (values[(enable, "rise")], values[(enable, "fall")],
                                                     values[(disable, "rise")], values[(enable, "rise")],
                                                     values[(disable, "fall")], values[(enable, "fall")])))
        paths.append(IoPath(instance.name, instance.cell, condition, pin, output, ordered))
    return paths, produced


# the file

def text_of(value):
    return f"{value + 0.0:.{DECIMALS}f}"


def misses(timing):
    """Each written value below zero, which the SDF refuses: {instance, cell, path, position, value_ns}."""
    return [{"instance": path.instance, "cell": path.cell, "path": path.label(), "position": position,
             "value_ns": value.ns}
            for path in timing.paths for position, value in path.values.items() if text_of(value.ns).startswith("-")]


def render(timing, netlist, header):
    """The SDF text. header holds design, library, environment, run, voltage, process and temperature."""
    lines = [f"// SDF of {header['design']} ({Path(netlist.path).name}) from {header['library']} in the "
             f"environment of {header['environment']}",
             f"// {header['run']}",
             f"// Generated by {GENERATOR} (module {__name__}); do not edit. Each IOPATH is the library's table read "
             f"with the bilinear weights of OpenSTA at its instance's input slew, the greatest transition of the "
             f"driving net for that edge, and its external load: the net's wire, its receivers' pin capacitance and "
             f"port load by the edge, and the Z capacitance of every other tri-state driver on it, never the "
             f"driver's own. Values in ns; a tri-state IOPATH is (01 10 0Z Z1 1Z Z0).",
             "(DELAYFILE",
             '  (SDFVERSION "3.0")',
             f'  (DESIGN "{header["design"]}")',
             '  (VENDOR "ubet")',
             f'  (PROGRAM "{GENERATOR}")',
             f'  (VERSION "{header["version"]}")',
             "  (DIVIDER /)",
             f"  (VOLTAGE {header['voltage']:g})",
             f'  (PROCESS "{header["process"]}")',
             f"  (TEMPERATURE {header['temperature']:g})",
             "  (TIMESCALE 1ns)"]
    for instance in netlist.instances:
        own = [path for path in timing.paths if path.instance == instance.name]
        if not own:
            continue
        lines += ["  (CELL", f'    (CELLTYPE "{instance.cell}")', f"    (INSTANCE {instance.name})", "    (DELAY",
                  "      (ABSOLUTE"]
        for path in own:
            values = " ".join(f"({text_of(value.ns)})" for value in path.values.values())
            iopath = f"(IOPATH {path.pin} {path.output} {values})"
            lines.append(f"        (COND {path.condition} {iopath})" if path.condition else f"        {iopath}")
        lines += ["      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write(path, netlist_path, top, environment_path, library_path, header):
    """Writes the SDF of the netlist and returns (path, timing, misses); with a miss nothing is written and path is
    None. header is as in render, without design, library and environment."""
    try:
        netlist = netlist_module.read(netlist_path, top)
        environment = environment_module.read(environment_path)
        timing = compute(netlist, environment, library_path)
    except (NetlistError, EnvironmentError) as error:
        raise SdfError(str(error)) from None
    found = misses(timing)
    path = Path(path)
    if found:
        path.unlink(missing_ok=True)
        return None, timing, found
    header = dict(header, design=top, library=Path(library_path).name, environment=Path(environment_path).name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(timing, netlist, header))
    return path, timing, []
