#!/usr/bin/env tclsh
# spec_fault.tcl: planted errors that checks/spec_test.tcl must catch, each on
# a copy of the project's Makefile, mk/, spec/, checks/, bench/, analysis/, flow/, faults/ and report/ in
# build/spec_fault/<case>/ (the project itself is not touched). Each planted
# code error is a patch, tests/cases/patches/spec_fault/<case>.patch (its first
# line says what it plants), applied by plant::patch (faults/plant.tcl) to the
# copied file in place; the copy's first line then says it is a deliberate
# test bug. A patch that is missing or no longer applies is reported NOT
# caught, naming the patch.
#   gain_52       spec/table.tcl: gain_lin's 25 dB written 52
#   gain_op       spec/table.tcl: gain_lin's >= written <=
#   blocker_1mhz  bench/rx/rx_bench.tcl: the blocker 1 MHz below the LO, not 10
#   plan_corner   bench/nis_gm/plan_test.tcl: ss 85 dropped from the CI corners
#   lo_supply     mk/lo.mk: ss 85 of the LO path run at 1.8 V, not 1.71
#   mc_count      mk/nis.mk: 19 Monte Carlo samples in make test, not 20
#   warm_short    bench/rx/rx_bench.tcl: the short form warm again (WARM=1 by default)
#   warm_fault    faults/rx_fault.tcl: the end-to-end faults started warm (WARM=fault)
#   nl_window     spec/conventions.tcl: the nonlinear window 1.428 us, just under one
#                 period of the 0.7 MHz wanted (1.42857 us); the bench follows the
#                 convention, so only the whole-period rule can catch it
#   tia_blocker   bench/tia/tia_bench.tcl: the TIA bench's blocker at 1 MHz, not 10
#   tia_band      bench/tia/tia_bench.tcl: the noise band to 2 MHz, its row says 1.4
#   tia_mc        mk/tia.mk: 9 TIA mismatch seeds in make test, not 10
#   tia_pex       bench/tia/plan_test.tcl: the TIA's CI corners at the schematic only
# and one added file rather than a change to code (written here, its first
# line saying it is a deliberate test fault):
#   warm_file     bench/rx/warm/rx_tt_27_sch_nl_0.ic: one warm file in the tree again
#                 (the other term of "settle cold"; no setting asks for it)
# The unmodified copy must pass (else every case is void). Writes
# build/fault/spec_<case>.fault: FAULT spec_<case> caught by spec_test | NOT caught.
set root [file normalize [file join [file dirname [info script]] ..]]
set brief [file normalize [file join $root .. shared BRIEF.md]]
set base [file join $root build spec_fault]
source [file join $root faults plant.tcl]
file delete -force $base
proc copy {name} {
    global root base
    set dst [file join $base $name]
    file mkdir $dst
    foreach f {Makefile mk spec checks bench analysis flow faults report} { file copy [file join $root $f] $dst }
    # nis_gm's extracted netlist, which spec_test's pex comparison reads from
    # the copy (make spec-fault builds it: pex-nis_gm); without it the
    # unmodified copy fails and every case is void
    set pn [file join $root build pex nis_gm.spice]
    if {[file exists $pn]} { file mkdir [file join $dst build pex]; file copy $pn [file join $dst build pex] }
    return $dst
}
# a file written into the copy (the cases that add a file rather than edit one)
proc addfile {dir file text} {
    set p [file join $dir $file]
    file mkdir [file dirname $p]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
}
proc spectest {dir} {
    global brief
    set rc [catch {exec tclsh [file join $dir checks spec_test.tcl] $dir $brief 2>@1} out]
    set code [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}]
    return [list $code $out]
}
proc verdict {name ok detail} {
    # one line per verdict (a tool's message may hold line breaks)
    set detail [regsub -all {\s*\n\s*} [string trim $detail] {; }]
    set line [expr {$ok ? "FAULT spec_$name caught by spec_test ($detail)" : "FAULT spec_$name NOT caught ($detail)"}]
    set fh [open [file join $::root build fault spec_$name.fault] w]; puts $fh $line; close $fh
    puts $line
}
file mkdir [file join $root build fault]
lassign [spectest [copy good]] gc gout
puts "spec_fault: unmodified copy: exit $gc ([lindex [split [string trim $gout] \n] end])"
# the cases planted by a patch (tests/cases/patches/spec_fault/<case>.patch);
# the list is fixed here so that a lost patch is a NOT caught case, not one fewer
set cases {gain_52 gain_op blocker_1mhz plan_corner lo_supply mc_count warm_short warm_fault nl_window tia_blocker tia_band tia_mc tia_pex}
set pdir [file join $root tests cases patches spec_fault]
foreach p [glob -nocomplain -directory $pdir *.patch] {
    if {[file rootname [file tail $p]] ni $cases} { puts "spec_fault: [file tail $p] in $pdir is none of the cases (not run)" }
}
foreach name $cases {
    set dir [copy $name]
    set pf [file join $pdir $name.patch]
    # the file the patch names (its +++ b/<path> line), patched in place in the copy
    if {[catch {
        lassign [plant::header $pf] - file
        plant::patch $pf [file join $dir $file] [file join $dir $file]
    } m]} { verdict $name 0 "patch [file tail $pf]: $m"; continue }
    lassign [spectest $dir] rc out
    set fails [regexp -all -line {^SPECTEST .* FAIL$} $out]
    set which {}
    foreach {- w} [regexp -all -inline -line {^SPECTEST ([^:]*):.* FAIL$} $out] { lappend which $w }
    verdict $name [expr {$gc == 0 && $rc == 1 && $fails > 0}] "unmodified copy exit $gc; planted: exit $rc, $fails comparison(s) FAIL: [join $which {, }]"
}
# a case that adds a file (no code changed, so no patch): one warm file back
# in bench/rx/warm/ of the copy, its first line saying it is a deliberate test fault
set dir [copy warm_file]
addfile $dir bench/rx/warm/rx_tt_27_sch_nl_0.ic "* deliberate test fault: a warm file in the tree (faults/spec_fault.tcl, case warm_file, written only into its copy of the project)\n.ic v(x1.xti.vsink)=0.8\n"
lassign [spectest $dir] rc out
set fails [regexp -all -line {^SPECTEST .* FAIL$} $out]
set which {}
foreach {- w} [regexp -all -inline -line {^SPECTEST ([^:]*):.* FAIL$} $out] { lappend which $w }
verdict warm_file [expr {$gc == 0 && $rc == 1 && $fails > 0}] "unmodified copy exit $gc; planted: exit $rc, $fails comparison(s) FAIL: [join $which {, }]"
