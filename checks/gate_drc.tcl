#!/usr/bin/env tclsh
# gate_drc.tcl: the DRC gate's own check, a case just past its limit (one
# error fails a layout). Each of tests/cases/gate/drc_zero.tcl (two rectangles
# at legal spacing) and drc_one.tcl (the same two, one drc(full) violation) is
# built in a fresh Magic (batch, -dnull -noconsole, the kit's magicrc, as
# checks/layout_check.tcl starts it) into build/gate/<case>/ and counted with
# lay::drc_full (layout/route.tcl: Magic's own total beside the drc listall
# why reasons, the larger if they disagree), the count make layout-<cell>
# gates on. The fault is caught only if the clean case counts 0 AND the one
# case exactly 1: a count that misses errors (0 for the one case) or invents
# them (more than 1, or any for the clean case) is not caught.
# Writes build/fault/gate_drc_one.fault with one line
#   FAULT gate_drc_one caught by drc_count (zero case 0 errors, one case 1 error)
#   FAULT gate_drc_one NOT caught (...)
# Exit status 0 if caught, 1 if not, 2 if a tool or the kit is missing.
# A few seconds.

set root [file normalize [file join [file dirname [info script]] ..]]
set fdir [file join $root build fault]
set gdir [file join $root build gate]
file mkdir $fdir $gdir

proc verdict {line code} {
    set f [open [file join $::fdir gate_drc_one.fault] w]; puts $f $line; close $f
    puts $line
    exit $code
}
if {![info exists ::env(PDK_ROOT)]} { verdict "FAULT gate_drc_one NOT caught (cannot run: PDK_ROOT is not set)" 2 }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file exists $magicrc]} { verdict "FAULT gate_drc_one NOT caught (cannot run: kit file $magicrc not found)" 2 }
if {[auto_execok magic] eq ""} { verdict "FAULT gate_drc_one NOT caught (cannot run: tool 'magic' not on PATH)" 2 }

# build and count one case; returns {count total listall} or {} if no count
proc count {case} {
    global root gdir magicrc
    set out [file join $gdir $case]
    file delete -force $out; file mkdir $out
    set script [file join $out run.tcl]
    set fh [open $script w]
    puts $fh [string map [list @ROUTE@ [file join $root layout route.tcl] \
                              @SRC@ [file join $root tests cases gate $case.tcl]] {
source @ROUTE@
source @SRC@
writeall force
set n [lay::drc_full]
set r $lay::drcres
set f [open drc.txt w]
puts $f "drc(full) errors: $n (Magic total [dict get $r total], listall why [dict get $r listall])"
foreach {why k} [dict get $r why] { puts $f "$why: $k" }
close $f
puts "DRCCOUNT $n TOTAL [dict get $r total] LISTALL [dict get $r listall]"
quit -noprompt
}]
    close $fh
    set here [pwd]; cd $out
    catch {exec magic -dnull -noconsole -rcfile $magicrc $script > magic.log 2>@1}
    cd $here
    set fh [open [file join $out magic.log]]; set log [read $fh]; close $fh
    if {![regexp {DRCCOUNT (\d+) TOTAL (\d+) LISTALL (\d+)} $log -> n t l]} { return {} }
    return [list $n $t $l]
}

set t0 [clock milliseconds]
set zero [count drc_zero]
set one  [count drc_one]
set tm [expr {([clock milliseconds] - $t0) / 1000.0}]
foreach {case r} [list zero $zero one $one] {
    if {![llength $r]} {
        verdict "FAULT gate_drc_one NOT caught (the $case case gave no count: see build/gate/drc_$case/magic.log)" 1
    }
    lassign $r n t l
    puts [format "gate drc_%s: %d error%s (Magic total %d, listall why %d)" $case $n [expr {$n == 1 ? "" : "s"}] $t $l]
}
set nz [lindex $zero 0]; set n1 [lindex $one 0]
set what [format "zero case %d error%s, one case %d error%s" $nz [expr {$nz == 1 ? "" : "s"}] $n1 [expr {$n1 == 1 ? "" : "s"}]]
puts [format "gate drc: two fresh Magic runs, %.1f s" $tm]
if {$nz == 0 && $n1 == 1} {
    verdict "FAULT gate_drc_one caught by drc_count ($what)" 0
} else {
    verdict "FAULT gate_drc_one NOT caught ($what; Magic total / listall why: zero [lindex $zero 1]/[lindex $zero 2], one [lindex $one 1]/[lindex $one 2])" 1
}
