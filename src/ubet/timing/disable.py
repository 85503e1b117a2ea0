"""Disable arcs of the tri-state cells on the pull-resistor bench: stimulus, deck, run and conventions."""

import math
from dataclasses import dataclass, field

import numpy as np

from ubet import decks, ngspice
from ubet.kit import DEVICE_MODELS, KitError, spice_number
from ubet.timing import waveform
from ubet.timing.arcs import (DIGITS, EDGES, FOREVER, ArcError, Point, constant, discard_waveforms, node,
                              ramp, simulate, stop_time)

TEMPLATE = "disable.sp.j2"
THRESHOLD_CURRENT_PER_SQUARE = 1e-7
RAIL_OF = {"pmos": "VDD", "nmos": "VSS"}


class DisableError(ArcError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    width: float
    length: float

    @property
    def threshold_current(self):
        """The constant-current criterion of release 0.1: W/L x 1e-7 A, with the drawn W and L."""
        return self.width / self.length * THRESHOLD_CURRENT_PER_SQUARE

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]

    def vector(self, instance="xdut"):
        """The PSP operating-point drain current as ngspice names it in a transient."""
        return f"@n.{instance}.{self.name.lower()}.n{self.model}[ids]"


def output_stack(subcircuit, output, kind):
    """Transistors of one kind from the output to its rail, output first; the path must be unique."""
    devices = [i for i in subcircuit.instances if DEVICE_MODELS.get(i.model) == kind]
    rail = RAIL_OF[kind]
    stack, node_, used = [], output, set()
    while node_ != rail:
        step = [i for i in devices if i.name not in used and node_ in (i.nodes[0], i.nodes[2])]
        if len(step) != 1:
            raise KitError(f"{subcircuit.name}: {len(step)} {kind} transistors continue the output stack at "
                           f"{node_}, expected 1")
        device = step[0]
        used.add(device.name)
        where = f"{subcircuit.name}: {device.name}"
        if "w" not in device.parameters or "l" not in device.parameters:
            raise KitError(f"{where} gives no w or l")
        if spice_number(device.parameters.get("m", "1")) != 1:
            raise KitError(f"{where} has m = {device.parameters['m']}")
        drain, _, source, _ = device.nodes
        node_ = source if node_ == drain else drain
        stack.append(Transistor(device.name, kind, spice_number(device.parameters["w"]),
                                spice_number(device.parameters["l"])))
        if len(stack) > len(devices):
            raise KitError(f"{subcircuit.name}: the {kind} output stack does not reach {rail}")
    return tuple(stack)


@dataclass(frozen=True)
class Bench:
    """The disable bench of config/timing.toml [disable]."""
    current_margin: float
    minimum_current_ratio: float
    start_ns: float
    settle_ns: float
    move_time_constants: float


@dataclass(frozen=True)
class Stimulus:
    point: Point
    edge_start: float
    stop: float
    rail: float
    driven: float
    stack: tuple
    waves: dict = field(hash=False)

    @property
    def load_farad(self):
        return self.point.load * 1e-12

    @property
    def last_breakpoint(self):
        return max(time for wave in self.waves.values() for time in wave[0::2] if time < FOREVER)


class DisableGroup:
    """The three_state_disable arcs of one tri-state cell on the pull-resistor bench.

    Liberty's cell_rise of a disable arc is the output leaving a low level for Z, and cell_fall leaving a
    high level; the pull resistor goes to the opposite rail, so the output moves the way the edge is named.
    """

    timing_type = "three_state_disable"

    def __init__(self, cell, subcircuit, bench, vdd, resistance=None):
        self.cell = cell
        self.bench = bench
        self.stacks = {"rise": output_stack(subcircuit, cell.output, "nmos"),
                       "fall": output_stack(subcircuit, cell.output, "pmos")}
        wanted = pull_resistance(self.stacks, bench, vdd)
        if resistance is None:
            resistance = wanted
        if (isinstance(resistance, bool) or not isinstance(resistance, (int, float))
                or not math.isfinite(resistance) or resistance <= 0):
            raise DisableError(f"{cell.name}: a disable bench needs a pull resistor; {resistance!r} is none "
                               "(a capacitor-only bench leaves the output stage at its leakage, review R2)")
        self.resistance = float(resistance)

    @property
    def name(self):
        return f"{self.cell.name} {self.cell.enable}-{self.cell.output} {self.timing_type}"

    @property
    def related_pin(self):
        return self.cell.enable

    @property
    def timing_sense(self):
        return "positive_unate" if self.cell.enable_active_low else "negative_unate"

    @property
    def devices(self):
        return [t.vector() for edge in EDGES for t in self.stacks[edge]]

    def stimulus(self, point, thresholds, vdd):
        if point.edge not in EDGES:
            raise DisableError(f"{self.name}: edge {point.edge!r} is not rise or fall")
        if not (point.slew > 0 and point.load > 0):
            raise DisableError(f"{self.name}: slew {point.slew!r} ns and load {point.load!r} pF must be positive")
        cell = self.cell
        driven = 0 if point.edge == "rise" else 1
        input_rising = cell.enable_off == 1
        duration = thresholds.ramp(point.slew, input_rising)
        start = self.bench.start_ns
        waves = {node(cell.data): constant(cell.data_for(driven) * vdd),
                 node(cell.enable): ramp(cell.enable_on * vdd, cell.enable_off * vdd, start * 1e-9,
                                         duration * 1e-9)}
        move = self.bench.move_time_constants * self.resistance * (point.load * 1e-12)
        stop = (start + duration + self.bench.settle_ns) * 1e-9 + move
        return Stimulus(point, start * 1e-9, stop, (1 - driven) * vdd, driven * vdd, self.stacks[point.edge],
                        waves)


def pull_resistance(stacks, bench, vdd):
    """VDD / (current_margin x minimum_current_ratio x I), I the larger threshold current over both output stacks.

    Before the edge the stack of that current carries a little under current_margin x minimum_current_ratio times
    its threshold current, as the resistor sees VDD less the stack's drop, and the other stack more, in the ratio
    of the two threshold currents.
    """
    return sized_resistance([t for stack in stacks.values() for t in stack], bench, vdd)


def n_stack_resistance(stacks, bench, vdd):
    """The alternative of the n-stack study: the resistor of the rule sized on the n stack (the stack that conducts
    before a rise edge) alone, so that stack carries a little under current_margin x minimum_current_ratio times its
    own threshold current before a rise edge."""
    return sized_resistance(stacks["rise"], bench, vdd)


def sized_resistance(transistors, bench, vdd):
    """VDD / (current_margin x minimum_current_ratio x I), I the largest threshold current of the transistors."""
    largest = max(t.threshold_current for t in transistors)
    return vdd / (bench.current_margin * bench.minimum_current_ratio * largest)


def deck(group, stimuli, step, vdd, header_file, netlist_file, title):
    cell = group.cell
    return decks.render(
        TEMPLATE, title=title, header=header_file, netlist=netlist_file, cell=cell.name,
        nodes=[node(port) for port in cell.ports], vdd=vdd, sources=[node(cell.data), node(cell.enable)],
        output=node(cell.output), input=node(cell.enable), resistance=repr(group.resistance),
        devices=group.devices, options=step.options, digits=DIGITS, max_step=step.max_step_ps * 1e-12,
        prefix="point",
        points=[{"label": f"output {s.point.edge} to Z", "slew": s.point.slew, "load": s.point.load,
                 "load_farad": s.load_farad, "waves": s.waves, "rail": s.rail,
                 "stop": stop_time(s.stop, s.last_breakpoint, step.max_step_ps * 1e-12),
                 "print_step": step.max_step_ps * 1e-12} for s in stimuli])


def check_echoes(stdout, group, stimuli, where):
    ngspice.compare_echo(stdout, "@rpull[resistance]", [group.resistance], where)
    ngspice.compare_echo(stdout, "@cload[capacitance]", [s.load_farad for s in stimuli], where)
    ngspice.compare_echo(stdout, "@vpull[dc]", [s.rail for s in stimuli], where)
    for source in stimuli[0].waves:
        ngspice.compare_vector_echo(stdout, f"@v{source}[pwl]", [s.waves[source] for s in stimuli], where)


@dataclass(frozen=True)
class Waves:
    """One disable point's waveforms: time (s), enable and output (V), stack currents (A, output first)."""
    time: np.ndarray
    enable: np.ndarray
    output: np.ndarray
    currents: tuple


def read_point(path, group, stimulus):
    columns = ["time", f"v({node(group.cell.enable)})", f"v({node(group.cell.output)})"] + group.devices
    data = ngspice.read_wrdata(path, columns)
    currents = tuple(np.abs(data[t.vector()]) for t in stimulus.stack)
    return Waves(data["time"], data[columns[1]], data[columns[2]], currents)


def pre_edge_currents(waves, stimulus, bench, where):
    """Stack currents at the edge's start; each must be at least the minimum ratio of its threshold current."""
    if len(waves.currents) != len(stimulus.stack):
        raise DisableError(f"{where}: {len(waves.currents)} currents for the {len(stimulus.stack)} transistors "
                           "of the stack")
    found = []
    for transistor, current in zip(stimulus.stack, waves.currents):
        value = float(np.interp(stimulus.edge_start, waves.time, current))
        ratio = value / transistor.threshold_current
        if not ratio >= bench.minimum_current_ratio:
            raise DisableError(f"{where}: {transistor.name} carries {value:.3e} A before the edge, "
                               f"{ratio:.2f} times its threshold current {transistor.threshold_current:.3e} A, "
                               f"under the {bench.minimum_current_ratio:g} times that a disable point needs")
        found.append(value)
    return found


def enable_crossing(waves, stimulus, thresholds, vdd, cell):
    rising = cell.enable_off == 1
    threshold = thresholds.input_rise if rising else thresholds.input_fall
    return waveform.crossing(waves.time, waves.enable, threshold * vdd, rising, after=stimulus.edge_start)


def output_move(waves, stimulus, fraction, vdd):
    """First time after the edge starts at which the output has moved fraction of VDD from its driven level."""
    before = float(np.interp(stimulus.edge_start, waves.time, waves.output))
    rising = stimulus.rail > stimulus.driven
    level = before + fraction * vdd if rising else before - fraction * vdd
    return waveform.crossing(waves.time, waves.output, level, rising, after=stimulus.edge_start)


def current_fall(waves, stimulus, fraction, index=0):
    """First time after the edge starts at which stack transistor `index` carries fraction of its pre-edge current."""
    current = waves.currents[index]
    before = float(np.interp(stimulus.edge_start, waves.time, current))
    return waveform.crossing(waves.time, current, fraction * before, False, after=stimulus.edge_start)


@dataclass(frozen=True)
class Convention:
    """A disable convention: the output moving `fraction` of VDD towards the pulled rail, at the table load or
    at a fixed load, or the output transistor's current falling to `fraction` of its pre-edge value, on the bench
    whose pull resistor has the current margin `current_margin` (None: the bench's own)."""
    name: str
    kind: str
    fraction: float
    load: str = "table"
    current_margin: float = None

    def __post_init__(self):
        if self.kind not in ("output", "current") or self.load not in ("table", "fixed"):
            raise DisableError(f"convention {self.name}: kind {self.kind!r} and load {self.load!r} are not known")
        if isinstance(self.fraction, bool) or not isinstance(self.fraction, (int, float)):
            raise DisableError(f"convention {self.name}: fraction {self.fraction!r} is not a number")
        if not 0 < self.fraction < 1:
            raise DisableError(f"convention {self.name}: fraction {self.fraction!r} is not inside (0, 1)")
        if self.kind == "output" and not 2 * self.fraction < 1:
            raise DisableError(f"convention {self.name}: an output fraction of {self.fraction!r} puts the "
                               "transition's second level past the rail")
        if self.kind == "current" and self.load != "table":
            raise DisableError(f"convention {self.name}: a current convention is read at the table load")
        margin = self.current_margin
        if margin is not None and (isinstance(margin, bool) or not isinstance(margin, (int, float))
                                   or not math.isfinite(margin) or margin <= 0):
            raise DisableError(f"convention {self.name}: current margin {margin!r} is not a positive number")

    def bench(self, bench):
        """The bench with this convention's current margin."""
        if self.current_margin is None:
            return bench
        return Bench(**{**bench.__dict__, "current_margin": float(self.current_margin)})

    def describe(self):
        margin = "" if self.current_margin is None else f", pull resistor of current margin {self.current_margin:g}"
        if self.kind == "output":
            where = "the table load" if self.load == "table" else "a fixed load"
            return (f"the output has moved {100 * self.fraction:g}% of VDD towards the pulled rail, with {where}"
                    f"{margin}; the transition is the time to the next {100 * self.fraction:g}% of VDD, over the "
                    "derate")
        return (f"the drain current of the output transistor has fallen to {100 * self.fraction:g}% of its value "
                f"before the edge{margin}; the transition is its fall from the upper to the lower slew threshold of "
                "that value, over the derate")

    def measure(self, waves, stimulus, thresholds, vdd, cell):
        """Delay and transition in s, both from the enable pin's threshold crossing."""
        start = enable_crossing(waves, stimulus, thresholds, vdd, cell)
        if self.kind == "output":
            first = output_move(waves, stimulus, self.fraction, vdd)
            second = output_move(waves, stimulus, 2 * self.fraction, vdd)
            return first - start, (second - first) / thresholds.derate
        upper = thresholds.upper_fall
        lower = thresholds.lower_fall
        delay = current_fall(waves, stimulus, self.fraction) - start
        transition = (current_fall(waves, stimulus, lower) - current_fall(waves, stimulus, upper)) / thresholds.derate
        return delay, transition


def conventions(config):
    """Every candidate of [disable_study] at every current margin, named with the margin times the least ratio."""
    entries = config["disable_study"]["candidate"]
    ratio = config["disable"]["minimum_current_ratio"]
    found = [Convention(**{**entry, "name": f"{entry['name']}-{margin * ratio:g}x", "current_margin": margin})
             for margin in config["disable_study"]["current_margins"] for entry in entries]
    if not found:
        raise DisableError("the disable study names no candidate convention")
    names = [c.name for c in found]
    if len(set(names)) != len(names):
        raise DisableError(f"disable conventions repeat a name: {names}")
    return found


def run(folder, group, points, step, corner, thresholds, header_file, netlist_file, spiceinit, chosen):
    """One ngspice run over the points; each result holds every convention of `chosen` by name."""
    if not points:
        raise DisableError(f"{group.name}: no points to run")
    vdd = corner.vdd
    stimuli = [group.stimulus(p, thresholds, vdd) for p in points]
    title = f"disable {group.name} {corner.name} {step.name}, {len(points)} points"
    text = deck(group, stimuli, step, vdd, header_file, netlist_file, title)
    folder, counts = simulate(folder, spiceinit, text,
                              lambda stdout, where: check_echoes(stdout, group, stimuli, where), len(points))

    results = []
    for index, (stimulus, count) in enumerate(zip(stimuli, counts)):
        path = folder / f"point{index}.txt"
        place = f"{path}: output {stimulus.point.edge} to Z, slew {stimulus.point.slew!r} ns, " \
                f"load {stimulus.point.load!r} pF"
        waves = read_point(path, group, stimulus)
        currents = pre_edge_currents(waves, stimulus, group.bench, place)
        figures = {}
        for convention in chosen:
            try:
                delay, transition = convention.measure(waves, stimulus, thresholds, vdd, group.cell)
            except waveform.WaveformError as error:
                raise DisableError(f"{place}: {convention.name}: {error}") from None
            figures[convention.name] = {"delay_ns": delay * 1e9, "transition_ns": transition * 1e9}
        results.append({"edge": stimulus.point.edge, "slew_ns": stimulus.point.slew, "load_pf": stimulus.point.load,
                        "iterations": count, "pre_edge_a": currents,
                        "pre_edge_ratio": [c / t.threshold_current for c, t in zip(currents, stimulus.stack)],
                        "conventions": figures})
    discard_waveforms(folder, len(stimuli))
    return results
