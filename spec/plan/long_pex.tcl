# make (long), extracted view (mk/pex.mk pex-long): the CI corners at VIEW=pex
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {s11 nf_gm i_rf quad_phase asup_rej dsup_coup supp_blk gss_drop} { need $id $c $t pex }
}
need supp_blk tt 27 pex
need gain_lin tt 27 pex
