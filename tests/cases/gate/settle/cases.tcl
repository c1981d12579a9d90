# Cases of the receiver's settledness gate (bench/rx/rx_settle.tcl), run by
# checks/gate_settle.tcl (make gate-settle, part of make gate-test).
#
# Each case is one SIR set of three synthetic runs, as the SIR bench makes them
# (lin0: linear, no blocker; lin_0: linear, 0 dBm blocker; nl_0: nonlinear,
# 0 dBm blocker), sampled as the short form samples the I output (the fit
# window of the short form in 2 parts as the bench cuts it; the cases in 4
# parts take the long form's window, the gate over more parts than the
# benches use). Levels are the tones' peak amplitudes in dBV, near the
# ones the receiver gives at tt 27. One run's one tone steps by DRIFT dB at
# the start of part PART (of NPARTS) while every other tone of every run holds:
# the gate must refuse the set just past the limit (wanted 0.3 dB, blocker
# 0.2 dB), on both sides (rising and falling), and accept it just inside.
# The wanted tone of lin_0 (linear, beside the blocker that clips the TIA) is
# no figure and is not judged (settle::judged): a drift of it past the limit,
# even 1 dB, is accepted, while lin_0's blocker stays judged. The wanted of
# nl_0 is judged where a part holds a period of it: the cases in 4 parts of
# the long form's window (1.43 us each); in the short form's 0.3 us halves it
# is not (held to the 20 us reference instead), and a 1 dB step there passes.
#
# A case whose run is g400 or g900 is a gain set instead (rx_bench.tcl gain:
# LO 0.4 and 0.9 GHz, linear, no blocker), one run of the two drifting.
#
# run levels: run -> {wanted_dBV blocker_dBV} (blocker "-" for none)
variable levels {
    g400  {-26.2 -}
    g900  {-26.4 -}
    lin0  {-27.0 -}
    lin_0 {-40.0 -1.0}
    nl_0  {-33.0 -21.0}
}
# case: name expect run tone drift_dB nparts part
variable cases {
    lin0_wanted_up_in      PASS lin0  wanted   0.29 2 2
    lin0_wanted_up_past    FAIL lin0  wanted   0.31 2 2
    lin0_wanted_down_in    PASS lin0  wanted  -0.29 2 2
    lin0_wanted_down_past  FAIL lin0  wanted  -0.31 2 2
    lin_0_wanted_up_past_not_judged   PASS lin_0 wanted   0.31 2 2
    lin_0_wanted_down_1db_not_judged  PASS lin_0 wanted  -1.0  2 2
    lin_0_blocker_up_in    PASS lin_0 blocker  0.19 2 2
    lin_0_blocker_up_past  FAIL lin_0 blocker  0.21 2 2
    lin_0_blocker_down_in  PASS lin_0 blocker -0.19 2 2
    lin_0_blocker_down_past FAIL lin_0 blocker -0.21 2 2
    nl_0_wanted_up_in      PASS nl_0  wanted   0.29 4 3
    nl_0_wanted_up_past    FAIL nl_0  wanted   0.31 4 3
    nl_0_wanted_down_in    PASS nl_0  wanted  -0.29 4 2
    nl_0_wanted_down_past  FAIL nl_0  wanted  -0.31 4 2
    nl_0_wanted_short_parts_not_judged PASS nl_0 wanted 1.0 2 2
    nl_0_blocker_up_in     PASS nl_0  blocker  0.19 2 2
    nl_0_blocker_up_past   FAIL nl_0  blocker  0.21 2 2
    nl_0_blocker_down_in   PASS nl_0  blocker -0.19 2 2
    nl_0_blocker_down_past FAIL nl_0  blocker -0.21 2 2
    nl_0_blocker_last_of_4_past FAIL nl_0 blocker 0.21 4 4
    nl_0_blocker_mid_of_4_in    PASS nl_0 blocker 0.19 4 3
    none_drift             PASS nl_0  wanted   0.0  2 2
    g900_wanted_up_in      PASS g900 wanted   0.29 2 2
    g900_wanted_up_past    FAIL g900 wanted   0.31 2 2
    g900_wanted_down_in    PASS g900 wanted  -0.29 2 2
    g900_wanted_down_past  FAIL g900 wanted  -0.31 2 2
    g400_wanted_up_past    FAIL g400 wanted   0.31 2 2
    g400_wanted_down_in    PASS g400 wanted  -0.29 2 2
}
