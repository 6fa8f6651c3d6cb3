import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(script, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def tank(time, frequency, peak):
    swing = peak / 2 * np.sin(2 * np.pi * frequency * time)
    return 0.5 + swing, 0.5 - swing


# AMPLITUDE

@pytest.mark.parametrize("high_peak, low_peak", [(1.0, 0.7), (0.7, 1.0)])
def test_amplitude_takes_the_lower_peak_in_either_order(tmp_path, high_peak, low_peak):
    time = np.arange(0, 30e-9, 4e-12)
    columns = {}
    for instance, frequency, peak in (("xhigh", 2.7e9, high_peak), ("xlow", 2.3e9, low_peak)):
        columns[f"v({instance}.xdut.tp)"], columns[f"v({instance}.xdut.tn)"] = tank(time, frequency, peak)
    write_wrdata(tmp_path / "tank.txt", time, columns)
    code, figures, _ = run_post("amplitude_post.py", tmp_path)
    assert code == 0
    assert figures["vdiff_peak_v"] == pytest.approx(0.7, rel=2e-3)
    assert figures["frequency_hz_c0_v850"] == pytest.approx(2.7e9, rel=1e-3)
    assert figures["frequency_hz_c15_v350"] == pytest.approx(2.3e9, rel=1e-3)


def test_amplitude_fails_without_its_waveform(tmp_path):
    code, _, message = run_post("amplitude_post.py", tmp_path)
    assert code != 0
    assert "no such file" in message


# PUSHING

def test_pushing_reads_the_magnitude_of_the_step(tmp_path):
    time = np.arange(0, 30e-9, 4e-12)
    columns = {}
    for instance, frequency in (("xnominal", 2.500e9), ("xraised", 2.495e9)):
        columns[f"v({instance}.xdut.tp)"], columns[f"v({instance}.xdut.tn)"] = tank(time, frequency, 0.9)
    write_wrdata(tmp_path / "tank.txt", time, columns)
    code, figures, _ = run_post("pushing_post.py", tmp_path)
    assert code == 0
    # 5 MHz over 50 mV, whatever its sign
    assert figures["mhz_per_v"] == pytest.approx(100, rel=0.02)


# WHOLE

def square(time, frequency, high):
    phase = (time * frequency) % 1.0
    return np.where(phase < 0.5, high, 0.0)


def whole_columns(time, cases, idle_toggles=False):
    columns = {}
    for instance, (frequency, ratio) in cases.items():
        swing = 0.2 * np.sin(2 * np.pi * frequency * time)
        columns[f"v({instance}.outp)"] = 0.95 + swing
        columns[f"v({instance}.outn)"] = 0.95 - swing
        columns[f"v({instance}.div)"] = square(time, frequency / ratio, VDD)
    columns["v(xidle.div)"] = square(time, 50e6, VDD) if idle_toggles else np.zeros_like(time)
    for instance in cases:
        columns[f"i(v.{instance}.vsup)"] = np.full_like(time, -4e-3)
        columns[f"i(v.{instance}.vsupd)"] = np.full_like(time, -0.5e-3)
        columns[f"v({instance}.iref)"] = np.full_like(time, 0.85)
    columns["i(v.xidle.vsup)"] = np.full_like(time, -1e-6)
    columns["i(v.xidle.vsupd)"] = np.full_like(time, -0.5e-6)
    return columns


@pytest.mark.parametrize("high, low, margin", [(2.70e9, 2.35e9, 150), (2.60e9, 2.30e9, 100)])
def test_whole_range_margin_is_the_nearer_end(tmp_path, high, low, margin):
    time = np.arange(0, 180e-9, 20e-12)
    write_wrdata(tmp_path / "whole.txt", time, whole_columns(time, {"xhigh": (high, 16), "xlow": (low, 16)}))
    code, figures, message = run_post("whole_post.py", tmp_path)
    assert code == 0, message
    assert figures["range_margin_mhz"] == pytest.approx(margin, abs=1.5)
    assert figures["divide_ratio"] == pytest.approx(16, abs=0.005)
    # 1.2 V x 4 mA + 1.2 V x 0.5 mA + 0.85 V x 100 uA
    assert figures["power_mw"] == pytest.approx(5.485, rel=1e-3)
    assert figures["idle_ua"] == pytest.approx(1.5)
    assert figures["idle_div_toggles"] == 0
    assert figures["out_swing_v"] == pytest.approx(0.4, rel=1e-2)
    assert figures["out_duty_pct_min"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("cases", [{"xhigh": (2.7e9, 15), "xlow": (2.35e9, 16)},
                                   {"xhigh": (2.7e9, 16), "xlow": (2.35e9, 15)}])
def test_whole_reports_the_ratio_farther_from_sixteen_in_either_order(tmp_path, cases):
    time = np.arange(0, 180e-9, 20e-12)
    write_wrdata(tmp_path / "whole.txt", time, whole_columns(time, cases))
    code, figures, message = run_post("whole_post.py", tmp_path)
    assert code == 0, message
    assert figures["divide_ratio"] == pytest.approx(15, abs=0.01)


def test_whole_counts_a_divider_that_runs_with_en_low(tmp_path):
    time = np.arange(0, 180e-9, 20e-12)
    columns = whole_columns(time, {"xhigh": (2.7e9, 16), "xlow": (2.35e9, 16)}, idle_toggles=True)
    write_wrdata(tmp_path / "whole.txt", time, columns)
    code, figures, _ = run_post("whole_post.py", tmp_path)
    assert code == 0
    assert figures["idle_div_toggles"] > 0


def test_whole_fails_on_a_missing_column(tmp_path):
    time = np.arange(0, 180e-9, 20e-12)
    columns = whole_columns(time, {"xhigh": (2.7e9, 16), "xlow": (2.35e9, 16)})
    del columns["v(xlow.div)"]
    write_wrdata(tmp_path / "whole.txt", time, columns)
    code, _, message = run_post("whole_post.py", tmp_path)
    assert code != 0
    assert "v(xlow.div)" in message
