# 2026-12-20: the layout of TIA revision C (issue 45, branch issue45-layout)

cells/tia.spice revision C (84 devices, commit 79d4416) laid out in a
0.040 mm2 budget. The schematic was not changed. This note records what the
layout is, what the checks said, what the extraction gives at tt 27, and what
was measured on scratch copies to find which parasitics matter. Every figure
names its run; the scratch runs (copies of the repository under
build/scratch/, an edited extracted netlist or schematic each) were not
committed and are in no make target.

## The layout (layout/tia.tcl, header has the floorplan)

- Two device rows between one pair of metal3 channels, under one MiM field
  that covers both rows; every MiM pair (m3_1 under m3_2 on the same nets) is
  one stacked array drawn in layout/tia.tcl. Box 318.4 x 120.9 um =
  0.0385 mm2 (revision B's one row: 999.5 x 253.3 um = 0.253 mm2).
- `make layout-tia` (commit 878a92b): drc(full) 0 errors (Magic total and
  listall agree); LVS: 9 of 9 cell pairs match uniquely, no property errors,
  pins equivalent. 20-33 s wall on the shared machine.
- `make -j4 layout` (same commit): all eight cells PASS; lo_and4, lo_div2,
  ctrl_dac, nis_gm, ctrl_reg and mixer4 wrote .mag files identical (timestamps
  aside) to those of a build of 79d4416, so layout/route.tcl's new options
  change nothing for them. rx_top: drc(full) 0, LVS 29 of 29 pairs clean,
  dnw PASS, box 1832.7 x 668.0 um = 1.22 mm2 (was 1832.7 x 932.9 um).
- Faults (same commit): `make -j3 layout-fault layout-fault-nis_gm
  layout-fault-rx_top`: all eight caught (437 s wall).

### What the stack needs (checked first, on scratch cells)

- Magic's sky130A drc(full) accepts a cap_mim_m3_2 over a cap_mim_m3_1 when
  every MiM cap contact (via3 plate contact) lies wholly inside the capm2
  above it. Two kit generator cells placed off-centre gave "MiM2 cap contact
  must not cross MiM cap contact (cap2m.8)" and met4.5a; the generator cells
  cannot be stacked as they are anyway, because m3_1's bottom-plate via3
  strip falls under m3_2's metal4 plate (a short). Hence the hand-drawn
  arrays: capm and capm2 of the same 30 x 30 um, plate contacts 0.2 um
  inside, the metal3 and metal5 plates joined on a metal4 island 1.4 um
  beside the array.
- Extraction gives both devices per unit: `X.. <metal4> <metal3>
  cap_mim_m3_1` and `X.. <metal5> <metal4> cap_mim_m3_2`. So in the netlist's
  `XCF1 inp outn cap_mim_m3_1` / `XCF1B outn inp cap_mim_m3_2`, metal4 (the
  middle plate) is inp and metal3 = metal5 = outn: the input node between two
  output plates (the brief had it the other way round).
- Folded xhigh_po resistors: the generator's snake (even nx, both ends at the
  bottom); its l is per segment, and Magic's extracted length adds 0.99 um for
  one fold (nx 2) and about 0.19 um a fold beyond (measured here: l per
  segment 29.905 gave 61.035 for 60); segments on a 0.01 um grid.
  Segments under 0.69 um came out as a narrower resistor (w = l = 0.51), so
  XRZ and XRSP are straight, their upper end on a metal2 jog.
- Magic 8.3.629's generator names cells by a hash of their parameters, and
  two sets collided: the nfet W=4 L=1 nf=1 (XMCT) got the cell of W=8 nf=2
  L=1 (XMS). XMS is drawn as two rows of one finger instead.

## Extracted figures, tt 27

`make pex-tia` (commit 878a92b): 532 devices, 1627 C (9.28 pF), 1288 R on
inp inn outp outn. `make tia-pex.tt.27` on it (405 s wall, XCHECK on; every
second route within its tolerance) beside `make tia-sch.tt.27` (cells
unchanged since 79d4416, 57 s):

| row | limit | sch | pex |
|---|---|---|---|
| tia_cm_settle (ns) | <= 300 | **330** | **546** |
| tia_zt (kohm) | >= 9.4 | 9.60 | 9.57 |
| tia_bw (MHz) | >= 0.7 | 0.732 | **0.679** |
| tia_zin_if (ohm) | <= 237 | 55.8 | 91.7 |
| tia_zin_blk (ohm) | <= 230 | 60.0 | 91.9 |
| tia_swing (dB) | <= 0.5 | 0.030 | 0.026 |
| tia_noise (pA/rtHz) | <= 4.35 | 2.83 | 2.85 |
| tia_psr (dB) | >= 36 | 278 (solver floor) | 64.9 |
| tia_iq (mA) | <= 1.25 | 1.185 | 1.180 |

At the other CI corners (same layout; `make -j2 tia-pex.ss.85 tia-pex.ff.-40`,
488 s wall for both, and `make -j2 tia-sch.ss.85 tia-sch.ff.-40`, 77 s):

| row | limit | ss 85 sch / pex | ff -40 sch / pex |
|---|---|---|---|
| tia_cm_settle (ns) | <= 300 | **348** / **508** | **390** / **736** |
| tia_zt (kohm) | >= 9.4 | 9.67 / 9.63 | 9.55 / 9.53 |
| tia_bw (MHz) | >= 0.7 | 0.721 / **0.669** | 0.740 / **0.686** |
| tia_zin_if (ohm) | <= 237 | 63.5 / 100.0 | 49.0 / 84.3 |
| tia_zin_blk (ohm) | <= 230 | 71.9 / 108.4 | 49.7 / 78.5 |
| tia_swing (dB) | <= 0.5 | 0.004 / 0.042 | 0.038 / 0.010 |
| tia_noise (pA/rtHz) | <= 4.35 | 3.06 / 3.09 | 2.53 / 2.55 |
| tia_psr (dB) | >= 36 | 264 (floor) / 68.4 | 255 (floor) / 62.5 |
| tia_iq (mA) | <= 1.25 | 1.140 / 1.133 | 1.222 / 1.219 |

No mismatch seeds (tia-pex-mc) were run.

The first floorplan (bias chain, CMFB and input CM loop spread over the lower
row) gave tia_cm_settle 1274 ns and tia_bw 0.671 MHz at pex (commit
ab62def, `make tia-pex.tt.27`, 326 s). Gathering the CM loop in the middle of
the upper row (7085027) gave 694 ns, and the sources beside the psrc devices
(b89f4fe) 546 ns.

## What moves tia_cm_settle and tia_bw (scratch runs, tt 27)

tia_bench.tcl at VIEW=pex, XCHECK off, on copies of the repository with the
extracted netlist edited (C lines dropped where they touch the nets named):

| extracted netlist of | C dropped on | tia_cm_settle (ns) | tia_bw (MHz) |
|---|---|---|---|
| ab62def | none (the make run above) | 1274 | 0.671 |
| ab62def | every C | 336 | 0.695 |
| ab62def | vsink | 1400 | 0.672 |
| ab62def | psrc pq qd sp1 sp2 ds1 ds2 dq vicm edia etail | 360 | 0.673 |
| ab62def | psrc pq qd | 452 | |
| ab62def | vicm edia etail | 944 | |
| 7085027 | psrc pq qd dq | 376 | 0.679 |
| 7085027 | vicm edia etail vsink | 518 | 0.678 |

And on the schematic (a copy of cells/tia.spice with one capacitor added,
tia_bench VIEW=sch): 100 fF from psrc to vssa takes tia_cm_settle from 330 to
544 ns. The input CM loop is this sensitive to the capacitance of psrc (the
gate node of XMSP1/XMSP2, about 95 fF of wiring in the final layout, 189 fF in
the first); no placement brings psrc's wiring to zero, so tia_cm_settle
needs margin in the circuit (it fails at the schematic already, 330 ns).

tia_bw: without any extracted C it is 0.695 MHz (the R networks and the
extracted devices alone, against 0.732 at the schematic; zt_lowf 13.95 against
13.28 kohm); the C then takes it to 0.679. One extracted C stands out:
1.344 pF from inp to outn (1.369 pF inn to outp), lumped, which is the
metal3-metal4 and metal4-metal5 overlap capacitance of the stacked XCF plates
(8515 um2 each; the kit deck's metal4-metal3 overlap is 84 aF/um2) counted
beside the MiM devices, including under the capm where the capm, tied to
metal4 by its contact, takes the field: about 4 % on top of Cf's 32.8 pF.
The same count applies to every MiM extracted this way (revision B's too).
This was not run with that C removed.

## Not done

- The mismatch seeds at pex (tia-pex-mc), the other 12 corners, and the
  receiver at pex with this TIA were not run.
- paths-test fails on revc as cloned: cells/tia.spice (79d4416) names
  a dated note of 2026-12-20 ("tia-revc") that is not on the branch.
- cells/tia.spice unchanged: the CM loop's margin and Cf (tia_bw) are the
  schematic's to change. Folding Rf or other resistors into series segments
  was not needed (the snake folds them as one device).
