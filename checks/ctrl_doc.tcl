#!/usr/bin/env tclsh
# ctrl_doc.tcl: docs/ctrl_results.md from the results in build/ctrl/
# (run make ctrl_dac_long ctrl_reg_long first; make ctrl_doc). No hand-edited numbers.
set root [file normalize [file join [file dirname [info script]] ..]]
set B [file join $root build ctrl]
set o {}
lappend o "# Control block: measured results" "" \
    "Written by \`make ctrl_doc\` from build/ctrl/ (checks/ctrl_doc.tcl); regenerate, do not edit." ""
lappend o "## DAC ranges per corner (dummy loads of bench/tb_ctrl_dac.spice, ibias 10 uA ideal)" "" \
    "| corner | temp | iref_id code 0..max (uA) | ivc_nl code 0..max, nl (uA) | Vc = Ivc x 2k (V) | worst Vc step DNL (LSB) | ivc_lin, lin (uA) | ivc_nl pin at full scale (V) |" \
    "|---|---|---|---|---|---|---|---|"
foreach f [lsort [glob -nocomplain -directory $B dac_*.txt]] {
    regexp {dac_([a-z]+)_(-?\d+)\.txt} [file tail $f] -> c t
    set fh [open $f]; set vc {}; set id {}; set lin {}
    while {[gets $fh l] >= 0} {
        if {[string index $l 0] eq "#"} continue
        switch [lindex $l 0] { vc { lappend vc $l } id { lappend id $l } lin { set lin $l } }
    }
    close $fh
    set dmin 1e9; set prev ""
    foreach l $vc { set i [lindex $l 3]; if {$prev ne ""} { set dmin [expr {min($dmin, ($i-$prev)/3.125 - 1)}] }; set prev $i }
    lappend o [format "| %s | %s | %.1f..%.1f | %.2f..%.1f | %.3f..%.3f | %+.2f | %.1f | %.2f |" $c $t \
        [lindex $id 0 2] [lindex $id end 2] [lindex $vc 0 3] [lindex $vc end 3] \
        [expr {[lindex $vc 0 3]*2e-3}] [expr {[lindex $vc end 3]*2e-3}] $dmin [lindex $lin 4] [lindex $vc end 6]]
}
lappend o "" "## Register check runs (same write sequence, both views)" "" "| run | result |" "|---|---|"
foreach f [lsort [glob -nocomplain -directory $B *.time]] {
    set fh [open $f]; set l [string trim [read $fh]]; close $fh
    set tag [file rootname [file tail $f]]
    lappend o "| $tag | $l [expr {[file exists [file join $B $tag.pass]] ? "PASS" : "FAIL"}][expr {[string match fault_* $tag] ? " (planted fault: must FAIL)" : ""}] |"
}
set fh [open [file join $root docs ctrl_results.md] w]; puts $fh [join $o \n]; close $fh
puts "ctrl_doc: docs/ctrl_results.md"
