# make (long), the TIA as a block (mk/tia.mk tia-long): every row at every
# corner and temperature, each at its corner's supply, and over TIA_LONG_MC
# fixed mismatch seeds at tt_mm 27, on the schematic and at VIEW=pex; the
# second routes as in make test (bench/tia/plan_test.tcl) at the CI corners.
set tia_rows {tia_cm_settle tia_zt tia_bw tia_zin_if tia_zin_blk tia_swing tia_noise tia_psr tia_iq}
foreach id $tia_rows {
    foreach v {sch pex} {
        foreach c {tt ss ff sf fs} { foreach t {-40 27 85} { need $id $c $t $v tia_bench } }
        need $id tt_mm 27 $v tia_bench
    }
}
foreach v {sch pex} {
    foreach {c t} {tt 27 ss 85 ff -40 tt_mm 27} {
        xcheck tia_zt $c $t $v tol 0.5%
        xcheck tia_zin_if $c $t $v tol 1%
        xcheck tia_zin_blk $c $t $v tol 1%
        xcheck tia_bw $c $t $v tol 5%
        xcheck tia_iq $c $t $v tol 0.5%
        xcheck tia_noise $c $t $v tol 1%
        xcheck tia_swing $c $t $v tol 5%
        xcheck tia_cm_settle $c $t $v tol 25%
        if {$v eq "pex" || $c eq "tt_mm"} { xcheck tia_psr $c $t $v tol 0.5 }
    }
}
