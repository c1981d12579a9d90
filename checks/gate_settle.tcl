#!/usr/bin/env tclsh
# gate_settle.tcl: the settledness gate of the receiver's transients
# (bench/rx/rx_settle.tcl) on synthetic SIR sets just inside and just past its
# limits (tests/cases/gate/settle/cases.tcl): one run of three with one tone
# stepping between parts of the fit window while the others hold, for the
# wanted and the blocker, linear and nonlinear mode, rising and falling.
# The runs are judged by the procs the bench uses (settle::parts,
# settle::verdict) and the set by rx::settled, which the sir and gain verbs
# call on every run they read. Prints "GATE settle_<case>: ... PASS|FAIL" (PASS:
# the gate did what the case wants); exit 1 if one does not. No ngspice.
set root [file normalize [file join [file dirname [info script]] ..]]
set argv0_save $::argv0
source [file join $root bench rx rx_bench.tcl]
namespace eval sc [list source [file join $root tests cases gate settle cases.tcl]]

# the short form's window and tones at LO 0.8 GHz: wanted IF 0.7 MHz, blocker
# IF 10 MHz; samples every 1.25 ns (the fit needs no finer grid for tones up
# to 31 MHz, and the gate then runs in seconds)
set fw 0.7e6; set fb 10e6
# the cases in 2 parts take the short form's window, those in 4 the long
# form's (the gate over more parts than the benches use)
foreach len {short long} n {2 4} {
    set dl [rx::settings [list LEN=$len]]
    set win($n) [list [dict get $dl TSET] [dict get $dl TWIN]]
}
set dt 1.25e-9
set pi2 [expr {2.0 * acos(-1.0)}]

# one run's I output: DC, wanted, blocker, its 3rd harmonic (-25 dB) and the
# products fb +- fw (50 dB under the wanted; measured 36-38 dB under it at tt
# 27, where in the short form's parts they err the blocker's fit by under 0.03
# dB: smaller here, so that the cases' 0.01 dB margins stand clear of it); tone `drift' stepped by ddb from
# the first sample of part `part' of nparts on (the gate's own cut: n / nparts)
proc synth {wdb bdb drift ddb nparts part} {
    global fw fb win dt pi2
    lassign $win($nparts) tset twin
    set n [expr {int(round($twin / $dt))}]
    set per [expr {$n / $nparts}]
    set aw [expr {pow(10, $wdb / 20.0)}]
    set ab [expr {$bdb eq "-" ? 0.0 : pow(10, $bdb / 20.0)}]
    set rows {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$tset + $k * $dt}]
        set g [expr {$k >= ($part - 1) * $per ? pow(10, $ddb / 20.0) : 1.0}]
        set w [expr {$aw * ($drift eq "wanted" ? $g : 1.0)}]
        set b [expr {$ab * ($drift eq "blocker" ? $g : 1.0)}]
        set x [expr {0.012 + $w * cos($pi2 * $fw * $t + 0.3) + $b * sin($pi2 * $fb * $t + 1.1) \
            + 0.056 * $b * cos($pi2 * 3 * $fb * $t) + ($ab > 0 ? 0.003 : 0.0) * $aw * (cos($pi2 * ($fb - $fw) * $t) + sin($pi2 * ($fb + $fw) * $t))}]
        lappend rows [list $t $x]
    }
    return $rows
}

set nbad 0
# a case drifts one run of its set: the SIR set, or the gain set (the gain
# verb's runs at two LOs, linear, no blocker: each judged on its wanted)
set ncase 0
foreach {name expect run tone ddb nparts part} $sc::cases {
    incr ncase
    set runs [expr {[string match g* $run] ? {g400 g900} : {lin0 lin_0 nl_0}}]
    set res {}
    foreach r $runs {
        lassign [dict get $sc::levels $r] wdb bdb
        if {$r eq $run} { set dr $tone; set dd $ddb } else { set dr none; set dd 0 }
        set rows [synth $wdb $bdb $dr $dd $nparts $part]
        set pl [settle::parts $rows $fw $fb [expr {$bdb ne "-"}] $nparts]
        set mode [expr {[string match nl* $r] ? "nl" : "lin"}]
        lassign [settle::verdict $r $pl {} {} [settle::judged $mode [expr {$bdb ne "-"}] [expr {[lindex $win($nparts) 1] / $nparts}] $fw]] ok sw sb msg
        lappend res $r [dict create settle [dict create parts $pl ok $ok drift_w $sw drift_b $sb msg $msg]]
    }
    set got PASS; set why "every run settled"
    if {[catch {foreach {r d} $res { rx::settled $d $r }} msg]} { set got FAIL; set why $msg }
    set ok [expr {$got eq $expect}]
    if {!$ok} { incr nbad }
    puts [format "GATE settle_%s: %s %s %+.2f dB (part %d of %d): gate says %s, wants %s (%s) %s" \
        $name $run $tone $ddb $part $nparts $got $expect $why [expr {$ok ? "PASS" : "FAIL"}]]
}
puts "gate_settle: $ncase cases, $nbad wrong"
exit [expr {$nbad > 0}]
