"""Physical constants and small unit helpers (SI units throughout)."""

from __future__ import annotations

import math

K_BOLTZMANN = 1.380649e-23  # J/K
Q_ELECTRON = 1.602176634e-19  # C
T0_KELVIN = 290.0  # K, IEEE noise-figure reference temperature


def kelvin(temp_c: float) -> float:
    """Celsius to kelvin."""
    return temp_c + 273.15


def thermal_voltage(temp_c: float = 27.0) -> float:
    """kT/q in volts at ``temp_c`` degrees Celsius (25.9 mV at 27 C)."""
    return K_BOLTZMANN * kelvin(temp_c) / Q_ELECTRON


def db20(x: float) -> float:
    """Magnitude ratio to dB (20*log10|x|)."""
    return 20.0 * math.log10(abs(x))


def db10(x: float) -> float:
    """Power ratio to dB (10*log10 x)."""
    return 10.0 * math.log10(x)


def undb20(db: float) -> float:
    """dB to magnitude ratio."""
    return 10.0 ** (db / 20.0)


def dbm_from_watt(p_w: float) -> float:
    """Power in watts to dBm."""
    return 10.0 * math.log10(p_w / 1e-3)
