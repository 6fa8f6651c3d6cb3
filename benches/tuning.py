import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import model, oscillator
from puttank.model import ModelError
from puttank.ngspice import SimulationError
from puttank.tuning import (MIDDLE_TRIM, SLOPE_COUNTS_PER_HZ, TuningError, local_kvco, rtl_thresholds, trimmed,
                            vtune_at)
from puttank.waveform import WaveformError

SWEEP_V = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
KVCO_SPAN_V = (0.4, 0.8)
KVCO_LIMITS_MHZ_PER_V = (70, 150)
TRIM_POINT = (15, 0.6)  # the trim that adds most capacitance, and its vtune
COVERAGE = {"c0_v850": (0, 0.85), "c15_v350": (15, 0.35)}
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
            "slope_counts": measured * SLOPE_COUNTS_PER_HZ}


def run_name(code, vtune, trim):
    return f"c{code}_t{trim}_v{round(vtune * 10000)}"


def main():
    # the code that the calibration logic picks on the model of this corner, with the tank as drawn (k = 1)
    directory = Path(os.environ["SIGNOFF_DIR"])
    parameters, path = model.written(directory)
    picked = model.calibrations(path, [1.0], float(os.environ["SIGNOFF_VDD"]), directory)[0]
    code = picked.code
    print(f"code = {code}")
    print(f"model_trim = {picked.trim}")
    print(f"model_frequency_hz_v350 = {picked.low_hz:.9g}")
    print(f"model_frequency_hz_v850 = {picked.high_hz:.9g}")

    # one macro a run: a run holding several steps at the pace of all of them
    def frequencies(points):
        names = {run_name(*point): point for point in points}
        with ThreadPoolExecutor(WORKERS) as pool:
            found = dict(zip(names, pool.map(lambda name: oscillator.frequency(name, names[name][0], names[name][1],
                                                                                trim=names[name][2]), names)))
        return [found[run_name(*point)] for point in points]

    # SLOPE COUNTS
    # The trim is set as the logic sets it, from the count difference between the clamp taps on the transistors,
    # twice from the middle trim. The model's own two-level difference is checked against the last count below.
    taps = parameters.levels.tap_vtunes()
    thresholds = rtl_thresholds()
    trim = MIDDLE_TRIM
    for count in (1, 2):
        counted_trim = trim
        counted = frequencies([(code, vtune, trim) for vtune in taps])
        trim = trimmed(trim, *counted, thresholds)
        print(f"slope_counts_{count} = {(counted[1] - counted[0]) * SLOPE_COUNTS_PER_HZ:.6g}")
        print(f"trim_{count} = {trim}")
    print(f"trim = {trim}")

    points = {"sweep": [(code, vtune, trim) for vtune in SWEEP_V], "trim": [(code, TRIM_POINT[1], TRIM_POINT[0])],
              "coverage": [(other, vtune, trim) for other, vtune in COVERAGE.values()]}
    found = frequencies([point for group in points.values() for point in group])
    measured = {}
    for group, members in points.items():
        measured[group], found = found[:len(members)], found[len(members):]
    measured["taps"] = counted
    modelled = {"taps": model.frequencies(path, [(code, vtune, 1.0, counted_trim) for vtune in taps], directory),
                "trim": model.frequencies(path, [(c, v, 1.0, t) for c, v, t in points["trim"]], directory)}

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

    # TRIM STATE
    label = f"t{TRIM_POINT[0]}_v{round(TRIM_POINT[1] * 1000)}"
    print(f"frequency_hz_{label} = {measured['trim'][0]:.9g}")
    print(f"model_frequency_hz_{label} = {modelled['trim'][0]:.9g}")
    print(f"trim_error_pct = {100 * (modelled['trim'][0] / measured['trim'][0] - 1):.4f}")

    # COVERAGE AT THE TRIM
    for label, value in zip(COVERAGE, measured["coverage"]):
        print(f"frequency_hz_{label} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TuningError, WaveformError, ModelError) as error:
        sys.exit(f"tuning: {error}")
