"""The list of runs: one per corner and bench."""

from dataclasses import dataclass, field
from pathlib import Path

from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

VG_START = -0.3
VG_STOP = 1.2
VG_STEP = 0.001
VDS_FIXED = (0.05, 0.1, 1.2)


def thermal_voltage(temperature):
    """kT/q in volts at a temperature in degrees Celsius."""
    return Boltzmann * (temperature + zero_Celsius) / elementary_charge


def drain_voltages(temperature):
    """phi_t/2, then the fixed values, in the order the deck sweeps them."""
    return (thermal_voltage(temperature) / 2.0,) + VDS_FIXED
