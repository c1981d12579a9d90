# 10 us reference figures of the receiver at tt 27 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.tt.27 (bench/rx/rx_bench.tcl ref) on 2026-12-18.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
# fp re-written on 2026-12-18 (issue 32) for the fingerprint over the cells' circuits (comment lines dropped;
# bench/rx/rx_warm.tcl): the same runs; their stored fingerprints matched the netlists of 59fa2a0, whose circuits equal these.
set ref {fp {lin0 78ffadd3b5992f5de98e0f630e47df2b lin_0 8005f0a84dc9212e6a01d348750cdc1f nl_0 34a9277ceb12457a8b8a2fba9aea0615 g900 59d8815ac779d7167196d6691361071c g400 fa9281010dc35f429c9188129ae18482} run {lin0 rx_long_tt_27_sch_lin0 lin_0 rx_long_tt_27_sch_lin_0 nl_0 rx_long_tt_27_sch_nl_0 g900 rx_long_tt_27_sch_g900 g400 rx_long_tt_27_sch_g400} supp_blk 27.158 gss_drop 6.467 gain_lin {800 28.287 900 28.055 400 28.912}}
