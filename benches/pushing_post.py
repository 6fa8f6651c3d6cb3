import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank.oscillator import measure_tanks
from puttank.waveform import WaveformError

STEP_V = 0.05


def main():
    measured = measure_tanks(Path(os.environ["SIGNOFF_DIR"]) / "tank.txt", ("xnominal", "xraised"))
    frequency = {instance: result.frequency_hz for instance, result in measured.items()}
    for instance, value in frequency.items():
        print(f"frequency_hz_{instance[1:]} = {value:.9g}")
    print(f"mhz_per_v = {abs(frequency['xraised'] - frequency['xnominal']) / STEP_V / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"pushing: {error}")
