import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from puttank import model  # noqa: E402
from puttank.model import ModelError  # noqa: E402

Q5_TANK_HZ = 2.466e9  # 2 nH, 2.0 pF, 6.28 Ohm


def model_points(tree, tmp_path, parameters, points):
    """The model's frequency and tank capacitance at (code, vtune, k, trim) points, built from the model
    files under tree."""
    listing = tmp_path / "points.txt"
    listing.write_text("".join(f"{code} {vtune} {k} {trim}\n" for code, vtune, k, trim in points))
    sources = [tree / source for source in model.MODEL_FILES] + [ROOT / "benches/model_points.sv"]
    program = tmp_path / "points.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_points", "-o", str(program), *map(str, sources)], check=True)
    ran = subprocess.run(["vvp", "-n", str(program), f"+model={parameters}", f"+points={listing}"],
                         capture_output=True, text=True, check=True)
    found = [line.split() for line in ran.stdout.splitlines() if line.startswith("point ")]
    assert len(found) == len(points)
    return [(float(fields[5]), float(fields[6])) for fields in found]


def model_frequency(tree, tmp_path, parameters, points):
    return [frequency for frequency, _ in model_points(tree, tmp_path, parameters, points)]


def edited(tmp_path, source, replace=None, drop=None, add=""):
    """A copy of a parameter file with one record replaced or dropped, or one added."""
    lines = (ROOT / source).read_text().splitlines()
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace is not None:
        lines = [replace[1] if line.startswith(replace[0]) else line for line in lines]
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n" + add)
    return path


# FREQUENCY LAW

def test_q5_tank_runs_at_the_law_with_series_r(tmp_path):
    frequency, = model_frequency(ROOT, tmp_path, ROOT / "tests/cases/tank_q5.txt", [(0, 0.6, 1.0, 8)])
    assert frequency == pytest.approx(Q5_TANK_HZ, abs=1e6)


def test_law_without_series_r_fails_the_q5_tank(tmp_path):
    tree = tmp_path / "copy"
    shutil.copytree(ROOT / "model", tree / "model")
    patch = ROOT / "tests/faults/law_without_r.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tree, check=True)
    frequency, = model_frequency(tree, tmp_path, ROOT / "tests/cases/tank_q5.txt", [(0, 0.6, 1.0, 8)])
    assert frequency != pytest.approx(Q5_TANK_HZ, abs=1e6)


def test_k_scales_the_whole_tank(tmp_path):
    points = [(0, 0.6, 0.9, 8), (0, 0.6, 1.1, 8)]
    light, heavy = model_frequency(ROOT, tmp_path, ROOT / "tests/cases/tank_q5.txt", points)
    omega = [np.sqrt(1 / (2e-9 * 2e-12 * k) - (6.28 / 2e-9) ** 2) / (2 * np.pi) for k in (0.9, 1.1)]
    assert [light, heavy] == pytest.approx(omega, rel=1e-6)


def test_unknown_record_stops_the_model(tmp_path):
    parameters = tmp_path / "bad.txt"
    parameters.write_text((ROOT / "tests/cases/tank_q5.txt").read_text() + "coil_q 5\n")
    with pytest.raises(subprocess.CalledProcessError):
        model_frequency(ROOT, tmp_path, parameters, [(0, 0.6, 1.0, 8)])


# TRIM AND CLAMP LEVELS

NOMINAL = "tests/cases/model_nominal.txt"
OLD_TUNING = "tuning_f 0 " + next(line for line in (ROOT / NOMINAL).read_text().splitlines()
                                  if line.startswith("tuning_f 0 "))[len("tuning_f "):]


def test_trim_reads_the_tank_at_the_shifted_vtune(tmp_path):
    # The harmonic term and the swing-dependent tuning table make every part of the tank follow the shift.
    lines = []
    for line in (ROOT / NOMINAL).read_text().splitlines():
        fields = line.split()
        if fields[0] == "harmonic_f":
            line = f"harmonic_f {fields[1]} {20e-15 + 1e-15 * int(fields[1])} 12e-15"
        elif fields[:2] == ["tuning_f", "1"]:
            line = "tuning_f 1 " + " ".join(str(1.1 * float(value)) for value in fields[2:])
        lines.append(line)
    parameters = tmp_path / "shifted.txt"
    parameters.write_text("\n".join(lines) + "\n")

    shift = {trim: 0.009 * (trim - 8) for trim in range(16)}
    trimmed, reference = [], []
    for trim in (0, 5, 15):
        for code in (0, 9):
            for vtune in (0.36, 0.48, 0.7):
                trimmed.append((code, vtune, 1.03, trim))
                reference.append((code, vtune - shift[trim], 1.03, 8))
    found = model_points(ROOT, tmp_path, parameters, trimmed + reference)
    assert found[:len(trimmed)] == found[len(trimmed):]
    assert found[0] != model_points(ROOT, tmp_path, parameters, [(0, 0.36, 1.03, 8)])[0]


def test_harmonic_holds_its_end_values_outside_the_level_grid(tmp_path):
    lines = ["harmonic_f " + line.split()[1] + " 2e-15 1e-15" if line.startswith("harmonic_f ") else line
             for line in (ROOT / "tests/cases/tank_q5.txt").read_text().splitlines()]
    parameters = tmp_path / "harmonic.txt"
    parameters.write_text("\n".join(lines) + "\n")
    points = [(0, vtune, 1.0, 8) for vtune in (0.1, 0.36, 0.48, 0.6, 0.9)]
    found = [capacitance for _, capacitance in model_points(ROOT, tmp_path, parameters, points)]
    assert found == pytest.approx([2.002e-12, 2.002e-12, 2.0015e-12, 2.001e-12, 2.001e-12], rel=1e-9)


@pytest.mark.parametrize("change", [
    {"drop": "trim_shift_v 15 "},
    {"drop": "tap_ratio "},
    {"drop": "level_grid_v "},
    {"drop": "harmonic_f 4 "},
    {"drop": "swing_v 12 "},
    {"replace": ("swing_v 3 ", "swing_v 3 0.95")},
    {"replace": ("harmonic_f 4 ", "harmonic_f 4 0 x")},
    {"replace": ("tap_ratio ", "tap_ratio 0.5 0.3")},
    {"replace": ("trim_shift_v 8 ", "trim_shift_v 8 0.004")},
    {"replace": ("trim_shift_v 3 ", "trim_shift_v 16 -0.045")},
    {"replace": ("tuning_f 0 ", OLD_TUNING)},
], ids=["no_shift_15", "no_tap_ratio", "no_level_grid", "no_harmonic_4", "no_swing_12", "swing_one_level",
        "harmonic_garbled", "taps_reversed", "shift_at_8", "trim_16", "tuning_with_section"])
def test_missing_or_garbled_record_stops_the_model(tmp_path, change):
    parameters = edited(tmp_path, NOMINAL, **change)
    with pytest.raises(subprocess.CalledProcessError):
        model_frequency(ROOT, tmp_path, parameters, [(7, 0.6, 1.0, 8)])


def test_nominal_file_is_read(tmp_path):
    frequency, = model_frequency(ROOT, tmp_path, ROOT / NOMINAL, [(7, 0.6, 1.0, 8)])
    assert frequency == pytest.approx(2.5127e9, rel=1e-4)


# FUNDAMENTALS

def test_harmonic_reads_amplitude_and_phase():
    frequency = 2.5e9
    time = np.arange(0, 4e-9 + 1e-15, 2e-12)
    signal = 0.8 * np.cos(2 * np.pi * frequency * time) + 0.1 * np.cos(6 * np.pi * frequency * time + 1.0)
    assert abs(model.harmonic(time, signal, frequency)) == pytest.approx(0.8, rel=1e-3)
    third = model.harmonic(time, signal, frequency, 3)
    assert abs(third) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(third) == pytest.approx(1.0, abs=1e-2)


def test_harmonic_needs_four_periods():
    time = np.arange(0, 1e-9, 2e-12)
    with pytest.raises(ModelError):
        model.harmonic(time, np.sin(2 * np.pi * 2.5e9 * time), 2.5e9)
