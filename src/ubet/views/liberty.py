"""Liberty library of one corner from the measured cell records."""

import math
import re
from pathlib import Path

from liberty.types import parse_boolean_function

from ubet import decks
from ubet.timing.header import HeaderError

GENERATOR = "ubet library"
TEMPLATE = "TIMING_DELAY_7x7ds1"
VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# Fixed decimals keep 0.001 ps and 0.0001 fF at any magnitude, where %g would not.
TIME_DECIMALS = 6
CAPACITANCE_DECIMALS = 7
ENERGY_DECIMALS = 8
OTHER_DECIMALS = 6

SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge")
DIRECTIONS = ("input", "output")
SUPPLIES = ("VDD", "VSS")

RECORD_KEYS = ("cell", "corner", "area_um2", "function", "three_state", "output", "pins", "arcs", "leakage")
INPUT_KEYS = ("direction", "capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf",
              "rise_capacitance_range_pf", "fall_capacitance_range_pf")
OUTPUT_KEYS = ("direction", "capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf")
ARC_KEYS = ("related_pin", "pin", "timing_type", "timing_sense", "when", "sdf_cond", "rise", "fall", "energy")
TABLE_KEYS = ("slews_ns", "loads_pf", "delay_ns", "transition_ns")
ENERGY_KEYS = ("slews_ns", "loads_pf", "energy_pj")
LEAKAGE_KEYS = ("cell_leakage_power", "states")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
SDF_TERM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) == 1'b([01])")
EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(ValueError):
    pass


def render(header, corner, records, run, template=TEMPLATE, notes=()):
    """The library text; `template` names the Header template whose variables the tables use, and each of
    `notes` is one more line of the comment at the top (the disable convention, for one)."""
    library = _library(header, corner, run, template)
    for note in notes:
        if not isinstance(note, str) or not note.strip() or "\n" in note or "*/" in note:
            raise LibertyError(f"{library['name']}: a note must be one non-empty line without '*/', got {note!r}")
    library["notes"] = list(notes)
    if not isinstance(records, (list, tuple)) or not records:
        raise LibertyError(f"{library['name']}: no cell records")

    cells = []
    for position, record in enumerate(records):
        cell = _cell(record, corner.name, position)
        if any(c["name"] == cell["name"] for c in cells):
            raise LibertyError(f"{cell['name']}: two records of this cell")
        cells.append(cell)

    library["cells"] = cells
    library["templates"] = _templates(cells, library["variables"])
    library["power_templates"] = _power_templates(cells)
    return decks.render("liberty.lib.j2", library=library)


def write(path, header, corner, records, run, template=TEMPLATE, notes=()):
    text = render(header, corner, records, run, template, notes)
    path = Path(path)
    path.write_text(text)
    return path


# library level

def _library(header, corner, run, template):
    if not isinstance(corner.name, str) or not NAME.fullmatch(corner.name):
        raise LibertyError(f"corner name {corner.name!r} is not a Liberty name")
    name = f"ubet_{corner.name}"
    if not isinstance(run, str) or not run.strip() or "\n" in run or "*/" in run:
        raise LibertyError(f"{name}: the run must be one non-empty line without '*/', got {run!r}")

    try:
        variables = header.template(template)
    except HeaderError as error:
        raise LibertyError(f"{name}: {error}") from None
    if (variables.variable_1, variables.variable_2) != VARIABLES:
        raise LibertyError(f"{name}: template {template} has variables {variables.variable_1}, "
                           f"{variables.variable_2}; the tables are indexed by {VARIABLES[0]}, {VARIABLES[1]}")

    vdd = _real(corner.vdd, f"{name}: corner vdd")
    if vdd <= 0:
        raise LibertyError(f"{name}: corner vdd {vdd!r} is not positive")
    temperature = _real(corner.temperature, f"{name}: corner temperature")
    nominal = {key: _real(header.nominal.get(key), f"{name}: header {key}")
               for key in ("nom_process", "nom_temperature", "nom_voltage")}
    if nominal["nom_voltage"] != vdd or nominal["nom_temperature"] != temperature:
        raise LibertyError(f"{name}: header of {header.library} is nominal at {nominal['nom_voltage']:g} V and "
                           f"{nominal['nom_temperature']:g} C, corner {corner.name} at {vdd:g} V and "
                           f"{temperature:g} C")

    return {
        "name": name,
        "generator": GENERATOR,
        "module": __name__,
        "run": run.strip(),
        "kit_library": header.library,
        "units": [(key, header.units[key]) for key in
                  ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")],
        "capacitive_load_unit": f"{_other(header.capacitive_load_unit[0], 'capacitive_load_unit')},"
                                f"{header.capacitive_load_unit[1]}",
        "thresholds": [(key, _other(value, key)) for key, value in header.thresholds.items()],
        "slew_derate": _other(header.slew_derate, "slew_derate_from_library"),
        "nominal": [(key, _other(value, key)) for key, value in nominal.items()],
        "corner": corner.name,
        "process": _other(nominal["nom_process"], "nom_process"),
        "temperature": _other(temperature, "temperature"),
        "voltage": _other(vdd, "voltage"),
        "variables": VARIABLES,
    }


def _templates(cells, variables):
    """One template per table size; its index is that of the first table of the size."""
    found = {}
    for cell in cells:
        for arc in cell["output"]["arcs"]:
            for table in arc["tables"]:
                found.setdefault(table["template"], table)
    return [{"name": name, "variable_1": variables[0], "variable_2": variables[1],
             "index_1": table["index_1"], "index_2": table["index_2"]} for name, table in sorted(found.items())]


def _power_templates(cells):
    found = {}
    for cell in cells:
        for arc in cell["output"]["arcs"]:
            for table in arc["energy"]:
                found.setdefault(table["template"], table)
    return [{"name": name, "variable_1": POWER_VARIABLES[0], "variable_2": POWER_VARIABLES[1],
             "index_1": table["index_1"], "index_2": table["index_2"]} for name, table in sorted(found.items())]


# cell level

def _cell(record, corner, position):
    if not isinstance(record, dict):
        raise LibertyError(f"record {position}: not a mapping")
    name = record.get("cell")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LibertyError(f"record {position}: cell name {name!r} is missing or not a Liberty name")
    _keys(record, RECORD_KEYS, name)
    if record["corner"] != corner:
        raise LibertyError(f"{name}: record of corner {record['corner']!r} in the library of corner {corner}")

    area = _real(record["area_um2"], f"{name}: area_um2")
    if area <= 0:
        raise LibertyError(f"{name}: area_um2 {area!r} is not positive")

    pins = record["pins"]
    if not isinstance(pins, dict) or not pins:
        raise LibertyError(f"{name}: pins is not a non-empty mapping")
    for pin, entry in pins.items():
        if not NAME.fullmatch(pin) or pin in SUPPLIES:
            raise LibertyError(f"{name}: pin name {pin!r} is not a signal pin name")
        if not isinstance(entry, dict) or entry.get("direction") not in DIRECTIONS:
            direction = entry.get("direction") if isinstance(entry, dict) else entry
            raise LibertyError(f"{name}: pin {pin} direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    inputs = [pin for pin, entry in pins.items() if entry["direction"] == "input"]
    outputs = [pin for pin, entry in pins.items() if entry["direction"] == "output"]

    output = record["output"]
    if outputs != [output]:
        raise LibertyError(f"{name}: output is {output!r}, output pins are {outputs}")
    function = _expression(record["function"], inputs, f"{name}: function")
    three_state = None
    if record["three_state"] is not None:
        three_state = _expression(record["three_state"], inputs, f"{name}: three_state")

    arcs = record["arcs"]
    if not isinstance(arcs, list) or not arcs:
        raise LibertyError(f"{name}: arcs is not a non-empty list")
    written = []
    for number, arc in enumerate(arcs):
        written.append(_arc(arc, name, number, inputs, output))
        if any((a["related_pin"], a["timing_type"], a["when"]) ==
               (written[-1]["related_pin"], written[-1]["timing_type"], written[-1]["when"]) for a in written[:-1]):
            raise LibertyError(f"{name}: {written[-1]['where']} is given twice")

    tables = [table for arc in written for table in arc["tables"]]
    max_transition = _time(max(table["slews"][-1] for table in tables), f"{name}: max_transition")
    # the largest load that every table covers, so that OpenSTA extrapolates no table below max_capacitance; the
    # tables of the OpenSTA view end at different loads for rise and fall
    max_capacitance = _capacitance(min(table["loads"][-1] for table in tables), f"{name}: max_capacitance")

    return {
        "name": name,
        "area": _other(area, f"{name}: area_um2"),
        "leakage": _leakage(record["leakage"], inputs, f"{name}: leakage"),
        "inputs": [dict(_input(pins[pin], f"{name}: pin {pin}"), name=pin, max_transition=max_transition)
                   for pin in inputs],
        "output": dict(_output(pins[output], f"{name}: pin {output}", three_state is not None), name=output,
                       function=function, three_state=three_state, max_capacitance=max_capacitance, arcs=written),
    }


def _leakage(entry, inputs, where):
    """cell_leakage_power and one leakage_power per state of the inputs, in the library's leakage unit."""
    _keys(entry, LEAKAGE_KEYS, where)
    states = entry["states"]
    if not isinstance(states, list) or len(states) != 2 ** len(inputs):
        found = len(states) if isinstance(states, list) else states
        raise LibertyError(f"{where}: {found!r} states, expected {2 ** len(inputs)} for inputs {', '.join(inputs)}")
    written, seen = [], set()
    for position, state in enumerate(states):
        _keys(state, ("when", "value"), f"{where} state {position}")
        levels = _state(state["when"], inputs, f"{where} state {position} when")
        if len(levels) != len(inputs):
            raise LibertyError(f"{where} state {position}: when {state['when']!r} does not name every input")
        key = tuple(sorted(levels.items()))
        if key in seen:
            raise LibertyError(f"{where}: state {state['when']!r} is given twice")
        seen.add(key)
        value = _real(state["value"], f"{where} {state['when']}")
        if value <= 0:
            raise LibertyError(f"{where} {state['when']}: {value!r} is not a positive leakage")
        written.append({"when": state["when"], "value": _other(value, f"{where} {state['when']}")})
    mean = _real(entry["cell_leakage_power"], f"{where}: cell_leakage_power")
    values = [_real(state["value"], where) for state in states]
    # the record rounds each figure to six significant digits, so the mean may differ by that rounding
    if not math.isclose(mean, sum(values) / len(values), rel_tol=1e-5):
        raise LibertyError(f"{where}: cell_leakage_power {mean!r} is not the mean of its states")
    return {"cell": _other(mean, f"{where}: cell_leakage_power"), "states": written}


def _state(text, inputs, where):
    """Levels of a when that is a product of pins and inverted pins, such as A&!TE_B."""
    if not isinstance(text, str) or not text:
        raise LibertyError(f"{where} {text!r} is not a state")
    levels = {}
    for term in text.split("&"):
        pin = term.removeprefix("!")
        if pin not in inputs or pin in levels:
            raise LibertyError(f"{where} {text!r}: {term!r} is not one more input pin of {', '.join(inputs)}")
        levels[pin] = 0 if term.startswith("!") else 1
    return levels


def _input(entry, where):
    _keys(entry, INPUT_KEYS, where)
    values = _capacitances(entry, where)
    for edge in ("rise", "fall"):
        key = f"{edge}_capacitance_range_pf"
        bounds = entry[key]
        if not isinstance(bounds, list) or len(bounds) != 2:
            raise LibertyError(f"{where}: {key} is not a pair [low, high]: {bounds!r}")
        low, high = (_real(value, f"{where}: {key}") for value in bounds)
        value = entry[f"{edge}_capacitance_pf"]
        if not 0 < low <= value <= high:
            raise LibertyError(f"{where}: {key} [{low!r}, {high!r}] does not hold "
                               f"{edge}_capacitance_pf {value!r} above 0")
        values[f"{edge}_range"] = (_capacitance(low, f"{where}: {key}"), _capacitance(high, f"{where}: {key}"))
    return values


def _output(entry, where, three_state):
    """A tri-state output carries its Z capacitance; a logic output carries none."""
    if three_state:
        _keys(entry, OUTPUT_KEYS, where)
        return _capacitances(entry, where)
    _keys(entry, ("direction",), where)
    return {}


def _capacitances(entry, where):
    values = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = _real(entry[f"{key}_pf"], f"{where}: {key}_pf")
        if value <= 0:
            raise LibertyError(f"{where}: {key}_pf {value!r} is not positive")
        values[key] = value
    low, high = sorted((values["rise_capacitance"], values["fall_capacitance"]))
    if not low <= values["capacitance"] <= high:
        raise LibertyError(f"{where}: capacitance_pf {values['capacitance']!r} is outside its rise and fall "
                           f"capacitance [{low!r}, {high!r}]")
    return {key: _capacitance(value, f"{where}: {key}_pf") for key, value in values.items()}


def _expression(text, inputs, where):
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"{where} {text!r} is not an expression")
    try:
        pins = {symbol.name for symbol in parse_boolean_function(text).free_symbols}
    except Exception:
        raise LibertyError(f"{where} {text!r} is not a Liberty expression") from None
    unknown = sorted(pins - set(inputs))
    if not pins or unknown:
        raise LibertyError(f"{where} {text!r} names {', '.join(unknown) or 'no pin'}; "
                           f"the input pins are {', '.join(inputs)}")
    return text


# arcs and tables

def _arc(arc, cell, number, inputs, output):
    if not isinstance(arc, dict):
        raise LibertyError(f"{cell}: arc {number} is not a mapping")
    related = arc.get("related_pin")
    where = f"{cell}: arc {number} ({related} to {arc.get('pin')}, {arc.get('timing_type')})"
    _keys(arc, ARC_KEYS, where)
    if related not in inputs:
        raise LibertyError(f"{where}: related_pin {related!r} is not an input pin of the cell")
    if arc["pin"] != output:
        raise LibertyError(f"{where}: pin {arc['pin']!r} is not the output {output}")
    if arc["timing_type"] not in TIMING_TYPES:
        raise LibertyError(f"{where}: timing_type {arc['timing_type']!r} is not one of {', '.join(TIMING_TYPES)}")
    if arc["timing_sense"] not in SENSES:
        raise LibertyError(f"{where}: timing_sense {arc['timing_sense']!r} is not one of {', '.join(SENSES)}")

    when, sdf_cond = arc["when"], arc["sdf_cond"]
    if when or sdf_cond:
        levels = _state(when, inputs, f"{where}: when")
        if related in levels:
            raise LibertyError(f"{where}: when {when!r} names the related pin")
        terms = sdf_cond.split(" && ") if isinstance(sdf_cond, str) else [None]
        matches = [SDF_TERM.fullmatch(term) if isinstance(term, str) else None for term in terms]
        if not all(matches) or {m.group(1): int(m.group(2)) for m in matches} != levels or len(matches) != len(levels):
            raise LibertyError(f"{where}: sdf_cond {sdf_cond!r} is not the state of when {when!r}")

    tables = []
    for edge, delay_group, transition_group in EDGES:
        delay, transition = _edge(arc[edge], f"{where}: {edge}")
        tables.append(dict(delay, group=delay_group))
        tables.append(dict(transition, group=transition_group))
    energy = []
    if arc["energy"] is not None:
        if not isinstance(arc["energy"], dict):
            raise LibertyError(f"{where}: energy is not a mapping of the edges")
        for edge, power_group in (("rise", "rise_power"), ("fall", "fall_power")):
            energy.append(dict(_energy(arc["energy"].get(edge), f"{where}: energy {edge}"), group=power_group))
    return {"where": where, "related_pin": related, "timing_type": arc["timing_type"],
            "timing_sense": arc["timing_sense"], "when": when, "sdf_cond": sdf_cond, "tables": tables,
            "energy": energy}


def _energy(table, where):
    """An internal energy table (pJ); an entry may be negative where the edge returns charge to the supply."""
    _keys(table, ENERGY_KEYS, where)
    slews = _index(table["slews_ns"], _time, f"{where} slews_ns")
    loads = _index(table["loads_pf"], _capacitance, f"{where} loads_pf")
    rows = _values(table["energy_pj"], len(slews[0]), len(loads[0]), -math.inf, f"{where} energy_pj", _energy_text)
    return {"template": f"energy_template_{len(slews[0])}x{len(loads[0])}", "index_1": slews[1],
            "index_2": loads[1], "rows": rows}


def _edge(table, where):
    _keys(table, TABLE_KEYS, where)
    slews = _index(table["slews_ns"], _time, f"{where} slews_ns")
    loads = _index(table["loads_pf"], _capacitance, f"{where} loads_pf")
    shape = {"template": f"delay_template_{len(slews[0])}x{len(loads[0])}",
             "slews": slews[0], "loads": loads[0], "index_1": slews[1], "index_2": loads[1]}
    # A delay may be negative: a slow input with a light load can move the output through its threshold
    # before the input reaches its own.
    delay = _values(table["delay_ns"], len(slews[0]), len(loads[0]), -math.inf, f"{where} delay_ns")
    transition = _values(table["transition_ns"], len(slews[0]), len(loads[0]), None, f"{where} transition_ns")
    return dict(shape, rows=delay), dict(shape, rows=transition)


def _index(values, text, where):
    if not isinstance(values, list) or len(values) < 2:
        raise LibertyError(f"{where} is not a list of at least 2 points: {values!r}")
    numbers = [_real(value, where) for value in values]
    if numbers[0] <= 0:
        raise LibertyError(f"{where} starts at {numbers[0]!r}, not above 0")
    texts = [text(value, where) for value in numbers]
    for (a, b), (text_a, text_b) in zip(zip(numbers, numbers[1:]), zip(texts, texts[1:])):
        if not float(text_a) < float(text_b):
            raise LibertyError(f"{where} is not strictly increasing as written: {a!r} then {b!r}")
    return numbers, texts


def _values(rows, count, length, least, where, text=None):
    """Table rows as text; `least` is the smallest value allowed, None for above zero."""
    if not isinstance(rows, list) or len(rows) != count:
        found = len(rows) if isinstance(rows, list) else rows
        raise LibertyError(f"{where} has {found!r} rows, expected {count}")
    written = []
    for i, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != length:
            found = len(row) if isinstance(row, list) else row
            raise LibertyError(f"{where} row {i} has {found!r} values, expected {length}")
        line = []
        for j, value in enumerate(row):
            value = _real(value, f"{where}[{i}][{j}]")
            if least is None and value <= 0:
                raise LibertyError(f"{where}[{i}][{j}] = {value!r} is not above 0")
            if least is not None and value < least:
                raise LibertyError(f"{where}[{i}][{j}] = {value!r} is negative")
            line.append((text or _time)(value, f"{where}[{i}][{j}]"))
        written.append(line)
    return written


# checks and numbers

def _keys(mapping, expected, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: not a mapping: {mapping!r}")
    missing = [key for key in expected if key not in mapping]
    if missing:
        raise LibertyError(f"{where}: missing key {', '.join(missing)}")
    unexpected = [key for key in mapping if key not in expected]
    if unexpected:
        raise LibertyError(f"{where}: unexpected key {', '.join(unexpected)}, which the writer would drop")


def _real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise LibertyError(f"{where} is not finite: {value!r}")
    return float(value)


def _fixed(value, decimals, where):
    text = f"{value:.{decimals}f}".rstrip("0").rstrip(".")
    if text == "-0":
        text = "0"
    if value != 0 and float(text) == 0:
        raise LibertyError(f"{where} = {value!r} would be written as 0")
    return text


def _time(value, where):
    return _fixed(value, TIME_DECIMALS, where)


def _energy_text(value, where):
    """Energy text; unlike a time, an energy within 1e-8 pJ of zero may be written as 0."""
    text = f"{value:.{ENERGY_DECIMALS}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _capacitance(value, where):
    return _fixed(value, CAPACITANCE_DECIMALS, where)


def _other(value, where):
    return _fixed(_real(value, where), OTHER_DECIMALS, where)
