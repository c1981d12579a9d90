#!/usr/bin/env tclsh
# release.tcl: cut a release (make release), or refuse and say why.
#
# usage: tclsh checks/release.tcl ?-unmet LIST? ?-dry?
# Refuses (exit 1, one line per reason) while
#   - the unmet list (spec/unmet.tcl, or LIST) does not read in the checker
#     (checks/spec_check.tcl: a malformed entry, attempts or analysis);
#   - the unmet list holds a row that is not shown out of reach: no release is
#     cut while a figure of the table is not met, a planted fault not caught,
#     or a cell or bench of the brief not built. A figure or fault with its
#     analysis and three recorded attempts (out of reach) is no reason by
#     itself: it stays printed as unmet with its best figure and attempts; a
#     cell or bench not built always refuses;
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
# the list: the checker reads it first (with no plan and no records it only
# checks the list: every entry, its attempts and analysis), then its entries
# are sorted by sourcing it with recording stubs
namespace eval unmet { variable rows {}; variable reach {} }
proc unmet::entry {what d} {
    if {[dict exists $d attempts] && [dict exists $d analysis]} { variable reach; lappend reach $what } else { variable rows; lappend rows $what }
}
proc unmet::figure {id args} { entry "$id [dict get $args corner] [dict get $args temp] [dict get $args view] (issue [dict get $args issue])" $args }
proc unmet::fault {name args} { entry "fault $name (issue [dict get $args issue])" $args }
proc unmet::cell {name args} { variable rows; lappend rows "cell $name not built (issue [dict get $args issue])" }
proc unmet::bench {name args} { variable rows; lappend rows "bench $name not built (issue [dict get $args issue])" }
if {![file exists $unmetfile]} {
    lappend why "the unmet list $unmetfile is missing"
} elseif {[catch {exec [info nameofexecutable] [file join $root checks spec_check.tcl] -unmet $unmetfile \
                      /dev/null [file join $root build release no_records] 2>@1} m]} {
    lappend why "the unmet list $unmetfile does not pass the checker: [expr {[regexp -line {^spec_check: (.*)$} $m -> e] ? $e : [string trim $m]}]"
} elseif {[catch {namespace eval unmet [list source $unmetfile]} m]} {
    lappend why "the unmet list $unmetfile does not read: $m"
} else {
    if {[llength $unmet::rows]} {
        lappend why "the unmet list holds [llength $unmet::rows] rows not shown out of reach (analysis and three attempts) or not built: [join $unmet::rows {; }]"
    }
    if {[llength $unmet::reach]} {
        puts "release: [llength $unmet::reach] rows out of reach (analysis and three recorded attempts), printed as unmet, no reason by themselves: [join $unmet::reach {; }]"
    }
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
