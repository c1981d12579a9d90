# layers_zero: the twin of layers_one.tcl, every pair at its legal spacing:
# poly/p-tap 0.055, metal1 0.14, metal2 0.14, li 0.17 um (checks/gate_drc.tcl):
# 0 errors.
lay::begin layers_zero
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
lay::rect metal1   0.0   3.0 1.0   4.0
lay::rect metal1   1.14  3.0 2.14  4.0
lay::rect metal2   0.0   6.0 1.0   7.0
lay::rect metal2   1.14  6.0 2.14  7.0
lay::rect locali   0.0   9.0 1.0  10.0
lay::rect locali   1.17  9.0 2.17 10.0
