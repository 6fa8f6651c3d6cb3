import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import leeson, model, ngspice, oscillator
from puttank.model import ModelError
from puttank.ngspice import SimulationError, need
from puttank.waveform import WaveformError, column, differential, measure, read_wrdata

OFFSET_HZ = 1e6
FLICKER_HZ = 1e4
VTUNE_V = 0.6
INCLUDES = ("spice/core.spice", "benches/probe.spice")
RIG = ("spice/core.spice", "benches/offset_rig.spice")

# offset parameter of the rig and its step; tn shares tp's slope by symmetry
STEPS = {
    "tp": ("itp", 50e-6),
    "tail": ("itail", 50e-6),
    "vbp": ("ivbp", 0.025e-6),  # about 10 mV across the 400 kOhm filter
    "vvar": ("ivvar", 0.2e-6),
}
PMOS_GATE = "xcore.xpair.gp1"
VARACTOR_GATE = "xcore.xtuning.gp"


def probe_deck(code, trim, control):
    return f"""Xp 0 probe code={code} vt={VTUNE_V} trim={trim}
Vin in 0 dc 0 ac 1
Rin in 0 1k
.csparam hi = {{vddd}}
.control
{control}
.endc
"""


def ac_lines(tag, points, low, high):
    return f"""ac lin {points} {low} {high}
let yall_{tag} = (i(v.xp.vnb) - i(v.xp.vpb)) / (v(xp.tp) - v(xp.tn))
let ypair_{tag} = (i(v.xp.vna) - i(v.xp.vpa)) / (v(xp.tpa) - v(xp.tna))
let im_{tag} = imag(yall_{tag})
let gtl_{tag} = real(yall_{tag} - ypair_{tag})
meas ac f0_{tag} when im_{tag}=0 cross=1
echo "f0_{tag} = $&f0_{tag}"
"""


def tank(code, trim):
    """Tank loss and loaded Q at the code, from an AC run."""
    control = (ac_lines("mid", 1601, 1.8e9, 3.4e9)
               + """meas ac gtk find gtl_mid at=f0_mid
* at f0 the capacitive susceptance equals the coil's, so Q is the coil's susceptance over the loss
let bcoil = imag((i(v.xp.vnc) - i(v.xp.vpc)) / (v(xp.tca) - v(xp.tnca)))
meas ac bl find bcoil at=f0_mid
let q = abs(bl) / gtk
echo "gtank = $&gtk"
echo "qloaded = $&q"
""")
    figures = ngspice.run("tank", probe_deck(code, trim, control), includes=INCLUDES)
    return need(figures, "f0_mid", "gtank", "qloaded")


def device_noise(code, trim, f0):
    """Differential short-circuit noise of the pair at f0 and at 10 kHz."""
    control = f"""noise v(xp.nsense) vin lin 1 {f0} {f0}
let s_f0 = onoise_spectrum ^ 2
echo "s_active_f0 = $&s_f0"
destroy all
noise v(xp.nsense) vin lin 1 {FLICKER_HZ} {FLICKER_HZ}
let s_low = onoise_spectrum ^ 2
echo "s_active_low = $&s_low"
"""
    figures = ngspice.run("noise", probe_deck(code, trim, control), includes=INCLUDES)
    return need(figures, "s_active_f0", "s_active_low")


def offsets(code, trim):
    """Frequency, amplitude and mean node voltages of the core with buffer, without and with each offset."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    cases = {"base": ""} | {name: f"{parameter}={step:.6g}" for name, (parameter, step) in STEPS.items()}
    probes = []
    for name in cases:
        probes += [f"v(x{name}.tp)", f"v(x{name}.tn)", f"v(x{name}.vbp)", f"v(x{name}.vvar)"]
    settings = {name: f"code={code} vt={VTUNE_V} trim={trim} {values}".strip() for name, values in cases.items()}
    output = directory / "offsets.txt"
    output.unlink(missing_ok=True)
    figures = oscillator.run_settled(
        "offsets", lambda reltol: oscillator.settled_deck(settings, probes, oscillator.STOP_S, output.name,
                                                          rig="offset_rig", path="", reltol=reltol), includes=RIG)

    time, columns = read_wrdata(output)
    kept = time >= oscillator.SETTLE_S
    results = {}
    for name in cases:
        result = measure(time, differential(columns, f"v(x{name}.tp)", f"v(x{name}.tn)"),
                         settle=oscillator.SETTLE_S, min_cycles=20)
        means = {node: float(np.mean(column(columns, f"v(x{name}.{node})")[kept])) for node in ("vbp", "vvar")}
        results[name] = (result.frequency_hz, result.peak, means)
        if name == "base":
            print(f"drift_hz = {result.drift_hz:.6g}")
    print(f"cpu_s_offsets = {figures['cpu_s']:.1f}")
    for name, value in figures.items():
        if name.startswith("gate_error_mv_base"):
            print(f"{name} = {value:.6g}")
    return results


def slopes(results):
    """Frequency slope of each source: Hz/A at the current nodes, Hz/V at the bias nodes."""
    f_base, _, base_means = results["base"]
    found = {}
    for name in ("tp", "tail"):
        found[name] = leeson.sensitivity(results[name][0], f_base, STEPS[name][1])
    for name in ("vbp", "vvar"):
        found[name] = leeson.sensitivity(results[name][0], f_base, results[name][2][name] - base_means[name])
    return found


def short(instance, node, tag):
    """A 1 F path to ground through a 0 V source, which holds the node still at the offset but not at DC."""
    return f"Cs{tag} {instance}.{node} ss{tag} 1\nVs{tag} ss{tag} 0 0\n"


def low_frequency_noise(code, trim, found):
    """Densities at the offset of every slow source, from .noise runs of the core with buffer.

    In xs the tank, tail and PMOS gate nodes are held still, and the sum of the short-circuit currents
    at tp, tn and the tail node, each weighted by its slope, gives the frequency noise of every device
    in the pair and tail, with the correlation of a source that enters one node and leaves another.
    In xg only the tank and tail nodes are held, and the density at one PMOS gate and one varactor gate
    is read, bias and gate resistor together.
    """
    body = "\n".join(f"X{name} 0 offset_rig code={code} vt={VTUNE_V} trim={trim}" for name in ("s", "g"))
    body += "\nVin in 0 dc 0 ac 1\nRin in 0 1k\n"

    # WEIGHTED CURRENTS
    chain = "0"
    for index, (tag, node, slope) in enumerate((("tp", "tp", found["tp"]), ("tn", "tn", found["tp"]),
                                                ("tail", "xcore.xpair.vt", found["tail"]))):
        body += short("xs", node, tag)
        body += f"Hw{tag} w{index} {chain} Vs{tag} {slope:.9g}\n"
        chain = f"w{index}"
    body += short("xs", "xcore.xpair.gp1", "g1") + short("xs", "xcore.xpair.gp2", "g2")

    # GATE NODES
    for node in ("tp", "tn", "xcore.xpair.vt"):
        body += short("xg", node, f"g{node.replace('.', '')}")

    outputs = {"pair": f"v({chain})", "pmos_gate": f"v(xg.{PMOS_GATE})", "varactor_gate": f"v(xg.{VARACTOR_GATE})"}
    control = "".join(f"""noise {output} vin lin 1 {OFFSET_HZ} {OFFSET_HZ}
let s_{name} = onoise_spectrum ^ 2
echo "s_{name} = $&s_{name}"
destroy all
""" for name, output in outputs.items())
    figures = ngspice.run("slow", body + f".control\n{control}.endc\n", includes=RIG)
    return dict(zip(outputs, need(figures, *(f"s_{name}" for name in outputs))))


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    # the code and trim that the calibration logic picks on the model of this corner (k = 1)
    directory = Path(os.environ["SIGNOFF_DIR"])
    _, _, picked = model.picked(directory, float(os.environ["SIGNOFF_VDD"]))
    code, trim = picked.code, picked.trim
    f0, gtank, q = tank(code, trim)
    s_active, s_low = device_noise(code, trim, f0)
    results = offsets(code, trim)
    found = slopes(results)
    density = low_frequency_noise(code, trim, found)
    amplitude = results["base"][1]

    # WHITE PART
    factor = leeson.noise_factor(s_active, gtank, temperature)
    power = leeson.carrier_power(amplitude, gtank)
    white = leeson.leeson(OFFSET_HZ, f0, q, factor, power, 0.0, temperature)

    # SLOW SOURCES
    # the pair sum is already in Hz^2/Hz, since each current was weighted by its slope in the deck
    pair = leeson.upconverted(density["pair"], 1.0, OFFSET_HZ)
    # Both gates of a pair are taken as one, moving together, which overstates the part that comes from
    # each gate's own resistor by up to 3 dB. The varactor gate term holds the noise of vvar.
    pmos_gates = leeson.upconverted(density["pmos_gate"], found["vbp"], OFFSET_HZ)
    varactor_gates = leeson.upconverted(density["varactor_gate"], found["vvar"], OFFSET_HZ)
    slow = pair + pmos_gates + varactor_gates
    circuit = white + slow

    # DEVICE CORNER BOUND
    corner = leeson.flicker_corner(s_low, s_active, FLICKER_HZ)
    bound = leeson.leeson(OFFSET_HZ, f0, q, factor, power, corner, temperature) + varactor_gates

    print(f"code = {code}")
    print(f"trim = {trim}")
    print(f"f0_hz = {f0:.9g}")
    print(f"gtank_ms = {gtank * 1e3:.6g}")
    print(f"q_loaded = {q:.6g}")
    print(f"vdiff_peak_v = {amplitude:.6g}")
    print(f"noise_factor = {factor:.6g}")
    print(f"slope_tp_hz_per_ua = {found['tp'] * 1e-6:.6g}")
    print(f"slope_tail_hz_per_ua = {found['tail'] * 1e-6:.6g}")
    print(f"slope_vbp_mhz_per_v = {found['vbp'] * 1e-6:.6g}")
    print(f"slope_vvar_mhz_per_v = {found['vvar'] * 1e-6:.6g}")
    print(f"l_white_dbc_hz = {leeson.dbc(white):.6g}")
    print(f"l_pair_tail_dbc_hz = {leeson.dbc(pair):.6g}")
    print(f"l_pmos_gates_dbc_hz = {leeson.dbc(pmos_gates):.6g}")
    print(f"l_varactor_gates_dbc_hz = {leeson.dbc(varactor_gates):.6g}")
    print(f"corner_circuit_hz = {leeson.equivalent_corner(slow, white, OFFSET_HZ):.6g}")
    print(f"corner_device_hz = {corner:.6g}")
    print(f"l_device_corner_bound_dbc_hz = {leeson.dbc(bound):.6g}")
    print("note: estimate; Leeson's form with device noise from .noise, since ngspice has no periodic noise analysis")
    print("note: the row takes the white part plus the slow sources, each weighted by the frequency slope "
          "of a transient offset; the device-corner figure is a bound")
    print(f"l_1mhz_dbc_hz = {leeson.dbc(circuit):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ModelError, KeyError, ValueError) as error:
        sys.exit(f"phase_noise: {error}")
