#!/usr/bin/env tclsh
# ctrl_doc.tcl: docs/ctrl_results.md from the results in build/ctrl/
# (run make ctrl_dac_long ctrl_reg_long first; make ctrl_doc). No hand-edited numbers.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec ctrl_word.tcl]
source [file join $root spec codes.tcl]
set B [file join $root build ctrl]
set o {}
lappend o "# Control block: measured results" "" \
    "Written by \`make ctrl_doc\` from build/ctrl/ (report/ctrl_doc.tcl); regenerate, do not edit." ""
lappend o "## DAC ranges per corner (ctrl_dac driving nis_gm, bench/ctrl/tb_ctrl_dac.spice, ibias 10 uA ideal)" "" \
    "Vc = Ivc x [format %g $ctrlword::vc_ohm] ohm and Id = [format %g $ctrlword::id_gain] x Iref, as the analysis assumes; worst = largest deviation from the nominal over all codes." "" \
    "| corner | temp | iref_id code 0..15 (uA) | Id (mA) | worst Id | ivc_nl code 0..63 (uA) | Vc (V) | worst Vc (mV) | ivc_lin (uA) | iref_cg (uA) @ pin (V) | iref_ls (uA) | corner word | its Vc, Id |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set files {}
foreach f [glob -nocomplain -directory $B dac_*.txt] {
    if {[regexp {dac_([a-z]+)_(-?\d+)\.txt} [file tail $f] -> c t]} { lappend files [list $c $t $f] }
}
foreach e [lsort -index 1 -integer [lsort -index 0 $files]] {
    lassign $e c t f
    set fh [open $f]; set vc {}; set id {}; set lin {}; set cw {}
    while {[gets $fh l] >= 0} {
        if {[string index $l 0] eq "#"} continue
        switch [lindex $l 0] { vc { lappend vc $l } id { lappend id $l } lin { set lin $l } corner { set cw $l } }
    }
    close $fh
    if {![llength $vc] || ![llength $id] || $lin eq "" || $cw eq ""} { puts stderr "ctrl_doc: $f incomplete, skipped"; continue }
    set ev 0.0; set ei 0.0
    foreach l $vc { set x [expr {[lindex $l 3]*1e-6*$ctrlword::vc_ohm - [ctrlword::vc_of [lindex $l 1]]}]; if {abs($x) > abs($ev)} { set ev $x } }
    foreach l $id { set x [expr {[lindex $l 2]*1e-3*$ctrlword::id_gain / [ctrlword::id_of [lindex $l 1]] - 1}]; if {abs($x) > abs($ei)} { set ei $x } }
    lassign [codes::lookup $c $t] cvc cid
    set word [ctrlword::tostr [ctrlword::pack 1 [ctrlword::code_of id $cid] [ctrlword::code_of vc $cvc]]]
    lappend o [format "| %s | %s | %.2f..%.2f | %.3f..%.3f | %+.2f%% | %.2f..%.2f | %.4f..%.4f | %+.2f | %.2f | %.2f @ %.2f | %.2f | %s | %.4f V (%+.2f mV), %.3f mA (%+.2f%%) |" $c $t \
        [lindex $id 0 2] [lindex $id end 2] [expr {[lindex $id 0 2]*1e-3*$ctrlword::id_gain}] [expr {[lindex $id end 2]*1e-3*$ctrlword::id_gain}] [expr {$ei*100}] \
        [lindex $vc 0 3] [lindex $vc end 3] [expr {[lindex $vc 0 3]*1e-6*$ctrlword::vc_ohm}] [expr {[lindex $vc end 3]*1e-6*$ctrlword::vc_ohm}] [expr {$ev*1e3}] \
        [lindex $lin 4] [lindex $cw 5] [lindex $cw 10] [lindex $cw 6] $word \
        [expr {[lindex $cw 3]*1e-6*$ctrlword::vc_ohm}] [expr {([lindex $cw 3]*1e-6*$ctrlword::vc_ohm - $cvc)*1e3}] \
        [expr {[lindex $cw 2]*1e-3*$ctrlword::id_gain}] [expr {([lindex $cw 2]*1e-3*$ctrlword::id_gain/$cid - 1)*100}]]
}
lappend o "" "## Register check runs (same write sequence, both views)" "" "| run | result |" "|---|---|"
foreach f [lsort [glob -nocomplain -directory $B *.time]] {
    set fh [open $f]; set l [string trim [read $fh]]; close $fh
    set tag [file rootname [file tail $f]]
    lappend o "| $tag | $l [expr {[file exists [file join $B $tag.pass]] ? "PASS" : "FAIL"}][expr {[string match fault_* $tag] ? " (planted fault: must FAIL)" : ""}] |"
}
set fh [open [file join $root docs ctrl_results.md] w]; puts $fh [join $o \n]; close $fh
puts "ctrl_doc: docs/ctrl_results.md"
