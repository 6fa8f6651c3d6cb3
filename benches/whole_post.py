import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank.waveform import WaveformError, column, crossings, duty_cycle, measure, read_wrdata

SETTLE_S = 12e-9
TARGET_HZ = 2.5e9
IREF_A = 100e-6

CASES = {
    "c0_v1200": "xhigh",
    "c15_v0": "xlow",
}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    time, columns = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "whole.txt")
    window = time >= SETTLE_S

    ratios, powers, divided = [], [], {}
    swings, modes, duties = [], [], []
    for label, instance in CASES.items():
        outp = column(columns, f"v({instance}.outp)")
        outn = column(columns, f"v({instance}.outn)")
        clock = measure(time, outp - outn, settle=SETTLE_S, min_cycles=20)
        divider = measure(time, column(columns, f"v({instance}.div)"), settle=SETTLE_S, min_cycles=20,
                          threshold=vddd / 2)
        ratio = clock.frequency_hz / divider.frequency_hz
        ratios.append(ratio)
        divided[label] = 16 * divider.frequency_hz
        print(f"frequency_hz_{label} = {divided[label]:.9g}")
        print(f"divide_ratio_{label} = {ratio:.6g}")

        supply = -column(columns, f"i(v.{instance}.vsup)")[window]
        logic = -column(columns, f"i(v.{instance}.vsupd)")[window]
        reference = column(columns, f"v({instance}.iref)")[window] * IREF_A
        power = np.trapezoid(vdd * supply + vddd * logic + reference, time[window]) / np.ptp(time[window])
        powers.append(power)
        print(f"power_mw_{label} = {power * 1e3:.6g}")

        # serializer clock output
        swing = min(np.ptp(outp[window]), np.ptp(outn[window]))
        mode = float(np.mean((outp[window] + outn[window]) / 2))
        duty = duty_cycle(time, outp - outn, settle=SETTLE_S, min_cycles=20, threshold=0.0)
        swings.append(swing)
        modes.append(mode)
        duties.append(duty)
        print(f"out_swing_v_{label} = {swing:.6g}")
        print(f"out_cm_v_{label} = {mode:.6g}")
        print(f"out_duty_pct_{label} = {duty * 100:.6g}")

    print(f"divide_ratio = {max(ratios, key=lambda ratio: abs(ratio - 16)):.6g}")
    margin = min(divided["c0_v1200"] - TARGET_HZ, TARGET_HZ - divided["c15_v0"])
    print(f"range_margin_mhz = {margin / 1e6:.6g}")
    print(f"power_mw = {max(powers) * 1e3:.6g}")
    print(f"out_swing_v = {min(swings):.6g}")
    print(f"out_cm_v_min = {min(modes):.6g}")
    print(f"out_cm_v_max = {max(modes):.6g}")
    print(f"out_duty_pct_min = {min(duties) * 100:.6g}")
    print(f"out_duty_pct_max = {max(duties) * 100:.6g}")

    # en low
    idle = time >= time[-1] - 20e-9
    current = -(column(columns, "i(v.xidle.vsup)") + column(columns, "i(v.xidle.vsupd)"))[idle]
    print(f"idle_ua = {np.mean(current) * 1e6:.6g}")
    toggles = len(crossings(time[window], column(columns, "v(xidle.div)")[window], vddd / 2))
    print(f"idle_div_toggles = {toggles}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"whole: {error}")
