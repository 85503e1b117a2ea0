"""Process-control figures against hand calculations on constructed sweeps."""

import numpy as np
import pytest

from ubet.devices import process_control
from ubet.devices.idvg import Sweep
from ubet.devices.vth import ExtractionError

WIDTH = 10e-6
LENGTH = 0.13e-6


def grid():
    return -0.3 + 0.001 * np.arange(1501)


def exponential(vds, onset, slope, base=1e-9):
    """Id = base x 10^((Vg - onset)/slope): slope in V per decade."""
    vg = grid()
    return Sweep(vg, vds, base * 10.0 ** ((vg - onset) / slope), np.zeros_like(vg))


def test_subthreshold_slope_of_an_exponential_is_its_slope():
    sweep = exponential(0.1, 0.2137, 0.0831)
    assert process_control.subthreshold_slope(sweep, "nmos", WIDTH, LENGTH) == pytest.approx(83.1, abs=1e-6)
    assert process_control.subthreshold_slope(sweep, "pmos", WIDTH, LENGTH) == pytest.approx(83.1, abs=1e-6)


def test_subthreshold_slope_needs_vds_0p1():
    with pytest.raises(ExtractionError, match="0.1"):
        process_control.subthreshold_slope(exponential(0.05, 0.2, 0.08), "nmos", WIDTH, LENGTH)


def test_barrier_lowering_by_hand():
    # 55 mV lower gate voltage at 1.2 V than at 0.1 V: 55 / 1.1 = 50 mV/V
    linear = exponential(0.1, 0.3004, 0.08)
    saturation = exponential(1.2, 0.3004 - 0.055, 0.08)
    value = process_control.barrier_lowering(linear, saturation, "nmos", WIDTH, LENGTH)
    assert value == pytest.approx(50.0, abs=1e-6)


def test_barrier_lowering_with_swapped_sweeps_fails():
    linear = exponential(0.1, 0.3, 0.08)
    saturation = exponential(1.2, 0.25, 0.08)
    with pytest.raises(ExtractionError, match="DIBL"):
        process_control.barrier_lowering(saturation, linear, "nmos", WIDTH, LENGTH)


def test_barrier_lowering_reads_the_kind_current():
    # different JSS per kind: on curves of different slope the two kinds give different shifts
    linear = exponential(0.1, 0.3, 0.08)
    saturation = exponential(1.2, 0.25, 0.07)
    nmos = process_control.barrier_lowering(linear, saturation, "nmos", WIDTH, LENGTH)
    pmos = process_control.barrier_lowering(linear, saturation, "pmos", WIDTH, LENGTH)
    level_n = 0.5e-9 * WIDTH / LENGTH
    level_p = 0.1e-9 * WIDTH / LENGTH
    vg = lambda level, onset, slope: onset + slope * np.log10(level / 1e-9)
    assert nmos == pytest.approx((vg(level_n, 0.3, 0.08) - vg(level_n, 0.25, 0.07)) / 1.1 * 1e3, abs=1e-6)
    assert pmos == pytest.approx((vg(level_p, 0.3, 0.08) - vg(level_p, 0.25, 0.07)) / 1.1 * 1e3, abs=1e-6)


def test_saturation_current_per_micron():
    sweep = exponential(1.2, 0.3, 0.08)
    sweep.current[-1] = 4.8e-3
    assert process_control.saturation_current(sweep, WIDTH) == pytest.approx(480.0)


def test_off_current_log_per_micron():
    sweep = exponential(1.2, 0.3, 0.08)
    sweep.current[300] = 1e-10
    assert process_control.off_current(sweep, WIDTH) == pytest.approx(-11.0)


def test_grid_without_the_bias_point_fails():
    sweep = exponential(1.2, 0.3, 0.08)
    shifted = Sweep(sweep.vg + 0.0005, 1.2, sweep.current, sweep.model_threshold)
    with pytest.raises(ExtractionError, match="Vg = 0"):
        process_control.off_current(shifted, WIDTH)
    short = Sweep(sweep.vg[:-1], 1.2, sweep.current[:-1], sweep.model_threshold[:-1])
    with pytest.raises(ExtractionError, match="Vg = 1.2"):
        process_control.saturation_current(short, WIDTH)


@pytest.mark.parametrize("bad", [0.0, -1e-6, np.nan])
def test_non_positive_or_garbled_current_fails(bad):
    sweep = exponential(1.2, 0.3, 0.08)
    sweep.current[-1] = bad
    sweep.current[300] = bad
    with pytest.raises(ExtractionError):
        process_control.saturation_current(sweep, WIDTH)
    with pytest.raises(ExtractionError):
        process_control.off_current(sweep, WIDTH)
    garbled = exponential(0.1, 0.3, 0.08)
    garbled.current[500] = bad
    with pytest.raises(ExtractionError):
        process_control.subthreshold_slope(garbled, "nmos", WIDTH, LENGTH)


def test_level_never_reached_fails():
    sweep = exponential(0.1, 5.0, 0.08)
    with pytest.raises(ExtractionError, match="never reaches"):
        process_control.subthreshold_slope(sweep, "nmos", WIDTH, LENGTH)


def test_specification_signs():
    assert process_control.signed_figure("pmos", "SS", 83.0) == -83.0
    assert process_control.signed_figure("pmos", "IDS", 200.0) == -200.0
    assert process_control.signed_figure("pmos", "DIBL", 40.0) == 40.0
    assert process_control.signed_figure("pmos", "IOFF", -10.4) == -10.4
    assert process_control.signed_figure("nmos", "SS", 83.0) == 83.0


def test_limits_follow_the_specification_signs():
    for limit in process_control.LIMITS:
        ordered = [v for v in (limit.minimum, limit.target, limit.maximum) if v is not None]
        assert ordered == sorted(ordered), limit.name


def test_subthreshold_slope_reads_the_kind_currents():
    # a slope that changes with current tells the two kinds' current pairs apart
    vg = grid()
    current = 1e-9 * 10.0 ** ((vg - 0.2) / 0.07) + 1e-9 * 10.0 ** ((vg - 0.25) / 0.09)
    sweep = Sweep(vg, 0.1, current, np.zeros_like(vg))
    nmos = process_control.subthreshold_slope(sweep, "nmos", WIDTH, LENGTH)
    pmos = process_control.subthreshold_slope(sweep, "pmos", WIDTH, LENGTH)

    def gate(level):
        fine = np.linspace(-0.3, 1.2, 1_500_001)
        values = 1e-9 * 10.0 ** ((fine - 0.2) / 0.07) + 1e-9 * 10.0 ** ((fine - 0.25) / 0.09)
        return np.interp(np.log(level), np.log(values), fine)

    ratio = WIDTH / LENGTH
    assert nmos == pytest.approx((gate(5e-9 * ratio) - gate(0.5e-9 * ratio)) * 1e3, abs=0.01)
    assert pmos == pytest.approx((gate(1e-9 * ratio) - gate(0.1e-9 * ratio)) * 1e3, abs=0.01)
    assert abs(nmos - pmos) > 0.5
