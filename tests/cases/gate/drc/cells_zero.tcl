# cells_zero: the twin of cells_one.tcl, its fourth subcell (poly, p-tap) at
# the legal poly.5 spacing, 0.055 um, the other three as there (metal1 0.14 um,
# li 0.17 um, poly/p-tap 0.055 um) (checks/gate_drc.tcl): 0 errors.
lay::begin cells_zero_c1
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
lay::begin cells_zero_c2
lay::rect metal1   0.0   0.0 1.0   1.0
lay::rect metal1   1.14  0.0 2.14  1.0
lay::begin cells_zero_c3
lay::rect locali   0.0   0.0 1.0   1.0
lay::rect locali   1.17  0.0 2.17  1.0
lay::begin cells_zero_c4
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
lay::begin cells_zero
foreach c {c1 c2 c3 c4} x {0 5 10 15} {
    lay::setbox $x 0 $x 0
    getcell cells_zero_$c
}
