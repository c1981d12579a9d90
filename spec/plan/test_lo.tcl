# make test, quadrature LO path (mk/lo.mk lo-test): one line per CI {corner temp}
# quad_phase: nominal at LO 0.4/0.65/0.9 GHz and the slow edge, plus 30 Monte
#             Carlo samples at LO 0.9 GHz (the worst counts)
# i_lo_ctrl:  LO path (divider, AND gates, drivers) at LO 0.9 GHz plus the
#             control register's vddd current while receiving (clock held)
foreach {c t} {tt 27 ss 85 ff -40} {
    need quad_phase $c $t sch
    need i_lo_ctrl  $c $t sch
}
fault lo_div_w4
fault lo_keeper_weak
fault lo_nor_weak
fault lo_clk_range
fault lo_no_clock
