"""The OpenSTA view: the library with each tri-state output's load index raised by its own Z capacitance."""

import copy
from decimal import Decimal
from pathlib import Path

from ubet.views import liberty
from ubet.views.liberty import TEMPLATE, LibertyError

# table edge -> the Z capacitance that OpenSTA adds to the load of that edge
EDGES = (("rise", "rise_capacitance_pf"), ("fall", "fall_capacitance_pf"))

NOTES = (
    "OpenSTA view of the library: OpenSTA adds the Z capacitance of every driver on a net to the net's load, the "
    "driver's own included, where the library's tables are indexed by the external capacitor on the output",
    "index_2 of each tri-state output's rise tables (cell_rise, rise_transition, rise_power) is raised by its "
    "rise_capacitance, and of its fall tables (cell_fall, fall_transition, fall_power) by its fall_capacitance, in "
    "every timing and internal_power group of that output; its max_capacitance follows; all else is the library's",
    "signoff's arcs check does not judge this view, because it puts the index on Z as an external capacitor",
    "time with this view; characterise and judge with the library",
)


class StaViewError(ValueError):
    pass


def shifted(records):
    """New records in which the loads of every table of each tri-state output are raised by the output's Z
    capacitance of the table's edge.

    The loads and the capacitance are taken as the library writes them (7 decimals in pF) and added exactly,
    so that each written index of the view minus the written Z capacitance is the library's written index.
    """
    if not isinstance(records, (list, tuple)) or not records:
        raise StaViewError(f"no cell records: {records!r}")
    return [_shifted(record, position) for position, record in enumerate(records)]


def write(path, header, corner, records, run, template=TEMPLATE, notes=()):
    """Writes the OpenSTA view; the notes of the library follow the view's own."""
    text = liberty.render(header, corner, shifted(records), run, template, NOTES + tuple(notes))
    path = Path(path)
    path.write_text(text)
    return path


def _shifted(record, position):
    if not isinstance(record, dict):
        raise StaViewError(f"record {position}: not a mapping")
    name = record.get("cell", f"record {position}")
    record = copy.deepcopy(record)
    if record.get("three_state") is None:
        return record

    output = record.get("output")
    pins = record.get("pins")
    entry = pins.get(output) if isinstance(pins, dict) else None
    if not isinstance(entry, dict):
        raise StaViewError(f"{name}: no pin entry of the tri-state output {output!r}")
    capacitance = {}
    for edge, key in EDGES:
        if key not in entry:
            raise StaViewError(f"{name}: tri-state output {output} has no {key}")
        capacitance[edge] = _written(entry[key], f"{name}: pin {output} {key}")
        if capacitance[edge] <= 0:
            raise StaViewError(f"{name}: pin {output} {key} {entry[key]!r} is not positive as written")

    arcs = record.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise StaViewError(f"{name}: arcs is not a non-empty list")
    for number, arc in enumerate(arcs):
        where = f"{name}: arc {number}"
        if not isinstance(arc, dict) or arc.get("pin") != output:
            raise StaViewError(f"{where} is not an arc to the tri-state output {output}")
        for edge, _ in EDGES:
            _raise(arc.get(edge), capacitance[edge], f"{where} {edge}")
        energy = arc.get("energy")
        if energy is not None:
            if not isinstance(energy, dict):
                raise StaViewError(f"{where}: energy is not a mapping of the edges")
            for edge, _ in EDGES:
                _raise(energy.get(edge), capacitance[edge], f"{where} energy {edge}")
    return record


def _raise(table, capacitance, where):
    loads = table.get("loads_pf") if isinstance(table, dict) else None
    if not isinstance(loads, list) or not loads:
        raise StaViewError(f"{where}: no loads_pf")
    table["loads_pf"] = [float(_written(load, f"{where} loads_pf") + capacitance) for load in loads]


def _written(value, where):
    """The capacitance as the library writes it, as an exact decimal."""
    try:
        return Decimal(liberty._capacitance(liberty._real(value, where), where))
    except LibertyError as error:
        raise StaViewError(str(error)) from None
