# 10 us reference figures of the receiver at ss 85 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.ss.85 (bench/rx/rx_bench.tcl ref) on 2026-12-18.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
# fp re-written on 2026-12-18 (issue 32) for the fingerprint over the cells' circuits (comment lines dropped;
# bench/rx/rx_warm.tcl): the same runs; their stored fingerprints matched the netlists of 59fa2a0, whose circuits equal these.
set ref {fp {lin0 c53dc18f0584d5cd0034e3f220f87ef6 lin_0 9b76f8a2dc484188dff14a262e780ad9 nl_0 fa6f81ca458fc8ebacecc32a6d468a0a} run {lin0 rx_long_ss_85_sch_lin0 lin_0 rx_long_ss_85_sch_lin_0 nl_0 rx_long_ss_85_sch_nl_0} supp_blk 19.412 gss_drop 9.359 gain_lin {800 27.996}}
