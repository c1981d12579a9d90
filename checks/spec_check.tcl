#!/usr/bin/env tclsh
# spec_check.tcl: hold every measured figure against the specification table.
#
# usage: tclsh checks/spec_check.tcl PLAN MEASDIR [FAULTDIR]
#   PLAN     spec/plan_test.tcl or spec/plan_long.tcl: the figures this run must
#            have measured ({id corner temp view} rows); a planned figure with no
#            record is a FAIL with value=missing, never a skip
#   MEASDIR  folder of *.meas files written by the measurement scripts, one
#            record per line:
#              <id> corner=<c> temp=<t> view=<v> value=<number|missing> [key=val ...]
#   FAULTDIR folder of *.fault files, each holding one line
#              FAULT <name> caught by <check> | FAULT <name> NOT caught
# Prints one SPEC line per figure, the table with the brief's figure beside
# ours, the FAULT lines, and ends with "N passed, M failed". Exit status 1 if
# anything failed.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec table.tcl]

proc usage {} { puts stderr "usage: spec_check.tcl PLAN MEASDIR ?FAULTDIR?"; exit 2 }
if {[llength $argv] < 2} usage
lassign $argv planfile measdir faultdir

# --- the plan ---
set plan {}
namespace eval plan {}
proc plan::need {id corners temps views} {
    if {![info exists ::spec::R($id)]} { error "plan: unknown spec id '$id'" }
    foreach c $corners { foreach t $temps { foreach v $views {
        lappend ::plan [list $id $c $t $v]
    }}}
}
if {![file exists $planfile]} { puts stderr "plan $planfile missing"; exit 2 }
namespace eval plan [list source $planfile]

# --- the records ---
array set rec {}
set order {}
foreach f [lsort [glob -nocomplain -directory $measdir *.meas]] {
    set fh [open $f]
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set id [lindex $line 0]
        if {![info exists ::spec::R($id)]} {
            puts "SPEC $id: record in [file tail $f] names no row of the table: FAIL"
            incr ::badrec
            continue
        }
        set kv [dict create]
        foreach w [lrange $line 1 end] {
            if {[regexp {^([a-z_0-9]+)=(.*)$} $w -> k v]} { dict set kv $k $v }
        }
        foreach k {corner temp view value} {
            if {![dict exists $kv $k]} { error "record without $k in $f: $line" }
        }
        set key [list $id [dict get $kv corner] [dict get $kv temp] [dict get $kv view]]
        if {[info exists rec($key)]} {
            # the same figure twice: keep the worse, judged below
            lappend rec($key) $kv
        } else {
            set rec($key) [list $kv]
            lappend order $key
        }
    }
    close $fh
}


set npass 0; set nfail 0
if {[info exists ::badrec]} { incr nfail $::badrec }
set keys $plan
foreach k $order { if {[lsearch -exact $keys $k] < 0} { lappend keys $k } }
foreach key $keys {
    lassign $key id c t v
    set row $::spec::R($id)
    lassign [spec::bound $id limit] op lim
    lassign [spec::bound $id brief] bop blim
    set unit [dict get $row unit]
    set value missing; set ok 0; set extra ""
    if {[info exists rec($key)]} {
        # a figure measured end to end (source=sir, the receiver's SIR bench)
        # replaces its prediction (source=analysis, nis_gm's DC transfer): the
        # prediction is printed as a note, not judged
        set recs $rec($key)
        set meas {}; set pred {}
        foreach kv $recs {
            if {[dict exists $kv source] && [dict get $kv source] eq "analysis"} { lappend pred $kv } else { lappend meas $kv }
        }
        if {[llength $pred] && [llength $meas] && [lsearch -glob $meas "*source sir*"] >= 0} {
            foreach kv $pred { puts "NOTE $id corner=$c temp=$t view=$v predicted=[dict get $kv value] (replaced by the end-to-end measurement)" }
            set recs $meas
        }
        # repeated records of one figure (Monte Carlo, several LOs): the worst counts
        foreach kv $recs {
            set x [dict get $kv value]
            if {![string is double -strict $x]} { set value missing; break }
            if {$value eq "missing" || ($op in {< <=} && $x > $value) || ($op in {> >=} && $x < $value)} {
                set value $x
                set extra [expr {[dict exists $kv source] ? " source=[dict get $kv source]" : ""}]
            }
        }
        if {$value ne "missing"} { set ok [spec::holds $op $value $lim] }
    }
    set verdict [expr {$ok ? "PASS" : "FAIL"}]
    if {$ok} { incr npass } else { incr nfail }
    set vs [expr {$value eq "missing" ? "missing" : [format %.4g $value]}]
    puts "SPEC $id corner=$c temp=$t view=$v value=$vs $unit limit=$op$lim brief=$bop$blim $verdict$extra"
}

puts ""
puts "Table (every row of the brief, our limit beside the brief's figure):"
foreach id $::spec::rows {
    set row $::spec::R($id)
    set n 0
    foreach key $keys { if {[lindex $key 0] eq $id} { incr n } }
    set reason [dict get $row reason]
    puts [format "  %-10s brief %-7s ours %-7s %-4s  figures this run: %-3d %s" $id \
        [dict get $row brief] [dict get $row limit] [dict get $row unit] $n \
        [expr {$reason eq "" ? "" : "revised at milestone 1: $reason"}]]
}

if {$faultdir ne ""} {
    puts ""
    foreach f [lsort [glob -nocomplain -directory $faultdir *.fault]] {
        set fh [open $f]; set line [string trim [read $fh]]; close $fh
        puts $line
        if {[regexp {^FAULT \S+ caught by \S+} $line]} { incr npass } else { incr nfail }
    }
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
