# parent_one: two clean subcells whose shapes interact only in the parent
# (checks/gate_drc.tcl): parent_one_p holds one poly rectangle, parent_one_t
# one p-tap (psubdiff) rectangle, each clean alone; the parent places them
# 0.050 um apart, one 5 nm step under poly.5 (0.055 um). The error exists only
# at the parent: lay::drc_full must count 1.
# parent_zero.tcl is its twin, the two placed 0.055 um apart: 0.
lay::begin parent_one_p
lay::rect poly     0.0 0.0 1.0 1.0
lay::begin parent_one_t
lay::rect psubdiff 0.0 0.0 1.0 1.0
lay::begin parent_one
lay::setbox 0 0 0 0
getcell parent_one_p
lay::setbox 1.050 0 1.050 0
getcell parent_one_t
