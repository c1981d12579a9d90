# make test, extracted view (mk/pex.mk pex-test): the CI corners at VIEW=pex
#   s11 nf_gm i_rf   nis_gm cell bench (nis-ac-pex), s11 and i_rf also from the
#                    receiver's small-signal bench (rx-ac-pex; the worse counts)
#   quad_phase       short Monte Carlo of the LO path (lo-pex-mc, PEXLO_NMC samples)
#   asup_rej dsup_coup  receiver small-signal bench over PEXSEEDS mismatch seeds
# The transient receiver figures (supp_blk, gss_drop, gain_lin) at pex run in
# make (the main job), not here: see mk/pex.mk and docs/pex.md.
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {s11 nf_gm i_rf quad_phase asup_rej dsup_coup} { need $id $c $t pex }
}
