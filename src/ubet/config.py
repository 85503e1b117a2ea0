"""The one reader of config/*.toml: each file's tables, keys and types."""

import math
import tomllib
from pathlib import Path


class ConfigError(ValueError):
    pass


class Value:
    """A scalar kind; problem() gives the fault of a value in a few words, or None."""

    def __init__(self, describe, accepts):
        self.describe = describe
        self.accepts = accepts

    def problem(self, value):
        return None if self.accepts(value) else f"{value!r} is not {self.describe}"


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


NUMBER = Value("a number", is_number)
POSITIVE = Value("a positive number", lambda value: is_number(value) and value > 0)
TEXT = Value("a non-empty string", lambda value: isinstance(value, str) and value != "")
BOOLEAN = Value("true or false", lambda value: isinstance(value, bool))


def choice(*values):
    return Value("one of " + ", ".join(repr(v) for v in values), lambda value: value in values)


class ListOf:
    """A non-empty array of one kind."""

    def __init__(self, item, length=None):
        self.item = item
        self.length = length

    def problem(self, value):
        if not isinstance(value, list) or not value:
            return f"{value!r} is not a non-empty array"
        if self.length is not None and len(value) != self.length:
            return f"{value!r} does not hold {self.length} entries"
        for number, entry in enumerate(value, 1):
            found = self.item.problem(entry)
            if found:
                return f"entry {number}: {found}"
        return None


class Table:
    """Keys and their kinds. Optional keys may be left out, `needs` names the keys that one key's value calls for,
    and the arrays of each pair in `paired` must be of one length."""

    def __init__(self, keys, optional=(), needs=None, paired=()):
        self.keys = keys
        self.optional = set(optional)
        self.needs = needs or {}
        self.paired = paired


class Tables:
    """An array of tables, at least one."""

    def __init__(self, table):
        self.table = table


CORNER_KEYS = {
    "name": TEXT,
    "process": TEXT,
    "vdd": POSITIVE,
    "temp": NUMBER,
    "libraries": ListOf(ListOf(TEXT, length=2)),
    "includes": ListOf(TEXT),
}

CELLS = Table({
    "kit": TEXT,
    "library": TEXT,
    "role": Tables(Table({"name": TEXT, "about": TEXT, "rule": choice("tristate", "smallest", "named"),
                         "pattern": TEXT, "cells": ListOf(TEXT), "liberty_only": BOOLEAN},
                        optional=("pattern", "cells", "liberty_only"),
                        needs={("rule", "smallest"): ("pattern",), ("rule", "named"): ("cells",)})),
})

CORNERS = Table({
    "models": TEXT,
    "corner": Tables(Table(CORNER_KEYS, optional=("includes",))),
})

STEP = Table({"name": TEXT, "options": TEXT, "max_step_ps": POSITIVE})

TIMING = Table({
    "models": TEXT,
    "corner": Tables(Table({**CORNER_KEYS, "kit_liberty": TEXT}, optional=("includes",))),
    "grid": Table({"template": TEXT}),
    "bench": Table({key: POSITIVE for key in (
        "start_ns", "hold_on_ns", "hold_ns", "hold_ramp_ns", "hold_time_constant_ns", "hold_extra_pf", "gap_ns",
        "settle_kohm_at_drive_1", "settle_time_constants", "settle_extra_pf", "settle_floor_ns", "settle_tolerance",
        "start_tolerance")}),
    "study": Table({"cells": ListOf(TEXT), "error_ps": POSITIVE, "error_pct": POSITIVE, "reference": STEP,
                    "candidate": Tables(STEP)}),
    "checks": Table({
        "z_capacitance_bound_ff": POSITIVE,
        "disable_unseen_slews_ns": ListOf(POSITIVE),
        "disable_unseen_loads_pf_per_drive": ListOf(POSITIVE),
        "disable_unseen_bound_pct": POSITIVE,
        "disable_unseen_bound_ps": POSITIVE,
        "disable_kit_median_bound_pct": POSITIVE,
        "leakage_second_bound_pct": POSITIVE,
        "energy_load_share_bound": POSITIVE,
    }),
    "disable": Table({key: POSITIVE for key in (
        "current_margin", "minimum_current_ratio", "start_ns", "settle_ns", "move_time_constants")}),
    "disable_study": Table({
        "fixed_load_pf_per_drive": POSITIVE,
        "current_margins": ListOf(POSITIVE),
        "candidate": Tables(Table({"name": TEXT, "kind": choice("output", "current"), "fraction": POSITIVE,
                                   "load": choice("table", "fixed")},
                                  optional=("load",), needs={("kind", "output"): ("load",)})),
    }),
    "second_view": Table({"settle_ns": POSITIVE, "crossing_bound_ps": POSITIVE, "check_max_step_divisor": POSITIVE}),
    "verilog": Table({"slew_ns": POSITIVE, "load_pf_per_drive": POSITIVE}),
    "sta_view": Table({"slews_ns": ListOf(POSITIVE), "loads_pf_per_drive": ListOf(POSITIVE)},
                      paired=(("slews_ns", "loads_pf_per_drive"),)),
    "sample": Table({"cells": ListOf(TEXT)}),
    "paths": Table({key: POSITIVE for key in (
        "start_ns", "data_ns", "enable_ns", "settle_ns", "bound_pct", "second_bound_pct")}),
})

SCHEMAS = {"cells.toml": CELLS, "corners.toml": CORNERS, "timing.toml": TIMING}


def read(path):
    """The file's tables once every key of its schema is there with its kind and no other key is; else one
    ConfigError line naming the file, the table and the key."""
    path = Path(path)
    schema = SCHEMAS.get(path.name)
    if schema is None:
        raise ConfigError(f"{path}: not a configuration file of ours (" + ", ".join(SCHEMAS) + ")")
    data = read_toml(path)
    fault = table_fault(data, schema, "")
    if fault:
        raise ConfigError(f"{path}: {fault}")
    return data


def read_toml(path):
    """A TOML file as a dict; a missing, unreadable or garbled file fails, naming it."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"{path}: missing") from None
    except OSError as error:
        raise ConfigError(f"{path}: not readable: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not TOML: {error}") from None
    except UnicodeDecodeError as error:
        raise ConfigError(f"{path}: not TOML: not UTF-8 at byte {error.start}") from None


def table_fault(data, table, name, label=""):
    """The first fault of one table, as '<label> <key>: <problem>', or None. `name` is the table's dotted name and
    `label` the way a fault names it: [name], [[name]] 2, or nothing for the top table."""
    before = f"{label} " if label else ""
    for key, kind in table.keys.items():
        if key in data:
            fault = value_fault(data[key], kind, joined(name, key), before + key)
            if fault:
                return fault
        elif key not in table.optional:
            return f"{heading(joined(name, key), kind) if isinstance(kind, (Table, Tables)) else before + key}: missing"
    for (key, value), needed in table.needs.items():
        for other in needed:
            if data.get(key) == value and other not in data:
                return f"{before}{other}: missing, as {key} is {value!r}"
    for first, second in table.paired:
        if len(data[first]) != len(data[second]):
            return f"{before}{second}: {len(data[second])} entries, where {first} has {len(data[first])}"
    for key, value in data.items():
        if key not in table.keys:
            if isinstance(value, dict) or (isinstance(value, list) and value and all(isinstance(v, dict) for v in value)):
                return f"{heading(joined(name, key), value)}: unknown table"
            return f"{before}{key}: unknown key"
    return None


def joined(name, key):
    return f"{name}.{key}" if name else key


def heading(name, kind):
    return f"[[{name}]]" if isinstance(kind, (Tables, list)) else f"[{name}]"


def value_fault(value, kind, name, label):
    """The fault of one value: `name` is its dotted name, `label` the way a fault names a plain key."""
    if isinstance(kind, Table):
        if not isinstance(value, dict):
            return f"{label}: {value!r} is not a table"
        return table_fault(value, kind, name, heading(name, kind))
    if isinstance(kind, Tables):
        if not isinstance(value, list) or not value or not all(isinstance(entry, dict) for entry in value):
            return f"{heading(name, kind)}: not an array of tables"
        for number, entry in enumerate(value, 1):
            fault = table_fault(entry, kind.table, name, f"{heading(name, kind)} {number}")
            if fault:
                return fault
        return None
    found = kind.problem(value)
    return f"{label}: {found}" if found else None
