figure nf_gm corner tt temp 99 view sch value 9.0 reason {case: no plan measures tt 99} issue 16
