# make test, receiver (mk/rx.mk rx-gate) at the CI corners, each at its
# corner's supply and with its receiver word written through rx_top's register:
#   supp_blk gss_drop  the SIR bench end to end, short form (source=sir: lin0,
#                      lin_0, nl_0 transients, ideal LO phases, 0 dBm blocker)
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
