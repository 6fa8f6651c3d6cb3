import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank.waveform import WaveformError, column, crossings, read_wrdata

# the divider's input is pulled to vddd within 5 ns of en falling
SETTLE_S = 10e-9
AVERAGE_S = 20e-9


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    time, columns = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "idle.txt")
    if time[-1] < SETTLE_S + AVERAGE_S:
        raise WaveformError(f"record ends at {time[-1]:.6g} s, before {SETTLE_S + AVERAGE_S:.6g} s")
    late = time >= time[-1] - AVERAGE_S
    current = -(column(columns, "i(v.xidle.vsup)") + column(columns, "i(v.xidle.vsupd)"))[late]
    print(f"idle_ua = {np.trapezoid(current, time[late]) / np.ptp(time[late]) * 1e6:.6g}")
    window = time >= SETTLE_S
    toggles = len(crossings(time[window], column(columns, "v(xidle.div)")[window], vddd / 2))
    print(f"idle_div_toggles = {toggles}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"idle: {error}")
