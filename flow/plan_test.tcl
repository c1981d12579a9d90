# make test, layout (mk/layout.mk): the planted layout faults, each on a copy
# (faults/layout_fault.tcl); the layouts' own DRC / LVS / deep n-well results
# stop their targets (layout-<cell>), the area row is in bench/rx/plan_test.tcl
foreach f {and4_open div2_missize and4_spacing dac_dig_short nis_dnw_deleted nis_ring_spacing dig_ana_short rx_pocket_deleted} {
    fault layout_$f
}
# make test, layout (mk/layout.mk layout-lvs-edge, faults/lvs_edge.tcl): LVS
# at its edges: per leaf cell one FET's W and L just past netgen's tolerance
# (must fail) and just inside (must match), two port swaps that rx_top's
# hierarchical LVS must fail, a netgen setup without tolerance that must stop
# the check
foreach c {lo_and4 lo_div2 ctrl_dac nis_gm ctrl_reg mixer4 tia} {
    fault lvs_edge_${c}_w
    fault lvs_edge_${c}_l
}
foreach f {swap_nis_gm swap_lo_and4 notol} { fault lvs_edge_$f }
# make test, extracted view (mk/pex.mk pex-test): the CI corners at VIEW=pex
#   s11 nf_gm i_rf        nis_gm alone (nis-ac-pex)
#   quad_phase i_lo_ctrl  the LO path at pex: the sweep (nominal, LO 0.4-0.9 GHz,
#                         start-up; i_lo_ctrl at 0.9 GHz) and a short Monte Carlo
#   lo_overlap lo_gap     the handover at the switches' conduction level (issue
#                         35), from the same sweep and Monte Carlo
#   s11 i_rf asup_rej dsup_coup  the receiver's small-signal bench (rx-ac-pex;
#                         extracted nis_gm, mixer4, tia, ctrl_dac; the inter-cell
#                         wiring of rx_top is not in the extracted view)
#   supp_blk gss_drop gain_lin  the end-to-end transients at pex: not run in
#                         make test yet (hours each, issue 21), value=missing and
#                         on the unmet list until then
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {s11 nf_gm i_rf i_lo_ctrl quad_phase lo_overlap lo_gap dsup_coup asup_rej} { need $id $c $t pex }
    foreach id {supp_blk gss_drop} { need $id $c $t pex sir }
    need gain_lin $c $t pex
}
fault pex_port_lost
