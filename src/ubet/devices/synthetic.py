"""Synthetic Id-Vg curves whose threshold is known by construction."""

from dataclasses import dataclass

import numpy as np
from scipy.special import lambertw, ndtr

from ubet.devices import acm, vth
from ubet.ngspice import SIGNIFICANT_DIGITS
from ubet.plan import VG_START, VG_STEP, VG_STOP, thermal_voltage

BOUND = 0.005
THRESHOLD = 0.4237
WIDTH = 5.92e-6
LENGTH = 0.13e-6
FLOOR = 1e-12
TEMPERATURE = 27.0


@dataclass(frozen=True)
class Curve:
    vg: np.ndarray
    id: np.ndarray
    threshold: float
    vds: float
    width: float
    length: float
    phi_t: float


@dataclass(frozen=True)
class Proof:
    method: str
    threshold: float
    value: float
    error: float
    passed: bool


def grid():
    count = int(round((VG_STOP - VG_START) / VG_STEP)) + 1
    return VG_START + VG_STEP * np.arange(count)


def round_to_parser(values):
    """Round to the significant digits that the runner reads from ngspice."""
    return np.array([float(f"{v:.{SIGNIFICANT_DIGITS - 1}e}") for v in values])


def _gaussian_integral(u, sigma):
    """Second antiderivative of a unit-area Gaussian: u Phi(u/s) + s phi(u/s)."""
    z = u / sigma
    return u * ndtr(z) + sigma * np.exp(-0.5 * z * z) / np.sqrt(2.0 * np.pi)


def _tail_line_rolloff(v, knee, slope, tail, span, rolloff):
    """Exponential tail, a straight line of the given slope, then a roll-off.

    The line is slope * (v - knee) + slope * tail between knee and knee + span,
    and the tail and roll-off meet it with equal value and slope, so the
    steepest slope is exactly the line's.
    """
    top = knee + span
    y = slope * (v - knee) + slope * tail
    low = v < knee
    y[low] = slope * tail * np.exp((v[low] - knee) / tail)
    high = v > top
    rise = v[high] - top
    y[high] = slope * (span + tail) + slope * rise / (1.0 + rolloff * rise)
    return y


def _curve(vg, current, threshold, vds=0.05, width=WIDTH, length=LENGTH):
    return Curve(vg, round_to_parser(current), threshold, vds, width, length,
                 thermal_voltage(TEMPERATURE))


def second_derivative_curve(threshold=THRESHOLD, sigma=0.06, slope=1e-4):
    vg = grid()
    current = slope * _gaussian_integral(vg - threshold, sigma) + FLOOR
    return _curve(vg, current, threshold)


def constant_current_curve(threshold=THRESHOLD, width=WIDTH, length=LENGTH, slope_factor=1.3, vds=0.05):
    vg = grid()
    phi_t = thermal_voltage(TEMPERATURE)

    def shape(v):
        return np.log1p(np.exp((v - threshold + 0.05) / (2.0 * slope_factor * phi_t))) ** 2

    scale = width / length * vth.CC_CURRENT / shape(np.array([threshold]))[0]
    return _curve(vg, scale * shape(vg) + FLOOR, threshold, vds, width, length)


def linear_extrapolation_curve(threshold=THRESHOLD, vds=0.05, beta=2e-3):
    """Id = beta Vds (Vg - Vt - Vds/2) where gm peaks."""
    vg = grid()
    tail = 0.08
    knee = threshold + vds / 2.0 + tail
    current = _tail_line_rolloff(vg, knee, beta * vds, tail, 0.3, 2.0) + FLOOR
    return _curve(vg, current, threshold, vds)


def square_root_curve(threshold=THRESHOLD, beta=2e-3):
    """sqrt(Id) = sqrt(beta/2) (Vg - Vt) where its slope peaks."""
    vg = grid()
    tail = 0.1
    root = _tail_line_rolloff(vg, threshold + tail, np.sqrt(beta / 2.0), tail, 0.3, 2.0)
    return _curve(vg, root ** 2 + FLOOR, threshold, 1.2)


def second_difference_log_curve(threshold=THRESHOLD, sigma=0.05, slope_factor=1.3, vds=0.05):
    """ln Id whose second derivative is minus a Gaussian centred on Vt."""
    vg = grid()
    rate = 1.0 / (slope_factor * thermal_voltage(TEMPERATURE))
    log = np.log(1e-6) + rate * ((vg - threshold) - _gaussian_integral(vg - threshold, sigma))
    return _curve(vg, np.exp(log), threshold, vds)


def gm_over_id_curve(threshold=THRESHOLD, slope_factor=1.3, specific=2e-7):
    """ACM drain current with constant n, q_s = 1 at Vt and Vds = phi_t/2."""
    vg = grid()
    phi_t = thermal_voltage(TEMPERATURE)
    pinch = (vg - threshold) / slope_factor

    def charge(potential):
        return np.real(lambertw(np.exp(1.0 + potential / phi_t)))

    source = charge(pinch)
    drain = charge(pinch - phi_t / 2.0)
    current = specific * WIDTH / LENGTH * (source ** 2 + 2 * source - drain ** 2 - 2 * drain)
    return _curve(vg, current + FLOOR, threshold, phi_t / 2.0)


def extract(method, curve):
    """Run one method on a curve; returns the threshold in volts."""
    if method in ("sd_lin", "sd_lin2"):
        return vth.second_derivative(curve.vg, curve.id)
    if method in ("cc_lin", "cc_sat"):
        return vth.constant_current(curve.vg, curve.id, curve.width, curve.length)
    if method in ("le_lin", "le_lin2"):
        return vth.linear_extrapolation(curve.vg, curve.id, curve.vds)
    if method == "sre_sat":
        return vth.square_root_extrapolation(curve.vg, curve.id)
    if method in ("sdlm_lin", "sdlm_sat"):
        return vth.second_difference_log(curve.vg, curve.id)
    if method == "gmid":
        factor, _ = acm.recomputed()
        return vth.gm_over_id(curve.vg, curve.id, curve.phi_t, factor)[0]
    raise ValueError(f"unknown method {method!r}")


def curve_for(method, **options):
    builders = {
        "sd": second_derivative_curve,
        "cc": constant_current_curve,
        "le": linear_extrapolation_curve,
        "sre": square_root_curve,
        "sdlm": second_difference_log_curve,
        "gmid": gm_over_id_curve,
    }
    return builders[method.split("_")[0]](**options)


def prove(method, curve, bound=BOUND):
    value = extract(method, curve)
    error = value - curve.threshold
    return Proof(method, curve.threshold, value, error, bool(abs(error) <= bound))
