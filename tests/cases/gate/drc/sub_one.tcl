# sub_one: one error inside a subcell, the parent clean (checks/gate_drc.tcl).
# The subcell sub_one_c holds a poly and a p-tap (psubdiff) rectangle 0.050 um
# apart: one 5 nm step under poly.5 (poly spacing to diffusion tap, 0.055 um,
# the kit's sky130A.tech, drc(full)). The parent sub_one holds nothing but one
# instance of it. lay::drc_full on the parent must count it: 1.
# sub_zero.tcl is its twin at the legal 0.055 um: 0.
# Run inside Magic after layout/route.tcl; getcell places a cell's lower left
# corner at the box.
lay::begin sub_one_c
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.050 0.0 2.050 1.0
lay::begin sub_one
lay::setbox 0 0 0 0
getcell sub_one_c
