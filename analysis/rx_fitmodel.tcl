#!/usr/bin/env tclsh
# rx_fitmodel.tcl: does the receiver's tone fit depend on its model? (issue 31)
#
# usage: tclsh analysis/rx_fitmodel.tcl CORNER=c TEMP=t [LEN=short] [RXNAME=] [NLRUN=<prefix>] [WINDOW=<s>]
#   Re-fits the I output of the three SIR runs the bench left (lin0, lin_0,
#   nl_0: build/rx/<len>/*.res and the tran_raw.tsv of their run folders),
#   over the same window (TSET .. TSTOP), independently of the bench's own fit
#   call, with three models:
#     tones        the bench's tone set (rx::tones: DC, m fw + n fb, m = -1..1,
#                  n = 0..3)
#     tones+drift  the same with a straight line beside DC (a DC still moving
#                  in the window)
#     tones+drift+2fw  also 2 fw and its blocker products (m = -2..2)
#   and prints the wanted and blocker at the I output per run and model, and
#   supp_blk (lin_0 blocker over nl_0 blocker) and gss_drop (lin0 wanted over
#   nl_0 wanted) per model beside the bench's own figures (the .res values).
#   FITMODEL lines; the spread over the models is what the window's length
#   buys (docs/notes/2026-12-18-rx-cold-starts.md). NLRUN: the nonlinear run's name prefix
#   if it is another (a code search's, e.g. tune11v37_); WINDOW: refit every
#   run over TSET .. TSET + WINDOW only (a shorter window than the run's).
set targs $argv
set ::argv {}
source [file join [file dirname [info script]] .. bench rx rx_bench.tcl]
set d [rx::settings [concat LEN=short $targs]]
proc refit {r model} {
    set s [dict get $r settings]
    set rows [bench::table [file join [dict get $r rundir] tran_raw.tsv]]
    set tset [dict get $s TSET]
    set tend [expr {[dict exists $::d WINDOW] ? $tset + [dict get $::d WINDOW] : 1.0}]
    set w {}; set k 0
    foreach row $rows {
        lassign $row t vi
        if {$t < $tset || $t > $tend} continue
        if {$k % 2 == 0} { lappend w [list $t $vi] }
        incr k
    }
    set fw [dict get $r fw]; set fb [dict get $r fb]
    set d [dict merge $::d $s]
    dict set d EB [expr {[dict get $s BLK] ? 1 : 0}]
    if {[dict get $s BLK] && [dict get $s PB] ne ""} { dict set d EB [conv::dbm_to_emf [dict get $s PB]] }
    dict set d EW [conv::dbm_to_emf [dict get $s PW]]
    lassign [rx::tones $d] fw2 fb2 fl
    set ramp 0
    if {$model ne "tones"} { set ramp 1 }
    if {$model eq "tones+drift+2fw"} {
        set nb [expr {[dict get $s BLK] ? 3 : 0}]
        foreach m {-2 2} { for {set n 0} {$n <= $nb} {incr n} {
            set x [expr {abs($m * $fw + $n * $fb)}]
            if {$x < 1e3 || $x > 45e6} continue
            set dup 0; foreach y $fl { if {abs($x - $y) < 1e3} { set dup 1 } }
            if {!$dup} { lappend fl $x }
        } }
    }
    set f [rxfit::fit $w $fl $ramp]
    set out [dict create wanted [rxfit::db [dict get $f amp $fw]]]
    if {[dict get $s BLK]} { dict set out blocker [rxfit::db [dict get $f amp $fb]] }
    return $out
}
foreach c {lin0 lin_0} { set r($c) [rx::load $d $c] }
if {[dict exists $d NLRUN]} {
    set r(nl_0) [rx::load [dict replace $d RXNAME [dict get $d NLRUN]] nl_0]
} else { set r(nl_0) [rx::load $d nl_0] }
set bsupp [expr {[rxfit::db [dict get $r(lin_0) blocker_i]] - [rxfit::db [dict get $r(nl_0) blocker_i]]}]
set bdrop [expr {[rxfit::db [dict get $r(lin0) wanted_i]] - [rxfit::db [dict get $r(nl_0) wanted_i]]}]
foreach model {tones tones+drift tones+drift+2fw} {
    foreach c {lin0 lin_0 nl_0} { set f($c) [refit $r($c) $model] }
    set supp [expr {[dict get $f(lin_0) blocker] - [dict get $f(nl_0) blocker]}]
    set drop [expr {[dict get $f(lin0) wanted] - [dict get $f(nl_0) wanted]}]
    puts [format "FITMODEL %s %s model=%s: lin0 wanted %.2f, lin_0 blocker %.2f, nl_0 wanted %.2f blocker %.2f dBV; supp_blk %.2f dB (bench %.2f), gss_drop %.2f dB (bench %.2f); window %.3f us" \
        [dict get $d LIB] [dict get $d TEMP] $model [dict get $f(lin0) wanted] [dict get $f(lin_0) blocker] \
        [dict get $f(nl_0) wanted] [dict get $f(nl_0) blocker] $supp $bsupp $drop $bdrop [expr {1e6 * ([dict exists $d WINDOW] ? min([dict get $d WINDOW], [dict get $r(nl_0) settings TWIN]) : [dict get $r(nl_0) settings TWIN])}]]
}
