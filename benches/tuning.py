import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import model, oscillator
from puttank.model import ModelError
from puttank.ngspice import SimulationError
from puttank.tuning import TuningError, local_kvco, vtune_at
from puttank.waveform import WaveformError

SWEEP_V = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
KVCO_SPAN_V = (0.4, 0.8)
WORKERS = 3


def main():
    # the code that the calibration logic picks on the model of this corner, with the tank as drawn (k = 1)
    directory = Path(os.environ["SIGNOFF_DIR"])
    _, path = model.written(directory)
    _, code, low, high, _ = model.calibrations(path, [1.0], float(os.environ["SIGNOFF_VDD"]), directory)[0]
    print(f"code = {code}")
    print(f"model_frequency_hz_v350 = {low:.9g}")
    print(f"model_frequency_hz_v850 = {high:.9g}")

    # one macro a run: a run holding several steps at the pace of all of them
    def point(vtune):
        return oscillator.frequency(f"sweep_v{round(vtune * 1000)}", code, vtune)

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
    except (SimulationError, TuningError, WaveformError, ModelError) as error:
        sys.exit(f"tuning: {error}")
