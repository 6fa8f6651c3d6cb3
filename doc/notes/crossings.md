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

The tuning bench ran at the four crossings once the trim ladder had been re-centred and the model's
level terms taken past the taps (tuning note, attempt 10), with `signoff sim tools/crossings.toml tuning
--corner CORNER --samples 0 -j 1` at commit b659349 on the drawn cells. As at the sign-off corners, the
bench takes the code and trim that the model's calibration picks with k = 1. D is the transistors'
count difference between the clamp taps in one long window, against the calibration's target of 410.

| crossing | code, trim | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) | D | slope_error (%) | trim_error (%) | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 4, 4 | 73.86 | 147.25 | 0.727 | 414.7 | -1.14 | +0.13 | 2.6128 | 2.2366 |
| ff_hot_low | 9, 15 | 68.81 | 135.86 | 0.556 | 392.3 | +1.68 | +0.08 | 2.7211 | 2.3696 |
| ss_passives_bcs | 13, 15 | 67.78 | 132.68 | 0.647 | 383.1 | +0.50 | -0.07 | 2.8114 | 2.4289 |
| ff_passives_wcs | 0, 6 | 75.96 | 154.58 | 0.651 | 434.5 | -1.84 | +0.18 | 2.5155 | 2.1755 |

Only ss_cold_high holds both Kvco rows. What the others show:
- The two hot crossings with bcs passives run out of trim. Both end at trim 15 with D 383 and 392 counts,
  two to three steps short of the target. The sign-off corner ss_hot, also at 85 C and 1.08 V but with
  wcs passives, lands at trim 8. The ladder's step goes with the rppd sheet resistance, so bcs makes it
  smaller: 8.85 mV at ff_hot_low and 8.12 mV at ss_passives_bcs against 9.69 mV at ss_hot, and trim 15
  reaches 0.851 and 0.838 V against 0.861 V (`signoff sim tools/crossings.toml vvar --corner CORNER
  --samples 0 -j 1`). The ladder spans 15 steps, and the corners and
  crossings together need about 14 (ss_cold at trim 3 up to about 17 at ff_hot_low), so no centring of
  the present ladder holds all of them with a step to spare.
- At ff_passives_wcs the model's calibration over-trims. There the model's D rises about 3.3% a trim
  step at code 0 against about 2.2% on the transistors, so the second slope count's correction
  overshoots, and the transistors read D = 434.5, which takes kvco_max over 150 MHz/V. The band also
  sits low there: code 0 reaches only 2.5155 GHz at 0.85 V, so the calibration has no code above it.
- At ss_passives_bcs the band sits high: code 15 reads 2.4289 GHz at 0.35 V, above the 2.39 GHz that
  coverage_bottom allows at the sign-off corners.

None of these crossings is a sign-off corner, and no row of the specification is judged at them. They
stay on the pending list (crossings_tuning) with this analysis. Holding Kvco at every crossing needs a
wider trim range (a larger step or a fifth bit, with the calibration's thresholds and the model's
trim records to match), and the model's step of D per trim within a few tenths of a percent of the
transistors' at the band's ends.
