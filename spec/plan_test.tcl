# Figures make test must measure: each role folder keeps the plan of what it
# runs (issue 32), in lines of: need <id> <corners> <temps> <views> [source],
# fault <name>, xcheck <id> <corner> <temp> <view> [route <r>] tol <x>.
# A plan listed here and missing stops whoever reads it (source fails).
set ::plan_root [file normalize [file join [file dirname [info script]] ..]]
foreach f {bench/ctrl/plan_test.tcl checks/plan_test.tcl flow/plan_test.tcl
           bench/lo/plan_test.tcl bench/nis_gm/plan_test.tcl bench/rx/plan_test.tcl
           bench/tia/plan_test.tcl} {
    source [file join $::plan_root $f]
}
