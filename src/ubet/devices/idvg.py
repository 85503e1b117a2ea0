"""Id-Vg sweeps of a set of devices in one run, and the thresholds they give."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ubet import decks, ngspice
from ubet.devices import acm, vth
from ubet.plan import VG_START, VG_STEP, VG_STOP, drain_voltages, thermal_voltage

PREFIX = "idvg_"
VDS_INDEX = {"phi_t/2": 0, "0.05": 1, "0.1": 2, "1.2": 3}

# the PSP model's own vth, read at the Vg of the CC threshold of the same sweep
MODEL_THRESHOLDS = (
    vth.Method("psp_lin", "PSP vth", "linear", "0.05", "model operating-point vth at the CC gate voltage"),
    vth.Method("psp_sat", "PSP vth", "saturation", "1.2", "model operating-point vth at the CC gate voltage"),
)
MODEL_THRESHOLD_AT = {"psp_lin": "cc_lin", "psp_sat": "cc_sat"}


@dataclass
class Sweep:
    vg: np.ndarray
    vds: float
    current: np.ndarray
    model_threshold: np.ndarray


def vg_points():
    return int(round((VG_STOP - VG_START) / VG_STEP)) + 1


def deck(title, devices, temperature, header, netlist):
    rows = [dict(index=i, kind=d.kind, model=d.model, width=repr(d.width), length=repr(d.length),
                 fingers=d.fingers) for i, d in enumerate(devices, 1)]
    return decks.render("idvg.sp.j2", title=title, header=header, netlist=netlist, devices=rows,
                        vds=[repr(v) for v in drain_voltages(temperature)], vg_start=VG_START,
                        vg_stop=VG_STOP, vg_step=VG_STEP, digits=ngspice.SIGNIFICANT_DIGITS - 1,
                        prefix=PREFIX)


def columns(devices):
    names = ["v-sweep"]
    for i, device in enumerate(devices, 1):
        names += [f"i(vm{i})", f"@n.xd{i}.n{device.model}[vth]"]
    return names


def read(folder, devices, temperature, stdout):
    """Sweeps per device and drain voltage, checked against the plan.

    pMOS values are mirrored: Vg, Vds and Id are magnitudes.
    """
    folder = Path(folder)
    planned = drain_voltages(temperature)
    ngspice.compare_echo(stdout, "held", planned, str(folder))
    grid = VG_START + VG_STEP * np.arange(vg_points())
    sweeps = {device: [] for device in devices}
    for k, vds in enumerate(planned):
        path = folder / f"{PREFIX}{k}.txt"
        data = ngspice.read_wrdata(path, columns(devices), vg_points())
        if np.max(np.abs(data["v-sweep"] - grid)) > 1e-9:
            raise ngspice.RunError(f"{path}: Vg column differs from the planned grid")
        for i, device in enumerate(devices, 1):
            sign = 1.0 if device.kind == "nmos" else -1.0
            current = sign * data[f"i(vm{i})"]
            threshold = data[f"@n.xd{i}.n{device.model}[vth]"]
            sweeps[device].append(Sweep(grid, vds, current, threshold))
    return sweeps


def run(folder, title, devices, temperature, header, netlist, spiceinit):
    """One ngspice run sweeping every device at every drain voltage.

    header and netlist are the files that the deck includes, by absolute path.
    """
    text = deck(title, devices, temperature, Path(header).resolve(), Path(netlist).resolve())
    folder = ngspice.prepare(folder, spiceinit, {"deck.sp": text})
    stdout = ngspice.execute(folder)
    return read(folder, devices, temperature, stdout)


def thresholds(device, sweeps, temperature):
    """Each method's threshold of one device, in volts (magnitudes for pMOS).

    Returns (values, errors): a method that can't give a value is named in errors.
    """
    by_vds = {key: sweeps[index] for key, index in VDS_INDEX.items()}
    phi_t = thermal_voltage(temperature)
    factor, _ = acm.recomputed()
    width, length = device.width, device.length
    calls = {
        "sd_lin": lambda: vth.second_derivative(by_vds["0.05"].vg, by_vds["0.05"].current),
        "sd_lin2": lambda: vth.second_derivative(by_vds["0.1"].vg, by_vds["0.1"].current),
        "cc_lin": lambda: vth.constant_current(by_vds["0.05"].vg, by_vds["0.05"].current, width, length),
        "cc_sat": lambda: vth.constant_current(by_vds["1.2"].vg, by_vds["1.2"].current, width, length),
        "le_lin": lambda: vth.linear_extrapolation(by_vds["0.05"].vg, by_vds["0.05"].current, 0.05),
        "le_lin2": lambda: vth.linear_extrapolation(by_vds["0.1"].vg, by_vds["0.1"].current, 0.1),
        "sre_sat": lambda: vth.square_root_extrapolation(by_vds["1.2"].vg, by_vds["1.2"].current),
        "sdlm_lin": lambda: vth.second_difference_log(by_vds["0.05"].vg, by_vds["0.05"].current),
        "sdlm_sat": lambda: vth.second_difference_log(by_vds["1.2"].vg, by_vds["1.2"].current),
        "gmid": lambda: vth.gm_over_id(by_vds["phi_t/2"].vg, by_vds["phi_t/2"].current, phi_t, factor)[0],
    }
    values, errors = {}, {}
    for method in vth.METHODS:
        try:
            values[method.key] = float(calls[method.key]())
        except vth.ExtractionError as error:
            errors[method.key] = str(error)
    return values, errors


def model_thresholds(sweeps, values):
    """The PSP operating-point vth at each reference row's bias, in volts (magnitudes for pMOS).

    Returns (values, errors) as thresholds does.
    """
    found, errors = {}, {}
    for method in MODEL_THRESHOLDS:
        sweep = sweeps[VDS_INDEX[method.vds]]
        at = MODEL_THRESHOLD_AT[method.key]
        if at not in values:
            errors[method.key] = f"no {at} threshold to read the model's vth at"
            continue
        value = float(np.interp(values[at], sweep.vg, sweep.model_threshold))
        if not (np.isfinite(value) and value > 0):
            errors[method.key] = f"model vth {value!r} V is not a positive magnitude"
            continue
        found[method.key] = value
    return found, errors
