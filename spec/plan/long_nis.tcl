# make (long), NIS transconductor: every corner x temperature, 200-sample Monte Carlo
foreach c {tt ss ff sf fs} { foreach t {-40 27 85} {
    foreach id {supp_blk gss_drop i_rf s11 nf_gm} { need $id $c $t sch }
}}
need supp_blk tt_mm 27 sch
need gss_drop tt_mm 27 sch
