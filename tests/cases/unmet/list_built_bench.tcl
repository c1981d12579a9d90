# a bench listed as not built that exists (bench/rx/tb_rx_ac.spice): the checker stops
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: a listed FAIL} issue 16
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
bench tb_rx_ac value {not built} issue {none yet} reason {case: a bench that exists}
