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
- The mirror output has 0.2 V across it at ss_cold, so vvar moves 6 to 29 mV per volt of vdd. At the
  pushing bench's 50 mV step that is under 1.5 mV of vvar, small against the amplitude effect that
  dominates pushing. The pushing bench was not run on this version.

## Trim ladder

The calibration trims vvar in 16 steps. The junction current runs through a ladder of 15 equal rppd
resistors (2 um by 3 um, about 370 Ohm) above the junction, and a tree of PMOS pass devices picks tap
t3..t0 as vvar. The taps sit 0.6 to 1 V up, where a PMOS with its gate at ground conducts and one with
its gate at vdd is off, and the tree carries no DC current, so its on-resistance sets no error. The
mirror pair is 20 um by 1 um. The filter and its clamp bypass follow the tree as before, so a new trim
settles within the calibration's 2 us wait (settle bench, with the trim stepped from 0 to 15 as en
rises).

The junction sets where the ladder sits. At 24 um it put tap 8 15 to 27 mV above the untrimmed vvar,
and the transistors' own slope counts then took ff_cold to the top trim (tuning note, attempt 9). At
8 um every tap rises by 21 to 33 mV, about three steps, so the corners land three or more steps from
either end. The mirror output sits at the top of the ladder at every trim, so at ss_cold (1.08 V) it
has 0.11 V left, against 0.13 V before.

From `signoff sim tools/blocks.toml vvar --corner CORNER --samples 0 -j 1`, which also steps the trim:

| corner | vvar at trim 0 (V) | at trim 8 (V) | at trim 15 (V) | step (mV) | vvar per volt of vdd, trim 0 and 15 (mV/V) |
|---|---|---|---|---|---|
| tt | 0.815 | 0.889 | 0.954 | 9.3 | 9.8, 63.0 |
| ss_hot | 0.716 | 0.793 | 0.861 | 9.7 | 15.4, 87.2 |
| ss_cold | 0.848 | 0.913 | 0.970 | 8.1 | 41.5, 265.0 |
| ff_cold | 0.855 | 0.928 | 0.991 | 9.1 | 6.8, 46.3 |

The ladder turns the supply dependence of the 25 uA leg into vvar, and the figure per volt grows with
the trim, so the leg's current itself moves with vdd: about 38% per volt at tt and more at ss_cold,
where the mirror output is close to vdd. With the 24 um junction a 40 um by 2 um mirror pair (the
same W/L) changed nothing (192.4 against 189.3 mV/V at the top trim at ss_cold), and the cause was not
traced further. At the trims that the corners take (about 2 at ss_cold) vvar moves under 80 mV per
volt, a few MHz/V of pushing against the swing's share. It adds to the pushing stretch row.

### Trim settling at ss_hot

The first CI run with the ladder read settle_vvar 14.6 mV and settle_gate 15.1 mV at ss_hot, against
10 mV. The settle bench steps the trim from 0 to 15 as en rises, and with 1 um pass devices vvar
ramped at about 0.55 V/us: the tree's four PMOS in series, with their sources about 0.3 V under their
wells, passed only about 5 uA into the 5 pF filter capacitor and the gate nodes. The top of the
ladder sat at its final level within 0.1 us, so the ladder was not the limit. At 4 um the same run
reads 0.006 mV at ss_hot and under 0.001 mV at the other corners (`signoff sim signoff/puttank.toml
settle --corner CORNER --samples 0 -j 1`). The tree carries no DC current, so its width moves no
settled level.
