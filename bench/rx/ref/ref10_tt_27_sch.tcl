# 10 us reference figures of the receiver at tt 27 C sch: cold start, real LO path,
# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the
# gate in 2 parts. Written by make rx-ref.tt.27 (bench/rx/rx_bench.tcl ref) on 2026-12-18.
# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl).
set ref {fp {lin0 f25e7d1cece6fc0e19adda88674b6458 lin_0 e8f3e0546793b94faecae0ce7013925a nl_0 18a26f0cc88e25305227796dca622aa3 g900 34a5bf3ba28e9f502eb9a657caabb4ad g400 d8c7fa6d0a7c53fce61cc688e4ba0513} run {lin0 rx_long_tt_27_sch_lin0 lin_0 rx_long_tt_27_sch_lin_0 nl_0 rx_long_tt_27_sch_nl_0 g900 rx_long_tt_27_sch_g900 g400 rx_long_tt_27_sch_g400} supp_blk 27.158 gss_drop 6.467 gain_lin {800 28.287 900 28.055 400 28.912}}
