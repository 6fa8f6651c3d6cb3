# Drawn core

The pair, the tuning network and the band bank are drawn as three leaf cells, `pair`, `tuning` and
`bank`, by one short script, `layout/core.py`. The kit's PCells (library SG13_dev) draw each device
through KLayout's Python in `layout/devices.py`, one at a time, and gdstk places and wires them by
hand-written coordinates. Device sizes are named constants at the top of `layout/core.py`, so a new
finger count or capacitor side is a change of one number. The script also writes `core.gds`, which
stacks the three cells along the tank axis and draws the tank rails between them. That cell is used
for the picture in `doc/core.png` and for the rail estimate below, and is not signed off.

`make layout` writes `build/gds/{pair,tuning,bank,core}.gds`. It runs under python3 with gdstk
(installed from pip) and calls `$PYTHON_EXE`, which has KLayout's module, for the PCells. `make png`
remakes the picture.

## Pair

- Each half is drawn in rows of fingers that share a drain in pairs. The pairs of the two sides go
  in the order ABBA, repeated, so both sides have their centroid on the axis in every row. One
  dummy finger at each end of a row has gate, source and drain on the row's source net.
- A row is at most 36 um long, with ties at both ends, so no finger lies more than 20 um from a tie
  (LU.a for P+ in a well, LU.b for N+). The script splits a half into as many rows as that needs,
  with whole ABBA groups in each.
- With the present sizes the NMOS half is one row of 34 fingers of 4 um by 0.2 um with end dummies
  on vss. The PMOS half is one row of 66 fingers of 4 um by 0.13 um with end dummies on vt, in its
  own well on vt. The tail is two rows of 32 fingers of 5 um by 0.4 um in one vdd well.
- Sources sit on a Metal1 bar below each row. Drains go down on Metal2 to one Metal3 bar per side,
  gates go up to one Metal3 bar per side, and a Metal4 strap on each side joins tp (left) and tn
  (right).
- The coupling MIMs and gate-bias resistors mirror each other about the axis. Cc2 (top plate tp) is
  on the left, Cc1 (top plate tn) on the right. The tail MIM sits above the tail.

## Tuning network

- Each side holds 104 varactor fingers of 2 um by 1 um in four rows of 26, mirrored about the axis,
  all in one well on vtune with ties at both ends of every row. Sources and drains are on vss and
  every gate of a side is on one poly bar.
- Each side's Cc (26 um) is below its varactors, with the bottom plate (tp or tn) as the port and
  the top plate carrying the gate node. The 59 um gate-bias resistors run up the outer edges, and
  their lower ends join on the vvar bar.

## Band bank

- The 15 units and one dummy form a column of 16 slots across the axis. Every unit is itself
  mirrored, with its tp MIM and plate pulls on the left and its tn MIM and plate pulls on the right.
- The slots hold, from the bottom, bits 3 2 3 1 3 2 3 0, the dummy, then 3 2 3 1 3 2 3. Every bit
  has its units placed in mirror pairs about the centre of the column. Bit 0 is paired with the
  dummy, which keeps the plates' metal but has no MIM and no devices.
- Four select lines on Metal3 run up the axis. The four drivers sit below the column.
- Every unit has its own substrate tie on its vss rail, and the drivers have three, so every N+
  area outside a well lies well within 20 um of a tie (LU.b).

## Results

The rows come from `signoff run signoff/core.toml`, which ends `SIGNOFF PASS core`.

| cell | DRC | LVS | area |
|---|---|---|---|
| pair | clean | matched | 5715.4 um2 |
| tuning | clean | matched | 5375.2 um2 |
| bank | clean | matched | 4363.7 um2 |

Start-up safety factor on the extracted cells (limit at least 2):

| corner | safety factor |
|---|---|
| tt | 2.708 |
| ss_hot | 2.064 |
| ss_cold | 2.437 |
| ff_cold | 3.239 |

The pair is drawn with the sizes of the present `spice/pair.spice`, on the default model card.
The ss_hot figure has little margin, and the RF card is expected to lower it.

The models configuration takes the same three extracted cells, so every bench of
`signoff/puttank.toml` runs on them. Three of its benches were run, one corner each:

| command | figure | value |
|---|---|---|
| `signoff sim -j 2 signoff/puttank.toml startup --corner tt` | startup safety factor | 2.708 |
| same run, 10 mismatch samples | least safety factor | 2.665 |
| `signoff sim -j 1 --samples 0 signoff/puttank.toml amplitude --corner ff_cold` | amplitude | 1.009 V |
| same run | code 0 at vtune 0.85 V | 2.660 GHz |
| same run | code 15 at vtune 0.35 V | 2.359 GHz |

`signoff sim -j 1 --samples 0 signoff/puttank.toml whole --corner tt` met every row of the whole
bench on the drawn cells in a first run (divide ratio 16.000, range margin 163.4 MHz, power
5.35 mW, output swing 0.423 V), after 28.8 minutes of wall time on one core with the machine
shared. That run was on the pair before its rows were split, which moved the tank straps by 1 um.
The same command on the present drawing stopped at signoff's time-out of 30 minutes, so its rows
were not measured. The schematic took 412 to 595 s. Magic extracts every finger as a device, so
the drawn core has 508 MOS instances (pair 164, tuning 208, bank 136) where the schematic has 104,
and the transient benches slow down about in proportion.

The other benches and corners of that configuration were not run on the drawn cells.

## Tank rail estimate

The estimated wire loads inside the cells are gone, since extraction now carries them. What stays
in `spice/core.spice` is the tank rail between the cells, as drawn in `core.gds`. Each side is a
TopMetal1 rail 2 um wide and 81.4 um long with straps to the bank and the pair, plus a Metal5 strap
1.6 um wide and 18.5 um long to the tuning network. We take the typical area and fringe
capacitance to substrate from the kit's Magic extraction rules, and the area and perimeter of
one side's merged shapes from `core.gds`:

| layer | area | perimeter | area cap | fringe cap | C |
|---|---|---|---|---|---|
| TopMetal1 | 228.0 um2 | 232.0 um | 5.649 aF/um2 | 37.383 aF/um | 1.29 + 8.67 = 9.96 fF |
| Metal5 | 29.8 um2 | 40.8 um | 7.136 aF/um2 | 27.527 aF/um | 0.21 + 1.12 = 1.34 fF |

The sum is 11.3 fF per side, written as `cparasitic` so that it follows the capacitance corner.
The Metal5 strap crosses the tuning cell, and its coupling to the nets below is counted as if it
were to substrate. The vtg and vbp loads of 10 fF stand for the runs from the bias block, which is
not drawn. The run from the tank to the buffer input lies outside the drawn core and carries no
estimate here.

## Planted fault

`tests/faults/pair_gate_on_own_rail.patch` takes the NMOS gate bars of the pair to the strap on the
side of their own drain, so each NMOS is diode-connected. `make layout` rebuilds the GDS, and LVS of
the pair fails.
