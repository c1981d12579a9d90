#!/usr/bin/env tclsh
# badin.tcl: bad input must stop with a message naming its cause and count as a
# failure, never as a pass (issue 8). Each case runs the project's own entry
# point on a bad setting and is a planted fault: "FAULT badin_<case> caught by
# <check>" when it stops with the expected message, "NOT caught" otherwise.
#   corner   bench/nis_gm/nis_ac.tcl CORNER=xx            -> settings_check
#   view     bench/nis_gm/nis_ac.tcl VIEW=layout          -> settings_check
#   len      bench/nis_gm/nis_ac.tcl LEN=medium           -> settings_check
#   setting  bench/nis_gm/nis_ac.tcl CORNER tt (no =)     -> settings_check
#   nokit    PDK_ROOT pointing at a folder 'nokit' with no sky130A -> kit_check
#   nonconv  a deck whose operating point cannot converge (tests/cases/badin/)
#            through bench/bench.tcl                 -> convergence_check
#   missing  spec_check on a plan whose figure has no record, and a record
#            whose value is 'missing' (tests/cases/badin/) -> spec_check
# Each writes build/fault/badin_<case>.fault. Takes a few seconds (no real bench
# is simulated: the settings are refused before ngspice starts).
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
set fdir [file join $::ROOT build fault]
file mkdir $fdir
proc verdict {name check ok detail} {
    set line [expr {$ok ? "FAULT badin_$name caught by $check ($detail)" : "FAULT badin_$name NOT caught ($detail)"}]
    set f [open [file join $::fdir badin_$name.fault] w]; puts $f $line; close $f
    puts $line
}
# run a tclsh script; return {status output}
proc tcl_run {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    return [list $rc $out]
}
set nisac [file join $::ROOT bench nis_gm nis_ac.tcl]
foreach {name arg pat} {
    corner  {CORNER=xx TEMP=27}        {unknown CORNER 'xx'}
    view    {VIEW=layout}              {unknown VIEW 'layout'}
    len     {LEN=medium}               {unknown LEN 'medium'}
    setting {CORNER tt}                {bad setting 'CORNER'}
} {
    lassign [tcl_run $nisac {*}$arg MEAS=[file join $::ROOT build fault badin_$name.meas]] rc out
    set first [lindex [split $out \n] 0]
    set ok [expr {$rc != 0 && [string first $pat $out] >= 0 && ![file exists [file join $::ROOT build fault badin_$name.meas]]}]
    verdict $name settings_check $ok "exit $rc: $first"
}
# a kit that is not on this machine: PDK_ROOT naming a folder 'nokit' (made
# empty under build/) must stop before any run, naming the missing kit
set nokit [file join $::ROOT build badin nokit]
file mkdir $nokit
set keep $::env(PDK_ROOT)
set ::env(PDK_ROOT) $nokit
lassign [tcl_run $nisac CORNER=tt TEMP=27 MEAS=[file join $::ROOT build fault badin_nokit.meas]] rc out
set ::env(PDK_ROOT) $keep
set ok [expr {$rc != 0 && [string first "PDK missing: \$PDK_ROOT/sky130A not found" $out] >= 0 && ![file exists [file join $::ROOT build fault badin_nokit.meas]]}]
verdict nokit kit_check $ok "exit $rc: [lindex [split $out \n] 0]"
# a run that cannot converge: the runner must stop, naming ngspice's message
source [file join $::ROOT bench bench.tcl]
set d [bench::settings {}]
set rc [catch {bench::run tests/cases/badin/nonconv $d badin_nonconv} msg]
set ok [expr {$rc && [regexp {ngspice: '} $msg]}]
verdict nonconv convergence_check $ok [expr {$rc ? [string range $msg 0 140] : "returned data from $msg"}]
# a figure not measured, and one measured as 'missing': both FAIL, not skip
lassign [tcl_run [file join $::ROOT checks spec_check.tcl] -unmet [file join $::ROOT tests cases badin unmet.tcl] [file join $::ROOT tests cases badin plan.tcl] [file join $::ROOT tests cases badin meas]] rc out
set nmiss [regexp -all -line {^SPEC (s11|nf_gm) .*value=missing \S+ limit=\S+ brief=\S+ FAIL} $out]
set ok [expr {$rc != 0 && $nmiss == 2}]
verdict missing spec_check $ok "exit $rc, $nmiss of 2 unmeasured figures FAIL"
