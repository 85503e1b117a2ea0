"""Pin and Z capacitance of the tri-state cells: charge over swing, and the 1 MHz AC integral over the swing."""

import math
import numbers
from dataclasses import dataclass
from functools import partial
from itertools import product
from pathlib import Path

import numpy as np

from ubet import decks, ngspice
from ubet.timing.cells import cell_of, tristate_cell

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
# 2.5 mV steps: the Miller peaks of the input pins are about 50 mV wide, and at 5 mV steps the integral
# of sg13g2_a21oi_1 A2 on every other level differed from that on every level by 0.108%, past the 0.1%
# resolution limit (0.019% at 2.5 mV).
SWEEP_INTERVALS = 480
RESOLUTION_FRACTION = 0.001
LEVEL_TOLERANCE_V = 1e-6
LEVELS = (0, 1)
EDGES = ("rise", "fall")


class CapacitanceError(ValueError):
    pass


class Held:
    """The held state of an edge or sweep: (pin, level) pairs of the other signal pins, in input order."""

    @property
    def driven(self):
        return node(self.pin)

    @property
    def other(self):
        return self.state[0][0] if len(self.state) == 1 else None

    @property
    def other_level(self):
        return self.state[0][1] if len(self.state) == 1 else None

    @property
    def label(self):
        return state_label(self.state)


@dataclass(frozen=True)
class Edge(Held):
    """One transient: the driven pin moves rail to rail while the other pins hold their levels (V)."""
    name: str
    pin: str
    edge: str
    state: tuple
    levels: dict
    swings: dict

    @property
    def start(self):
        return self.levels[self.driven]

    @property
    def end(self):
        return self.levels[self.driven] + self.swings[self.driven]


@dataclass(frozen=True)
class Sweep(Held):
    """One AC sweep: the driven pin's DC level steps over the swing while the other pins hold (V)."""
    name: str
    pin: str
    state: tuple
    levels: dict


def state_label(state):
    """A held state as text, "A2=1 B1=0"; empty for a cell with one input."""
    return " ".join(f"{pin}={level}" for pin, level in state)


def state_name(state):
    return "_".join(f"{node(pin)}{level}" for pin, level in state) or "alone"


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

def edge_point(pin, rising, state, vdd, held=None):
    """A transient of pin from rail to rail; state holds the other signal pins, held any further driven nodes."""
    name = "rise" if rising else "fall"
    levels = {node(other): level * vdd for other, level in state}
    levels.update(held or {})
    levels[node(pin)] = 0.0 if rising else vdd
    swings = {driven: 0.0 for driven in levels}
    swings[node(pin)] = vdd if rising else -vdd
    return Edge(f"{node(pin)}_{name}_{state_name(state)}", pin, name, tuple(state), levels, swings)


def ac_sweep(pin, state, vdd):
    levels = {node(other): level * vdd for other, level in state}
    levels[node(pin)] = 0.0
    return Sweep(f"{node(pin)}_ac_{state_name(state)}", pin, tuple(state), levels)


def states(pins):
    """Every assignment of the levels to pins, first pin slowest."""
    return [tuple(zip(pins, levels)) for levels in product(LEVELS, repeat=len(pins))]


def pin_plan(cell, vdd, second=()):
    """Both edges of every input pin at each state of the others; AC sweeps at the named states.

    second holds (pin, state) pairs; state is a mapping of the other pins to levels, or, for a cell of two
    inputs, the other pin's level alone.
    """
    pins = tuple(cell.inputs)
    edges = []
    for pin in pins:
        others = [other for other in pins if other != pin]
        for state in states(others):
            for rising in (True, False):
                edges.append(edge_point(pin, rising, state, vdd))
    sweeps = []
    for pin, state in second:
        others = [other for other in pins if other != pin]
        if isinstance(state, numbers.Integral) and not isinstance(state, bool) and len(others) == 1:
            state = {others[0]: state}
        if (pin not in pins or not isinstance(state, dict) or sorted(state) != sorted(others)
                or any(isinstance(level, bool) or level not in LEVELS for level in state.values())):
            raise CapacitanceError(f"{cell.name}: no second simulation for pin {pin!r} at level {state!r}")
        sweeps.append(ac_sweep(pin, tuple((other, state[other]) for other in others), vdd))
    return [node(p) for p in pins], edges, sweeps


def z_plan(cell, vdd):
    """Both edges of Z and its AC sweep, at each level of the data pin."""
    edges, sweeps = [], []
    for level in LEVELS:
        state = ((cell.data, level),)
        for rising in (True, False):
            edges.append(edge_point(cell.output, rising, state, vdd))
        sweeps.append(ac_sweep(cell.output, state, vdd))
    return [node(cell.data), node(cell.output)], edges, sweeps


# --- figures from the waveforms ---------------------------------------------------------------

def cumulative_charge(time, current):
    """Charge delivered into the circuit by a source whose current ngspice reports from + to - terminal."""
    return -np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))


def samples(time, voltage, current, start, end, where):
    """The waveform as float arrays, refused when short, unequal, not finite, not increasing in time, or off the
    planned start and end levels."""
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
    return time, voltage, current


def charge_capacitance(time, voltage, current, start, end, tail, where):
    """Q / (end - start), Q integrated over the whole window by the trapezoidal rule.

    The window must be settled: the charge of its last tail (s) must equal that of the tail before
    within SETTLE_FRACTION of Q, so a steady leakage or driver current passes and a moving one fails.
    """
    time, voltage, current = samples(time, voltage, current, start, end, where)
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


def threshold_capacitance(time, voltage, current, start, end, fraction, where):
    """Q / (threshold - start): Q from the start of the window to the first crossing of the threshold, the level
    fraction of the way from start to end, where a delay is read."""
    fraction = figure(fraction, f"{where}: threshold")
    if not 0.0 < fraction < 1.0:
        raise CapacitanceError(f"{where}: threshold {fraction!r} of the swing is not between 0 and 1")
    time, voltage, current = samples(time, voltage, current, start, end, where)
    level = start + fraction * (end - start)

    # the first sample at or past the threshold, towards the end level
    past = np.nonzero((voltage - level) * np.sign(end - start) >= 0.0)[0]
    index = int(past[0])
    if index == 0:
        raise CapacitanceError(f"{where}: the driven pin starts past the threshold {level!r} V")
    share = (level - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
    crossing = float(time[index - 1] + share * (time[index] - time[index - 1]))

    charge = cumulative_charge(time, current)
    return float(np.interp(crossing, time, charge)) / (level - start)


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


def threshold_part(count, fraction, rising, where):
    """The slice of the sweep levels from the starting rail of an edge to its threshold, fraction of VDD.

    The threshold must fall on an even level, so that the every-other-level integral ends there too.
    """
    fraction = figure(fraction, f"{where}: threshold")
    intervals = count - 1
    index = round(fraction * intervals)
    if not 0.0 < fraction < 1.0 or abs(index - fraction * intervals) > 1e-9 or index % 2:
        raise CapacitanceError(f"{where}: threshold {fraction!r} of the swing is not an even level of "
                               f"{intervals} intervals")
    return slice(0, index + 1) if rising else slice(index, count)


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


def simulate(folder, text, spiceinit, pins, edges, sweeps, vdd, thresholds=None):
    """Run one deck; the charge capacitance of every edge and the AC currents of every sweep.

    Returns charges (F) by edge name, and currents (A) by sweep name, one per sweep level. With thresholds
    (fractions of the swing by edge name), charges also holds (name, "threshold") figures up to that threshold.
    """
    folder = ngspice.prepare(folder, spiceinit, {"deck.sp": text})
    stdout = ngspice.execute(folder)
    where = str(folder / "deck.sp")

    for pin in pins:
        ngspice.compare_echo(stdout, f"tran_level_{pin}", [point.levels[pin] for point in edges], where)
        ngspice.compare_echo(stdout, f"tran_swing_{pin}", [point.swings[pin] for point in edges], where)
    levels, _ = sweep_levels(vdd)
    ngspice.compare_echo(stdout, "ac_level", [level for _ in sweeps for level in levels], where)
    for pin in pins:
        ngspice.compare_echo(stdout, f"ac_held_level_{pin}",
                             [sweep.levels[pin] for sweep in sweeps if pin != sweep.driven], where)
        ngspice.compare_echo(stdout, f"ac_swing_{pin}", [0.0] * len(sweeps), where)
        ngspice.compare_echo(stdout, f"ac_magnitude_{pin}", [1.0 if pin == sweep.driven else 0.0 for sweep in sweeps],
                             where)

    charges = {}
    columns = ["time"] + [name for pin in pins for name in (f"v({pin})", f"i(vlevel_{pin})")]
    for point in edges:
        data = ngspice.read_wrdata(folder / f"{point.name}.txt", columns)
        for pin in pins:
            if pin != point.driven and np.any(np.abs(data[f"v({pin})"] - point.levels[pin]) > LEVEL_TOLERANCE_V):
                raise CapacitanceError(f"{where}: {point.name}: pin {pin} leaves its level of "
                                       f"{point.levels[pin]!r} V")
        waveform = (data["time"], data[f"v({point.driven})"], data[f"i(vlevel_{point.driven})"])
        charges[point.name] = charge_capacitance(*waveform, point.start, point.end, SETTLE_TAIL_NS * 1e-9,
                                                 f"{where}: {point.name}")
        if thresholds is not None:
            charges[(point.name, "threshold")] = threshold_capacitance(
                *waveform, point.start, point.end, thresholds[point.edge], f"{where}: {point.name}")

    currents = ngspice.echoed(stdout, "ac_current")
    if len(currents) != len(sweeps) * len(levels):
        raise CapacitanceError(f"{where}: {len(currents)} AC currents, the plan has {len(sweeps) * len(levels)}")
    swept = {sweep.name: np.asarray(currents[index * len(levels):(index + 1) * len(levels)], dtype=float)
             for index, sweep in enumerate(sweeps)}
    return charges, swept


def integrals(levels, swept, where):
    """The AC integral over the whole swing of each sweep, (every level, every other level) in F."""
    return {name: ac_capacitance(levels, currents, FREQUENCY, f"{where}: {name}") for name, currents in swept.items()}


def measure_pins(folder, cell, corner, header, netlist, spiceinit, second=()):
    """Charge capacitance of the data and enable pins; second names (pin, other level) states to sweep in AC."""
    vdd = corner.vdd
    load = LOAD_PER_DRIVE_PF * cell.drive
    pins, edges, sweeps = pin_plan(cell, vdd, second)
    text = deck("pincap.sp.j2", f"pincap {cell.name} {corner.name}", cell, header, netlist, vdd, pins, edges,
                sweeps, PIN_RAMP_NS, load=f"{load * 1e-12!r}")
    charges, swept = simulate(folder, text, spiceinit, pins, edges, sweeps, vdd)
    whole = integrals(sweep_levels(vdd)[0], swept, str(folder / "deck.sp"))
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd_v": vdd,
        "load_pf": load,
        "edges": [{"pin": point.pin, "edge": point.edge, "state": point.label, "other_pin": point.other,
                   "other_level": point.other_level, "capacitance_pf": charges[point.name] * 1e12}
                  for point in edges],
        "second": [{"pin": sweep.pin, "state": sweep.label, "other_pin": sweep.other,
                    "other_level": sweep.other_level, "ac_capacitance_pf": whole[sweep.name][0] * 1e12,
                    "ac_coarse_capacitance_pf": whole[sweep.name][1] * 1e12} for sweep in sweeps],
    }


def measure_z(folder, cell, corner, header, netlist, spiceinit, thresholds, enable_level=None):
    """Z capacitance on each edge at each data level, enable at enable_level (default: the cell's off level).

    thresholds maps rise and fall to the delay threshold of the output, a fraction of VDD. The written figure
    of an edge is the charge from the starting rail to that threshold over that part of the swing; the full
    swing's figure is kept beside it, and each has its AC integral over the same part of the swing.
    """
    vdd = corner.vdd
    if enable_level is None:
        enable_level = cell.enable_off
    if isinstance(enable_level, bool) or enable_level not in LEVELS:
        raise CapacitanceError(f"{cell.name}: enable level {enable_level!r} is not 0 or 1")
    if not isinstance(thresholds, dict) or sorted(thresholds) != sorted(EDGES):
        raise CapacitanceError(f"{cell.name}: thresholds {thresholds!r} do not give rise and fall")
    fractions = {"rise": thresholds["rise"], "fall": 1.0 - figure(thresholds["fall"], f"{cell.name}: fall threshold")}
    pins, edges, sweeps = z_plan(cell, vdd)
    text = deck("zcap.sp.j2", f"zcap {cell.name} {corner.name}", cell, header, netlist, vdd, pins, edges, sweeps,
                Z_RAMP_NS, enable=node(cell.enable), enable_level=repr(enable_level * vdd))
    charges, swept = simulate(folder, text, spiceinit, pins, edges, sweeps, vdd, fractions)
    where = str(folder / "deck.sp")
    levels, _ = sweep_levels(vdd)
    whole = integrals(levels, swept, where)

    figures = {}
    for level in LEVELS:
        sweep = next(sweep for sweep in sweeps if sweep.other_level == level)
        entry = {}
        for point in (point for point in edges if point.other_level == level):
            part = threshold_part(len(levels), thresholds[point.edge], point.edge == "rise", where)
            fine, coarse = ac_capacitance(levels[part], swept[sweep.name][part], FREQUENCY,
                                          f"{where}: {sweep.name} {point.edge} to the threshold")
            entry.update({f"{point.edge}_pf": charges[(point.name, "threshold")] * 1e12,
                          f"{point.edge}_full_swing_pf": charges[point.name] * 1e12,
                          f"ac_{point.edge}_pf": fine * 1e12, f"ac_{point.edge}_coarse_pf": coarse * 1e12})
        entry.update({"ac_full_swing_pf": whole[sweep.name][0] * 1e12,
                      "ac_full_swing_coarse_pf": whole[sweep.name][1] * 1e12})
        figures[str(level)] = entry
    return {"cell": cell.name, "corner": corner.name, "vdd_v": vdd, "enable_level": enable_level,
            "thresholds": dict(thresholds), "a_levels": figures}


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
    """The second simulation's state per pin. Tri-state: the data pin with the driver on, the enable pin at data
    0; logic: each pin at the side state of its first arc, where the output follows it."""
    if hasattr(cell, "enable"):
        return ((cell.data, cell.enable_on), (cell.enable, 0))
    chosen = {}
    for arc in cell.arcs:
        chosen.setdefault(arc.related_pin, dict(arc.side))
    return tuple(chosen.items())


def pin_jobs(kit, corner, cells, build):
    jobs = {}
    for name in cells:
        cell = cell_of(kit, name)
        header, netlist = inputs(kit, corner, name, build)
        folder = Path(build) / "runs" / corner.name / name / "pincap"
        jobs[name] = partial(measure_pins, folder, cell, corner, header, netlist, kit.spiceinit_path,
                             second_states(cell))
    return jobs


def z_jobs(kit, corner, cells, build, thresholds):
    """thresholds: the output delay threshold of rise and fall, fractions of VDD, from the library header."""
    jobs = {}
    for name in cells:
        cell = tristate_cell(kit, name)
        header, netlist = inputs(kit, corner, name, build)
        folder = Path(build) / "runs" / corner.name / name / "zcap"
        jobs[name] = partial(measure_z, folder, cell, corner, header, netlist, kit.spiceinit_path, thresholds)
    return jobs


def pin_record(results):
    """Per pin and edge: the larger over the states of the other pins, their range, and the mean of the edges."""
    where = f"pin capacitance of {results.get('cell', '?')}" if isinstance(results, dict) else "pin capacitance"
    entries = results.get("edges") if isinstance(results, dict) else None
    if not isinstance(entries, list) or not entries:
        raise CapacitanceError(f"{where}: no edges")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise CapacitanceError(f"{where}: {entry!r} is not an edge entry")
        key = (entry.get("pin"), entry.get("edge"), entry.get("state"))
        label = f"{where}: pin {key[0]} {key[1]} at state {key[2]!r}"
        if key[1] not in EDGES or not isinstance(key[2], str) or not valid_label(key[2]):
            raise CapacitanceError(f"{label}: unknown edge or state")
        if key in found:
            raise CapacitanceError(f"{label} is given twice")
        found[key] = positive(entry.get("capacitance_pf"), label)
    pins = sorted({key[0] for key in found}, key=str)
    expected = 2 ** (len(pins) - 1)

    record = {}
    for pin in pins:
        entry = {"direction": "input"}
        for name in EDGES:
            labels = sorted(key[2] for key in found if key[:2] == (pin, name))
            others = {part.split("=")[0] for text in labels for part in text.split()}
            if len(labels) != expected or others != set(pins) - {pin}:
                raise CapacitanceError(f"{where}: pin {pin} {name} has states {labels}, expected {expected} "
                                       f"states of {', '.join(p for p in pins if p != pin) or 'no other pin'}")
            values = [found[(pin, name, text)] for text in labels]
            entry[f"{name}_capacitance_pf"] = max(values)
            entry[f"{name}_capacitance_range_pf"] = [min(values), max(values)]
        entry["capacitance_pf"] = 0.5 * (entry["rise_capacitance_pf"] + entry["fall_capacitance_pf"])
        record[pin] = entry
    return record


def valid_label(text):
    parts = text.split()
    return all(len(part.split("=")) == 2 and part.split("=")[1] in ("0", "1") for part in parts)


def z_record(results):
    """Rise and fall at the delay threshold: the larger over the data levels; capacitance: their mean."""
    largest = z_largest(results, "pf")
    return {"direction": "output", "capacitance_pf": 0.5 * (largest["rise"] + largest["fall"]),
            "rise_capacitance_pf": largest["rise"], "fall_capacitance_pf": largest["fall"]}


def z_full_swing(results):
    """The full swing's figure of rise and fall, the larger over the data levels, in pF."""
    return z_largest(results, "full_swing_pf")


def z_largest(results, suffix):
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
            key = f"{name}_{suffix}"
            if not isinstance(entry, dict) or key not in entry:
                raise CapacitanceError(f"{where}: no {key} figure at data level {level}")
            values.append(positive(entry[key], f"{where}: {key} at data level {level}"))
        largest[name] = max(values)
    return largest
