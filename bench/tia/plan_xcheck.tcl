# The TIA's rows and the second routes of every point that runs them (make
# test's, and make's at the CI corners and the seeds): read by
# bench/tia/plan_test.tcl and plan_long.tcl.
set tia_rows {tia_cm_settle tia_zt tia_bw tia_zin_if tia_zin_blk tia_swing tia_noise tia_psr tia_iq}
# every figure's second route (bench/tia/tia_bench.tcl tia::figures), at every
# point that runs them, with its tolerance (measured gaps: docs/tia.md,
# "Second routes"):
#   tia_zt, tia_zin_if, tia_zin_blk  .ac against small tones in a transient
#   tia_bw          .ac's -3 dB against 0.35 / the 10-90 % rise of a small step
#                   (tolerance 10 % since issue 45: the .ac's figure is the
#                   output over the current into the pins, the step's over
#                   the drive, and with the source of about 1 kohm
#                   differential at tt 27 a share of the step's current
#                   returns through it, growing with frequency as the TIA's
#                   input impedance rises: 7.1 % lower at tt 27 on the
#                   schematic, trial run 2026-12-20; a factor of 2 is still
#                   caught)
#   tia_iq          .op against the mean supply current of the tones' transient
#   tia_noise       .noise's input-referred density against its output density
#                   over |Zt| of the .ac run
#   tia_swing       the difference of the runs with the wanted and with it
#                   reversed over the tones' transimpedance, against the run
#                   with the wanted less the run with the blocker alone over
#                   the .ac's; each route's wanted current under the blocker
#                   from its own difference of runs (issue 45); 0.1 dB
#                   absolute, not relative: the figure can be near 0 dB and
#                   of either sign, and where the output clips (pex, the
#                   landed TIA under 1.1-1.8 mA) the two routes were measured
#                   up to 0.055 dB apart (make tia-test, 2026-12-20, the
#                   bench of docs/notes/2026-12-20-tia-revc.md); a reversed
#                   sense (1.4 dB at tt 27) or a factor of 2 stays far past it
#   tia_cm_settle   the transient step at the bench's load against the step
#                   response computed from the .ac of the input common mode
#   tia_psr         .ac against a 10 mV supply tone in a transient, where the
#                   differential output is not zero by symmetry: at pex and at
#                   tt_mm (at the schematic's corners both routes give the
#                   solver's floor, over 200 dB)
foreach v {sch pex} {
    foreach {c t} {tt 27 ss 85 ff -40 tt_mm 27} {
        xcheck tia_zt $c $t $v tol 0.5%
        xcheck tia_zin_if $c $t $v tol 1%
        xcheck tia_zin_blk $c $t $v tol 1%
        xcheck tia_bw $c $t $v tol 10%
        xcheck tia_iq $c $t $v tol 0.5%
        xcheck tia_noise $c $t $v tol 1%
        xcheck tia_swing $c $t $v tol 0.1
        xcheck tia_cm_settle $c $t $v tol 25%
        if {$v eq "pex" || $c eq "tt_mm"} { xcheck tia_psr $c $t $v tol 0.5 }
    }
}
