# Tuning network

Each side of the tank drives a cap_cmim coupling capacitor Cc into a gate node that carries repeated
single-finger sg13_lv_pmos varactors on the kit's RF card (rfmode=1). Every varactor has its n-well
on vtune and its source and drain on vss, and an rhigh resistor holds its gate node at vvar. The gate
sees Vgb = vvar - vtune, so C falls and frequency rises as vtune rises, and the gate never falls
below source and drain, so the channel never inverts. vvar comes from the trim ladder of the bias
block, which the calibration sets. The cell also holds the tank's fixed trim MIM, so the band centre
is set inside the drawn cell.

`spice/tuning.spice` is typed out by `tools/tuning_cell.py`. Edit the script's sizes and run it
again to change the cell.

| port | use |
|---|---|
| tp, tn | tank nodes |
| vtune | loop filter voltage, on every varactor well |
| vvar | gate bias from the bias block |
| vss | source and drain of the varactors, resistor bodies, trim bottom plates |
| vddd | supply of the clamp inverter and the bypass gates |
| clamp | high while calibration runs, shorts the outer seven eighths of each gate resistor |

## Devices

The list is per side, and the N side mirrors the P side.

| device | count per side | size | reason |
|---|---|---|---|
| varactor | 28 | sg13_lv_pmos 8 um by 1 um, ng=1, rfmode=1 | Q 9.0 to 9.7 at Vgb 0.25 V over the corners, 30 fF each |
| Cc | 1 | cap_cmim 28 by 28 um, about 1.18 pF | about 1.4 Cv at vtune 0.6 V, sets Kvco |
| gate resistor | 2 in series | rhigh 0.5 by 25.25 um (69 kOhm) from the gate to the tap, 0.5 by 176.75 um (481 kOhm) from the tap to vvar | gate bias corner 143 kHz at tt with Cc + Cv; the gates settle through 69 kOhm within the calibration's 2 us wait |
| gate bypass | 1 | sg13_lv_nmos 0.5 by 0.13 um and sg13_lv_pmos 1 by 0.13 um | joins the tap to vvar while clamp is high, passes vvar at 0.8 to 1.0 V |
| fixed trim | 1 | cap_cmim 12.5 by 12.5 um, about 236 fF | centres the band (coverage at four corners and at ff, 85 C, 1.08 V, see Removal of the b3 section) |

Shared by both sides is the clamp inverter (NMOS 0.5 um and PMOS 1 um, both 0.13 um long), which
drives the bypass gates only. The cell holds 56 varactor instances in all, each with rfmode=1.

## Varactor on the RF card

The RF card adds gate, well and junction resistances. Its well resistance per instance goes with
ng/w while C goes with w times L, so the well RC of an instance goes with ng times L and a single
finger is best. We swept single-finger instances from `signoff sim tools/blocks.toml varactor_rf
--corner CORNER` (source and drain on ground, well at 0.6 V, C and Q at 2.5 GHz). At tt:

| instance | C at Vgb 0.25 V (fF) | Q at Vgb 0.25 V | Q at Vgb 0.45 V | flat band (V) | slope ratio, Vgb 0.45 to 0 V |
|---|---|---|---|---|---|
| 4 um by 1 um | 16.0 | 9.9 | 7.9 | 0.825 | 3.83 |
| 8 um by 1 um | 30.3 | 9.4 | 7.6 | 0.825 | 3.82 |
| 12 um by 1 um | 44.6 | 8.5 | 6.9 | 0.800 | 3.80 |
| 16 um by 1 um | 58.9 | 7.6 | 6.2 | 0.800 | 3.76 |
| 24 um by 1 um | 92.2 | 5.3 | 4.5 | 0.775 | 3.53 |
| 8 um by 1.5 um | 40.5 | 5.9 | 4.8 | 0.775 | 3.44 |
| 8 um by 1 um, default card | 26.7 | above 10^4 | above 10^4 | 0.850 | 3.96 |

An earlier sweep of the same bench gave Q 24.9 for 4 um by 0.5 um (slope ratio 4.90) and Q 4.3 for
4 um by 2 um (ratio 3.13). Beyond 8 um the gate resistance takes Q down, and a longer channel
lowers Q faster than it flattens the curve. We took 8 um by 1 um, the widest instance that keeps Q
near 9 at every corner (9.41 at tt, 9.00 at ss_hot, 9.69 at ss_cold and 9.55 at ff_cold), so the
layout draws 28 instances per side rather than about 56 at 4 um. The RF card also reads about
13% more C than the default card for the same drawn width.

## Branch at four corners

`signoff sim tools/blocks.toml branch --corner CORNER --samples 0 -j 1` drives tp and tn in
antiphase and takes vvar from the bias block at the middle trim code 8. C includes the fixed trim,
so Q is that of the whole cell. The slope is over 0.1 V about each point, signed so that a falling C
is positive. On the present cell (extracted view, trim MIM 12.5 um):

| corner | vvar (V) | C at 0.4 V (fF) | C at 0.6 V (fF) | C at 0.8 V (fF) | slope at 0.4 V (fF/V) | slope at 0.6 V (fF/V) | slope at 0.8 V (fF/V) | Q at 0.6 V | gate noise at 1 MHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.861 | 766.7 | 728.4 | 703.9 | 245.8 | 151.1 | 97.8 | 24.4 | 12.5 |
| ss_hot | 0.759 | 798.0 | 761.4 | 738.1 | 231.8 | 144.8 | 94.2 | 25.0 | 12.6 |
| ss_cold | 0.891 | 809.5 | 767.8 | 741.1 | 268.7 | 164.0 | 107.0 | 24.0 | 9.9 |
| ff_cold | 0.902 | 725.4 | 688.8 | 665.3 | 235.7 | 144.0 | 94.5 | 24.5 | 14.0 |

Within each corner the slope falls by a factor of about 2.5 from 0.4 to 0.8 V. Across the corners
the slope at 0.6 V spreads by 14%, and ss_cold is the steepest. Q is about 24 against 21 before,
because the trim MIM, which adds C without loss, grew and the section's varactors are gone.

The earlier cell, on the schematic with the b3 section parked, the trim MIM at 10.4 um and vvar
from the untrimmed bias, read:

| corner | vvar (V) | C at 0.4 V (fF) | C at 0.6 V (fF) | C at 0.8 V (fF) | slope at 0.6 V (fF/V) | slope ratio, 0.40 to 0.85 V | Q at 0.6 V | gate noise at 1 MHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.839 | 739.4 | 703.2 | 679.6 | 144.7 | 2.38 | 21.1 | 12.2 |
| ss_hot | 0.745 | 766.7 | 731.0 | 707.9 | 142.3 | 2.30 | 21.1 | 12.2 |
| ss_cold | 0.870 | 774.7 | 735.1 | 709.3 | 157.8 | 2.38 | 20.6 | 9.7 |
| ff_cold | 0.876 | 703.4 | 669.4 | 647.1 | 135.9 | 2.36 | 21.6 | 13.6 |

Computed, 4kT/R of 550 kOhm over 2 pi f (Cc + Cv) with about 2.0 pF gives 13.7 nV/rtHz at 1 MHz
at tt, against 12.2 nV/rtHz from .noise, so the rhigh resistor makes its noise there.

## Band centre

The trim moved from the core into this cell and shrank from 16 um to 9.35 um, because the RF pair
and the heavier branch added capacitance. Figures from `signoff sim signoff/puttank.toml amplitude
--corner CORNER`, with the pair on the RF card as described under Runs:

| corner | code 0 at vtune 0.85 V (GHz) | code 15 at vtune 0.35 V (GHz) | amplitude, worst code (V) |
|---|---|---|---|
| tt | 2.7400 | 2.3274 | 0.866 |
| ss_hot | 2.7610 | 2.2948 | 0.733 |
| ss_cold | 2.7436 | 2.2847 | 0.779 |
| ff_cold | 2.7389 | 2.3697 | 0.946 |

coverage_top (at least 2.61 GHz) holds with 129 MHz to spare and coverage_bottom (at most
2.39 GHz) with 20 MHz, both worst at ff_cold. The code step is at least 19 MHz at vtune 0.35, 0.6
and 0.85 V at every corner (`kvco_ac` bench), so frequency falls monotonically with the code with
the section switching at code 8.

The final pair (two RF-card instances a device and a 52 times tail) added about 95 fF per side, and the
amplitude bench on the merged core read as below (`signoff sim signoff/puttank.toml amplitude --corner
CORNER --samples 0 -j 1`, trim 9.35 um). The tt and ss_hot rows ran with the first rail estimate of the
drawn core (11.3 fF per side), the others with the present one (17.5 fF).

| corner | code 0 at vtune 0.85 V (GHz) | code 15 at vtune 0.35 V (GHz) | amplitude, worst code (V) |
|---|---|---|---|
| tt | 2.7362 | 2.3165 | 1.014 |
| ss_hot | 2.8108 | 2.3215 | 0.862 |
| ss_cold | 2.7675 | 2.2943 | 0.906 |
| ff_cold | 2.6836 | 2.3240 | 1.128 |

At ff, 85 C and 1.08 V code 15 then read 2.3979 GHz, above the 2.39 GHz of coverage_bottom, so the
trim grew to 10.4 um (crossings note). The sign-off corners' figures with that trim are in the README.

## Gate bias corner and settling

The 550 kOhm rhigh resistors put the corner with Cc + Cv at about 143 kHz at tt and below 210 kHz at
bcs (rhigh 25% low, MIM 10% low), under the 300 kHz that the loop needs. The gate time constant is
then about 1.1 us at tt.

The settle bench (`signoff sim signoff/puttank.toml settle --corner tt`) also prints the gate
node. With the resistors alone the gate read 0.682 V at 2 us against 0.830 V at 6 us at tt, 148 mV
short, and 103 mV short at ss_hot, so the gates were not settled when calibration counts. The b3
section's gates moved between vss and vvar with the same 1.1 us time constant whenever the search
set or cleared b3.

Each gate resistor is therefore split at a tap one eighth of the way from the gate, 69 kOhm from
the gate and 481 kOhm from vvar. While clamp is high a transmission gate (NMOS 0.5/0.13 um, PMOS
1/0.13 um) joins the tap to vvar, as the bias block bypasses its filters, so clamp and vddd are
ports of the tuning cell and clamp a port of the core. The gates then settle through 69 kOhm. The
switch sits at the tap and not on the gate node, because the gate swings about 0.5 V peak to peak
and a switch there rectifies that swing (Counting state with clamp high, below). The settle bench
reads at 2 us against 6 us (`signoff sim signoff/puttank.toml settle --corner CORNER --samples 0 -j 1`,
commit c5c278b):

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| settle_tail | at most 1% | 0.003% | 0.019% | 0.040% | 0.0001% |
| settle_vvar | at most 10 mV | 0.14 mV | 0.30 mV | 0.46 mV | 0.01 mV |
| settle_gate | at most 10 mV | 0.48 mV | 0.97 mV | 2.66 mV | 0.03 mV |

clamp_error read 1.76 mV at tt (`signoff sim signoff/puttank.toml clamp --corner tt --samples 0 -j 1`).

The other corners are in the README's results. With the RF varactors these two microsecond benches
took 13 to 15 minutes a corner, held near 6 ps steps by the card's charge states. Both decks now
set a charge tolerance of 1 pC, which left vtune of a 20 ns clamp run at tt within 0.1 mV of the
default and brings each run to under 20 s.

## Loss at start-up

The RF card makes the varactors lossy near the flat band, which vtune 0 V reaches. The branch bench
reads 1.43 mS per side at vtune 0 V at tt, against 0.52 mS at 0.6 V. The start-up bench
(`signoff sim signoff/puttank.toml startup --corner CORNER`, pair on the RF card) gives a safety
factor of 2.19 at tt and 1.78 at ss_hot, both at code 15 and vtune 0 V, where the tank loses
9.16 and 9.36 mS. The startup row (at least 2) therefore misses at ss_hot with this cell and the
present pair sizes.

## Kvco

Within one corner the local Kvco still falls about 1.9 to 1 across vtune 0.4 to 0.8 V. The rows
allow 150/70 = 2.14 for the product of that window ratio and the spread across corners. The branch
now sits on the RF card, vvar follows the flat band over process, and a section switched by b3 adds
slope at the high codes, where a bcs MIM corner puts the calibrated code.

The attempts below were judged by `signoff sim tools/blocks.toml kvco_ac --corner CORNER`, a
small-signal estimate that picks the code nearest a target frequency at vtune 0.6 V and takes f0
from Im(Y) = 0 at vtune 0.4 to 0.8 V. At the time of attempts 4 to 6 its target was 2.55 GHz, which
picked codes one below the transient search. We then moved the target to 2.52 GHz from the
amplitude bench's frequencies. Figures are MHz/V as min to max, with the code in parentheses.
Attempts 1 to 3 are those of the first landing, on the default card.

| attempt | change | tt | ss_hot | ss_cold | ff_cold | worst window ratio | max over min, all corners |
|---|---|---|---|---|---|---|---|
| 1 | source and drain on vtune, Cc 30 um, vvar from a PMOS mirror into rppd (tuning bench) | 15.7 to 178 | not run | not run | not run | | |
| 2 | source and drain on vss, Cc 30 um (tuning bench) | 86.0 to 174.6 | not run | not run | not run | | |
| 3 | Cc 26 um, vvar from the reference pin (tuning bench) | 69.3 to 137.3 | 107.6 to 225.1 | 82.2 to 168.0 | 51.3 to 95.0 | 2.0 | 4.39 |
| 4 | RF card, 28 instances of 8 um, Cc 30 um, vvar from the junction (6 um), trim 11.5 um | 79.7 to 144.3 (6) | 69.9 to 145.5 (5) | 87.9 to 169.4 (4) | 73.1 to 137.6 (8) | 2.08 | 2.42 |
| 5 | as 4, with a section of 4 instances behind 12 um of Cc switched by b3, trim 9.35 um | 82.0 to 149.0 (6) | 72.8 to 140.7 (5) | 90.7 to 166.6 (4) | 81.1 to 156.1 (8) | 1.93 | 2.29 |
| 6 | as 5, junction 3 um (vvar 18 mV higher), Cc 28 um | 76.4 to 140.2 (7) | 75.9 to 122.3 (6) | 77.1 to 159.7 (5) | 80.3 to 146.2 (9) | 2.07 | 2.10 |

The section lowered the spread between ss and ff. Raising vvar moved ss_hot's window toward the flat
band, where the curve is flatter behind Cc. Attempt 6 is the first whose overall ratio fits inside
2.14, but its ss_cold maximum sits above 150 MHz/V and the estimate is not the row.

The rows themselves come from the tuning bench on attempt 6, `signoff sim signoff/puttank.toml tuning
--corner CORNER`:

| corner | code | kvco_min (MHz/V) | kvco_max (MHz/V) | window ratio | vtune_at_target (V) |
|---|---|---|---|---|---|
| tt | 8 | 65.6 | 122.5 | 1.87 | 0.575 |
| ss_hot | 8 | 69.1 | 127.0 | 1.84 | 0.738 |
| ss_cold | 7 | 68.7 | 127.4 | 1.85 | 0.514 |
| ff_cold | 9 | 59.0 | 109.8 | 1.86 | 0.511 |

kvco_max and vtune_at_target are met at every corner. kvco_min misses at every corner, worst at
ff_cold with 59.0 MHz/V. Every corner has a window ratio of 1.84 to 1.87. tt, ss_hot and ss_cold lie
within 4% of each other, and ff_cold sits about 14% lower, so the budget is 1.87 x 1.16 = 2.16
against 2.14 (127.4 over 59.0 across the corners).

- The transient reads Kvco about 14% under the small-signal estimate at tt (65.6 to 122.5 MHz/V at
  code 8 against 76.4 to 140.2 at code 7), so attempts 4 to 6 aimed low.
- The search put the code at 7 (ss_cold), 8 (tt and ss_hot) and 9 (ff_cold). The cap corner moves
  the code by one or two steps only, so b3 turns the section on at tt, ss_hot and ff_cold alike and
  cancels little of the MIM term. A section switched at code 10 would sit one code from tt and from
  ff_cold, well inside the landing error and the tank spread that calibration must cover.
- The 14% left at ff_cold is about the MIM term that Cc/(Cc + Cv) predicts.
- A uniform scale of the slope cannot fit both rows while that term stays. Lifting ff_cold to
  70 MHz/V takes 19% more slope, which puts ss_cold at about 151 MHz/V.

On the merged core (final pair, drawn rails, clamp bypass, trim 10.4 um) the tuning bench reads
(`signoff sim signoff/puttank.toml tuning --corner CORNER --samples 0 -j 1`):

| corner | code | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) |
|---|---|---|---|---|
| tt | 7 | 66.2 | 125.1 | 0.597 |
| ss_hot | 8 | 74.1 | 138.6 | 0.626 |
| ss_cold | 7 | 72.8 | 139.1 | 0.573 |
| ff_cold | 6 | 60.8 | 116.2 | 0.547 |

With the 9.35 um trim the codes were 8, 9, 8 and 7, and ss_cold at code 8, with the b3 section on, read
154.6 MHz/V at vtune 0.4 to 0.5 V, over kvco_max. The larger trim moved tt and ss_cold below code 8. The
figures move with the code that the search lands on, which is the landing error that the architecture
allows for.

So kvco_min stays missed after three attempts on this structure, with 60.8 MHz/V at ff_cold on the
merged core as its present figure (59.0 MHz/V in attempt 6), and attempt 6 is kept. Cancelling the MIM term needs something that knows the MIM
corner more firmly than the band code does here, for example a Kvco measured by the calibration.

On the drawn cells (extracted view, CI run of 2026-12-25, oscillator runs at reltol 1e-3) the tuning
bench reads:

| corner | code | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) |
|---|---|---|---|---|
| tt | 6 | 70.2 | 133.5 | 0.534 |
| ss_hot | 7 | 71.9 | 132.3 | 0.516 |
| ss_cold | 6 | 77.0 | 148.2 | 0.506 |
| ff_cold | 5 | 65.4 | 124.8 | 0.518 |

The drawn cells lower the band (code 0 by about 1.3%), so the search lands one code lower at each
corner, and kvco_min rises by 4 to 5 MHz/V. It still misses at ff_cold, and kvco_max is now 1.8 MHz/V
inside its limit at ss_cold.

The tuning bench now takes its code from the calibration logic run against the model of the corner with
k = 1, in place of its own search on transistor runs. In the CI run of commit 945b753 the model picked
the same code at every corner (6, 7, 6 and 5), so the four figures of each corner are unchanged. The
model put 2.5 GHz at vtune 0.35 to 0.85 V at every corner, and the transistor curve crosses it at
0.506 to 0.534 V.

## Runs

Every figure above is on the schematic. For these runs the four pair transistors (Xmn1, Xmn2, Xmp1,
Xmp2) carried rfmode=1 as a change of the working copy that is not committed, since the pair moves
to the RF card separately. Design runs used `-j 1 --samples 0` so that each bench ran one ngspice
process at a time.

## Kvco trim: study

Before the cells changed, we ran the macro at the code that the model's calibration had picked at
each corner (6, 7, 6 and 5) with an offset source added in series with the junction of the bias
block in a scratch copy, so that vvar moved by d and nothing else did. Each point is one transient
of the whole macro from a settled bias (`signoff sim tools/blocks.toml study_trim --corner CORNER
--samples 0 -j 1`, a command bench of the scratch copy, on the drawn cells; the scratch bench is not
kept). kvco is over vtune 0.4 to 0.8 V in 0.1 V steps, as the rows read it. D is the count
difference that the calibration would read between the clamp's two taps in one window of 204.8 us,
(f(0.5 vdd) - f(0.3 vdd)) x 12.8 us.

| corner | d (mV) | kvco_min (MHz/V) | kvco_max (MHz/V) | window ratio | D (counts) | D / kvco_min | D / kvco_max |
|---|---|---|---|---|---|---|---|
| tt | -24 | 67.2 | 126.0 | 1.874 | 365.8 | 5.44 | 2.903 |
| tt | 0 | 70.2 | 133.5 | 1.902 | 387.2 | 5.52 | 2.900 |
| tt | +48 | 76.7 | 150.2 | 1.958 | 434.0 | 5.66 | 2.889 |
| tt | +96 | 84.2 | 168.6 | 2.002 | 485.5 | 5.77 | 2.880 |
| ss_hot | -24 | 69.1 | 125.3 | 1.813 | 365.0 | 5.28 | 2.913 |
| ss_hot | 0 | 71.9 | 132.3 | 1.840 | 385.9 | 5.37 | 2.917 |
| ss_hot | +48 | 78.1 | 148.0 | 1.896 | 432.0 | 5.53 | 2.919 |
| ss_hot | +96 | 85.1 | 165.8 | 1.948 | 483.0 | 5.68 | 2.913 |
| ss_cold | -24 | 73.8 | 139.7 | 1.893 | 409.7 | 5.55 | 2.933 |
| ss_cold | 0 | 77.0 | 148.2 | 1.925 | 434.9 | 5.65 | 2.935 |
| ss_cold | +48 | 83.9 | 167.0 | 1.989 | 489.7 | 5.84 | 2.932 |
| ss_cold | +96 | 91.6 | 187.6 | 2.048 | 547.8 | 5.98 | 2.920 |
| ff_cold | -24 | 62.6 | 117.7 | 1.880 | 336.9 | 5.38 | 2.862 |
| ff_cold | 0 | 65.4 | 124.8 | 1.909 | 355.9 | 5.44 | 2.852 |
| ff_cold | +48 | 71.5 | 139.9 | 1.956 | 397.9 | 5.57 | 2.844 |
| ff_cold | +96 | 78.6 | 155.9 | 1.983 | 444.3 | 5.65 | 2.850 |

What it shows:
- A step of vvar scales the slope, but not as one exponential. kvco_min grows as about exp(d / 0.53 V)
  and kvco_max as about exp(d / 0.40 V), so the window ratio grows by about 5% over +96 mV, because the
  bottom of the window moves toward the flat band. D grows as exp(d / 0.42 V), 2.2% for a 9.3 mV step.
- The slope between the two taps is a poor reading by itself (MHz/V, it spreads 27% against kvco_min
  across the corners), but the count difference D is a good one, because the span and the local slope
  move opposite ways with vdd. At d = 0, D / kvco_max lies within 2.85 to 2.94 and D / kvco_min within
  5.37 to 5.65 at the four corners.
- With vdd alone moved at tt (same command with `--at vdd=1.08,1.32`, vddd left at 1.2 V), D / kvco_min
  reads 5.54, 5.52 and 5.45 and D / kvco_max 2.930, 2.900 and 2.856 at 1.08, 1.2 and 1.32 V, so the
  supply term is +0.4% and -1.5% against kvco_min, close to the +1% and -1.7% that the plan expected.

## Kvco trim: budget

The logic sets the trim so that D lands on a fixed target D*. Both rows then hold when

    70 x max(D / kvco_min) <= D* <= 150 x min(D / kvco_max)

with the ratios taken where each corner lands. Interpolating the table to the vvar that brings each
corner to D* = 410 (tt +15 mV, ss_hot +15 mV, ss_cold -14 mV, ff_cold +70 mV against the untrimmed
bias), D / kvco_min lies within 5.42 to 5.61 and D / kvco_max within 2.848 to 2.93, so D* must lie in
392.7 to 427.2 counts, a window of 1.088. Inside it the landing moves by:
- half a trim step, ±1.5% of D with the 4 um ladder (12.7 mV a step at tt, D 1.03 times a step),
- one count in each of the two windows, ±2 counts of 410, ±0.5%,
- the model's error on D, since the tuning bench runs at the trim that the model's calibration picks,
  up to ±1% where the two-level check (row slope_error) holds.

That is ±3.0% against ±4.2%, so the budget closes with about 1.2% left on each row, short of the 2%
aim of the plan. The 9.3 mV step of the earlier ladder left about 1.6%, but 15 such steps could not
reach both ss_cold and the hot crossings with bcs passives (attempt 12). We kept D* = 410 counts
(32.0 MHz between the taps), the middle of the window, since a coarser step takes the same from both
rows, and set the thresholds 3% apart:

    THRESHOLD[j] = round(410 x 1.03^(7.5 - j)),  j = 0 .. 14
                 = 512 497 482 468 455 441 429 416 404 392 381 370 359 348 338

and the trim correction is -8 plus the number of thresholds that D lies below. On the transistors D
grows 1.027 a step at ss_cold, 1.030 at ff_cold, 1.031 at tt and 1.033 at ss_hot (exp(step / 0.42 V)
with the vvar bench's steps), so a correction of n steps lands within about 0.3% x n of the
threshold that it aimed at, and the second slope count takes up the rest. The corners land at trims
6 (tt), 5 (ss_hot), 3 (ss_cold) and 8 (ff_cold) against needs of 5.5, 5.9, 1.8 and 8.3 (attempt
12), with at least three trims below each corner and seven above it.

A wider budget would need a flatter C-V across the window, which no sizing of one flank gives
(attempts 1 to 6 above).

## Removal of the b3 section

The cell used to hold a second section per side, four varactors behind a 12 um coupling MIM with
their own gate resistor, biased at vvar for band codes 8 to 15 and parked at vss for codes 0 to 7.
It was there to add slope where the MIM corner had taken it away. The measured trim of vvar now does
that job (Kvco trim sections above), so we removed the section. Its parked gate also swung below vss
at ff_cold (design review finding M4), and its switch at code 8 put a boundary in the model's tuning
table.

### Parked gate at ff_cold (finding M4)

We measured M4 on the cell with the section, before any other change, with the gate swing deck as
committed in 297ee40 (`signoff sim tools/blocks.toml gate_swing --corner ff_cold --samples 0 -j 1`).
The deck runs one core with the buffer, bias, clamp and coil at code 5, the code that calibration
found at ff_cold, and vtune 0.6 V, on the extracted view of the drawn cells. A 6 ns first run places
the main gates where they settle, and the measured run of 26 ns is read from 16 to 26 ns at
reltol 1e-3. The bypass NMOS of gp2 has its gate on clamp, which is low, and its other side on the
parked resistor node.

| figure | value |
|---|---|
| tank swing, differential peak | 1.174 V at 2.508 GHz |
| gp2 at the operating point | 0.0 V |
| gp2 swing, amplitude | 0.382 V |
| gp2 lowest point | -0.343 V |
| gn2 lowest point | -0.370 V |
| gp2 mean against its operating point | +31.3 mV |
| change of that mean from 10 to 16 ns to 16 to 26 ns | 0.25 mV |
| bypass NMOS at gp2, channel current, peak | 0.54 uA |
| bypass NMOS at gp2, channel current, mean | 66 nA |
| bypass NMOS at gp2, drain junction current | below 0.03 fA |
| gate resistor (523 kOhm at ff_cold), current back at that mean | 60 nA |

What it shows:
- The parked gates go 0.34 to 0.37 V below vss on every negative peak.
- The current flows in the channel of the bypass NMOS and not in its drain junction. gp2 becomes the
  source of that device, so its gate at vss sees 0.34 V. The junction, 0.37 V forward at 0 C, carries
  less than 0.03 fA in the kit's model.
- The rectified current lifts the gate's mean by 31 mV, where the resistor returns 60 nA against the
  channel's 66 nA. The 6 nA left charges the gate by the 0.25 mV seen between the two windows, so the
  gate is close to its steady state within the run.

### The new cell

Per side, the section's varactors, its MIM and its gate resistor are gone, and with them the b3
inverter, the pass and park switches of the section's resistor node and the bypass gates of gp2 and
gn2. The port list is now `.subckt tuning tp tn vtune vvar vss vddd clamp`, and the core's tuning
instance follows. The bank keeps b3. The drawn cell is 9381 um2 against 11086 um2, DRC clean and
matched by LVS (layout note).

The gate swing deck now reads the main gates on the new cell. At ff_cold, code 5, vtune 0.6 V and
the 12.5 um trim, gp falls to 0.556 V and gn to 0.583 V, with a swing of 0.335 V, so no node of the
cell goes below vss (same command, commit 9a727cf).

### Band centre without the section

At tt the parked section had added about 72 fF per side at vtune 0.6 V (branch bench with the
10.4 um trim and the untrimmed bias, 723.6 fF with the section and 652.0 fF without). The middle trim
raises vvar by 15 to 27 mV, and the run to the buffer adds 11 fF per side, and both were in before
we sized the trim MIM again.

The figures below are the amplitude bench's cases run through `tools/coverage.py`, which differs only
in the list of gates that the oscillator runs start (see Open items): `signoff sim tools/blocks.toml
coverage --corner CORNER --samples 0 -j 1` for the sign-off corners, the same through
`tools/crossings.toml` for ff_hot_low (ff, 85 C, 1.08 V on vdd and vddd, bcs), and
`--corner ff_cold --at temp=85 --at vdd=1.08` for the point of the row coverage_bottom_hot_low.
All are at trim 8.

| trim MIM | corner | code 0 at vtune 0.85 V (GHz) | code 15 at vtune 0.35 V (GHz) | amplitude, lower peak (V) |
|---|---|---|---|---|
| 10.4 um | ff_cold | 2.6671 | 2.3425 | 1.139 |
| 10.4 um | ff_hot_low | 2.7816 | 2.4195 | 0.910 |
| 12.5 um | tt | 2.6587 | 2.2981 | 1.019 |
| 12.5 um | ss_hot | 2.7104 | 2.2950 | 0.866 |
| 12.5 um | ss_cold | 2.6811 | 2.2746 | 0.909 |
| 12.5 um | ff_cold | 2.6195 | 2.3100 | 1.133 |
| 12.5 um | ff_hot_low | 2.7267 | 2.3826 | 0.905 |
| 12.5 um | ff_cold at 85 C, 1.08 V | 2.7280 | 2.3817 | 0.907 |

With the 10.4 um trim, code 15 at ff, 85 C and 1.08 V sat 29.5 MHz above 2.39 GHz and code 0 at
ff_cold 57 MHz above 2.61 GHz. Taking f = 1/(2 pi sqrt(2 nH x C)) per side, the two limits ask for 54
to 79 fF more per side at the bcs MIM (1.35 fF/um2), a side of 12.16 to 12.89 um. We took 12.5 um,
about 236 fF at tt. The estimate gave 2.6195 and 2.3838 GHz, and the runs read 2.6195 and 2.3826 GHz.

With 12.5 um:
- coverage_top holds with 9.5 MHz at ff_cold, its worst corner, and with 48.7 MHz at tt.
- coverage_bottom holds with 80 MHz at ff_cold.
- coverage_bottom_hot_low holds with 8.3 MHz at its own point and 7.4 MHz at ff_hot_low.
- The two margins add up to about 17 MHz, and the trim moves both ends together, so a smaller or
  larger side only trades one for the other (about 1 MHz for each 0.05 um).

The rows coverage_top and coverage_bottom now read at the trim that the model's calibration picks,
which is near 13 at ff_cold. A higher trim lowers the band, which only helps coverage_bottom, so we
also ran code 0 at the top trims at ff_cold (the same coverage command, whose cases include them;
this run lost the step at reltol 1e-3 and ran again at the sign-off options). Code 0 at 0.85 V read
2.6195, 2.6169 and 2.6158 GHz at trims 8, 13 and 15, so coverage_top holds at every trim with at
least 5.8 MHz. Code 15 at 0.35 V and trim 15 read 2.3012 GHz. The lower trims that ss_cold and tt
pick raise code 15, and were not run.

### Open items

- The oscillator runs and the model's block decks were moved to the new cell afterwards (model note),
  and the Kvco rows on it are in the attempts below.
- The kvco_ac bench at ff_cold (`signoff sim tools/blocks.toml kvco_ac --corner ff_cold --samples 0
  -j 1`) found a false resonance at 2.116 GHz for codes 8 and 9 at vtune 0.85 V and for code 13 at
  0.5 V. It came from the view and is closed (False resonance on the extracted view).

## Kvco trim: attempts

Each attempt below ran `signoff sim signoff/puttank.toml tuning --corner CORNER --samples 0 -j 1` at the four
corners on the drawn cells without the b3 section, with the 12.5 um trim MIM and the wire load to the
buffer. Figures are kvco_min to kvco_max in MHz/V, with the trim in parentheses; D is the
transistors' count difference between the taps at the code and trim of the row, and slope_error is the
model's two-level difference against it.

| attempt | change | tt | ss_hot | ss_cold | ff_cold | slope_error |
|---|---|---|---|---|---|---|
| 7 | trim and code from the model's calibration; model block runs with the drive started at its peak | 63.6 to 122.1 (code 6) | not run | 65.6 to 124.1 (0) | 64.2 to 127.2 (8) | 16.4, 17.4 and 12.1% (tt, ss_cold, ff_cold) |
| 8 | as 7, with the block runs' drive started at its mean, so the varactor gates start at their bias | 69.5 to 137.6 (9) | 70.6 to 135.1 (10) | 71.0 to 138.4 (5) | 66.1 to 133.5 (11) | 1.7, 3.2, 2.2 and 2.7% |
| 9 | as 8, with the trim set by the logic's own rule from two slope counts on the transistors at the model's code | 72.2 to 144.3 (11) | 73.3 to 141.9 (12) | 72.4 to 141.5 (6) | 71.3 to 145.1 (15) | 3.9, 4.2, 1.9 and 7.9% |

Attempt 8's D was 394, 391, 404 and 376 counts against the target of 410: the model reads the two-level
difference 1.7 to 3.2% high, so its calibration stops one to four trim steps short. In attempt 9 the
transistors' own counts took every corner to D = 410 to 413, and both Kvco rows held at every corner,
with margins of 1.9% (kvco_min, ff_cold) and 3.2% (kvco_max, ff_cold). The D / kvco ratios of the cell
without the section were 5.54 to 5.69 against kvco_min and 2.81 to 2.92 against kvco_max, so the
target window is 398 to 422 counts. Attempt 9 was not kept, for two reasons:
- ff_cold needed the top trim, 15, so the ladder has no step left there and none for the crossings.
- The code came from the model's calibration at its own trim (11 at ff_cold). At trim 15 that code
  crosses 2.5 GHz at vtune 0.926 V, outside vtune_at_target's 0.3 to 0.9 V, where the logic in silicon
  would have moved to the next code in its recheck.

So kvco_min stays missed after three recorded attempts on the trimmed structure, with attempt 8 as the
kept state (66.1 MHz/V at ff_cold). In the final CI run (commit 6e5f88e, with 4 um devices in the trim
select tree) ss_hot picked code 6 and trim 9 in place of code 7 and trim 10 and read 71.2 to
136.0 MHz/V, since its model lies near a code boundary; the other corners read as in attempt 8. Closing it needs two things that this analysis shows:
- the model's two-level difference within about ±0.8% of the transistors, the room that the budget
  leaves after the step and the counts (row slope_error),
- the ladder centred about three steps higher (a junction about a third as wide), so that ff_cold lands
  near trim 12 and the crossings keep a step in hand.

### Attempt 10: the ladder re-centred and the model's level terms past the taps

Both changes that attempt 9 called for went in, each as its own commit:
- The junction went from 24 to 8 um, which raised every tap by 21 to 33 mV, about three steps
  (varactor bias note, Trim ladder).
- The model held the swing law and the harmonic term at their end values past the two taps, so a trim
  that moved the taps' effective vtune outside them put a kink into the model's count difference at
  the middle trim. At ff_cold, code 5, the model's D rose 1.9% a step below trim 8 and 3.9% a step above
  it, against 2.2% a step on the transistors (trim study). The model now also takes both terms at each
  tap moved by the largest shift of either sign (four level points), and its D rises 2.4 to 2.6% a step
  on both sides. The harmonic runs at the two new points add about 100 s of block CPU a corner.

With the new ladder and the old model, ff_cold read 68.5 MHz/V at code 5 and trim 9: the kink made the
second slope count step back four trims. With both changes, from `signoff sim signoff/puttank.toml
tuning --corner CORNER --samples 0 -j 1` (commit 1731518):

| corner | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | margins (%) | vtune_at_target (V) | D | slope_error (%) | trim_error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 6, 8 | 72.15 | 144.22 | 3.1, 3.9 | 0.671 | 412.9 | +0.27 | +0.10 |
| ss_hot | 7, 8 | 72.63 | 139.98 | 3.8, 6.7 | 0.693 | 405.4 | +1.37 | -0.00 |
| ss_cold | 6, 3 | 72.10 | 140.69 | 3.0, 6.2 | 0.628 | 410.9 | +0.22 | +0.00 |
| ff_cold | 5, 12 | 72.51 | 147.33 | 3.6, 1.8 | 0.652 | 415.7 | -2.50 | +0.13 |

Both Kvco rows hold at the four corners at the code and trim that the model's calibration picks, with
the trims 3 to 12 leaving three steps at each end of the ladder. kvco_max at ff_cold keeps 1.8%, short of the 2% aim.
slope_error still misses at ss_hot and ff_cold, now with opposite signs, so the model's error on D is
not one offset. The runs of ss_hot and tt used main's tree and the others a second worktree of the
same commit, one bench a run folder.

### Attempt 11: the re-centred ladder with the merged model

The model branch then landed with a cheaper answer to the same kink: the harmonic runs stay at the two
taps and the harmonic term runs on straight from them to the outer level points, with the tank's common
mode at 2 f and 4 f in the harmonic runs and midpoints in the vtune table (model note). It replaced
attempt 10's harmonic runs at the outer points, which had cost about 100 s of block CPU a corner. With
the 8 um junction, from the same command at commit 5d394c1 (ss_hot and ff_cold from a worktree of
main with the branch's model commit 7eb0771, which differs from 5d394c1 in one docstring):

| corner | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | margins (%) | vtune_at_target (V) | D | slope_error (%) | trim_error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 6, 8 | 72.15 | 144.22 | 3.1, 3.9 | 0.671 | 412.9 | +0.49 | +0.09 |
| ss_hot | 7, 8 | 72.63 | 139.98 | 3.8, 6.7 | 0.693 | 405.4 | +0.72 | +0.02 |
| ss_cold | 6, 4 | 73.21 | 143.84 | 4.6, 4.1 | 0.636 | 419.9 | -1.47 | +0.02 |
| ff_cold | 5, 11 | 71.16 | 144.40 | 1.7, 3.7 | 0.643 | 406.9 | +0.79 | +0.07 |

Both Kvco rows hold at the four corners, kvco_min by 1.7% at ff_cold, short of the 2% aim, and kvco_max
by 3.7% or more. This is the kept state. slope_error holds at three corners and misses at ss_cold,
where the model reads the difference low and the transistors land one step over the target, still
inside the 398 to 422 counts that hold both rows. The crossings were run on attempt 10's model
(crossings note).

### Attempt 12: a coarser trim step for the crossings

At the crossings (crossings note) the two hot crossings with bcs passives ran out of trim at 15. We
took the vvar that brings each corner and crossing to D = 410 as its vvar at the picked trim plus
0.42 V x ln(410 / D), from attempt 11 and the crossing runs, and placed it on each ladder's taps
(vvar bench). On the 3 um ladder they need trims 2.8 (ss_cold), 7.7 (tt), 8.5 (ss_hot), 11.3
(ff_cold), 3.5 (ss_cold_high), 17.1 (ff_hot_low), 18.5 (ss_passives_bcs) and 3.8 (ff_passives_wcs),
15.7 steps end to end. bcs passives need a higher vvar (0.866 V at ss_passives_bcs against 0.798 V at
ss_hot) and also shrink the rppd step, so no centring of 15 such steps holds them all.

A fifth trim bit at the same step was ruled out. The mirror output sits at the top of the ladder,
and at ss_cold 31 steps of 8.1 mV above the 0.848 V junction come to 1.10 V, above the 1.08 V supply.
The ladder's whole span is what the headroom limits, so a fifth bit would only halve the step inside
the span that 15 larger steps give, at the cost of the macro's ports, the model's records and the
d_cosim VCO. A larger step meets the same limit: the top tap at ss_cold rises with the step, and the
mirror pair then runs in triode. So we set the step just large enough for the span and widened the
pair for the headroom that is left:
- ladder resistors 2 um by 4 um in place of 2 um by 3 um (12.7 mV at tt in place of 9.3 mV), with
  the junction kept at 8 um, which puts the needs at trims 1.8 to 13.2,
- mirror pair 640 um by 0.5 um in place of 20 um by 1 um, so that vvar moves less with vdd at the
  trims that the corners take, although the top tap sits 59 mV under vdd at ss_cold, against 0.11 V
  (varactor bias note, Trim ladder),
- thresholds 3% apart in place of 2.2%, with D* kept at 410 (budget above).

From `signoff sim signoff/puttank.toml tuning --corner CORNER --samples 0 -j 1` at commit 143510b:

| corner | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | margins (%) | vtune_at_target (V) | D | slope_error (%) | trim_error (%) | code 0 at 0.85 V (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 6 | 72.67 | 145.53 | 3.8, 3.0 | 0.674 | 416.5 | -0.41 | +0.10 | 2.6567 |
| ss_hot | 6, 5 | 73.30 | 141.53 | 4.7, 5.6 | 0.454 | 409.2 | -0.39 | +0.01 | 2.7087 |
| ss_cold | 6, 3 | 73.70 | 145.18 | 5.3, 3.2 | 0.639 | 423.8 | -2.19 | +0.03 | 2.6815 |
| ff_cold | 5, 8 | 71.05 | 144.19 | 1.5, 3.9 | 0.643 | 406.6 | -0.10 | +0.08 | 2.6166 |

Before (attempt 11), the same corners read codes and trims 6, 8 (tt), 7, 8 (ss_hot), 6, 4 (ss_cold)
and 5, 11 (ff_cold), kvco_min 72.15, 72.63, 73.21 and 71.16 MHz/V and kvco_max 144.22, 139.98, 143.84
and 144.40 MHz/V. A first run with a 320 um by 2 um pair (commit e7f63ae) read 72.59 to 145.31 (6, 6)
at tt, 73.24 to 141.69 (7, 6) at ss_hot and 73.53 to 144.74 (6, 3) at ss_cold, with slope_error
-2.03% at ss_cold, before we changed the pair for ss_cold's supply dependence. ff_cold was not run on
that pair.

Both Kvco rows hold at the four corners at the trims 3 to 8 that the model's calibration picks,
kvco_min by 1.5% at ff_cold (1.7% before) and kvco_max by 3.0% or more. coverage_top keeps
2.6166 GHz at ff_cold (2.617 before). slope_error holds at three corners and misses at ss_cold
(-2.19%, -1.47% before), where the model reads D low and the transistors land about one step over
their need of 1.8, at D = 423.8, still inside the 392.7 to 427.2 counts of the budget. At the
crossings every need lies within trims 2.5 to 13.2 and every pick within 4 to 12 (crossings note).
This is the kept state.

The rows that read trim 15, the middle trim or the vvar leg's supply dependence, from `signoff sim
signoff/puttank.toml BENCH --corner CORNER --samples 0 -j 1` on the same commit:

| bench, corner | row | now | before |
|---|---|---|---|
| startup, ss_hot | startup (trims 0, 8 and 15) | 2.276 | 2.323 |
| amplitude, ss_hot | amplitude (trims 8 and 15) | 0.852 V | 0.858 V |
| amplitude, ff_cold | coverage_bottom_hot_low (trim 8) | 2.3734 GHz | 2.377 GHz |
| settle, ss_hot | settle_vvar, settle_gate (trim 0 to 15) | 0.0038 mV, 0.004 mV | 0.002 mV, 0.002 mV |
| pushing, ss_cold | pushing (stretch, picked trim) | 283.0 MHz/V (trim 3) | 283.6 MHz/V (trim 4) |
| phase_noise, ff_cold | phase_noise (picked trim) | -107.713 dBc/Hz (trim 8) | -107.71 dBc/Hz (trim 11) |
| agreement, ff_cold | agreement (middle trim) | 0.094% | 0.090% |

The before column is from the CI run of d782bc2 (puttank, Results).

The model's calibration over 500 draws of k (`signoff sim signoff/puttank.toml calibration --corner
CORNER --samples 0 -j 1`) holds 2.5 GHz in 100% of the draws at tt, ss_hot and ss_cold and 99.8% at
ff_cold (one draw missed, as before). The draws end at trims 4 to 8 (tt), 3 to 8 (ss_hot), 0 to 5
(ss_cold) and 6 to 11 (ff_cold), against 8 to 15 at ff_cold before. At ss_cold 7 draws end at trim 0,
the bottom of the ladder, so the spread of k reaches the ladder's lower end there. The yield row
does not judge Kvco on the draws.

### Attempt 13: the ladder of attempt 12 with the model's harmonic term across the trims

The model then took the harmonic term at every trim's effective taps, scaled with the blocks' current at
3 f (model note, attempt 5), and the bias filters grew for the phase noise (phase noise note, attempt
10), which moves no DC level of the tuning. From `signoff sim signoff/puttank.toml tuning --corner
CORNER --samples 0 -j 1` and `signoff sim tools/crossings.toml tuning --corner CORNER --samples 0 -j 1`
at commit b142cca, four runs at a time in separate worktrees:

| corner | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | margins (%) | vtune_at_target (V) | D | slope_error (%) | trim_error (%) | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 5 | 70.74 | 140.74 | 1.05, 6.17 | 0.662 | 403.2 | +1.03 | +0.07 | 2.6574 | 2.2954 |
| ss_hot | 6, 5 | 73.34 | 141.35 | 4.77, 5.77 | 0.454 | 409.4 | +0.90 | +0.01 | 2.7087 | 2.2912 |
| ss_cold | 6, 2 | 72.05 | 140.74 | 2.93, 6.17 | 0.629 | 411.0 | +0.64 | +0.02 | 2.6821 | 2.2770 |
| ff_cold | 5, 8 | 70.74 | 143.38 | 1.06, 4.42 | 0.638 | 404.4 | -0.02 | +0.05 | 2.6168 | 2.3032 |
| ss_cold_high | 4, 2 | 72.06 | 142.71 | 2.94, 4.86 | 0.717 | 402.1 | +1.11 | +0.07 | 2.6132 | 2.2384 |
| ff_hot_low | 9, 12 | 71.22 | 141.69 | 1.74, 5.54 | 0.570 | 408.4 | +1.79 | +0.07 | 2.7202 | 2.3672 |
| ss_passives_bcs | 12, 12 | 71.33 | 141.06 | 1.90, 5.96 | 0.479 | 407.0 | +0.55 | -0.05 | 2.8105 | 2.4265 |
| ff_passives_wcs | 0, 3 | 72.57 | 146.31 | 3.66, 2.46 | 0.635 | 411.4 | +2.22 | +0.07 | 2.5162 | 2.1785 |

Both Kvco rows now hold at the four corners and at the four crossings. The transistors' D lands
within 402 to 412 counts everywhere, against 396 to 431 in attempt 12 on the same ladder, because the
model's D per trim step now follows the transistors'. slope_error holds at ss_hot, ss_cold and ff_cold
and misses at tt by 0.03% (+1.03%, where the model reads D high and the transistors stop at 403.2),
so kvco_min keeps only 1.05% there and 1.06% at ff_cold. The 2% aim on kvco_min is not met: half a
3% step, the model's ±1% and a count in each window leave about 1.2% a row (budget above). At the
crossings slope_error reads +0.55 to +2.22% (the row is judged at the sign-off corners only). The
model's remaining error is at the taps themselves and does not move with the trim (model note).

## False resonance on the extracted view

The kvco_ac bench at ff_cold read f0 from a false crossing of Im(Y) at 2.116 GHz for codes 8 and 9
at vtune 0.85 V and for code 13 at 0.5 V (Open items above). The fault was in the view, not in the
tank. Magic wrote the shared vss diffusion of the varactor rows on the source of one finger
of gp (as 129.79 um2, ps 1261.7 um) and 0 on the sources of the other 55, which the kit's MOS card
then filled in with its own default. `layout/fold.py` now shares such a lump equally over the finger
that carries it and the fingers left at 0, with the totals kept (layout note, Shared diffusion).

We scanned Im(Y) of the whole tank in copies of the kvco_ac run deck at ff_cold, with the control
section replaced by one AC sweep of 801 points from 1.8 to 3.4 GHz at each of the 16 codes and at
vtune 0.35, 0.5, 0.6 and 0.85 V, 64 sweeps a case. The figure below is the largest second
difference of Im(Y) between neighbouring points over its median magnitude. A smooth sweep reads
about 0.006, and we count a sweep as rough above 0.1 or when Im(Y) rises through zero more than
once. The earlier bias block is the one before commit 6e5f88e (1 um trim select devices), as at the
finding. Its subcircuit was put in place of the present one in the copied decks.

| view | bias block | rough sweeps | worst figure |
|---|---|---|---|
| as Magic wrote it | earlier | 6: codes 8, 9, 12 and 13 at 0.5 V, codes 8 and 9 at 0.85 V | 8.35 |
| as Magic wrote it, the lumped finger's as and ps set to 0 | earlier | 0 | 0.006 |
| as Magic wrote it, the lumped finger's ps set to 16.68 um | earlier | 10 | 9.21 |
| as Magic wrote it, the lumped finger's as set to 2.72 um2 | earlier | 6 | 6.59 |
| as Magic wrote it | present | 0 | 0.006 |
| shared out | earlier | 0 | 0.006 |
| shared out | present | 0 | 0.006 |

What it shows:
- On the view as Magic wrote it, a rough sweep scatters from point to point and rises through zero
  109 to 150 times, first between 1.91 and 2.12 GHz, so the crossing that the bench reads is noise in
  the AC solution and not a resonance. Codes that differ only in b0 give the same crossings.
- The large area alone and the large perimeter alone each bring the scatter back.
- The fault depends on the operating point. With the present bias block the old view reads smooth
  at ff_cold too, so a clean kvco_ac run alone would not have shown it.
- Shared out, all 128 sweeps are smooth, and the crossings of codes 0 and 15 are unchanged at the
  2 MHz spacing of the points.

The bench itself before and after the change, on the present bias block (`signoff sim
tools/blocks.toml kvco_ac --corner ff_cold --samples 0 -j 1`):

| view | code | kvco_min (MHz/V) | kvco_max (MHz/V) | smallest code step at 0.35, 0.6 and 0.85 V (MHz) | f0 over all codes (GHz) |
|---|---|---|---|---|---|
| as Magic wrote it | 13 | 69.23 | 135.27 | 19.19, 19.84, 19.88 | 2.4578 to 2.8771 |
| shared out | 13 | 68.90 | 135.88 | 19.07, 19.62, 19.74 | 2.4579 to 2.8773 |

Note that this AC estimate sits well above the transient at ff_cold (code 0 at 0.85 V reads
2.877 GHz here at trim 8 against 2.618 GHz in the tuning bench at trim 11), so its code is not the
one that the model's calibration picks. That was not traced.

The tuning bench at ff_cold (`signoff sim signoff/puttank.toml tuning --corner ff_cold --samples 0
-j 1`), before on the view as Magic wrote it and after on the shared one, both at the code and trim
that the model's calibration picks (code 5, trim 11):

| view | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) | slope_error | trim_error | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) | D (counts) |
|---|---|---|---|---|---|---|---|---|
| as Magic wrote it | 67.55 | 136.01 | 0.6182 | 1.778% | 0.120% | 2.618027 | 2.305903 | 383.0 |
| shared out | 67.48 | 136.07 | 0.6181 | 1.794% | 0.121% | 2.618036 | 2.305908 | 382.9 |

The oscillator frequencies moved by a few parts in a million and D by 0.04%, so the sharing changes
none of the rows of the tuning bench. kvco_min stays missed at ff_cold (Kvco trim: attempts), and
`signoff run signoff/core.toml` still ends `SIGNOFF PASS core` (layout note, Results).

## Counting state with clamp high

The calibration counts the slope with clamp high, and the loop runs with clamp low, so the varactor
gates must sit at the same mean in both states. Row count_state of the project's configuration
holds this on the whole macro: the tuning bench counts D at both clamp taps with clamp high, as the
logic does, and compares it with the settled tap runs with clamp low, within ±1%.

### The fault

In the earlier cell the bypass transmission gates joined gp and gn to vvar directly. The gate nodes
swing about 0.5 V peak to peak around vvar (0.85 to 1.0 V). There the PMOS conducts more above vvar
than below it, and the NMOS, near its threshold, conducts only near the bottom of the swing, so the
pair rectifies the swing and pulls the gate mean down. In a block run at tt (vvar held at 0.90 V,
0.85 V differential drive, 1.5 us) the gate mean sat 43.9 mV under vvar with clamp high, against
0.35 mV with clamp low. In the macro the gates' charge also went into vvar, which recovers through
the trim ladder over hundreds of ns. The varactors see vvar - vtune, so the counting state acted as
a higher vtune, on the flatter part of the curve. D read low, and the trim rule raised vvar by steps
that the loop then ran on.

No bench saw it, because every transistor run of the macro held clamp low, the settle bench runs
without a swing, and the logic benches count the model or a closed-form law.

### Counted runs

A counted run starts from the same mirrored start as the tap runs, taken with clamp low, where the
gate resistors are far slower than the record. Two 20 ns runs from that start, one with clamp high
and one with clamp low, then give each gate's pull against vvar over their last 5 ns. The measured
run (30 ns, read from 15 ns) starts each gate at its pull and vvar at its operating point, so a
bypass that pulls the gates is at its pull when the record starts and vvar does not have to take up
their charge. The bench prints each gate's pull and its mean against its operating point, and the
drift over the record. A counted run takes about 100 s of CPU at tt, against 33 s for a tap run.

Started from the clamp-low mirrored start alone, the counted runs on the earlier cell read
count_state at -2.4% at tt with the gates still falling, and a 150 ns run of the same deck read
-2.4, -3.9, -5.3, -6.7, -7.8 and -8.6% over 15 to 30, 30 to 50, 50 to 70, 70 to 100, 100 to 125 and
125 to 150 ns. With the pull runs the earlier cell reads -10.55% at tt (commit 9ed194d with the bench
of 358eff4), with the gates 60 to 73 mV under their operating point and drifts of 29 and 61 kHz:

| state, earlier cell, tt, code 6, trim 5 | lower tap (GHz) | upper tap (GHz) | D (counts) |
|---|---|---|---|
| clamp low, settled gates | 2.463160 | 2.494661 | 403.2 |
| clamp high, counted run | 2.472767 | 2.500943 | 360.7 |

### Attempts

| attempt | change | count_state (%) at tt, ss_hot, ss_cold, ff_cold | other rows | kept |
|---|---|---|---|---|
| 0 | bypass on the gate nodes (commit 9ed194d) | -10.55 at tt | | |
| 1 | bypass at a tap a quarter of the way along each gate resistor, 137 kOhm from the gate (commit 358eff4) | +0.05, -0.12, -0.18, +0.45 | settle_gate 7.5, 9.7, 31.5 and 1.3 mV against 10 mV, since the gate trailed vvar by 29 mV at 2 us at ss_cold with a time constant near 0.5 us; slope_error +1.16% at ss_hot | no |
| 2 | the tap one eighth of the way, 69 kOhm from the gate, the resistor drawn as eight 25.25 um segments (commit c5c278b) | +0.10, -0.09, -0.22, +0.45 | settle_gate at most 2.66 mV (ss_cold); the tuning rows below | yes |

On the kept cell the tap swings 16.4 mV peak to peak in the same block run, and after 1.5 us with
clamp high the gate mean sits 0.13 mV above vvar (against 0.28 mV for the tap at a quarter). The
pulls in the counted runs are under 1 mV at tt, ss_hot and ss_cold. At ff_cold they reach 4.5 and
-2.8 mV at the upper tap, of opposite sign on the two sides. Part of a pull is the start's own
residual offset relaxing faster through 69 kOhm than through 550 kOhm in the 20 ns run, rather than
rectification at the tap. The two were not separated.

### What the new cell moved

The gate lines now end at the coupling MIMs, so each gate node lost about 7 fF of wiring to vss in
the extracted view (25.4 fF against 32.3 fF), and the branch's slope rose: at tt, code 6 and trim 5,
D went from 403.2 to 410.3 counts. The tuning bench on commit c5c278b (`signoff sim
signoff/puttank.toml tuning --corner CORNER --samples 0 -j 1`):

| corner | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) | D | slope_error (%) | count_state (%) | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 5 | 72.14 | 143.19 | 0.624 | 410.3 | +0.76 | +0.10 | 2.6617 | 2.2975 |
| ss_hot | 7, 5 | 72.81 | 139.53 | 0.643 | 404.0 | +0.92 | -0.09 | 2.7137 | 2.2938 |
| ss_cold | 6, 1 | 71.54 | 138.89 | 0.580 | 405.3 | +0.19 | -0.22 | 2.6876 | 2.2811 |
| ff_cold | 5, 8 | 72.67 | 146.00 | 0.605 | 412.1 | -0.33 | +0.45 | 2.6205 | 2.3050 |

slope_error now holds at all four corners. kvco_min keeps 2.2% at ss_cold at least, and kvco_max
2.7% at ff_cold. The settle rows are under Gate bias corner and settling above.
