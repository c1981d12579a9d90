# The CI gate's simulation budget (issue 13), in counts: Newton iterations and
# transient time points summed over every ngspice run of make test, per stage
# (mk/stages.tcl), from the ledger bench/bench.tcl writes. Checked by
# checks/sim_budget.tcl at the end of make test; a stage past its limit fails
# the run. The counts of a deck do not depend on the machine or its load (one
# thread per run, fixed seeds), the seconds do: the limits are counts, the
# seconds per iteration are printed beside them.
#
# Measured runs (2026-12-16), counts per stage {iterations time_points}:
#   issue 13 (clean clone, 2 cores, CI: 2755 s):
#     control   154831   32671      lo_path   228832   73093
#     nis_gm   1720474  168048      pex       199608   62265
#     receiver 5629760 1642646      gate           0       0
#     total    7933505 1978723      (5136 s of ngspice, 0.647 ms per iteration)
#   issue 14 additions (working tree, 4 jobs): nis_gm 1730039 171168 (the S11
#   and NF cross-checks), pex 217813 62265 (5 mismatch seeds at pex, was 2),
#   receiver 5634724 1642646 (the gain cross-checks), total 7966239 1981843
# The pex stage's count moves by about 0.5 % between runs of the same decks
# (199608 / 200640 at issue 13: the extraction is rerun each time).
# Limits: the measured counts plus about 10 %. The receiver's 13 transients
# (9 SIR runs, 4 real-LO gain runs) are 71 % of the iterations.
#   issue 24 (2026-12-17): every SIR run through the real LO path, warm, 0.7 +
#   0.6 us (nonlinear 0.7 + 1.0 us). The short runs' own counts (ledger of the
#   verification runs, iterations per run): ss 85 340-352k (nonlinear 445k),
#   tt 27 395k (517k), ff -40 476k (622k). make test of 6caed81 (working
#   tree, 6 jobs): receiver 5676603 1296518 (37 runs), total 8008117 1635715;
#   the other stages as at issue 14. Receiver limits from it plus 10 %.
#   issue 31 (2026-12-18): every SIR and gain run cold on the TIA of revision
#   B, the nonlinear window one wanted period (0.7 + 1.4286 us), gain_lin at
#   tt 27 at 0.9 GHz only and at ss 85 / ff -40 from the SIR bench's lin0 (10
#   receiver transients instead of 13). Clean-clone make test of a33473b on
#   2 cores (CI 2893 s, 0.751 ms per iteration): receiver 4902258 1130599 (34
#   runs), pex 203378 62265, total 7220755 1469796; the other stages as at
#   issue 14. Receiver and total limits from it plus 10 %.
#   issue 33 (2026-12-18): the TIA as a block, a new stage (mk/stages.tcl
#   tia-*): 26 points (3 CI corners and 10 tt_mm seeds, schematic and pex),
#   one deck each (make tia-test in a working clone, 3 jobs): 26 runs,
#   about 800000 iterations and 264000 time points (a schematic point
#   24-34k iterations, a pex point 30-34k; one seed took 62k: its operating
#   point stepped). The tia limit from it plus 10 %; the total limit raised
#   by the same.
#   issue 35 (2026-12-19): every LO run goes on one period after its window
#   (the window's last cycle whole: sweep 6 -> 7 periods, Monte Carlo 4 -> 5)
#   and measures the handover by a second route (ngspice meas in the same
#   run), plus one .op per corner for the switch threshold. lo-test and
#   lo-fault in the working tree of 511fe0a (the ledger's last run of each
#   tag): lo_path 262565 iterations, 82533 time points (issue 13: 228832,
#   73093). The lo_path limit from it plus 10 %; the total limit is not
#   raised: the 8.02 M of issue 33's make test plus these 34 k stay under it.
#   The same longer runs at VIEW=pex (lo-pex-sweep, lo-pex-mc) were missed
#   there: make test's pieces outside the receiver in a clean clone of
#   1098bb1 (2 jobs, 2026-12-19) gave pex 236105 iterations, 73062 time
#   points (lo-pex-sweep 201867 / 66291 of them), over the points limit.
#   The pex limit from it plus 10 %; the total limit is not raised. The
#   clean-clone make test of 9eb69c9 on 2 cores (.ci/run, 2026-12-20, 6988 s)
#   then gave pex 236108 / 73062, receiver 4686630 / 1076092, total 7880913
#   iterations (1.665 ms per iteration on that machine): every stage within.
#
# limits: stage {iterations time_points}
variable limits {
    control  {170000   36000}
    gate     {10000    10000}
    layout   {10000    10000}
    lo_path  {289000   91000}
    nis_gm   {1893000  185000}
    pex      {260000   80000}
    receiver {5393000  1244000}
    tia      {880000   290000}
    other    {10000    10000}
}
variable total_limit 8823000
# seconds per iteration of the reference run and what it was
variable ref_s_per_iter 0.647e-3
variable ref_note "make test in a clean clone on 2 cores, 2026-12-16: 2755 s"
