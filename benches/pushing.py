import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import model, oscillator
from puttank.model import ModelError
from puttank.ngspice import SimulationError
from puttank.waveform import WaveformError

STEP_V = 0.05
VTUNE_V = 0.6


def figures(measured):
    """Printed figures from label -> Measurement of the tank; pushing is the magnitude of the change."""
    printed = {}
    for label, result in measured.items():
        printed[f"frequency_hz_{label}"] = result.frequency_hz
        printed[f"drift_hz_{label}"] = result.drift_hz
    change = measured["raised"].frequency_hz - measured["nominal"].frequency_hz
    printed["mhz_per_v"] = abs(change) / STEP_V / 1e6
    return printed


def main():
    # the code and trim that the calibration logic picks on the model of this corner (k = 1)
    directory = Path(os.environ["SIGNOFF_DIR"])
    _, _, picked = model.picked(directory, float(os.environ["SIGNOFF_VDD"]))
    print(f"code = {picked.code}")
    print(f"trim = {picked.trim}")
    cases = {"nominal": (picked.code, VTUNE_V, 0, picked.trim), "raised": (picked.code, VTUNE_V, STEP_V, picked.trim)}
    for name, value in figures(oscillator.tank_runs("tank", cases)).items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ModelError) as error:
        sys.exit(f"pushing: {error}")
