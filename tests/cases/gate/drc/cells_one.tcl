# cells_one: four subcells checked together, three clean and one with one
# error (checks/gate_drc.tcl). Each holds one pair of rectangles: c1 poly and
# p-tap 0.055 um apart (poly.5 0.055: legal), c2 two metal1 0.14 um apart
# (met1.2 0.14: legal), c3 two li 0.17 um apart (li.3 0.17: legal), c4 poly
# and p-tap 0.050 um apart, one 5 nm step under poly.5. The parent places them
# 5 um apart in a row, nothing of its own. The count over the cells must be 1
# (the one error of c4), so the layout fails.
# cells_zero.tcl is its twin with c4 at 0.055 um: 0.
lay::begin cells_one_c1
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.055 0.0 2.055 1.0
lay::begin cells_one_c2
lay::rect metal1   0.0   0.0 1.0   1.0
lay::rect metal1   1.14  0.0 2.14  1.0
lay::begin cells_one_c3
lay::rect locali   0.0   0.0 1.0   1.0
lay::rect locali   1.17  0.0 2.17  1.0
lay::begin cells_one_c4
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.050 0.0 2.050 1.0
lay::begin cells_one
foreach c {c1 c2 c3 c4} x {0 5 10 15} {
    lay::setbox $x 0 $x 0
    getcell cells_one_$c
}
