# drc_zero: the two rectangles of drc_one.tcl (poly, p-tap) at the legal
# poly-to-tap spacing, 0.055 um (poly.5): no drc(full) error. The DRC gate's
# clean case (checks/gate_drc.tcl). Run inside Magic after layout/route.tcl.
lay::begin drc_zero
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
