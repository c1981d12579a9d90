#!/usr/bin/env tclsh
# gate_drc.tcl: the DRC gate's own cases, each just past its limit (one error
# fails a layout) beside its twin just inside it (0 errors).
# Each case is a Magic Tcl layout of tests/cases/gate/ (drc_*.tcl) or
# tests/cases/gate/drc/, built in a fresh Magic (batch, -dnull -noconsole, the
# kit's magicrc, as flow/layout_check.tcl starts it) into
# build/gate/drc/<case>/ and counted with lay::drc_full (layout/route.tcl:
# Magic's own total beside the drc listall why reasons, the larger if they
# disagree), the count make layout-<cell> gates on (0 passes). Rule values are
# the kit's sky130A.tech, drc(full): poly.5 poly to tap 0.055, li.3 li spacing
# 0.17, met1.1 metal1 width 0.14, met1.2 / met2.2 spacing 0.14 um.
#   case          want  the planted item (its twin: the same at the limit, want 0)
#   one           1     flat: poly 0.045 um from a p-tap (poly.5)          zero
#   sub_one       1     a subcell with poly 0.050 um from a p-tap, one     sub_zero
#                       instance, the parent clean
#   sub_two       >0    that subcell instanced twice (Magic counts an      sub_two_zero
#                       error once per instance)
#   parent_one    1     two clean subcells (poly; p-tap) placed 0.050 um   parent_zero
#                       apart: the error is the parent's alone
#   cells_one     1     four subcells, three clean at their limits (poly/  cells_zero
#                       tap 0.055, metal1 0.14, li 0.17), one with poly
#                       0.050 from a p-tap
#   layers_one    >0    one flat cell: poly/tap 0.055, metal1 0.14, metal2 layers_zero
#                       0.14 (legal) and li 0.165 um apart (li.3; Magic
#                       counts both facing edges: 2)
#   m1w_one       1     a lone metal1 bar 0.135 um wide (met1.1): Magic's  m1w_zero
#                       total 1, listall why 0, the larger counts
# One line per case:
#   GATE drc_<case>: <n> errors (Magic total t, listall why l), want <w>: the layout gate would PASS|FAIL; PASS|FAIL
# A planted fault per past case (FAULT gate_drc_<case>, gate_drc_one for the
# flat pair): caught if the case counts what it wants and its twin 0.
# The planted min-for-max: a copy of layout/route.tcl whose lay::drc_full
# takes min(total, listall) for max (tests/cases/patches/gate_drc/minmax.patch
# applied to build/gate/drc/route_minmax.tcl) builds
# and counts every case again, each in its own fresh Magic
# (build/gate/drc/minmax/<case>/); it must get at least one case wrong
# (m1w_one: 0) while the real count gets all right -> FAULT gate_drc_minmax
# caught. If the patch no longer applies to route.tcl the copy cannot be
# made: NOT caught.
# Each fault writes one line into build/fault/<name>.fault:
#   FAULT <name> caught by drc_count (...)   |   FAULT <name> NOT caught (...)
# Exit status 0 if every case behaves and every fault is caught, 1 if not, 2 if
# a tool or the kit is missing. Runs DRCJOBS (default 2) Magic at a time; 28
# runs of about 1 s each, about 15 s on two cores.

set root [file normalize [file join [file dirname [info script]] ..]]
set fdir [file join $root build fault]
set gdir [file join $root build gate drc]
source [file join $root faults plant.tcl]
file mkdir $fdir
set cdir [file join $root tests cases gate]

# case want file twin-of: want is "=N" or ">0"; a twin (want =0) names its past case
set cases {
    one          =1 drc_one.tcl           {}
    zero         =0 drc_zero.tcl          one
    sub_one      =1 drc/sub_one.tcl       {}
    sub_zero     =0 drc/sub_zero.tcl      sub_one
    sub_two      >0 drc/sub_two.tcl       {}
    sub_two_zero =0 drc/sub_two_zero.tcl  sub_two
    parent_one   =1 drc/parent_one.tcl    {}
    parent_zero  =0 drc/parent_zero.tcl   parent_one
    cells_one    =1 drc/cells_one.tcl     {}
    cells_zero   =0 drc/cells_zero.tcl    cells_one
    layers_one   >0 drc/layers_one.tcl    {}
    layers_zero  =0 drc/layers_zero.tcl   layers_one
    m1w_one      =1 drc/m1w_one.tcl       {}
    m1w_zero     =0 drc/m1w_zero.tcl      m1w_one
}
set faults {minmax}
foreach {c w f tw} $cases { set W($c) $w; if {$tw eq ""} { lappend faults $c } }
proc fname {c} { return [expr {$c eq "one" ? "gate_drc_one" : "gate_drc_$c"}] }
proc fault {name line} {
    set fh [open [file join $::fdir $name.fault] w]; puts $fh $line; close $fh
    puts $line
}
proc cannot {msg} {
    foreach c $::faults { fault [fname $c] "FAULT [fname $c] NOT caught (cannot run: $msg)" }
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} { cannot "PDK_ROOT is not set" }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file exists $magicrc]} { cannot "kit file $magicrc not found" }
if {[auto_execok magic] eq ""} { cannot "tool 'magic' not on PATH" }
foreach {c w f tw} $cases {
    if {![file exists [file join $cdir $f]]} { cannot "case file [file join $cdir $f] not found" }
}

file delete -force $gdir
file mkdir $gdir
# the planted copy (tests/cases/patches/gate_drc/minmax.patch): lay::drc_full
# with min for max
set route [file join $root layout route.tcl]
set mutant [file join $gdir route_minmax.tcl]
set havemut [expr {![catch {plant::patch [file join $root tests cases patches gate_drc minmax.patch] $route $mutant 1} mutmsg]}]

# one case's run script: build, count with lay::drc_full of the given copy of
# route.tcl (the real one, or the planted one in its own fresh Magic: a second
# count in the same session is not the same count, the listing then found the
# met1.1 error of m1w_one that the first missed, seen 2026-12)
proc script {case file rt out} {
    global cdir
    file mkdir $out
    set fh [open [file join $out run.tcl] w]
    puts $fh [string map [list @ROUTE@ $rt @SRC@ [file join $cdir $file]] {
source @ROUTE@
source @SRC@
writeall force
set n [lay::drc_full]
set r $lay::drcres
set f [open drc.txt w]
puts $f "drc(full) errors: $n (Magic total [dict get $r total], listall why [dict get $r listall])"
puts $f "per cell (drc list count): [dict get $r cells]"
foreach {why k} [dict get $r why] { puts $f "$why: $k" }
close $f
puts "DRCCOUNT $n TOTAL [dict get $r total] LISTALL [dict get $r listall]"
quit -noprompt
}]
    close $fh
    return $out
}

# run the cases, DRCJOBS at a time, each Magic in its case folder
set jobs [expr {[info exists ::env(DRCJOBS)] && [string is integer -strict $::env(DRCJOBS)] && $::env(DRCJOBS) > 0 ? $::env(DRCJOBS) : 2}]
set queue {}
foreach {c w f tw} $cases {
    lappend queue $c [script $c $f $route [file join $gdir $c]]
    if {$havemut} { lappend queue minmax/$c [script $c $f $mutant [file join $gdir minmax $c]] }
}
set running 0; set left [expr {[llength $queue] / 2}]; set nrun $left
proc next {} {
    global queue running jobs magicrc
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue c out]
        set here [pwd]; cd $out
        set ch [open [list | magic -dnull -noconsole -rcfile $magicrc run.tcl 2>@1] r]
        cd $here
        set ::log($c) ""
        fconfigure $ch -blocking 0
        fileevent $ch readable [list collect $c $ch]
        incr running
    }
}
proc collect {c ch} {
    append ::log($c) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    set fh [open [file join $::gdir $c magic.log] w]; puts -nonewline $fh $::log($c); close $fh
    incr ::running -1
    incr ::left -1
    next
    if {!$::left} { set ::done 1 }
}
set t0 [clock milliseconds]
next
vwait done
set tm [expr {([clock milliseconds] - $t0) / 1000.0}]

# judge: a count meets want; the layout gate passes a count of 0
proc meets {n want} {
    if {![string is integer -strict $n]} { return 0 }
    if {$want eq ">0"} { return [expr {$n > 0}] }
    return [expr {$n == [string range $want 1 end]}]
}
proc pl {n} { return [expr {$n == 1 ? "" : "s"}] }
set nbad 0
foreach {c want f tw} $cases {
    set M($c) none
    if {![regexp {DRCCOUNT (\d+) TOTAL (\d+) LISTALL (\d+)} $log($c) -> n t l]} {
        set N($c) none; set ok($c) 0; incr nbad
        puts "GATE drc_$c: no count (see build/gate/drc/$c/magic.log) FAIL"
        continue
    }
    set N($c) $n
    set M($c) [expr {$havemut && [regexp {DRCCOUNT (\d+)} $log(minmax/$c) -> m] ? $m : "none"}]
    set ok($c) [meets $n $want]
    if {!$ok($c)} { incr nbad }
    puts [format "GATE drc_%s: %s: %d error%s (Magic total %d, listall why %d), want %s: the layout gate would %s; %s" \
        $c [file tail $f] $n [pl $n] $t $l [string trimleft $want =] [expr {$n == 0 ? "PASS" : "FAIL"}] [expr {$ok($c) ? "PASS" : "FAIL"}]]
}
puts [format "GATE drc: %d cases, %d fresh Magic runs (the real count and the planted copy's) %d at a time, %.1f s" [expr {[llength $cases] / 4}] $nrun $jobs $tm]

# the planted faults: each past case with its twin
set st [expr {$nbad > 0}]
foreach {c want f tw} $cases {
    if {$tw eq ""} continue
    set p $tw
    set what "$p $N($p) error[pl $N($p)], $c (twin at the limit) $N($c) error[pl $N($c)]"
    if {$ok($p) && $ok($c)} {
        fault [fname $p] "FAULT [fname $p] caught by drc_count ($what)"
    } else {
        fault [fname $p] "FAULT [fname $p] NOT caught ($what; want [string trimleft $W($p) =] and 0)"
        set st 1
    }
}
# the planted min-for-max: wrong on at least one case, the real count on none
if {!$havemut} {
    fault gate_drc_minmax "FAULT gate_drc_minmax NOT caught (the planted copy could not be made: $mutmsg)"
    set st 1
} else {
    set wrong {}; set none {}
    foreach {c want f tw} $cases {
        if {![string is integer -strict $M($c)]} { lappend none $c; continue }
        if {![meets $M($c) $want]} { lappend wrong "$c $M($c) (want [string trimleft $want =])" }
    }
    if {$nbad == 0 && ![llength $none] && [llength $wrong]} {
        fault gate_drc_minmax "FAULT gate_drc_minmax caught by drc_count (min(total, listall) for max: [join $wrong {, }])"
    } else {
        set why [expr {$nbad ? "$nbad real case(s) wrong" : ([llength $none] ? "no planted count for [join $none {, }]" : "the planted copy gets every case right")}]
        fault gate_drc_minmax "FAULT gate_drc_minmax NOT caught ($why)"
        set st 1
    }
}
exit $st
