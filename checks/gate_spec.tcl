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
# Planted (patches under tests/cases/patches/gate_spec/, applied to copies of
# the checker in build/gate/spec/): min taken for max (minmax.patch) must fail
# the 'worst' case, FAULT gate_spec_minmax; every source's record judged
# (source.patch) must get a corner wrong, FAULT gate_spec_source.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases gate spec]
set work [file join $root build gate spec]
file delete -force $work
file mkdir $work [file join $root build fault]
namespace eval c [list source [file join $cases cases.tcl]]
source [file join $root faults plant.tcl]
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

# --- supp_blk and gss_drop over corners and sources: one corner of three
# just past while the others are inside, each side; records of the SIR bench
# (the plan's source) judged, another source's (the DC proxy) printed as
# PREDICT and never judged, past or inside ---
source [file join $root spec table.tcl]
set cdir [file join $work corners]
file mkdir [file join $cdir meas]
set pf [open [file join $cdir plan.tcl] w]
set mf [open [file join $cdir meas case.meas] w]
set want {}
foreach id {supp_blk gss_drop} {
    lassign [spec::bound $id] op lim
    set s [expr {$op in {< <=} ? 1 : -1}]
    foreach bad {tt ss ff} {
        foreach side {past inside} {
            set c ${bad}_$side
            foreach cc {tt ss ff} {
                set v [expr {$cc eq $bad ? $lim + ($side eq "past" ? 1 : -1) * $s * 1e-3 : $lim - $s * 2.0}]
                puts $pf "need $id ${c}_$cc 27 sch sir"
                puts $mf "$id corner=${c}_$cc temp=27 view=sch value=$v source=sir"
                # the DC proxy's record at the same corner, the other side of the limit
                puts $mf "$id corner=${c}_$cc temp=27 view=sch value=[expr {$lim + ($v > $lim ? -1 : 1) * 5.0}] source=analysis"
                lappend want [list $id ${c}_$cc [expr {$cc eq $bad && $side eq "past" ? "FAIL" : "PASS"}]]
            }
        }
    }
}
close $pf; close $mf
set rc [catch {exec tclsh [file join $root checks spec_check.tcl] -unmet [file join $cases unmet_empty.tcl] \
    [file join $cdir plan.tcl] [file join $cdir meas] 2>@1} out]
set wrong {}
foreach w $want {
    lassign $w id c exp
    lassign [verdict $out $id $c] vd v
    if {$vd ne $exp} { lappend wrong "$id $c: $vd at $v (want $exp)" }
    if {![regexp -line "^PREDICT $id corner=$c temp=27 view=sch .* source=analysis" $out]} { lappend wrong "$id $c: the proxy's record not printed as PREDICT" }
}
gate corners_sources [expr {![llength $wrong] && $rc == 1}] "[llength $want] figures: supp_blk and gss_drop with one corner of three 1e-3 dB past (FAIL, the others PASS) or inside (all PASS); the DC proxy's record on the other side of the limit printed as PREDICT, not judged (exit $rc)[expr {[llength $wrong] ? ": [join [lrange $wrong 0 5] {; }]" : ""}]"

# planted (tests/cases/patches/gate_spec/source.patch): a copy of the checker
# that judges every source's record (the source filter dropped) must get a
# corner wrong: FAULT gate_spec_source
set pdir [file join $root tests cases patches gate_spec]
set mut [file join $work spec_check_anysource.tcl]
if {[catch {plant::patch [file join $pdir source.patch] [file join $root checks spec_check.tcl] $mut 1} m]} {
    set line "FAULT gate_spec_source NOT caught (the planted copy could not be made: $m)"
} else {
    catch {exec tclsh $mut -unmet [file join $cases unmet_empty.tcl] [file join $cdir plan.tcl] [file join $cdir meas] 2>@1} mout
    set mw 0
    foreach w $want { lassign $w id c exp; if {[lindex [verdict $mout $id $c] 0] ne $exp} { incr mw } }
    set line [expr {$mw && ![llength $wrong] ? "FAULT gate_spec_source caught by gate_spec_corners_sources ($mw of [llength $want] figures judged wrong with the proxy's records judged)" : "FAULT gate_spec_source NOT caught"}]
}
set fh [open [file join $root build fault gate_spec_source.fault] w]; puts $fh $line; close $fh
puts $line

# --- XCHECK tolerances at their edge, one case per declaration of the
# project's plans (checks/xtol.tcl; every kind: each row, route, absolute
# and relative tolerance): |a-b| just inside the tolerance PASSes and just
# past it FAILs, a above b and below; a record that brings its own tol= and
# one no plan declares FAIL ---
source [file join $root checks xtol.tcl]
xtol::load
set xd [file join $work xtol]
file mkdir [file join $xd meas]
set fh [open [file join $xd meas case.xcheck] w]
set want {}
dict for {key tspec} $xtol::T {
    lassign $key id c t v rt
    set b [expr {$id in {i_rf i_lo_ctrl area} ? 7.5 : -12.25}]
    set tol [xtol::value $tspec $b]
    set rts [expr {$rt eq "-" ? "" : " route=$rt"}]
    foreach {what f exp} {inside_above 0.999999 PASS inside_below -0.999999 PASS past_above 1.000001 FAIL past_below -1.000001 FAIL} {
        puts $fh [format "%s corner=%s temp=%s view=%s%s a=%.12g b=%.12g how=gate_%s" $id $c $t $v $rts [expr {$b + $f * $tol}] $b $what]
        lappend want [list $key $what $exp]
    }
}
puts $fh "s11 corner=tt temp=27 view=sch a=-12 b=-12 tol=1 how=gate_own_tol"
puts $fh "s11 corner=zz temp=27 view=sch a=-12 b=-12 how=gate_undeclared"
close $fh
set rc [catch {exec tclsh [file join $root checks spec_check.tcl] -unmet [file join $cases unmet_empty.tcl] \
    [file join $root spec plan_test.tcl] [file join $xd meas] 2>@1} out]
set wrong {}
foreach w $want {
    lassign $w key what exp
    lassign $key id c t v rt
    set rts [expr {$rt eq "-" ? "" : " route=$rt"}]
    set re "^XCHECK [string map {. \\.} $id] corner=$c temp=$t view=$v$rts a=\\S+ b=\\S+ tol=\\S+ (PASS|FAIL) \\(gate [string map {_ { }} $what]\\)"
    if {![regexp -line $re $out -> vd]} { set vd none }
    if {$vd ne $exp} { lappend wrong "$key $what: $vd (want $exp)" }
}
if {![regexp -line {^XCHECK s11: record in case.xcheck brings its own tol=1: .*FAIL$} $out]} { lappend wrong "a record with its own tol= not refused" }
if {![regexp -line {^XCHECK s11 corner=zz temp=27 view=sch a=-12 b=-12 tol=none FAIL} $out]} { lappend wrong "a record no plan declares not refused" }
gate xtol_edges [expr {![llength $wrong]}] "[llength $want] records over [dict size $xtol::T] XCHECK declarations of spec/plan_test.tcl and plan_long.tcl (just inside the plan's tolerance PASS, just past FAIL, a above and below b; own tol= and undeclared FAIL)[expr {[llength $wrong] ? ": [join [lrange $wrong 0 5] {; }]" : ""}]"

# --- planted (tests/cases/patches/gate_spec/minmax.patch): min taken for max
# in a copy of the checker ---
set mut [file join $work spec_check_minmax.tcl]
if {[catch {plant::patch [file join $pdir minmax.patch] [file join $root checks spec_check.tcl] $mut 1} m]} {
    set line "FAULT gate_spec_minmax NOT caught (the planted copy could not be made: $m)"
} else {
    set mw [worstcase $mut]
    set line [expr {[llength $mw] && ![llength $wrong] ? "FAULT gate_spec_minmax caught by gate_spec_worst ([llength $mw] of 4 rows kept the wrong record)" : "FAULT gate_spec_minmax NOT caught"}]
}
set fh [open [file join $root build fault gate_spec_minmax.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {$nbad > 0}]
