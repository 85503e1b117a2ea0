"""Our timed-path check: OpenSTA on the OpenSTA view, without SDF, against the ngspice reference of each path."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from ubet import environment as environment_module
from ubet import netlist as netlist_module
from ubet.checks import bus_paths, opensta
from ubet.timing import arcs, library, liberty_tables, path_reference

SCRIPT = Path("sta/paths.tcl")
DIGITS = 6


@dataclass(frozen=True)
class Setup:
    """How the bus is set up in OpenSTA for one path: which inputs case analysis holds (mode: those that reach a
    driver's enable pin; held: every input but the path's start; none), which arcs are taken out of timing (side:
    the arcs into the path's gates from their other pins; held: each arc from a pin that the held levels keep
    constant, outside the bus drivers; held and drivers: the same on the bus drivers too; off drivers: every arc of
    a driver that stays off; none), and which drivers stay on the bus (all, or one: the path's own, every other
    driver disconnected and its Z capacitance with the driver off put on the bus as load)."""
    name: str
    cases: str
    disable: str
    drivers: str = "all"


SETUPS = (
    Setup("bus mode by case analysis", "mode", "none"),
    Setup("every other input by case analysis", "held", "none"),
    Setup("every other input by case analysis, the side arcs of the path's gates disabled", "held", "side"),
    Setup("every other input by case analysis, arcs from held pins disabled", "held", "held"),
    Setup("as the last, on the bus drivers too", "held", "held and drivers"),
    Setup("no case analysis", "none", "none"),
    Setup("bus mode by case analysis, off drivers disabled", "mode", "off drivers"),
    Setup("one driver on the bus: as the third, every other driver disconnected and its Z capacitance put on the bus",
          "held", "side", "one"),
)

# The check's set-up, on every bus. OpenSTA 3.1.0 merges into a gate's output slew the slew of every arc into the
# gate, arcs from pins that case analysis holds constant included, so the side arcs of the path's gates are disabled;
# it also gives the bus the greatest slew of all its drivers, an off one included, so each bus mode is timed with one
# driver on the net (design review T8).
CHECKED = SETUPS[7]

NAME = r"[A-Za-z_][A-Za-z0-9_\[\]]*"
NUMBER = rf"-?\d+\.\d{{{DIGITS}}}"
MARKER = re.compile(r"ubet: path (\S+)")
END = "ubet: end of report"
# OpenSTA prints a slew of -INF at the pins of a net whose every driver arc is disabled
PIN_LINE = re.compile(rf"\s+(?:({NUMBER}|-INF)\s+)?({NUMBER})\s+({NUMBER}) ([\^v]) ({NAME}(?:/{NAME})?) \(([^()]+)\)")
EXTERNAL = re.compile(rf"\s+({NUMBER})\s+({NUMBER}) ([\^v]) input external delay")
ARRIVAL = re.compile(rf"\s+({NUMBER})\s+data arrival time")
HEADINGS = (re.compile(r"Startpoint: .+"), re.compile(r"Endpoint: .+"), re.compile(r"Path Group: unconstrained"),
            re.compile(r"Path Type: max"), re.compile(r"\s*Slew\s+Delay\s+Time\s+Description"), re.compile(r"-{20,}"),
            re.compile(r"\(Path is unconstrained\)"), re.compile(r""))
NO_PATH = "No paths found."
EDGE_MARK = {True: "^", False: "v"}


class PathCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Report:
    """One path as OpenSTA reports it: arrival (ns), the start and end edges, and the slew (ns) at each load pin."""
    arrival_ns: float
    start_rising: bool
    end_rising: bool
    slews: dict


@dataclass(frozen=True)
class Query:
    """One report_checks of OpenSTA: an input edge through a driver pin to an end edge, with the case analysis, the
    disabled arcs {(instance, from pin, to pin)}, the driver pins taken off the bus and the bus load of its set-up
    ((net, pF for the path's edge, pF of the wire alone), or () where the set-up keeps every driver), and the reference
    rows that it stands for."""
    label: str
    start: str
    edge: str
    through: str
    end: str
    rising: bool
    cases: tuple
    disabled: tuple
    rows: tuple
    detached: tuple = ()
    load: tuple = ()
    kind: str = ""

    @property
    def key(self):
        """The timed path: input edge, driver pin, end edge and kind; one edge may enable a driver in one state of
        the other inputs and take the bus over from another driver in the next."""
        return (self.start, self.edge, self.through, self.end, self.rising, self.kind)


@dataclass(frozen=True)
class Timed:
    """One timed path under one set-up: OpenSTA's worst arrival over its queries (ns) against the worst reference
    over its rows, the query of that arrival, and OpenSTA's slew (ns) at each load pin of that query."""
    key: tuple
    kind: str
    rows: tuple
    arrival_ns: float
    query: str
    slews: dict

    @property
    def worst_row(self):
        """The row of the greatest reference; the first of equal ones."""
        chosen = None
        for row in self.rows:
            if chosen is None or row["reference_ns"] > chosen["reference_ns"]:
                chosen = row
        return chosen

    @property
    def reference_ns(self):
        return self.worst_row["reference_ns"]

    @property
    def least_reference_ns(self):
        return min(row["reference_ns"] for row in self.rows)

    @property
    def error_pct(self):
        return 100.0 * (self.arrival_ns - self.reference_ns) / self.reference_ns

    @property
    def name(self):
        start, edge, through, end, rising, _ = self.key
        return f"{start} {edge} via {through} to {end} {'rise' if rising else 'fall'}"


# OpenSTA's side

def queries(rows, setup, mode_inputs, held, drivers=None):
    """The queries of a set-up: one per row where it holds every other input, else one per timed path and held
    mode. held is the Held of the netlist, and drivers its Drivers, which a set-up with one driver on the bus
    needs."""
    if setup.drivers == "one" and drivers is None:
        raise PathCheckError(f"set-up {setup.name!r}: no Z capacitances of the bus drivers")
    groups = {}
    for row in rows:
        path = row["path"]
        if setup.cases == "held":
            cases = tuple(path.state)
        elif setup.cases == "mode":
            cases = tuple((pin, level) for pin, level in path.state if pin in mode_inputs)
        else:
            cases = ()
        if setup.disable == "side":
            disabled = held.side(path)
        elif setup.disable in ("held", "held and drivers"):
            disabled = held.arcs(path, setup.disable == "held and drivers")
        elif setup.disable == "off drivers":
            disabled = held.off(path)
        else:
            disabled = ()
        detached, load = ((drivers.detached(path.driver.instance), drivers.load(path.driver.instance,
                                                                                 path.driver.rising))
                          if setup.drivers == "one" else ((), ()))
        key = (path.start, path.edge, f"{path.driver.instance}/{path.driver.pin}", row["end"], row["rising"], cases,
               disabled, detached, load, path.kind)
        groups.setdefault(key + ((row["label"],) if setup.cases == "held" else ()), []).append(row)
    return [Query(f"q{number}", *key[:7], tuple(members), *key[7:10])
            for number, (key, members) in enumerate(groups.items(), 1)]


def entry(query):
    """The Tcl list entry of paths.tcl: {label start edge through end end_edge cases disabled detached load}."""
    cases = " ".join(f"{{{pin} {level}}}" for pin, level in query.cases)
    disabled = " ".join(f"{{{instance} {pin} {output}}}" for instance, pin, output in query.disabled)
    detached = " ".join(f"{{{net} {pin}}}" for net, pin in query.detached)
    load = " ".join(f"{value!r}" if isinstance(value, float) else value for value in query.load)
    return (f"{{{query.label} {query.start} {query.edge} {query.through} {query.end} "
            f"{'rise' if query.rising else 'fall'} {{{cases}}} {{{disabled}}} {{{detached}}} {{{load}}}}}")


def write_tcl(folder, name, liberty, netlist_path, top, environment_tcl, chosen, script=SCRIPT):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(f"set ubet_liberty {opensta.word(Path(liberty).resolve(), 'Liberty')}\n"
                   f"set ubet_netlist {opensta.word(Path(netlist_path).resolve(), 'netlist')}\n"
                   f"set ubet_top {opensta.word(top, 'top')}\n"
                   f"set ubet_environment {opensta.word(Path(environment_tcl).resolve(), 'environment')}\n"
                   f"set ubet_paths [list {' '.join(entry(query) for query in chosen)}]\n"
                   f"source {opensta.word(Path(script).resolve(), 'script')}\n")
    return tcl


def parse(text, labels, where):
    """label -> Report, or None where OpenSTA found no path; an unparsed line, a missing or repeated label, a path
    without its arrival and a report without its end line raise PathCheckError."""
    lines = text.splitlines()
    if END not in lines:
        raise PathCheckError(f"{where}: the report has no end line {END!r}")
    lines = lines[:lines.index(END)]
    blocks, current = {}, None
    for number, line in enumerate(lines, 1):
        marker = MARKER.fullmatch(line)
        if marker:
            current = marker.group(1)
            if current in blocks:
                raise PathCheckError(f"{where}:{number}: path {current} is reported twice")
            blocks[current] = []
        elif current is None:
            if line.strip():
                raise PathCheckError(f"{where}:{number}: unparsed line before the first path: {line!r}")
        else:
            blocks[current].append((number, line))
    missing = [label for label in labels if label not in blocks]
    if missing:
        raise PathCheckError(f"{where}: no report of path {missing[0]}")
    strangers = sorted(set(blocks) - set(labels))
    if strangers:
        raise PathCheckError(f"{where}: a report of path {strangers[0]}, which was not asked for")
    return {label: block(blocks[label], f"{where}: path {label}") for label in labels}


def block(lines, where):
    texts = [line for _, line in lines]
    if NO_PATH in texts:
        if any(text.strip() and text != NO_PATH for text in texts):
            raise PathCheckError(f"{where}: {NO_PATH!r} beside other lines")
        return None
    arrival, start, end, slews, delays, last = None, None, None, {}, [], None
    for number, line in lines:
        pin = PIN_LINE.fullmatch(line)
        if pin:
            slew, delay, time, edge, name, _ = pin.groups()
            delays.append(float(delay))
            last = float(time)
            rising = edge == "^"
            if start is None:
                start = rising
            end = rising
            if "/" in name and slew is not None:
                slews[name] = -float("inf") if slew == "-INF" else float(slew)
            continue
        found = ARRIVAL.fullmatch(line)
        if found:
            if arrival is not None:
                raise PathCheckError(f"{where}: line {number}: a second arrival time")
            arrival = float(found.group(1))
            continue
        external = EXTERNAL.fullmatch(line)
        if external:
            delays.append(float(external.group(1)))
            continue
        if any(heading.fullmatch(line) for heading in HEADINGS):
            continue
        raise PathCheckError(f"{where}: line {number}: unparsed line {line!r}")
    if arrival is None or start is None:
        raise PathCheckError(f"{where}: no arrival time or no pin line")
    rounding = 0.5 * 10 ** -DIGITS * (len(delays) + 1)
    if abs(last - arrival) > rounding or abs(sum(delays) - arrival) > rounding:
        raise PathCheckError(f"{where}: the arrival {arrival} ns is not the sum of the delays {sum(delays):.6f} ns "
                             f"and the time of the last pin {last} ns")
    return Report(arrival, start, end, slews)


# the judgement

def timed(chosen, reports, where):
    """The timed paths of a set-up's queries and OpenSTA's reports of them; a query with no path, or whose start or
    end edge is not the one asked for, raises PathCheckError."""
    groups = {}
    for query in chosen:
        report = reports.get(query.label)
        if report is None:
            raise PathCheckError(f"{where}: {query.label} {query.start} {query.edge} to {query.end}: OpenSTA finds no "
                                 f"path")
        if report.start_rising != (query.edge == "rise") or report.end_rising != query.rising:
            raise PathCheckError(f"{where}: {query.label} {query.start} {query.edge} to {query.end}: OpenSTA reports "
                                 f"{EDGE_MARK[report.start_rising]} to {EDGE_MARK[report.end_rising]}, the path is "
                                 f"{EDGE_MARK[query.edge == 'rise']} to {EDGE_MARK[query.rising]}")
        for row in query.rows:
            value = row.get("reference_ns")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise PathCheckError(f"{where}: {query.label} {query.start} {query.edge} to {query.end}: no "
                                     f"reference, or one that is not a positive number: {value!r}")
        groups.setdefault(query.key, []).append((query, report))
    found = []
    for key, members in groups.items():
        query, report = members[0]
        for other, other_report in members[1:]:
            if other_report.arrival_ns > report.arrival_ns:
                query, report = other, other_report
        rows = tuple(row for member, _ in members for row in member.rows)
        kinds = {row["path"].kind for row in rows}
        if len(kinds) != 1:
            raise PathCheckError(f"{where}: the rows of {key} are of kinds {sorted(kinds)}")
        found.append(Timed(key, kinds.pop(), rows, report.arrival_ns, query.label, report.slews))
    return found


def worst(found):
    """The timed path of the greatest |error|; the first of equal ones."""
    chosen = None
    for timed_path in found:
        if chosen is None or abs(timed_path.error_pct) > abs(chosen.error_pct):
            chosen = timed_path
    if chosen is None:
        raise PathCheckError("no path to judge")
    return chosen


def judge(found, bound_pct):
    """(passed, worst timed path): the worst error over every path and end point must be within bound_pct either
    way; the bound itself passes."""
    chosen = worst(found)
    return abs(chosen.error_pct) <= bound_pct, chosen


# the check

def bus_net(logic):
    """The one net of the netlist with several drivers."""
    found = [net for net, drivers in logic.drivers.items() if len(drivers) > 1]
    if len(found) != 1:
        raise PathCheckError(f"{logic.netlist.path}: {len(found)} nets with several drivers; the check times one bus")
    return found[0]


class Held:
    """The arcs of a netlist that a path's held levels keep constant."""

    def __init__(self, logic, bus):
        self.logic = logic
        self.bus = bus

    def levels(self, path):
        first, second = ("0", "1") if path.edge == "rise" else ("1", "0")
        return (self.logic.values({**dict(path.state), path.start: first}),
                self.logic.values({**dict(path.state), path.start: second}))

    def arcs(self, path, with_drivers):
        """(instance, pin, output) of every arc off the path from a pin whose net keeps its level across the path's
        edge; the bus drivers' arcs only with_drivers. The path's own arcs are kept: an enabled driver takes the bus
        from the other rail even where the held levels leave it at one."""
        (before, _), (after, _) = self.levels(path)
        drivers = {instance.name for instance in self.logic.drivers[self.bus]}
        own = {(stage.instance, stage.pin) for stage in path.stages + path.receivers}
        found = []
        for instance in self.logic.netlist.instances:
            if instance.name in drivers and not with_drivers:
                continue
            inputs, output = self.logic.functions[instance.cell]
            found += [(instance.name, pin, output) for pin in inputs if (instance.name, pin) not in own
                      and before[instance.pins[pin]] == after[instance.pins[pin]]]
        return tuple(found)

    def side(self, path):
        """(instance, pin, output) of every arc into a gate of the path, the bus driver excepted, from a pin other
        than the path's."""
        found = []
        for stage in path.stages[:-1]:
            instance = self.logic.netlist.instance(stage.instance)
            inputs, output = self.logic.functions[instance.cell]
            found += [(stage.instance, pin, output) for pin in inputs if pin != stage.pin]
        return tuple(found)

    def off(self, path):
        """(instance, pin, output) of every arc of a bus driver that is off before and after the path's edge."""
        (_, before), (_, after) = self.levels(path)
        found = []
        for instance in self.logic.drivers[self.bus]:
            if before[instance.name] == "z" and after[instance.name] == "z":
                inputs, output = self.logic.functions[instance.cell]
                found += [(instance.name, pin, output) for pin in inputs]
        return tuple(found)


class Drivers:
    """The drivers of a bus and the load that each presents while it is off: its Z pin's rise and fall capacitance
    (pF) in the Liberty that OpenSTA reads. With one driver on the bus, every other driver is taken off the net and
    its capacitance for the path's edge is put on the net with the wire."""

    def __init__(self, logic, bus, pins, wire_pf):
        self.bus = bus
        self.wire_pf = wire_pf
        self.outputs = {}
        for instance in logic.drivers[bus]:
            output = logic.functions[instance.cell][1]
            entry = pins.get(instance.cell, {}).get(output)
            if entry is None or entry.get("three_state") is None:
                raise PathCheckError(f"{instance.name}: {instance.cell} {output} is not a three-state pin of the "
                                     f"Liberty")
            self.outputs[instance.name] = (output, entry["rise_capacitance"], entry["fall_capacitance"])

    def others(self, driver):
        if driver not in self.outputs:
            raise PathCheckError(f"{driver} is not a driver of {self.bus}")
        return [name for name in self.outputs if name != driver]

    def detached(self, driver):
        """(net, pin) of every other driver's output."""
        return tuple((self.bus, f"{name}/{self.outputs[name][0]}") for name in self.others(driver))

    def capacitance(self, driver, rising):
        """The Z capacitance of every other driver for the edge (pF)."""
        return sum(self.outputs[name][1 if rising else 2] for name in self.others(driver))

    def load(self, driver, rising):
        """(bus, its wire and every other driver's Z capacitance for the edge, its wire alone), in pF."""
        return (self.bus, self.wire_pf + self.capacitance(driver, rising), self.wire_pf)


@dataclass(frozen=True)
class Mode:
    """A bus mode: the one driver on, and the levels of the mode pins that hold it there; name labels its file."""
    driver: str
    levels: tuple
    name: str


@dataclass(frozen=True)
class Contention:
    """Two or more drivers of a bus on together: their names, and every level of the mode pins, ((pin, level), ...),
    at which they are the drivers on."""
    bus: str
    drivers: tuple
    levels: tuple

    @property
    def line(self):
        """One line naming the drivers and every level at which they are on together."""
        levels = ", ".join(" ".join(f"{pin}={level}" for pin, level in entry) for entry in self.levels)
        return f"ubet: contention on {self.bus}: {listed(self.drivers)} on together at {levels}"


def listed(names):
    """a, b and c."""
    return ", ".join(names[:-1]) + (" and " if len(names) > 1 else "") + names[-1]


def survey(logic, bus):
    """(mode pins, drivers, {driver: [levels at which it is alone on the bus]}, {(drivers on together): [levels]}),
    over every level of the mode pins with every other input at 0, each list in the order of the levels."""
    inputs = logic.mode_inputs(bus)
    others = {pin: "0" for pin in logic.netlist.inputs() if pin not in inputs}
    drivers = [instance.name for instance in logic.drivers[bus]]
    alone, together = {}, {}
    for levels in itertools.product(bus_paths.LEVELS, repeat=len(inputs)):
        _, outputs = logic.values({**others, **dict(zip(inputs, levels))})
        on = [name for name in drivers if outputs[name] in bus_paths.LEVELS]
        if len(on) == 1:
            alone.setdefault(on[0], []).append(levels)
        elif len(on) > 1:
            together.setdefault(tuple(on), []).append(levels)
    return inputs, drivers, alone, together


def contention(logic, bus):
    """Every set of drivers of the bus that some levels of the mode pins put on together, with those levels: one
    Contention per set, in the order of the levels where each set is first on."""
    inputs, _, _, together = survey(logic, bus)
    return [Contention(bus, on, tuple(tuple(zip(inputs, levels)) for levels in found))
            for on, found in together.items()]


def modes(logic, bus):
    """The modes of a bus: for each driver that some levels of the mode pins put alone on the bus, the pins whose
    level is the same at all those levels, where the levels are every combination of the other pins, and else one
    mode per combination. A bus whose drivers are all off or all on together, and a bus with a driver that is never
    alone on it, are refused in one line."""
    inputs, drivers, alone, _ = survey(logic, bus)
    if not alone:
        raise PathCheckError(f"{bus}: its drivers {', '.join(drivers)} are all off or all on at every level of "
                             f"{', '.join(inputs) or 'its inputs'}; a bus mode has one driver on")
    never = [name for name in drivers if name not in alone]
    if never:
        raise PathCheckError(f"{bus}: {'drivers' if len(never) > 1 else 'driver'} {listed(never)} "
                             f"{'are' if len(never) > 1 else 'is'} never alone on the bus at any level of "
                             f"{', '.join(inputs) or 'its inputs'}; a bus mode has one driver on")
    found = []
    for driver in [name for name in drivers if name in alone]:
        own = alone[driver]
        fixed = [number for number, _ in enumerate(inputs) if len({levels[number] for levels in own}) == 1]
        if len(own) == 2 ** (len(inputs) - len(fixed)):
            found.append(Mode(driver, tuple((inputs[number], own[0][number]) for number in fixed), driver))
        else:
            found += [Mode(driver, tuple(zip(inputs, levels)), f"{driver}_{number}")
                      for number, levels in enumerate(own, 1)]
    return found


def on_levels(path):
    """The input levels of a path on the side of its edge where its driver is on."""
    first, second = ("0", "1") if path.edge == "rise" else ("1", "0")
    return {**dict(path.state), path.start: first if path.kind in ("disable", "turn-disable") else second}


def mode_of(found, path):
    """The one mode of `found` whose driver and levels are those of the path where its driver is on."""
    levels = on_levels(path)
    matched = [mode for mode in found if mode.driver == path.driver.instance
               and all(levels[pin] == level for pin, level in mode.levels)]
    if len(matched) != 1:
        raise PathCheckError(f"{path.name}: {len(matched)} bus modes hold its driver on")
    return matched[0]


def end_rows(found, bus):
    """One row per timed path and end point, labelled r1, r2 and so on, in the order of the reference's rows."""
    rows = [{"path": path, "end": net, "rising": rising} for path in found for net, rising in path.ends(bus)]
    for number, row in enumerate(rows, 1):
        row["label"] = f"r{number}"
    return rows


def mode_files(logic, bus, rows, drivers):
    """The check's set-up of every row, grouped by bus mode, as the OpenSTA mode files of ubet.views.sta_modes take
    it: per mode its driver, pins, the driver pins taken off the bus, the bus load per edge and its paths."""
    found = modes(logic, bus)
    chosen = queries(rows, CHECKED, logic.mode_inputs(bus), Held(logic, bus), drivers)
    grouped = {mode: [] for mode in found}
    for query in chosen:
        path = query.rows[0]["path"]
        mode = mode_of(found, path)
        fixed = dict(mode.levels)
        moved = [pin for pin, level in query.cases if pin in fixed and fixed[pin] != level]
        if moved:
            raise PathCheckError(f"{path.name}: holds {moved[0]} at another level than its mode {mode.name}")
        grouped[mode].append({"label": query.label, "description": f"{path.name} to {query.end}",
                              "start": query.start, "edge": query.edge, "through": query.through, "end": query.end,
                              "end_edge": "rise" if query.rising else "fall", "cases": query.cases,
                              "disabled": query.disabled, "bus_edge": "rise" if path.driver.rising else "fall"})
    return [{"mode": mode, "detached": drivers.detached(mode.driver), "others": drivers.others(mode.driver),
             "load": {edge: drivers.load(mode.driver, edge == "rise")[1] for edge in ("rise", "fall")},
             "paths": members} for mode, members in grouped.items()]


def measure(build, summary, liberty, view, netlist_path, top, environment_path, folder, settings, say=print):
    """Every path and end point: the ngspice reference, OpenSTA under each set-up on the OpenSTA view and under the
    check's set-up on the library view, the handovers, and the second computation. summary is that of the library
    build that wrote the Liberty at `liberty` and its OpenSTA view at `view`. Each set of drivers on the bus together
    is said first, one line each, and kept in the record; a driver that is never alone on the bus is refused."""
    netlist = netlist_module.read(netlist_path, top)
    environment = environment_module.bind(environment_module.read(environment_path), netlist)
    logic = bus_paths.Logic.of(netlist, liberty)
    bus = bus_net(logic)
    clashes = contention(logic, bus)
    for clash in clashes:
        say(clash.line)
    modes(logic, bus)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = arcs.Step(**summary["step"])
    convention = library.summary_convention(summary)
    paths = bus_paths.find(logic, bus_paths.read_arcs(liberty, logic.functions), bus)
    receivers = {f"{stage.instance}/{stage.pin}" for path in paths for stage in path.receivers}
    if len(receivers) != 1:
        raise PathCheckError(f"{netlist_path}: {len(receivers)} receiver pins on {bus}; the check reports one")
    data = [path for path in paths if path.kind == "data" and path.receivers]
    if not data:
        raise PathCheckError(f"{netlist_path}: no data path through the receiver for the second computation")
    timing = path_reference.Timing(**{key: settings[key] for key in ("start_ns", "data_ns", "enable_ns", "settle_ns")})

    rows, handovers, measured = path_reference.measure(build, logic, environment, bus, paths, step, convention,
                                                       timing, folder / "ngspice")
    labelled = end_rows(paths, bus)
    if [(row["path"], row["end"], row["rising"]) for row in rows] != \
            [(row["path"], row["end"], row["rising"]) for row in labelled]:
        raise PathCheckError(f"{netlist_path}: the reference's rows are not one per path and end point in order")
    for row, own in zip(rows, labelled):
        row["label"] = own["label"]
    environment_tcl = folder / "environment.tcl"
    environment_tcl.write_text(environment_module.tcl(environment, netlist))
    mode_inputs = logic.mode_inputs(bus)
    held = Held(logic, bus)
    pins = liberty_tables.read_pins(liberty, sorted(logic.functions))
    view_drivers = Drivers(logic, bus, liberty_tables.read_pins(view, sorted(logic.functions)), environment.wire(bus))

    def report(name, liberty_path, setup, drivers):
        chosen = queries(rows, setup, mode_inputs, held, drivers)
        tcl = write_tcl(folder, name, liberty_path, netlist_path, top, environment_tcl, chosen)
        log = folder / f"{name}.log"
        text = opensta.run(tcl, folder, log)
        return timed(chosen, parse(text, [query.label for query in chosen], str(log)), str(log))

    setups = {setup.name: report(f"view_setup{number}", view, setup, view_drivers)
              for number, setup in enumerate(SETUPS, 1)}
    on_library = report("library", liberty, CHECKED, Drivers(logic, bus, pins, environment.wire(bus)))

    chosen = slowest_alike(data, measured)
    second = path_reference.stage_sum(build, logic, environment, chosen, measured[chosen.run_key], pins, step,
                                      folder / "ngspice" / "second")
    return {"design": top, "view": setups[CHECKED.name], "library": on_library, "setups": setups,
            "handovers": handovers, "second": second, "bus": bus, "rows": rows, "receiver_pin": receivers.pop(),
            "contention": clashes}


def slowest_alike(data, measured):
    """The second computation's path: of the runs of the first data path's chain of arcs, which differ in the levels
    of the other inputs, the slowest to the chain's last end point. Its stage benches load the bus with each off
    driver's written Z capacitance, the larger over its data levels, so the bus run must be the one at those levels."""
    first = data[0]
    alike = [path for path in data if (path.start, path.edge, path.stages, path.receivers) ==
             (first.start, first.edge, first.stages, first.receivers)]

    def delay(path):
        end = path.receivers[-1]
        waves = measured[path.run_key]
        return waves.crossing(end.net, end.rising) - waves.crossing(path.start, path.edge == "rise")

    return max(alike, key=lambda path: (delay(path), path.name))


def judged(record, bound_pct, second_bound_pct):
    """The record's verdicts: the worst timed path on the OpenSTA view within bound_pct, and the second computation
    within second_bound_pct; each bound itself passes. Levels of the mode pins at which two or more drivers are on
    together are counted: they are named and not timed, since no delay of one driver holds there."""
    view = record["view"]
    passed, chosen = judge(view, bound_pct)
    second = record["second"]
    second_pct = 100.0 * (second["sum_ns"] - second["whole_ns"]) / second["whole_ns"]
    second_passed = abs(second_pct) <= second_bound_pct
    contended = sum(len(clash.levels) for clash in record["contention"])
    return {"passed": passed and second_passed, "paths_passed": passed, "worst": chosen,
            "second_pct": second_pct, "second_passed": second_passed, "contended_levels": contended,
            "bound_pct": bound_pct, "second_bound_pct": second_bound_pct}


def worst_by_end(found, bus):
    """The worst timed path to the bus and the worst through a receiver."""
    return (worst([timed_path for timed_path in found if timed_path.key[3] == bus]),
            worst([timed_path for timed_path in found if timed_path.key[3] != bus]))


def slew_error_pct(timed_path, receiver_pin):
    """OpenSTA's slew at the receiver's input against the ngspice slew of the bus in the worst row."""
    reference = timed_path.worst_row["bus_slew_ns"]
    return 100.0 * (timed_path.slews[receiver_pin] - reference) / reference


def lines(record, verdict, bound_pct, second_bound_pct, receiver_pin):
    """The check's printed report."""
    bus = record["bus"]
    library = {timed_path.key: timed_path for timed_path in record["library"]}
    out = [f"{'path':54} {'kind':12} {'runs':>4} {'ngspice ps':>10} {'view ps':>9} {'error':>7} {'library ps':>10} "
           f"{'error':>7}"]
    for timed_path in record["view"]:
        other = library[timed_path.key]
        out.append(f"{timed_path.name:54} {timed_path.kind:12} {len(timed_path.rows):4d} "
                   f"{1e3 * timed_path.reference_ns:10.2f} {1e3 * timed_path.arrival_ns:9.2f} "
                   f"{timed_path.error_pct:+6.2f}% {1e3 * other.arrival_ns:10.2f} {other.error_pct:+6.2f}%")
    out.append("")
    out.append(f"{'set-up':82} {'to bus':>8} {'receiver':>9} {'slew':>7}")
    for name, found in record["setups"].items():
        to_bus, through = worst_by_end(found, bus)
        slews = [timed_path for timed_path in found if timed_path.key[3] != bus]
        slew = max((slew_error_pct(timed_path, receiver_pin) for timed_path in slews), key=abs)
        out.append(f"{name:82} {to_bus.error_pct:+7.2f}% {through.error_pct:+8.2f}% {slew:+6.1f}%")
    out.append("")
    out.append(f"{'handover':40} {'on ps':>7} {'off ps':>7} {'both on ps':>10}  bus")
    for row in record["handovers"]:
        label = f"{row['start']} {row['edge']}: {row['off']} to {row['on']}"
        bus_text = (f"{row['bus_before']} to {row['bus_after']} at {1e3 * row['bus_ns']:.2f} ps" if "bus_ns" in row
                    else f"holds {row['bus_after']}, moves {row['bus_move_mv']:.1f} mV")
        out.append(f"{label:40} {1e3 * row['on_ns']:7.2f} {1e3 * row['off_ns']:7.2f} {row['overlap_ps']:10.2f}  "
                   f"{bus_text}")
    out.append("")
    second = record["second"]
    out.append(f"ubet: second computation on {second['path']} to {second['end']}: the stages' arc benches sum to "
               f"{1e3 * second['sum_ns']:.2f} ps, the bus run gives {1e3 * second['whole_ns']:.2f} ps "
               f"({verdict['second_pct']:+.2f}%, bound {second_bound_pct:g}%)")
    to_bus, through = worst_by_end(record["view"], bus)
    library_bus, library_through = worst_by_end(record["library"], bus)
    out.append(f"ubet: worst error on the OpenSTA view {to_bus.error_pct:+.2f}% to {bus} ({to_bus.name}), "
               f"{through.error_pct:+.2f}% through the receiver ({through.name}); on the library "
               f"{library_bus.error_pct:+.2f}% and {library_through.error_pct:+.2f}%")
    design = record["design"]
    for clash in record["contention"]:
        out.append(f"ubet: {design}: not timed at {len(clash.levels)} "
                   f"{'level' if len(clash.levels) == 1 else 'levels'} of the mode pins, where "
                   f"{listed(clash.drivers)} are on together")
    if verdict["passed"]:
        out.append(f"ubet: {design}: {len(record['view'])} timed paths within {bound_pct:g}% on the OpenSTA view")
    else:
        causes = []
        if not verdict["paths_passed"]:
            causes.append(f"{verdict['worst'].name} is {verdict['worst'].error_pct:+.2f}% off, bound {bound_pct:g}%")
        if not verdict["second_passed"]:
            causes.append(f"the second computation is {verdict['second_pct']:+.2f}% off, bound {second_bound_pct:g}%")
        out.append(f"ubet: {design}: path check missed: " + "; ".join(causes))
    return out


def saved(record, verdict):
    """The record as JSON for the timing report."""
    def timed_rows(found):
        return [{"path": timed_path.name, "kind": timed_path.kind, "runs": len(timed_path.rows),
                 "end": timed_path.key[3], "reference_ns": timed_path.reference_ns,
                 "least_reference_ns": timed_path.least_reference_ns,
                 "arrival_ns": timed_path.arrival_ns, "error_pct": timed_path.error_pct, "slews_ns": timed_path.slews,
                 "bus_slew_ns": timed_path.worst_row.get("bus_slew_ns")} for timed_path in found]
    return {"design": record["design"], "bus": record["bus"], "receiver_pin": record["receiver_pin"],
            "view": timed_rows(record["view"]),
            "library": timed_rows(record["library"]),
            "setups": {name: timed_rows(found) for name, found in record["setups"].items()},
            "handovers": [{key: value for key, value in row.items() if key != "state"} | {"state": dict(row["state"])}
                          for row in record["handovers"]],
            "second": record["second"], "second_pct": verdict["second_pct"],
            "contention": [{"drivers": list(clash.drivers), "levels": [dict(levels) for levels in clash.levels]}
                           for clash in record["contention"]],
            "passed": verdict["passed"],
            "bound_pct": verdict["bound_pct"], "second_bound_pct": verdict["second_bound_pct"]}


def combined(records):
    """The record of every bus: each bus's own, the set-up that the check gates on all of them, and the verdict."""
    if not records:
        raise PathCheckError("no bus was timed")
    return {"setup": CHECKED.name, "bound_pct": records[0]["bound_pct"], "buses": records,
            "passed": all(record["passed"] for record in records)}
