# Figures make (long, sign-off) must measure: spec/plan/long_<area>.tcl
foreach f [lsort [glob -nocomplain -directory [file join [file dirname [info script]] plan] long_*.tcl]] { source $f }
