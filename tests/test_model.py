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


def model_frequency(tree, tmp_path, parameters, points):
    """The model's frequency at points, built from the model files under tree."""
    listing = tmp_path / "points.txt"
    listing.write_text("".join(f"{code} {vtune} {k}\n" for code, vtune, k in points))
    sources = [tree / source for source in model.MODEL_FILES] + [ROOT / "benches/model_points.sv"]
    program = tmp_path / "points.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_points", "-o", str(program), *map(str, sources)], check=True)
    ran = subprocess.run(["vvp", "-n", str(program), f"+model={parameters}", f"+points={listing}"],
                         capture_output=True, text=True, check=True)
    return [float(line.split()[4]) for line in ran.stdout.splitlines() if line.startswith("point ")]


# FREQUENCY LAW

def test_q5_tank_runs_at_the_law_with_series_r(tmp_path):
    frequency, = model_frequency(ROOT, tmp_path, ROOT / "tests/cases/tank_q5.txt", [(0, 0.6, 1.0)])
    assert frequency == pytest.approx(Q5_TANK_HZ, abs=1e6)


def test_law_without_series_r_fails_the_q5_tank(tmp_path):
    tree = tmp_path / "copy"
    shutil.copytree(ROOT / "model", tree / "model")
    patch = ROOT / "tests/faults/law_without_r.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tree, check=True)
    frequency, = model_frequency(tree, tmp_path, ROOT / "tests/cases/tank_q5.txt", [(0, 0.6, 1.0)])
    assert frequency != pytest.approx(Q5_TANK_HZ, abs=1e6)


def test_k_scales_the_whole_tank(tmp_path):
    light, heavy = model_frequency(ROOT, tmp_path, ROOT / "tests/cases/tank_q5.txt", [(0, 0.6, 0.9), (0, 0.6, 1.1)])
    omega = [np.sqrt(1 / (2e-9 * 2e-12 * k) - (6.28 / 2e-9) ** 2) / (2 * np.pi) for k in (0.9, 1.1)]
    assert [light, heavy] == pytest.approx(omega, rel=1e-6)


def test_unknown_record_stops_the_model(tmp_path):
    parameters = tmp_path / "bad.txt"
    parameters.write_text((ROOT / "tests/cases/tank_q5.txt").read_text() + "coil_q 5\n")
    with pytest.raises(subprocess.CalledProcessError):
        model_frequency(ROOT, tmp_path, parameters, [(0, 0.6, 1.0)])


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
