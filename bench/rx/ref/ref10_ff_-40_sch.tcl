# 10 us reference figures of the receiver at ff -40 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.ff.-40 (bench/rx/rx_bench.tcl ref) on 2026-12-18.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
set ref {fp {lin0 203d67cd39c422fe6846fb505b677171 lin_0 af0f016c03fcb80e71dcdc4430712c2e nl_0 4ac21f85faa230f5335e37e6cb49feec} run {lin0 rx_long_ff_-40_sch_lin0 lin_0 rx_long_ff_-40_sch_lin_0 nl_0 rx_long_ff_-40_sch_nl_0} supp_blk 16.982 gss_drop 4.692 gain_lin {800 28.944}}
