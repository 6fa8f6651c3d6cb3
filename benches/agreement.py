import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import model, oscillator
from puttank.model import ModelError
from puttank.ngspice import SimulationError
from puttank.waveform import WaveformError, differential, fundamental_peak, measure

VTUNE_V = 0.6
CODES = range(16)
SWING_CODES = (0, 7, 15)
RIG = ("spice/core.spice", "benches/core_rig.spice")
# the model's block runs take two workers of their own
WORKERS = 2


def transient(code, directory):
    """Core, coil, bias and buffer on transistors at one code and the middle trim, from a settled bias."""
    label = f"c{code}"
    probes = [f"v(x{label}.tp)", f"v(x{label}.tn)"]
    settings = f"code={code} vt={VTUNE_V} trim={model.MIDDLE_TRIM}"
    figures, (time, columns) = oscillator.settled_run(f"core_{label}", {label: settings}, probes,
                                                      directory=directory, rig="core_rig", path="", includes=RIG)
    signal = differential(columns, *probes)
    result = measure(time, signal, settle=oscillator.SETTLE_S, min_cycles=20)
    swing = fundamental_peak(time, signal, settle=oscillator.SETTLE_S)
    return result, swing, figures["cpu_s"]


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(transient, code, directory) for code in CODES]
        parameters, path = model.written(directory)
        transistors = [run.result() for run in runs]

    predicted = model.frequencies(path, [(code, VTUNE_V, 1.0, model.MIDDLE_TRIM) for code in CODES], directory)

    errors = []
    for code, (result, swing, cpu) in zip(CODES, transistors):
        error = 100 * (predicted[code] - result.frequency_hz) / result.frequency_hz
        errors.append(abs(error))
        print(f"frequency_hz_c{code} = {result.frequency_hz:.9g}")
        print(f"model_frequency_hz_c{code} = {predicted[code]:.9g}")
        print(f"error_pct_c{code} = {error:.4f}")
        print(f"drift_hz_c{code} = {result.drift_hz:.6g}")
        print(f"swing_v_c{code} = {swing:.6g}")
    print(f"max_error_pct = {max(errors):.4f}")

    swing_errors = []
    for code in SWING_CODES:
        measured = transistors[CODES.index(code)][1]
        law = parameters.swing_at(code, VTUNE_V)
        error = 100 * (law - measured) / measured
        swing_errors.append(abs(error))
        print(f"model_swing_v_c{code} = {law:.6g}")
        print(f"swing_error_pct_c{code} = {error:.3f}")
    print(f"swing_error_pct = {max(swing_errors):.3f}")
    print(f"transient_cpu_s_max = {max(cpu for _, _, cpu in transistors):.1f}")
    print(f"transient_cpu_s_total = {sum(cpu for _, _, cpu in transistors):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ModelError) as error:
        sys.exit(f"agreement: {error}")
