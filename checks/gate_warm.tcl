#!/usr/bin/env tclsh
# gate_warm.tcl: the warm start of the receiver's transients (bench/rx/rx_warm.tcl,
# issue 24) against files and settings that must be refused: a stale
# fingerprint (another word, LO, supply, mode or cell netlist), a missing file,
# a file without its fingerprint, a malformed or non-finite or out-of-range
# value, no .ic line, a bad WARM value, an unknown WARMNETS net; and accepted:
# the good file (its values the averages of the synthetic run), a subset, a
# cold start, a planted fault's run on another word (WARM=fault).
# Cases: tests/cases/gate/warm/cases.tcl. Prints "GATE warm_<case>: ... PASS|FAIL"
# (PASS: the warm start did what the case wants); exit 1 if one does not.
# Scratch files under build/gate/warm. No ngspice.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench rx rx_bench.tcl]
namespace eval wc [list source [file join $root tests cases gate warm cases.tcl]]

set dir [file join $root build gate warm]
file delete -force $dir
file mkdir $dir
# WARM=1 given: since issue 31 the default is a cold start (WARM=0)
set base [rx::settings {CORNER=tt TEMP=27 LEN=short MODE=nl PB=0 WORD=11011100100 WARM=1}]
dict set base WARMDIR $dir
set warm::nets {x1.xti.nbias x1.xti.vref}
set want {x1.xti.nbias 0.612345 x1.xti.vref 0.9}

# a synthetic long run's nets.tsv: every slow net at 0.5 V except the two
# warm nets, which ramp to their steady value and hold it in the window
proc synth_nets {path} {
    global want
    set all [rx::slownets]
    set fh [open $path w]
    for {set k 0} {$k < 800} {incr k} {
        set t [expr {$k * 25e-9}]
        set row [list $t]
        foreach n $all {
            if {[dict exists $want $n]} {
                set v [expr {$t < 15e-6 ? 0.0 : [dict get $want $n]}]
            } else { set v 0.5 }
            lappend row $v
        }
        puts $fh [join $row \t]
    }
    close $fh
}
proc edit {f re to} {
    set fh [open $f]; set lines [split [read -nonewline $fh] \n]; close $fh
    set out {}
    foreach l $lines {
        if {[regexp $re $l]} { if {$to ne ""} { lappend out $to } } else { lappend out $l }
    }
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
}
# a copy of one cell in CELLDIR (the fingerprint reads the netlists the run
# simulates): changed_cell makes the first W= of a device line 1 % larger (a
# changed circuit: refused); commented_cell adds comment lines only (the same
# circuit: accepted, issue 32)
proc cell_copy {c edit} {
    upvar 2 d d
    global dir root
    set cd [file join $dir cells]
    file mkdir $cd
    set fh [open [file join $root cells $c.spice]]; set t [read $fh]; close $fh
    set fh [open [file join $cd $c.spice] w]; puts -nonewline $fh [$edit $t]; close $fh
    dict set d CELLDIR $cd
}
proc wider {t} {
    if {![regexp -indices -line {^[^*\s].*?\m[Ww]=([0-9.]+)} $t -> ix]} { error "no W= on a device line" }
    set w [string range $t {*}$ix]
    return [string replace $t {*}$ix [format %.6g [expr {$w * 1.01}]]]
}
proc commented {t} { return "* a comment line\n$t\n* and another\n" }
proc changed_cell {c} { cell_copy $c wider }
proc commented_cell {c} { cell_copy $c commented }

# every case of wc::cases; prints its GATE line when report is 1; returns
# the names of the cases judged wrong
proc cases {report} {
global base dir want
set wrong {}
foreach {name expect change pat} $wc::cases {
    set d $base
    set nf [file join $dir nets.tsv]
    synth_nets $nf
    set f [warm::make $d nl_0 $nf 15e-6 19.95e-6 synthetic [warm::fingerprint $d]]
    file delete -force [file join $dir cells]
    set why ""
    if {[catch {eval $change} m]} { set why "the case's change failed: $m" }
    if {$why eq "" && [catch {warm::ics $d nl_0} ic]} {
        set got REFUSE; set why [lindex [split $ic \n] 0]
        set ok [expr {$expect eq "REFUSE" && [regexp -- $pat $ic]}]
    } elseif {$why eq ""} {
        set got ACCEPT
        set ok [expr {$expect eq "ACCEPT"}]
        # an accepted warm start must give the averaged values (or nothing cold)
        set vals {}
        foreach l [split $ic \n] { if {[regexp {^\.ic v\(([^)]+)\)=(\S+)$} $l -> n v]} { dict set vals $n $v } }
        set only [expr {[dict exists $d WARMNETS] ? [dict get $d WARMNETS] : [dict keys $want]}]
        if {[dict get $d WARM] eq "0"} { set only {} }
        if {[lsort [dict keys $vals]] ne [lsort $only]} { set ok 0; set why "nets [dict keys $vals], wanted $only" }
        foreach n [dict keys $vals] {
            if {abs([dict get $vals $n] - [dict get $want $n]) > 1e-6} { set ok 0; append why " $n=[dict get $vals $n] wanted [dict get $want $n]" }
        }
        if {$why eq ""} { set why "[dict size $vals] nets started warm" }
    } else { set got ERROR; set ok 0 }
    if {!$ok} { lappend wrong $name }
    if {$report} { puts "GATE warm_$name: warm start says $got, wants $expect ($why) [expr {$ok ? "PASS" : "FAIL"}]" }
}
return $wrong
}
set wrong [cases 1]
puts "gate_warm: [expr {[llength $wc::cases] / 4}] cases, [llength $wrong] wrong"

# planted (issue 32; issue 34: tests/cases/patches/gate_warm/<name>.patch
# applied to a copy of bench/rx/rx_warm.tcl in build/gate/warm/planted/, whose
# warm::circuit, what the fingerprint reads of a cell, replaces the real one
# while the cases run again, faults/plant.tcl plant::loaded): it keeps the
# comment lines (the fault: a comment-only edit stales a reference;
# comment_cell must go wrong) or drops every line (the fault: a changed
# circuit goes unseen; stale_cell must go wrong). FAULT gate_warm_comments,
# gate_warm_circuit.
source [file join $root faults plant.tcl]
file mkdir [file join $root build fault]
foreach {fname must note} {
    comments comment_cell {the fingerprint reads comment lines too}
    circuit  stale_cell   {the fingerprint reads no line of a cell}
} {
    set mut [file join $dir planted rx_warm_$fname.tcl]
    if {[catch {plant::patch [file join $root tests cases patches gate_warm $fname.patch] [file join $root bench rx rx_warm.tcl] $mut 1} m]} {
        set line "FAULT gate_warm_$fname NOT caught (the planted copy could not be made: $m)"
    } elseif {[catch {plant::loaded $mut ::warm::circuit { cases 0 }} pw]} {
        set line "FAULT gate_warm_$fname NOT caught (the planted copy could not be loaded: $pw)"
    } else {
        set line [expr {[llength $wrong] == 0 && $must in $pw
            ? "FAULT gate_warm_$fname caught by gate_warm ($note: [llength $pw] case(s) wrong, $must among them)"
            : "FAULT gate_warm_$fname NOT caught (honest cases wrong: {$wrong}; planted copy wrong: {$pw})"}]
    }
    set fh [open [file join $root build fault gate_warm_$fname.fault] w]; puts $fh $line; close $fh
    puts $line
}
exit [expr {[llength $wrong] > 0}]
