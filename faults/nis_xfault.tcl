#!/usr/bin/env tclsh
# nis_xfault.tcl: planted errors in nis_gm's reported S11 and NF that the
# cross-check records of bench/nis_gm/nis_xcheck.tcl must catch (make
# nis-xfault, one of make test's fault targets; issue 34: each error is a
# patch to a copy of nis_xcheck.tcl, not a switch in it).
#
# usage: tclsh faults/nis_xfault.tcl FAULTDIR DATAFILE...
#   FAULTDIR  where the .fault files go (build/fault)
#   DATAFILE  the data make nis-xcheck-ac.<c>.<t> saved, one per CI corner
#             (build/xcheck/nis_<lib>_<temp>_sch_short.data)
# Each error is a patch, tests/cases/patches/nis_xcheck/<error>.patch, applied
# by plant::patch (faults/plant.tcl) to a copy of bench/nis_gm/nis_xcheck.tcl
# at build/fault/nis_xcheck/nis_xcheck_<error>.tcl (its first line says it is
# a deliberate test bug). Each patch changes the reported computation (the a=
# side) only, never the second route:
#   error       row    the patch
#   s11_half    s11    |S11| of the .ac x0.5 (-6.02 dB)
#   s11_sense   s11    S11 dB -> -S11 dB, what a reversed sense of the source
#                      current gives (Zin -> -Zin, Gamma -> 1/Gamma)
#   s11_minmax  s11    the band's best frequency taken for the worst
#   nf_half     nf_gm  the noise factor x0.5 (-3.01 dB)
#   nf_tsrc     nf_gm  the source resistors at the simulation temperature:
#                      F -> F - 1 + T/T0
#   nf_tdiv     nf_gm  k T (simulation temperature) in the divisor: F -> F T0/T
#   nf_minmax   nf_gm  the band's best frequency taken for the worst
# The product's nis_xcheck.tcl (the honest baseline) and each copy are
# sourced in interpreters of their own, procs only (::argv0 there names this
# driver, so the script's main part does not run; exit raises an error), and
# xc::records of each recomputes the records from the saved data (no
# ngspice). The records are judged with the plan's tolerances (xtol::abs,
# checks/xtol.tcl, as xc::records gives them). An error is caught only if the
# honest records of its row pass at every corner given and a planted one
# fails at each. No data, a patch missing or not applying, a copy that does
# not load or a record missing is NOT caught, naming why.
# Writes FAULTDIR/xcheck_nis_<error>.fault (FAULT xcheck_nis_<error> caught by
# xcheck_<row> (...) | NOT caught (...)) and prints the same lines, after one
# line per corner with the honest records' verdicts. Exit 1 if the data or the
# honest baseline could not be read (every case is then NOT caught), else 0:
# a case NOT caught is judged by checks/spec_check.tcl from its .fault file.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root faults plant.tcl]
if {[llength $argv] < 2} { puts stderr "usage: nis_xfault.tcl FAULTDIR DATAFILE..."; exit 2 }
set faultdir [lindex $argv 0]
set files [lrange $argv 1 end]
set orig [file join $root bench nis_gm nis_xcheck.tcl]
set pdir [file join $root build fault nis_xcheck]
file delete -force $pdir; file mkdir $pdir $faultdir

# each error and the row whose XCHECK must catch it (the FAULT names of
# bench/nis_gm/plan_test.tcl: xcheck_nis_<error>)
set rows {
    s11_half s11  s11_sense s11  s11_minmax s11
    nf_half nf_gm  nf_tsrc nf_gm  nf_tdiv nf_gm  nf_minmax nf_gm
}

proc writefault {name line} {
    global faultdir
    set f [open [file join $faultdir $name.fault] w]; puts $f $line; close $f
    puts $line
}

# an interpreter with the procs of FILE (a nis_xcheck.tcl): ::argv0 names
# this driver, so neither nis_xcheck.tcl's main part nor nis_dc.tcl's runs;
# exit inside raises an error instead of ending this driver, and ::argv is a
# word no settings parser takes, so a main part that ran all the same would
# stop at its settings, before any ngspice run, and the file not load
proc loaded {file} {
    set s [interp create]
    interp alias $s exit {} apply {{args} { error "exit $args called" }}
    $s eval [list set ::argv [list nis_xfault:procs_only]]
    $s eval [list set ::argv0 [file normalize [info script]]]
    if {[catch {$s eval [list source $file]} m]} {
        interp delete $s
        error "$file does not load ($m)"
    }
    return $s
}

# the records of each data set by the procs of interpreter s: a list, per
# set, of lists {id a b tol ok}
proc records {s datas} {
    set out {}
    foreach data $datas {
        set rs {}
        foreach r [$s eval [list xc::records $data]] {
            lassign $r id a b tol
            foreach v [list $a $b $tol] {
                if {![string is double -strict $v]} { error "record $id: '$v' is no number" }
            }
            lappend rs [list $id $a $b $tol [$s eval [list xc::ok $r]]]
        }
        lappend out $rs
    }
    return $out
}

# the saved data, one dict per corner
set datas {}; set why ""
foreach f $files {
    if {![file exists $f]} { set why "no data $f (run make nis-xcheck-ac at that corner first)"; break }
    set fh [open $f]; set data [read $fh]; close $fh
    if {[catch {dict get $data corner}] || [catch {dict get $data temp}] || [catch {dict get $data view}]} {
        set why "$f is no nis_xcheck data (no corner, temp or view)"; break
    }
    lappend datas $data
}

# the honest baseline: the product's own records
if {$why eq ""} {
    if {[catch {loaded $orig} s0]} {
        set why "the unpatched bench/nis_gm/nis_xcheck.tcl: $s0"
    } else {
        if {[catch {records $s0 $datas} clean]} { set why "the unpatched bench/nis_gm/nis_xcheck.tcl's xc::records: $clean" }
        interp delete $s0
    }
}
if {$why eq ""} {
    foreach data $datas rs $clean {
        set v [lmap r $rs {format "%s a=%.4f b=%.4f %s" [lindex $r 0] [lindex $r 1] [lindex $r 2] [expr {[lindex $r 4] ? "PASS" : "FAIL"}]}]
        puts "nis_xfault: unpatched records [dict get $data corner] [dict get $data temp] [dict get $data view]: [join $v {, }]"
    }
}

# each patch: listed with a row, and each listed error with a patch
set nnot 0
set patches {}
if {[catch {plant::patches nis_xcheck} pl]} { set pl {} }
foreach p $pl {
    set e [file rootname [file tail $p]]
    if {![dict exists $rows $e]} {
        writefault xcheck_nis_$e "FAULT xcheck_nis_$e NOT caught (patch $p has no row in faults/nis_xfault.tcl)"; incr nnot
    }
    dict set patches $e $p
}

dict for {err id} $rows {
    set name xcheck_nis_$err
    if {$why ne ""} { writefault $name "FAULT $name NOT caught ($why)"; incr nnot; continue }
    if {![dict exists $patches $err]} {
        writefault $name "FAULT $name NOT caught (no patch tests/cases/patches/nis_xcheck/$err.patch)"; incr nnot; continue
    }
    set patch [dict get $patches $err]
    # the planted copy (relocated: it sources nis_dc.tcl and checks/xtol.tcl
    # from bench/nis_gm/) and its records
    set copy [file join $pdir nis_xcheck_$err.tcl]
    if {[catch {plant::patch $patch $orig $copy 1} m]} {
        writefault $name "FAULT $name NOT caught ($m)"; incr nnot; continue
    }
    if {[catch {loaded $copy} s]} {
        writefault $name "FAULT $name NOT caught (the planted copy [file tail $patch]: $s)"; incr nnot; continue
    }
    set rc [catch {records $s $datas} planted]
    interp delete $s
    if {$rc} { writefault $name "FAULT $name NOT caught (the planted copy's xc::records, [file tail $patch]: $planted)"; incr nnot; continue }
    # per corner: the honest records of the row pass, a planted one fails;
    # the planted record furthest from its second route is shown
    set parts {}; set caught 1
    foreach data $datas r0 $clean r1 $planted {
        set where "[dict get $data corner] [dict get $data temp] [dict get $data view]"
        set good 1; set n0 0
        foreach r $r0 { if {[lindex $r 0] eq $id} { incr n0; if {![lindex $r 4]} { set good 0 } } }
        set hit 0; set worst ""
        foreach r $r1 {
            lassign $r rid a b tol ok
            if {$rid ne $id} continue
            if {$worst eq "" || abs($a - $b) > [lindex $worst 0]} { set worst [list [expr {abs($a - $b)}] $a $b $tol] }
            if {!$ok} { set hit 1 }
        }
        if {!$n0 || $worst eq ""} {
            lappend parts "$where: no $id record from the [expr {$n0 ? "planted copy" : "unpatched file"}]"
            set caught 0; continue
        }
        lassign $worst dx a b tol
        lappend parts [format "%s: a=%.3f b=%.3f |a-b| %.3f %s tol %s%s" $where $a $b $dx [expr {$hit ? ">" : "<="}] $tol [expr {$good ? "" : ", but the honest record FAILs here too"}]]
        if {!$good || !$hit} { set caught 0 }
    }
    if {!$caught} { incr nnot }
    writefault $name "[expr {$caught ? "FAULT $name caught by xcheck_$id" : "FAULT $name NOT caught"}] ([join $parts {; }])"
}
set ncase [llength [lsort -unique [concat [dict keys $rows] [dict keys $patches]]]]
puts "nis_xfault: $ncase planted errors, [expr {$ncase - $nnot}] caught, $nnot NOT caught"
exit [expr {$why ne ""}]
