"""The ngspice reference of the timed paths: the mapped bus at transistor level, one run over every path and edge."""

from dataclasses import dataclass
from pathlib import Path

from ubet import decks, ngspice
from ubet.timing import arcs as arcs_module
from ubet.timing import cells as cells_module
from ubet.timing import library, waveform
from ubet.timing.arcs import DIGITS, FOREVER, Point, instant, stop_time

TEMPLATE = "path.sp.j2"
RAILS = {"VDD": "vdd", "VSS": "vss"}
LEVELS = ("0", "1")


class ReferenceError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    """The [paths] times of config/timing.toml, in ns."""
    start_ns: float
    data_ns: float
    enable_ns: float
    settle_ns: float


@dataclass(frozen=True)
class Circuit:
    instances: tuple
    capacitors: tuple
    sources: tuple
    nodes: tuple


@dataclass(frozen=True)
class Run:
    """One transient of the bus: source waveforms (s, V), the start of the measured edge and the stop time (s)."""
    label: str
    waves: dict
    edge_start: float
    stop: float


def node(net):
    return net.lower()


def circuit(netlist, environment, subcircuits, outputs, sourced=()):
    """The netlist for ngspice: each instance on the kit's subcircuit, a capacitor for each net's wire and each output
    port's load, and a source on each input port and on each net of `sourced`, whose drivers are left out. outputs
    gives each cell's output pin."""
    instances = []
    for instance in netlist.instances:
        ports = subcircuits[instance.cell].ports
        if instance.pins.get(outputs[instance.cell]) in sourced:
            continue
        nodes = []
        for port in ports:
            if port in RAILS:
                nodes.append(RAILS[port])
            elif port in instance.pins:
                nodes.append(node(instance.pins[port]))
            else:
                raise ReferenceError(f"{instance.name}: pin {port} of {instance.cell} is not connected")
        instances.append({"name": node(instance.name), "cell": instance.cell, "nodes": nodes})
    capacitors = [{"name": f"wire_{node(net)}", "node": node(net), "farad": environment.wire(net) * 1e-12}
                  for net in netlist.nets]
    capacitors += [{"name": f"load_{node(port)}", "node": node(port), "farad": environment.load_pf[port] * 1e-12}
                   for port in netlist.outputs()]
    sources = tuple(node(net) for net in list(netlist.inputs()) + list(sourced))
    return Circuit(tuple(instances), tuple(capacitors), sources, tuple(node(net) for net in netlist.nets))


def wave(level, moves, vdd):
    """A PWL list from a start level (0 or 1) and moves [(start s, duration s, level)], in time order."""
    values = [0.0, level * vdd]
    time = 0.0
    for start, duration, target in moves:
        if start <= time or duration <= 0:
            raise ReferenceError(f"moves {moves} overlap or run backwards")
        values += [instant(start), values[-1], instant(start + duration), target * vdd]
        time = start + duration
    return values + [FOREVER, values[-1]]


def deck(circuit, runs, step, vdd, header_file, netlists, title):
    return decks.render(
        TEMPLATE, title=title, header=header_file, netlists=netlists, instances=circuit.instances, vdd=vdd,
        capacitors=circuit.capacitors, sources=circuit.sources, options=step.options, digits=DIGITS,
        max_step=step.max_step_ps * 1e-12, watched=circuit.nodes,
        runs=[{"label": run.label, "waves": run.waves, "print_step": step.max_step_ps * 1e-12,
               "stop": stop_time(run.stop, last_breakpoint(run), step.max_step_ps * 1e-12)} for run in runs])


def last_breakpoint(run):
    return max(time for values in run.waves.values() for time in values[0::2] if time < FOREVER)


def simulate(folder, spiceinit, circuit, runs, step, vdd, header_file, netlists, title):
    """One ngspice run over the runs; returns the waveforms of each run as {node: (time, voltage)}."""
    def check(stdout, where):
        for source in circuit.sources:
            ngspice.compare_vector_echo(stdout, f"@v{source}[pwl]", [run.waves[source] for run in runs], where)

    folder, _ = arcs_module.simulate(folder, spiceinit, deck(circuit, runs, step, vdd, header_file, netlists, title),
                                     check, len(runs))
    columns = ["time"] + [f"v({name})" for name in circuit.nodes]
    found = []
    for index in range(len(runs)):
        data = ngspice.read_wrdata(folder / f"point{index}.txt", columns)
        found.append({name: (data["time"], data[f"v({name})"]) for name in circuit.nodes})
    arcs_module.discard_waveforms(folder, len(runs))
    return found


class Waves:
    """The measured waveforms of one run, read at the header's thresholds."""

    def __init__(self, run, waves, thresholds, vdd, where):
        self.run = run
        self.waves = waves
        self.thresholds = thresholds
        self.vdd = vdd
        self.where = where

    def crossing(self, net, rising, after=None):
        """The net's 50% crossing (s) after the measured edge starts."""
        time, voltage = self.wave(net)
        level = (self.thresholds.output_rise if rising else self.thresholds.output_fall) * self.vdd
        try:
            return waveform.crossing(time, voltage, level, rising, self.run.edge_start if after is None else after)
        except waveform.WaveformError as error:
            raise ReferenceError(f"{self.where}: {self.run.label}: {net}: {error}") from None

    def slew(self, net, rising):
        """The net's transition in the Liberty's terms (ns): threshold to threshold over the derate."""
        time, voltage = self.wave(net)
        lower, upper = ((self.thresholds.lower_rise, self.thresholds.upper_rise) if rising
                        else (self.thresholds.lower_fall, self.thresholds.upper_fall))
        try:
            return 1e9 * waveform.transition(time, voltage, self.vdd, rising, lower, upper, self.thresholds.derate,
                                             after=self.run.edge_start)
        except waveform.WaveformError as error:
            raise ReferenceError(f"{self.where}: {self.run.label}: {net}: {error}") from None

    def extremes(self, net):
        """Least and greatest voltage of the net after the measured edge starts."""
        time, voltage = self.wave(net)
        after = voltage[time >= self.run.edge_start]
        return float(after.min()), float(after.max())

    def wave(self, net):
        if node(net) not in self.waves:
            raise ReferenceError(f"{self.where}: {self.run.label}: no waveform of net {net}")
        return self.waves[node(net)]


def levels_of(state, start, level):
    return {**dict(state), start: level}


def flip_for(logic, driver, levels, start):
    """The first input, other than start, whose flip moves the driver's output between 0 and 1 at these levels."""
    instance = logic.netlist.instance(driver)
    _, outputs = logic.values(levels)
    for pin in logic.netlist.inputs():
        if pin == start:
            continue
        flipped = {**levels, pin: "1" if levels[pin] == "0" else "0"}
        _, moved = logic.values(flipped)
        if outputs[instance.name] in LEVELS and moved[instance.name] in LEVELS and \
                moved[instance.name] != outputs[instance.name]:
            return pin
    raise ReferenceError(f"no input moves {driver} between 0 and 1 at {levels}")


def waves_of(levels, moves, vdd):
    """PWL lists of nets held at levels, with moves {net: [(start ns, duration ns, level)]}."""
    return {node(net): wave(int(level), [(s * 1e-9, d * 1e-9, t) for s, d, t in moves.get(net, [])], vdd)
            for net, level in levels.items()}


def bus_run(path, logic, environment, thresholds, timing, vdd):
    """The run of one path key: the start input's edge with every other input held; an enable edge is led in by
    the same driver taking the bus to the other rail, the enable going off and the data going to its level."""
    first, second = ("0", "1") if path.edge == "rise" else ("1", "0")
    start_ns = timing.start_ns
    slews = environment.input_slew_ns
    levels = levels_of(path.state, path.start, first)
    moves = {path.start: [(start_ns, thresholds.ramp(slews[path.start], second == "1"), int(second))]}
    edge_start = start_ns
    if path.kind == "enable":
        on = levels_of(path.state, path.start, second)
        flip = flip_for(logic, path.driver.instance, on, path.start)
        levels = {**on, flip: "1" if on[flip] == "0" else "0"}
        edge_start = start_ns + timing.enable_ns
        moves = {path.start: [(start_ns, thresholds.ramp(slews[path.start], first == "1"), int(first)),
                              (edge_start, thresholds.ramp(slews[path.start], second == "1"), int(second))],
                 flip: [(start_ns + timing.data_ns, thresholds.ramp(slews[flip], on[flip] == "1"), int(on[flip]))]}
    return Run(path.name, waves_of(levels, moves, vdd), edge_start * 1e-9, (edge_start + timing.settle_ns) * 1e-9)


def stage_run(path, logic, environment, thresholds, timing, vdd, slew_ns, enable_nets):
    """The enable part of a turn-enable path from the driver's enable pin: the pin is a ramp at slew_ns, the other
    drivers' enable pins are held off, and the driver first takes the bus to the other rail, as in an enable run."""
    second = "1" if path.edge == "rise" else "0"
    after = levels_of(path.state, path.start, second)
    nets, _ = logic.values(after)
    flip = flip_for(logic, path.driver.instance, after, path.start)
    levels = {**after, flip: "1" if after[flip] == "0" else "0"}
    pin = path.enable_pin
    on = nets[pin]
    off = "1" if on == "0" else "0"
    start_ns = timing.start_ns
    edge_start = start_ns + timing.enable_ns
    ramp = thresholds.ramp(slew_ns, on == "1")
    moves = {pin: [(start_ns, ramp, int(off)), (edge_start, ramp, int(on))],
             flip: [(start_ns + timing.data_ns, thresholds.ramp(environment.input_slew_ns[flip], after[flip] == "1"),
                     int(after[flip]))]}
    held = {**levels, **{net: nets[net] for net in enable_nets if net != pin}, pin: on}
    return Run(f"{path.name} from {pin}", waves_of(held, moves, vdd), edge_start * 1e-9,
               (edge_start + timing.settle_ns) * 1e-9)


def disable_point(path, slew_ns, load_pf):
    """The disable bench point of a disable path: rise is the output leaving 0, as in the disable tables."""
    return Point("rise" if path.driver.before == "0" else "fall", slew_ns, load_pf)


def measure(build, logic, environment, bus, paths, step, convention, timing, folder):
    """The reference of every path at each of its end points, with the parts that it sums, and the handover of
    each turn run. build is the check's corner build, with its kit, corner, header thresholds and run inputs."""
    def enable_net(instance):
        return instance.pins[cells_module.tristate_cell(build.kit, instance.cell).enable]

    netlist = logic.netlist
    outputs = {cell: entry[1] for cell, entry in logic.functions.items()}
    cells = sorted(outputs)
    build.write_inputs(cells)
    header_file = build.inputs / "header.spice"
    netlists = [build.inputs / f"{cell}.spice" for cell in cells]
    vdd, thresholds = build.corner.vdd, build.thresholds
    if (thresholds.input_rise, thresholds.input_fall) != (thresholds.output_rise, thresholds.output_fall):
        raise ReferenceError("the header's input and output thresholds differ; a path is timed net to net at one")
    folder = Path(folder)

    keys = list(dict.fromkeys(path.run_key for path in paths))
    leaders = {key: next(path for path in paths if path.run_key == key) for key in keys}
    runs = [bus_run(leaders[key], logic, environment, thresholds, timing, vdd) for key in keys]
    whole = circuit(netlist, environment, build.kit.subcircuits, outputs)
    found = simulate(folder / "bus", build.kit.spiceinit_path, whole, runs, step, vdd, header_file, netlists,
                     f"bus paths {build.corner.name} {step.name}, {len(runs)} runs")
    measured = {key: Waves(run, waves, thresholds, vdd, str(folder / "bus"))
                for key, run, waves in zip(keys, runs, found)}

    def to_enable_pin(path):
        waves = measured[path.run_key]
        rising = enable_rising(path)
        start = waves.crossing(path.start, path.edge == "rise")
        return waves.crossing(path.enable_pin, rising) - start, waves.slew(path.enable_pin, rising)

    turned = [path for path in paths if path.kind == "turn-enable"]
    staged = {}
    if turned:
        enable_nets = sorted({enable_net(instance) for instance in logic.drivers[bus]})
        parts = [to_enable_pin(path) for path in turned]
        stage_runs = [stage_run(path, logic, environment, thresholds, timing, vdd, slew, enable_nets)
                      for path, (_, slew) in zip(turned, parts)]
        part = circuit(netlist, environment, build.kit.subcircuits, outputs, sourced=enable_nets)
        found = simulate(folder / "stages", build.kit.spiceinit_path, part, stage_runs, step, vdd, header_file,
                         netlists, f"enable stages {build.corner.name} {step.name}, {len(stage_runs)} runs")
        staged = {path: Waves(run, waves, thresholds, vdd, str(folder / "stages"))
                  for path, run, waves in zip(turned, stage_runs, found)}

    disabled = [path for path in paths if path.kind in ("disable", "turn-disable")]
    benched = {}
    bench = library.disable_setup(build, convention)[0]
    for cell in sorted({path.driver.cell for path in disabled}):
        own = [path for path in disabled if path.driver.cell == cell]
        group = library.disable_group(build, cell, bench)
        load = library.fixed_load(build, convention, group.cell)
        points = [disable_point(path, to_enable_pin(path)[1], load) for path in own]
        results = library.disable_job(build, group, points, step, [convention], "paths", load)
        for path, result in zip(own, results):
            benched[path] = result["conventions"][convention.name]["delay_ns"]

    rows = []
    for path in paths:
        waves = measured[path.run_key]
        start = waves.crossing(path.start, path.edge == "rise")
        for net, rising in path.ends(bus):
            row = {"path": path, "end": net, "rising": rising}
            if path.kind in ("data", "enable"):
                row["reference_ns"] = 1e9 * (waves.crossing(net, rising) - start)
                row["bus_slew_ns"] = waves.slew(bus, path.driver.rising)
            else:
                pin_delay, pin_slew = to_enable_pin(path)
                row.update(enable_pin=path.enable_pin, to_pin_ns=1e9 * pin_delay, pin_slew_ns=pin_slew)
                if path.kind == "turn-enable":
                    stage = staged[path]
                    row["from_pin_ns"] = 1e9 * (stage.crossing(net, rising) -
                                                stage.crossing(path.enable_pin, enable_rising(path)))
                    row["bus_slew_ns"] = stage.slew(bus, path.driver.rising)
                else:
                    row["from_pin_ns"] = benched[path]
                row["reference_ns"] = row["to_pin_ns"] + row["from_pin_ns"]
            rows.append(row)
    return rows, handovers(measured, logic, bus, enable_net), measured


def enable_rising(path):
    """The direction of the driver's enable pin in the path."""
    if len(path.stages) > 1:
        return path.stages[-2].rising
    return path.edge == "rise"


def handovers(measured, logic, bus, enable_net):
    """For each run that hands the bus over: when each enable pin crosses, the time both drivers are on, and the
    bus's 50% crossing or, where it keeps its level, its greatest move."""
    found = []
    for key, waves in measured.items():
        if key[3] != "turn":
            continue
        start, edge, state, _ = key
        first, second = ("0", "1") if edge == "rise" else ("1", "0")
        before, outputs_before = logic.values(levels_of(state, start, first))
        after, outputs_after = logic.values(levels_of(state, start, second))
        crossings = {}
        for instance in logic.drivers[bus]:
            if outputs_before[instance.name] == outputs_after[instance.name]:
                continue
            net = enable_net(instance)
            role = "on" if outputs_before[instance.name] == "z" else "off"
            crossings[role] = (instance.name, net, waves.crossing(net, after[net] == "1"))
        t0 = waves.crossing(start, edge == "rise")
        row = {"start": start, "edge": edge, "state": state, "bus_before": before[bus], "bus_after": after[bus],
               "on": crossings["on"][0], "on_ns": 1e9 * (crossings["on"][2] - t0),
               "off": crossings["off"][0], "off_ns": 1e9 * (crossings["off"][2] - t0)}
        row["overlap_ps"] = 1e3 * (row["off_ns"] - row["on_ns"])
        if before[bus] != after[bus]:
            row["bus_ns"] = 1e9 * (waves.crossing(bus, after[bus] == "1") - t0)
        else:
            low, high = waves.extremes(bus)
            level = int(after[bus]) * waves.vdd
            row["bus_move_mv"] = 1e3 * max(abs(low - level), abs(high - level))
        found.append(row)
    return found


def stage_sum(build, logic, environment, path, waves, pins, step, folder):
    """The second computation of one data path: each stage on its arc bench at the slew that the bus run gives at
    its input and at the capacitance on its output (wire, port load, the pins it drives and, on the bus, the Z
    pins of the other drivers), summed, beside the bus run's delay from the input to the last end point."""
    if path.kind != "data" or not path.receivers:
        raise ReferenceError(f"{path.name}: the second computation takes a data path through the receiver")
    netlist = logic.netlist
    stages = list(path.stages) + list(path.receivers)
    rows = []
    net = path.start
    for number, stage in enumerate(stages):
        rising_in = path.edge == "rise" if number == 0 else stages[number - 1].rising
        slew = waves.slew(net, rising_in)
        load = capacitance(netlist, environment, pins, logic, stage.net, stage.rising, stage.instance)
        cell = cells_module.cell_of(build.kit, stage.cell)
        if isinstance(cell, cells_module.TristateCell):
            group = arcs_module.Group(cell, "combinational")
        else:
            chosen = [arc for arc in cell.arcs if arc.related_pin == stage.pin and arc.when == stage.when]
            if len(chosen) != 1:
                raise ReferenceError(f"{stage.instance}: {len(chosen)} arcs of {stage.pin} when {stage.when!r}")
            group = arcs_module.LogicGroup(cell, chosen[0])
        header_file, netlist_file = build.netlist(stage.cell)
        point = arcs_module.Point("rise" if stage.rising else "fall", slew, load)
        result = arcs_module.run(Path(folder) / f"stage{number}", group, [point], step, build.corner,
                                 build.thresholds, build.bench, header_file, netlist_file, build.kit.spiceinit_path)[0]
        rows.append({"instance": stage.instance, "cell": stage.cell, "pin": stage.pin, "when": stage.when,
                     "edge": point.edge, "slew_ns": slew, "load_pf": load, "delay_ns": result["delay_ns"]})
        net = stage.net
    start = waves.crossing(path.start, path.edge == "rise")
    end = stages[-1]
    whole = 1e9 * (waves.crossing(end.net, end.rising) - start)
    return {"path": path.name, "end": end.net, "stages": rows, "sum_ns": sum(row["delay_ns"] for row in rows),
            "whole_ns": whole}


def capacitance(netlist, environment, pins, logic, net, rising, driver):
    """The capacitance (pF) that a stage drives: the net's wire, an output port's load, every input pin on the net
    for the edge, and the Z pin of every other driver of the net."""
    key = "rise_capacitance" if rising else "fall_capacitance"
    total = environment.wire(net) + environment.load_pf.get(net, 0.0)
    for instance, pin in logic.receivers[net]:
        total += pins[instance.cell][pin][key]
    for instance in logic.drivers[net]:
        if instance.name != driver:
            total += pins[instance.cell][logic.functions[instance.cell][1]][key]
    return total
