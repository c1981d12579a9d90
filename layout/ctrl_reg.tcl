# ctrl_reg: layout of cells/ctrl_reg.spice (serial control register), digital
# supply vddd/vssd only. Run inside Magic with the sky130A tech; sources
# layout/route.tcl for the channel routing.
#
# The cells are the kit's sky130_fd_sc_hd cells, placed as instances of the
# kit's own views ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag, found
# through the kit's magicrc search path; nothing is copied here). One row,
# abutted in the netlist's order, so the cells' VPWR/VGND rails join into the
# row's rails; a tapvpwrvgnd_1 at both ends and about every 10 um ties the
# n-well to vddd and the substrate to vssd (the cells have no taps of their
# own). Each cell pin is reached on its labelled li1 square: mcon, metal1,
# via1, then a metal2 stub to the metal3 channel above (pins in the upper
# half of the row) or below (lower half), as layout/route.tcl does for devices.
# The rails leave at every tap: vddd up from VPWR, vssd down from VGND.

source [file join [file dirname [info script]] route.tcl]

set pins {sdi sclk csn rst_n nl id3 id2 id1 id0 vc5 vc4 vc3 vc2 vc1 vc0 vddd vssd}
set lib sky130_fd_sc_hd
set rowh 2.72        ;# sc_hd row height
set tapevery 10.0    ;# um between well taps (well below the kit's 15 um rule of thumb)

# A kit cell from its views: width (FIXED_BBOX of the mag view), its metal1
# (the mag view's rects: rails and internal straps, the obstacles) and its pin
# shapes (the LEF view: pin -> {layer {x1 y1 x2 y2}} ...), um, cell origin.
proc kitcell {cell} {
    if {[info exists ::kit($cell)]} { return $::kit($cell) }
    set f [open [file join $::env(PDK_ROOT) sky130A libs.ref $::lib mag $cell.mag]]
    set t [read $f]; close $f
    regexp {FIXED_BBOX 0 0 (\d+) \d+} $t -> w
    set m1 {}
    regexp {<< metal1 >>\n(.*?)\n<< } $t -> body
    foreach {- a b c d} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $body] {
        lappend m1 [lmap v [list $a $b $c $d] {expr {$v * 0.005}}]
    }
    if {![info exists ::lef]} {
        set f [open [file join $::env(PDK_ROOT) sky130A libs.ref $::lib lef $::lib.lef]]
        set ::lef [read $f]; close $f
    }
    regexp "\nMACRO $cell\n(.*?)\nEND $cell\n" $::lef -> macro
    set pins [dict create]
    set pin ""; set layer ""
    foreach line [split $macro \n] {
        if {[regexp {^  PIN (\S+)} $line -> pin]} continue
        if {[regexp {^  END } $line] || [regexp {^  OBS} $line]} { set pin ""; continue }
        if {$pin eq ""} continue
        if {[regexp {LAYER (\S+) ;} $line -> layer]} continue
        if {[regexp {RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> a b c d]} {
            dict lappend pins $pin [list $layer [list $a $b $c $d]]
        }
    }
    set ::kit($cell) [list [expr {$w * 0.005}] $m1 $pins]
    return $::kit($cell)
}

# the kit cell's pin order (its .subckt line in the kit's spice netlist)
proc kitports {cell} {
    if {![info exists ::kitports]} {
        set f [open [file join $::env(PDK_ROOT) sky130A libs.ref $::lib spice $::lib.spice]]
        set t [read $f]; close $f
        foreach {- n ports} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $t] {
            set ::kitports($n) [string trim $ports]
        }
    }
    return $::kitports($cell)
}

proc overlaps {r1 r2 {sp 0}} {
    lassign $r1 a b c d; lassign $r2 e f g h
    expr {$a < $g + $sp && $e < $c + $sp && $b < $h + $sp && $f < $d + $sp}
}

# Access to one pin: a via1 on a metal1 pad over the pin (li1 pins get an mcon
# under the pad). The pad (0.29 x 0.36, the via1 0.08 um off the mcon) keeps
# 0.14 um (met1.2) from the cell's metal1 other than the pin's own and from
# the pads already placed in this cell; the metal2 stub from the via goes to
# the channel above or below and keeps 0.14 um from every other stub (::stubs).
# The checks allow 0.15 um: the edges are snapped to the 5 nm grid one by one. Tries mcon positions inside the pin's shapes on a 0.05 um grid,
# nearest the shape's centre first. Returns {mconx mcony|"" padrect viay dir}
# in cell coordinates, or fails naming the cell and pin.
proc access {cell pin x0 net} {
    lassign [kitcell $cell] w m1 pins
    set shapes [dict get $pins $pin]
    set own {}; set cands {}
    foreach s $shapes {
        lassign $s layer r
        lassign $r a b c d
        if {$layer eq "met1"} { lappend own $r; set h 0 } else { set h 0.085 }
        set xc [expr {($a + $c) / 2.0}]; set yc [expr {($b + $d) / 2.0}]
        for {set cx [expr {$a + 0.085}]} {$cx <= $c - 0.085 + 1e-9} {set cx [expr {$cx + 0.05}]} {
            for {set cy [expr {$b + $h}]} {$cy <= $d - $h + 1e-9} {set cy [expr {$cy + 0.05}]} {
                lappend cands [list [expr {hypot($cx - $xc, $cy - $yc)}] $layer [lay::q $cx] [lay::q $cy]]
            }
        }
    }
    set obst {}
    foreach r $m1 {
        set mine 0
        foreach o $own { if {[overlaps $r $o]} { set mine 1 } }
        if {!$mine} { lappend obst $r }
    }
    # the pads placed so far and the metal1 of the cell to the left (global
    # coordinates, shifted into this cell's)
    foreach o [concat $::pads $::leftm1] {
        lassign $o a b c d
        lappend obst [list [expr {$a - $x0}] $b [expr {$c - $x0}] $d]
    }
    foreach c [lsort -real -index 0 $cands] {
        lassign $c - layer cx cy
        foreach s {1 -1} {
            if {$layer eq "met1"} {
                set vy $cy
                set pad [list [expr {$cx - 0.13}] [expr {$cy - 0.165}] [expr {$cx + 0.13}] [expr {$cy + 0.165}]]
            } else {
                set vy [expr {$cy + 0.08 * $s}]
                set pad [list [expr {$cx - 0.145}] [expr {min($cy - 0.115 * $s, $cy + 0.245 * $s)}] \
                              [expr {$cx + 0.145}] [expr {max($cy - 0.115 * $s, $cy + 0.245 * $s)}]]
            }
            set bad 0
            foreach o $obst { if {[overlaps $pad $o 0.15]} { set bad 1; break } }
            if {$bad} continue
            foreach dir [expr {$cy > $::rowh / 2 ? {up down} : {down up}}] {
                set gx [expr {$x0 + $cx}]
                set stub [expr {$dir eq "up" ? [list [expr {$gx - 0.15}] [expr {$vy - 0.165}] [expr {$gx + 0.15}] 99] \
                                             : [list [expr {$gx - 0.15}] -99 [expr {$gx + 0.15}] [expr {$vy + 0.165}]]}]
                set bad 0
                foreach {n o} $::stubs {
                    # another net's stub, or the same net's not touching (met2.2 sees no nets)
                    if {[overlaps $stub $o 0.15] && ($n ne $net || ![overlaps $stub $o])} { set bad 1; break }
                }
                if {$bad} continue
                lappend ::stubs $net $stub
                lassign $pad a b c d
                lappend ::pads [list [expr {$a + $x0}] $b [expr {$c + $x0}] $d]
                return [list $layer $cx $cy $pad $vy $dir]
            }
        }
    }
    error "$cell: no access to pin $pin"
}

proc place_cell {inst cell x} {
    getcell $cell child 0 0 parent [expr {round($x / 0.005)}] 0
    identify $inst
}

proc tap {} {
    global x
    set n [incr ::ntap]
    place_cell TAP$n ${::lib}__tapvpwrvgnd_1 $x
    set xc [expr {$x + 0.23}]
    # the rails leave here unless a pin's stub of the cell before is too close
    # (the rails are continuous: the other taps carry them)
    set up [list [expr {$xc - 0.15}] 2.5 [expr {$xc + 0.15}] 99]
    set dn [list [expr {$xc - 0.15}] -99 [expr {$xc + 0.15}] 0.2]
    set free 1
    foreach {n o} $::stubs { if {[overlaps $up $o 0.15] || [overlaps $dn $o 0.15]} { set free 0 } }
    if {$free} {
        lay::via1 $xc $::rowh
        lappend ::lay::req [list up vddd $xc $::rowh m2]
        lay::via1 $xc 0
        lappend ::lay::req [list down vssd $xc 0 m2]
        lappend ::stubs vddd $up vssd $dn
    }
    set x [expr {$x + 0.46}]
    set ::lasttap $x
}

# the instances of the netlist: {inst cell {net ...}} in the kit's pin order
set insts {}
set f [open [file join [file dirname [info script]] .. cells ctrl_reg.spice]]
foreach line [split [read $f] \n] {
    if {[regexp {^(X\S+)\s+(.*)\s+(sky130_fd_sc_hd__\S+)\s*$} $line -> inst nets cell]} {
        lappend insts [list $inst $cell $nets]
    }
}
close $f

lay::begin ctrl_reg
set x 0.0
set ntap 0
set stubs {}
set pads {}
set leftm1 {}
tap
foreach i $insts {
    lassign $i inst cell nets
    lassign [kitcell $cell] w
    if {$x + $w - $lasttap > $tapevery} { tap }
    place_cell $inst $cell $x
    foreach port [kitports $cell] net $nets {
        if {$port in {VGND VNB VPB VPWR}} {
            # wells and rails: the row's rails and the taps carry them
            if {$net ne [expr {$port in {VGND VNB} ? "vssd" : "vddd"}]} {
                error "$inst: $port on $net, the row ties it to the rail"
            }
            continue
        }
        lassign [access $cell $port $x $net] layer cx cy pad vy dir
        set px [expr {$x + $cx}]
        if {$layer ne "met1"} { lay::cut mcon $px $cy 0.17 }
        lassign $pad a b c d
        lay::rect metal1 [expr {$x + $a}] $b [expr {$x + $c}] $d
        lay::via1 $px $vy
        lappend lay::req [list $dir $net $px $vy m2]
    }
    set leftm1 {}
    foreach r [lindex [kitcell $cell] 1] {
        lassign $r a b c d
        lappend leftm1 [list [expr {$a + $x}] $b [expr {$c + $x}] $d]
    }
    set x [expr {$x + $w}]
}
tap
set lay::top [expr {$rowh + 0.3}]
set lay::bot -0.3
set lay::cursor [expr {$x + 1.0}]
lay::route $pins

# The kit's cells are read from the kit: never written back (the build's
# "writeall force" would otherwise rewrite them in place, as root)
foreach c [lsort -unique [lmap i $insts {lindex $i 1}]] { cellname writeable $c false }
cellname writeable ${lib}__tapvpwrvgnd_1 false
