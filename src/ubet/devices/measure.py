"""Device page measurements: one run per corner and chosen cell, plus the process-control bench."""

import json
from dataclasses import dataclass
from pathlib import Path

from ubet import kit as kit_module
from ubet import ngspice
from ubet.devices import acm, idvg, process_control, vth

@dataclass(frozen=True)
class Geometry:
    name: str
    kind: str
    width: float
    length: float

    @property
    def device(self):
        return kit_module.Device(self.kind, self.width, self.length, 1)


PCM_GEOMETRIES = (
    Geometry("VTN10x013", "nmos", 10e-6, 0.13e-6),
    Geometry("VTN10x10", "nmos", 10e-6, 10e-6),
    Geometry("VTN015x013", "nmos", 0.15e-6, 0.13e-6),
    Geometry("VTP10x013", "pmos", 10e-6, 0.13e-6),
    Geometry("VTP10x10", "pmos", 10e-6, 10e-6),
    Geometry("VTP015x013", "pmos", 0.15e-6, 0.13e-6),
)
PCM_METHOD = "le_lin"


def signed(device, value):
    """Threshold in the Process Specification's sign: VTP negative."""
    return value if device.kind == "nmos" else -value


def device_results(devices, sweeps, temperature):
    results = {}
    for device in devices:
        values, errors = idvg.thresholds(device, sweeps[device], temperature)
        references, reference_errors = idvg.model_thresholds(sweeps[device], values)
        values.update(references)
        errors.update(reference_errors)
        results[device.key] = {
            "label": device.label,
            "kind": device.kind,
            "width_um": device.width * 1e6,
            "length_um": device.length * 1e6,
            "fingers": device.fingers,
            "threshold_v": {k: signed(device, v) for k, v in values.items()},
            "errors": errors,
        }
    return results


def measure_cell(folder, cell, devices, corner, header, netlist, spiceinit):
    sweeps = idvg.run(folder, f"idvg {cell} {corner.name}", devices, corner.temperature, header, netlist,
                      spiceinit)
    return device_results(devices, sweeps, corner.temperature)


def measure_pcm(folder, corner, header, netlist, spiceinit):
    """VT of the three geometries and the short-channel figures, in the specification's signs.

    The sweeps are returned too, for the plots; they are not written to the page's JSON.
    """
    devices = [g.device for g in PCM_GEOMETRIES]
    sweeps = idvg.run(folder, f"idvg process control {corner.name}", devices, corner.temperature,
                      header, netlist, spiceinit)
    results = device_results(devices, sweeps, corner.temperature)
    figures, model = {}, {}
    for geometry in PCM_GEOMETRIES:
        entry = results[geometry.device.key]
        if PCM_METHOD in entry["errors"]:
            raise vth.ExtractionError(f"{geometry.name}: {entry['errors'][PCM_METHOD]}")
        figures[geometry.name] = entry["threshold_v"][PCM_METHOD]
        model[geometry.name] = entry["threshold_v"].get("psp_lin")
    for geometry in PCM_GEOMETRIES:
        if geometry.name.endswith("10x013"):
            figures.update(short_channel_figures(geometry, sweeps[geometry.device], corner.vdd))
    return {"devices": results, "figures": figures, "model_vth_v": model,
            "sweeps": {g.name: sweeps[g.device] for g in PCM_GEOMETRIES}}


def short_channel_figures(geometry, sweeps, vdd):
    """IDS, IOFF, DIBL and SS of a 10 x 0.13 um geometry, named as in section 2."""
    letter = "N" if geometry.kind == "nmos" else "P"
    by_vds = {key: sweeps[index] for key, index in idvg.VDS_INDEX.items()}
    kind, width, length = geometry.kind, geometry.width, geometry.length
    magnitudes = {
        "IDS": process_control.saturation_current(by_vds["1.2"], width, vdd),
        "IOFF": process_control.off_current(by_vds["1.2"], width, vdd),
        "DIBL": process_control.barrier_lowering(by_vds["0.1"], by_vds["1.2"], kind, width, length),
        "SS": process_control.subthreshold_slope(by_vds["0.1"], kind, width, length),
    }
    return {f"{name}{letter}013": process_control.signed_figure(kind, name, value)
            for name, value in magnitudes.items()}


def page_jobs(kit, corners, cells, build):
    """Jobs for ngspice.run_all, and where each result belongs."""
    jobs = {}
    for corner in corners:
        inputs = Path(build) / "runs" / corner.name / "inputs"
        inputs.mkdir(parents=True, exist_ok=True)
        header = inputs / "header.spice"
        header.write_text(corner.header())
        for cell in cells:
            netlist = inputs / f"{cell}.spice"
            netlist.write_text(kit.subcircuits[kit.check_cell(cell)].text)
            devices = kit_module.devices_of(kit.subcircuits[cell])
            folder = Path(build) / "runs" / corner.name / cell
            jobs[(corner.name, cell)] = _bind(measure_cell, folder, cell, devices, corner, header,
                                              netlist, kit.spiceinit_path)
        folder = Path(build) / "runs" / corner.name / "process_control"
        netlist = inputs / f"{cells[0]}.spice"
        jobs[(corner.name, "process_control")] = _bind(measure_pcm, folder, corner, header, netlist,
                                                       kit.spiceinit_path)
    return jobs


def _bind(function, *arguments):
    return lambda: function(*arguments)


def measure_page(kit, corners, cells, build, workers):
    """Run every job and write one JSON table per corner under build/device/."""
    results = ngspice.run_all(page_jobs(kit, corners, cells, build), workers)
    factor, recomputed = acm.recomputed()
    tables = {}
    sweeps = {corner.name: results[(corner.name, "process_control")]["sweeps"] for corner in corners}
    for corner in corners:
        table = {
            "corner": corner.name,
            "process": corner.process,
            "temperature_c": corner.temperature,
            "vdd_v": corner.vdd,
            "gm_id_factor": factor,
            "gm_id_recomputed": recomputed,
            "unit": "V",
            "cells": {cell: results[(corner.name, cell)] for cell in cells},
            "process_control": {key: value for key, value in results[(corner.name, "process_control")].items()
                                if key != "sweeps"},
        }
        path = Path(build) / "device" / f"{corner.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(table, indent=1, sort_keys=True))
        tables[corner.name] = table
    return tables, sweeps
