"""Header facts of the kit's shipped Liberty: units, thresholds, derate, nominal conditions, index templates."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1uA",
    "leakage_power_unit": "1pW",
    "pulling_resistance_unit": "1kohm",
}
CAPACITIVE_LOAD_UNIT = (1.0, "pf")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
DISABLE_WORDS = re.compile(r"disable|three_state|tristate|tri-state", re.IGNORECASE)


class HeaderError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    name: str
    variable_1: str
    variable_2: str
    index_1: tuple
    index_2: tuple


@dataclass(frozen=True)
class Header:
    source: str
    library: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    nominal: dict
    templates: dict
    disable_convention: tuple

    def threshold(self, name):
        """A threshold as a fraction of the supply."""
        return self.thresholds[name] / 100.0

    def template(self, name):
        if name not in self.templates:
            raise HeaderError(f"{self.source}: no lu_table_template {name}")
        return self.templates[name]


def _plain(value):
    """liberty-parser keeps quoted strings as EscapedString, whose str() still carries the quotes."""
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return getattr(value, "value", value)


def _attribute(library, name, source):
    values = [_plain(a.value) for a in library.attributes if a.name == name]
    if not values:
        raise HeaderError(f"{source}: library attribute {name} is missing")
    if len(values) > 1:
        raise HeaderError(f"{source}: library attribute {name} is given {len(values)} times")
    return values[0]


def _number(value, name, source):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise HeaderError(f"{source}: {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise HeaderError(f"{source}: {name} is not finite: {value!r}")
    return number


def _index(value, name, source):
    texts = value if isinstance(value, list) else [value]
    if len(texts) != 1:
        raise HeaderError(f"{source}: {name} holds {len(texts)} strings, expected 1")
    numbers = tuple(_number(text, name, source) for text in str(texts[0]).split(","))
    if len(numbers) < 2 or any(b <= a for a, b in zip(numbers, numbers[1:])) or numbers[0] <= 0:
        raise HeaderError(f"{source}: {name} is not a positive increasing index: {texts[0]}")
    return numbers


def _template(group, source):
    name = group.args[0] if group.args else None
    if not name:
        raise HeaderError(f"{source}: lu_table_template without a name")
    where = f"{source}: lu_table_template {name}"
    attributes = {a.name: _plain(a.value) for a in group.attributes}
    if "variable_2" not in attributes:
        return None
    for key in ("variable_1", "index_1", "index_2"):
        if key not in attributes:
            raise HeaderError(f"{where}: {key} is missing")
    return Template(str(name), str(attributes["variable_1"]), str(attributes["variable_2"]),
                    _index(attributes["index_1"], f"{name} index_1", source),
                    _index(attributes["index_2"], f"{name} index_2", source))


def header_text(text):
    """The library text before its first cell group, where a convention would be stated."""
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    return text[:match.start()] if match else text


def read(path):
    """Reads only library-level attributes and two-dimensional lu_table_template groups."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"{path}: shipped Liberty missing")
    source = str(path)
    head = header_text(path.read_text())
    try:
        library = parse_liberty(head + "\n}\n")
    except Exception as error:
        raise HeaderError(f"{source}: liberty-parser could not read the header: {error}") from None
    if library.group_name != "library" or not library.args:
        raise HeaderError(f"{source}: no library group")

    units = {}
    for name, wanted in UNITS.items():
        value = str(_attribute(library, name, source))
        if value != wanted:
            raise HeaderError(f"{source}: {name} is {value}, Ubet writes {wanted}")
        units[name] = value
    load = _attribute(library, "capacitive_load_unit", source)
    if (not isinstance(load, list) or len(load) != 2
            or (_number(load[0], "capacitive_load_unit", source), str(load[1]).lower()) != CAPACITIVE_LOAD_UNIT):
        raise HeaderError(f"{source}: capacitive_load_unit is {load}, Ubet writes (1,pf)")

    thresholds = {}
    for name in THRESHOLDS:
        value = _number(_attribute(library, name, source), name, source)
        if not 0 < value < 100:
            raise HeaderError(f"{source}: {name} = {value:g} is not a percentage inside (0, 100)")
        thresholds[name] = value
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise HeaderError(f"{source}: slew thresholds of the {edge} edge are not lower < upper")
    derate = _number(_attribute(library, "slew_derate_from_library", source), "slew_derate_from_library", source)
    if not 0 < derate <= 1:
        raise HeaderError(f"{source}: slew_derate_from_library = {derate:g} is outside (0, 1]")
    nominal = {name: _number(_attribute(library, name, source), name, source) for name in NOMINAL}

    templates = {}
    for group in library.get_groups("lu_table_template"):
        template = _template(group, source)
        if template is not None:
            templates[template.name] = template
    if not templates:
        raise HeaderError(f"{source}: no two-dimensional lu_table_template")

    disable = tuple(line.strip() for line in head.splitlines() if DISABLE_WORDS.search(line))
    return Header(source, str(library.args[0]), units, (1, "pf"), thresholds, derate, nominal, templates, disable)
