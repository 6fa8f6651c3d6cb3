# Cross-coupled pair on the RF card

The pair is a PMOS tail on top of a complementary cross-coupled pair. The NMOS half is cross-coupled at
DC with its sources on vss and sets the tank common mode. The PMOS half takes its gate drive through
MIM coupling capacitors, with its gates held at vbp by rppd resistors, and its sources and wells on the
tail node vt. The four tank devices are simulated on the kit's RF card (rfmode=1), so that the layout
can draw them as RF devices with gate contacts on both ends and ties that match the card.

| port | use |
|---|---|
| tp, tn | tank nodes |
| vtg | tail gate, from the TAIL GATE section of the bias block |
| vbp | PMOS gate bias, from the PMOS GATE BIAS section of the bias block |
| vdd, vss | supply and substrate |

The internal nets are vt (tail node) and gp1, gp2 (PMOS gates), as before. The phase noise bench reaches
vt, gp1 and gp2 by their flattened names, so the layout must keep these three labels.

## What the RF card adds

The kit's RF card differs from the default card in a few parameters of the PSP model. We read them in the
model card and in the PSP 103 source that the kit ships:

- a gate resistance of RSHG (W_f/(3 NGCON) + XGW)/(NGCON L)/NF + RGO, where RGO is 40 Ohm for the NMOS
  and 22 Ohm for the PMOS and is not divided by the finger count, so every instance carries it whole
- bulk and well resistances of 0.002 ng/w (the PMOS well 0.001 ng/w), that is a fixed value per instance
  that falls with finger width
- 0.48 um of extra charge width per finger (DWQ), and a charge length that changes below three fingers
- junction resistances and five NQS segments, which hardly moved the figures below

We compared the pair alone with its bias block in AC runs in ngspice alone at ss_hot (a copy of the pair-alone part
of the start-up probe). G is the differential conductance at 2.1 GHz, close to f0 at code 15, and C the
capacitance at 2.5 GHz.

| pair | G (mS) | C (fF) |
|---|---|---|
| first cut, default card | -17.18 | 503 |
| first cut on the RF card (one instance a device, 16 and 32 fingers of 4 um) | -16.69 | 624 |
| RF card, one instance a device, 8 and 16 fingers of 8 um | -16.99 | 604 |
| RF card, two instances a device, 4 and 8 fingers of 8 um | -17.11 | 568 |
| RF card, four instances a device, 4 um fingers | -16.90 | 567 |
| RF card, two-finger instances only | -16.25 | 648 |
| two instances a device, 8 um fingers, Cc 24 x 24 um | -17.81 | 586 |

With the DWQ term taken out of a scratch copy of the model card, the first cut on the RF card read 568 fF,
so DWQ accounts for about 55 fF. Most of the rest did not depend on the finger count and fell when each
device was split into instances, which points at the fixed RGO. Two-finger instances lose because of the
longer charge length that the card gives them. Two instances a device with 8 um fingers came out best, and four
instances a device gave less conductance, not more.

## Sizes

| instance | w | l | ng | rfmode | reason |
|---|---|---|---|---|---|
| Xtail | 1040 um | 0.8 um | 208 | 0 | 52 x the tail diode, 4.01 mA at tt; L 0.8 um for a quarter of the flicker of 0.4 um |
| Xmn1a, Xmn1b | 32 um | 0.2 um | 4 | 1 | one side's NMOS as two instances, 8 um fingers; L 0.2 um for a lower Vt |
| Xmn2a, Xmn2b | 32 um | 0.2 um | 4 | 1 | the other side |
| Xmp1a, Xmp1b | 64 um | 0.13 um | 8 | 1 | one side's PMOS as two instances, 8 um fingers |
| Xmp2a, Xmp2b | 64 um | 0.13 um | 8 | 1 | the other side |
| Xcvt | cap_cmim 20 x 20 um | | | | tail node held at 2 f0 |
| Xcc1, Xcc2 | cap_cmim 24 x 24 um | | | | 0.86 pF against 0.2 pF of PMOS gate, 81 % of the swing reaches it |
| Xrb1, Xrb2 | rppd 0.5 x 2.4 um | | | | 1.25 kOhm, for low gate resistor noise at about 0.5 mS of tank loss a side |

The tail stays on the default card, since it sits at AC ground and the RF card changed no figure when
we tried it there. Each device keeps the first cut's total width per side (64 um NMOS, 128 um PMOS).

In the bias block the tail now has a diode of its own (Xptd, 20 um / 0.8 um, four fingers, fed by Xntd),
so the buffer's reference diode Xpd keeps its size and L. The tail gate filter is 400 kOhm and 20 pF,
and vbp comes from the replica through a new 100 kOhm and 20 pF filter. Both filters are bypassed while
clamp is high. The reasons are in the phase noise note.

## Results

Each row comes from `signoff sim signoff/puttank.toml BENCH --corner C --samples 0 -j 1` with BENCH
startup, amplitude or phase_noise, on the present core with its 16 x 16 um trim. The phase noise at
ff_cold was run on a scratch copy whose pair and bias netlists equal these apart from comments. Start-up is the worst of
codes 0 and 15 at vtune 0 and 1.2 V, amplitude the smaller of the two amplitude cases.

| corner | start-up | f0 there (GHz) | tail (mA) | tail Vsd (V) | amplitude (V) | code 0 at 0.85 V (GHz) | code 15 at 0.35 V (GHz) | phase noise (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.426 | 2.224 | 4.01 | 0.165 | 1.029 | 2.603 | 2.236 | -109.74 |
| ss_hot | 2.551 | 2.139 | 3.46 | 0.148 | 0.867 | 2.636 | 2.199 | -109.16 |
| ss_cold | 3.040 | 2.142 | 3.64 | 0.141 | not run | not run | not run | -110.53 |
| ff_cold | 4.124 | 2.327 | 4.24 | 0.169 | not run | not run | not run | -108.56 |

Over 10 mismatch samples at tt (`--samples 10`), start-up ran from 3.346 to 3.525 and the amplitude from
1.024 to 1.032 V. The whole bench at tt read 6.92 mW (limit 8.5 mW) and met every output row there.

The amplitude bench was not run on the final pair at ss_cold and ff_cold. With the 44 x tail of the
previous commit it read 0.895 V, 2.622 GHz and 2.210 GHz at ss_cold, and 1.107 V, 2.594 GHz (code 0,
missed) and 2.279 GHz at ff_cold.

The coverage row for code 0 misses at tt (2.603 GHz against 2.61 GHz) with the present trim, because the
pair adds about 95 fF a side (next section). Code 0 still reaches 2.5 GHz at every corner run, and the
row comes back once the trim gives that capacitance back.

## Start-up probe in mismatch

The CI run of f9e9947 read startup_mismatch 0.806 at tt, sample 7, at code 0 and trim 0, where every
other sample read 2.88 or more. The bias was sound in that sample (vvar 0.816 V, the same as the
others), but the AC admittance of the whole tank jumped from point to point across 1.8 to 3.4 GHz
instead of following a resonance, so the first zero of its susceptance fell at a random 2.08 GHz
with 24 mS of loss. The probe coupled its sources through 1 F and held the pair alone with 1 H, so
the AC matrix spanned about twenty decades. With `.option pivrel=0.1` the same sample read a smooth
admittance, which points to the sparse solver's pivoting. The fix is in the probe: the whole tank's
and the coil's couplings are 1 nF. Each admittance is read from the source currents and the node
voltages, so no figure depends on the value. A first cut with only the whole tank's coupling at 1 nF
still failed, at sample 1. A second with the pair's probe at 1 nF and a 1 uH feed as well passed, but
the phase noise bench reads the pair's short-circuit noise through that probe at 10 kHz too, where
1 uH shorts the pair and 1 nF is no short, and its device corner read 0 Hz in the CI run of 827f51d.
The pair's probe went back to 1 F and 1 H. With that, `signoff sim signoff/puttank.toml startup
--corner tt --samples 10 -j 4` read 2.947 nominal (2.947 before) and 2.88 to 3.10 over the samples.

## Tank capacitance against the first cut

The pair adds capacitance to the tank, so the trim MIM must give it back to keep 2.5 GHz in the middle of
the band. The table compares the pair alone with its bias at 2.5 GHz (AC runs in ngspice alone, as above), first cut
against the present pair.

| corner | first cut (fF) | present (fF) | added per side (fF) |
|---|---|---|---|
| tt | 509 | 603 | 94 |
| ss_hot | 503 | 587 | 83 |
| ss_cold | 514 | 609 | 95 |
| ff_cold | 510 | 605 | 95 |

About 95 fF per side comes out of the trim, which is 387 fF per side at 16 x 16 um. A scratch core
with the trim cut to 14.2 x 14.2 um (about 80 fF less) put code 15 at vtune 0 at ss_hot back to 2.175 GHz
against 2.171 GHz for the first cut, with an earlier version of this pair at 32 x tail current.

## Not run

Mismatch at the corners other than tt, the crossings, and the pair on an extracted layout.
