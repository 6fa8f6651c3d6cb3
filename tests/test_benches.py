import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from puttank import oscillator  # noqa: E402
from puttank.model import Calibration  # noqa: E402
from puttank.tuning import TuningError  # noqa: E402
from puttank.waveform import Measurement, WaveformError  # noqa: E402

VDD = 1.2


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def result(frequency, peak=0.9, drift=0.0):
    return Measurement(frequency_hz=frequency, period_spread=0.0, peak=peak, cycles=40, first_rise_s=15e-9,
                       drift_hz=drift)


# SETTLED START

def test_every_gate_starts_with_the_kick_of_its_tank_node():
    deck = oscillator.settled_deck({"osc": "code=3 vt=0.6"}, ["v(xosc.xdut.tp)"], 30e-9, "tank.txt")
    initial = next(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(xosc.xdut.tp)={mean_osc+0.05}" in initial
    assert "v(xosc.xdut.tn)={mean_osc-0.05}" in initial
    assert "v(xosc.xdut.xcore.xtuning.gp)={gate_osc_0+0.05}" in initial
    assert "v(xosc.xdut.xcore.xtuning.gn)={gate_osc_1-0.05}" in initial
    assert "Xosc 0 rig code=3 vt=0.6" in deck


def test_measured_run_starts_each_gate_mirrored_about_its_bias():
    deck = oscillator.settled_deck({"osc": "code=3 vt=0.6"}, ["v(xosc.xdut.tp)"], 30e-9, "tank.txt").splitlines()
    # operating point, first run, correction, measured run, in that order
    first, measured = [index for index, line in enumerate(deck) if line.startswith("tran ")]
    correction = deck.index("let start = 2 * $gate_osc_0 - shift_gate_osc_0")
    assert deck.index("op") < first < correction < measured
    assert deck[measured].split()[2] == "3e-08"


def test_rig_settings_carry_a_supply_step_and_a_trim_only_when_given():
    assert oscillator.rig_settings(7, 0.6) == "code=7 vt=0.6"
    assert oscillator.rig_settings(7, 0.6, 0.05) == "code=7 vt=0.6 dvdd=0.05"
    assert oscillator.rig_settings(7, 0.6, None, 15) == "code=7 vt=0.6 trim=15"


def test_counted_run_raises_clamp_for_the_measured_run_only():
    deck = oscillator.settled_deck({"osc": "code=3 vt=0.36 trim=5 level=1"}, ["v(xosc.xdut.tp)"], 30e-9, "tank.txt",
                                   settle=15e-9, clamp_rises=True).splitlines()
    assert "Xosc 0 rig code=3 vt=0.36 trim=5 level=1 clamped={clamped_osc}" in deck
    assert "clamped_osc=0" in next(line for line in deck if line.startswith(".param")).split()
    # first run and pull runs with clamp low and high, then the measured run with clamp high
    runs = [index for index, line in enumerate(deck) if line.startswith("tran ")]
    raised = [index for index, line in enumerate(deck) if line.startswith("alterparam clamped_osc")]
    assert len(runs) == 4 and len(raised) == 3
    assert runs[0] < raised[0] < runs[1] < raised[1] < runs[2] < raised[2] < runs[3]
    assert [deck[index].split()[-1] for index in raised] == ["1", "0", "1"]
    start = deck.index("let start = $start_gate_osc_0 + $high_gate_osc_0 - $low_gate_osc_0")
    assert runs[2] < start < runs[3]
    assert "meas tran end_gate_osc_0 avg v(xosc.xdut.xcore.xtuning.gp) from=1.5e-08 to=3e-08" in deck


# CALIBRATION

def calibration(k, code, trim, held):
    return Calibration(k, code, trim, 2.45e9, 2.56e9 if held else 2.49e9, held, 1800, (1150, 2360))


def test_calibration_counts_codes_trims_and_missed_draws():
    results = [calibration(0.97, 5, 9, True), calibration(1.0, 6, 9, True), calibration(1.1, 0, 15, False),
               calibration(1.02, 6, 7, True)]
    printed, notes = bench("calibration").figures([0.97, 1.0, 1.1, 1.02], results)
    assert printed["yield_pct"] == 75
    assert printed["missed"] == 1
    assert (printed["draws_t9"], printed["draws_t15"], printed["draws_t7"], printed["draws_t8"]) == (2, 1, 1, 0)
    assert (printed["draws_c6"], printed["draws_c0"]) == (2, 1)
    assert sum(printed[f"draws_t{trim}"] for trim in range(16)) == 4
    assert (printed["k_min"], printed["k_max"]) == (0.97, 1.1)
    assert notes == ["note: k 1.1000 calibrated to code 0 and trim 15, 2.4500 to 2.4900 GHz over the window"]


# TUNING

@pytest.mark.parametrize("frequency", [[2.40e9, 2.44e9, 2.48e9, 2.50e9, 2.52e9],
                                       [2.40e9, 2.42e9, 2.44e9, 2.48e9, 2.52e9]])
def test_tuning_kvco_takes_the_least_and_greatest_step_in_either_order(frequency):
    printed = bench("tuning").kvco_figures([0.4, 0.5, 0.6, 0.7, 0.8], frequency)
    assert printed["kvco_min_mhz_per_v"] == pytest.approx(200)
    assert printed["kvco_max_mhz_per_v"] == pytest.approx(400)
    assert printed["kvco_min_margin_pct"] == pytest.approx(100 * (200 / 70 - 1))
    assert printed["kvco_max_margin_pct"] == pytest.approx(100 * (1 - 400 / 150))


def test_tuning_slope_error_and_long_window_counts():
    printed = bench("tuning").slope_figures((2.48e9, 2.51e9), (2.481e9, 2.5106e9))
    assert printed["slope_error_pct"] == pytest.approx(-1.333333, rel=1e-5)
    assert printed["slope_mhz"] == pytest.approx(30)
    assert printed["model_slope_mhz"] == pytest.approx(29.6)
    # 30 MHz over 16, for 204.8 us
    assert printed["slope_counts"] == pytest.approx(384)


def test_tuning_count_state_against_the_settled_taps():
    printed = bench("tuning").count_figures((2.48e9, 2.51e9), (2.484e9, 2.511e9))
    assert printed["count_error_pct"] == pytest.approx(-10)
    # 27 MHz over 16, for 204.8 us
    assert printed["count_slope_counts"] == pytest.approx(345.6)
    printed = bench("tuning").count_figures((2.484e9, 2.511e9), (2.48e9, 2.51e9))
    assert printed["count_error_pct"] == pytest.approx(100 / 9)


def test_tuning_count_state_fails_when_the_settled_taps_do_not_rise():
    with pytest.raises(TuningError, match="does not rise"):
        bench("tuning").count_figures((2.51e9, 2.51e9), (2.48e9, 2.51e9))


def test_tuning_slope_fails_when_the_transistors_do_not_rise():
    with pytest.raises(TuningError, match="does not rise"):
        bench("tuning").slope_figures((2.51e9, 2.48e9), (2.48e9, 2.51e9))


# AMPLITUDE AND PUSHING

@pytest.mark.parametrize("high_peak, low_peak", [(1.0, 0.7), (0.7, 1.0)])
def test_amplitude_takes_the_lower_peak_in_either_order(high_peak, low_peak):
    printed = bench("amplitude").figures({"c0_v850": result(2.7e9, high_peak), "c15_v350": result(2.3e9, low_peak)})
    assert printed["vdiff_peak_v"] == 0.7
    assert printed["frequency_hz_c0_v850"] == 2.7e9
    assert printed["frequency_hz_c15_v350"] == 2.3e9


@pytest.mark.parametrize("raised", [2.495e9, 2.505e9])
def test_pushing_reads_the_magnitude_of_the_step(raised):
    printed = bench("pushing").figures({"nominal": result(2.5e9), "raised": result(raised)})
    # 5 MHz over 50 mV, whatever its sign
    assert printed["mhz_per_v"] == pytest.approx(100, rel=1e-6)


# WHOLE

def square(time, frequency, high):
    phase = (time * frequency) % 1.0
    return np.where(phase < 0.5, high, 0.0)


def whole_columns(time, label, frequency, ratio):
    swing = 0.2 * np.sin(2 * np.pi * frequency * time)
    return {
        f"v(x{label}.outp)": 0.95 + swing,
        f"v(x{label}.outn)": 0.95 - swing,
        f"v(x{label}.div)": square(time, frequency / ratio, VDD),
        f"i(v.x{label}.vsup)": np.full_like(time, -4e-3),
        f"i(v.x{label}.vsupd)": np.full_like(time, -0.5e-3),
        f"v(x{label}.iref)": np.full_like(time, 0.85),
    }


def whole_case(label, frequency, ratio=16):
    time = np.arange(0, 80e-9, 5e-12)
    return bench("whole").case_figures(time, whole_columns(time, label, frequency, ratio), label, VDD, VDD)


def test_whole_case_reads_frequency_through_the_divider():
    figures = whole_case("c15_v0", 2.35e9)
    assert figures["frequency_hz"] == pytest.approx(2.35e9, rel=1e-3)
    assert figures["divide_ratio"] == pytest.approx(16, abs=0.005)
    # 1.2 V x 4 mA + 1.2 V x 0.5 mA + 0.85 V x 100 uA
    assert figures["power_mw"] == pytest.approx(5.485, rel=1e-3)
    assert figures["out_swing_v"] == pytest.approx(0.4, rel=1e-2)
    assert figures["out_duty_pct"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("high, low, margin", [(2.70e9, 2.35e9, 150), (2.60e9, 2.30e9, 100)])
def test_whole_range_margin_is_the_nearer_end(high, low, margin):
    figures = bench("whole").summary({"c0_v1200": whole_case("c0_v1200", high), "c15_v0": whole_case("c15_v0", low)})
    assert figures["range_margin_mhz"] == pytest.approx(margin, abs=1.5)


@pytest.mark.parametrize("ratios", [(15, 16), (16, 15)])
def test_whole_reports_the_ratio_farther_from_sixteen_in_either_order(ratios):
    high, low = ratios
    figures = bench("whole").summary({"c0_v1200": whole_case("c0_v1200", 2.7e9, high),
                                      "c15_v0": whole_case("c15_v0", 2.35e9, low)})
    assert figures["divide_ratio"] == pytest.approx(15, abs=0.01)


def test_whole_fails_on_a_missing_column():
    time = np.arange(0, 80e-9, 5e-12)
    columns = whole_columns(time, "c15_v0", 2.35e9, 16)
    del columns["v(xc15_v0.div)"]
    with pytest.raises(WaveformError, match="v\\(xc15_v0.div\\)"):
        bench("whole").case_figures(time, columns, "c15_v0", VDD, VDD)


def test_whole_fails_on_too_few_divider_cycles():
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(WaveformError, match="cycles"):
        bench("whole").case_figures(time, whole_columns(time, "c15_v0", 2.35e9, 16), "c15_v0", VDD, VDD)


# IDLE

def run_post(script, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def idle_columns(time, toggles=False):
    return {
        "v(xidle.div)": square(time, 50e6, VDD) if toggles else np.zeros_like(time),
        "i(v.xidle.vsup)": np.full_like(time, -1e-6),
        "i(v.xidle.vsupd)": np.full_like(time, -0.5e-6),
    }


def test_idle_reads_leakage_and_a_still_divider(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    write_wrdata(tmp_path / "idle.txt", time, idle_columns(time))
    code, figures, message = run_post("idle_post.py", tmp_path)
    assert code == 0, message
    assert figures["idle_ua"] == pytest.approx(1.5)
    assert figures["idle_div_toggles"] == 0


def test_idle_counts_a_divider_that_runs_with_en_low(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    write_wrdata(tmp_path / "idle.txt", time, idle_columns(time, toggles=True))
    code, figures, _ = run_post("idle_post.py", tmp_path)
    assert code == 0
    assert figures["idle_div_toggles"] > 0


def test_idle_fails_on_a_short_record(tmp_path):
    time = np.arange(0, 20e-9, 10e-12)
    write_wrdata(tmp_path / "idle.txt", time, idle_columns(time))
    code, _, message = run_post("idle_post.py", tmp_path)
    assert code != 0
    assert "record ends" in message


def test_idle_fails_without_its_waveform(tmp_path):
    code, _, message = run_post("idle_post.py", tmp_path)
    assert code != 0
    assert "no such file" in message


def test_threshold_table_follows_the_rule_in_its_comment():
    rule = re.search(r"round\((\d+) \* ([\d.]+) \*\* \(7\.5 - j\)\)", (ROOT / "rtl/puttank_cal.sv").read_text())
    assert rule is not None
    target, ratio = float(rule.group(1)), float(rule.group(2))
    assert bench("logic").rtl_thresholds() == [round(target * ratio ** (7.5 - j)) for j in range(15)]


def test_cosimulation_deck_copies_the_threshold_table():
    copied = re.search(r"compose thresholds values ([\d ]+)", (ROOT / "benches/logic_cosim.sp").read_text())
    assert copied is not None
    assert [int(value) for value in copied.group(1).split()] == bench("logic").rtl_thresholds()
