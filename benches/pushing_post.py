import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank.waveform import WaveformError, differential, measure, read_wrdata

SETTLE_S = 15e-9
STEP_V = 0.05


def main():
    time, columns = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "tank.txt")
    frequency = {}
    for instance in ("xnominal", "xraised"):
        swing = differential(columns, f"v({instance}.xdut.tp)", f"v({instance}.xdut.tn)")
        frequency[instance] = measure(time, swing, settle=SETTLE_S, min_cycles=20).frequency_hz
        print(f"frequency_hz_{instance[1:]} = {frequency[instance]:.9g}")
    print(f"mhz_per_v = {abs(frequency['xraised'] - frequency['xnominal']) / STEP_V / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"pushing: {error}")
