#!/usr/bin/env tclsh
# nis_tune.tcl: find the Vc code that best suppresses a 0 dBm blocker at one
# corner (Id fixed), and how wide the suppression notch is, in blocker level
# and in Vc. Prints the code-table line for spec/codes.tcl and writes
# build/tune/nis_<corner>_<temp>.txt.
# usage: tclsh analysis/nis_tune.tcl CORNER=ss TEMP=85 [ID=2.5] [VCMIN=0.15 VCMAX=0.35]

source [file join [file dirname [info script]] .. bench bench.tcl]
source [file join $::ROOT analysis fourier.tcl]
source [file join $::ROOT spec codes.tcl]
set fourier::N 1500

proc db {x} { expr {20.0*log10($x)} }

if {[catch {
    set d [bench::settings $argv {ID 2.5 VCMIN 0.15 VCMAX 0.35}]
    set lsb $codes::vc_lsb
    set vcs {}
    for {set v [dict get $d VCMIN]} {$v <= [dict get $d VCMAX] + 1e-9} {set v [expr {$v + $lsb}]} {
        lappend vcs [format %.3f $v]
    }
    set ivcs {}
    foreach v $vcs { lappend ivcs [expr {$v / 4000.0}] }
    dict set d IREFID [expr {[dict get $d ID] * 1e-3 / 40.0}]
    dict set d IVCLIN [expr {$codes::vc_lin / 4000.0}]
    dict set d IVCLIST $ivcs
    dict set d STEP 0.005
    set c [dict get $d CORNER]; set t [dict get $d TEMP]
    set dir [bench::run tb_nis_gm_vcsweep $d tune_${c}_${t}_id[dict get $d ID]_p[pid]]
    proc tf {file} {
        set tab {}
        foreach r [bench::table $file] { lappend tab [list [expr {2.0*[lindex $r 0]}] [lindex $r 1]] }
        return [fourier::prepare $tab]
    }
    set L [tf $dir/dc_lin.tsv]
    set g0 [expr {abs([fourier::g0 $L])}]
    set A0 [conv::dbm_to_emf 0]
    set glsl [expr {abs([fourier::gls $L $A0])}]
    set best -1e9; set bi -1; set rows {}
    foreach v $vcs ivc $ivcs {
        set N [tf $dir/dc_nl_$ivc.tsv]
        set supp [db [expr {$glsl / max(abs([fourier::gls $N $A0]), 1e-12)}]]
        set drop [db [expr {$g0 / abs([fourier::gss $N $A0])}]]
        lappend rows [list $v $supp $drop]
        if {$supp > $best} { set best $supp; set bi [expr {[llength $rows]-1}]; set bN $N }
    }
    # choice: among codes that suppress by at least 6 dB more than the limit
    # (margin for mismatch and the code step), the one that costs the wanted
    # signal least (smallest gss_drop); if none, the deepest suppression
    set lim 20.0
    set cand {}
    foreach r $rows { if {[lindex $r 1] >= $lim + 6.0} { lappend cand $r } }
    if {[llength $cand]} {
        set pick [lindex [lsort -real -index 2 $cand] 0]
        set bi [lsearch -exact -index 0 $rows [lindex $pick 0]]
        set best [lindex $pick 1]
        set N [tf $dir/dc_nl_[lindex $ivcs $bi].tsv]
        set bN $N
    }
    set vbest [lindex $vcs $bi]
    # notch in Vc: codes with supp >= 20 dB around the best
    set ok {}
    foreach r $rows { if {[lindex $r 1] >= 20.0} { lappend ok [lindex $r 0] } }
    # notch in blocker level at the chosen code
    set lv {}
    for {set p -3.0} {$p <= 3.01} {set p [expr {$p + 0.25}]} {
        set a [conv::dbm_to_emf $p]
        lappend lv [list $p [db [expr {abs([fourier::gls $L $a]) / max(abs([fourier::gls $bN $a]), 1e-12)}]]]
    }
    set lo {}; set hi {}
    foreach r $lv { if {[lindex $r 1] >= 20.0} { if {$lo eq ""} { set lo [lindex $r 0] }; set hi [lindex $r 0] } }
    file mkdir [file join $::ROOT build tune]
    set f [open [file join $::ROOT build tune nis_${c}_$t.txt] w]
    puts $f "# nis_gm code search, $c $t C, Id [dict get $d ID] mA, 0 dBm blocker"
    puts $f "# Vc(V)  supp_blk(dB)  gss_drop(dB)"
    foreach r $rows { puts $f [format "%.3f  %6.1f  %6.2f" {*}$r] }
    puts $f "# supp_blk vs blocker level at Vc=$vbest:"
    foreach r $lv { puts $f [format "%+.2f dBm  %6.1f" {*}$r] }
    close $f
    set drop [lindex [lindex $rows $bi] 2]
    puts [format "tune %s %s: chosen Vc=%s V supp=%.1f dB gss_drop=%.2f dB; Vc window (>=20 dB): %s..%s V (%d codes); blocker window (>=20 dB): %s..%s dBm" \
        $c $t $vbest $best $drop [lindex $ok 0] [lindex $ok end] [llength $ok] $lo $hi]
    puts "codes line: {$c $t} {$vbest [dict get $d ID]}"
} msg]} {
    puts stderr "nis_tune: $msg"
    exit 1
}
