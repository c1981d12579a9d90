#!/usr/bin/env tclsh
# gate_lvs.tcl: the LVS gate's own cases, just past its limit. The reading
# of a netgen report (checks/lvs_read.tcl, lvs::read, used by
# checks/layout_check.tcl) runs on the fixtures of tests/cases/gate/, minimal
# copies of the clean rx_top report (build/layout/rx_top/lvs.rpt of a clean
# run, 2026-12: two kit black boxes, one sc_hd cell, nis_gm, mixer4, the top
# and the final result, lines kept verbatim), each with one edit; every edited
# block is a block netgen wrote itself on this project:
#   lvs_clean.rpt     the clean copy: must pass
#   lvs_sub_port.rpt  nis_gm "Netlists match uniquely with port errors." and
#                     its pin lists "altered to match" (an extra layout pin rr,
#                     as rx_top's report read before the fix), top clean:
#                     must fail naming nis_gm
#   lvs_sub_prop.rpt  one property error in nis_gm (XMRCP w 24 vs 20; "with
#                     property errors", listed after the final result, no
#                     "Property errors were found."), top clean: must fail
#                     naming nis_gm
#   lvs_pins.rpt      mixer4's pin lists not equivalent (a schematic pin vbn_x
#                     against the layout's vbn, "altered to match") while its
#                     netlists match uniquely, top clean: must fail naming mixer4
# The old reading (final "Circuits match uniquely.", no "Property errors were
# found", the last "Cell pin lists" line equivalent) passes all four.
# Writes build/fault/gate_lvs_<case>.fault, one line:
#   FAULT gate_lvs_<case> caught by lvs_read (...)   the case fails, naming the
#       edited cell for the edited reason, and lvs_clean passes
#   FAULT gate_lvs_<case> NOT caught (...)           otherwise
# Exit status 1 if a case is not caught. Well under a second.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks lvs_read.tcl]
set cases [file join $root tests cases gate]
set fdir [file join $root build fault]
file mkdir $fdir

proc reading {name} {
    if {[catch {lvs::read [file join $::cases $name.rpt]} r]} { return [list error $r] }
    return [list ok $r]
}
lassign [reading lvs_clean] st clean
set good [expr {$st eq "ok" && [dict get $clean ok]}]
set gmsg [expr {$st eq "ok" ? [lvs::summary $clean] : $clean}]
puts "gate_lvs clean case: [expr {$good ? "passes" : "DOES NOT PASS"}]: $gmsg"

set st 0
foreach {c file cell pat} {
    sub_port lvs_sub_port nis_gm {Netlists match uniquely with port errors.*pin lists altered to match}
    sub_prop lvs_sub_prop nis_gm {Netlists match uniquely with property errors}
    pins     lvs_pins     mixer4 {pin lists altered to match}
} {
    lassign [reading $file] rs r
    if {$rs ne "ok"} {
        set line "FAULT gate_lvs_$c NOT caught (the report could not be read: $r)"
    } else {
        set bad [dict get $r bad]
        set why [expr {[dict exists $bad $cell] ? [join [dict get $bad $cell] "; "] : ""}]
        set others [lsearch -all -inline -not -exact [dict keys $bad] $cell]
        if {$good && ![dict get $r ok] && [regexp $pat $why]} {
            set also ""
            foreach o $others {
                append also "; also [expr {$o eq "final" ? "the final result" : $o}]: [join [dict get $bad $o] {, }]"
            }
            set line "FAULT gate_lvs_$c caught by lvs_read ($file.rpt: $cell: $why$also)"
        } elseif {!$good} {
            set line "FAULT gate_lvs_$c NOT caught (lvs_clean.rpt does not pass: $gmsg)"
        } else {
            set line "FAULT gate_lvs_$c NOT caught ($file.rpt: [lvs::summary $r])"
        }
    }
    if {![string match "*caught by*" $line]} { set st 1 }
    set fh [open [file join $fdir gate_lvs_$c.fault] w]; puts $fh $line; close $fh
    puts $line
}
exit $st
