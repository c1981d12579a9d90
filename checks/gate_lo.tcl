#!/usr/bin/env tclsh
# gate_lo.tcl: the LO path's checks at their limits (tests/cases/gate/lo/cases.tcl),
# on the procs the benches use (bench/lo/lo_meas.tcl lo::analyse, lo::handover,
# lo::hov_figures, lo::level, lo::iq_figures; bench/lo/lo_bench.tcl
# lob::handover_check, lob::check_clock, lob::mc_aggregate, lob::nset;
# bench/bench.tcl bench::table), with synthetic waveforms written to
# build/gate/lo/ (no ngspice). Every synthetic run is analysed at the
# switches' conduction level (issue 35) that lo::level gives from a synthetic
# threshold record (tt 27C, vch lob::vch, vth 0.714 V: the kit's value at tt
# 27C, spec/table_lo.tcl; 1.614 V at vdd 1.8 V), and every verdict on a run
# that is analysed includes lob::handover_check: the rows lo_overlap and
# lo_gap (spec/table_lo.tcl; the lengths of the cases are derived from their
# limits, spec::bound, never retyped). The tables' edges are straight, 20 ps
# wide and centred on the vdd/2 crossing, so a handover d at the level L is
# the overlap at vdd/2 less 2 (L/vdd - 1/2) 20 ps (15.9 ps); the runs pass
# both rows (a gap of half lo_gap's limit) unless a case plants otherwise:
#   handover every handover at lo_overlap's limit +-0.1 ps (both switches
#            conduct) or a gap at lo_gap's limit +-0.1 ps: refused just past
#            (by that row alone), accepted just inside
#   valid    (issue 25) the checks of lo::analyse item by item: one pulse,
#            one period, one phase or one handover just past a limit while
#            the rest pass, refused by that check (its message), and its twin
#            just inside accepted: one handover of the four pairs 0.1 ps past
#            lo_overlap's or lo_gap's limit (the other three 0.3 ps inside)
#            in the window's first, a middle and last period (the 2-period
#            Monte Carlo window too; with the benches' tail of one period,
#            lob::ntail, the gap that straddles the window's end), a phase
#            whose pulse tops out 1 mV below the conduction level (stops
#            with lo::handover's message) or 1 mV above it, the period of
#            each edge (too long, too short; 25% and 50% phases, first and
#            last period), a divider that stops (low or high) before the
#            window ends, the order of the phases (early, late); the tail
#            (lo::analyse tail, issue 35): a table one whole period longer
#            than the window gives a phase from every cycle of the window
#            (ncycles = nmeas), one that ends 0.1 ps before the last cycle
#            that begins in the window is whole is refused ("whole"), 0.1 ps
#            after accepted; without a tail only the whole cycles count
#   level    lo::level: a threshold record read at another corner, another
#            temperature or both (ss 85C for a run at tt 27C) refused with
#            its message, the matching record accepted (level = vch + vth)
#   startup  a run valid only from the 4th LO period refused, from the 3rd accepted
#   clock    LO just outside 0.4-0.9 GHz (and a level just outside -10..0 dBm)
#            refused, the edges accepted
#   settle   the settledness gate (lo::parts, lo::settle_check: 0.05 deg, 1%
#            between consecutive parts of the window): one part's I-to-Q
#            error or supply current moved just past the tolerance refused,
#            just inside accepted, the other parts held
#   quad     quad_phase of one run: one phase moved so that the I-to-Q error
#            is just past / inside 1 deg (both signs), and the single-ended
#            worst spacing (lo::iq_figures) that spacing
#   mc       the Monte Carlo's aggregates (lob::mc_aggregate) over samples
#            analysed from the cases above: one sample just past 1 deg (or
#            -1 deg: the worst is by magnitude), or with one handover just
#            past lo_overlap's or lo_gap's limit, first or last, among
#            samples that pass; the worst's seed (wseed, hovseed, gapseed),
#            the largest overlap and gap, the single-ended worst and the
#            largest settledness steps must be the planted one's
#   nonfinite  nan / inf / -nan in one cell of a table (a phase, the supply
#            current, the time) stops lo::analyse naming the file, the line
#            and the column (bench::table)
# Prints "GATE lo_<case>: ... PASS|FAIL" (PASS: the check did what the case
# wants); exit 1 if one fails.
# Planted (FAULT gate_lo_minmax): copies of lo_meas.tcl and lo_bench.tcl,
# each with one aggregator's max taken as min (or its "larger than" as
# "smaller than"): lo::hov_figures' largest overlap and largest gap, the
# Monte Carlo's largest overlap and gap, worst I-to-Q error, single-ended
# worst and settledness steps, lo::iq_figures' and lo::drifts' worst; the
# patches tests/cases/patches/gate_lo/<name>.patch (issue 34), applied by
# plant::patch (faults/plant.tcl) to copies written to build/gate/lo/, rerun
# on the cases of that aggregator (tables reused): each must get a case
# wrong. About 5 s.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build gate lo]
if {![info exists ::lo_gate_procs_only]} {
    file delete -force $work; file mkdir $work [file join $root build fault]
}
set argv {}
source [file join $root bench lo lo_bench.tcl]
namespace eval lc [list source [file join $root tests cases gate lo cases.tcl]]

set flo 0.9e9; set vdd 1.8; set nmeas 3
set T [expr {1.0 / $flo}]
# the synthetic tables' edges: straight, tr wide, centred on the vdd/2 crossing
set tr 20e-12
# the switch threshold of the synthetic record (V): the kit's at tt 27C
# (spec/table_lo.tcl), the channel at lob::vch
set vth_syn 0.714
# the conduction level of every synthetic run, through the record path the
# benches take (lob::vth's record, lo::level at the run's corner): a record
# it refuses leaves the gate without a level, and the gate fails
set thr_syn [dict create corner tt temp 27 vch $lob::vch vth $vth_syn lib tt]
if {[catch {lo::level $thr_syn tt 27} level]} {
    puts "GATE lo_level: the synthetic threshold record ($thr_syn) gives no conduction level ($level) FAIL"
    exit 1
}
# the handover of the runs unless a case gives one (hov): a gap of half
# lo_gap's limit at the conduction level, inside both rows
set hov_base -0.5gap

# the upper limit of row id as a length (s): its unit must be ps
proc limit_len {id} {
    lassign [spec::bound $id] op n
    if {$op ni {<= <} || [dict get $::spec::R($id) unit] ne "ps"} {
        error "gate_lo: row $id: limit '$op $n' [dict get $::spec::R($id) unit] is not an upper limit in ps"
    }
    return [expr {$n * 1e-12}]
}

# a length in seconds from a case: a sum of terms <x>T (LO periods), <x>ps,
# <x>deg (of the LO), <x>gap, <x>ovl (x times lo_gap's, lo_overlap's limit;
# x 1 if omitted), each after the first with its sign: "-1gap+0.3ps"
proc units {v} {
    global T
    set s [string map {" " ""} $v]; set sum 0.0; set first 1
    if {$s eq ""} { error "gate_lo: empty length" }
    while {$s ne ""} {
        if {![regexp {^([-+]?)([0-9]*\.?[0-9]*)(T|ps|deg|gap|ovl)(.*)$} $s -> sg x u s]
            || (!$first && $sg eq "") || ($x eq "" && $u ni {gap ovl})} {
            error "gate_lo: bad length '$v' (want a sum of <number>T, ps, deg, gap or ovl)"
        }
        if {$x eq ""} { set x 1 }
        switch $u {
            T   { set l [expr {$x * $T}] }
            ps  { set l [expr {$x * 1e-12}] }
            deg { set l [expr {$x / 360.0 * $T}] }
            gap { set l [expr {$x * [limit_len lo_gap]}] }
            ovl { set l [expr {$x * [limit_len lo_overlap]}] }
        }
        set sum [expr {$sg eq "-" ? $sum - $l : $sum + $l}]
        set first 0
    }
    return $sum
}

# the overlap at vdd/2 (s; synth's ov) of a handover d (a length, units) at
# the conduction level: a rise crosses the level (level/vdd - 1/2) tr after
# vdd/2, a fall as much before it
proc ov_of {hov} {
    global level vdd tr
    expr {[units $hov] + 2.0 * ($level / $vdd - 0.5) * $tr}
}

# a synthetic lo_bench table (time lo0 lo1 lo2 lo3 i q ib qb idd): LO flo,
# supply vdd, tstop; straight edges tr (20 ps) wide centred on their vdd/2
# crossing; i, q, ib, qb 50% at 0, 90, 180, 270 degrees; lo_k rises at k*T/4
# and falls at (k+1)*T/4 + ov (ov > 0: overlaps lo_k+1 at vdd/2; ov_of gives
# it from the handover at the conduction level); every signal low until tv,
# then start=cut: the periodic waveform from tv on (a signal high at tv
# rises there), start=whole: only the pulses that begin at or after tv (the
# waveform is periodic from the end of the last pulse it missed)
# returns the time from which the waveform is the periodic one (the mid-swing
# crossing ending the last pulse it dropped, or starting the ones it cut)
# opts (dict):
#   start    cut | whole (above; cut unless given)
#   qshift {t0 t1 dt}: the pulses of lo1 and lo3 (the Q drive) whose falling
#            crossing lies in [t0, t1) moved by dt (the I-to-Q error of the
#            pulses ending there moves by 360 dt/T deg)
#   ishift {t0 t1 frac}: the supply current 3 mA, times 1 + frac in [t0, t1)
#            (steps of 1 fs)
#   edits    list of
#            {shift SIG AT DR DF}: the pulses of SIG whose rise is due at AT
#              LO periods (within 1/8 period; * every pulse) rise DR and fall
#              DF later (lengths as units reads them; DF "never": the pulse
#              stays high to the end)
#            {drop SIG FROM}: the pulses of SIG due at FROM periods or later
#              are gone (the signal stays low)
#            {amp SIG AT DV}: the pulses of SIG due at AT top out at the
#              conduction level + DV (V) instead of vdd (the edges keep
#              their corners: a lower slope)
proc synth {file flo vdd tstop ov tv {opts {}}} {
    global tr level
    set T [expr {1.0 / $flo}]; set valid 0.0
    set start [expr {[dict exists $opts start] ? [dict get $opts start] : "cut"}]
    # pulses {rise fall top}: top the fraction of vdd it reaches
    set pulses [dict create]
    set n [expr {int(ceil($tstop / $T)) + 1}]
    for {set k -1} {$k <= $n} {incr k} {
        set t0 [expr {$k * $T}]
        foreach {nm r f} [list i 0 0.5 q 0.25 0.75 ib 0.5 1.0 qb 0.75 1.25] {
            dict lappend pulses $nm [list [expr {$t0 + $r*$T}] [expr {$t0 + $f*$T}] 1.0]
        }
        foreach j {0 1 2 3} {
            dict lappend pulses lo$j [list [expr {$t0 + $j*$T/4.0}] [expr {$t0 + ($j+1)*$T/4.0 + $ov}] 1.0]
        }
    }
    if {[dict exists $opts qshift]} {
        lassign [dict get $opts qshift] q0 q1 dq
        foreach nm {lo1 lo3} {
            set pl {}
            foreach p [dict get $pulses $nm] {
                lassign $p r f a
                if {$f >= $q0 && $f < $q1} { set p [list [expr {$r + $dq}] [expr {$f + $dq}] $a] }
                lappend pl $p
            }
            dict set pulses $nm $pl
        }
    }
    if {[dict exists $opts edits]} {
        foreach e [dict get $opts edits] {
            set sig [lindex $e 1]
            if {![dict exists $pulses $sig]} { error "gate_lo: edit '$e': no signal $sig" }
            set pl {}; set hit 0
            foreach p [dict get $pulses $sig] {
                lassign $p r f a
                switch [lindex $e 0] {
                    shift {
                        lassign $e - - at dr df
                        if {$at eq "*" || abs($r - $at*$T) < $T/8.0} {
                            set r [expr {$r + [units $dr]}]
                            set f [expr {$df eq "never" ? 1.0 : $f + [units $df]}]
                            set p [list $r $f $a]; incr hit
                        }
                    }
                    drop {
                        if {$r >= ([lindex $e 2] - 0.125) * $T} { incr hit; continue }
                    }
                    amp {
                        lassign $e - - at dv
                        if {$at eq "*" || abs($r - $at*$T) < $T/8.0} {
                            set a [expr {($level + $dv) / $vdd}]
                            if {$a <= 0.5 || $a > 1.0} { error "gate_lo: edit '$e': a top of [format %.4f [expr {$a*$vdd}]] V is not between vdd/2 and vdd" }
                            set p [list $r $f $a]; incr hit
                        }
                    }
                    default { error "gate_lo: unknown edit '$e'" }
                }
                lappend pl $p
            }
            if {!$hit} { error "gate_lo: edit '$e' meets no pulse" }
            dict set pulses $sig $pl
        }
    }
    # time points: a 20 ps grid, tstop (the window ends there) and every
    # corner of every edge (the waveform is straight between corners: its
    # crossings are exact)
    set ts [list $tstop]
    for {set x 0.0} {$x <= $tstop} {set x [expr {$x + 20e-12}]} { lappend ts $x }
    dict for {nm pl} $pulses {
        set keep {}
        foreach p $pl {
            lassign $p r f a
            if {$start eq "whole"} {
                # whole pulses only: those that begin at or after tv
                if {$r - $tr/2.0 < $tv} {
                    if {$f + $tr/2.0 > $tv} { set valid [expr {max($valid, $f)}] }
                    continue
                }
            } else {
                # gone before tv; cut at tv (a phase high at tv rises there)
                if {$f + $tr/2.0 <= $tv} continue
                if {$r - $tr/2.0 < $tv} { set r [expr {$tv + $tr/2.0}]; set valid [expr {max($valid, $r)}] }
            }
            lappend keep [list $r $f $a]
            foreach x [list [expr {$r - $tr/2}] [expr {$r + $tr/2}] [expr {$f - $tr/2}] [expr {$f + $tr/2}]] {
                if {$x >= 0 && $x <= $tstop} { lappend ts $x }
            }
        }
        dict set pulses $nm $keep
    }
    if {[dict exists $opts ishift]} {
        lassign [dict get $opts ishift] i0 i1 frac
        foreach x [list $i0 $i1] { lappend ts [expr {$x - 1e-15}] $x }
    } else {
        set i0 1.0; set i1 1.0; set frac 0.0
    }
    set ts [lsort -real -unique $ts]
    # each signal's values: every pulse over the points it spans
    set np [llength $ts]
    foreach nm {lo0 lo1 lo2 lo3 i q ib qb} {
        set v [lrepeat $np 0.0]
        foreach p [dict get $pulses $nm] {
            lassign $p r f a
            set j0 [expr {max(0, [lsearch -sorted -real -bisect $ts [expr {$r - $tr}]])}]
            for {set j $j0} {$j < $np} {incr j} {
                set x [lindex $ts $j]
                if {$x > $f + $tr} break
                if {$x < $r - $tr} continue
                set up [expr {min(1.0, max(0.0, ($x - $r) / $tr + 0.5))}]
                set dn [expr {min(1.0, max(0.0, ($f - $x) / $tr + 0.5))}]
                lset v $j [expr {max([lindex $v $j], $a * min($up, $dn))}]
            }
        }
        set val($nm) $v
    }
    set fh [open $file w]
    puts $fh " time v(lo0) v(lo1) v(lo2) v(lo3) v(i) v(q) v(ib) v(qb) idd"
    set j 0
    foreach x $ts {
        set row [format %.15e $x]
        foreach nm {lo0 lo1 lo2 lo3 i q ib qb} {
            append row " " [format %.15e [expr {[lindex $val($nm) $j] * $vdd}]]
        }
        set idd 3.0e-03
        if {$x >= $i0 && $x < $i1} { set idd [expr {3.0e-03 * (1.0 + $frac)}] }
        append row " " [format %.15e $idd]
        puts $fh $row
        incr j
    }
    close $fh
    return $valid
}

# the end of a run of ns settling and nm measured LO periods: 2 ps short of
# whole periods (the table's last point: the window's end), so that no edge
# falls on either end of the window
proc tend {ns nm} { expr {($ns + $nm) / $::flo - 2e-12} }

# a case's field, or a default
proc field {c k {def ""}} { expr {[dict exists $c $k] ? [dict get $c $k] : $def} }

# the run of a handover / valid / quad / nonfinite case: {nset nmeas tstop
# opts tail}; the table runs tail LO periods after the window (lo::analyse)
proc vrun {c} {
    global T
    set nm [field $c nmeas 3]; set ns [field $c nset $lob::nset]; set tl [field $c tail 0]
    set opts [dict create edits [field $c edits {}]]
    if {[dict exists $c tend]} {
        # the table ends at tend LO periods (its last point)
        set ts [expr {[dict get $c tend] * $T}]
    } elseif {[dict exists $c cut]} {
        # the table ends cut after the vdd/2 fall of lo3 due at ns+nm+tail
        # periods (with a tail of one: the fall that ends the cycle lo0
        # begins at the window's last whole period, which then lies in the
        # window when that fall is later than |cut| past the period)
        set ts [expr {($ns + $nm + $tl) * $T + [ov_of [field $c hov $::hov_base]] + [units [dict get $c cut]]}]
    } else {
        set ts [expr {($ns + $nm + $tl) * $T - 2e-12}]
    }
    return [list $ns $nm $ts $opts $tl]
}

# write the table(s) of one case; returns what the verdict's text wants to know
proc build {name c} {
    global work flo vdd nmeas T hov_base
    set f [file join $work $name.tsv]
    set ov [ov_of [field $c hov $hov_base]]
    switch [dict get $c check] {
        startup {
            # valid_from: stuck low, the periodic waveform from there on;
            # whole_from: stuck low, whole pulses only from there on
            if {[dict exists $c whole_from]} {
                set st whole; set tv [expr {[dict get $c whole_from] * $T}]
            } else {
                set st cut; set tv [expr {[dict get $c valid_from] * $T}]
            }
            return [list tvalid [synth $f $flo $vdd [tend $lob::nset $nmeas] $ov $tv [dict create start $st]] st $st tv $tv]
        }
        settle {
            # a run of lob::nset settling plus nm measured periods, periodic
            # but for one part (lo::nparts cuts the window) whose Q pulses
            # or supply current moved
            set nm [field $c nmeas $nmeas]
            set ts [tend $lob::nset $nm]
            lassign [lo::nparts $nm] np pm
            set p [dict get $c part]
            set t0 [expr {$ts - ($np - $p + 1) * $pm * $T}]; set t1 [expr {$t0 + $pm * $T}]
            set o {}
            if {[dict exists $c dphase]} {
                dict set o qshift [list $t0 $t1 [expr {[dict get $c dphase] / 360.0 * $T}]]
            } else {
                dict set o ishift [list $t0 $t1 [dict get $c didd]]
            }
            synth $f $flo $vdd $ts $ov -1.0 $o
        }
        handover - valid - quad - nonfinite {
            lassign [vrun $c] ns nm ts opts
            synth $f $flo $vdd $ts $ov -1.0 $opts
            if {[dict get $c check] eq "nonfinite"} {
                # one cell replaced: column col (a header name) in the row
                # nearest at LO periods (or the last row)
                set fh [open $f]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
                set col [lsearch -exact [lindex $lines 0] [dict get $c col]]
                if {$col < 0} { error "gate_lo: $name: no column [dict get $c col]" }
                if {[dict get $c at] eq "last"} {
                    set k [expr {[llength $lines] - 1}]
                } else {
                    set want [expr {[dict get $c at] * $T}]; set k 1; set best 1.0
                    for {set j 1} {$j < [llength $lines]} {incr j} {
                        set d [expr {abs([lindex $lines $j 0] - $want)}]
                        if {$d < $best} { set best $d; set k $j }
                    }
                }
                set row [lindex $lines $k]; lset row $col [dict get $c val]
                lset lines $k [join $row " "]
                set fh [open $f w]; puts $fh [join $lines \n]; close $fh
                return [list line [expr {$k + 1}] column [expr {$col + 1}]]
            }
        }
    }
    return {}
}

# a case's table analysed (once; the Monte Carlo cases take samples from
# it) at the conduction level, with the case's tail
proc analysed {name} {
    global work flo vdd Rof level
    if {[info exists Rof($name)]} { return $Rof($name) }
    if {![dict exists $lc::cases $name]} { error "no case '$name'" }
    set c [dict get $lc::cases $name]
    set Rof($name) [lo::analyse [file join $work $name.tsv] $flo $vdd [field $c nmeas $::nmeas] $level [field $c tail 0]]
}

# the handover figures of R as text
proc hovtext {R} {
    if {![dict exists $R hov_overlap]} { return "no handover figures" }
    format "handover at %.3f V: overlap %+.2f ps, gap %+.2f ps over %d handovers" [dict get $R hov_level] \
        [expr {1e12*[dict get $R hov_overlap]}] [expr {1e12*[dict get $R hov_gap]}] [dict get $R hov_n]
}

# the figures a case names that R must hold: hov_overlap, hov_gap (lengths,
# units, within 1 fs), ncycles; a list of what differs
proc figures_wrong {c R} {
    set bad {}
    foreach k {hov_overlap hov_gap} {
        if {![dict exists $c $k]} continue
        set w [units [dict get $c $k]]
        if {![dict exists $R $k] || abs([dict get $R $k] - $w) > 1e-15} {
            lappend bad [format "%s %s ps, want %+.3f ps" $k [expr {[dict exists $R $k] ? [format %+.3f [expr {1e12*[dict get $R $k]}]] : "none"}] [expr {1e12*$w}]]
        }
    }
    if {[dict exists $c ncycles] && [dict get $R ncycles] != [dict get $c ncycles]} {
        lappend bad "[dict get $R ncycles] whole cycles, want [dict get $c ncycles]"
    }
    return $bad
}

# the verdict of one case: {ok detail}; b: what build returned
proc judge {name c {b {}}} {
    global work flo vdd nmeas T level hov_base
    set want [dict get $c want]
    set f [file join $work $name.tsv]
    switch [dict get $c check] {
        startup {
            set rc [catch {analysed $name} R]
            if {!$rc && [lob::handover_check $R] ne ""} { set rc 1; set R [lob::handover_check $R] }
            set got [expr {$rc ? "refused" : "accepted"}]
            set st [field $b st ?]; set tv [field $b tv 0]; set tvalid [field $b tvalid 0]
            return [list [expr {$got eq $want}] [format "valid from %.2f LO periods (%s), window %d..%d periods: %s, want %s%s" \
                [expr {$tvalid/$T}] [expr {$st eq "whole" ? "stuck low, whole pulses from [format %.2f [expr {$tv/$T}]]" : "stuck low, periodic from there"}] $lob::nset [expr {$lob::nset + $nmeas}] $got $want [expr {$rc ? " ($R)" : ""}]]]
        }
        clock {
            set rc [catch {lob::check_clock [dict create LO [dict get $c lo] CKDBM [dict get $c dbm]]} m]
            set got [expr {$rc ? "refused" : "accepted"}]
            return [list [expr {$got eq $want}] [format "LO %s GHz, %s dBm per side: %s, want %s%s" \
                [dict get $c lo] [dict get $c dbm] $got $want [expr {$rc ? " ($m)" : ""}]]]
        }
        level {
            # lo::level on a threshold record (vch lob::vch, vth vth_syn) read
            # at rec's corner and temperature, for a run at run's
            lassign [dict get $c run] corner temp
            set rec [dict merge [dict create vch $lob::vch vth $::vth_syn lib [dict get $c rec corner]] [dict get $c rec]]
            set rc [catch {lo::level $rec $corner $temp} L]
            set why [field $c why]
            set got [expr {$rc ? ($why ne "" && [string match $why $L] ? "refused" : "refused for another reason") : "accepted"}]
            set ok [expr {$got eq $want}]
            set txt [format "threshold record of %s %sC for a run at %s %sC: %s, want %s" [dict get $rec corner] [dict get $rec temp] $corner $temp $got $want]
            if {$rc} {
                append txt " ($L)"
            } else {
                set w [expr {[dict get $rec vch] + [dict get $rec vth]}]
                append txt [format " (level %.4f V, vch + vth %.4f V)" $L $w]
                if {abs($L - $w) > 1e-12} { set ok 0 }
            }
            return [list $ok $txt]
        }
        settle {
            # the parts' largest step must be the planted one, and a refusal
            # must be the settledness gate's
            set nm [field $c nmeas $nmeas]
            lassign [lo::nparts $nm] np pm
            set p [dict get $c part]
            if {[dict exists $c dphase]} {
                set what [format "I-to-Q error of part %d of %d moved %+.4f deg (tolerance %.3f deg)" $p $np [dict get $c dphase] $lo::settle_tol_phase]
                set pat "*not settled*I-to-Q error moves*"
            } else {
                set what [format "supply current of part %d of %d moved %+.2f%% (tolerance %.1f%%)" $p $np [expr {100.0*[dict get $c didd]}] [expr {100.0*$lo::settle_tol_idd}]]
                set pat "*not settled*supply current moves*"
            }
            set rc [catch {analysed $name} R]
            set got [expr {$rc ? ([string match $pat $R] ? "refused" : "refused for another reason") : "accepted"}]
            if {!$rc} { append what ", parts: [lo::settle_text [dict get $R settle]]" }
            return [list [expr {$got eq $want}] [format "window %d periods in %d parts, %s: %s, want %s%s" \
                $nm $np $what $got $want [expr {$rc ? " ($R)" : ""}]]]
        }
        handover - valid {
            # refused: by lo::analyse or lob::handover_check, with the message
            # of the check the case targets (why, a glob pattern); the
            # figures the case names (hov_overlap, hov_gap, ncycles) must be
            # R's wherever the run is analysed
            lassign [vrun $c] ns nm ts - tl
            set rc [catch {analysed $name} R]
            set analysed [expr {!$rc}]
            set m $R; set bad {}
            if {!$rc} {
                set bad [figures_wrong $c $R]
                set m [lob::handover_check $R]
                if {$m ne ""} { set rc 1 }
            }
            set why [field $c why]
            set got [expr {$rc ? ($why ne "" && [string match $why $m] ? "refused" : "refused for another reason") : "accepted"}]
            set tb [expr {$ts - $tl * $T}]
            set what [field $c edits {}]
            lappend what [format "handovers %s (%+.2f ps)" [field $c hov $hov_base] [expr {1e12*[units [field $c hov $hov_base]]}]]
            set txt [format "window %.3f..%.3f LO periods%s, %s: %s, want %s" [expr {$tb/$T - $nm}] [expr {$tb/$T}] \
                [expr {$tl ? " (tail $tl)" : ""}] [join $what ", "] $got $want]
            if {$rc} { append txt " ($m)" }
            if {$analysed} {
                append txt [format " \[%s; %d whole cycles; overlap at vdd/2 %+.2f ps\]" [hovtext $R] [dict get $R ncycles] [expr {1e12*[dict get $R overlap]}]]
            }
            if {[llength $bad]} { append txt "; [join $bad {; }]" }
            return [list [expr {$got eq $want && ![llength $bad]}] $txt]
        }
        quad {
            # quad_phase of the run (the spec row's limit), and the
            # single-ended worst spacing: the planted one (se, deg)
            if {[catch {analysed $name} R]} { return [list 0 "synthetic run not analysed ($R)"] }
            if {[lob::handover_check $R] ne ""} { return [list 0 "refused for another reason ([lob::handover_check $R])"] }
            set pe [dict get $R phase_err]
            lassign [spec::bound quad_phase] op lim
            set got [expr {[spec::meets quad_phase $pe] ? "accepted" : "refused"}]
            set se [dict get $R phase_err_se]
            set seok [expr {abs($se - [dict get $c se]) < 1e-6}]
            return [list [expr {$got eq $want && $seok}] [format "%s: I-to-Q %+.4f deg (quad_phase %.4f, limit %s %s) %s, want %s; single-ended worst %.4f deg, want %.4f" \
                [join [dict get $c edits] ", "] [dict get $R phase_iq_signed] $pe $op $lim $got $want $se [dict get $c se]]]
        }
        mc {
            # samples {case count ...}: seeds 1.. in order; judged: quad_phase
            # (the worst against the spec row) and lob::handover_check on the
            # largest overlap and gap (a refusal by it must match why where
            # given); the planted sample's seed must be the worst's (seed,
            # hovseed, gapseed), the largest overlap and gap hov / gap
            # (lengths), the single-ended worst se, the largest settledness
            # steps sw / si {step seed} where given
            set samples {}; set s 0
            foreach {ref cnt} [dict get $c samples] {
                if {[catch {analysed $ref} R]} { return [list 0 "sample table $ref not analysed ($R)"] }
                for {set j 0} {$j < $cnt} {incr j} { lappend samples [list [incr s] $R] }
            }
            set A [lob::mc_aggregate $samples]
            set q [spec::meets quad_phase [dict get $A worst]]
            if {[catch {lob::handover_check [dict create hov_overlap [dict get $A hov] hov_gap [dict get $A gap]]} om]} {
                return [list 0 "the aggregate's handover figures not judged ($om)"]
            }
            set why [field $c why]
            if {$q && $om eq ""} {
                set got accepted
            } elseif {$why eq "" || ($q && [string match $why $om])} {
                set got refused
            } else {
                set got "refused for another reason"
            }
            # (the sample tables' waveforms: 3 parts of 1 period, the Monte
            # Carlo's window aside; the aggregates do not depend on it)
            set bad {}
            foreach {k ak} {seed wseed hovseed hovseed gapseed gapseed} {
                if {[dict exists $c $k] && [dict get $A $ak] != [dict get $c $k]} { lappend bad "$ak [dict get $A $ak], want [dict get $c $k]" }
            }
            foreach k {hov gap} {
                if {[dict exists $c $k] && abs([dict get $A $k] - [units [dict get $c $k]]) > 1e-15} {
                    lappend bad [format "largest %s %+.3f ps, want %+.3f ps" $k [expr {1e12*[dict get $A $k]}] [expr {1e12*[units [dict get $c $k]]}]]
                }
            }
            if {[dict exists $c se] && abs([dict get $A se] - [dict get $c se]) > 1e-6} { lappend bad [format "single-ended worst %.4f, want %.4f" [dict get $A se] [dict get $c se]] }
            foreach k {sw si} {
                if {![dict exists $c $k]} continue
                lassign [dict get $A $k] st sd; lassign [dict get $c $k] wst wsd
                if {abs($st - $wst) > 1e-4 * max(abs($wst), 1e-9) + 1e-9 || $sd != $wsd} { lappend bad "$k {$st $sd}, want {$wst $wsd}" }
            }
            return [list [expr {$got eq $want && ![llength $bad]}] [format "%d samples (%s): worst |I-to-Q| %.4f deg (seed %s)%s, single-ended worst %.4f deg, handover overlap %+.2f ps (seed %s), gap %+.2f ps (seed %s)%s, largest settledness steps %+.4f deg (seed %s), %+.4f%% (seed %s): %s, want %s%s" \
                [dict get $A n] [dict get $c samples] [dict get $A worst] [dict get $A wseed] [expr {$q ? "" : " past the limit"}] [dict get $A se] \
                [expr {1e12*[dict get $A hov]}] [dict get $A hovseed] [expr {1e12*[dict get $A gap]}] [dict get $A gapseed] [expr {$om eq "" ? "" : " ($om)"}] \
                {*}[dict get $A sw] [expr {100.0*[lindex [dict get $A si] 0]}] [lindex [dict get $A si] 1] \
                $got $want [expr {[llength $bad] ? "; [join $bad {; }]" : ""}]]]
        }
        nonfinite {
            # must stop, naming the file, the line and the column
            set rc [catch {analysed $name} R]
            set pat "*[file tail $f]: line [field $b line ?], column [field $b column ?] *not a finite number*"
            set got [expr {$rc ? ([string match $pat $R] ? "refused" : "refused for another reason") : "accepted"}]
            return [list [expr {$got eq $want}] [format "%s in column %s at %s: %s, want %s%s" [dict get $c val] [dict get $c col] [dict get $c at] $got $want [expr {$rc ? " ($R)" : ""}]]]
        }
        default { return [list 0 "unknown check '[dict get $c check]'"] }
    }
}
# (a planted copy's run sources this file for its procs only)
if {[info exists ::lo_gate_procs_only]} return

set nbad 0
set wrong0 {}
foreach {name c} $lc::cases {
    if {[catch {build $name $c} b]} { set ok 0; set detail "table not written ($b)" } else { lassign [judge $name $c $b] ok detail }
    if {!$ok} { incr nbad; lappend wrong0 $name }
    puts "GATE lo_$name: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
puts "gate_lo: [expr {[llength $lc::cases]/2 - $nbad}] of [expr {[llength $lc::cases]/2}] cases as wanted"

# --- planted: one aggregator's max taken as min, in a copy of its file ---
# the patches (tests/cases/patches/gate_lo/<name>.patch, each on
# bench/lo/lo_meas.tcl or bench/lo/lo_bench.tcl) and the cases (glob
# patterns of names) each copy reruns: a patch without cases here, or cases
# without a patch, is a miss
set reruns {
    hov_overlap_max {hov_* valid_hov_*}
    hov_gap_max     {hov_* valid_hov_*}
    spacing_worst   {quad_*}
    drift_worst     {mc_*}
    mc_worst        {mc_*}
    mc_hov          {mc_*}
    mc_gap          {mc_*}
    mc_spacing      {mc_*}
    mc_settle_phase {mc_*}
    mc_settle_idd   {mc_*}
}
source [file join $root faults plant.tcl]
set caught {}; set missed {}
if {[catch {plant::patches gate_lo} patches]} { lappend missed $patches; set patches {} }
set byname {}
foreach patch $patches {
    set pn [file rootname [file tail $patch]]
    if {![dict exists $reruns $pn]} { lappend missed "$pn: patch $patch has no cases in checks/gate_lo.tcl" }
    dict set byname $pn $patch
}
dict for {pn pats} $reruns {
    if {![dict exists $byname $pn]} { lappend missed "$pn: no patch tests/cases/patches/gate_lo/$pn.patch"; continue }
    set patch [dict get $byname $pn]
    # the copy of the file the patch names, its project paths kept (RELOCATE)
    if {[catch {
        set file [lindex [plant::header $patch] 1]
        set mut [file join $work [file rootname [file tail $file]]_minmax_$pn.tcl]
        plant::patch $patch [file join $root $file] $mut 1
    } m]} {
        lappend missed "$pn: $m"; continue
    }
    # a fresh interpreter: the real files, then the planted copy over them
    set s [interp create]
    if {[catch {
        $s eval [list set ::lo_gate_procs_only 1]
        $s eval [list set ::argv0 [info script]]
        $s eval [list source [file join $root checks gate_lo.tcl]]
        $s eval [list source $mut]
    } m]} {
        interp delete $s
        lappend missed "$pn: the planted copy $mut does not load ($m)"; continue
    }
    set wrong {}
    foreach {name c} $lc::cases {
        set hit 0; foreach p $pats { if {[string match $p $name]} { set hit 1 } }
        if {!$hit} continue
        if {[catch {$s eval [list judge $name $c]} r]} { set r [list 0 $r] }
        if {![lindex $r 0]} { lappend wrong $name }
    }
    interp delete $s
    if {[llength $wrong]} {
        lappend caught "$pn ([llength $wrong] case(s) wrong, e.g. [lindex $wrong 0])"
    } else {
        lappend missed "$pn: every case of [join $pats {, }] still right"
    }
}
if {[llength $wrong0]} {
    set line "FAULT gate_lo_minmax NOT caught (the real code gets [llength $wrong0] case(s) wrong already: [join $wrong0 {, }])"
} elseif {[llength $missed]} {
    set line "FAULT gate_lo_minmax NOT caught ([join $missed {; }])"
} else {
    set line "FAULT gate_lo_minmax caught by gate_lo (min for max in [llength $caught] aggregators: [join $caught {; }])"
}
# one line (a tool's message may hold newlines)
set line [string map {\n "; "} $line]
set fh [open [file join $root build fault gate_lo_minmax.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {$nbad > 0}]
