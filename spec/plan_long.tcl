# Figures make (long, sign-off) must measure: the long plan of each role
# folder that has one (issue 32); the same line forms as spec/plan_test.tcl.
set ::plan_root [file normalize [file join [file dirname [info script]] ..]]
foreach f {bench/lo/plan_long.tcl bench/nis_gm/plan_long.tcl flow/plan_long.tcl bench/rx/plan_long.tcl
           bench/tia/plan_long.tcl} {
    source [file join $::plan_root $f]
}
