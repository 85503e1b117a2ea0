"""Process-control figures of the SG13G2 Process Specification, section 2 and attachment A."""

from dataclasses import dataclass

import numpy as np

from ubet.devices import vth

GRID_TOLERANCE = 1e-9

# attachment A.d1 and A.e: current densities per square, W/L times these
DIBL_CURRENT = {"nmos": 0.5e-9, "pmos": 0.1e-9}
SLOPE_CURRENTS = {"nmos": (0.5e-9, 5e-9), "pmos": (0.1e-9, 1e-9)}


@dataclass(frozen=True)
class Limit:
    name: str
    unit: str
    minimum: float | None
    target: float | None
    maximum: float | None
    condition: str


# Section 2 of the specification, in its own signs. The off-current rows give two values, read as
# target and maximum, because an off current is bounded from above.
LIMITS = (
    Limit("VTN10x013", "V", 0.43, 0.50, 0.55, "A.a1, LE at Vds = 0.05 V, 10 x 0.13 um"),
    Limit("VTN10x10", "V", 0.16, 0.20, 0.24, "A.a1, LE at Vds = 0.05 V, 10 x 10 um"),
    Limit("VTN015x013", "V", 0.40, 0.54, 0.68, "A.a1, LE at Vds = 0.05 V, 0.15 x 0.13 um"),
    Limit("IDSN013", "uA/um", 380.0, 480.0, 600.0, "A.b1, Vds = Vgs = 1.2 V, 10 x 0.13 um"),
    Limit("IOFFN013", "log10(A/um)", None, -10.0, -9.0, "A.c1, Vds = 1.2 V, Vgs = 0, 10 x 0.13 um"),
    Limit("DIBLN013", "mV/V", 20.0, 50.0, 80.0, "A.d1, Vds 0.1 and 1.2 V at 0.5 nA x W/L, 10 x 0.13 um"),
    Limit("SSN013", "mV/dec", 76.0, 82.0, 88.0, "A.e, Vds = 0.1 V, 0.5 and 5 nA x W/L, 10 x 0.13 um"),
    Limit("VTP10x013", "V", -0.53, -0.47, -0.41, "A.a1, LE at Vds = -0.05 V, 10 x 0.13 um"),
    Limit("VTP10x10", "V", -0.41, -0.36, -0.31, "A.a1, LE at Vds = -0.05 V, 10 x 10 um"),
    Limit("VTP015x013", "V", -0.58, -0.48, -0.38, "A.a1, LE at Vds = -0.05 V, 0.15 x 0.13 um"),
    Limit("IDSP013", "uA/um", -270.0, -215.0, -170.0, "A.b1, Vds = Vgs = -1.2 V, 10 x 0.13 um"),
    Limit("IOFFP013", "log10(A/um)", None, -10.3, -9.3, "A.c1, Vds = -1.2 V, Vgs = 0, 10 x 0.13 um"),
    Limit("DIBLP013", "mV/V", 25.0, 50.0, 75.0, "A.d1, Vds -0.1 and -1.2 V at 0.1 nA x W/L, 10 x 0.13 um"),
    Limit("SSP013", "mV/dec", -87.0, -81.0, -75.0, "A.e, Vds = -0.1 V, 0.1 and 1 nA x W/L, 10 x 0.13 um"),
)
LIMIT = {limit.name: limit for limit in LIMITS}


def _grid_index(sweep, vg, what):
    index = int(np.argmin(np.abs(sweep.vg - vg)))
    if abs(sweep.vg[index] - vg) > GRID_TOLERANCE:
        raise vth.ExtractionError(f"{what}: the sweep holds no point at Vg = {vg:g} V")
    return index


def _check_vds(sweep, vds, what):
    if abs(sweep.vds - vds) > GRID_TOLERANCE:
        raise vth.ExtractionError(f"{what} needs |Vds| = {vds:g} V, the sweep is at {sweep.vds:g} V")


def _gate_voltage_at(sweep, current, what):
    """Vg where Id first rises through current, interpolated in ln Id."""
    vth.check_sweep(sweep.vg, sweep.current)
    if current <= 0:
        raise vth.ExtractionError(f"{what}: the current level must be positive")
    if np.any(sweep.current <= 0):
        raise vth.ExtractionError(f"{what}: non-positive drain current at |Vds| = {sweep.vds:g} V")
    return vth.rising_crossing(sweep.vg, np.log(sweep.current), np.log(current))


def saturation_current(sweep, width, vdd=1.2):
    """|Id| per um of width at |Vgs| = |Vds| = VDD (A.b1), in uA/um."""
    _check_vds(sweep, vdd, "saturation current")
    current = sweep.current[_grid_index(sweep, vdd, "saturation current")]
    if not current > 0:
        raise vth.ExtractionError(f"saturation current {current:g} A is not positive")
    return current / (width * 1e6) * 1e6


def off_current(sweep, width, vdd=1.2):
    """log10 of |Id| per um of width at Vgs = 0, |Vds| = VDD (A.c1)."""
    _check_vds(sweep, vdd, "off current")
    current = sweep.current[_grid_index(sweep, 0.0, "off current")]
    if not current > 0:
        raise vth.ExtractionError(f"off current {current:g} A is not positive")
    return float(np.log10(current / (width * 1e6)))


def barrier_lowering(linear, saturation, kind, width, length):
    """Shift of |Vgs| at Id = JSS x W/L per volt of |Vds| between 0.1 V and 1.2 V (A.d1), in mV/V.

    The specification's window is positive for both device kinds, so the shift is given as the
    decrease of |Vgs| per volt of rising |Vds|.
    """
    _check_vds(linear, 0.1, "DIBL")
    _check_vds(saturation, 1.2, "DIBL")
    level = DIBL_CURRENT[kind] * width / length
    low = _gate_voltage_at(linear, level, "DIBL")
    high = _gate_voltage_at(saturation, level, "DIBL")
    return (low - high) / (saturation.vds - linear.vds) * 1e3


def subthreshold_slope(sweep, kind, width, length):
    """|Vgs| swing per decade between Id = JSS1 x W/L and JSS2 x W/L at |Vds| = 0.1 V (A.e), in mV/dec.

    The value is a magnitude; the specification's pMOS sign is applied by signed_figure.
    """
    _check_vds(sweep, 0.1, "subthreshold slope")
    first, second = (density * width / length for density in SLOPE_CURRENTS[kind])
    low = _gate_voltage_at(sweep, first, "subthreshold slope")
    high = _gate_voltage_at(sweep, second, "subthreshold slope")
    return (high - low) / np.log10(second / first) * 1e3


def signed_figure(kind, name, value):
    """A magnitude in the specification's sign: pMOS VT, IDS and SS are negative."""
    if kind == "pmos" and name in ("VT", "IDS", "SS"):
        return -value
    return value
