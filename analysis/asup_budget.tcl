#!/usr/bin/env tclsh
# asup_budget.tcl: the vdda -> IF budget of the receiver by superposition.
#
# usage: tclsh analysis/asup_budget.tcl DECK OUTDIR
#
# DECK is a deck written by bench/rx/rx_bench.tcl ac (build/run/rxac_*/deck.spice).
# The small-signal transfer from vdda to the differential IF output is linear,
# so it is the sum of the transfers from each group of vdda connections. Each
# run below moves one group's vdda terminals onto a second supply node vq
# (DC 1.8 V, the AC source), while vdda keeps its DC and has no AC: the run
# measures that group's share H_k (complex, V/V at 1 MHz). The shares add up to
# the full transfer (printed as a check). Copies of the cells go to OUTDIR;
# nothing in cells/ changes.
#
# Groups (instance names as in the cells):
#   gm_tail   nis_gm: PMOS tail sources, their degeneration and reference (XMPD XRRT XMTS* XRTS*)
#   gm_ls     nis_gm: level-shift PMOS mirrors (XMLSP XMLSE..H)
#   gm_vc     nis_gm: Vc PMOS mirrors (XMVP* XMLP*)
#   gm_body   nis_gm: the RF PMOS bodies vbp_rf (the bench ties them to vdda)
#   dac       ctrl_dac (its vdda pin)
#   tia_i     the I TIA (its vdda pin); tia_q the Q TIA
#   gm_rest   nis_gm's remaining vdda terminals (by difference from all of nis_gm)
# 'all' is the plain run (AC on vdda itself), the figure rx_bench ac reports.

source [file join [file dirname [info script]] asup_probe.tcl]
set ::argv_budget $argv
set argv {}
source [file join [file dirname [info script]] .. bench bench.tcl]
set argv $::argv_budget

proc movevdda {src dst insts} {
    # insts: instance names whose vdda terminals move to vq ({*} for all)
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines {
        if {[regexp {^([Xx][A-Za-z0-9_]+)\s} $l -> inst]} {
            set hit 0
            foreach p $insts { if {[string match -nocase $p $inst]} { set hit 1 } }
            if {$hit} { regsub -all {(\s)vdda(?=\s|$)} $l {\1vq} l }
        }
        lappend out $l
    }
    set f [open $dst w]; puts $f [join $out \n]; close $f
}

proc runcase {deck outdir name edits} {
    # edits: list of {cell insts} (cell '' = the deck itself: top-level lines)
    set dir [file join $outdir $name]
    file mkdir $dir
    set f [open $deck]; set text [read $f]; close $f
    regsub -line {^(VDDA\s+vdda\s+0\s+dc\s+\S+\s+ac)\s+\S+} $text [expr {$name eq "all" ? {\1 1} : {\1 0}}] text
    regsub -line {^(VDDD\s+vddd\s+0\s+dc\s+\S+\s+ac)\s+\S+} $text {\1 0} text
    regsub -line {^(VEP\s+ep\s+ct\s+dc\s+0\s+ac)\s+\S+} $text {\1 0} text
    if {![regexp -line {^VDDA\s+vdda\s+0\s+dc\s+([0-9.]+)} $text -> vdd]} { error "asup_budget: no VDDA line in $deck" }
    set text [string map [list "\nVDDA " "\nVQ vq 0 dc $vdd ac 1\n.global vq\nVDDA "] $text]
    foreach e $edits {
        lassign $e cell insts
        if {$cell eq ""} {
            regsub -all {\n\+} $text { } text
            set lines {}
            foreach l [split $text \n] {
                if {[regexp {^([A-Za-z][A-Za-z0-9_]*)\s} $l -> inst]} {
                    foreach p $insts { if {[string match -nocase $p $inst]} { regsub -all {(\s)vdda(?=\s|$)} $l {\1vq} l } }
                }
                lappend lines $l
            }
            set text [join $lines \n]
            continue
        }
        if {![regexp "\\.include (\\S+/$cell\\.spice)" $text -> path]} { error "deck includes no $cell" }
        movevdda $path [file join $dir $cell.spice] $insts
        set text [string map [list ".include $path" ".include [file normalize [file join $dir $cell.spice]]"] $text]
    }
    regsub {\.control.*\.endc} $text ".control\nset filetype=ascii\nop\nwrite op.raw all\nac lin 1 1e6 1e6\nwrite ac.raw all\n.endc" text
    set f [open [file join $dir deck.spice] w]; puts $f $text; close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
    exec sh -c "cd '$dir' && ngspice -b deck.spice > ngspice.log 2>&1"
    set ac [readraw [file join $dir ac.raw]]
    set hi [csub [dict get $ac v(ifip)] [dict get $ac v(ifin)]]
    set hq [csub [dict get $ac v(ifqp)] [dict get $ac v(ifqn)]]
    return [list $hi $hq]
}

variable groups {
    gm_tail {{nis_gm {XMPD XRRT XMTS* XRTS*}}}
    gm_ls   {{nis_gm {XMLSP XMLSE XMLSF XMLSG XMLSH}}}
    gm_vc   {{nis_gm {XMVP* XMLP*}}}
    gm_body {{{} {VBP}}}
    dac     {{{} {XDAC}}}
    tia_i   {{rx_core {XTI}}}
    tia_q   {{rx_core {XTQ}}}
    gm_rest {{nis_gm {*}}}
}

proc budget {deck outdir} {
    variable groups
    set sumi {0 0}; set sumq {0 0}
    set res {}
    # gm_rest: every nis_gm vdda terminal minus the named groups, by difference
    lassign [runcase $deck $outdir gm_all {{nis_gm {*}}}] alli allq
    set gmi {0 0}; set gmq {0 0}
    foreach {name edits} $groups {
        if {$name eq "gm_rest"} continue
        lassign [runcase $deck $outdir $name $edits] hi hq
        lappend res $name $hi $hq
        set sumi [cadd $sumi $hi]; set sumq [cadd $sumq $hq]
        if {[string match gm_* $name] && $name ne "gm_body"} { set gmi [cadd $gmi $hi]; set gmq [cadd $gmq $hq] }
    }
    lappend res gm_rest [csub $alli $gmi] [csub $allq $gmq]
    set sumi [cadd $sumi [csub $alli $gmi]]; set sumq [cadd $sumq [csub $allq $gmq]]
    lassign [runcase $deck $outdir all {}] toti totq
    return [list $res $sumi $sumq $toti $totq]
}

proc db {c} { expr {20.0 * log10(max([cabs $c], 1e-30))} }

if {[info exists argv0] && [file tail $argv0] eq "asup_budget.tcl"} {
    if {[catch {
        lassign $argv deck outdir
        lassign [budget $deck $outdir] res sumi sumq toti totq
        puts [format "%-9s %10s %7s %10s %7s   (differential IF per V on that group's vdda, 1 MHz)" group "I mV/V" "deg" "Q mV/V" "deg"]
        foreach {name hi hq} $res {
            puts [format "%-9s %10.2f %7.1f %10.2f %7.1f" $name [expr {1e3 * [cabs $hi]}] [cph $hi] [expr {1e3 * [cabs $hq]}] [cph $hq]]
        }
        puts [format "%-9s %10.2f %7.1f %10.2f %7.1f" sum [expr {1e3 * [cabs $sumi]}] [cph $sumi] [expr {1e3 * [cabs $sumq]}] [cph $sumq]]
        # the plain run must reproduce the bench's own figure: with mismatch
        # .op has more than one solution (docs/notes/2026-12-16-rx-asup.md), and the extra
        # source can steer it to another (tt_mm 27 seed 5: 1.4 dB here
        # against 7.3 dB in the bench); then no share is valid
        set ref [file join [file dirname $deck] ac_vdda.tsv]
        if {[file exists $ref]} {
            set r [lindex [bench::table $ref] 0]
            foreach got [list [cabs $toti] [cabs $totq]] want [list [lindex $r 1] [lindex $r 3]] ch {I Q} {
                if {abs(20 * log10($got / $want)) > 0.2} {
                    error [format "the plain run gives %s %.2f mV/V, the bench %.2f mV/V: another operating point (see %s/all); no budget" $ch [expr {1e3 * $got}] [expr {1e3 * $want}] $outdir]
                }
            }
        }
        puts [format "%-9s %10.2f %7.1f %10.2f %7.1f   asup_rej %.1f dB" vdda [expr {1e3 * [cabs $toti]}] [cph $toti] [expr {1e3 * [cabs $totq]}] [cph $totq] [expr {-max([db $toti], [db $totq])}]]
    } msg]} { puts stderr "asup_budget: $msg"; exit 1 }
}
