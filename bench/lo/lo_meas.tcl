# lo_meas.tcl: measurements of the quadrature LO path from a transient table.
#
# The table (wrdata, one time column) holds: time lo0 lo1 lo2 lo3 i q ib qb idd.
# Every proc returns numbers or fails with a message that names the cause; a
# waveform that is not a clean divide-by-2 with four 25% phases in order never
# yields a phase. Start-up: every signal must have its rising and its falling
# edge in every LO period of the window (the first edge at most one period,
# +2%, after the window opens, the last at most one period before it closes),
# so a run that only starts dividing inside the window is refused (lob runs
# settle 3 periods: valid quadrature within 3 LO periods; the gate cases
# tests/cases/gate/lo/ hold a divider that starts on a clock edge half a
# period into the window, which the count and period checks alone passed).
#
# Every item of the window is judged (issue 25), each by its own check:
#   each signal (i q ib qb lo0..lo3): the count of its rising and falling
#     edges, an edge of each kind in the window's first and last period
#     (start-up; a divider that stops), every period between consecutive
#     edges of a kind within 2% of the LO period (lo::edges)
#   each lo0 cycle that begins in the window, the last included (it used
#     to stop one short: an overlap or a misplaced pulse in the window's last
#     period went unseen): lo_k rising k/4 period after lo0, +-1/8 (the
#     order). Since issue 35 the benches' runs go on one LO period after the
#     window (lob::ntail), so that the last cycle is whole too: the phase
#     and duty figures rest on every cycle of the window (3 in the sweep, 2
#     in the Monte Carlo, 8 in the long runs; until then 2, 1 and 7), and a
#     cycle that is not whole stops the run
#   each handover of adjacent 25% phases at the switches' conduction level
#     (issue 35, lo::handover: the TIA input common mode plus the switch
#     threshold at the run's corner) that touches the window, its first and
#     last periods included: the overlap (both conduct; row lo_overlap) and
#     the gap (neither does; row lo_gap), the largest of each
#   each cell of the table: a finite number (bench::table stops naming the
#     file, the line and the column)
# The duty cycles (duty_min, duty_max), rise and fall times and the overlap
# at vdd/2 and vdd/4 are reported, not judged (duty is judged through the
# gap; the vdd/2 overlap held the handover until issue 35). checks/gate_lo.tcl (make gate-lo) plants
# one item just past and just inside each limit, in the first, a middle and
# the last period, and feeds the figures' aggregators (lo::iq_figures,
# lob::mc_aggregate) samples one just past quad_phase's limit.
#
# Settledness (issue 24's gate, as for the receiver's SIR and gain runs,
# bench/rx/rx_settle.tcl): after the start-up check the window is cut into
# consecutive parts of whole LO periods (lo::nparts: one period each up to 4
# periods, so the sweep's 3 and the Monte Carlo's 2; 4 parts beyond, the long
# runs' 8 as 4 x 2), the I-to-Q error (the reported figure's route: pulse
# centres, lo::iq_error) and the mean supply current are computed in each
# part (lo::parts), and consecutive parts must agree within 0.05 deg and 1%
# (lo::settle_check; the reasons beside the tolerances below). A run that
# does not stops as "run <folder> (<table>) not settled", naming the
# quantity, the parts and the drift, and yields no figure. No simulation is
# added: the parts are the same window. Measured (sch, make lo-test,
# 2026-12-17), the largest step between consecutive parts, I-to-Q / current:
#   tt 27C 1.8 V    LO 0.9 GHz 0.0015 deg / 0.000%, Monte Carlo 0.0010 deg /
#                   0.001%, LO 0.4-0.65 GHz 0.0023 deg / 0.003%, slow edge
#                   (0.4 GHz, -10 dBm) 0.0141 deg / 0.001%
#   ss 85C 1.71 V   0.0006 / 0.001%, MC 0.0013 / 0.003%, 0.0037 / 0.001%,
#                   slow edge 0.0185 deg / 0.032%
#   ff -40C 1.89 V  0.0007 / 0.004%, MC 0.0012 / 0.008%, 0.0052 / 0.017%,
#                   slow edge 0.0113 deg / 0.003%
# (start-up runs as LO 0.9 GHz): every run settled. The slow edge is the one
# whose parts still trend (ss: -0.045, -0.026, -0.016 deg); its figure is
# ~0.02 deg from where it ends (0.003 deg, 16 periods on), far inside 1 deg.
# Beyond the CI corners (the slow edge at LEN=long, all 45 lo-long PVTs, by
# `lo_bench.tcl one`): ss -40C 1.71 V is not settled (the divider starts
# ~2 periods late; I-to-Q -0.140, -0.046 deg in the first two 2-period parts,
# 0.093 deg apart; short form -0.176, -0.103 deg: 0.073); the other 44 step
# by 0.041 deg or less (ss -40C 1.8 V 0.040).
#
# Two routes to the I-to-Q phase error of one run, the same window:
#   phase_err (the reported figure, quad_phase): from the 50% crossing times,
#     pulse centres of lo0..lo3 (lo::iq_error)
#   phase_fit_signed (the cross-check, bench/lo/lo_bench.tcl xcheck): phase of
#     the fundamental at the LO frequency, least-squares fit of c + a cos wt +
#     b sin wt to the differential drives I = lo0 - lo2 and Q = lo1 - lo3 on
#     every simulated point (trapezoid weights), Q's delay minus I's minus 90
#     degrees (lo::fit_iq); no crossing time enters it.

namespace eval lo {
    # times where column v crosses level in direction dir (rise|fall), linear
    # interpolation between simulated points
    proc crossings {t v level dir} {
        set out {}
        set n [llength $t]
        for {set k 1} {$k < $n} {incr k} {
            set v0 [lindex $v [expr {$k-1}]]; set v1 [lindex $v $k]
            if {($dir eq "rise" && $v0 < $level && $v1 >= $level) ||
                ($dir eq "fall" && $v0 > $level && $v1 <= $level)} {
                set t0 [lindex $t [expr {$k-1}]]; set t1 [lindex $t $k]
                lappend out [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        return $out
    }

    # columns of a wrdata table as a dict name -> list
    proc columns {rows names} {
        set cols [dict create]
        foreach nm $names { dict set cols $nm {} }
        foreach r $rows {
            if {[llength $r] < [llength $names]} { error "LO table: short row '$r'" }
            foreach nm $names x $r { dict lappend cols $nm $x }
        }
        return $cols
    }

    proc mean {l} { set s 0.0; foreach x $l { set s [expr {$s + $x}] }; expr {$s / [llength $l]} }

    # the rises and falls of one signal inside [ta, tb], checked to be one
    # clean pulse per LO period T; a missing clock or a stuck divider fails here
    proc edges {name t v vdd ta tb T} {
        set r {}; set f {}
        foreach x [crossings $t $v [expr {$vdd/2}] rise] { if {$x >= $ta && $x < $tb} { lappend r $x } }
        foreach x [crossings $t $v [expr {$vdd/2}] fall] { if {$x >= $ta && $x < $tb} { lappend f $x } }
        set nexp [expr {int(round(($tb - $ta) / $T))}]
        foreach {what l} [list rising $r falling $f] {
            if {abs([llength $l] - $nexp) > 1 || [llength $l] < 2} {
                error "no valid LO on $name: [llength $l] $what edges in the window, $nexp expected (clock missing or out of range, or divider stuck)"
            }
            # an edge in every period of the window: a signal that starts (or
            # stops) dividing inside the window leaves a period without one
            set g0 [expr {[lindex $l 0] - $ta}]; set g1 [expr {$tb - [lindex $l end]}]
            if {$g0 > 1.02 * $T} {
                error "no valid LO on $name: no $what edge in the first [format %.0f [expr {1e12*$g0}]] ps of the window (one per [format %.1f [expr {$T*1e12}]] ps period expected: not dividing from the start of the window, start-up too slow)"
            }
            if {$g1 > 1.02 * $T} {
                error "no valid LO on $name: no $what edge in the last [format %.0f [expr {1e12*$g1}]] ps of the window (one per [format %.1f [expr {$T*1e12}]] ps period expected: stopped dividing before the window ends)"
            }
            for {set k 1} {$k < [llength $l]} {incr k} {
                set p [expr {[lindex $l $k] - [lindex $l [expr {$k-1}]]}]
                if {abs($p / $T - 1.0) > 0.02} {
                    error "no valid LO on $name: period [format %.1f [expr {$p*1e12}]] ps, [format %.1f [expr {$T*1e12}]] ps expected (not dividing the clock by 2)"
                }
            }
        }
        return [list $r $f]
    }

    # ------------------------------------------------------------ handover
    # (issue 35) The handover of each pair of adjacent 25% phases, lo_k to
    # lo_k+1, at the level where the mixer switches conduct (lo::level: the
    # TIA input common mode plus the switch's threshold at the run's corner,
    # docs/definitions.md "LO handover"). Each fall of lo_k through the level
    # is paired with the rise of lo_k+1 through it nearest in time, within a
    # quarter LO period; d = fall - rise: d > 0 both switches conduct that
    # long (overlap), d < 0 neither does (gap). Every handover that touches
    # the window [ta, tb] is an item, its first and last periods included;
    # one whose partner would lie beyond the table's ends gives none. A fall
    # (or rise) in the window without its partner (a phase that never
    # reaches the level, or never leaves it) stops the measurement naming it,
    # as does a pair with fewer handovers than the window's periods less one.
    # Returns a list of {k d t}: the pair lo_k -> lo_k+1, d (s), the earlier
    # of the two crossings (s).
    proc handover {t cols level ta tb T} {
        set t0 [lindex $t 0]; set tend [lindex $t end]
        set q [expr {$T / 4.0}]
        set nexp [expr {int(round(($tb - $ta) / $T))}]
        set hv {}
        foreach k {0 1 2 3} {
            set n [expr {($k + 1) % 4}]
            set fk [crossings $t [dict get $cols lo$k] $level fall]
            set rn [crossings $t [dict get $cols lo$n] $level rise]
            set used {}; set cnt 0
            foreach x $fk {
                set best ""
                foreach y $rn {
                    if {abs($y - $x) < $q && ($best eq "" || abs($y - $x) < abs($best - $x))} { set best $y }
                }
                if {$best eq ""} {
                    if {$x - $q < $t0 || $x + $q > $tend || $x < $ta || $x > $tb} continue
                    error [format "LO handover lo%d -> lo%d: lo%d does not rise through the conduction level %.3f V within a quarter period of lo%d's fall at %.4f ns (it never reaches the level, or has not left it)" $k $n $n $level $k [expr {1e9*$x}]]
                }
                lappend used $best
                if {max($x, $best) < $ta || min($x, $best) > $tb} continue
                lappend hv [list $k [expr {$x - $best}] [expr {min($x, $best)}]]
                incr cnt
            }
            foreach y $rn {
                if {$y in $used} continue
                if {$y - $q < $t0 || $y + $q > $tend || $y < $ta || $y > $tb} continue
                error [format "LO handover lo%d -> lo%d: lo%d does not fall through the conduction level %.3f V within a quarter period of lo%d's rise at %.4f ns (it never reaches the level, or has not left it)" $k $n $k $level $n [expr {1e9*$y}]]
            }
            if {$cnt < max(1, $nexp - 1)} {
                error [format "LO handover lo%d -> lo%d: %d handovers at the conduction level %.3f V in a window of %d periods (at least %d expected)" $k $n $cnt $level $nexp [expr {max(1, $nexp - 1)}]]
            }
        }
        return $hv
    }

    # the handover figures from the items of lo::handover: a dict of
    #   hov_overlap  the largest d (s): the longest time two adjacent switches
    #                conduct together (negative: every handover has a gap of
    #                at least that much); the overlap row lo_overlap
    #   hov_gap      the largest -d (s): the longest time no switch conducts
    #                (negative: every handover overlaps); the gap row lo_gap
    #   hov_n        the number of handovers judged
    #   hov_pair     {k t} of the worst overlap and of the worst gap
    proc hov_figures {hv} {
        if {![llength $hv]} { error "LO handover: no handover to judge" }
        set ov ""; set gp ""
        foreach h $hv {
            lassign $h k d tt
            if {$ov eq "" || $d > $ov} { set ov $d; set ko [list $k $tt] }
            if {$gp eq "" || -$d > $gp} { set gp [expr {-$d}]; set kg [list $k $tt] }
        }
        return [dict create hov_overlap $ov hov_gap $gp hov_n [llength $hv] hov_pair [list $ko $kg]]
    }

    # the conduction level of a run (V): vch + vth from a threshold record
    # (lob::vth: dict corner temp vch vth lib) that must have been read at the
    # run's own corner and temperature; a record of another corner stops it
    proc level {thr corner temp} {
        foreach k {corner temp vch vth} {
            if {![dict exists $thr $k]} { error "LO conduction level: threshold record without '$k' ($thr)" }
        }
        if {[dict get $thr corner] ne $corner || [dict get $thr temp] != $temp} {
            error "LO conduction level: the switch threshold was read at [dict get $thr corner] [dict get $thr temp]C, the run is at $corner ${temp}C"
        }
        foreach k {vch vth} {
            set v [dict get $thr $k]
            if {![string is double -strict $v] || $v != $v || $v <= 0 || $v > 1.8} { error "LO conduction level: $k '$v' is not a voltage" }
        }
        return [expr {[dict get $thr vch] + [dict get $thr vth]}]
    }

    # 10-90% rise and fall times of a phase (means over the window)
    proc slopes {t v vdd ta tb} {
        set res {}
        foreach {dir a b} {rise 0.1 0.9 fall 0.9 0.1} {
            set ca {}; set cb {}
            foreach x [crossings $t $v [expr {$a*$vdd}] $dir] { if {$x >= $ta && $x < $tb} { lappend ca $x } }
            foreach x [crossings $t $v [expr {$b*$vdd}] $dir] { if {$x >= $ta && $x < $tb} { lappend cb $x } }
            set d {}
            foreach x $ca {
                foreach y $cb { if {$y > $x} { lappend d [expr {$y - $x}]; break } }
            }
            if {![llength $d]} { error "no $dir edge to time on a phase" }
            lappend res [mean $d]
        }
        return $res
    }

    # full analysis of one run: dict of figures
    #   file  wrdata table; flo LO frequency (Hz); vdd supply; nmeas periods at the end
    #   level the switches' conduction level (V; lo::level): the handover
    #         figures hov_* (lo::handover) are added where it is given
    #   tail  LO periods the table runs on after the window (issue 35): the
    #         window is [end - (nmeas + tail) T, end - tail T], and the cycles
    #         that begin in it complete in the tail; with tail >= 1 every
    #         cycle must be whole (the phase and duty figures rest on nmeas
    #         cycles), with tail 0 (the tables of gate-lo) only the whole
    #         ones count
    proc analyse {file flo vdd nmeas {level ""} {tail 0}} {
        set names {t lo0 lo1 lo2 lo3 i q ib qb idd}
        set cols [columns [bench::table $file] $names]
        set t [dict get $cols t]
        set T [expr {1.0 / $flo}]
        set tend [lindex $t end]
        set tb [expr {$tend - $tail * $T}]
        set ta [expr {$tb - $nmeas * $T}]
        if {$ta <= 0} { error "LO run too short: [format %.3g $tend] s for $nmeas periods and a tail of $tail" }
        # the 50% phases first: a divider that does not divide stops here
        foreach s {i q ib qb} { edges $s $t [dict get $cols $s] $vdd $ta $tb $T }
        set R [dict create]
        foreach k {0 1 2 3} {
            lassign [edges lo$k $t [dict get $cols lo$k] $vdd $ta $tb $T] r($k) f($k)
        }
        # settledness (issue 24): the window's parts must agree; a run that
        # is dividing but not yet steady stops here, before any figure
        set pl [parts $cols $vdd $flo $ta $nmeas]
        set why [settle_check "[file tail [file dirname $file]] ([file rootname [file tail $file]])" $pl]
        if {$why ne ""} { error $why }
        dict set R settle $pl
        # every period of the window (issue 25; it used to stop one lo0 cycle
        # short, so a bad pulse or an overlap in the window's last period went
        # unseen): a cycle per rise of lo0 in the window, the last included.
        # lo_k must rise k quarter periods after lo0 (+-1/8 period) wherever
        # that rise is due before the window closes; a cycle whose pulses run
        # past the window's end (a rise due after it, or a pulse not fallen
        # when the table ends) gives no phase or duty, and only complete
        # cycles do (their means below)
        set ph {0 {} 1 {} 2 {} 3 {}}
        set rph {0 {} 1 {} 2 {} 3 {}}
        set duty {0 {} 1 {} 2 {} 3 {}}
        # the pulses of a cycle that begins in the window may end in the tail:
        # their edges from the whole table after the window opens
        foreach k {0 1 2 3} {
            set r($k) [lmap x [crossings $t [dict get $cols lo$k] [expr {$vdd/2}] rise] { expr {$x >= $ta ? $x : [continue]} }]
            set f($k) [lmap x [crossings $t [dict get $cols lo$k] [expr {$vdd/2}] fall] { expr {$x >= $ta ? $x : [continue]} }]
        }
        set r0s [lmap x $r(0) { expr {$x >= $ta && $x < $tb ? $x : [continue]} }]
        set ncyc 0
        foreach r0 $r0s {
            set cyc {}
            foreach k {0 1 2 3} {
                # first rise of lo_k at or after r0, and the fall after it
                set rk ""; foreach x $r($k) { if {$x >= $r0 - 0.05*$T} { set rk $x; break } }
                if {$rk eq ""} {
                    if {$r0 + (0.25*$k + 0.125) * $T < $tend} {
                        error "LO phases out of order: lo$k does not rise within [expr {0.25*$k}] +- 0.125 periods after lo0 (lo0 rises at [format %.4f [expr {1e9*$r0}]] ns, the table ends at [format %.4f [expr {1e9*$tend}]] ns)"
                    }
                    break
                }
                set off [expr {($rk - $r0) / $T}]
                # lo_k must rise about k quarter periods after lo0
                if {abs($off - 0.25*$k) > 0.125} {
                    error "LO phases out of order: lo$k rises [format %.3f $off] periods after lo0 (at [format %.4f [expr {1e9*$r0}]] ns), [expr {0.25*$k}] expected"
                }
                set fk ""; foreach x $f($k) { if {$x > $rk} { set fk $x; break } }
                if {$fk eq ""} break
                dict set cyc $k [list $rk $fk]
            }
            if {[dict size $cyc] < 4} continue
            incr ncyc
            lassign [dict get $cyc 0] q0 g0
            set c0 [expr {($q0 + $g0) / 2.0}]
            dict for {k rf} $cyc {
                lassign $rf rk fk
                dict lappend ph $k [expr {(($rk + $fk) / 2.0 - $c0) / $T * 360.0}]
                dict lappend rph $k [expr {($rk - $q0) / $T * 360.0}]
                dict lappend duty $k [expr {($fk - $rk) / $T}]
            }
        }
        if {![llength [dict get $ph 3]]} { error "LO phases: no complete cycle of four pulses in the window" }
        if {$tail >= 1 && $ncyc < [llength $r0s]} {
            error "LO phases: $ncyc of the [llength $r0s] cycles that begin in the window are whole (the tail of $tail periods must complete every one)"
        }
        dict set R ncycles $ncyc
        foreach k {0 1 2 3} {
            dict set R phi$k [mean [dict get $ph $k]]
            dict set R rphi$k [mean [dict get $rph $k]]
            dict set R duty$k [mean [dict get $duty $k]]
        }
        # overlap of lo_k with lo_k+1 at mid-swing, reported, not judged
        # since issue 35 (the handover is judged at the switches' conduction
        # level: lo::handover). Positive: both above
        # vdd/2 that long; negative: a gap), every pair that touches the
        # window (issue 25: the window's first and last periods included):
        # each pulse of lo_k (its rise anywhere in the table) with the first
        # rise of lo_k+1 after its rise, fall minus that rise, kept if the
        # later of the two is in the window or after it. A pulse still high
        # when the table ends, lo_k+1 risen before: the table's end minus
        # that rise (both high at least that long: a lower bound, and
        # positive). No rise of lo_k+1 after it before the table ends: lo_k
        # fell first, a gap that does not end in the window, no item.
        set ovl {}
        foreach k {0 1 2 3} {
            set n [expr {($k+1) % 4}]
            set rka [crossings $t [dict get $cols lo$k] [expr {$vdd/2}] rise]
            set fka [crossings $t [dict get $cols lo$k] [expr {$vdd/2}] fall]
            set rna [crossings $t [dict get $cols lo$n] [expr {$vdd/2}] rise]
            foreach rk $rka {
                set rn ""; foreach x $rna { if {$x > $rk} { set rn $x; break } }
                if {$rn eq ""} continue
                set fk ""; foreach x $fka { if {$x > $rk} { set fk $x; break } }
                set fe [expr {$fk eq "" ? $tend : $fk}]
                if {max($fe, $rn) < $ta || min($fe, $rn) > $tb} continue
                lappend ovl [expr {$fe - $rn}]
            }
        }
        if {![llength $ovl]} { error "LO phases: no pair of adjacent pulses in the window" }
        # the I-to-Q error (the spec figure) and the spacings (lo::iq_figures)
        set R [iq_figures $R]
        # the same by the fitted fundamentals (the cross-check's route)
        set R [dict merge $R [fit_iq $cols $flo $ta $tb]]
        dict set R overlap [tcl::mathfunc::max {*}$ovl]
        # the same at vdd/4 (report only). Not the switches' turn-on level:
        # their sources sit at the TIA inputs' 0.85-0.9 V, so they conduct
        # from about 0.72 vdd up, where the handover's gap is wider than at
        # vdd/2 (docs/notes/2026-12-17-lo-handover.md; issue 18)
        set ov {}
        foreach k {0 1 2 3} {
            set n [expr {($k+1) % 4}]
            set fk [crossings $t [dict get $cols lo$k] [expr {$vdd/4}] fall]
            set rn [crossings $t [dict get $cols lo$n] [expr {$vdd/4}] rise]
            foreach x $fk {
                if {$x < $ta || $x >= $tb} continue
                foreach y $rn { if {abs($y - $x) < $T/4} { lappend ov [expr {$x - $y}]; break } }
            }
        }
        dict set R overlap_vt [expr {[llength $ov] ? [tcl::mathfunc::max {*}$ov] : -1.0}]
        set tr {}; set tf {}
        foreach k {0 1 2 3} {
            lassign [slopes $t [dict get $cols lo$k] $vdd $ta $tb] a b
            lappend tr $a; lappend tf $b
        }
        dict set R trise [tcl::mathfunc::max {*}$tr]
        dict set R tfall [tcl::mathfunc::max {*}$tf]
        set dmin 1.0; set dmax 0.0
        foreach k {0 1 2 3} { set x [dict get $R duty$k]; set dmin [expr {min($dmin,$x)}]; set dmax [expr {max($dmax,$x)}] }
        dict set R duty_min $dmin; dict set R duty_max $dmax
        # the handover at the switches' conduction level (issue 35; the
        # benches pass the level, lo::level)
        if {$level ne ""} {
            set R [dict merge $R [hov_figures [handover $t $cols $level $ta $tb $T]]]
            dict set R hov_level $level
        }
        # average LO supply current over whole periods (trapezoid)
        set ii [dict get $cols idd]; set q 0.0; set t0 ""
        foreach x $t y $ii {
            if {$x > $tb} break
            if {$x < $ta} { set tp $x; set yp $y; continue }
            if {$t0 eq ""} { set t0 $x } else { set q [expr {$q + ($x - $tp) * ($y + $yp) / 2.0}] }
            set tp $x; set yp $y
        }
        dict set R idd [expr {$q / ($tp - $t0)}]
        # swing of each written node over the window (the C*V*f cross-check
        # of the supply current charges the node capacitance by it)
        foreach nm {lo0 lo1 lo2 lo3 i q ib qb} {
            set lo 1e9; set hi -1e9
            foreach x $t y [dict get $cols $nm] {
                if {$x < $ta} continue
                if {$x > $tb} break
                if {$y < $lo} { set lo $y }
                if {$y > $hi} { set hi $y }
            }
            dict set R vlo_$nm $lo
            dict set R vhi_$nm $hi
        }
        return $R
    }

    # the I-to-Q figures of one run from its mean phases in R (deg, lo0 = 0):
    # phi0..3 of the pulse centres, rphi0..3 of the rising edges. Adds err0..3
    # (spacing of adjacent pulse centres minus 90 deg), phase_err_se and
    # phase_err_rise (the worst adjacent spacing by magnitude, of the centres
    # and of the rises: single-ended, report only), phase_iq_signed (I to Q,
    # lo::iq_error) and phase_err, its magnitude: the spec figure quad_phase
    # of the run (checks/gate_lo.tcl feeds it phases one just past 1 deg)
    proc iq_figures {R} {
        set worst 0.0; set rworst 0.0
        foreach k {0 1 2 3} {
            set n [expr {($k+1) % 4}]
            set e [expr {[dict get $R phi$n] + ($n == 0 ? 360.0 : 0.0) - [dict get $R phi$k] - 90.0}]
            set re [expr {[dict get $R rphi$n] + ($n == 0 ? 360.0 : 0.0) - [dict get $R rphi$k] - 90.0}]
            dict set R err$k $e
            if {abs($e) > abs($worst)} { set worst $e }
            if {abs($re) > abs($rworst)} { set rworst $re }
        }
        dict set R phase_err_se [expr {abs($worst)}]
        dict set R phase_err_rise [expr {abs($rworst)}]
        # I to Q: phase of the differential Q drive (lo1, lo3) minus that of
        # the differential I drive (lo0, lo2), minus 90 degrees
        set e [iq_error [dict get $R phi0] [dict get $R phi1] [dict get $R phi2] [dict get $R phi3]]
        dict set R phase_iq_signed $e
        dict set R phase_err [expr {abs($e)}]
        return $R
    }

    # I-to-Q error (deg, signed) from the pulse-centre phases of lo0..lo3 (deg,
    # lo0 = 0): the phase of the differential Q drive (lo1, lo3, at 90 and 270)
    # minus that of the differential I drive (lo0, lo2, at 0 and 180), minus 90
    proc iq_error {phi0 phi1 phi2 phi3} {
        set pi [expr {($phi0 + $phi2 - 180.0) / 2.0}]
        set pq [expr {($phi1 - 90.0 + $phi3 - 270.0) / 2.0}]
        return [expr {$pq - $pi}]
    }

    # angle in (-180, 180]
    proc wrap {x} {
        set x [expr {fmod($x, 360.0)}]
        if {$x > 180.0} { set x [expr {$x - 360.0}] } elseif {$x <= -180.0} { set x [expr {$x + 360.0}] }
        return $x
    }

    # the fundamentals of the differential drives I = lo0 - lo2, Q = lo1 - lo3
    # on [ta, tb]: least squares of c + a cos(wt) + b sin(wt), every simulated
    # point weighted by its share of the time (trapezoid), 3x3 normal
    # equations solved exactly (the window need not hold whole periods of the
    # time points). x = A cos(w (t - d)): the phase w*d = atan2(b, a) is the
    # delay, in degrees. Returns fit_i fit_q (delays, deg), fit_amp_i fit_amp_q
    # and phase_fit_signed = wrap(fit_q - fit_i - 90).
    proc fit_iq {cols flo ta tb} {
        set w [expr {2.0 * acos(-1.0) * $flo}]
        foreach k {s0 sc ss scc scs sss i0 ic is q0 qc qs} { set S($k) 0.0 }
        set first 1
        foreach x [dict get $cols t] a [dict get $cols lo0] b [dict get $cols lo1] c [dict get $cols lo2] d [dict get $cols lo3] {
            if {$x < $ta || $x > $tb} continue
            set yi [expr {$a - $c}]; set yq [expr {$b - $d}]
            set co [expr {cos($w * $x)}]; set si [expr {sin($w * $x)}]
            if {!$first} {
                # trapezoid: half of each interval to either end
                set h [expr {($x - $xp) / 2.0}]
                foreach {co1 si1 yi1 yq1} [list $cop $sip $yip $yqp $co $si $yi $yq] {
                    set S(s0) [expr {$S(s0) + $h}]
                    set S(sc) [expr {$S(sc) + $h*$co1}]; set S(ss) [expr {$S(ss) + $h*$si1}]
                    set S(scc) [expr {$S(scc) + $h*$co1*$co1}]; set S(scs) [expr {$S(scs) + $h*$co1*$si1}]; set S(sss) [expr {$S(sss) + $h*$si1*$si1}]
                    set S(i0) [expr {$S(i0) + $h*$yi1}]; set S(ic) [expr {$S(ic) + $h*$yi1*$co1}]; set S(is) [expr {$S(is) + $h*$yi1*$si1}]
                    set S(q0) [expr {$S(q0) + $h*$yq1}]; set S(qc) [expr {$S(qc) + $h*$yq1*$co1}]; set S(qs) [expr {$S(qs) + $h*$yq1*$si1}]
                }
            }
            set first 0
            set xp $x; set cop $co; set sip $si; set yip $yi; set yqp $yq
        }
        if {$S(s0) <= 0} { error "LO fit: no time points in the window" }
        set M [list [list $S(s0) $S(sc) $S(ss)] [list $S(sc) $S(scc) $S(scs)] [list $S(ss) $S(scs) $S(sss)]]
        set R [dict create]
        foreach nm {i q} {
            lassign [solve3 $M [list $S(${nm}0) $S(${nm}c) $S(${nm}s)]] c0 ca cb
            dict set R fit_$nm [expr {atan2($cb, $ca) * 180.0 / acos(-1.0)}]
            dict set R fit_amp_$nm [expr {hypot($ca, $cb)}]
        }
        dict set R phase_fit_signed [wrap [expr {[dict get $R fit_q] - [dict get $R fit_i] - 90.0}]]
        return $R
    }

    proc det3 {M} {
        lassign $M r0 r1 r2; lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h i
        expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}
    }
    # Cramer's rule (the normal matrix is well conditioned over a window of
    # one or more LO periods)
    proc solve3 {M y} {
        set D [det3 $M]
        if {$D == 0} { error "LO fit: singular normal matrix" }
        set out {}
        foreach j {0 1 2} {
            set Mj {}
            foreach r $M v $y { lappend Mj [lreplace $r $j $j $v] }
            lappend out [expr {[det3 $Mj] / $D}]
        }
        return $out
    }

    # ------------------------------------------------------------ settledness
    # (issue 24's gate, applied to the LO path: header of this file)
    # Tolerances, |change| between consecutive parts (measured, sch, the CI
    # corners' make lo-test runs: header).
    # The phase: 0.05 deg, 2.7 times the largest step measured (0.0185 deg,
    # ss 85C 1.71 V at LO 0.4 GHz, -10 dBm: the slow edge; the runs at LO 0.9
    # GHz, whose figures are recorded, and every Monte Carlo sample step by
    # 0.0015 deg or less, LO 0.4-0.65 GHz at 0 dBm by 0.0052 deg or less).
    # The slow edge is the one run that still trends: followed for 16
    # more periods (lo_bench.tcl one ... NMEAS=16) its steps go 0.374, 0.028
    # (settling), 0.0185, 0.0103 (the window), then 0.006, 0.005, 0.004 and a
    # floor of +-0.003 deg, ending 0.018 deg, 1.8 times the window's last
    # step, from the window's last part. A last step at the tolerance that
    # decays no faster (ratio 0.75 a period: 3 times the step still to come)
    # leaves 0.15 deg: a third of the smallest margin of quad_phase (the Monte
    # Carlo worst, 0.543 deg at ss 85C 1.71 V, against the 1 deg limit).
    # The current: 1%, 30 times the largest step measured (0.032%, the same
    # run; 0.017% or less in the others). 3 times 1% of the largest current
    # (3.51 mA, ff -40C 1.89 V) is 0.11 mA: under a quarter of i_lo_ctrl's
    # margin to the 4 mA limit, and far inside its C*V*f cross-check (15%).
    variable settle_tol_phase 0.05
    variable settle_tol_idd   0.01

    # how the window of nmeas LO periods is cut: {nparts periods_per_part};
    # one period per part up to 4 periods (short: sweep 3, Monte Carlo 2), 4
    # parts of nmeas/4 periods beyond (long: 8 -> 4 x 2) when that divides
    proc nparts {nmeas} {
        if {$nmeas < 2} { error "settledness: a window of $nmeas LO period(s) cannot be cut into 2 parts of whole periods" }
        if {$nmeas > 4 && $nmeas % 4 == 0} { return [list 4 [expr {$nmeas / 4}]] }
        return [list $nmeas 1]
    }

    # the figures of each part of the window [ta, ta + nparts*m*T]:
    # list of dicts {p t0 t1 phase idd}; phase: the signed I-to-Q error (deg)
    # by the reported figure's route (pulse centres of lo0..lo3 from their 50%
    # crossings, lo::iq_error) from the pulses that end in the part (each
    # centre from its own rise and fall: the widths still creep by ~0.1 ps a
    # period while the centres hold, so a rise and a fall of different pulses
    # would mix the width's creep into the phase); idd: the supply current
    # averaged over the part (A, trapezoid, the boundaries interpolated, so
    # the parts add up to the window). A pulse ending in the first part may
    # rise up to a pulse width before the window opens (the table holds the
    # settling periods too).
    proc parts {cols vdd flo ta nmeas} {
        set t [dict get $cols t]
        set T [expr {1.0 / $flo}]
        lassign [nparts $nmeas] np m
        set L [expr {$m * $T}]
        foreach k {0 1 2 3} {
            set rl($k) [crossings $t [dict get $cols lo$k] [expr {$vdd/2}] rise]
            set fl($k) [crossings $t [dict get $cols lo$k] [expr {$vdd/2}] fall]
        }
        set out {}
        for {set p 0} {$p < $np} {incr p} {
            set pa [expr {$ta + $p * $L}]; set pb [expr {$pa + $L}]
            foreach k {0 1 2 3} {
                # centre phases (deg of the LO, window start = 0) of the pulses ending in the part
                set ph {}; set fp -1.0
                foreach f $fl($k) {
                    if {$f >= $pa && $f < $pb} {
                        set r ""
                        foreach x $rl($k) { if {$x < $f && $x > $fp} { set r $x } }
                        if {$r eq ""} {
                            error "no rising edge of lo$k before its fall at [format %.3f [expr {1e9*$f}]] ns (part [expr {$p+1}])"
                        }
                        set v [expr {fmod(360.0 * (($r + $f) / 2.0 - $ta) / $T + 720.0, 360.0)}]
                        if {[llength $ph]} { set v [expr {[lindex $ph 0] + [wrap [expr {$v - [lindex $ph 0]}]]}] }
                        lappend ph $v
                    }
                    set fp $f
                }
                if {![llength $ph]} {
                    error "no pulse of lo$k ends in part [expr {$p+1}] ([format %.2f [expr {1e9*$pa}]]-[format %.2f [expr {1e9*$pb}]] ns)"
                }
                set c($k) [mean $ph]
            }
            set phi {}
            foreach k {0 1 2 3} { lappend phi [expr {90.0 * $k + [wrap [expr {$c($k) - $c(0) - 90.0 * $k}]]}] }
            lappend out [dict create p [expr {$p + 1}] t0 $pa t1 $pb phase [iq_error {*}$phi] idd [tavg $t [dict get $cols idd] $pa $pb]]
        }
        return $out
    }

    # mean of y(t) over [a, b] (trapezoid; linear interpolation at a and b)
    proc tavg {t y a b} {
        set q 0.0; set tp ""; set yp ""
        foreach x $t v $y {
            # (a repeated time point adds nothing)
            if {$tp ne "" && $x > $tp && $x > $a && $tp < $b} {
                set x0 [expr {max($tp, $a)}]; set x1 [expr {min($x, $b)}]
                set s [expr {($v - $yp) / ($x - $tp)}]
                set y0 [expr {$yp + $s * ($x0 - $tp)}]; set y1 [expr {$yp + $s * ($x1 - $tp)}]
                set q [expr {$q + ($x1 - $x0) * ($y0 + $y1) / 2.0}]
            }
            if {$x >= $b} break
            set tp $x; set yp $v
        }
        if {$tp eq "" || [lindex $t 0] > $a || $x < $b - 1e-6 * ($b - $a)} { error "settledness: the table does not cover [format %.4g $a]..[format %.4g $b] s" }
        return [expr {$q / ($b - $a)}]
    }

    # the largest change between consecutive parts: {dphase_deg parts dI_fraction parts}
    # (signed, the one of largest magnitude; parts as "i-j")
    proc drifts {pl} {
        set dp 0.0; set dpw ""; set di 0.0; set diw ""
        for {set i 1} {$i < [llength $pl]} {incr i} {
            set a [lindex $pl [expr {$i-1}]]; set b [lindex $pl $i]
            set x [expr {[dict get $b phase] - [dict get $a phase]}]
            if {$dpw eq "" || abs($x) > abs($dp)} { set dp $x; set dpw "$i-[expr {$i+1}]" }
            set ia [dict get $a idd]
            set x [expr {$ia != 0 ? ([dict get $b idd] - $ia) / abs($ia) : 0.0}]
            if {$diw eq "" || abs($x) > abs($di)} { set di $x; set diw "$i-[expr {$i+1}]" }
        }
        return [list $dp $dpw $di $diw]
    }

    # the gate: "" if every pair of consecutive parts agrees within the
    # tolerances, else why not (naming the run, the quantity, the parts, the drift)
    proc settle_check {name pl {tolp ""} {toli ""}} {
        variable settle_tol_phase; variable settle_tol_idd
        if {$tolp eq ""} { set tolp $settle_tol_phase }
        if {$toli eq ""} { set toli $settle_tol_idd }
        set bad {}
        for {set i 1} {$i < [llength $pl]} {incr i} {
            set a [lindex $pl [expr {$i-1}]]; set b [lindex $pl $i]
            set ia [dict get $a idd]; set ib [dict get $b idd]
            foreach v [list [dict get $a phase] [dict get $b phase] $ia $ib] {
                if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
                    lappend bad "a part figure is not finite in parts $i-[expr {$i+1}] ($v)"
                }
            }
            if {[llength $bad]} break
            set dp [expr {[dict get $b phase] - [dict get $a phase]}]
            if {abs($dp) > $tolp} {
                lappend bad [format "I-to-Q error moves %+.3f deg from part %d (%s) to part %d (%s): %+.3f -> %+.3f deg (limit %.3f deg)" \
                    $dp $i [pspan $a] [expr {$i+1}] [pspan $b] [dict get $a phase] [dict get $b phase] $tolp]
            }
            if {$ia <= 0 || $ib <= 0} {
                lappend bad [format "supply current not positive in parts %d-%d (%.4f, %.4f mA)" $i [expr {$i+1}] [expr {1e3*$ia}] [expr {1e3*$ib}]]
            } elseif {abs($ib - $ia) > $toli * $ia} {
                lappend bad [format "supply current moves %+.2f%% from part %d (%s) to part %d (%s): %.4f -> %.4f mA (limit %.1f%%)" \
                    [expr {100.0 * ($ib - $ia) / $ia}] $i [pspan $a] [expr {$i+1}] [pspan $b] [expr {1e3*$ia}] [expr {1e3*$ib}] [expr {100.0*$toli}]]
            }
        }
        if {![llength $bad]} { return "" }
        return "run $name not settled: [join $bad {; }]"
    }

    proc pspan {a} { format "%.2f-%.2f ns" [expr {1e9*[dict get $a t0]}] [expr {1e9*[dict get $a t1]}] }

    # one short text of the part values: "I/Q +0.003 +0.004 +0.003 deg, I 3.290 3.290 3.290 mA"
    proc settle_text {pl} {
        set ph {}; set ii {}
        foreach a $pl { lappend ph [format %+.4f [dict get $a phase]]; lappend ii [format %.4f [expr {1e3*[dict get $a idd]}]] }
        lassign [drifts $pl] dp dpw di diw
        format "parts I/Q %s deg, I(vddlo) %s mA; largest step %+.4f deg (parts %s), %+.3f%% (parts %s)" \
            [join $ph " "] [join $ii " "] $dp $dpw [expr {100.0*$di}] $diw
    }
}
