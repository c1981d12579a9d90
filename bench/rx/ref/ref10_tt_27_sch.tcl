# 10 us reference figures of the receiver at tt 27 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.tt.27 (bench/rx/rx_bench.tcl ref) on 2026-12-20.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
set ref {fp {lin0 d50c0286559d16291141702d61e10a5c lin_0 2bfef8f1041da71ad951bb8c534d6177 nl_0 3c6e2d0979a4b5c698a8d5b0a815d9d9 g900 adfcd2ae3891c2e34a95dbda26249329 g400 247add194c6fd94c932b3b593b291a57} run {lin0 rx_long_tt_27_sch_lin0 lin_0 rx_long_tt_27_sch_lin_0 nl_0 rx_long_tt_27_sch_nl_0 g900 rx_long_tt_27_sch_g900 g400 rx_long_tt_27_sch_g400} supp_blk 23.641 gss_drop 5.380 gain_lin {800 28.443 900 28.268 400 28.953}}
