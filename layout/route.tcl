# route.tcl: placement and channel routing shared by the layout cells (not a
# cell; each layout/<cell>.tcl sources it). Runs inside Magic (sky130A tech).
#
# The scheme, kept simple so that every cell can be rebuilt from Tcl and read:
#  - devices come from the kit's generators (magic::gencell), each with its own
#    tap guard ring, placed left to right in one row, centred on y = 0;
#  - every source/drain column gets a via1 and a vertical metal2 stub, either up
#    to the top channel or down to the bottom channel; gates are strapped on
#    metal1 at the top and bottom poly pads and leave through a metal1 vertical
#    left of the device; the guard ring (the body) leaves down on metal2;
#  - each channel holds one horizontal metal3 track per net; a net that appears
#    in both channels gets a metal2 feedthrough at the right end of the row;
#  - pins are labelled on their metal3 track.
# Options for RF nets, off unless a cell sets them (only nis_gm does; with
# them off every cell is drawn exactly as before): lay::strap / lay::riser
# (wide local bars near the devices instead of channel tracks), lay::twn /
# lay::tpad (per-net track width and clearance), lay::tfirst (innermost top
# tracks), lay::feedx / lay::feedgap (a feedthrough in the row instead of at
# its end), lay::v1long (via1 along whole source/drain strips).
# All coordinates in um; everything is snapped to the 5 nm grid.

namespace eval lay {
    variable req {}      ;# connection requests: {chan net x y0 kind}
    variable cursor 0.0  ;# next free x in the row
    variable top 0.0     ;# highest device edge
    variable bot 0.0     ;# lowest device edge
    variable gap 1.6     ;# between device boxes: nwell-nwell spacing is 1.27
    variable tw 0.5      ;# metal3 track width
    variable tp 1.0      ;# metal3 track pitch
    variable sw 0.3      ;# metal2 stub width
    variable ghy 0.0     ;# half height of the tallest device in a dnwell pocket
    variable dnw {}      ;# deep n-well pockets drawn: {x1 y1 x2 y2 kind}
    # options for RF nets (nis_gm); empty by default, which leaves every
    # other cell's layout exactly as before:
    variable twn         ;# array net -> channel track width (default tw)
    array unset twn
    array set twn {}
    variable straps {}   ;# local straps, lay::strap
    variable risers {}   ;# strap-to-track risers, lay::riser
    variable feedx       ;# array net -> x of its feedthrough (default: the row's end)
    array unset feedx
    array set feedx {}
    variable tfirst {}   ;# nets that take the innermost top tracks, in this order
    variable v1long 0    ;# 1: lay::fet puts via1 along each whole source/drain strip
    variable tpad        ;# array net -> extra clearance (um) each side of its tracks
    array unset tpad
    array set tpad {}
    # options for a cell of several device rows between one pair of channels
    # (only tia sets them; with the defaults every cell is drawn as before):
    variable ydev 0.0    ;# y of the next device: its centre (yalign {}), bottom or top edge
    variable yalign {}   ;# {} | bottom | top
    variable yc 0.0      ;# centre y of the device lay::place placed last
    variable gdir up     ;# where a FET's gate leaves: up (top channel) | down
    variable rdir down   ;# where a guard ring leaves by default
    variable pack 0      ;# 1: channel tracks shared by nets whose spans do not overlap
}

# room for n feedthroughs (lay::feedx) at the cursor, 0.9 um apart; returns
# their x positions
proc lay::feedgap {n} {
    variable cursor
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$cursor + 0.45 + 0.9 * $i}] }
    set cursor [expr {$cursor + 0.9 * $n + 1.0}]
    return $xs
}

# A local strap: a wide metal3 bar of net at height y (centre) and width w,
# close to the devices instead of in the channel. Every metal2 stub of net
# that goes dir (up | down) from a column with x1 <= x <= x2 ends on the strap
# (via2) instead of running on to the channel track: short stubs and a wide,
# short bar instead of long 0.3 um stubs and a 0.5 um track, for the nets
# where a few ohm count (the RF input, the tail nodes). The bar runs from the
# first to the last of its stubs (and risers). It must lie clear of the
# channel and of any metal3 in the row (MiM bottom plates).
proc lay::strap {net dir y w x1 x2} {
    lappend ::lay::straps [list $net $dir $y $w $x1 $x2]
}
# A riser: a metal4 vertical of width w at x from the strap of net (the first
# one whose x range holds x) to the net's channel track in dir, via3 over the
# whole overlap at both ends.
proc lay::riser {net x w dir} {
    lappend ::lay::risers [list $net $x $w $dir]
}
proc lay::strapof {net dir x} {
    foreach s $::lay::straps {
        lassign $s n d y w x1 x2
        if {$n eq $net && $d eq $dir && $x >= $x1 && $x <= $x2} { return $s }
    }
    return {}
}
proc lay::strapat {net x} {
    foreach s $::lay::straps {
        lassign $s n d y w x1 x2
        if {$n eq $net && $x >= $x1 && $x <= $x2} { return $s }
    }
    return {}
}

# open a new cell; box values are read in internal units (5 nm)
proc lay::begin {name} {
    variable cell $name
    load $name
    snap internal
    box 0 0 0 0
}

proc lay::q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc lay::setbox {x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}
proc lay::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}
# a square contact of size s centred at x y
proc lay::cut {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 (m2c) with metal1 and metal2 landings long enough in y for via.5a/met2.5
proc lay::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    cut m2c $x $y 0.26
}
# via2 (m3c) with a metal2 landing 0.045 beyond the drawn contact in y
proc lay::via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    cut m3c $x $y 0.28
}

# the metal1 shapes (metal1 with its mcon) of a generated device cell, merged
# into bounding boxes in um relative to the cell origin
proc lay::m1shapes {def} {
    set f [open $def.mag]; set t [read $f]; close $f
    set rs {}
    set on 0
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l in {metal1 viali}}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rs [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    # merge touching rectangles until nothing changes
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach r $rs {
            set merged 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a b c d
                lassign $r e f g h
                if {$e <= $c + 1e-6 && $g >= $a - 1e-6 && $f <= $d + 1e-6 && $h >= $b - 1e-6} {
                    lset out $i [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
                    set merged 1; set changed 1; break
                }
            }
            if {!$merged} { lappend out $r }
        }
        set rs $out
    }
    return $rs
}

# place an instance from one of the kit's generators at the cursor, centred on
# y = 0; returns {cx hx hy}: its centre x and half sizes (um)
proc lay::place {name gen args} {
    variable cursor; variable top; variable bot
    setbox $cursor 0 $cursor 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set bw [expr {($x2 - $x1) * 0.005}]; set bh [expr {($y2 - $y1) * 0.005}]
    select cell $name
    variable ydev; variable yalign
    if {$yalign eq "" && $ydev == 0} {
        move to [q $cursor]um [q [expr {-$bh / 2.0}]]um
        set ::lay::yc 0.0
    } else {
        set yb [expr {$yalign eq "bottom" ? $ydev : ($yalign eq "top" ? $ydev - $bh : $ydev - $bh / 2.0)}]
        move to [q $cursor]um [q $yb]um
        set ::lay::yc [expr {[q $yb] + $bh / 2.0}]
    }
    set yc $::lay::yc
    set cx [expr {$cursor + $bw / 2.0}]
    set hx [expr {$bw / 2.0}]; set hy [expr {$bh / 2.0}]
    set top [expr {max($top, $yc + $hy)}]; set bot [expr {min($bot, $yc - $hy)}]
    # the tallest device of the current deep n-well pocket (lay::dnw_begin)
    set ::lay::ghy [expr {max($::lay::ghy, $hy)}]
    set cursor [expr {$cursor + $bw + $::lay::gap}]
    return [list $cx $hx $hy]
}

# the guard ring (a tap ring on li) leaves on metal2 from the middle of its
# right side: mcon, metal1, via1; goes to channel dir (down unless told)
proc lay::ringtap {net cx hx {dir {}} {yc 0}} {
    if {$dir eq ""} { set dir $::lay::rdir }
    set xb [expr {$cx + $hx - 0.18 - 0.085}]
    cut mcon $xb $yc 0.17
    rect metal1 [expr {$xb - 0.16}] [expr {$yc - 0.2}] [expr {$xb + 0.16}] [expr {$yc + 0.2}]
    via1 $xb $yc
    lappend ::lay::req [list $dir $net $xb $yc m2]
}

# place one MOSFET from the kit's generator and ask for its connections.
#   name  instance name (as in the netlist)
#   type  n | p (sky130_fd_pr__nfet_01v8 / pfet_01v8), nlvt | plvt (the _lvt devices)
#   w nf  total width and fingers, as in the netlist (w per finger = w/nf)
#   l     gate length (default the 1.8 V minimum, 0.15)
#   a b   nets of the even and the odd source/drain columns
#   g     gate net;   body  body net
#   adir bdir  where the even / odd columns go: up | down
proc lay::fet {name type w nf a b g body {adir up} {bdir down} {l 0.15}} {
    set wf [expr {$w / double($nf)}]
    set dev [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
        nlvt sky130_fd_pr__nfet_01v8_lvt plvt sky130_fd_pr__pfet_01v8_lvt} $type]
    lassign [place $name $dev w [q $wf] l $l nf $nf guard 1] cx hx hy
    set yc $::lay::yc

    # the device cell is written once so that its metal1 can be read back
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    set strips {}; set tpads {}; set bpads {}
    foreach r [m1shapes $def] {
        lassign $r a1 b1 a2 b2
        set ym [expr {($b1 + $b2) / 2.0}]
        if {abs($ym) < 0.01} { lappend strips $r } elseif {$ym > 0} { lappend tpads $r } else { lappend bpads $r }
    }
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != $nf + 1} { error "$name ($def): found [llength $strips] source/drain strips, expected [expr {$nf+1}]" }

    # source/drain columns: via1 on each strip, metal2 stub to the channel
    set k 0
    foreach r $strips {
        set x [expr {$cx + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
        # not expr: a net named nan or inf would come back as a number
        if {$k % 2} { set net $b } else { set net $a }
        set dir [expr {$k % 2 ? $bdir : $adir}]
        if {$::lay::v1long} {
            # via1 cuts along the whole metal1 strip (lay::v1long), and the
            # stub over all of them: the column's current does not crowd
            # through one cut and the middle of the strip
            set y1 [expr {$yc + [lindex $r 1] + 0.2}]; set y2 [expr {$yc + [lindex $r 3] - 0.2}]
            rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.035}] [expr {$x + 0.13}] [expr {$y2 + 0.035}]
            rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.035}] [expr {$x + 0.15}] [expr {$y2 + 0.035}]
            rect m2c [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            lappend ::lay::req [list $dir $net $x [expr {$dir eq "up" ? $y1 : $y2}] m2]
        } else {
            via1 $x $yc
            lappend ::lay::req [list $dir $net $x $yc m2]
        }
        incr k
    }
    # gate: metal1 rails through the top and the bottom poly pads, joined by a
    # metal1 vertical left of the guard ring that continues to the top channel
    set xg [expr {$cx - $hx + 0.18 - 0.45}]
    set ylo {}
    foreach pads [list $tpads $bpads] {
        if {![llength $pads]} continue
        set py1 [expr {$yc + [lindex $pads 0 1]}]; set py2 [expr {$yc + [lindex $pads 0 3]}]
        set px2 -1e9
        foreach p $pads { set px2 [expr {max($px2, $cx + [lindex $p 2])}] }
        rect metal1 [expr {$xg - 0.15}] $py1 $px2 $py2
        lappend ylo $py1
        lappend yhi $py2
    }
    gate_exit $g $xg $yc $hy [tcl::mathfunc::min {*}$ylo] [tcl::mathfunc::max {*}$yhi]
    ringtap $body $cx $hx {} $yc
}
# the gate's metal1 vertical left of the ring, from the farthest poly pad rail
# to the device edge on the side of lay::gdir, and its request
proc lay::gate_exit {g xg yc hy ylo yhi} {
    if {$::lay::gdir eq "down"} {
        rect metal1 [expr {$xg - 0.15}] [expr {$yc - $hy + 0.2}] [expr {$xg + 0.15}] $yhi
        lappend ::lay::req [list down $g $xg [expr {$yc - $hy + 0.2}] m1]
    } else {
        rect metal1 [expr {$xg - 0.15}] $ylo [expr {$xg + 0.15}] [expr {$yc + $hy - 0.2}]
        lappend ::lay::req [list up $g $xg [expr {$yc + $hy - 0.2}] m1]
    }
}

# m copies of one MOSFET in a single generator call (its m parameter): the
# copies are rows stacked in y inside one guard ring, each its own device in
# the extraction, as m= units of a netlist are (not fingers of one device).
# Same arguments as lay::fet, plus m. The source/drain columns line up from row
# to row: each column gets a via1 on every row's strip and one metal2 stub that
# runs along the column to the channel; the gate rails through every row's
# poly pads join on the metal1 vertical left of the ring.
proc lay::fetm {name type w nf m a b g body {adir up} {bdir down} {l 0.15}} {
    set wf [expr {$w / double($nf)}]
    set dev [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
        nlvt sky130_fd_pr__nfet_01v8_lvt plvt sky130_fd_pr__pfet_01v8_lvt} $type]
    lassign [place $name $dev w [q $wf] l $l nf $nf m $m guard 1] cx hx hy
    set yc $::lay::yc
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    # strips stand upright (taller than wide), gate pads lie flat
    set cols [dict create]; set pads {}
    foreach r [m1shapes $def] {
        lassign $r a1 b1 a2 b2
        if {$b2 - $b1 > $a2 - $a1} {
            dict lappend cols [format %.3f [expr {($a1 + $a2) / 2.0}]] [expr {$yc + ($b1 + $b2) / 2.0}]
        } else {
            lappend pads $r
        }
    }
    set xs [lsort -real [dict keys $cols]]
    if {[llength $xs] != $nf + 1} { error "$name: found [llength $xs] source/drain columns, expected [expr {$nf+1}]" }
    set k 0
    foreach xr $xs {
        set ys [lsort -real [dict get $cols $xr]]
        if {[llength $ys] != $m} { error "$name: column at $xr has [llength $ys] strips, expected $m" }
        set x [expr {$cx + $xr}]
        if {$k % 2} { set net $b } else { set net $a }
        set dir [expr {$k % 2 ? $bdir : $adir}]
        foreach y $ys { via1 $x $y }
        # the stub starts at the far end of the column, so it covers every strip
        set y0 [expr {$dir eq "up" ? [lindex $ys 0] : [lindex $ys end]}]
        rect metal2 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
        lappend ::lay::req [list $dir $net $x $y0 m2]
        incr k
    }
    set xg [expr {$cx - $hx + 0.18 - 0.45}]
    set ylo 1e9; set yhi -1e9
    foreach p $pads {
        lassign $p a1 b1 a2 b2
        set b1 [expr {$yc + $b1}]; set b2 [expr {$yc + $b2}]
        rect metal1 [expr {$xg - 0.15}] $b1 [expr {$cx + $a2}] $b2
        set ylo [expr {min($ylo, $b1)}]; set yhi [expr {max($yhi, $b2)}]
    }
    gate_exit $g $xg $yc $hy $ylo $yhi
    ringtap $body $cx $hx {} $yc
}

# a poly resistor from the kit's generator, standing upright; its end contacts
# are metal1 on the axis; the top end goes up, the bottom end down
#   gen    sky130_fd_pr__res_generic_po | sky130_fd_pr__res_xhigh_po_0p35 ...
#   params the generator's parameters (w l ...)
# the via heights of a placed resistor's two metal1 end contacts: {yl yh}, the
# bottom end's 0.3 um above its lower edge and the top end's 0.3 um below its
# upper edge (used by lay::res and lay::resj)
proc lay::resends {name} {
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    set ends [lsort -real -index 1 [m1shapes $def]]
    if {[llength $ends] != 2} { error "$name: found [llength $ends] metal1 ends, expected 2" }
    set yc $::lay::yc
    return [list [expr {$yc + [lindex $ends 0 1] + 0.3}] [expr {$yc + [lindex $ends 1 3] - 0.3}]]
}
proc lay::res {name gen params ntop nbot body} {
    lassign [place $name $gen {*}$params] cx hx hy
    lassign [resends $name] yl yh
    via1 $cx $yl
    lappend ::lay::req [list down $nbot $cx $yl m2]
    via1 $cx $yh
    lappend ::lay::req [list up $ntop $cx $yh m2]
    ringtap $body $cx $hx {} $::lay::yc
}
# a straight poly resistor whose two ends both leave towards dir (down: the
# bottom end straight down, the top end on a metal2 jog to the right of the
# device and down beside it); for the short ones, which the snake cannot draw
proc lay::resj {name gen l n1 n2 body dir} {
    lassign [place $name $gen l $l] cx hx hy
    set yc $::lay::yc
    lassign [resends $name] yl yh
    if {$dir eq "down"} { set ys $yl; set yj $yh } else { set ys $yh; set yj $yl }
    via1 $cx $ys
    lappend ::lay::req [list $dir $n1 $cx $ys m2]
    via1 $cx $yj
    set xj [expr {$cx + $hx + 0.6}]
    rect metal2 [expr {$cx - 0.15}] [expr {$yj - 0.15}] [expr {$xj + 0.15}] [expr {$yj + 0.15}]
    lappend ::lay::req [list $dir $n2 $xj $yj m2]
    set ::lay::cursor [expr {$::lay::cursor + 1.0}]
    ringtap $body $cx $hx $dir $yc
}
# a folded poly resistor (the generator's snake, an even nx): both end
# contacts on the bottom edge, side by side, both leave towards dir. The
# generator's l is per segment; the folds add to the extracted length (below)
proc lay::resu {name gen l nx n1 n2 body dir} {
    if {$nx % 2} { error "$name: resu needs an even nx" }
    # measured (Magic 8.3 extraction of the kit's snake, 2026-12-20): segments
    # on a 0.01 um grid; a fold of two segments adds 0.99 um, more folds add
    # 0.19 um each
    set c [expr {$nx == 2 ? 0.99 : ($nx - 1) * 0.19}]
    set seg [format %.2f [expr {round(($l - $c) / $nx * 100.0) / 100.0}]]
    lassign [place $name $gen l $seg nx $nx snake 1] cx hx hy
    set yc $::lay::yc
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    # the snake's end contacts (xpolycontact, on li) get li, mcon, metal1 and via1 here
    set f [open $def.mag]; set t [read $f]; close $f
    set ends {}
    if {[regexp {<< xpolycontact >>\n((?:rect[^\n]*\n)+)} $t -> rs]} {
        foreach {- a b c d} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rs] {
            lappend ends [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    set ends [lsort -real -index 0 $ends]
    if {[llength $ends] != 2} { error "$name: found [llength $ends] end contacts, expected 2" }
    foreach e $ends n [list $n1 $n2] {
        lassign $e a1 b1 a2 b2
        set x [expr {$cx + ($a1 + $a2) / 2.0}]
        set y [expr {$yc + ($b1 + $b2) / 2.0}]
        rect locali [expr {$cx + $a1}] [expr {$yc + $b1}] [expr {$cx + $a2}] [expr {$yc + $b2}]
        for {set yy [expr {$yc + $b1 + 0.3}]} {$yy < $yc + $b2 - 0.25} {set yy [expr {$yy + 0.36}]} { cut mcon $x $yy 0.17 }
        rect metal1 [expr {$x - 0.13}] [expr {$yc + $b1 + 0.15}] [expr {$x + 0.13}] [expr {$yc + $b2 - 0.15}]
        via1 $x $y
        lappend ::lay::req [list $dir $n $x $y m2]
    }
    ringtap $body $cx $hx $dir $yc
}

# a MiM capacitor (metal3 bottom plate, capm top plate under metal4) from the
# kit's generator; both plates leave upward on metal4: the top plate from the
# middle of its upper edge, the bottom plate from the generator's metal4 strip
# over its via3 row on the right
# (extra generator parameters may follow, e.g. wmax 64 lmax 64: the kit's
# generator clamps w and l to 30 um by default)
proc lay::mim {name w l ntop nbot args} {
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 w $w l $l {*}$args] cx hx hy
    set yc $::lay::yc
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    set f [open $def.mag]; set t [read $f]; close $f
    # the metal4 strip over via3: the via3 box
    regexp {<< via3 >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> a b c d
    set xs [expr {$cx + ($a + $c) * 0.0025}]
    set ys [expr {$yc + $d * 0.005 - 0.3}]
    rect metal4 [expr {$xs - 0.2}] [expr {$ys - 0.3}] [expr {$xs + 0.2}] $ys
    lappend ::lay::req [list up $nbot $xs $ys m4]
    # the top plate: its metal4 reaches to about 0.3 um inside the capm edge
    regexp {<< mimcapcontact >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> a b c d
    set xt [expr {$cx + ($a + $c) * 0.0025}]
    set yt [expr {$yc + $d * 0.005 - 0.5}]
    lappend ::lay::req [list up $ntop $xt $yt m4]
}

# The n-well ring and n-tap ring of an NMOS deep n-well pocket whose deep
# n-well is the rect x1 y1 x2 y2 (lay::dnw_end n, and rx_top's pockets drawn
# around whole cells, top::pocket): n-well 0.4 um outside and 1.5 um inside the
# deep n-well edge (nwell.5a/7), a 0.5 um n-tap (nsubdiff) ring with li over it
# centred in the n-well, and n-tap contacts (licon, 0.6 um pitch) along all
# four sides. The contacts on the top and bottom strips are what nwell.4 asks
# for ("all nwells must contain metal-connected N+ taps"): Magic checks it
# region by region of its DRC grid, so the part of the ring inside each region
# needs a tap of its own. With contacts on the left and right only, rx_top's
# 300 um wide pockets gave 4 nwell.4 errors (2026-12), one on each top and
# bottom strip, each x 157.28 .. 314.56 um: the middle region, which holds
# neither side. li only: the devices' metal1 and metal2 cross the ring freely.
# Returns the x of the left n-tap strip's left edge (a1).
proc lay::ntapring {x1 y1 x2 y2} {
    set o 0.4; set i 1.5
    rect nwell [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x1 + $i}] [expr {$y2 + $o}]
    rect nwell [expr {$x2 - $i}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}]
    rect nwell [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y1 + $i}]
    rect nwell [expr {$x1 - $o}] [expr {$y2 - $i}] [expr {$x2 + $o}] [expr {$y2 + $o}]
    set c [expr {($i - $o) / 2.0}]
    set a1 [expr {$x1 + $c - 0.25}]; set a2 [expr {$x2 - $c + 0.25}]
    set b1 [expr {$y1 + $c - 0.25}]; set b2 [expr {$y2 - $c + 0.25}]
    foreach l {nsubdiff locali} {
        rect $l $a1 $b1 [expr {$a1 + 0.5}] $b2
        rect $l [expr {$a2 - 0.5}] $b1 $a2 $b2
        rect $l $a1 $b1 $a2 [expr {$b1 + 0.5}]
        rect $l $a1 [expr {$b2 - 0.5}] $a2 $b2
    }
    # left and right sides
    for {set y [expr {$b1 + 0.5}]} {$y < $b2 - 0.5} {set y [expr {$y + 0.6}]} {
        cut nsubdiffcont [expr {$a1 + 0.25}] $y 0.17
        cut nsubdiffcont [expr {$a2 - 0.25}] $y 0.17
    }
    # top and bottom, clear of the corner contacts of the sides
    for {set x [expr {$a1 + 1.1}]} {$x < $a2 - 1.1} {set x [expr {$x + 0.6}]} {
        cut nsubdiffcont $x [expr {$b1 + 0.25}] 0.17
        cut nsubdiffcont $x [expr {$b2 - 0.25}] 0.17
    }
    return $a1
}

# deep n-well pockets (RF devices): the devices placed between lay::dnw_begin
# and lay::dnw_end sit in one deep n-well.
#  kind p: PMOS pocket, the whole pocket is n-well (the devices' own n-wells
#          merge with it; their guard rings tie it to their body net);
#  kind n: NMOS pocket, an isolated p-well (the devices' tap guard rings are
#          its body) inside an n-well ring (0.4 um outside, 1.5 um inside the
#          deep n-well edge, nwell.5a/7) with an n-tap ring on li, tied to net
#          (lay::ntapring: contacts on all four sides, nwell.4).
# Spacing: 6.5 um outside the deep n-well edge (dnwell.3 6.3 um to another
# pocket, nwell.7 4.5 um to any other n-well); devices 2.5 um inside it.
proc lay::dnw_begin {} {
    variable cursor; variable gap; variable dnwx1
    set dnwx1 [expr {$cursor - $gap + 6.5}]
    set cursor [expr {$dnwx1 + 2.5}]
    set ::lay::ghy 0.0
}
proc lay::dnw_end {kind {net {}}} {
    variable cursor; variable gap; variable dnwx1; variable ghy; variable top; variable bot
    set x1 $dnwx1
    set x2 [expr {$cursor - $gap + 2.5}]
    set y1 [expr {-$ghy - 2.5}]; set y2 [expr {$ghy + 2.5}]
    rect dnwell $x1 $y1 $x2 $y2
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    } else {
        set a1 [ntapring $x1 $y1 $x2 $y2]
        # one metal1/via1 tap on the left side, down to the bottom channel
        set xt [expr {$a1 + 0.25}]
        cut mcon $xt 0.3 0.17
        rect metal1 [expr {$xt - 0.16}] 0.1 [expr {$xt + 0.16}] 0.5
        via1 $xt 0.3
        lappend ::lay::req [list down $net $xt 0.3 m2]
    }
    lappend ::lay::dnw [list $x1 $y1 $x2 $y2 $kind]
    set top [expr {max($top, $y2 + 0.4)}]; set bot [expr {min($bot, $y1 - 0.4)}]
    set cursor [expr {$x2 + 6.5}]
}

# finish: tracks, stubs, feedthroughs, pins
proc lay::route {pins} {
    variable req; variable top; variable bot; variable tw; variable tp; variable sw
    variable cursor
    # nets per channel, in order of first use
    variable twn; variable straps; variable risers
    # metal2 stubs that end on a local strap (lay::strap) are drawn here and
    # take no channel track
    set chreq {}
    foreach r $req {
        lassign $r dir net x y0 kind
        if {$kind eq "m2" && [llength [set s [strapof $net $dir $x]]]} {
            set ys [lindex $s 2]
            set h [expr {$sw / 2.0}]
            set ws [lindex $s 3]
            # via2 cuts along the strap's width (one cut of 0.28 on a narrow strap)
            set hv [expr {max(0.14, $ws / 2.0 - 0.2)}]
            rect metal2 [expr {$x - $h}] [expr {min($y0, $ys - $hv) - 0.13}] [expr {$x + $h}] [expr {max($y0, $ys + $hv) + 0.13}]
            rect m3c [expr {$x - 0.14}] [expr {$ys - $hv}] [expr {$x + 0.14}] [expr {$ys + $hv}]
            lappend sspan($s) $x
        } else {
            lappend chreq $r
        }
    }
    set req $chreq
    set tn {}; set bn {}
    foreach r $req {
        lassign $r dir net
        if {$dir eq "up"} { if {$net ni $tn} { lappend tn $net } } else { if {$net ni $bn} { lappend bn $net } }
    }
    foreach r $risers {
        lassign $r net x w dir
        if {$dir eq "up"} { if {$net ni $tn} { lappend tn $net } } else { if {$net ni $bn} { lappend bn $net } }
    }
    # pins sit in the top channel: give a pin that only appears below a top track
    foreach p $pins { if {$p ni $tn} { lappend tn $p } }
    variable tfirst
    set f {}
    foreach n $tfirst { if {$n in $tn} { lappend f $n } }
    foreach n $tn { if {$n ni $f} { lappend f $n } }
    set tn $f
    set y0t [expr {$top + 1.5}]
    set y0b [expr {$bot - 1.5}]
    # lay::pack: the left-edge algorithm, per channel: the nets sorted by the
    # left end of their span, each on the innermost track whose last span
    # ends at least 1.3 um before it begins (pins run to the left edge, nets
    # with a feedthrough to the row's end); tracks tp apart, width tw; the
    # pins on the innermost tracks, 2 tp apart
    variable pack
    if {$pack} {
        set nfeed 0
        foreach n $bn { if {$n in $tn} { incr nfeed } }
        set xend [expr {$cursor + 0.9 * $nfeed}]
        foreach r $req { lassign $r dir net x; lappend xsp($dir,$net) $x }
        foreach {ch lst} [list up $tn down $bn] {
            set iv {}
            foreach n $lst {
                set xs [expr {[info exists xsp($ch,$n)] ? $xsp($ch,$n) : {}}]
                if {$ch eq "up" && $n in $pins} { lappend xs -1.0 }
                if {$n in $tn && $n in $bn} { lappend xs $xend }
                lappend iv [list $n [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
            set ends {}
            if {$ch eq "up"} {
                # the pins first, on every second track (a parent's line to
                # a pin may be wider than a track); the tracks between them
                # only for nets that begin 0.8 um or more inside the cell
                set k 0
                foreach p $pins {
                    foreach v $iv { if {[lindex $v 0] eq $p} { set b [lindex $v 2] } }
                    lappend ends $b -0.5
                    set yt($p) [expr {$y0t + $k * $tp}]
                    incr k 2
                }
            }
            foreach v [lsort -real -index 1 $iv] {
                lassign $v n a b
                if {$ch eq "up" && $n in $pins} continue
                set k 0
                while {$k < [llength $ends] && [lindex $ends $k] + 1.3 > $a} { incr k }
                if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
                if {$ch eq "up"} { set yt($n) [expr {$y0t + $k * $tp}] } else { set yb($n) [expr {$y0b - $k * $tp}] }
            }
        }
    }
    # track centres; a wider track (twn) moves the ones beyond it out, so with
    # every width tw this is y0 +- i * tp
    variable tpad
    set y $y0t; set wp {}
    if {$pack} { set tn0 $tn; set bn0 $bn; set tn {}; set bn {} }
    foreach n $tn {
        set w [expr {([info exists twn($n)] ? $twn($n) : $tw) + 2.0 * ([info exists tpad($n)] ? $tpad($n) : 0.0)}]
        if {$wp ne {}} { set y [expr {$y + $tp + ($wp - $tw) / 2.0}] }
        set y [expr {$y + ($w - $tw) / 2.0}]
        set yt($n) $y; set wp $w
    }
    set y $y0b; set wp {}
    foreach n $bn {
        set w [expr {([info exists twn($n)] ? $twn($n) : $tw) + 2.0 * ([info exists tpad($n)] ? $tpad($n) : 0.0)}]
        if {$wp ne {}} { set y [expr {$y - $tp - ($wp - $tw) / 2.0}] }
        set y [expr {$y - ($w - $tw) / 2.0}]
        set yb($n) $y; set wp $w
    }
    if {$pack} { set tn $tn0; set bn $bn0 }
    # risers: metal4 from the strap to the track, via3 over both overlaps
    foreach r $risers {
        lassign $r net x w dir
        set s [strapat $net $x]
        if {![llength $s]} { error "riser of $net at $x: no strap of $net there" }
        lassign $s - - ys ws
        set yy [expr {$dir eq "up" ? $yt($net) : $yb($net)}]
        set wt [expr {[info exists twn($net)] ? $twn($net) : $tw}]
        set hw [expr {$w / 2.0}]
        rect metal4 [expr {$x - $hw}] [expr {min($ys - $ws / 2.0, $yy - $wt / 2.0)}] [expr {$x + $hw}] [expr {max($ys + $ws / 2.0, $yy + $wt / 2.0)}]
        foreach {yc wc} [list $ys $ws $yy $wt] {
            rect metal3 [expr {$x - $hw}] [expr {$yc - $wc / 2.0}] [expr {$x + $hw}] [expr {$yc + $wc / 2.0}]
            rect via3 [expr {$x - $hw + 0.09}] [expr {$yc - $wc / 2.0 + 0.09}] [expr {$x + $hw - 0.09}] [expr {$yc + $wc / 2.0 - 0.09}]
        }
        lappend sspan($s) [expr {$x - $hw + 0.3}] [expr {$x + $hw - 0.3}]
        lappend span($net,$dir) [expr {$x - $hw + 0.3}] [expr {$x + $hw - 0.3}]
    }
    # the straps themselves
    foreach s $straps {
        if {![info exists sspan($s)]} continue
        lassign $s net dir ys ws
        set x1 [tcl::mathfunc::min {*}$sspan($s)]; set x2 [tcl::mathfunc::max {*}$sspan($s)]
        rect metal3 [expr {$x1 - 0.3}] [expr {$ys - $ws / 2.0}] [expr {$x2 + 0.3}] [expr {$ys + $ws / 2.0}]
    }
    # kept for what a cell (or a planted fault) draws after the routing
    variable ytop; array set ytop [array get yt]
    # feedthroughs for nets in both channels
    set x $cursor
    variable feedx
    foreach n $bn {
        if {[info exists yt($n)]} {
            if {[info exists feedx($n)]} {
                lappend req [list feed $n $feedx($n) 0 feed]
                continue
            }
            lappend req [list feed $n $x 0 feed]
            set x [expr {$x + 0.9}]
        }
    }
    set xmax $x
    foreach r $req {
        lassign $r dir net x y0 kind
        switch $kind {
            m2 {
                set yy [expr {$dir eq "up" ? $yt($net) : $yb($net)}]
                set h [expr {$sw / 2.0}]
                rect metal2 [expr {$x - $h}] [expr {min($y0, $yy) - 0.13}] [expr {$x + $h}] [expr {max($y0, $yy) + 0.13}]
                via2 $x $yy
                set span($net,$dir) [lappend span($net,$dir) $x]
            }
            m1 {
                if {$dir eq "down"} {
                    set yy $yb($net)
                    rect metal1 [expr {$x - 0.15}] [expr {$yy + 0.3}] [expr {$x + 0.15}] $y0
                    via1 $x [expr {$yy + 0.5}]
                    rect metal2 [expr {$x - 0.15}] [expr {$yy - 0.15}] [expr {$x + 0.15}] [expr {$yy + 0.6}]
                    via2 $x $yy
                    lappend span($net,down) $x
                    continue
                }
                set yy $yt($net)
                rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$yy - 0.3}]
                via1 $x [expr {$yy - 0.5}]
                rect metal2 [expr {$x - 0.15}] [expr {$yy - 0.6}] [expr {$x + 0.15}] [expr {$yy + 0.15}]
                via2 $x $yy
                lappend span($net,up) $x
            }
            m4 {
                if {$dir eq "down"} {
                    set yy $yb($net)
                    rect metal4 [expr {$x - 0.5}] [expr {$yy - 0.25}] [expr {$x + 0.5}] $y0
                    set hp [expr {max(0.16, $tw / 2.0)}]
                    rect metal3 [expr {$x - 0.25}] [expr {$yy - $hp}] [expr {$x + 0.25}] [expr {$yy + $hp}]
                    cut via3 $x $yy 0.32
                    lappend span($net,down) $x
                    continue
                }
                set yy $yt($net)
                rect metal4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$yy + 0.25}]
                # the metal3 pad under via3: as tall as the track (at least
                # the via3's 0.32 um; 0.5 with the default track width)
                set hp [expr {max(0.16, $tw / 2.0)}]
                rect metal3 [expr {$x - 0.25}] [expr {$yy - $hp}] [expr {$x + 0.25}] [expr {$yy + $hp}]
                cut via3 $x $yy 0.32
                lappend span($net,up) $x
            }
            feed {
                rect metal2 [expr {$x - 0.15}] [expr {$yb($net) - 0.15}] [expr {$x + 0.15}] [expr {$yt($net) + 0.15}]
                via2 $x $yb($net)
                via2 $x $yt($net)
                lappend span($net,up) $x
                lappend span($net,down) $x
            }
        }
    }
    # tracks; a pin's track runs to the left edge of the cell so the pin is easy to reach
    set h [expr {$tw / 2.0}]
    foreach n $tn {
        set xs [expr {[info exists span($n,up)] ? $span($n,up) : {}}]
        if {$n in $pins} { lappend xs -1.0 }
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        set hn [expr {[info exists twn($n)] ? $twn($n) / 2.0 : $h}]
        rect metal3 [expr {$x1 - 0.3}] [expr {$yt($n) - $hn}] [expr {$x2 + 0.3}] [expr {$yt($n) + $hn}]
    }
    foreach n $bn {
        set xs $span($n,down)
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        set hn [expr {[info exists twn($n)] ? $twn($n) / 2.0 : $h}]
        rect metal3 [expr {$x1 - 0.3}] [expr {$yb($n) - $hn}] [expr {$x2 + 0.3}] [expr {$yb($n) + $hn}]
    }
    # internal nets keep their netlist names in the extraction (easier to read,
    # and post-layout benches can probe them): one label per net, on its track
    foreach n [concat $tn $bn] {
        if {$n in $pins || [info exists named($n)]} continue
        set named($n) 1
        set y [expr {[info exists yt($n)] ? $yt($n) : $yb($n)}]
        set dir [expr {[info exists yt($n)] ? "up" : "down"}]
        set x [lindex $span($n,$dir) 0]
        setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $n c metal3
    }
    # pins, in the netlist's order, on the left end of their top track
    set idx 1
    foreach p $pins {
        setbox -1.3 [expr {$yt($p) - $h}] -0.7 [expr {$yt($p) + $h}]
        label $p c metal3
        port make $idx
        incr idx
    }
}

# DRC (full deck) on the open cell, counted the way Magic counts. Two counts:
#  - total:   Magic's own, `drc list count total` after drc check and drc
#             catchup in the drc(full) style (the error tiles of the whole
#             hierarchy; what the sign-off deck says);
#  - listall: the boxes that `drc listall why` lists per rule (the reasons).
# They are not the same count and either may be the larger: the listing missed
# all four nwell.4 errors of rx_top (tap rule, checked tile by tile), and a
# lone 0.1 um wide metal1 bar (seen 2026-12: total 1, listall 0); it lists a
# corner-to-corner spacing error as 4 boxes where Magic counts 2 tiles. The
# larger of the two counts; a disagreement is kept for the caller to print.
# Returns that count; lay::drcres holds the details (dict: total listall
# count cells why), e.g. for flow/layout_check.tcl and checks/gate_drc.tcl.
namespace eval lay { variable drcres {} }
proc lay::drc_full {} {
    variable drcres
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set total [drc list count total]
    if {![string is integer -strict $total]} { set total 0 }
    # per cell (the hierarchy's cells with errors), for the report
    set cells [drc list count]
    set listall 0
    set why {}
    foreach {w boxes} [drc listall why] {
        puts "DRC: $w ([llength $boxes])"
        lappend why $w [llength $boxes]
        incr listall [llength $boxes]
    }
    set n [expr {max($total, $listall)}]
    puts "DRC: Magic total $total, listall why $listall, counted $n"
    set drcres [dict create total $total listall $listall count $n cells $cells why $why]
    return $n
}
