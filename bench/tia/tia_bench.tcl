#!/usr/bin/env tclsh
# tia_bench.tcl: the TIA as a block (issue 33): its own specification rows
# (spec/table_tia.tcl) measured on cells/tia.spice alone, or on its extracted
# netlist (VIEW=pex), with a second route for every figure.
#
# usage: tclsh bench/tia/tia_bench.tcl CORNER=<c> TEMP=<t> VIEW=<sch|pex>
#            [LIB=<c>_mm SEED=<n>] [XCHECK=1] [MEAS=<file.meas>]
#   One point (a corner, or a mismatch seed at LIB=<c>_mm). Records, one per
#   row, in MEAS (corner=<LIB>, so the mismatch samples stand as tt_mm); with
#   XCHECK=1 the second routes too, in MEAS's .xcheck beside it. Prints one
#   TIA line per figure. Figures that cannot be measured stop the run with
#   the cause; nothing is written as a pass.
#
# The source and load at the TIA's pins (bench/tia/tb_tia.spice) stand for
# what the receiver puts there (issue 45): the mixer as the I TIA's pins see
# it in the receiver, measured in the receiver's own cold short-form decks by
# analysis/tia_source.tcl (make tia-source.<corner>.<temp>; the figures and
# their runs: tia::rx_source below, docs/tia.md "The block bench"):
#   the small-signal source: the mixer's differential Thevenin impedance Z_m
#     at the wanted IF with a weak (-30 dBm) blocker, fitted as RSRC per input
#     to VCMR = vdda/2 in parallel with CSRC per input to ground (RSRC = the
#     differential R / 2, CSRC = the differential C x 2; a Z_m without a
#     capacitive phase takes RSRC alone, CSRC 0). It serves .noise, .op, the
#     .ac of the differential drive and of vdda, and the small tones (tia_zt,
#     tia_bw, tia_zin_if, tia_zin_blk, tia_noise, tia_psr, tia_iq).
#   the blocker's source: Z_m at the blocker's IF with the 0 dBm blocker,
#     fitted the same way (RSRCB, CSRCB; the deck alters RSP/RSN/CSP/CSN to it
#     and back), with the Norton drive IB = the measured short-circuit
#     current I_sc at the blocker's IF: the blocker's runs (tia_swing and its
#     second route) and the common-mode runs (tia_cm_settle and its second
#     route: the change of nis_gm's draw the step stands for comes with the
#     blocker, tia_cm_settle's derivation). The common-mode impedance the
#     input loop sees was not measured: it is this network's. The step's
#     figure moves with that choice: at tt 27 (landed TIA, trial runs of this
#     bench, 2026-12-20) 450 ns on the weak blocker's source (477 ohm // 58 pF
#     per input), 472 ns on the blocker's, 248 ns on the 2 kohm // 2 pF of
#     before.
#   The corners of make that were not measured take a CI corner's source by
#     process letter (tia::source_of): sf and fs tt 27's, every temperature
#     of a process its CI corner's, tt_mm tt 27's.
#   LOAD 300 uA drawn out of each input: nis_gm's net DC draw (its bottom
#     sinks less its top sources), +130 uA at tt 27 nonlinear, +270 uA
#     linear with the 0 dBm blocker, up to about +350 uA at ss 85 (docs/tia.md);
#     300 uA the top of the range the receiver works in at the CI corners.
#     The common-mode step is taken at 0 and at 300 uA.
#   CLOAD 1 pF per output: the receiver's benches leave the IF outputs open;
#     1 pF stands for the routing to rx_top's pins (not in any view).
# Until issue 45 the source was 2 kohm // 2 pF per input (nis_gm's output
# resistance with the switches held static, docs/notes/2026-12-18-tia-block.md)
# and the drive 0.55 mA peak (read from the landed TIA's output, which
# compresses): docs/notes/2026-12-20-tia-revc-start.md.
# The stimulus: the wanted IF FW = 0.7 MHz (the statement of work's LO+0.7 MHz), the
# blocker's IF FB = 10 MHz (10 MHz below the LO), the supply tone 1 MHz.
set ::ROOT [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::ROOT bench bench.tcl]
source [file join $::ROOT bench rx rx_fit.tcl]
# tia_cm_step.tcl's settling measure (its proc settle)
source [file join $::ROOT bench tia tia_cm_step.tcl]

namespace eval tia {
    # the load at the pins, common to every corner
    variable src {LOAD 300e-6 CLOAD 1p}
    # the mixer's source at the I TIA's pins in the receiver (issue 45),
    # differential, peak, from analysis/tia_source.tcl at the CI corners
    # (schematic, the corner's linear word, cold short-form runs):
    #   small  {f |Z_m| deg}: the weak-blocker (-30 dBm) Z_m at the wanted IF
    #   blk    {f |Z_m| deg}: the 0 dBm blocker's Z_m at the blocker's IF
    #   isc    the 0 dBm blocker's short-circuit current at its IF (A peak)
    # The one place these numbers live: the deck's source (tia::source), the
    # XCHECK against the receiver (analysis/tia_source.tcl xcheck) and
    # spec/table_tia.tcl's header (checks/spec_test.tcl) read them here.
    variable rx_source {
        {tt 27}  {small {0.7e6 954 -7.2} blk {10e6 1035 -7.4} isc 1.288e-3}
        {ss 85}  {small {0.7e6 4022 -2.5} blk {10e6 1080 0.7} isc 1.133e-3}
        {ff -40} {small {0.7e6 2219 0} blk {10e6 786 -15.2} isc 1.795e-3}
    }
    # ff -40's small-signal phase: the fit gave -78.4 deg, not resolved (other
    # fit models of the same runs: 279-3063 ohm, -128 to +68 deg); as fitted,
    # 5.5 kohm // 201 pF per input slowed the TIA's loops so far that the
    # transients of a point did not settle (ff -40 pex, 2026-12-20: the
    # tones' second routes 2-57 % off the .ac). The bench takes |Z_m| as R
    # alone, and the XCHECK of the phase against the receiver FAILs (a
    # against -78.4 deg) until a longer fit window resolves it.
    # the corners make runs that were not measured: the CI corner of their
    # process letter; sf and fs (no receiver code there, spec/codes.tcl)
    # take tt 27's, the typical between the two measured extremes
    variable source_of {tt {tt 27} ss {ss 85} ff {ff -40} sf {tt 27} fs {tt 27}}
    variable fw 700000.0
    variable fb 10000000.0
    variable fs 1000000.0
    # small-signal tones of the transient route (A peak), the supply tone (V)
    variable aw 5e-6
    variable as 10e-3
    # the IF band of the noise row (Hz)
    variable band {0.35e6 1.4e6}
    # the common-mode step and its loads (A per input)
    variable step 50e-6
    variable cmloads {0 300e-6}
    variable rows {tia_cm_settle tia_zt tia_bw tia_zin_if tia_zin_blk tia_swing tia_noise tia_psr tia_iq}

    # a finite number or stop
    proc num {x what} {
        if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} {
            error "measurement not finite: $what '$x'"
        }
        return $x
    }
    # R // C per input (ohm, F) fitted to a differential impedance {f |Z| deg}:
    # Z_diff = 2 R / (1 + j w R C); a phase >= 0 (no capacitive part) takes R
    # alone and C 0
    proc rcfit {fz} {
        lassign $fz f mag deg
        num $f "source frequency"; num $mag "source |Z|"; num $deg "source phase"
        if {!($mag > 0) || !($f > 0)} { error "source: |Z| $mag ohm at $f Hz is not a source" }
        if {$deg >= 0} { return [list [expr {$mag / 2.0}] 0.0] }
        if {$deg <= -89} { error "source: phase $deg deg at $f Hz is not an R // C" }
        set ph [expr {-$deg * acos(-1.0) / 180.0}]
        set rd [expr {$mag / cos($ph)}]
        set cd [expr {tan($ph) / (2 * acos(-1.0) * $f * $rd)}]
        return [list [expr {$rd / 2.0}] [expr {2.0 * $cd}]]
    }
    # the differential impedance {|Z| deg} at f of a per-input {R C}
    proc zsrc {rc f} {
        lassign $rc r c
        set x [expr {2 * acos(-1.0) * $f * $r * $c}]
        return [list [expr {2.0 * $r / sqrt(1.0 + $x * $x)}] [expr {-atan($x) * 180.0 / acos(-1.0)}]]
    }
    # the bench's source at a corner (a mismatch library: its process corner):
    # dict from {corner temp} (the measured corner it takes), small {R C},
    # blk {R C IB}, and rx (the receiver's figures)
    proc source {corner temp} {
        variable rx_source; variable source_of
        regsub {_mm$} $corner {} c
        set key [list $c $temp]
        set k ""
        foreach {kk v} $rx_source { if {[lindex $kk 0] eq $c && [lindex $kk 1] == $temp} { set k $kk } }
        if {$k eq ""} {
            if {![dict exists $source_of $c]} { error "source: no source for corner '$corner' (tia::source_of)" }
            set k [dict get $source_of $c]
        }
        set m ""
        foreach {kk v} $rx_source { if {$kk eq $k} { set m $v } }
        if {$m eq ""} { error "source: corner {$k} has no measured source (tia::rx_source)" }
        set ib [num [dict get $m isc] "the blocker's drive of {$k}"]
        return [dict create from $k small [rcfit [dict get $m small]] blk [concat [rcfit [dict get $m blk]] [list $ib]] rx $m]
    }
    # complex column pairs of a wrdata row: {f re im f re im ...} -> magnitude of pair k
    proc mag {r k} { expr {hypot([lindex $r [expr {3 * $k + 1}]], [lindex $r [expr {3 * $k + 2}]])} }
    # value of a column (a proc of a row) at f, linear in log f between points
    proc at {rows f fn} {
        set prev {}
        foreach r $rows {
            set fr [lindex $r 0]
            if {$fr >= $f} {
                set y [num [{*}$fn $r] "value at [format %.4g $fr] Hz"]
                if {$prev eq "" || $fr == $f} {
                    if {$fr != $f} { error "measurement: $f Hz below the table's first point $fr Hz" }
                    return $y
                }
                lassign $prev f0 y0
                set u [expr {log($f / $f0) / log($fr / $f0)}]
                return [expr {$y0 + $u * ($y - $y0)}]
            }
            set prev [list $fr [num [{*}$fn $r] "value at [format %.4g $fr] Hz"]]
        }
        error "measurement: $f Hz past the table's last point"
    }
    # the small-signal figures of one tb_tia run
    proc ac_figs {dir} {
        variable fw; variable fb; variable fs; variable band
        set sig [bench::table [file join $dir ac_sig.tsv]]
        # transimpedance: the differential output over the current into inp
        set zt  {apply {r { expr {[tia::mag $r 0] / [tia::mag $r 2]} }}}
        set zin {apply {r { expr {[tia::mag $r 1] / [tia::mag $r 2]} }}}
        set z0 [num [{*}$zt [lindex $sig 0]] "transimpedance at [lindex $sig 0 0] Hz"]
        set f [dict create zt [at $sig $fw $zt] zt0 $z0 zin_if [at $sig $fw $zin] zin_blk [at $sig $fb $zin]]
        # -3 dB: the first frequency where |Zt| falls below Zt(first point)/sqrt(2),
        # interpolated in log f
        set bw ""; set prev {}
        foreach r $sig {
            set z [num [{*}$zt $r] "transimpedance at [lindex $r 0] Hz"]
            if {$z < $z0 / sqrt(2.0)} {
                if {$prev eq ""} { error "measurement: |Zt| below -3 dB at the first point" }
                lassign $prev f0 y0
                set y1 [expr {20 * log10($z / $z0)}]; set y0 [expr {20 * log10($y0 / $z0)}]
                set u [expr {(-10 * log10(2.0) - $y0) / ($y1 - $y0)}]
                set bw [expr {$f0 * pow([lindex $r 0] / $f0, $u)}]
                break
            }
            set prev [list [lindex $r 0] $z]
        }
        if {$bw eq ""} { error "measurement: |Zt| never falls 3 dB in [file join $dir ac_sig.tsv]" }
        dict set f bw $bw
        # supply rejection: 1 V on vdda; the differential output at 1 MHz
        set sup [bench::table [file join $dir ac_sup.tsv]]
        set h [at $sup $fs {apply {r { tia::mag $r 0 }}}]
        dict set f psr [expr {$h > 0 ? -20 * log10($h) : 999.0}]
        # noise: the power average of the input-referred density over the band
        # (trapezoids in f), and the second route: the output density over
        # |Zt| of the .ac run (the differential output per unit drive)
        set nz [bench::table [file join $dir noise.tsv]]
        lassign $band f1 f2
        # the densities on the band: its edges interpolated (log f), the
        # points inside as they are
        set pts {}
        set fs_in {}
        foreach r $nz {
            lassign $r fr sin - so
            num $sin "input noise at $fr Hz"; num $so "output noise at $fr Hz"
            if {$fr > $f1 && $fr < $f2} { lappend fs_in $fr }
        }
        if {![llength $fs_in]} { error "measurement: no noise points in [join $band -] Hz in [file join $dir noise.tsv]" }
        foreach fr [concat [list $f1] $fs_in [list $f2]] {
            set a [expr {[at $nz $fr {apply {r { lindex $r 1 }}}] ** 2}]
            set b [expr {([at $nz $fr {apply {r { lindex $r 3 }}}] / [at $sig $fr {apply {r { tia::mag $r 0 }}}]) ** 2}]
            lappend pts [list $fr $a $b]
        }
        set s1 0.0; set s2 0.0; set prev {}
        foreach p $pts {
            lassign $p fr a b
            if {$prev ne ""} {
                lassign $prev fp ap bp
                set s1 [expr {$s1 + 0.5 * ($a + $ap) * ($fr - $fp)}]
                set s2 [expr {$s2 + 0.5 * ($b + $bp) * ($fr - $fp)}]
            }
            set prev $p
        }
        if {!($s1 > 0)} { error "measurement: no noise points in [join $band -] Hz in [file join $dir noise.tsv]" }
        dict set f noise [expr {sqrt($s1 / ($f2 - $f1))}]
        dict set f noise_x [expr {sqrt($s2 / ($f2 - $f1))}]
        set fh [open [file join $dir op.txt]]; set l [read $fh]; close $fh
        if {![regexp {iq\s+(\S+)} $l -> iq]} { error "measurement missing: supply current not in [file join $dir op.txt]" }
        dict set f iq [num $iq "supply current"]
        return $f
    }
    # the common-mode step response from the .ac of the input common mode
    # (1 A drawn out of each input): v(t) = (2/pi) int Re Z(w) sin(w t)/w dw,
    # Re Z(w)/w linear in w between the table's points, integrated exactly;
    # returns rows {t v} from 0 to tend (s) every dt, for tia::settle
    proc cm_from_ac {dir t0 tend dt} {
        # before the step: zero (the pre-step level tia::settle averages)
        set rows {}
        for {set k 100} {$k > 0} {incr k -1} { lappend rows [list [expr {$t0 - $k * 0.2e-6 / 100}] 0.0] }
        set pi [expr {acos(-1.0)}]
        set pts {}
        foreach r [bench::table [file join $dir ac_cm.tsv]] {
            set w [expr {2 * $pi * [lindex $r 0]}]
            lappend pts $w [expr {[num [lindex $r 1] "common-mode Re Z"] / $w}]
        }
        for {set t 0.0} {$t <= $tend - $t0 + 1e-15} {set t [expr {$t + $dt}]} {
            if {$t == 0} { lappend rows [list $t0 0.0]; continue }
            set s 0.0
            set n [llength $pts]
            for {set i 0} {$i < $n - 2} {incr i 2} {
                lassign [lrange $pts $i [expr {$i + 3}]] wa ga wb gb
                set k [expr {($gb - $ga) / ($wb - $wa)}]
                # int (ga + k (w - wa)) sin(w t) dw over [wa, wb]
                set s [expr {$s - $gb * cos($wb * $t) / $t + $ga * cos($wa * $t) / $t
                              + $k * (sin($wb * $t) - sin($wa * $t)) / ($t * $t)}]
            }
            lappend rows [list [expr {$t0 + $t}] [expr {2.0 / $pi * $s}]]
        }
        return $rows
    }
    # the times of the deck's transients (s): the common-mode and
    # differential steps at tcm, the runs with them end at tcmend; the tones
    # from ton, fitted over one period of the wanted from w0; the supply tone
    # fitted over two of its periods from w0
    variable tcm 0.2e-6
    variable tcmend 1.7e-6
    variable ton 0.1e-6
    variable trise 0.3e-6
    variable w0 1.0e-6
    # a transient's table: {t vdo vdi vci vco ip idd}
    proc tr {dir run} { bench::table [file join $dir tr_$run.tsv] }
    # the columns of a window of a transient: {t x} of column k, t0 <= t < t1
    proc col {rows k t0 t1} {
        if {[lindex $rows 0 0] > $t0 || [lindex $rows end 0] < $t1 - 2.5e-9} {
            error "measurement: the transient covers [lindex $rows 0 0] to [lindex $rows end 0] s, not the window [format %.4g $t0] to [format %.4g $t1] s"
        }
        set o {}
        foreach r $rows {
            set t [lindex $r 0]
            if {$t >= $t0 && $t < $t1} { lappend o [list $t [lindex $r $k]] }
        }
        return $o
    }
    # {t (x - y) / div} of the differential outputs of two runs in the window
    # (the same time grid: TSTEP)
    proc half {r1 r2 t0 t1 {div 2.0} {k 1}} {
        set o {}
        foreach x [col $r1 $k $t0 $t1] y [col $r2 $k $t0 $t1] {
            if {$x eq "" || $y eq "" || abs([lindex $x 0] - [lindex $y 0]) > 1e-12} { error "measurement: two runs' time grids differ" }
            lappend o [list [lindex $x 0] [expr {([lindex $x 1] - [lindex $y 1]) / $div}]]
        }
        return $o
    }
    # the largest magnitude of {t x} rows, either sign (the output's peak)
    proc peak {rows} {
        set p ""
        foreach r $rows { set x [expr {abs([lindex $r 1])}]; if {$p eq "" || $x > $p} { set p $x } }
        if {$p eq ""} { error "measurement: no samples for the peak" }
        return $p
    }
    proc mean {rows} {
        set s 0.0; foreach r $rows { set s [expr {$s + [lindex $r 1]}] }
        return [expr {$s / [llength $rows]}]
    }
    # the 10-90 % rise time of column k after a step at ts (final value: the
    # mean of the last 0.2 us before tend; start: the mean of 0.2 us before ts)
    proc rise {rows k ts tend} {
        set v0 [mean [col $rows $k [expr {$ts - 0.2e-6}] $ts]]
        set v1 [mean [col $rows $k [expr {$tend - 0.2e-6}] $tend]]
        set dv [expr {$v1 - $v0}]
        if {$dv == 0} { error "measurement: no step in the differential output" }
        set t10 ""; set t90 ""
        set prev {}
        foreach r [col $rows $k $ts $tend] {
            lassign $r t v
            set u [expr {($v - $v0) / $dv}]
            if {$prev ne ""} {
                lassign $prev tp up
                if {$t10 eq "" && $up < 0.1 && $u >= 0.1} { set t10 [expr {$tp + (0.1 - $up) / ($u - $up) * ($t - $tp)}] }
                if {$t90 eq "" && $up < 0.9 && $u >= 0.9} { set t90 [expr {$tp + (0.9 - $up) / ($u - $up) * ($t - $tp)}] }
            }
            set prev [list $t $u]
        }
        if {$t10 eq "" || $t90 eq ""} { error "measurement: the step does not cross 10 and 90 %" }
        return [expr {$t90 - $t10}]
    }
    # the supply rejection's second route runs where the differential output
    # is not zero by symmetry: at pex and at a mismatch sample (at the
    # schematic's corners both routes give the solver's floor)
    proc psr_route {d} { expr {[dict get $d VIEW] eq "pex" || [string match *_mm [dict get $d LIB]]} }
    # the settings of a point's deck
    proc deck {d xcheck} {
        variable src; variable fw; variable fb; variable fs; variable aw; variable as
        variable step; variable tcm; variable tcmend; variable ton; variable trise; variable w0
        set d [dict merge $src $d]
        # the corner's source (tia::source): the small-signal one, then the
        # blocker's with its drive
        set s [source [dict get $d CORNER] [dict get $d TEMP]]
        lassign [dict get $s small] rs cs
        lassign [dict get $s blk] rb cb ib
        set d [dict merge [list RSRC [format %.6g $rs] CSRC [format %.6g $cs] RSRCB [format %.6g $rb] CSRCB [format %.6g $cb] IB [format %.6g $ib] SRCFROM [join [dict get $s from] _]] $d]
        set w1 [expr {$w0 + 1.0 / $fw}]
        return [dict merge $d [list NDEC 20 ACDEC 40 CMDEC 60 STEP $step TCM $tcm TCMEND $tcmend \
            FW $fw FB $fb FS $fs AW $aw AWN [expr {-$aw}] AS $as TON $ton TRISE $trise IDSTEP 2e-6 \
            TSTEP 2n TTONEEND [expr {$w1 + 10e-9}] TSUPSTEP 1n TSUPEND [expr {$w0 + 2.0 / $fs + 10e-9}] XC [expr {$xcheck ? 1 : 0}] XS [expr {$xcheck && [psr_route $d] ? 1 : 0}]]]
    }
    # one point: the deck run (build/run/tia_<lib>_<temp>_<view>_s<seed>), then its figures
    proc point {d xcheck} {
        set dd [deck $d $xcheck]
        set dir [bench::run tb_tia $dd "tia_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_s[dict get $d SEED]"]
        return [figures $dir $dd $xcheck]
    }
    # the worst (the longest) settling time of {name load ts} items
    proc cm_worst {items} {
        set w ""
        foreach it $items { lassign $it - - ts; if {$w eq "" || $ts > $w} { set w $ts } }
        if {$w eq ""} { error "measurement: no common-mode step measured" }
        return $w
    }
    # the figures of a point's run folder: returns {out xs}, out a dict id ->
    # {value extra}, xs the second routes {id a b how} (xcheck)
    proc figures {dir d xcheck} {
        variable fw; variable fb; variable fs; variable aw; variable as
        variable step; variable tcm; variable tcmend; variable w0
        # the blocker's drive of this point (tia::deck: the corner's source)
        set ib [dict get $d IB]
        set w1 [expr {$w0 + 1.0 / $fw}]
        set out [dict create]; set xs {}
        # --- small signal ---
        set a [ac_figs $dir]
        # --- the common-mode step at the bench's load and with none ---
        set items {}; set per {}
        foreach {run l} [list cmhi [dict get $d LOAD] cm0 0] {
            set s [settle [col [tr $dir $run] 3 0 $tcmend] $tcm $tcmend]
            set ts [dict get $s ts]
            lappend per [format "%.0fuA:%.0fns" [expr {$l * 1e6}] [expr {$ts * 1e9}]]
            lappend items [list $run $l $ts]
            set tsl($run) $ts
        }
        set worst [cm_worst $items]
        dict set out tia_cm_settle [list [expr {$worst * 1e9}] "loads=[join $per ,] step=[expr {$step * 1e6}]uA"]
        # --- the small tones (the transient route of the small-signal rows) ---
        set r [tr $dir tones]
        set ft [list $fw $fb]
        set fo [rxfit::fit [col $r 1 $w0 $w1] $ft]
        set fi [rxfit::fit [col $r 2 $w0 $w1] $ft]
        set fp [rxfit::fit [col $r 5 $w0 $w1] $ft]
        set zt_tr [expr {[dict get $fo amp $fw] / [dict get $fp amp $fw]}]
        set zinif_tr [expr {[dict get $fi amp $fw] / [dict get $fp amp $fw]}]
        set zinb_tr [expr {[dict get $fi amp $fb] / [dict get $fp amp $fb]}]
        set iq_tr [mean [col $r 6 $w0 $w1]]
        # --- the blocker: the wanted's transimpedance with IB at FB, read
        # from the difference of the runs with the wanted and with it
        # reversed (what does not change sign with the wanted cancels: the
        # blocker, its products, the drift its onset leaves) ---
        set tb [rxfit::tones $fw $fb {-2 -1 0 1 2} {0 1 2 3}]
        set r [tr $dir blk]
        # the wanted's current under the blocker from the same difference
        # (issue 45: fitted on the run with the blocker alone, the 1.1-1.8 mA
        # at 10 MHz, 51-55 dB above it, leaked into its 0.7 MHz term and moved
        # the figure by up to 0.8 dB between copies whose outputs agreed to
        # four digits: docs/notes/2026-12-20-tia-revc.md)
        set fp [rxfit::fit [half $r [tr $dir blkm] $w0 $w1 2.0 5] $tb]
        set zt_b [expr {[dict get [rxfit::fit [half $r [tr $dir blkm] $w0 $w1] $tb] amp $fw] / [dict get $fp amp $fw]}]
        set swing [expr {20 * log10($zt_tr / $zt_b)}]
        set vpk [peak [col $r 1 $w0 $w1]]
        # the record is the change's magnitude (issue 45): a TIA whose output
        # clips can read the wanted higher under the blocker (a rise of 9.9 dB
        # on a copy of the TIA at 1.1 mA), and a signed drop would pass that;
        # the signed drop is printed beside it and the second route compares
        # the signed values (a reversed sense stays visible there)
        dict set out tia_swing [list [expr {abs($swing)}] "drop=[format %+.4f $swing]dB ib=[expr {$ib * 1e3}]mA out_pk=[format %.3f $vpk]V zt_blk=[format %.1f $zt_b] zt_noblk=[format %.1f $zt_tr]"]
        dict set out tia_zt [list [expr {[dict get $a zt] / 1e3}] "f=[expr {$fw / 1e6}]MHz zt_lowf=[format %.3f [expr {[dict get $a zt0] / 1e3}]]k"]
        dict set out tia_bw [list [expr {[dict get $a bw] / 1e6}] ""]
        dict set out tia_zin_if [list [dict get $a zin_if] "f=[expr {$fw / 1e6}]MHz"]
        dict set out tia_zin_blk [list [dict get $a zin_blk] "f=[expr {$fb / 1e6}]MHz"]
        dict set out tia_noise [list [expr {[dict get $a noise] * 1e12}] "band=[expr {[lindex $tia::band 0] / 1e6}]-[expr {[lindex $tia::band 1] / 1e6}]MHz"]
        # over 200 dB the differential output is the solver's floor (a
        # symmetric circuit: the schematic without mismatch)
        dict set out tia_psr [list [dict get $a psr] "f=[expr {$fs / 1e6}]MHz[expr {[dict get $a psr] > 200 ? " floor=solver" : ""}]"]
        dict set out tia_iq [list [expr {[dict get $a iq] * 1e3}] "load=[expr {[dict get $d LOAD] * 1e6}]uA"]
        if {$xcheck} {
            lappend xs [list tia_zt [expr {[dict get $a zt] / 1e3}] [expr {$zt_tr / 1e3}] ac_vs_tran_tone]
            lappend xs [list tia_zin_if [dict get $a zin_if] $zinif_tr ac_vs_tran_tone]
            lappend xs [list tia_zin_blk [dict get $a zin_blk] $zinb_tr ac_vs_tran_tone]
            lappend xs [list tia_iq [expr {[dict get $a iq] * 1e3}] [expr {$iq_tr * 1e3}] op_vs_tran_mean]
            lappend xs [list tia_noise [expr {[dict get $a noise] * 1e12}] [expr {[dict get $a noise_x] * 1e12}] inoise_vs_onoise_over_ac_zt]
            # bandwidth: the 10-90 % rise of a small differential step, one pole
            set trise [rise [tr $dir step] 1 $tcm $tcmend]
            lappend xs [list tia_bw [expr {[dict get $a bw] / 1e6}] [expr {0.35 / $trise / 1e6}] ac_vs_step_rise]
            # the blocker's drop from the run with the wanted less the run
            # with the blocker alone, over the .ac's Zt
            set fp2 [rxfit::fit [half $r [tr $dir blk0] $w0 $w1 1.0 5] $tb]
            set zt_b2 [expr {[dict get [rxfit::fit [half $r [tr $dir blk0] $w0 $w1 1.0] $tb] amp $fw] / [dict get $fp2 amp $fw]}]
            lappend xs [list tia_swing $swing [expr {20 * log10([dict get $a zt] / $zt_b2)}] plus_less_minus_over_tran_vs_with_less_without_over_ac]
            # the common-mode step from the .ac, at the bench's load
            set s [settle [cm_from_ac $dir $tcm $tcmend 2e-9] $tcm $tcmend]
            lappend xs [list tia_cm_settle [expr {$tsl(cmhi) * 1e9}] [expr {[dict get $s ts] * 1e9}] tran_vs_ac_inverse_at_the_bench_load]
            # supply rejection: a 10 mV tone on vdda
            if {![psr_route $d]} { return [list $out $xs] }
            set fo [rxfit::fit [col [tr $dir sup] 1 $w0 [expr {$w0 + 2.0 / $fs}]] [list $fs]]
            set h [expr {[dict get $fo amp $fs] / $as}]
            lappend xs [list tia_psr [dict get $a psr] [expr {$h > 0 ? -20 * log10($h) : 999.0}] ac_vs_tran_supply_tone]
        }
        return [list $out $xs]
    }
}

if {[info script] eq $::argv0} {
    set xcheck 0; set meas ""
    set words {}
    foreach w $argv {
        if {[regexp {^XCHECK=(.*)$} $w -> x]} { set xcheck [expr {$x eq "1"}]; continue }
        if {[regexp {^MEAS=(.*)$} $w -> x]} { set meas $x; continue }
        lappend words $w
    }
    set d [bench::settings $words {SEED 1}]
    set corner [dict get $d LIB]
    if {$corner ne [dict get $d CORNER] && $corner ne "[dict get $d CORNER]_mm"} { error "tia_bench: LIB '$corner' is not CORNER or CORNER_mm" }
    lassign [tia::point $d $xcheck] out xs
    set dd [dict replace $d CORNER $corner]
    set seed [expr {[string match *_mm $corner] ? " seed=[dict get $d SEED]" : ""}]
    if {$meas ne ""} {
        file mkdir [file dirname $meas]
        set fh [open $meas.tmp w]
    }
    foreach id $tia::rows {
        lassign [dict get $out $id] v extra
        puts [format "TIA %s %s %s %s%s: %s = %.5g %s" [dict get $d LIB] [dict get $d TEMP] [dict get $d VIEW] [dict get $d VDD] $seed $id $v $extra]
        if {$meas ne ""} { bench::record $fh $id $dd [format %.6g $v] "source=tia_bench$seed $extra" }
    }
    if {$meas ne ""} { close $fh; file rename -force $meas.tmp $meas }
    if {$xcheck} {
        if {$meas ne ""} { set fx [open [file rootname $meas].xcheck.tmp w] }
        foreach x $xs {
            lassign $x id a b how
            puts [format "TIAX %s %s %s %s: %s a=%.6g b=%.6g (%s)" [dict get $d LIB] [dict get $d TEMP] [dict get $d VIEW] $seed $id $a $b $how]
            if {$meas ne ""} { puts $fx [format "%s corner=%s temp=%s view=%s a=%.6g b=%.6g how=%s" $id $corner [dict get $d TEMP] [dict get $d VIEW] $a $b $how] }
        }
        if {$meas ne ""} { close $fx; file rename -force [file rootname $meas].xcheck.tmp [file rootname $meas].xcheck }
    }
}
