#!/usr/bin/env tclsh
# layout_fault.tcl: planted layout faults, each on a copy of the cell's Tcl in
# build/fault/layout_<name>/, each required to fail its check. The copy is
# layout/<cell>.tcl with the patch tests/cases/patches/layout_fault/<name>.patch
# applied (faults/plant.tcl, plant::patch; issue 34): a patch that no longer
# applies makes the fault NOT caught, naming the patch, and runs no check.
#   and4_open     lo_and4: the drain of the lo0 driver nfet (XD0N) on a net of
#                 its own (lo0_open), i.e. lo0 opened between the driver's pfet
#                 and nfet: LVS must fail
#   div2_missize  lo_div2: the clocked nfet of latch A's true side (XAN2) drawn
#                 at half width (3 um instead of 6): LVS must fail (property error)
#   and4_spacing  lo_and4: the gap between the first two pfets (XR0P2, XR0P1)
#                 cut from 1.6 to 0.6 um, below the n-well spacing (nwell.2a,
#                 1.27 um): DRC must fail
#   dac_dig_short ctrl_dac: the nl bit pin (a register output, vddd levels:
#                 the only digital-domain nets in this cell, which has no vddd
#                 pin) strapped to vdda left of the pins (metal3 stubs, a metal2
#                 bar, two via2): LVS must fail. The statement of work's
#                 vddd-to-vdda short itself is dig_ana_short below, on rx_top.
#   dig_ana_short rx_top: the vddd rail (ctrl_reg's, left edge) strapped to the
#                 vdda rail (the spine) by an L of metal5 with a via4 on each:
#                 the statement of work's "digital supply shorted to the analog
#                 supply", literally: LVS must fail (the copy's "set here" is
#                 pointed at layout/, so the leaf cells come from there as usual)
#   rx_pocket_deleted rx_top: the deep n-well of ctrl_reg's pocket erased (its
#                 n-well and n-tap ring kept): the deep n-well check must fail
#                 (the pocket's p-well, vssd, would be the substrate, vssa)
#   nis_dnw_deleted nis_gm: every deep n-well pocket (the rects recorded in
#                 lay::dnw) erased after the routing: the deep n-well check
#                 (flow/layout_dnw.tcl, read from the built .mag) must fail
#   nis_ring_spacing nis_gm: in the PMOS deep n-well pocket, the offset-pair
#                 half XMPA2_1 placed 0.15 um over XMPA1_1's box (gap -0.15
#                 instead of 1.6), so the two n-tap guard rings come 0.21 um
#                 apart, below the diffusion spacing (diff/tap.3, 0.27 um):
#                 DRC must fail (it also trips met1.2 where XMPA2_1's gate
#                 strap meets XMPA1_1's ring tap; seen 2026-12-16: 5 diff/tap.3,
#                 16 met1.2). Moving the CG replica XMRCN towards its NMOS
#                 pocket's n-well ring gives only "Can't overlap those layers"
#                 (its p-well is its whole box), not a spacing rule.
# usage: tclsh faults/layout_fault.tcl ?NAME ...?   (default: all)
# Writes build/fault/layout_<name>.fault with one line
#   FAULT layout_<name> caught by layout_<drc|lvs|dnw> | FAULT layout_<name> NOT caught (...)
# A fault counts as caught only if the unmodified cell passes the same check
# in the same run.

set root [file normalize [file join [file dirname [info script]] ..]]
set check [file join $root flow layout_check.tcl]

source [file join $root faults plant.tcl]

# name -> {cell check}: the planted edit of each fault is the patch
# tests/cases/patches/layout_fault/<name>.patch (its header says what it
# plants), applied by plant::patch to a copy of layout/<cell>.tcl
set faults [dict create \
    and4_open         {lo_and4 lvs} \
    div2_missize      {lo_div2 lvs} \
    and4_spacing      {lo_and4 drc} \
    dac_dig_short     {ctrl_dac lvs} \
    nis_dnw_deleted   {nis_gm dnw} \
    dig_ana_short     {rx_top lvs} \
    rx_pocket_deleted {rx_top dnw} \
    nis_ring_spacing  {nis_gm drc} \
]
# rx_top's copy takes its leaf cells from layout/: its "set here" line (the
# folder of the script) pointed there; a relocation, not part of the fault
set here_line {set here [file dirname [file normalize [info script]]]}

# run layout_check.tcl; returns a dict drc -> PASS|FAIL|none, lvs -> ...
proc run_check {cell args} {
    catch {exec tclsh $::check $cell {*}$args 2>@1} out
    set r [dict create drc none lvs none dnw none text $out]
    foreach line [split $out \n] {
        if {[regexp {^LAYOUT \S+ (drc|lvs|dnw): .* (PASS|FAIL)$} $line -> k v]} { dict set r $k $v }
    }
    return $r
}

set names [expr {[llength $argv] ? $argv : [dict keys $faults]}]
file mkdir [file join $root build fault]
set good [dict create]
foreach name $names {
    set res [file join $root build fault layout_$name.fault]
    if {[catch {
        if {![dict exists $faults $name]} { error "unknown fault '$name'" }
        lassign [dict get $faults $name] cell what
        # the faulty copy first (a patch that no longer applies is an error
        # naming it: NOT caught, no check run): the cell's Tcl, patched, and
        # route.tcl side by side
        set dir [file join $root build fault layout_$name]
        file delete -force $dir; file mkdir $dir
        file copy [file join $root layout route.tcl] $dir
        set copy [file join $dir $cell.tcl]
        plant::patch [file join $root tests cases patches layout_fault $name.patch] \
            [file join $root layout $cell.tcl] $copy
        if {$cell eq "rx_top"} {
            set fh [open $copy]; set t [read $fh]; close $fh
            if {[string first $here_line $t] < 0} { error "layout/rx_top.tcl has no line '$here_line' to point at layout/" }
            set t [string map [list $here_line "set here [list [file join $root layout]]"] $t]
            set fh [open $copy w]; puts -nonewline $fh $t; close $fh
        }
        # the unmodified cell, once per cell
        if {![dict exists $good $cell]} {
            dict set good $cell [run_check $cell OUT=[file join $root build fault layout_good $cell]]
        }
        set g [dict get $good $cell]
        set b [run_check $cell SRC=[file join $dir $cell.tcl] OUT=[file join $dir out]]
        puts "layout fault $name ($cell, $what): good drc [dict get $g drc] lvs [dict get $g lvs] dnw [dict get $g dnw]; faulty drc [dict get $b drc] lvs [dict get $b lvs] dnw [dict get $b dnw]"
        if {[dict get $g $what] ne "PASS"} {
            set line "FAULT layout_$name NOT caught (the good $cell fails layout_$what too)"
        } elseif {[dict get $b $what] eq "FAIL" && ($what eq "drc" || [dict get $b drc] eq "PASS"
                   || ($what eq "dnw" && [dict get $b drc] ne "none"))} {
            # an LVS fault must come from a layout that built and passed DRC;
            # a deep n-well fault from one that built (a pocket without its
            # deep n-well may break DRC rules as well)
            set line "FAULT layout_$name caught by layout_$what"
        } else {
            set line "FAULT layout_$name NOT caught"
            puts [dict get $b text]
        }
    } msg]} {
        set line "FAULT layout_$name NOT caught (the fault run failed: $msg)"
    }
    set fh [open $res w]; puts $fh $line; close $fh
    puts $line
}
