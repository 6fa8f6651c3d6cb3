"""Writes tests/cases/model_slope_N.txt: the nominal model file with its tuning branch's change about
its value at vtune 0.6 V scaled by N / 100, so that the calibration testbench reaches every trim."""
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests/cases/model_nominal.txt"
PIVOT_V = 0.6


def scaled(text, factor):
    grid = None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "vtune_grid_v":
            grid = [float(value) for value in fields[2:]]
        if fields and fields[0] == "tuning_f":
            values = [float(value) for value in fields[2:]]
            pivot = values[min(range(len(grid)), key=lambda index: abs(grid[index] - PIVOT_V))]
            line = " ".join(fields[:2] + [f"{pivot + factor * (value - pivot):.5e}" for value in values])
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("percent", type=int, nargs="+")
    arguments = parser.parse_args()
    for percent in arguments.percent:
        output = ROOT / f"tests/cases/model_slope_{percent}.txt"
        output.write_text(scaled(NOMINAL.read_text(), percent / 100))
        print(output.relative_to(ROOT))


if __name__ == "__main__":
    main()
