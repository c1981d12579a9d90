# rx_settle.tcl: the settledness gate of the receiver's transients (issue 24).
#
# A transient's figure counts only at a steady state: the window the figure is
# fitted over is cut into NPARTS consecutive parts of equal length, the known
# tones are fitted in each part alone (bench/rx/rx_fit.tcl), and the wanted and
# the blocker level of every part must agree with the part before it:
#   wanted  within 0.3 dB    blocker  within 0.2 dB
# (issue 24's limits: the SIR figures are differences of these levels, and a
# drift this small between halves of a 1 us window leaves the figure within
# 0.5 dB of the steady state). A run whose parts do not agree stops as not
# settled, naming the run, the tone, the parts and the drift.
#
# Which tones are judged (settle::judged): the ones a figure reads, where a
# part can measure them.
#  - The linear run with the blocker (lin_<pb>): the blocker alone. Its wanted
#    sits 36 dB under a blocker that clips the TIA, no row reads it, and in the
#    20 us runs it wandered +-0.5 dB from window to window with no trend (ss 85:
#    -38.1 to -39.1 dBV over 14-20 us; docs/notes/2026-12-17-rx-settling.md).
#  - The nonlinear run: the blocker, and the wanted only where a part holds at
#    least one period of it (the long form's parts of two periods). At the
#    output the wanted stands only 26 dB over what the fit does not explain
#    (sub-MHz content about -64 dBV at tt 27); in parts shorter than a period
#    the wanted's fit cannot tell it from DC: on the 20 us runs at their steady
#    state, halves of 0.3 us disagreed by 1-6 dB and halves of 0.71 us by up to
#    1.1 dB (tt 27), where the blocker's agreed within 0.1 dB (revision A's
#    TIA). In the short form the nonlinear wanted is held to the 10 us cold
#    reference instead (XCHECK route=ref10 of gss_drop, 0.5 dB; issue 31).
#  - Runs without the blocker (lin0, the gain runs): the wanted (the residual
#    is 60 dB under it; halves of 0.3 us agreed within 0.02 dB at ss 85).
# Judged or not, every drift is printed.
#
# The part fits use the tones of first order in the wanted (m = -1, 0, 1 in
# m fw + n fb): the wanted is -54 dBm and its own harmonics lie far below the
# fit residual, while 2 fw (1.4 MHz) over a 0.5 us part is nearly collinear
# with DC and fw and would only make the parts' fits noisy.

namespace eval settle {
    variable tol_w 0.3
    variable tol_b 0.2
    # the tones of a part fit: fw, and n fb (n = 1..3) up to 45 MHz, and the
    # products n fb +- fw where a part of length plen (s) tells them from n fb
    # (plen fw >= 1: at the short form's 0.3 us parts they are collinear with
    # the blocker, and 35 dB or more under it)
    proc tones {fw fb hasb {plen 1.0}} {
        set ms [expr {$plen * $fw >= 0.999 ? {-1 0 1} : {0}}]
        set ns [expr {$hasb ? {1 2 3} : {}}]
        # the wanted always (a run without a blocker fits the wanted alone)
        return [rxfit::tones $fw $fb $ms $ns [list $fw]]
    }
    # the fitted amplitude at frequency f (keys compared as numbers)
    proc amp_at {fit f} {
        dict for {k v} [dict get $fit amp] { if {abs($k - $f) < 1.0} { return $v } }
        error "settle: no fitted tone at $f Hz"
    }
    # rows {t x} of the window; returns a list of dicts {t0 t1 wanted blocker}
    # (peak amplitudes, V), one per part
    proc parts {rows fw fb hasb nparts} {
        if {$nparts < 2} { error "settle: $nparts parts: at least 2 are needed to compare" }
        set n [llength $rows]
        set per [expr {$n / $nparts}]
        if {$per < 16} { error "settle: $n samples in the window: too few for $nparts parts" }
        set plen [expr {([lindex $rows end 0] - [lindex $rows 0 0]) / $nparts}]
        set fl [tones $fw $fb $hasb $plen]
        set out {}
        for {set p 0} {$p < $nparts} {incr p} {
            set seg [lrange $rows [expr {$p * $per}] [expr {($p + 1) * $per - 1}]]
            set fit [rxfit::fit $seg $fl]
            set r [dict create t0 [lindex $seg 0 0] t1 [lindex $seg end 0] wanted [amp_at $fit $fw]]
            if {$hasb} { dict set r blocker [amp_at $fit $fb] }
            lappend out $r
        }
        return $out
    }
    # the verdict over a run's parts: {ok worst_w worst_b msg}; worst_* is the
    # largest |dB change| between consecutive parts (-1 where the tone is absent)
    # the tones judged in a run of MODE with (hasb 1) or without the blocker,
    # in parts of plen seconds, the wanted at fw
    proc judged {mode hasb plen fw} {
        if {!$hasb} { return {wanted} }
        if {$mode eq "lin"} { return {blocker} }
        if {$plen * $fw < 0.999} { return {blocker} }
        return {wanted blocker}
    }
    proc verdict {name plist {tolw ""} {tolb ""} {judge {wanted blocker}}} {
        variable tol_w; variable tol_b
        if {$tolw eq ""} { set tolw $tol_w }
        if {$tolb eq ""} { set tolb $tol_b }
        set ww -1.0; set wb -1.0; set bad {}
        for {set i 1} {$i < [llength $plist]} {incr i} {
            set a [lindex $plist [expr {$i - 1}]]; set b [lindex $plist $i]
            foreach {tone tol} [list wanted $tolw blocker $tolb] {
                if {![dict exists $a $tone]} continue
                if {$tone ni $judge} {
                    # printed, not judged: the drift where it is finite
                    set x [dict get $a $tone]; set y [dict get $b $tone]
                    if {$x > 0 && $y > 0 && $x < 1e30 && $y < 1e30} {
                        set dd [expr {20.0 * log10($y / $x)}]
                        if {$tone eq "wanted"} { set ww [expr {max($ww, abs($dd))}] } else { set wb [expr {max($wb, abs($dd))}] }
                    }
                    continue
                }
                set x [dict get $a $tone]; set y [dict get $b $tone]
                if {!($x > 0) || !($y > 0) || $x != $x || $y != $y || $x > 1e30 || $y > 1e30} {
                    lappend bad "$tone not finite and positive in parts $i-[expr {$i + 1}] ($x, $y)"
                    continue
                }
                set dd [expr {20.0 * log10($y / $x)}]
                if {$tone eq "wanted"} { set ww [expr {max($ww, abs($dd))}] } else { set wb [expr {max($wb, abs($dd))}] }
                if {abs($dd) > $tol} {
                    lappend bad [format "%s moves %+.3f dB from part %d (%.2f-%.2f us) to part %d (limit %.2f dB)" \
                        $tone $dd $i [expr {1e6 * [dict get $a t0]}] [expr {1e6 * [dict get $a t1]}] [expr {$i + 1}] $tol]
                }
            }
        }
        set msg [expr {[llength $bad] ? "run $name not settled: [join $bad {; }]" : ""}]
        return [list [expr {[llength $bad] == 0}] $ww $wb $msg]
    }
    # one line for the log: the level of each part
    proc line {name plist} {
        set s "SETTLE $name:"
        foreach p $plist {
            append s [format { [%.2f-%.2f us] w %.3f} [expr {1e6 * [dict get $p t0]}] [expr {1e6 * [dict get $p t1]}] [rxfit::db [dict get $p wanted]]]
            if {[dict exists $p blocker]} { append s [format " b %.3f" [rxfit::db [dict get $p blocker]]] }
            append s " dBV;"
        }
        return $s
    }
}
