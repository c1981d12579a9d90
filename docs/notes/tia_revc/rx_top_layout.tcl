# rx_top: layout of cells/rx_top.spice, the whole receiver: the seven laid-out
# leaf cells placed as subcells and routed. Run inside Magic with the sky130A
# tech. One Tcl file for the top (no rx_core layout cell: netgen flattens the
# schematic's rx_core level, which has no devices of its own); each leaf cell
# is built first in the same Magic session from its own layout/<cell>.tcl.
#
# Floorplan (y up; all leaf pins sit at the left edge of their cell):
#
#   +--------------------------------------------------------------+
#   | pins ifip ifin                TIA_I (tia, flipped: inputs low)|
#   |   vbn_rf vbp_rf  ---------- spine ---------------------------|
#   | rfp rfn ------------------->| nis_gm                          |
#   |          mixer4 (flipped) ->|                                 |
#   |  LO pocket: lo_div2 lo_and4 |  TIA_Q (tia)                    |
#   |  ckp ckn at the left edge   |                                 |
#   |  ibias, ifqp ifqn           |                                 |
#   |  ctrl_reg (vddd pocket) ----|-> ctrl_dac                      |
#   +--------------------------------------------------------------+
#
#  - nis_gm, the two TIAs and ctrl_dac are left-aligned at x = X1; a vertical
#    routing spine left of X1 holds metal4 verticals (vdda and vssa rails, the
#    five bias currents, the mixer outputs, nis_gm's outputs); horizontals are
#    metal3, verticals metal4, so any horizontal may cross any vertical.
#  - RF input: rfp/rfn run straight from the left edge into nis_gm's pins,
#    equal length, 5 um apart.
#  - mixer4 sits left of the spine at mid-height between the two TIAs' input
#    pins, upside down (its LO tracks face lo_and4 below, its outputs face the
#    TIAs): the I pair goes up to TIA_I (flipped, inputs near its bottom), the Q
#    pair down to TIA_Q, mirror images about the mixer's output centre (the
#    mixer's ip+in and qp+qn tracks have the same centre).
#  - nis_gm outp/outn come down the spine on 3 um metal4 onto the mixer's rfp
#    (from the free right half of its rfp track) and rfn (its right-end pin).
#  - lo_and4 stands rotated (clockwise 90) below the mixer, its pin edge up:
#    lo0..lo3 go straight up on metal4 into the mixer's LO tracks. The outer
#    lengths differ by one track pitch (lo0 longest, 10.8 um more than lo3),
#    which is exactly what the mixer's inner gate risers differ the other way
#    (lo3's 10.8 um longer): lo_and4 output to switch gate is the same for all
#    four phases.
#  - lo_div2 left of lo_and4, its clock pins ckp/ckn at the left edge.
#  - ctrl_reg at the bottom left, the farthest place from the RF input and the
#    mixer; its 11 outputs run up the left edge and across into ctrl_dac.
#
# Supplies: vdda/vssa 6 um metal4 rails in the spine; vddlo/vsslo and
# vddd/vssd 3 um metal4 rails at the left edge. The leaf cells tie their
# n-channel bodies to the p-substrate, which is one node for the whole die:
# vssa (mixer4's vbn, nis_gm, tia, ctrl_dac), vsslo (lo cells) and vssd
# (ctrl_reg) would all be that node. The LO cells and ctrl_reg therefore sit
# in deep n-well pockets of their own, drawn here around the cells (dnwell, an
# n-well ring with an n-tap ring as in layout/route.tcl lay::dnw_end): the
# pocket's p-well is vsslo resp. vssd, its n-well joins the cells' own n-wells
# (vddlo resp. vddd). The substrate stays vssa.

# State (2026-12-20, the TIA of revision C, issue 45): drc(full) 0 errors by
# Magic's own count (drc list count total; before the pockets' n-tap rings had
# contacts on all four sides it was 4 nwell.4, which drc listall why did not
# list); LVS against cells/rx_top.spice (hierarchical: each leaf cell matched,
# rx_core flattened): circuits match uniquely, no property errors, pins
# equivalent; deep n-well check PASS (make layout-rx_top 114-127 s wall on a
# shared machine: build+drc 61-87 s, extract 45-50 s). Bounding box
# 1832.7 x 668.0 um = 1.22 mm2 against 0.59 mm2 of leaf cells (the two TIAs
# 318.4 x 120.9 um each; revision B's were 999.5 x 253.3 um and the box
# 1832.7 x 932.9 um = 1.71 mm2): the rows are as long as nis_gm (1361 um)
# and ctrl_dac (1051 um), and the left column (lo_div2 309 um, ctrl_reg
# 379 um wide) stands beside the TIAs.

# --- the leaf cells, each from its own Tcl file, in this session ---
set here [file dirname [file normalize [info script]]]
foreach c {nis_gm mixer4 tia ctrl_dac lo_div2 lo_and4 ctrl_reg} {
    set before [info globals]
    if {[namespace exists ::lay]} { array unset ::lay::ytop }
    source [file join $here $c.tcl]
    # the leaf scripts keep their state in globals: drop it before the next one
    foreach g [info globals] {
        if {$g ni $before && $g ne "before"} { unset -nocomplain ::$g }
    }
}

namespace eval top {
    variable G 15.0      ;# between stacked cells
    variable X1 472.0    ;# left edge of nis_gm, the TIAs and ctrl_dac
    variable bb          ;# cell -> local bbox {x1 y1 x2 y2}
    variable pin         ;# cell,net -> local pin centre {x y}
    variable at          ;# instance -> {cell orient dx dy}
}

# local bounding box and port centres of a built leaf cell
proc top::learn {cell} {
    variable bb; variable pin
    load $cell
    select top cell
    set bb($cell) [lmap v [box values] {expr {$v * 0.005}}]
    for {set i 1} {$i <= [port last]} {incr i} {
        set n [port $i name]
        select clear
        findlabel $n
        lassign [lmap v [box values] {expr {$v * 0.005}}] a b c d
        set pin($cell,$n) [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
    }
}

# orientation of a local point: N, V (upside down), R (clockwise 90)
proc top::orient {o x y} {
    switch $o {
        N { return [list $x $y] }
        V { return [list $x [expr {-$y}]] }
        R { return [list $y [expr {-$x}]] }
    }
}
proc top::obox {cell o} {
    variable bb
    lassign $bb($cell) a b c d
    lassign [orient $o $a $b] x1 y1
    lassign [orient $o $c $d] x2 y2
    return [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
# place instance inst of cell, orientation o, bbox lower left at X Y
proc top::place {inst cell o X Y} {
    variable at
    lassign [obox $cell $o] x1 y1 x2 y2
    lay::setbox $X $Y $X $Y
    getcell $cell
    identify $inst
    select cell $inst
    switch $o { V { upsidedown } R { clockwise 90 } }
    select cell $inst
    move to [lay::q $X]um [lay::q $Y]um
    set at($inst) [list $cell $o [expr {$X - $x1}] [expr {$Y - $y1}]]
}
# absolute pin centre of an instance
proc top::p {inst net} {
    variable at; variable pin
    lassign $at($inst) cell o dx dy
    lassign [orient $o {*}$pin($cell,$net)] x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}
proc top::px {inst net} { return [lindex [p $inst $net] 0] }
proc top::py {inst net} { return [lindex [p $inst $net] 1] }
# absolute bbox of an instance
proc top::ib {inst} {
    variable at
    lassign $at($inst) cell o dx dy
    lassign [obox $cell $o] a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# metal3 horizontal, metal4 vertical, via3 over the overlap of the two
proc top::h {y x1 x2 w} {
    set h [expr {$w / 2.0}]
    lay::rect metal3 [expr {min($x1,$x2)}] [expr {$y - $h}] [expr {max($x1,$x2)}] [expr {$y + $h}]
}
proc top::v {x y1 y2 w} {
    set h [expr {$w / 2.0}]
    lay::rect metal4 [expr {$x - $h}] [expr {min($y1,$y2)}] [expr {$x + $h}] [expr {max($y1,$y2)}]
}
proc top::via {x y wv wh} {
    set a [expr {$wv / 2.0 - 0.09}]; set b [expr {$wh / 2.0 - 0.09}]
    lay::rect via3 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}
# a pin of a cell on its left edge reached by a horizontal from xv (vertical
# of width wv there): the line is w wide up to 1 um before the cell, then the
# pin's 0.5 um into it
proc top::tolpin {inst net xv wv {w 0.5}} {
    set x [px $inst $net]; set y [py $inst $net]
    set xe [expr {$x - 0.3}]
    h $y [expr {$xv - $wv / 2.0}] [expr {$xe - 1.0}] $w
    h $y [expr {$xe - 1.0}] [expr {$x + 0.2}] 0.5
    via $xv $y $wv [expr {min($w, $wv < 0.5 ? 0.5 : $w)}]
}
# vertical at xv of width wv from y1 to y2, covering horizontals of width wh
proc top::vert {xv y1 y2 wv {wh 0.5}} {
    set e [expr {$wh / 2.0}]
    v $xv [expr {min($y1,$y2) - $e}] [expr {max($y1,$y2) + $e}] $wv
}
# a pin label (port) on a small patch of layer at x y
proc top::pinlabel {name layer x y idx} {
    lay::setbox [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint $layer
    label $name c $layer
    port make $idx
}

# the deep n-well of a pocket with its n-well ring and n-tap ring, the ring
# that lay::dnw_end n draws (lay::ntapring in layout/route.tcl: n-tap contacts
# on all four sides; contacts on the left and right only left the top and
# bottom strips of these 300 um wide pockets without a tap in Magic's middle
# DRC region: 4 nwell.4 errors, which drc listall why did not list)
proc top::pocket {x1 y1 x2 y2} {
    lay::rect dnwell $x1 $y1 $x2 $y2
    lay::ntapring $x1 $y1 $x2 $y2
}

foreach c {nis_gm mixer4 tia ctrl_dac lo_div2 lo_and4 ctrl_reg} { top::learn $c }

lay::begin rx_top
set G $top::G; set X1 $top::X1

# --- placement: the right-hand stack, nis_gm at y = 0 .. ---
lassign $top::bb(nis_gm) - ny1 - ny2
top::place XGM nis_gm N $X1 $ny1
set nisTop [lindex [top::ib XGM] 3]; set nisBot [lindex [top::ib XGM] 1]
lassign [top::obox tia V] - - - th
set th [expr {[lindex [top::obox tia N] 3] - [lindex [top::obox tia N] 1]}]
top::place XTI tia V $X1 [expr {$nisTop + $G}]
top::place XTQ tia N $X1 [expr {$nisBot - $G - $th}]
set dh [expr {[lindex $top::bb(ctrl_dac) 3] - [lindex $top::bb(ctrl_dac) 1]}]
top::place XDAC ctrl_dac N $X1 [expr {[lindex [top::ib XTQ] 1] - $G - $dh}]

# --- mixer4, upside down, its output centre midway between the TIA inputs ---
set yI [expr {([top::py XTI inp] + [top::py XTI inn]) / 2.0}]
set yQ [expr {([top::py XTQ inp] + [top::py XTQ inn]) / 2.0}]
set yc [expr {($yI + $yQ) / 2.0}]
# local output centre of the mixer (ip..in), upside down
set mloc [expr {-([lindex $top::pin(mixer4,ip) 1] + [lindex $top::pin(mixer4,in) 1]) / 2.0}]
lassign [top::obox mixer4 V] mx1 my1 mx2 my2
set mixW [expr {$mx2 - $mx1}]
# lo_and4 rotated below: its LO pins' centre under the mixer's centre
lassign [top::obox lo_and4 R] ax1 ay1 ax2 ay2
set div2W [expr {[lindex $top::bb(lo_div2) 2] - [lindex $top::bb(lo_div2) 0]}]
set xL 31.0                                  ;# left edge of lo_div2 and ctrl_reg
set xA [expr {$xL + $div2W + 8.0}]           ;# lo_and4 left edge
set locx [expr {([lindex [top::orient R {*}$top::pin(lo_and4,lo0)] 0] + [lindex [top::orient R {*}$top::pin(lo_and4,lo3)] 0]) / 2.0}]
set xmc [expr {$xA - $ax1 + $locx}]          ;# LO pins' centre, absolute
set xM [expr {$xmc - $mixW / 2.0}]           ;# mixer left edge
top::place XMIX mixer4 V $xM [expr {$yc - $mloc + $my1}]
set mixB [top::ib XMIX]
# lo_and4 top 17 um below the mixer (pocket ring + the input/supply lines)
set aTop [expr {[lindex $mixB 1] - 17.0}]
top::place XAND lo_and4 R $xA [expr {$aTop - ($ay2 - $ay1)}]
# lo_div2 left of it, its top below the lines to lo_and4's inputs
set d2h [expr {[lindex $top::bb(lo_div2) 3] - [lindex $top::bb(lo_div2) 1]}]
top::place XDIV lo_div2 N $xL [expr {$aTop - 2.0 - $d2h}]
# ctrl_reg at the bottom left, bottom 5.6 um above ctrl_dac's
set daB [top::ib XDAC]
top::place XREG ctrl_reg N $xL [expr {[lindex $daB 1] + 5.6}]

# --- pockets: LO cells (vsslo) and ctrl_reg (vssd) ---
set aB [top::ib XAND]; set dB [top::ib XDIV]; set rB [top::ib XREG]
top::pocket [expr {$xL - 4}] [expr {min([lindex $aB 1], [lindex $dB 1]) - 4}] \
    [expr {[lindex $aB 2] + 4}] [expr {$aTop + 11.0}]
top::pocket [expr {$xL - 4}] [expr {[lindex $rB 1] - 4}] [expr {[lindex $rB 2] + 4}] [expr {[lindex $rB 3] + 4}]

# --- spine verticals (x) ---
array set xs {
    outp 420.0 outn 425.0 ip 429.75 in 432.25 qp 434.75 qn 437.25
    iref_id 439.5 iref_cg 441.0 iref_ls 442.5 ivc_nl 444.0 ivc_lin 445.5
    ifqp 447.5 ifqn 449.0 ibias 451.0 vssa 456.0 vdda 464.0
}
set wrail 6.0

# mixer tracks (absolute y) and their right ends
proc my {net} { return [top::py XMIX $net] }
set mR [lindex $mixB 2]
set mxEnd [expr {$mR - 1.0}]                  ;# the tracks end 1 um inside (rfn pin beyond)
set xMid [expr {[lindex $mixB 0] + 1.3 + ($mR - 1.3 - [lindex $mixB 0] - 1.3) / 2.0}]

# nis_gm outputs -> mixer rf tracks: 3 um metal4 down the spine; rfp from the
# free right half of its track, rfn at its right-end pin
foreach {o r} {outp rfp outn rfn} {
    set yr [my $r]; set yo [top::py XGM $o]
    set x0 [expr {$r eq "rfp" ? $xMid - 4.0 : $mxEnd - 2.0}]
    top::h $yr $x0 [expr {$xs($o) + 1.5}] 3.0
    top::via $xs($o) $yr 3.0 3.0
    # the wide line stops short of nis_gm's neighbouring pins: 1.5 um, offset up
    set yw [expr {$yo + 0.35 + 0.25}]
    top::h $yw [expr {$xs($o) - 1.5}] [expr {$X1 - 1.3}] 1.5
    top::h $yo [expr {$X1 - 1.8}] [expr {[top::px XGM $o] + 0.2}] 0.5
    top::via $xs($o) $yw 3.0 1.5
    top::v $xs($o) [expr {$yr - 1.5}] [expr {$yw + 0.75}] 3.0
}
# mixer outputs -> TIA inputs; I up, Q down
foreach {m t tp} {ip XTI inp in XTI inn qp XTQ inp qn XTQ inn} {
    set ym [my $m]
    top::h $ym [expr {$mxEnd - 2.0}] [expr {$xs($m) + 0.75}] 3.0
    top::via $xs($m) $ym 1.5 3.0
    top::tolpin $t $tp $xs($m) 1.5
    top::v $xs($m) [expr {$ym - 1.5}] [top::py $t $tp] 1.5
    top::vert $xs($m) $ym [top::py $t $tp] 1.5 3.0
}
# mixer body (substrate) to vssa
set ym [my vbn]
top::h $ym [expr {$mxEnd - 2.0}] [expr {$xs(vssa) + $wrail / 2.0}] 3.0
top::via $xs(vssa) $ym $wrail 3.0

# bias currents ctrl_dac -> nis_gm
foreach n {iref_id iref_cg iref_ls ivc_nl ivc_lin} {
    top::tolpin XDAC $n $xs($n) 0.8
    top::tolpin XGM $n $xs($n) 0.8
    top::vert $xs($n) [top::py XDAC $n] [top::py XGM $n] 0.8
}
# analog rails
set yl {}; set yh {}
foreach n {vssa vdda} {
    set ys {}
    foreach i {XDAC XTQ XGM XTI} {
        top::tolpin $i $n $xs($n) $wrail
        lappend ys [top::py $i $n]
    }
    if {$n eq "vssa"} { lappend ys [my vbn] }
    set top_y [expr {[lindex [top::ib XTI] 3] + 2.0}]
    top::v $xs($n) [expr {[tcl::mathfunc::min {*}$ys] - 1.5}] $top_y $wrail
}
# TIA_Q outputs: down the spine, then to the left edge below the LO pocket,
# at least 40 um below lo_and4 and 1 um clear of the lines to ctrl_dac's and
# ctrl_reg's pins, which cross the same x range (with the 125 um tall TIA of
# revision C, aB - 40 and aB - 42 fell on ctrl_dac pins' lines: met3.2)
set avoid {}
foreach {i c} {XDAC ctrl_dac XREG ctrl_reg} {
    foreach k [array names top::pin $c,*] { lappend avoid [top::py $i [lindex [split $k ,] 1]] }
}
set yb [expr {[lindex $aB 1] - 40.0 + 2.0}]
# ibias takes the same way from ctrl_dac's pin (spine x 451): straight left
# at its pin's height, as before, it crossed the LO pocket's vddlo/vsslo
# lines once the shorter TIAs brought ctrl_dac up beside the pocket
foreach {n i pn} {ifqp XTQ outp ifqn XTQ outn ibias XDAC ibias} {
    top::tolpin $i $pn $xs($n) 0.8
    set yb [expr {$yb - 2.0}]
    while {[llength [lmap a $avoid {expr {abs($a - $yb) < 1.0 ? 1 : [continue]}}]]} { set yb [expr {$yb - 0.5}] }
    top::vert $xs($n) [top::py $i $pn] $yb 0.8
    top::h $yb 0.0 [expr {$xs($n) + 0.4}] 0.5
    top::via $xs($n) $yb 0.8 0.5
    set pinat($n) [list 0.3 $yb]
}
# straight to the left edge: RF input, TIA_I outputs, body pins
foreach {n i pn} {rfp XGM rfp rfn XGM rfn ifip XTI outp ifin XTI outn vbn_rf XGM vbn_rf
                   vbp_rf XGM vbp_rf} {
    set y [top::py $i $pn]
    set w [expr {$n in {rfp rfn} ? 1.5 : 0.5}]
    top::h $y 0.0 [expr {[top::px $i $pn] - 1.3}] $w
    top::h $y [expr {[top::px $i $pn] - 1.8}] [expr {[top::px $i $pn] + 0.2}] 0.5
    set pinat($n) [list 0.3 $y]
}

# --- LO path ---
# lo_and4 pins on its top edge: up on metal4; lo0..lo3 straight into the
# mixer's LO tracks, the inputs and supplies to horizontals going left
set aTopPin [expr {$aTop}]
foreach n {lo0 lo1 lo2 lo3} {
    set x [top::px XAND $n]
    lay::rect metal3 [expr {$x - 0.25}] [expr {$aTop - 0.3}] [expr {$x + 0.25}] [expr {$aTop + 0.9}]
    top::via $x [expr {$aTop + 0.5}] 0.5 0.5
    set yt [my $n]
    top::v $x [expr {$aTop + 0.25}] [expr {$yt + 0.25}] 0.5
    lay::rect metal3 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
    top::via $x $yt 0.5 0.5
}
# horizontals above lo_and4: y for each net, then the left-edge channel
array set lx {vddlo 3.5 vsslo 8.0 i 11.5 q 12.75 ib 14.0 qb 15.25}
set k 0
foreach n {q ib qb i vddlo vsslo} {
    set x [top::px XAND $n]
    set yh [expr {$aTop + 2.0 + 1.5 * $k}]
    lay::rect metal3 [expr {$x - 0.25}] [expr {$aTop - 0.3}] [expr {$x + 0.25}] [expr {$aTop + 0.9}]
    top::via $x [expr {$aTop + 0.5}] 0.5 0.5
    top::v $x [expr {$aTop + 0.25}] [expr {$yh + 0.25}] 0.5
    set wv [expr {$n in {vddlo vsslo} ? 3.0 : 0.5}]
    top::h $yh [expr {$lx($n) - $wv / 2.0}] [expr {$x + 0.25}] 0.5
    top::via $x $yh 0.5 0.5
    top::via $lx($n) $yh $wv 0.5
    # lo_div2's pin of the same net
    top::tolpin XDIV $n $lx($n) $wv
    top::vert $lx($n) [top::py XDIV $n] $yh $wv
    incr k
}
set pinat(vddlo) [list $lx(vddlo) [expr {$aTop + 2.0 + 1.5 * 4}]]
set pinat(vsslo) [list $lx(vsslo) [expr {$aTop + 2.0 + 1.5 * 5}]]
foreach n {ckp ckn} {
    set y [top::py XDIV $n]
    top::h $y 0.0 [expr {[top::px XDIV $n] + 0.2}] 0.5
    set pinat($n) [list 0.3 $y]
}

# --- control: ctrl_reg -> ctrl_dac up the left edge; serial pins and the
# digital supply at the left edge ---
set k 0
foreach n {nl id3 id2 id1 id0 vc5 vc4 vc3 vc2 vc1 vc0} {
    set x [expr {10.5 + 1.2 * $k}]
    top::tolpin XREG $n $x 0.5
    top::tolpin XDAC $n $x 0.5
    top::vert $x [top::py XREG $n] [top::py XDAC $n] 0.5
    incr k
}
foreach n {sdi sclk csn rst_n} {
    set y [top::py XREG $n]
    top::h $y 0.0 [expr {[top::px XREG $n] + 0.2}] 0.5
    set pinat($n) [list 0.3 $y]
}
foreach {n x} {vddd 3.0 vssd 7.5} {
    top::tolpin XREG $n $x 3.0
    set y [top::py XREG $n]
    top::v $x [expr {[lindex $rB 1]}] [expr {[lindex $rB 3]}] 3.0
    set pinat($n) [list $x [lindex $rB 1]]
}
set pinat(vssa) [list $xs(vssa) [expr {[lindex [top::ib XTI] 3] + 1.0}]]
set pinat(vdda) [list $xs(vdda) [expr {[lindex [top::ib XTI] 3] + 1.0}]]

# --- pins, in the netlist's order ---
set idx 1
foreach n {rfp rfn ckp ckn ifip ifin ifqp ifqn sdi sclk csn rst_n ibias
           vdda vssa vbn_rf vbp_rf vddlo vsslo vddd vssd} {
    lassign $pinat($n) x y
    set layer [expr {$n in {vdda vssa vddlo vsslo vddd vssd} ? "metal4" : "metal3"}]
    top::pinlabel $n $layer $x $y $idx
    incr idx
}
select top cell
puts "RXTOP bbox [lmap v [box values] {expr {$v * 0.005}}]"
# each placed leaf cell's box (um), for the area cross-check (flow/area.tcl)
foreach inst [lsort [array names top::at]] {
    puts "RXTOP cell $inst [lindex $top::at($inst) 0] [top::ib $inst]"
}
