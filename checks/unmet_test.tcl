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
#   unmet_listed_twice    a figure, a fault, a cell listed twice -> exit 2, names it
#   unmet_bad_value       a figure's value 12,3 or nan, a cell's value not
#                         'not built'                     -> exit 2, names it
#   unmet_unknown_field   a field the list does not know (a figure's, a cell's
#                         attempts)                       -> exit 2, names it
#   unmet_cell_printed    a cell and a bench not built: printed with the
#                         figures, counted, never a pass  -> exit 0, 4 rows
#   unmet_cell_built      a cell or bench listed that exists -> exit 2, "built"
#   unmet_out_of_reach    analysis and three attempts: printed out_of_reach with
#                         best= the best by the row's direction (8.4 of 9.3, 8.4,
#                         8.7 and this run's 9.0; 9 of 9.5, 9.2, 9.8 and 9.0)
#                         and the attempts named         -> exit 0
#   unmet_attempts_bad    two attempts, a missing figure, a commit that does not
#                         exist, an attempt that meets the limit -> exit 2
#   unmet_analysis_bad    analysis naming a missing section or doc -> exit 2
#   unmet_release         make release with rows lacking attempts -> refused;
#                         the empty list no reason
#   unmet_release_oor     make release with out-of-reach rows alone: the list
#                         no reason; with one row lacking them: refused, naming it
#   unmet_release_cell    make release with a cell and a bench not built -> refused
#   unmet_release_bad     make release with a malformed list -> refused with the
#                         checker's message
# and the good case (every FAIL listed: exit 0, the UNMET lines and count)
# must pass, or every case is void. Writes build/fault/unmet_<case>.fault.
# (The release cases run with -dry and read only the list's reason, so they
# hold on a dirty tree and without reports, as they do on a clean one.)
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
proc release {list} {
    global root cases
    run [file join $root checks release.tcl] -unmet [file join $cases $list] -dry
}
proc verdict {name ok detail} {
    set line [expr {$ok ? "FAULT unmet_$name caught by [lindex $detail 0] ([join [lrange $detail 1 end]])" : "FAULT unmet_$name NOT caught ($detail)"}]
    set f [open [file join $::fdir unmet_$name.fault] w]; puts $f $line; close $f
    puts $line
}
# every regexp of pats (line mode) found in out
proc all {out pats} {
    foreach p $pats { if {![regexp -line -- $p $out]} { return 0 } }
    return 1
}
lassign [check list_ok.tcl] rc out
set good [expr {$rc == 0 && [regexp -line {^UNMET nf_gm corner=tt temp=27 view=sch value=9 limit=<=8 issue=16} $out]
                && [regexp -line {^UNMET: 2 rows} $out] && [regexp -line {^1 passed, 0 failed$} $out]}]
puts "unmet good case: exit $rc, [expr {$good ? "passes with 2 UNMET rows" : "DOES NOT PASS"}]"
if {!$good} { puts $out }
# the checker stops or fails: case, list, fault folder, exit code, message;
# a case with several lines must be caught on each
set res [dict create]
foreach {name list fault code pat} {
    fail_unlisted list_missing.tcl      fault        1 {FAILs and is not on the unmet list}
    listed_passes list_passes.tcl       fault        1 {take it off the list}
    fault_caught  list_ok.tcl           fault_caught 1 {is caught but is on the unmet list}
    bad_row       list_badrow.tcl       fault        2 {no row 'nf_gx'}
    no_field      list_nofield.tcl      fault        2 {field 'reason' missing}
    no_plan       list_noplan.tcl       fault        2 {no plan measures this figure}
    no_fault      list_nofault.tcl      fault        2 {no plan runs this fault}
    listed_twice  list_twice_figure.tcl fault        2 {entry 'nf_gm tt 27 sch': listed twice}
    listed_twice  list_twice_fault.tcl  fault        2 {fault 'halfpair': listed twice}
    listed_twice  list_twice_cell.tcl   fault        2 {cell 'unmet_case_cell': listed twice}
    bad_value     list_value_comma.tcl  fault        2 {value '12,3' is not a number}
    bad_value     list_value_nan.tcl    fault        2 {value 'nan' is not a number}
    bad_value     list_value_cell.tcl   fault        2 {value 'built' is not 'not built'}
    unknown_field list_field_figure.tcl fault        2 {unknown field 'owner'}
    unknown_field list_field_cell.tcl   fault        2 {cell 'unmet_case_cell': unknown field 'attempts'}
    cell_built    list_built_cell.tcl   fault        2 {cells/nis_gm.spice exists: it is built}
    cell_built    list_built_bench.tcl  fault        2 {bench/rx/tb_rx_ac.spice exists: it is built}
    attempts_bad  list_att_two.tcl      fault        2 {attempts: 2 given, three needed}
    attempts_bad  list_att_nofig.tcl    fault        2 {attempt 2: figure '' is not a number}
    attempts_bad  list_att_commit.tcl   fault        2 {attempt 2: commit 0000000 does not exist}
    attempts_bad  list_att_meets.tcl    fault        2 {gave 7.9, which meets <=8: the row is within reach}
    analysis_bad  list_ana_section.tcl  fault        2 {docs/rx.md has no section 'No such section'}
    analysis_bad  list_ana_file.tcl     fault        2 {docs/no_such_doc.md does not exist}
} {
    lassign [check $list $fault] rc out
    set ok [expr {$good && $rc == $code && [string first $pat $out] >= 0}]
    if {!$ok} { puts "  $name on $list: exit $rc (want $code), '$pat' [expr {[string first $pat $out] >= 0 ? "found" : "not found"}]" }
    dict lappend res $name [list $ok "$list exit $rc: $pat"]
}
dict for {name rs} $res {
    set ok 1; foreach r $rs { set ok [expr {$ok && [lindex $r 0]}] }
    verdict $name $ok [list spec_check [join [lmap r $rs { lindex $r 1 }] {; }]]
}
# cells and benches not built: printed with the figures, counted, never a pass
lassign [check list_cells.tcl] rc out
set ok [expr {$good && $rc == 0 && [all $out {
    {^UNMET cell=unmet_case_cell value=not_built limit=built issue=none_yet  # case: a cell not built$}
    {^UNMET bench=tb_unmet_case value=not_built limit=built issue=31  # case: a bench not built$}
    {^UNMET nf_gm corner=tt temp=27 view=sch value=9 limit=<=8 issue=16  #}
    {^UNMET: 4 rows$} {^1 passed, 0 failed$}}]}]
if {!$ok} { puts $out }
verdict cell_printed $ok [list spec_check "list_cells.tcl exit $rc: UNMET cell= and bench= value=not_built, 4 rows, 1 passed"]
# out of reach: best by the row's direction (<= 8: the lowest), attempts named
lassign [check list_oor.tcl] rc out
set ok1 [expr {$rc == 0 && [all $out {
    {^UNMET nf_gm corner=tt temp=27 view=sch value=9 limit=<=8 issue=16 out_of_reach best=8.4 analysis=docs/rx.md#Open  # case: out of reach$}
    {^    attempt 1: case: tail sinks 2x longer -> 9.3 \(315245c\)$}
    {^    attempt 2: case: tail sinks 4x longer -> 8.4 \(docs/rx.md#Settling 2026-12-17\)$}
    {^    attempt 3: case: input pair 1.5x wider -> 8.7 \(docs/rx.md#Open 2026-12-18\)$}
    {^UNMET fault=halfpair value=NOT caught limit=caught issue=15 out_of_reach best=NOT_caught analysis=docs/rx.md#Settling  #}
    {^UNMET: 2 rows$} {^1 passed, 0 failed$}}]}]
if {!$ok1} { puts $out }
lassign [check list_oor_measured.tcl] rc2 out
set ok2 [expr {$rc2 == 0 && [all $out {
    {^UNMET nf_gm corner=tt temp=27 view=sch value=9 limit=<=8 issue=16 out_of_reach best=9 analysis=docs/rx.md#Open  #}
    {^UNMET fault=halfpair value=NOT caught limit=caught issue=15  #}}]}]
if {!$ok2} { puts $out }
verdict out_of_reach [expr {$good && $ok1 && $ok2}] [list spec_check "list_oor.tcl exit $rc: best=8.4 of 9.3 8.4 8.7 and 9.0, three attempts named; list_oor_measured.tcl exit $rc2: best=9 of 9.5 9.2 9.8 and 9.0"]
# release: refused while the list holds a row without analysis and attempts;
# the list is not a reason with an empty one
lassign [release list_ok.tcl] rc out
set refused [expr {$rc == 1 && [regexp {unmet list holds 2 rows not shown out of reach} $out]}]
lassign [release list_empty.tcl] rc2 out2
set notlist [expr {![regexp {unmet list} $out2]}]
verdict release [expr {$good && $refused && $notlist}] [list release "refused with 2 rows without attempts (exit $rc); the empty list is no reason (exit $rc2)"]
# out of reach alone: the list is no reason (noted); one row without: refused naming only it
lassign [release list_oor.tcl] rc out
set notlist [expr {![regexp {unmet list} $out] && [regexp -line {^release: 2 rows out of reach .*: nf_gm tt 27 sch \(issue 16\); fault halfpair \(issue 15\)$} $out]}]
lassign [release list_oor_measured.tcl] rc2 out2
set refused [expr {$rc2 == 1 && [regexp -line {unmet list holds 1 rows not shown out of reach .*: fault halfpair \(issue 15\)$} $out2]}]
if {!($notlist && $refused)} { puts $out; puts $out2 }
verdict release_oor [expr {$good && $notlist && $refused}] [list release "out-of-reach rows alone no reason (exit $rc, other reasons only); one row without attempts refused (exit $rc2)"]
lassign [release list_cells.tcl] rc out
set ok [expr {$rc == 1 && [regexp {unmet list holds 4 rows .*cell unmet_case_cell not built \(issue none yet\); bench tb_unmet_case not built \(issue 31\)} $out]}]
if {!$ok} { puts $out }
verdict release_cell [expr {$good && $ok}] [list release "refused with a cell and a bench not built (exit $rc)"]
lassign [release list_att_two.tcl] rc out
set ok [expr {$rc == 1 && [regexp {does not pass the checker: .*attempts: 2 given, three needed} $out]}]
if {!$ok} { puts $out }
verdict release_bad [expr {$good && $ok}] [list release "refused with two attempts: the checker's message (exit $rc)"]
