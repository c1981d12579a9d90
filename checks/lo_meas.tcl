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
# Two routes to the I-to-Q phase error of one run, the same window:
#   phase_err (the reported figure, quad_phase): from the 50% crossing times,
#     pulse centres of lo0..lo3 (lo::iq_error)
#   phase_fit_signed (the cross-check, checks/lo_bench.tcl xcheck): phase of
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
            if {$g0 > 1.02 * $T || $g1 > 1.02 * $T} {
                error "no valid LO on $name: no $what edge in the [expr {$g0 > 1.02*$T ? "first" : "last"}] [format %.0f [expr {1e12*max($g0,$g1)}]] ps of the window (one per [format %.1f [expr {$T*1e12}]] ps period expected: not dividing from the start of the window, start-up too slow)"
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
    proc analyse {file flo vdd nmeas} {
        set names {t lo0 lo1 lo2 lo3 i q ib qb idd}
        set cols [columns [bench::table $file] $names]
        set t [dict get $cols t]
        set T [expr {1.0 / $flo}]
        set tb [lindex $t end]
        set ta [expr {$tb - $nmeas * $T}]
        if {$ta <= 0} { error "LO run too short: [format %.3g $tb] s for $nmeas periods" }
        # the 50% phases first: a divider that does not divide stops here
        foreach s {i q ib qb} { edges $s $t [dict get $cols $s] $vdd $ta $tb $T }
        set R [dict create]
        foreach k {0 1 2 3} {
            lassign [edges lo$k $t [dict get $cols lo$k] $vdd $ta $tb $T] r($k) f($k)
        }
        # pair each rise of lo0 with the pulses of lo1..lo3 that follow it
        set ph {0 {} 1 {} 2 {} 3 {}}
        set rph {0 {} 1 {} 2 {} 3 {}}
        set duty {0 {} 1 {} 2 {} 3 {}}
        set ovl {}
        foreach r0 [lrange $r(0) 0 end-1] {
            set rise() {}
            foreach k {0 1 2 3} {
                # first rise of lo_k at or after r0, and the fall after it
                set rk ""; foreach x $r($k) { if {$x >= $r0 - 0.05*$T} { set rk $x; break } }
                if {$rk eq ""} { set rk -1 }
                set fk ""; foreach x $f($k) { if {$x > $rk} { set fk $x; break } }
                if {$rk < 0 || $fk eq ""} break
                set off [expr {($rk - $r0) / $T}]
                # lo_k must rise about k quarter periods after lo0
                if {abs($off - 0.25*$k) > 0.125} {
                    error "LO phases out of order: lo$k rises [format %.3f $off] periods after lo0, [expr {0.25*$k}] expected"
                }
                set ck [expr {($rk + $fk) / 2.0}]
                if {$k == 0} { set c0 $ck }
                dict lappend ph $k [expr {($ck - $c0) / $T * 360.0}]
                dict lappend rph $k [expr {($rk - $r0) / $T * 360.0}]
                dict lappend duty $k [expr {($fk - $rk) / $T}]
                set rise($k) $rk; set fall($k) $fk
            }
            if {[array size rise] < 5} continue
            # overlap of lo_k with lo_k+1 at mid-swing (positive: both above vdd/2)
            foreach k {0 1 2} { lappend ovl [expr {$fall($k) - $rise([expr {$k+1}])}] }
            # lo3 with the next lo0
            foreach x $r(0) { if {$x > $rise(3)} { lappend ovl [expr {$fall(3) - $x}]; break } }
            array unset rise; array unset fall
        }
        if {![llength [dict get $ph 3]]} { error "LO phases: no complete cycle of four pulses in the window" }
        foreach k {0 1 2 3} {
            dict set R phi$k [mean [dict get $ph $k]]
            dict set R rphi$k [mean [dict get $rph $k]]
            dict set R duty$k [mean [dict get $duty $k]]
        }
        # quadrature error: spacing of adjacent pulse centres minus 90 degrees
        set worst 0.0; set rworst 0.0
        foreach k {0 1 2 3} {
            set n [expr {($k+1) % 4}]
            set e [expr {[dict get $R phi$n] + ($n == 0 ? 360.0 : 0.0) - [dict get $R phi$k] - 90.0}]
            set re [expr {[dict get $R rphi$n] + ($n == 0 ? 360.0 : 0.0) - [dict get $R rphi$k] - 90.0}]
            dict set R err$k $e
            if {abs($e) > abs($worst)} { set worst $e }
            if {abs($re) > abs($rworst)} { set rworst $re }
        }
        # single-ended: worst spacing of adjacent pulses (report only)
        dict set R phase_err_se [expr {abs($worst)}]
        dict set R phase_err_rise [expr {abs($rworst)}]
        # I to Q (the spec figure): phase of the differential Q drive (lo1, lo3)
        # minus that of the differential I drive (lo0, lo2), minus 90 degrees
        set e [iq_error [dict get $R phi0] [dict get $R phi1] [dict get $R phi2] [dict get $R phi3]]
        dict set R phase_iq_signed $e
        dict set R phase_err [expr {abs($e)}]
        # the same by the fitted fundamentals (the cross-check's route)
        set R [dict merge $R [fit_iq $cols $flo $ta $tb]]
        dict set R overlap [tcl::mathfunc::max {*}$ovl]
        # the same at vdd/4, about the threshold of the switches (report only)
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
        # average LO supply current over whole periods (trapezoid)
        set ii [dict get $cols idd]; set q 0.0; set t0 ""
        foreach x $t y $ii {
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
                if {$y < $lo} { set lo $y }
                if {$y > $hi} { set hi $y }
            }
            dict set R vlo_$nm $lo
            dict set R vhi_$nm $hi
        }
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
}
