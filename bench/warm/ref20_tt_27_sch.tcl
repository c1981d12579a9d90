# 20 us reference figures of the receiver at tt 27 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-warm.tt.27 (checks/rx_bench.tcl ref) on 2026-12-17.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (checks/rx_warm.tcl).
set ref {fp {lin0 42bfd76d3c38ae4e76aabedd045e989a lin_0 e41a80e37190722c7ac34e231465b27d nl_0 9735fee367be117d4f7ddc2095f5070d g900 d17fcbaf1b657832262d2f3f624a7c9d g400 4b08e5c239c946e119e7a2207df6b9d0} run {lin0 rx_long_tt_27_sch_lin0 lin_0 rx_long_tt_27_sch_lin_0 nl_0 rx_long_tt_27_sch_nl_0 g900 rx_long_tt_27_sch_g900 g400 rx_long_tt_27_sch_g400} supp_blk 20.488 gss_drop 6.638 gain_lin {800 28.316 900 28.085 400 28.931}}
