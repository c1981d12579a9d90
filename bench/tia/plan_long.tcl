# make (long), the TIA as a block (mk/tia.mk tia-long): every row at every
# corner and temperature, each at its corner's supply, and over TIA_LONG_MC
# fixed mismatch seeds at tt_mm 27, on the schematic and at VIEW=pex; the
# second routes as in make test at the CI corners and the seeds
# (bench/tia/plan_xcheck.tcl, which also names the rows).
source [file join $::plan_root bench tia plan_xcheck.tcl]
foreach id $tia_rows {
    foreach v {sch pex} {
        foreach c {tt ss ff sf fs} { foreach t {-40 27 85} { need $id $c $t $v tia_bench } }
        need $id tt_mm 27 $v tia_bench
    }
}
# the bench's source against the receiver (issue 45, mk/tia.mk tia-source.*)
source [file join $::plan_root bench tia plan_source.tcl]
