# 20 us reference figures of the receiver at ss 85 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-warm.ss.85 (checks/rx_bench.tcl ref) on 2026-12-17.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (checks/rx_warm.tcl).
set ref {fp {lin0 1a53910104da3b5786b7e73bf40fb161 lin_0 55f278e0c2714d4107910fa8fba25f27 nl_0 c9955560c643d33f6f851c1181db2a3a g900 7dc9e8d254c06c3474c997d8403074bd} run {lin0 rx_long_ss_85_sch_lin0 lin_0 rx_long_ss_85_sch_lin_0 nl_0 rx_long_ss_85_sch_nl_0 g900 rx_long_ss_85_sch_g900} supp_blk 15.919 gss_drop 9.546 gain_lin {800 28.094 900 27.907}}
