#!/usr/bin/env tclsh
# area.tcl: the area row of the table from the built rx_top layout.
#
# usage: tclsh checks/area.tcl MEASFILE
#   Reads the bounding box rx_top's layout script printed while Magic built it
#   (build/layout/rx_top/magic.log, line "RXTOP bbox x1 y1 x2 y2" in um; make
#   layout-rx_top builds it and checks DRC and LVS first) and appends one record
#     area corner=tt temp=27 view=layout value=<mm2> source=layout bbox=<w>x<h>um
#   A missing log or bbox line stops with a message (no record, so the checker
#   prints value=missing).
set root [file normalize [file join [file dirname [info script]] ..]]
set meas [lindex $argv 0]
if {$meas eq ""} { puts stderr "usage: area.tcl MEASFILE"; exit 2 }
set log [file join $root build layout rx_top magic.log]
if {![file exists $log]} { puts stderr "area: $log missing (run make layout-rx_top)"; exit 1 }
set fh [open $log]; set t [read $fh]; close $fh
if {![regexp {RXTOP bbox (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2]} {
    puts stderr "area: no 'RXTOP bbox' line in $log (the rx_top build did not finish)"; exit 1
}
set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]
set a [expr {$w * $h * 1e-6}]
puts [format "AREA rx_top %.1f x %.1f um = %.3f mm2" $w $h $a]
set fh [open $meas a]
puts $fh [format "area corner=tt temp=27 view=layout value=%.3f source=layout bbox=%.1fx%.1fum" $a $w $h]
close $fh
