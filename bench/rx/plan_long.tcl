# make (long), receiver (mk/rx.mk rx-long, rx-area): end to end at the corners
# with a receiver code, each at its corner's supply, and the area of the rx_top layout
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {supp_blk gss_drop} { need $id $c $t sch sir }
    foreach id {gain_lin s11 asup_rej dsup_coup i_rf} { need $id $c $t sch }
}
need area tt 27 layout
