# Phase noise estimate misses -108 dBc/Hz

The estimate follows Leeson's form. Amplitude comes from a transient of the whole macro, the tank
loss and Q from AC runs, and the noise factor F = 1 + S_active/S_tank from a .noise run of the pair
alone, where S_active is half the difference of the two short-circuit drain currents. The loaded Q is
the coil's susceptance at f0 over the tank loss, since at f0 the capacitive and inductive
susceptances are equal. The flicker corner is where the 1/f part of S_active, taken at 10 kHz,
falls to the white level at f0 that F uses. Noise at the varactor gates is converted through Kvco
and added. Each figure below is from `signoff sim signoff/puttank.toml phase_noise --corner tt`
unless the row names a scratch variant of the pair, which was run the same way.

## Cause

The pair's flicker noise sets the figure. At 10 kHz the PMOS half gives about three quarters of
S_active and the NMOS half the rest (.noise contributions at code 8, tt). Its 1/f part meets the
white level near 20 MHz, so the (1 + fc/fm) term of Leeson's form adds about 13 dB at 1 MHz.
Without it the estimate would be -116.7 dBc/Hz at tt. Per unit of gate area the kit's LV PMOS shows
about 4.5 times the flicker power of the LV NMOS at these currents.

The corner is roughly gm over the pair's capacitance, and both are fixed by other rows: start-up at
code 15 and ss_hot needs about 19 mS, and the pair can take only about 0.6 pF of the 1.93 pF tank
before 2.5 GHz falls out of the band. Larger devices lower the corner but load the tank.

An earlier version of the estimate took the white level at 100 MHz, where the 20 kOhm PMOS gate
resistors still add their noise, and read a corner of 8 MHz and -106.7 dBc/Hz at tt. That level is
not the one that F uses, so the corner now refers to f0.

## Attempts

| attempt | change to the pair | flicker corner | L(1 MHz) at tt | other rows |
|---|---|---|---|---|
| baseline | NMOS 64/0.2 um, PMOS 128/0.13 um, Cc 0.6 pF, tail 2.6 mA | 20.5 MHz | -103.1 dBc/Hz | start-up 2.05 at ss_hot |
| 1 | PMOS 192/0.2 um, Cc 1.9 pF, tail 3.1 mA | 12.0 MHz | -105.4 dBc/Hz | start-up 2.13 at ss_hot; tank 0.2 pF heavier |
| 2 | as 1 with NMOS 96/0.3 um, PMOS 256/0.3 um, Cc 3.75 pF | 6.7 MHz | -108.1 dBc/Hz | 2.5 GHz out of the band (2.26 GHz at code 0); start-up 1.82 at ss_hot |
| 3 | NMOS 96/0.2 um, PMOS 128/0.5 um, Cc 2.4 pF, tail 3.1 mA | 5.4 MHz | -108.2 dBc/Hz | 2.48 GHz at code 0; start-up 1.43 at ss_hot, with the tail in triode because the vbp replica no longer matches the PMOS |

No attempt meets the phase noise row and the start-up row together with 2.5 GHz inside the band, so
the baseline stays in place and the row stays on the pending list with its figure. The direction
left is attempt 3 with a long-channel vbp replica and the trim MIM removed, which gives back about
0.2 pF, together with a lower share of the transconductance in the PMOS half.
