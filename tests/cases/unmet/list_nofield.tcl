figure nf_gm corner tt temp 27 view sch value 9.0 issue 16
