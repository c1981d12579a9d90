# make test, NIS transconductor (mk/nis.mk): nis_gm alone at the CI corners,
# each at its corner's supply (spec/conventions.tcl: tt 1.8 V, ss 1.71 V,
# ff 1.89 V): S11 and NF (nis-ac), I_RF of the cell (nis-ac's operating point,
# nis-dc). supp_blk and gss_drop at the CI corners are the receiver's SIR bench
# (spec/plan/test_rx.tcl); nis-dc's DC prediction prints beside them as PREDICT.
# The mismatch Monte Carlo (tt_mm, 20 fixed seeds; the worst sample counts) is
# nis_gm's DC transfer (source=analysis): the only Monte Carlo of the row until
# a proxy is shown to agree with the receiver (issue 15).
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {i_rf s11 nf_gm} { need $id $c $t sch }
}
need supp_blk tt_mm 27 sch analysis
need gss_drop tt_mm 27 sch analysis
# planted faults of nis_gm (checks/nis_fault.tcl, both in one run)
fault offset_half
fault halfpair
