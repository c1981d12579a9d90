# make test, the TIA as a block (mk/tia.mk tia-test; bench/tia/tia_bench.tcl,
# its rows spec/table_tia.tcl): every row at the CI corners, each at its
# corner's supply, and over TIA_TEST_MC fixed mismatch seeds at tt_mm 27
# (the worst sample counts), on the schematic and at VIEW=pex.
source [file join $::plan_root bench tia plan_xcheck.tcl]
foreach id $tia_rows {
    foreach v {sch pex} {
        foreach {c t} {tt 27 ss 85 ff -40} { need $id $c $t $v tia_bench }
        need $id tt_mm 27 $v tia_bench
    }
}
# planted errors in the reported figures that the second routes must catch
# (faults/tia_xfault.tcl, make tia-xfault)
foreach f {zt_half zin_swap bw_double swing_sense noise_x2 iq_half cm_double psr_sense} { fault xcheck_tia_$f }
# the TIA bench's gate (checks/gate_tia.tcl): cm_worst keeping the shorter time
fault gate_tia_cm_minmax
fault gate_tia_swing_signed
