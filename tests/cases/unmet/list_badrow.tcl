figure nf_gx corner tt temp 27 view sch value 9.0 reason {case: no such row} issue 16
