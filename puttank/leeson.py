"""Leeson's form of oscillator phase noise, with the terms the phase noise bench measures."""
import math

BOLTZMANN = 1.380649e-23


def _checked(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    return values


def _positive(**values):
    for name, value in _checked(**values).items():
        if value <= 0:
            raise ValueError(f"{name} must be positive, not {value!r}")


def noise_factor(s_active, g_tank, temperature):
    """F = 1 + S_active/S_tank; both are the differential half of two sides, so the tank gives 2kTG."""
    _positive(g_tank=g_tank, temperature=temperature)
    _checked(s_active=s_active)
    return 1 + s_active / (2 * BOLTZMANN * temperature * g_tank)


def flicker_corner(s_low, s_white, frequency_low):
    """Offset at which a 1/f density, measured at frequency_low, falls to the white level."""
    _positive(s_white=s_white, frequency_low=frequency_low)
    _checked(s_low=s_low)
    return frequency_low * max(s_low / s_white - 1, 0.0)


def carrier_power(vdiff_peak, g_tank):
    """Power in the tank's differential resistance 2/G for a differential peak amplitude."""
    _positive(vdiff_peak=vdiff_peak, g_tank=g_tank)
    return vdiff_peak ** 2 * g_tank / 4


def leeson(offset, f0, q_loaded, factor, power, corner, temperature):
    """Single-sideband phase noise as a power ratio per Hz."""
    _positive(offset=offset, f0=f0, q_loaded=q_loaded, factor=factor, power=power, temperature=temperature)
    _checked(corner=corner)
    return (2 * factor * BOLTZMANN * temperature / power) * (1 + (f0 / (2 * q_loaded * offset)) ** 2) \
        * (1 + corner / offset)


def sensitivity(f_offset, f_base, step):
    """Frequency change over the size of the offset that caused it (Hz per A or per V)."""
    _checked(f_offset=f_offset, f_base=f_base)
    if _checked(step=step)["step"] == 0:
        raise ValueError("step must not be zero")
    return (f_offset - f_base) / step


def upconverted(density, slope, offset):
    """Narrow-band FM from a slow source: S (df/dx)^2 / (2 fm^2), with S in x^2/Hz."""
    _checked(density=density, slope=slope)
    _positive(offset=offset)
    if density < 0:
        raise ValueError(f"density must not be negative, not {density!r}")
    return density * slope ** 2 / (2 * offset ** 2)


def equivalent_corner(low_frequency, white, offset):
    """The 1/f^3 corner of Leeson's (1 + fc/fm) that gives the same total at this offset."""
    _positive(white=white, offset=offset)
    _checked(low_frequency=low_frequency)
    return offset * low_frequency / white


def dbc(ratio):
    _positive(ratio=ratio)
    return 10 * math.log10(ratio)
