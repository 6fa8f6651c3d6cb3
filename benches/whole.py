import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import oscillator
from puttank.ngspice import SimulationError
from puttank.waveform import WaveformError, column, duty_cycle, measure

SETTLE_S = oscillator.SETTLE_S
# eight divider periods at the bottom of the range (2.15 GHz over 16 at ss_cold, 7.4 ns) after settling,
# and one to find the first edge; 70 ns left only seven there
STOP_S = 80e-9
DIVIDER_CYCLES = 8
OUTPUT_CYCLES = 20
TARGET_HZ = 2.5e9
IREF_A = 100e-6

# both ends of the tuning range, one macro a run
CASES = {
    "c0_v1200": (0, 1.2),
    "c15_v0": (15, 0),
}
PROBES = ("outp", "outn", "div", "iref")
CURRENTS = ("vsup", "vsupd")


def case_figures(time, columns, label, vdd, vddd):
    """Figures of one rig instance x<label> from its record."""
    window = time >= SETTLE_S
    outp = column(columns, f"v(x{label}.outp)")
    outn = column(columns, f"v(x{label}.outn)")
    clock = measure(time, outp - outn, settle=SETTLE_S, min_cycles=OUTPUT_CYCLES)
    divider = measure(time, column(columns, f"v(x{label}.div)"), settle=SETTLE_S, min_cycles=DIVIDER_CYCLES,
                      threshold=vddd / 2)

    supply = -column(columns, f"i(v.x{label}.vsup)")[window]
    logic = -column(columns, f"i(v.x{label}.vsupd)")[window]
    reference = column(columns, f"v(x{label}.iref)")[window] * IREF_A
    span = np.ptp(time[window])
    power = np.trapezoid(vdd * supply + vddd * logic + reference, time[window]) / span

    # serializer clock output
    swing = min(np.ptp(outp[window]), np.ptp(outn[window]))
    mode = float(np.mean((outp[window] + outn[window]) / 2))
    duty = duty_cycle(time, outp - outn, settle=SETTLE_S, min_cycles=OUTPUT_CYCLES, threshold=0.0)
    return {
        "outp_low_v": outp[window].min(),
        "outp_high_v": outp[window].max(),
        "outn_low_v": outn[window].min(),
        "outn_high_v": outn[window].max(),
        "frequency_hz": 16 * divider.frequency_hz,
        "divide_ratio": clock.frequency_hz / divider.frequency_hz,
        "drift_hz": clock.drift_hz,
        "power_mw": power * 1e3,
        "power_vdd_mw": np.trapezoid(vdd * supply, time[window]) / span * 1e3,
        "power_vddd_mw": np.trapezoid(vddd * logic, time[window]) / span * 1e3,
        "out_swing_v": swing,
        "out_cm_v": mode,
        "out_duty_pct": duty * 100,
    }


def summary(results):
    """Worst of the cases; results maps each label of CASES to its case_figures."""
    def every(name):
        return [figures[name] for figures in results.values()]

    margin = min(results["c0_v1200"]["frequency_hz"] - TARGET_HZ, TARGET_HZ - results["c15_v0"]["frequency_hz"])
    return {
        "divide_ratio": max(every("divide_ratio"), key=lambda ratio: abs(ratio - 16)),
        "range_margin_mhz": margin / 1e6,
        "power_mw": max(every("power_mw")),
        "out_swing_v": min(every("out_swing_v")),
        "out_cm_v_min": min(every("out_cm_v")),
        "out_cm_v_max": max(every("out_cm_v")),
        "out_duty_pct_min": min(every("out_duty_pct")),
        "out_duty_pct_max": max(every("out_duty_pct")),
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    results = {}
    for label, case in CASES.items():
        probes = [f"v(x{label}.{node})" for node in PROBES] + [f"i(v.x{label}.{source})" for source in CURRENTS]
        _, (time, columns) = oscillator.settled_run(f"whole_{label}", {label: oscillator.rig_settings(*case)},
                                                    probes, stop=STOP_S)
        results[label] = case_figures(time, columns, label, vdd, vddd)
        for name, value in results[label].items():
            print(f"{name}_{label} = {value:.9g}")
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        sys.exit(f"whole: {error}")
