# Transient benches

Every transient bench of the macro (amplitude, whole, pushing, and the oscillator runs of the tuning and phase noise benches) runs the rig of benches/rig.spice through `puttank/oscillator.py`, which starts each run from a settled varactor bias.

## Settled start

The varactor gates sit behind Cc and reach vvar only through the gate-bias resistor. As the swing builds, the tank's mean moves and the varactor's charge rectifies, so the gates move off vvar and come back only with the gate-bias time constant. With that constant near 0.5 us, a gate pushed off by 20 to 30 mV at start-up is still off at the end of any record here, and every frequency read from the record is biased.

The deck therefore runs three analyses:
- An operating point gives each gate its bias (vvar) and the tank's mean.
- A first run of 6 ns shows where each gate sits once the swing has built up, averaged over its last 3 ns. The swing is within 0.1% of its final peak 2 ns after the kick even at code 15 and ss_hot.
- The measured run of 16 ns starts each gate mirrored about its bias by that shift, and the tank at its mean with a 50 mV kick, and measures from 5 ns on. Each gate takes the kick of its own tank node, so the coupling capacitor starts with its settled charge.

The measured run prints `gate_error_mv_LABEL_INDEX`, the mean of each gate over the measurement window less its bias, and each bench prints `drift_hz_LABEL`, the frequency of the second half of the measured cycles less that of the first half.

The tuning bench's two counted runs hold clamp high in the measured run and start from two more runs that find where the clamp's bypass pulls the gates (tuning note, Counting state with clamp high).

## Whole and idle benches

The whole bench ran two macros and an idle one in a single 180 ns transient, which took 412 to 595 s of wall time in a full run. It now runs one macro a transient (code 0 at vtune 1.2 V, then code 15 at vtune 0 V), each for 80 ns, and measures at least 20 output cycles and 8 divider cycles after 5 ns of settling. The divider runs at about 135 MHz at the bottom of the range at ss_cold, so 8 periods and one to find the first edge need about 67 ns; a 70 ns run found only seven there. The idle state (en low) is a bench of its own, a 40 ns transient whose current is averaged over its last 20 ns.

On the default card of the first landing this brought one whole-macro transient (first and measured run, then 15 and 80 ns) to 79 s of CPU time at tt, inside the 120 s budget. The RF card then made every transient of the macro several times slower. Single 12 ns runs of one macro (code 15, vtune 0.35 V, tt, schematic), with the RF card on some of the tank devices, gave:

| RF card on | time points | CPU time |
|---|---|---|
| pair and varactors | 6013 | 60.5 s |
| pair only | 6138 | 39.2 s |
| varactors only | 3073 | 25.7 s |
| none | 3009 | 15.9 s |

- The RF pair halves the step to about 2 ps, against the 4 ps limit that the benches set, through the nodes of its gate resistance and charge segments.
- The RF varactors raise the cost of a time point by about 60%.

Each bench now prints the CPU time of each of its ngspice runs as cpu_s_NAME, and the README gives them from the CI run.

## Drawn cells and tolerance

Two changes brought the oscillator runs back toward their budgets, each checked at tt with
`signoff sim ... --corner tt --samples 0 -j 1` against the run before it:

- The drawn cells are simulated through the folded view of the layout note, in which the parallel
  fingers of each device are one instance with m. The amplitude deck took 143.4 s of CPU time on it,
  against 435.4 s on Magic's netlist of every finger and 260.2 s on the schematic.
- The oscillator runs (`puttank/oscillator.py`) set reltol to 1e-3 for their two transients, where
  the sign-off options hold 1e-4 for every other analysis. ngspice's `reset` restores the deck's
  options, so the deck sets it again after each reset. On the folded view at tt:

| figure | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| amplitude deck, CPU time | 143.4 s | 82.6 s |
| code 0 at 0.85 V | 2.6723 GHz | 2.6719 GHz |
| code 15 at 0.35 V | 2.3002 GHz | 2.2996 GHz |
| peak at code 15 | 1.0155 V | 1.0155 V |
| tuning bench: kvco_min, kvco_max | 70.23, 133.57 MHz/V | 70.18, 133.51 MHz/V |
| tuning bench: vtune_at_target | 0.5307 V | 0.5342 V |
| tuning bench, CPU time of its ten runs | 575 s | 369 s |
| phase noise estimate at 1 MHz | -110.95 dBc/Hz | -111.07 dBc/Hz |
| phase noise bench, offset deck | 327.5 s | 183.6 s |

The largest move is the slope of vbp in the phase-noise bench, 296.4 against 281.6 MHz/V (5%),
which moves the estimate by 0.12 dB.

At ff_cold the code 0 runs of the whole and amplitude benches stopped at reltol 1e-3 with "Timestep
too small" on the clamp pin, 0.9 and 2.1 ns into the first run, in the first CI run on the drawn
cells. An oscillator run that stops that way now runs once more at the sign-off options and prints a
note that says so. The whole bench at ff_cold then gave its figures with the code 0 run at reltol
1e-4, which took 250.1 s of CPU time against 124.0 s for the code 15 run at 1e-3
(`signoff sim signoff/puttank.toml whole --corner ff_cold --samples 0 -j 1`).

The amplitude deck of that corner, cut after its first run and run in ngspice alone, lost the step on
the clamp pin at every setting tried except the tightest:

| options of the first run | step lost at |
|---|---|
| reltol 1e-3 | 2.09 ns |
| reltol 1e-3, 20 fF on the rig's clamp pin | 3.22 ns |
| reltol 1e-3, chgtol 1e-12 | 2.09 ns |
| reltol 1e-3, abstol 1e-10 | 2.28 ns |
| reltol 1e-3, vntol 1e-5 | 1.70 ns |
| reltol 5e-4 | 1.52 ns |
| reltol 2e-4 | held to 6 ns |

With code 0 the b3 section is off, so its gate node (gp2) sits on vss through the gate resistor, and
at ff_cold it swings from -0.35 to +0.44 V. At the low end the NMOS of its bypass gate, whose gate is
on clamp, sees 0.35 V from gate to source, and the clamp pin (1 kOhm to the rig's source) moves by
about 1 mV. Whether that device sets the lost step was not shown, and no other cause was looked for.

Attempts at the 120 s budget of a whole-macro transient on the RF-card core, each run alone at one
corner:

1. The folded view of the drawn cells: the amplitude deck at tt from 260.2 s on the schematic to
   143.4 s.
2. reltol 1e-3 in the oscillator runs: the same deck to 82.6 s, and the whole bench at ss_cold to
   118.2 and 104.5 s, inside the budget.
3. Other tolerances for the code 0 run at ff_cold (table above): only reltol 2e-4 kept the step, so
   that run goes back to the sign-off options and took 250.1 s, and the code 15 run took 124.0 s.

The budget stays missed at ff_cold, on the pending list as cpu_budget. The amplitude figures come from the deck's own setting; the
tuning and phase-noise figures of the 1e-3 column come from a trial configuration that set reltol
1e-3 for every analysis, its .noise runs too. The settle, clamp and idle decks and the start-up bench keep
1e-4.

## Output balance

outp drives the divider (a 150 fF MIM into its self-biased input inverter) and outn drove only the serializer's 50 fF. At ss_hot outp ran 0.65 to 1.03 V and outn 0.60 to 1.09 V. The buffer now carries a copy of the divider's input stage and clock driver on outn (buffer_dummy, gated by en as the divider is). The whole bench at ss_hot then reads outp 0.657 to 1.036 V and outn 0.649 to 1.044 V at code 0, and 0.649 to 1.047 V against 0.641 to 1.050 V at code 15 (`signoff sim signoff/puttank.toml whole --corner ss_hot --samples 0`, schematic, default card, before the RF-card core).

## Benches without a swing

The settle, clamp and idle benches hold no oscillation, and on the RF card their steps fell near zero: settle and clamp took 13 to 15 minutes a corner for 2 to 6 us, and the idle bench at ss_cold had not finished 40 ns after 30 minutes, signoff's limit for a run. The card's charge states, not any node voltage, set the step there. The three decks now set a charge tolerance of 1 pC (chgtol=1e-12). A 20 ns clamp run at tt then read vtune within 0.1 mV of the default, and the idle bench at ss_cold took 33 s of CPU time and read 0.036 uA with div still.
