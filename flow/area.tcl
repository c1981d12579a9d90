#!/usr/bin/env tclsh
# area.tcl: the area row of the table from the built rx_top layout.
#
# usage: tclsh flow/area.tcl MEASFILE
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
# the cross-check (XCHECK): the bounding box against the extent of the placed
# leaf cells' boxes (lines "RXTOP cell <inst> <cell> x1 y1 x2 y2", um), which
# with the sum of the cells' own areas shows what the floorplan adds. The
# box may exceed the cells' extent only by the pins and wiring at the edges:
# tol 5 % of the extent, declared in bench/rx/plan_test.tcl (a factor 2 in either is far outside)
set cx1 1e9; set cy1 1e9; set cx2 -1e9; set cy2 -1e9; set sum 0.0; set n 0
foreach {- inst cell x1c y1c x2c y2c} [regexp -all -inline -line {^RXTOP cell (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $t] {
    set cx1 [expr {min($cx1, $x1c)}]; set cy1 [expr {min($cy1, $y1c)}]
    set cx2 [expr {max($cx2, $x2c)}]; set cy2 [expr {max($cy2, $y2c)}]
    set sum [expr {$sum + ($x2c - $x1c) * ($y2c - $y1c) * 1e-6}]
    incr n
}
if {!$n} { puts stderr "area: no 'RXTOP cell' lines in $log (layout/rx_top.tcl prints them)"; exit 1 }
set ext [expr {($cx2 - $cx1) * ($cy2 - $cy1) * 1e-6}]
puts [format "AREA rx_top: %d leaf cells %.3f mm2, their extent %.1f x %.1f um = %.3f mm2 (the floorplan adds %.3f mm2 between them), the box %.3f mm2" \
    $n $sum [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}] $ext [expr {$ext - $sum}] $a]
set fh [open "[file rootname $meas].xcheck" w]
puts $fh [format "area corner=tt temp=27 view=layout a=%.4f b=%.4f how=bounding_box_against_the_extent_of_the_%d_placed_leaf_cells_(sum_of_cells_%.3f_mm2)" $a $ext $n $sum]
close $fh
