"""Parameters of the real-number model from block runs of one corner, and the model's own runs in Icarus."""
import contextlib
import fcntl
import hashlib
import io
import os
import pickle
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from puttank import ngspice
from puttank.ngspice import ROOT, SimulationError
from puttank.waveform import WaveformError, complex_amplitude, read_wrdata

# GRIDS
SWINGS_V = (0.7, 0.95, 1.2, 1.45)  # differential peak at the tank
VTUNE_STEP_V = 0.05  # largest step of the tuning table
ROW_VTUNES_V = (0.3, 0.9)  # the tuning rows' span, at any trim
DRIVE_HZ = 2.5e9
BIT_CODES = (0, 1, 2, 4, 8)
HARMONIC_CODES = (0, 15)  # both ends: the term runs nearly straight between them
HARMONICS = (3, 5)  # of the tank voltage, found by a balance at each
COMMON_HARMONICS = (2, 4)  # of the tank's common mode
HARMONIC_STEPS = 4
TRIMS = 16
MIDDLE_TRIM = 8  # the block runs' trim: the band search runs there
MAX_POINTS = 64  # of one grid, in the model's reader

# DRIVEN TRANSIENTS
RELTOL = 1e-3  # as the oscillator runs
WORKERS = 4  # the harmonic steps run one after another, so the first bench of a corner waits on them
# The tank's common mode is free in the pair's runs, and the rest of the tank holds it as in the oscillator.
REST_OF_TANK_F = 1.3e-12
TANK_MEAN_V = 0.5  # the tuning and buffer inputs are AC-coupled, so their drive's mean is immaterial


class Timing(NamedTuple):
    step: float
    settle: float  # lead-in of the measured run
    window: float  # four periods at least, at 2.0 GHz
    first_step: float = 0.0  # of the run that finds the varactor gates' shift; 0 for step


# The varactor gates start settled (driven_deck), so the tuning network needs only a short lead-in. Its
# first run only finds their shift: a step of 10 ps there moved no capacitance by more than 0.15 fF.
TUNING_TIMING = Timing(4e-12, 0.8e-9, 2e-9, 8e-12)
# The pair's PMOS gates settle through their 1.25 kOhm with a time constant near 1.4 ns. They run free
# from the operating point: the mirrored start of the varactor gates overshoots on so fast a node.
PAIR_TIMING = Timing(4e-12, 4.4e-9, 2e-9)

MODEL_FILES = ("model/puttank_tank.sv", "model/puttank_divider.sv", "model/puttank_model.sv")


class ModelError(RuntimeError):
    pass


# BLOCK DECKS

def supplies():
    return ["Vsup vdd 0 {vdd}", "Vsupd vddd 0 {vddd}", "Vlow low 0 0", "Vhigh high 0 {vddd}"]


def trim_pins(trim):
    """Nodes on t0 to t3 for a trim code."""
    return " ".join("high" if trim >> bit & 1 else "low" for bit in range(4))


def bias(label, trim=MIDDLE_TRIM):
    """A bias block of its own, enabled and unclamped, with the reference from outside."""
    return [f"Vref{label} vref{label} 0 {{vdd}}", f"Iref{label} vref{label} iref{label} 100u",
            f"Xbias{label} iref{label} high low {trim_pins(trim)} vtg{label} vbp{label} vvar{label} ibuf{label} "
            "vdd 0 bias"]


class Case(NamedTuple):
    part: str  # pair, tuning or buffer
    swing: float  # differential peak of the fundamental at the tank
    frequency: float
    vtune: float = 0.6
    harmonics: tuple = ()  # (n, differential peak, phase in degrees against the fundamental's cosine)
    common: tuple = ()  # (n, peak, phase) of the common mode on both sides


def drive(label, case, floating=False):
    """Sources of one case that set the tank nodes t{label}p and t{label}n.

    Each side takes half of the differential drive and the whole of the common mode. The pair's drive
    floats, so that the pair sets the tank's common mode, as in the oscillator.
    """
    # Each term runs as cos(n w (t - T/4) + phase), so the drive starts at its mean. Started at its peak, the
    # drive charged the coupling capacitors far from their mean, and the varactor gates ended up to 40 mV
    # above their bias after the mirrored start.
    def source(n, amplitude, phase):
        return f"sin(0 {amplitude:g} {n * case.frequency:g} 0 0 {90 + phase - 90 * n:g})"

    terms = [(1, case.swing, 0.0), *case.harmonics]
    if floating:
        nodes = [f"t{label}p", *[f"h{label}x{index}" for index in range(len(terms) - 1)], f"t{label}n"]
        lines = [f"Vd{label}x{index} {nodes[index]} {nodes[index + 1]} {source(*term)}" for index, term in enumerate(terms)]
        return lines + [f"Cm{label}p t{label}p 0 {REST_OF_TANK_F:g}", f"Cm{label}n t{label}n 0 {REST_OF_TANK_F:g}"]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        chain = [(n, sign * amplitude / 2, phase) for n, amplitude, phase in terms] + list(case.common)
        nodes = ["0", *[f"h{label}{side}{index}" for index in range(len(chain) - 1)], f"t{label}{side}"]
        for index, term in enumerate(chain):
            text = source(*term)
            if index == 0:
                text = text.replace("sin(0 ", f"sin({TANK_MEAN_V} ", 1)
            lines.append(f"Vd{label}{side}{index} {nodes[index + 1]} {nodes[index]} {text}")
    return lines


def probes(label):
    """Zero-volt sources between the drive and the block's tank pins b{label}p and b{label}n."""
    return [f"Vi{label}p t{label}p b{label}p 0", f"Vi{label}n t{label}n b{label}n 0"]


def case_lines(label, case):
    if case.part == "tuning":
        return [*drive(label, case), *probes(label), f"Vvt{label} vt{label} 0 {case.vtune:g}",
                f"Xt{label} b{label}p b{label}n vt{label} vvar_tuning 0 vddd low tuning"]
    if case.part == "pair":
        return [*bias(label), *drive(label, case, floating=True), *probes(label),
                f"Xp{label} b{label}p b{label}n vtg{label} vbp{label} vdd 0 pair"]
    return [*bias(label), *drive(label, case), *probes(label),
            f"Xb{label} b{label}p b{label}n o{label}p o{label}n ibuf{label} high vdd vddd 0 buffer",
            f"Xd{label} o{label}p high vddd 0 buffer_dummy", f"Xw{label} o{label}p 0 cparasitic c=10f",
            f"Co{label}p o{label}p 0 50f", f"Co{label}n o{label}n 0 50f"]


def tuning_cases(index, vtunes):
    """label -> Case of the tuning network at the swing of that index and every vtune of the grid."""
    return {f"t{index}v{point}": Case("tuning", SWINGS_V[index], DRIVE_HZ, vtune) for point, vtune in enumerate(vtunes)}


def grid_decks(vtunes):
    """name -> (cases, timing) of the sinusoidal drives: a pair and buffer deck and a tuning deck a swing."""
    decks = {}
    for index, swing in enumerate(SWINGS_V):
        decks[f"tuning_s{index}"] = (tuning_cases(index, vtunes), TUNING_TIMING)
        decks[f"pair_s{index}"] = ({f"p{index}": Case("pair", swing, DRIVE_HZ),
                                    f"u{index}": Case("buffer", swing, DRIVE_HZ)}, PAIR_TIMING)
    return decks


# varactor gates, whose bias resistor is far slower than the run
SLOW_GATES = {"tuning": ("xt{}.gp", "xt{}.gn")}


def driven_deck(table, output, timing):
    """Transient of every case, with the varactor gates started settled, as the oscillator benches start theirs.

    An operating point gives each varactor gate its bias, a first run shows how far the swing moves its mean,
    and the measured run starts it that far on the other side.
    """
    gates = [node.format(label) for label, case in table.items() for node in SLOW_GATES.get(case.part, ())]
    lines = supplies()
    if gates:
        lines += [*bias("_tuning"), ".param " + " ".join(f"g{index}=0.8" for index in range(len(gates))),
                  ".ic " + " ".join(f"v({node})={{g{index}}}" for index, node in enumerate(gates))]
    for label, case in table.items():
        lines += case_lines(label, case)

    stop = timing.settle + timing.window
    option = f"option reltol={RELTOL:g}"  # after each reset, which restores the deck's options
    lines.append(".control")
    if gates:
        first_step = timing.first_step or timing.step
        operating, first = [], []
        for index, node in enumerate(gates):
            operating += [f"let bias = v({node})", f"set g{index} = $&bias", f"alterparam g{index} = $&bias"]
            first += [f"meas tran mean{index} avg v({node}) from={timing.settle:g} to={stop:g}",
                      f"let start = 2 * $g{index} - mean{index}", f"alterparam g{index} = $&start"]
        lines += ["op", *operating, "reset", option, f"save {' '.join(gates)}",
                  f"tran {first_step:g} {stop:g} 0 {first_step:g}", *first, "reset"]
    saved = [f"i(vi{label}{side})" for label in table for side in "pn"]
    saved += [f"v(t{label}{side})" for label in table for side in "pn"]
    lines += [option, f"save {' '.join(saved)}", f"tran {timing.step:g} {stop:g} {timing.settle:g} {timing.step:g}",
              f"linearize {' '.join(saved)}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {' '.join(saved)}", ".endc"]
    return "\n".join(lines) + "\n"


def wire_loads():
    """The estimated loads on the tank rails, in the core and on the runs to the buffer in the macro."""
    loads = {"p": [], "n": []}
    for level in ("core", "puttank"):
        for line in (ROOT / "spice" / f"{level}.spice").read_text().splitlines():
            fields = line.split()
            if len(fields) >= 5 and fields[0].lower().startswith("x") and fields[3].lower() == "cparasitic":
                if fields[1] in ("tp", "tn") and fields[2] == "vss":
                    loads[fields[1][1]].append(fields[4])
    if not loads["p"] or len(loads["p"]) != len(loads["n"]):
        raise ModelError("spice/core.spice and spice/puttank.spice give no matching wire loads on tp and tn")
    return loads


def ac_deck():
    """Small-signal runs at the drive frequency: the bank at the codes of each bit, the coil and the wires."""
    lines = supplies()
    labels = []

    def source(label):
        labels.append(label)
        return [f"Va{label}p t{label}p 0 dc {TANK_MEAN_V} ac 0.5", f"Va{label}n t{label}n 0 dc {TANK_MEAN_V} ac 0.5 180",
                *probes(label)]

    for code in BIT_CODES:
        bits = ["high" if code >> bit & 1 else "low" for bit in range(4)]
        lines += [*source(f"k{code}"), f"Xk{code} bk{code}p bk{code}n {' '.join(bits)} vddd 0 bank"]
    lines += [*source("coil"), "Xcoil bcoilp bcoiln tap coil", "Rtap tap 0 1g"]
    loads = wire_loads()
    lines += source("wire")
    for index, (p, n) in enumerate(zip(loads["p"], loads["n"])):
        lines += [f"Xwp{index} bwirep 0 cparasitic {p}", f"Xwn{index} bwiren 0 cparasitic {n}"]

    lines += [".control", f"ac lin 1 {DRIVE_HZ:g} {DRIVE_HZ:g}"]
    for label in labels:
        lines += [f"let y = (i(vi{label}p) - i(vi{label}n)) / (v(t{label}p) - v(t{label}n))",
                  f"let g = real(y)", f"let b = imag(y)",
                  f'echo "g_{label} = $&g"', f'echo "b_{label} = $&b"']
    lines += [".endc"]
    return "\n".join(lines) + "\n"


# TRIM AND CLAMP LEVELS

class Levels(NamedTuple):
    vdd: float
    taps: tuple  # the clamp's vtune over vdd with level high and with level low
    shifts: tuple  # vvar at each trim code less vvar at the middle trim

    def tap_vtunes(self):
        return tuple(ratio * self.vdd for ratio in self.taps)


def levels_deck():
    """Operating point of a bias block at every trim code and of the clamp at both levels, vtune unloaded."""
    lines = supplies()
    for trim in range(TRIMS):
        lines += bias(f"_t{trim}", trim)
    lines += ["Xclamp_l0 high low tap_l0 vdd vddd 0 clamp", "Xclamp_l1 high high tap_l1 vdd vddd 0 clamp",
              ".control", "op", "let value = v(vdd)", 'echo "vdd_v = $&value"']
    for trim in range(TRIMS):
        lines += [f"let value = v(vvar_t{trim})", f'echo "vvar_v_t{trim} = $&value"']
    for level in (0, 1):
        lines += [f"let value = v(tap_l{level})", f'echo "tap_v_l{level} = $&value"']
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def read_levels(figures):
    """Levels from the figures of levels_deck."""
    try:
        vdd, *values = ngspice.need(figures, "vdd_v", "tap_v_l1", "tap_v_l0", *[f"vvar_v_t{trim}" for trim in range(TRIMS)])
    except SimulationError as error:
        raise ModelError(f"levels: {error}") from None
    taps, vvar = tuple(value / vdd for value in values[:2]), values[2:]
    if not 0 < taps[0] < taps[1] < 1:
        raise ModelError(f"levels: clamp taps {taps[0]:.4f} and {taps[1]:.4f} of vdd are not two rising levels")
    return Levels(vdd, taps, tuple(value - vvar[MIDDLE_TRIM] for value in vvar))


def run_levels(directory):
    return read_levels(run("levels", levels_deck(), directory))


def level_grid(levels):
    """vtune points of the swing law and the harmonic term: both taps moved by the shift of every trim.

    The model then reads both terms at every trim's effective taps without interpolating. On four points (the
    taps and the two furthest out) the linear reading of the swing law moved the slope between the taps by
    0.25 to 0.6% at trims 1, 4 and 12.
    """
    points = sorted(tap - shift for tap in levels.tap_vtunes() for shift in levels.shifts)
    return tuple(float(point) for index, point in enumerate(points) if index == 0 or point - points[index - 1] > 1e-9)


def tuning_grid(levels):
    """vtune points of the tuning table.

    Both clamp taps are points, with equal steps of at most VTUNE_STEP_V between them, and the same step
    carries on to cover every effective vtune (vtune less the trim's shift) that the rows reach.
    """
    low_tap, high_tap = levels.tap_vtunes()
    step = (high_tap - low_tap) / np.ceil((high_tap - low_tap) / VTUNE_STEP_V - 1e-9)
    lowest = min(ROW_VTUNES_V[0], low_tap) - max(levels.shifts)
    highest = max(ROW_VTUNES_V[1], high_tap) - min(levels.shifts)
    below = int(np.ceil((low_tap - lowest) / step - 1e-9))
    above = int(np.ceil((highest - low_tap) / step - 1e-9))
    if 2 * (below + above) + 1 > MAX_POINTS:
        raise ModelError(f"the tuning table needs {2 * (below + above) + 1} vtune points, more than {MAX_POINTS}")
    return tuple(float(low_tap + index * step) for index in range(-below, above + 1))


def refined(grid, table):
    """The grid with its midpoints added, and the table (axis 1 on the grid) there by a cubic through the nearest
    four points.

    The model interpolates the table linearly, which on the run grid read the tap-to-tap difference of the
    tuning network 0.15% high against the cubic.
    """
    grid = np.asarray(grid)
    middles = (grid[:-1] + grid[1:]) / 2
    points = np.empty(2 * len(grid) - 1)
    points[0::2], points[1::2] = grid, middles
    values = np.empty((table.shape[0], len(points), *table.shape[2:]), table.dtype)
    values[:, 0::2] = table
    for index, middle in enumerate(middles):
        first = min(max(index - 1, 0), len(grid) - 4)
        nearest = grid[first:first + 4]
        weights = [np.prod([(middle - other) / (point - other) for other in nearest if other != point]) for point in nearest]
        values[:, 2 * index + 1] = np.tensordot(weights, table[:, first:first + 4], axes=([0], [1]))
    return tuple(float(point) for point in points), values


# FUNDAMENTALS

def harmonic(time, values, frequency, n=1):
    """Complex amplitude at n times frequency, over the whole periods that end at the last sample.

    The window starts at an interpolated sample, since a period is rarely a whole number of steps.
    """
    period = 1 / frequency
    periods = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods < 4:
        raise ModelError(f"only {periods} periods of the drive in the record")
    start = time[-1] - periods * period
    inside = time > start
    return complex_amplitude(np.concatenate(([start], time[inside])),
                             np.concatenate(([np.interp(start, time, values)], values[inside])), n * frequency)


class Response(NamedTuple):
    conductance: float  # per side at the fundamental
    capacitance: float
    currents: tuple  # per-side current at each of HARMONICS, in phase against the fundamental's cosine
    common_voltages: tuple = ()  # the common mode at each of COMMON_HARMONICS


def response(time, columns, label, case):
    """Per-side response in differential mode: the current 2 I_d against V_d."""
    try:
        current = columns[f"i(vi{label}p)"] - columns[f"i(vi{label}n)"]
        voltage = columns[f"v(t{label}p)"] - columns[f"v(t{label}n)"]
    except KeyError as missing:
        raise ModelError(f"the driven run wrote no {missing}") from None
    common_voltage = (columns[f"v(t{label}p)"] + columns[f"v(t{label}n)"]) / 2
    fundamental = harmonic(time, voltage, case.frequency)
    turn = np.exp(-1j * np.angle(fundamental))

    def turned(values, n):
        return complex(harmonic(time, values, case.frequency, n) * turn ** n)

    admittance = harmonic(time, current, case.frequency) / fundamental
    return Response(admittance.real, admittance.imag / (2 * np.pi * case.frequency),
                    tuple(turned(current, n) for n in HARMONICS),
                    tuple(turned(common_voltage, n) for n in COMMON_HARMONICS))


# PARAMETERS OF ONE CORNER

def interpolate(grid, values, x):
    return np.interp(x, grid, values)


class Parameters:
    """The model's parameters of one corner, from the driven and small-signal block runs.

    vtune here is the effective one of the middle trim, at which the tables are taken.
    """

    def __init__(self, driven, small, levels, vtunes):
        omega = 2 * np.pi * DRIVE_HZ
        impedance = 1 / complex(small["g_coil"], small["b_coil"])
        self.coil_l, self.coil_r = impedance.imag / omega, impedance.real
        self.fixed_c = small["b_wire"] / omega
        self.fixed_g = small["g_wire"]
        bank = {code: (small[f"g_k{code}"], small[f"b_k{code}"] / omega) for code in BIT_CODES}
        self.unit_off = bank[0][1] / 15
        self.unit_on = [self.unit_off + (bank[1 << bit][1] - bank[0][1]) / (1 << bit) for bit in range(4)]
        self.unit_g_off = bank[0][0] / 15
        self.unit_g_on = [self.unit_g_off + (bank[1 << bit][0] - bank[0][0]) / (1 << bit) for bit in range(4)]

        def table(label):
            found = driven[label]
            return (found.conductance, found.capacitance, *found.currents)

        self.levels = levels
        self.tap_vtunes = levels.tap_vtunes()
        self.level_vtunes = level_grid(levels)
        self.pair = np.array([table(f"p{index}") for index in range(len(SWINGS_V))])
        self.buffer = np.array([table(f"u{index}") for index in range(len(SWINGS_V))])
        self.vtunes, self.tuning = refined(vtunes, np.array([[table(f"t{index}v{point}") for point in range(len(vtunes))]
                                                             for index in range(len(SWINGS_V))]))
        # what the tank's harmonics add to the blocks' capacitance and conductance, by code and level
        self.harmonic_c = np.zeros((16, len(self.level_vtunes)))
        self.harmonic_g = np.zeros((16, len(self.level_vtunes)))
        self.rebalance()

    def rebalance(self):
        self.swing = np.array([[self.balance(code, vtune) for vtune in self.level_vtunes] for code in range(16)])

    def set_harmonic(self, conductance, capacitance):
        """The harmonic term from its values at HARMONIC_CODES (rows) and at both taps (columns)."""
        self.harmonic_taps = [np.array([np.interp(range(16), HARMONIC_CODES, values[:, tap]) for tap in range(2)]).T
                              for values in (conductance, capacitance)]
        self.spread_harmonic()
        self.rebalance()
        self.spread_harmonic()

    def third_current(self, code, vtune):
        """Size of the blocks' current at 3 f under the sinusoid at the code's swing."""
        return abs(self.nonlinear(vtune, self.swing_at(code, vtune), 2))

    def spread_harmonic(self):
        """The harmonic term at every level point from its tap values, in proportion to the blocks' current at 3 f.

        The term goes with the tank's third harmonic, and the harmonic goes with the current that drives it.
        Taken straight on from the taps, the term left the slope between the taps 2.2% steeper at trim 12 than
        at trim 4 (tt). Scaled with the harmonic that this current drives into the tank's admittance at 3 f,
        it over-corrected by as much again at ff_cold, because that estimate moves 1.3 to 1.6 times as far
        along vtune as the transistors' third harmonic.
        """
        grid = np.array(self.level_vtunes)
        low, high = self.tap_vtunes
        taps = [int(np.argmin(abs(grid - tap))) for tap in (low, high)]
        weight = np.clip((grid - low) / (high - low), 0, 1)
        third = np.array([[self.third_current(code, vtune) for vtune in grid] for code in range(16)])
        for column, values in zip((self.harmonic_g, self.harmonic_c), self.harmonic_taps):
            column[:] = ((1 - weight) * values[:, :1] * third / third[:, taps[0], None]
                         + weight * values[:, 1:] * third / third[:, taps[1], None])

    def bank_part(self, code, column):
        on = self.unit_g_on if column == 0 else self.unit_on
        off = self.unit_g_off if column == 0 else self.unit_off
        return sum((1 << bit) * (on[bit] if code >> bit & 1 else off) for bit in range(4))

    def at(self, table, swing, column):
        return interpolate(SWINGS_V, table[:, column], swing)

    def tuning_at(self, vtune, swing, column):
        by_swing = [interpolate(self.vtunes, self.tuning[index, :, column], vtune) for index in range(len(SWINGS_V))]
        return interpolate(SWINGS_V, by_swing, swing)

    def nonlinear(self, vtune, swing, column):
        return self.tuning_at(vtune, swing, column) + self.at(self.pair, swing, column) + self.at(self.buffer, swing, column)

    def swing_at(self, code, vtune):
        return float(interpolate(self.level_vtunes, self.swing[code], vtune))

    def harmonic_at(self, code, vtune):
        return float(interpolate(self.level_vtunes, self.harmonic_c[code], vtune))

    def harmonic_g_at(self, code, vtune):
        return float(interpolate(self.level_vtunes, self.harmonic_g[code], vtune))

    def linear_capacitance(self, code):
        return self.fixed_c + self.bank_part(code, 1)

    def capacitance(self, code, vtune, swing):
        return self.linear_capacitance(code) + self.nonlinear(vtune, swing, 1).real + self.harmonic_at(code, vtune)

    def frequency(self, code, vtune, swing, k=1.0):
        omega_squared = 1 / (self.coil_l * k * self.capacitance(code, vtune, swing)) - (self.coil_r / self.coil_l) ** 2
        return np.sqrt(omega_squared) / (2 * np.pi)

    def law(self, code, vtune, trim=MIDDLE_TRIM, k=1.0):
        """The model's frequency, at the effective vtune of the trim and the law's swing there."""
        effective = vtune - self.levels.shifts[trim]
        return float(self.frequency(code, effective, self.swing_at(code, effective), k))

    def conductance(self, code, vtune, swing):
        """Net conductance per side at the swing: the pair's negative part against every loss."""
        omega = 2 * np.pi * self.frequency(code, vtune, swing)
        coil = self.coil_r / (self.coil_r ** 2 + (omega * self.coil_l) ** 2)
        return (coil + self.fixed_g + self.bank_part(code, 0) + self.nonlinear(vtune, swing, 0).real
                + self.harmonic_g_at(code, vtune))

    def balance(self, code, vtune):
        """Swing at which the pair's conductance cancels the losses, by bisection over the swing grid."""
        low, high = SWINGS_V[0], SWINGS_V[-1]
        if self.conductance(code, vtune, low) > 0:
            raise ModelError(f"code {code}, vtune {vtune:.3f} V: the pair does not cancel the losses at {low} V")
        if self.conductance(code, vtune, high) < 0:
            return high
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if self.conductance(code, vtune, middle) < 0 else (low, middle)
        return (low + high) / 2

    def tank_admittance(self, frequency, capacitance):
        """Per-side admittance of the coil and a capacitance at frequency."""
        omega = 2 * np.pi * frequency
        return 1 / (self.coil_r + 1j * omega * self.coil_l) + 1j * omega * capacitance

    def tank_harmonic(self, n, frequency, current, capacitance):
        """Harmonic n of the tank voltage that the blocks' current at n f drives into the tank."""
        return -current / self.tank_admittance(n * frequency, capacitance)

    def write(self, path):
        def row(values, digits=9):
            return " ".join(f"{value:.{digits}e}" for value in values)

        lines = [f"coil_l_h {self.coil_l:.9e}", f"coil_r_ohm {self.coil_r:.9e}", f"fixed_f {self.fixed_c:.9e}"]
        lines += [f"unit_f {bit} {self.unit_on[bit]:.9e} {self.unit_off:.9e}" for bit in range(4)]
        lines += [f"swing_grid_v {len(SWINGS_V)} " + " ".join(f"{swing:g}" for swing in SWINGS_V),
                  f"vtune_grid_v {len(self.vtunes)} " + row(self.vtunes),
                  f"level_grid_v {len(self.level_vtunes)} " + row(self.level_vtunes),
                  f"tap_ratio {self.levels.taps[0]:.9e} {self.levels.taps[1]:.9e}"]
        lines += [f"trim_shift_v {trim} {shift:.9e}" for trim, shift in enumerate(self.levels.shifts)]
        lines += [f"swing_v {code} " + row(self.swing[code], 6) for code in range(16)]
        lines += [f"harmonic_f {code} " + row(self.harmonic_c[code]) for code in range(16)]
        lines += ["pair_f " + row(self.pair[:, 1].real), "buffer_f " + row(self.buffer[:, 1].real)]
        lines += [f"tuning_f {index} " + row(self.tuning[index, :, 1].real) for index in range(len(SWINGS_V))]
        Path(path).write_text("\n".join(lines) + "\n")


CPU_S = []  # of the block decks of this corner


def run(name, deck, directory):
    """One block deck; prints its CPU time and adds it to the corner's total."""
    figures = ngspice.run(name, deck, directory)
    print(f"cpu_s_{name} = {figures['cpu_s']:.1f}")
    CPU_S.append(figures["cpu_s"])
    return figures


def run_cases(name, table, timing, directory):
    """One driven deck; returns label -> Response."""
    output = directory / f"{name}.txt"
    output.unlink(missing_ok=True)
    run(name, driven_deck(table, output.name, timing), directory)
    try:
        time, columns = read_wrdata(output)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    return {label: response(time, columns, label, case) for label, case in table.items()}


def run_decks(decks, directory):
    """Driven decks {name: (table, timing)}, two at a time; returns label -> Response of them all."""
    found = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(run_cases, name, table, timing, directory) for name, (table, timing) in decks.items()]
        for job in runs:
            found.update(job.result())
    return found


PARTS = ("pair", "tuning", "buffer")


def broyden(jacobian, change, residual_change):
    """The Jacobian corrected so that it maps the last step onto the residual's change (Broyden's update)."""
    surprise = residual_change - jacobian @ change
    return jacobian + np.outer(surprise, change.conj()) / np.vdot(change, change).real


def terms(orders, values):
    return tuple((n, abs(value), float(np.degrees(np.angle(value)))) for n, value in zip(orders, values))


def harmonic_cases(parameters, code, level, voltages, common, tag):
    """The nonlinear blocks of one code and clamp level at its swing and frequency, with the tank's harmonics.

    The tuning network and the buffer also take the common mode of the pair's last run.
    """
    vtune = parameters.tap_vtunes[level]
    swing = parameters.swing_at(code, vtune)
    frequency = float(parameters.frequency(code, vtune, swing))
    harmonics = terms(HARMONICS, voltages)
    return {f"{tag}{part[0]}{code}l{level}": Case(part, swing, frequency, vtune, harmonics,
                                                terms(COMMON_HARMONICS, common) if part != "pair" else ())
            for part in PARTS}


def parameters(directory=None):
    """Run the block decks of this corner and return its Parameters."""
    directory = Path(directory or os.environ["SIGNOFF_DIR"])
    CPU_S.clear()
    levels = run_levels(directory)
    vtunes = tuning_grid(levels)
    for trim, shift in enumerate(levels.shifts):
        print(f"trim_shift_mv_t{trim} = {1000 * shift:.3f}")
    print(f"tap_ratio_low = {levels.taps[0]:.5f}")
    print(f"tap_ratio_high = {levels.taps[1]:.5f}")
    print(f"vtune_points = {len(vtunes)}")

    driven = run_decks(grid_decks(vtunes), directory)
    small = run("small", ac_deck(), directory)
    found = Parameters(driven, small, levels, vtunes)

    # HARMONICS
    # The pair's harmonic currents meet a tank of low impedance, and the harmonics of the tank voltage that
    # they drive mix back into the fundamental current of the nonlinear blocks.
    points = [(code, level) for code in HARMONIC_CODES for level in range(2)]
    voltages, jacobians, previous = {}, {}, {}
    common = {point: np.zeros(len(COMMON_HARMONICS), complex) for point in points}
    for code, level in points:
        vtune = found.tap_vtunes[level]
        swing = found.swing_at(code, vtune)
        frequency = found.frequency(code, vtune, swing)
        capacitance = found.capacitance(code, vtune, swing)
        voltages[code, level] = np.array([found.tank_harmonic(n, frequency, found.nonlinear(vtune, swing, column),
                                                              capacitance) for column, n in enumerate(HARMONICS, 2)])
        jacobians[code, level] = np.diag([found.tank_admittance(n * frequency, capacitance) for n in HARMONICS])
    for step in range(HARMONIC_STEPS):
        # Pair runs of unlike frequencies share one deck badly: it takes the shortest step of any of them.
        tuning, decks = {}, {}
        for code, level in points:
            cases = harmonic_cases(found, code, level, voltages[code, level], common[code, level], f"h{step}")
            tuning.update({label: case for label, case in cases.items() if case.part == "tuning"})
            decks[f"harmonic_{step}_c{code}_l{level}"] = ({label: case for label, case in cases.items()
                                                           if case.part != "tuning"}, PAIR_TIMING)
        results = run_decks({f"harmonic_{step}_tuning": (tuning, TUNING_TIMING), **decks}, directory)
        corrections = np.zeros((2, len(HARMONIC_CODES), 2))  # conductance, capacitance
        for code, level in points:
            labels = [f"h{step}{part[0]}{code}l{level}" for part in PARTS]
            vtune = found.tap_vtunes[level]
            swing = found.swing_at(code, vtune)
            for column, name in enumerate(("conductance", "capacitance")):
                driven_value = sum(getattr(results[label], name) for label in labels)
                corrections[column, HARMONIC_CODES.index(code), level] = driven_value - found.nonlinear(vtune, swing, column).real
            print(f"harmonic_f_c{code}_l{level}_{step} = {corrections[1, HARMONIC_CODES.index(code), level]:.5e}")
            print(f"harmonic_s_c{code}_l{level}_{step} = {corrections[0, HARMONIC_CODES.index(code), level]:.5e}")

            # Broyden step on the harmonics. The Jacobian starts as the tank with the blocks' own capacitance,
            # and learns from the steps taken how the pair couples one harmonic to another.
            frequency = found.frequency(code, vtune, swing)
            value = voltages[code, level]
            linear = np.array([found.tank_admittance(n * frequency, found.linear_capacitance(code)) for n in HARMONICS])
            residual = linear * value + [sum(results[label].currents[index] for label in labels)
                                         for index in range(len(HARMONICS))]
            if (code, level) in previous:
                jacobians[code, level] = broyden(jacobians[code, level], value - previous[code, level][0],
                                                 residual - previous[code, level][1])
            previous[code, level] = value, residual
            for n, harmonic_v in zip(HARMONICS, value):
                print(f"v{n}_v_c{code}_l{level}_{step} = {abs(harmonic_v):.5f}")
                print(f"v{n}_deg_c{code}_l{level}_{step} = {np.degrees(np.angle(harmonic_v)):.2f}")
            voltages[code, level] = value - np.linalg.solve(jacobians[code, level], residual)

            # The tank's common mode at 2 f and 4 f mixes with the fundamental through the varactors' C-V
            # slope, which differs between the taps, so the tuning network takes it in the next run.
            common[code, level] = np.array(results[f"h{step}p{code}l{level}"].common_voltages)
            for n, common_v in zip(COMMON_HARMONICS, common[code, level]):
                print(f"c{n}_v_c{code}_l{level}_{step} = {abs(common_v):.5f}")
                print(f"c{n}_deg_c{code}_l{level}_{step} = {np.degrees(np.angle(common_v)):.2f}")
        found.set_harmonic(corrections[0], corrections[1])
        # the harmonics add gain to the pair, so the swing law moves with them
        found.rebalance()
    print(f"cpu_s_blocks = {sum(CPU_S):.1f}")
    return found


# THE MODEL IN ICARUS

def compiled(name, sources, directory):
    """sources compiled with iverilog, name being the top module; returns the program."""
    program = Path(directory).resolve() / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(program),
                               *[str(ROOT / source) for source in sources]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog {name}: {compiled.stderr.strip()[:400]}")
    return program


def simulated(program, arguments, log):
    """One run of a compiled program under vvp; returns the printed lines."""
    ran = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, cwd=program.parent)
    (program.parent / log).write_text(ran.stdout + ran.stderr)
    problems = [line for line in (ran.stdout + ran.stderr).splitlines()
                if re.match(r"\s*(FATAL|ERROR|VVP ERROR|.*warning)", line, re.IGNORECASE)]
    if ran.returncode != 0 or problems:
        raise ModelError(f"vvp {program.stem}: exit {ran.returncode}; " + "; ".join(problems[:3]))
    return ran.stdout.splitlines()


def icarus(name, sources, arguments, directory):
    """Compile sources with iverilog, name being the top module, and run them under vvp; returns the printed lines."""
    return simulated(compiled(name, sources, directory), arguments, f"{name}.log")


def read_points(lines, points):
    """Frequencies from the 'point CODE VTUNE K TRIM FREQUENCY CAPACITANCE' lines of model_points.sv."""
    found = [line.split() for line in lines if line.startswith("point ")]
    if len(found) != len(points):
        raise ModelError(f"model_points printed {len(found)} points of {len(points)}")
    frequencies = []
    for fields, (code, vtune, k, trim) in zip(found, points):
        try:
            if len(fields) != 7 or (int(fields[1]), int(fields[4])) != (code, trim) or abs(float(fields[2]) - vtune) > 1e-6:
                raise ValueError
            frequencies.append(float(fields[5]))
        except ValueError:
            raise ModelError(f"model_points: line '{' '.join(fields)}' does not answer code {code}, "
                             f"vtune {vtune}, trim {trim}") from None
    return frequencies


def frequencies(path, points, directory):
    """The model's frequency at each (code, vtune, k, trim) of points, from model_points.sv."""
    directory = Path(directory)
    listing = directory / "points.txt"
    listing.write_text("".join(f"{code} {vtune:.6f} {k:.9f} {trim}\n" for code, vtune, k, trim in points))
    lines = icarus("model_points", (*MODEL_FILES, "benches/model_points.sv"),
                   [f"+model={path}", f"+points={listing}"], directory)
    return read_points(lines, points)


# SHARED BLOCK RUNS
# Five benches of a corner need the same parameters. The first to ask runs the block decks and
# stores them under a key of everything that the decks read; the others wait on its lock and
# load them, so a corner's blocks run once in a sign-off run.
SHARED = ROOT / "build" / "model"
KEYED = ("puttank/*.py", "spice/*.spice", "benches/*.spice")


def blocks_key():
    """A digest of the corner's header and cells (less comments), the model's code and its included netlists."""
    digest = hashlib.sha256()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = Path(os.environ[name]).read_text()
        digest.update("\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    for pattern in KEYED:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            digest.update(f"{name}={os.environ[name]}".encode())
    return digest.hexdigest()[:24]


class Tee(io.TextIOBase):
    def __init__(self, *streams):
        self.streams = streams

    def write(self, text):
        for stream in self.streams:
            stream.write(text)
        return len(text)


def shared_parameters(directory):
    """This corner's parameters, from the block runs of this or an earlier bench with the same key."""
    store = SHARED / blocks_key()
    store.mkdir(parents=True, exist_ok=True)
    saved, printed = store / "parameters.pickle", store / "blocks.txt"
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists() and printed.exists():
            for line in printed.read_text().splitlines():
                if not line.startswith("cpu_s_"):
                    print(line)
            print("cpu_s_blocks = 0.0")
            print(f"note: block runs shared from another bench of this corner (key {store.name})")
            return pickle.loads(saved.read_bytes())
        record = io.StringIO()
        with contextlib.redirect_stdout(Tee(sys.stdout, record)):
            found = parameters(directory)
        part = saved.with_suffix(".part")
        part.write_bytes(pickle.dumps(found))
        printed.write_text(record.getvalue())
        part.replace(saved)
        return found


def written(directory):
    """Parameters of this corner from its block runs, and the file that the model reads them from."""
    directory = Path(directory)
    found = shared_parameters(directory)
    path = directory / "model.txt"
    found.write(path)
    return found, path


class Calibration(NamedTuple):
    k: float
    code: int
    trim: int
    low_hz: float  # at the final code and trim, vtune 0.35 V
    high_hz: float  # the same at 0.85 V
    held: bool
    cycles: int
    slope_counts: tuple  # the last slope count: long windows at the lower and the upper tap


def read_calibrations(lines, draws):
    """One Calibration for each k of draws, from the 'draw' and 'slope' lines of calibration_tb.sv."""
    found, slopes = {}, {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] not in ("draw", "slope"):
            continue
        try:
            index = int(fields[1])
            if fields[0] == "draw" and len(fields) == 9:
                found[index] = (float(fields[2]), int(fields[3]), int(fields[4]), float(fields[5]),
                                float(fields[6]), {"0": False, "1": True}[fields[7]], int(fields[8]))
            elif fields[0] == "slope" and len(fields) == 4:
                slopes[index] = (int(fields[2]), int(fields[3]))
            else:
                raise ValueError
        except (ValueError, KeyError):
            raise ModelError(f"calibration_tb: unreadable line '{line.strip()}'") from None
    results = []
    for index, k in enumerate(draws):
        if index not in found or index not in slopes:
            raise ModelError(f"calibration_tb printed no draw or slope line for draw {index}")
        result = Calibration(*found[index], slopes[index])
        if abs(result.k - k) > 1e-5 or not (0 <= result.code <= 15 and 0 <= result.trim < TRIMS):
            raise ModelError(f"calibration_tb: draw {index} reads k {result.k}, code {result.code}, trim {result.trim}")
        results.append(result)
    if len(found) != len(draws) or len(slopes) != len(draws):
        raise ModelError(f"calibration_tb printed {len(found)} draws and {len(slopes)} slopes for {len(draws)}")
    return results


CALIBRATION_RUNS = 4  # vvp processes, each with its share of the draws


def calibrations(path, draws, vdd, directory):
    """The calibration RTL against the model for each k of draws; returns a Calibration for each."""
    directory = Path(directory)
    program = compiled("calibration_tb", (*MODEL_FILES, "rtl/puttank_cal.sv", "benches/calibration_tb.sv"), directory)

    def share(index, part):
        listing = directory / f"draws_{index}.txt"
        listing.write_text("".join(f"{k:.9f}\n" for k in part))
        lines = simulated(program, [f"+model={path}", f"+draws={listing}", f"+vdd={vdd}"], f"calibration_tb_{index}.log")
        return read_calibrations(lines, part)

    parts = [part for part in np.array_split(np.asarray(draws, dtype=float), CALIBRATION_RUNS) if len(part)]
    with ThreadPoolExecutor(len(parts)) as pool:
        return [result for found in pool.map(share, range(len(parts)), parts) for result in found]


def picked(directory, vdd):
    """Parameters and model file of this corner, and the calibration that the logic makes on them with k = 1."""
    found, path = written(directory)
    return found, path, calibrations(path, [1.0], vdd, directory)[0]
