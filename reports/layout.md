# Layout: 2R1W bitcell and the 16-word LBL slices (port 0)

Generators: `layout/rf_bitcell_2r1w.tcl` (bitcell and 3x3 tile) and `layout/lbl16.tcl` (cells `dly`,
`lbl16_ckp` and `lbl16_pk0`). Both are Magic Tcl. They read every W and L from the netlists and write
to `build/layout/`. Checks: `tests/t_layout_bitcell.tcl` and `tests/t_layout_lbl16.tcl` (~1 min each).

## Dimensions

| cell | abutment / pitch | drawn bbox | Magic DRC | KLayout (feol+beol+offgrid) | LVS |
| --- | --- | --- | --- | --- | --- |
| rf_bitcell_2r1w | 3.81 x 2.58 um = 9.83 um^2 | 4.16 x 3.03 | 0 | 0 | match |
| rf_bitcell_tile (3x3, mirrored) | 11.43 x 7.74 | | 0 | 0 | match, rails hard-connected |
| lbl16_pk0 | 3.81 wide; 16 x 2.58 = 41.28 of cells + 6.875 periphery | 4.16 x 48.46 | 0 | 0 | match, rails hard-connected |
| lbl16_ckp | 3.81 wide; 41.28 of cells + 6.555 periphery, + dly cell below | 5.475 x 52.94 | 0 | 0 | match, rails hard-connected |
| dly (4 inverters: three L = 0.25, the CKD driver L = 0.18) | 5.31 x 4.54 | | 0 | 0 | (inside lbl16_ckp) |

The pitch did not change when the met3 supply straps were added (see "Supply straps" below). The drawn
width grew from 4.14 to 4.16 um, because the VPWR via2 pad at x = W is half-shared with the neighbour.

For the slices, "periphery" is the height from the first bitcell row down to the pin row. Everything in
it stays inside the 3.81 um column, apart from shared edge shapes: the VPWR met2/via at x = W and the
nwell, which are meant to merge with the neighbour mirrored in X. The delay element does not fit in the
column (its four stages in one row need 5.31 um). It is therefore its own cell `dly`, placed below
the CK/CKD rails, and makes the CKP slice's bounding box wider. In the macro a single `dly` serves all 8
bits of a port and LBL half (four in all). Two `lbl16_pk0` slices placed side by side, mirrored in X, are Magic-DRC clean (checked
in the test). The CKP slices cannot be tiled that way as they stand, because each carries its own `dly`
and two of them would overlap.

LVS is `signoff/lvs.tcl` run against netlist/lbl16.sp plus the leaf files (lbl_periph.sp, read_path.sp,
drivers.sp, rf_bitcell_2r1w.sp), which are concatenated into one schematic. The 16 `rf_bitcell_2r1w`
instances and `dly` are compared as subcells ("Netlists match uniquely" for each). netgen flattens the
schematic's `lbl_ckp`/`lbl_pk0` and `nand_merge` into the top cell, and there every periphery transistor
is compared with its W/L. The result: "Circuits match uniquely" and no property errors. The only black
boxes are the kit's `sky130_fd_pr__*` device subckts, which is normal for sky130 netgen.

LVS (`signoff/lvs.tcl`) now extracts with `extract unique`. It also runs a **hard-connection check**
on every cell, described under "Supply straps".

## Supply straps (met3) and the rail bug

**The bug.** Each bitcell row has its own horizontal met2 VPWR rail (at the top edge, shared by the two
rows that are mirrored about it) and its own met2 VGND line. In the first slices nothing connected
these rails vertically. Row 0's rails reached the periphery; every other rail pair reached the pins
only through the nwell (n-taps) or the p-substrate (p-taps). Magic extracts well and substrate as
conductors: nwell at 950 ohm/sq, each well hop >= 1.6 kohm. So:
- The RC netlist had 11-42 kohm (VPWR) and 23-47 kohm (VGND) from the pins to the bitcell pfet and
  nfet sources (medians 11.5 k and 23.5 k).
- In a transient the rails bounced. In a hold run of the old netlist, the rail subnodes moved up to
  328 mV, stored zeros crept up to 92 mV in 20 ns (the lead saw 0.19 V and then 0.6 V), and the `op`
  showed 88 mV on a VPWR subnode and 2.4 uA of supply current.

**Why LVS passed.** It was *not* ext2spice merging same-named labels, as suspected. With
`extract unique` added, the old slices still "match uniquely". The rails really are one net through the
well and the substrate, for Magic and for netgen alike. A Calibre-style deck would flag this as a
soft connection; Magic has no such check.

**The fix is in the bitcell.** Every array inherits it: the tile, both slices, and future arrays.
- **VGND strap.** A met3 line 0.33 wide (via2 0.28 + 2 x 0.025; the minimum width is 0.30) at
  x_vg3 = 1.78, over the LBL1-WBL gap. A via2 on the cell's VGND met2 line has a 0.37 x 0.28 met2 pad.
- **VPWR strap.** The same kind of line on the right edge x = W. It is shared with the column mirrored
  in X, like the edge contacts. A via2 on the VPWR rail at y = H has a 0.37 x 0.28 pad. Its met3 runs
  0..H + 0.165, so every abutment in Y is continuous.
- **RS0 moved.** The RS0 met2 line moved down 0.01 um (y_rs0 = H - 0.35), so that it stays 0.14 from
  the 0.28-tall via2 pad. Nothing else in the cell moved.
- **Fit.** met3 was unused, and the pitch has room for both lines: the pitch stays 3.81 x 2.58, and no
  bitline track or word line was touched.
- **Slices.** `layout/lbl16.tcl` continues both straps below row 0. VGND lands with a via2 at y = -1.0 on
  the VGND met2 vertical, which now takes its x from the cell (x_vg3). VPWR lands with a via2 at
  y = -0.45 on the x = W met2 VPWR vertical, merged into one met2 block from the rail via1 up to row 0's
  via2 pad. So all 16 rows' rails go to the VPWR/VGND pins on metal.

DRC on the bitcell, tile, lbl16_ckp, lbl16_pk0 and dly: Magic full 0, KLayout sky130A_mr
(feol/beol/offgrid) 0. The two pk0 slices mirrored in X are also clean.

**LVS hard-connection check** (`signoff/lvs.tcl`, default on, `-softconn 0` turns it off):
1. KLayout flattens the cell's GDS and deletes every licon on tap, i.e. the well and substrate ties.
2. Magic reads it back. Both the tapped and the untapped flat GDS are extracted with `extract unique`,
   keeping the children's labels.
3. The check fails in either of these cases:
   - more nets touch a transistor drain, gate or source without the taps than with them;
   - a top-level port splits into `PORT_uqN` pieces, which names the net.

Results:
- Old layout: the slices go from 145 to 161 nets, with VPWR and VGND each in 9 pieces, so FAIL. The old
  tile has VPWR and VGND in 2 pieces each, so FAIL.
- New layout: the 145 nets of each slice and the 65 of the tile stay whole, so PASS.
- The same run shows that LBL0, LBL1 and WBL are each one net through all 16 rows. Each row's
  RS0/RS1/WWL is one net, with 1/1/2 gates on it.

![bitcell](layout_bitcell.png) ![tile](layout_tile.png)

CKP slice, periphery and the lowest rows (left), and the whole slice (right):

![lbl16_ckp periphery](layout_lbl16_ckp_periph.png) ![lbl16_ckp](layout_lbl16_ckp.png)

PK0 slice, periphery (left), and the whole slice (right):

![lbl16_pk0 periphery](layout_lbl16_pk0_periph.png) ![lbl16_pk0](layout_lbl16_pk0.png)

## Floorplan of the slice (from the bitcell rows down)

- **Rows.** Row i is mirrored in Y when i is even. This puts the bitcell's top edge (the LBL0 and VGND
  contacts, the n-tap and the VPWR met2 rail) at both ends of the slice, and every internal abutment is
  one the DRC/LVS-clean 3x3 tile already covers. Word 0 is the row next to the periphery. The periphery
  is at the bottom, so this is the upper half of the macro; the lower half is the same slice mirrored in Y.
- **Zone (0 to -0.55 um).** LBL1, WBL and the array VGND move from met1 to met2 here. VGND is picked up
  by an mcon on the bitcells' top-edge VGND li. LBL1 and WBL then run through the periphery to pins at
  its bottom edge, so port 1 and the write drivers can sit in the central strip as well. LBL0 stays on
  met1, on its own track, down to the keeper-NAND gates.
- **Power.** There is a met1 VPWR rail at y = -0.85, fed by the bitcell VPWR riser and by a met2 VPWR
  line at x = W, which is shared with the mirrored neighbour and touches the array's VPWR met2 rail.
  The bitcells' met3 VPWR and VGND straps tie all 16 rows and land on the VPWR met2 at x = W
  (y = -0.45) and on the VGND met2 at x = 1.78 (y = -1.0). A
  met1 VGND rail runs over the nfets. CK and CKD are full-width met1 rails, so that they run through
  slices placed side by side.
- **R1: precharge and keepers.** One horizontal pdiff with vertical gates, in an nwell band that merges
  with the bitcells' nwell:
  `LBL0 | PK1(M) | VPWR | PK2(K2) | LBL0 | PRE(CK) | VPWR`. In PK0 the order is
  `LBL0 | PK0(M) | VPWR | PRE | LBL0`.
  - The keepers sit right next to LBL0: the first LBL0 drain contact is directly under the LBL0 met1
    track.
  - The hvt keepers and the standard-Vt precharge are 0.40 um apart (hvtp.4 asks for 0.36).
  - The two LBL0 drains meet on an li bar above the row. Each VPWR source has its own short met1 drop to
    the rail.
- **R2/R3: the two NANDs.** The keeper NAND (LBL0, CKD -> K2) and the merge NAND (LBL0, LBLX -> M) are
  built CMOS style: hvt pfets in R2 over nfets in R3, with four vertical poly gates (CKD, LBL0, LBL0,
  LBLX) shared by the two rows.
  - In the R2-R3 gap, the poly contacts sit on two staggered levels, and K2 and M cross the gap on li.
  - K2 climbs on li to PK2's gate. M reaches PK1/PK0's gate on a met1 row, and from there goes on met2 to
    the M pin.
- **Taps.**
  - The bitcells carry their own taps: a half p-tap on the left edge and a half n-tap on the top edge.
  - The periphery has an n-tap beside R1 (on the VPWR riser) and a p-tap beside R3 (on the VGND rail).
  - `dly` has one n-tap and one p-tap at its end.
  - Every periphery diffusion is within about 3 um of a tap.
- **Pins.**
  - Every pin of the lbl16.sp subckt is a labelled port with the same name, indexed in the subckt order.
  - RS0_i, RS1_i and WWL_i are met2 labels on each row's lines.
  - WBL, LBL1, LBLX and M are met2 at the bottom of the periphery.
  - CK, VPWR and VGND are on the met1 rails. LBL0 is on its met1 track.

## Extraction (signoff/pex.tcl)

`pex.tcl` flattens the cell, then runs Magic RC extraction (extresist tolerance 10, coupling caps,
cthresh 0 and rthresh 0). It writes `build/pex/<cell>/<cell>.spice`, whose top `.subckt` has the pins of
netlist/lbl16.sp in the same order (the test checks this). The netlist loads in ngspice with the sky130
tt models, and `op` solves.

| | lbl16_ckp | lbl16_pk0 |
| --- | --- | --- |
| devices / R / C elements | 199 / 1092 / 1201 | 182 / 990 / 1123 |
| LBL0: sum of extracted caps (ground + coupling) | 15.06 fF | 14.50 fF |
| LBL0: sum of its resistors / largest R from the pin node | 5.39 kohm / 0.84 kohm | 4.58 kohm / 0.76 kohm |
| VPWR: largest R, pin -> any transistor source/drain (before the straps) | 715 ohm (41.8 kohm) | 683 ohm |
| VGND: the same | 494 ohm (47.1 kohm) | 494 ohm |
| op: largest deviation of any VPWR.*/VGND.* subnode from its pin; supply current | 0.001 mV; 2.0 nA | 0.001 mV; 2.0 nA |

(The LBL0 numbers above the rail rows were measured before the straps. They changed by < 0.1 fF.)

**Rail check in `pex.tcl`.** It fails if either of these holds:
- the largest DC resistance from the VPWR/VGND pin to a transistor source/drain is over `-rrail`
  (default 1200 ohm), or any such terminal is not reached;
- in the load-check `op`, any rail subnode is more than 10 mV from its pin.

The R part is the sharp test. With static inputs only leakage flows, so `op` catches an open rail but
not a merely resistive one. The ~0.7 k that remains is almost all local: one contact plus li step in
the cell (VPWR 595 ohm, VGND 362 ohm). The strap network itself adds only 12-22 ohm across the 16 rows.
Body terminals reach the pins through the well, and are reported only: up to 4.4 k (VPWR) and 13.9 k
(VGND, the substrate under the periphery).

**Hold check** (a deck in build/railcheck/, not committed):
- **Setup.** The extracted lbl16_ckp with tt models. Every word's Q and QB are set by `.ic` on its
  storage nodes, found as bench/pexdir.tcl finds them: Q is the gate of the nfet_01v8_lvt under RS0_w,
  QB the one under RS1_w. Even words hold 0, odd words hold 1. All word lines and CK are low, and WBL
  toggles 0/1.8 V with a 2 ns period and 50 ps edges, for 20 ns.
- **Storage nodes.** The largest excursion of any storage node after 0.1 ns is 9.4 mV (WBL coupling).
  At 20 ns every node is back within 1 uV.
- **Rail subnodes.** The largest rail-subnode excursion is 37 mV. It is on a substrate/body subnode
  (the bulk of the XWS2 under WBL), not on a source rail.
- **Old netlist, same deck.** Q = 0 rose to 92 mV after 20 ns and was still climbing, and the rails
  moved by 328 mV.

LBL0 wiring capacitance in lbl16_ckp, by the net on the other side:
- VGND: 9.67 fF (bitcell VGND li/met2 crossings and the substrate under the periphery wiring)
- LBL1: 2.08 fF (parallel met1 0.70 um away for 41 um)
- VPWR: 0.77 fF
- M: 0.21 fF
- each RS0/RS1/WWL crossing: about 0.05 fF

The largest R is mostly contact and li resistance: through licon/mcon into each read-stack drain, and
through the li bar and poly to the NAND gates. The met1 line itself contributes little.

**Comparison with the pre-layout estimate.** The team's estimate for the LBL0 wire is
16 x 2.58 um x 0.16 fF/um = 6.6 fF, plus device junctions. The extracted wire C is 15.0 fF, 2.3x that.
The difference has two sources, which I have not yet separated:
- the periphery wiring: about 6.5 um more of met1 LBL0 down to the NAND gates, the li bar, a 2 um met1
  run and the poly gate feeds;
- the neighbours, which a plain 0.16 fF/um met1 model leaves out: the VGND structures under and beside
  the line (9.7 fF) and the LBL1 coupling (2.1 fF).

Total LBL0 capacitance was measured as Im(I)/omega at 1 MHz with LBL0 held at 1.8 V and every other pin
tied (build/pex/cmp/). It includes junctions and the gate caps of PK1/PK2/PRE and the NANDs:
- schematic: 8.3 fF (gate/overlap caps; the schematic devices carry no ad/pd, so no junctions)
- extracted: 24.7 fF (16 LBL0 read-select drains, about 1.94 um^2 / 19.8 um of junction in total)

The benches' wire model should be raised accordingly before the post-layout spec column is filled in.

## Planted faults (tests/t_layout_lbl16.tcl, overlays on copies in build/)

| fault | Magic | KLayout | LVS |
| --- | --- | --- | --- |
| LBL0 pickup pad over PK1's drain stretched to 0.07 um from the keeper-source VPWR rail (met1) | 8 (met1.2) | 1 (m1.2) | |
| LBL0 met1 strapped to the keeper-gate / NAND-output line M | | | FAIL (pin matching, nets 59/60) |
| RS0 poly of row 5 cut between contact and select gate (on the flattened slice; the unfaulted flattened copy passes) | | | FAIL (pin matching) |
| via2 between the met3 VPWR strap and the rows 7/8 VPWR rail removed (met2/met3 kept), flattened slice | | | FAIL (hard-connection check: +1 net); PEX rail check FAIL (6.5 kohm to a pfet source) |
| tile (t_layout_bitcell): the top row's VPWR via2s removed, flattened tile; the unfaulted flattened tile passes | | | FAIL (hard-connection check: +1 net) |

Not done yet:
- The benches (UGNM, LBL delay, T_keeper, contention) have not been re-run on the extracted netlist, so
  the spec table has no post-layout column.
- The CKP slices have not been tiled with a shared `dly`.
- There is no LEF for the slices.

# Layout II: the macro rf32x8_2r1w

Generator `layout/rf32x8_2r1w.tcl` (`make macro`) over `layout/periph.tcl` (the per-column periphery strip
`colstrip`, chain cells of `layout/cellgen.tcl`) and `layout/drvcol.tcl` (row drivers, clock buffers, delay
elements). Picture: `signoff/render.py` (KLayout, the kit's layer colours).

![rf32x8_2r1w](layout_macro.png)

| item | value |
|---|---|
| drawn box (Magic) | 52.045 x 114.300 um |
| GDS bounding box (implants grown on output) | 52.135 x 114.300 um = 0.00596 mm^2 (limit 0.02, target 0.006) |
| array efficiency (256 x 9.83 um^2 / GDS box) | 0.42 |
| driver column `drvcol` | 21.40 um wide: three row-driver regions (RS1, WWL, RS0) with their met2 predecode tracks (a read region has 14: PB0-7, PA0-3 and two clocked-PA columns), and at the strip's height the 21 clock cells of porting note 3g (3 clock buffers, 8 PA gates, 4 half clocks, 4 delay elements, 2 GBL pulse gates) in five bands, wired by the generator's grid router |
| bit columns | 8 x 3.81 um, odd columns mirrored in X |
| lower array / strip / upper array | 16 x 2.58 = 41.28 / 31.01 / 41.28 um (the output latches left the strip; the GBL cell grew by its hold latch) |
| Magic DRC / KLayout sky130A_mr (feol, beol, offgrid) | 0 / 0 |
| LVS (netgen, pins and sizes, hard connections) | match, 857 devices (bitcells and the driver column's leaf cells compared as subcells), 2001 device nets whole without the 2722 tap contacts |

Floorplan: words 16-31 below and 0-15 above a central strip; each array half presents the bitcell's LBL0 /
n-tap edge to the strip, whose cells (from the bottom: L0B, N0, L0A, G0, O0, W, O1, G1, L1B, N1, L1A)
hold the precharge and conditional keepers of the four LBLs, the NAND merges, the GBLs with their hold
latches, the output drivers of both ports and the write driver; every clock net of the strip (an LBL's
precharge and keeper clocks, a port's GBL pulse) is one full-width met1 line of one cell, met from
`drvcol` by a stub at its height. Word lines are met2 from `drvcol` at x = 21.40 um;
bitlines met1; met3 carries the supply straps of every column and the DOUT (down) and WD (up) bars; met4
the supply combs (VGND from the bottom bar, VPWR from the top bar), which tie `drvcol`'s straps to the
array's by metal. Pins: address and clocks on the bottom edge in `drvcol` (met2 / met3), DOUT on the
bottom edge, WD on the top edge (met3), VPWR / VGND on met4; met5 free.

Planted layout faults in `tests/t_layout_macro.tcl` (all caught): LBL1B shorted to GBL0 by one via1 in
the strip (LVS: 393 vs 401 nets), word 5's RS0 met2 stub cut in `drvcol` (LVS), PK1 drawn at 0.84 um for
0.42 (LVS property error); the unmodified copy through the same overlay passes.

Known pin limits (from the LEF test, `views/rf32x8_2r1w.lef`): the predecode pins sit on a 0.35 um grid,
tighter than the met2 routing pitch (0.46 um), and the DOUT / WD / clock pins are 0.30 um wide met3 stubs on
the bottom and top edges (met3 runs horizontally in the kit's routing grid); the macro's lower edge is at
y = -0.365 um (LEF ORIGIN 0 0.365). A router reaches them, but a pin ring on the track grid is the
cleaner hand-over and is planned.
