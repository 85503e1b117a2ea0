"""Leakage power per input state: the power of all sources at a DC operating point, and the device currents."""

import math
import numbers
import re
from dataclasses import dataclass
from functools import partial
from itertools import product
from pathlib import Path

from ubet import decks, ngspice
from ubet.kit import DEVICE_MODELS, KitError
from ubet.timing import header as header_module
from ubet.timing.capacitance import inputs
from ubet.timing.cells import cell_of, when

TEMPLATE = "leakage.sp.j2"
SUPPLY = "VDD"
TERMINALS = ("d", "g", "s", "b")
LEVELS = (0, 1)
# PSP reports a p-channel device's currents with the sign of an n-channel one.
POLARITY = {"nmos": 1.0, "pmos": -1.0}
# PSP 103 puts a fixed 1e-15 S from its inner drain to its inner source (GMIN in its macro definitions) that its
# terminal-current variables leave out. It carried up to 2.7e-5 of a state's leakage (sg13g2_a21oi_1, A1&A2&!B1),
# so it is added from the node voltages. The outer nodes stand for the inner ones: at leakage currents the series
# resistances drop well under a microvolt.
PSP_GMIN_S = 1e-15
# The operating points must converge to 1e-7 and 0.1 nV. PSP's device variables settle more slowly than the
# source current: at the default reltol of 1e-3 they differed from the source current by up to a factor
# of 7 (sg13g2_nand2_1, !A&B) while the source current itself moved by under 5e-6; at these settings the two
# agree within 3.1e-8 on every state of the library at tt. An abstol of 1e-16 A with reltol 1e-6 left two cells
# without a DC solution, so abstol keeps its default.
OPTIONS = "reltol=1e-7 vntol=1e-10"
# A driven output must sit at its rail: unloaded, the kit's cells hold it within 0.3 uV at tt, and a wrong
# state puts it a whole supply away.
OUTPUT_TOLERANCE_V = 0.001
WRITTEN_DIGITS = 6
UNIT_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NAME = re.compile(r"[a-z][a-z0-9_]*")
# ngspice falls back from Newton to gmin and source stepping and last to a transient, still exits 0, and leaves
# the transient's end as the operating point: on sg13g2_a21oi_1 it read -7 nW.
FALLBACK = re.compile(r"stepping failed|transient op", re.IGNORECASE)


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    name: str
    levels: dict


@dataclass(frozen=True)
class Terminal:
    """One device terminal on the supply or an input; its current is reported into the device, with PSP's sign."""
    name: str
    instance: str
    kind: str
    terminal: str
    vector: str
    net: str = SUPPLY


@dataclass(frozen=True)
class Channel:
    """A device with its drain or source on the supply or an input, for PSP's drain-source GMIN."""
    instance: str
    drain: str
    source: str
    net: str = SUPPLY


@dataclass(frozen=True)
class Plan:
    pins: tuple
    states: tuple
    terminals: tuple
    channels: tuple
    nodes: dict


def node(port):
    return port.lower()


def safe(name, where):
    if not NAME.fullmatch(name):
        raise KitError(f"{where}: {name!r} cannot name an ngspice vector")
    return name


# --- plan -------------------------------------------------------------------------------------

def states(cell):
    """Every assignment of the cell's inputs, in .inputs order, first pin slowest."""
    return tuple(State("_".join(f"{node(pin)}{level}" for pin, level in zip(cell.inputs, levels)),
                       dict(zip(cell.inputs, levels)))
                 for levels in product(LEVELS, repeat=len(cell.inputs)))


def plan(cell, subcircuit):
    """States, the supply terminals of the lv devices, and the nodes whose voltages the GMIN terms need."""
    where = subcircuit.name
    if tuple(subcircuit.ports) != tuple(cell.ports):
        raise KitError(f"{where}: subcircuit ports {subcircuit.ports}, the cell has {cell.ports}")
    ports = {port: node(port) for port in subcircuit.ports}
    for port, name in ports.items():
        safe(name, f"{where}: port {port}")
    if SUPPLY not in ports:
        raise KitError(f"{where}: no {SUPPLY} port in {subcircuit.ports}")
    pins = tuple(node(pin) for pin in cell.inputs)
    elements = [line.split()[0] for line in subcircuit.text.splitlines()
                if line.strip() and line.strip()[0] not in ".*+xX"]
    if elements:
        raise KitError(f"{where}: elements {', '.join(elements)} are not lv devices, and their supply current "
                       "would be missed")

    sources = (SUPPLY,) + tuple(cell.inputs)
    terminals, channels, nodes = [], [], {}
    for source in sources:
        for instance in subcircuit.instances:
            kind = DEVICE_MODELS.get(instance.model)
            if kind is None:
                if source in instance.nodes:
                    raise KitError(f"{where}: {instance.name} ({instance.model}) is on {source} and is not an lv "
                                   "device")
                continue
            if len(instance.nodes) != len(TERMINALS):
                raise KitError(f"{where}: {instance.name} has {len(instance.nodes)} nodes, expected d g s b")
            name = safe(instance.name.lower(), f"{where}: instance {instance.name}")
            connections = dict(zip(TERMINALS, instance.nodes))
            for terminal, net in connections.items():
                if net == source:
                    terminals.append(Terminal(f"current_{name}_{terminal}", name, kind, terminal,
                                              f"@n.xdut.{name}.n{instance.model}[i{terminal}e]", source))
            if source in (connections["d"], connections["s"]) and connections["d"] != connections["s"]:
                channels.append(Channel(name, connections["d"], connections["s"], source))
                for net in (connections["d"], connections["s"]):
                    if net == SUPPLY or net in nodes:
                        continue
                    deck_node = ports.get(net) or f"xdut.{safe(net.lower(), f'{where}: node {net}')}"
                    nodes[net] = (f"voltage_{safe(net.lower(), f'{where}: node {net}')}", deck_node)
    if not any(terminal.net == SUPPLY for terminal in terminals):
        raise KitError(f"{where}: no lv device has a terminal on {SUPPLY}")
    return Plan(pins, states(cell), tuple(terminals), tuple(channels), nodes)


def deck(cell, subcircuit, corner, header, netlist):
    work = plan(cell, subcircuit)
    vdd = corner.vdd
    probes = [{"name": terminal.name, "vector": terminal.vector} for terminal in work.terminals]
    probes += [{"name": name, "vector": f"v({deck_node})"} for name, deck_node in work.nodes.values()]
    text = decks.render(
        TEMPLATE, title=f"leakage {cell.name} {corner.name}", header=header, netlist=netlist, cell=cell.name,
        vdd=repr(vdd), nodes=[node(port) for port in cell.ports], output=node(cell.output), pins=work.pins,
        states=[{"name": state.name, "levels": {node(pin): repr(level * vdd) for pin, level in state.levels.items()}}
                for state in work.states],
        probes=probes, options=OPTIONS, digits=ngspice.SIGNIFICANT_DIGITS - 1)
    return work, text


# --- figures ----------------------------------------------------------------------------------

def device_current(reported, voltages, work, vdd, net=SUPPLY):
    """Current into the lv devices from one net (the supply or an input): PSP's terminal currents plus its
    drain-source GMIN.

    reported maps terminal names to PSP's values, voltages maps subcircuit nodes to volts (the supply
    node may be left out).
    """
    total = 0.0
    for terminal in work.terminals:
        if terminal.net == net:
            total += POLARITY[terminal.kind] * reported[terminal.name]
    levels = {**voltages, SUPPLY: vdd}
    for channel in work.channels:
        if channel.net == net:
            drain_to_source = PSP_GMIN_S * (levels[channel.drain] - levels[channel.source])
            total += drain_to_source if channel.drain == net else -drain_to_source
    return total


def series(stdout, name, count, where):
    values = ngspice.echoed(stdout, name)
    if len(values) != count:
        raise ngspice.RunError(f"{where}: {len(values)} values of {name}, the plan has {count}")
    return values


def read(stdout, cell, work, vdd, where):
    """Per state: the echoed levels must equal the plan, and a driven output must sit at its rail."""
    count = len(work.states)
    ngspice.compare_echo(stdout, "supply_level", [vdd] * count, where)
    for pin, name in zip(cell.inputs, work.pins):
        ngspice.compare_echo(stdout, f"level_{name}", [state.levels[pin] * vdd for state in work.states], where)
    supply = series(stdout, "supply_current", count, where)
    output = series(stdout, "output_voltage", count, where)
    drives = {pin: series(stdout, f"input_current_{name}", count, where) for pin, name in zip(cell.inputs, work.pins)}
    reported = {terminal.name: series(stdout, terminal.name, count, where) for terminal in work.terminals}
    voltages = {net: series(stdout, name, count, where) for net, (name, _) in work.nodes.items()}

    found = []
    for index, state in enumerate(work.states):
        # An off tri-state output floats where the leakage of its two off stacks balances (0.63 V with A low and
        # 1.08 V with A high on sg13g2_ebufn_2 at tt), and its leakage is taken there. ngspice's gmin option does
        # not reach the OSDI devices (1e-9 S moved nothing); only PSP's own GMIN acts. ngspice's rshunt of 1 Tohm
        # from every node moved that output by up to 54 mV and the leakage by up to 6.6% there; it is left off.
        level = cell.value(state.levels)
        if level is not None and abs(output[index] - level * vdd) > OUTPUT_TOLERANCE_V:
            raise LeakageError(f"{where}: state {when(state.levels)}: the output is at {output[index]!r} V, "
                               f"its level is {level} at {vdd!r} V")
        # ngspice reports a source's current from + to -, so a delivering source reads negative. The figure is the
        # power of all sources, the inputs' included: an input held high feeds gate leakage into the cell, up to
        # three quarters of the whole on sg13g2_a21oi_1 with every input high.
        current = -supply[index]
        at_state = {name: values[index] for name, values in reported.items()}
        at_nodes = {net: values[index] for net, values in voltages.items()}
        devices = device_current(at_state, at_nodes, work, vdd)
        input_power = sum(-state.levels[pin] * vdd * values[index] for pin, values in drives.items())
        device_input_power = sum(state.levels[pin] * vdd * device_current(at_state, {**at_nodes, **{
            p: state.levels[p] * vdd for p in cell.inputs}}, work, vdd, pin) for pin in cell.inputs)
        found.append({
            "levels": dict(state.levels), "when": when(state.levels), "output_level": level,
            "output_v": output[index], "current_a": current, "supply_power_w": vdd * current,
            "input_current_a": {pin: -values[index] for pin, values in drives.items()},
            "input_power_w": input_power, "power_w": vdd * current + input_power,
            "device_current_a": devices, "device_input_power_w": device_input_power,
            "device_power_w": vdd * devices + device_input_power,
        })
    return found


def converged(text, where):
    """ngspice's notes must show no operating point that gave up on Newton's method."""
    notes = [line.strip() for line in text.splitlines() if FALLBACK.search(line)]
    if notes:
        raise ngspice.RunError(f"{where}: an operating point did not converge: " + " | ".join(notes[:4]))


def measure(folder, cell, subcircuit, corner, header, netlist, spiceinit):
    """All input states of one cell in one ngspice run."""
    work, text = deck(cell, subcircuit, corner, header, netlist)
    folder = ngspice.prepare(folder, spiceinit, {"deck.sp": text})
    stdout = ngspice.execute(folder)
    where = str(folder / "deck.sp")
    converged(stdout + (folder / "stderr.txt").read_text(), where)
    found = read(stdout, cell, work, corner.vdd, where)
    return {"cell": cell.name, "corner": corner.name, "vdd_v": corner.vdd, "states": found}


def jobs(kit, corner, names, build):
    """One job per cell, run under build/runs/<corner>/<cell>/leakage."""
    found = {}
    for name in names:
        cell = cell_of(kit, name)
        header, netlist = inputs(kit, corner, name, build)
        folder = Path(build) / "runs" / corner.name / name / "leakage"
        found[name] = partial(measure, folder, cell, kit.subcircuits[name], corner, header, netlist,
                              kit.spiceinit_path)
    return found


# --- Liberty entries and our check ------------------------------------------------------------

def unit_watts(text):
    """A Liberty leakage_power_unit such as "1pW", in watts."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnum]?)W\s*", text) if isinstance(text, str) else None
    if not match:
        raise LeakageError(f"leakage_power_unit {text!r} is not a number and a unit of watts")
    return float(match.group(1)) * UNIT_PREFIXES[match.group(2)]


UNIT_W = unit_watts(header_module.UNITS["leakage_power_unit"])


def written(value):
    """A figure as Liberty carries it: six significant digits."""
    return float(f"{value:.{WRITTEN_DIGITS}g}")


def figure(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LeakageError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise LeakageError(f"{where}: {value!r} is not a finite number")
    return value


def positive(value, where):
    value = figure(value, where)
    if value <= 0.0:
        raise LeakageError(f"{where}: {value!r} is not above zero")
    return value


def entries(result):
    """The states of one result, checked: every input assignment once, its when, both powers positive."""
    where = f"leakage of {result.get('cell', '?')}" if isinstance(result, dict) else "leakage"
    found = result.get("states") if isinstance(result, dict) else None
    if not isinstance(found, list) or not found:
        raise LeakageError(f"{where}: no states")
    pins = None
    seen = set()
    checked = []
    for entry in found:
        levels = entry.get("levels") if isinstance(entry, dict) else None
        if not isinstance(levels, dict) or not levels or any(
                isinstance(level, bool) or level not in LEVELS for level in levels.values()):
            raise LeakageError(f"{where}: {entry!r} has no levels of 0 and 1")
        if pins is None:
            pins = tuple(levels)
        if tuple(levels) != pins:
            raise LeakageError(f"{where}: state {levels} names pins other than {list(pins)}")
        label = when(levels)
        if entry.get("when") != label:
            raise LeakageError(f"{where}: state {levels} carries when {entry.get('when')!r}, expected {label!r}")
        if label in seen:
            raise LeakageError(f"{where}: state {label} is given twice")
        seen.add(label)
        checked.append((label, positive(entry.get("power_w"), f"{where}: {label} power_w"),
                        positive(entry.get("device_power_w"), f"{where}: {label} device_power_w")))
    if len(checked) != len(LEVELS) ** len(pins):
        raise LeakageError(f"{where}: {len(checked)} states of {len(pins)} pins, expected {len(LEVELS) ** len(pins)}")
    return checked


def record(result, unit_w):
    """Liberty entries: leakage_power per state and cell_leakage_power, their mean, in unit_w."""
    unit_w = positive(unit_w, "leakage_power_unit")
    checked = entries(result)
    mean = sum(power for _, power, _ in checked) / len(checked)
    return {"cell_leakage_power": written(mean / unit_w),
            "states": [{"when": label, "value": written(power / unit_w)} for label, power, _ in checked]}


def check(results, bound, unit_w=UNIT_W):
    """Every written figure against the device currents of the same state, within bound (%).

    Returns one row per state and per cell_leakage_power, and whether every row is within the bound.
    """
    bound = positive(bound, "leakage bound")
    unit_w = positive(unit_w, "leakage_power_unit")
    if not isinstance(results, dict) or not results:
        raise LeakageError("leakage check: no results")
    unit = next((f"{prefix}W" for prefix, scale in UNIT_PREFIXES.items() if scale == unit_w), f"units of {unit_w:g} W")

    rows = []
    for name, result in results.items():
        if not isinstance(result, dict) or result.get("cell") != name:
            raise LeakageError(f"leakage check: the result under {name} is not one of {name}")
        checked = entries(result)
        liberty = record(result, unit_w)
        seconds = [(label, device / unit_w) for label, _, device in checked]
        seconds.append(("", sum(device for _, _, device in checked) / len(checked) / unit_w))
        values = [state["value"] for state in liberty["states"]] + [liberty["cell_leakage_power"]]
        for (label, second), value in zip(seconds, values):
            error = abs(value - second) / second * 100.0
            entry = "leakage_power" if label else "cell_leakage_power"
            state = f"state {label}" if label else "cell_leakage_power"
            passed = error <= bound
            rows.append({"cell": name, "entry": entry, "when": label, "written": value, "second": second,
                         "error_pct": error, "passed": passed,
                         "message": f"{name} {state}: written {value!r} {unit}, device currents give "
                                    f"{second:.7g} {unit}, apart by {error:.4g}% against a bound of {bound:g}%"})
    return rows, all(row["passed"] for row in rows)
