"""Every threshold method recovers the known threshold of its synthetic curve within 5 mV."""

from dataclasses import replace

import numpy as np
import pytest

from ubet.devices import synthetic, vth
from ubet.plan import VG_STEP, thermal_voltage

PHI_T = thermal_voltage(synthetic.TEMPERATURE)


def drain_bias(method):
    if method == "gmid":
        return PHI_T / 2.0
    if method in ("le_lin2", "sd_lin2"):
        return 0.1
    if method.endswith("_sat"):
        return 1.2
    return 0.05


def build(method, **options):
    vds = drain_bias(method)
    if method.split("_")[0] in ("cc", "le", "sdlm"):
        options["vds"] = vds
    curve = synthetic.curve_for(method, **options)
    # The SD curve takes no drain bias (the method does not use it); label it.
    curve = replace(curve, vds=vds)
    return curve


CASES = [(m.key, {}) for m in vth.METHODS] + [
    (key, {"width": 0.52e-6, "length": 0.13e-6}) for key in ("cc_lin", "cc_sat")]


@pytest.mark.parametrize("method, options", CASES,
                         ids=[f"{k}-W{o.get('width', synthetic.WIDTH) * 1e6:.2f}um" if k.startswith("cc") else k
                              for k, o in CASES])
def test_method_within_bound(method, options):
    curve = build(method, **options)
    assert curve.width / curve.length >= 4 - 1e-9
    assert curve.vds == pytest.approx(drain_bias(method))

    off_grid = np.min(np.abs(curve.vg - curve.threshold))
    assert off_grid > 0.1 * VG_STEP, f"{method}: threshold {curve.threshold} sits on a grid point"

    proof = synthetic.prove(method, curve)
    err = proof.error
    assert proof.passed, f"{method}: error {err*1e3:.1f} mV over the 5 mV bound"


def test_drain_biases_match_the_method_table():
    for m in vth.METHODS:
        listed = PHI_T / 2.0 if m.vds == "phi_t/2" else float(m.vds)
        assert drain_bias(m.key) == pytest.approx(listed), m.key
    assert {drain_bias(m.key) for m in vth.METHODS if m.name == "LE"} == {0.05, 0.1}


@pytest.mark.parametrize("offset, passed", [
    (+0.0051, False), (-0.0051, False), (+0.0049, True), (-0.0049, True)])
def test_prove_reports_the_bound(offset, passed):
    # true threshold THRESHOLD, labelled THRESHOLD + offset
    curve = synthetic.second_derivative_curve()
    labelled = replace(curve, threshold=synthetic.THRESHOLD + offset)
    proof = synthetic.prove("sd_lin", labelled)
    assert bool(proof.passed) is passed  # prove() returns a numpy bool
    assert proof.error == pytest.approx(-offset, abs=1e-4)


def test_round_to_parser_keeps_13_significant_digits():
    values = [1 / 3, 2 / 3, 1.23456789012345e-7, -9.87654321098765e-12, 4.2, 0.0]
    rounded = synthetic.round_to_parser(values)
    assert list(rounded) == [0.3333333333333, 0.6666666666667, 1.234567890123e-7,
                             -9.876543210988e-12, 4.2, 0.0]
    for value, result in zip(values, rounded):
        assert float(f"{value:.12e}") == result
        assert abs(result - value) <= 5e-13 * abs(value)


def test_synthetic_currents_are_already_rounded():
    curve = synthetic.gm_over_id_curve()
    assert np.array_equal(synthetic.round_to_parser(curve.id), curve.id)
    assert not np.array_equal(synthetic.round_to_parser(curve.id * np.pi), curve.id * np.pi)
