import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank.oscillator import measure_tanks
from puttank.waveform import WaveformError

CASES = {
    "c0_v850": "xhigh",
    "c15_v350": "xlow",
}


def main():
    measured = measure_tanks(Path(os.environ["SIGNOFF_DIR"]) / "tank.txt", CASES.values())
    peaks = []
    for label, instance in CASES.items():
        result = measured[instance]
        peaks.append(result.peak)
        print(f"vdiff_peak_v_{label} = {result.peak:.6g}")
        print(f"frequency_hz_{label} = {result.frequency_hz:.9g}")
    print(f"vdiff_peak_v = {min(peaks):.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"amplitude: {error}")
