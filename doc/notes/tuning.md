# Tuning network

Each side of the tank drives a cap_cmim coupling capacitor Cc into an inner gate node. The varactor is an sg13_lv_pmos whose gate sits on that node, whose n-well is tied to vtune and whose source and drain sit on vss. A kit rppd resistor holds the gate at vvar. The gate then sees Vgb = vvar - vtune, so C falls and frequency rises as vtune rises. The block has one section per side and no internal bias levels. The sections up to "What does not meet the targets" describe the first version, with source and drain on vtune and Cc of 30 x 30 um; the last two sections give the change and the figures of the present version.

| port | use |
|---|---|
| tp, tn | tank nodes, one branch each |
| vtune | loop filter voltage, on the varactor wells |
| vvar | gate bias, about 0.85 V from the bias block |
| vss | rppd body |

## Sizes

| device | size | reason |
|---|---|---|
| Cc | 30 x 30 um, 1.35 pF | twice Cv at vtune 0.6 V, which gives 450 fF and 153 fF/V at tt |
| varactor | 4 x (52 um / 1 um, 26 fingers of 2 um) | Cv 673 fF at vtune 0.6 V, L of 1 um for the flatter C-V |
| bias resistor | rppd 0.5 x 59 um, 30 kOhm | 15 uS at the tank, gate bias corner at 2.6 MHz |
| vvar | 0.85 V | top of the 0.3 to 0.85 V range of the bias block, closest to flat band |

The MIM bottom plate faces the tank, so its substrate capacitance adds to the fixed tank capacitance and does not dilute the varactor. The kit allows a MIM down to 1.14 um wide and 1.30 um² (rules MIM.a and MIM.f of the kit's KLayout DRC deck) and up to 5625 um², and the model adds 40 aF per um of perimeter to 1.5 fF/um².

The 30 kOhm resistor and Cc + Cv form a high-pass corner at about 2.6 MHz. Above it the gate partly follows vtune, so the loop sees its VCO gain fall to about two thirds. The resistor accounts for about 15 uS of the branch loss and the MIM's 55 mOhm for about 3 uS. The resistor's noise is still to be computed.

## Device C-V

We swept one device of 20 um (10 fingers of 2 um) with its gate behind a 1 Ohm source, and read C from Im(Y)/omega at 2.5 GHz over Vgb -1.2 to +1.2 V. The flat band is read as the steepest point of the accumulation side. Each row comes from `signoff sim tools/blocks.toml tuning_cv --corner CORNER`, with C in fF and slopes in fF/V.

| L (um) | corner | C at -1.2 V | C min, at Vgb | flat band (V) | C at 0 V | C at 0.45 V | slope at 0 V | slope at 0.45 V | ratio |
|---|---|---|---|---|---|---|---|---|---|
| 0.13 | tt | 29.3 | 17.6 at +0.375 | 0.825 | 18.1 | 17.7 | -1.9 | 1.2 | n/a |
| 0.5 | tt | 123.0 | 35.5 at -0.15 | 0.85 | 36.1 | 42.6 | 6.2 | 29.0 | 4.67 |
| 0.5 | ss_hot | 118.6 | 35.1 at -0.125 | 0.80 | 35.8 | 43.7 | 7.5 | 36.3 | 4.82 |
| 0.5 | ss_cold | 120.2 | 34.3 at -0.225 | 0.875 | 35.2 | 41.2 | 5.9 | 25.9 | 4.38 |
| 0.5 | ff_cold | 127.0 | 36.3 at -0.125 | 0.875 | 36.8 | 42.6 | 5.4 | 26.2 | 4.83 |
| 1.0 | tt | 244.9 | 57.1 at -0.15 | 0.85 | 58.8 | 73.8 | 16.2 | 63.0 | 3.89 |
| 1.0 | ss_hot | 236.3 | 57.4 at -0.125 | 0.825 | 59.1 | 76.9 | 18.5 | 77.5 | 4.19 |
| 1.0 | ss_cold | 239.6 | 55.0 at -0.225 | 0.875 | 57.5 | 71.4 | 15.4 | 56.8 | 3.69 |
| 1.0 | ff_cold | 252.6 | 58.0 at -0.125 | 0.875 | 59.3 | 73.2 | 14.9 | 57.6 | 3.87 |

With vvar at 0.85 V, Vgb runs from 0.45 V at vtune 0.4 V to 0 V at vtune 0.85 V, which is depletion. The bare slope there falls 3.7 to 4.2 times at L = 1 um and 4.4 to 4.8 times at 0.5 um. At 0.13 um the C minimum moves up to Vgb +0.275 to +0.425 V at every corner, so the slope changes sign inside the window and that length is useless here. We took L = 1 um. Longer devices flatten a little more (hand sweeps gave a ratio of about 3.5 at 5 um), but we kept the length moderate for the sake of loss in real silicon.

## Branch at four corners

The branch testbench drives tp and tn in antiphase through 25 Ohm, feeds vvar through 8.5 kOhm (100 uA into rppd) and steps vtune from 0 to 1.2 V in 50 mV steps. It reads each side's Y at the pin. Slopes are over each 50 mV step from 0.40 to 0.85 V. The base rows come from `signoff sim tools/blocks.toml branch --corner CORNER`, and the others add `--at vvar=0.765` or `--at vvar=0.935`.

| corner | vvar (V) | C at 0.4 V (fF) | C at 0.6 V (fF) | C at 0.8 V (fF) | slope at 0.6 V (fF/V) | slope min (fF/V) | slope max (fF/V) | ratio | G at 0.6 V (uS) | Q at 0.6 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.85 | 490.2 | 449.8 | 425.8 | 153.3 | 85.3 | 246.7 | 2.89 | 17.9 | 396 |
| ss_hot | 0.85 | 520.5 | 469.8 | 440.4 | 189.3 | 103.9 | 313.7 | 3.02 | 17.3 | 426 |
| ss_cold | 0.85 | 495.5 | 455.4 | 431.3 | 153.6 | 86.6 | 243.6 | 2.81 | 17.7 | 403 |
| ff_cold | 0.85 | 468.6 | 434.0 | 413.3 | 132.1 | 73.1 | 210.3 | 2.88 | 18.2 | 375 |
| tt | 0.765 | 470.2 | 438.1 | 418.9 | 123.7 | 66.9 | 193.2 | 2.89 | 18.1 | 381 |
| tt | 0.935 | 516.4 | 464.3 | 434.5 | 191.2 | 107.1 | 327.0 | 3.05 | 17.6 | 415 |
| ss_hot | 0.935 | 554.3 | 487.8 | 451.0 | 239.0 | 131.2 | 421.8 | 3.22 | 17.1 | 449 |
| ss_cold | 0.935 | 521.2 | 469.9 | 440.0 | 190.4 | 108.1 | 319.7 | 2.96 | 17.5 | 421 |
| ff_cold | 0.765 | 451.6 | 423.9 | 407.4 | 106.7 | 54.8 | 165.9 | 3.03 | 18.5 | 361 |

The last three rows are the corners with vvar moved by the rppd corner, as the bias block will move it. At tt a 10% change in vvar moves C at 0.6 V by -2.6% and +3.2% and the slope at 0.6 V by -19% and +25%. This is because a vvar step only shifts the whole curve along vtune. The gate sits at vvar within 5 uV in every run.

With 1.93 pF per side at 2.5 GHz, 1 fF/V of branch slope is about 0.65 MHz/V of Kvco. Over 0.4 to 0.8 V this gives an estimated local Kvco of 63 to 160 MHz/V at tt, 77 to 203 at ss_hot, 64 to 158 at ss_cold and 54 to 136 at ff_cold with vvar fixed. With vvar following the rppd corner it gives 97 to 273 at ss_hot, 80 to 207 at ss_cold and 43 to 107 at ff_cold.

## What does not meet the targets

The capacitance (450 fF) and the slope at 0.6 V (153 fF/V) meet their targets at tt. The slope ratio over 0.4 to 0.85 V is 2.8 to 3.2 at the four corners against the 1.4 aimed for, so the Kvco rows (70 to 150 MHz/V) cannot pass with this branch.

- Cc does not flatten the slope enough. With Cc at 0.4 Cv and the branch kept at 450 fF, a hand ngspice run of the tt branch deck gave a ratio of 2.55 and only 55 fF/V at 0.6 V. As Cc shrinks, the ratio tends to about 2.4 at L = 1 um while the slope falls toward zero, because the bare capacitance changes by only about 25% across the window. Meeting 155 fF/V inside 0.55 pF needs Cc of about 2 Cv, where the ratio is close to the bare one.
- Staggered sections cannot help while their levels lie below vvar. A lower level moves its section toward the C minimum, where its slope first shrinks and then reverses. A second section at 0.75 V raised the ratio to 3.2, and one at 0.65 V made the total slope negative at high vtune (sums of the tt C-V with Cc at 2 Cv).
- A flat slope needs the window near flat band (Vgb about 0.85 V), so vvar would have to be about 1.3 to 1.5 V. Even there a single section reaches only about 1.9, because the steep part of the kit's C-V is only about 0.5 V wide (half the peak slope at Vgb 0.68 and 1.15 V, L = 1 um, tt).
- vvar that follows rppd shifts the window by about 85 mV and widens the spread across corners to about 55 to 420 fF/V.

Frequency turns back at the top of vtune. The C minimum lies at vtune 1.00 V at tt and at 0.95 V at ff_cold, and at 0.90 V at ff_cold once vvar drops to 0.765 V. Above it C rises again, which reverses the loop's sign. The vtune_at_target window reaches 0.9 V, so this matters at ff_cold.

The kit's RF variant of the same device (rfmode=1, which adds the gate and well resistances) behaves very differently. A hand run of the tt branch deck with it gave 218 fF at 0.6 V, a slope of the wrong sign and a loss of 1.77 mS per side (Q about 2). The depletion charge must reach the well contact through the well resistance. All figures above use the default model, as every bench of the project does. The extracted core should be checked against this before the tuning network is drawn.

## Source and drain on vss

In the first version the source and drain sat on vtune, so above vtune of about 0.8 V the gate fell far enough below them for the channel to invert, and C rose again. In the transient the tank swing at the gate (about two thirds of it through Cc of 2 Cv) moved that turn to vtune 0.8 V. The tuning bench at tt read 2.5064 GHz at 0.8 V and 2.4913 GHz at 0.9 V, a local Kvco from 178 MHz/V down to -151 MHz/V (`signoff run signoff/puttank.toml`, tuning bench, code 8).

With source and drain on vss the gate stays above them, so the channel never inverts and C keeps falling through depletion. The p+ junctions to the well are reverse-biased by vtune and load vtune only. The AC branch run at tt then falls monotonically from 718 fF at vtune 0 to 380 fF at 1.2 V (`signoff sim tools/blocks.toml branch --corner tt`, Cc 30 x 30 um).

## Kvco at four corners

Each row is a local Kvco over vtune 0.4 to 0.8 V from the transient sweep of the tuning bench, at the code of its own search at vtune 0.6 V.

| attempt | change | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| 1 | source and drain on vtune, Cc 30 x 30 um, vvar from a PMOS mirror into rppd | 15.7 to 178 | not run | not run | not run | `signoff run signoff/puttank.toml` |
| 2 | source and drain on vss, Cc 30 x 30 um | 86.0 to 174.6 | not run | not run | not run | tuning bench of a scratch variant at tt |
| 3 | Cc 26 x 26 um (1.0 pF, 141 fF/V at 0.6 V in the AC run), vvar from the reference pin | 69.3 to 137.3 | 107.6 to 225.1 | 82.2 to 168.0 | 51.3 to 95.0 | `signoff run signoff/puttank.toml` |

Within one corner the slope now varies about 2 to 1 over the window, close to the 150/70 that the two rows allow. Across corners it moves about 2.3 times, because vvar and the flat band move in opposite directions. vvar is the reference diode's Vgs plus 0.25 V of rppd, so it is highest at ss_hot (0.98 V) and lowest at ff_cold, while the device's flat band is lowest at ss_hot (0.80 V). At ss_hot the window then sits nearest flat band, where the slope is steepest. The kvco rows stay on the pending list with these figures. The next step is a vvar that follows the flat band over temperature and holds still over process, rather than one that follows the NMOS threshold and the rppd sheet.

vtune_at_target is met at every corner with the bench's own code (0.537 V at ss_cold to 0.669 V at ff_cold).
