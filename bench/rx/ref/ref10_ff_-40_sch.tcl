# 10 us reference figures of the receiver at ff -40 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.ff.-40 (bench/rx/rx_bench.tcl ref) on 2026-12-18.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
# fp re-written on 2026-12-18 (issue 32) for the fingerprint over the cells' circuits (comment lines dropped;
# bench/rx/rx_warm.tcl): the same runs; their stored fingerprints matched the netlists of 59fa2a0, whose circuits equal these.
set ref {fp {lin0 2da5b816a519262210c6c386711c2101 lin_0 301f12eb11f5d94ddb4831e737b71102 nl_0 9b3e94a0cd22dda3b7dee8cdbbd3d9a3} run {lin0 rx_long_ff_-40_sch_lin0 lin_0 rx_long_ff_-40_sch_lin_0 nl_0 rx_long_ff_-40_sch_nl_0} supp_blk 16.982 gss_drop 4.692 gain_lin {800 28.944}}
