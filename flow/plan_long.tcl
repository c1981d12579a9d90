# make (long), extracted view (mk/pex.mk pex-long): the CI corners at VIEW=pex,
# the same figures as make test's (flow/plan_test.tcl) with more samples;
# the SIR and gain transients at pex run at tt 27 only (hours each): ss 85 and
# ff -40 are value=missing and on the unmet list (issue 21)
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {s11 nf_gm i_rf i_lo_ctrl quad_phase asup_rej dsup_coup} { need $id $c $t pex }
    foreach id {supp_blk gss_drop} { need $id $c $t pex sir }
    need gain_lin $c $t pex
}
# nis_gm alone at pex at every corner (nis-ac-pex-long: S11, NF, I_RF)
foreach c {tt ss ff sf fs} { foreach t {-40 27 85} {
    foreach id {s11 nf_gm i_rf} { need $id $c $t pex }
}}
