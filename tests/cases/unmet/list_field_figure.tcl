# a figure with a field the list does not know: the checker stops
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: a listed FAIL} issue 16 owner lead
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
