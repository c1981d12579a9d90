# sub_two: the subcell of sub_one.tcl (one poly.5 error, poly 0.050 um from a
# p-tap) instanced twice, 5 um apart, in a parent that is otherwise empty
# (checks/gate_drc.tcl). Magic counts an error inside a subcell once per
# instance; whatever it counts, lay::drc_full must give more than 0.
# sub_two_zero.tcl is its twin with the subcell at the legal 0.055 um: 0.
lay::begin sub_two_c
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.050 0.0 2.050 1.0
lay::begin sub_two
lay::setbox 0 0 0 0
getcell sub_two_c
lay::setbox 0 5 0 5
getcell sub_two_c
