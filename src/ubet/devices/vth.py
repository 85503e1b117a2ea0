"""Threshold voltage extraction from one Id-Vg sweep."""

from dataclasses import dataclass

import numpy as np

CC_CURRENT = 1e-7
FLOOR_MARGIN = 10.0


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Method:
    key: str
    name: str
    region: str
    vds: str
    criterion: str


METHODS = (
    Method("sd_lin", "SD", "linear", "0.05", "Vg at the maximum of d2Id/dVg2"),
    Method("sd_lin2", "SD", "linear", "0.1", "Vg at the maximum of d2Id/dVg2"),
    Method("cc_lin", "CC", "linear", "0.05", "Vg at Id = (W/L) x 1e-7 A"),
    Method("cc_sat", "CC", "saturation", "1.2", "Vg at Id = (W/L) x 1e-7 A"),
    Method("le_lin", "LE", "linear", "0.05", "tangent intercept at maximum gm, minus Vds/2"),
    Method("le_lin2", "LE", "linear", "0.1", "tangent intercept at maximum gm, minus Vds/2"),
    Method("sre_sat", "SRE", "saturation", "1.2", "tangent intercept of sqrt(Id) at its maximum slope"),
    Method("sdlm_lin", "SDLM", "linear", "0.05", "Vg at the minimum of the second difference of ln Id"),
    Method("sdlm_sat", "SDLM", "saturation", "1.2", "Vg at the minimum of the second difference of ln Id"),
    Method("gmid", "gm/Id", "linear", "phi_t/2", "Vg where gm/Id = 0.531 of its maximum"),
)


def check_sweep(vg, id_):
    vg = np.asarray(vg, dtype=float)
    id_ = np.asarray(id_, dtype=float)
    if vg.ndim != 1 or vg.shape != id_.shape:
        raise ExtractionError("Vg and Id must be one-dimensional arrays of equal length")
    if vg.size < 5:
        raise ExtractionError(f"a sweep of {vg.size} points is too short")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(id_))):
        raise ExtractionError("the sweep holds a value that is not a finite number")
    step = np.diff(vg)
    if np.any(step <= 0) or np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise ExtractionError("Vg must rise in equal steps")
    return vg, id_, float(step[0])


def refine_peak(x, y, index):
    """Vertex of the parabola through the five samples around a discrete extremum.

    A parabola that opens the wrong way, or whose vertex lies more than one step
    from the sample, leaves the sample itself: this happens only on a flat top,
    where any point of the top gives the same answer.
    """
    if index < 2 or index > len(y) - 3:
        raise ExtractionError(
            f"extremum at x = {x[index]:.6g} has fewer than two samples on one side")
    step = x[index + 1] - x[index]
    u = np.arange(-2, 3, dtype=float)
    a, b, c = np.polyfit(u, y[index - 2:index + 3], 2)
    offset = 0.0
    if a != 0.0:
        vertex = -b / (2.0 * a)
        is_peak = a < 0 and y[index] >= np.max(y[index - 2:index + 3])
        is_dip = a > 0 and y[index] <= np.min(y[index - 2:index + 3])
        if (is_peak or is_dip) and abs(vertex) <= 1.0:
            offset = vertex
    return x[index] + offset * step, a * offset ** 2 + b * offset + c


def rising_crossing(x, y, level, start=0):
    """First crossing of level from below, by linear interpolation."""
    above = np.nonzero(y[start:] >= level)[0]
    if above.size == 0:
        raise ExtractionError(f"the curve never reaches {level:.6g}")
    index = start + above[0]
    if index == 0 or y[index - 1] >= level:
        raise ExtractionError(f"the curve starts above {level:.6g}")
    return _interpolate(x, y, index - 1, level)


def falling_crossing(x, y, level, start):
    below = np.nonzero(y[start:] <= level)[0]
    if below.size == 0:
        raise ExtractionError(f"the curve never falls to {level:.6g}")
    index = start + below[0]
    if index == start:
        raise ExtractionError(f"the curve is already below {level:.6g} at its start")
    return _interpolate(x, y, index - 1, level)


def _interpolate(x, y, left, level):
    fraction = (level - y[left]) / (y[left + 1] - y[left])
    return x[left] + fraction * (x[left + 1] - x[left])


def second_derivative(vg, id_):
    """Vg at the maximum of d2Id/dVg2."""
    vg, id_, step = check_sweep(vg, id_)
    curvature = (id_[2:] - 2.0 * id_[1:-1] + id_[:-2]) / step ** 2
    x = vg[1:-1]
    peak, _ = refine_peak(x, curvature, int(np.argmax(curvature)))
    return peak


def constant_current(vg, id_, width, length):
    """Vg at Id = (W/L) x 1e-7 A."""
    vg, id_, _ = check_sweep(vg, id_)
    if width <= 0 or length <= 0:
        raise ExtractionError("W and L must be positive")
    return rising_crossing(vg, id_, width / length * CC_CURRENT)


def _tangent_intercept(vg, y, step):
    at, value, slope = tangent(vg, y, step)
    return at - value / slope


def tangent(vg, y, step):
    """Tangent at the steepest point of y: (Vg there, y there, slope)."""
    slope = (y[2:] - y[:-2]) / (2.0 * step)
    x = vg[1:-1]
    index = int(np.argmax(slope))
    at, top = refine_peak(x, slope, index)
    if top <= 0:
        raise ExtractionError("the steepest slope is not positive")

    # curve value at the refined point, from the parabola through the nearest three samples
    near = int(np.clip(np.rint((at - vg[0]) / step), 1, len(vg) - 2))
    value = np.polyval(np.polyfit(vg[near - 1:near + 2] - at, y[near - 1:near + 2], 2), 0.0)
    return at, value, top


def linear_extrapolation(vg, id_, vds):
    """Vg intercept of the tangent at maximum gm, minus Vds/2."""
    vg, id_, step = check_sweep(vg, id_)
    if vds <= 0:
        raise ExtractionError("Vds must be positive")
    return _tangent_intercept(vg, id_, step) - vds / 2.0


def square_root_extrapolation(vg, id_):
    """Vg intercept of the tangent to sqrt(Id) at its maximum slope."""
    vg, id_, step = check_sweep(vg, id_)
    if np.any(id_ < 0):
        raise ExtractionError("negative drain current in a square-root extrapolation")
    return _tangent_intercept(vg, np.sqrt(id_), step)


def second_difference_log(vg, id_):
    """Vg at the minimum of the second difference of ln Id."""
    vg, id_, _ = check_sweep(vg, id_)
    if np.any(id_ <= 0):
        raise ExtractionError("non-positive drain current: ln Id is undefined")
    log = np.log(id_)
    difference = log[2:] - 2.0 * log[1:-1] + log[:-2]
    x = vg[1:-1]
    dip, _ = refine_peak(x, difference, int(np.argmin(difference)))
    return dip


def gm_over_id(vg, id_, phi_t, factor):
    """Vg where gm/Id falls to factor times its maximum.

    The maximum is sought only where Id is above ten times the leakage floor
    (Id at the lowest Vg), and must stay below 1/phi_t.
    """
    vg, id_, step = check_sweep(vg, id_)
    if phi_t <= 0 or not 0 < factor < 1:
        raise ExtractionError("phi_t must be positive and the factor between 0 and 1")
    if np.any(id_ <= 0):
        raise ExtractionError("non-positive drain current: gm/Id is undefined")
    ratio = (id_[2:] - id_[:-2]) / (2.0 * step) / id_[1:-1]
    x = vg[1:-1]
    eligible = np.nonzero(id_[1:-1] > FLOOR_MARGIN * id_[0])[0]
    if eligible.size == 0:
        raise ExtractionError("Id never rises ten times above the leakage floor")
    first = eligible[0]
    if np.any(np.diff(eligible) != 1):
        raise ExtractionError("Id falls back under ten times the leakage floor")
    window = ratio[first:first + eligible.size]
    index = first + int(np.argmax(window))
    if index - first < 2:
        raise ExtractionError(
            f"gm/Id peaks at Vg = {x[index]:.4f} V, within two samples of the leakage-floor limit")
    _, top = refine_peak(x, ratio, index)
    if top >= 1.0 / phi_t:
        raise ExtractionError(
            f"gm/Id maximum {top:.4g} 1/V is not below 1/phi_t = {1.0 / phi_t:.4g} 1/V")
    return falling_crossing(x, ratio, factor * top, index), top
