import os
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import model, oscillator
from puttank.model import ModelError
from puttank.ngspice import SimulationError
from puttank.tuning import TuningError, local_kvco, vtune_at
from puttank.waveform import WaveformError

SWEEP_V = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
KVCO_SPAN_V = (0.4, 0.8)
KVCO_LIMITS_MHZ_PER_V = (70, 150)
TRIM_POINT = (15, 0.6)  # the trim that adds most capacitance, and its vtune
COVERAGE = {"c0_v850": (0, 0.85), "c15_v350": (15, 0.35)}
# one long window of the calibration's slope count, on div
LONG_WINDOW_S = 204.8e-6
DIVIDE = 16
WORKERS = 3


def kvco_figures(volts, frequency):
    slopes = local_kvco(volts, frequency, KVCO_SPAN_V) / 1e6
    low, high = KVCO_LIMITS_MHZ_PER_V
    return {"kvco_min_mhz_per_v": slopes.min(), "kvco_max_mhz_per_v": slopes.max(),
            "kvco_min_margin_pct": 100 * (slopes.min() / low - 1), "kvco_max_margin_pct": 100 * (1 - slopes.max() / high)}


def slope_figures(transistors, modelled):
    """The model's rise from the low clamp tap to the high one against the transistors'; each is (f_low, f_high)."""
    measured = transistors[1] - transistors[0]
    law = modelled[1] - modelled[0]
    if measured <= 0:
        raise TuningError(f"the transistors' frequency does not rise between the clamp taps ({measured / 1e6:.3f} MHz)")
    return {"slope_error_pct": 100 * (law / measured - 1), "slope_mhz": measured / 1e6, "model_slope_mhz": law / 1e6,
            "slope_counts": measured / DIVIDE * LONG_WINDOW_S}


def count_figures(settled, counted):
    """The rise between the clamp taps with clamp high, as the logic counts it, against the settled loop state."""
    figures = slope_figures(settled, counted)
    return {"count_error_pct": figures["slope_error_pct"],
            "count_slope_counts": (counted[1] - counted[0]) / DIVIDE * LONG_WINDOW_S}


def run_name(code, vtune, trim):
    return f"c{code}_t{trim}_v{round(vtune * 10000)}"


def count_name(code, level, trim):
    return f"count_c{code}_t{trim}_l{level}"


def main():
    # the code and trim that the calibration logic picks on the model of this corner, with the tank as drawn (k = 1)
    directory = Path(os.environ["SIGNOFF_DIR"])
    parameters, path, picked = model.picked(directory, float(os.environ["SIGNOFF_VDD"]))
    code, trim = picked.code, picked.trim
    print(f"code = {code}")
    print(f"trim = {trim}")
    print(f"model_frequency_hz_v350 = {picked.low_hz:.9g}")
    print(f"model_frequency_hz_v850 = {picked.high_hz:.9g}")

    taps = parameters.levels.tap_vtunes()
    points = {"sweep": [(code, vtune, trim) for vtune in SWEEP_V], "taps": [(code, vtune, trim) for vtune in taps],
              "trim": [(code, TRIM_POINT[1], TRIM_POINT[0])],
              "coverage": [(other, vtune, trim) for other, vtune in COVERAGE.values()]}

    # one macro a run: a run holding several steps at the pace of all of them
    # the counted runs are the longest, so they go first
    levels = (1, 0)  # level high is the lower tap
    runs = {count_name(code, level, trim): partial(oscillator.counted, count_name(code, level, trim), code, vtune,
                                                    level, trim) for vtune, level in zip(taps, levels)}
    runs.update({run_name(*point): partial(oscillator.frequency, run_name(*point), point[0], point[1], trim=point[2])
                 for group in points.values() for point in group})
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run) for name, run in runs.items()}
        found = {name: future.result() for name, future in futures.items()}
    measured = {group: [found[run_name(*point)] for point in members] for group, members in points.items()}
    counted = [found[count_name(code, level, trim)] for level in levels]
    modelled = {group: model.frequencies(path, [(c, v, 1.0, t) for c, v, t in points[group]], directory)
                for group in ("taps", "trim")}

    # SWEEP
    for vtune, value in zip(SWEEP_V, measured["sweep"]):
        print(f"frequency_hz_v{round(vtune * 1000)} = {value:.9g}")
    for name, value in kvco_figures(SWEEP_V, measured["sweep"]).items():
        print(f"{name} = {value:.6g}")
    crossing, extended = vtune_at(SWEEP_V, measured["sweep"])
    if extended:
        print(f"note: 2.5 GHz is not crossed on a rising step of vtune {SWEEP_V[0]} to {SWEEP_V[-1]} V; "
              "the nearest rising step is extended")
    print(f"vtune_at_target_v = {crossing:.6g}")

    # SLOPE BETWEEN THE CLAMP TAPS
    for side, vtune, value, law in zip(("low", "high"), taps, measured["taps"], modelled["taps"]):
        print(f"tap_vtune_v_{side} = {vtune:.6g}")
        print(f"frequency_hz_tap_{side} = {value:.9g}")
        print(f"model_frequency_hz_tap_{side} = {law:.9g}")
    for name, value in slope_figures(measured["taps"], modelled["taps"]).items():
        print(f"{name} = {value:.6g}")

    # SLOPE AS THE LOGIC COUNTS IT
    for side, (result, offsets, pulls) in zip(("low", "high"), counted):
        print(f"frequency_hz_count_{side} = {result.frequency_hz:.9g}")
        print(f"drift_hz_count_{side} = {result.drift_hz:.6g}")
        for gate, offset, pull in zip(("p", "n"), offsets, pulls):
            print(f"gate_offset_mv_count_{side}_{gate} = {offset:.4g}")
            print(f"gate_pull_mv_count_{side}_{gate} = {pull:.4g}")
    frequencies = [result.frequency_hz for result, _, _ in counted]
    for name, value in count_figures(measured["taps"], frequencies).items():
        print(f"{name} = {value:.6g}")

    # TRIM STATE
    label = f"t{TRIM_POINT[0]}_v{round(TRIM_POINT[1] * 1000)}"
    print(f"frequency_hz_{label} = {measured['trim'][0]:.9g}")
    print(f"model_frequency_hz_{label} = {modelled['trim'][0]:.9g}")
    print(f"trim_error_pct = {100 * (modelled['trim'][0] / measured['trim'][0] - 1):.4f}")

    # COVERAGE AT THE PICKED TRIM
    for label, value in zip(COVERAGE, measured["coverage"]):
        print(f"frequency_hz_{label} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TuningError, WaveformError, ModelError) as error:
        sys.exit(f"tuning: {error}")
