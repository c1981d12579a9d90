# plan of the unmet-list cases (checks/unmet_test.tcl): two figures and a fault
need nf_gm tt 27 sch
need s11 tt 27 sch
fault halfpair
