# a cell whose value is not 'not built': the checker stops
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: a listed FAIL} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
cell unmet_case_cell value {built} issue {none yet} reason {case: a cell with a value}
