# lo_div2: layout of cells/lo_div2.spice (clock input with termination, AC
# coupling and self-biased stages; two static differential latches in a ring),
# LO supply vddlo/vsslo only. Run inside Magic with the sky130A tech; sources
# layout/route.tcl for the device procs (lay::fet, lay::res, lay::mim: one row,
# each device in its own guard ring) and routes the row itself (div2::route).
#
# Why the routing is this cell's own (measured by flow/pex.tcl, docs/pex.md):
# with the shared channel router every net that had columns in both channels
# got a feedthrough at the far right end of the 305 um row, and every pin track
# ran to the left edge; the latch outputs carried ~100 fF of wiring each and
# the first clock stages' outputs bp/bn 100-109 fF, and the extracted divider
# stopped dividing at LO >= 0.5 GHz. Here:
#  - every signal net leaves on one side only: drains/outputs and gates go up
#    to the top channel; only the rails, the stack-internal nodes of the
#    latches (xap1 ...) and the bottom ends of the resistors go down. A
#    resistor's bottom-end net gets a metal2 feedthrough in the gap right of
#    the resistor, not at the end of the row. The bias resistors stand with
#    bp/bn at the top end: the output of the weak first stage gets the short
#    track, its input ap/an (behind the 0.8 pF MiM) the feedthrough;
#  - row order, left to right: the two latches (their outputs are pins, and
#    the pins sit at the left edge for rx_top), the start-up leakers, the clock
#    path stage by stage from the drivers (next to the latches) to the input
#    stages, then the bias resistors, the MiM caps and the termination;
#  - nets that do not overlap in x share a track row (top: given rows, see the
#    div2::route call; bottom: all local nets in the row next to the devices,
#    the rails below), so the stubs are short. Top rows from the devices out:
#    latch outputs in the order i q ib qb (no complementary pair side by side,
#    all four over the whole latch block, so they see the same wire), sharing
#    rows with the clock-chain nets of one phase (cp ap bn), a vsslo row, the
#    other phase (cn an bp), a vddlo row, then ck ckp ckn ckb: no stage's input
#    track runs next to its own output's track, no clock track next to a latch
#    output;
#  - signal tracks at the minimum metal3 width (0.3 um, with 0.42 um metal3
#    landings at the via2) 0.7 um apart; the rails 1.0 um wide.
#
# Order inside the blocks:
#   clock path: each stage's ckp-side and ckn-side devices side by side (p-side
#   P N, n-side N P), so both sides see the same neighbours;
#   latch A, then latch B: each latch is mirror-symmetric about its keeper,
#   true side (i / q) left, complement (ib / qb) right, keepers in the middle;
#   the two start-up leakers, a matched pair.

source [file join [file dirname [info script]] route.tcl]

set pins {ckp ckn i q ib qb vddlo vsslo}

# --- parameters: device sizes {W nf} as in cells/lo_div2.spice (W total, um);
# the clocked latch nfets (XAN2 XBN2) are drawn literally in proc latch at 6 3:
# the planted layout fault div2_missize (faults/layout_fault.tcl) edits that text
array set sz {
    latp {15 6}
    latn {6 3}
    keepp {4.5 9}
    keepn {3.78 9}
    in1p {6 2}
    in1n {2 1}
    in2p {6 2}
    in2n {2 1}
    xcp {1.5 1}
    xcn {0.5 1}
    drvp {24 8}
    drvn {8 4}
    ckxp {9 4}
    ckxn {3 2}
}

namespace eval div2 {
    variable feedx       ;# net -> x of its local feedthrough (bottom to top)
    array set feedx {}
    variable tw 0.3      ;# signal track width (metal3 minimum)
    variable rw 1.0      ;# rail track width
    variable tp 1.0      ;# signal track pitch
}

lay::begin lo_div2

# --- latches: clocked inverter stacks {p_rail p_clk n_clk n_rail} per side;
# rail device: source on the rail, drain = mid node (down); clock device:
# source = mid node (down), drain = out (up); gates up ---
proc latch {X ck ckb dn dp o ob} {
    variable ::sz
    # true side: out o from data dn
    set m [string tolower $X]
    lay::fet ${X}P1 p {*}$sz(latp) vddlo ${m}p1 $dn vddlo down down
    lay::fet ${X}P2 p {*}$sz(latp) ${m}p1 $o $ckb vddlo down up
    lay::fet ${X}N2 n 6 3 $o ${m}n1 $ck vsslo up down
    lay::fet ${X}N1 n {*}$sz(latn) vsslo ${m}n1 $dn vsslo down down
    # keepers of the true side (drive o from ob), then of the complement side
    lay::fet ${X}K3 p {*}$sz(keepp) $o vddlo $ob vddlo up down
    lay::fet ${X}K4 n {*}$sz(keepn) $o vsslo $ob vsslo up down
    lay::fet ${X}K2 n {*}$sz(keepn) $ob vsslo $o vsslo up down
    lay::fet ${X}K1 p {*}$sz(keepp) $ob vddlo $o vddlo up down
    # complement side: out ob from data dp, mirror order
    lay::fet ${X}N3 n {*}$sz(latn) vsslo ${m}n3 $dp vsslo down down
    lay::fet ${X}N4 n 6 3 $ob ${m}n3 $ck vsslo up down
    lay::fet ${X}P4 p {*}$sz(latp) ${m}p3 $ob $ckb vddlo down up
    lay::fet ${X}P3 p {*}$sz(latp) vddlo ${m}p3 $dp vddlo down down
}
# latch A: transparent while ck high, data q (true side) / qb; outputs i / ib
latch XA ck ckb q qb i ib
# latch B: transparent while ckb high, data ib / i; outputs q / qb
latch XB ckb ck ib i q qb

# --- start-up leakers: same device, same junctions on i and ib ---
lay::fet XLKI n 0.42 1 i vsslo vsslo vsslo up down
lay::fet XLKB n 0.42 1 ib vddlo vsslo vsslo up down

# --- clock path: {name type W nf out in}; every stage is out = inverter(in),
# the p device with its source on vddlo, the n device on vsslo ---
set ckp_side [list \
    [list XM1P p {*}$sz(in1p) bp ap]   [list XM1N n {*}$sz(in1n) bp ap] \
    [list XM3P p {*}$sz(in2p) cp bp]   [list XM3N n {*}$sz(in2n) cp bp] \
    [list XM6P p {*}$sz(xcp) cp cn]    [list XM6N n {*}$sz(xcn) cp cn] \
    [list XM8P p {*}$sz(drvp) ckb cp]  [list XM8N n {*}$sz(drvn) ckb cp] \
    [list XM9P p {*}$sz(ckxp) ckb ck]  [list XM9N n {*}$sz(ckxn) ckb ck]]
set ckn_side [list \
    [list XM2P p {*}$sz(in1p) bn an]   [list XM2N n {*}$sz(in1n) bn an] \
    [list XM4P p {*}$sz(in2p) cn bn]   [list XM4N n {*}$sz(in2n) cn bn] \
    [list XM5P p {*}$sz(xcp) cn cp]    [list XM5N n {*}$sz(xcn) cn cp] \
    [list XM7P p {*}$sz(drvp) ck cn]   [list XM7N n {*}$sz(drvn) ck cn] \
    [list XM10P p {*}$sz(ckxp) ck ckb] [list XM10N n {*}$sz(ckxn) ck ckb]]
proc inv {d} {
    lassign $d name type w nf out in
    set rail [expr {$type eq "p" ? "vddlo" : "vsslo"}]
    # nf odd: the outer columns are the output; nf even: the outer columns are the rail
    if {$nf % 2} {
        lay::fet $name $type $w $nf $out $rail $in $rail up down
    } else {
        lay::fet $name $type $w $nf $rail $out $in $rail down up
    }
}
# stage by stage from the latches outwards, the two sides of each stage side
# by side as a mirrored pair (p-side P N, n-side N P), so that every
# clock-chain net spans only its own stage and the next one
foreach k {4 3 2 1 0} {
    set p [expr {2 * $k}]
    # pairs {P N} of each side: stage k
    inv [lindex $ckp_side $p]; inv [lindex $ckp_side [expr {$p + 1}]]
    inv [lindex $ckn_side [expr {$p + 1}]]; inv [lindex $ckn_side $p]
}

# --- passives at the right end: bias resistors, termination, MiM caps ---
# a resistor's bottom end leaves downwards: its net gets a feedthrough in the
# gap right of the resistor (only its own short bottom track and this)
proc res {name gen params ntop nbot} {
    lay::res $name $gen $params $ntop $nbot vsslo
    set div2::feedx($nbot) [expr {$lay::cursor - $lay::gap / 2.0}]
}
res XRFP sky130_fd_pr__res_xhigh_po_0p35 {l 7} bp ap
res XRFN sky130_fd_pr__res_xhigh_po_0p35 {l 7} bn an
# the MiM top plate is on the pin
lay::mim XCP 20 20 ckp ap
lay::mim XCN 20 20 ckn an
# the termination's ends are the two clock pins
res XRT  sky130_fd_pr__res_generic_po {w 4 l 8.3} ckp ckn

# --- routing: lay::route's scheme (one metal3 track per net and channel,
# metal2 stubs, pins at the left end of their top track) with the track
# order, widths and feedthroughs described in the header ---
proc div2::route {pins rows} {
    variable feedx; variable tw; variable rw; variable tp
    set req $::lay::req
    set top $::lay::top; set bot $::lay::bot; set sw $::lay::sw
    set tn {}; set bn {}
    foreach r $req {
        lassign $r dir net
        if {$dir eq "up"} { if {$net ni $tn} { lappend tn $net } } else { if {$net ni $bn} { lappend bn $net } }
    }
    foreach p $pins { if {$p ni $tn} { lappend tn $p } }
    # feedthroughs: local ones where given, the rest (rails) right of the row
    set x $::lay::cursor
    foreach n $bn {
        if {$n ni $tn} continue
        if {[info exists feedx($n)]} {
            lappend req [list feed $n $feedx($n) 0 feed]
        } else {
            lappend req [list feed $n $x 0 feed]
            set x [expr {$x + 1.3}]
        }
    }
    # x extent of each top track: its connections, the left edge for a pin;
    # the four latch outputs all run over the whole latch block, so that they
    # see the same wire
    foreach r $req {
        lassign $r dir net x
        if {$dir in {up feed}} { lappend xs($net) $x }
    }
    foreach p $pins { lappend xs($p) -1.0 }
    set xl [tcl::mathfunc::max {*}[concat $xs(i) $xs(ib) $xs(q) $xs(qb)]]
    foreach n {i ib q qb} { lappend xs($n) $xl }
    # rows of the top channel: the rows given (nets side by side in one row
    # must not overlap in x), then one row for each net not given
    foreach n $tn { set placed($n) 0 }
    set rl {}
    foreach row $rows {
        set r {}
        foreach n $row { if {$n in $tn} { lappend r $n; set placed($n) 1 } }
        lappend rl $r
    }
    foreach n $tn { if {!$placed($n)} { lappend rl [list $n] } }
    proc w {n} { expr {$n in {vddlo vsslo} ? $div2::rw : $div2::tw} }
    proc rw {r} { set m 0; foreach n $r { set m [expr {max($m, [w $n])}] }; return $m }
    foreach r $rl {
        set iv {}
        foreach n $r {
            set a [expr {[tcl::mathfunc::min {*}$xs($n)] - 0.6}]; set b [expr {[tcl::mathfunc::max {*}$xs($n)] + 0.6}]
            foreach o $iv { lassign $o m c d; if {$a < $d + 0.3 && $b > $c - 0.3} { error "lo_div2 route: $n and $m overlap in one row" } }
            lappend iv [list $n $a $b]
        }
    }
    # track centres: 0.7 um between track edges, at least the pitch tp; the
    # first track's edge 1.4 um beyond the devices (capm.11: 1.34 um from a
    # MiM plate to unrelated metal3)
    set y [expr {$top + 1.4 + [rw [lindex $rl 0]] / 2.0}]; set prev ""
    foreach r $rl {
        if {$prev ne ""} { set y [expr {$y + max($tp, ([rw $prev] + [rw $r]) / 2.0 + 0.7)}] }
        foreach n $r { set yt($n) $y }
        set prev $r
    }
    # bottom channel: the local nets (latch stack nodes, resistor ends) are
    # disjoint in x and share the row next to the devices, the rails follow
    foreach r $req { lassign $r dir net x; if {$dir in {down feed}} { lappend xb($net) $x } }
    set loc {}
    foreach n $bn { if {$n ni {vddlo vsslo}} { lappend loc $n } }
    set iv {}
    foreach n $loc {
        set a [expr {[tcl::mathfunc::min {*}$xb($n)] - 0.6}]; set b [expr {[tcl::mathfunc::max {*}$xb($n)] + 0.6}]
        foreach o $iv { lassign $o m c d; if {$a < $d + 0.3 && $b > $c - 0.3} { error "lo_div2 route: $n and $m overlap in the bottom row" } }
        lappend iv [list $n $a $b]
    }
    set brows [list $loc]
    foreach n $bn { if {$n in {vddlo vsslo}} { lappend brows [list $n] } }
    set y [expr {$bot - 1.4 - [rw [lindex $brows 0]] / 2.0}]; set prev ""
    foreach r $brows {
        if {$prev ne ""} { set y [expr {$y - max($tp, ([rw $prev] + [rw $r]) / 2.0 + 0.7)}] }
        foreach n $r { set yb($n) $y }
        set prev $r
    }
    namespace eval ::lay {}
    array set ::lay::ytop [array get yt]
    # via2 with a metal3 landing (the 0.3 um tracks are narrower than the
    # via2's metal3 enclosure needs, met3.4)
    proc v2 {x y} {
        lay::via2 $x $y
        lay::rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    foreach r $req {
        lassign $r dir net x y0 kind
        switch $kind {
            m2 {
                set yy [expr {$dir eq "up" ? $yt($net) : $yb($net)}]
                set h [expr {$sw / 2.0}]
                lay::rect metal2 [expr {$x - $h}] [expr {min($y0, $yy) - 0.13}] [expr {$x + $h}] [expr {max($y0, $yy) + 0.13}]
                v2 $x $yy
                lappend span($net,$dir) $x
            }
            m1 {
                set yy $yt($net)
                lay::rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$yy - 0.3}]
                lay::via1 $x [expr {$yy - 0.5}]
                lay::rect metal2 [expr {$x - 0.15}] [expr {$yy - 0.6}] [expr {$x + 0.15}] [expr {$yy + 0.15}]
                v2 $x $yy
                lappend span($net,up) $x
            }
            m4 {
                set yy $yt($net)
                lay::rect metal4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$yy + 0.25}]
                lay::rect metal3 [expr {$x - 0.25}] [expr {$yy - 0.25}] [expr {$x + 0.25}] [expr {$yy + 0.25}]
                lay::cut via3 $x $yy 0.32
                lappend span($net,up) $x
            }
            feed {
                lay::rect metal2 [expr {$x - 0.15}] [expr {$yb($net) - 0.15}] [expr {$x + 0.15}] [expr {$yt($net) + 0.15}]
                v2 $x $yb($net)
                v2 $x $yt($net)
                lappend span($net,up) $x
                lappend span($net,down) $x
            }
        }
    }
    foreach n $tn {
        set h [expr {[w $n] / 2.0}]
        set x1 [tcl::mathfunc::min {*}$xs($n)]; set x2 [tcl::mathfunc::max {*}$xs($n)]
        lay::rect metal3 [expr {$x1 - 0.3}] [expr {$yt($n) - $h}] [expr {$x2 + 0.3}] [expr {$yt($n) + $h}]
    }
    foreach n $bn {
        set h [expr {[w $n] / 2.0}]
        set x1 [tcl::mathfunc::min {*}$span($n,down)]; set x2 [tcl::mathfunc::max {*}$span($n,down)]
        lay::rect metal3 [expr {$x1 - 0.3}] [expr {$yb($n) - $h}] [expr {$x2 + 0.3}] [expr {$yb($n) + $h}]
    }
    # internal nets keep their netlist names in the extraction: one label per
    # net, on its track
    foreach n [concat $tn $bn] {
        if {$n in $pins || [info exists named($n)]} continue
        set named($n) 1
        set dir [expr {[info exists yt($n)] ? "up" : "down"}]
        set y [expr {$dir eq "up" ? $yt($n) : $yb($n)}]
        set x [lindex $span($n,$dir) 0]
        lay::setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $n c metal3
    }
    # pins, in the netlist's order, on the left end of their top track
    set idx 1
    foreach p $pins {
        set h [expr {[w $p] / 2.0}]
        lay::setbox -1.3 [expr {$yt($p) - $h}] -0.7 [expr {$yt($p) + $h}]
        label $p c metal3
        port make $idx
        incr idx
    }
}

# rows of the top channel, from the devices outwards (header): nets of one
# phase side by side and in neighbouring rows (cp ap bn in phase with ckp,
# cn an bp with ckn), the two phases apart with a rail between, so that no
# stage's input track runs next to its own output's track
div2::route $pins {{i cp ap} {q bn} vsslo {ib cn an} {qb bp} vddlo ck ckp ckn ckb}
