#!/usr/bin/env tclsh
# unmet_test.tcl: the unmet list's rules, each case a planted fault that the
# checker (checks/spec_check.tcl) or the release (checks/release.tcl) must
# catch, on the fixtures of tests/cases/unmet/ (one failing figure nf_gm 9.0 dB,
# one passing s11 -15 dB, one fault NOT caught):
#   unmet_fail_unlisted   a FAIL not on the list          -> exit 1
#   unmet_listed_passes   a listed figure that PASSes     -> exit 1, "take it off"
#   unmet_fault_caught    a listed fault that is caught   -> exit 1
#   unmet_bad_row         an entry naming no table row    -> exit 2, names it
#   unmet_no_field        an entry without its reason     -> exit 2, names it
#   unmet_no_plan         a figure no plan measures       -> exit 2, names it
#   unmet_no_fault        a fault no plan runs            -> exit 2, names it
#   unmet_release         make release with a row listed  -> refused
# and the good case (every FAIL listed: exit 0, the UNMET lines and count)
# must pass, or every case is void. Writes build/fault/unmet_<case>.fault.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases unmet]
set fdir [file join $root build fault]
file mkdir $fdir
proc run {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    if {$rc && [lindex $::errorCode 0] ne "CHILDSTATUS"} { set code -1 }
    return [list $code $out]
}
proc check {list {fault fault}} {
    global root cases
    run [file join $root checks spec_check.tcl] -unmet [file join $cases $list] \
        [file join $cases plan.tcl] [file join $cases meas] [file join $cases $fault]
}
proc verdict {name ok detail} {
    set line [expr {$ok ? "FAULT unmet_$name caught by [lindex $detail 0] ([join [lrange $detail 1 end]])" : "FAULT unmet_$name NOT caught ($detail)"}]
    set f [open [file join $::fdir unmet_$name.fault] w]; puts $f $line; close $f
    puts $line
}
lassign [check list_ok.tcl] rc out
set good [expr {$rc == 0 && [regexp -line {^UNMET nf_gm corner=tt temp=27 view=sch value=9 limit=<=8 issue=16} $out]
                && [regexp -line {^UNMET: 2 rows} $out] && [regexp -line {^1 passed, 0 failed$} $out]}]
puts "unmet good case: exit $rc, [expr {$good ? "passes with 2 UNMET rows" : "DOES NOT PASS"}]"
if {!$good} { puts $out }
foreach {name list fault code pat} {
    fail_unlisted list_missing.tcl  fault        1 {FAILs and is not on the unmet list}
    listed_passes list_passes.tcl   fault        1 {take it off the list}
    fault_caught  list_ok.tcl       fault_caught 1 {is caught but is on the unmet list}
    bad_row       list_badrow.tcl   fault        2 {no row 'nf_gx'}
    no_field      list_nofield.tcl  fault        2 {field 'reason' missing}
    no_plan       list_noplan.tcl   fault        2 {no plan measures this figure}
    no_fault      list_nofault.tcl  fault        2 {no plan runs this fault}
} {
    lassign [check $list $fault] rc out
    set ok [expr {$good && $rc == $code && [string first $pat $out] >= 0}]
    verdict $name $ok [list spec_check "exit $rc: $pat"]
}
# release: refused while the list holds a row; the list is not a reason with an empty one
lassign [run [file join $root checks release.tcl] -unmet [file join $cases list_ok.tcl] -dry] rc out
set refused [expr {$rc == 1 && [regexp {unmet list holds 2 rows} $out]}]
lassign [run [file join $root checks release.tcl] -unmet [file join $cases list_empty.tcl] -dry] rc2 out2
set notlist [expr {![regexp {unmet list} $out2]}]
verdict release [expr {$refused && $notlist}] [list release "refused with 2 rows listed (exit $rc); the empty list is no reason (exit $rc2)"]
