# make test, receiver (mk/rx.mk rx-gate) at the CI corners, each at its
# corner's supply and with its receiver word written through rx_top's register:
#   supp_blk gss_drop  the SIR bench end to end, short form (source=sir: lin0,
#                      lin_0, nl_0 transients through the real LO path, each
#                      from its warm start and passed by the settledness gate,
#                      0 dBm blocker)
#   gain_lin           real LO path (lo_div2 + lo_and4), worst LO of those run
#   s11 asup_rej dsup_coup i_rf  the small-signal bench over 5 fixed mismatch
#                      seeds (the worst counts); i_rf also from the transients
#   area               the rx_top layout make test builds (layout-rx_top)
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {supp_blk gss_drop} { need $id $c $t sch sir }
    foreach id {gain_lin s11 asup_rej dsup_coup i_rf} { need $id $c $t sch }
}
need area tt 27 layout
fault rx_wrong_op
# independent second measurements (XCHECK, checks/rx_bench.tcl): supp_blk and
# gss_drop at RF from nis_gm's output current in the same SIR transients, i_rf
# against the operating point of the same run, gain_lin against the chain with
# the switches held x 2 sqrt2/pi; and the planted errors they must catch
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {supp_blk gss_drop i_rf gain_lin} { xcheck $id $c $t sch }
    # the short form against the 20 us cold-start reference of the same cells,
    # code and stimulus (bench/warm/ref20_*.tcl, issue 24)
    foreach id {supp_blk gss_drop gain_lin} { xcheck $id $c $t sch ref20 }
}
foreach id {supp_blk gss_drop gain_lin} { foreach e {half sense} { fault xcheck_rx_${id}_$e } }
fault xcheck_rx_i_rf_half
xcheck area tt 27 layout
fault xcheck_rx_area_half
