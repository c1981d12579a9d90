# plot.tcl: small line plots as SVG (Tcl only), turned into PNG with
# ImageMagick's convert when it is on the machine (make datasheet).
#   plot::lines file.svg title xlabel ylabel series ?opts?
#   series: list of {label colour {x0 y0 x1 y1 ...}}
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
        set px [list apply {{x x0 x1 L pw} {expr {$L + ($x - $x0) / ($x1 - $x0) * $pw}}}]
        set py [list apply {{y y0 y1 T ph} {expr {$T + $ph - ($y - $y0) / ($y1 - $y0) * $ph}}}]
        set o {}
        lappend o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"DejaVu Sans\" font-size=\"12\">"
        lappend o "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>"
        lappend o "<text x=\"[expr {$W/2}]\" y=\"22\" text-anchor=\"middle\" font-size=\"14\">[esc $title]</text>"
        for {set v $x0} {$v <= $x1 + $dx/1e6} {set v [expr {$v + $dx}]} {
            set X [format %.1f [{*}$px $v $x0 $x1 $L $pw]]
            lappend o "<line x1=\"$X\" y1=\"$T\" x2=\"$X\" y2=\"[expr {$T+$ph}]\" stroke=\"#ddd\"/>"
            lappend o "<text x=\"$X\" y=\"[expr {$T+$ph+16}]\" text-anchor=\"middle\">[format %.4g $v]</text>"
        }
        for {set v $y0} {$v <= $y1 + $dy/1e6} {set v [expr {$v + $dy}]} {
            set Y [format %.1f [{*}$py $v $y0 $y1 $T $ph]]
            lappend o "<line x1=\"$L\" y1=\"$Y\" x2=\"[expr {$L+$pw}]\" y2=\"$Y\" stroke=\"#ddd\"/>"
            lappend o "<text x=\"[expr {$L-6}]\" y=\"[expr {$Y+4}]\" text-anchor=\"end\">[format %.4g $v]</text>"
        }
        lappend o "<rect x=\"$L\" y=\"$T\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>"
        lappend o "<text x=\"[expr {$L+$pw/2}]\" y=\"[expr {$H-12}]\" text-anchor=\"middle\">[esc $xlabel]</text>"
        lappend o "<text x=\"16\" y=\"[expr {$T+$ph/2}]\" text-anchor=\"middle\" transform=\"rotate(-90 16 [expr {$T+$ph/2}])\">[esc $ylabel]</text>"
        set ly [expr {$T + 14}]
        foreach s $series {
            lassign $s label colour pts
            set p {}
            foreach {x y} $pts {
                if {![string is double -strict $x] || ![string is double -strict $y]} continue
                if {$x < $x0 || $x > $x1} continue
                set y [expr {max($y0, min($y1, $y))}]
                lappend p "[format %.1f [{*}$px $x $x0 $x1 $L $pw]],[format %.1f [{*}$py $y $y0 $y1 $T $ph]]"
            }
            lappend o "<polyline points=\"[join $p { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.6\"/>"
            lappend o "<line x1=\"[expr {$L+$pw-150}]\" y1=\"[expr {$ly-4}]\" x2=\"[expr {$L+$pw-130}]\" y2=\"[expr {$ly-4}]\" stroke=\"$colour\" stroke-width=\"2\"/>"
            lappend o "<text x=\"[expr {$L+$pw-125}]\" y=\"$ly\">[esc $label]</text>"
            incr ly 15
        }
        lappend o "</svg>"
        file mkdir [file dirname $file]
        set f [open $file w]; puts $f [join $o \n]; close $f
        return $file
    }

    # PNG from SVG if ImageMagick is there; returns the PNG path or ""
    proc png {svg png} {
        foreach tool {convert magick} {
            if {[auto_execok $tool] ne ""} {
                exec $tool $svg $png
                return $png
            }
        }
        puts stderr "plot: ImageMagick (convert) not found: $png not made, the SVG is $svg"
        return ""
    }
}
