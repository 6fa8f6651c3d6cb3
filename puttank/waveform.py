import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    frequency_hz: float
    period_spread: float  # relative standard deviation of the periods
    peak: float  # half of max minus min over the measured cycles
    cycles: int
    first_rise_s: float
    drift_hz: float  # frequency of the second half of the cycles less that of the first half


# READING

def read_wrdata(path, scale="time"):
    """Read a file written with wr_singlescale and wr_vecnames set.

    Returns the scale column and a dict of the other columns by name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line has no newline, so the file may be cut short")

    # header
    names = lines[0][1]
    if _is_number(names[0]):
        raise WaveformError(f"{path}: no header of vector names (set wr_vecnames before wrdata)")
    if names[0].lower() != scale:
        raise WaveformError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    if len(names) < 2:
        raise WaveformError(f"{path}: header names no signal column")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header only, no data rows")

    # rows
    rows = np.empty((len(lines) - 1, len(names)))
    for index, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows[index] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
        if not np.all(np.isfinite(rows[index])):
            raise WaveformError(f"{path}, line {number}: value is not finite")

    time = rows[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}, line {lines[bad + 1][0]}: {scale} does not increase")

    # columns
    # wrdata with 'all' repeats the scale under wr_singlescale, so an identical copy is dropped.
    columns = {}
    for position, name in enumerate(names[1:], start=1):
        if name.lower() == scale and np.array_equal(rows[:, position], time):
            continue
        if name in columns:
            raise WaveformError(f"{path}: column '{name}' appears twice")
        columns[name] = rows[:, position].copy()
    if not columns:
        raise WaveformError(f"{path}: header names no signal column")
    return time, columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(columns, name):
    """Look a vector up by name, ignoring case, since ngspice writes names in lower case."""
    found = [key for key in columns if key.lower() == name.lower()]
    if not found:
        raise WaveformError(f"no vector '{name}' (have: {', '.join(columns)})")
    if len(found) > 1:
        raise WaveformError(f"vector name '{name}' is ambiguous ({', '.join(found)})")
    return columns[found[0]]


def differential(columns, positive, negative):
    return column(columns, positive) - column(columns, negative)


# MEASURING

def crossings(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if rising:
        index = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    else:
        index = np.flatnonzero((signal[:-1] > threshold) & (signal[1:] <= threshold))
    before, after = signal[index], signal[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(time, signal, settle=0.0, min_cycles=20, threshold=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise WaveformError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("time or signal is not finite")
    # two cycles at least, so each half of the record has one for the drift
    if min_cycles < 2:
        raise WaveformError(f"min_cycles must be at least 2, not {min_cycles}")

    kept = time >= settle
    if np.count_nonzero(kept) < 2:
        raise WaveformError(f"record ends at {time[-1]:.6g} s, before the settling time of {settle:.6g} s")
    time, signal = time[kept], signal[kept]
    if threshold is None:
        threshold = (signal.min() + signal.max()) / 2

    rises = crossings(time, signal, threshold)
    if len(rises) == 0:
        raise WaveformError(f"signal never rises through {threshold:.6g} after {settle:.6g} s")
    cycles = len(rises) - 1
    if cycles < min_cycles:
        raise WaveformError(f"only {cycles} whole cycles after {settle:.6g} s, at least {min_cycles} needed")

    periods = np.diff(rises)
    span = (time >= rises[0]) & (time <= rises[-1])
    half = cycles // 2
    early = half / (rises[half] - rises[0])
    late = (cycles - half) / (rises[-1] - rises[half])
    return Measurement(
        frequency_hz=cycles / (rises[-1] - rises[0]),
        period_spread=float(np.std(periods) / np.mean(periods)),
        peak=float(signal[span].max() - signal[span].min()) / 2,
        cycles=cycles,
        first_rise_s=float(rises[0]),
        drift_hz=float(late - early),
    )


def complex_amplitude(time, signal, frequency):
    """Fourier coefficient at frequency over the samples given, which should span whole periods."""
    product = np.asarray(signal) * np.exp(-2j * np.pi * frequency * np.asarray(time))
    return np.sum((product[1:] + product[:-1]) * np.diff(time)) / (time[-1] - time[0])


def fundamental_peak(time, signal, settle=0.0, min_cycles=20):
    """Amplitude of the fundamental over the whole cycles after settle, at the measured frequency."""
    result = measure(time, signal, settle=settle, min_cycles=min_cycles)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    kept = time >= settle
    rises = crossings(time[kept], signal[kept], (signal[kept].min() + signal[kept].max()) / 2)
    span = (time >= rises[0]) & (time <= rises[-1])
    return float(abs(complex_amplitude(time[span], signal[span], result.frequency_hz)))


def duty_cycle(time, signal, settle=0.0, min_cycles=20, threshold=None):
    """Share of each whole cycle that the signal spends above the threshold, averaged."""
    result = measure(time, signal, settle=settle, min_cycles=min_cycles, threshold=threshold)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    kept = time >= settle
    if threshold is None:
        threshold = (signal[kept].min() + signal[kept].max()) / 2
    rises = crossings(time[kept], signal[kept], threshold)
    falls = crossings(time[kept], signal[kept], threshold, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != result.cycles:
        raise WaveformError(f"{len(falls)} falling crossings in {result.cycles} whole cycles")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m puttank.waveform",
        description="Print frequency, peak amplitude and period spread of a wrdata waveform "
                    "as 'name = number' lines.")
    parser.add_argument("file", type=Path, help="file written by wrdata with wr_singlescale and wr_vecnames")
    parser.add_argument("--positive", required=True, help="vector name, for example v(xdut.tp)")
    parser.add_argument("--negative", help="vector subtracted from --positive; leave out for a single-ended signal")
    parser.add_argument("--settle", type=float, default=0.0, help="seconds skipped at the start")
    parser.add_argument("--min-cycles", type=int, default=20)
    parser.add_argument("--prefix", default="",
                        help="joined to each name by '_', since signoff reads a figure name without dots")
    options = parser.parse_args(arguments)

    try:
        time, columns = read_wrdata(options.file)
        if options.negative:
            signal, peak_name = differential(columns, options.positive, options.negative), "vdiff_peak_v"
        else:
            signal, peak_name = column(columns, options.positive), "peak_v"
        result = measure(time, signal, settle=options.settle, min_cycles=options.min_cycles)
    except WaveformError as error:
        print(f"waveform: {error}", file=sys.stderr)
        return 2

    head = f"{options.prefix}_" if options.prefix else ""
    for name, value in (("frequency_hz", result.frequency_hz), (peak_name, result.peak),
                        ("period_spread", result.period_spread)):
        print(f"{head}{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
