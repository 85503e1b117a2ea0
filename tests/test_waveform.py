"""Crossings, delay, transition and settling on piecewise-linear waveforms with known answers."""

import math

import numpy as np
import pytest

from ubet.timing import waveform
from ubet.timing.waveform import WaveformError

NS = 1e-9
VDD = 1.2


def pwl(points, step=0.01):
    """Samples every step ns of the piecewise-linear waveform through (ns, V) points."""
    times = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    grid = np.round(np.arange(times[0], times[-1] + 0.5 * step, step), 9)
    return grid * NS, np.interp(grid, times, volts)


# rises 0 to 1.2 V from 0 to 1 ns, holds, falls to 0 from 2 to 4 ns
PULSE = [(0.0, 0.0), (1.0, VDD), (2.0, VDD), (4.0, 0.0), (5.0, 0.0)]


def test_rising_and_falling_crossings_differ():
    time, volts = pwl(PULSE)
    assert waveform.crossing(time, volts, 0.6, True) == pytest.approx(0.5 * NS, rel=1e-9)
    assert waveform.crossing(time, volts, 0.6, False) == pytest.approx(3.0 * NS, rel=1e-9)


def test_crossing_between_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0]) * NS
    volts = np.array([0.0, 0.2, 1.2])
    # 0.6 V lies 0.4 of the way from 0.2 V to 1.2 V
    assert waveform.crossing(time, volts, 0.6, True) == pytest.approx(1.4 * NS, rel=1e-12)
    assert waveform.crossing(time, volts[::-1], 0.6, False) == pytest.approx(0.6 * NS, rel=1e-12)


def test_crossing_on_a_sample_is_that_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert waveform.crossing(time, np.array([0.0, 0.3, 0.6, 1.2]), 0.6, True) == time[2]
    assert waveform.crossing(time, np.array([1.2, 0.9, 0.6, 0.0]), 0.6, False) == time[2]


def test_after_takes_the_second_of_two_edges():
    time, volts = pwl([(0.0, 0.0), (1.0, VDD), (2.0, 0.0), (3.0, 0.0), (3.5, VDD), (5.0, VDD)])
    first = waveform.crossing(time, volts, 0.6, True)
    assert first == pytest.approx(0.5 * NS, rel=1e-9)
    assert waveform.crossing(time, volts, 0.6, True, after=first) == first
    assert waveform.crossing(time, volts, 0.6, True, after=first + 1e-15) == pytest.approx(3.25 * NS, rel=1e-9)


@pytest.mark.parametrize("rising, after", [(True, 1.0 * NS), (False, 4.5 * NS)])
def test_no_crossing_fails(rising, after):
    time, volts = pwl(PULSE)
    with pytest.raises(WaveformError, match="no (rising|falling) crossing"):
        waveform.crossing(time, volts, 0.6, rising, after=after)
    with pytest.raises(WaveformError, match="no"):
        waveform.crossing(time, volts, 1.3, rising)


def test_flat_waveform_has_no_crossing():
    time, volts = pwl([(0.0, 0.0), (1.0, 0.0)])
    with pytest.raises(WaveformError):
        waveform.crossing(time, volts, 0.0, True)


@pytest.mark.parametrize("time, volts", [
    ([0.0, 2.0, 1.0], [0.0, 0.6, 1.2]), ([0.0, 1.0, 1.0], [0.0, 0.6, 1.2]), ([0.0, 1.0], [0.0, 0.6, 1.2]),
    ([0.0], [0.0]), ([], []), ([0.0, math.nan, 2.0], [0.0, 0.6, 1.2]), ([0.0, 1.0, 2.0], [0.0, math.inf, 1.2]),
    ([[0.0, 1.0]], [[0.0, 1.2]]), ([0.0, "x"], [0.0, 1.2]),
], ids=["unsorted", "repeated", "unequal", "one", "empty", "nan-time", "inf-volts", "two-d", "text"])
def test_garbled_waveform_fails(time, volts):
    with pytest.raises(WaveformError):
        waveform.crossing(time, volts, 0.6, True)


@pytest.mark.parametrize("level, rising, after", [(math.nan, True, None), (None, True, None), (0.6, None, None),
                                                  (0.6, "rising", None), (0.6, True, math.nan)])
def test_garbled_crossing_arguments_fail(level, rising, after):
    time, volts = pwl(PULSE)
    with pytest.raises(WaveformError):
        waveform.crossing(time, volts, level, rising, after=after)


# delay and transition against hand values

def test_delay_of_an_inverting_stage_by_hand():
    # input 50% at 1.05 ns; output 50% at 1.4 ns on the first, steep part of its fall
    time, rising_input = pwl([(0.0, 0.0), (1.0, 0.0), (1.1, VDD), (5.0, VDD)])
    _, falling_output = pwl([(0.0, VDD), (1.2, VDD), (1.6, 0.0), (5.0, 0.0)])
    measured = waveform.delay(time, rising_input, falling_output, VDD, True, False, 0.5, 0.5, 1.0 * NS)
    assert measured == pytest.approx(0.35 * NS, rel=1e-9)


def test_delay_takes_the_output_edge_after_the_edge_start():
    # the output falls at 0.5 ns (before the input edge starts at 1 ns) and again at 2.5 ns
    time, rising_input = pwl([(0.0, 0.0), (1.0, 0.0), (1.1, VDD), (5.0, VDD)])
    _, output = pwl([(0.0, VDD), (0.4, VDD), (0.6, 0.0), (2.0, 0.0), (2.1, VDD), (2.4, VDD), (2.6, 0.0),
                     (5.0, 0.0)])
    assert waveform.delay(time, rising_input, output, VDD, True, False, 0.5, 0.5, 1.0 * NS) == pytest.approx(
        1.45 * NS, rel=1e-9)
    # the output's rising edge at 2.05 ns is a clearly different answer
    assert waveform.delay(time, rising_input, output, VDD, True, True, 0.5, 0.5, 1.0 * NS) == pytest.approx(
        1.0 * NS, rel=1e-9)


def test_output_crossing_before_the_input_threshold_gives_a_negative_delay():
    # slow input: 50% at 2 ns; the output falls through 50% at 1.75 ns, after the edge starts at 1 ns
    time, rising_input = pwl([(0.0, 0.0), (1.0, 0.0), (3.0, VDD), (5.0, VDD)])
    _, falling_output = pwl([(0.0, VDD), (1.5, VDD), (2.0, 0.0), (5.0, 0.0)])
    measured = waveform.delay(time, rising_input, falling_output, VDD, True, False, 0.5, 0.5, 1.0 * NS)
    assert measured == pytest.approx(-0.25 * NS, rel=1e-9)


def test_delay_with_the_input_edge_swapped_fails():
    time, rising_input = pwl([(0.0, 0.0), (1.0, 0.0), (1.1, VDD), (5.0, VDD)])
    _, falling_output = pwl([(0.0, VDD), (1.2, VDD), (1.6, 0.0), (5.0, 0.0)])
    with pytest.raises(WaveformError, match="no falling crossing"):
        waveform.delay(time, rising_input, falling_output, VDD, False, False, 0.5, 0.5, 0.0)


def test_delay_thresholds_are_fractions_of_vdd():
    # a 30% output threshold is 0.36 V, reached 0.28 ns into the 0.4 ns fall
    time, rising_input = pwl([(0.0, 0.0), (1.0, 0.0), (1.1, VDD), (5.0, VDD)])
    _, falling_output = pwl([(0.0, VDD), (1.2, VDD), (1.6, 0.0), (5.0, 0.0)])
    measured = waveform.delay(time, rising_input, falling_output, VDD, True, False, 0.5, 0.3, 0.0)
    assert measured == pytest.approx(0.43 * NS, rel=1e-9)


@pytest.mark.parametrize("derate, expected", [(1.0, 0.6), (0.5, 1.2)])
def test_rising_transition_of_a_ramp_by_hand(derate, expected):
    # 0 to 1.2 V between 1 and 2 ns: 20% at 1.2 ns, 80% at 1.8 ns
    time, volts = pwl([(0.0, 0.0), (1.0, 0.0), (2.0, VDD), (3.0, VDD)])
    measured = waveform.transition(time, volts, VDD, True, 0.2, 0.8, derate)
    assert measured == pytest.approx(expected * NS, rel=1e-9)


def test_falling_transition_crosses_the_upper_threshold_first():
    # 0.96 V at 1.2 ns on the 1.2 V/ns part, 0.24 V at 2.7 ns on the 0.3 V/ns part
    time, volts = pwl([(0.0, VDD), (1.0, VDD), (1.5, 0.6), (3.5, 0.0), (5.0, 0.0)])
    assert waveform.transition(time, volts, VDD, False, 0.2, 0.8, 1.0) == pytest.approx(1.5 * NS, rel=1e-9)
    assert waveform.transition(time, volts, VDD, False, 0.2, 0.8, 0.5) == pytest.approx(3.0 * NS, rel=1e-9)


def test_transition_of_the_swapped_edge_is_refused():
    time, volts = pwl([(0.0, VDD), (1.0, VDD), (1.5, 0.6), (3.5, 0.0), (5.0, 0.0)])
    with pytest.raises(WaveformError, match="no rising crossing"):
        waveform.transition(time, volts, VDD, True, 0.2, 0.8, 1.0)


@pytest.mark.parametrize("lower, upper, derate", [
    (0.8, 0.2, 1.0), (0.5, 0.5, 1.0), (0.0, 0.8, 1.0), (0.2, 1.0, 1.0), (0.2, 0.8, 0.0), (0.2, 0.8, 1.0000001),
    (0.2, 0.8, -0.5), (0.2, 0.8, math.nan), (None, 0.8, 1.0),
])
def test_bad_thresholds_or_derate_fail(lower, upper, derate):
    time, volts = pwl([(0.0, 0.0), (1.0, 0.0), (2.0, VDD), (3.0, VDD)])
    with pytest.raises(WaveformError):
        waveform.transition(time, volts, VDD, True, lower, upper, derate)


@pytest.mark.parametrize("vdd", [0.0, -1.2, math.nan, None])
def test_bad_vdd_fails(vdd):
    time, volts = pwl([(0.0, 0.0), (1.0, 0.0), (2.0, VDD), (3.0, VDD)])
    with pytest.raises(WaveformError, match="vdd"):
        waveform.transition(time, volts, vdd, True, 0.2, 0.8, 1.0)
    with pytest.raises(WaveformError, match="vdd"):
        waveform.delay(time, volts, volts, vdd, True, True, 0.5, 0.5, 0.0)


# settling

@pytest.mark.parametrize("final, rising, passes", [
    (1.19, True, True), (1.187, True, False), (1.21, True, True), (1.213, True, False),
    (0.011, False, True), (0.013, False, False), (-0.011, False, True), (-0.013, False, False),
])
def test_settled_within_tolerance_of_the_rail(final, rising, passes):
    # 1% of 1.2 V is 12 mV
    start = 0.0 if rising else VDD
    time, volts = pwl([(0.0, start), (1.0, start), (2.0, final), (3.0, final)])
    if passes:
        assert waveform.settled(time, volts, VDD, rising, 0.01) == pytest.approx(final, rel=1e-12)
    else:
        with pytest.raises(WaveformError, match="ends at"):
            waveform.settled(time, volts, VDD, rising, 0.01)


def test_settled_on_the_other_rail_fails():
    time, volts = pwl([(0.0, 0.0), (1.0, 0.0), (2.0, VDD), (3.0, VDD)])
    assert waveform.settled(time, volts, VDD, True, 0.01) == pytest.approx(VDD, rel=1e-12)
    with pytest.raises(WaveformError, match="ground rail"):
        waveform.settled(time, volts, VDD, False, 0.01)


@pytest.mark.parametrize("tolerance", [0.0, 1.0, math.nan, None])
def test_settled_with_a_bad_tolerance_fails(tolerance):
    time, volts = pwl([(0.0, 0.0), (1.0, 0.0), (2.0, VDD), (3.0, VDD)])
    with pytest.raises(WaveformError, match="tolerance"):
        waveform.settled(time, volts, VDD, True, tolerance)
