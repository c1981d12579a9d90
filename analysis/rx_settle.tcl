#!/usr/bin/env tclsh
# rx_settle.tcl: how a receiver transient settles (issue 24).
#
# usage: tclsh analysis/rx_settle.tcl RUNDIR [WIN_US] [STEP_US]
#   RUNDIR  a run folder of bench/rx/rx_bench.tcl run with NETS=1 (tran_raw.tsv,
#           nets.tsv, deck.spice)
# Prints
#   TONES  the wanted and blocker levels of the I output fitted in windows of
#          WIN_US (default 1.4286 us, one period of the 0.7 MHz wanted IF)
#          stepped by STEP_US (default WIN_US / 2) along the run
#   NET    for every net of rx::slownets: its average over the short form's
#          window (0.3-1.3 us), over the last 20 % of the run (the steady
#          state), the difference, the last time its average over one period
#          of the wanted IF was further than 1 mV from its final one (when it settled),
#          and how far it still moved from 14.29 us (the long form's window) to
#          the end
# The nets that move after the short form's settling time are the slow ones;
# which of them moves the figures is shown by short runs with each started at
# its steady-state value (docs/notes/2026-12-17-rx-settling.md).

set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT bench rx rx_bench.tcl]

proc rdtab {f} {
    set rows {}
    set fh [open $f]
    while {[gets $fh l] >= 0} {
        set l [string trim $l]
        if {$l eq ""} continue
        lappend rows $l
    }
    close $fh
    return $rows
}

proc settle_main {argv} {
    lassign $argv dir win step
    if {$dir eq "" || ![file isdirectory $dir]} { error "usage: rx_settle.tcl RUNDIR \[WIN_US\] \[STEP_US\]" }
    if {$win eq ""} { set win 1.4286 }
    if {$step eq ""} { set step [expr {$win / 2.0}] }
    foreach k {win step} { conv::check_number $k [set $k] }
    set deck [file join $dir deck.spice]
    set fh [open $deck]; set dk [read $fh]; close $fh
    # the tones from the deck's sources
    regexp {VWP\s+\S+\s+\S+\s+dc 0 sin\(0 \{[^\}]*\} (\S+)} $dk -> fwr
    regexp {VBLP\s+\S+\s+\S+\s+dc 0 sin\(0 \{([^\}]*)\} (\S+)} $dk -> ebr fbr
    if {[regexp -line {^VLO0|^XDIV} $dk]} {}
    set lo ""
    regexp {\{2\*([0-9.e+-]+)\}} $dk -> lo
    if {$lo eq ""} { regexp {\{1/([0-9.e+-]+)\}\)} $dk -> lo }
    if {$lo eq ""} { error "$deck: LO frequency not found" }
    set eb [expr $ebr]
    set fw [expr {abs($fwr - $lo)}]; set fb [expr {abs($fbr - $lo)}]
    set hasb [expr {$eb > 0}]
    set rows [rdtab [file join $dir tran_raw.tsv]]
    set tend [lindex $rows end 0]
    # the I output, every second stored point (1/8 of the LO period)
    set wi {}; set k 0
    foreach r $rows { if {$k % 2 == 0} { lappend wi [list [lindex $r 0] [lindex $r 1]] }; incr k }
    set fl [settle::tones $fw $fb $hasb]
    puts [format "# %s: LO %.4g GHz, wanted IF %.3g MHz, blocker IF %.3g MHz (EMF %.3g V), run %.2f us" \
        [file tail $dir] [expr {$lo / 1e9}] [expr {$fw / 1e6}] [expr {$fb / 1e6}] $eb [expr {$tend * 1e6}]]
    for {set t0 0.0} {$t0 + $win <= $tend * 1e6 + 1e-9} {set t0 [expr {$t0 + $step}]} {
        set t1 [expr {$t0 + $win}]
        set seg {}
        foreach p $wi { set t [expr {[lindex $p 0] * 1e6}]; if {$t >= $t0 && $t < $t1} { lappend seg $p } }
        set f [rxfit::fit $seg $fl]
        set s [format "TONES %6.3f-%6.3f us wanted %8.3f dBV" $t0 $t1 [rxfit::db [dict get $f amp $fw]]]
        if {$hasb} { append s [format " blocker %8.3f dBV" [rxfit::db [dict get $f amp $fb]]] }
        append s [format " dc %8.4f V residual %.1f dBV" [dict get $f dc] [rxfit::db [dict get $f rms_res]]]
        puts $s
    }
    set nf [file join $dir nets.tsv]
    if {![file exists $nf]} { puts "# no nets.tsv (run with NETS=1)"; return }
    set names [rx::slownets]
    set nn [llength $names]
    # averages of every net over quarter periods of the wanted IF (0.357 us);
    # the settling columns use whole periods (4 bins), which the wanted
    # tone's swing does not move
    set bw [expr {1.0 / (4 * 0.7e6)}]
    set fh [open $nf]
    while {[gets $fh l] >= 0} {
        set r [string trim $l]
        if {$r eq ""} continue
        if {[llength $r] != $nn + 1} { error "$nf: [llength $r] columns, [expr {$nn + 1}] expected" }
        set b [expr {int([lindex $r 0] / $bw)}]
        if {![info exists cnt($b)]} { set cnt($b) 0; for {set i 1} {$i <= $nn} {incr i} { set acc($b,$i) 0.0 } }
        for {set i 1} {$i <= $nn} {incr i} { set acc($b,$i) [expr {$acc($b,$i) + [lindex $r $i]}] }
        incr cnt($b)
    }
    close $fh
    set bins [lsort -integer [array names cnt]]
    set nb [llength $bins]
    set last [expr {int(0.8 * $nb)}]
    set out {}
    for {set i 1} {$i <= $nn} {incr i} {
        set ss 0.0; set c 0
        foreach b [lrange $bins $last end] { set ss [expr {$ss + $acc($b,$i) / $cnt($b)}]; incr c }
        set ss [expr {$ss / $c}]
        # the short form's window 0.3-1.3 us: bins 1..3 (0.36-1.43 us)
        set sh 0.0; set c 0
        foreach b {1 2 3} { if {[info exists cnt($b)]} { set sh [expr {$sh + $acc($b,$i) / $cnt($b)}]; incr c } }
        set sh [expr {$c ? $sh / $c : 0}]
        # one-period averages ending at bin j
        set per {}
        for {set j 3} {$j < $nb} {incr j} {
            set a 0.0
            foreach b [lrange $bins [expr {$j - 3}] $j] { set a [expr {$a + $acc($b,$i) / $cnt($b)}] }
            lappend per [list [lindex $bins $j] [expr {$a / 4.0}]]
        }
        # settled: the last period average further than 1 mV from the final
        # one; moved: the final period average minus the one that starts the
        # long form's window (14.29-15.71 us), what the net still does in it
        set fin [lindex $per end 1]
        set tset 0.0
        foreach p $per { if {abs([lindex $p 1] - $fin) > 1e-3} { set tset [expr {([lindex $p 0] + 1) * $bw * 1e6}] } }
        set j0 [expr {int(round(15.714e-6 / $bw)) - 1}]
        set mv 0.0
        foreach p $per { if {[lindex $p 0] == $j0} { set mv [expr {$fin - [lindex $p 1]}] } }
        set start [expr {$acc([lindex $bins 0],$i) / $cnt([lindex $bins 0])}]
        lappend out [list [lindex $names [expr {$i - 1}]] $start $sh $ss [expr {$sh - $ss}] $tset $mv]
    }
    puts "# net  first_0.36us  short_window(0.36-1.43us)  steady(last_20%)  short-steady  within_1mV_of_final_after  moved_14.3us-end (period averages)"
    foreach o [lsort -real -decreasing -index 5 $out] {
        lassign $o n a sh ss dd ts mv
        puts [format "NET %-22s %9.5f %9.5f %9.5f %+9.5f V  %6.2f us  %+8.5f V" $n $a $sh $ss $dd $ts $mv]
    }
}
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {settle_main $argv} msg]} { puts stderr "rx_settle: $msg"; exit 1 }
}
