# sub_two_zero: the twin of sub_two.tcl, its subcell at the legal poly.5
# spacing (0.055 um), instanced twice (checks/gate_drc.tcl): 0 errors.
lay::begin sub_two_zero_c
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
lay::begin sub_two_zero
lay::setbox 0 0 0 0
getcell sub_two_zero_c
lay::setbox 0 5 0 5
getcell sub_two_zero_c
