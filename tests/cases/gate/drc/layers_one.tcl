# layers_one: one flat cell with shapes on five layers, every rule but one at
# its legal limit and one rule on another layer one 5 nm step past
# (checks/gate_drc.tcl): poly and p-tap 0.055 um apart (poly.5 0.055), two
# metal1 0.14 um apart (met1.2 0.14), two metal2 0.14 um apart (met2.2 0.14),
# and two li 0.165 um apart (li.3, local interconnect spacing 0.17 um): the
# one error. Magic counts a spacing error between two rectangles of one layer
# on each facing edge, so the count may be 2; it must be more than 0.
# layers_zero.tcl is its twin with the li pair at 0.17 um: 0.
lay::begin layers_one
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
lay::rect metal1   0.0   3.0 1.0   4.0
lay::rect metal1   1.14  3.0 2.14  4.0
lay::rect metal2   0.0   6.0 1.0   7.0
lay::rect metal2   1.14  6.0 2.14  7.0
lay::rect locali   0.0   9.0 1.0  10.0
lay::rect locali   1.165 9.0 2.165 10.0
