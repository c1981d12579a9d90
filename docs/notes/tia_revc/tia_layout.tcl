# tia: layout of cells/tia.spice (differential transimpedance amplifier, one IF
# channel, revision C), analog supply vdda/vssa only. Run inside Magic with the
# sky130A tech; sources layout/route.tcl (device generators, channel routing).
#
# State (2026-12-20, revision C, issue 45): drc(full) 0 errors; LVS against
# cells/tia.spice (84 devices): circuits match uniquely, no property errors,
# pins equivalent (make layout-tia 20-33 s wall on a shared machine:
# build+drc 13-24 s, extract 6-9 s); bounding box 318.4 x 120.9 um =
# 0.0385 mm2 (revision B's one row: 999.5 x 253.3 um = 0.253 mm2). The MiM
# field is 318.9 x 93.2 um and covers both device rows; the two channels take
# the rest of the height (12-14 um each). Pins on the left edge, on the
# innermost top tracks, two track pitches apart (rx_top draws 0.5 um lines
# to them). make pex-tia: 532 devices (each MiM unit, gate-cap row and
# resistor fold its own), 1627 C (9.28 pF), 1288 R on inp inn outp outn.
# make tia-pex.tt.27 on this layout: see docs/notes/2026-12-20-tia-revc-layout.md
# (the input CM loop's settling is what the parasitics move most: psrc, the
# sources' gate node, is the node it minds).
# The kit generator's cell names are hashes of their parameters, and two
# parameter sets collided here (an nfet W=4 L=1 got the cell of W=8 nf=2 L=1,
# Magic 8.3.629): XMS is therefore drawn as two rows of one finger.
#
# Floorplan (two-dimensional; y up):
#
#   +------------------------------------------------------------------+
#   | pins  top channel: metal3 tracks (packed), MiM exits on metal4   |
#   |  upper row: output stages, level shifters, input pairs (A halves)|
#   |    the input CM loop and the pair tails, input pairs (B halves), |
#   |    level shifters, output stages (mirror)                        |
#   |  ............ MiM field over both rows ........................  |
#   |  lower row: input gate caps, Rf, the CMFB averaging and class-AB |
#   |    bias resistors, the bias chain and its filters, output CMFB   |
#   |       bottom channel: metal3 tracks (packed)                     |
#   +------------------------------------------------------------------+
#   MiM field, left to right: XCC1 over XCMF1 | XCF1/XCF1B 3 x 3 |
#   XCS1/XCS1B over XCAB1/XCAB1B || the mirror (XCAB2 ... XCC2)
#
#  - One pair of channels for two device rows (route.tcl's options ydev,
#    yalign, gdir, rdir): the upper row's devices stand on y = +G/2 and every
#    one of their connections (source/drain columns, gate, guard ring) goes up
#    to the top channel; the lower row's hang from y = -G/2 and go down. A net
#    in both channels gets a metal2 feedthrough at the right end.
#  - Channel tracks packed (route.tcl lay::pack: nets whose spans do not
#    overlap share a track), tracks TP apart and TW wide.
#  - The MiM field: every MiM of the cell, drawn here (not by the kit's
#    generator) as arrays of 30 x 30 um units over the two device rows, which
#    use li, metal1 and metal2 only. Each netlist pair cap_mim_m3_1 /
#    cap_mim_m3_2 on the same nets with the plates swapped (XCF1 / XCF1B,
#    XCS1 / XCS1B, XCAB1 / XCAB1B and their mirrors) is one stacked array:
#    metal3 and metal5 plates on one net (the netlist's second terminal of
#    the m3_1 device), the shared metal4 plate on the other (its first
#    terminal; Magic's extraction names the capm / capm2 side first). For
#    XCF1 that is metal4 = inp between metal3 = metal5 = outn: the input
#    node is shielded by the output on both sides. The metal3 and metal5
#    plates meet on a metal4 island beside the array (via3 under, via4 over);
#    the metal4 plate and the island leave on metal4 to the channel (an array
#    touching the field's top edge to the top channel, one touching the
#    bottom edge to the bottom channel). Magic extracts each unit as its own
#    device; netgen merges them back into m=.
#  - Mirror: the two halves of the differential circuit are mirror images
#    about the centre of each row (input pairs XM1/XM2 and XMP1/XMP2 in halves
#    placed A B | CM loop and tails | B A: common centroid in x); the CM loop
#    in the middle is one block, not mirrored.

source [file join [file dirname [info script]] route.tcl]

set pins {inp inn outp outn vdda vssa}

# ---------------------------------------------------------------- sizes ---
# Every size of the layout in one place (cells/tia.spice revision C).
# FETs: {type W_row nf_row rows L}: one generator call with rows (m) rows of
# nf_row fingers, W_row per row; netgen merges the rows (W summed).
set FET {
    XMSP  {plvt  24  4 4 0.5}
    XMOP  {plvt  30  6 5 0.5}
    XMON  {n     25  5 4 0.5}
    XMF   {plvt  20  2 1 0.5}
    XMFS  {p      6  1 1 1}
    XMPh  {plvt 100 10 4 0.5}
    XMh   {nlvt 100 10 3 0.25}
    XMT   {n     30  3 1 1}
    XMPT  {p     25  1 1 1}
    XMPTF {p     52  4 1 1}
    XMNB  {n      2  1 1 1}
    XMNB2 {n     27  3 1 0.5}
    XMPB  {n      2  1 1 1}
    XMPD  {p      4  1 1 1}
    XMCT  {n      4  1 1 1}
    XMC   {nlvt   4  1 1 0.5}
    XMCD  {p      4  1 1 1}
    XMET  {n      6  1 1 1}
    XME   {nlvt  20  4 1 1}
    XMED  {plvt  20  4 1 1}
    XMS   {n      8  1 2 1}
    XMQ   {n      4  1 1 1}
    XQP   {p      4  1 1 1}
    XQR   {n      3  1 1 1}
    XQD   {plvt   4  1 1 0.5}
}
# gate caps W=10 L=10: {type {nf_row rows} ...}: one generator call per
# part (name_1, name_2 ...), nf_row fingers in rows rows; at most 3 fingers
# a row, so that no n-diffusion lies 15 um or more from the ring's tap (LU.2)
set GCAP {
    XCNF  {n {2 4}}
    XCNF2 {n {1 4}}
    XCPF  {p {1 4}}
    XCV   {n {3 4} {2 4}}
    XCI   {n {2 3}}
    XCE   {n {1 1}}
}
# poly resistors: {kind l nx}: kind x = res_xhigh_po_0p69, h = res_high_po_0p69;
# nx even: folded (the generator's snake), both ends at the bottom; nx 1:
# straight (lay::resj; the snake of the short ones came out narrower)
set RES {
    XRB   {x  19   2}
    XRNF  {x 200   6}
    XRB2  {x  24   2}
    XRNF2 {x 200   6}
    XRPF  {x 200   6}
    XRV   {x 150   4}
    XRAB  {x  60   2}
    XRS   {x  30   2}
    XRI   {x  30   2}
    XRZ   {h   2   1}
    XRF   {h  13.15 2}
    XRSP  {h   2.07 1}
    XRD   {h  19   2}
    XRQ   {h   3   2}
    XRQD  {h  75.3 2}
}
# MiM arrays: {units_m3_1 units_m3_2 nx ny w}
set MIM {
    XCF  {9 9 3 3 30}
    XCS  {2 1 1 2 30}
    XCAB {1 1 1 1 30}
    XCC  {1 0 1 1 22}
    XCMF {1 0 1 1 7}
}
set G 2.0        ;# between the two device rows
set UP 30.9      ;# MiM unit pitch (30 um units, capm spacing 0.9 um; capm.2a 0.84)
set lay::tp 0.65 ;# channel track pitch and width (this cell only)
set lay::tw 0.34
set lay::pack 1

# ------------------------------------------------------------- helpers ---
proc fetx {name key a b g body} {
    lassign [dict get $::FET $key] type w nf m l
    if {$m == 1} {
        lay::fet $name $type $w $nf $a $b $g $body $::dir $::dir $l
    } else {
        lay::fetm $name $type $w $nf $m $a $b $g $body $::dir $::dir $l
    }
}
proc gcap {name key g body} {
    set parts [lassign [dict get $::GCAP $key] type]
    set k 0
    foreach p $parts {
        lassign $p nf m
        set nm [expr {[llength $parts] > 1 ? "${name}_[incr k]" : $name}]
        lay::fetm $nm $type [expr {10 * $nf}] $nf $m $body $body $g $body $::dir $::dir 10
    }
}
proc res {name key n1 n2} {
    lassign [dict get $::RES $key] k l nx
    set gen [dict get {x sky130_fd_pr__res_xhigh_po_0p69 h sky130_fd_pr__res_high_po_0p69} $k]
    if {$nx == 1} {
        lay::resj $name $gen $l $n1 $n2 vssa $::dir
    } else {
        lay::resu $name $gen $l $nx $n1 $n2 vssa $::dir
    }
}
# start a device row: up (stands on +G/2, connections up) | down
proc row {d} {
    set ::dir $d
    set lay::cursor 0.0
    if {$d eq "up"} {
        set lay::ydev [expr {$::G / 2.0}]; set lay::yalign bottom
    } else {
        set lay::ydev [expr {-$::G / 2.0}]; set lay::yalign top
    }
    set lay::gdir $d; set lay::rdir $d
}

# --------------------------------------------------------------- MiM ---
proc R {layer x1 y1 x2 y2} { lay::rect $layer $x1 $y1 $x2 $y2 }
# A stacked MiM array: nx x ny units of w x w, capm lower left at x0 y0;
# the first n1 units get capm (cap_mim_m3_1: metal4 = mid over metal3 = out),
# the first n2 of them capm2 as well (cap_mim_m3_2: metal5 = out over
# metal4 = mid). The metal3 (and metal5) plates reach over a metal4 island
# beside the array on side (right | left); mid leaves from the metal4 plate,
# out from the island, both on metal4 towards dir (up | down).
# Returns the x extent {xa xb} of everything drawn.
proc mimarr {x0 y0 nx ny w n1 n2 mid out side dir} {
    set p [expr {$w + $::UP - 30.0}]
    set X1 [expr {$x0 + $nx * $w + ($nx - 1) * ($p - $w)}]
    set Y1 [expr {$y0 + $ny * $w + ($ny - 1) * ($p - $w)}]
    if {$side eq "right"} {
        set xi1 [expr {$X1 + 1.4}]; set xi2 [expr {$xi1 + 1.6}]
        set m3a [expr {$x0 - 0.14}]; set m3b [expr {$xi2 + 0.2}]
    } else {
        set xi2 [expr {$x0 - 1.4}]; set xi1 [expr {$xi2 - 1.6}]
        set m3a [expr {$xi1 - 0.2}]; set m3b [expr {$X1 + 0.14}]
    }
    R metal3 $m3a [expr {$y0 - 0.14}] $m3b [expr {$Y1 + 0.14}]
    R metal4 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$X1 + 0.14}] [expr {$Y1 + 0.14}]
    set k 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            # fill from the row nearest the exit side
            set jj [expr {$dir eq "up" ? $ny - 1 - $j : $j}]
            set a [expr {$x0 + $i * $p}]; set b [expr {$y0 + $jj * $p}]
            if {$k < $n1} {
                R mimcap $a $b [expr {$a + $w}] [expr {$b + $w}]
                R mimcc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$a + $w - 0.2}] [expr {$b + $w - 0.2}]
            }
            if {$k < $n2} {
                R mimcap2 $a $b [expr {$a + $w}] [expr {$b + $w}]
                R mim2cc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$a + $w - 0.2}] [expr {$b + $w - 0.2}]
            }
            incr k
        }
    }
    set m5a [expr {$side eq "right" ? $x0 - 0.3 : $xi1 - 0.31}]
    set m5b [expr {$side eq "right" ? $xi2 + 0.31 : $X1 + 0.3}]
    if {$n2 > 0} { R metal5 $m5a [expr {$y0 - 0.3}] $m5b [expr {$Y1 + 0.3}] }
    R metal4 $xi1 [expr {$y0 - 0.14}] $xi2 [expr {$Y1 + 0.14}]
    R via3 [expr {$xi1 + 0.3}] [expr {$y0 + 0.2}] [expr {$xi2 - 0.3}] [expr {$Y1 - 0.2}]
    if {$n2 > 0} { R via4 [expr {$xi1 + 0.2}] [expr {$y0 + 0.4}] [expr {$xi2 - 0.2}] [expr {$Y1 - 0.4}] }
    # exits: the metal4 plate near its middle, the island at its end
    set xm [expr {($x0 + $X1) / 2.0}]
    set xo [expr {($xi1 + $xi2) / 2.0}]
    if {$dir eq "up"} {
        lappend ::lay::req [list up $mid $xm [expr {$Y1 - 0.3}] m4] [list up $out $xo [expr {$Y1 - 0.3}] m4]
    } else {
        lappend ::lay::req [list down $mid $xm [expr {$y0 + 0.3}] m4] [list down $out $xo [expr {$y0 + 0.3}] m4]
    }
    return [list [expr {min($m3a, $m5a)}] [expr {max($m3b, $m5b)}]]
}
# array keyed in MIM at x (left edge of its drawing), y0, the array's nets
proc mimat {key x y0 mid out side dir} {
    lassign [dict get $::MIM $key] n1 n2 nx ny w
    # x is where its leftmost drawing starts: capm starts 1.7 (metal5 0.3
    # outside capm, island 3.0 + 0.51 on the left) further in
    set x0 [expr {$side eq "right" ? $x + 0.3 : $x + 0.31 + 1.6 + 1.4}]
    return [mimarr $x0 $y0 $nx $ny $w $n1 $n2 $mid $out $side $dir]
}

lay::begin tia

# ---------------------------------------------------- upper device row ---
# left half (inp, outn, x1p), the input pairs' A halves, the input CM loop
# in the middle (its high-impedance nodes psrc, pq, vsink, edia, etail,
# vicm short and in the top channel only: spread over the row, their
# parasitics slowed tia_cm_settle at pex from 336 to 1274 ns, tt 27), the
# B halves, the right half
row up
fetx XMOP  XMOP vdda outn gpn vdda
fetx XMON  XMON vssa outn ngn vssa
fetx XMF1  XMF  gpn vssa x1p gpn
fetx XMFS1 XMFS vdda gpn pbr vdda
fetx XMP1a XMPh ptail x1n inp vdda
fetx XMP2a XMPh ptail x1p inn vdda
fetx XM1a  XMh  tail x1n inp vssa
fetx XM2a  XMh  tail x1p inn vssa
# input CM loop: the sink of the left input
res  XRI1  XRI  inp vicm
fetx XMS1  XMS  ds1 inp vsink vssa
res  XRD1  XRD  ds1 vssa
# its error amplifier and integrating cap
fetx XMET  XMET etail vssa nbias vssa
fetx XME1  XME  edia etail vicm vssa
fetx XMED  XMED edia vdda edia vdda
gcap XCE   XCE  vsink vssa
fetx XMEM  XMED vsink vdda edia vdda
fetx XME2  XME  vsink etail vref vssa
# the tails of the input pairs
fetx XMT   XMT  vssa tail nbias vssa
fetx XMPT  XMPT vdda ptail vcmfb vdda
fetx XMPTF XMPTF vdda ptail pbr vdda
# class AB: vsink -> XMQ -> XQP1/XQP2 -> the sources' diode XQD (psrc), I_r
# from XQR; the two sources on either side of the psrc devices (psrc is the
# node whose parasitics the loop minds most: 376 ns at pex without them)
fetx XMQ   XMQ  pq dq vsink vssa
res  XRQ   XRQ  dq vssa
fetx XQP1  XQP  pq vdda pq vdda
res  XRSP1 XRSP vdda sp1
fetx XMSP1 XMSP sp1 inp psrc vdda
fetx XQP2  XQP  psrc vdda pq vdda
fetx XQR   XQR  psrc vssa nbias vssa
fetx XQD   XQD  psrc qd psrc vdda
res  XRQD  XRQD vdda qd
fetx XMSP2 XMSP sp2 inn psrc vdda
res  XRSP2 XRSP vdda sp2
# the sink of the right input
res  XRD2  XRD  ds2 vssa
fetx XMS2  XMS  ds2 inn vsink vssa
res  XRI2  XRI  inn vicm
fetx XM2b  XMh  tail x1p inn vssa
fetx XM1b  XMh  tail x1n inp vssa
fetx XMP2b XMPh ptail x1p inn vdda
fetx XMP1b XMPh ptail x1n inp vdda
fetx XMFS2 XMFS vdda gpp pbr vdda
fetx XMF2  XMF  gpp vssa x1n gpp
fetx XMON2 XMON vssa outp ngp vssa
fetx XMOP2 XMOP vdda outp gpp vdda
set xup $lay::cursor

# ---------------------------------------------------- lower device row ---
# the feedback and output-side resistors of each half at the ends, the
# bias chain, its filters and the output CMFB in the middle
row down
gcap XCIP  XCI inp vssa
res  XRF1  XRF  inp outn
res  XRS2  XRS  outn vcms
res  XRAB1 XRAB ngn nbab
res  XRZ1  XRZ  x1p cz1
# bias
res  XRB   XRB  vdda nbr
fetx XMNB  XMNB nbr vssa nbr vssa
res  XRNF  XRNF nbr nbias
gcap XCNF  XCNF nbias vssa
res  XRB2  XRB2 vdda nbo
fetx XMNB2 XMNB2 nbo vssa nbo vssa
res  XRNF2 XRNF2 nbo nbab
gcap XCNF2 XCNF2 nbab vssa
fetx XMPB  XMPB pdi vssa nbias vssa
fetx XMPD  XMPD pdi vdda pdi vdda
res  XRPF  XRPF pdi pbr
gcap XCPF  XCPF pbr vdda
res  XRV1  XRV  vdda vref
res  XRV2  XRV  vref vssa
gcap XCV   XCV  vref vssa
# output CMFB
fetx XMCT  XMCT ctail vssa nbias vssa
fetx XMC1  XMC  vcmfb ctail vcms vssa
fetx XMC2  XMC  cdr ctail vref vssa
fetx XMCD  XMCD vcmfb vdda vcmfb vdda
fetx XMCD2 XMCD cdr vdda cdr vdda
# right half, the mirror
res  XRZ2  XRZ  x1n cz2
res  XRAB2 XRAB ngp nbab
res  XRS1  XRS  outp vcms
res  XRF2  XRF  inn outp
gcap XCIM  XCI inn vssa
set xdn $lay::cursor
puts "TIA rows: upper [format %.1f $xup] um, lower [format %.1f $xdn] um; devices top [format %.2f $lay::top] bottom [format %.2f $lay::bot]"

# ----------------------------------------------------------- MiM field ---
# Columns left to right (mirror about the centre):
#   XCC1 over XCMF1 | XCF1 3 x 3 | XCS1 over XCAB1 || XCAB2 under XCS2 | XCF2 | XCC2 over XCMF2
# Arrays touching the top leave up, those touching the bottom down.
set FY 46.6                  ;# the field spans -FY .. FY (XCS over XCAB: 60.9 + 2.3 + 30)
set FG 1.6                   ;# between the columns' drawings (metal5 1.6)
proc mh {key} { lassign [dict get $::MIM $key] - - - ny w; return [expr {$ny * $w + ($ny - 1) * ($::UP - 30.0)}] }
set x 0.0
set xs {}
foreach {col side} {L right R left} {
    if {$col eq "L"} {
        set cols {{XCC XCMF cz1 outn outp vcms} {XCF {} inp outn} {XCS XCAB inp vsink x1p ngn}}
    } else {
        set cols {{XCS XCAB inn vsink x1n ngp} {XCF {} inn outp} {XCC XCMF cz2 outp outn vcms}}
    }
    foreach c $cols {
        lassign $c ktop kbot m1 o1 m2 o2
        # the upper array stands against the top edge and leaves up; the
        # lower one (if any) against the bottom edge and leaves down; a full
        # height array (XCF) leaves up
        lassign [mimat $ktop $x [expr {$FY - [mh $ktop]}] $m1 $o1 $side up] a b
        set xb $b
        if {$kbot ne ""} {
            lassign [mimat $kbot $x [expr {-$FY}] $m2 $o2 $side down] a b
            set xb [expr {max($xb, $b)}]
        }
        set x [expr {$xb + $FG}]
    }
}
set xfield $x
puts "TIA MiM field: x 0 .. [format %.1f $xfield] um, y -$FY .. $FY um"
# the first tracks (1.5 um beyond) 1.34 um clear of the capm (capm.11)
set lay::top [expr {max($lay::top, $FY + 0.02)}]
set lay::bot [expr {min($lay::bot, -$FY - 0.02)}]

# the feedthroughs right of the device rows (under the field if it is longer)
set lay::cursor [expr {max($xup, $xdn)}]
lay::route $pins
select top cell
puts "TIA bbox [lmap v [box values] {expr {$v * 0.005}}]"
