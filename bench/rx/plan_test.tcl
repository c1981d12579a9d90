# make test, receiver (mk/rx.mk rx-gate) at the CI corners, each at its
# corner's supply and with its receiver word written through rx_top's register:
#   supp_blk gss_drop  the SIR bench end to end, short form (source=sir: lin0,
#                      lin_0, nl_0 transients through the real LO path, each
#                      started cold and passed by the settledness gate, 0 dBm
#                      blocker)
#   gain_lin           real LO path (lo_div2 + lo_and4): LO 0.9 GHz at tt 27,
#                      0.8 GHz (the SIR bench's lin0) at ss 85 and ff -40
#   s11 asup_rej dsup_coup i_rf  the small-signal bench over 5 fixed mismatch
#                      seeds (the worst counts); i_rf also from the transients
#   area               the rx_top layout make test builds (layout-rx_top)
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {supp_blk gss_drop} { need $id $c $t sch sir }
    foreach id {gain_lin s11 asup_rej dsup_coup i_rf} { need $id $c $t sch }
}
need area tt 27 layout
fault rx_wrong_op
fault rx_op_inputs_high
fault rx_op_input_low
fault rx_op_input_high
# independent second measurements (XCHECK, bench/rx/rx_bench.tcl), each with
# its tolerance (checks/xtol.tcl; a factor 2 is 6.02 dB on a dB row, 100 % on
# a current, and the sense swapped flips a dB figure's sign):
#   supp_blk, gss_drop  the I output's fit against the Q output's in the same
#               SIR transients, tol 1.5 dB (measured gaps 0.01-0.58 dB at the
#               steady state, 2026-12-17)
#   i_rf        each run's transient average against its own operating point,
#               and the worst run's against the worst operating point of the
#               three, tol 10 % (measured 0.5-4.4 %)
#   gain_lin    the chain with the switches held x 2 sqrt2/pi, at every LO the
#               gain bench ran, tol 3 dB (measured 0.42-2.38 dB)
#   ref10       supp_blk, gss_drop and gain_lin (every LO) against the 10 us
#               cold-start reference of the same cells, code and stimulus
#               (bench/rx/ref/ref10_*.tcl, make rx-ref; issue 31), tol 0.5 dB
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {supp_blk gss_drop} { xcheck $id $c $t sch tol 1.5 }
    xcheck i_rf $c $t sch tol 10%
    xcheck gain_lin $c $t sch tol 3.0
    foreach id {supp_blk gss_drop gain_lin} { xcheck $id $c $t sch ref10 tol 0.5 }
}
foreach id {supp_blk gss_drop gain_lin} { foreach e {half sense} { fault xcheck_rx_${id}_$e } }
fault xcheck_rx_i_rf_half
# the lin0 and nl_0 runs exchanged in the SIR bench itself (both routes of the
# I/Q check share it): the 10 us reference route must catch it
fault xcheck_rx_gss_drop_swap
# area: the bounding box against the extent of the placed leaf cells, tol 5 %
xcheck area tt 27 layout tol 5%
fault xcheck_rx_area_half
