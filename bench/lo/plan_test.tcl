# make test, quadrature LO path (mk/lo.mk lo-test): one line per CI {corner temp}
# quad_phase: nominal at LO 0.4/0.65/0.9 GHz and the slow edge, plus 30 Monte
#             Carlo samples at LO 0.9 GHz (the worst counts)
# i_lo_ctrl:  LO path (divider, AND gates, drivers) at LO 0.9 GHz plus the
#             control register's vddd current while receiving (clock held)
# lo_overlap, lo_gap (issue 35, spec/table_lo.tcl): the handover at the mixer
#             switches' conduction level, a record per sweep run (LO 0.4 /
#             0.65 / 0.9 GHz, the slow edge) and the Monte Carlo's worst
# xcheck: the same figures by a second route (bench/lo/lo_bench.tcl header):
#   quad_phase  50% crossings vs the fitted fundamental (LO 0.9 GHz nominal
#               and the Monte Carlo's worst), tol 0.1 deg: a tenth of the
#               limit; measured gaps 0.01-0.05 deg (2026-12-16)
#   i_lo_ctrl   transient average vs C*V*f from the netlists, tol 15 % of the
#               estimate: a halved current is 50 % off; measured gaps 0.4-1.7 %
#   lo_overlap  the recorded handover (lo::handover: Tcl crossings of the
#   lo_gap      conduction level, every handover of the window) vs ngspice's
#               meas WHEN in the same run (the last fall of lo_k and rise of
#               lo_k+1, wrapped into one period), LO 0.9 GHz nominal and the
#               Monte Carlo's worst (each route its own), tol 0.4 ps: measured
#               |a - b| 0.001-0.132 ps (lo_and4 revision B, 2026-12-19; route b's
#               handover is the run's last, in the period after route a's
#               window). The figures lie 3.6-44 ps from 0, so a halved one is
#               1.8 ps or more off (ff's MC overlap, -3.6 ps, the nearest; one
#               within 2 x tol = 0.8 ps of 0 could be halved unseen) and
#               overlap for gap 10.8 ps or more; min for max over the four
#               pairs is 1.38 ps or more off and over the samples 1.8 ps or
#               more, in the MC records only (the nominal runs' pairs agree
#               within 0.05 ps, inside the routes' difference)
foreach {c t} {tt 27 ss 85 ff -40} {
    need quad_phase $c $t sch
    need i_lo_ctrl  $c $t sch
    need lo_overlap $c $t sch
    need lo_gap     $c $t sch
    xcheck quad_phase $c $t sch tol 0.1
    xcheck i_lo_ctrl  $c $t sch tol 15%
    xcheck lo_overlap $c $t sch tol 0.4
    xcheck lo_gap     $c $t sch tol 0.4
}
# circuit faults (mk/lo.mk lo-fault, faults/lo_fault.tcl: copies of the cell
# netlists) and bad inputs (lo-badin)
fault lo_div_w4
fault lo_keeper_weak
fault lo_nor_weak
fault lo_clk_range
fault lo_no_clock
# planted errors each cross-check must catch (mk/lo.mk lo-xfault,
# faults/lo_xfault.tcl: patches tests/cases/patches/lo_xcheck/<e>.patch on a
# copy of lo_bench.tcl, on lo-test's data)
foreach e {phase_half iq_swap rise_for_fall min_for_max idd_half idd_sign idd_min_for_max} {
    fault xcheck_lo_$e
}
# the handover rows': overlap halved, gap halved, overlap and gap swapped
# (route a), the least of the four pairs for the largest (route b), the
# least Monte Carlo sample for the worst (route a)
foreach e {hov_overlap_half hov_gap_half hov_sense hov_overlap_pair_min hov_gap_pair_min
           hov_overlap_sample_min hov_gap_sample_min} {
    fault xcheck_lo_$e
}
# the LO gate's aggregators (mk/lo.mk gate-lo, checks/gate_lo.tcl): a copy of
# lo_meas.tcl / lo_bench.tcl with one max taken as min (a patch in
# tests/cases/patches/gate_lo/) must get a case wrong
fault gate_lo_minmax
