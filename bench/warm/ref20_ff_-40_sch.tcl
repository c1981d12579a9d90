# 20 us reference figures of the receiver at ff -40 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-warm.ff.-40 (checks/rx_bench.tcl ref) on 2026-12-17.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (checks/rx_warm.tcl).
set ref {fp {lin0 72f354d2d97bc352d5e93e1a1d82b46e lin_0 204c324e499f30bab70ec332f66e3d71 nl_0 281cd5c42d56c51ed90bcae5a84b825b g900 83726d3fd88d6a08dbf8a63ae98c26d0} run {lin0 rx_long_ff_-40_sch_lin0 lin_0 rx_long_ff_-40_sch_lin_0 nl_0 rx_long_ff_-40_sch_nl_0 g900 rx_long_ff_-40_sch_g900} supp_blk 17.010 gss_drop 4.767 gain_lin {800 28.943 900 28.757}}
