# parent_zero: the twin of parent_one.tcl, the two clean subcells (poly, p-tap)
# placed at the legal poly.5 spacing, 0.055 um (checks/gate_drc.tcl): 0 errors.
lay::begin parent_zero_p
lay::rect poly     0.0 0.0 1.0 1.0
lay::begin parent_zero_t
lay::rect psubdiff 0.0 0.0 1.0 1.0
lay::begin parent_zero
lay::setbox 0 0 0 0
getcell parent_zero_p
lay::setbox 1.055 0 1.055 0
getcell parent_zero_t
