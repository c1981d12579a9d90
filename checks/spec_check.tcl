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
#   LIST     the list of figures not yet met, faults not caught, cells and
#            benches not built (default spec/unmet.tcl)
# Prints one SPEC line per figure (a FAIL stays FAIL), the PREDICT lines
# (predictions that do not stand for a row), the table with the statement of
# work's figure beside the specification's limit, the FAULT lines, "N passed, M failed", then the unmet list
# (UNMET lines: the listed figures and faults this run judged, every cell and
# bench not built, out-of-reach rows with best= and their attempts) and
# "UNMET: <k> rows".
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
source [file join $root checks xtol.tcl]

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
    if {$strict} { set ::PXT [dict create] }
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
    # xcheck <id> <corner> <temp> <view> ?<route>? tol <x>: an independent
    # second measurement of the figure this run must have made (an XCHECK
    # record), judged with the tolerance declared here (checks/xtol.tcl: a
    # number in the row's unit or <n>% of |b|), never one the record brings
    # (route: the second route's name where a figure has more than one, e.g.
    # ref10, the 10 us cold reference of the SIR and gain benches; records carry
    # route=<name>, '-' where none is given)
    proc plan::xcheck {id corner temp view args} {
        if {$::STRICT && ![info exists ::spec::R($id)]} { error "plan: xcheck of unknown spec id '$id'" }
        lassign [::xtol::parse $id {*}$args] route tol
        set k [list $id $corner $temp $view $route]
        if {[dict exists $::PXT $k] && [dict get $::PXT $k] ne $tol} { error "plan: xcheck $k declared with two tolerances ([dict get $::PXT $k], $tol)" }
        dict set ::PXT $k $tol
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

# --- the unmet list: what is not met or not built yet ---
#   figure / fault  a figure that FAILs or a planted fault NOT caught: a run
#                   that measures it judges it (listed, it counts as neither
#                   passed nor failed)
#   cell / bench    a cell or bench of the brief not built yet: printed by every
#                   run, never a pass; an entry naming a cell or bench that
#                   exists stops the checker (it is built: take it off)
# A figure or fault may carry attempts (three, each {change figure record}:
# the change tried, the figure it gave, a commit or a dated note) and analysis
# (docs/<file>.md#<section>, the section that shows it out of reach); with both
# it prints as out_of_reach with its best figure. Anything malformed, or an
# entry listed twice, stops the checker (exit 2) naming the entry.
namespace eval unmet { variable E {} }
set unmetname [expr {[string first $root/ [file normalize $unmetfile]] == 0
    ? [string range [file normalize $unmetfile] [string length $root/] end] : $unmetfile}]
proc unmet::bad {what msg} { ::stop "$::unmetname: $what: $msg" }
# a figure: a decimal number, finite (not 12,3, nan, inf, 0x10)
proc unmet::num {x} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x] && abs($x) < 1e300}
}
# key value pairs: every key known, none twice, the needed ones not empty
proc unmet::fields {what kv allowed need {hint ""}} {
    if {[llength $kv] % 2} { bad $what "fields must be key value pairs" }
    set d [dict create]
    foreach {k v} $kv {
        if {$k ni $allowed} { bad $what "unknown field '$k' (fields: [join $allowed {, }])$hint" }
        if {[dict exists $d $k]} { bad $what "field '$k' given twice" }
        dict set d $k $v
    }
    foreach k $need {
        if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} { bad $what "field '$k' missing or empty" }
    }
    return $d
}
# the needed fields not empty; a figure's or fault's issue is the open issue's number
proc unmet::check_fields {what d need} {
    foreach k $need {
        if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} { bad $what "field '$k' missing or empty" }
    }
    if {![regexp {^[0-9]+$} [dict get $d issue]]} { bad $what "issue '[dict get $d issue]' is not an issue number" }
}
# docs/<file>.md#<section>: the file exists and has a heading that is the
# section or starts with it (docs/notes/2026-12-17-rx-code-search.md#The codes names "## The codes at the steady state (issue 24)")
proc unmet::section {what ref} {
    if {![regexp {^(docs/[^#\s]+\.md)#(\S.*)$} $ref -> f s]} { bad $what "'$ref' is not docs/<file>.md#<section>" }
    set p [file join $::root $f]
    if {![file isfile $p]} { bad $what "'$ref': $f does not exist" }
    set fh [open $p]; set lines [split [read $fh] \n]; close $fh
    set s [string trim $s]; set n [string length $s]; set fence 0
    foreach line $lines {
        if {[string match "```*" $line]} { set fence [expr {!$fence}]; continue }
        if {$fence || ![regexp {^#+\s+(.*?)\s*$} $line -> h]} continue
        if {[string equal -nocase $h $s] || ([string equal -nocase -length $n $h $s] && ![string is alnum [string index $h $n]])} { return }
    }
    bad $what "'$ref': $f has no section '$s'"
}
# a record: a commit of this repository (7-40 hex) or a dated note
# (docs/<file>.md#<section> YYYY-MM-DD)
proc unmet::record {what r} {
    if {[regexp {^[0-9a-fA-F]{7,40}$} $r]} {
        if {[catch {exec git -C $::root cat-file -e "$r^{commit}" 2>@1} m]} { bad $what "commit $r does not exist in this repository ([lindex [split [string trim $m] \n] 0])" }
        return
    }
    if {[regexp {^(docs/\S+)\s+([0-9]{4}-[0-9]{2}-[0-9]{2})$} $r -> ref date]} {
        if {[catch {clock format [clock scan $date -format %Y-%m-%d] -format %Y-%m-%d} d2] || $d2 ne $date} { bad $what "note '$r': '$date' is not a date" }
        section $what $ref
        return
    }
    bad $what "record '$r' is neither a commit (7-40 hex) nor a dated note (docs/<file>.md#<section> YYYY-MM-DD)"
}
# attempts {{change figure record} x3}: a figure entry's figures are numbers
proc unmet::attempts {what kind a} {
    if {[catch {llength $a} n] || $n != 3} { bad $what "attempts: [expr {[string is integer -strict $n] ? $n : "not a list"}] given, three needed (each {change figure record})" }
    set i 0
    foreach at $a {
        incr i
        if {[catch {llength $at} m] || $m != 3} { bad $what "attempt $i '$at' is not {change figure record}" }
        lassign $at change fig rec
        if {[string trim $change] eq ""} { bad $what "attempt $i: no change named" }
        if {$kind eq "figure" ? ![num $fig] : [string trim $fig] eq ""} { bad $what "attempt $i: figure '$fig' [expr {$kind eq "figure" ? "is not a number" : "is empty"}]" }
        record "$what attempt $i" $rec
    }
}
# the optional attempts and analysis of a figure or fault
proc unmet::reach {what kind d} {
    if {[dict exists $d attempts]} { attempts $what $kind [dict get $d attempts] }
    if {[dict exists $d analysis]} { section "$what analysis" [string trim [dict get $d analysis]] }
}
proc unmet::twice {kind key what} {
    variable E
    foreach e $E { if {[lindex $e 0] eq $kind && [lindex $e 1] eq $key} { bad $what "listed twice" } }
}
# figure <id> corner <c> temp <t> view <v> value <x> reason <text> issue <n> ?attempts ..? ?analysis ..?
proc unmet::figure {id args} {
    variable E
    set d [fields "entry '$id'" $args {corner temp view value reason issue attempts analysis} {corner temp view value reason issue}]
    if {![info exists ::spec::R($id)]} { bad "entry '$id'" "no row '$id' in spec/table.tcl" }
    check_fields "entry '$id'" $d {issue}
    set key [list $id [dict get $d corner] [dict get $d temp] [dict get $d view]]
    set v [dict get $d value]
    if {$v ne "missing" && ![num $v]} { bad "entry '$key'" "value '$v' is not a number or 'missing'" }
    if {[lsearch -exact $::allfig $key] < 0} { bad "entry '$key'" "no plan measures this figure (spec/plan_test.tcl, spec/plan_long.tcl)" }
    twice figure $key "entry '$key'"
    reach "entry '$key'" figure $d
    # an attempt that met the limit shows the row within reach
    lassign [spec::bound $id limit] op lim
    if {[dict exists $d attempts]} {
        foreach at [dict get $d attempts] {
            if {[spec::holds $op [lindex $at 1] $lim]} { bad "entry '$key'" "attempt '[lindex $at 0]' gave [lindex $at 1], which meets $op$lim: the row is within reach" }
        }
    }
    lappend E [list figure $key $d]
}
# fault <name> value {NOT caught} reason <text> issue <n> ?attempts ..? ?analysis ..?
proc unmet::fault {name args} {
    variable E
    set d [fields "fault '$name'" $args {value reason issue attempts analysis} {value reason issue}]
    check_fields "fault '$name'" $d {issue}
    if {[dict get $d value] ne "NOT caught"} { bad "fault '$name'" "value '[dict get $d value]' is not 'NOT caught'" }
    if {[lsearch -exact $::allfault $name] < 0} { bad "fault '$name'" "no plan runs this fault (spec/plan_test.tcl, spec/plan_long.tcl)" }
    twice fault $name "fault '$name'"
    reach "fault '$name'" fault $d
    lappend E [list fault $name $d]
}
# cell <name> value {not built} reason <text> issue <n|none yet>
# bench <name> value {not built} reason <text> issue <n|none yet>
# (built: cells/<name>.spice or layout/<name>.tcl; bench/<name>.spice)
proc unmet::part {kind name kv} {
    variable E
    set what "$kind '$name'"
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { bad $what "not a cell or bench name (lower case, digits, _)" }
    set d [fields $what $kv {value reason issue} {value reason issue} " (what is not built has no attempts: build it)"]
    if {[dict get $d value] ne "not built"} { bad $what "value '[dict get $d value]' is not 'not built'" }
    set is [dict get $d issue]
    if {$is ne "none yet" && ![regexp {^[0-9]+$} $is]} { bad $what "issue '$is' is not an issue number or 'none yet'" }
    # a bench deck lives in its block's folder, bench/<block>/<name>.spice (issue 32)
    set files [expr {$kind eq "cell" ? [list cells/$name.spice layout/$name.tcl] : [concat [list bench/$name.spice] [lmap g [lsort [glob -nocomplain -directory [file join $::root bench] -types d *]] { string cat bench/ [file tail $g] / $name.spice }]]}]
    foreach f $files {
        if {[file exists [file join $::root $f]]} { bad $what "$f exists: it is built, take it off the list" }
    }
    twice $kind $name $what
    lappend E [list $kind $name $d]
}
proc unmet::cell {name args} { part cell $name $args }
proc unmet::bench {name args} { part bench $name $args }
if {![file exists $unmetfile]} { stop "unmet list $unmetfile missing" }
if {[catch {namespace eval unmet [list source $unmetfile]} msg]} { stop "$unmetfile: $msg" }
# the figures and faults a run judges (cells and benches: no run builds them)
set listed [dict create]
foreach e $unmet::E { if {[lindex $e 0] in {figure fault}} { dict set listed [lindex $e 1] [lindex $e 2] } }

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
puts "Table (every row of the statement of work: the specification's limit, spec/table.tcl, beside the statement of work's own figure):"
foreach id [spec::block_rows rx] {
    set row $::spec::R($id)
    set n 0
    foreach key $keys { if {[lindex $key 0] eq $id} { incr n } }
    set reason [dict get $row reason]
    puts [format "  %-10s SoW %-7s spec %-7s %-4s  figures this run: %-3d %s" $id \
        [dict get $row brief] [dict get $row limit] [dict get $row unit] $n \
        [expr {$reason eq "" ? "" : "revised at milestone 1: $reason"}]]
}
# the blocks' own rows: no brief figure, a limit derived from the receiver's rows
set blocks {}
foreach id $::spec::rows { set b [dict get $::spec::R($id) block]; if {$b ne "rx" && $b ni $blocks} { lappend blocks $b } }
foreach b $blocks {
    puts "Table of block $b (its own rows, each limit derived from the receiver's rows named):"
    foreach id [spec::block_rows $b] {
        set row $::spec::R($id)
        set n 0
        foreach key $keys { if {[lindex $key 0] eq $id} { incr n } }
        puts [format "  %-13s spec %-8s %-8s figures this run: %-3d from %s" $id [dict get $row limit] [dict get $row unit] $n [join [dict get $row from] ,]]
    }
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
# ?route=<name>? how=<the two routes>); each planned one must be there, each
# record is judged with its plan's tolerance (|a-b| <= tol), a record no plan
# declares or one that brings its own tol= FAILs; an XCHECK FAIL fails the run
# (never listed) ---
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
        foreach k {corner temp view a b} { if {![dict exists $kv $k]} { lappend miss $k } }
        if {[llength $miss]} { puts "XCHECK [lindex $line 0]: record in [file tail $f] without [join $miss {, }]: FAIL"; incr nfail; lappend failmsg "XCHECK record in [file tail $f] malformed"; continue }
        if {[dict exists $kv tol]} { puts "XCHECK [lindex $line 0]: record in [file tail $f] brings its own tol=[dict get $kv tol]: the tolerance lives in the plan (xcheck ... tol <x>): FAIL"; incr nfail; lappend failmsg "XCHECK record in [file tail $f] with its own tolerance"; continue }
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
    if {![dict exists $PXT $key]} {
        foreach kv $xr($key) {
            puts "XCHECK $id corner=$c temp=$t view=$v$rts a=[fmtv [dict get $kv a]] b=[fmtv [dict get $kv b]] tol=none FAIL (no xcheck declaration with a tolerance in $planfile)"
            incr nfail; lappend failmsg "XCHECK $key: no tolerance in the plan"
        }
        continue
    }
    set tspec [dict get $PXT $key]
    foreach kv $xr($key) {
        set a [dict get $kv a]; set b [dict get $kv b]
        set tol [expr {[finite $b] ? [xtol::value $tspec $b] : "-"}]
        set ok [expr {[finite $a] && [finite $b] && [finite $tol] && $tol >= 0 && abs($a - $b) <= $tol}]
        if {[string match *% $tspec] && [finite $tol]} { set tol "[fmtv $tol]($tspec)" }
        set how [expr {[dict exists $kv how] ? " ([string map {_ { }} [dict get $kv how]])" : ""}]
        puts "XCHECK $id corner=$c temp=$t view=$v$rts a=[fmtv $a] b=[fmtv $b] tol=$tol [expr {$ok ? "PASS" : "FAIL"}]$how"
        if {$ok} { incr npass } else { incr nfail; lappend failmsg "XCHECK $key: |a-b| > tol" }
    }
}
puts "$npass passed, $nfail failed"

# --- the list: the entries this run measured, with this run's value, and
# every cell and bench not built (no run builds them: always printed, never a
# pass); the entries only another run measures (make's corners) are counted,
# not printed. An entry with attempts and analysis prints out_of_reach with
# its best figure (the attempts' and this run's, by the row's direction) and
# its attempts named ---
puts ""
set nthis 0; set nother 0
foreach e $unmet::E {
    lassign $e kind key d
    set is [string map {{ } _} [dict get $d issue]]
    if {$kind in {cell bench}} {
        incr nthis; incr nunmet
        puts "UNMET $kind=$key value=not_built limit=built issue=$is  # [dict get $d reason]"
        continue
    }
    if {![dict exists $judged $key]} { incr nother; continue }
    lassign [dict get $judged $key] val verdict
    set op ""; set lim ""
    if {$kind eq "figure"} {
        lassign $key id c t v
        lassign [spec::bound $id limit] op lim
        set head "UNMET $id corner=$c temp=$t view=$v"
        set limt "limit=$op$lim"
    } else {
        set head "UNMET fault=$key"
        set limt "limit=caught"
    }
    set tail [expr {$verdict eq "PASS" ? " NOW MET: take it off $unmetname" : ""}]
    set reach ""
    if {[dict exists $d attempts] && [dict exists $d analysis]} {
        set best [expr {$kind eq "figure" ? "" : $val}]
        if {$kind eq "figure"} {
            set xs [lmap at [dict get $d attempts] { lindex $at 1 }]
            if {[finite $val]} { lappend xs $val }
            foreach x $xs {
                if {$best eq "" || ($op in {< <=} && $x < $best) || ($op in {> >=} && $x > $best)} { set best $x }
            }
            set best [fmtv $best $lim]
        }
        set reach " out_of_reach best=[string map {{ } _} $best] analysis=[dict get $d analysis]"
    } elseif {[dict exists $d attempts]} {
        set reach " attempts=[llength [dict get $d attempts]] (no analysis: not out of reach)"
    } elseif {[dict exists $d analysis]} {
        set reach " analysis=[dict get $d analysis] (no attempts: not out of reach)"
    }
    incr nthis
    puts "$head value=[fmtv $val] $limt issue=$is$reach$tail  # [dict get $d reason]"
    if {[dict exists $d attempts]} {
        set i 0
        foreach at [dict get $d attempts] {
            lassign $at ch x r
            puts "    attempt [incr i]: $ch -> $x ($r)"
        }
    }
}
puts "UNMET: $nthis rows"
if {$nother} {
    puts "($unmetname holds [llength $unmet::E] rows in all: $nother more are figures this run's plan does not measure; the run that measures them prints them)"
}
if {[llength $failmsg]} {
    puts "spec_check: FAIL: [join $failmsg {; }]"
}
exit [expr {$nfail > 0}]
