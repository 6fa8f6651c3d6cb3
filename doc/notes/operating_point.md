# Operating point of the whole macro

With the divider in the netlist, every transient of the whole macro stopped before its first step
(`signoff run signoff/puttank.toml`, whole, amplitude, tuning and pushing benches at tt and more).
ngspice reported "Transient op failed, timestep too small" at the inner node n2 of the first TSPC
stage, after both gmin and source stepping had failed.

## Cause

While the clock of a TSPC stage is still, its precharged nodes have no DC path to either rail, so
the operating point has floating nodes inside a loop of inverting stages. The startup bench passed
because its AC fixture stands a 30 fF capacitor in for the divider.

## Fix

The simulator option rshunt=1e10 puts 1e10 Ohm from every node to ground. It draws 0.1 nA per node
at 1.2 V, a millionth of the smallest bias current of the macro, and adds no element to any block.
The option sits with the other simulator settings in `signoff/cells.toml`, so every bench and the
design runs under `tools/` get it. After the change the whole bench passed its operating point at
all four corners.

# Tail and PMOS gate bias

The tail runs at 52 times a diode of its own (Xptd, 20 um / 0.8 um, fed 100 uA by Xntd), so the buffer's
reference diode Xpd keeps its size and length. At the operating point of the start-up probe the tail
carries 4.01 mA at tt, 3.46 mA at ss_hot, 3.64 mA at ss_cold and 4.24 mA at ff_cold, with 0.17, 0.15,
0.14 and 0.17 V across it (`signoff sim signoff/puttank.toml startup --corner C`). vt sits one PMOS Vsg
above vbp, so with the tail this close to the edge of saturation vbp moves the tail current, and the
frequency follows vbp by 240 to 410 MHz/V (phase noise bench). For that reason the replica that makes
vbp now drives it through 100 kOhm into 20 pF, as the tail gate is driven through 400 kOhm into 20 pF.

The filters have time constants of 2 and 8 us, no shorter than the 2 us wait of the calibration. Each is
bypassed by a transmission gate while clamp is high, so the bias settles through the switches, and when
clamp falls the filter capacitor already holds the final level. The settle bench read the tail current
within 0.0012% of its final value 2 us after en and clamp rise at tt and ss_cold
(`signoff sim signoff/puttank.toml settle --corner C`); ss_hot and ff_cold were not run.

The start-up probe now reads the tail current and voltage from its operating point. The 200 ns transient
it used before failed at its first step on mismatch sample 4 at tt with the pair on the RF card, and at
tt the two readings agreed (3.5401 mA for the pair with a 44 x tail).
