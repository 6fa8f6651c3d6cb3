# Varactor bias

## Design

vvar is the voltage of a forward-biased p+/n-well junction carrying 25 uA. The junction is an
sg13_lv_pmos (3 um by 1 um) with gate, source and drain tied together as the anode and its well on
vss, so only its source and drain junctions conduct and its gate rests in accumulation. In silicon
this is the substrate PNP that CMOS references use, with its collector on the substrate. The 25 uA
comes from a small mirror of its own (an NMOS leg off the reference diode into a PMOS pair of
5 um by 1 um), so the tail's sizes never move vvar. The 100 kOhm and 5 pF filter follows as
before and is bypassed while clamp is high.

We chose the junction because its voltage has no process corner in the kit and falls with
temperature, as the varactor's flat band does. The flat band was read on one single-finger RF
instance of the tuning cell (8 um by 1 um, rfmode=1) as the steepest point of C against Vgb, in
5 mV steps. It sits at 0.815 V at tt, 0.770 V at ss_hot and 0.835 V at both cold corners, so it
moves about -0.76 mV/K and not with process. The junction moves about -1.55 mV/K, so the residue
is a temperature term of about 0.8 mV/K.

| item | before | now |
|---|---|---|
| source of vvar | reference diode Vgs plus 0.25 V of rppd, taken at the iref pin | 25 uA into a p+/n-well junction |
| vvar at tt, ss_hot, ss_cold, ff_cold (V) | 0.880, 0.984, 0.942, 0.797 | 0.840, 0.745, 0.871, 0.877 |
| vvar above the flat band (mV) | +65, +214, +107, -38 | +25, -25, +36, +42 |
| spread against the flat band (mV) | 252 | 67 |

## Figures

Each row comes from `signoff sim tools/blocks.toml vvar --corner CORNER`, and the before column
from the same bench on the bias block of the first landing. The bench holds the bias
block enabled and not clamped, reads vvar and the iref pin at vdd and at vdd + 50 mV, and sweeps
the flat band of one varactor instance in the same run.

| corner | vvar (V) | flat band (V) | vvar above flat band (mV) | vvar per volt of vdd (mV/V) | iref pin (V) |
|---|---|---|---|---|---|
| tt | 0.840 | 0.815 | +24.5 | 9.7 | 0.880 |
| ss_hot | 0.745 | 0.770 | -24.9 | 19.8 | 0.984 |
| ss_cold | 0.871 | 0.835 | +36.0 | 28.6 | 0.942 |
| ff_cold | 0.877 | 0.835 | +42.0 | 6.4 | 0.797 |

The first version of the junction (6 um wide) read 0.822, 0.724, 0.856 and 0.861 V, that is +7,
-46, +21 and +26 mV against the flat band. We narrowed it to 3 um, which lifts vvar by about 18 mV,
because the Kvco estimate then balanced ss_hot against ss_cold better (see the tuning note).

## Pin headroom

The iref pin no longer carries vvar. It still sits 0.25 V above the reference diode through the
2.5 kOhm rppd of the REFERENCE section, at 0.88 V at tt and 0.98 V at ss_hot, so the 100 uA source
keeps 0.1 V of headroom at 1.08 V. The resistor now serves no purpose. Removing it needs the mirror
gates of the tail and PMOS gate bias sections moved from nref to the pin, which we left to the owner
of those sections.

## Limits of this bias

- The temperature residue of about 0.8 mV/K leaves vvar 25 mV under the flat band at ss_hot and
  36 to 42 mV over it at 0 C. Only a scaled bandgap sum (junction plus a PTAT term near 1.0 V,
  divided down by a resistor ratio) reaches -0.76 mV/K at 0.82 V, because a junction plus PTAT
  term at 0.82 V always falls about 1.5 mV/K. That needs an amplifier and a start-up circuit, which
  we did not build.
- The mirror output sits at the top of the trim ladder and has only 59 mV across it at ss_cold, so the
  pair runs in triode there and vvar moves 30 to 95 mV per volt of vdd at the trims that the corners
  take (Trim ladder, below). This adds to the pushing stretch row.

## Trim ladder

The calibration trims vvar in 16 steps. The junction current runs through a ladder of 15 equal rppd
resistors (2 um by 4 um, about 510 Ohm) above the junction, and a tree of PMOS pass devices picks tap
t3..t0 as vvar. The taps sit 0.7 to 1.08 V up, where a PMOS with its gate at ground conducts and one
with its gate at vdd is off, and the tree carries no DC current, so its on-resistance sets no error.
The mirror pair is 640 um by 0.5 um in 32 fingers. The filter and its clamp bypass follow the tree as
before, so a new trim settles within the calibration's 2 us wait (settle bench, with the trim stepped
from 0 to 15 as en rises).

The step and the junction set where the corners land. The vvar that brings the count difference D to
410 counts spans about 16 steps of the earlier 2 um by 3 um ladder (9.3 mV at tt) over the sign-off
corners and the crossings, from ss_cold near trim 2.8 to ss_passives_bcs near trim 18.5, because bcs
passives need a higher vvar and shrink the rppd step at the same time (tuning note, attempt 12). With
4 um steps the same span is about 11.3 steps, and with the junction kept at 8 um the corners and
crossings need trims 1.8 (ss_cold) to 13.2 (ss_passives_bcs). Before that, the junction went from
24 to 8 um, which raised every tap by 21 to 33 mV (tuning note, attempt 10).

The mirror output sits at the top of the ladder at every trim. The longer ladder leaves it 59 mV at
ss_cold (1.08 V), against 0.11 V with 3 um steps, so the pair runs in triode there and the leg carries
about 15% less than at 1.32 V. From `signoff sim tools/blocks.toml vvar --corner CORNER --samples 0 -j
1` and the same with tools/crossings.toml, which also step the trim:

| corner | vvar at trim 0 (V) | at trim 8 (V) | at trim 15 (V) | step (mV) | top tap under vdd (mV) | vvar per volt of vdd, trim 0 and 15 (mV/V) |
|---|---|---|---|---|---|---|
| tt | 0.816 | 0.918 | 1.007 | 12.74 | 193 | 7.5, 63.3 |
| ss_hot | 0.718 | 0.826 | 0.920 | 13.51 | 160 | 10.9, 81.9 |
| ss_cold | 0.850 | 0.941 | 1.021 | 11.38 | 59 | 37.8, 322.8 |
| ff_cold | 0.856 | 0.955 | 1.041 | 12.32 | 279 | 5.7, 50.9 |
| ss_cold_high | 0.854 | 0.961 | 1.054 | 13.36 | 266 | 6.1, 58.3 |
| ff_hot_low | 0.720 | 0.819 | 0.905 | 12.28 | 175 | 9.5, 65.4 |
| ss_passives_bcs | 0.718 | 0.808 | 0.887 | 11.28 | 193 | 9.1, 58.3 |
| ff_passives_wcs | 0.856 | 0.974 | 1.078 | 14.78 | 242 | 6.1, 63.4 |

With 3 um steps and the 20 um by 1 um pair the same bench read steps of 9.28, 9.69, 8.09 and 9.07 mV
at tt, ss_hot, ss_cold and ff_cold, with the top tap 246, 219, 110 and 329 mV under vdd.

The ladder turns the supply dependence of the 25 uA leg into vvar, and the figure per volt grows with
the trim. The leg moves about 29% per volt at tt and 167% per volt at ss_cold, where the pair is in
triode, against 38% and 184% before. In triode the pair's W/L sets the Vsd that it needs, so a 40 um
by 2 um pair once read the same as 20 um by 1 um, while wider pairs help. We compared pairs of 40 to
1280 um at L 0.5 to 2 um in scratch DC runs of the bias block (the vvar bench's trim steps at the
eight corners, not kept). With the 20 um by 1 um pair the 4 um ladder read 135 mV/V at ss_cold's
trim 3 and 87 mV/V at ss_hot's trim 7. 640 um by 0.5 um read lowest at ss_cold and longer pairs lower
at tt and ss_hot, and we took the former, since ss_cold sets the pushing stretch row. A 320 um by
2 um pair, the first one committed, read 113.5 mV/V at the trim 3 that the model's calibration picked
at ss_cold.

At the trims that the model's calibration picks (tuning note, attempt 12):

| corner | trim before | vvar per volt before (mV/V) | trim now | vvar per volt now (mV/V) |
|---|---|---|---|---|
| tt | 8 | 38.2 | 6 | 29.8 |
| ss_hot | 8 | 53.7 | 5 | 34.6 |
| ss_cold | 4 | 101.1 | 3 | 94.8 |
| ff_cold | 11 | 35.8 | 8 | 29.8 |

vvar moves less with vdd at every corner's trim. ss_cold stays the largest, and at the trim 2 that
its need (1.8) would give without the model's error on D it reads 75.8 mV/V. The pushing bench reads
283.0 MHz/V at ss_cold (code 6, trim 3) against 283.6 MHz/V at trim 4 before (`signoff sim
signoff/puttank.toml pushing --corner ss_cold --samples 0 -j 1`), so vvar's share of the pushing
stretch row is small there.

### Trim settling at ss_hot

The first CI run with the ladder read settle_vvar 14.6 mV and settle_gate 15.1 mV at ss_hot, against
10 mV. The settle bench steps the trim from 0 to 15 as en rises, and with 1 um pass devices vvar
ramped at about 0.55 V/us: the tree's four PMOS in series, with their sources about 0.3 V under their
wells, passed only about 5 uA into the 5 pF filter capacitor and the gate nodes. The top of the
ladder sat at its final level within 0.1 us, so the ladder was not the limit. At 4 um the same run
reads 0.006 mV at ss_hot and under 0.001 mV at the other corners (`signoff sim signoff/puttank.toml
settle --corner CORNER --samples 0 -j 1`). The tree carries no DC current, so its width moves no
settled level. With the 4 um ladder and the 640 um pair the same run reads 0.0038 mV (vvar) and
0.004 mV (gate) at ss_hot, on the schematic of the bias block.
