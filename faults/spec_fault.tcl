#!/usr/bin/env tclsh
# spec_fault.tcl: planted errors that checks/spec_test.tcl must catch, each on
# a copy of the project's Makefile, mk/, spec/, checks/, bench/, analysis/, flow/, faults/ and report/ in
# build/spec_fault/<case>/ (the project itself is not touched):
#   gain_52       spec/table.tcl: gain_lin's 25 dB written 52
#   gain_op       spec/table.tcl: gain_lin's >= written <=
#   blocker_1mhz  bench/rx/rx_bench.tcl: the blocker 1 MHz below the LO, not 10
#   plan_corner   bench/nis_gm/plan_test.tcl: ss 85 dropped from the CI corners
#   lo_supply     mk/lo.mk: ss 85 of the LO path run at 1.8 V, not 1.71
#   mc_count      mk/nis.mk: 19 Monte Carlo samples in make test, not 20
#   warm_short    bench/rx/rx_bench.tcl: the short form warm again (WARM=1 by default)
#   warm_fault    faults/rx_fault.tcl: the end-to-end faults started warm (WARM=fault)
#   warm_file     bench/rx/warm/rx_tt_27_sch_nl_0.ic: one warm file in the tree again
#                 (the other term of "settle cold"; no setting asks for it)
#   nl_window     spec/conventions.tcl: the nonlinear window 1.428 us, just under one
#                 period of the 0.7 MHz wanted (1.42857 us); the bench follows the
#                 convention, so only the whole-period rule can catch it
#   tia_blocker   bench/tia/tia_bench.tcl: the TIA bench's blocker at 1 MHz, not 10
#   tia_band      bench/tia/tia_bench.tcl: the noise band to 2 MHz, its row says 1.4
#   tia_mc        mk/tia.mk: 9 TIA mismatch seeds in make test, not 10
#   tia_pex       bench/tia/plan_test.tcl: the TIA's CI corners at the schematic only
# The unmodified copy must pass (else every case is void). Writes
# build/fault/spec_<case>.fault: FAULT spec_<case> caught by spec_test | NOT caught.
set root [file normalize [file join [file dirname [info script]] ..]]
set brief [file normalize [file join $root .. shared BRIEF.md]]
set base [file join $root build spec_fault]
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
proc edit {dir file from to} {
    set p [file join $dir $file]
    set fh [open $p]; set t [read $fh]; close $fh
    if {[string first $from $t] < 0} { error "spec_fault: '$from' not found in $file (the case no longer plants its error)" }
    set t [string map [list $from $to] $t]
    set fh [open $p w]; puts -nonewline $fh $t; close $fh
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
    set line [expr {$ok ? "FAULT spec_$name caught by spec_test ($detail)" : "FAULT spec_$name NOT caught ($detail)"}]
    set fh [open [file join $::root build fault spec_$name.fault] w]; puts $fh $line; close $fh
    puts $line
}
file mkdir [file join $root build fault]
lassign [spectest [copy good]] gc gout
puts "spec_fault: unmodified copy: exit $gc ([lindex [split [string trim $gout] \n] end])"
foreach {name file from to} {
    gain_52      spec/table.tcl        {brief {>= 25} limit {>= 25}}  {brief {>= 52} limit {>= 52}}
    gain_op      spec/table.tcl        {brief {>= 25} limit {>= 25}}  {brief {<= 25} limit {<= 25}}
    blocker_1mhz bench/rx/rx_bench.tcl   {dict set d FB [expr {$lo - 10e6}]}  {dict set d FB [expr {$lo - 1e6}]}
    plan_corner  bench/nis_gm/plan_test.tcl {{tt 27 ss 85 ff -40}}  {{tt 27 ff -40}}
    lo_supply    mk/lo.mk              {LO_TEST_PVT  := tt:27:1.8 ss:85:1.71 ff:-40:1.89}  {LO_TEST_PVT  := tt:27:1.8 ss:85:1.8 ff:-40:1.89}
    mc_count     mk/nis.mk             {NIS_TEST_MC  := $(shell seq 1 20)}  {NIS_TEST_MC  := $(shell seq 1 19)}
    warm_short   bench/rx/rx_bench.tcl   {if {![dict exists $d WARM]} { dict set d WARM 0 }}  {if {![dict exists $d WARM]} { dict set d WARM 1 }}
    warm_fault   faults/rx_fault.tcl   {CELLDIR=$dir RXNAME=$p WARM=0]}  {CELLDIR=$dir RXNAME=$p WARM=fault]}
    nl_window    spec/conventions.tcl  {short_twin_nl 1.4286}  {short_twin_nl 1.428}
    tia_blocker  bench/tia/tia_bench.tcl {variable fb 10000000.0}  {variable fb 1000000.0}
    tia_band     bench/tia/tia_bench.tcl {variable band {0.35e6 1.4e6}}  {variable band {0.35e6 2.0e6}}
    tia_mc       mk/tia.mk             {TIA_TEST_MC  := $(shell seq 1 10)}  {TIA_TEST_MC  := $(shell seq 1 9)}
    tia_pex      bench/tia/plan_test.tcl {foreach {c t} {tt 27 ss 85 ff -40} { need $id $c $t $v tia_bench }}  {foreach {c t} {tt 27 ss 85 ff -40} { if {$v eq "sch"} { need $id $c $t $v tia_bench } }}
} {
    set dir [copy $name]
    if {[catch {edit $dir $file $from $to} m]} { verdict $name 0 $m; continue }
    lassign [spectest $dir] rc out
    set fails [regexp -all -line {^SPECTEST .* FAIL$} $out]
    set which {}
    foreach {- w} [regexp -all -inline -line {^SPECTEST ([^:]*):.* FAIL$} $out] { lappend which $w }
    verdict $name [expr {$gc == 0 && $rc == 1 && $fails > 0}] "unmodified copy exit $gc; planted: exit $rc, $fails comparison(s) FAIL: [join $which {, }]"
}
# a case that adds a file: one warm file back in bench/rx/warm/
set dir [copy warm_file]
addfile $dir bench/rx/warm/rx_tt_27_sch_nl_0.ic "* warm start (a deliberate test fault: a warm file in the tree)\n.ic v(x1.xti.vsink)=0.8\n"
lassign [spectest $dir] rc out
set fails [regexp -all -line {^SPECTEST .* FAIL$} $out]
set which {}
foreach {- w} [regexp -all -inline -line {^SPECTEST ([^:]*):.* FAIL$} $out] { lappend which $w }
verdict warm_file [expr {$gc == 0 && $rc == 1 && $fails > 0}] "unmodified copy exit $gc; planted: exit $rc, $fails comparison(s) FAIL: [join $which {, }]"
