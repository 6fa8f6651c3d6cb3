# Phase noise estimate

ngspice has no periodic noise analysis, so the phase noise row is an estimate. It is the white part of
Leeson's form plus the frequency noise of every slow source in the core, each source weighted by the
frequency slope that a transient with a small offset at that source shows. The device flicker corner is
printed beside it as a bound.

## White part

Leeson's form without a flicker corner gives the white part at 1 MHz. The tank loss and the loaded Q come
from an AC run of the start-up probe at the code nearest 2.5 GHz at vtune 0.6 V, and the noise factor
F = 1 + S_active/S_tank from a .noise run of the pair alone at f0, where S_active is half the difference
of the two short-circuit drain currents. The amplitude is that of the unshifted case of the offset runs
below.

## Slow sources

The offset fixture (benches/offset_rig.spice) is the core with coil, bias and buffer, with the same
30 fF stand-in for the divider as the start-up probe. One deck carries five copies, each with
one DC current injected at a node:

| copy | node | step | slope in |
|---|---|---|---|
| base | none | | |
| tp | tank node tp | 50 uA | Hz/A |
| tail | tail node vt | 50 uA | Hz/A |
| vbp | PMOS gate bias | 0.1 uA | Hz/V of the mean shift of vbp |
| vvar | varactor gate bias | 0.2 uA | Hz/V of the mean shift of vvar |

The deck starts from a settled varactor bias as every transient bench does (transient bench note): a
6 ns first run, then a 16 ns measured run read from 5 ns on. The slope of tn is taken equal to that of
tp, since the core is symmetric about the tank axis. With the earlier single 20 ns run, moving the
start of the window from 8 to 15 ns changed no slope by more than 1%.

The densities at 1 MHz come from .noise runs of the same fixture:

- Pair and tail. tp, tn and vt are held by 1 F to a 0 V source, and so are the PMOS gates. The short-circuit
  currents at the three nodes are weighted by their slopes and summed in one output. This takes each pair
  device's gate-referred flicker as a drain current (the NMOS gate is the other tank node, so an injected
  current is the only way in), the tail device, and the tail gate filter, with the correlation of a PMOS
  whose noise enters tp and leaves vt.
- PMOS gates. The density at gp1, with the tank and tail nodes held, holds vbp's noise and the gate
  resistor's, and is weighted by the vbp slope.
- Varactor gates. The density at one varactor gate holds vvar's noise and the gate resistor's, and is
  weighted by the vvar slope. vvar is counted here and nowhere else, and the former separate varactor term
  is gone. The gates of the section switched by b3 (gp2, gn2) have resistors of their own, whose noise is
  not counted; that section carries 4 of the 32 varactors a side behind a smaller Cc, so its share of the
  slope, and of this term, is small, but it was not computed.

Each term is S (df/dx)^2 / (2 fm^2). Both gates of each pair are taken as one, moving together, which
overstates the part from each gate's own resistor by up to 3 dB. The densities come from the operating
point, so the noise of a device that switches off for part of the cycle is taken at its mean level. The
offset fixture prints the base copy's gate error and frequency drift.

## Which figure the row takes

The row (phase_noise.l_1mhz_dbc_hz) takes the white part plus the slow sources. Leeson's paper, "A Simple
Model of Feedback Oscillator Noise Spectrum", brings the flicker corner into its spectrum expression as a
fitted parameter of the oscillator, not as the 1/f corner of its active device. Hajimiri and Lee, in "A
General Theory of Phase Noise in Electrical Oscillators" (the section on the upconversion of 1/f noise),
show that the 1/f^3 corner is the device corner scaled by the square of the ratio of the DC value of the
impulse sensitivity function to its rms value, so it lies well below the device corner in a symmetric
oscillator. The offset runs measure that conversion for each slow source directly. The first landing took
the device corner as the 1/f^3 corner, and that figure is printed as l_device_corner_bound_dbc_hz, with
the varactor gate term added as before.

## Results

From `signoff sim signoff/puttank.toml phase_noise --corner C --samples 0 -j 1`. All figures in dBc/Hz at
1 MHz, slopes at the code the bench picks.

| corner | code | amplitude (V) | white | pair and tail | PMOS gates | varactor gates | row | circuit corner (MHz) | device corner (MHz) | bound |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 1.062 | -115.52 | -114.29 | -117.04 | -116.78 | -109.74 | 2.78 | 19.4 | -102.27 |
| ss_hot | 5 | 0.926 | -114.35 | -118.14 | -119.59 | -112.34 | -109.16 | 2.31 | 17.6 | -101.30 |
| ss_cold | 5 | 0.967 | -115.20 | -116.75 | -119.06 | -116.07 | -110.53 | 1.93 | 18.9 | -102.03 |
| ff_cold | 11 | 1.167 | -116.27 | -111.42 | -115.09 | -118.94 | -108.56 | 4.91 | 19.2 | -103.10 |

| corner | tp slope (kHz/uA) | tail slope (kHz/uA) | vbp slope (MHz/V) | vvar slope (MHz/V) |
|---|---|---|---|---|
| tt | -20.8 | -30.1 | 330 | -106.5 |
| ss_hot | -16.6 | -20.8 | 243 | -161.2 |
| ss_cold | -17.4 | -24.4 | 293 | -119.6 |
| ff_cold | -26.0 | -40.2 | 405 | -87.8 |

The ff_cold row was run on a scratch copy whose pair and bias netlists equal the committed ones apart
from comments. The row is met at all four corners, by 0.56 dB at ff_cold. The slopes of tp and the tail are largest at ff_cold, which we read as the
1.32 V supply leaving the swing less limited by it, and there the pair and tail sum sets the figure. At
ss_hot the varactor gates set it, with the steepest vvar slope. The circuit corner is the 1/f^3 corner of
Leeson's form that gives the same total, 1.9 to 4.9 MHz against the 17.6 to 19.4 MHz device corner.

With the 44 x tail a run took 2.5 (ss_hot) to 4.5 minutes (ss_cold) of one core, and with the final
pair 3.5 minutes at tt and at ff_cold. Most of it is the offset transient of five copies.

## Attempts

The phase noise row missed at -102.1 dBc/Hz (ss_hot) in the first landing, with the device corner taken as
the 1/f^3 corner. The three attempts recorded then changed the pair sizes and are kept below. Each later
row is from the phase noise bench at tt unless it says otherwise. Rows marked hand come from hand ngspice
runs of the same offset and .noise method, before the bench carried it.

| attempt | change | before | after | run |
|---|---|---|---|---|
| 1 (first landing) | PMOS 192/0.2 um, Cc 1.9 pF, tail 3.1 mA | -103.1 | -105.4 | device corner, tt |
| 2 (first landing) | as 1 with NMOS 96/0.3 um, PMOS 256/0.3 um, Cc 3.75 pF | -103.1 | -108.1, 2.5 GHz out of the band | device corner, tt |
| 3 (first landing) | NMOS 96/0.2 um, PMOS 128/0.5 um, Cc 2.4 pF, tail 3.1 mA | -103.1 | -108.2, start-up 1.43 at ss_hot | device corner, tt |
| 4 | the circuit estimate above, pair on the RF card with Cc 24 um and 20 kOhm gate resistors, first-cut bias | | vbp term alone -102.3 | hand, tt |
| 5 | vbp filtered by 100 kOhm and 20 pF | vbp term alone -102.3 | vbp term alone -122.0, slow sources -103.2 | hand, tt |
| 6 | tail L 0.8 um with its own diode, tail gate filter 400 kOhm and 20 pF, PMOS gate resistors 5 kOhm | slow sources -103.2 | row -107.2 | bench, tt |
| 7 | PMOS gate resistors 2.5 kOhm | -107.2 | -107.5 | bench, tt |
| 8 | tail at 44 x its diode (3.54 mA at tt) | -107.5 | -108.8 | bench, tt |
| 9 | tail at 52 x its diode (4.01 mA at tt), PMOS gate resistors 1.25 kOhm | -107.4 at ff_cold | -108.6 at ff_cold, -109.7 at tt | bench, ff_cold and tt |

The runs of attempts 4 and 5, outside signoff, used a scratch core with the trim cut to 14.2 um, which puts the band
back where the first cut had it.

In attempt 4 the vbp node was the largest slow source. vbp sets the tail's Vsd through the PMOS Vsg,
and the tail sits near 0.2 V, so the frequency moves about 270 MHz/V with vbp, and the replica's noise
reached the core unfiltered. After attempt 5 the .noise contributions of the pair and tail sum at tt were
the 100 kOhm tail gate resistor (46%), the PMOS pair's flicker (19%), the tail device and its diode.
Above its corner a filter resistor's noise at the offset falls as 1/(R C^2), so attempt 6 took the tail
gate filter to four times the resistance and twice the capacitance. The gate resistors of the PMOS half
make noise of 4kTR below their corner with Cc, so a lower R helps, at about 0.26 mS of tank loss a side
for 2.5 kOhm (computed, not simulated). More tail current keeps the swing nearer the supply, where it follows the tail current less:
the tail slope at tt fell from -63.5 kHz/uA at 32 x to -39.2 at 44 x and -30.1 at 52 x (a tail at 36 x
gave -108.0 dBc/Hz, 40 x gave -108.4). After attempt 8 the row still missed at ff_cold (-107.37 dBc/Hz),
where the tail slope was -53.8 kHz/uA, so attempt 9 raised the tail to 52 x and halved the PMOS gate
resistors again. The lower resistors gained less than their noise, since the vbp slope rose from 339 to
405 MHz/V at ff_cold as the tail came closer to the edge of saturation.

Lowering the PMOS flicker with a longer channel was tried in a run outside signoff: PMOS at 0.2 um cut the pair and
tail sum from -108.7 to -113.3 dBc/Hz at tt, but added 157 fF a side against the first cut and lowered the
pair's conductance at ss_hot from 18.1 to 15.8 mS, so start-up at code 15 would fall to about 1.9 (by
hand). It was not kept.

The stretch row (-114 dBc/Hz) stays missed, with its worst figure of -108.56 dBc/Hz at ff_cold. The
white part alone is -114.4 to -116.3 dBc/Hz, so the stretch row needs a larger swing or a higher Q as
well as less flicker and a quieter varactor bias.

## Gate resistors and the trim

The b3 section is gone, so every gate resistor of the tuning cell joins one of the two gate nodes
gp and gn to vvar, in two parts about the bypass tap, and the estimate's varactor gate term reads the
density at gp from the same .noise run of
the core with buffer and bias. That run holds the trim ladder and its select tree, since they are
part of the bias block, so their noise reaches the gate term with the resistors'. Both gates are
still taken as one, moving together.

The bench now takes the code and trim that the model's calibration picks. From
`signoff sim signoff/puttank.toml phase_noise --corner CORNER --samples 0 -j 1`:

| corner | code | trim | white (dBc/Hz) | pair and tail (dBc/Hz) | PMOS gates (dBc/Hz) | varactor gates (dBc/Hz) | estimate (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt | 6 | 9 | | | | | -110.32 |
| ff_cold | 6 | 11 | -115.95 | -110.37 | -114.62 | -120.49 | -107.94 |
| ff_cold, ladder re-centred (attempt 10 of the tuning note) | 5 | 12 | -115.84 | -110.16 | -114.43 | -119.53 | -107.70 |
| ff_cold, ladder re-centred, model of the merged branch | 5 | 11 | -115.83 | -110.16 | -114.42 | -119.74 | -107.71 |

At ff_cold the estimate misses -108 by 0.06 dB, where the previous landing read -109.33 at trim 8
with the b3 section and the AC-picked code 5. The pair and tail flicker term dominates. Which of the
changes (trim 11, code 6, the section removed, the wire load to the buffer) moved it was not traced,
and the row is on the pending list.

With the ladder re-centred, ff_cold takes code 5 at trim 12 or 11 (the two model versions of the
tuning note's attempts 10 and 11), 25 to 34 mV more vvar than trim 11 of the old ladder, and the
estimate reads -107.70 and -107.71 dBc/Hz. The tail slope is -47.6 kHz/uA and the vbp slope 438 MHz/V
there, and one trim step moved the estimate by only 0.01 dB, so the vvar that Kvco needs is not what
holds the row back. It stays on the pending list with this figure; the attempts above, on the pair and
the bias, hold the analysis of what is left (more tail current, a longer PMOS channel and its cost in
start-up).

## Attempt 10: the bias filters

At ff_cold, code 5, trim 11, the .noise contributions of the pair and tail sum (a scratch copy of the
bench's deck with one contribution line a device) were the NMOS pair's flicker and thermal noise (38%),
the PMOS pair's (38%), the tail device (14%) and the tail gate filter's resistor (8%). Those of the PMOS
gate term were the PMOS gate resistor (45%), the vbp filter's resistor (26%), the replica (16%) and the
mirror and reference below it (12%). Every filter part falls at 1 MHz as the filter grows, and the pair
itself does not, so we grew the filters:

- the tail gate filter from 20 to 40 pF (163 um square). Its resistor stays at 400 kOhm, because the
  tail gate leaks about 8 nA at ff_cold, which already drops 3.1 mV across it (DC run of the offset
  fixture), and three times the resistance dropped 9.0 mV there;
- the vbp filter from 100 to 400 kOhm (768 um of rppd), where the PMOS gates leak only 0.2 nA
  (0.07 mV across it).

The offset fixture's vbp step went from 0.1 to 0.025 uA, so vbp still moves by about 10 mV. With the
0.1 uA step it moved by 36 mV on the larger resistor, that copy ran 17 MHz away from the others, and the
tp, tail and vvar slopes of the other copies read 18 to 20% lower (-25.3 kHz/uA for tp against -31.0),
although nothing else in those copies had changed. A 1 um change of the filter capacitor moved no
slope by more than 0.3%, and the slopes came back with the smaller step, so we read this as the shared
time step of the five copies. Over a longer run (16 to 32 ns) the two settings still differed by 17%, so
the slopes of the fixture carry an error of that order wherever one copy runs far from the others.

From `signoff sim signoff/puttank.toml phase_noise --corner CORNER --samples 0 -j 1` at commit 2d8016d,
in dBc/Hz at 1 MHz:

| corner | code, trim | tp slope (kHz/uA) | tail slope (kHz/uA) | vbp slope (MHz/V) | white | pair and tail | PMOS gates | varactor gates | estimate |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold, before (ec2c38a) | 5, 11 | -31.0 | -47.6 | 438 | -115.83 | -110.16 | -114.42 | -119.74 | -107.71 |
| ff_cold | 5, 11 | -31.8 | -48.4 | 454 | -115.82 | -110.26 | -116.77 | -119.76 | -108.18 |
| tt | 6, 8 | -21.8 | -31.4 | 317 | -115.40 | -114.24 | -119.34 | -121.16 | -110.67 |
| ss_hot | 7, 8 | -14.1 | -18.0 | 203 | -114.51 | -119.70 | -122.25 | -121.57 | -112.29 |
| ss_cold | 6, 4 | -16.2 | -23.0 | 251 | -115.37 | -117.54 | -121.57 | -123.15 | -112.33 |

The row is met at all four corners, at ff_cold by 0.18 dB. The .noise run alone, with the slopes of the run before the
change, gave -108.32 dBc/Hz, so the gain is the filters' and not the slopes'. The settle bench at ss_hot
reads a tail error of 0.019% (`signoff sim signoff/puttank.toml settle --corner ss_hot --samples 0 -j 1`),
since the clamp's bypass still charges the larger capacitor within the 2 us wait. The pair's own
flicker is now about three quarters of the largest term, so further margin needs the pair itself (a
longer channel) or a swing less sensitive to the tail current, at the costs in start-up and band
centre recorded above.

A tail of 56 x its diode was tried on a scratch copy of the ff_cold run after attempt 10 (the extracted
tail's multiplier raised, offsets and .noise runs as the bench makes them, white part held): the pair
and tail term fell from -110.26 to -111.07 dBc/Hz and the estimate from -108.18 to -108.60, but the
larger swing lowered the frequency at code 5 by 13 MHz, against 7 MHz of margin on coverage_top at the
worst corner, and it would add about 0.37 mW at tt. It was not kept.
