# the good list with a cell and a bench not built: the run passes, prints both
# (never a pass) and counts them: 4 rows
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: a listed FAIL} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
cell unmet_case_cell value {not built} issue {none yet} reason {case: a cell not built}
bench tb_unmet_case value {not built} issue 31 reason {case: a bench not built}
