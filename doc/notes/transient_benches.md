# Transient benches

Every transient bench of the macro (amplitude, whole, pushing, and the oscillator runs of the tuning and phase noise benches) runs the rig of benches/rig.spice through `puttank/oscillator.py`, which starts each run from a settled varactor bias.

## Settled start

The varactor gates sit behind Cc and reach vvar only through the gate-bias resistor. As the swing builds, the tank's mean moves and the varactor's charge rectifies, so the gates move off vvar and come back only with the gate-bias time constant. With that constant near 0.5 us, a gate pushed off by 20 to 30 mV at start-up is still off at the end of any record here, and every frequency read from the record is biased.

The deck therefore runs three analyses:
- An operating point gives each gate its bias (vvar) and the tank's mean.
- A first run of 15 ns, at 8 ps steps, shows where each gate sits once the swing has built up, averaged over its last 3 ns.
- The measured run starts each gate mirrored about its bias by that shift, and the tank at its mean with a 50 mV kick. Each gate takes the kick of its own tank node, so the coupling capacitor starts with its settled charge.

The measured run prints `gate_error_mv_LABEL_INDEX`, the mean of each gate over the measurement window less its bias, and each bench prints `drift_hz_LABEL`, the frequency of the second half of the measured cycles less that of the first half.

## Whole and idle benches

The whole bench ran two macros and an idle one in a single 180 ns transient, which took 412 to 595 s of wall time in a full run. It now runs one macro a transient (code 0 at vtune 1.2 V, then code 15 at vtune 0 V), each for 80 ns, and measures at least 20 output cycles and 8 divider cycles after 12 ns of settling. The divider runs at 141 MHz at the bottom of the range, so 8 periods and one to find the first edge fit in 68 ns. The idle state (en low) is a bench of its own, a 40 ns transient whose current is averaged over its last 20 ns.

| run | cpu time | budget |
|---|---|---|
| whole, one macro at tt (first and measured run) | 79 s | 120 s a whole-macro transient |
| amplitude, two macros at tt | 74 s | |
| idle at ff_cold | 10 s | |

The figures are the user time of `signoff sim signoff/puttank.toml BENCH --corner CORNER --samples 0` on the schematic, on a machine shared with other runs.

## Output balance

outp drives the divider (a 150 fF MIM into its self-biased input inverter) and outn drove only the serializer's 50 fF. At ss_hot outp ran 0.65 to 1.03 V and outn 0.60 to 1.09 V. The buffer now carries a copy of the divider's input stage and clock driver on outn (buffer_dummy, gated by en as the divider is). The whole bench at ss_hot then reads outp 0.657 to 1.036 V and outn 0.649 to 1.044 V at code 0, and 0.649 to 1.047 V against 0.641 to 1.050 V at code 15 (`signoff sim signoff/puttank.toml whole --corner ss_hot --samples 0`, schematic).
