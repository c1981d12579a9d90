# m1w_zero: the twin of m1w_one.tcl, a lone metal1 bar at the legal met1.1
# width, 0.14 um, 2 um long (checks/gate_drc.tcl): 0 errors.
lay::begin m1w_zero
lay::rect metal1 0.0 0.0 0.14 2.0
