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


def figures(draws, results):
    """Yield, code and trim histograms and the missed draws of calibration results."""
    missed = [result for result in results if not result.held]
    printed = {f"draws_c{code}": count for code, count in enumerate(np.bincount([r.code for r in results], minlength=16))}
    printed.update({f"draws_t{trim}": count
                    for trim, count in enumerate(np.bincount([r.trim for r in results], minlength=model.TRIMS))})
    printed.update({"k_min": float(np.min(draws)), "k_max": float(np.max(draws)), "missed": len(missed),
                    "yield_pct": 100 * (len(results) - len(missed)) / len(results)})
    notes = [f"note: k {r.k:.4f} calibrated to code {r.code} and trim {r.trim}, {r.low_hz / 1e9:.4f} to "
             f"{r.high_hz / 1e9:.4f} GHz over the window" for r in missed]
    return printed, notes


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    _, path = model.written(directory)

    draws = 1 + SIGMA * np.random.default_rng(SEED).standard_normal(DRAWS)
    results = model.calibrations(path, draws, float(os.environ["SIGNOFF_VDD"]), directory)
    printed, notes = figures(draws, results)
    for note in notes:
        print(note)
    for name, value in printed.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError) as error:
        sys.exit(f"calibration: {error}")
