#!/usr/bin/env tclsh
# gate_dnw.tcl: the deep n-well gate's own cases, each just past its limit
# beside its twin just inside it.
# The check (flow/layout_dnw.tcl) passes a cell when EVERY RF device and
# pocket passes every term. An RF device of nis_gm: its whole instance box
# (the device cell's box through the instance transform, tap guard ring
# included) covered by deep n-well, no margin asked for (a dnwell edge exactly
# on the box edge passes, one grid step inside it fails; the "min dnwell
# margin" it prints is reported, not enforced); the device cell's tap
# diffusion present and closing a ring on its own outline, all four sides;
# device diffusion present, every shape strictly inside that outline. A pocket
# of rx_top (a whole cell instance in deep n-well, its n-tap ring drawn in the
# parent): its box covered; one dnwell rect holding it; the parent's n-tap
# rects inside that rect present, closing a ring, the box strictly inside the
# ring. And every listed device or pocket found.
#
# usage: tclsh checks/gate_dnw.tcl
# Needs the built layouts build/layout/nis_gm/ and build/layout/rx_top/ (make
# layout-nis_gm layout-rx_top). Each case links the cell's built *.mag into
# build/gate/dnw/<case>/, writes its edited <cell>.mag (and, for a device
# cell edit, an edited copy <devcell>_<tag>.mag with the one device's `use`
# line pointed at it) as text, and runs layout_dnw.tcl <cell> OUT=<case dir>.
# Magic .mag units: with "magscale 1 2" one unit is 5 nm, the smallest step a
# .mag holds (the grid step here).
# The devices: XMCGNP and XMCGNN (the CG nfets, each alone in its dnwell
# rect), XMRCN (the nfet replica, alone in its rect), XMPA2_1 and XMNA2_2
# (halves of offset-pair devices inside the long shared PMOS / NMOS dnwell
# rects), XMRCP (the pfet replica). The cases (want: the exit status; a
# failing case must name its device alone, for its reason):
#   base                    none: the unedited nis_gm must PASS, else every
#                           case is void
#   <D>_<side>_out     1    D in {XMCGNP XMCGNN XMRCN}, side in {left right
#                           top bottom}: D's covering dnwell rect (the one rect
#                           of `<< dnwell >>` in nis_gm.mag holding D's box; no
#                           device cell holds dnwell) has that side moved onto
#                           the box edge one step inside it: the box sticks out
#                           of the deep n-well by 5 nm -> "outside deep n-well"
#   <D>_<side>_edge    0    the side on the box edge
#   XMCGNP_left_in     0    the side one step beyond the box
#   <D>_<side>_slit    1    D in a shared rect (XMPA2_1 left, XMNA2_2 top):
#                           the rect loses a one-step strip along that side of
#                           D's box, just inside the box, over the box's
#                           length (the rect cut into pieces around it); the
#                           devices beside D keep their cover
#   <D>_<side>_slitx   0    the same strip one step outside the box
#   <D>_ring_<side>_gap 1   D's cell copied, the longest tap rect on that side
#                           of its ring (psubdiff/nsubdiff or their contacts)
#                           split around a one-step (5 nm) gap at its middle:
#                           the ring is open -> "not closed" (XMCGNP top,
#                           XMRCN bottom, XMCGNN left, XMPA2_1 right)
#   <D>_ring_<side>_split 0 the same rect split in two abutting pieces, no gap
#                           (XMCGNP top, XMRCN bottom): also the control that
#                           the copied cell alone does not fail
#   XMRCN_diff_out     1    the leftmost diffusion/gate shape of XMRCN's cell
#                           with its left edge on the ring's outline ->
#                           "outside its guard ring"
#   XMRCN_diff_in      0    that edge one step inside the outline
#   XMCGNN_noring      1    every tap rect of XMCGNN's cell deleted -> "no tap
#                           guard ring"
#   XMRCP_nodev        1    every diffusion/gate shape of XMRCP's cell deleted
#                           -> "no device diffusion"
#   XMRCN_renamed      1    XMRCN's instance renamed XMRCX -> "RF devices not
#                           found in the layout: XMRCN"
#   XMRCN_half         0    renamed XMRCN_1 (the name of a half, accepted)
# rx_top's pockets: XREG (ctrl_reg, alone in its dnwell rect), XAND (lo_and4,
# rotated, beside XDIV in one shared rect and ring):
#   rx_base            0    the unedited rx_top must PASS
#   XREG_left_out      1    its dnwell rect's left side one step inside its box
#                           -> "outside deep n-well"
#   XREG_left_ringedge 0    that side on the n-tap ring's outline (the ring's
#                           rects still inside the pocket)
#   XREG_left_ringcut  1    one step inside the ring's outline: the ring's
#                           left rects fall out of the pocket -> "not closed"
#   XREG_ring_top_gap  1    the parent's longest n-tap rect on the ring's top
#                           side split around a one-step gap -> "not closed"
#   XREG_ring_top_split 0   split into two abutting pieces
#   XREG_noring        1    the parent's n-tap rects in the pocket deleted ->
#                           "no n-tap ring in its pocket"
#   XREG_reach_out     1    the instance moved so its box's left side lies on
#                           the ring's outline -> "reaches outside the n-tap
#                           ring"; XREG_reach_in 0: one step inside it
#   XREG_split         1    its dnwell rect split in two abutting rects (the
#                           box covered, no one pocket) -> "covered by several"
#   XAND_reach_out     1    XAND moved so its box's right side lies on the
#                           shared ring's outline; XAND_reach_in 0: one step in
#   XDIV_renamed       1    XDIV renamed XDIVX -> "not found ... XDIV"
# Prints one line per case:
#   GATE dnw_<case>: <cell>: <edit>; layout_dnw exit <e> (want <w>) ... PASS|FAIL
# (PASS: the gate behaved as required) and the rule measured on XMCGNP's left
# side (out/edge/in).
# The planted min-for-max: a copy of layout_dnw.tcl whose verdict passes when
# fewer devices fail than were found (any device fine instead of all:
# tests/cases/patches/gate_dnw/minmax.patch applied to
# build/gate/dnw/layout_dnw_minmax.tcl) runs on seven of the failing cases
# (one per term and device kind, two pockets); it must pass at least one of
# them -> FAULT gate_dnw_minmax caught (build/fault/gate_dnw_minmax.fault);
# the patch no longer applies to layout_dnw.tcl -> NOT caught.
# Exit 1 if a case misbehaves, the set-up does not hold, an unedited copy
# does not pass or the fault is not caught. Runs DNWJOBS (default 2) checks
# at a time, 55 + 7 runs of 0.2-0.5 s: about 9 s on two cores.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build gate dnw]
set check [file join $root flow layout_dnw.tcl]
source [file join $root faults plant.tcl]
set fdir [file join $root build fault]
set t0 [clock milliseconds]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc fault {line} {
    file mkdir $::fdir
    spit [file join $::fdir gate_dnw_minmax.fault] "$line\n"
    puts $line
}
proc void {msg} {
    puts "GATE dnw: $msg"
    puts "GATE dnw: every case void FAIL"
    fault "FAULT gate_dnw_minmax NOT caught (the cases are void: $msg)"
    exit 1
}

# load one built cell's top .mag: its lines, the use records (def, line of
# the use and of its transform, transform, box) and its own dnwell rects
proc load {cell} {
    global src lines U dnw layout
    set src [file join $::root build layout $cell]
    set layout $cell
    set top [file join $src $cell.mag]
    if {![file exists $top]} { void "$top not found (make layout-$cell first)" }
    set lines [split [slurp $top] \n]
    set U [dict create]; set dnw {}; set layer ""; set cur ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[string match {<< *} $l] && [regexp {^<< (\S+) >>} $l -> layer]} { set cur ""; continue }
        if {[string match {use *} $l] && [regexp {^use (\S+)\s+(\S+)} $l -> d n]} { set layer ""; set cur $n; dict set U $n [dict create def $d line $i]; continue }
        if {$cur ne "" && [string match {transform *} $l] && [regexp {^transform (.*)$} $l -> tr]} { dict set U $cur tr $tr; dict set U $cur trline $i; continue }
        if {$cur ne "" && [string match {box *} $l] && [regexp {^box (.*)$} $l -> box]} { dict set U $cur box $box; set cur ""; continue }
        if {$layer eq "dnwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $l -> a b c d rest]} {
            lappend dnw [list $i $a $b $c $d $rest]
        }
    }
}
load nis_gm

# a device's box through its transform (as layout_dnw.tcl: x' = a x + b y + c, y' = d x + e y + f)
proc devbox {dev} {
    if {![dict exists $::U $dev tr] || ![dict exists $::U $dev box]} { void "no use record of $dev (transform and box) in $::layout.mag" }
    lassign [dict get $::U $dev tr] ta tb tc td te tf
    lassign [dict get $::U $dev box] x1 y1 x2 y2
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
        lappend xs [expr {$ta*$x + $tb*$y + $tc}]; lappend ys [expr {$td*$x + $te*$y + $tf}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# the one top dnwell rect that meets the box and holds it with room on every side
proc home {dev} {
    lassign [devbox $dev] x1 y1 x2 y2
    set h {}
    foreach r $::dnw {
        lassign $r i a b c d
        if {$a >= $x2 || $c <= $x1 || $b >= $y2 || $d <= $y1} continue
        lappend h $r
    }
    if {[llength $h] != 1} { void "$dev's box $x1 $y1 $x2 $y2 meets [llength $h] dnwell rects of $::layout.mag, the cases want one" }
    lassign [lindex $h 0] i a b c d
    if {!($a < $x1 && $b < $y1 && $c > $x2 && $d > $y2)} { void "the dnwell rect $a $b $c $d does not hold $dev's box $x1 $y1 $x2 $y2 with room on every side" }
    return [lindex $h 0]
}
# no cell used by the loaded cell holds dnwell near the box of dev (nis_gm: no
# device cell holds any; rx_top: nis_gm's rects lie far from the pockets), so
# editing the top's rects is the whole edit
proc owndnw {dev} {
    lassign [devbox $dev] x1 y1 x2 y2
    dict for {n u} $::U {
        set f [file join $::src [dict get $u def].mag]
        if {![file exists $f]} { void "$f not found" }
        set t [slurp $f]
        if {![regexp -line {^<< dnwell >>} $t]} continue
        lassign [devbox $n] a b c d
        if {$a < $x2 + 2000 && $c > $x1 - 2000 && $b < $y2 + 2000 && $d > $y1 - 2000} { void "[dict get $u def].mag ($n) holds dnwell of its own within 10 um of $dev: editing $::layout.mag's rects is not the whole edit" }
    }
}
# rect r minus rect s: the pieces left
proc minus {r s} {
    lassign $r x1 y1 x2 y2; lassign $s a b c d
    if {$a >= $x2 || $c <= $x1 || $b >= $y2 || $d <= $y1} { return [list $r] }
    set res {}
    if {$b > $y1} { lappend res [list $x1 $y1 $x2 $b] }
    if {$d < $y2} { lappend res [list $x1 $d $x2 $y2] }
    set yl [expr {max($y1,$b)}]; set yh [expr {min($y2,$d)}]
    if {$a > $x1} { lappend res [list $x1 $yl $a $yh] }
    if {$c < $x2} { lappend res [list $c $yl $x2 $yh] }
    return $res
}

# a device cell: its lines, tap rects {line a b c d rest}, device shapes
set tapl {psubdiff nsubdiff psubdiffcont nsubdiffcont}
set devl {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt nmoshvt pmoshvt ndiffres pdiffres}
proc cellinfo {def} {
    set dl [split [slurp [file join $::src $def.mag]] \n]
    set taps {}; set devs {}; set layer ""
    for {set i 0} {$i < [llength $dl]} {incr i} {
        set l [lindex $dl $i]
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $l -> a b c d rest]} {
            if {$layer in $::tapl} { lappend taps [list $i $a $b $c $d $rest] }
            if {$layer in $::devl} { lappend devs [list $i $a $b $c $d $rest] }
        }
    }
    if {![llength $taps]} { void "$def.mag has no tap rects" }
    if {![llength $devs]} { void "$def.mag has no device shapes" }
    set o [list [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 1}]] [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 2}]] \
                [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 3}]] [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 4}]]]
    return [dict create lines $dl taps $taps devs $devs outline $o]
}

# the edits; each returns {what toplines cells}: cells a dict newdef -> text
proc edit_side {dev side e} {
    lassign [devbox $dev] x1 y1 x2 y2
    set at [dict get [list left $x1 right $x2 bottom $y1 top $y2] $side]
    set v [expr {$side in {left bottom} ? $at + $e : $at - $e}]
    return [edit_sideat $dev $side $v [format "%s the box edge %d (reach past the box %+.3f um)" \
        [expr {$e > 0 ? "one step inside" : ($e < 0 ? "one step beyond" : "on")}] $at [expr {-$e*0.005}]]]
}
# the side of dev's covering dnwell rect set to v
proc edit_sideat {dev side v note} {
    lassign [home $dev] hi a b c d rest
    set r [list $a $b $c $d]
    lset r [dict get {left 0 bottom 1 right 2 top 3} $side] $v
    set tl [lreplace $::lines $hi $hi "rect [join $r]$rest"]
    return [list "$dev's dnwell rect $a $b $c $d: $side side -> $v, $note" $tl {}]
}
proc edit_slit {dev side e} {
    # e 1: the strip just inside the box edge; e 0: just outside
    lassign [devbox $dev] x1 y1 x2 y2
    lassign [home $dev] hi a b c d rest
    switch -- $side {
        left   { set s [list [expr {$x1 - 1 + $e}] $y1 [expr {$x1 + $e}] $y2] }
        right  { set s [list [expr {$x2 - $e}] $y1 [expr {$x2 + 1 - $e}] $y2] }
        bottom { set s [list $x1 [expr {$y1 - 1 + $e}] $x2 [expr {$y1 + $e}]] }
        top    { set s [list $x1 [expr {$y2 - $e}] $x2 [expr {$y2 + 1 - $e}]] }
    }
    set pieces [lmap p [minus [list $a $b $c $d] $s] {string cat "rect " [join $p] $rest}]
    set tl [lreplace $::lines $hi $hi {*}$pieces]
    set what "$dev's shared dnwell rect $a $b $c $d cut into [llength $pieces] around a one-step strip [join $s] [expr {$e ? "just inside" : "just outside"}] the box's $side edge"
    return [list $what $tl {}]
}
# D's use line pointed at an edited copy of its cell
proc withcell {dev tag newtext} {
    set def [dict get $::U $dev def]
    set nd ${def}_$tag
    set ul [dict get $::U $dev line]
    set tl [lreplace $::lines $ul $ul [regsub {^use \S+} [lindex $::lines $ul] "use $nd"]]
    return [list $nd $tl [dict create $nd $newtext]]
}
proc edit_ring {dev side gap tag} {
    set C [cellinfo [dict get $::U $dev def]]
    lassign [dict get $C outline] tx1 ty1 tx2 ty2
    set k [dict get {left 1 bottom 2 right 3 top 4} $side]
    set want [dict get {left tx1 bottom ty1 right tx2 top ty2} $side]
    set cut {}
    foreach r [dict get $C taps] {
        lassign $r i a b c d
        if {[lindex $r $k] != [set $want]} continue
        set len [expr {$side in {top bottom} ? $c - $a : $d - $b}]
        if {$cut eq "" || $len > [lindex $cut end]} { set cut [list {*}$r $len] }
    }
    if {$cut eq ""} { void "no tap rect of [dict get $::U $dev def].mag on its ring's $side side" }
    lassign $cut ci ca cb cc cd crest
    if {$side in {top bottom}} {
        set g [expr {($ca + $cc) / 2}]
        set p1 "rect $ca $cb $g $cd$crest"; set p2 "rect [expr {$g + $gap}] $cb $cc $cd$crest"
        set probe [expr {$side eq "top" ? [list $g [expr {$ty2-1}] [expr {$g+1}] $ty2] : [list $g $ty1 [expr {$g+1}] [expr {$ty1+1}]]}]
    } else {
        set g [expr {($cb + $cd) / 2}]
        set p1 "rect $ca $cb $cc $g$crest"; set p2 "rect $ca [expr {$g + $gap}] $cc $cd$crest"
        set probe [expr {$side eq "left" ? [list $tx1 $g [expr {$tx1+1}] [expr {$g+1}]] : [list [expr {$tx2-1}] $g $tx2 [expr {$g+1}]]}]
    }
    lassign $probe pa pb pc pd
    foreach r [dict get $C taps] {
        lassign $r i a b c d
        if {$i != $ci && $a < $pc && $c > $pa && $b < $pd && $d > $pb} { void "another tap rect of [dict get $::U $dev def].mag ($a $b $c $d) covers the cut at $probe: the gap would not open the ring" }
    }
    set nl [lreplace [dict get $C lines] $ci $ci $p1 $p2]
    lassign [withcell $dev $tag [join $nl \n]] nd tl cells
    set what "$dev -> $nd.mag: tap rect $ca $cb $cc $cd ($side side) split at [expr {$side in {top bottom} ? "x" : "y"}] $g [expr {$gap ? "around a 0.005 um gap" : "into two abutting pieces"}]"
    return [list $what $tl $cells]
}
proc edit_diff {dev e tag} {
    # the leftmost device shape's left edge at the outline + e
    set C [cellinfo [dict get $::U $dev def]]
    lassign [dict get $C outline] tx1
    set m [lindex [lsort -integer -index 1 [dict get $C devs]] 0]
    lassign $m mi ma mb mc md mrest
    set nx [expr {$tx1 + $e}]
    if {$nx >= $mc} { void "the device shape $ma $mb $mc $md of [dict get $::U $dev def].mag is too narrow to move its left edge to $nx" }
    set nl [lreplace [dict get $C lines] $mi $mi "rect $nx $mb $mc $md$mrest"]
    lassign [withcell $dev $tag [join $nl \n]] nd tl cells
    return [list "$dev -> $nd.mag: its leftmost device shape $ma $mb $mc $md -> x1 $nx, [expr {$e ? "one step inside" : "on"}] the ring's outline x $tx1" $tl $cells]
}
proc edit_drop {dev what tag} {
    set C [cellinfo [dict get $::U $dev def]]
    set idx [lsort -integer -decreasing [lmap r [dict get $C $what] {lindex $r 0}]]
    set nl [dict get $C lines]
    foreach i $idx { set nl [lreplace $nl $i $i] }
    lassign [withcell $dev $tag [join $nl \n]] nd tl cells
    return [list "$dev -> $nd.mag: its [llength $idx] [expr {$what eq "taps" ? "tap" : "diffusion/gate"}] rects deleted" $tl $cells]
}
proc edit_rename {dev new} {
    set ul [dict get $::U $dev line]
    set tl [lreplace $::lines $ul $ul [regsub {^(use \S+\s+)\S+} [lindex $::lines $ul] "\\1$new"]]
    return [list "instance $dev renamed $new" $tl {}]
}
# a pocket of rx_top: the parent's own n-tap rects {line a b c d rest} inside
# the pocket's covering dnwell rect, and their outline (as layout_dnw.tcl)
proc ptaps {dev} {
    lassign [home $dev] hi hx1 hy1 hx2 hy2
    set taps {}; set layer ""
    for {set i 0} {$i < [llength $::lines]} {incr i} {
        set l [lindex $::lines $i]
        if {[string match {<< *} $l]} { regexp {^<< (\S+) >>} $l -> layer; continue }
        if {[string match {use *} $l]} { set layer ""; continue }
        if {$layer ni {nsubdiff nsubdiffcont} || ![string match {rect *} $l]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $l -> a b c d rest]} continue
        if {$a >= $hx1 && $b >= $hy1 && $c <= $hx2 && $d <= $hy2} { lappend taps [list $i $a $b $c $d $rest] }
    }
    if {![llength $taps]} { void "no n-tap rects of $::layout.mag inside $dev's pocket" }
    set o [list [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 1}]] [tcl::mathfunc::min {*}[lmap r $taps {lindex $r 2}]] \
                [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 3}]] [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 4}]]]
    return [list $taps $o]
}
# the pocket ring's longest rect on its top side split at its middle (gap 1 or 0)
proc edit_pring {dev gap} {
    lassign [ptaps $dev] taps o
    lassign $o tx1 ty1 tx2 ty2
    set cut {}
    foreach r $taps {
        lassign $r i a b c d
        if {$d == $ty2 && ($cut eq "" || $c - $a > [lindex $cut 3] - [lindex $cut 1])} { set cut $r }
    }
    lassign $cut ci ca cb cc cd crest
    set g [expr {($ca + $cc) / 2}]
    foreach r $taps {
        lassign $r i a b c d
        if {$i != $ci && $a < $g + 1 && $c > $g && $b < $ty2 && $d > $ty2 - 1} { void "another n-tap rect of $::layout.mag ($a $b $c $d) covers x $g on $dev's ring's top side: the gap would not open it" }
    }
    set tl [lreplace $::lines $ci $ci "rect $ca $cb $g $cd$crest" "rect [expr {$g + $gap}] $cb $cc $cd$crest"]
    return [list "$dev's pocket ring: the parent's n-tap rect $ca $cb $cc $cd (top side) split at x $g [expr {$gap ? "around a 0.005 um gap" : "into two abutting pieces"}]" $tl {}]
}
proc edit_pnoring {dev} {
    lassign [ptaps $dev] taps o
    set tl $::lines
    foreach i [lsort -integer -decreasing [lmap r $taps {lindex $r 0}]] { set tl [lreplace $tl $i $i] }
    return [list "$dev's pocket: the parent's [llength $taps] n-tap rects inside it deleted" $tl {}]
}
# the pocket's dnwell side on its ring's outline + e
proc edit_pside {dev side e} {
    lassign [ptaps $dev] taps o
    set at [lindex $o [dict get {left 0 bottom 1 right 2 top 3} $side]]
    set v [expr {$side in {left bottom} ? $at + $e : $at - $e}]
    return [edit_sideat $dev $side $v "[expr {$e ? "one step inside" : "on"}] the n-tap ring's outline $at"]
}
# the instance moved (its transform's offset) so that its box's side lies on
# the ring's outline + e
proc edit_pmove {dev side e} {
    lassign [ptaps $dev] taps o
    lassign [devbox $dev] x1 y1 x2 y2
    set at [lindex $o [dict get {left 0 bottom 1 right 2 top 3} $side]]
    set tgt [expr {$side in {left bottom} ? $at + $e : $at - $e}]
    set cur [dict get [list left $x1 right $x2 bottom $y1 top $y2] $side]
    set dx 0; set dy 0
    if {$side in {left right}} { set dx [expr {$tgt - $cur}] } else { set dy [expr {$tgt - $cur}] }
    lassign [dict get $::U $dev tr] ta tb tc td te tf
    set ti [dict get $::U $dev trline]
    set tl [lreplace $::lines $ti $ti "transform $ta $tb [expr {$tc + $dx}] $td $te [expr {$tf + $dy}]"]
    return [list "instance $dev moved by $dx $dy: its box's $side side $tgt, [expr {$e ? "one step inside" : "on"}] the n-tap ring's outline $at" $tl {}]
}
# the pocket's dnwell rect split into two abutting halves
proc edit_psplit {dev} {
    lassign [home $dev] hi a b c d rest
    set m [expr {($a + $c) / 2}]
    set tl [lreplace $::lines $hi $hi "rect $a $b $m $d$rest" "rect $m $b $c $d$rest"]
    return [list "$dev's dnwell rect $a $b $c $d split at x $m into two abutting rects" $tl {}]
}

# the cases, each written at once into build/gate/dnw/<case>/: the loaded
# cell's .mag files linked, its edited top .mag (and edited cell copies) written
file delete -force $work
file mkdir $work
set cases {}
proc addcase {c want edit pat} {
    global work src lines layout
    set dir [file join $work $c]
    file mkdir $dir
    if {$edit eq ""} {
        set what "unedited copy"; set tl $lines; set cells {}
    } else {
        lassign [{*}$edit] what tl cells
    }
    foreach f [glob -directory $src *.mag] {
        if {[file tail $f] ne "$layout.mag"} { file link -symbolic [file join $dir [file tail $f]] $f }
    }
    spit [file join $dir $layout.mag] [join $tl \n]
    dict for {nd text} $cells { spit [file join $dir $nd.mag] $text }
    set ::WHAT($c) $what
    lappend ::cases $c $layout $want $pat
}
addcase base 0 {} {}
foreach dev {XMCGNP XMCGNN XMRCN} {
    home $dev; owndnw $dev
    foreach side {left right top bottom} {
        addcase ${dev}_${side}_out  1 [list edit_side $dev $side 1] "^  dnw: $dev: .*outside deep n-well"
        addcase ${dev}_${side}_edge 0 [list edit_side $dev $side 0] {}
        if {$dev eq "XMCGNP" && $side eq "left"} { addcase XMCGNP_left_in 0 [list edit_side $dev $side -1] {} }
    }
}
foreach {dev side} {XMPA2_1 left XMNA2_2 top} {
    owndnw $dev
    addcase ${dev}_${side}_slit  1 [list edit_slit $dev $side 1] "^  dnw: $dev: .*outside deep n-well"
    addcase ${dev}_${side}_slitx 0 [list edit_slit $dev $side 0] {}
}
foreach {dev side twin} {XMCGNP top 1 XMRCN bottom 1 XMCGNN left 0 XMPA2_1 right 0} {
    addcase ${dev}_ring_${side}_gap 1 [list edit_ring $dev $side 1 gap] "^  dnw: $dev: the tap guard ring of .* is not closed"
    if {$twin} { addcase ${dev}_ring_${side}_split 0 [list edit_ring $dev $side 0 split] {} }
}
addcase XMRCN_diff_out 1 {edit_diff XMRCN 0 diffout} "^  dnw: XMRCN: 1 diffusion/gate shapes outside its guard ring"
addcase XMRCN_diff_in  0 {edit_diff XMRCN 1 diffin} {}
addcase XMCGNN_noring  1 {edit_drop XMCGNN taps noring} "^  dnw: XMCGNN: no tap guard ring in "
addcase XMRCP_nodev    1 {edit_drop XMRCP devs nodev} "^  dnw: XMRCP: no device diffusion in "
addcase XMRCN_renamed  1 {edit_rename XMRCN XMRCX} {^  dnw: RF devices not found in the layout: XMRCN$}
addcase XMRCN_half     0 {edit_rename XMRCN XMRCN_1} {}
# rx_top's pockets (ctrl_reg XREG alone in its dnwell rect; lo_and4 XAND,
# rotated, beside XDIV in a shared one)
load rx_top
home XREG; owndnw XREG
addcase rx_base             0 {} {}
addcase XREG_left_out       1 {edit_side XREG left 1} {^  dnw: XREG \(ctrl_reg\): .*outside deep n-well}
addcase XREG_left_ringedge  0 {edit_pside XREG left 0} {}
addcase XREG_left_ringcut   1 {edit_pside XREG left 1} {^  dnw: XREG \(ctrl_reg\): the n-tap ring of its pocket is not closed}
addcase XREG_ring_top_gap   1 {edit_pring XREG 1} {^  dnw: XREG \(ctrl_reg\): the n-tap ring of its pocket is not closed}
addcase XREG_ring_top_split 0 {edit_pring XREG 0} {}
addcase XREG_noring         1 {edit_pnoring XREG} {^  dnw: XREG \(ctrl_reg\): no n-tap ring in its pocket}
addcase XREG_reach_out      1 {edit_pmove XREG left 0} {^  dnw: XREG \(ctrl_reg\): reaches outside the n-tap ring of its pocket}
addcase XREG_reach_in       0 {edit_pmove XREG left 1} {}
addcase XREG_split          1 {edit_psplit XREG} {^  dnw: XREG \(ctrl_reg\): covered by several dnwell rects, no single pocket}
addcase XAND_reach_out      1 {edit_pmove XAND right 0} {^  dnw: XAND \(lo_and4\): reaches outside the n-tap ring of its pocket}
addcase XAND_reach_in       0 {edit_pmove XAND right 1} {}
addcase XDIV_renamed        1 {edit_rename XDIV XDIVX} {^  dnw: RF devices not found in the layout: XDIV$}
# the planted copy's cases: one per term and device kind
set mutcases {XMCGNP_left_out XMPA2_1_left_slit XMRCN_ring_bottom_gap XMRCN_diff_out XMRCN_renamed XREG_ring_top_gap XAND_reach_out}

# the planted copy (tests/cases/patches/gate_dnw/minmax.patch): passes when
# fewer devices fail than were found
set mutant [file join $work layout_dnw_minmax.tcl]
set havemut [expr {![catch {plant::patch [file join $root tests cases patches gate_dnw minmax.patch] $check $mutant 1} mutmsg]}]

# run them, DNWJOBS at a time
set jobs [expr {[info exists ::env(DNWJOBS)] && [string is integer -strict $::env(DNWJOBS)] && $::env(DNWJOBS) > 0 ? $::env(DNWJOBS) : 2}]
set queue {}
foreach {c cell want pat} $cases { set CELL($c) $cell; lappend queue $c $check $c }
if {$havemut} { foreach c $mutcases { lappend queue minmax/$c $mutant $c } }
set running 0; set left [expr {[llength $queue] / 3}]; set nrun $left
proc next {} {
    global queue running jobs work
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue key script c]
        set ch [open [list | [info nameofexecutable] $script $::CELL($c) OUT=[file join $work $c] 2>@1] r]
        set ::log($key) ""
        fconfigure $ch -blocking 0
        fileevent $ch readable [list collect $key $ch]
        incr running
    }
}
proc collect {key ch} {
    append ::log($key) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set ::code($key) [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    } else {
        set ::code($key) 0
    }
    incr ::running -1
    incr ::left -1
    next
    if {!$::left} { set ::done 1 }
}
next
vwait done

# judge: the exit status, and for a failing case the one line naming the device
proc judge {key want pat} {
    set out $::log($key)
    set code $::code($key)
    set named [regexp -all -inline -line {^  dnw: .*$} $out]
    set ok [expr {$code == $want}]
    set why ""
    if {$want == 1} {
        if {[llength $named] != 1 || ![regexp -- $pat [lindex $named 0]]} { set ok 0; set why " (want one line /$pat/)" }
        set detail [string trim [join $named {; }]]
    } else {
        set detail "\[[lindex [regexp -all -inline -line {^LAYOUT \S+ dnw:.*$} $out] 0]\]"
    }
    return [list $ok $code "$why: $detail"]
}
set nbad 0
foreach {c cell want pat} $cases {
    lassign [judge $c $want $pat] ok ec detail
    puts "GATE dnw_$c: $cell: $WHAT($c); layout_dnw exit $ec (want $want)$detail [expr {$ok ? "PASS" : "FAIL"}]"
    if {$c in {base rx_base} && !$ok} {
        puts $log($c)
        void "the unedited copy of build/layout/$cell does not pass layout_dnw.tcl"
    }
    if {!$ok} { incr nbad }
}
# the rule as measured on XMCGNP's left side: exit status one step out / on the edge / one step beyond
set got [lmap c {XMCGNP_left_out XMCGNP_left_edge XMCGNP_left_in} {set code($c)}]
set rule [switch -- [join $got /] {
    1/0/0   { string cat "wholly covered, margin 0: the edge passes, one step short fails" }
    1/1/0   { string cat "a margin of one step (5 nm) asked for" }
    default { string cat "not a coverage rule at this edge" }
}]
puts [format "GATE dnw: the check's rule for XMCGNP's box in deep n-well, exit out/edge/in %s: %s; %d of %d cases misbehave; %d runs %d at a time, %.1f s" \
    [join $got /] $rule $nbad [expr {[llength $cases]/4 - 2}] $nrun $jobs [expr {([clock milliseconds]-$t0)/1000.0}]]

# the planted copy must pass at least one of its failing cases
if {!$havemut} {
    fault "FAULT gate_dnw_minmax NOT caught (the planted copy could not be made: $mutmsg)"
    incr nbad
} else {
    set wrong {}
    foreach c $mutcases {
        if {$code(minmax/$c) == 0} { lappend wrong $c }
    }
    if {[llength $wrong] && !$nbad} {
        fault "FAULT gate_dnw_minmax caught by layout_dnw (any device fine for all: [llength $wrong] of [llength $mutcases] failing cases pass: [join $wrong {, }])"
    } else {
        fault "FAULT gate_dnw_minmax NOT caught ([expr {$nbad ? "$nbad case(s) misbehave with the real check" : "the planted copy fails every case it should"}])"
        incr nbad
    }
}
exit [expr {$nbad ? 1 : 0}]
