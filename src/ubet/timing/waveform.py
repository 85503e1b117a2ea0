"""Crossings, delays and transitions of wrdata waveforms (time in s, voltages in V)."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def checked(time, voltage):
    """Time and voltage as float arrays: equal length, two or more finite samples, time strictly increasing."""
    try:
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("time and voltage must be arrays of numbers") from None
    if time.ndim != 1 or voltage.ndim != 1:
        raise WaveformError(f"time and voltage must be one-dimensional, not {time.ndim}-D and {voltage.ndim}-D")
    if len(time) != len(voltage):
        raise WaveformError(f"{len(time)} time samples but {len(voltage)} voltage samples")
    if len(time) < 2:
        raise WaveformError(f"{len(time)} samples, a waveform needs two or more")
    if not np.all(np.isfinite(time)):
        raise WaveformError(f"time sample {int(np.argmin(np.isfinite(time)))} is not finite")
    if not np.all(np.isfinite(voltage)):
        raise WaveformError(f"voltage sample {int(np.argmin(np.isfinite(voltage)))} is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        k = int(np.argmax(steps <= 0.0))
        raise WaveformError(f"time is not strictly increasing: {time[k + 1]!r} follows {time[k]!r}")
    return time, voltage


def finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{name} {value!r} is not finite")
    return value


def fraction(value, name):
    value = finite(value, name)
    if not 0.0 < value < 1.0:
        raise WaveformError(f"{name} {value!r} is not a fraction between 0 and 1")
    return value


def supply(vdd):
    vdd = finite(vdd, "vdd")
    if vdd <= 0.0:
        raise WaveformError(f"vdd {vdd!r} is not positive")
    return vdd


def direction(rising, name):
    if not isinstance(rising, (bool, np.bool_)):
        raise WaveformError(f"{name} {rising!r} is not True or False")
    return bool(rising)


def crossing(time, voltage, level, rising, after=None):
    """First time at or after `after` at which the waveform crosses level in the given direction.

    The time is interpolated linearly between the two samples around the crossing; a crossing
    that lands exactly on a sample is that sample's time.
    """
    time, voltage = checked(time, voltage)
    level = finite(level, "level")
    rising = direction(rising, "rising")
    start = -math.inf if after is None else finite(after, "after")
    before, next_ = voltage[:-1], voltage[1:]
    if rising:
        candidates = np.flatnonzero((before < level) & (next_ >= level))
    else:
        candidates = np.flatnonzero((before > level) & (next_ <= level))

    for k in candidates:
        if next_[k] == level:
            moment = time[k + 1]
        else:
            moment = time[k] + (level - before[k]) / (next_[k] - before[k]) * (time[k + 1] - time[k])
        if moment >= start:
            return float(moment)
    sense = "rising" if rising else "falling"
    where = "" if after is None else f" after {start!r} s"
    raise WaveformError(f"no {sense} crossing of {level!r} V{where}")


def delay(time, input, output, vdd, input_rising, output_rising, input_threshold, output_threshold, edge_start):
    """Output threshold time minus input threshold time, both crossings taken after edge_start; in s.

    The output crossing is searched from the start of the input edge, not from the input's threshold
    crossing, because a slow input with a light load can give a negative delay.
    """
    vdd = supply(vdd)
    edge_start = finite(edge_start, "edge_start")
    start = crossing(time, input, fraction(input_threshold, "input threshold") * vdd, input_rising,
                     after=edge_start)
    end = crossing(time, output, fraction(output_threshold, "output threshold") * vdd, output_rising,
                   after=edge_start)
    return end - start


def transition(time, output, vdd, output_rising, lower, upper, derate, after=None):
    """Time between the lower and upper slew thresholds of the output edge, divided by the derate; in s.

    The table value times slew_derate_from_library is the threshold-to-threshold time.
    """
    vdd = supply(vdd)
    output_rising = direction(output_rising, "output_rising")
    lower = fraction(lower, "lower threshold")
    upper = fraction(upper, "upper threshold")
    if lower >= upper:
        raise WaveformError(f"lower threshold {lower!r} is not below upper threshold {upper!r}")
    derate = finite(derate, "derate")
    if not 0.0 < derate <= 1.0:
        raise WaveformError(f"derate {derate!r} is not in (0, 1]")

    if output_rising:
        first = crossing(time, output, lower * vdd, True, after=after)
        second = crossing(time, output, upper * vdd, True, after=first)
    else:
        first = crossing(time, output, upper * vdd, False, after=after)
        second = crossing(time, output, lower * vdd, False, after=first)
    return (second - first) / derate


def settled(time, output, vdd, output_rising, tolerance):
    """The final output voltage, which must lie within tolerance (a fraction of vdd) of the rail the edge goes to."""
    time, output = checked(time, output)
    vdd = supply(vdd)
    tolerance = fraction(tolerance, "tolerance")
    output_rising = direction(output_rising, "output_rising")
    rail = vdd if output_rising else 0.0
    final = float(output[-1])
    if abs(final - rail) > tolerance * vdd:
        raise WaveformError(f"output ends at {final!r} V at {float(time[-1])!r} s, more than {tolerance * vdd!r} V "
                            f"from the {'VDD' if output_rising else 'ground'} rail at {rail!r} V")
    return final
