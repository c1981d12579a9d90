#!/usr/bin/env tclsh
# release.tcl: cut a release (make release), or refuse and say why.
#
# usage: tclsh checks/release.tcl ?-unmet LIST? ?-dry?
# Refuses (exit 1, one line per reason) while
#   - the unmet list (spec/unmet.tcl, or LIST) holds a row: no release is cut
#     while a figure of the table is not met or a planted fault not caught;
#   - the work tree has uncommitted changes;
#   - build/test_report.txt or build/long_report.txt (make test, make) is
#     missing or does not end "0 failed", or is older than the last commit.
# Otherwise writes build/release/ugvane-<commit>.tar.gz (git archive of HEAD:
# sources, datasheet, docs; no build products), or with -dry only says it would.
set root [file normalize [file join [file dirname [info script]] ..]]
set unmetfile [file join $root spec unmet.tcl]
set dry 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -unmet { incr i; set unmetfile [lindex $argv $i] }
        -dry   { set dry 1 }
        default { puts stderr "usage: release.tcl ?-unmet LIST? ?-dry?"; exit 2 }
    }
}
set why {}
# the list: count its entries by sourcing it with recording stubs
namespace eval unmet { variable rows {} }
proc unmet::figure {id args} { variable rows; lappend rows "$id [dict get $args corner] [dict get $args temp] [dict get $args view] (issue [dict get $args issue])" }
proc unmet::fault {name args} { variable rows; lappend rows "fault $name (issue [dict get $args issue])" }
if {![file exists $unmetfile]} {
    lappend why "the unmet list $unmetfile is missing"
} elseif {[catch {namespace eval unmet [list source $unmetfile]} m]} {
    lappend why "the unmet list $unmetfile does not read: $m"
} elseif {[llength $unmet::rows]} {
    lappend why "the unmet list holds [llength $unmet::rows] rows: [join $unmet::rows {; }]"
}
if {[catch {exec git -C $root status --porcelain} st]} {
    lappend why "not a git work tree ($st)"
} elseif {[string trim $st] ne ""} {
    lappend why "the work tree has uncommitted changes"
}
if {![catch {exec git -C $root log -1 --format=%ct} ct]} {
    foreach r {test_report.txt long_report.txt} {
        set p [file join $root build $r]
        if {![file exists $p]} { lappend why "build/$r missing (run make test and make)"; continue }
        set f [open $p]; set t [string trim [read $f]]; close $f
        if {![regexp -line {^(\d+) passed, 0 failed$} $t]} { lappend why "build/$r does not report '0 failed'" }
        if {[file mtime $p] < $ct} { lappend why "build/$r is older than the last commit" }
    }
}
if {[llength $why]} {
    puts "release: REFUSED:"
    foreach w $why { puts "  - $w" }
    exit 1
}
set rev [exec git -C $root rev-parse --short HEAD]
set out [file join $root build release ugvane-$rev.tar.gz]
if {$dry} { puts "release: would write $out"; exit 0 }
file mkdir [file dirname $out]
exec git -C $root archive --format=tar.gz --prefix=ugvane-$rev/ -o $out HEAD
puts "release: $out"
