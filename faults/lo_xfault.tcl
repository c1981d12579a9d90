#!/usr/bin/env tclsh
# lo_xfault.tcl: planted errors in the LO path's cross-check records that
# their XCHECK must catch (make lo-xfault, one of make test's fault targets;
# issue 34: each error is a patch to a copy of the bench, not a switch in it).
#
# usage: tclsh faults/lo_xfault.tcl ?XDATA?
#   XDATA  the cross-check data make lo-test wrote (default build/lo/xdata_short/:
#          one <tag>.tcl per sweep and Monte Carlo of each CI corner, written
#          by lob::xwrite, bench/lo/lo_bench.tcl)
# Each error is a patch, tests/cases/patches/lo_xcheck/<error>.patch, applied
# by plant::patch (faults/plant.tcl) to a copy of bench/lo/lo_bench.tcl at
# build/fault/xcheck_lo/lo_bench_<error>.tcl (its first line says it is a
# deliberate test bug). The product's lo_bench.tcl and each copy are sourced
# in interpreters of their own (procs only: the bench's main part does not
# run) and lob::xrecords of each recomputes the records from the stored data
# (no simulation). lob::xguard, which xwrite runs before it writes records
# (route a against the figure stored with the data), is not run on the
# copies: the records judged are those lob::xrecords returns.
#   error            its row    the patch
#   phase_half       quad_phase the reported I-to-Q error halved
#   rise_for_fall    quad_phase the rising crossings for the pulse centres
#   iq_swap          quad_phase I and Q swapped (lo0, lo2 <-> lo1, lo3)
#   min_for_max      quad_phase the best Monte Carlo sample taken for the worst
#   idd_half         i_lo_ctrl  the supply current halved
#   idd_sign         i_lo_ctrl  the supply current's sense swapped (i(VDDLO) as
#                               ngspice gives it)
#   idd_min_for_max  i_lo_ctrl  the LO band's least current for the one at the row's LO
#   hov_overlap_half lo_overlap the handover overlap halved (route a, the record's figure)
#   hov_gap_half     lo_gap     the handover gap halved (route a)
#   hov_sense        lo_overlap overlap and gap swapped in route a (each sample's
#                               gap taken for its overlap and back: d's sense)
#   hov_overlap_pair_min lo_overlap route b's least d over the four pairs for
#                               the largest
#   hov_gap_pair_min lo_gap     route b's least -d over the four pairs for the largest
#   hov_overlap_sample_min lo_overlap route a's least overlap over the Monte
#                               Carlo samples for the largest
#   hov_gap_sample_min lo_gap   route a's least gap over the samples for the largest
# An error is caught when its row's XCHECK (|a - b| against the plan's
# tolerance, checks/xtol.tcl, as lob::xrecords gives it) FAILs at every CI
# corner of the data while the product's own records PASS there. No data, a
# patch that does not apply, a copy that does not load or a record missing
# is NOT caught, naming why.
# Writes build/fault/xcheck_lo_<error>.fault (FAULT xcheck_lo_<error> caught
# by xcheck_<row> (...) | NOT caught (...)) and the copy's records of the row
# in build/fault/xcheck_lo/<error>.xcheck; exit 1 if one is NOT caught.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root faults plant.tcl]
set xdir [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build lo xdata_short]}]
set bench [file join $root bench lo lo_bench.tcl]
set pdir [file join $root build fault xcheck_lo]
file delete -force $pdir; file mkdir $pdir

# each error and the row whose XCHECK must catch it
set rows {
    phase_half quad_phase  rise_for_fall quad_phase  iq_swap quad_phase  min_for_max quad_phase
    idd_half i_lo_ctrl  idd_sign i_lo_ctrl  idd_min_for_max i_lo_ctrl
    hov_overlap_half lo_overlap  hov_gap_half lo_gap  hov_sense lo_overlap
    hov_overlap_pair_min lo_overlap  hov_gap_pair_min lo_gap
    hov_overlap_sample_min lo_overlap  hov_gap_sample_min lo_gap
}

proc writefault {name line} {
    global root
    # one line (a tool's message may hold newlines)
    set line [string map {\n "; "} $line]
    set f [open [file join $root build fault $name.fault] w]; puts $f $line; close $f
    puts $line
}

# an interpreter with the procs of FILE (a lo_bench.tcl): ::argv0 names this
# driver, so neither the bench's main part nor analysis/lo_budget.tcl's runs;
# exit inside raises an error instead of ending this driver
proc loaded {file} {
    set s [interp create]
    interp alias $s exit {} apply {{args} { error "exit $args called" }}
    $s eval [list set ::argv {}]
    $s eval [list set ::argv0 [file normalize [info script]]]
    if {[catch {$s eval [list source $file]} m]} {
        interp delete $s
        error "$file does not load ($m)"
    }
    return $s
}

# the records of each data set by the procs of interpreter s: a list, per
# set, of dicts id -> {a b tol line}
proc records {s sets} {
    set out {}
    foreach xd $sets {
        set rs [dict create]
        foreach r [$s eval [list lob::xrecords $xd]] {
            lassign $r id a b tol
            foreach v [list $a $b $tol] {
                if {![string is double -strict $v]} { error "record $id: '$v' is no number" }
            }
            dict set rs $id [list $a $b $tol [$s eval [list lob::xline $xd $r]]]
        }
        lappend out $rs
    }
    return $out
}

# the stored data sets
set sets {}; set why ""
set files [lsort [glob -nocomplain -directory $xdir *.tcl]]
if {![llength $files]} { set why "no cross-check data in $xdir: run make lo-test first" }
foreach fn $files {
    set f [open $fn]; set xd [string trim [read $f]]; close $f
    if {[catch {dict get $xd corner} c] || [catch {dict get $xd temp}] || [catch {dict get $xd kind}]} {
        set why "$fn is no cross-check data set (no corner, temp or kind)"; break
    }
    lappend sets $xd
}

# the product's own records
if {$why eq ""} {
    if {[catch {loaded $bench} s0]} {
        set why $s0
    } else {
        if {[catch {records $s0 $sets} clean]} { set why "the product's lob::xrecords: $clean" }
        interp delete $s0
    }
}

# each patch: listed with a row, and each listed error with a patch
set nnot 0
set patches {}
if {[catch {plant::patches lo_xcheck} pl]} { set pl {} }
foreach p $pl {
    set e [file rootname [file tail $p]]
    if {![dict exists $rows $e]} {
        writefault xcheck_lo_$e "FAULT xcheck_lo_$e NOT caught (patch $p has no row in faults/lo_xfault.tcl)"; incr nnot
    }
    dict set patches $e $p
}

dict for {name id} $rows {
    set fname xcheck_lo_$name
    if {$why ne ""} { writefault $fname "FAULT $fname NOT caught ($why)"; incr nnot; continue }
    if {![dict exists $patches $name]} {
        writefault $fname "FAULT $fname NOT caught (no patch tests/cases/patches/lo_xcheck/$name.patch)"; incr nnot; continue
    }
    set patch [dict get $patches $name]
    # the planted copy and its records
    set copy [file join $pdir lo_bench_$name.tcl]
    if {[catch {plant::patch $patch $bench $copy 1} m]} {
        writefault $fname "FAULT $fname NOT caught ($m)"; incr nnot; continue
    }
    if {[catch {loaded $copy} s]} {
        writefault $fname "FAULT $fname NOT caught (the planted copy: $s)"; incr nnot; continue
    }
    set rc [catch {records $s $sets} planted]
    interp delete $s
    if {$rc} { writefault $fname "FAULT $fname NOT caught (the planted copy's lob::xrecords: $planted)"; incr nnot; continue }
    # per corner: did the product's XCHECK pass, did the planted one fail
    set corners {}; set notes {}; set bad {}
    set pf [open [file join $pdir $name.xcheck] w]
    foreach xd $sets r0 $clean r1 $planted {
        set c "[dict get $xd corner] [dict get $xd temp]"
        if {$c ni $corners} { lappend corners $c; set ok($c) 1; set hit($c) 0; set n($c) 0; set miss($c) {}; set got($c) {} }
        if {![dict exists $r0 $id]} continue
        incr n($c)
        if {![dict exists $r1 $id]} { lappend miss($c) "no $id record from the copy ([dict get $xd kind])"; continue }
        lassign [dict get $r0 $id] a0 b0 t0
        lassign [dict get $r1 $id] a1 b1 t1 line
        puts $pf $line
        if {abs($a0 - $b0) > $t0} { set ok($c) 0 }
        if {abs($a1 - $b1) > $t1} {
            set hit($c) 1
            lappend got($c) [format "%s a=%.4g b=%.4g tol=%.3g FAIL" [dict get $xd kind] $a1 $b1 $t1]
        }
    }
    close $pf
    foreach c $corners {
        if {!$n($c)} {
            lappend bad "$c: no $id record in the data"
        } elseif {[llength $miss($c)]} {
            lappend bad "$c: [join $miss($c) {, }]"
        } elseif {!$ok($c)} {
            lappend bad "$c: the clean XCHECK fails already"
        } elseif {!$hit($c)} {
            lappend bad "$c: XCHECK still PASSes"
        } else {
            lappend notes "$c: [join $got($c) {, }]"
        }
    }
    if {[llength $bad]} {
        writefault $fname "FAULT $fname NOT caught ([join $bad {; }])"; incr nnot
    } else {
        writefault $fname "FAULT $fname caught by xcheck_$id ([join $notes {; }]; clean XCHECK PASS at [llength $corners] corners)"
    }
}
exit [expr {$nnot > 0}]
