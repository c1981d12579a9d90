#!/usr/bin/env tclsh
# layout_dnw.tcl: the deep n-well check of issue 6 on a built layout: every RF
# device of the cell sits inside deep n-well and inside its guard ring.
#
# usage: tclsh flow/layout_dnw.tcl CELL ?OUT=build/layout/CELL?
#   Reads the layout as Magic wrote it (OUT/CELL.mag and the device cells'
#   .mag next to it, from layout_check.tcl's build), not the Tcl that drew it:
#   - the RF instances: the `use` records of CELL.mag whose instance name is
#     one of the RF devices below (or a part of it: NAME_1, NAME_2 for a device
#     drawn in halves); their bounding box is the device cell's box through the
#     instance's transform (the box includes the device's own tap guard ring);
#   - the deep n-well: every dnwell rectangle of CELL.mag and, through their
#     transforms, of its device cells;
#   - the guard ring: in the device cell, the tap diffusion (psubdiff/nsubdiff
#     and their contacts) must close a ring, i.e. cover the whole outline of its
#     own bounding box on all four sides, and every diffusion and gate shape of
#     the cell must lie inside that outline.
#   A device passes when its whole bounding box is covered by deep n-well (the
#   uncovered area is computed by rectangle subtraction, so a partly covered
#   device fails) and its guard ring is closed around it. Every RF device
#   listed must be found at least once.
# Prints one verdict line:
#   LAYOUT <cell> dnw: <n> RF instances in deep n-well and guard ring, min dnwell margin <m> um PASS
#   LAYOUT <cell> dnw: <what is wrong> FAIL        (and one line per faulty instance)
# Exit status 0 PASS, 1 FAIL, 2 cannot run, 3 no RF devices listed for CELL
# (layout_check.tcl then skips the check).

# RF devices per cell (netlist names); the offset pairs and the CG devices of
# nis_gm (the NIS transconductor), see layout/nis_gm.tcl
set rf [dict create nis_gm {
    XMCGNP XMCGNN XMCGPP XMCGPN
    XMRCN XMRCP
    XMPA1 XMPA2 XMPB1 XMPB2
    XMNA1 XMNA2 XMNB1 XMNB2
}]
# pockets: whole cell instances that the parent puts in deep n-well with the
# n-tap guard ring drawn in the parent itself (layout/rx_top.tcl top::pocket):
# the LO cells (p-well vsslo) and the register (p-well vssd) of rx_top, whose
# p-wells would otherwise be the substrate, i.e. vssa. For these the ring is
# looked for among the parent's own n-tap rects inside the covering dnwell.
set pockets [dict create rx_top {XDIV XAND XREG}]

set root [file normalize [file join [file dirname [info script]] ..]]
proc stop {msg} { puts "LAYOUT: dnw check cannot run: $msg"; exit 2 }

set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: layout_dnw.tcl CELL ?OUT=..?"; exit 2 }
set out [file join $root build layout $cell]
foreach a [lrange $argv 1 end] {
    if {![regexp {^OUT=(.*)$} $a -> v]} { stop "unknown argument '$a'" }
    set out [file normalize $v]
}
if {![dict exists $rf $cell] && ![dict exists $pockets $cell]} { puts "LAYOUT $cell dnw: no RF devices listed, not checked"; exit 3 }
set devs [expr {[dict exists $rf $cell] ? [dict get $rf $cell] : {}}]
set pocks [expr {[dict exists $pockets $cell] ? [dict get $pockets $cell] : {}}]

# Magic .mag: magscale 1 2, one unit is 5 nm
set unit 0.005
# read a .mag: dict layer -> list of rects, and "use" -> list of {def inst transform box}
proc readmag {file} {
    if {![file exists $file]} { stop "$file not found (build the layout first: layout_check.tcl)" }
    set fh [open $file]; set t [read $fh]; close $fh
    set layers [dict create]; set uses {}
    set layer ""; set use {}
    # each regexp behind a string match of its literal start, and a rect line
    # read by scan when it is written plainly ("rect" and four integers, one
    # space apart, as Magic writes them), else by the regexp: the same
    # reading, about ten times faster on nis_gm.mag's 14000 rect lines (a
    # regexp with captures costs ~17 us a line), for the deep n-well gate's
    # cases (checks/gate_dnw.tcl)
    foreach line [split $t \n] {
        if {[string match {<< *} $line] && [regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[string match {use *} $line] && [regexp {^use (\S+)\s+(\S+)} $line -> d i]} { set use [list $d $i]; set layer ""; continue }
        if {[llength $use] && [string match {transform *} $line] && [regexp {^transform (.*)$} $line -> tr]} { lappend use $tr; continue }
        if {[llength $use] && [string match {box *} $line] && [regexp {^box (.*)$} $line -> bx]} {
            lappend use $bx; lappend uses $use; set use {}; continue
        }
        if {$layer ne "" && [string match {rect *} $line]} {
            if {!([scan $line {rect %d %d %d %d%n} a b c d k] == 5 && [string equal -length $k $line "rect $a $b $c $d"])
                && ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    return [list $layers $uses]
}
# a rect through a Magic transform {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc xform {tr r} {
    lassign $tr a b c d e f
    lassign $r x1 y1 x2 y2
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
        lappend xs [expr {$a*$x + $b*$y + $c}]; lappend ys [expr {$d*$x + $e*$y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# the parts of rect r not covered by rect c
proc subtract {r c} {
    lassign $r x1 y1 x2 y2; lassign $c a b cc d
    if {$a >= $x2 || $cc <= $x1 || $b >= $y2 || $d <= $y1} { return [list $r] }
    set res {}
    if {$b > $y1}  { lappend res [list $x1 $y1 $x2 $b] }
    if {$d < $y2}  { lappend res [list $x1 $d $x2 $y2] }
    set yl [expr {max($y1,$b)}]; set yh [expr {min($y2,$d)}]
    if {$a > $x1}  { lappend res [list $x1 $yl $a $yh] }
    if {$cc < $x2} { lappend res [list $cc $yl $x2 $yh] }
    return $res
}
# what of rect r (a list of rects) the rects cs leave uncovered
proc uncovered {r cs} {
    set left [list $r]
    foreach c $cs {
        set nl {}
        foreach p $left { lappend nl {*}[subtract $p $c] }
        set left $nl
        if {![llength $left]} break
    }
    return $left
}
proc area {rs} { set s 0; foreach r $rs { lassign $r a b c d; incr s [expr {($c-$a)*($d-$b)}] }; return $s }

lassign [readmag [file join $out $cell.mag]] top uses
set dnw [expr {[dict exists $top dnwell] ? [dict get $top dnwell] : {}}]
set cache [dict create]
foreach u $uses {
    lassign $u def inst tr box
    if {![dict exists $cache $def]} { dict set cache $def [lindex [readmag [file join $out $def.mag]] 0] }
    set L [dict get $cache $def]
    if {[dict exists $L dnwell]} { foreach r [dict get $L dnwell] { lappend dnw [xform $tr $r] } }
}

set tapl {psubdiff nsubdiff psubdiffcont nsubdiffcont}
set devl {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt nmoshvt pmoshvt ndiffres pdiffres}
set bad {}; set n 0; set minm 1e18
set found [dict create]
foreach u $uses {
    lassign $u def inst tr box
    set base [regsub {_\d+$} $inst {}]
    if {$base ni $devs} continue
    dict set found $base 1
    incr n
    set L [dict get $cache $def]
    set bb [xform $tr $box]
    # deep n-well over the whole device box
    set left [uncovered $bb $dnw]
    if {[llength $left]} {
        lappend bad "$inst: [format %.2f [expr {[area $left]*$unit*$unit}]] um2 of its [format %.2f [expr {[area [list $bb]]*$unit*$unit}]] um2 box outside deep n-well"
    } else {
        # margin: how far the dnwell reaches beyond the box on each side
        lassign $bb x1 y1 x2 y2
        foreach {dx dy} {-1 0 1 0 0 -1 0 1} {
            set m 0
            while {$m < 2000} {
                set t [expr {$m + 10}]
                set probe [list [expr {$x1 + min(0,$dx)*$t}] [expr {$y1 + min(0,$dy)*$t}] \
                                [expr {$x2 + max(0,$dx)*$t}] [expr {$y2 + max(0,$dy)*$t}]]
                if {[llength [uncovered $probe $dnw]]} break
                set m $t
            }
            set minm [expr {min($minm, $m)}]
        }
    }
    # guard ring: tap diffusion closing the device's outline
    set taps {}
    foreach l $tapl { if {[dict exists $L $l]} { lappend taps {*}[dict get $L $l] } }
    if {![llength $taps]} { lappend bad "$inst: no tap guard ring in $def"; continue }
    set tx1 [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 0}]]
    set ty1 [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 1}]]
    set tx2 [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 2}]]
    set ty2 [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 3}]]
    # each side of the outline, as a rect of zero... one unit thick, inside
    set sides [list [list $tx1 $ty1 $tx2 [expr {$ty1+1}]] [list $tx1 [expr {$ty2-1}] $tx2 $ty2] \
                    [list $tx1 $ty1 [expr {$tx1+1}] $ty2] [list [expr {$tx2-1}] $ty1 $tx2 $ty2]]
    set open 0
    foreach s $sides { if {[llength [uncovered $s $taps]]} { set open 1 } }
    if {$open} { lappend bad "$inst: the tap guard ring of $def is not closed"; continue }
    set outside 0; set ndev 0
    foreach l $devl {
        if {![dict exists $L $l]} continue
        foreach r [dict get $L $l] {
            incr ndev
            lassign $r a b c d
            if {$a <= $tx1 || $b <= $ty1 || $c >= $tx2 || $d >= $ty2} { incr outside }
        }
    }
    if {!$ndev} { lappend bad "$inst: no device diffusion in $def" }
    if {$outside} { lappend bad "$inst: $outside diffusion/gate shapes outside its guard ring" }
}
# pockets: the instance box under deep n-well, and a closed n-tap ring of the
# parent around it inside that dnwell
set toptaps {}
foreach l {nsubdiff nsubdiffcont} { if {[dict exists $top $l]} { lappend toptaps {*}[dict get $top $l] } }
foreach u $uses {
    lassign $u def inst tr box
    if {$inst ni $pocks} continue
    dict set found $inst 1
    incr n
    set bb [xform $tr $box]
    set left [uncovered $bb $dnw]
    if {[llength $left]} {
        lappend bad "$inst ($def): [format %.2f [expr {[area $left]*$unit*$unit}]] um2 of its [format %.2f [expr {[area [list $bb]]*$unit*$unit}]] um2 box outside deep n-well"
        continue
    }
    # the dnwell rect holding the box, and the parent's n-taps inside it
    set home {}
    foreach c $dnw { if {![llength [uncovered $bb [list $c]]]} { set home $c; break } }
    if {$home eq ""} { lappend bad "$inst ($def): covered by several dnwell rects, no single pocket"; continue }
    lassign $home hx1 hy1 hx2 hy2
    set taps {}
    foreach r $toptaps {
        lassign $r a b c d
        if {$a >= $hx1 && $b >= $hy1 && $c <= $hx2 && $d <= $hy2} { lappend taps $r }
    }
    if {![llength $taps]} { lappend bad "$inst ($def): no n-tap ring in its pocket"; continue }
    set tx1 [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 0}]]
    set ty1 [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 1}]]
    set tx2 [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 2}]]
    set ty2 [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 3}]]
    set sides [list [list $tx1 $ty1 $tx2 [expr {$ty1+1}]] [list $tx1 [expr {$ty2-1}] $tx2 $ty2] \
                    [list $tx1 $ty1 [expr {$tx1+1}] $ty2] [list [expr {$tx2-1}] $ty1 $tx2 $ty2]]
    set open 0
    foreach sd $sides { if {[llength [uncovered $sd $taps]]} { set open 1 } }
    if {$open} { lappend bad "$inst ($def): the n-tap ring of its pocket is not closed"; continue }
    lassign $bb x1 y1 x2 y2
    if {$x1 <= $tx1 || $y1 <= $ty1 || $x2 >= $tx2 || $y2 >= $ty2} { lappend bad "$inst ($def): reaches outside the n-tap ring of its pocket"; continue }
    set minm [expr {min($minm, $x1 - $hx1, $y1 - $hy1, $hx2 - $x2, $hy2 - $y2)}]
}
set missing [lmap d [concat $devs $pocks] {expr {[dict exists $found $d] ? [continue] : $d}}]
if {[llength $missing]} { lappend bad "RF devices not found in the layout: $missing" }

if {![llength $bad]} {
    puts [format "LAYOUT %s dnw: %d RF instances / pockets in deep n-well (%d dnwell rects) and inside a closed guard ring, min dnwell margin %.2f um PASS" \
        $cell $n [llength $dnw] [expr {$minm*$unit}]]
    exit 0
}
puts [format "LAYOUT %s dnw: %d of %d RF instances fail (%d dnwell rects in the layout) FAIL" \
    $cell [llength $bad] $n [llength $dnw]]
foreach b $bad { puts "  dnw: $b" }
exit 1
