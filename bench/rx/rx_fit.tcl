# rx_fit.tcl: least-squares fit of known tones to a uniformly sampled record.
# The signals of the receiver benches are sums of tones at frequencies we know
# exactly (wanted and blocker IF, their harmonics and intermodulation, supply
# tones, DC), so a least-squares fit of those sines and cosines recovers each
# amplitude from a window shorter than the period of the slowest tone, without
# the leakage of an FFT of a short, non-coherent window. What the model leaves
# out (noise, settling, LO ripple) shows as the fit residual, which is returned
# so a caller can refuse a fit that explains too little of the record.

namespace eval rxfit {
    # the tones of a fit: |m fw + n fb| for m in ms and n in ns, then each of
    # extra, between 1 kHz and 45 MHz (DC is always fitted, and the fit's
    # grid tells nothing above), each once (within 1 kHz), sorted. Both tone
    # sets of the receiver are made here (issue 32): the bench's
    # (rx::tones, the whole window) and the settledness gate's parts
    # (settle::tones)
    proc tones {fw fb ms ns {extra {}}} {
        set f {}
        set cand {}
        foreach m $ms { foreach n $ns { lappend cand [expr {abs($m * $fw + $n * $fb)}] } }
        foreach x [concat $cand $extra] {
            if {$x < 1e3 || $x > 45e6} continue
            set dup 0
            foreach y $f { if {abs($x - $y) < 1e3} { set dup 1 } }
            if {!$dup} { lappend f $x }
        }
        return [lsort -real $f]
    }
    # rows: list of {t x}; freqs: list of Hz (0 not allowed; DC always fitted)
    # ramp 1: a straight line (t - the window's middle) fitted beside DC, so
    # that a DC level still drifting in the window is not read as a tone (a
    # ramp of r volts over a window of one period of f projects r/pi onto f)
    # returns dict: amp(f) peak amplitude per frequency, cs(f) its cosine and
    # sine coefficients {c s} (x = c cos(w (t - t0)) + s sin(w (t - t0)), t0
    # the window's first sample: the phasor c - j s), dc, rms residual, rms
    # signal, and ramp (V over the window) when fitted
    proc fit {rows freqs {ramp 0}} {
        set nb [expr {1 + ($ramp ? 1 : 0) + 2 * [llength $freqs]}]
        set k0 [expr {$ramp ? 2 : 1}]
        set tw [expr {[lindex $rows end 0] - [lindex $rows 0 0]}]
        if {$ramp && !($tw > 0)} { error "fit: window of zero length" }
        for {set i 0} {$i < $nb} {incr i} {
            for {set j 0} {$j < $nb} {incr j} { set A($i,$j) 0.0 }
            set B($i) 0.0
        }
        set pi2 [expr {2.0 * acos(-1.0)}]
        set t0 [lindex $rows 0 0]
        set ws {}
        foreach f $freqs { lappend ws [expr {$pi2 * $f}] }
        set n 0; set ss 0.0
        foreach r $rows {
            lassign $r t x
            set tt [expr {$t - $t0}]
            set phi [list 1.0]
            if {$ramp} { lappend phi [expr {$tt / $tw - 0.5}] }
            foreach w $ws { lappend phi [expr {cos($w * $tt)}] [expr {sin($w * $tt)}] }
            for {set i 0} {$i < $nb} {incr i} {
                set pi [lindex $phi $i]
                set B($i) [expr {$B($i) + $pi * $x}]
                for {set j $i} {$j < $nb} {incr j} {
                    set A($i,$j) [expr {$A($i,$j) + $pi * [lindex $phi $j]}]
                }
            }
            set ss [expr {$ss + $x * $x}]
            incr n
        }
        if {$n < 2 * $nb} { error "fit: $n samples for $nb unknowns: window too short" }
        for {set i 0} {$i < $nb} {incr i} { for {set j 0} {$j < $i} {incr j} { set A($i,$j) $A($j,$i) } }
        # Gaussian elimination with partial pivoting
        for {set k 0} {$k < $nb} {incr k} {
            set p $k
            for {set i [expr {$k + 1}]} {$i < $nb} {incr i} { if {abs($A($i,$k)) > abs($A($p,$k))} { set p $i } }
            if {abs($A($p,$k)) < 1e-12 * $n} { error "fit: singular system (tones not separable in this window)" }
            if {$p != $k} {
                for {set j 0} {$j < $nb} {incr j} { set tmp $A($k,$j); set A($k,$j) $A($p,$j); set A($p,$j) $tmp }
                set tmp $B($k); set B($k) $B($p); set B($p) $tmp
            }
            for {set i [expr {$k + 1}]} {$i < $nb} {incr i} {
                set m [expr {$A($i,$k) / $A($k,$k)}]
                if {$m == 0.0} continue
                for {set j $k} {$j < $nb} {incr j} { set A($i,$j) [expr {$A($i,$j) - $m * $A($k,$j)}] }
                set B($i) [expr {$B($i) - $m * $B($k)}]
            }
        }
        for {set i [expr {$nb - 1}]} {$i >= 0} {incr i -1} {
            set s $B($i)
            for {set j [expr {$i + 1}]} {$j < $nb} {incr j} { set s [expr {$s - $A($i,$j) * $c($j)}] }
            set c($i) [expr {$s / $A($i,$i)}]
        }
        # residual: sum x^2 - c.B (normal equations) is cancellation-prone; recompute
        set res 0.0
        foreach r $rows {
            lassign $r t x
            set tt [expr {$t - $t0}]
            set y $c(0); set i $k0
            if {$ramp} { set y [expr {$y + $c(1) * ($tt / $tw - 0.5)}] }
            foreach w $ws {
                set y [expr {$y + $c($i) * cos($w * $tt) + $c([expr {$i + 1}]) * sin($w * $tt)}]
                incr i 2
            }
            set res [expr {$res + ($x - $y) * ($x - $y)}]
        }
        set out [dict create dc $c(0) rms_res [expr {sqrt($res / $n)}] rms [expr {sqrt($ss / $n)}] n $n]
        if {$ramp} { dict set out ramp $c(1) }
        set i $k0
        foreach f $freqs {
            dict set out amp $f [expr {hypot($c($i), $c([expr {$i + 1}]))}]
            dict set out cs $f [list $c($i) $c([expr {$i + 1}])]
            incr i 2
        }
        return $out
    }
    proc db {a} { expr {$a > 0 ? 20.0 * log10($a) : -999.0} }
}
