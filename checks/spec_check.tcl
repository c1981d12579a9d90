#!/usr/bin/env tclsh
# spec_check.tcl: hold every measured figure against the specification table.
#
# usage: tclsh checks/spec_check.tcl ?-table TABLE? ?-unmet LIST? PLAN MEASDIR ?FAULTDIR?
#   PLAN     spec/plan_test.tcl or spec/plan_long.tcl: the figures this run must
#            have measured ({id corner temp view} rows, `need`) and the planted
#            faults it must have run (`fault`); a planned figure with no record
#            is a FAIL with value=missing, a planned fault with no FAULT line a
#            fault NOT caught: never a skip
#   MEASDIR  folder of *.meas files written by the measurement scripts, one
#            record per line:
#              <id> corner=<c> temp=<t> view=<v> value=<number|missing> [key=val ...]
#   FAULTDIR folder of *.fault files, each holding one line
#              FAULT <name> caught by <check> | FAULT <name> NOT caught
#   LIST     the list of figures not yet met (default spec/unmet.tcl)
# Prints one SPEC line per figure (a FAIL stays FAIL), the PREDICT lines
# (predictions that do not stand for a row), the table with the brief's figure
# beside ours, the FAULT lines, "N passed, M failed", then the unmet list
# (UNMET lines) and "UNMET: <k> rows".
# A FAIL (or fault NOT caught) on the list counts as neither passed nor failed.
# A FAIL not on the list fails the run; so does a listed figure that now
# PASSes (take it off the list: the list only shrinks). A malformed list entry
# stops the checker (exit 2) with a message naming it. Exit 1 if anything
# failed.

set root [file normalize [file join [file dirname [info script]] ..]]
# -table FILE: another table (the gate cases' four-operator table)
set tablefile [file join $root spec table.tcl]
if {[lindex $argv 0] eq "-table"} {
    set tablefile [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
source $tablefile

proc usage {} { puts stderr "usage: spec_check.tcl ?-table TABLE? ?-unmet LIST? PLAN MEASDIR ?FAULTDIR?"; exit 2 }
proc stop {msg} { puts stderr "spec_check: $msg"; exit 2 }
set unmetfile [file join $root spec unmet.tcl]
if {[lindex $argv 0] eq "-unmet"} {
    set unmetfile [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2 || [llength $argv] > 3} usage
lassign $argv planfile measdir faultdir

# --- the plans: this run's, and both of the project's (an entry of the unmet
# list must name a figure some plan measures) ---
proc loadplan {file {strict 1}} {
    set ::P {}; set ::PF {}; set ::PX {}; set ::PS [dict create]; set ::STRICT $strict
    namespace eval plan {}
    # need <id> <corners> <temps> <views> ?<source glob>?
    #   source: the only records that stand for the figure (e.g. sir: the
    #   receiver's SIR bench); other records of it are printed as PREDICT lines
    proc plan::need {id corners temps views {src *}} {
        if {$::STRICT && ![info exists ::spec::R($id)]} { error "plan: unknown spec id '$id'" }
        foreach c $corners { foreach t $temps { foreach v $views {
            set k [list $id $c $t $v]
            if {[lsearch -exact $::P $k] < 0} { lappend ::P $k }
            dict set ::PS $k $src
        }}}
    }
    # fault <name>: a planted fault this run must report (FAULT <name> ...)
    proc plan::fault {name} {
        if {[lsearch -exact $::PF $name] < 0} { lappend ::PF $name }
    }
    # xcheck <id> <corner> <temp> <view>: an independent second measurement
    # of the figure this run must have made (an XCHECK record)
    # (route: the second route's name where a figure has more than one, e.g.
    # ref20, the 20 us reference of the SIR and gain benches; records carry
    # route=<name>, '-' where none is given)
    proc plan::xcheck {id corner temp view {route -}} {
        if {$::STRICT && ![info exists ::spec::R($id)]} { error "plan: xcheck of unknown spec id '$id'" }
        set k [list $id $corner $temp $view $route]
        if {[lsearch -exact $::PX $k] < 0} { lappend ::PX $k }
    }
    if {![file exists $file]} { stop "plan $file missing" }
    if {[catch {namespace eval plan [list source $file]} msg]} { stop "plan $file: $msg" }
    return [list $::P $::PF $::PS $::PX]
}
lassign [loadplan $planfile] plan planfaults plansrc planx
set allfig {}; set allfault {}
foreach pf [list [file join $root spec plan_test.tcl] [file join $root spec plan_long.tcl]] {
    lassign [loadplan $pf 0] p f
    set allfig [concat $allfig $p]; set allfault [concat $allfault $f]
}

# --- the unmet list ---
namespace eval unmet { variable E {} }
proc unmet::check_fields {what d need} {
    foreach k $need {
        if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} {
            ::stop "spec/unmet.tcl: entry '$what': field '$k' missing or empty"
        }
    }
    if {![regexp {^[0-9]+$} [dict get $d issue]]} { ::stop "spec/unmet.tcl: entry '$what': issue '[dict get $d issue]' is not an issue number" }
    set v [dict get $d value]
    if {$v ne "missing" && $v ne "NOT caught" && ![string is double -strict $v]} {
        ::stop "spec/unmet.tcl: entry '$what': value '$v' is not a number, 'missing' or 'NOT caught'"
    }
}
# figure <id> corner <c> temp <t> view <v> value <x> reason <text> issue <n>
proc unmet::figure {id args} {
    variable E
    if {[llength $args] % 2} { ::stop "spec/unmet.tcl: entry '$id': fields must be key value pairs" }
    set d [dict create {*}$args]
    foreach k [dict keys $d] {
        if {$k ni {corner temp view value reason issue}} { ::stop "spec/unmet.tcl: entry '$id': unknown field '$k'" }
    }
    if {![info exists ::spec::R($id)]} { ::stop "spec/unmet.tcl: entry '$id': no row '$id' in spec/table.tcl" }
    check_fields $id $d {corner temp view value reason issue}
    set key [list $id [dict get $d corner] [dict get $d temp] [dict get $d view]]
    if {[lsearch -exact $::allfig $key] < 0} { ::stop "spec/unmet.tcl: entry '$key': no plan measures this figure (spec/plan/*.tcl)" }
    foreach e $E { if {[lindex $e 0] eq "figure" && [lindex $e 1] eq $key} { ::stop "spec/unmet.tcl: entry '$key' listed twice" } }
    lappend E [list figure $key $d]
}
# fault <name> value {NOT caught} reason <text> issue <n>
proc unmet::fault {name args} {
    variable E
    if {[llength $args] % 2} { ::stop "spec/unmet.tcl: fault '$name': fields must be key value pairs" }
    set d [dict create {*}$args]
    foreach k [dict keys $d] {
        if {$k ni {value reason issue}} { ::stop "spec/unmet.tcl: fault '$name': unknown field '$k'" }
    }
    check_fields $name $d {value reason issue}
    if {[lsearch -exact $::allfault $name] < 0} { ::stop "spec/unmet.tcl: fault '$name': no plan runs this fault (spec/plan/*.tcl)" }
    lappend E [list fault $name $d]
}
if {![file exists $unmetfile]} { stop "unmet list $unmetfile missing" }
if {[catch {namespace eval unmet [list source $unmetfile]} msg]} { stop "$unmetfile: $msg" }
set listed [dict create]
foreach e $unmet::E { dict set listed [lindex $e 1] [lindex $e 2] }

# --- the records ---
array set rec {}
set order {}
set badrec 0
foreach f [lsort [glob -nocomplain -directory $measdir *.meas]] {
    set fh [open $f]
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set id [lindex $line 0]
        if {![info exists ::spec::R($id)]} {
            puts "SPEC $id: record in [file tail $f] names no row of the table: FAIL"
            incr badrec
            continue
        }
        set kv [dict create]
        foreach w [lrange $line 1 end] {
            if {[regexp {^([a-z_0-9]+)=(.*)$} $w -> k v]} { dict set kv $k $v }
        }
        set miss {}
        foreach k {corner temp view value} { if {![dict exists $kv $k]} { lappend miss $k } }
        if {[llength $miss]} {
            puts "SPEC $id: record in [file tail $f] without [join $miss {, }]: FAIL ($line)"
            incr badrec
            continue
        }
        dict set kv file [file tail $f]
        set key [list $id [dict get $kv corner] [dict get $kv temp] [dict get $kv view]]
        if {[info exists rec($key)]} {
            lappend rec($key) $kv
        } else {
            set rec($key) [list $kv]
            lappend order $key
        }
    }
    close $fh
}

set npass 0; set nfail $badrec; set nunmet 0
set failmsg {}
set seen [dict create]
set keys $plan
foreach k $order { if {[lsearch -exact $keys $k] < 0} { lappend keys $k } }
# listed figures and faults this run judged: key -> {value verdict}
set judged [dict create]
# a measured value: a finite number (NaN, Inf, text and empty are not)
proc finite {x} { expr {[string is double -strict $x] && $x == $x && abs($x) < 1e300} }
proc fmtv {v {lim ""}} {
    if {![finite $v]} { return $v }
    # enough digits that a PASS and a FAIL never print as the same number:
    # more than 6 where the value would print equal to the limit it is not
    set p 6
    set s [format %.${p}g $v]
    if {[finite $lim]} {
        while {$v != $lim && $s eq [format %.${p}g $lim] && $p < 17} {
            incr p; set s [format %.${p}g $v]
        }
    }
    return $s
}
foreach key $keys {
    lassign $key id c t v
    set row $::spec::R($id)
    lassign [spec::bound $id limit] op lim
    lassign [spec::bound $id brief] bop blim
    set unit [dict get $row unit]
    set value missing; set ok 0; set extra ""
    if {[info exists rec($key)]} {
        set recs $rec($key)
        # a plan that names the source of a figure (need ... sir): other
        # records of it are predictions, printed, not judged
        set src [expr {[dict exists $plansrc $key] ? [dict get $plansrc $key] : "*"}]
        set meas {}
        foreach kv $recs {
            set s [expr {[dict exists $kv source] ? [dict get $kv source] : ""}]
            if {[string match $src $s]} { lappend meas $kv } else {
                puts "PREDICT $id corner=$c temp=$t view=$v value=[fmtv [dict get $kv value]] $unit source=$s ([dict get $kv file]; the row is measured by source=$src)"
            }
        }
        # repeated records of one figure (Monte Carlo, several LOs): the worst counts
        foreach kv $meas {
            set x [dict get $kv value]
            if {![finite $x]} {
                if {$x ne "missing"} { puts "SPEC $id corner=$c temp=$t view=$v: value '$x' in [dict get $kv file] is not a finite number: FAIL" }
                set value missing; set extra " source=[expr {[dict exists $kv source] ? [dict get $kv source] : "?"}] ([dict get $kv file])"; break }
            if {$value eq "missing" || ($op in {< <=} && $x > $value) || ($op in {> >=} && $x < $value)} {
                set value $x
                set extra [expr {[dict exists $kv source] ? " source=[dict get $kv source]" : ""}]
            }
        }
        if {$value ne "missing"} { set ok [spec::holds $op $value $lim] }
    }
    set verdict [expr {$ok ? "PASS" : "FAIL"}]
    set note ""
    if {[dict exists $listed $key]} {
        dict set judged $key [list $value $verdict]
        if {$ok} {
            incr nfail
            set note " (listed in spec/unmet.tcl, issue [dict get $listed $key issue]: it now PASSes, take it off the list)"
            lappend failmsg "$key PASSes but is on the unmet list"
        } else {
            incr nunmet
            set note " (unmet, issue [dict get $listed $key issue])"
        }
    } elseif {$ok} { incr npass } else { incr nfail; lappend failmsg "$key FAILs and is not on the unmet list" }
    puts "SPEC $id corner=$c temp=$t view=$v value=[fmtv $value $lim] $unit limit=$op$lim brief=$bop$blim $verdict$extra$note"
}

puts ""
puts "Table (every row of the brief, our limit beside the brief's figure):"
foreach id $::spec::rows {
    set row $::spec::R($id)
    set n 0
    foreach key $keys { if {[lindex $key 0] eq $id} { incr n } }
    set reason [dict get $row reason]
    puts [format "  %-10s brief %-7s ours %-7s %-4s  figures this run: %-3d %s" $id \
        [dict get $row brief] [dict get $row limit] [dict get $row unit] $n \
        [expr {$reason eq "" ? "" : "revised at milestone 1: $reason"}]]
}

if {$faultdir ne "" || [llength $planfaults]} {
    puts ""
    set got [dict create]
    foreach f [lsort [glob -nocomplain -directory $faultdir *.fault]] {
        set fh [open $f]; set line [string trim [read $fh]]; close $fh
        if {![regexp {^FAULT (\S+)} $line -> name]} {
            puts "FAULT [file tail $f]: no FAULT line: FAIL"
            incr nfail; lappend failmsg "fault file [file tail $f] without a FAULT line"
            continue
        }
        dict set got $name $line
    }
    foreach name $planfaults { if {![dict exists $got $name]} { dict set got $name "FAULT $name NOT caught (no FAULT line: the fault did not run)" } }
    foreach name [lsort [dict keys $got]] {
        set line [dict get $got $name]
        set caught [regexp {^FAULT \S+ caught by \S+} $line]
        set note ""
        if {[dict exists $listed $name]} {
            dict set judged $name [list [expr {$caught ? "caught" : "NOT caught"}] [expr {$caught ? "PASS" : "FAIL"}]]
            if {$caught} {
                incr nfail; set note " (listed in spec/unmet.tcl: it is caught now, take it off the list)"
                lappend failmsg "fault $name is caught but is on the unmet list"
            } else { incr nunmet; set note " (unmet, issue [dict get $listed $name issue])" }
        } elseif {$caught} { incr npass } else { incr nfail; lappend failmsg "fault $name NOT caught and not on the unmet list" }
        puts "$line$note"
    }
}
# --- independent second measurements (*.xcheck records in MEASDIR, one line
# each: <id> corner= temp= view= a=<this figure> b=<the other route>
# tol=<|a-b| allowed, in the row's unit> how=<the two routes>); each
# planned one must be there; an XCHECK FAIL fails the run (never listed) ---
set xk {}
array set xr {}
foreach f [lsort [glob -nocomplain -directory $measdir *.xcheck]] {
    set fh [open $f]
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set kv [dict create]
        foreach w [lrange $line 1 end] { if {[regexp {^([a-z_0-9]+)=(.*)$} $w -> k v]} { dict set kv $k $v } }
        set miss {}
        foreach k {corner temp view a b tol} { if {![dict exists $kv $k]} { lappend miss $k } }
        if {[llength $miss]} { puts "XCHECK [lindex $line 0]: record in [file tail $f] without [join $miss {, }]: FAIL"; incr nfail; continue }
        set key [list [lindex $line 0] [dict get $kv corner] [dict get $kv temp] [dict get $kv view] [expr {[dict exists $kv route] ? [dict get $kv route] : "-"}]]
        lappend xr($key) $kv
        if {[lsearch -exact $xk $key] < 0} { lappend xk $key }
    }
    close $fh
}
foreach k $planx { if {[lsearch -exact $xk $k] < 0} { lappend xk $k } }
if {[llength $xk]} { puts "" }
foreach key $xk {
    lassign $key id c t v rt
    set rts [expr {$rt eq "-" ? "" : " route=$rt"}]
    if {![info exists xr($key)]} {
        puts "XCHECK $id corner=$c temp=$t view=$v$rts a=missing b=missing tol=- FAIL (planned, not measured)"
        incr nfail; lappend failmsg "XCHECK $key missing"; continue
    }
    foreach kv $xr($key) {
        set a [dict get $kv a]; set b [dict get $kv b]; set tol [dict get $kv tol]
        set ok [expr {[finite $a] && [finite $b] && [finite $tol] && $tol >= 0 && abs($a - $b) <= $tol}]
        set how [expr {[dict exists $kv how] ? " ([string map {_ { }} [dict get $kv how]])" : ""}]
        puts "XCHECK $id corner=$c temp=$t view=$v$rts a=[fmtv $a] b=[fmtv $b] tol=$tol [expr {$ok ? "PASS" : "FAIL"}]$how"
        if {$ok} { incr npass } else { incr nfail; lappend failmsg "XCHECK $key: |a-b| > tol" }
    }
}
puts "$npass passed, $nfail failed"

# --- the list: the entries this run measured, with this run's value; the
# entries only another run measures (make's corners) are counted, not printed ---
puts ""
set nthis 0; set nother 0
foreach e $unmet::E {
    lassign $e kind key d
    if {![dict exists $judged $key]} { incr nother; continue }
    if {$kind eq "figure"} {
        lassign $key id c t v
        lassign [spec::bound $id limit] op lim
        set head "UNMET $id corner=$c temp=$t view=$v"
        set lim "limit=$op$lim"
    } else {
        set head "UNMET fault=$key"
        set lim "limit=caught"
    }
    lassign [dict get $judged $key] val verdict
    set tail [expr {$verdict eq "PASS" ? " NOW MET: take it off spec/unmet.tcl" : ""}]
    incr nthis
    puts "$head value=[fmtv $val] $lim issue=[dict get $d issue]$tail  # [dict get $d reason]"
}
puts "UNMET: $nthis rows"
if {$nother} {
    puts "(spec/unmet.tcl holds [llength $unmet::E] rows in all: $nother more are figures this run's plan does not measure; the run that measures them prints them)"
}
if {[llength $failmsg]} {
    puts "spec_check: FAIL: [join $failmsg {; }]"
}
exit [expr {$nfail > 0}]
