"""Pin and Z capacitance of the tri-state cells: charge over swing, and the 1 MHz AC integral over the swing."""

import math
import numbers
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from ubet import decks, ngspice
from ubet.timing.cells import tristate_cell

# first load of the TIMING_DELAY_7x7ds1 template's index_2, times the drive number
LOAD_PER_DRIVE_PF = 0.001
# rail to rail at a 20-80% time of 0.1 ns
PIN_RAMP_NS = 0.1 / 0.6
Z_RAMP_NS = 1.0
DELAY_NS = 0.1
SETTLE_NS = 2.0
MAXIMUM_STEP_NS = 0.002
SETTLE_TAIL_NS = 0.5
# At the end of the Z window the charge of the last 0.5 ns still differs from that of the 0.5 ns
# before by up to 0.12% of Q (subthreshold tails of the off output stage), so 1% is allowed.
SETTLE_FRACTION = 0.01
FREQUENCY = 1e6
# 5 mV steps: the data pin's Miller peak near 0.58 V is about 50 mV wide, and doubling the step
# moved no integral of the six cells by more than 0.003%.
SWEEP_INTERVALS = 240
RESOLUTION_FRACTION = 0.001
LEVEL_TOLERANCE_V = 1e-6
LEVELS = (0, 1)
EDGES = ("rise", "fall")


class CapacitanceError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One transient: the driven pin moves rail to rail while the other pins hold their levels (V)."""
    name: str
    pin: str
    edge: str
    other: str
    other_level: int
    levels: dict
    swings: dict

    @property
    def driven(self):
        return node(self.pin)

    @property
    def start(self):
        return self.levels[self.driven]

    @property
    def end(self):
        return self.levels[self.driven] + self.swings[self.driven]


@dataclass(frozen=True)
class Sweep:
    """One AC sweep: the driven pin's DC level steps over the swing while the other pins hold (V)."""
    name: str
    pin: str
    other: str
    other_level: int
    levels: dict

    @property
    def driven(self):
        return node(self.pin)


def node(port):
    return port.lower()


def figure(value, where):
    """A finite real number; bool and text are refused."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CapacitanceError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise CapacitanceError(f"{where}: {value!r} is not a finite number")
    return value


def positive(value, where):
    value = figure(value, where)
    if value <= 0.0:
        raise CapacitanceError(f"{where}: {value!r} is not a positive capacitance")
    return value


def sweep_levels(vdd):
    """The DC levels of every AC sweep, as the deck computes them: k times the step."""
    step = vdd / SWEEP_INTERVALS
    return np.arange(SWEEP_INTERVALS + 1) * step, step


# --- plans ------------------------------------------------------------------------------------

def edge_point(pin, rising, other, other_level, held, vdd):
    """A transient of pin from rail to rail; held maps the other driven nodes to their levels in V."""
    name = "rise" if rising else "fall"
    levels = dict(held)
    levels[node(pin)] = 0.0 if rising else vdd
    swings = {driven: 0.0 for driven in levels}
    swings[node(pin)] = vdd if rising else -vdd
    label = f"{node(pin)}_{name}_{node(other)}{other_level}"
    return Edge(label, pin, name, other, other_level, levels, swings)


def ac_sweep(pin, other, other_level, held):
    levels = dict(held)
    levels[node(pin)] = 0.0
    return Sweep(f"{node(pin)}_ac_{node(other)}{other_level}", pin, other, other_level, levels)


def pin_plan(cell, vdd, second=()):
    """Both edges of the data and enable pins at each level of the other; AC sweeps at the named states."""
    pins = (cell.data, cell.enable)
    edges = []
    for pin in pins:
        other = cell.enable if pin == cell.data else cell.data
        for level in LEVELS:
            for rising in (True, False):
                edges.append(edge_point(pin, rising, other, level, {node(other): level * vdd}, vdd))
    sweeps = []
    for pin, level in second:
        if pin not in pins or isinstance(level, bool) or level not in LEVELS:
            raise CapacitanceError(f"{cell.name}: no second simulation for pin {pin!r} at level {level!r}")
        other = cell.enable if pin == cell.data else cell.data
        sweeps.append(ac_sweep(pin, other, level, {node(other): level * vdd}))
    return [node(p) for p in pins], edges, sweeps


def z_plan(cell, vdd):
    """Both edges of Z and its AC sweep, at each level of the data pin."""
    edges, sweeps = [], []
    for level in LEVELS:
        held = {node(cell.data): level * vdd}
        for rising in (True, False):
            edges.append(edge_point(cell.output, rising, cell.data, level, held, vdd))
        sweeps.append(ac_sweep(cell.output, cell.data, level, held))
    return [node(cell.data), node(cell.output)], edges, sweeps


# --- figures from the waveforms ---------------------------------------------------------------

def cumulative_charge(time, current):
    """Charge delivered into the circuit by a source whose current ngspice reports from + to - terminal."""
    return -np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))


def charge_capacitance(time, voltage, current, start, end, tail, where):
    """Q / (end - start), Q integrated over the whole window by the trapezoidal rule.

    The window must be settled: the charge of its last tail (s) must equal that of the tail before
    within SETTLE_FRACTION of Q, so a steady leakage or driver current passes and a moving one fails.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (len(time) == len(voltage) == len(current)) or len(time) < 2:
        raise CapacitanceError(f"{where}: {len(time)} time, {len(voltage)} voltage and {len(current)} "
                               f"current samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise CapacitanceError(f"{where}: a sample is not finite")
    if np.any(np.diff(time) <= 0.0):
        raise CapacitanceError(f"{where}: time is not strictly increasing")
    if end == start:
        raise CapacitanceError(f"{where}: the planned swing is zero")
    for label, value, wanted in (("starts", float(voltage[0]), start), ("ends", float(voltage[-1]), end)):
        if abs(value - wanted) > LEVEL_TOLERANCE_V:
            raise CapacitanceError(f"{where}: the driven pin {label} at {value!r} V, the plan has {wanted!r} V")
    if time[-1] - time[0] < 2.0 * tail:
        raise CapacitanceError(f"{where}: the window of {time[-1] - time[0]!r} s is shorter than two tails")

    charge = cumulative_charge(time, current)
    total = float(charge[-1])
    marks = np.interp([time[-1] - 2.0 * tail, time[-1] - tail], time, charge)
    last, previous = total - float(marks[1]), float(marks[1] - marks[0])
    if abs(last - previous) > SETTLE_FRACTION * abs(total):
        raise CapacitanceError(f"{where}: not settled: {last!r} C in the last {tail!r} s after {previous!r} C "
                               f"in the one before, of {total!r} C in all")
    return total / (end - start)


def ac_capacitance(levels, currents, frequency, where):
    """C(V) = -Im(I) / (2 pi f), integrated over the levels and divided by the swing.

    Returns the integral on every level and on every other level; they must agree within
    RESOLUTION_FRACTION, which shows that the step resolves the switching region.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(levels) != len(currents) or len(levels) < 3 or len(levels) % 2 == 0:
        raise CapacitanceError(f"{where}: {len(levels)} levels and {len(currents)} currents, an odd count "
                               f"of three or more is needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise CapacitanceError(f"{where}: a level or current is not finite")
    if np.any(np.diff(levels) <= 0.0):
        raise CapacitanceError(f"{where}: levels are not strictly increasing")
    curve = -currents / (2.0 * math.pi * frequency)
    swing = float(levels[-1] - levels[0])
    fine = float(np.sum(0.5 * (curve[1:] + curve[:-1]) * np.diff(levels))) / swing
    coarse_levels, coarse_curve = levels[::2], curve[::2]
    coarse = float(np.sum(0.5 * (coarse_curve[1:] + coarse_curve[:-1]) * np.diff(coarse_levels))) / swing
    if abs(fine - coarse) > RESOLUTION_FRACTION * abs(fine):
        raise CapacitanceError(f"{where}: the AC integral is {fine!r} F on every level and {coarse!r} F on every "
                               f"other level, apart by more than {RESOLUTION_FRACTION:g} of it")
    return fine, coarse


# --- runs -------------------------------------------------------------------------------------

def deck(template, title, cell, header, netlist, vdd, pins, edges, sweeps, ramp_ns, **extra):
    levels, step = sweep_levels(vdd)
    return decks.render(
        template, title=title, header=header, netlist=netlist, cell=cell.name, vdd=repr(vdd),
        nodes=[node(port) for port in cell.ports], output=node(cell.output), pins=pins,
        points=[{"name": point.name, "levels": {pin: repr(point.levels[pin]) for pin in pins},
                 "swings": {pin: repr(point.swings[pin]) for pin in pins}} for point in edges],
        sweeps=[{"name": sweep.name, "driven": sweep.driven, "levels": {pin: repr(sweep.levels[pin]) for pin in pins}}
                for sweep in sweeps],
        sweep_count=len(levels), sweep_step=repr(step), frequency=f"{FREQUENCY:g}",
        delay=seconds(DELAY_NS), ramp_end=seconds(DELAY_NS + ramp_ns), step=seconds(MAXIMUM_STEP_NS),
        stop=seconds(DELAY_NS + ramp_ns + SETTLE_NS), digits=ngspice.SIGNIFICANT_DIGITS - 1, **extra)


def seconds(nanoseconds):
    return f"{nanoseconds * 1e-9:.12g}"


def simulate(folder, text, spiceinit, pins, edges, sweeps, vdd):
    """Run one deck; the charge capacitance of every edge and the AC integrals of every sweep, in F."""
    folder = ngspice.prepare(folder, spiceinit, {"deck.sp": text})
    stdout = ngspice.execute(folder)
    where = str(folder / "deck.sp")

    for pin in pins:
        ngspice.compare_echo(stdout, f"tran_level_{pin}", [point.levels[pin] for point in edges], where)
        ngspice.compare_echo(stdout, f"tran_swing_{pin}", [point.swings[pin] for point in edges], where)
    levels, _ = sweep_levels(vdd)
    for pin in pins:
        planned = [level if pin == sweep.driven else sweep.levels[pin] for sweep in sweeps for level in levels]
        ngspice.compare_echo(stdout, f"ac_level_{pin}", planned, where)
        ngspice.compare_echo(stdout, f"ac_swing_{pin}", [0.0] * len(planned), where)
        ngspice.compare_echo(stdout, f"ac_magnitude_{pin}",
                             [1.0 if pin == sweep.driven else 0.0 for sweep in sweeps for _ in levels], where)

    charges = {}
    columns = ["time"] + [name for pin in pins for name in (f"v({pin})", f"i(vlevel_{pin})")]
    for point in edges:
        data = ngspice.read_wrdata(folder / f"{point.name}.txt", columns)
        for pin in pins:
            if pin != point.driven and np.any(np.abs(data[f"v({pin})"] - point.levels[pin]) > LEVEL_TOLERANCE_V):
                raise CapacitanceError(f"{where}: {point.name}: pin {pin} leaves its level of "
                                       f"{point.levels[pin]!r} V")
        charges[point.name] = charge_capacitance(
            data["time"], data[f"v({point.driven})"], data[f"i(vlevel_{point.driven})"], point.start, point.end,
            SETTLE_TAIL_NS * 1e-9, f"{where}: {point.name}")

    currents = ngspice.echoed(stdout, "ac_current")
    if len(currents) != len(sweeps) * len(levels):
        raise CapacitanceError(f"{where}: {len(currents)} AC currents, the plan has {len(sweeps) * len(levels)}")
    integrals = {}
    for index, sweep in enumerate(sweeps):
        part = currents[index * len(levels):(index + 1) * len(levels)]
        integrals[sweep.name] = ac_capacitance(levels, part, FREQUENCY, f"{where}: {sweep.name}")
    return charges, integrals


def measure_pins(folder, cell, corner, header, netlist, spiceinit, second=()):
    """Charge capacitance of the data and enable pins; second names (pin, other level) states to sweep in AC."""
    vdd = corner.vdd
    load = LOAD_PER_DRIVE_PF * cell.drive
    pins, edges, sweeps = pin_plan(cell, vdd, second)
    text = deck("pincap.sp.j2", f"pincap {cell.name} {corner.name}", cell, header, netlist, vdd, pins, edges,
                sweeps, PIN_RAMP_NS, load=f"{load * 1e-12!r}")
    charges, integrals = simulate(folder, text, spiceinit, pins, edges, sweeps, vdd)
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd_v": vdd,
        "load_pf": load,
        "edges": [{"pin": point.pin, "edge": point.edge, "other_pin": point.other, "other_level": point.other_level,
                   "capacitance_pf": charges[point.name] * 1e12} for point in edges],
        "second": [{"pin": sweep.pin, "other_pin": sweep.other, "other_level": sweep.other_level,
                    "ac_capacitance_pf": integrals[sweep.name][0] * 1e12,
                    "ac_coarse_capacitance_pf": integrals[sweep.name][1] * 1e12} for sweep in sweeps],
    }


def measure_z(folder, cell, corner, header, netlist, spiceinit, enable_level=None):
    """Charge capacitance of Z on each edge and its AC integral, at each data level, enable at enable_level.

    enable_level (0 or 1) defaults to the cell's off level.
    """
    vdd = corner.vdd
    if enable_level is None:
        enable_level = cell.enable_off
    if isinstance(enable_level, bool) or enable_level not in LEVELS:
        raise CapacitanceError(f"{cell.name}: enable level {enable_level!r} is not 0 or 1")
    pins, edges, sweeps = z_plan(cell, vdd)
    text = deck("zcap.sp.j2", f"zcap {cell.name} {corner.name}", cell, header, netlist, vdd, pins, edges, sweeps,
                Z_RAMP_NS, enable=node(cell.enable), enable_level=repr(enable_level * vdd))
    charges, integrals = simulate(folder, text, spiceinit, pins, edges, sweeps, vdd)
    levels = {}
    for level in LEVELS:
        figures = {f"{point.edge}_pf": charges[point.name] * 1e12 for point in edges if point.other_level == level}
        fine, coarse = next(integrals[sweep.name] for sweep in sweeps if sweep.other_level == level)
        levels[str(level)] = {**figures, "ac_pf": fine * 1e12, "ac_coarse_pf": coarse * 1e12}
    return {"cell": cell.name, "corner": corner.name, "vdd_v": vdd, "enable_level": enable_level,
            "a_levels": levels}


# --- jobs and records -------------------------------------------------------------------------

def inputs(kit, corner, name, build):
    """Header and netlist files under build/runs/<corner>/inputs/, as the device page writes them."""
    folder = Path(build) / "runs" / corner.name / "inputs"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner.header())
    netlist = folder / f"{name}.spice"
    netlist.write_text(kit.subcircuits[kit.check_cell(name)].text)
    return header, netlist


def second_states(cell):
    """The second simulation's state per pin: the data pin with the driver on, the enable pin at data 0."""
    return ((cell.data, cell.enable_on), (cell.enable, 0))


def pin_jobs(kit, corner, cells, build):
    jobs = {}
    for name in cells:
        cell = tristate_cell(kit, name)
        header, netlist = inputs(kit, corner, name, build)
        folder = Path(build) / "runs" / corner.name / name / "pincap"
        jobs[name] = partial(measure_pins, folder, cell, corner, header, netlist, kit.spiceinit_path,
                             second_states(cell))
    return jobs


def z_jobs(kit, corner, cells, build):
    jobs = {}
    for name in cells:
        cell = tristate_cell(kit, name)
        header, netlist = inputs(kit, corner, name, build)
        folder = Path(build) / "runs" / corner.name / name / "zcap"
        jobs[name] = partial(measure_z, folder, cell, corner, header, netlist, kit.spiceinit_path)
    return jobs


def pin_record(results):
    """Per pin and edge: the larger over the other pin's levels, their range, and the mean of the edges."""
    where = f"pin capacitance of {results.get('cell', '?')}" if isinstance(results, dict) else "pin capacitance"
    entries = results.get("edges") if isinstance(results, dict) else None
    if not isinstance(entries, list) or not entries:
        raise CapacitanceError(f"{where}: no edges")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise CapacitanceError(f"{where}: {entry!r} is not an edge entry")
        key = (entry.get("pin"), entry.get("edge"), entry.get("other_level"))
        label = f"{where}: pin {key[0]} {key[1]} at other level {key[2]!r}"
        if key[1] not in EDGES or key[2] not in LEVELS or isinstance(key[2], bool):
            raise CapacitanceError(f"{label}: unknown edge or level")
        if key in found:
            raise CapacitanceError(f"{label} is given twice")
        found[key] = positive(entry.get("capacitance_pf"), label)
    pins = sorted({key[0] for key in found}, key=str)
    if len(pins) != 2:
        raise CapacitanceError(f"{where}: pins {pins}, expected the data and the enable pin")

    record = {}
    for pin in pins:
        entry = {"direction": "input"}
        for name in EDGES:
            missing = [level for level in LEVELS if (pin, name, level) not in found]
            if missing:
                raise CapacitanceError(f"{where}: pin {pin} {name} has no figure at other level {missing}")
            values = [found[(pin, name, level)] for level in LEVELS]
            entry[f"{name}_capacitance_pf"] = max(values)
            entry[f"{name}_capacitance_range_pf"] = [min(values), max(values)]
        entry["capacitance_pf"] = 0.5 * (entry["rise_capacitance_pf"] + entry["fall_capacitance_pf"])
        record[pin] = entry
    return record


def z_record(results):
    """Rise and fall: the larger over the data levels; capacitance: their mean."""
    where = f"Z capacitance of {results.get('cell', '?')}" if isinstance(results, dict) else "Z capacitance"
    levels = results.get("a_levels") if isinstance(results, dict) else None
    expected = [str(level) for level in LEVELS]
    if not isinstance(levels, dict) or sorted(levels, key=repr) != expected:
        found = sorted(levels, key=repr) if isinstance(levels, dict) else levels
        raise CapacitanceError(f"{where}: data levels {found!r}, expected {expected}")
    largest = {}
    for name in EDGES:
        values = []
        for level in expected:
            entry = levels[level]
            if not isinstance(entry, dict) or f"{name}_pf" not in entry:
                raise CapacitanceError(f"{where}: no {name} figure at data level {level}")
            values.append(positive(entry[f"{name}_pf"], f"{where}: {name} at data level {level}"))
        largest[name] = max(values)
    return {"direction": "output", "capacitance_pf": 0.5 * (largest["rise"] + largest["fall"]),
            "rise_capacitance_pf": largest["rise"], "fall_capacitance_pf": largest["fall"]}
