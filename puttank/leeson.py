"""Leeson's form of oscillator phase noise, with the terms the phase noise bench measures."""
import math

BOLTZMANN = 1.380649e-23


def noise_factor(s_active, g_tank, temperature):
    """F = 1 + S_active/S_tank; both are the differential half of two sides, so the tank gives 2kTG."""
    return 1 + s_active / (2 * BOLTZMANN * temperature * g_tank)


def flicker_corner(s_low, s_white, frequency_low):
    """Offset at which a 1/f density, measured at frequency_low, falls to the white level."""
    return frequency_low * max(s_low / s_white - 1, 0.0)


def carrier_power(vdiff_peak, g_tank):
    """Power in the tank's differential resistance 2/G for a differential peak amplitude."""
    return vdiff_peak ** 2 * g_tank / 4


def leeson(offset, f0, q_loaded, factor, power, corner, temperature):
    """Single-sideband phase noise as a power ratio per Hz."""
    return (2 * factor * BOLTZMANN * temperature / power) * (1 + (f0 / (2 * q_loaded * offset)) ** 2) \
        * (1 + corner / offset)


def tuning_noise(kvco, vnoise, offset):
    """Narrow-band FM from a noise density on a tuning node: (K vn)^2 / (2 fm^2)."""
    return (kvco * vnoise) ** 2 / (2 * offset ** 2)


def dbc(ratio):
    return 10 * math.log10(ratio)
