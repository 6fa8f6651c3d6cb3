import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from puttank import oscillator  # noqa: E402
import amplitude  # noqa: E402

# the amplitude bench, with the top end also at trims 13 and 15, where a fast corner's calibration lands
CASES = {**amplitude.CASES, "c0_v850_t13": (0, 0.85, 0, 13), "c0_v850_t15": (0, 0.85, 0, 15)}

if __name__ == "__main__":
    oscillator.tank_bench("coverage", CASES, amplitude.figures)
