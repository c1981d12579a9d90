# m1w_one: a lone metal1 bar 0.135 um wide and 2 um long, one 5 nm step under
# met1.1 (metal1 width 0.14 um; area 0.27 um2, above met1.6's 0.083)
# (checks/gate_drc.tcl). Magic's total counts it but `drc listall why` does
# not list it (seen 2026-12 on a 0.1 um bar: total 1, listall 0): the case
# where lay::drc_full's two counts disagree, the larger (1) counts.
# m1w_zero.tcl is its twin at the legal 0.14 um: 0.
lay::begin m1w_one
lay::rect metal1 0.0 0.0 0.135 2.0
