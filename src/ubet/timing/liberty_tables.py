"""Delay and transition tables of the timing groups of each cell, read from a Liberty file."""

import math
from pathlib import Path

from liberty.parser import parse_liberty

VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TIME_UNIT = "1ns"
CAPACITIVE_LOAD_UNIT = (1.0, "pf")
EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))


class LibertyTablesError(ValueError):
    pass


def plain(value):
    return getattr(value, "value", value)


def read(path, cells, timing_type):
    """For each named cell, the output pin's timing group of `timing_type` as indices and rows in ns and pF.

    Each cell maps to {"related_pin", "timing_sense", "rise", "fall"}, where an edge is {"slews_ns",
    "loads_pf", "delay_ns", "transition_ns"}: index_1 is the input transition, index_2 the load, and the
    rows follow index_1. A table without its own index takes the index of its lu_table_template.

    A timing type of one edge (such as three_state_disable_rise, which the kit ships for its sg13g2_einvn
    disable arcs) gives that edge only, and a table of the other edge in its group fails.
    """
    if isinstance(cells, str) or not cells:
        raise LibertyTablesError(f"{path}: cells {cells!r} is not a non-empty list of names")
    library, templates, source = parse(path)
    if not isinstance(timing_type, str) or not timing_type:
        raise LibertyTablesError(f"{source}: timing_type {timing_type!r} is not a name")
    return {cell: timing_group(cell_group(library, cell, source), timing_type, templates, f"{source}: {cell}")
            for cell in cells}


def parse(path):
    """The library group, its templates and the file's name; a missing or unreadable file fails."""
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise LibertyTablesError(f"{source}: Liberty file missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyTablesError(f"{source}: liberty-parser could not read the file: {error}") from None
    if library.group_name != "library":
        raise LibertyTablesError(f"{source}: no library group")
    units(library, source)
    return library, table_templates(library, source), source


def cell_group(library, cell, source):
    groups = [group for group in library.get_groups("cell") if group.args and plain(group.args[0]) == cell]
    if len(groups) != 1:
        raise LibertyTablesError(f"{source}: {len(groups)} cell groups named {cell!r}, expected 1")
    return groups[0]


def count_groups(cell, timing_type, where):
    """How many timing groups of timing_type the output pin holds."""
    outputs = [pin for pin in cell.get_groups("pin") if plain(attribute(pin, "direction", where)) == "output"]
    if len(outputs) != 1:
        raise LibertyTablesError(f"{where}: {len(outputs)} output pins, expected 1")
    return sum(1 for group in outputs[0].get_groups("timing")
               if plain(attribute(group, "timing_type", where)) == timing_type)


def read_present(path, cells, timing_type):
    """As read, for the cells whose output has one timing group of timing_type; the others are left out.

    The file is parsed once. A cell with two such groups, or a garbled group, still fails.
    """
    library, templates, source = parse(path)
    found = {}
    for cell in cells:
        group = cell_group(library, cell, source)
        where = f"{source}: {cell}"
        if not count_groups(group, timing_type, where):
            continue
        found[cell] = timing_group(group, timing_type, templates, where)
    return found


# library level

def attribute(group, name, where):
    try:
        return group.get(name)
    except AssertionError:
        raise LibertyTablesError(f"{where}: {name} is given more than once") from None


def units(library, source):
    time_unit = plain(attribute(library, "time_unit", source))
    if time_unit != TIME_UNIT:
        raise LibertyTablesError(f"{source}: time_unit is {time_unit!r}, the tables are read in {TIME_UNIT}")
    load_unit = attribute(library, "capacitive_load_unit", source)
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or not isinstance(load_unit[0], (int, float)) or isinstance(load_unit[0], bool)
            or (float(load_unit[0]), str(plain(load_unit[1])).lower()) != CAPACITIVE_LOAD_UNIT):
        raise LibertyTablesError(f"{source}: capacitive_load_unit is {load_unit!r}, the tables are read in "
                                 f"(1,pf)")


def table_templates(library, source, kind="lu_table_template"):
    """Template name -> (variable_1, variable_2, index_1 or None, index_2 or None), for templates of kind."""
    templates = {}
    for group in library.get_groups(kind):
        name = plain(group.args[0]) if group.args else None
        where = f"{source}: {kind} {name}"
        if name in templates:
            raise LibertyTablesError(f"{where} is given twice")
        variables = tuple(plain(attribute(group, f"variable_{n}", where)) for n in (1, 2))
        indices = tuple(index(group, f"index_{n}", where) if group.get_attributes(f"index_{n}") else None
                        for n in (1, 2))
        templates[name] = variables + indices
    return templates


# cell level

def timing_group(cell, timing_type, templates, where):
    outputs = [pin for pin in cell.get_groups("pin") if plain(attribute(pin, "direction", where)) == "output"]
    if len(outputs) != 1:
        raise LibertyTablesError(f"{where}: {len(outputs)} output pins, expected 1")
    output = outputs[0]
    where = f"{where} pin {plain(output.args[0]) if output.args else '?'}"

    groups = [group for group in output.get_groups("timing")
              if plain(attribute(group, "timing_type", where)) == timing_type]
    if len(groups) != 1:
        raise LibertyTablesError(f"{where}: {len(groups)} timing groups of {timing_type}, expected 1")
    group = groups[0]
    where = f"{where} {timing_type}"

    related_pin = plain(attribute(group, "related_pin", where))
    timing_sense = plain(attribute(group, "timing_sense", where))
    for name, value in (("related_pin", related_pin), ("timing_sense", timing_sense)):
        if not isinstance(value, str) or not value:
            raise LibertyTablesError(f"{where}: {name} {value!r} is missing or not a name")

    return dict({"related_pin": related_pin, "timing_sense": timing_sense},
                **edge_tables(group, timing_type, templates, where))


def edge_tables(group, timing_type, templates, where):
    """Edge -> indices and rows of its delay and transition tables, for the edges that timing_type holds."""
    edges = [edge for edge in EDGES if timing_type.endswith(f"_{edge[0]}")] or list(EDGES)
    kept = {edge for edge, _, _ in edges}
    for edge, delay_name, transition_name in EDGES:
        if edge not in kept and (group.get_groups(delay_name) or group.get_groups(transition_name)):
            raise LibertyTablesError(f"{where}: a group of {timing_type} holds {edge} tables")

    found = {}
    for edge, delay_name, transition_name in edges:
        slews, loads, delay = table(group, delay_name, templates, where)
        transition_slews, transition_loads, transition = table(group, transition_name, templates, where)
        if (transition_slews, transition_loads) != (slews, loads):
            raise LibertyTablesError(f"{where}: {transition_name} is not indexed as {delay_name}")
        found[edge] = {"slews_ns": slews, "loads_pf": loads, "delay_ns": delay, "transition_ns": transition}
    return found


# every arc of a cell

def read_arcs(path, cells):
    """For each named cell, its pins and every timing group of its output pin, in the order of the file.

    Each cell maps to {"inputs", "output", "arcs"}: the input pin names, the output pin name, and per timing group
    {"related_pin", "timing_type", "timing_sense", "when", "sdf_cond"} with the edges that its timing type holds,
    each as in read. when and sdf_cond are "" where the group gives none.
    """
    if isinstance(cells, str) or not cells:
        raise LibertyTablesError(f"{path}: cells {cells!r} is not a non-empty list of names")
    library, templates, source = parse(path)
    return {cell: cell_arcs(cell_group(library, cell, source), templates, f"{source}: {cell}") for cell in cells}


def cell_arcs(cell, templates, where):
    pins = {}
    for pin in cell.get_groups("pin"):
        name = plain(pin.args[0]) if len(pin.args) == 1 else None
        direction = plain(attribute(pin, "direction", where))
        if not isinstance(name, str) or direction not in ("input", "output") or name in pins:
            raise LibertyTablesError(f"{where}: pin {name!r} with direction {direction!r}")
        pins[name] = (direction, pin)
    outputs = [name for name, (direction, _) in pins.items() if direction == "output"]
    if len(outputs) != 1:
        raise LibertyTablesError(f"{where}: {len(outputs)} output pins, expected 1")
    output = outputs[0]
    where = f"{where} pin {output}"

    arcs = []
    for group in pins[output][1].get_groups("timing"):
        arc = {name: plain(attribute(group, name, where)) for name in ("related_pin", "timing_type", "timing_sense")}
        for name, value in arc.items():
            if not isinstance(value, str) or not value:
                raise LibertyTablesError(f"{where}: timing group with {name} {value!r}")
        label = f"{where} {arc['related_pin']} {arc['timing_type']}"
        for name in ("when", "sdf_cond"):
            value = plain(attribute(group, name, label))
            if value is not None and (not isinstance(value, str) or not value):
                raise LibertyTablesError(f"{label}: {name} {value!r} is not a condition")
            arc[name] = value or ""
        if arc["when"]:
            label = f"{label} when {arc['when']}"
        arcs.append(dict(arc, **edge_tables(group, arc["timing_type"], templates, label)))
    if not arcs:
        raise LibertyTablesError(f"{where}: no timing group")
    return {"inputs": [name for name, (direction, _) in pins.items() if direction == "input"], "output": output,
            "arcs": arcs}



def path_groups(cell, arcs):
    """The timing groups of one cell's output, as arcs of read_arcs, grouped into the paths of SDF and Verilog
    specify: [(pin, sdf_cond, {timing_type: group})] in the order of the file. A path is one combinational group, or
    the three_state_enable and three_state_disable groups of one pin under one condition. A when without its
    sdf_cond, two groups of one type on one path and any other set of types raise."""
    output = arcs["output"]
    groups = {}
    for arc in arcs["arcs"]:
        label = f"{cell}: {arc['related_pin']} -> {output}"
        if arc["when"] and not arc["sdf_cond"]:
            raise LibertyTablesError(f"{label} when {arc['when']}: no sdf_cond for its path")
        kinds = groups.setdefault((arc["related_pin"], arc["sdf_cond"]), {})
        if arc["timing_type"] in kinds:
            condition = f" when {arc['sdf_cond']}" if arc["sdf_cond"] else ""
            raise LibertyTablesError(f"{label}{condition}: two {arc['timing_type']} groups")
        kinds[arc["timing_type"]] = arc
    for (pin, condition), kinds in groups.items():
        if sorted(kinds) not in (["combinational"], ["three_state_disable", "three_state_enable"]):
            raise LibertyTablesError(f"{cell}: {pin} -> {output}: the groups {', '.join(sorted(kinds))} make no "
                                     f"path")
    return [(pin, condition, kinds) for (pin, condition), kinds in groups.items()]

def table(timing, name, templates, where):
    """Indices and rows of one delay or transition table of a timing group."""
    return lookup(timing, name, templates, where, "lu_table_template", VARIABLES)


def lookup(parent, name, templates, where, kind, variables):
    """Indices and rows of the one table `name` of parent; an index it does not give comes from its template."""
    groups = parent.get_groups(name)
    if len(groups) != 1:
        raise LibertyTablesError(f"{where}: {len(groups)} {name} tables, expected 1")
    group = groups[0]
    template_name = plain(group.args[0]) if group.args else None
    where = f"{where} {name} ({template_name})"
    if template_name not in templates:
        raise LibertyTablesError(f"{where}: no {kind} {template_name}")
    variable_1, variable_2, template_1, template_2 = templates[template_name]
    if (variable_1, variable_2) != variables:
        raise LibertyTablesError(f"{where}: template variables are {variable_1}, {variable_2}; "
                                 f"expected {variables[0]}, {variables[1]}")

    slews = index(group, "index_1", where) if group.get_attributes("index_1") else template_1
    loads = index(group, "index_2", where) if group.get_attributes("index_2") else template_2
    for key, axis in (("index_1", slews), ("index_2", loads)):
        if axis is None:
            raise LibertyTablesError(f"{where}: no {key} in the table or its template")

    if not group.get_attributes("values"):
        raise LibertyTablesError(f"{where}: no values")
    rows = [numbers(text, f"{where} values row {i}") for i, text in enumerate(attribute(group, "values", where))]
    if len(rows) != len(slews):
        raise LibertyTablesError(f"{where}: {len(rows)} rows of values, index_1 has {len(slews)}")
    for i, row in enumerate(rows):
        if len(row) != len(loads):
            raise LibertyTablesError(f"{where}: values row {i} has {len(row)} values, index_2 has {len(loads)}")
    return slews, loads, rows


def index(group, name, where):
    values = attribute(group, name, where)
    if not isinstance(values, list) or len(values) != 1:
        raise LibertyTablesError(f"{where}: {name} {values!r} is not one quoted list")
    axis = numbers(values[0], f"{where} {name}")
    if len(axis) < 2 or axis[0] <= 0.0 or any(upper <= lower for lower, upper in zip(axis, axis[1:])):
        raise LibertyTablesError(f"{where}: {name} {axis} is not at least 2 positive, increasing values")
    return axis


def numbers(text, where):
    text = plain(text)
    if not isinstance(text, str):
        raise LibertyTablesError(f"{where}: {text!r} is not a quoted list of numbers")
    found = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise LibertyTablesError(f"{where}: {item.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise LibertyTablesError(f"{where}: {item.strip()!r} is not a finite number")
        found.append(value)
    return found


# power

POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


def read_leakage(path, cells):
    """For each named cell: cell_leakage_power and {when: value} of its leakage_power groups, in the library's
    leakage unit."""
    library, _, source = parse(path)
    found = {}
    for cell in cells:
        group = cell_group(library, cell, source)
        where = f"{source}: {cell}"
        mean = attribute(group, "cell_leakage_power", where)
        if isinstance(mean, bool) or not isinstance(mean, (int, float)):
            raise LibertyTablesError(f"{where}: cell_leakage_power {mean!r} is missing or not a number")
        states = {}
        for entry in group.get_groups("leakage_power"):
            when = plain(attribute(entry, "when", where))
            value = attribute(entry, "value", where)
            if not isinstance(when, str) or not when or isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LibertyTablesError(f"{where}: leakage_power with when {when!r} and value {value!r}")
            if when in states:
                raise LibertyTablesError(f"{where}: leakage_power when {when!r} is given twice")
            states[when] = float(value)
        if not states:
            raise LibertyTablesError(f"{where}: no leakage_power group")
        found[cell] = {"cell_leakage_power": float(mean), "states": states}
    return found


def read_energy(path, cells):
    """For each named cell, its output pin's internal_power groups: related_pin, when, and per edge the indices
    and rows (pJ) of rise_power and fall_power."""
    library, _, source = parse(path)
    templates = table_templates(library, source, "power_lut_template")
    found = {}
    for cell in cells:
        group = cell_group(library, cell, source)
        where = f"{source}: {cell}"
        outputs = [pin for pin in group.get_groups("pin") if plain(attribute(pin, "direction", where)) == "output"]
        if len(outputs) != 1:
            raise LibertyTablesError(f"{where}: {len(outputs)} output pins, expected 1")
        entries = []
        for power in outputs[0].get_groups("internal_power"):
            related = plain(attribute(power, "related_pin", where))
            when = plain(attribute(power, "when", where)) or ""
            label = f"{where} internal_power {related}" + (f" when {when}" if when else "")
            entry = {"related_pin": related, "when": when}
            for edge, name in (("rise", "rise_power"), ("fall", "fall_power")):
                entry[edge] = energy_table(power, name, templates, label)
            entries.append(entry)
        if not entries:
            raise LibertyTablesError(f"{where}: no internal_power group on the output")
        found[cell] = entries
    return found


def energy_table(power, name, templates, where):
    slews, loads, rows = lookup(power, name, templates, where, "power_lut_template", POWER_VARIABLES)
    return {"slews_ns": slews, "loads_pf": loads, "energy_pj": rows}


# pins

def read_pins(path, cells):
    """For each named cell, {pin: {"direction", "rise_capacitance", "fall_capacitance", "function", "three_state"}}
    in pF, in the order of the file. Every input pin and every three-state output must give its rise and fall
    capacitance; an output without three_state has None there, and function and three_state are None where the pin
    gives none."""
    if isinstance(cells, str) or not cells:
        raise LibertyTablesError(f"{path}: cells {cells!r} is not a non-empty list of names")
    library, _, source = parse(path)
    found = {}
    for cell in cells:
        group = cell_group(library, cell, source)
        where = f"{source}: {cell}"
        pins = {}
        for pin in group.get_groups("pin"):
            name = plain(pin.args[0]) if len(pin.args) == 1 else None
            place = f"{where} pin {name}"
            direction = plain(attribute(pin, "direction", place))
            if not isinstance(name, str) or direction not in ("input", "output") or name in pins:
                raise LibertyTablesError(f"{place}: pin {name!r} with direction {direction!r}")
            entry = {"direction": direction}
            for key in ("function", "three_state"):
                value = plain(attribute(pin, key, place))
                if value is not None and (not isinstance(value, str) or not value.strip()):
                    raise LibertyTablesError(f"{place}: {key} {value!r} is not an expression")
                entry[key] = value
            needed = direction == "input" or entry["three_state"] is not None
            for key in ("rise_capacitance", "fall_capacitance"):
                value = attribute(pin, key, place)
                if value is None and not needed:
                    entry[key] = None
                    continue
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value <= 0:
                    raise LibertyTablesError(f"{place}: {key} {value!r} is missing or not a positive number")
                entry[key] = float(value)
            pins[name] = entry
        outputs = [name for name, entry in pins.items() if entry["direction"] == "output"]
        if len(outputs) != 1:
            raise LibertyTablesError(f"{where}: {len(outputs)} output pins, expected 1")
        if pins[outputs[0]]["function"] is None:
            raise LibertyTablesError(f"{where}: output pin {outputs[0]} has no function")
        found[cell] = pins
    return found
