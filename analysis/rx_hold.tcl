#!/usr/bin/env tclsh
# rx_hold.tcl: which slow net moves the receiver's figures (issue 24).
#
# usage: tclsh analysis/rx_hold.tcl CORNER TEMP CASE JOBS GROUP ...
#   GROUP  name=net,net,...  (the nets of bench/rx/warm/rx_<c>_<t>_sch_<case>.ic
#          started at their steady state; "none" for a cold start, "all" for
#          every net of the warm file)
# Runs the short form of CASE (0.3 + 1 us, real LO path) once per group, JOBS
# at a time (one ngspice thread each), with only that group's nets started
# warm, the gate reporting but not stopping (GATE=0), and prints per group the
# wanted and blocker levels and the gate's part-to-part drift (to be read
# against the 20 us reference, rx-settle). A net whose warm start alone brings the short run to the reference is
# one that moves the figure; one that changes nothing is slow but harmless.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
set argv0 [info script]
lassign $argv corner temp case jobs
set groups [lrange $argv 4 end]
if {$jobs eq "" || ![llength $groups]} { puts stderr "usage: rx_hold.tcl CORNER TEMP CASE JOBS GROUP ..."; exit 2 }
set tcl [info nameofexecutable]
set rxb [file join $::ROOT bench rx rx_bench.tcl]
set args [switch -glob -- $case {
    lin0 {list MODE=lin BLK=0}
    lin_0 {list MODE=lin PB=0}
    nl_0 {list MODE=nl PB=0}
    g* {list MODE=lin BLK=0 LO=[string range $case 1 end]e6}
    default { puts stderr "rx_hold: unknown case $case"; exit 2 }
}]
# the word the short form reads back for this corner and mode (make
# rx-write.<c>.<t>.<nl|lin>), passed as WORD= since each group runs under its
# own RXNAME
set mode [expr {$case eq "nl_0" ? "nl" : "lin"}]
set wf [file join $::ROOT build rx short ${corner}_${temp}_sch_word_$mode.txt]
if {![file exists $wf]} { puts stderr "rx_hold: $wf missing (make rx-write.$corner.$temp.$mode)"; exit 2 }
set fh [open $wf]; set word [lindex [read $fh] 0]; close $fh
if {![regexp {^[01]+$} $word]} { puts stderr "rx_hold: $wf holds no word"; exit 2 }
lappend args WORD=$word
file mkdir [file join $::ROOT build hold]
set pending {}
set k 0
foreach g $groups {
    incr k
    if {![regexp {^([a-z0-9_]+)=?(.*)$} $g -> name nets]} { puts stderr "rx_hold: bad group '$g'"; exit 2 }
    set a [list run $case CORNER=$corner TEMP=$temp RXNAME=hold${k}_ GATE=0 {*}$args]
    switch -- $name {
        none { lappend a WARM=0 }
        all  { lappend a WARM=1 }
        default { lappend a WARM=1 "WARMNETS=[split $nets ,]" }
    }
    lappend pending [list $k $name $a]
}
set running {}
set log [file join $::ROOT build hold ${corner}_${temp}_$case.log]
set lf [open $log w]
proc launch {job} {
    global tcl rxb running
    lassign $job k name a
    set out [file join $::ROOT build hold job$k.out]
    set pid [exec $tcl $rxb {*}$a > $out 2>@1 &]
    lappend running [list $pid $k $name $out]
}
set done {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $pending]} {
        launch [lindex $pending 0]; set pending [lrange $pending 1 end]
    }
    after 5000
    set still {}
    foreach r $running {
        lassign $r pid k name out
        if {[catch {exec kill -0 $pid}]} { lappend done [list $k $name $out] } else { lappend still $r }
    }
    set running $still
}
set nfail 0
foreach dd [lsort -integer -index 0 $done] {
    lassign $dd k name out
    set fh [open $out]; set txt [read $fh]; close $fh
    puts $lf "== $name\n$txt"
    set w "-"; set b "-"; set sw "-"; set sb "-"
    set res [file join $::ROOT build rx short "hold${k}_${corner}_${temp}_sch_$case.res"]
    if {[file exists $res]} {
        set fh [open $res]; set r [read $fh]; close $fh
        set w [format %.2f [expr {20 * log10([dict get $r wanted_i])}]]
        if {[dict exists $r blocker_i]} { set b [format %.2f [expr {20 * log10([dict get $r blocker_i])}]] }
        set sw [format %.3f [dict get $r settle drift_w]]; set sb [format %.3f [dict get $r settle drift_b]]
    }
    if {$w eq "-"} { incr nfail; puts "HOLD $corner $temp $case $name: no result: [lindex [split [string trim $txt] \n] end]" ; continue }
    puts [format "HOLD %s %s %s %-10s wanted %7s dBV blocker %7s dBV drift wanted %s blocker %s dB" $corner $temp $case $name $w $b $sw $sb]
}
close $lf
exit [expr {$nfail > 0}]
