#!/usr/bin/env tclsh
# time_report.tcl: the time budget of make test per stage, from the log that
# mk/timed_sh writes (one line per recipe line: target start end status).
# usage: tclsh mk/time_report.tcl LOG START
#   START  the epoch second make test started (the stages' start and end are
#          printed relative to it)
# A stage is the area a target belongs to (its mk/<area>.mk). For each stage:
# first start, last end, and busy time (the union of its recipes' intervals,
# so a parent target that waits on its own pieces is not counted twice).
# Prints one line per stage, "TIME <stage> start=+<s> end=+<s> busy=<s> s",
# and "TIME total <s> s (<n> cores)".
lassign $argv log start
if {$log eq "" || ![string is double -strict $start]} {
    puts stderr "usage: time_report.tcl LOG START"; exit 2
}
if {![file exists $log]} { puts stderr "time_report: no time log $log (was make test run with mk/timed_sh as SHELL?)"; exit 1 }
source [file join [file dirname [info script]] stages.tcl]
set f [open $log]
set iv [dict create]
foreach l [split [read $f] \n] {
    if {[llength $l] != 4} continue
    lassign $l t s e rc
    if {$t in {test tools}} continue
    dict lappend iv [stage $t] [list $s $e]
}
close $f
set end 0
foreach st [lsort [dict keys $iv]] {
    set l [lsort -real -index 0 [dict get $iv $st]]
    set busy 0.0; set cs -1; set ce -1
    set first [lindex $l 0 0]; set last 0
    foreach p $l {
        lassign $p s e
        set last [expr {max($last, $e)}]
        if {$s > $ce} {
            if {$ce > 0} { set busy [expr {$busy + $ce - $cs}] }
            set cs $s; set ce $e
        } else { set ce [expr {max($ce, $e)}] }
    }
    set busy [expr {$busy + $ce - $cs}]
    set end [expr {max($end, $last)}]
    puts [format "TIME %-9s start=+%.0f s end=+%.0f s busy=%.0f s" $st [expr {$first - $start}] [expr {$last - $start}] $busy]
}
set ncpu [expr {[catch {exec nproc} n] ? "?" : $n}]
puts [format "TIME total %.0f s (%s cores)" [expr {$end - $start}] $ncpu]
