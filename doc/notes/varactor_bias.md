# Varactor bias and supply pushing

## Failure

The first bias block made vvar from 25 uA of a PMOS mirror into 34 kOhm of rppd. At 1.08 V the
mirror output had about 0.23 V across it and left saturation, so vvar followed vdd. The pushing
bench read 160.7 MHz/V at ss_hot and 145.5 MHz/V at ss_cold against 3.6 MHz/V at ff_cold
(`signoff run signoff/puttank.toml`, pushing bench).

## Fix

The reference current now flows through 2.5 kOhm of rppd above the reference diode, and vvar is
taken from the pin through the 100 kOhm and 5 pF filter. vvar is then the diode's Vgs plus 0.25 V,
which depends on neither vdd nor a mirror, and the leg that drew 25 uA is gone. The pin sits near
0.85 V at tt and 0.98 V at ss_hot (settle bench), so the reference source needs about 0.1 V of
headroom at ss_hot.

## What is left

Pushing at ss_hot fell only to 103.8 MHz/V (`signoff sim signoff/puttank.toml pushing --corner
ss_hot`). At 1.08 V the swing is limited by the supply rather than the tail current, so vdd moves the
amplitude, and the varactors and junctions turn that into frequency. The pushing row is a stretch
row. The amplitude control loop that is planned as later work is the fix.
