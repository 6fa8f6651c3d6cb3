import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import model
from puttank.model import ModelError
from puttank.ngspice import SimulationError

DRAWS = 500
SIGMA = 0.033
SEED = 1


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    _, path = model.written(directory)

    draws = 1 + SIGMA * np.random.default_rng(SEED).standard_normal(DRAWS)
    results = model.calibrations(path, draws, float(os.environ["SIGNOFF_VDD"]), directory)
    held = [result for result in results if result[4]]
    missed = [result for result in results if not result[4]]
    for k, code, low, high, _ in missed:
        print(f"note: k {k:.4f} calibrated to code {code}, {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the window")
    codes = np.bincount([result[1] for result in results], minlength=16)
    for code, count in enumerate(codes):
        print(f"draws_c{code} = {count}")
    print(f"k_min = {draws.min():.4f}")
    print(f"k_max = {draws.max():.4f}")
    print(f"missed = {len(missed)}")
    print(f"yield_pct = {100 * len(held) / DRAWS:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError) as error:
        sys.exit(f"calibration: {error}")
