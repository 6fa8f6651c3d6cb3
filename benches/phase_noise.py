import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from puttank import leeson, ngspice, oscillator
from puttank.ngspice import SimulationError, need
from puttank.waveform import WaveformError

TARGET_HZ = 2.5e9
OFFSET_HZ = 1e6
FLICKER_HZ = 1e4
VTUNE_V = 0.6
INCLUDES = ("spice/core.spice", "benches/probe.spice")
GATE = "v(xp.xcore.xtuning.gp)"


def probe_deck(code, control):
    return f"""Xp 0 probe code={code} vt={VTUNE_V}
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


def pick_code():
    """The code whose f0 at vtune 0.6 V lies nearest 2.5 GHz, from AC runs."""
    control = "".join(f"alter v.xp.vb0 dc = {code % 2} * hi\nalter v.xp.vb1 dc = {code // 2 % 2} * hi\n"
                      f"alter v.xp.vb2 dc = {code // 4 % 2} * hi\nalter v.xp.vb3 dc = {code // 8 % 2} * hi\n"
                      + ac_lines(f"c{code}", 101, 1.8e9, 3.4e9) for code in range(16))
    figures = ngspice.run("codes", probe_deck(0, control), includes=INCLUDES)
    frequencies = {code: need(figures, f"f0_c{code}")[0] for code in range(16)}
    return min(frequencies, key=lambda code: abs(frequencies[code] - TARGET_HZ))


def tank(code):
    """Tank loss, loaded Q and Kvco at the code, from AC runs."""
    control = (ac_lines("mid", 1601, 1.8e9, 3.4e9)
               + """meas ac gtk find gtl_mid at=f0_mid
* at f0 the capacitive susceptance equals the coil's, so Q is the coil's susceptance over the loss
let bcoil = imag((i(v.xp.vnc) - i(v.xp.vpc)) / (v(xp.tca) - v(xp.tnca)))
meas ac bl find bcoil at=f0_mid
let q = abs(bl) / gtk
echo "gtank = $&gtk"
echo "qloaded = $&q"
"""
               + "alter v.xp.vvt dc = 0.55\n" + ac_lines("low", 1601, 1.8e9, 3.4e9)
               + "alter v.xp.vvt dc = 0.65\n" + ac_lines("high", 1601, 1.8e9, 3.4e9))
    figures = ngspice.run("tank", probe_deck(code, control), includes=INCLUDES)
    f0, gtank, q, low, high = need(figures, "f0_mid", "gtank", "qloaded", "f0_low", "f0_high")
    return f0, gtank, q, abs(high - low) / 0.1


def noise(code, f0):
    """Differential short-circuit noise of the pair at f0 and at 10 kHz, and varactor gate noise at the offset."""
    control = f"""noise v(xp.nsense) vin lin 1 {f0} {f0}
let s_f0 = onoise_spectrum ^ 2
echo "s_active_f0 = $&s_f0"
destroy all
noise v(xp.nsense) vin lin 1 {FLICKER_HZ} {FLICKER_HZ}
let s_low = onoise_spectrum ^ 2
echo "s_active_low = $&s_low"
destroy all
noise {GATE} vin lin 1 {OFFSET_HZ} {OFFSET_HZ}
let vn = onoise_spectrum
echo "gate_noise_v = $&vn"
"""
    figures = ngspice.run("noise", probe_deck(code, control), includes=INCLUDES)
    return need(figures, "s_active_f0", "s_active_low", "gate_noise_v")


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    code = pick_code()
    f0, gtank, q, kvco = tank(code)
    amplitude = oscillator.tank_runs("amplitude", {"osc": (code, VTUNE_V)})["osc"].peak
    s_active, s_low, gate_noise = noise(code, f0)

    factor = leeson.noise_factor(s_active, gtank, temperature)
    # 1/f below the corner, measured against the same white level near f0 that the noise factor uses
    corner = leeson.flicker_corner(s_low, s_active, FLICKER_HZ)
    power = leeson.carrier_power(amplitude, gtank)
    carrier = leeson.leeson(OFFSET_HZ, f0, q, factor, power, corner, temperature)
    # both gates taken as one, which overstates independent resistor noise by up to 3 dB
    varactor = leeson.tuning_noise(kvco, gate_noise, OFFSET_HZ)

    print(f"code = {code}")
    print(f"f0_hz = {f0:.9g}")
    print(f"gtank_ms = {gtank * 1e3:.6g}")
    print(f"q_loaded = {q:.6g}")
    print(f"vdiff_peak_v = {amplitude:.6g}")
    print(f"noise_factor = {factor:.6g}")
    print(f"flicker_corner_hz = {corner:.6g}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.6g}")
    print(f"gate_noise_nv = {gate_noise * 1e9:.6g}")
    print(f"l_leeson_dbc_hz = {leeson.dbc(carrier):.6g}")
    print(f"l_varactor_dbc_hz = {leeson.dbc(varactor):.6g}")
    print("note: estimate; Leeson's form with device noise from .noise, since ngspice has no periodic noise analysis")
    print(f"l_1mhz_dbc_hz = {leeson.dbc(carrier + varactor):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, KeyError) as error:
        sys.exit(f"phase_noise: {error}")
