# make test, quadrature LO path (mk/lo.mk lo-test): one line per CI {corner temp}
# quad_phase: nominal at LO 0.4/0.65/0.9 GHz and the slow edge, plus 30 Monte
#             Carlo samples at LO 0.9 GHz (the worst counts)
# i_lo_ctrl:  LO path (divider, AND gates, drivers) at LO 0.9 GHz plus the
#             control register's vddd current while receiving (clock held)
# xcheck: the same figures by a second route (checks/lo_bench.tcl header):
#   quad_phase  50% crossings vs the fitted fundamental (LO 0.9 GHz nominal
#               and the Monte Carlo's worst), tol 0.1 deg
#   i_lo_ctrl   transient average vs C*V*f from the netlists, tol 15%
foreach {c t} {tt 27 ss 85 ff -40} {
    need quad_phase $c $t sch
    need i_lo_ctrl  $c $t sch
    xcheck quad_phase $c $t sch
    xcheck i_lo_ctrl  $c $t sch
}
fault lo_div_w4
fault lo_keeper_weak
fault lo_nor_weak
fault lo_clk_range
fault lo_no_clock
# planted errors each cross-check must catch (mk/lo.mk lo-xfault, on lo-test's data)
foreach e {phase_half iq_swap rise_for_fall min_for_max idd_half idd_sign idd_min_for_max} {
    fault xcheck_lo_$e
}
