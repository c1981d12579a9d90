# a cell listed as not built that exists (cells/nis_gm.spice): the checker stops
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: a listed FAIL} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
cell nis_gm value {not built} issue {none yet} reason {case: a cell that exists}
