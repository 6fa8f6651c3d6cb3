import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import oscillator

STEP_V = 0.05
CASES = {
    "nominal": (7, 0.6),
    "raised": (7, 0.6, STEP_V),
}


def figures(measured):
    """Printed figures from label -> Measurement of the tank; pushing is the magnitude of the change."""
    printed = {}
    for label, result in measured.items():
        printed[f"frequency_hz_{label}"] = result.frequency_hz
        printed[f"drift_hz_{label}"] = result.drift_hz
    change = measured["raised"].frequency_hz - measured["nominal"].frequency_hz
    printed["mhz_per_v"] = abs(change) / STEP_V / 1e6
    return printed


if __name__ == "__main__":
    oscillator.tank_bench("pushing", CASES, figures)
