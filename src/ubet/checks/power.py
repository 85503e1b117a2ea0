"""Our power checks: internal energy against the load's C VDD^2, leakage against the device currents."""

import math
from dataclasses import dataclass


class PowerCheckError(ValueError):
    pass


@dataclass(frozen=True)
class EnergyRow:
    cell: str
    related_pin: str
    when: str
    edge: str
    slew_ns: float
    loads_pf: tuple
    change_pj: float
    load_pj: float
    share: float
    bound: float

    @property
    def passed(self):
        return abs(self.share) <= self.bound


def energy(tables, vdd, bound):
    """At the fastest slew of every internal power table, the change of internal energy from the first to the last
    load, as a share of the load's own energy (C VDD^2) over the same loads.

    The internal energy leaves out what the load draws, so it changes little with load: a rising output that kept
    the load's energy, or kept half of it, moves by a share of 1 or 0.5; a falling output that lost it, by -1.
    """
    if not isinstance(tables, dict) or not tables:
        raise PowerCheckError("energy check: no cells")
    if not (isinstance(vdd, (int, float)) and vdd > 0) or not (isinstance(bound, (int, float)) and 0 < bound < 1):
        raise PowerCheckError(f"energy check: vdd {vdd!r} or bound {bound!r} is out of range")
    rows = []
    for cell, entries in tables.items():
        if not entries:
            raise PowerCheckError(f"energy check: {cell} has no internal power")
        for entry in entries:
            for edge in ("rise", "fall"):
                table = entry[edge]
                loads, first = table["loads_pf"], table["energy_pj"][0]
                values = [first[0], first[-1]]
                if len(loads) < 2 or not all(math.isfinite(value) for value in values):
                    raise PowerCheckError(f"energy check: {cell} {entry['related_pin']} {edge}: table {table!r}")
                load_pj = (loads[-1] - loads[0]) * vdd * vdd
                change = values[1] - values[0]
                rows.append(EnergyRow(cell, entry["related_pin"], entry["when"], edge, table["slews_ns"][0],
                                      (loads[0], loads[-1]), change, load_pj, change / load_pj, bound))
    return rows, all(row.passed for row in rows)


@dataclass(frozen=True)
class LeakageRow:
    cell: str
    when: str
    written: float
    device: float
    error_pct: float
    bound_pct: float

    @property
    def passed(self):
        return self.error_pct <= self.bound_pct


def leakage(written, results, unit_w, bound_pct):
    """Each written leakage_power against the power that fresh device currents give for its state.

    written maps cell -> {"states": {when: value}}; results maps cell -> a leakage run (ubet.timing.leakage).
    """
    if not isinstance(written, dict) or not written:
        raise PowerCheckError("leakage check: no cells written")
    rows = []
    for cell, entry in written.items():
        if cell not in results:
            raise PowerCheckError(f"leakage check: no fresh run of {cell}")
        fresh = {state["when"]: state["device_power_w"] / unit_w for state in results[cell]["states"]}
        if sorted(fresh) != sorted(entry["states"]):
            raise PowerCheckError(f"leakage check: {cell} is written with states {sorted(entry['states'])}, the "
                                  f"run has {sorted(fresh)}")
        for when, value in entry["states"].items():
            device = fresh[when]
            if not device > 0:
                raise PowerCheckError(f"leakage check: {cell} {when}: device power {device!r} is not positive")
            rows.append(LeakageRow(cell, when, value, device, 100.0 * abs(value - device) / device, bound_pct))
    return rows, all(row.passed for row in rows)
