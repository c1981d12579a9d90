# 10 us reference figures of the receiver at ff -40 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.ff.-40 (bench/rx/rx_bench.tcl ref) on 2026-12-20.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
set ref {fp {lin0 7e5879b75ec8b441d09b74049220684c lin_0 c95ef08541e198b21ea4346d91792b4a nl_0 cf26ab6dd072e6531ab5dd2635143a6b} run {lin0 rx_long_ff_-40_sch_lin0 lin_0 rx_long_ff_-40_sch_lin_0 nl_0 rx_long_ff_-40_sch_nl_0} supp_blk 16.474 gss_drop 4.234 gain_lin {800 29.080}}
