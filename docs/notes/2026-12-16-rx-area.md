# rx_top's area: where the 1.71 mm2 is, and what 0.3 mm2 would take

Date: 2026-12-16. Served issue 6 (layout: rx_top laid out whole; its area row is carried by issue 20).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

## Leaf cells and rx_top

Leaf-cell bounding boxes, read in Magic from the cells `make layout-rx_top`
built (clean clone of 4b09f7d, 2026-12-16; `box values` of each cell):

| cell | bbox (um) | mm2 | of which MIM (drawn area, from the netlist) |
|---|---|---|---|
| tia (x2) | 999.5 x 253.3 | 0.253 each, 0.506 | 86 caps of 30 x 30 (+2 of 22 x 22) per TIA: 0.078 each |
| ctrl_dac | 1050.7 x 227.3 | 0.239 | 11 x 20 x 20: 0.004 |
| nis_gm | 1360.7 x 151.9 | 0.207 | 8 x 64 x 64 + 2 x 5 x 5: 0.033 |
| ctrl_reg | 378.6 x 113.8 | 0.043 | none |
| lo_div2 | 309.4 x 37.7 | 0.012 | none |
| lo_and4 | 193.5 x 30.6 | 0.006 | none |
| mixer4 | 73.2 x 45.5 | 0.003 | none |
| sum | | 1.016 | 0.19 |

rx_top itself is 1832.7 x 932.9 um = 1.710 mm2: 0.69 mm2 more than its
cells, because every cell is one long row (the rows are as long as nis_gm,
1.36 mm) and the left column (LO pocket, ctrl_reg) stands beside them.

The area row (0.3 mm2, confirmed at milestone 1) is not met and is not
revised. What the numbers say it takes: the capacitors alone are 0.19 mm2 of
drawn MIM, so the TIAs' 75 pF per channel (Cin 54 pF, Cf 2 x 20 pF, the CM
feed-forward 2 x 18 pF) have to come down or be stacked (a second MIM,
cap_mim_m4_2, over cap_mim_m3_1 doubles the capacitance per area); ctrl_dac
(0.24 mm2 for eleven bits of static bias) and nis_gm (a 1.36 mm row) need
two-dimensional floorplans instead of one row with channel tracks; and rx_top
needs a floorplan in which the cells tile rather than share a row length.
None of that was attempted on 2026-12-16: the
receiver's figures (NF and the LO path at pex, the vdda rejection) came
first.

## The picture of rx_top (4316d9b, 2026-12-16)

![rx_top](../img/rx_top.png)

rx_top as built by `make layout-rx_top` (layout/rx_top.tcl): 1844 x 923 um =
1.70 mm2 (limit 0.3 mm2: not met; the leaf cells alone are 1.01 mm2, of which
the two TIAs are 0.51 and ctrl_dac 0.24). drc(full) 0, LVS hierarchical
unique match. Drawn for this page outside make: `gds write` of the
built rx_top in Magic, then KLayout's LayoutView `save_image` in batch (-zz).
Top to bottom: TIA_I (flipped), nis_gm, TIA_Q, ctrl_dac; left: the spine,
mixer4 between the TIA inputs, lo_and4 / lo_div2 in a deep n-well pocket
(vsslo), ctrl_reg bottom left in its own pocket (vssd).
