"""The gm/Id threshold factor recomputed from the ACM model."""

import pytest

from ubet.devices import acm


def test_drain_charge_at_half_phi_t():
    assert acm.normalized_charge(-0.5) == pytest.approx(0.76625, abs=1e-5)


def test_source_charge_at_threshold_is_one():
    assert acm.normalized_charge(0.0) == pytest.approx(1.0, abs=1e-12)


def test_factor_is_0_5310():
    assert acm.threshold_factor() == pytest.approx(0.5310, abs=1e-4)


def test_recomputed_matches_published():
    factor, agrees = acm.recomputed()
    assert agrees is True
    assert round(factor, 3) == acm.PUBLISHED_FACTOR


# Drain biases (in units of phi_t) either side of the two rounding limits:
# the factor rounds to 0.531 only for Vds/phi_t within about 0.4913 .. 0.5076.
@pytest.mark.parametrize("vds_over_phi_t, rounded, agrees", [
    (0.489, 0.530, False),
    (0.493, 0.531, True),
    (0.506, 0.531, True),
    (0.509, 0.532, False),
])
def test_rounding_rule_is_sensitive(monkeypatch, vds_over_phi_t, rounded, agrees):
    original = acm.threshold_factor
    assert round(original(vds_over_phi_t), 3) == rounded
    monkeypatch.setattr(acm, "threshold_factor", lambda: original(vds_over_phi_t))
    assert acm.recomputed()[1] is agrees
