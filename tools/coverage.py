import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from puttank import oscillator  # noqa: E402
import amplitude  # noqa: E402

# The oscillator runs still start the b3 section's gates gp2 and gn2, which the tuning cell no
# longer has, so this run keeps the main gates only. Otherwise it is the amplitude bench.
oscillator.GATES = tuple((gate, sign) for gate, sign in oscillator.GATES if not gate.endswith("2"))

if __name__ == "__main__":
    oscillator.tank_bench("coverage", amplitude.CASES, amplitude.figures)
