# make test, NIS transconductor (mk/nis.mk): nis_gm alone at the CI corners,
# each at its corner's supply (spec/conventions.tcl: tt 1.8 V, ss 1.71 V,
# ff 1.89 V): S11 and NF (nis-ac), I_RF of the cell (nis-ac's operating point,
# nis-dc). supp_blk and gss_drop at the CI corners are the receiver's SIR bench
# (bench/rx/plan_test.tcl); nis-dc's DC prediction prints beside them as PREDICT.
# The mismatch Monte Carlo (tt_mm, 20 fixed seeds; the worst sample counts) is
# nis_gm's DC transfer (source=analysis): the only Monte Carlo of the row until
# a proxy is shown to agree with the receiver (issue 15).
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {i_rf s11 nf_gm} { need $id $c $t sch }
}
need supp_blk tt_mm 27 sch analysis
need gss_drop tt_mm 27 sch analysis
# planted faults of nis_gm (faults/nis_fault.tcl, both in one run)
fault offset_half
fault halfpair
# second routes to s11 and nf_gm (bench/nis_gm/nis_xcheck.tcl, mk/nis.mk
# nis-xcheck-ac.<c>.<t>): s11 against a transient at 0.65 GHz and at the
# worst-S11 frequency, nf_gm against the source resistors' share of the output
# noise; and the planted errors in the reported figures they must catch
# (nis-xfault, faults/nis_xfault.tcl: patches under
# tests/cases/patches/nis_xcheck/ applied to a copy of nis_xcheck.tcl:
# |S11| x0.5, S11 dB negated as by a reversed source-current sense, the best
# frequency for the worst; NF power x0.5, the source resistors at the
# simulation temperature, k T in the divisor at it, the best frequency).
# Tolerances (bench/nis_gm/nis_xcheck.tcl header): s11 0.05 dB (measured gaps
# 0.0035-0.0060 dB, planted errors 4.6 dB or more off), nf_gm 0.005 dB
# (measured 0.000002 dB; the smallest planted error 0.023 dB off)
foreach {c t} {tt 27 ss 85 ff -40} {
    xcheck s11 $c $t sch tol 0.05
    xcheck nf_gm $c $t sch tol 0.005
}
foreach e {s11_half s11_sense s11_minmax nf_half nf_tsrc nf_tdiv nf_minmax} { fault xcheck_nis_$e }
