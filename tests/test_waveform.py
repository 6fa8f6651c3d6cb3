import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from puttank.waveform import WaveformError, differential, duty_cycle, main, measure, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.5e9
PERIOD = 1 / FREQUENCY


def jittered_time(cycles, points_per_cycle=100, seed=1):
    # ngspice steps are uneven, so the test grid is too
    step = PERIOD / points_per_cycle
    count = int(cycles * points_per_cycle)
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, count) * step
    time = np.arange(count) * step + jitter
    time[0] = 0.0
    return time


def sine(time, amplitude=0.4, offset=0.6, phase=0.3, frequency=FREQUENCY):
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def relative_error(value, expected):
    return abs(value - expected) / abs(expected)


# KNOWN SINE

def test_sine_frequency_and_amplitude():
    time = jittered_time(30)
    result = measure(time, sine(time))
    assert relative_error(result.frequency_hz, FREQUENCY) < 2e-3
    assert relative_error(result.peak, 0.4) < 2e-3
    assert result.cycles in (28, 29)
    assert result.period_spread < 1e-3


def test_sine_counts_whole_cycles_only():
    time = np.linspace(0, 25.5 * PERIOD, 25001)
    result = measure(time, sine(time, phase=0.0, offset=0.0))
    assert result.cycles == 24
    assert relative_error(result.first_rise_s, PERIOD) < 1e-3
    assert relative_error(result.frequency_hz, FREQUENCY) < 1e-4


def test_settle_skips_start_up():
    time = jittered_time(40)
    growing = np.minimum(time / (10 * PERIOD), 1.0)
    signal = 0.6 + 0.4 * growing * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    settled = measure(time, signal, settle=12 * PERIOD)
    assert settled.first_rise_s >= 12 * PERIOD
    assert relative_error(settled.peak, 0.4) < 2e-3
    assert relative_error(settled.frequency_hz, FREQUENCY) < 2e-3


# DIFFERENTIAL PAIR

def test_differential_peak_is_twice_one_side():
    time = jittered_time(30)
    columns = {"v(xdut.tp)": sine(time, phase=0.3), "v(xdut.tn)": sine(time, phase=0.3 + np.pi)}
    both = measure(time, differential(columns, "v(xdut.tp)", "v(xdut.tn)"))
    one = measure(time, columns["v(xdut.tp)"])
    assert relative_error(both.peak, 0.8) < 2e-3
    assert relative_error(one.peak, 0.4) < 2e-3


def test_swapped_pair_moves_first_rise_by_half_period():
    time = jittered_time(30)
    columns = {"v(xdut.tp)": sine(time, phase=0.3), "v(xdut.tn)": sine(time, phase=0.3 + np.pi)}
    straight = measure(time, differential(columns, "v(xdut.tp)", "v(xdut.tn)"))
    swapped = measure(time, differential(columns, "v(xdut.tn)", "v(xdut.tp)"))
    assert relative_error(swapped.frequency_hz, straight.frequency_hz) < 2e-3
    assert relative_error(swapped.peak, straight.peak) < 2e-3
    shift = abs(swapped.first_rise_s - straight.first_rise_s)
    assert abs(shift - PERIOD / 2) < 2e-3 * PERIOD


def test_differential_sign_in_both_orders():
    columns = {"a": np.array([1.0, 2.0]), "b": np.array([0.25, 0.5])}
    assert np.allclose(differential(columns, "a", "b"), [0.75, 1.5])
    assert np.allclose(differential(columns, "b", "a"), [-0.75, -1.5])


def test_names_ignore_case():
    columns = {"v(xdut.tp)": np.array([1.0]), "v(xdut.tn)": np.array([0.5])}
    assert np.allclose(differential(columns, "V(XDUT.TP)", "v(Xdut.Tn)"), [0.5])


def test_unknown_name_fails():
    columns = {"v(xdut.tp)": np.array([1.0]), "v(xdut.tn)": np.array([0.5])}
    with pytest.raises(WaveformError, match="v\\(xdut.outp\\)"):
        differential(columns, "v(xdut.outp)", "v(xdut.tn)")


# UNEQUAL CYCLES

@pytest.mark.parametrize("amplitudes", [(0.3, 0.5), (0.5, 0.3)])
def test_peak_takes_largest_cycles_in_either_order(amplitudes):
    time = jittered_time(40)
    first, second = amplitudes
    amplitude = np.where(time < 20 * PERIOD, first, second)
    result = measure(time, sine(time, amplitude=amplitude))
    assert relative_error(result.peak, 0.5) < 2e-3


def stepped(first, second):
    """24 cycles at one frequency, then 24.5 at another; returns the measurement and the true rises."""
    switch = 24 / first
    stop = switch + 24.5 / second
    time = np.linspace(0, stop, 200001)
    cycles = np.where(time < switch, first * time, first * switch + second * (time - switch))
    result = measure(time, np.sin(2 * np.pi * (cycles - 0.1)))
    counts = np.arange(49) + 0.1
    return result, np.where(counts <= 24, counts / first, switch + (counts - 24) / second)


@pytest.mark.parametrize("frequencies", [(2.4e9, 2.6e9), (2.6e9, 2.4e9)])
def test_period_spread_same_in_either_order(frequencies):
    result, rises = stepped(*frequencies)
    periods = np.diff(rises)
    assert result.cycles == 48
    assert relative_error(result.period_spread, np.std(periods) / np.mean(periods)) < 1e-3
    assert relative_error(result.frequency_hz, 1 / np.mean(periods)) < 1e-4


@pytest.mark.parametrize("frequencies", [(2.4e9, 2.6e9), (2.6e9, 2.4e9)])
def test_drift_sign_follows_the_step(frequencies):
    first, second = frequencies
    result, rises = stepped(first, second)
    expected = 24 / (rises[48] - rises[24]) - 24 / (rises[24] - rises[0])
    assert abs(expected) > 0.9 * abs(second - first)
    assert result.drift_hz == pytest.approx(expected, rel=1e-3)


def test_drift_of_steady_sine_is_small():
    time = jittered_time(30)
    assert abs(measure(time, sine(time)).drift_hz) < 1e-4 * FREQUENCY


def test_one_cycle_is_too_few_for_drift():
    time = jittered_time(30)
    with pytest.raises(WaveformError, match="at least 2"):
        measure(time, sine(time), min_cycles=1)


# RECORDS THAT MUST FAIL

def test_truncated_record_fails():
    time = jittered_time(12)
    with pytest.raises(WaveformError, match="whole cycles"):
        measure(time, sine(time))


def test_real_record_cut_short_fails():
    time, columns = read_wrdata(CASES / "wrdata_sine.txt")
    kept = time < 8e-9
    signal = differential(columns, "v(xdut.tp)", "v(xdut.tn)")
    with pytest.raises(WaveformError, match="whole cycles"):
        measure(time[kept], signal[kept])


def test_settle_past_end_fails():
    time = jittered_time(30)
    with pytest.raises(WaveformError, match="settling"):
        measure(time, sine(time), settle=1e-6)


@pytest.mark.parametrize("threshold", [None, 2.0])
def test_signal_that_never_crosses_fails(threshold):
    time = jittered_time(30)
    signal = np.full_like(time, 0.6) if threshold is None else sine(time)
    with pytest.raises(WaveformError, match="never rises"):
        measure(time, signal, threshold=threshold)


# FILES

def test_missing_file_fails():
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(CASES / "absent.txt")


def test_waveform_error_is_value_error():
    assert issubclass(WaveformError, ValueError)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_header.txt", "no header"),
    ("short_header.txt", "no signal column"),
    ("wrong_scale.txt", "v-sweep"),
    ("missing_field.txt", "line 5: 2 fields"),
    ("garbled_number.txt", "line 5: not a number"),
    ("truncated_row.txt", "cut short"),
    ("time_backwards.txt", "line 6: time does not increase"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_repeated_scale_is_dropped(tmp_path):
    path = tmp_path / "all.txt"
    path.write_text(" time  v(a)  time\n 0  1  0\n 1e-12  2  1e-12\n")
    time, columns = read_wrdata(path)
    assert list(columns) == ["v(a)"]
    assert np.allclose(time, [0, 1e-12])


def test_ngspice_output_parses():
    deck = CASES / "wrdata_sine.sp"
    record = CASES / "wrdata_sine.txt"
    assert "ngspice -b wrdata_sine.sp" in deck.read_text().splitlines()[1]
    assert record.stat().st_size < 50_000

    time, columns = read_wrdata(record)
    assert list(columns) == ["v(xdut.tp)", "v(xdut.tn)"]
    assert time[0] == 0.0 and abs(time[-1] - 22.2e-9) < 1e-15

    result = measure(time, differential(columns, "v(xdut.tp)", "v(xdut.tn)"))
    corner = 1 / (2 * np.pi * 50 * 100e-15)
    expected = 0.6 / np.sqrt(1 + (1e9 / corner) ** 2)
    assert relative_error(result.frequency_hz, 1e9) < 2e-3
    assert relative_error(result.peak, expected) < 5e-3
    assert result.cycles >= 20


# COMMAND LINE

def test_command_line_prints_figures(capsys):
    code = main([str(CASES / "wrdata_sine.txt"), "--positive", "v(xdut.tp)", "--negative", "v(xdut.tn)",
                 "--prefix", "sine"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert set(printed) == {"sine_frequency_hz", "sine_vdiff_peak_v", "sine_period_spread"}
    assert relative_error(float(printed["sine_frequency_hz"]), 1e9) < 2e-3
    assert relative_error(float(printed["sine_vdiff_peak_v"]), 0.6) < 5e-3


def test_command_line_single_ended(capsys):
    code = main([str(CASES / "wrdata_sine.txt"), "--positive", "v(xdut.tp)"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert relative_error(float(printed["peak_v"]), 0.3) < 5e-3


@pytest.mark.parametrize("name", ["garbled_number.txt", "absent.txt"])
def test_command_line_fails_on_bad_file(name):
    done = subprocess.run([sys.executable, "-m", "puttank.waveform", str(CASES / name),
                           "--positive", "v(xdut.tp)", "--negative", "v(xdut.tn)"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert name in done.stderr


def test_command_line_fails_on_too_few_cycles(capsys):
    code = main([str(CASES / "wrdata_sine.txt"), "--positive", "v(xdut.tp)", "--min-cycles", "50"])
    assert code == 2
    assert "whole cycles" in capsys.readouterr().err


# DUTY CYCLE

def square(time, high_share, frequency=FREQUENCY):
    phase = (time * frequency) % 1.0
    return np.where(phase < high_share, 1.0, 0.0) + 0.01 * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("share", [0.3, 0.5, 0.62])
def test_duty_cycle_of_known_square(share):
    time = jittered_time(30, points_per_cycle=400)
    assert duty_cycle(time, square(time, share), min_cycles=20) == pytest.approx(share, abs=0.005)


def test_duty_cycle_of_swapped_pair_is_complement():
    time = jittered_time(30, points_per_cycle=400)
    positive, negative = square(time, 0.3), 1.0 - square(time, 0.3)
    assert duty_cycle(time, positive - negative, threshold=0.0) == pytest.approx(0.3, abs=0.005)
    assert duty_cycle(time, negative - positive, threshold=0.0) == pytest.approx(0.7, abs=0.005)


def test_duty_cycle_of_short_record_fails():
    time = jittered_time(5, points_per_cycle=400)
    with pytest.raises(WaveformError, match="whole cycles"):
        duty_cycle(time, square(time, 0.5), min_cycles=20)
