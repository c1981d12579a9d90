#!/usr/bin/env tclsh
# gate_lo.tcl: the LO path's checks at their limits (tests/cases/gate/lo/cases.tcl),
# on the procs the benches use (checks/lo_meas.tcl lo::analyse, checks/lo_bench.tcl
# lob::overlap_check, lob::check_clock, lob::nset), with synthetic waveforms
# written to build/gate/lo/ (no ngspice):
#   overlap  +0.1 ps of overlap of adjacent 25% phases refused, -0.1 ps accepted
#   startup  a run valid only from the 4th LO period refused, from the 3rd accepted
#   clock    LO just outside 0.4-0.9 GHz (and a level just outside -10..0 dBm)
#            refused, the edges accepted
#   settle   the settledness gate (lo::parts, lo::settle_check: 0.05 deg, 1%
#            between consecutive parts of the window): one part's I-to-Q
#            error or supply current moved just past the tolerance refused,
#            just inside accepted, the other parts held
# Prints "GATE lo_<case>: ... PASS|FAIL" (PASS: the check did what the case
# wants); exit 1 if one fails. Under two seconds.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build gate lo]
file delete -force $work; file mkdir $work
set argv {}
source [file join $root checks lo_bench.tcl]
namespace eval lc [list source [file join $root tests cases gate lo cases.tcl]]

set nbad 0
proc gate {name ok detail} {
    if {!$ok} { incr ::nbad }
    puts "GATE lo_$name: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}

# a synthetic lo_bench table (time lo0 lo1 lo2 lo3 i q ib qb idd): LO flo,
# supply vdd, tstop; straight 20 ps edges centred on their vdd/2 crossing;
# i, q, ib, qb 50% at 0, 90, 180, 270 degrees; lo_k rises at k*T/4 and falls
# at (k+1)*T/4 + ov (ov > 0: overlaps lo_k+1); every signal low until tv,
# then start=cut: the periodic waveform from tv on (a signal high at tv
# rises there), start=whole: only the pulses that begin at or after tv (the
# waveform is periodic from the end of the last pulse it missed)
# returns the time from which the waveform is the periodic one (the mid-swing
# crossing ending the last pulse it dropped, or starting the ones it cut)
# qshift {t0 t1 dt}: the pulses of lo1 and lo3 (the Q drive) whose falling
# crossing lies in [t0, t1) moved by dt (the I-to-Q error of the pulses
# ending there moves by 360 dt/T deg); ishift {t0 t1 frac}: the supply
# current 3 mA, times 1 + frac in [t0, t1) (steps of 1 fs)
proc synth {file flo vdd tstop ov tv {start cut} {qshift {}} {ishift {}}} {
    set T [expr {1.0 / $flo}]; set tr 20e-12; set valid 0.0
    set pulses [dict create]
    set n [expr {int(ceil($tstop / $T)) + 1}]
    for {set k -1} {$k <= $n} {incr k} {
        set t0 [expr {$k * $T}]
        foreach {nm r f} [list i 0 0.5 q 0.25 0.75 ib 0.5 1.0 qb 0.75 1.25] {
            dict lappend pulses $nm [list [expr {$t0 + $r*$T}] [expr {$t0 + $f*$T}]]
        }
        foreach j {0 1 2 3} {
            dict lappend pulses lo$j [list [expr {$t0 + $j*$T/4.0}] [expr {$t0 + ($j+1)*$T/4.0 + $ov}]]
        }
    }
    if {[llength $qshift]} {
        lassign $qshift q0 q1 dq
        foreach nm {lo1 lo3} {
            set pl {}
            foreach p [dict get $pulses $nm] {
                lassign $p r f
                if {$f >= $q0 && $f < $q1} { set p [list [expr {$r + $dq}] [expr {$f + $dq}]] }
                lappend pl $p
            }
            dict set pulses $nm $pl
        }
    }
    # time points: a 5 ps grid and every corner of every edge
    set ts {}
    for {set x 0.0} {$x <= $tstop} {set x [expr {$x + 5e-12}]} { lappend ts $x }
    dict for {nm pl} $pulses {
        set keep {}
        foreach p $pl {
            lassign $p r f
            if {$start eq "whole"} {
                # whole pulses only: those that begin at or after tv
                if {$r - $tr/2.0 < $tv} {
                    if {$f + $tr/2.0 > $tv} { set valid [expr {max($valid, $f)}] }
                    continue
                }
            } else {
                # gone before tv; cut at tv (a phase high at tv rises there)
                if {$f + $tr/2.0 <= $tv} continue
                if {$r - $tr/2.0 < $tv} { set r [expr {$tv + $tr/2.0}]; set valid [expr {max($valid, $r)}] }
            }
            lappend keep [list $r $f]
            foreach x [list [expr {$r - $tr/2}] [expr {$r + $tr/2}] [expr {$f - $tr/2}] [expr {$f + $tr/2}]] {
                if {$x >= 0 && $x <= $tstop} { lappend ts $x }
            }
        }
        dict set pulses $nm $keep
    }
    if {[llength $ishift]} {
        lassign $ishift i0 i1 frac
        foreach x [list $i0 $i1] { lappend ts [expr {$x - 1e-15}] $x }
    }
    set ts [lsort -real -unique $ts]
    set fh [open $file w]
    puts $fh " time v(lo0) v(lo1) v(lo2) v(lo3) v(i) v(q) v(ib) v(qb) idd"
    foreach x $ts {
        set row [format %.15e $x]
        foreach nm {lo0 lo1 lo2 lo3 i q ib qb} {
            set v 0.0
            foreach p [dict get $pulses $nm] {
                lassign $p r f
                if {$x < $r - $tr || $x > $f + $tr} continue
                set up [expr {min(1.0, max(0.0, ($x - $r) / $tr + 0.5))}]
                set dn [expr {min(1.0, max(0.0, ($f - $x) / $tr + 0.5))}]
                set v [expr {max($v, min($up, $dn))}]
            }
            append row " " [format %.15e [expr {$v * $vdd}]]
        }
        set idd 3.0e-03
        if {[llength $ishift] && $x >= $i0 && $x < $i1} { set idd [expr {3.0e-03 * (1.0 + $frac)}] }
        append row " " [format %.15e $idd]
        puts $fh $row
    }
    close $fh
    return $valid
}

set flo 0.9e9; set vdd 1.8; set nmeas 3
set T [expr {1.0 / $flo}]
set tstop [expr {($lob::nset + $nmeas) * $T}]
foreach {name c} $lc::cases {
    set want [dict get $c want]
    switch [dict get $c check] {
        overlap {
            set ov [expr {[dict get $c ov_ps] * 1e-12}]
            set f [file join $work $name.tsv]
            synth $f $flo $vdd $tstop $ov -1.0
            if {[catch {lo::analyse $f $flo $vdd $nmeas} R]} {
                gate $name 0 "synthetic run not analysed ($R)"; continue
            }
            set m [lob::overlap_check $R]
            set got [expr {$m eq "" ? "accepted" : "refused"}]
            gate $name [expr {$got eq $want}] [format "overlap %+.2f ps (limit %.1f ps) %s, want %s%s" \
                [expr {1e12*[dict get $R overlap]}] [expr {1e12*$lob::ovl_limit}] $got $want [expr {$m eq "" ? "" : " ($m)"}]]
        }
        startup {
            # valid_from: stuck low, the periodic waveform from there on;
            # whole_from: stuck low, whole pulses only from there on
            if {[dict exists $c whole_from]} {
                set st whole; set tv [expr {[dict get $c whole_from] * $T}]
            } else {
                set st cut; set tv [expr {[dict get $c valid_from] * $T}]
            }
            set f [file join $work $name.tsv]
            set tvalid [synth $f $flo $vdd $tstop -30e-12 $tv $st]
            set rc [catch {lo::analyse $f $flo $vdd $nmeas} R]
            if {!$rc && [lob::overlap_check $R] ne ""} { set rc 1; set R [lob::overlap_check $R] }
            set got [expr {$rc ? "refused" : "accepted"}]
            gate $name [expr {$got eq $want}] [format "valid from %.2f LO periods (%s), window %d..%d periods: %s, want %s%s" \
                [expr {$tvalid/$T}] [expr {$st eq "whole" ? "stuck low, whole pulses from [format %.2f [expr {$tv/$T}]]" : "stuck low, periodic from there"}] $lob::nset [expr {$lob::nset + $nmeas}] $got $want [expr {$rc ? " ($R)" : ""}]]
        }
        clock {
            set rc [catch {lob::check_clock [dict create LO [dict get $c lo] CKDBM [dict get $c dbm]]} m]
            set got [expr {$rc ? "refused" : "accepted"}]
            gate $name [expr {$got eq $want}] [format "LO %s GHz, %s dBm per side: %s, want %s%s" \
                [dict get $c lo] [dict get $c dbm] $got $want [expr {$rc ? " ($m)" : ""}]]
        }
        settle {
            # a run of lob::nset settling plus nm measured periods, periodic
            # but for one part (lo::nparts cuts the window) whose Q pulses
            # or supply current moved; the parts' largest step must be the
            # planted one, and a refusal must be the settledness gate's
            set nm [expr {[dict exists $c nmeas] ? [dict get $c nmeas] : $nmeas}]
            set ts [expr {($lob::nset + $nm) * $T}]
            lassign [lo::nparts $nm] np pm
            set p [dict get $c part]
            set t0 [expr {$ts - ($np - $p + 1) * $pm * $T}]; set t1 [expr {$t0 + $pm * $T}]
            set qs {}; set is {}; set what ""
            if {[dict exists $c dphase]} {
                set qs [list $t0 $t1 [expr {[dict get $c dphase] / 360.0 * $T}]]
                set what [format "I-to-Q error of part %d of %d moved %+.4f deg (tolerance %.3f deg)" $p $np [dict get $c dphase] $lo::settle_tol_phase]
                set pat "*not settled*I-to-Q error moves*"
            } else {
                set is [list $t0 $t1 [dict get $c didd]]
                set what [format "supply current of part %d of %d moved %+.2f%% (tolerance %.1f%%)" $p $np [expr {100.0*[dict get $c didd]}] [expr {100.0*$lo::settle_tol_idd}]]
                set pat "*not settled*supply current moves*"
            }
            set f [file join $work $name.tsv]
            synth $f $flo $vdd $ts -30e-12 -1.0 cut $qs $is
            set rc [catch {lo::analyse $f $flo $vdd $nm} R]
            set got [expr {$rc ? ([string match $pat $R] ? "refused" : "refused for another reason") : "accepted"}]
            if {!$rc} { append what ", parts: [lo::settle_text [dict get $R settle]]" }
            gate $name [expr {$got eq $want}] [format "window %d periods in %d parts, %s: %s, want %s%s" \
                $nm $np $what $got $want [expr {$rc ? " ($R)" : ""}]]
        }
        default { gate $name 0 "unknown check '[dict get $c check]'" }
    }
}
puts "gate_lo: [expr {[llength $lc::cases]/2 - $nbad}] of [expr {[llength $lc::cases]/2}] cases as wanted"
exit [expr {$nbad > 0}]
