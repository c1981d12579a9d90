# a listed figure that PASSes: the run fails (take it off the list)
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: a listed FAIL} issue 16
figure s11 corner tt temp 27 view sch value -9.0 reason {case: listed, but it passes} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
