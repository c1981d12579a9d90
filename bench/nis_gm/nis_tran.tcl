#!/usr/bin/env tclsh
# nis_tran.tcl: transient cross-check of the Fourier prediction. nis_gm alone,
# loaded by a static mixer switch into the virtual ground, blocker at FB and a
# weak wanted tone at FW (both on a 10 MHz grid), in linear and nonlinear mode.
# Blocker and wanted output currents by a coherent single-bin DFT over whole
# 100 ns periods; suppression = blocker output lin / nl, G_SS drop = wanted
# output (linear mode, no blocker: the Fourier G_lin,0) / wanted output nl.
# usage: tclsh bench/nis_gm/nis_tran.tcl CORNER=tt TEMP=27 [PB=0] [PW=-40] [LEN=short]

source [file join [file dirname [info script]] nis_dc.tcl]

proc dft_amp {file f t0} {
    set pi2 [expr {2*acos(-1)}]
    set re 0.0; set im 0.0; set n 0
    foreach r [bench::table $file] {
        lassign $r t y
        if {$t < $t0} continue
        set re [expr {$re + $y*cos($pi2*$f*$t)}]
        set im [expr {$im + $y*sin($pi2*$f*$t)}]
        incr n
    }
    if {$n < 100} { error "measurement missing: only $n points in the window of $file" }
    return [expr {2.0*hypot($re,$im)/$n}]
}

if {[catch {
    set d [nis::settings $argv]
    foreach {k v} {PB 0 PW -40 FB 790e6 FW 800e6 GRID 10e6 TSTEP 5e-12} { if {![dict exists $d $k]} { dict set d $k $v } }
    set per [expr {1.0/[dict get $d GRID]}]
    set nper [expr {[dict get $d LEN] eq "short" ? 1 : 3}]
    set t0 [expr {max(40e-9, 0.4*$per)}]
    dict set d TSTART $t0
    dict set d TSTOP [expr {$t0 + $nper*$per}]
    set ab [conv::dbm_to_emf [dict get $d PB]]
    set aw [conv::dbm_to_emf [dict get $d PW]]
    set res {}
    foreach {mode AB} [list lin 0 lin $ab nl $ab] {
        set dd $d
        dict set dd AB $AB; dict set dd AW $aw
        if {$mode eq "nl"} { dict set dd IVN [dict get $d IVCNL]; dict set dd IVL 0 } else { dict set dd IVN 0; dict set dd IVL [dict get $d IVCLIN] }
        set dir [bench::run tb_nis_gm_tran $dd "nis_tran_${mode}_[expr {$AB>0}]_[dict get $d LIB]_[dict get $d TEMP]_p[pid]"]
        set ib [dft_amp $dir/tran.tsv [dict get $d FB] $t0]
        set iw [dft_amp $dir/tran.tsv [dict get $d FW] $t0]
        lappend res [list $mode $AB $ib $iw]
        puts [format "  %-3s blocker %5.2f V: I(blocker) %.4g A, I(wanted) %.4g A" $mode $AB $ib $iw]
    }
    lassign [lindex $res 0] - - - iw0
    lassign [lindex $res 1] - - ibl iwl
    lassign [lindex $res 2] - - ibn iwn
    set supp [expr {20*log10($ibl/$ibn)}]
    set drop [expr {20*log10($iw0/$iwn)}]
    set r [nis::analyse $d]
    set fs [dict get $r emf supp]; set fd [dict get $r emf drop]
    puts [format "nis_tran %s %sC FB=%s: transient supp_blk %.1f dB (Fourier %.1f), gss_drop %.2f dB (Fourier %.2f); G_lin,0 %.2f mS at RF" \
        [dict get $d LIB] [dict get $d TEMP] [dict get $d FB] $supp $fs $drop $fd [expr {1e3*$iw0/$aw}]]
    # the check (CHECK=1): the transient meets the suppression limit, and in
    # the quasi-static regime (FB well below the RF band) agrees with the
    # Fourier prediction: supp within 6 dB (the notch is about 1 dB per mV of
    # Vc deep in the null, so small differences between the swept and the
    # driven circuit show large in dB) and gss_drop within 1.5 dB
    if {[dict exists $d CHECK] && [dict get $d CHECK]} {
        set bad {}
        if {$supp < 20.0} { lappend bad [format "transient supp_blk %.1f dB < 20 dB" $supp] }
        if {[dict get $d FB] < 200e6} {
            if {$fs - $supp > 6.0} { lappend bad [format "supp_blk %.1f dB more than 6 dB below the prediction %.1f dB" $supp $fs] }
            if {abs($drop - $fd) > 1.5} { lappend bad [format "gss_drop %.2f dB differs from the prediction %.2f dB by more than 1.5 dB" $drop $fd] }
        }
        if {[llength $bad]} {
            puts "XCHECK nis_tran [dict get $d LIB] [dict get $d TEMP] FB=[dict get $d FB]: FAIL: [join $bad {; }]"
            exit 1
        }
        puts "XCHECK nis_tran [dict get $d LIB] [dict get $d TEMP] FB=[dict get $d FB]: PASS"
    }
} msg]} {
    puts stderr "nis_tran: $msg"
    exit 1
}
