#!/usr/bin/env tclsh
# rx_lowres.tcl: what the tone fit of a receiver run leaves below the wanted
# IF (issue 31: "sub-MHz content at the I output in nonlinear mode, about
# 26 dB under the wanted, source not identified").
#
# usage: tclsh analysis/rx_lowres.tcl RUNDIR CASE KEY=VAL ...   (the run's own settings, as for rx_bench.tcl analyse)
#   Re-fits the I output over the run's window with the bench's tone set
#   (rx::tones) plus a grid of frequencies from 1/TWIN up to 3 MHz in steps of
#   1/TWIN (the window's resolution), the wanted and its harmonics left to
#   the tone set; prints the residual before and after the grid and each grid
#   line's amplitude (dBV) beside the wanted. LOWRES lines. Best on a long
#   run (TWIN 5.714 us: 175 kHz steps).
set rundir [lindex $argv 0]
set case [lindex $argv 1]
set targs [lrange $argv 2 end]
set ::argv {}
source [file join [file dirname [info script]] .. bench rx rx_bench.tcl]
set d [rx::settings $targs]
set rows [bench::table [file join $rundir tran_raw.tsv]]
set tset [dict get $d TSET]
set w {}; set k 0
foreach r $rows { lassign $r t vi; if {$t < $tset} continue; if {$k % 2 == 0} { lappend w [list $t $vi] }; incr k }
lassign [rx::tones $d] fw fb fl
set f0 [rxfit::fit $w $fl]
set df [expr {1.0 / [dict get $d TWIN]}]
set grid {}
for {set x $df} {$x <= 3e6} {set x [expr {$x + $df}]} {
    set near 0
    foreach y $fl { if {abs($x - $y) < 0.5 * $df} { set near 1 } }
    if {!$near} { lappend grid $x }
}
set f1 [rxfit::fit $w [concat $fl $grid]]
set wd [rxfit::db [dict get $f0 amp $fw]]
puts [format "LOWRES %s: wanted %.2f dBV; residual %.1f dBV with the tone set (%d tones), %.1f dBV with %d grid lines of %.0f kHz up to 3 MHz" \
    $case $wd [rxfit::db [dict get $f0 rms_res]] [llength $fl] [rxfit::db [dict get $f1 rms_res]] [llength $grid] [expr {$df / 1e3}]]
foreach x $grid {
    set a [rxfit::db [dict get $f1 amp $x]]
    puts [format "LOWRES %s: %7.1f kHz %7.2f dBV (%+.1f dB against the wanted)" $case [expr {$x / 1e3}] $a [expr {$a - $wd}]]
}
