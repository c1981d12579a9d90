# a figure's value nan: the checker stops
figure nf_gm corner tt temp 27 view sch value nan reason {case: not a number} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
