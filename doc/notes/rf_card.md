# Tank devices on the kit's RF card

The kit's default MOS card has no gate, bulk or well resistance. Its RF card (rfmode=1) adds them, and sets an instance's well and bulk resistance by its fingers over its width (rwello = 0.001 ng/w for the LV PMOS, rbulko = 0.002 ng/w), so the well RC of one instance grows with its finger count. A varactor drawn as one instance of 26 fingers loses most of its Q on the RF card, while a single-finger instance keeps it. The tank devices are therefore designed on the RF card, the varactor as repeated single-finger instances (tuning note) and the pair with the card's gate and bulk resistances (pair note).

## First landing on the RF card

Before any change we put rfmode=1 on the four pair transistors and the eight 26-finger varactors of the first landing, sizes unchanged, and ran the startup, amplitude and tuning benches at the four corners on the schematic (`signoff sim signoff/puttank.toml BENCH --corner CORNER --samples 0` on a scratch copy with that one change; the amplitude bench already started from a settled varactor bias).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| startup, safety factor | no value | 1.842 | 2.143 | 2.699 | at least 2 |
| amplitude, lower peak (V) | 0.842 | 0.692 | 0.748 | 0.929 | at least 0.6 |
| coverage_top, code 0 at 0.85 V (GHz) | 2.867 | 2.872 | 2.856 | 2.878 | at least 2.61 |
| coverage_bottom, code 15 at 0.35 V (GHz) | 2.450 | 2.404 | 2.398 | 2.502 | at most 2.39 |
| tuning bench | frequency never rises with vtune over 0.3 to 0.9 V at the searched code | same | same | same | |

On the default card the same netlists gave a start-up factor of 2.066 at ss_hot and met coverage_bottom at every corner.

- The 26-finger varactors lose much of their capacitance at 2.5 GHz on this card, so the band moved up and code 15 at vtune 0.35 V no longer reaches below 2.39 GHz at any corner.
- With their Q near 1, the varactors no longer tune the tank: frequency does not rise with vtune anywhere in the window, so the tuning bench has no slope to read.
- The pair's gate and bulk resistances and the varactor loss lower the start-up factor at ss_hot to 1.84.
- At tt the start-up bench's transient operating point stopped with 'timestep too small' at the tail node of the pair alone, so the row has no value there. The AC part of the bench ran.

The mismatch rows were run at tt only for amplitude (10 samples, 0.834 to 0.849 V) and are not repeated here.
