#!/usr/bin/env tclsh
# layout_fault.tcl: planted layout faults, each on a copy of the cell's Tcl in
# build/fault/layout_<name>/, each required to fail its check.
#   and4_open     lo_and4: the drain of the lo0 driver nfet (XD0N) on a track of
#                 its own, i.e. lo0 opened between the driver's pfet and nfet:
#                 LVS must fail
#   div2_missize  lo_div2: the clocked nfet of latch A's true side (XAN2) drawn
#                 at half width (3 um instead of 6): LVS must fail (property error)
#   and4_spacing  lo_and4: the gap between the first two pfets (XR0P2, XR0P1)
#                 cut from 1.6 to 0.6 um, below the n-well spacing (nwell.2a,
#                 1.27 um): DRC must fail
#   dac_dig_short ctrl_dac: the nl bit pin (a register output, vddd levels:
#                 the only digital-domain nets in this cell, which has no vddd
#                 pin) strapped to vdda left of the pins (metal3 stubs, a metal2
#                 bar, two via2): LVS must fail. The brief's vddd-to-vdda short
#                 itself is dig_ana_short below, on rx_top.
#   dig_ana_short rx_top: the vddd rail (ctrl_reg's, left edge) strapped to the
#                 vdda rail (the spine) by an L of metal5 with a via4 on each:
#                 the brief's "digital supply shorted to analog", literally:
#                 LVS must fail (the leaf cells come from layout/ as usual)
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

# name -> {cell check {from to ...}}: text substitutions on the cell's Tcl
set faults [dict create \
    and4_open [list lo_and4 lvs [list \
        {lay::fet XD${k}N  n 18 6  lo$k} \
        {lay::fet XD${k}N  n 18 6  [expr {$k == 0 ? "lo0_open" : "lo$k"}]}]] \
    div2_missize [list lo_div2 lvs [list \
        {lay::fet ${X}N2 n 6 3} \
        {lay::fet ${X}N2 n [expr {$X eq "XA" ? 3 : 6}] 3}]] \
    and4_spacing [list lo_and4 drc [list \
        {    lay::fet XR${k}P2} \
        "    set lay::gap \[expr {\$k == 0 ? 0.6 : 1.6}\]\n    lay::fet XR\${k}P2" \
        {    lay::fet XR${k}P1} \
        "    set lay::gap 1.6\n    lay::fet XR\${k}P1"]] \
    dac_dig_short [list ctrl_dac lvs [list \
        {lay::route $pins} {lay::route $pins
foreach n {nl vdda} {
    lay::rect metal3 -3.3 [expr {$lay::ytop($n) - 0.25}] -1.3 [expr {$lay::ytop($n) + 0.25}]
    lay::via2 -3.0 $lay::ytop($n)
}
lay::rect metal2 -3.15 $lay::ytop(nl) -2.85 $lay::ytop(vdda)}]] \
    nis_dnw_deleted [list nis_gm dnw [list \
        {lay::route $pins} {lay::route $pins
foreach d $lay::dnw {
    lassign $d x1 y1 x2 y2
    lay::setbox $x1 $y1 $x2 $y2
    erase dnwell
}}]] \
    dig_ana_short [list rx_top lvs [list \
        {set here [file dirname [file normalize [info script]]]} \
        "set here [list [file join $root layout]]" \
        {# --- pins, in the netlist's order ---} {# planted: the vddd rail strapped to the vdda rail on metal5 (unused
# elsewhere): via4 on each rail, an L of metal5 over ctrl_reg and ctrl_dac (2 um: via4 1.2 + metal5 enclosure)
set y0 [expr {[lindex $rB 1] + 10.0}]
set y1 [expr {[top::py XDAC vdda] + 10.0}]
foreach {x y} [list 3.0 $y0 $xs(vdda) $y1] { lay::rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] }
lay::rect metal5 2.0 [expr {$y0 - 1.0}] [expr {$xs(vdda) + 1.0}] [expr {$y0 + 1.0}]
lay::rect metal5 [expr {$xs(vdda) - 1.0}] [expr {$y0 - 1.0}] [expr {$xs(vdda) + 1.0}] [expr {$y1 + 1.0}]
# --- pins, in the netlist's order ---}]] \
    rx_pocket_deleted [list rx_top dnw [list \
        {set here [file dirname [file normalize [info script]]]} \
        "set here [list [file join $root layout]]" \
        {# --- spine verticals (x) ---} {# planted: the deep n-well of ctrl_reg's pocket erased (ring kept)
lay::setbox [expr {$xL - 4}] [expr {[lindex $rB 1] - 4}] [expr {[lindex $rB 2] + 4}] [expr {[lindex $rB 3] + 4}]
erase dnwell
# --- spine verticals (x) ---}]] \
    nis_ring_spacing [list nis_gm drc [list \
        {    lay::fet ${X1}_1 plvt} \
        "    set lay::gap \[expr {\$X1 eq \"XMPA1\" ? -0.15 : 1.6}\]\n    lay::fet \${X1}_1 plvt" \
        {    lay::fet ${X2}_1 plvt} \
        "    set lay::gap 1.6\n    lay::fet \${X2}_1 plvt"]] \
]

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
        lassign [dict get $faults $name] cell what subs
        # the unmodified cell, once per cell
        if {![dict exists $good $cell]} {
            dict set good $cell [run_check $cell OUT=[file join $root build fault layout_good $cell]]
        }
        set g [dict get $good $cell]
        # the faulty copy: the cell's Tcl and route.tcl side by side
        set dir [file join $root build fault layout_$name]
        file delete -force $dir; file mkdir $dir
        file copy [file join $root layout route.tcl] $dir
        set fh [open [file join $root layout $cell.tcl]]; set t [read $fh]; close $fh
        foreach {from to} $subs {
            if {[string first $from $t] < 0} { error "fault not planted: '$from' not in layout/$cell.tcl" }
            set t [string map [list $from $to] $t]
        }
        set fh [open [file join $dir $cell.tcl] w]; puts -nonewline $fh $t; close $fh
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
