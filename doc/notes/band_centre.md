# Band centring with the fixed trim MIM

The trim MIM in the core sets where 2.5 GHz falls in the band. The coverage rows of the design
review ask that code 0 at vtune 0.85 V reach 2.61 GHz and that code 15 at vtune 0.35 V stay below
2.39 GHz at every corner. Each figure below is from
`signoff sim signoff/puttank.toml amplitude --corner tt --samples 0`.

## Failures met

- With a 14 x 14 um trim and the first cut of the tuning network, 2.5 GHz fell at code 12 at
  vtune 0.6 V (phase noise bench's AC code scan, tt), so the band sat too low.
- A 9 x 9 um trim overshot: code 0 at 0.85 V gave 2.888 GHz and code 15 at 0.35 V gave 2.438 GHz,
  which misses the second coverage row.

## Fix

From those two points the tank per side is about 1.52 pF at the top and 2.13 pF at the bottom.
Adding 0.22 pF to both puts the bottom at 2.32 GHz and the top at 2.70 GHz, which leaves about
2.5% to each row for the MIM corners. A 15 x 15 um trim gave 2.708 GHz and 2.327 GHz at tt, and the
four corners of `signoff run` kept both rows (2.700 GHz top and 2.376 GHz bottom at ff_cold, the
tightest corner).
