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

- Each cross-coupled device of the netlist is two instances of 8 um fingers. The drawing takes the
  two instances of one side as one set of fingers, so each side of the NMOS half has 8 fingers of
  8 um by 0.2 um and each side of the PMOS half has 16 fingers of 8 um by 0.13 um. LVS merges the
  parallel fingers back into the schematic's 64 um and 128 um per side.
- Fingers share a drain in pairs. The pairs of the two sides go in the order ABBA, repeated, so both
  sides have their centroid on the axis. One dummy finger at each end of a row has gate, source and
  drain on the row's source net.
- The NMOS half is one row of 18 fingers (10.7 um long) with end dummies on vss. The PMOS half is
  one row of 34 fingers (17.6 um) with end dummies on vt, in its own well on vt. A row is split only
  when it would pass 36 um, so no finger lies more than 20 um from a tie (LU.a, LU.b).
- The tail is two rows of 26 fingers of 20 um by 0.8 um in one vdd well. A tie at a row's end is
  as long as the fingers, because with 1 um ties the far end of a 20 um finger was 26 um from the
  nearest one and failed LU.a.
- Sources sit on a Metal1 bar below each row. Drains go down on Metal2 to one Metal3 bar per side,
  gates go up to one Metal3 bar per side, and a Metal4 strap on each side joins tp (left) and tn
  (right).
- The 24 um coupling MIMs and the 2.4 um rppd gate resistors mirror each other about the axis. Cc2
  (top plate tp) is on the left, Cc1 (top plate tn) on the right, and each resistor runs on Metal5
  to its MIM's bottom plate. The 20 um tail MIM sits above the tail.

## Tuning network

- Each side holds 28 varactors of 8 um by 1 um, one finger each, in two rows of 14 on its gate node
  (gp, gn), and the rows of the two sides mirror each other about the axis. Every source and drain
  is on vss, so neighbouring fingers of a row share a diffusion, and Magic extracts 56 one-finger
  devices. All rows are in one well on vtune, with ties at both ends of every row.
- Each side's 28 um coupling MIM is below its varactors, with the 12.5 um trim MIM below it. The
  bottom plate of the coupling MIM and the top plate of the trim MIM meet on one Metal5 plate, which
  is the tank port. The trim's bottom plate goes down to a Metal2 vss strap, whose height follows the
  trim size. That bottom plate is a Metal5 plate 13.7 um wide, and the tank port's strip above it
  runs beside it for 11.1 um, so the two keep 0.6 um (M5.f, a line wider than 10 um over a run of
  more than 10 um).
- Each gate node comes down the outer edge on its own Metal2 line from the varactor rows to its
  MIM's top plate, which it reaches through a stack of vias. A Metal3 run joins it there to the gate
  end of its resistor.
- Each 202 um rhigh gate resistor is eight straight 25.25 um segments in series, joined on Metal1
  at alternate ends. The join after the first segment from the gate end is the tap (bp, bn), which
  leaves 25.25 um between gate and tap and 176.75 um between tap and vvar. The kit's PCell with bends
  draws each segment at the full l, so it cannot draw the netlist's length. LVS merges the series
  segments on each side of the tap.
- The clamp inverter and the two bypass gates sit in one strip of three columns below the
  capacitors, the inverter on the axis and the bp and bn bypass gates on either side, NMOS below and
  PMOS above in a vddd well. Gates meet on Metal3 tracks between the two rows, and drains and sources
  on tracks below and above them. The tap and the far end of each resistor come down on Metal2 and
  drop a via on each track of their net. Three substrate ties on the vss rail and three well ties on
  the vddd rail keep every switch finger within 20 um of a tie.
- Only the taps reach the switch strip. The gate nodes carry about 0.5 V of swing, which a switch
  on them would rectify, so their lines end at the MIMs.
- Before the removal of the b3 section (tuning note), the cell also held a switched row of four
  varactors per side with its own MIM and gate resistor, and four more switch columns.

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

The rows come from `signoff run signoff/core.toml` after `make views` (commit 46209e8, the tuning
cell with its gate resistors tapped for the bypass and its trim MIMs 0.6 um below the tank strip),
which ends `SIGNOFF PASS core`. DRC is signoff's run of the kit's deck. The deck's wide-line checks
(M1.e, M1.f and their Metal2 to Metal5 kin) measure with shielding, so they do not report a space
that faces a wide part where its edge lies on the line's own edge. Run without shielding (KLayout's
transparent option) at the same commit, in a run not kept in the project, those rules and TopMetal2's
report nothing on the three cells and on `core.gds`. The start-up
figures are the least of four points, band codes 0 and 15 at vtune 0 and 1.2 V, at each of trims 0,
8 and 15, on the folded view below.

| cell | DRC | LVS | area |
|---|---|---|---|
| pair | clean | matched, 14 devices | 9841.3 um2 |
| tuning | clean | matched, 70 devices | 9677.9 um2 |
| bank | clean | matched, 121 devices | 4363.7 um2 |

Start-up safety factor on the extracted cells (limit at least 2):

| corner | trim 0 | trim 8 | trim 15 |
|---|---|---|---|
| tt | 3.177 | 3.031 | 2.945 |
| ss_hot | 2.478 | 2.356 | 2.274 |
| ss_cold | 2.838 | 2.717 | 2.645 |
| ff_cold | 3.688 | 3.531 | 3.442 |

The CI run of 2026-12-25, with the b3 section and trim code 8 only, read a tuning cell of
11086 um2 and a worst safety factor of 2.382 at ss_hot.

The pair and the tuning network are drawn from the final netlists, and the extracted pair carries
rfmode=1 on its cross-coupled devices as the schematic does.

## Simulated view

Both configurations simulate the drawn cells through the view that `make views` writes to
`build/views/`: signoff extracts each cell with Magic (`signoff extract signoff/core.toml -D view=`,
which leaves the project's view out), and `layout/fold.py` shares out the diffusion that Magic
lumps on one finger (below) and then folds the parallel fingers of each device into one instance
with m. Fingers fold when model, gate, bulk, length, width, junction areas and rfmode agree and
drain and source are the same two nets in either order, which the kit's symmetric MOS card allows.
All else is Magic's as it is: every wiring capacitor, the MIMs and the resistors.
`signoff/core.toml` and `signoff/cells.toml` name the view with `extracted`, so signoff holds it to
the schematic and to Magic's capacitance.

| cell | MOS fingers extracted | instances after folding |
|---|---|---|
| pair | 104 | 10 |
| tuning | 62 | 11 |
| bank | 136 | 106 |

The bank folds little, since each unit's plates are nets of their own.

One difference stays: the copies of one folded instance share one mismatch draw, scaled by the kit
as a device of m times the area, where Magic's netlist draws each finger on its own. The two sides
of the pair and of the tuning network are separate instances, so their mismatch against each other
is drawn as before.

The amplitude bench at tt, two macros in one deck, on the three netlists before the diffusion was
shared out (`signoff sim` with `-j 1 --samples 0`, reltol 1e-4 as signed off then):

| cells | CPU time | code 0 at 0.85 V | code 15 at 0.35 V | peak at code 15 |
|---|---|---|---|---|
| schematic | 260.2 s | 2.7062 GHz | 2.2980 GHz | 1.0110 V |
| Magic's extraction, every finger | 435.4 s | 2.6718 GHz | 2.2999 GHz | 1.0166 V |
| folded view | 143.4 s | 2.6723 GHz | 2.3002 GHz | 1.0155 V |

The folded view reads within 0.02% in frequency and 0.1% in swing of Magic's own netlist, in a third
of its time. The drawn cells lower code 0 by 1.3% against the schematic and raise code 15 by 0.1%; which
of the wiring capacitors does it was not separated.

### Shared diffusion

Magic gives each source and drain the area and perimeter of its own diffusion where it can. Where
it does not, it writes the diffusion of the net on the first such terminal and 0 on every later
one. The kit's MOS card reads as = 0 as not given and computes as, ad, ps and pd from w and ng in
its place, so Magic's drain figure of that finger is lost too. Before folding, `layout/fold.py`
shares each lump equally over its own terminal and the zero terminals of the same model and net.
Every finger then has a figure of its own, and the totals stay exactly as Magic wrote them (the
rounding remainder stays on the lump's finger). fold.py stops on a value it cannot read, on an area
without its perimeter, and on a net with zeros but no single largest terminal ahead of them, because
the card would fill those in without a word.

What Magic wrote for the three cells, from `make views`:

| cell | net | devices | lump, area and perimeter | on | terminals at 0 | each after sharing |
|---|---|---|---|---|---|---|
| pair | vss | NMOS | 31.47 um2, 268.0 um | an end dummy | the other end dummy | 15.73 um2, 134.0 um |
| pair | vt | PMOS | 178.35 um2, 1461.5 um | an end dummy | the other end dummy | 89.18 um2, 730.7 um |
| tuning | vss | varactors | 129.79 um2, 1261.7 um | the source of one varactor on gp | the sources of the other 55 | 2.318 um2, 22.53 um |
| bank | | | none | | | |

In the pair, the lump and the zero sit on end dummies, whose four terminals are on one net, so no
junction that matters moves. In the tuning cell the card gave each of the 55 varactors 2.72 um2 and
16.68 um on both sides, so the junction from vss to vtune was simulated as about 430 um2 and 3.1 mm,
with 130 um2 and 1.26 mm on one finger. It is now Magic's own 219.7 um2 and 1.76 mm. The drawn
diffusion of the four varactor rows is 179.8 um2 (per row, 8 um strips of 0.34 um at the two ends
and 0.38 um between the fingers), so Magic's total is 22% above it. That difference was not traced,
and the view keeps Magic's figure as it keeps every other figure of the extraction.

The one large finger made the small-signal solution of the tank scatter, which the kvco_ac bench
read as a false resonance at ff_cold (tuning note, False resonance on the extracted view).

## Tank rail estimate

The estimated wire loads inside the cells are gone, since extraction now carries them. What stays
in `spice/core.spice` is the tank rail between the cells, as drawn in `core.gds`. Each side is a
TopMetal1 rail 2 um wide and 126.1 um long with straps to the bank and the pair, plus a Metal5
strap 1.6 um wide and 29.3 um long to the tuning network. We take the typical area and fringe
capacitance to substrate from the kit's Magic extraction rules, and the area and perimeter of
one side's merged shapes from `core.gds`:

| layer | area | perimeter | area cap | fringe cap | C |
|---|---|---|---|---|---|
| TopMetal1 | 355.5 um2 | 359.5 um | 5.649 aF/um2 | 37.383 aF/um | 2.01 + 13.44 = 15.45 fF |
| Metal5 | 46.6 um2 | 61.8 um | 7.136 aF/um2 | 27.527 aF/um | 0.33 + 1.70 = 2.03 fF |

The sum is 17.5 fF per side, written as `cparasitic` so that it follows the capacitance corner.
The Metal5 strap crosses the tuning cell, and its coupling to the nets below is counted as if it
were to substrate. The vtg and vbp loads of 10 fF stand for the runs from the bias block, which is
not drawn.

## Run to the buffer

The buffer's input MIMs hang on tp and tn outside the drawn core. The buffer is planned beside the
core's pair end, so each side's run leaves the tank rail and crosses about 80 um of TopMetal1, 2 um
wide, to the buffer's input MIMs. The drawn rails above give 17.5 fF for 126.1 um with their straps,
0.139 fF/um, so the run is taken as 11 fF per side. On TopMetal1 alone, 80 um by 2 um gives
0.90 + 6.13 = 7.0 fF by the table above, so the per-length figure of the drawn rails leaves room for
a strap at the buffer end. `spice/puttank.spice` carries it as `cparasitic` beside the buffer, and
the benches that build the core and buffer without the macro (`benches/core_rig.spice`,
`benches/probe.spice`, `benches/offset_rig.spice`) carry the same two loads. The model reads them
with the core's own loads.

## Planted fault

`tests/faults/pair_gate_on_own_rail.patch` takes the NMOS gate bars of the pair to the strap on the
side of their own drain, so each NMOS is diode-connected. `make layout` rebuilds the GDS, and LVS of
the pair fails. In the run above signoff reported it caught by LVS, with the NMOS wired as tp tp
vss and tn tn vss in the layout.
