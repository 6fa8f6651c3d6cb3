# Divide-by-16

The divider takes the buffer's outp through a cap_cmim into a self-biased CMOS inverter, whose rppd feedback from output to input holds it at its trip point. A second inverter of the same device ratio drives the clock of four cascaded TSPC divide-by-2 stages, and an output inverter drives div. Everything runs from vddd.

| port | use |
|---|---|
| in | buffer outp, CML, about 0.4 V peak-to-peak around vdd - 0.25 V |
| en | vddd logic, high to divide |
| div | input frequency over 16, CMOS, 20 fF load |
| vddd, vss | supply and substrate |

With en high the feedback switch is closed and the first inverter amplifies the coupled swing at x, which the clock driver squares up to full CMOS levels at clk. Each TSPC stage is the nine-transistor positive-edge flip-flop with its output fed back to its input, and its output clocks the next stage.

With en low the divider is static, as the design review asks (Design review of the architecture, R7):
- a transmission gate opens the feedback path and a PMOS pulls x to vddd, so the first inverter output is low and clk is high
- with clk high, an NMOS in each stage holds the precharge node b low, so every stage output is driven high
- the output inverter then holds div low

No node sits at a trip point and no dynamic node is left floating at a gate, so only leakage remains.

## Sizes

| device | size | reason |
|---|---|---|
| coupling MIM | 10 x 10 um, 150 fF | 65 to 76% of the buffer swing reaches x |
| first inverter | NMOS 10 um / 0.2 um, PMOS 15 um / 0.13 um | reaches 3.6 GHz at ss_cold |
| feedback resistor | rppd 0.5 x 60 um, 31 kOhm | 16 kOhm loaded the inverter output too much at ss_cold |
| feedback switch | 0.3 um NMOS and PMOS | a few kOhm beside 31 kOhm |
| pull-up on x | PMOS 1 um | x reaches vddd within 5 ns of en falling |
| clock driver | NMOS 3 um / 0.2 um, PMOS 4.5 um / 0.13 um | same ratio and lengths as the first inverter |
| TSPC stage | PMOS 2, 2, 1.5 and 2 um, NMOS 1 and 2 um, all 0.13 um | set by the first stage at 3.2 GHz and ss_cold, repeated in all four |
| hold device in each stage | NMOS 0.3 um | pulls b low with en low, where its precharge PMOS is off |
| output inverter | PMOS 1 um, NMOS 0.5 um | 20 fF at 200 MHz at most |
| wire loads | cparasitic, 2 fF on x, n0 and div, 3 fF on clk, 1 fF on each stage output | estimates |

The slow corners at 1.08 V are the hard case because Vtn + |Vtp| is about 1.1 V there. At its trip point an inverter of 1 um NMOS and 2 um PMOS carries 3 uA at ss_cold, 7 uA at ss_hot, 22 uA at tt and 58 uA at ff_cold, so at ss the self-biased inverter works in weak inversion and its gain at 3.2 GHz is small. An NMOS length of 0.2 um lowers its threshold and raises that current by about 1.8 times, while the PMOS threshold hardly moves with length. The clock driver uses the same lengths and ratio so that its trip point equals the DC level of n0, which is the first inverter's own trip point. A third inverter added gain but also duty-cycle error, and it failed at a lower frequency than two.

The first TSPC stage is not the limit. With a clean CMOS clock in place of the front end it still toggled at 5 GHz at ss_cold, though its output then no longer clocked the second stage. All four stages keep the first stage's sizes, since the whole divider draws 0.42 mA at tt against a budget of 0.9 mA (puttank architecture, section Budgets).

The MIM's bottom plate faces the buffer output, the stronger of the two nodes. The kit's cap_cmim model has no plate parasitic, so it is not simulated.

## Testbench

benches/divider.sp drives the divider from the buffer, which is driven from the same tank-like source as in the buffer testbench (0.3 V peak per side, param fin, 2.5 GHz by default). Both buffer outputs carry 50 fF and div carries 20 fF. The deck runs two transients.

1. en rises at 0.2 ns and the drive runs throughout. After 20 ns of settling the deck reads five rising edges of div at vddd/2 and prints ratio (fin times the time of four div periods, over 4), ratio_min and ratio_max (single periods) and current_ma (vddd current averaged over the four periods).
2. en falls at 8 ns and the drive stops over the next 1 ns. The deck averages the vddd current from 16 to 26 ns into idle_ua and counts the crossings of div at vddd/2 in the same window as idle_toggles.

The divider powers up with en low, where every node is driven. With en high from time zero the operating point of the dynamic stages fails to converge at ss_cold (gmin and source stepping fail, then the transient operating point). It converges with `.option rshunt=1e12`, or with an .ic on the stage outputs.

The waveforms go to divider_wave.txt and divider_idle_wave.txt. A run of both transients takes 15 to 17 s of CPU on one thread at 2.0 GHz and 12 to 15 s at 3.2 GHz.

## Results

The rows come from `signoff sim tools/blocks.toml divider --corner tt,ss_hot,ss_cold,ff_cold --at fin=2.0e9,2.5e9,3.2e9 -j 2`. The idle current is the same run's second transient.

| corner | fin (GHz) | ratio | single periods | current (mA) | idle (uA) | idle toggles |
|---|---|---|---|---|---|---|
| tt | 2.0 | 16.000 | 16.000 to 16.000 | 0.352 | 0.038 | 0 |
| tt | 2.5 | 16.000 | 16.000 to 16.000 | 0.416 | 0.038 | 0 |
| tt | 3.2 | 16.000 | 16.000 to 16.000 | 0.501 | 0.034 | 0 |
| ss_hot | 2.0 | 16.002 | 16.000 to 16.007 | 0.240 | 0.0038 | 0 |
| ss_hot | 2.5 | 16.002 | 16.000 to 16.007 | 0.289 | 0.0039 | 0 |
| ss_hot | 3.2 | 16.002 | 16.000 to 16.007 | 0.339 | 0.0040 | 0 |
| ss_cold | 2.0 | 16.002 | 16.000 to 16.007 | 0.222 | 0.0017 | 0 |
| ss_cold | 2.5 | 16.002 | 16.000 to 16.006 | 0.266 | 0.0018 | 0 |
| ss_cold | 3.2 | 16.001 | 16.000 to 16.005 | 0.305 | 0.0019 | 0 |
| ff_cold | 2.0 | 16.000 | 16.000 to 16.000 | 0.643 | 0.054 | 0 |
| ff_cold | 2.5 | 16.000 | 16.000 to 16.000 | 0.720 | 0.053 | 0 |
| ff_cold | 3.2 | 16.000 | 16.000 to 16.000 | 0.824 | 0.047 | 0 |

A miscounted cycle would show as 15 or 17 in a single period. The excess of up to 0.007 at the ss corners is the delay of the clock path still settling with the bias of x.

Frequency margin, from `signoff sim tools/blocks.toml divider --corner ss_hot,ss_cold --at fin=3.4e9,3.6e9,3.8e9 -j 2`:

| corner | 3.4 GHz | 3.6 GHz | 3.8 GHz |
|---|---|---|---|
| ss_hot | divides by 16 | divides by 16 | divides by 16 |
| ss_cold | divides by 16 | divides by 16 | no div edges |

With the drive at 0.15 V peak per side (`--at fin=3.2e9 --at amp=0.15`) it still divides by 16 at ss_hot and ss_cold.

## Power-up states

TSPC has no reset, so we started the divider with en high from time zero in three forced states and from a supply ramp. These were runs of the deck's first transient in ngspice alone, with en tied high and an .ic on the stage outputs q1 to q4 and the stage nodes a and b:
- all outputs low, a and b at vddd
- outputs alternating from high, a and b in the opposite pattern
- every one of those nodes at vddd/2
- no .ic, vdd, vddd and the reference ramped from 0 over 2 ns, with uic

| corner | fin (GHz) | three forced states | supply ramp |
|---|---|---|---|
| ss_cold | 3.2 | 16.000 each | 15.991 |
| ss_hot | 3.2 | 16.000 each | 15.996 |
| ff_cold | 2.0 | 16.000 each | 16.000 |
| tt | 2.5 | not run | 16.000 |

After the ramp the bias of x is still settling inside the window, which shortens the periods slightly. None of the runs lost or gained a cycle.

## Other runs outside signoff

| case | fin (GHz) | ratio | current (mA) | idle (uA) | idle toggles |
|---|---|---|---|---|---|
| ff, 85 C, 1.08 V, passives bcs | 3.2 | 16.000 | 0.524 | 0.144 | 0 |
| ss, 0 C, 1.08 V, passives bcs | 3.2 | 16.000 | 0.289 | 0.0014 | 0 |
| ff, 0 C, 1.32 V, passives wcs | 3.2 | 16.000 | 0.803 | 0.048 | 0 |
| ss_hot, drive kept on with en low | 3.2 | 16.002 | | 0.021 | 0 |
| ff_cold, drive kept on with en low | 3.2 | 16.000 | | 0.090 | 0 |

The last two rows keep the tank drive running after en falls, so x carries the coupled swing on top of vddd. div stays static.

Not run: mismatch, and the divider inside the whole macro.

## Problems met

- The first front end had a 1.5 um / 3 um self-biased inverter behind 24 fF and a 2 um / 4 um clock inverter. At ss_hot and 3.2 GHz its clock swung only from 0.44 to 1.07 V, and the first stage output ran at about a ninth of the input frequency instead of half. The cause is the weak inversion at the trip point described above. We raised the first inverter to 10 um / 15 um with an NMOS length of 0.2 um and the coupling MIM to 150 fF.
- Hand sweeps with ngspice at ss_cold picked the front end. At 3.4 GHz a PMOS-to-NMOS ratio of 2.5 failed where 1.5 and 2 passed, and an NMOS length of 0.13 um failed where 0.2 um passed. At 3.6 GHz a length of 0.3 um failed, and a chain of three inverters failed where two of the same first inverter passed.
- Adding the estimated wire loads to a 6 um / 9 um first inverter with a 96 fF MIM moved the limit at ss_cold from 3.6 GHz to between 3.2 and 3.4 GHz. The present sizes bring it back to 3.6 GHz.
- With en high at time zero the operating point failed at ss_cold, as described under Testbench. The testbenches now start with en low.
- Single div periods read up to 16.03 input cycles with the window starting at 16 ns. x needs about 14 ns after en rises to settle at its trip point through 31 kOhm, so the window now starts at 20 ns.
- With a 0.3 um pull-up, x took about 8 ns to reach vddd after en fell, and the idle window still held 2.7 uA of inverter current. The 1 um pull-up and a window from 8 ns after en fell read leakage only.
