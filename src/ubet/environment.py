"""The environment of a mapped design, stated once: input slews, wire capacitances and output loads."""

import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ubet import netlist as netlist_module

TABLES = {"input_slew_ns": "an input port", "wire_ff": "a net", "load_ff": "an output port"}
ADDED_KEY = "added_net_wire_ff"
FEMTO_PER_PICO = 1000.0


class EnvironmentError(ValueError):
    pass


@dataclass
class Environment:
    """Slews in ns, capacitances in pF. `added_wire_pf` is the wire capacitance of every net that mapping added."""
    path: str
    design: str
    input_slew_ns: dict
    wire_pf: dict
    added_wire_pf: float
    load_pf: dict

    def wire(self, net):
        if net in self.wire_pf:
            return self.wire_pf[net]
        if netlist_module.added(net):
            return self.added_wire_pf
        raise EnvironmentError(f"{self.path}: no wire capacitance of net {net}")


def read(path):
    """The environment file; a missing or garbled file, an unknown or missing table or key, and a value that is not
    a positive number fail in one line naming the file, the table and the key."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise EnvironmentError(f"{path}: environment file missing") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EnvironmentError(f"{path}: garbled environment file: {error}") from None

    expected = {"design", ADDED_KEY, *TABLES}
    unknown = sorted(set(data) - expected)
    if unknown:
        raise EnvironmentError(f"{path}: unknown key or table {unknown[0]}")
    for key in sorted(expected):
        if key not in data:
            raise EnvironmentError(f"{path}: no {'[' + key + '] table' if key in TABLES else key}")
    if not isinstance(data["design"], str) or not data["design"]:
        raise EnvironmentError(f"{path}: design {data['design']!r} is not a module name")

    tables = {}
    for table, what in TABLES.items():
        entries = data[table]
        if not isinstance(entries, dict) or not entries:
            raise EnvironmentError(f"{path}: [{table}] is not a table of {what} to its value")
        tables[table] = {name: positive(value, f"{path}: [{table}] {name}") for name, value in entries.items()}
    added_wire = positive(data[ADDED_KEY], f"{path}: {ADDED_KEY}")
    return Environment(str(path), data["design"], tables["input_slew_ns"],
                       {net: value / FEMTO_PER_PICO for net, value in tables["wire_ff"].items()},
                       added_wire / FEMTO_PER_PICO,
                       {port: value / FEMTO_PER_PICO for port, value in tables["load_ff"].items()})


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise EnvironmentError(f"{where}: {value!r} is not a positive number")
    return float(value)


def bind(environment, netlist):
    """Checks the environment against the netlist that it describes: every input port has its slew, every output
    port its load, and every net its wire capacitance, either by name or as a net that mapping added; a name that
    the netlist does not hold fails."""
    where = environment.path
    if environment.design != netlist.top:
        raise EnvironmentError(f"{where}: states the environment of {environment.design}, the netlist's top is "
                               f"{netlist.top}")
    for table, names, kind in (("input_slew_ns", netlist.inputs(), "input port"),
                               ("load_ff", netlist.outputs(), "output port")):
        given = environment.input_slew_ns if table == "input_slew_ns" else environment.load_pf
        missing = [name for name in names if name not in given]
        if missing:
            raise EnvironmentError(f"{where}: [{table}] has no {kind} {missing[0]} of {netlist.path}")
        strangers = sorted(set(given) - set(names))
        if strangers:
            raise EnvironmentError(f"{where}: [{table}] {strangers[0]} is not an {kind} of {netlist.path}")
    strangers = sorted(set(environment.wire_pf) - set(netlist.nets))
    if strangers:
        raise EnvironmentError(f"{where}: [wire_ff] {strangers[0]} is not a net of {netlist.path}")
    for net in netlist.nets:
        if net not in environment.wire_pf and not netlist_module.added(net):
            raise EnvironmentError(f"{where}: [wire_ff] has no net {net} of {netlist.path}")
    return environment


def tcl(environment, netlist):
    """OpenSTA commands that set the environment up: input transitions, wire capacitance per net, port loads."""
    bind(environment, netlist)
    lines = [f"set_input_transition {environment.input_slew_ns[port]!r} [get_ports {{{port}}}]"
             for port in netlist.inputs()]
    lines += [f"set_load {environment.wire(net)!r} [get_nets {{{net}}}]" for net in netlist.nets]
    lines += [f"set_load {environment.load_pf[port]!r} [get_ports {{{port}}}]" for port in netlist.outputs()]
    return "\n".join(lines) + "\n"
