#!/usr/bin/env tclsh
# gate_spec.tcl: the checker's own gate cases (issue 14), on synthetic records
# written to build/gate/spec/ from tests/cases/gate/spec/:
#   edges    every row of spec/table.tcl and one row per operator kind
#            (tests/cases/gate/spec/table_ops.tcl: <, <=, >, >=): a value just
#            inside the limit PASSes, one just past it FAILs, the limit itself
#            PASSes for <= and >= and FAILs for < and >
#   bad      NaN, +-Inf, an empty value, text, an overflow: FAIL with a message
#   worst    repeated records: the largest counts for < and <= rows, the
#            smallest for > and >= rows
# Prints "GATE spec_<case> ... PASS|FAIL" per case; exit 1 if one fails.
# Planted: a copy of the checker with min taken for max (build/gate/spec/
# spec_check_minmax.tcl) must fail the 'worst' case: FAULT gate_spec_minmax.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases gate spec]
set work [file join $root build gate spec]
file delete -force $work
file mkdir $work [file join $root build fault]
namespace eval c [list source [file join $cases cases.tcl]]
set nbad 0
proc gate {name ok detail} {
    if {!$ok} { incr ::nbad }
    puts "GATE spec_$name: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
# write plan + records of {id corner value} triples into build/gate/spec/<name>/
proc setup {name recs} {
    global work
    set dir [file join $work $name]
    file mkdir [file join $dir meas]
    set pf [open [file join $dir plan.tcl] w]
    set mf [open [file join $dir meas case.meas] w]
    set seen {}
    foreach r $recs {
        lassign $r id c v
        if {[lsearch -exact $seen "$id $c"] < 0} { puts $pf "need $id [list $c] 27 sch"; lappend seen "$id $c" }
        puts $mf "$id corner=$c temp=27 view=sch value=$v source=gate"
    }
    close $pf; close $mf
    return $dir
}
# run a checker on a case; returns {exit output}
proc check {dir table {checker ""}} {
    global root cases
    if {$checker eq ""} { set checker [file join $root checks spec_check.tcl] }
    set rc [catch {exec tclsh $checker -table $table -unmet [file join $cases unmet_empty.tcl] \
        [file join $dir plan.tcl] [file join $dir meas] 2>@1} out]
    return [list [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}] $out]
}
# the verdict and printed value of one SPEC line
proc verdict {out id c} {
    if {[regexp -line "^SPEC $id corner=$c temp=27 view=sch value=(\\S*) \\S+ limit=\\S+ brief=\\S+ (PASS|FAIL)" $out -> v vd]} { return [list $vd $v] }
    return {none none}
}

# --- edges: every row of both tables ---
foreach table [list [file join $root spec table.tcl] [file join $cases table_ops.tcl]] {
    namespace eval t [list source $table]
    set recs {}; set want {}
    foreach id $t::spec::rows {
        lassign [t::spec::bound $id] op lim
        set eps [expr {max(1e-9, 1e-6 * abs($lim))}]
        if {$op in {< <=}} { set in [expr {$lim - $eps}]; set past [expr {$lim + $eps}] } else { set in [expr {$lim + $eps}]; set past [expr {$lim - $eps}] }
        lappend recs [list $id inside $in] [list $id past $past] [list $id edge $lim]
        lappend want [list $id inside PASS] [list $id past FAIL] [list $id edge [expr {$op in {<= >=} ? "PASS" : "FAIL"}]]
    }
    namespace delete t
    set tag [file rootname [file tail $table]]
    lassign [check [setup edges_$tag $recs] $table] rc out
    set wrong {}; set digits 1
    foreach w $want {
        lassign $w id c exp
        lassign [verdict $out $id $c] vd v
        if {$vd ne $exp} { lappend wrong "$id $c: $vd (want $exp)" }
        # the printed value must show the verdict: a value just off the limit
        # must not print as the limit
        if {$c ne "edge"} {
            foreach r $recs { if {[lindex $r 0] eq $id && [lindex $r 1] eq "edge"} { set lim [lindex $r 2] } }
            if {$v == $lim} { set digits 0; lappend wrong "$id $c printed as the limit ($v)" }
        }
    }
    gate edges_$tag [expr {![llength $wrong] && $rc == 1}] \
        "[llength $want] cases over [expr {[llength $want] / 3}] rows of [file tail $table] (inside PASS, past FAIL, the limit per operator; exit $rc)[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"
}

# --- bad values: FAIL with a message ---
set ops [file join $cases table_ops.tcl]
set recs {}; set k 0
foreach v $c::bad { lappend recs [list op_le bad$k $v]; incr k }
lassign [check [setup bad $recs] $ops] rc out
set wrong {}; set k 0
foreach v $c::bad {
    lassign [verdict $out op_le bad$k] vd pv
    set msg [regexp -line "^SPEC op_le corner=bad$k temp=27 view=sch: value '.*' in .* is not a finite number: FAIL" $out]
    if {$vd ne "FAIL" || !$msg} { lappend wrong "'$v': $vd[expr {$msg ? "" : ", no message"}]" }
    incr k
}
gate bad [expr {![llength $wrong] && $rc == 1}] "[llength $c::bad] values that are no measurement (NaN, +-Inf, empty, text, overflow) FAIL with a message (exit $rc)[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# --- worst of repeated records ---
proc worstcase {checker} {
    global ops
    set recs {}
    foreach {id vals exp} $c::worst { foreach v $vals { lappend recs [list $id seeds $v] } }
    lassign [check [setup worst_[file rootname [file tail $checker]] $recs] $ops $checker] rc out
    set wrong {}
    foreach {id vals exp} $c::worst {
        lassign [verdict $out $id seeds] vd v
        if {![string is double -strict $v] || $v != $exp} { lappend wrong "$id kept $v of {$vals} (want $exp)" }
    }
    return $wrong
}
set wrong [worstcase [file join $root checks spec_check.tcl]]
gate worst [expr {![llength $wrong]}] "repeated records keep the largest for < and <=, the smallest for > and >=[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# --- planted: min taken for max in a copy of the checker ---
set fh [open [file join $root checks spec_check.tcl]]; set src [read $fh]; close $fh
set from {($op in {< <=} && $x > $value) || ($op in {> >=} && $x < $value)}
set to   {($op in {< <=} && $x < $value) || ($op in {> >=} && $x > $value)}
set mut [file join $work spec_check_minmax.tcl]
if {[string first $from $src] < 0} {
    set line "FAULT gate_spec_minmax NOT caught (the checker's worst-of rule not found: the planted copy could not be made)"
} else {
    set src [string map [list $from $to] $src]
    set src [string map [list {[file join [file dirname [info script]] ..]} [list $root]] $src]
    set fh [open $mut w]; puts -nonewline $fh $src; close $fh
    set mw [worstcase $mut]
    set line [expr {[llength $mw] && ![llength $wrong] ? "FAULT gate_spec_minmax caught by gate_spec_worst ([llength $mw] of 4 rows kept the wrong record)" : "FAULT gate_spec_minmax NOT caught"}]
}
set fh [open [file join $root build fault gate_spec_minmax.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {$nbad > 0}]
