# Figures make test must measure: each area adds spec/plan/test_<area>.tcl,
# lines of: need <id> <corners> <temps> <views>
foreach f [lsort [glob -nocomplain -directory [file join [file dirname [info script]] plan] test_*.tcl]] { source $f }
