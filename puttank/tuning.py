"""Band search and tuning-curve figures, shared by the tuning bench and the tests."""
import numpy as np

TARGET_HZ = 2.5e9


class TuningError(ValueError):
    pass


def search(frequency_of, target=TARGET_HZ):
    """Successive approximation from the MSB, then the closer of the found code and its neighbour.

    Frequency falls as the code rises, so a frequency above target keeps the bit. A tie keeps the
    found code, as does a neighbour outside 0 to 15.
    """
    code = 0
    for bit in (8, 4, 2, 1):
        if frequency_of(code | bit) > target:
            code |= bit
    neighbour = code + 1 if frequency_of(code) > target else code - 1
    if 0 <= neighbour <= 15 and abs(frequency_of(neighbour) - target) < abs(frequency_of(code) - target):
        code = neighbour
    return code


def local_kvco(volts, frequency, span):
    """Slopes of each step that lies inside span, in Hz/V."""
    volts, frequency = np.asarray(volts, float), np.asarray(frequency, float)
    if volts.shape != frequency.shape or len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise TuningError("vtune points must rise and match the frequencies")
    slopes = np.diff(frequency) / np.diff(volts)
    inside = (volts[:-1] >= span[0] - 1e-9) & (volts[1:] <= span[1] + 1e-9)
    if not np.any(inside):
        raise TuningError(f"no step of the sweep lies inside {span[0]} to {span[1]} V")
    return slopes[inside]


def vtune_at(volts, frequency, target=TARGET_HZ):
    """vtune of the first rising crossing of target; with none, the nearest rising step is extended.

    Returns the voltage and whether it was extended.
    """
    volts, frequency = np.asarray(volts, float), np.asarray(frequency, float)
    rising = np.flatnonzero(np.diff(frequency) > 0)
    if len(rising) == 0:
        raise TuningError("frequency never rises with vtune over the sweep")
    upward = [index for index in rising if frequency[index] <= target <= frequency[index + 1]]
    if upward:
        low, extended = upward[0], False
    else:
        low, extended = (rising[0] if target < frequency[rising[0]] else rising[-1]), True
    high = low + 1
    crossing = volts[low] + (target - frequency[low]) * (volts[high] - volts[low]) / (frequency[high] - frequency[low])
    return float(crossing), extended
