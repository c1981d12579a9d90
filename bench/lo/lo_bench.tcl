#!/usr/bin/env tclsh
# lo_bench.tcl: benches and checks of the quadrature LO path (lo_div2 + lo_and4).
#
# usage: tclsh bench/lo/lo_bench.tcl JOB KEY=VALUE ...
#   sweep   nominal corner: LO 0.4 / 0.65 / 0.9 GHz at the lab level, the slow
#           edge (LO 0.4 GHz at the lowest level), start-up from forced bad
#           states; records i_lo_ctrl (LO 0.9 GHz), quad_phase (nominal) and
#           the handover rows lo_overlap and lo_gap (spec/table_lo.tcl: at the
#           switches' conduction level, lob::vth and lo::handover; a record
#           per run)
#   mc      Monte Carlo with mismatch (LIB=<corner>_mm), NMC samples at LO 0.9
#           GHz, seeds SEED0.. ; records quad_phase per sample and a summary,
#           lo_overlap and lo_gap over the samples (the worst)
#   one     a single run at LO, CKDBM (for bad-input tests and by hand)
#   libcheck  the trimmed model library against the kit's full one (one run)
#   report  gather the per-run lines into build/lo/report_<LEN>.txt and print
# The planted faults are not jobs of this file (issue 34: no fault switch in
# the product): faults/lo_fault.tcl runs the circuit faults (copies of the
# cell netlists) with the procs below, faults/lo_xfault.tcl the planted
# errors in the cross-checks (patches to a copy of this file), and
# faults/lo_badin.tcl the bad input (a clock out of range, no clock) through
# lob::one.
# Settings: CORNER TEMP VIEW LEN (bench.tcl), VDD (V), LO (GHz), CKDBM (dBm,
# available power of the generator per side, or "off"), NMC, SEED0.
#
# The clock: a differential sine from a 50 ohm generator per side. The lab
# level is 0 dBm per side (0.632 V EMF peak, 0.316 V peak at the matched pin),
# what any bench signal generator gives; the divider is specified down to
# -10 dBm, checked at the slowest clock (0.8 GHz), the slowest edge it accepts.
#
# Run length: LEN=short settles 3 LO periods and measures 3 (Monte Carlo: 2
# and 2), LEN=long settles 3 and measures 8; every run then goes on for one
# more period (lob::ntail, issue 35), so that each cycle that begins in the
# window is whole and the phase figures rest on 3, 2 and 8 cycles (until then
# the window's last cycle was cut: 2, 1 and 7). The runs start from the
# operating point ngspice picks. The settling time is the start-up check: lo::analyse
# wants an edge of every signal in every period of the window, so a run must
# give valid quadrature within the first 3 LO periods (lob::nset).
# Settledness (issue 24): lo::analyse then cuts the window into parts of
# whole LO periods (sweep 3 x 1, Monte Carlo 2 x 1, long 4 x 2) and refuses a
# run whose consecutive parts differ by more than 0.05 deg in the I-to-Q
# error or 1% in the supply current ("run ... not settled": the sweep and the
# Monte Carlo then record their figures as missing, exit 3). Each sweep run
# prints a SETTLE line with its part values, the Monte Carlo one line with
# the largest step over its samples (each sample's in the log). No
# simulation is added (bench/lo/lo_meas.tcl header; tolerances beside them).
#
# Cross-checks (XCHECK records, VIEW=sch LEN=short only: build/meas/test/<tag>.xcheck;
# the data they are computed from in build/lo/xdata_short/<tag>.tcl):
#   quad_phase  the reported figure (pulse centres from the 50% crossings)
#               against the phase of the fitted fundamental of the differential
#               drives (lo::fit_iq), same run, same window: the sweep's LO 0.9
#               GHz run, and the Monte Carlo's worst sample (each route takes
#               its own worst over the samples). tol 0.1 deg. Honest difference
#               (sch, 2026-12-16): nominal 0.009 / 0.040 / 0.001 deg, MC worst
#               0.009 / 0.048 / 0.011 deg (tt 27 / ss 85 / ff -40), at most
#               0.087 deg on any one of the 90 samples (ss); a halved MC worst
#               is 0.125 deg (ff) or more from b. The nominal figure (0.003-
#               0.012 deg) is too small for any tolerance to see it halved:
#               the MC record catches that.
#   i_lo_ctrl   the transient average of I(vddlo) at LO 0.9 GHz (+ register)
#               against C*V*f from the netlists (analysis/lo_budget.tcl
#               lobud::estimate) with the swings the run measured (+ the same
#               register current, 1e-6..6e-4 mA). tol 15% of b. Honest
#               difference (sch, 2026-12-16): b - a = +0.7 / +1.7 / -0.4 %
#               (tt / ss / ff; C*V*f has no crowbar and no static current, its
#               gate coefficient is an upper one); a halved current, or the LO
#               band's least, is 50% or more of b away.
#   lo_overlap  the recorded handover figures (route a: lo::handover, Tcl
#   lo_gap      crossings of the conduction level interpolated in the wrdata
#               table, every handover of the window, the four pairs; in ps)
#               against ngspice's own measurement in the same run (route b:
#               tb_lo_tran.spice's control loop, meas tran WHEN v(lo_k) =
#               LEVEL, the last fall of lo_k and the last rise of lo_k+1 per
#               sample in hov<k>.tsv; here d_k = fall - rise wrapped into
#               (-T/2, T/2], overlap = max_k d_k, gap = max_k -d_k): the
#               sweep's LO 0.9 GHz run, and over the Monte Carlo samples each
#               route its own worst. LEVEL is lob::xlevel's (lo::level of
#               lob::vth, the level route a uses; xguard holds them equal).
#               tol 0.4 ps. Honest difference (sch, lo_and4 revision B,
#               2026-12-19), |a - b| overlap / gap: nominal 0.018 / 0.022,
#               0.047 / 0.116, 0.132 / 0.026 ps, MC worst 0.053 / 0.015,
#               0.018 / 0.001, 0.074 / 0.038 ps (tt 27 / ss 85 / ff -40), at
#               most 0.114 ps on any one of the 90 samples (route b's
#               handover is the run's last, in the period after route a's
#               window). The figures lie 3.6-44 ps from 0: halved they are
#               1.8 ps or more away (ff's MC overlap, -3.6 ps, the nearest to
#               0; a figure within 2 x tol = 0.8 ps of 0 could be halved
#               unseen), overlap for gap 10.8 ps or more. The least of the
#               four pairs for the largest is 1.38 ps or more away in the MC
#               records (the nominal runs' pairs agree within 0.06 ps, inside
#               the routes' own difference: the MC record catches it), the
#               least MC sample for the worst 1.8 ps or more.
# faults/lo_xfault.tcl (make lo-xfault) applies patches to a copy of this
# file (tests/cases/patches/lo_xcheck/), each an error its cross-check must
# catch, and recomputes the records from the stored data: the phase halved,
# I and Q swapped, rising crossings for falling, the best Monte Carlo sample
# for the worst, the supply current halved, its sense swapped, the LO band's
# least current for its most; the handover's overlap halved, its gap halved,
# overlap and gap swapped, the least of the four pairs for the largest (route
# b, overlap and gap), the least Monte Carlo sample for the worst (route a,
# overlap and gap).
#
# Model library: the kit's combined sky130.lib.spice takes ~5 s to load per
# run; the runs here load build/lo/sky130_lo.lib.spice instead, written below
# from the kit's own files (the same .param switches and continuous/ model
# files, without the legacy corners/ discrete models the LO path does not use).
# `libcheck` compares one run against the full library.

set ::ROOT [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::ROOT bench bench.tcl]
source [file join $::ROOT bench lo lo_meas.tcl]
source [file join $::ROOT spec table.tcl]
source [file join $::ROOT spec ctrl_word.tcl]
source [file join $::ROOT analysis lo_budget.tcl]
source [file join $::ROOT checks xtol.tcl]

namespace eval lob {
    variable lorange {0.4 0.9}        ;# GHz, the brief's LO band
    variable dbmrange {-10 0}         ;# dBm per side: the levels the sweep simulates (0 lab, -10 slow edge)
    variable lab_dbm 0
    variable slow_dbm -10
    # the handover (issue 35): judged at the switches' conduction level by
    # the block's rows lo_overlap and lo_gap (spec/table_lo.tcl; lo::handover,
    # lob::handover_check); the overlap at vdd/2, which held it until then,
    # is reported only (it forbade the drive the mixer needs: issue 35)
    # periods each run goes on after its window, so that every cycle that
    # begins in the window is whole (lo::analyse tail)
    variable ntail 1
    # the TIA input common mode the mixer switches' channels sit at (V; the
    # value tb_lo_tran.spice holds them at): the conduction level is vch +
    # the switch threshold at the run's corner (lob::vth, lo::level)
    variable vch 0.9
    variable trim [file join $::ROOT build lo sky130_lo.lib.spice]
    # start-up: LO periods a run settles before its window (the window must
    # be valid quadrature from its first period: lo::edges)
    variable nset 3
    # cross-check tolerances: declared in bench/lo/plan_test.tcl beside the
    # xcheck lines (quad_phase 0.1 deg, i_lo_ctrl 15 % of b, lo_overlap and
    # lo_gap 0.4 ps), read through checks/xtol.tcl
}

# exit 1: the bench could not run (bad input, a tool or file missing);
# exit 3: it ran, a check failed and its figures are recorded as missing
# (the spec checker judges them: mk recipes accept 3)
proc lob::die {msg {code 1}} { puts stderr "lo_bench: $msg"; exit $code }

# dBm available per side from a 50 ohm generator -> EMF peak per side
proc lob::emf {dbm} {
    if {$dbm eq "off"} { return 0 }
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# stop on a clock the divider is not specified for
proc lob::check_clock {d} {
    variable lorange; variable dbmrange
    if {![dict exists $d LO]} { error "clock missing: no LO frequency given (LO=<GHz>)" }
    set lo [dict get $d LO]
    lassign $lorange a b
    if {$lo < $a || $lo > $b} {
        error "clock out of range: LO=$lo GHz (clock [expr {2*$lo}] GHz); the divider is specified for LO $a to $b GHz (clock [expr {2*$a}] to [expr {2*$b}] GHz)"
    }
    set p [dict get $d CKDBM]
    if {$p eq "off"} { return }
    conv::check_number CKDBM $p
    lassign $dbmrange a b
    if {$p < $a || $p > $b} {
        error "clock level out of range: CKDBM=$p dBm per side; verified from $a to $b dBm"
    }
}

# the trimmed library, written once per build (atomically: make runs jobs in parallel)
proc lob::trimlib {} {
    variable trim
    if {[file exists $trim]} { return $trim }
    set k "$::env(PDK_ROOT)/sky130A/libs.tech/combined"
    set txt "* written by bench/lo/lo_bench.tcl from $k/sky130.lib.spice: the\n* .param switches and continuous/ models of each section, no legacy corners/ models\n"
    foreach c $conv::corners {
        foreach mm {0 1} {
            set name [expr {$mm ? "${c}_mm" : $c}]
            append txt ".lib $name\n.param MC_MM_SWITCH=$mm\n.param MC_PR_SWITCH=0\n"
            append txt ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
            foreach f [list parameters_fet_$c parameters_res_nom parameters_cap_nom models_global \
                           models_fet models_resistors models_capacitors] {
                append txt ".include $k/continuous/$f.spice\n"
            }
            append txt ".include $k/rescap/res_typical__cap_typical.spice\n.endl $name\n"
        }
    }
    file mkdir [file dirname $trim]
    set tmp $trim.[pid]
    set f [open $tmp w]; puts -nonewline $f $txt; close $f
    file rename -force $tmp $trim
    return $trim
}

# one ngspice run of tb_lo_tran; returns the list of table files
#   ic: {} or a list of node value pairs forced at the start
proc lob::run {d tag {ic {}} {fulllib 0}} {
    variable trim
    if {!$fulllib} { set bench::lib [trimlib] }
    set lo [expr {[dict get $d LO] * 1e9}]
    set nmeas [expr {[dict get $d LEN] eq "long" ? 8 : 3}]
    set nset $lob::nset
    if {[dict exists $d NMEAS]} { set nmeas [dict get $d NMEAS] }
    if {[dict exists $d NSET]} { set nset [dict get $d NSET] }
    set T [expr {1.0 / $lo}]
    dict set d FCK [expr {2.0 * $lo}]
    dict set d VCH $lob::vch
    dict set d LEVEL [xlevel $d] ;# the conduction level for the handover's second route (tb_lo_tran.spice meas; lob::xlevel)
    dict set d CKEMF [emf [dict get $d CKDBM]]
    dict set d TSTOP [expr {($nset + $nmeas + $lob::ntail) * $T}]
    # max step: 1/450 of the LO period (2.5 ps at 0.9 GHz); crossings are interpolated
    if {![dict exists $d TMAX]} { dict set d TMAX [format %.3gp [expr {$T * 1e12 / 450.0}]] }
    set icl "* start from the operating point"
    if {[llength $ic]} {
        set icl ".ic"
        foreach {n v} $ic { append icl " v($n)=$v" }
    }
    dict set d IC $icl
    foreach {k v} {NMC 1 MC 0 SEED0 1} { if {![dict exists $d $k]} { dict set d $k $v } }
    set t0 [clock milliseconds]
    set dir [bench::run tb_lo_tran $d $tag]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set files {}
    for {set k 0} {$k < [dict get $d NMC]} {incr k} { lappend files [file join $dir tran$k.tsv] }
    return [list $files $nmeas $dt]
}

# lo::analyse of one table of a run with settings d: the conduction level
# at d's corner and temperature (lob::vth, lo::level) and the run's tail
proc lob::analyse {file d nmeas} {
    set lev [lo::level [vth $d] [dict get $d CORNER] [dict get $d TEMP]]
    return [lo::analyse $file [expr {[dict get $d LO]*1e9}] [dict get $d VDD] $nmeas $lev $lob::ntail]
}

# the mixer switch's threshold at the corner and temperature of d (issue 35):
# one .op of bench/lo/tb_lo_vth.spice with the plain corner library (no
# mismatch: the level is the corner's), cached per build in
# build/lo/vth_<corner>_<temp>.tcl. Returns the threshold record lo::level
# reads: dict corner temp vch vth lib.
proc lob::vth {d} {
    variable vch
    set c [dict get $d CORNER]; set t [dict get $d TEMP]
    set f [file join $::ROOT build lo vth_${c}_$t.tcl]
    if {[file exists $f]} {
        set fh [open $f]; set r [string trim [read $fh]]; close $fh
        if {[catch {dict size $r}] || ![dict exists $r vth] || [dict get $r vch] != $vch} { file delete $f } else { return $r }
    }
    set bench::lib [trimlib]
    set dd [dict merge $d [list LIB $c VCH $vch]]
    # a folder of this process's own: a corner's sweep and Monte Carlo run at
    # once (make -j) and may both read the threshold first
    set dir [bench::run tb_lo_vth $dd lovth_${c}_${t}_[pid]]
    set v [lindex [bench::table [file join $dir vth.tsv]] 0 1]
    if {![string is double -strict $v] || $v != $v || $v <= 0.1 || $v > 1.2} { error "switch threshold '$v' V from $dir is not a threshold" }
    set r [dict create corner $c temp $t vch $vch vth [format %.5f $v] lib $c]
    file mkdir [file dirname $f]
    set tmp $f.[pid]; set fh [open $tmp w]; puts $fh $r; close $fh; file rename -force $tmp $f
    return $r
}

# the handover check: "" or why it fails (R from lo::analyse with its hov_*
# figures): no two adjacent switches conduct at once (lo_overlap), and the
# time no switch conducts stays within lo_gap's limit
proc lob::handover_check {R} {
    set m {}
    foreach {id key what} {lo_overlap hov_overlap "two adjacent switches conduct at once: the I and Q paths of the mixer are shorted" lo_gap hov_gap "no switch conducts: nis_gm's outputs have no path"} {
        set v [expr {1e12 * [dict get $R $key]}]
        if {![spec::meets $id $v]} {
            lappend m [format "%s %.1f ps past its limit %s ps (%s)" $id $v [dict get $::spec::R($id) limit] $what]
        }
    }
    return [join $m "; "]
}

proc lob::limit {id} {
    lassign [dict get $::spec::R($id) limit] op n
    return $n
}

proc lob::fmt {R} {
    set h ""
    if {[dict exists $R hov_overlap]} {
        set h [format "handover at %.3f V: overlap %+.1f ps, gap %+.1f ps (%d)  " [dict get $R hov_level] \
            [expr {1e12*[dict get $R hov_overlap]}] [expr {1e12*[dict get $R hov_gap]}] [dict get $R hov_n]]
    }
    format "I/Q %.3f deg (single-ended worst %.3f, rising edges %.3f; %d cycles)  %sduty %.1f..%.1f%%  overlap at vdd/2 %+.1f ps (at vdd/4 %+.1f ps)  rise %.1f ps  fall %.1f ps  I(vddlo) %.3f mA" \
        [dict get $R phase_err] [dict get $R phase_err_se] [dict get $R phase_err_rise] [dict get $R ncycles] $h \
        [expr {100*[dict get $R duty_min]}] [expr {100*[dict get $R duty_max]}] \
        [expr {1e12*[dict get $R overlap]}] [expr {1e12*[dict get $R overlap_vt]}] \
        [expr {1e12*[dict get $R trise]}] [expr {1e12*[dict get $R tfall]}] [expr {1e3*[dict get $R idd]}]
}

# the settledness line of one run (lo::parts, lo::settle_check): its part values
proc lob::settle_line {d what R} {
    format "%-16s SETTLE %s: %s" [pvt $d] $what [lo::settle_text [dict get $R settle]]
}

proc lob::outdirs {d} {
    set len [dict get $d LEN]
    set meas [file join $::ROOT build meas [expr {$len eq "long" ? "long" : "test"}]]
    # VIEW=pex runs beside the schematic ones (make test runs both at once):
    # their own report folder, and their tags end in _pex (lob::vsfx)
    set rep [file join $::ROOT build lo $len[vsfx $d]]
    file mkdir $meas $rep
    return [list $meas $rep]
}

proc lob::vsfx {d} { return [expr {[dict get $d VIEW] eq "sch" ? "" : "_[dict get $d VIEW]"}] }
proc lob::pvt {d} { return "[dict get $d CORNER] [dict get $d TEMP]C [dict get $d VDD] V" }

# the control register's vddd current while receiving (bench/ctrl/tb_ctrl_reg_iddq:
# kit transistor cells, inputs held, .op) at the corner, temperature and
# supply of d, in A. The register is on vddd, not on the LO supply, but the
# i_lo_ctrl row counts both. The full model library (the cells use devices the
# trimmed LO library leaves out).
proc lob::regiddq {d tag} {
    set keep $bench::lib
    set bench::lib [file normalize "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"]
    set sc "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if {![file exists $sc]} { set bench::lib $keep; error "kit cell netlists $sc missing" }
    set N [ctrlword::nbits]; set p {}
    for {set i [expr {$N-1}]} {$i >= 0} {incr i -1} { lappend p [ctrlword::bitname $i] }
    set dd [dict merge $d [list DLIB ".lib $bench::lib [dict get $d CORNER]\n.include $sc" PORTS [join $p]]]
    set rc [catch {bench::run tb_ctrl_reg_iddq $dd $tag} dir]
    set bench::lib $keep
    if {$rc} { error $dir }
    set v [lindex [bench::table [file join $dir iddq.tsv]] 0 1]
    if {![string is double -strict $v] || $v < 0 || $v > 1e-3} { error "register vddd current '$v' A from $dir is not a quiescent current" }
    return $v
}

# ---------------------------------------------------------------- jobs
proc lob::sweep {d} {
    variable lab_dbm; variable slow_dbm
    lassign [outdirs $d] measdir repdir
    set tagb "lo_[dict get $d CORNER]_[dict get $d TEMP]_[dict get $d VDD]_[dict get $d LEN][vsfx $d]"
    set lines {}; set fails {}; set recs {}
    set vdd [dict get $d VDD]
    set xd [dict create kind nominal corner [dict get $d CORNER] temp [dict get $d TEMP] view [dict get $d VIEW] vdd $vdd lo 0.9]
    # the LO band at the lab level, then the slow edge
    foreach {lo dbm what} [list 0.4 $lab_dbm lab 0.65 $lab_dbm lab 0.9 $lab_dbm lab 0.4 $slow_dbm slow-edge] {
        set dd [dict merge $d [list LO $lo CKDBM $dbm]]
        check_clock $dd
        lassign [run $dd ${tagb}_${lo}_$what] files nmeas dt
        if {[catch {analyse [lindex $files 0] $dd $nmeas} R]} {
            lappend fails "LO $lo GHz $dbm dBm: $R"
            lappend lines [format "%-16s LO %.2f GHz %+3d dBm  FAIL: %s" [pvt $d] $lo $dbm $R]
            continue
        }
        lappend lines [format "%-16s LO %.2f GHz %+3d dBm  %s  (%.1f s)" [pvt $d] $lo $dbm [fmt $R] $dt]
        lappend lines [settle_line $d "LO [format %.2f $lo] GHz [format %+3d $dbm] dBm" $R]
        lappend recs [list quad_phase [dict get $R phase_err] "lo=$lo vdd=$vdd ckdbm=$dbm kind=nominal source=$what"]
        # the handover rows: a record per run (the worst counts), in ps
        foreach {id k} {lo_overlap hov_overlap lo_gap hov_gap} {
            lappend recs [list $id [expr {1e12*[dict get $R $k]}] [format "lo=%s vdd=%s ckdbm=%s kind=nominal level=%.4f handovers=%d source=%s" $lo $vdd $dbm [dict get $R hov_level] [dict get $R hov_n] $what]]
        }
        if {$what eq "lab"} { dict set xd band $lo [dict get $R idd] }
        if {$lo == 0.9 && $what eq "lab"} {
            # the row: LO path (vddlo) + the control register (vddd, at rest)
            set ireg [regiddq $d ${tagb}_regiddq]
            set ilo [expr {1e3*[dict get $R idd]}]
            dict set xd samples [list [xsample $R 0 [xhov_file [lindex $files 0]]]]
            dict set xd hov_reported [list [dict get $R hov_overlap] [dict get $R hov_gap]]
            dict set xd idd [dict get $R idd]
            dict set xd reg $ireg
            dict set xd est [idd_estimate $dd $R]
            lappend recs [list i_lo_ctrl [expr {$ilo + 1e3*$ireg}] [format "lo=%s vdd=%s ckdbm=%s lo_ma=%.5g reg_ma=%.3g source=lo_path+reg" $lo $vdd $dbm $ilo [expr {1e3*$ireg}]]]
            lappend lines [format "%-16s i_lo_ctrl at LO 0.9 GHz: LO path %.3f mA + register (vddd, at rest) %.3g mA = %.3f mA" [pvt $d] $ilo [expr {1e3*$ireg}] [expr {$ilo + 1e3*$ireg}]]
        }
    }
    # start-up from forced bad states at LO 0.9 GHz: it must divide cleanly
    set h [expr {$vdd/2.0}]
    foreach {st ic} [list mid [list i $h q $h ib $h qb $h] low {i 0 q 0 ib 0 qb 0} high [list i $vdd q $vdd ib $vdd qb $vdd]] {
        set dd [dict merge $d [list LO 0.9 CKDBM $lab_dbm]]
        lassign [run $dd ${tagb}_start_$st $ic] files nmeas dt
        if {[catch {analyse [lindex $files 0] $dd $nmeas} R]} {
            lappend fails "start-up from $st state: $R"
            lappend lines [format "%-16s start-up from i,q,ib,qb all %-4s FAIL: %s" [pvt $d] $st $R]
            continue
        }
        lappend lines [format "%-16s start-up from i,q,ib,qb all %-4s valid quadrature within 3 LO periods: %s  (%.1f s)" [pvt $d] $st [fmt $R] $dt]
        lappend lines [settle_line $d "start-up from $st" $R]
    }
    set f [open [file join $repdir $tagb.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    set fh [open [file join $measdir $tagb.meas] w]
    if {[llength $fails]} {
        # a failed start-up or validity check leaves the figures missing
        foreach id {quad_phase i_lo_ctrl lo_overlap lo_gap} { bench::record $fh $id $d missing "vdd=$vdd reason=lo_check_failed" }
        close $fh
        lob::die "LO checks failed at [pvt $d]:\n  [join $fails "\n  "]" 3
    }
    foreach r $recs { lassign $r id v x; bench::record $fh $id $d [format %.5g $v] $x }
    close $fh
    xwrite $d $tagb $xd
}

# the Monte Carlo's figures over its analysed samples, a list of {seed R}
# (R from lo::analyse), as a dict:
#   n         the number of samples
#   worst     the largest |I-to-Q error| (deg; by magnitude, from
#             phase_iq_signed: the quad_phase summary record), wseed its seed
#             (the later one on a tie)
#   mean sd   mean and standard deviation of the signed I-to-Q error (deg)
#   se        the largest single-ended spacing error (deg; report only)
#   ovl       the largest overlap at vdd/2 (s; -1 without samples; report only)
#   hov hovseed  the largest handover overlap at the conduction level (s;
#             lo_overlap) and its seed; gap gapseed the largest gap (s; lo_gap)
#             and its seed (the later one on a tie; "" without samples)
#   sw si     {step seed}: the largest settledness step of the phase (deg)
#             and of the current (fraction) over the samples (report only)
# (checks/gate_lo.tcl feeds it samples one just past a limit, and a planted
# copy with min for max)
proc lob::mc_aggregate {samples} {
    set errs {}; set worst 0.0; set wseed ""; set se 0.0; set ovl -1; set sw {0.0 ""}; set si {0.0 ""}
    set hov ""; set hovseed ""; set gap ""; set gapseed ""
    foreach s $samples {
        lassign $s seed R
        set e [dict get $R phase_iq_signed]
        lappend errs $e
        if {$wseed eq "" || abs($e) >= $worst} { set worst [expr {abs($e)}]; set wseed $seed }
        set se [expr {max($se, [dict get $R phase_err_se])}]
        set ovl [expr {max($ovl, [dict get $R overlap])}]
        if {[dict exists $R hov_overlap]} {
            if {$hovseed eq "" || [dict get $R hov_overlap] >= $hov} { set hov [dict get $R hov_overlap]; set hovseed $seed }
            if {$gapseed eq "" || [dict get $R hov_gap] >= $gap} { set gap [dict get $R hov_gap]; set gapseed $seed }
        }
        lassign [lo::drifts [dict get $R settle]] sdp - sdi -
        if {[lindex $sw 1] eq "" || abs($sdp) > abs([lindex $sw 0])} { set sw [list $sdp $seed] }
        if {[lindex $si 1] eq "" || abs($sdi) > abs([lindex $si 0])} { set si [list $sdi $seed] }
    }
    set n [llength $errs]; set m 0.0; set sd 0.0
    if {$n} {
        set m [lo::mean $errs]; set s 0.0
        foreach e $errs { set s [expr {$s + ($e-$m)*($e-$m)}] }
        set sd [expr {$n > 1 ? sqrt($s/($n-1)) : 0.0}]
    }
    return [dict create n $n worst $worst wseed $wseed mean $m sd $sd se $se ovl $ovl sw $sw si $si hov $hov hovseed $hovseed gap $gap gapseed $gapseed]
}

proc lob::mc {d} {
    variable lab_dbm
    lassign [outdirs $d] measdir repdir
    set vdd [dict get $d VDD]
    foreach {k v} [list NMC [expr {[dict get $d LEN] eq "long" ? 200 : 30}] SEED0 1 LO 0.9 CKDBM $lab_dbm] {
        if {![dict exists $d $k]} { dict set d $k $v }
    }
    check_clock $d
    dict set d LIB "[dict get $d CORNER]_mm"
    dict set d MC 1
    # mismatch is static: 2 periods to settle (start-up is checked within 3
    # by the sweep) and 2 to measure keep 30 samples near 1.5 s each
    if {[dict get $d LEN] eq "short"} { dict set d NSET 2; dict set d NMEAS 2 }
    set tag "lomc_[dict get $d CORNER]_[dict get $d TEMP]_${vdd}_[dict get $d LEN]_[dict get $d SEED0][vsfx $d]"
    lassign [run $d $tag] files nmeas dt
    set fails {}; set xs {}; set good {}
    set seed [dict get $d SEED0]
    foreach f $files {
        if {[catch {analyse $f $d $nmeas} R]} {
            lappend fails "seed $seed: $R"
        } else {
            lappend xs [xsample $R $seed [xhov_file $f]]
            lappend good [list $seed $R]
            puts [format "%-16s MC seed %d: SETTLE %s" [pvt $d] $seed [lo::settle_text [dict get $R settle]]]
        }
        incr seed
    }
    # the figures over the samples (lob::mc_aggregate, issue 25: gate-lo feeds it)
    set A [mc_aggregate $good]
    foreach k {n worst wseed se ovl sw si hov hovseed gap gapseed} { set $k [dict get $A $k] }
    set m [dict get $A mean]; set sd [dict get $A sd]
    set lines {}
    if {$n} {
        lappend lines [format "%-16s MC %3d samples (seeds %d..%d, LO %.2f GHz): I/Q error worst %.3f deg (seed %s), mean %+.3f, 3 sigma %.3f deg; single-ended worst %.3f deg; handover: overlap %+.1f ps (seed %s), gap %+.1f ps (seed %s); overlap at vdd/2 %+.1f ps  (%.1f s, %.2f s/sample)" \
            [pvt $d] $n [dict get $d SEED0] [expr {$seed-1}] [dict get $d LO] $worst $wseed $m [expr {3*$sd}] $se [expr {1e12*$hov}] $hovseed [expr {1e12*$gap}] $gapseed [expr {1e12*$ovl}] $dt [expr {$dt/[llength $files]}]]
        lassign [lo::nparts $nmeas] np pm
        lappend lines [format "%-16s MC SETTLE %d samples x %d parts of %d LO period(s): largest step I/Q %+.4f deg (seed %s), I(vddlo) %+.3f%% (seed %s) (limits %.2f deg, %.0f%%)" \
            [pvt $d] $n $np $pm [lindex $sw 0] [lindex $sw 1] [expr {100.0*[lindex $si 0]}] [lindex $si 1] $lo::settle_tol_phase [expr {100.0*$lo::settle_tol_idd}]]
    }
    foreach x $fails { lappend lines [format "%-16s MC FAIL %s" [pvt $d] $x] }
    set f [open [file join $repdir $tag.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    set fh [open [file join $measdir $tag.meas] w]
    if {[llength $fails] || !$n} {
        foreach id {quad_phase lo_overlap lo_gap} { bench::record $fh $id $d missing "vdd=$vdd kind=mc reason=lo_check_failed" }
        close $fh
        lob::die "LO Monte Carlo failed at [pvt $d]:\n  [join $fails "\n  "]" 3
    }
    # (the loop's seed must not reuse sd, the standard deviation recorded below)
    foreach v $good {
        lassign $v sseed R
        bench::record $fh quad_phase $d [format %.5g [dict get $R phase_err]] "lo=[dict get $d LO] vdd=$vdd kind=mc seed=$sseed source=mc_seed$sseed"
    }
    bench::record $fh quad_phase $d [format %.5g $worst] [format "lo=%s vdd=%s kind=mc_summary n=%d mean=%.4f sigma3=%.4f worst_seed=%s source=mc_worst" \
        [dict get $d LO] $vdd $n $m [expr {3*$sd}] $wseed]
    bench::record $fh lo_overlap $d [format %.4g [expr {1e12*$hov}]] "lo=[dict get $d LO] vdd=$vdd kind=mc_summary n=$n worst_seed=$hovseed source=mc_worst"
    bench::record $fh lo_gap $d [format %.4g [expr {1e12*$gap}]] "lo=[dict get $d LO] vdd=$vdd kind=mc_summary n=$n worst_seed=$gapseed source=mc_worst"
    close $fh
    xwrite $d $tag [dict create kind mc corner [dict get $d CORNER] temp [dict get $d TEMP] view [dict get $d VIEW] vdd $vdd lo [dict get $d LO] \
        samples $xs reported $worst hov_reported [list $hov $gap]]
}

proc lob::one {d} {
    check_clock $d
    lassign [run $d "lo_one_[pid]"] files nmeas dt
    set R [analyse [lindex $files 0] $d $nmeas]
    puts "[pvt $d] LO [dict get $d LO] GHz [dict get $d CKDBM] dBm: [fmt $R]"
    return $R
}

proc lob::writefault {name line} {
    set dir [file join $::ROOT build fault]
    file mkdir $dir
    set f [open [file join $dir $name.fault] w]; puts $f $line; close $f
    puts $line
}

# the trimmed library against the kit's full one: same figures
proc lob::libcheck {d} {
    lassign [outdirs $d] measdir repdir
    set dd [dict merge $d {LO 0.9 CKDBM 0}]
    lassign [run $dd locheck_trim] f1 nmeas dt1
    lassign [run $dd locheck_full {} 1] f2 nmeas dt2
    set A [analyse [lindex $f1 0] $dd $nmeas]
    set B [analyse [lindex $f2 0] $dd $nmeas]
    set line [format "%-16s library check, trimmed (%.1f s) vs kit's full library (%.1f s): I/Q %.4f / %.4f deg, I(vddlo) %.4f / %.4f mA, rise %.2f / %.2f ps" \
        [pvt $d] $dt1 $dt2 [dict get $A phase_err] [dict get $B phase_err] [expr {1e3*[dict get $A idd]}] [expr {1e3*[dict get $B idd]}] \
        [expr {1e12*[dict get $A trise]}] [expr {1e12*[dict get $B trise]}]]
    set f [open [file join $repdir libcheck.txt] w]; puts $f $line; close $f
    puts $line
    if {abs([dict get $A idd]/[dict get $B idd] - 1) > 0.002 || abs([dict get $A phase_err] - [dict get $B phase_err]) > 0.01} {
        lob::die "the trimmed model library does not reproduce the full one"
    }
}

proc lob::report {d} {
    lassign [outdirs $d] measdir repdir
    set out {}
    foreach f [lsort [glob -nocomplain -directory $repdir *.txt]] {
        set h [open $f]; append out [string trimright [read $h]] \n; close $h
    }
    set rf [file join $::ROOT build lo report_[dict get $d LEN][vsfx $d].txt]
    set h [open $rf w]
    puts $h "Quadrature LO path (lo_div2 + lo_and4), load: mixer4 itself (two nfet_01v8_lvt W=60 switches per phase, channels at the 0.9 V TIA input common mode)"
    puts $h "I/Q = phase of the differential Q drive (lo1,lo3) minus that of I (lo0,lo2) minus 90 deg, from pulse centres at vdd/2"
    puts $h "handover at the switches' conduction level (the TIA input common mode $lob::vch V + the switch threshold at the corner): overlap = both adjacent switches on (lo_overlap [dict get $::spec::R(lo_overlap) limit] ps), gap = neither (lo_gap [dict get $::spec::R(lo_gap) limit] ps); the overlap at vdd/2 and vdd/4 reported only"
    puts -nonewline $h $out
    close $h
    set h [open $rf]; puts -nonewline [read $h]; close $h
}

# ---------------------------------------------------------------- cross-checks
# what the cross-checks keep of one analysed run: both routes' inputs. R
# from lo::analyse, hov the run's hov<k>.tsv (lob::xhov_file): the handover
# figures as recorded (s, route a) and ngspice's crossings (route b)
proc lob::xsample {R seed hov} {
    set x [dict create seed $seed phase_err [dict get $R phase_err] fit [dict get $R phase_fit_signed]]
    foreach k {0 1 2 3} { dict set x phi$k [dict get $R phi$k]; dict set x rphi$k [dict get $R rphi$k] }
    foreach k {hov_overlap hov_gap hov_level} { dict set x $k [dict get $R $k] }
    return [dict merge $x [xhov_read $hov]]
}

# the conduction level (V, format %.6f) tb_lo_tran.spice's meas crosses,
# LEVEL: lo::level of lob::vth at the run's corner and temperature, the level
# lob::analyse judges the handover at (lob::vth runs its .op in a folder of
# its own process and writes its cache atomically: make runs a corner's sweep
# and Monte Carlo at once)
proc lob::xlevel {d} {
    set c [dict get $d CORNER]; set t [dict get $d TEMP]
    return [format %.6f [lo::level [vth $d] $c $t]]
}

# the second route's file of a run's table tran<k>.tsv: hov<k>.tsv beside it
# (written by tb_lo_tran.spice's control loop, the same sample)
proc lob::xhov_file {tran} {
    if {![regsub {tran(\d+)\.tsv$} $tran {hov\1.tsv} h]} { error "cross-check: '$tran' is no tran<k>.tsv table" }
    return $h
}

# ngspice's WHEN crossings of the conduction level in one hov<k>.tsv (lines
# "name = value", ngspice's print): a dict hov_level_b (V, the level ngspice
# was given), hf and hr (s: the last fall and the last rise of lo0..lo3).
# A file without them (no crossing, a missing name, no number) stops the
# cross-check naming the file.
proc lob::xhov_read {file} {
    if {![file exists $file]} { error "cross-check: $file missing (tb_lo_tran.spice writes the handover's second route there)" }
    set f [open $file]; set txt [read $f]; close $f
    set v [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^\s*(hov[a-z]+[0-9]*)\s*=\s*(\S+)\s*$} $line -> k x]} { dict set v $k $x }
    }
    set out [dict create hf {} hr {}]
    foreach k {hovlvl hovf0 hovf1 hovf2 hovf3 hovr0 hovr1 hovr2 hovr3} {
        if {![dict exists $v $k]} { error "cross-check: $file has no $k ([string trim $txt])" }
        set x [dict get $v $k]
        if {![string is double -strict $x] || $x != $x} { error "cross-check: $file: $k '$x' is no number" }
        switch -glob $k {
            hovlvl { dict set out hov_level_b $x }
            hovf*  { dict lappend out hf $x }
            hovr*  { dict lappend out hr $x }
        }
    }
    return $out
}

# C*V*f of the LO path as the run simulated it (A): its netlists, its supply,
# LO and channel voltage, and the swings of the nodes it wrote
proc lob::idd_estimate {d R} {
    set swing {}
    foreach nm {lo0 lo1 lo2 lo3 i q ib qb} { dict set swing $nm [list [dict get $R vlo_$nm] [dict get $R vhi_$nm]] }
    set f [open [file join $::ROOT bench lo tb_lo_tran.spice]]; set b [read $f]; close $f
    if {![regexp {\mvch=@VCH@} $b]} { error "bench/lo/tb_lo_tran.spice: no vch=@VCH@ parameter" }
    set vch $lob::vch
    set E [lobud::estimate [list [bench::cell_path lo_div2 $d] [bench::cell_path lo_and4 $d]] [list [bench::cell_path mixer4 $d]] \
        [dict get $d VDD] [expr {[dict get $d LO]*1e9}] $vch $swing]
    return [dict get $E i]
}

proc lob::xdir {d} { return [file join $::ROOT build lo xdata_[dict get $d LEN]] }

# the data and the XCHECK records of one sweep or Monte Carlo: schematic only
# (the C*V*f route reads the schematic netlists), LEN=short only (the CI
# corners make test plans; the honest difference at the other corners and over
# 200 samples is not measured yet)
proc lob::xwrite {d tag xd} {
    if {[dict get $d VIEW] ne "sch" || [dict get $d LEN] ne "short"} return
    set dir [xdir $d]; file mkdir $dir
    set f [open [file join $dir $tag.tcl] w]; puts $f $xd; close $f
    set meas [lindex [outdirs $d] 0]
    xguard $xd
    set f [open [file join $meas $tag.xcheck] w]
    foreach r [xrecords $xd] { puts $f [xline $xd $r] }
    close $f
}

proc lob::xline {xd r} {
    lassign $r id a b tol how extra
    format "%s corner=%s temp=%s view=%s a=%.6g b=%.6g how=%s%s" $id [dict get $xd corner] [dict get $xd temp] [dict get $xd view] $a $b $how $extra
}

# route a of quad_phase for one stored sample: its I-to-Q error (deg) from
# the pulse centres of lo0..lo3 (lo::iq_error), as lo_meas reports it
proc lob::xroute_a {x} {
    return [expr {abs([lo::iq_error [dict get $x phi0] [dict get $x phi1] [dict get $x phi2] [dict get $x phi3]])}]
}

# route a must be the reported figure itself (phase_err, stored with each
# sample): else the cross-check would judge some other figure; an error
# stops xwrite before any record is written
proc lob::xguard {xd} {
    foreach x [dict get $xd samples] {
        set e [xroute_a $x]
        if {abs($e - [dict get $x phase_err]) > 1e-9} {
            error "cross-check: route a ([format %.6f $e] deg) is not the reported figure ([dict get $x phase_err] deg), seed [dict get $x seed]"
        }
        # both routes at one level: the one lo::analyse used (lo::level) and
        # the one ngspice was given (LEVEL, format %.6f)
        if {abs([dict get $x hov_level] - [dict get $x hov_level_b]) > 1e-6} {
            error "cross-check: ngspice measured the handover at [dict get $x hov_level_b] V, lo::analyse at [dict get $x hov_level] V, seed [dict get $x seed]"
        }
    }
    # the handover rows: route a over the samples is the recorded figure
    lassign [xroute_a_hov $xd] ov - gp -
    lassign [dict get $xd hov_reported] rov rgp
    if {abs($ov - $rov) > 1e-18 || abs($gp - $rgp) > 1e-18} {
        error "cross-check: route a of the handover (overlap [format %.4f [expr {1e12*$ov}]] ps, gap [format %.4f [expr {1e12*$gp}]] ps) is not the recorded figure ([format %.4f [expr {1e12*$rov}]] ps, [format %.4f [expr {1e12*$rgp}]] ps)"
    }
}

# route a of lo_overlap and lo_gap over a data set's samples: the record's
# figure of each sample (lo::handover, lo::hov_figures: the largest d and the
# largest -d over the window's handovers of the four pairs), and over the
# samples the largest of each, as lob::mc_aggregate takes it: a list
# {overlap seed gap seed} (s)
proc lob::xroute_a_hov {xd} {
    set ov {}; set gp {}
    foreach x [dict get $xd samples] {
        lappend ov [list [dict get $x hov_overlap] [dict get $x seed]]
        lappend gp [list [dict get $x hov_gap] [dict get $x seed]]
    }
    set ov [lsort -real -index 0 $ov]; set gp [lsort -real -index 0 $gp]
    return [concat [lindex $ov end] [lindex $gp end]]
}

# the four handovers of one stored sample by route b: d_k = (lo_k's last fall
# through the conduction level) - (lo_k+1's last rise through it), from
# ngspice's WHEN crossings, wrapped into (-T/2, T/2] (T the LO period, s):
# the run's last fall and last rise may lie in consecutive cycles, and in a
# steady run a cycle later is the same handover. Returns {d0 d1 d2 d3} (s).
proc lob::xhov_d {x T} {
    set ds {}
    foreach k {0 1 2 3} {
        set n [expr {($k + 1) % 4}]
        set d [expr {[lindex [dict get $x hf] $k] - [lindex [dict get $x hr] $n]}]
        lappend ds [expr {$d - $T * ceil($d / $T - 0.5)}]
    }
    return $ds
}

# route b of lo_overlap and lo_gap over a data set's samples: per sample the
# largest d_k and the largest -d_k over the four pairs (lob::xhov_d), over
# the samples the largest of each (route b's own worst sample): a list
# {overlap seed pair gap seed pair} (s; pair k: lo_k -> lo_k+1)
proc lob::xroute_b_hov {xd} {
    set T [expr {1e-9 / [dict get $xd lo]}]
    set bo {}; set bg {}
    foreach x [dict get $xd samples] {
        set po {}; set pg {}
        set k 0
        foreach d [xhov_d $x $T] {
            lappend po [list $d $k]
            lappend pg [list [expr {-$d}] $k]
            incr k
        }
        # the largest over the pairs
        set po [lindex [lsort -real -index 0 $po] end]
        set pg [lindex [lsort -real -index 0 $pg] end]
        lappend bo [list [lindex $po 0] [dict get $x seed] [lindex $po 1]]
        lappend bg [list [lindex $pg 0] [dict get $x seed] [lindex $pg 1]]
    }
    # the largest over the samples
    set bo [lsort -real -index 0 $bo]; set bg [lsort -real -index 0 $bg]
    return [concat [lindex $bo end] [lindex $bg end]]
}

# the cross-check records of one data set: list of {id a b tol how extra}
# (faults/lo_xfault.tcl calls it in patched copies of this file)
proc lob::xrecords {xd} {
    set out {}
    set xk [list [dict get $xd corner] [dict get $xd temp] [dict get $xd view] -]
    # quad_phase: route a as lo_meas computes it (lob::xroute_a), route b the fit
    set ea {}; set eb {}
    foreach x [dict get $xd samples] {
        lappend ea [list [xroute_a $x] [dict get $x seed]]
        lappend eb [list [expr {abs([dict get $x fit])}] [dict get $x seed] [dict get $x fit]]
    }
    # each route its own worst sample (the largest error)
    set ea [lsort -real -index 0 $ea]; set eb [lsort -real -index 0 $eb]
    lassign [lindex $ea end] a sa
    lassign [lindex $eb end] b sb bs
    if {[dict get $xd kind] eq "mc"} {
        set how "worst_I-to-Q_error_of_[llength $ea]_Monte_Carlo_samples_at_LO_[dict get $xd lo]_GHz:_50%_crossing_pulse_centres_vs_phase_of_the_fitted_fundamental_of_lo0-lo2_and_lo1-lo3,_each_route_its_own_worst"
        set extra [format " a_seed=%s b_seed=%s b_signed=%.5f" $sa $sb $bs]
    } else {
        set how "I-to-Q_error_at_LO_[dict get $xd lo]_GHz_nominal:_50%_crossing_pulse_centres_vs_phase_of_the_fitted_fundamental_of_lo0-lo2_and_lo1-lo3,_same_window"
        set extra [format " b_signed=%.5f" $bs]
    }
    lappend out [list quad_phase $a $b [xtol::abs quad_phase {*}$xk $b] $how $extra]
    # i_lo_ctrl (the sweep only): transient average vs C*V*f, register on both
    if {[dict exists $xd idd]} {
        # the LO path's current in the run at the row's LO (xd lo)
        set ilo [dict get $xd idd]
        set reg [dict get $xd reg]
        set a [expr {1e3 * ($ilo + $reg)}]
        set b [expr {1e3 * ([dict get $xd est] + $reg)}]
        set how "I(vddlo)_at_LO_[dict get $xd lo]_GHz_+_register:_transient_average_vs_C*V*f_from_the_netlists_(lobud::estimate,_analysis)_with_the_run's_swings"
        lappend out [list i_lo_ctrl $a $b [xtol::abs i_lo_ctrl {*}$xk $b] $how [format " reg_ma=%.3g" [expr {1e3*$reg}]]]
    }
    # lo_overlap, lo_gap (ps): route a the record's figure (lob::xroute_a_hov),
    # route b ngspice's crossings (lob::xroute_b_hov), each its own worst
    lassign [xroute_a_hov $xd] oa soa ga sga
    lassign [xroute_b_hov $xd] ob sob pob gb sgb pgb
    set lev [dict get [lindex [dict get $xd samples] 0] hov_level]
    set how "_of_adjacent_phases_at_the_conduction_level_[format %.4f $lev]_V"
    if {[dict get $xd kind] eq "mc"} {
        append how "_over_[llength [dict get $xd samples]]_Monte_Carlo_samples_at_LO_[dict get $xd lo]_GHz"
        set xo [format " a_seed=%s b_seed=%s" $soa $sob]; set xg [format " a_seed=%s b_seed=%s" $sga $sgb]
    } else {
        append how "_at_LO_[dict get $xd lo]_GHz_nominal"
        set xo ""; set xg ""
    }
    append how ":_lo::handover_over_the_window's_handovers_vs_ngspice_meas_WHEN_(last_fall_of_lo_k,_last_rise_of_lo_k+1,_wrapped_into_one_period),_the_four_pairs,_each_route_its_own_worst"
    append xo " b_pair=lo${pob}-lo[expr {($pob + 1) % 4}]"
    append xg " b_pair=lo${pgb}-lo[expr {($pgb + 1) % 4}]"
    set a [expr {1e12 * $oa}]; set b [expr {1e12 * $ob}]
    lappend out [list lo_overlap $a $b [xtol::abs lo_overlap {*}$xk $b] "largest_fall_-_rise$how" $xo]
    set a [expr {1e12 * $ga}]; set b [expr {1e12 * $gb}]
    lappend out [list lo_gap $a $b [xtol::abs lo_gap {*}$xk $b] "largest_rise_-_fall$how" $xg]
    return $out
}

# ---------------------------------------------------------------- main
# run as a script (checks/gate_lo.tcl, faults/lo_fault.tcl and
# faults/lo_xfault.tcl source this file for its procs: this part then does
# not run)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} { lob::die "usage: lo_bench.tcl sweep|mc|one|libcheck|report KEY=VALUE ..." }
    set job [lindex $argv 0]
    if {[catch {
        set d [bench::settings [lrange $argv 1 end] {CKDBM 0}]
        conv::check_number VDD [dict get $d VDD]
        if {[dict get $d VDD] < 1.6 || [dict get $d VDD] > 2.0} { error "VDD=[dict get $d VDD] V: the LO supply is 1.8 V +-5%" }
        if {$job ni {sweep mc one libcheck report}} { error "unknown job '$job'" }
        lob::$job $d
    } msg]} {
        lob::die $msg
    }
}
