import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from puttank import oscillator  # noqa: E402
import amplitude  # noqa: E402

# The oscillator runs still start the b3 section's gates gp2 and gn2, which the tuning cell no
# longer has, so this run keeps the main gates only. Otherwise it is the amplitude bench, with the
# top end also at trims 13 and 15, where a fast corner's calibration lands.
oscillator.GATES = tuple((gate, sign) for gate, sign in oscillator.GATES if not gate.endswith("2"))
CASES = {**amplitude.CASES, "c0_v850_t13": (0, 0.85, 0, 13), "c0_v850_t15": (0, 0.85, 0, 15)}

if __name__ == "__main__":
    oscillator.tank_bench("coverage", CASES, amplitude.figures)
