# make test, extracted view (mk/pex.mk pex-test): the CI corners at VIEW=pex
#   s11 i_rf dsup_coup  the receiver's small-signal bench (rx-ac-pex; extracted
#                       nis_gm, mixer4, tia, ctrl_dac; the inter-cell wiring of
#                       rx_top is not in the extracted view)
# nf_gm, quad_phase, asup_rej and the transient figures at pex run in make (the
# main job; spec/plan/long_pex.tcl), where they do not all meet the table yet
# (docs/pex.md).
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {s11 i_rf dsup_coup} { need $id $c $t pex }
}
