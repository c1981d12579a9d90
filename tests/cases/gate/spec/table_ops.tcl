# a table of one row per operator kind for the checker's gate cases
# (checks/gate_spec.tcl): the project's table procs, its rows replaced
source [file join [file dirname [info script]] .. .. .. .. spec table.tcl]
set spec::rows {}
array unset spec::R
spec::row op_lt brief {< -10}  limit {< -10}  unit dB def {case: less than}       alt {none}
spec::row op_le brief {<= 8}   limit {<= 8}   unit dB def {case: at most}         alt {none}
spec::row op_gt brief {> 0.5}  limit {> 0.5}  unit mA def {case: more than}       alt {none}
spec::row op_ge brief {>= 25}  limit {>= 25}  unit dB def {case: at least}        alt {none}
