# make (long), NIS transconductor: every corner x temperature at the corner's
# supply (spec/conventions.tcl), 200-sample Monte Carlo at tt_mm 27.
# supp_blk and gss_drop stand for the row only from the receiver's SIR bench
# (source=sir); nis-dc-long's DC predictions print beside them (PREDICT). The
# corners without a receiver code (spec/codes.tcl rx_table: the CI corners only
# today) have no SIR figure: value=missing, on the unmet list (issue 15).
foreach c {tt ss ff sf fs} { foreach t {-40 27 85} {
    foreach id {supp_blk gss_drop} { need $id $c $t sch sir }
    foreach id {i_rf s11 nf_gm} { need $id $c $t sch }
}}
need supp_blk tt_mm 27 sch analysis
need gss_drop tt_mm 27 sch analysis
