# CML output buffer

The buffer is one NMOS differential pair with rppd loads to vdd and an NMOS tail mirrored from the 100 uA that the bias block sources into ibias. The tank sits near 0.45 V, which leaves an input pair no tail headroom, so each input is AC-coupled through a cap_cmim and biased through an rppd from a bias node that the buffer makes itself. outp and outn each drive the serializer clock input (50 fF), and outp also drives the divider.

| port | use |
|---|---|
| inp, inn | tank nodes, about 0.45 V common mode and 0.3 to 0.6 V peak per side |
| outp, outn | CML clock, outp follows inp |
| ibias | 100 uA in from a PMOS mirror of the bias block, into a diode-connected NMOS |
| vdd, vss | supply and substrate |

## Sizes

| device | size | reason |
|---|---|---|
| coupling MIM | 10 x 10 um, 150 fF | 84 to 86% of the tank swing reaches the gate (tt and ss_cold) |
| gate resistor | rppd 0.5 x 40 um, 21 kOhm | high-pass corner near 40 MHz |
| pair | 16 um / 0.13 um, 8 fingers | Vgs 0.7 V at 0.5 mA at ss_cold, 25 fF seen by the tank |
| loads | rppd 2 x 3.6 um, 500 Ohm | 0.5 V full swing, common mode 0.25 V below vdd |
| reference diode | 8 um / 0.5 um, 4 fingers | 100 uA |
| tail | 80 um / 0.5 um, 40 fingers | 10 to 1 |
| bias replica | 0.4 um / 0.13 um on rppd 26 kOhm, fed by rppd 16 kOhm | gate bias one Vgs above the tail headroom, 12 uA |
| foot switch | 8 um / 0.13 um under the replica, gate on the reference diode | the replica leg is off with en low, when no reference flows |
| wire loads | cparasitic, 5 fF per output, 2 fF per gate, 3 fF on the tail | estimates |

The product of load resistance and tail current sets both swing and common mode, and the common mode window of 0.75 to 1.15 V bounds it on both sides. With the rppd and supply corners it must stay between about 0.38 and 0.6 V at tt. We took 0.5 V, which leaves 80 mV to the low end at ss_hot and 65 mV to the high end at ff_cold.

The gate bias comes from a copy of the pair device, at the pair's current density, stacked on an rppd. The gates then sit one pair Vgs above the tail headroom, so the bias follows the pair threshold more than vdd. At 1.08 V and 0 C the pair needs 0.7 V of Vgs, and the tail keeps 0.24 V (lowest point of the tail node in a transient at ss_cold). The gate bias is 0.94 V at ss_cold, 1.01 V at tt and 1.08 V at ff_cold. A plain divider from vdd set for the same headroom at ss_cold would put the gates 0.07 V higher at ff_cold, deeper into triode at the input peaks.

The tail runs at 0.23 to 0.44 V of Vds against 0.43 to 0.53 V on the diode, so it delivers 8.8 to 10.4 times the reference rather than 10. Widening both devices from 4 and 40 um to 8 and 80 um lowered Vdsat and recovered 2 to 6%. L of 1 um gained only 3% more at 0.25 V of Vds, for twice the area.

Both coupling MIMs have their bottom plate on the tank side, where the plate's substrate capacitance adds to the tank. The kit's cap_cmim model carries no plate parasitic, so the input capacitance below leaves it out.

## Testbench

benches/buffer.sp drives each input from a parallel tank of the coil (2 nH with 6.28 Ohm) and a capacitor tuned to fin, through 200 Ohm, with the source scaled so that the tank reaches 0.3 V peak. The reference is a PMOS mirror from an ideal 100 uA sink. Each output carries 50 fF, and outp carries a divider instance, started with en low. After an AC run at fin, the transient settles for 10 ns and measures 20 cycles between zero crossings of outp - outn.

| figure | meaning |
|---|---|
| swing_p_v, swing_n_v | peak-to-peak at outp and outn |
| cm_v | mean of (outp + outn)/2 |
| duty_pct | share of time with outp above outn, summed over 20 cycles |
| current_ma | vdd current of the buffer, bias replica included |
| cin_ff | capacitance per side at fin, from the fundamentals of input current and voltage |
| cin_small_ff | the same from the AC run at the operating point |
| vin_peak_v | peak at inp, as a check of the drive |

The waveforms go to buffer_wave.txt. A run takes 8 to 10 s of CPU on one thread.

## Results

All rows come from `signoff sim tools/blocks.toml buffer --corner tt,ss_hot,ss_cold,ff_cold --at fin=2.2e9,2.5e9,2.8e9 -j 2`, which runs the deck as bench buffer. The input peak was 0.300 to 0.304 V in every run.

| corner | fin (GHz) | swing outp (V) | swing outn (V) | cm (V) | duty (%) | current (mA) | cin (fF) | cin small-signal (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.2 | 0.426 | 0.501 | 0.958 | 49.94 | 0.979 | 25.2 | 29.3 |
| tt | 2.5 | 0.406 | 0.495 | 0.958 | 49.95 | 0.979 | 25.0 | 29.0 |
| tt | 2.8 | 0.385 | 0.487 | 0.958 | 49.97 | 0.979 | 24.8 | 28.7 |
| ss_hot | 2.2 | 0.433 | 0.503 | 0.833 | 49.99 | 0.905 | 24.8 | 28.6 |
| ss_hot | 2.5 | 0.415 | 0.495 | 0.833 | 49.99 | 0.905 | 24.6 | 28.2 |
| ss_hot | 2.8 | 0.397 | 0.486 | 0.833 | 49.98 | 0.905 | 24.4 | 27.9 |
| ss_cold | 2.2 | 0.438 | 0.502 | 0.841 | 50.00 | 0.886 | 25.0 | 29.8 |
| ss_cold | 2.5 | 0.421 | 0.494 | 0.841 | 49.98 | 0.886 | 24.8 | 29.4 |
| ss_cold | 2.8 | 0.405 | 0.485 | 0.841 | 49.97 | 0.886 | 24.6 | 29.0 |
| ff_cold | 2.2 | 0.429 | 0.494 | 1.084 | 49.93 | 1.059 | 25.5 | 29.5 |
| ff_cold | 2.5 | 0.409 | 0.488 | 1.084 | 49.93 | 1.059 | 25.3 | 29.3 |
| ff_cold | 2.8 | 0.388 | 0.482 | 1.084 | 49.94 | 1.059 | 25.1 | 29.0 |

The lowest swing is 0.385 V at outp, which carries the divider's 150 fF coupling MIM on top of its 50 fF. The duty cycle stays within 0.08% of 50 although the two outputs are loaded unequally. Power at tt is 1.17 mW.

The deck also ran in ngspice alone at the crossings, at 2.5 GHz:

| case | swing outp (V) | swing outn (V) | cm (V) | duty (%) | current (mA) | cin (fF) |
|---|---|---|---|---|---|---|
| ff, 85 C, 1.08 V, passives bcs | 0.379 | 0.450 | 0.857 | 49.99 | 0.989 | 24.7 |
| ss, 0 C, 1.08 V, passives bcs | 0.364 | 0.425 | 0.881 | 49.97 | 0.889 | 23.3 |
| ff, 0 C, 1.32 V, passives wcs | 0.455 | 0.565 | 1.037 | 49.88 | 1.054 | 27.1 |

Not run: mismatch, noise and the buffer's kickback into a real tank (the testbench tank is ideal apart from the coil's R).

## Problems met

- The first testbench fed each input from an ideal sine through the 2 nH coil in series. That source has a high impedance at the harmonics, and the input capacitance and the divider's kickback rang on it with about 50 mV at outp, which also made the runs take 45 s. The parallel tank described above gives clean waveforms and 8 to 10 s runs.
- With 4 and 40 um mirror devices the tail gave only 0.80 mA at ss_hot (DC operating point), from channel-length modulation at 0.24 V of Vds. Wider devices and about 15 mV more tail headroom raised the transient mean to 0.89 to 0.90 mA at the ss corners and 0.98 mA at tt, bias replica included. A ratio of 10.5 reached 1.02 mA at tt, but then the buffer took 1.23 mW against its 1.2 mW budget, so we kept 10 (puttank architecture, section Budgets).
- The first deck read the input capacitance with the wrong sign of the fundamental's imaginary part (-24 fF). The formula now takes Im(I/V) with I and V as cosine minus j times sine components.
