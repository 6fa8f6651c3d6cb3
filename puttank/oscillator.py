"""Transient runs of the whole macro in the bench rig, started from a settled varactor bias."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from puttank import ngspice
from puttank.ngspice import SimulationError
from puttank.waveform import WaveformError, differential, measure, read_wrdata

INCLUDES = ("spice/core.spice", "spice/puttank.spice", "benches/rig.spice")
# varactor gate of each side, with the sign of the kick that its tank node gets
GATES = (("xcore.xtuning.gp", 1), ("xcore.xtuning.gn", -1))
KICK_V = 0.05
STEP_S = 4e-12
# the swing is within 0.1% of its final peak 2 ns after the kick (code 15, ss_hot)
FIRST_S = 6e-9
FIRST_STEP_S = 8e-12
FIRST_AVERAGE_S = 3e-9
STOP_S = 16e-9
SETTLE_S = 5e-9
# Counted runs are read from 15 ns, so that what the bypass still moves after their start shows as drift.
COUNT_STOP_S = 30e-9
COUNT_SETTLE_S = 15e-9
# the runs that find where the clamp's bypass pulls the gates
PULL_S = 20e-9
PULL_AVERAGE_S = 5e-9
# The sign-off options hold reltol at 1e-4. These runs take 1e-3, which at tt on the extracted cells
# moved no frequency by more than 0.03%, Kvco by 0.1% and the phase-noise estimate by 0.12 dB, and
# took 40% less CPU time (transient bench note).
RELTOL = 1e-3


def settled_deck(cases, probes, stop, output, rig="rig", path="xdut.", reltol=RELTOL, settle=SETTLE_S,
                 clamp_rises=False):
    """Deck body that runs every rig instance of cases from a settled varactor bias.

    cases maps a label to the rig's parameters as text (for example "code=0 vt=0.85"), and path leads
    from a rig instance to the tank nodes and the core. The gate bias corner lies far below any record
    here, so a gate pushed off its bias by the building swing would stay off for the whole run. An
    operating point gives each gate its bias, a short first run shows how far the swing moves it, and
    the measured run starts the gate that far on the other side.

    With clamp_rises the measured run holds clamp high. The operating point and the first run hold it
    low, so the mirrored start takes only the building swing's shift. Two runs from that start, with
    clamp high and with clamp low, then show where the clamp's bypass pulls each gate against vvar, and
    the measured run starts the gate there and vvar at its operating point. A bypass that pulls the
    gates is then at its pull when the record starts, and vvar does not have to take up their charge
    through its own slow path.
    """
    instances, initial, parameters = [], [], []
    operating, first, corrected, saved = [], [], [], []
    pulls = {"high": [], "low": []}  # read after the pull run with clamp high and with clamp low
    for label, settings in cases.items():
        top = f"x{label}.{path}"
        instances.append(f"X{label} 0 {rig} {settings}" + (f" clamped={{clamped_{label}}}" if clamp_rises else ""))
        parameters.append(f"mean_{label}=0.5")
        tank = [f"v({top}tp)", f"v({top}tn)"]
        initial.append(f"{tank[0]}={{mean_{label}+{KICK_V}}} {tank[1]}={{mean_{label}-{KICK_V}}}")
        operating += [f"let mean = ({tank[0]} + {tank[1]}) / 2", f"alterparam mean_{label} = $&mean"]
        if clamp_rises:
            vvar = f"v({top}vvar)"
            parameters += [f"clamped_{label}=0", f"vvar_{label}=0.8"]
            initial.append(f"{vvar}={{vvar_{label}}}")
            saved.append(vvar)
            operating += [f"let bias = {vvar}", f"alterparam vvar_{label} = $&bias"]
        for index, (gate, sign) in enumerate(GATES):
            name, node = f"gate_{label}_{index}", f"v({top}{gate})"
            parameters.append(f"{name}=0.8")
            # the gate takes its tank node's kick, so the coupling capacitor starts with its settled charge
            initial.append(f"{node}={{{name}{sign * KICK_V:+g}}}")
            saved.append(node)
            operating += [f"let bias = {node}", f"set {name} = $&bias", f"alterparam {name} = $&bias"]
            first += [f"meas tran shift_{name} avg {node} from={FIRST_S - FIRST_AVERAGE_S:g} to={FIRST_S:g}",
                      f"let start = 2 * ${name} - shift_{name}",
                      f"alterparam {name} = $&start"]
            if clamp_rises:
                first.append(f"set start_{name} = $&start")
                for side, lines in pulls.items():
                    lines += [f"let offset = {node} - {vvar}",
                              f"meas tran {side}_{name} avg offset from={PULL_S - PULL_AVERAGE_S:g} to={PULL_S:g}",
                              f"set {side}_{name} = $&{side}_{name}"]
                pulls["low"] += [f"let start = $start_{name} + $high_{name} - $low_{name}", f"alterparam {name} = $&start",
                                 f"let pull = ($high_{name} - $low_{name}) * 1000",
                                 f"echo \"gate_pull_mv_{label}_{index} = $&pull\""]
            corrected += [f"meas tran end_{name} avg {node} from={settle:g} to={stop:g}",
                          f"let error = (end_{name} - ${name}) * 1000",
                          f"echo \"gate_error_mv_{label}_{index} = $&error\""]
    option = f"option reltol={reltol:g}" if reltol else ""  # after each reset, which restores the deck's options
    lines = [*instances, f".param {' '.join(parameters)}", f".ic {' '.join(initial)}", ".control",
             "op", *operating, "reset", option,
             f"save {' '.join(saved)}", f"tran {FIRST_STEP_S:g} {FIRST_S:g} 0 {FIRST_STEP_S:g}", *first]
    if clamp_rises:
        for side, clamped in (("high", 1), ("low", 0)):
            lines += [*[f"alterparam clamped_{label} = {clamped}" for label in cases], "reset", option,
                      f"save {' '.join(saved)}", f"tran {FIRST_STEP_S:g} {PULL_S:g} 0 {FIRST_STEP_S:g}", *pulls[side]]
        lines += [f"alterparam clamped_{label} = 1" for label in cases]
    lines += ["reset", option, f"save {' '.join(saved + probes)}", f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}", *corrected,
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(probes)}", ".endc"]
    return "\n".join(lines) + "\n"


def run_settled(name, deck, directory=None, includes=INCLUDES):
    """Run deck(reltol) at RELTOL, and once more at the sign-off options if ngspice loses the step."""
    try:
        return ngspice.run(name, deck(RELTOL), directory, includes)
    except SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
    # At ff_cold the code 0 runs of the whole and amplitude benches lost the step at reltol 1e-3,
    # on the clamp pin; the sign-off tolerance holds there.
    print(f"note: {name}: timestep too small at reltol {RELTOL:g}, run again at the sign-off options")
    return ngspice.run(name, deck(None), directory, includes)


def rig_settings(code, vtune, dvdd=0, trim=None):
    settings = f"code={code} vt={vtune}" + (f" dvdd={dvdd}" if dvdd else "")
    return settings + (f" trim={trim}" if trim is not None else "")


def settled_run(name, cases, probes, stop=STOP_S, directory=None, rig="rig", path="xdut.", includes=INCLUDES,
                settle=SETTLE_S, clamp_rises=False):
    """Run cases from a settled bias; returns the printed figures and the wrdata record of probes."""
    directory = Path(directory or os.environ["SIGNOFF_DIR"])
    output = directory / f"{name}.txt"
    output.unlink(missing_ok=True)
    figures = run_settled(name, lambda reltol: settled_deck(cases, probes, stop, output.name, rig, path, reltol, settle,
                                                               clamp_rises),
                          directory, includes)
    print(f"cpu_s_{name} = {figures['cpu_s']:.1f}")
    return figures, read_wrdata(output)


def tank_runs(name, cases, directory=None):
    """cases maps a label to (code, vtune), (code, vtune, dvdd) or (code, vtune, dvdd, trim); returns label -> Measurement."""
    probes = [f"v(x{label}.xdut.{node})" for label in cases for node in ("tp", "tn")]
    _, (time, columns) = settled_run(name, {label: rig_settings(*case) for label, case in cases.items()},
                                     probes, directory=directory)
    return {label: measure(time, differential(columns, f"v(x{label}.xdut.tp)", f"v(x{label}.xdut.tn)"),
                           settle=SETTLE_S, min_cycles=20)
            for label in cases}


def frequency(name, code, vtune, directory=None, trim=None):
    return tank_runs(name, {"osc": (code, vtune, 0, trim)}, directory)["osc"].frequency_hz


def counted(name, code, vtune, level, trim, directory=None):
    """One clamp tap (vtune, the tap's voltage) with clamp high and the loop filter's drive released, as the
    calibration counts it, started as settled_deck's clamp_rises describes.

    Returns the Measurement, and for each varactor gate its mean over the measured window less its
    operating point and the pull of the bypass that its start took, both in mV.
    """
    probes = ["v(xosc.xdut.tp)", "v(xosc.xdut.tn)"]
    figures, (time, columns) = settled_run(name, {"osc": f"code={code} vt={vtune} trim={trim} level={level}"}, probes,
                                           stop=COUNT_STOP_S, directory=directory, settle=COUNT_SETTLE_S,
                                           clamp_rises=True)
    offsets = ngspice.need(figures, *[f"gate_error_mv_osc_{index}" for index in range(len(GATES))])
    pulls = ngspice.need(figures, *[f"gate_pull_mv_osc_{index}" for index in range(len(GATES))])
    return measure(time, differential(columns, *probes), settle=COUNT_SETTLE_S, min_cycles=20), offsets, pulls


def tank_bench(bench, cases, figures):
    """Main of a bench that runs each of cases in a deck of its own, side by side, and prints figures(label -> Measurement).

    A deck of several macros steps at the pace of all of them, which took the amplitude bench's three
    macros 130 to 340 s in CI against 28 to 37 s for each alone at tt.
    """
    try:
        with ThreadPoolExecutor(len(cases)) as pool:
            runs = {label: pool.submit(tank_runs, f"tank_{label}", {label: case}) for label, case in cases.items()}
            measured = {label: run.result()[label] for label, run in runs.items()}
        for name, value in figures(measured).items():
            print(f"{name} = {value:.9g}")
    except (SimulationError, WaveformError) as error:
        sys.exit(f"{bench}: {error}")
