import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank.waveform import WaveformError, differential, measure, read_wrdata

SETTLE_S = 15e-9

CASES = {
    "c0_v850": "xhigh",
    "c15_v350": "xlow",
}


def main():
    time, columns = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "tank.txt")
    peaks = []
    for label, instance in CASES.items():
        swing = differential(columns, f"v({instance}.xdut.tp)", f"v({instance}.xdut.tn)")
        result = measure(time, swing, settle=SETTLE_S, min_cycles=20)
        peaks.append(result.peak)
        print(f"vdiff_peak_v_{label} = {result.peak:.6g}")
        print(f"frequency_hz_{label} = {result.frequency_hz:.9g}")
    print(f"vdiff_peak_v = {min(peaks):.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"amplitude: {error}")
