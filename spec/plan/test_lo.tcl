# make test, quadrature LO path (mk/lo.mk lo-test): one line per CI {corner temp}
# quad_phase: nominal at LO 0.4/0.65/0.9 GHz and the slow edge, plus 30 Monte
#             Carlo samples at LO 0.9 GHz (the worst counts)
# i_lo_ctrl:  LO part (divider, AND gates, drivers) at LO 0.9 GHz
foreach {c t} {tt 27 ss 85 ff -40} {
    need quad_phase $c $t sch
    need i_lo_ctrl  $c $t sch
}
