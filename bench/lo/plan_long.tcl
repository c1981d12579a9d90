# make (long), quadrature LO path (mk/lo.mk lo-long): every corner and
# temperature at 1.71, 1.8 and 1.89 V (the worst supply counts); Monte Carlo
# (200 samples) at tt 27, ss 85, ff -40, sf 27, fs 27; the handover rows
# lo_overlap and lo_gap (issue 35) from the same runs
foreach c {tt ss ff sf fs} {
    foreach t {-40 27 85} {
        need quad_phase $c $t sch
        need i_lo_ctrl  $c $t sch
        need lo_overlap $c $t sch
        need lo_gap     $c $t sch
    }
}
