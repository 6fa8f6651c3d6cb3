import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import oscillator

# both ends of the calibrated window at the middle trim, and the lower end at the top trim, where the
# varactors sit nearest accumulation and lose most
CASES = {
    "c0_v850": (0, 0.85),
    "c15_v350": (15, 0.35),
    "c15_v350_t15": (15, 0.35, 0, 15),
}


def figures(measured):
    """Printed figures from label -> Measurement of the tank; the row takes the lower peak."""
    printed = {}
    for label, result in measured.items():
        printed[f"vdiff_peak_v_{label}"] = result.peak
        printed[f"frequency_hz_{label}"] = result.frequency_hz
        printed[f"drift_hz_{label}"] = result.drift_hz
    printed["vdiff_peak_v"] = min(result.peak for result in measured.values())
    return printed


if __name__ == "__main__":
    oscillator.tank_bench("amplitude", CASES, figures)
