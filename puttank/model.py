"""Parameters of the real-number model from block runs of one corner, and the model's own runs in Icarus."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from puttank import ngspice
from puttank.ngspice import ROOT, SimulationError
from puttank.waveform import WaveformError, complex_amplitude, read_wrdata

# GRIDS
SWINGS_V = (0.7, 0.95, 1.2, 1.45)  # differential peak at the tank
VTUNES_V = (0.3, 0.45, 0.6, 0.75, 0.9)
DRIVE_HZ = 2.5e9
BIT_CODES = (0, 1, 2, 4, 8)
HARMONIC_CODES = (0, 5, 10, 15)
HARMONIC_STEPS = 2

# DRIVEN TRANSIENTS
STEP_S = 4e-12
STOP_S = 3.6e-9
WINDOW_S = 2e-9  # four periods at least, at 2.2 GHz
RELTOL = 1e-3  # as the oscillator runs
WORKERS = 2
# The tank's common mode is free in the pair's runs, and the rest of the tank holds it as in the oscillator.
REST_OF_TANK_F = 1.3e-12
TANK_MEAN_V = 0.5  # the tuning and buffer inputs are AC-coupled, so their drive's mean is immaterial

MODEL_FILES = ("model/puttank_tank.sv", "model/puttank_divider.sv", "model/puttank_model.sv")


class ModelError(RuntimeError):
    pass


# BLOCK DECKS

def supplies():
    return ["Vsup vdd 0 {vdd}", "Vsupd vddd 0 {vddd}", "Vlow low 0 0", "Vhigh high 0 {vddd}"]


def bias(label):
    """A bias block of its own, enabled and unclamped, with the reference from outside."""
    return [f"Vref{label} vref{label} 0 {{vdd}}", f"Iref{label} vref{label} iref{label} 100u",
            f"Xbias{label} iref{label} high low vtg{label} vbp{label} vvar{label} ibuf{label} vdd 0 bias"]


class Case(NamedTuple):
    part: str  # pair, tuning or buffer
    swing: float  # differential peak of the fundamental at the tank
    frequency: float
    section: int = 0  # b3 of the tuning cell
    vtune: float = 0.6
    harmonics: tuple = ()  # (n, differential peak, phase in degrees against the fundamental's cosine)


def drive(label, case, floating=False):
    """Sources of one case that set the tank nodes t{label}p and t{label}n.

    Each side takes half of the differential drive. The pair's drive floats, so that the pair sets the
    tank's common mode, as in the oscillator.
    """
    terms = [(1, case.swing, 0.0), *case.harmonics]
    sources = [(n * case.frequency, amplitude, 90 + phase) for n, amplitude, phase in terms]
    if floating:
        nodes = [f"t{label}p", *[f"h{label}x{index}" for index in range(len(sources) - 1)], f"t{label}n"]
        lines = [f"Vd{label}x{index} {nodes[index]} {nodes[index + 1]} sin(0 {amplitude:g} {frequency:g} 0 0 {phase:g})"
                 for index, (frequency, amplitude, phase) in enumerate(sources)]
        return lines + [f"Cm{label}p t{label}p 0 {REST_OF_TANK_F:g}", f"Cm{label}n t{label}n 0 {REST_OF_TANK_F:g}"]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        nodes = ["0", *[f"h{label}{side}{index}" for index in range(len(sources) - 1)], f"t{label}{side}"]
        for index, (frequency, amplitude, phase) in enumerate(sources):
            mean = TANK_MEAN_V if index == 0 else 0
            lines.append(f"Vd{label}{side}{index} {nodes[index + 1]} {nodes[index]} "
                         f"sin({mean} {sign * amplitude / 2:g} {frequency:g} 0 0 {phase:g})")
    return lines


def probes(label):
    """Zero-volt sources between the drive and the block's tank pins b{label}p and b{label}n."""
    return [f"Vi{label}p t{label}p b{label}p 0", f"Vi{label}n t{label}n b{label}n 0"]


def case_lines(label, case):
    if case.part == "tuning":
        return [*drive(label, case), *probes(label), f"Vvt{label} vt{label} 0 {case.vtune:g}",
                f"Xt{label} b{label}p b{label}n vt{label} vvar_tuning 0 {'high' if case.section else 'low'} "
                "vddd low tuning"]
    if case.part == "pair":
        return [*bias(label), *drive(label, case, floating=True), *probes(label),
                f"Xp{label} b{label}p b{label}n vtg{label} vbp{label} vdd 0 pair"]
    return [*bias(label), *drive(label, case), *probes(label),
            f"Xb{label} b{label}p b{label}n o{label}p o{label}n ibuf{label} high vdd vddd 0 buffer",
            f"Xd{label} o{label}p high vddd 0 buffer_dummy", f"Xw{label} o{label}p 0 cparasitic c=10f",
            f"Co{label}p o{label}p 0 50f", f"Co{label}n o{label}n 0 50f"]


def grid_cases(index):
    """label -> Case of the sinusoidal drives at the swing of that index."""
    swing = SWINGS_V[index]
    table = {f"p{index}": Case("pair", swing, DRIVE_HZ), f"u{index}": Case("buffer", swing, DRIVE_HZ)}
    for section in (0, 1):
        for point, vtune in enumerate(VTUNES_V):
            table[f"t{section}s{index}v{point}"] = Case("tuning", swing, DRIVE_HZ, section, vtune)
    return table


# gates whose bias resistor is slower than the run, started settled
SLOW_GATES = {"tuning": ("xt{}.gp", "xt{}.gn", "xt{}.gp2", "xt{}.gn2"), "pair": ("xp{}.gp1", "xp{}.gp2"),
              "buffer": ("xb{}.gatep", "xb{}.gaten")}


def driven_deck(table, output):
    """Transient of every case from a settled gate bias, as the oscillator benches start theirs.

    An operating point gives each slow gate its bias, a first run shows how far the swing moves its mean,
    and the measured run starts it that far on the other side.
    """
    lines = [*supplies(), *bias("_tuning")]
    for label, case in table.items():
        lines += case_lines(label, case)

    gates = [node.format(label) for label, case in table.items() for node in SLOW_GATES[case.part]]
    parameters = [f"g{index}=0.8" for index in range(len(gates))]
    initial = [f"v({node})={{g{index}}}" for index, node in enumerate(gates)]
    operating, first = [], []
    for index, node in enumerate(gates):
        operating += [f"let bias = v({node})", f"set g{index} = $&bias", f"alterparam g{index} = $&bias"]
        first += [f"meas tran mean{index} avg v({node}) from={STOP_S - WINDOW_S:g} to={STOP_S:g}",
                  f"let start = 2 * $g{index} - mean{index}", f"alterparam g{index} = $&start"]
    saved = [f"i(vi{label}{side})" for label in table for side in "pn"]
    saved += [f"v(t{label}{side})" for label in table for side in "pn"]
    option = f"option reltol={RELTOL:g}"  # after each reset, which restores the deck's options
    lines += [f".param {' '.join(parameters)}", f".ic {' '.join(initial)}", ".control", "op", *operating,
              "reset", option, f"save {' '.join(gates)}",
              f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}", *first, "reset", option,
              f"save {' '.join(saved)}", f"tran {STEP_S:g} {STOP_S:g} {STOP_S - WINDOW_S:g} {STEP_S:g}",
              f"linearize {' '.join(saved)}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {' '.join(saved)}", ".endc"]
    return "\n".join(lines) + "\n"


def wire_loads():
    """The core's estimated loads on the tank rails, as spice/core.spice gives them."""
    loads = {"p": [], "n": []}
    for line in (ROOT / "spice" / "core.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0].lower().startswith("x") and fields[3].lower() == "cparasitic":
            if fields[1] in ("tp", "tn") and fields[2] == "vss":
                loads[fields[1][1]].append(fields[4])
    if not loads["p"] or len(loads["p"]) != len(loads["n"]):
        raise ModelError("spice/core.spice gives no matching wire loads on tp and tn")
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


# FUNDAMENTALS

def harmonic(time, values, frequency, n=1):
    """Complex amplitude at n times frequency, over a whole number of periods ending at the last sample."""
    period = 1 / frequency
    periods = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods < 4:
        raise ModelError(f"only {periods} periods of the drive in the record")
    inside = time >= time[-1] - periods * period - 1e-15
    return complex_amplitude(time[inside], values[inside], n * frequency)


class Response(NamedTuple):
    conductance: float  # per side at the fundamental
    capacitance: float
    third: complex  # per-side current at 3 f, in phase against the fundamental's cosine


def response(time, columns, label, case):
    """Per-side response in differential mode: the current 2 I_d against V_d."""
    try:
        current = columns[f"i(vi{label}p)"] - columns[f"i(vi{label}n)"]
        voltage = columns[f"v(t{label}p)"] - columns[f"v(t{label}n)"]
    except KeyError as missing:
        raise ModelError(f"the driven run wrote no {missing}") from None
    fundamental = harmonic(time, voltage, case.frequency)
    turn = np.exp(-1j * np.angle(fundamental))
    admittance = harmonic(time, current, case.frequency) / fundamental
    return Response(admittance.real, admittance.imag / (2 * np.pi * case.frequency),
                    complex(harmonic(time, current, case.frequency, 3) * turn ** 3))


# PARAMETERS OF ONE CORNER

def interpolate(grid, values, x):
    return np.interp(x, grid, values)


class Parameters:
    """The model's parameters of one corner, from the driven and small-signal block runs."""

    def __init__(self, driven, small):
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
            return found.conductance, found.capacitance, found.third

        self.pair = np.array([table(f"p{index}") for index in range(len(SWINGS_V))])
        self.buffer = np.array([table(f"u{index}") for index in range(len(SWINGS_V))])
        self.tuning = np.array([[[table(f"t{section}s{index}v{point}") for point in range(len(VTUNES_V))]
                                 for index in range(len(SWINGS_V))] for section in (0, 1)])
        self.harmonic_c = np.zeros(16)
        self.swing = [self.balance(code) for code in range(16)]

    def bank_part(self, code, column):
        on = self.unit_g_on if column == 0 else self.unit_on
        off = self.unit_g_off if column == 0 else self.unit_off
        return sum((1 << bit) * (on[bit] if code >> bit & 1 else off) for bit in range(4))

    def at(self, table, swing, column):
        return interpolate(SWINGS_V, table[:, column], swing)

    def tuning_at(self, section, vtune, swing, column):
        by_swing = [interpolate(VTUNES_V, self.tuning[section, index, :, column], vtune)
                    for index in range(len(SWINGS_V))]
        return interpolate(SWINGS_V, by_swing, swing)

    def nonlinear(self, code, vtune, swing, column):
        return (self.tuning_at(code >> 3, vtune, swing, column) + self.at(self.pair, swing, column)
                + self.at(self.buffer, swing, column))

    def linear_capacitance(self, code):
        return self.fixed_c + self.bank_part(code, 1)

    def capacitance(self, code, vtune, swing):
        return (self.linear_capacitance(code) + self.nonlinear(code, vtune, swing, 1).real
                + float(np.interp(code, range(16), self.harmonic_c)))

    def frequency(self, code, vtune, swing, k=1.0):
        omega_squared = 1 / (self.coil_l * k * self.capacitance(code, vtune, swing)) - (self.coil_r / self.coil_l) ** 2
        return np.sqrt(omega_squared) / (2 * np.pi)

    def conductance(self, code, vtune, swing):
        """Net conductance per side at the swing: the pair's negative part against every loss."""
        omega = 2 * np.pi * self.frequency(code, vtune, swing)
        coil = self.coil_r / (self.coil_r ** 2 + (omega * self.coil_l) ** 2)
        return coil + self.fixed_g + self.bank_part(code, 0) + self.nonlinear(code, vtune, swing, 0).real

    def balance(self, code, vtune=0.6):
        """Swing at which the pair's conductance cancels the losses, by bisection over the swing grid."""
        low, high = SWINGS_V[0], SWINGS_V[-1]
        if self.conductance(code, vtune, low) > 0:
            raise ModelError(f"code {code}: the pair does not cancel the losses at {low} V")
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

    def third_harmonic(self, frequency, third_current, capacitance):
        """Third harmonic of the tank voltage that the blocks' third-harmonic current drives into the tank."""
        return -third_current / self.tank_admittance(3 * frequency, capacitance)

    def write(self, path):
        lines = [f"coil_l_h {self.coil_l:.9e}", f"coil_r_ohm {self.coil_r:.9e}", f"fixed_f {self.fixed_c:.9e}"]
        lines += [f"unit_f {bit} {self.unit_on[bit]:.9e} {self.unit_off:.9e}" for bit in range(4)]
        lines += [f"swing_v {code} {swing:.6f}" for code, swing in enumerate(self.swing)]
        lines += [f"harmonic_f {code} {value:.9e}" for code, value in enumerate(self.harmonic_c)]
        lines += [f"swing_grid_v {len(SWINGS_V)} " + " ".join(f"{swing:g}" for swing in SWINGS_V),
                  f"vtune_grid_v {len(VTUNES_V)} " + " ".join(f"{vtune:g}" for vtune in VTUNES_V),
                  "pair_f " + " ".join(f"{value.real:.9e}" for value in self.pair[:, 1]),
                  "buffer_f " + " ".join(f"{value.real:.9e}" for value in self.buffer[:, 1])]
        for section in (0, 1):
            for index in range(len(SWINGS_V)):
                lines.append(f"tuning_f {section} {index} "
                             + " ".join(f"{value.real:.9e}" for value in self.tuning[section, index, :, 1]))
        Path(path).write_text("\n".join(lines) + "\n")


def run_cases(name, table, directory):
    """One driven deck; returns label -> Response."""
    output = directory / f"{name}.txt"
    output.unlink(missing_ok=True)
    figures = ngspice.run(name, driven_deck(table, output.name), directory)
    print(f"cpu_s_{name} = {figures['cpu_s']:.1f}")
    try:
        time, columns = read_wrdata(output)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    return {label: response(time, columns, label, case) for label, case in table.items()}


def harmonic_cases(parameters, code, third, tag):
    """The nonlinear blocks of one code at its swing and frequency, driven with the tank's third harmonic."""
    swing = parameters.swing[code]
    frequency = float(parameters.frequency(code, 0.6, swing))
    harmonics = ((3, abs(third), float(np.degrees(np.angle(third)))),)
    return {f"{tag}{part[0]}{code}": Case(part, swing, frequency, code >> 3, 0.6, harmonics)
            for part in ("pair", "tuning", "buffer")}


def parameters(directory=None):
    """Run the block decks of this corner and return its Parameters."""
    directory = Path(directory or os.environ["SIGNOFF_DIR"])
    driven = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for results in pool.map(lambda index: run_cases(f"driven_s{index}", grid_cases(index), directory),
                                range(len(SWINGS_V))):
            driven.update(results)
    small = ngspice.run("small", ac_deck(), directory)
    print(f"cpu_s_small = {small['cpu_s']:.1f}")
    found = Parameters(driven, small)

    # THIRD HARMONIC
    # The pair's third-harmonic current meets a tank of low impedance at 3 f, and the third harmonic of the
    # tank voltage that it drives mixes back into the fundamental current of the nonlinear blocks.
    thirds = {}
    for code in HARMONIC_CODES:
        swing = found.swing[code]
        frequency = found.frequency(code, 0.6, swing)
        capacitance = found.capacitance(code, 0.6, swing)
        current = found.nonlinear(code, 0.6, swing, 2)
        thirds[code] = found.third_harmonic(frequency, current, capacitance)
    for step in range(HARMONIC_STEPS):
        table = {}
        for code in HARMONIC_CODES:
            table.update(harmonic_cases(found, code, thirds[code], f"h{step}"))
        results = run_cases(f"harmonic_{step}", table, directory)
        corrections = []
        for code in HARMONIC_CODES:
            labels = [f"h{step}{part[0]}{code}" for part in ("pair", "tuning", "buffer")]
            swing = found.swing[code]
            driven_c = sum(results[label].capacitance for label in labels)
            corrections.append(driven_c - found.nonlinear(code, 0.6, swing, 1).real)
            current = sum(results[label].third for label in labels)
            # Newton step with the blocks' own capacitance as their admittance at 3 f
            frequency = found.frequency(code, 0.6, swing)
            residual = current + found.tank_admittance(3 * frequency, found.linear_capacitance(code)) * thirds[code]
            total = found.tank_admittance(3 * frequency, found.capacitance(code, 0.6, swing))
            print(f"third_v_c{code}_{step} = {abs(thirds[code]):.5f}")
            print(f"third_deg_c{code}_{step} = {np.degrees(np.angle(thirds[code])):.2f}")
            print(f"harmonic_f_c{code}_{step} = {corrections[-1]:.5e}")
            thirds[code] = thirds[code] - residual / total
        found.harmonic_c = np.interp(range(16), HARMONIC_CODES, corrections)
    return found


# THE MODEL IN ICARUS

def icarus(name, sources, arguments, directory):
    """Compile sources with iverilog, name being the top module, and run them under vvp; returns the printed lines."""
    directory = Path(directory)
    program = directory / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(program),
                               *[str(ROOT / source) for source in sources]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog {name}: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, cwd=directory)
    (directory / f"{name}.log").write_text(ran.stdout + ran.stderr)
    problems = [line for line in (ran.stdout + ran.stderr).splitlines()
                if re.match(r"\s*(FATAL|ERROR|VVP ERROR|.*warning)", line, re.IGNORECASE)]
    if ran.returncode != 0 or problems:
        raise ModelError(f"vvp {name}: exit {ran.returncode}; " + "; ".join(problems[:3]))
    return ran.stdout.splitlines()


def frequencies(path, points, directory):
    """The model's frequency at each (code, vtune, k) of points, from model_points.sv."""
    directory = Path(directory)
    listing = directory / "points.txt"
    listing.write_text("".join(f"{code} {vtune:.6f} {k:.9f}\n" for code, vtune, k in points))
    lines = icarus("model_points", (*MODEL_FILES, "benches/model_points.sv"),
                   [f"+model={path}", f"+points={listing}"], directory)
    found = [line.split() for line in lines if line.startswith("point ")]
    if len(found) != len(points):
        raise ModelError(f"model_points printed {len(found)} points of {len(points)}")
    return [float(fields[4]) for fields in found]


def written(directory):
    """Parameters of this corner from its block runs, and the file that the model reads them from."""
    directory = Path(directory)
    found = parameters(directory)
    path = directory / "model.txt"
    found.write(path)
    return found, path


def calibrations(path, draws, vdd, directory):
    """The calibration RTL against the model for each k of draws; returns (k, code, f at 0.35 V, f at 0.85 V, held)."""
    directory = Path(directory)
    listing = directory / "draws.txt"
    listing.write_text("".join(f"{k:.9f}\n" for k in draws))
    lines = icarus("calibration_tb", (*MODEL_FILES, "rtl/puttank_cal.sv", "benches/calibration_tb.sv"),
                   [f"+model={path}", f"+draws={listing}", f"+vdd={vdd}"], directory)
    found = [line.split() for line in lines if line.startswith("draw ")]
    if len(found) != len(draws):
        raise ModelError(f"calibration_tb printed {len(found)} draws of {len(draws)}")
    return [(float(fields[2]), int(fields[3]), float(fields[4]), float(fields[5]), fields[6] == "1")
            for fields in found]
