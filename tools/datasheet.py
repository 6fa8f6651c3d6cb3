"""Datasheet plots and the table of rows, from the sign-off run under build/signoff.

The rows come from the CSV that signoff writes (spec/values.csv); the curves from the figures that the
tuning and phase-noise benches printed in the same run, which signoff keeps in each run's command.log.
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SWEEP_MV = (300, 400, 500, 600, 700, 800, 900)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$")
SOURCES = {
    "calibration_yield": "model",
    "agreement": "model against extracted core",
    "swing_law": "model against extracted core",
    "slope_error": "model against extracted core",
    "trim_error": "model against extracted core",
    "logic_bench": "RTL in Icarus and d_cosim",
    "logic_slack": "routed logic (ORFS)",
    "logic_route": "routed logic (ORFS)",
}


class DatasheetError(RuntimeError):
    pass


def printed(log):
    if not log.exists():
        raise DatasheetError(f"{log}: no such file")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def limits():
    rows = {}
    for name in ("signoff/puttank.limits.toml", "signoff/puttank.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def worst(row, values):
    """The value that sets the row's margin, with its place."""
    sides = []
    if "min" in row:
        value, where = min(values, key=lambda item: item[0])
        sides.append((value - row["min"], value, where))
    if "max" in row:
        value, where = max(values, key=lambda item: item[0])
        sides.append((row["max"] - value, value, where))
    margin, value, where = min(sides)
    return value, where, margin


def bound(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def table(folder):
    rows = limits()
    found = {}
    with open(folder / "puttank" / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append((float(record["value"]), record["where"]))
    lines = ["| row | limit | worst | margin | where | source |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in found:
            lines.append(f"| {name} | | not run | | | |")
            continue
        value, where, margin = worst(row, found[name])
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {bound(row)} | {value:.4g} | {margin:.3g} | {where} "
                     f"| {SOURCES.get(name, 'extracted core')} |")
    return "\n".join(lines)


def tuning_plot(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        figures = printed(folder / "puttank" / "spec" / "tuning" / corner / "command.log")
        volts = [mv / 1000 for mv in SWEEP_MV]
        hertz = [figures[f"frequency_hz_v{mv}"] / 1e9 for mv in SWEEP_MV]
        label = f"{corner}, code {int(figures['code'])}, trim {int(figures['trim'])}"
        axes.plot(volts, hertz, marker="o", markersize=3, label=label)
    axes.axhline(2.5, color="grey", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def phase_noise_plot(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.logspace(5, 7, 41)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        figures = printed(folder / "puttank" / "spec" / "phase_noise" / corner / "command.log")
        white = 10 ** (figures["l_white_dbc_hz"] / 10)
        slow = sum(10 ** (figures[name] / 10)
                   for name in ("l_pair_tail_dbc_hz", "l_pmos_gates_dbc_hz", "l_varactor_gates_dbc_hz"))
        # white part falls 20 dB a decade, the upconverted slow sources 30 dB
        level = white * (1e6 / offsets) ** 2 + slow * (1e6 / offsets) ** 3
        axes.semilogx(offsets, 10 * np.log10(level), label=corner)
    axes.axhline(-108, color="grey", linewidth=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz), estimate")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    options = parser.parse_args(arguments)
    try:
        print(table(options.signoff))
        options.out.mkdir(parents=True, exist_ok=True)
        tuning_plot(options.signoff, options.out / "tuning.png")
        phase_noise_plot(options.signoff, options.out / "phase_noise.png")
    except (DatasheetError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
