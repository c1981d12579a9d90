# fourier.tcl: large- and small-signal gain of a static transfer y = f(x)
# under a sinusoidal blocker of amplitude A (thesis eqs. 3.1 and 3.2).
#   G_LS(A) = 1/(pi A) * integral_{-pi}^{pi} f(A sin t) sin t dt
#   G_SS(A) = integral_{-A}^{A} f'(x) PDF_sine(x) dx
#           = 1/pi * integral_{-pi/2}^{pi/2} f'(A sin t) dt   (x = A sin t)
# f is a table of {x y} pairs, x increasing, taken as piecewise linear:
# G_LS by the midpoint rule in t (f is continuous), G_SS exactly per segment
# (f' has steps, which a sampled integral would miss).

namespace eval fourier {
    variable N 4000

    # table: list of {x y}; checks monotonic x and enough points
    proc check {tab} {
        if {[llength $tab] < 5} { error "transfer table has [llength $tab] points (need >= 5)" }
        set px -1e99
        foreach p $tab {
            lassign $p x y
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "transfer table: non-numeric point '$p'"
            }
            if {$x <= $px} { error "transfer table: x not increasing at $x" }
            set px $x
        }
        return $tab
    }

    # segment index for x (binary search); errors outside the table
    proc seg {xs x} {
        set n [llength $xs]
        if {$x < [lindex $xs 0] - 1e-12 || $x > [lindex $xs end] + 1e-12} {
            error "amplitude outside the swept range: x=$x not in \[[lindex $xs 0], [lindex $xs end]\]"
        }
        set lo 0; set hi [expr {$n - 1}]
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
        }
        return $lo
    }

    proc prepare {tab} {
        check $tab
        set xs {}; set ys {}
        foreach p $tab { lappend xs [lindex $p 0]; lappend ys [lindex $p 1] }
        return [list $xs $ys]
    }

    proc f {xy x} {
        lassign $xy xs ys
        set i [seg $xs $x]
        set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]
        set y0 [lindex $ys $i]; set y1 [lindex $ys [expr {$i+1}]]
        return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }

    proc df {xy x} {
        lassign $xy xs ys
        set i [seg $xs $x]
        set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]
        set y0 [lindex $ys $i]; set y1 [lindex $ys [expr {$i+1}]]
        return [expr {($y1 - $y0) / ($x1 - $x0)}]
    }

    proc gls {xy A} {
        variable N
        if {$A <= 0} { error "G_LS: amplitude must be > 0" }
        set pi [expr {acos(-1)}]
        set s 0.0
        # midpoint rule over one period
        for {set k 0} {$k < $N} {incr k} {
            set t [expr {-$pi + (2.0*$pi) * ($k + 0.5) / $N}]
            set s [expr {$s + [f $xy [expr {$A*sin($t)}]] * sin($t)}]
        }
        return [expr {$s * (2.0*$pi/$N) / ($pi * $A)}]
    }

    # exact for the piecewise-linear table: each segment of slope s_i
    # contributes s_i * (asin(x1/A) - asin(x0/A)) / pi over its part in [-A, A]
    proc gss {xy A} {
        if {$A <= 0} { error "G_SS: amplitude must be > 0" }
        lassign $xy xs ys
        if {-$A < [lindex $xs 0] - 1e-12 || $A > [lindex $xs end] + 1e-12} {
            error "amplitude outside the swept range: A=$A not in \[[lindex $xs 0], [lindex $xs end]\]"
        }
        set pi [expr {acos(-1)}]
        set s 0.0
        set n [llength $xs]
        for {set i 0} {$i < $n - 1} {incr i} {
            set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]
            if {$x1 <= -$A || $x0 >= $A} continue
            set a0 [expr {max($x0, -$A) / $A}]; set a1 [expr {min($x1, $A) / $A}]
            set slope [expr {([lindex $ys [expr {$i+1}]] - [lindex $ys $i]) / ($x1 - $x0)}]
            set s [expr {$s + $slope * (asin(min(1.0,$a1)) - asin(max(-1.0,$a0)))}]
        }
        return [expr {$s / $pi}]
    }

    # small-signal slope at x = 0 (no blocker)
    proc g0 {xy {h 0.01}} {
        return [expr {([f $xy $h] - [f $xy [expr {-$h}]]) / (2.0*$h)}]
    }

    # read a two-column table file (x y), '#' comments allowed
    proc read_table {file {xcol 0} {ycol 1} {xscale 1.0}} {
        if {![file exists $file]} { error "transfer table $file missing" }
        set f [open $file]; set tab {}
        while {[gets $f line] >= 0} {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            lappend tab [list [expr {[lindex $line $xcol]*$xscale}] [lindex $line $ycol]]
        }
        close $f
        return $tab
    }
}
