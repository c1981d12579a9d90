#!/usr/bin/env tclsh
# tia_xfault.tcl: planted errors in the TIA bench's reported figures that its
# second routes must catch (issue 33; make tia-xfault, one of make test's
# fault targets).
#
# usage: tclsh faults/tia_xfault.tcl RUN_TT RUN_MM
#   RUN_TT  the run folder of make test's tt 27 schematic point
#           (build/run/tia_tt_27_sch_s1, made by tia-sch.tt.27)
#   RUN_MM  the run folder of its first mismatch seed (build/run/tia_tt_mm_27_sch_s1,
#           tia-mc.1): the supply rejection's second route runs there
# Each planted error is a patch, tests/cases/patches/tia_xfault/<name>.patch,
# applied to a copy of bench/tia/tia_bench.tcl (faults/plant.tcl plant::patch:
# the copy's first line says it is a deliberate test bug) that changes how one
# figure is measured, never its second route. The copy
# re-measures the run folder (no simulation) and its second routes are judged
# with the plan's tolerances (checks/xtol.tcl); the planted error is caught
# when the XCHECK of its row FAILs. The unmodified bench must pass every
# XCHECK on the same folders, else every case is void (NOT caught).
#   zt_half     the transimpedance at the wanted IF halved
#   zin_swap    the input impedance at the wanted and the blocker's IF swapped
#   bw_double   the -3 dB frequency doubled
#   swing_sense the drop's sense reversed (with over without the blocker)
#   noise_x2    the noise density doubled
#   iq_half     the supply current halved
#   cm_double   the common-mode settling time doubled
#   psr_sense   the supply rejection's sense reversed (on RUN_MM)
# Writes build/fault/xcheck_tia_<name>.fault: FAULT xcheck_tia_<name> caught
# by tia_xcheck | NOT caught.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root faults plant.tcl]
source [file join $root checks xtol.tcl]
lassign $argv run_tt run_mm
if {$run_tt eq "" || $run_mm eq ""} { puts stderr "usage: tia_xfault.tcl RUN_TT RUN_MM"; exit 2 }
foreach r [list $run_tt $run_mm] {
    if {![file isdirectory $r]} { puts stderr "tia_xfault: run folder $r missing (make tia-sch.tt.27 tia-mc.1)"; exit 2 }
}
set work [file join $root build fault tiax]
file delete -force $work; file mkdir $work
set orig [file join $root bench tia tia_bench.tcl]

# the XCHECK verdicts of a copy of the bench on a run folder: {id ok a b}
proc xrun {bench dir lib} {
    global root work
    set drv [file join $work drive.tcl]
    set fh [open $drv w]
    puts $fh {
        lassign $argv bench dir lib
        source $bench
        set d [bench::settings [list CORNER=tt TEMP=27 VIEW=sch LIB=$lib SEED=1]]
        lassign [tia::figures $dir [tia::deck $d 1] 1] out xs
        foreach x $xs { puts "X $x" }
    }
    close $fh
    if {[catch {exec tclsh $drv $bench $dir $lib 2>@1} out]} { return [list error $out] }
    set res {}
    set corner $lib
    foreach l [split $out \n] {
        if {![regexp {^X (\S+) (\S+) (\S+) (\S+)$} $l -> id a b how]} continue
        set tol [xtol::abs $id $corner 27 sch - $b]
        lappend res [list $id [expr {abs($a - $b) <= $tol}] $a $b]
    }
    return $res
}
proc fails {res id} {
    foreach r $res { if {[lindex $r 0] eq $id && ![lindex $r 1]} { return 1 } }
    return 0
}
# the unmodified bench on both folders
set base_ok 1; set base_msg {}
foreach {dir lib} [list $run_tt tt $run_mm tt_mm] {
    set res [xrun $orig $dir $lib]
    if {[lindex $res 0] eq "error"} { set base_ok 0; lappend base_msg "$lib: [lindex [split [lindex $res 1] \n] 0]"; continue }
    foreach r $res { if {![lindex $r 1]} { set base_ok 0; lappend base_msg "$lib [lindex $r 0] a=[lindex $r 2] b=[lindex $r 3]" } }
}
puts "tia_xfault: the unmodified bench: [expr {$base_ok ? "every XCHECK passes" : "XCHECK FAIL ([join $base_msg {; }]): every case void"}]"

# each case: its patch, the row whose XCHECK must FAIL, the run folder's library
set pdir [file join $root tests cases patches tia_xfault]
set done {}
foreach {name row lib} {
    zt_half     tia_zt        tt
    zin_swap    tia_zin_if    tt
    bw_double   tia_bw        tt
    swing_sense tia_swing     tt
    noise_x2    tia_noise     tt
    iq_half     tia_iq        tt
    cm_double   tia_cm_settle tt
    psr_sense   tia_psr       tt_mm
} {
    lappend done $name
    set dst [file join $work $name.tcl]
    if {[catch {plant::patch [file join $pdir $name.patch] $orig $dst 1} m]} {
        set line "FAULT xcheck_tia_$name NOT caught (the planted copy could not be made: $m)"
    } elseif {!$base_ok} {
        set line "FAULT xcheck_tia_$name NOT caught (void: the unmodified bench fails an XCHECK)"
    } else {
        set res [xrun $dst [expr {$lib eq "tt" ? $run_tt : $run_mm}] $lib]
        if {[lindex $res 0] eq "error"} {
            set line "FAULT xcheck_tia_$name NOT caught (the planted copy stopped: [lindex [split [lindex $res 1] \n] 0])"
        } elseif {[fails $res $row]} {
            foreach r $res { if {[lindex $r 0] eq $row} { set ab "a=[format %.5g [lindex $r 2]] b=[format %.5g [lindex $r 3]]" } }
            set line "FAULT xcheck_tia_$name caught by tia_xcheck ($row $ab)"
        } else {
            set line "FAULT xcheck_tia_$name NOT caught"
        }
    }
    set fh [open [file join $root build fault xcheck_tia_$name.fault] w]; puts $fh $line; close $fh
    puts $line
}
# a patch of the folder that no case above applies would be a fault that never runs
foreach p [plant::patches tia_xfault] {
    if {[file rootname [file tail $p]] ni $done} { puts stderr "tia_xfault: $p is applied by no case"; exit 1 }
}
