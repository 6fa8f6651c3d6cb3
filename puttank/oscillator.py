"""Transient runs of the whole macro in the bench rig, measured at the tank."""
import os
from pathlib import Path

from puttank import ngspice
from puttank.waveform import differential, measure, read_wrdata

INCLUDES = ("spice/core.spice", "spice/puttank.spice", "benches/rig.spice")
STOP_S = 30e-9
SETTLE_S = 15e-9


def tank_runs(name, cases, directory=None):
    """cases maps a label to (code, vtune); returns label -> Measurement of the differential tank voltage."""
    directory = Path(directory or os.environ["SIGNOFF_DIR"])
    instances, kicks, probes = [], [], []
    for label, (code, vtune) in cases.items():
        instances.append(f"X{label} 0 rig code={code} vt={vtune}")
        kicks.append(f"v(x{label}.xdut.tp)=0.55 v(x{label}.xdut.tn)=0.45")
        probes.append(f"v(x{label}.xdut.tp) v(x{label}.xdut.tn)")
    body = "\n".join(instances) + f"""
.ic {' '.join(kicks)}
.control
save {' '.join(probes)}
tran 4p {STOP_S} 0 4p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(probes)}
.endc
"""
    output = directory / f"{name}.txt"
    output.unlink(missing_ok=True)
    ngspice.run(name, body, directory, INCLUDES)
    measured = measure_tanks(output, [f"x{label}" for label in cases])
    return {label: measured[f"x{label}"] for label in cases}


def measure_tanks(path, instances, settle=SETTLE_S):
    """Measurement of the differential tank voltage of each rig instance in a wrdata file."""
    time, columns = read_wrdata(path)
    return {instance: measure(time, differential(columns, f"v({instance}.xdut.tp)", f"v({instance}.xdut.tn)"),
                              settle=settle, min_cycles=20)
            for instance in instances}


def frequency(name, code, vtune, directory=None):
    return tank_runs(name, {"osc": (code, vtune)}, directory)["osc"].frequency_hz
