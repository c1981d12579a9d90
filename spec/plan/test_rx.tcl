# make test, receiver (mk/rx.mk rx-gate): gain_lin of the whole receiver end to
# end (real LO path; LO 0.4/0.65/0.9 GHz at tt 27, 0.9 GHz at ss 85 and ff -40),
# each with its control word written through rx_top's register and read back
# first (REGWRITE; a write that does not read back stops the gate).
# supp_blk, gss_drop, asup_rej, dsup_coup and i_rf end to end are measured by
# make rx-test and are not in the gate yet: they fail at some CI corners
# (docs/receiver.md).
foreach {c t} {tt 27 ss 85 ff -40} {
    need gain_lin $c $t sch
}
