# 10 us reference figures of the receiver at ss 85 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.ss.85 (bench/rx/rx_bench.tcl ref) on 2026-12-20.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
set ref {fp {lin0 235ddc2bbc156b75d52a39e0e29872cd lin_0 0d9fe04d0754664e654b2de02f3e6360 nl_0 88f7f2c44e2596f07871a34db0fa99dc} run {lin0 rx_long_ss_85_sch_lin0 lin_0 rx_long_ss_85_sch_lin_0 nl_0 rx_long_ss_85_sch_nl_0} supp_blk 24.766 gss_drop 7.300 gain_lin {800 28.081}}
