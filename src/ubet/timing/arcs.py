"""Transient arcs: stimulus, deck, run and measurement of each table point."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from ubet import decks, ngspice
from ubet.timing import waveform

TEMPLATE = "tran_arc.sp.j2"
DIGITS = 12
EDGES = ("rise", "fall")
GROUPS = ("combinational", "three_state_enable")
FOREVER = 1.0
ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$", re.M)


class ArcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    """Bench settings of config/timing.toml [bench]; times in ns."""
    start_ns: float
    hold_on_ns: float
    hold_ns: float
    hold_ramp_ns: float
    hold_time_constant_ns: float
    hold_extra_pf: float
    gap_ns: float
    settle_kohm_at_drive_1: float
    settle_time_constants: float
    settle_extra_pf: float
    settle_floor_ns: float
    settle_tolerance: float
    start_tolerance: float


@dataclass(frozen=True)
class Step:
    """A time-step setting: .option words and the maximum internal step."""
    name: str
    options: str
    max_step_ps: float


@dataclass(frozen=True, order=True)
class Point:
    edge: str
    slew: float
    load: float


@dataclass(frozen=True)
class Thresholds:
    """Fractions of the supply, from the Liberty header."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    @classmethod
    def of(cls, header):
        return cls(header.threshold("input_threshold_pct_rise"), header.threshold("input_threshold_pct_fall"),
                   header.threshold("output_threshold_pct_rise"), header.threshold("output_threshold_pct_fall"),
                   header.threshold("slew_lower_threshold_pct_rise"),
                   header.threshold("slew_lower_threshold_pct_fall"),
                   header.threshold("slew_upper_threshold_pct_rise"),
                   header.threshold("slew_upper_threshold_pct_fall"), header.slew_derate)

    def ramp(self, slew, rising):
        """Whole rail-to-rail ramp (ns) whose threshold-to-threshold time is slew times the derate."""
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        return slew * self.derate / (upper - lower)


@dataclass(frozen=True)
class Stimulus:
    point: Point
    input: str
    input_rising: bool
    output_rising: bool
    edge_start: float
    stop: float
    rail: float
    waves: dict = field(hash=False)

    @property
    def last_breakpoint(self):
        return max(time for wave in self.waves.values() for time in wave[0::2] if time < FOREVER)

    @property
    def load_farad(self):
        return self.point.load * 1e-12

    @property
    def edge(self):
        return self.point.edge

    @property
    def slew(self):
        return self.point.slew

    @property
    def load(self):
        return self.point.load


def node(pin):
    return pin.lower()


def instant(seconds):
    """A waveform time rounded to 1e-18 s, so that no float residue reaches ngspice's breakpoint table."""
    return round(seconds, 18)


def constant(level):
    return [0.0, level, FOREVER, level]


def ramp(start_level, end_level, start, duration):
    return [0.0, start_level, instant(start), start_level, instant(start + duration), end_level, FOREVER, end_level]


@dataclass(frozen=True)
class Group:
    """One arc group of a tri-state cell: the A to Z arcs, or the enable arcs, both output edges."""
    cell: object
    timing_type: str

    def __post_init__(self):
        if self.timing_type not in GROUPS:
            raise ArcError(f"{self.cell.name}: arc group {self.timing_type!r} is not one of {GROUPS}")

    @property
    def name(self):
        return f"{self.cell.name} {self.related_pin}-{self.cell.output} {self.timing_type}"

    when = ""
    sdf_cond = ""

    @property
    def key(self):
        return self.timing_type

    @property
    def related_pin(self):
        return self.cell.data if self.timing_type == "combinational" else self.cell.enable

    def final_levels(self, edge):
        """Input levels once the output has moved to edge: the driver on, the data pin at its level."""
        return {self.cell.data: self.cell.data_for(1 if edge == "rise" else 0), self.cell.enable: self.cell.enable_on}

    @property
    def timing_sense(self):
        if self.timing_type == "combinational":
            return self.cell.combinational_sense
        return self.cell.enable_sense

    @property
    def hold(self):
        return self.timing_type == "three_state_enable"

    def stimulus(self, point, bench, thresholds, vdd):
        """Source waveforms (s, V) and stop time of one point; the output edge is point.edge."""
        check_point(self.name, point)
        cell = self.cell
        output_level = 1 if point.edge == "rise" else 0
        data_level = cell.data_for(output_level)
        waves = {}
        rail = 0.0

        if self.timing_type == "combinational":
            input_pin = cell.data
            input_rising = data_level == 1
            edge_start = bench.start_ns
            duration = thresholds.ramp(point.slew, input_rising)
            waves[node(cell.data)] = ramp((1 - data_level) * vdd, data_level * vdd, edge_start * 1e-9,
                                          duration * 1e-9)
            waves[node(cell.enable)] = constant(cell.enable_on * vdd)
        else:
            input_pin = cell.enable
            input_rising = cell.enable_on == 1
            duration = thresholds.ramp(point.slew, input_rising)
            conductance = (point.load + bench.hold_extra_pf) * 1e-12 / (bench.hold_time_constant_ns * 1e-9)
            on = bench.hold_on_ns
            release = on + bench.hold_ramp_ns + bench.hold_ns
            edge_start = release + bench.hold_ramp_ns + bench.gap_ns
            waves[node(cell.data)] = constant(data_level * vdd)
            waves[node(cell.enable)] = ramp(cell.enable_off * vdd, cell.enable_on * vdd, edge_start * 1e-9,
                                            duration * 1e-9)
            waves["hold"] = [0.0, 0.0, instant(on * 1e-9), 0.0, instant((on + bench.hold_ramp_ns) * 1e-9), conductance,
                             instant(release * 1e-9), conductance, instant((release + bench.hold_ramp_ns) * 1e-9), 0.0,
                             FOREVER, 0.0]
            rail = (1 - output_level) * vdd

        stop = edge_start + duration + settle_time(cell, point, bench)
        return Stimulus(point, node(input_pin), input_rising, output_level == 1, edge_start * 1e-9, stop * 1e-9,
                        rail, waves)


def settle_time(cell, point, bench):
    """Time (ns) after the input edge for the output to settle, from the cell's drive and the load."""
    resistance = bench.settle_kohm_at_drive_1 * 1e3 / cell.drive
    return max(bench.settle_floor_ns,
               bench.settle_time_constants * resistance * (point.load + bench.settle_extra_pf) * 1e-3)


def check_point(name, point):
    if point.edge not in EDGES:
        raise ArcError(f"{name}: edge {point.edge!r} is not rise or fall")
    if not (point.slew > 0 and point.load > 0):
        raise ArcError(f"{name}: slew {point.slew!r} ns and load {point.load!r} pF must be positive")


@dataclass(frozen=True)
class LogicGroup:
    """One combinational arc of a logic cell, both output edges, with its side inputs held."""
    cell: object
    arc: object
    timing_type: str = "combinational"
    hold: bool = False

    @property
    def name(self):
        state = f" when {self.arc.when}" if self.arc.when else ""
        return f"{self.cell.name} {self.related_pin}-{self.cell.output} {self.timing_type}{state}"

    @property
    def key(self):
        """Name of the group's run folder and table file."""
        return f"{self.timing_type}.{self.related_pin}" + (f".{self.arc.label}" if self.arc.when else "")

    @property
    def related_pin(self):
        return self.arc.related_pin

    @property
    def timing_sense(self):
        return self.arc.timing_sense

    @property
    def when(self):
        return self.arc.when

    @property
    def sdf_cond(self):
        return self.arc.sdf_cond

    def input_level(self, edge):
        output_level = 1 if edge == "rise" else 0
        return output_level if self.timing_sense == "positive_unate" else 1 - output_level

    def final_levels(self, edge):
        """Input levels once the output has moved to edge."""
        return {**dict(self.arc.side), self.related_pin: self.input_level(edge)}

    def stimulus(self, point, bench, thresholds, vdd):
        check_point(self.name, point)
        output_level = 1 if point.edge == "rise" else 0
        input_level = self.input_level(point.edge)
        side = dict(self.arc.side)
        if self.cell.value({**side, self.related_pin: input_level}) != output_level or \
                self.cell.value({**side, self.related_pin: 1 - input_level}) != 1 - output_level:
            raise ArcError(f"{self.name}: the state does not move the output {point.edge}")
        input_rising = input_level == 1
        edge_start = bench.start_ns
        duration = thresholds.ramp(point.slew, input_rising)
        waves = {node(pin): constant(level * vdd) for pin, level in side.items()}
        waves[node(self.related_pin)] = ramp((1 - input_level) * vdd, input_level * vdd, edge_start * 1e-9,
                                             duration * 1e-9)
        stop = edge_start + duration + settle_time(self.cell, point, bench)
        return Stimulus(point, node(self.related_pin), input_rising, output_level == 1, edge_start * 1e-9,
                        stop * 1e-9, 0.0, waves)


def deck(group, stimuli, step, vdd, header_file, netlist_file, title):
    cell = group.cell
    return decks.render(
        TEMPLATE, title=title, header=header_file, netlist=netlist_file, cell=cell.name,
        nodes=[node(port) for port in cell.ports], vdd=vdd, sources=[node(pin) for pin in cell.inputs],
        output=node(cell.output), hold=group.hold, options=step.options, digits=DIGITS,
        max_step=step.max_step_ps * 1e-12, prefix="point",
        points=[_deck_point(s, step) for s in stimuli])


def stop_time(stop, last_breakpoint, max_step):
    """The stop time moved to 0.3 of a maximum step past a whole number of steps after the last breakpoint.

    ngspice 45 aborted with "Timestep too small" at a stop time a whole number of half steps after the last
    breakpoint (18.3 ns and 18.301 ns at a 2 ps step), and once at a breakpoint spaced so from the one before.
    """
    steps = math.ceil((stop - last_breakpoint) / max_step)
    return instant(last_breakpoint + (steps + 0.3) * max_step)


def _deck_point(stimulus, step):
    return {"edge": stimulus.edge, "slew": stimulus.slew, "load": stimulus.load,
            "load_farad": stimulus.load_farad, "waves": stimulus.waves, "rail": stimulus.rail,
            "input": stimulus.input,
            "stop": stop_time(stimulus.stop, stimulus.last_breakpoint, step.max_step_ps * 1e-12),
            "print_step": step.max_step_ps * 1e-12}


def check_echoes(stdout, group, stimuli, where):
    """The values ngspice held for every altered element must equal the plan."""
    ngspice.compare_echo(stdout, "@cload[capacitance]", [s.load_farad for s in stimuli], where)
    for source in stimuli[0].waves:
        ngspice.compare_vector_echo(stdout, f"@v{source}[pwl]", [s.waves[source] for s in stimuli], where)
    if group.hold:
        ngspice.compare_echo(stdout, "@vrail[dc]", [s.rail for s in stimuli], where)


def iterations(stdout, count, where):
    """Newton iterations of each point; ngspice prints a running total that destroy does not reset."""
    totals = [int(value) for value in ITERATIONS.findall(stdout)]
    if len(totals) != count:
        raise ArcError(f"{where}: {len(totals)} iteration counts for {count} points")
    counts = [b - a for a, b in zip([0] + totals, totals)]
    if any(c <= 0 for c in counts):
        raise ArcError(f"{where}: iteration totals {totals} do not grow with every point")
    return counts


def measure(path, stimulus, output, vdd, thresholds, bench):
    """Delay and transition (ns) of one point from its wrdata file; any defect fails the point."""
    columns = ["time", f"v({stimulus.input})", f"v({output})", "i(vvdd)"]
    data = ngspice.read_wrdata(path, columns)
    time, vin, vout, supply = (data[c] for c in columns)
    where = f"{path}: output {stimulus.edge}, slew {stimulus.slew!r} ns, load {stimulus.load!r} pF"
    rising = stimulus.output_rising
    try:
        start = float(np.interp(stimulus.edge_start, time, vout))
        start_rail = 0.0 if rising else vdd
        if abs(start - start_rail) > bench.start_tolerance * vdd:
            raise waveform.WaveformError(f"output starts at {start!r} V, not at the other rail {start_rail!r} V")
        waveform.settled(time, vout, vdd, rising, bench.settle_tolerance)
        input_threshold = thresholds.input_rise if stimulus.input_rising else thresholds.input_fall
        output_threshold = thresholds.output_rise if rising else thresholds.output_fall
        lower, upper = ((thresholds.lower_rise, thresholds.upper_rise) if rising
                        else (thresholds.lower_fall, thresholds.upper_fall))
        delay = waveform.delay(time, vin, vout, vdd, stimulus.input_rising, rising, input_threshold,
                               output_threshold, stimulus.edge_start)
        transition = waveform.transition(time, vout, vdd, rising, lower, upper, thresholds.derate,
                                         after=stimulus.edge_start)
    except waveform.WaveformError as error:
        raise ArcError(f"{where}: {error}") from None
    charge = supply_charge(time, supply, stimulus.edge_start)
    return delay * 1e9, transition * 1e9, charge * 1e12, (time[-1] - stimulus.edge_start) * 1e9


def supply_charge(time, current, start):
    """Charge (C) that the VDD source delivers from start to the last sample; ngspice reports a source's current
    from its + to its - terminal, so a delivering source reads negative."""
    inside = time > start
    if not np.any(inside):
        raise ArcError(f"no sample after {start!r} s to integrate the supply current over")
    first = float(np.interp(start, time, current))
    times = np.concatenate(([start], time[inside]))
    currents = np.concatenate(([first], current[inside]))
    return -float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))


def simulate(folder, spiceinit, text, check, count):
    """Run one deck whose points each write point<k>.txt; check(stdout, where) compares its echoes.

    Returns the run folder and the Newton iterations of each point.
    """
    folder = ngspice.prepare(folder, spiceinit, {"deck.sp": text})
    stdout = ngspice.execute(folder)
    where = str(folder / "deck.sp")
    check(stdout, where)
    return folder, iterations(stdout, count, where)


def discard_waveforms(folder, count):
    """The waveforms of a measured run are bulk; a failed run never gets here and keeps them for reading."""
    for index in range(count):
        (folder / f"point{index}.txt").unlink()


def run(folder, group, points, step, corner, thresholds, bench, header_file, netlist_file, spiceinit):
    """One ngspice run over all points of one arc group; returns one result per point, in order."""
    if not points:
        raise ArcError(f"{group.name}: no points to run")
    stimuli = [group.stimulus(p, bench, thresholds, corner.vdd) for p in points]
    title = f"tran_arc {group.name} {corner.name} {step.name}, {len(points)} points"
    text = deck(group, stimuli, step, corner.vdd, header_file, netlist_file, title)
    folder, counts = simulate(folder, spiceinit, text,
                              lambda stdout, where: check_echoes(stdout, group, stimuli, where), len(points))
    results = []
    for index, (stimulus, count) in enumerate(zip(stimuli, counts)):
        delay, transition, charge, window = measure(folder / f"point{index}.txt", stimulus,
                                                    node(group.cell.output), corner.vdd, thresholds, bench)
        results.append({"edge": stimulus.edge, "slew_ns": stimulus.slew, "load_pf": stimulus.load,
                        "delay_ns": delay, "transition_ns": transition, "charge_pc": charge, "window_ns": window,
                        "iterations": count})
    discard_waveforms(folder, len(stimuli))
    return results
