# Cases of the receiver's warm start (bench/rx/rx_warm.tcl), run by
# checks/gate_warm.tcl (make gate-warm, part of make gate-test).
#
# Each case starts from one good warm file, written by warm::make from a
# synthetic long run (two slow nets, 800 samples) for the settings of the
# tt 27 nonlinear 0 dBm run, then changes one thing (the file, the run's
# settings or a cell) and asks warm::ics for the run's initial conditions.
# ACCEPT: the .ic lines come back (and hold the averaged values); REFUSE: the
# call stops with a message that must match the pattern given.
#
# case: name expect change pattern
#   change: a script of one command run in the gate before warm::ics, with
#   $f the warm file, d the run's settings (a variable) and $dir the scratch folder
variable cases {
    good            ACCEPT {}                                                 {}
    good_subset     ACCEPT {dict set d WARMNETS x1.xti.vref}                 {}
    cold            ACCEPT {dict set d WARM 0}                               {}
    fault_other_word ACCEPT {dict set d WARM fault; dict set d WORD 11011100101} {}
    near_other_word ACCEPT {dict set d WARM near; dict set d WORD 11011100101} {}
    near_other_lo   REFUSE {dict set d WARM near; dict set d WORD 11011100101; dict set d LO 0.9e9} {WARM=near.*stale}
    near_other_cell REFUSE {dict set d WARM near; dict set d WORD 11011100101; changed_cell nis_gm} {WARM=near.*stale}
    level_other_pb  ACCEPT {dict set d WARM level; dict set d PB -3}        {}
    level_other_pb_word ACCEPT {dict set d WARM level; dict set d PB 2; dict set d WORD 11011100101} {}
    level_other_lo  REFUSE {dict set d WARM level; dict set d PB -3; dict set d LO 0.9e9} {WARM=level.*stale}
    level_other_cell REFUSE {dict set d WARM level; dict set d PB -3; changed_cell nis_gm} {WARM=level.*stale}
    level_other_mode REFUSE {dict set d WARM level; dict set d PB -3; dict set d MODE lin} {warm start missing.*lin_0}
    stale_pb        REFUSE {dict set d PB -3}                                {stale.*rx_bench.tcl warm}
    stale_word      REFUSE {dict set d WORD 11011100101}                     {stale.*rx_bench.tcl warm}
    stale_lo        REFUSE {dict set d LO 0.9e9}                             {stale}
    stale_supply    REFUSE {dict set d VDD 1.71}                             {stale}
    stale_mode      REFUSE {dict set d MODE lin}                             {stale}
    stale_cell      REFUSE {changed_cell tia}                                {stale}
    comment_cell    ACCEPT {commented_cell tia}                              {}
    missing         REFUSE {file delete $f}                                  {warm start missing.*rx_bench.tcl warm}
    no_fingerprint  REFUSE {edit $f {^\* fingerprint .*$} {* no print}}      {no fingerprint}
    malformed_line  REFUSE {edit $f {^\.ic v\(x1\.xti\.vref\)=.*$} {.ic v(x1.xti.vref)=0.9 0.8}} {malformed}
    value_nan       REFUSE {edit $f {^\.ic v\(x1\.xti\.vref\)=.*$} {.ic v(x1.xti.vref)=nan}} {malformed}
    value_huge      REFUSE {edit $f {^\.ic v\(x1\.xti\.vref\)=.*$} {.ic v(x1.xti.vref)=1e3}} {out of range}
    empty           REFUSE {edit $f {^\.ic .*$} {}}                          {holds no .ic line}
    warm_bad_value  REFUSE {dict set d WARM 2}                               {WARM}
    warmnets_unknown REFUSE {dict set d WARMNETS x1.xti.nosuch}              {WARMNETS: net x1.xti.nosuch}
}
