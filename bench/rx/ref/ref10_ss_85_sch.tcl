# 10 us reference figures of the receiver at ss 85 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.ss.85 (bench/rx/rx_bench.tcl ref) on 2026-12-18.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
set ref {fp {lin0 2bfc4f634f018da6abfe6e69a624404f lin_0 8d7c3cc8a96e9eff7e0f2f6e733eb7d1 nl_0 6b5cb6c14e1064ba83f3b7dedc25005e} run {lin0 rx_long_ss_85_sch_lin0 lin_0 rx_long_ss_85_sch_lin_0 nl_0 rx_long_ss_85_sch_nl_0} supp_blk 19.412 gss_drop 9.359 gain_lin {800 27.996}}
