"""Short tests of each threshold extraction function, on curves built here with numpy."""

import numpy as np
import pytest
from scipy.special import ndtr

from ubet.devices import vth
from ubet.plan import thermal_voltage

PHI_T = thermal_voltage(27)
STEP = 0.001
VG = STEP * np.arange(1001)          # 0 .. 1 V
SIGMA = 0.03
LEFT, RIGHT = 0.3004, 0.6007         # bump centres, between grid points


def bump(u, k):
    """Unit-height Gaussian of width SIGMA (k = 0), or its k-th integral (k = 1, 2)."""
    z = u / SIGMA
    area = SIGMA * np.sqrt(2.0 * np.pi)
    if k == 0:
        return np.exp(-0.5 * z * z)
    if k == 1:
        return area * ndtr(z)
    return area * u * ndtr(z) + SIGMA ** 2 * np.exp(-0.5 * z * z)


def two_bumps(v, k, big_first, big=2.0, small=1.0):
    """Bumps of heights big and small at LEFT and RIGHT (order set by big_first), or their k-th integral."""
    c_big, c_small = (LEFT, RIGHT) if big_first else (RIGHT, LEFT)
    return big * bump(v - c_big, k) + small * bump(v - c_small, k)


def big_centre(big_first):
    return LEFT if big_first else RIGHT


ORDERS = pytest.mark.parametrize("big_first", [True, False], ids=["larger-first", "larger-second"])


# --- check_sweep -------------------------------------------------------------

def test_check_sweep_returns_the_step():
    vg, id_, step = vth.check_sweep(list(VG[:10]), list(VG[:10] + 1.0))
    assert isinstance(vg, np.ndarray) and isinstance(id_, np.ndarray)
    assert step == pytest.approx(STEP)


# --- refine_peak -------------------------------------------------------------

X = STEP * np.arange(10)


@pytest.mark.parametrize("index", [2, len(X) - 3])
def test_refine_peak_accepts_two_samples_each_side(index):
    vertex = X[index] + 0.2 * STEP
    at, top = vth.refine_peak(X, 1.0 - (X - vertex) ** 2, index)
    assert at == pytest.approx(vertex, abs=1e-6 * STEP)
    assert top == pytest.approx(1.0)


@pytest.mark.parametrize("index", [1, len(X) - 2])
def test_refine_peak_refuses_one_sample_on_a_side(index):
    vertex = X[index] + 0.2 * STEP
    with pytest.raises(vth.ExtractionError, match="fewer than two samples"):
        vth.refine_peak(X, 1.0 - (X - vertex) ** 2, index)


@pytest.mark.parametrize("sign", [-1.0, 1.0], ids=["peak", "dip"])
def test_refine_peak_locates_vertex_between_samples(sign):
    vertex = X[5] + 0.37 * STEP
    y = sign * (X - vertex) ** 2 + 3.0
    index = int(np.argmin(y) if sign > 0 else np.argmax(y))
    at, value = vth.refine_peak(X, y, index)
    assert abs(at - vertex) < 1e-3 * STEP
    assert value == pytest.approx(3.0)


# --- crossings ---------------------------------------------------------------

def test_constant_current_interpolates_linearly_off_grid():
    vg = 0.01 * np.arange(101)
    id_ = 1e-8 + 2e-6 * vg                     # level (W/L) 1e-7 = 1e-6 A at Vg = 0.495 V
    assert vth.constant_current(vg, id_, 1e-6, 1e-7) == pytest.approx(0.495, rel=1e-12)


def test_constant_current_never_reaching_the_level_raises():
    vg = 0.01 * np.arange(101)
    with pytest.raises(vth.ExtractionError, match="never reaches"):
        vth.constant_current(vg, 1e-8 + 1e-7 * vg, 1e-6, 1e-7)


def test_constant_current_starting_above_the_level_raises():
    vg = 0.01 * np.arange(101)
    with pytest.raises(vth.ExtractionError, match="starts above"):
        vth.constant_current(vg, 2e-6 + 1e-6 * vg, 1e-6, 1e-7)


def test_falling_crossing():
    x = 0.1 * np.arange(6)
    y = np.array([5.0, 4.0, 3.0, 2.0, 1.0, 0.0])
    assert vth.falling_crossing(x, y, 2.5, 1) == pytest.approx(0.25)
    with pytest.raises(vth.ExtractionError, match="never falls"):
        vth.falling_crossing(x, y, -1.0, 1)
    with pytest.raises(vth.ExtractionError, match="already below"):
        vth.falling_crossing(x, y, 4.5, 1)


# --- the larger of two extrema wins, in either order --------------------------

@ORDERS
def test_sd_picks_the_larger_curvature_bump(big_first):
    id_ = 1e-12 + 1e-4 * two_bumps(VG, 2, big_first)
    assert vth.second_derivative(VG, id_) == pytest.approx(big_centre(big_first), abs=0.1 * STEP)


@ORDERS
def test_sdlm_picks_the_deeper_dip(big_first):
    log = np.log(1e-9) + 40.0 * VG - 100.0 * two_bumps(VG, 2, big_first)
    assert vth.second_difference_log(VG, np.exp(log)) == pytest.approx(big_centre(big_first), abs=0.1 * STEP)


@ORDERS
def test_le_takes_the_tangent_at_the_higher_gm_peak(big_first):
    vds, floor = 0.05, 1e-12
    id_ = floor + 1e-4 * two_bumps(VG, 1, big_first)
    c = big_centre(big_first)
    expected = c - (floor + 1e-4 * two_bumps(c, 1, big_first)) / (1e-4 * two_bumps(c, 0, big_first)) - vds / 2
    assert vth.linear_extrapolation(VG, id_, vds) == pytest.approx(expected, abs=0.1 * STEP)


@ORDERS
def test_sre_takes_the_tangent_at_the_steeper_root_slope(big_first):
    root = 1e-2 * two_bumps(VG, 1, big_first)
    c = big_centre(big_first)
    expected = c - two_bumps(c, 1, big_first) / two_bumps(c, 0, big_first)
    assert vth.square_root_extrapolation(VG, root ** 2) == pytest.approx(expected, abs=0.1 * STEP)


@ORDERS
def test_gmid_takes_the_higher_ratio_maximum(big_first):
    # gm/Id = d ln Id / dVg = 10 + bumps of 20 and 12 per volt
    log = np.log(1e-9) + 10.0 * VG + two_bumps(VG, 1, big_first, big=20.0, small=12.0)
    vg_at, top = vth.gm_over_id(VG, np.exp(log), PHI_T, 0.531)
    assert top == pytest.approx(30.0, rel=1e-3)
    flank = SIGMA * np.sqrt(2.0 * np.log(20.0 / (0.531 * 30.0 - 10.0)))
    assert vg_at == pytest.approx(big_centre(big_first) + flank, abs=0.1 * STEP)


# --- gm/Id limits (R10) ------------------------------------------------------

GM_VG = -0.6 + STEP * np.arange(1201)


def ekv(slope_factor, floor=1e-15, specific=1e-6):
    """Exponential below Vg = 0 with slope 1/(n phi_t), square law above it, plus a floor."""
    return specific * np.log1p(np.exp(GM_VG / (2.0 * slope_factor * PHI_T))) ** 2 + floor


def test_gmid_ceiling_just_below_is_accepted():
    _, top = vth.gm_over_id(GM_VG, ekv(1.005), PHI_T, 0.531)
    assert 0.99 < top * PHI_T < 1.0


def test_gmid_ceiling_just_above_raises():
    with pytest.raises(vth.ExtractionError, match="not below 1/phi_t"):
        vth.gm_over_id(GM_VG, ekv(0.995), PHI_T, 0.531)


def test_gmid_peak_at_the_first_sample_is_refused():
    vg = STEP * np.arange(501)
    id_ = 1e-9 * np.exp(35.0 * vg - 30.0 * vg ** 2)    # gm/Id = 35 - 60 Vg falls from the start
    with pytest.raises(vth.ExtractionError, match="within two samples"):
        vth.gm_over_id(vg, id_, PHI_T, 0.531)


# A sharp gm/Id peak (10 + 20 per volt, width 5 samples) at ratio index PEAK, and a
# floor placed so that Id first exceeds ten times the floor a given number of samples
# before the peak (negative: after it).
NARROW = 0.005
FLOOR_VG = STEP * np.arange(801)
CORE = 1e-9 * np.exp(10.0 * FLOOR_VG + 20.0 * NARROW * np.sqrt(2 * np.pi) * ndtr((FLOOR_VG - 0.4002) / NARROW))
PEAK = 399                                   # ratio sample at Vg = 0.400 V


def with_floor(samples_before):
    first = PEAK - samples_before             # wanted first eligible ratio sample, Id sample first + 1
    level = np.sqrt(CORE[first] * CORE[first + 1])
    id_ = CORE + (level - 10.0 * CORE[0]) / 9.0
    assert np.nonzero(id_[1:-1] > vth.FLOOR_MARGIN * id_[0])[0][0] == first
    return id_


def test_gmid_peak_two_samples_after_floor_limit_is_accepted():
    _, top = vth.gm_over_id(FLOOR_VG, with_floor(2), PHI_T, 0.531)
    assert 25.0 < top < 30.0


def test_gmid_peak_one_sample_after_floor_limit_is_refused():
    with pytest.raises(vth.ExtractionError, match="within two samples"):
        vth.gm_over_id(FLOOR_VG, with_floor(1), PHI_T, 0.531)


def test_gmid_floor_dominated_maximum_is_refused():
    # Id is under ten times the floor until five samples after the true peak
    with pytest.raises(vth.ExtractionError, match="within two samples"):
        vth.gm_over_id(FLOOR_VG, with_floor(-5), PHI_T, 0.531)


def test_gmid_never_above_the_floor_raises():
    with pytest.raises(vth.ExtractionError, match="never rises"):
        vth.gm_over_id(FLOOR_VG, 1e-12 * (1.0 + FLOOR_VG), PHI_T, 0.531)


@pytest.mark.parametrize("phi_t, factor", [(0.0, 0.531), (-PHI_T, 0.531), (PHI_T, 0.0), (PHI_T, 1.0)])
def test_gmid_bad_parameters_raise(phi_t, factor):
    with pytest.raises(vth.ExtractionError):
        vth.gm_over_id(GM_VG, ekv(1.3), phi_t, factor)


# --- missing or garbled input ------------------------------------------------

# Exponential, then square law, then a roll-off: every method accepts it clean.
SOFT = np.log1p(np.exp(GM_VG / (2.6 * PHI_T)))
CLEAN_ID = 1e-6 * (SOFT / (1.0 + 0.3 * SOFT)) ** 2 + 1e-15

EXTRACTORS = {
    "sd": vth.second_derivative,
    "cc": lambda vg, id_: vth.constant_current(vg, id_, 1e-6, 1e-7),
    "le": lambda vg, id_: vth.linear_extrapolation(vg, id_, 0.05),
    "sre": vth.square_root_extrapolation,
    "sdlm": vth.second_difference_log,
    "gmid": lambda vg, id_: vth.gm_over_id(vg, id_, PHI_T, 0.531),
}


def garbled(kind):
    vg, id_ = GM_VG.copy(), CLEAN_ID.copy()
    if kind == "unequal-length":
        return vg, id_[:-1]
    if kind == "nan-in-id":
        id_[600] = np.nan
        return vg, id_
    if kind == "inf-in-vg":
        vg[600] = np.inf
        return vg, id_
    if kind == "non-uniform-vg":
        vg[600] += 0.3 * STEP
        return vg, id_
    if kind == "falling-vg":
        return vg[::-1], id_[::-1]
    if kind == "too-short":
        return vg[:4], id_[:4]
    if kind == "empty":
        return [], []
    if kind == "missing-id":
        return vg, None
    if kind == "two-dimensional":
        return vg[:1200].reshape(2, -1), id_[:1200].reshape(2, -1)
    raise ValueError(kind)


GARBLES = ["unequal-length", "nan-in-id", "inf-in-vg", "non-uniform-vg", "falling-vg",
           "too-short", "empty", "missing-id", "two-dimensional"]


@pytest.mark.parametrize("method", EXTRACTORS)
def test_clean_sweep_is_accepted(method):
    EXTRACTORS[method](GM_VG, CLEAN_ID)


@pytest.mark.parametrize("kind", GARBLES)
@pytest.mark.parametrize("method", EXTRACTORS)
def test_garbled_sweep_raises(method, kind):
    with pytest.raises(vth.ExtractionError):
        EXTRACTORS[method](*garbled(kind))


@pytest.mark.parametrize("bad", [0.0, -1e-12])
@pytest.mark.parametrize("method", ["sdlm", "gmid"])
def test_non_positive_current_raises(method, bad):
    id_ = CLEAN_ID.copy()
    id_[700] = bad
    with pytest.raises(vth.ExtractionError, match="non-positive"):
        EXTRACTORS[method](GM_VG, id_)


def test_sre_negative_current_raises():
    id_ = CLEAN_ID.copy()
    id_[700] = -1e-12
    with pytest.raises(vth.ExtractionError, match="negative"):
        vth.square_root_extrapolation(GM_VG, id_)


@pytest.mark.parametrize("width, length", [(0.0, 1e-7), (-1e-6, 1e-7), (1e-6, 0.0), (1e-6, -1e-7)])
def test_cc_non_positive_geometry_raises(width, length):
    with pytest.raises(vth.ExtractionError, match="W and L"):
        vth.constant_current(GM_VG, CLEAN_ID, width, length)


@pytest.mark.parametrize("vds", [0.0, -0.05])
def test_le_non_positive_vds_raises(vds):
    with pytest.raises(vth.ExtractionError, match="Vds"):
        vth.linear_extrapolation(GM_VG, CLEAN_ID, vds)
