import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import oscillator
from puttank.ngspice import SimulationError
from puttank.tuning import TuningError, local_kvco, search, vtune_at
from puttank.waveform import WaveformError

CLAMP_V = 0.6
SWEEP_V = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
KVCO_SPAN_V = (0.4, 0.8)
# sweep runs side by side; the search steps depend on each other and run one at a time
WORKERS = 3


def main():
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = oscillator.frequency(f"search_c{code}", code, CLAMP_V)
            print(f"search_frequency_hz_c{code} = {found[code]:.9g}")
        return found[code]

    code = search(frequency)
    print(f"code = {code}")

    # one macro a run: a run holding several steps at the pace of all of them
    def point(vtune):
        return frequency(code) if vtune == CLAMP_V else oscillator.frequency(f"sweep_v{round(vtune * 1000)}", code, vtune)

    with ThreadPoolExecutor(WORKERS) as pool:
        sweep = list(pool.map(point, SWEEP_V))
    for vtune, value in zip(SWEEP_V, sweep):
        print(f"frequency_hz_v{round(vtune * 1000)} = {value:.9g}")

    slopes = local_kvco(SWEEP_V, sweep, KVCO_SPAN_V)
    print(f"kvco_min_mhz_per_v = {slopes.min() / 1e6:.6g}")
    print(f"kvco_max_mhz_per_v = {slopes.max() / 1e6:.6g}")
    crossing, extended = vtune_at(SWEEP_V, sweep)
    if extended:
        print(f"note: 2.5 GHz is not crossed on a rising step of vtune {SWEEP_V[0]} to {SWEEP_V[-1]} V; "
              "the nearest rising step is extended")
    print(f"vtune_at_target_v = {crossing:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TuningError, WaveformError) as error:
        sys.exit(f"tuning: {error}")
