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
