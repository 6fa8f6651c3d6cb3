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
