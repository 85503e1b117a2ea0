"""The gm/Id threshold factor, recomputed from the ACM model."""

import math

from scipy.optimize import brentq

PUBLISHED_FACTOR = 0.531


def normalized_charge(potential):
    """Inversion charge q that solves q - 1 + ln q = potential / phi_t."""
    return brentq(lambda q: q - 1.0 + math.log(q) - potential, 1e-12, 1e3, xtol=1e-15, rtol=1e-15)


def threshold_factor(vds_over_phi_t=0.5):
    """gm/Id at threshold over its weak-inversion maximum.

    In the ACM model gm/Id = 2 / (n phi_t (q_s + q_d + 2)), whose maximum is
    1 / (n phi_t). At threshold q_s = 1, and q_d follows from the drain bias.
    """
    source = normalized_charge(0.0)
    drain = normalized_charge(-vds_over_phi_t)
    return 2.0 / (source + drain + 2.0)


def recomputed():
    """The factor and whether it rounds to the published 0.531."""
    factor = threshold_factor()
    return factor, round(factor, 3) == PUBLISHED_FACTOR
