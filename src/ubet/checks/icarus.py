"""Our Icarus playback: the mapped netlist with our Verilog models and SDF, each output event against the SDF."""

import heapq
import re
import shutil
import subprocess
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

from liberty.types import parse_boolean_function

from ubet import netlist as netlist_module
from ubet.checks import sdf_file
from ubet.checks.sdf import cond_literals
from ubet.checks.sdf import CheckError as SdfCheckError
from ubet.checks.sdf_file import SdfFileError
from ubet.checks.verilog import OPTIONS, TIMESCALE, VerilogCheckError
from ubet.checks.verilog import icarus as icarus_compiler
from ubet.netlist import NetlistError
from ubet.timing import liberty_tables
from ubet.timing.liberty_tables import LibertyTablesError

TESTBENCH = Path("tests/cases/bus/bus_tb.v")
TIMEOUT_S = 300
NS_TO_FS = 10 ** 6

# SDF positions of a combinational and a tri-state IOPATH, by the output's (old, new) value. Icarus times a change
# to or from x by the Verilog table of path delays: of (rise, fall), 0x and x1 take the rise, 1x and x0 the fall.
COMBINATIONAL = {("0", "1"): 0, ("1", "0"): 1, ("0", "x"): 0, ("x", "1"): 0, ("1", "x"): 1, ("x", "0"): 1}
TRI_STATE = {("0", "1"): 0, ("1", "0"): 1, ("0", "z"): 2, ("z", "1"): 3, ("1", "z"): 4, ("z", "0"): 5}

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
PHASE = re.compile(rf"phase (\d+) hold ((?:{NAME}=[01] ?)+) move ({NAME})")
EVENT = re.compile(rf"(\d+) ({NAME}) ([01xz])")
END = re.compile(r"(\d+) end")
SDF_MESSAGE = re.compile(r"\s*SDF\b")


class CheckError(ValueError):
    pass


class Phase(NamedTuple):
    number: int
    held: dict
    moved: str


class Step(NamedTuple):
    """One IOPATH that an event passed: its condition (None without COND), output transition and written value."""
    instance: str
    pin: str
    output: str
    condition: frozenset
    transition: str
    value_fs: int

    def label(self):
        return f"{self.instance} {self.pin}->{self.output} {self.transition} {self.value_fs}"


class Event(NamedTuple):
    """An output event: its time and value, the time of the input change that caused it and the IOPATHs it
    passed. An x names the net whose drivers contend, or None when it comes from a floating net."""
    time_fs: int
    net: str
    value: str
    cause_fs: int
    steps: tuple
    contended: str = None


class Row(NamedTuple):
    """One output event compared: the phase, the input change that caused it, and the expected and observed
    times."""
    phase: int
    input: str
    net: str
    value: str
    cause_fs: int
    expected_fs: int
    observed_fs: int
    steps: tuple

    @property
    def passed(self):
        return self.expected_fs == self.observed_fs


# the cells

class Cell(NamedTuple):
    """A cell's input pins, its output, the output's function and three_state as expressions, and its pins as
    liberty_tables.read_pins gives them."""
    inputs: tuple
    output: str
    function: object
    three_state: object
    pins: dict


def read_cells(liberty_path, netlist):
    """cell -> Cell of every cell the netlist uses: its inputs, its output, and the output's function and
    three_state as expressions."""
    names = sorted({instance.cell for instance in netlist.instances})
    try:
        pins = liberty_tables.read_pins(liberty_path, names)
    except LibertyTablesError as error:
        raise CheckError(str(error)) from None
    cells = {}
    for name in names:
        inputs = tuple(pin for pin, entry in pins[name].items() if entry["direction"] == "input")
        output = next(pin for pin, entry in pins[name].items() if entry["direction"] == "output")
        entry = pins[name][output]
        cells[name] = Cell(inputs, output, expression(entry["function"], inputs, name),
                           None if entry["three_state"] is None else expression(entry["three_state"], inputs, name),
                           pins[name])
    return cells


def expression(text, inputs, cell):
    try:
        found = parse_boolean_function(text)
    except Exception:
        raise CheckError(f"{cell}: {text!r} is not a Liberty expression") from None
    unknown = sorted(symbol.name for symbol in found.free_symbols if symbol.name not in inputs)
    if unknown:
        raise CheckError(f"{cell}: {text!r} names {', '.join(unknown)}, which is not an input pin")
    return found


def evaluate(found, levels):
    """0 or 1 of an expression at pin levels of '0' and '1'; a pin at z or x raises."""
    values = {}
    for symbol in found.free_symbols:
        level = levels[symbol.name]
        if level not in ("0", "1"):
            raise CheckError(f"pin {symbol.name} is at {level}, which the playback cannot carry through a gate")
        values[symbol] = level == "1"
    return "1" if bool(found.subs(values)) else "0"


def output_value(cell, levels):
    """z, 0 or 1 of a cell's output, and x when any input is at z or x. The inverter's model gives that x; for a
    gate with more inputs Icarus may give a level, which then fails as a miss."""
    if any(level not in ("0", "1") for level in levels.values()):
        return "x"
    if cell.three_state is not None and evaluate(cell.three_state, levels) == "1":
        return "z"
    return evaluate(cell.function, levels)


def resolve(values):
    """A net's value from its drivers' values: z when all release it, x when two drive unequal values."""
    driven = {value for value in values if value != "z"}
    if not driven:
        return "z"
    return driven.pop() if len(driven) == 1 else "x"


# the SDF

def sdf_paths(sdf, netlist):
    """(instance, pin) -> [(condition as {(pin, level)} or None, output, values in fs)] of every IOPATH."""
    try:
        cells = sdf_file.bind(sdf, netlist)
    except SdfFileError as error:
        raise CheckError(str(error)) from None
    found = {}
    for cell, _ in cells:
        for path in cell.paths:
            place = f"{sdf.where} line {path.line}"
            try:
                condition = cond_literals(path.condition, place) if path.condition else None
            except SdfCheckError as error:
                raise CheckError(str(error)) from None
            found.setdefault((cell.instance, path.pin), []).append(
                (condition, path.output, tuple(femtoseconds(value, place) for value in path.values)))
    return found


def femtoseconds(text, where):
    try:
        value = Decimal(text) * NS_TO_FS
    except InvalidOperation:
        raise CheckError(f"{where}: {text!r} is not a number") from None
    if value != value.to_integral_value() or value < 0:
        raise CheckError(f"{where}: {text} ns is not a whole, non-negative number of fs")
    return int(value)


def holds(condition, instance, nets):
    return all(nets[instance.pins[pin]] == str(level) for pin, level in condition)


def chosen_path(paths, instance, pin, nets):
    """The IOPATH of instance's pin that holds at the present net values: the unconditional one, or the one COND
    whose condition holds."""
    found = paths.get((instance.name, pin), [])
    held = [entry for entry in found if entry[0] is None or holds(entry[0], instance, nets)]
    if len(held) != 1:
        raise CheckError(f"{instance.name} {pin}: {len(held)} written IOPATHs hold at "
                         f"{instance_levels(instance, nets)}, expected 1")
    return held[0]


def instance_levels(instance, nets):
    return " ".join(f"{pin}={nets[net]}" for pin, net in instance.pins.items())


def variant(text, sdf, netlist, nets, where):
    """The SDF text with each COND IOPATH whose condition holds at the net values kept without its COND and every
    other COND IOPATH dropped. Icarus 13 drops a COND IOPATH, so the playback reads this variant for one held
    state. Each COND IOPATH must stand on one line of its own."""
    lines = text.splitlines(keepends=True)
    for cell in sdf.cells:
        instance = netlist.instance(cell.instance)
        for path in cell.paths:
            if not path.condition:
                continue
            line = lines[path.line - 1]
            found = re.fullmatch(r"(\s*)\(COND ([^()]*) (\(IOPATH [^()]*(?:\([^()]*\)\s*)+\))\)(\s*)", line)
            if found is None or found.group(2).strip() != path.condition.strip():
                raise CheckError(f"{where} line {path.line}: a COND IOPATH that does not stand on a line of its own")
            condition = cond_literals(path.condition, f"{where} line {path.line}")
            lines[path.line - 1] = (found.group(1) + found.group(3) + found.group(4)
                                    if holds(condition, instance, nets) else "")
    return "".join(lines)


# the netlist

class Circuit:
    """The netlist with its cells: drivers and receivers of each net, and steady values from input levels."""

    def __init__(self, netlist, cells):
        self.netlist = netlist
        self.cells = cells
        try:
            drivers, receivers = netlist_module.connectivity(
                netlist, {name: cell.pins for name, cell in cells.items()})
        except NetlistError as error:
            raise CheckError(str(error)) from None
        self.drivers = {net: [instance for instance, _ in found] for net, found in drivers.items()}
        self.receivers = receivers

    def levels(self, instance, nets):
        cell = self.cells[instance.cell]
        return {pin: nets[instance.pins[pin]] for pin in cell.inputs}

    def steady(self, inputs):
        """Net values and instance outputs at steady input levels."""
        nets = {net: None for net in self.netlist.nets}
        nets.update(inputs)
        outputs = {}
        pending = list(self.netlist.instances)
        while pending:
            ready = [instance for instance in pending if None not in self.levels(instance, nets).values()]
            if not ready:
                raise CheckError(f"{self.netlist.path}: a loop through {pending[0].name}")
            for instance in ready:
                outputs[instance.name] = output_value(self.cells[instance.cell], self.levels(instance, nets))
                pending.remove(instance)
                net = instance.pins[self.cells[instance.cell].output]
                if all(driver.name in outputs for driver in self.drivers[net]):
                    nets[net] = resolve(outputs[driver.name] for driver in self.drivers[net])
        return nets, outputs

    def play(self, held, changes, paths):
        """Output-port events after input changes [(time in fs, input, value)] from the steady held state, each
        output change timed by the written IOPATH of the pin that moved it. An x from contention names the
        contended net; an x that a gate gives from a floating input names none.

        A gate may change again while its change to x is pending, as the receiver does when the bus floats for
        less than the receiver's delay. Icarus then schedules the new change at its own delay, but each scheduled
        change sends the gate's newest value when it comes: the newest value comes out at the time of the pending
        x, and the later change sends nothing new. The playback does the same. Any other change while one is
        pending and two drivers of a net changing in the same fs raise."""
        nets, outputs = self.steady(held)
        queue, order, pending, events = [], 0, {}, []
        contended, sources = {}, {}

        def receive(net, time, trail):
            nonlocal order
            for instance, pin in self.receivers[net]:
                cell = self.cells[instance.cell]
                levels = self.levels(instance, nets)
                new = output_value(cell, levels)
                old = pending[instance.name][0] if instance.name in pending else outputs[instance.name]
                if new == old:
                    continue
                if instance.name in pending and old != "x":
                    raise CheckError(f"{instance.name} changes again while its change to {old} is pending; the "
                                     f"playback cannot time a glitch")
                condition, output, values = chosen_path(paths, instance, pin, nets)
                if output != cell.output:
                    raise CheckError(f"{instance.name} {pin}: IOPATH to {output}, the cell's output is {cell.output}")
                positions = COMBINATIONAL if len(values) == 2 else TRI_STATE
                if (old, new) not in positions:
                    raise CheckError(f"{instance.name} {pin}: no written value for {old} to {new} in "
                                     f"{len(values)} values")
                step = Step(instance.name, pin, output, condition, old + new, values[positions[(old, new)]])
                source = next((contended[instance.pins[name]] for name, level in sorted(levels.items())
                               if level == "x" and contended.get(instance.pins[name])), None)
                scheduled = pending[instance.name][1] if instance.name in pending else 0
                pending[instance.name] = (new, scheduled + 1, source)
                heapq.heappush(queue, (time + step.value_fs, order, instance, (trail[0], trail[1] + (step,))))
                order += 1

        def mature():
            time, _, instance, trail = heapq.heappop(queue)
            newest, scheduled, source = pending.pop(instance.name)
            if scheduled > 1:
                pending[instance.name] = (newest, scheduled - 1, source)
            outputs[instance.name], sources[instance.name] = newest, source
            net = instance.pins[self.cells[instance.cell].output]
            same = [entry for entry in queue if entry[0] == time and entry[2] is not instance and
                    entry[2].pins[self.cells[entry[2].cell].output] == net]
            if same:
                raise CheckError(f"{instance.name} and {same[0][2].name} change net {net} in the same fs ({time}); "
                                 f"the playback cannot order them")
            value = resolve(outputs[driver.name] for driver in self.drivers[net])
            if value == nets[net]:
                return
            nets[net] = value
            contended[net] = self.contention(net, value, outputs, sources)
            if net in self.netlist.outputs():
                events.append(Event(time, net, value, trail[0], trail[1], contended[net]))
            receive(net, time, trail)

        for time, name, value in changes:
            if name not in held:
                raise CheckError(f"{name} is not an input of {self.netlist.top}")
            while queue and queue[0][0] < time:
                mature()
            if nets[name] == value:
                raise CheckError(f"input {name} is already {value} at {time} fs")
            nets[name] = value
            receive(name, time, (time, ()))
        while queue:
            mature()
        return events

    def contention(self, net, value, outputs, sources):
        """The net whose drivers contend behind a net's x: this net when its drivers give x beside a 0 or 1 or give
        unequal values, else the contended net behind a driver's x; None for an x from a floating net and for 0, 1
        and z."""
        if value != "x":
            return None
        driven = [outputs[driver.name] for driver in self.drivers[net] if outputs[driver.name] != "z"]
        if len(driven) > 1 and set(driven) != {"x"}:
            return net
        return next((sources[driver.name] for driver in self.drivers[net]
                     if outputs[driver.name] == "x" and sources.get(driver.name)), None)


# the test bench and its logs

def read_phases(text, netlist, where):
    """[Phase] of the test bench's +list output: each holds every input of the netlist and moves one."""
    phases = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        phase = phase_of(line, netlist, f"{where} line {number}")
        if phase.number != len(phases) + 1:
            raise CheckError(f"{where} line {number}: phase {phase.number}, expected {len(phases) + 1}")
        phases.append(phase)
    if not phases:
        raise CheckError(f"{where}: the test bench lists no phase")
    return phases


def phase_of(line, netlist, where):
    found = PHASE.fullmatch(line.strip())
    if found is None:
        raise CheckError(f"{where}: unparsed line {line!r}")
    held = dict(entry.split("=") for entry in found.group(2).split())
    if sorted(held) != sorted(netlist.inputs()) or len(held) != len(found.group(2).split()):
        raise CheckError(f"{where}: phase holds {' '.join(held)}, the inputs are {' '.join(netlist.inputs())}")
    if found.group(3) not in held:
        raise CheckError(f"{where}: moves {found.group(3)}, which is not an input")
    return Phase(int(found.group(1)), held, found.group(3))


def read_log(text, phase, netlist, where):
    """(input changes, output events) of one phase's log after time 0, as [(fs, net, value)], with the output
    values at time 0 settled. The log must open with its phase line and close with the end line; an SDF message
    or any other line fails."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise CheckError(f"{where}: empty log")
    messages = [line.strip() for _, line in lines if SDF_MESSAGE.match(line)]
    if messages:
        raise CheckError(f"{where}: Icarus printed an SDF message: {messages[0]}")
    number, line = lines[0]
    if phase_of(line, netlist, f"{where} line {number}") != phase:
        raise CheckError(f"{where} line {number}: {line!r} is not phase {phase.number} as listed")
    number, line = lines[-1]
    found = END.fullmatch(line.strip())
    if found is None:
        raise CheckError(f"{where}: no end line; the run broke off")
    end = int(found.group(1))

    inputs, outputs, settled = [], [], {}
    last = 0
    for number, line in lines[1:-1]:
        found = EVENT.fullmatch(line.strip())
        if found is None:
            raise CheckError(f"{where} line {number}: unparsed line {line!r}")
        time, net, value = int(found.group(1)), found.group(2), found.group(3)
        if time < last or time > end:
            raise CheckError(f"{where} line {number}: time {time} fs out of order")
        last = time
        if net in netlist.inputs():
            if time == 0:
                if value != phase.held[net]:
                    raise CheckError(f"{where} line {number}: {net} starts at {value}, the phase holds "
                                     f"{phase.held[net]}")
            else:
                inputs.append((time, net, value))
        elif net in netlist.outputs():
            if inputs:
                outputs.append((time, net, value))
            else:
                settled[net] = value
        else:
            raise CheckError(f"{where} line {number}: {net} is not a port of {netlist.top}")
    return inputs, outputs, settled, end


def pair(phase, net, wanted, seen):
    """Rows and misses of the expected and observed events of one net after one input change: each expected event
    takes the next observed event of its value, in order; one left without its partner is a miss."""
    rows, misses, position = [], [], 0
    for event in wanted:
        found = next((index for index in range(position, len(seen)) if seen[index][1] == event.value), None)
        if found is None:
            misses.append(f"phase {phase.number}: {net} {event.value} expected at {event.time_fs} fs is missing")
            continue
        misses += [f"phase {phase.number}: {net} {value} at {time} fs is not expected"
                   for time, value in seen[position:found]]
        time = seen[found][0]
        position = found + 1
        rows.append(Row(phase.number, phase.moved, net, event.value, event.cause_fs, event.time_fs, time,
                        event.steps))
        if time != event.time_fs:
            misses.append(f"phase {phase.number}: {net} {event.value} at {time} fs, expected {event.time_fs} fs "
                          f"({time - event.time_fs:+d} fs)")
    misses += [f"phase {phase.number}: {net} {value} at {time} fs is not expected" for time, value in seen[position:]]
    return rows, misses


def judge(phase, inputs, outputs, settled, circuit, paths, where):
    """Rows of the phase's expected events against the observed ones, and its misses as text."""
    steady, _ = circuit.steady(phase.held)
    misses = []
    toggled = "1" if phase.held[phase.moved] == "0" else "0"
    wanted = [(phase.moved, toggled), (phase.moved, phase.held[phase.moved])]
    if [(net, value) for _, net, value in inputs] != wanted:
        raise CheckError(f"{where}: input changes {inputs}, the phase moves {phase.moved} to {toggled} and back")
    for net in circuit.netlist.outputs():
        if settled.get(net) != steady[net]:
            misses.append(f"phase {phase.number}: {net} settles at {settled.get(net)} before the first change, "
                          f"expected {steady[net]}")

    expected = circuit.play(phase.held, inputs, paths)
    causes = [time for time, _, _ in inputs]
    rows = []
    for net in circuit.netlist.outputs():
        for cause in causes:
            wanted = [event for event in expected if event.net == net and event.cause_fs == cause]
            seen = [(time, value) for time, name, value in outputs
                    if name == net and max(start for start in causes if start <= time) == cause]
            found, missed = pair(phase, net, wanted, seen)
            rows += found
            misses += missed
        for event in expected:
            if event.net == net and event.contended == net:
                misses.append(f"phase {phase.number}: the drivers of {net} contend at {event.time_fs} fs; the "
                              f"stimulus must keep one driver off")
            elif event.net == net and event.contended:
                misses.append(f"phase {phase.number}: {net} goes to x at {event.time_fs} fs because the drivers of "
                              f"{event.contended} contend; the stimulus must keep one driver off")
    return rows, misses


def coverage(rows, circuit, paths):
    """Misses of the stimulus: an input on a path to an output port without a compared event, and a written value
    on such a path that no compared event passed. 01 and 10 of a six-value IOPATH repeat Z1 and Z0 and are not
    asked for."""
    reached, inputs, pending = set(), set(), list(circuit.netlist.outputs())
    while pending:
        net = pending.pop()
        if net in circuit.netlist.inputs():
            inputs.add(net)
        for instance in circuit.drivers[net]:
            if instance.name not in reached:
                reached.add(instance.name)
                pending += [instance.pins[pin] for pin in circuit.cells[instance.cell].inputs]

    played = {(step.instance, step.pin, step.condition, step.transition) for row in rows for step in row.steps}
    misses = [f"no event from input {name}" for name in circuit.netlist.inputs()
              if name in inputs and name not in {row.input for row in rows}]
    for (instance, pin), entries in paths.items():
        if instance not in reached:
            continue
        for condition, output, values in entries:
            transitions = ("01", "10") if len(values) == 2 else ("0z", "z1", "1z", "z0")
            for transition in transitions:
                if (instance, pin, condition, transition) not in played:
                    when = f" when {' && '.join(f'{name}={level}' for name, level in sorted(condition))}" \
                        if condition else ""
                    misses.append(f"{instance} {pin}->{output}{when} {transition} is not played")
    return misses


# Icarus

def simulator():
    found = shutil.which("vvp")
    if found is None:
        raise CheckError("vvp (Icarus Verilog) is not on PATH")
    return found


def execute(command, folder, where):
    """stdout of a command; a time-out, a non-zero exit or text on stderr raise."""
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                   timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{where}: {Path(command[0]).name} did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise CheckError(f"{where}: {command[0]} could not be started: {error}") from None
    output = completed.stdout + completed.stderr
    if completed.returncode != 0 or completed.stderr.strip():
        raise CheckError(f"{where}: {Path(command[0]).name} exited with {completed.returncode}: "
                         f"{output.strip()[:300]!r}")
    return completed.stdout


def compile_bench(folder, testbench, netlist_path, models):
    """The test bench, a copy of the netlist with our timescale, and the models, compiled with warnings on; any
    compiler output fails. The copy is needed because Yosys writes no timescale and Icarus warns when a module
    inherits one."""
    copy = folder / "netlist.v"
    copy.write_text(f"{TIMESCALE}\n" + Path(netlist_path).read_text())
    compiled = folder / "bench.vvp"
    try:
        compiler = icarus_compiler()
    except VerilogCheckError as error:
        raise CheckError(str(error)) from None
    command = [compiler, *OPTIONS, "-o", str(compiled), str(Path(testbench).resolve()),
               str(copy), *(str(Path(model).resolve()) for model in models)]
    output = execute(command, folder, str(testbench))
    if output.strip():
        raise CheckError(f"{testbench}: iverilog printed {output.strip()[:300]!r}")
    return compiled


# the check

def check(liberty_path, verilog_folder, netlist_path, top, sdf_path, folder, testbench=TESTBENCH):
    """Rows of every compared output event, the misses, and the number of phases and SDF variants.

    The bench lists its phases; each phase is played on an SDF variant of its held state and every output event
    after its input changes must come at the time of the written IOPATHs along its path, to 1 fs. While both
    drivers of the bus are off, the bus is z and the receiver's model gives x: that x is the model's truth, so it
    is expected and timed like any other event. An x from contention and an x where a level is expected are
    misses. A missing tool or file, a garbled log, an SDF message, a glitch and a state without one written IOPATH
    raise CheckError."""
    for name, path in (("Liberty", liberty_path), ("test bench", testbench)):
        if not Path(path).is_file():
            raise CheckError(f"{path}: {name} missing")
    try:
        netlist = netlist_module.read(netlist_path, top)
        sdf = sdf_file.read(sdf_path)
    except (NetlistError, SdfFileError) as error:
        raise CheckError(str(error)) from None
    sdf_text = Path(sdf_path).read_text()
    cells = read_cells(liberty_path, netlist)
    models = [Path(verilog_folder) / f"{cell}.v" for cell in sorted(cells)]
    absent = [str(model) for model in models if not model.is_file()]
    if absent:
        raise CheckError(f"Verilog models missing: {', '.join(absent)}")
    circuit = Circuit(netlist, cells)
    paths = sdf_paths(sdf, netlist)

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compiled = compile_bench(folder, testbench, netlist_path, models)
    vvp = simulator()
    listing = execute([vvp, "-n", str(compiled), "+list"], folder, f"{testbench} +list")
    phases = read_phases(listing, netlist, f"{testbench} +list")

    rows, misses, variants = [], [], {}
    for phase in phases:
        steady, _ = circuit.steady(phase.held)
        text = variant(sdf_text, sdf, netlist, steady, str(sdf_path))
        if text not in variants:
            variants[text] = folder / f"state_{len(variants) + 1}.sdf"
            variants[text].write_text(f"// {Path(sdf_path).name} without COND for one held state, written by ubet "
                                      f"check icarus\n" + text)
        where = f"{folder / f'phase_{phase.number}.log'}"
        log = execute([vvp, "-n", str(compiled), "-sdf-warn", f"+phase={phase.number}",
                       f"+sdf={variants[text]}"], folder, where)
        Path(where).write_text(log)
        inputs, outputs, settled, _ = read_log(log, phase, netlist, where)
        found, missed = judge(phase, inputs, outputs, settled, circuit, paths, where)
        rows += found
        misses += missed
    misses += coverage(rows, circuit, paths)
    return rows, misses, len(phases), len(variants)


def run(liberty_path, verilog_folder, netlist_path, top, sdf_path, folder, testbench=TESTBENCH):
    """Prints every compared event and the misses; 0 when every event came at its written time, else 1."""
    try:
        rows, misses, phases, variants = check(liberty_path, verilog_folder, netlist_path, top, sdf_path, folder,
                                               testbench)
    except CheckError as error:
        print(f"ubet: Icarus playback failed: {error}")
        return 1

    width = max([len("net"), *(len(row.net) for row in rows)])
    print(f"{'phase':>5} {'input':8} {'net':{width}} {'to':2} {'SDF fs':>8} {'Icarus fs':>9} {'diff':>5}  path")
    for row in rows:
        path = " + ".join(step.label() for step in row.steps)
        print(f"{row.phase:>5} {row.input:8} {row.net:{width}} {row.value:2} {row.expected_fs - row.cause_fs:>8} "
              f"{row.observed_fs - row.cause_fs:>9} {row.observed_fs - row.expected_fs:>+5}  {path}")
    for miss in misses:
        print(f"ubet: miss: {miss}")
    if misses or not rows:
        print(f"ubet: Icarus playback failed: {len(misses)} misses in {phases} phases, "
              f"{sum(row.passed for row in rows)} of {len(rows)} events at their written time")
        return 1
    print(f"ubet: Icarus playback passed: {len(rows)} output events of {phases} phases, on {variants} SDF variants "
          f"without COND, each at the sum of its written IOPATHs to 1 fs")
    return 0
