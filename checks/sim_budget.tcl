#!/usr/bin/env tclsh
# sim_budget.tcl: the CI gate's simulation budget, in counts (issue 13).
#
# usage: tclsh checks/sim_budget.tcl LEDGER ?BUDGET?
#   LEDGER  build/log/sim_counts.log: one line per ngspice run (bench/bench.tcl
#           bench::ledger): <target> <tag> <bench> points= iters= traniters= sec=
#   BUDGET  spec/budget.tcl (default): per-stage limits on Newton iterations
#           and transient time points, set from a measured run
# Prints per stage "SIMBUDGET <stage> runs= points= iters= sec= ms/iter= limit=
# PASS|FAIL" (stages as mk/stages.tcl), the total, and the wall time the
# counts predict on 2 cores at the reference run's seconds per iteration.
# Exit 1 if a stage or the total is past its limit, 2 on bad input. Counts,
# not seconds, are the gate: the same decks give the same counts on any
# machine, however loaded; the seconds are printed beside them.
set here [file dirname [info script]]
source [file join $here .. mk stages.tcl]
lassign $argv ledger bfile
if {$ledger eq ""} { puts stderr "usage: sim_budget.tcl LEDGER ?BUDGET?"; exit 2 }
if {$bfile eq ""} { set bfile [file join $here .. spec budget.tcl] }
if {![file exists $ledger]} { puts stderr "sim_budget: no ledger $ledger (no ngspice run was recorded)"; exit 2 }
if {![file exists $bfile]} { puts stderr "sim_budget: budget $bfile missing"; exit 2 }
namespace eval budget {}
if {[catch {namespace eval budget [list source $bfile]} m]} { puts stderr "sim_budget: $bfile: $m"; exit 2 }
foreach v {limits ref_s_per_iter ref_note total_limit} {
    if {![info exists budget::$v]} { puts stderr "sim_budget: $bfile does not set '$v'"; exit 2 }
}
set f [open $ledger]
set n 0
set S [dict create]
foreach l [split [read $f] \n] {
    if {[string trim $l] eq ""} continue
    set kv [dict create]
    foreach w [lrange $l 3 end] { if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set kv $k $v } }
    foreach k {points iters sec} {
        if {![dict exists $kv $k] || ![string is double -strict [dict get $kv $k]]} {
            puts stderr "sim_budget: malformed ledger line (no $k): $l"; exit 2
        }
        set x [dict get $kv $k]
        if {$x != $x || $x < 0 || $x > 1e300} {
            puts stderr "sim_budget: $ledger: $k=$x is not a finite count >= 0: $l"; exit 2
        }
    }
    set st [stage [lindex $l 0]]
    foreach k {runs points iters sec} {
        if {![dict exists $S $st $k]} { dict set S $st $k 0 }
    }
    dict set S $st runs [expr {[dict get $S $st runs] + 1}]
    foreach k {points iters sec} { dict set S $st $k [expr {[dict get $S $st $k] + [dict get $kv $k]}] }
    incr n
}
close $f
if {!$n} { puts stderr "sim_budget: the ledger $ledger holds no run"; exit 2 }
set bad 0
set tot [dict create runs 0 points 0 iters 0 sec 0]
foreach st [lsort [dict keys $S]] {
    set r [dict get $S $st]
    foreach k {runs points iters sec} { dict set tot $k [expr {[dict get $tot $k] + [dict get $r $k]}] }
    set lim [expr {[dict exists $budget::limits $st] ? [dict get $budget::limits $st] : ""}]
    if {$lim eq ""} {
        puts "SIMBUDGET $st: no limit in [file tail $bfile] for this stage: FAIL"; incr bad; continue
    }
    lassign $lim ilim plim
    set ok [expr {[dict get $r iters] <= $ilim && [dict get $r points] <= $plim}]
    if {!$ok} { incr bad }
    puts [format "SIMBUDGET %-9s runs=%-4d points=%-9d iters=%-9d sec=%-7.0f ms/iter=%.3f limit iters<=%.0f points<=%.0f %s" \
        $st [dict get $r runs] [dict get $r points] [dict get $r iters] [dict get $r sec] \
        [expr {[dict get $r iters] ? 1e3 * [dict get $r sec] / [dict get $r iters] : 0}] $ilim $plim [expr {$ok ? "PASS" : "FAIL"}]]
}
set ti [dict get $tot iters]
set ok [expr {$ti <= $budget::total_limit}]
if {!$ok} { incr bad }
puts [format "SIMBUDGET total     runs=%-4d points=%-9d iters=%-9d sec=%-7.0f ms/iter=%.3f limit iters<=%.0f %s" \
    [dict get $tot runs] [dict get $tot points] $ti [dict get $tot sec] [expr {$ti ? 1e3 * [dict get $tot sec] / $ti : 0}] \
    $budget::total_limit [expr {$ok ? "PASS" : "FAIL"}]]
puts [format "SIMBUDGET at the reference %.3f ms per iteration (%s): %.0f s of simulation, %.1f min on 2 cores" \
    [expr {1e3 * $budget::ref_s_per_iter}] $budget::ref_note [expr {$ti * $budget::ref_s_per_iter}] [expr {$ti * $budget::ref_s_per_iter / 120.0}]]
exit [expr {$bad > 0}]
