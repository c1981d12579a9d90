# a fault listed twice: the checker stops
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: a listed FAIL} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
fault halfpair value {NOT caught} reason {case: the same fault again} issue 15
