# Crossings

The sign-off corners pair slow devices with large passives and fast devices with small ones. Once before the corners closed, each block's shortest bench ran at the crossings that the specification's ranges also allow, through `tools/crossings.toml`, which names these corners:

| corner | process | vdd, vddd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_passives_bcs | ss | 1.08 V | 85 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 0 C | wcs |

Slow and cold at 1.08 V is the sign-off corner ss_cold, so the slow and cold crossing is taken at 1.32 V. Every run was `signoff sim tools/crossings.toml BENCH --corner CORNER --samples 0 -j 1` on the schematic, on the netlists of the RF-card core before the trim grew from 9.35 to 10.4 um (see below).

## Results

| block | bench | figure | ss_cold_high | ff_hot_low | ss_passives_bcs | ff_passives_wcs | limit |
|---|---|---|---|---|---|---|---|
| pair and tank | startup | safety factor | 3.084 | 2.830 | 2.540 | 3.271 | at least 2 |
| bias | settle | tail error (%) | 0.003 | 0.000 | 0.000 | 0.002 | at most 1 |
| bias | settle | vvar and gate error (mV) | 0.0 | 0.0 | 0.0 | 0.0 | at most 10 |
| clamp | clamp | vtune error (mV) | 2.28 | 0.85 | 2.55 | 1.02 | at most 10 |
| tuning | branch | C and G per side at vtune 0.6 V | 737 fF, 563 uS | 667 fF, 470 uS | 660 fF, 461 uS | 744 fF, 574 uS | |
| buffer | buffer | swing p and n (V pp) | 0.432, 0.435 | 0.380, 0.378 | 0.362, 0.362 | 0.456, 0.456 | at least 0.3 |
| buffer | buffer | common mode (V) | 1.055 | 0.856 | 0.874 | 1.035 | 0.75 to 1.15 |
| buffer | buffer | duty cycle (%) | 50.00 | 50.00 | 49.99 | 50.01 | 47 to 53 |
| divider | divider | ratio, and toggles with en low | 16, 0 | 16, 0 | 16, 0 | 16, 0 | 16 and 0 |
| divider | divider | idle current (uA) | 0.03 | 0.16 | 0.01 | 0.06 | at most 5 |

Every block works at every crossing, and every row that these benches carry is met.

## Coverage at ff, 85 C and 1.08 V

The first landing read 2.3848 GHz for code 15 at vtune 0.35 V at this crossing, against the 2.39 GHz that coverage_bottom allows. The amplitude bench ran there on the RF-card core:

| trim MIM | code 0 at 0.85 V | code 15 at 0.35 V | amplitude | run |
|---|---|---|---|---|
| 9.35 um | 2.7995 GHz | 2.3979 GHz, missed by 7.9 MHz | 0.898 V | `signoff sim tools/crossings.toml amplitude --corner ff_hot_low --samples 0 -j 1` |
| 10.4 um | 2.7703 GHz | 2.3793 GHz, 10.7 MHz to spare | 0.895 V | same command |

The varactor bias falls with temperature, as the flat band does, so at 85 C the window sits lower on the C-V and the small MIMs of bcs move the whole band up. We grew the fixed trim from 9.35 to 10.4 um per side (about 31 fF), which lowered code 15 by 18.6 MHz there. The lowest coverage_top figure among the sign-off corners was 2.684 GHz at ff_cold, so it keeps more than 50 MHz. The case is kept as the row coverage_bottom_hot_low of `signoff/puttank.toml`, which runs the amplitude bench at ff_cold with 85 C and vdd at 1.08 V.

## Kvco at the crossings

The tuning bench runs at the four crossings with `signoff sim tools/crossings.toml tuning --corner
CORNER --samples 0 -j 1` on the drawn cells. As at the sign-off corners, the bench takes the code and
trim that the model's calibration picks with k = 1. D is the transistors' count difference between
the clamp taps in one long window, against the calibration's target of 410. The need is the trim that
would bring D to 410 on the transistors, from D and the vvar bench's taps (tuning note, attempt 12).

With the varactor gate bypass at its tap (commit c5c278b):

| crossing | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) | D | slope_error (%) | count_state (%) | trim_error (%) | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 4, 2 | 73.29 | 145.22 | 0.673 | 409.3 | +0.97 | -0.01 | +0.08 | 2.6176 | 2.2406 |
| ff_hot_low | 9, 11 | 70.79 | 140.07 | 0.532 | 403.3 | +1.43 | +0.34 | +0.07 | 2.7251 | 2.3712 |
| ss_passives_bcs | 13, 12 | 71.22 | 140.45 | 0.624 | 405.0 | +0.15 | -0.07 | -0.06 | 2.8152 | 2.4288 |
| ff_passives_wcs | 0, 2 | 71.90 | 143.00 | 0.585 | 403.6 | +1.81 | +1.05 | +0.07 | 2.5208 | 2.1824 |

Both Kvco rows hold at all four crossings. count_state reads +1.05% at ff_passives_wcs, outside its
±1%, and slope_error +1.43% and +1.81% at ff_hot_low and ff_passives_wcs. Both rows are judged at
the sign-off corners only, and the pending list carries these misses as the row crossings_counts.
At ff_passives_wcs the counted runs' pulls are the largest (ff devices), and part of a pull is the
start's residual relaxing through 69 kOhm (tuning note, Counting state with clamp high).

With the 4 um trim ladder and the 640 um mirror pair (commit 143510b, with the merged model of
attempt 11):

| crossing | code, trim | need | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) | D | slope_error (%) | trim_error (%) | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 4, 4 | 2.5 | 76.10 | 152.84 | 0.742 | 430.5 | -1.72 | +0.11 | 2.6117 | 2.2345 |
| ff_hot_low | 9, 11 | 12.2 | 69.48 | 137.35 | 0.560 | 396.5 | +2.48 | +0.08 | 2.7208 | 2.3689 |
| ss_passives_bcs | 12, 12 | 13.2 | 71.35 | 141.06 | 0.480 | 406.8 | +0.82 | -0.05 | 2.8103 | 2.4264 |
| ff_passives_wcs | 0, 4 | 2.7 | 75.26 | 152.73 | 0.646 | 429.3 | -1.70 | +0.12 | 2.5158 | 2.1762 |

With the 3 um ladder (commit b659349, the model of attempt 10) the same command read:

| crossing | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | D | slope_error (%) |
|---|---|---|---|---|---|
| ss_cold_high | 4, 4 | 73.86 | 147.25 | 414.7 | -1.14 |
| ff_hot_low | 9, 15 | 68.81 | 135.86 | 392.3 | +1.68 |
| ss_passives_bcs | 13, 15 | 67.78 | 132.68 | 383.1 | +0.50 |
| ff_passives_wcs | 0, 6 | 75.96 | 154.58 | 434.5 | -1.84 |

Every crossing now needs a trim from 2.5 to 13.2 and lands on one from 4 to 12, so none runs out of
trim. ss_passives_bcs now holds both Kvco rows, and ss_cold_high, which held both before, now misses
kvco_max. What the others show:
- The misses that remain come from the model's error on D, which is larger than the ±1% of the trim
  budget at every crossing but ss_passives_bcs. At ff_hot_low the model reads D 2.5% high and stops
  one step short of the need. At ss_cold_high and ff_passives_wcs it reads D 1.7% low at the picked
  trim and picks trim 4 against needs of 2.5 and 2.7. That is more than 1.7% accounts for, so the
  model's D per trim step there likely differs from the transistors' too (it was not read on this
  ladder). A step is now 3% of D, against 2.2% before, so one step's error moves a Kvco row by about
  3%. At ss_cold_high that took kvco_max from 147.25 to 152.84 MHz/V.
- At ff_passives_wcs the model's D rises faster per trim step than the transistors' at code 0 (3.3%
  against 2.2% a step with the 3 um ladder), so the second slope count's correction overshoots. The
  band also sits low there: code 0 reaches only 2.5158 GHz at 0.85 V, so the calibration has no code
  above it.
- At ss_passives_bcs the band sits high: code 15 reads 2.4264 GHz at 0.35 V, above the 2.39 GHz that
  coverage_bottom allows at the sign-off corners.

With the model's harmonic term taken across the trims (model note, attempt 5), the same command at
commit b142cca read:

| crossing | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) | D | slope_error (%) | trim_error (%) | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 4, 2 | 72.06 | 142.71 | 0.717 | 402.1 | +1.11 | +0.07 | 2.6132 | 2.2384 |
| ff_hot_low | 9, 12 | 71.22 | 141.69 | 0.570 | 408.4 | +1.79 | +0.07 | 2.7202 | 2.3672 |
| ss_passives_bcs | 12, 12 | 71.33 | 141.06 | 0.479 | 407.0 | +0.55 | -0.05 | 2.8105 | 2.4265 |
| ff_passives_wcs | 0, 3 | 72.57 | 146.31 | 0.635 | 411.4 | +2.22 | +0.07 | 2.5162 | 2.1785 |

All four crossings now hold both Kvco rows, with kvco_min at least 71.22 MHz/V and kvco_max at most
146.31 MHz/V. The model's D per trim step follows the transistors', so the picks land within 402 to
412 counts, although the model's error at the taps reads +0.55 to +2.22% here. The band still sits low
at ff_passives_wcs (code 0 reaches 2.5162 GHz at 0.85 V) and high at ss_passives_bcs (code 15 reads
2.4265 GHz at 0.35 V). None of these crossings is a sign-off corner, and no row of the specification is
judged at them.
