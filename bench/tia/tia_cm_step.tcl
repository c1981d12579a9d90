#!/usr/bin/env tclsh
# tia_cm_step.tcl: the step response of the TIA's input common-mode loop
# (issue 31; make tia-cm-step), bench/tia/tb_tia_cm.spice at each corner and load.
#
# usage: tclsh bench/tia/tia_cm_step.tcl [PVTS="tt.27 ss.85 ..."] [LOADS="-300e-6 0 300e-6 500e-6"] [STEP=50e-6]
#   For each corner (at its supply, spec/conventions.tcl) and each DC load per
#   input: the input common mode before the step (its distance from vref =
#   vdda/2 says whether the loop holds the load: the range), the peak
#   deviation after a STEP of common-mode current, and the settling time: the
#   last time after the step at which the input common mode is further than
#   1 % of that peak deviation from its final value (the average over the last
#   0.2 us); the same for the output common mode (the output CMFB, on the far
#   side of Cf). One TIACM line per point; build/tia/cm_step.txt. Analysis, not a
#   specification row (the TIA's own rows are issue 33's).
set ::ROOT [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::ROOT bench bench.tcl]
# SELFTEST: the settling measure on synthetic traces (make tia-cm-selftest):
# the peak is the largest deviation whichever side and whenever it comes, and
# the settling time is the last sample past 1 % of it (10 ns grid here), not
# the first
# the settling of one run's table {t vcm ocm vsink}: returns a dict
proc settle {rows t0 tend} {
    set n0 0; set s0 0.0; set n1 0; set s1 0.0
    foreach r $rows {
        lassign $r t v
        if {$t >= $t0 - 0.2e-6 && $t < $t0} { incr n0; set s0 [expr {$s0 + $v}] }
        if {$t >= $tend - 0.2e-6} { incr n1; set s1 [expr {$s1 + $v}] }
    }
    if {!$n0 || !$n1} { error "tia_cm_step: the table does not cover the step (t0 $t0, end $tend)" }
    set v0 [expr {$s0 / $n0}]; set v1 [expr {$s1 / $n1}]
    set pk 0.0
    foreach r $rows { lassign $r t v; if {$t >= $t0} { set pk [expr {max($pk, abs($v - $v0))}] } }
    set ts $t0
    foreach r $rows { lassign $r t v; if {$t >= $t0 && abs($v - $v1) > 0.01 * $pk} { set ts $t } }
    return [dict create v0 $v0 v1 $v1 peak $pk ts [expr {$ts - $t0}]]
}

# the rest runs when this file is the script (tia_bench.tcl sources it for
# settle alone)
if {[info script] ne $::argv0} return
set pvts {tt.-40 tt.27 tt.85 ss.-40 ss.27 ss.85 ff.-40 ff.27 ff.85 sf.-40 sf.27 sf.85 fs.-40 fs.27 fs.85}
set loads {-300e-6 0 300e-6 500e-6}
set step 50e-6
foreach w [expr {$argv eq "SELFTEST" ? {} : $argv}] {
    if {![regexp {^(PVTS|LOADS|STEP)=(.*)$} $w -> k v]} { error "tia_cm_step: bad setting '$w' (PVTS= LOADS= STEP=)" }
    switch $k { PVTS { set pvts $v } LOADS { set loads $v } STEP { set step $v } }
}
conv::check_number STEP $step
foreach l $loads { conv::check_number LOAD $l }

if {$argv eq "SELFTEST"} {
    # final value 0.9 V; a step at 1.5 us; deviations given at listed times
    proc trace {pts} {
        set rows {}
        for {set i 0} {$i <= 350} {incr i} {
            set t [expr {$i * 1e-8}]
            set v 0.9
            foreach {t0 t1 dv} $pts { if {$t >= $t0 && $t < $t1} { set v [expr {0.9 + $dv}] } }
            lappend rows [list $t $v]
        }
        return $rows
    }
    set bad 0
    # name  pts  want_peak(mV)  want_ts(ns)
    foreach {name pts wpk wts} {
        late_past   {1.5e-6 1.6e-6 0.040  2.0e-6 2.01e-6 0.000401} 40 500
        late_inside {1.5e-6 1.6e-6 0.040  2.0e-6 2.01e-6 0.000399} 40 90
        neg_first   {1.5e-6 1.6e-6 -0.040 1.6e-6 1.7e-6 0.020} 40 190
        neg_second  {1.5e-6 1.6e-6 0.020  1.6e-6 1.7e-6 -0.040} 40 190
    } {
        set s [settle [trace $pts] 1.5e-6 3.5e-6]
        set pk [expr {1e3 * [dict get $s peak]}]; set ts [expr {1e9 * [dict get $s ts]}]
        set ok [expr {abs($pk - $wpk) < 0.01 && abs($ts - $wts) < 1.0}]
        if {!$ok} { incr bad }
        puts [format "GATE tia_cm_settle_%s: peak %.3f mV (want %s), settle %.0f ns (want %s) %s" $name $pk $wpk $ts $wts [expr {$ok ? "PASS" : "FAIL"}]]
    }
    exit [expr {$bad ? 1 : 0}]
}
file mkdir [file join $::ROOT build tia]
set out [open [file join $::ROOT build tia cm_step.txt] w]
foreach p $pvts {
    if {![regexp {^([a-z]+)\.(-?\d+)$} $p -> c t]} { error "tia_cm_step: bad corner '$p' (want <corner>.<temp>)" }
    foreach l $loads {
        set d [bench::settings [list CORNER=$c TEMP=$t LOAD=$l STEP=$step]]
        set tag tiacm_${c}_${t}_[string map {- m e- em} $l]
        set dir [bench::run tb_tia_cm $d $tag]
        set rows [bench::table [file join $dir cm.tsv]]
        set s [settle [lmap r $rows {list [lindex $r 0] [lindex $r 1]}] 1.5e-6 3.5e-6]
        # the output common mode (the output CMFB's side of Cf), the same way
        set so [settle [lmap r $rows {list [lindex $r 0] [lindex $r 3]}] 1.5e-6 3.5e-6]
        set vref [expr {[dict get $d VDD] / 2.0}]
        set line [format "TIACM %s %s vdd=%.2f load=%+.0fuA vcm=%.4f (vref%+.1f mV) step=%.0fuA peak=%.1fmV settle_1pct=%.0fns out_cm=%.4f out_peak=%.1fmV out_settle_1pct=%.0fns" \
            $c $t [dict get $d VDD] [expr {$l * 1e6}] [dict get $s v0] [expr {1e3 * ([dict get $s v0] - $vref)}] \
            [expr {$step * 1e6}] [expr {1e3 * [dict get $s peak]}] [expr {1e9 * [dict get $s ts]}] \
            [dict get $so v0] [expr {1e3 * [dict get $so peak]}] [expr {1e9 * [dict get $so ts]}]]
        puts $line; puts $out $line; flush stdout
    }
}
close $out
