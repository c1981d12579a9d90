# a figure's value with a decimal comma: the checker stops
figure nf_gm corner tt temp 27 view sch value 12,3 reason {case: a decimal comma} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
