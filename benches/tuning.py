import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import oscillator
from puttank.ngspice import SimulationError
from puttank.waveform import WaveformError

TARGET_HZ = 2.5e9
CLAMP_V = 0.6
SWEEP_V = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
KVCO_SPAN_V = (0.4, 0.8)


def search():
    """Successive approximation from the MSB, then the closer of the found code and its neighbour."""
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = oscillator.frequency(f"search_c{code}", code, CLAMP_V)
            print(f"search_frequency_hz_c{code} = {found[code]:.9g}")
        return found[code]

    code = 0
    for bit in (8, 4, 2, 1):
        # frequency falls as the code rises, so a count above target keeps the bit
        if frequency(code | bit) > TARGET_HZ:
            code |= bit
    neighbour = code + 1 if frequency(code) > TARGET_HZ else code - 1
    if 0 <= neighbour <= 15 and abs(frequency(neighbour) - TARGET_HZ) < abs(frequency(code) - TARGET_HZ):
        code = neighbour
    return code


def main():
    code = search()
    print(f"code = {code}")
    cases = {f"v{round(vtune * 1000)}": (code, vtune) for vtune in SWEEP_V}
    runs = oscillator.tank_runs("sweep", cases)
    frequency = np.array([runs[label].frequency_hz for label in cases])
    for label, value in zip(cases, frequency):
        print(f"frequency_hz_{label} = {value:.9g}")

    volts = np.array(SWEEP_V)
    slopes = np.diff(frequency) / np.diff(volts) / 1e6
    inside = (volts[:-1] >= KVCO_SPAN_V[0] - 1e-9) & (volts[1:] <= KVCO_SPAN_V[1] + 1e-9)
    print(f"kvco_min_mhz_per_v = {slopes[inside].min():.6g}")
    print(f"kvco_max_mhz_per_v = {slopes[inside].max():.6g}")

    # first upward crossing of 2.5 GHz; with none, the nearest rising step is extended
    rising = np.flatnonzero(np.diff(frequency) > 0)
    if len(rising) == 0:
        raise SimulationError("frequency never rises with vtune over the sweep")
    upward = [index for index in rising if frequency[index] <= TARGET_HZ <= frequency[index + 1]]
    if upward:
        low = upward[0]
    else:
        low = rising[0] if TARGET_HZ < frequency[rising[0]] else rising[-1]
        print(f"note: 2.5 GHz is not crossed on a rising step of vtune {SWEEP_V[0]} to {SWEEP_V[-1]} V; "
              f"extended from {volts[low]:.1f} to {volts[low + 1]:.1f} V")
    high = low + 1
    crossing = volts[low] + (TARGET_HZ - frequency[low]) * (volts[high] - volts[low]) / (frequency[high] - frequency[low])
    print(f"vtune_at_target_v = {crossing:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        sys.exit(f"tuning: {error}")
