# plot.tcl: small line plots drawn from Tcl, written as SVG (to look at) and as
# ImageMagick MVG, turned into PNG with ImageMagick's convert when it is on the
# machine (make datasheet). ImageMagick's own SVG renderer drops paths, its
# MVG renderer does not, hence the two outputs from one list of primitives.
#   plot::lines file.svg title xlabel ylabel series ?opts?
#   series: list of {label colour {x0 y0 x1 y1 ...}}   colour as #rrggbb
#   opts:   dict with xmin xmax ymin ymax (any subset)

namespace eval plot {
    variable W 640 H 400 L 70 R 20 T 36 B 52

    proc nice {lo hi n} {
        set span [expr {$hi - $lo}]
        if {$span <= 0} { set span [expr {abs($hi) > 0 ? abs($hi) : 1.0}] }
        set raw [expr {$span / $n}]
        set mag [expr {pow(10, floor(log10($raw)))}]
        foreach m {1 2 2.5 5 10} { set step [expr {$m * $mag}]; if {$step >= $raw} break }
        return $step
    }
    proc esc {s} { string map {& &amp; < &lt; > &gt;} $s }

    # primitives: {line x1 y1 x2 y2 colour width} {poly colour width pts}
    #             {text x y anchor size rot string} {frame x y w h}
    proc svg {prims} {
        variable W; variable H
        set o [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"DejaVu Sans\">" \
                    "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>"]
        foreach p $prims {
            switch -- [lindex $p 0] {
                line  { lassign $p - a b c d col w; lappend o "<line x1=\"$a\" y1=\"$b\" x2=\"$c\" y2=\"$d\" stroke=\"$col\" stroke-width=\"$w\"/>" }
                poly  { lassign $p - col w pts; set q {}; foreach {x y} $pts { lappend q "$x,$y" }
                        lappend o "<polyline points=\"[join $q { }]\" fill=\"none\" stroke=\"$col\" stroke-width=\"$w\"/>" }
                frame { lassign $p - x y w h; lappend o "<rect x=\"$x\" y=\"$y\" width=\"$w\" height=\"$h\" fill=\"none\" stroke=\"black\"/>" }
                text  { lassign $p - x y anc sz rot s
                        set tr [expr {$rot ? " transform=\"rotate($rot $x $y)\"" : ""}]
                        lappend o "<text x=\"$x\" y=\"$y\" text-anchor=\"$anc\" font-size=\"$sz\"$tr>[esc $s]</text>" }
            }
        }
        lappend o "</svg>"
        return [join $o \n]
    }
    proc mvg {prims} {
        variable W; variable H
        set o [list "viewbox 0 0 $W $H" "fill white rectangle 0,0 $W,$H" "font DejaVu-Sans"]
        foreach p $prims {
            switch -- [lindex $p 0] {
                line  { lassign $p - a b c d col w; lappend o "fill none stroke $col stroke-width $w line $a,$b $c,$d" }
                poly  { lassign $p - col w pts; set q {}; foreach {x y} $pts { lappend q "$x,$y" }
                        if {[llength $q] > 1} { lappend o "fill none stroke $col stroke-width $w polyline [join $q { }]" } }
                frame { lassign $p - x y w h; lappend o "fill none stroke black stroke-width 1 rectangle $x,$y [expr {$x+$w}],[expr {$y+$h}]" }
                text  { lassign $p - x y anc sz rot s
                        set s [string map {' {\'}} $s]
                        lappend o "push graphic-context" "translate $x,$y" "rotate $rot" \
                            "fill black stroke none font-size $sz text-anchor $anc text 0,0 '$s'" "pop graphic-context" }
            }
        }
        return [join $o \n]
    }

    proc lines {file title xlabel ylabel series {opts {}}} {
        variable W; variable H; variable L; variable R; variable T; variable B
        set xs {}; set ys {}
        foreach s $series {
            foreach {x y} [lindex $s 2] {
                if {![string is double -strict $x] || ![string is double -strict $y]} continue
                lappend xs $x; lappend ys $y
            }
        }
        if {![llength $xs]} { error "plot $file: no data" }
        set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
        set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
        foreach k {xmin xmax ymin ymax} v {x0 x1 y0 y1} { if {[dict exists $opts $k]} { set $v [dict get $opts $k] } }
        if {$y1 == $y0} { set y1 [expr {$y0 + 1.0}] }
        if {$x1 == $x0} { set x1 [expr {$x0 + 1.0}] }
        set dx [nice $x0 $x1 8]; set dy [nice $y0 $y1 6]
        set x0 [expr {floor($x0 / $dx) * $dx}]; set x1 [expr {ceil($x1 / $dx) * $dx}]
        set y0 [expr {floor($y0 / $dy) * $dy}]; set y1 [expr {ceil($y1 / $dy) * $dy}]
        set pw [expr {$W - $L - $R}]; set ph [expr {$H - $T - $B}]
        set P {}
        lappend P [list text [expr {$W/2}] 22 middle 14 0 $title]
        for {set v $x0} {$v <= $x1 + $dx/1e6} {set v [expr {$v + $dx}]} {
            set X [format %.1f [expr {$L + ($v - $x0) / ($x1 - $x0) * $pw}]]
            lappend P [list line $X $T $X [expr {$T+$ph}] #dddddd 1]
            lappend P [list text $X [expr {$T+$ph+16}] middle 12 0 [format %.4g $v]]
        }
        for {set v $y0} {$v <= $y1 + $dy/1e6} {set v [expr {$v + $dy}]} {
            set Y [format %.1f [expr {$T + $ph - ($v - $y0) / ($y1 - $y0) * $ph}]]
            lappend P [list line $L $Y [expr {$L+$pw}] $Y #dddddd 1]
            lappend P [list text [expr {$L-6}] [expr {$Y+4}] end 12 0 [format %.4g $v]]
        }
        lappend P [list frame $L $T $pw $ph]
        lappend P [list text [expr {$L+$pw/2}] [expr {$H-12}] middle 12 0 $xlabel]
        lappend P [list text 18 [expr {$T+$ph/2}] middle 12 -90 $ylabel]
        set ly [expr {$T + 16}]
        foreach s $series {
            lassign $s label colour pts
            set q {}
            foreach {x y} $pts {
                if {![string is double -strict $x] || ![string is double -strict $y]} continue
                if {$x < $x0 || $x > $x1} continue
                set y [expr {max($y0, min($y1, $y))}]
                lappend q [format %.1f [expr {$L + ($x - $x0) / ($x1 - $x0) * $pw}]] [format %.1f [expr {$T + $ph - ($y - $y0) / ($y1 - $y0) * $ph}]]
            }
            lappend P [list poly $colour 1.6 $q]
            lappend P [list line [expr {$L+$pw-170}] [expr {$ly-4}] [expr {$L+$pw-150}] [expr {$ly-4}] $colour 2]
            lappend P [list text [expr {$L+$pw-145}] $ly start 12 0 $label]
            incr ly 15
        }
        file mkdir [file dirname $file]
        set f [open $file w]; puts $f [svg $P]; close $f
        set f [open [file rootname $file].mvg w]; puts $f [mvg $P]; close $f
        return $file
    }

    # PNG from the MVG twin of the SVG if ImageMagick is there; "" if not
    proc png {svg png} {
        set mvg [file rootname $svg].mvg
        foreach tool {convert magick} {
            if {[auto_execok $tool] ne ""} {
                exec $tool mvg:$mvg $png
                file delete $mvg
                return $png
            }
        }
        puts stderr "plot: ImageMagick (convert) not found: $png not made, the SVG is $svg"
        return ""
    }
}
