# sub_zero: the twin of sub_one.tcl at the legal poly.5 spacing (checks/gate_drc.tcl).
# The subcell sub_zero_c: poly and p-tap 0.055 um apart; the parent sub_zero
# holds one instance of it. lay::drc_full on the parent must count 0.
lay::begin sub_zero_c
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
lay::begin sub_zero
lay::setbox 0 0 0 0
getcell sub_zero_c
