#!/usr/bin/env tclsh
# pex_fault.tcl: planted fault of the extraction check (flow/pex.tcl).
#
# usage: tclsh faults/pex_fault.tcl
#   pex_port_lost: a copy of mixer4's built layout (build/layout/mixer4/, made
#   by make layout-mixer4 and LVS-clean) in build/fault/pex_port_lost/ loses the
#   port label of lo3 (its rlabel line and the port line after it in the .mag).
#   The extraction of that copy must fail pex.tcl's port check ("ports missing
#   from the extraction: lo3"): a netlist without the pin would leave the bench's
#   lo3 driver on nothing. The unmodified layout must pass the same check first,
#   or the fault counts as not caught.
# Writes build/fault/pex_port_lost.fault: FAULT pex_port_lost caught by pex_ports
# | FAULT pex_port_lost NOT caught (<why>); exit 1 if not caught.

set root [file normalize [file join [file dirname [info script]] ..]]
set name pex_port_lost
set lay [file join $root build layout mixer4]
set dir [file join $root build fault $name]
set ffile [file join $root build fault $name.fault]
file mkdir [file join $root build fault]

proc verdict {line} {
    global ffile
    set fh [open $ffile w]; puts $fh $line; close $fh
    puts $line
    exit [expr {[regexp {caught by} $line] ? 0 : 1}]
}

if {![file exists [file join $lay mixer4.mag]]} {
    verdict "FAULT $name NOT caught (no layout in $lay: run make layout-mixer4)"
}
# the good layout passes
set st [catch {exec [info nameofexecutable] [file join $root flow pex.tcl] mixer4 OUT=[file join $dir good] 2>@1} out]
if {$st || ![regexp {PASS} $out]} { verdict "FAULT $name NOT caught (the good mixer4 did not pass: $out)" }

# the copy without the lo3 port
set bad [file join $dir lay]
file delete -force $bad
file mkdir $bad
foreach f [glob -directory $lay *.mag] { file copy $f $bad }
file copy [file join $lay lvs.rpt] $bad
set f [file join $bad mixer4.mag]
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
set out {}; set cut 0
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {[regexp {^rlabel \S+ .* lo3$} $l] && [string match "port *" [lindex $lines [expr {$i + 1}]]]} {
        incr i; incr cut; continue
    }
    lappend out $l
}
if {$cut != 1} { verdict "FAULT $name NOT caught (port label lo3 not found once in $f: $cut)" }
set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
set st [catch {exec [info nameofexecutable] [file join $root flow pex.tcl] mixer4 LAY=$bad OUT=[file join $dir bad] 2>@1} out]
if {$st && [regexp {ports missing from the extraction: lo3} $out]} {
    verdict "FAULT $name caught by pex_ports ([string trim [regsub {child process exited abnormally} $out {}]])"
}
verdict "FAULT $name NOT caught (pex.tcl said: [string trim $out])"
