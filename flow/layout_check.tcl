#!/usr/bin/env tclsh
# layout_check.tcl: build one cell's layout from its Magic Tcl, then DRC and LVS.
#
# usage: tclsh flow/layout_check.tcl CELL ?SRC=layout/CELL.tcl? ?OUT=build/layout/CELL?
#                                         ?SCH=cells/CELL.spice?
#   One Magic run builds the cell (OUT/CELL.mag and the device cells, OUT/CELL.gds),
#   runs DRC with the kit's full deck (drc style drc(full); OUT/drc.txt); a
#   second, fresh Magic extracts it (ext2spice lvs; OUT/CELL_lay.spice). Netgen then compares the
#   extraction with the schematic using the kit's sky130A_setup.tcl (OUT/lvs.rpt).
#   A schematic that instantiates other project cells (rx_top) gets their
#   cells/<sub>.spice appended (OUT/CELL_sch.spice): a hierarchical LVS.
# Prints one verdict line per check:
#   LAYOUT <cell> drc: <n> errors (drc(full), <how counted>, <s> s) PASS|FAIL
#     n is Magic's own total (drc list count total after drc check and drc
#     catchup, lay::drc_full in layout/route.tcl); the reasons (drc listall
#     why) are counted beside it and listed in OUT/drc.txt; if the two counts
#     disagree the larger is n and the line gives both. One error fails.
#   LAYOUT <cell> lvs: <what netgen said, per cell pair> (<s> s) PASS|FAIL
#   LAYOUT <cell> dnw: <RF devices in deep n-well and guard ring> (<s> s) PASS|FAIL
#     (only for a cell with RF devices listed in flow/layout_dnw.tcl)
# LVS reads every cell pair netgen compares in lvs.rpt, not only the top's
# (flow/lvs_read.tcl, lvs::read): it passes only if each pair matches
# uniquely without port or property errors with its pin lists equivalent (a
# black-box pair: pins equivalent), and the final result is "Circuits match
# uniquely." with no cell listed with property errors or as failed; the lvs
# line names each pair that is not clean. A subcircuit's pins are
# matched by netgen too: a port the extraction gives a subcell and the
# schematic does not ("with port errors", "altered to match") fails. One kind
# of such port carries no connection and is taken out of the extraction before
# netgen (named in the lvs line): one with no port label in the subcell that no
# instance connects to anything; Magic makes these of a subcell's isolated
# p-wells (nis_gm's rr inside rx_top; see drop_unconnected_ports in
# flow/lvs_run.tcl, where the LVS step lives, shared with faults/lvs_edge.tcl).
# Exit status 1 if a check fails, 2 if a tool, the kit or a file is missing
# (the message names it).
# No record goes to build/meas/: spec/table.tcl has no DRC or LVS row (yet);
# the make target's exit status carries the verdict into make test.

set root [file normalize [file join [file dirname [info script]] ..]]

proc stop {msg} { puts "LAYOUT: cannot run: $msg"; exit 2 }
source [file join $root flow lvs_run.tcl]

set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: layout_check.tcl CELL ?SRC=..? ?OUT=..? ?SCH=..?"; exit 2 }
set opt [dict create SRC [file join $root layout $cell.tcl] \
                     OUT [file join $root build layout $cell] \
                     SCH [file join $root cells $cell.spice]]
foreach a [lrange $argv 1 end] {
    if {![regexp {^([A-Z]+)=(.*)$} $a -> k v] || ![dict exists $opt $k]} { stop "unknown argument '$a'" }
    dict set opt $k [file normalize $v]
}
set src [dict get $opt SRC]; set out [dict get $opt OUT]; set sch [dict get $opt SCH]

# --- tools and kit ---
if {![info exists ::env(PDK_ROOT)]} { stop "PDK_ROOT is not set (the sky130A kit)" }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set nsetup  [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
foreach f [list $magicrc $nsetup] { if {![file exists $f]} { stop "kit file $f not found" } }
foreach t {magic netgen} { if {[auto_execok $t] eq ""} { stop "tool '$t' not on PATH" } }
foreach f [list $src $sch] { if {![file exists $f]} { stop "$f not found" } }

# --- build, DRC, extraction in one Magic run ---
file delete -force $out
file mkdir $out
set script [file join $out run.tcl]
set fh [open $script w]
puts $fh [string map [list @SRC@ $src @CELL@ $cell] {
source @SRC@
writeall force
gds write @CELL@.gds
set n [lay::drc_full]
set r $lay::drcres
set f [open drc.txt w]
puts $f "drc(full) errors: $n (Magic total [dict get $r total], listall why [dict get $r listall])"
puts $f "per cell (drc list count): [dict get $r cells]"
foreach {why k} [dict get $r why] { puts $f "$why: $k" }
close $f
puts "DRCCOUNT $n TOTAL [dict get $r total] LISTALL [dict get $r listall]"
quit -noprompt
}]
close $fh
# extraction in a fresh Magic: extracted in the session that generated the
# cells, the xhigh_po resistors came out without their device (seen 2026-12)
set escript [file join $out ext.tcl]
set fh [open $escript w]
puts $fh [string map [list @CELL@ $cell] {
load @CELL@
select top cell
# every .ext here, also those of the kit's cells (never into the kit)
extract path .
extract all
ext2spice lvs
ext2spice -o @CELL@_lay.spice
quit -noprompt
}]
close $fh

set t0 [clock milliseconds]
cd $out
set st [catch {exec magic -dnull -noconsole -rcfile $magicrc $script > magic.log 2>@1} msg]
set tm [expr {([clock milliseconds] - $t0) / 1000.0}]
set t0 [clock milliseconds]
catch {exec magic -dnull -noconsole -rcfile $magicrc $escript > extract.log 2>@1}
set tx [expr {([clock milliseconds] - $t0) / 1000.0}]
set fh [open magic.log]; set mlog [read $fh]; close $fh
set fail 0
if {![regexp {DRCCOUNT (\d+) TOTAL (\d+) LISTALL (\d+)} $mlog -> ndrc ntot nwhy]} {
    set last [lindex [regexp -all -inline {[^\n]*(?:rror|ERROR)[^\n]*} $mlog] 0]
    puts "LAYOUT $cell drc: no result, the Magic build failed ($last; see $out/magic.log) FAIL"
    exit 1
}
# the count is Magic's own total; the listed reasons beside it; if the two
# disagree the larger counts (lay::drc_full) and the line says both
if {$ntot == $nwhy} {
    set how "Magic total, listall why agrees"
} else {
    set how "Magic total $ntot, listall why $nwhy: they disagree, the larger counts"
}
puts [format "LAYOUT %s drc: %d errors (drc(full), %s, build+drc %.1f s) %s" $cell $ndrc $how $tm \
    [expr {$ndrc == 0 ? "PASS" : "FAIL"}]]
if {$ndrc != 0} {
    set fh [open drc.txt]; puts -nonewline [read $fh]; close $fh
    set fail 1
}

# --- LVS ---
set lay [file join $out ${cell}_lay.spice]
if {![file exists $lay]} {
    puts "LAYOUT $cell lvs: no extracted netlist (see $out/extract.log) FAIL"
    exit 1
}
# The LVS step (flow/lvs_run.tcl, shared with faults/lvs_edge.tcl): the
# schematic with the project cells it instantiates and the kit's
# sky130_fd_sc_hd cell netlists it uses appended, fixed-width resistors
# rewritten on both sides (CELL_sch.spice; lvsrun::assemble), the extraction
# with the same rewrite and its unconnected p-well ports taken out
# (CELL_lvs.spice; lvsrun::drop_unconnected_ports), netgen with the kit's
# setup (lvs.rpt), every cell pair read by flow/lvs_read.tcl.
if {[catch {
    set stext [lvsrun::assemble $cell $sch [file join $root cells]]
    set res [lvsrun::compare $cell $out $stext $out $nsetup]
} msg opts]} {
    if {[dict get $opts -errorcode] eq {LVSRUN STOP}} { stop $msg }
    return -options $opts $msg
}
set dropped [dict get $res dropped]
if {[llength $dropped]} {
    puts "layout_check: took out of the extraction, as connected to nothing in every instance and not a port label of the subcell (Magic makes such ports of isolated p-wells): [join $dropped {, }]"
}
set what [dict get $res what]; set ok [dict get $res ok]; set tm [dict get $res tm]
set note [expr {[llength $dropped] ? ", unconnected extracted port taken out: [join $dropped {, }]" : ""}]
puts [format "LAYOUT %s lvs: %s (extract %.1f s, netgen %.1f s%s, %s) %s" $cell $what $tx $tm $note $out/lvs.rpt [expr {$ok ? "PASS" : "FAIL"}]]
if {!$ok} { set fail 1 }

# --- deep n-well: the RF devices in deep n-well and their guard rings, read
# from the layout just built (flow/layout_dnw.tcl; a cell without RF devices
# listed there is not checked and prints no dnw line) ---
set t0 [clock milliseconds]
set st [catch {exec tclsh [file join $root flow layout_dnw.tcl] $cell OUT=$out 2>@1} dout opts]
set code [expr {$st ? [lindex [dict get $opts -errorcode] end] : 0}]
if {$code != 3} {
    set td [expr {([clock milliseconds] - $t0) / 1000.0}]
    set lines [split $dout \n]
    puts [regsub { (PASS|FAIL)$} [lindex $lines 0] [format " (%.1f s) \\1" $td]]
    foreach l [lrange $lines 1 end] { puts $l }
    if {$code != 0} { set fail 1 }
}
exit $fail
