#!/usr/bin/env tclsh
# targets_test.tcl: every make target the project's text names exists (issue 25,
# make targets-test, part of gate-test). Static: nothing is built or simulated.
#
# usage: tclsh checks/targets_test.tcl ?-list?
#   -list   print the named targets (TARGET <cmd>: <file>:<line> ...) and stop
#
# Where a target counts as named:
#   README.md, docs/*.md, docs/notes/*.md  every `make ...` in backticks (a span may wrap a
#                         line): each word a target, VAR=value a setting,
#                         -x an option; `make` alone is the default goal
#   Makefile, mk/*.mk     in a comment, "make" followed (after any -options)
#                         by a word: that word is the target, the VAR=value
#                         words after it its settings, up to two blanks (the
#                         description column); "make" then two blanks is the
#                         default goal; make followed by "and", "exits",
#                         "runs", "starts" or "variable" is prose
#   .ci/run               its command lines that start with make
# Placeholders are replaced by one instance: <cell> nis_gm, <corner> <c> tt,
# <temp> <t> 27, <mode> nl, <case> lin0; any other <...> FAILs.
#
# How a target is checked: make -n <target> <settings> in a copy of the
# project in build/targets_test/root/ (Makefile and mk/*.mk as they are,
# mk/timed_sh, the recipe shell; every other file empty, so that the
# recipe lines make -n still runs, those with $(MAKE) in them, run nothing
# and write nothing outside the copy; its build/log/ exists, which make
# test's first line would have made and the line it runs tees into).
# make -n exits 0: PASS; "No rule to
# make target '<target>'": no such target, FAIL; a prerequisite without a
# rule, or another error: FAIL naming it.
# Prints "TARGETS <target>: named in <file>:<line> ..., <detail> PASS|FAIL"
# per distinct target and settings, "TARGETS: N named in M places, K failed";
# exit 1 if any failed, 2 on bad input.
#
# Planted: a copy of mk/gate.mk whose comment "#   make badin " names
# "make nokit-target" instead must get a FAIL naming nokit-target (the same
# extraction and check on the planted copy): build/fault/targets_missing.fault,
# FAULT targets_missing caught by targets_test | NOT caught.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build targets_test]
proc stop {m} { puts stderr "targets_test: $m"; exit 2 }
proc slurp {f} {
    if {[catch {open $f} fh]} { stop "cannot read $f: $fh" }
    set t [read $fh]; close $fh; return $t
}

# --- extraction: a list of {file line words} ---
proc lineof {text idx} { return [expr {[regexp -all {\n} [string range $text 0 [expr {$idx - 1}]]] + 1}] }
proc md_mentions {rel text} {
    set out {}
    foreach {all span} [regexp -all -inline -indices {`([^`]*)`} $text] {
        set s [string range $text {*}$span]
        if {![regexp {^make(\s|$)} $s]} { continue }
        lappend out [list $rel [lineof $text [lindex $all 0]] [lrange [regexp -all -inline {\S+} $s] 1 end]]
    }
    return $out
}
set prose {and exits runs starts variable}
proc comment_mentions {rel text} {
    set out {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*#(.*)$} $line -> c]} { continue }
        foreach {all} [regexp -all -inline -indices {(?:^|[^A-Za-z0-9_$(-])make\M} $c] {
            # the command ends at two blanks (the description column of
            # "#   make pex-<cell>   one cell: ..."); "#   make     every ..." is make alone
            set rest [string range $c [expr {[lindex $all 1] + 1}] end]
            if {[regexp {^(\s\s|\t)\s*\S} $rest]} { lappend out [list $rel $n {}]; continue }
            regexp {^[^\t]*?(?=\s\s|\t|$)} $rest rest
            set toks [regexp -all -inline {\S+} $rest]
            while {[llength $toks] && [string index [lindex $toks 0] 0] eq "-"} { set toks [lrange $toks 1 end] }
            if {![llength $toks]} { continue }
            set t [lindex $toks 0]
            regsub {'s$} $t {} t
            regsub {[,;:.)]+$} $t {} t
            if {![regexp {^[A-Za-z0-9_<][A-Za-z0-9_.<>%+-]*$} $t] || $t in $::prose} { continue }
            set words [list $t]
            foreach w [lrange $toks 1 end] {
                if {![regexp {^[A-Z][A-Z0-9_]*=\S+$} $w]} { break }
                lappend words $w
            }
            lappend out [list $rel $n $words]
        }
    }
    return $out
}
proc ci_mentions {rel text} {
    set out {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*make(\s.*)?$} $line -> rest]} { lappend out [list $rel $n [regexp -all -inline {\S+} $rest]] }
    }
    return $out
}
# every mention in the project at $dir (the files named above)
proc mentions {dir} {
    set out {}
    foreach f [concat [list [file join $dir README.md]] [lsort [glob -nocomplain -directory [file join $dir docs] *.md]] [lsort [glob -nocomplain -directory [file join $dir docs notes] *.md]]] {
        lappend out {*}[md_mentions [string range $f [string length $dir]+1 end] [slurp $f]]
    }
    foreach f [concat [list [file join $dir Makefile]] [lsort [glob -nocomplain -directory [file join $dir mk] *.mk]]] {
        lappend out {*}[comment_mentions [string range $f [string length $dir]+1 end] [slurp $f]]
    }
    set f [file join $dir .ci run]
    if {[file exists $f]} { lappend out {*}[ci_mentions .ci/run [slurp $f]] }
    return $out
}
# one make command per target of a mention: {target settings}
set inst {<cell> nis_gm <corner> tt <c> tt <temp> 27 <t> 27 <mode> nl <case> lin0}
proc commands {m} {
    lassign $m f l words
    set tg {}; set st {}
    foreach w $words {
        if {[string index $w 0] eq "-"} { continue }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*=} $w]} { lappend st $w } else { lappend tg $w }
    }
    if {![llength $tg]} { set tg {{}} }
    set out {}
    foreach t $tg { lappend out [list $t $st] }
    return $out
}

# --- the copy make -n runs in ---
proc stubcopy {dst} {
    global root
    file delete -force $dst
    set q [list $root]
    while {[llength $q]} {
        set d [lindex $q 0]; set q [lrange $q 1 end]
        foreach p [glob -nocomplain -directory $d * .*] {
            set t [file tail $p]
            if {$t in {. .. .git}} { continue }
            set rel [string range $p [string length $root]+1 end]
            if {$rel eq "build"} { continue }
            set to [file join $dst $rel]
            if {[file type $p] eq "directory"} { file mkdir $to; lappend q $p; continue }
            file mkdir [file dirname $to]
            if {$rel eq "Makefile" || $rel eq "mk/timed_sh" || [regexp {^mk/[^/]+\.mk$} $rel]} {
                file copy $p $to
            } else { close [open $to w] }
        }
    }
    file mkdir [file join $dst build log]
}
# make -n in $dir: {ok detail}
proc check {dir target settings} {
    set rc [catch {exec make -n -C $dir --no-print-directory {*}[expr {$target eq "" ? {} : [list $target]}] {*}$settings 2>@1} out]
    set shown [expr {$target eq "" ? "make" : "make $target"}]
    if {[llength $settings]} { append shown " $settings" }
    if {!$rc} { return [list 1 "$shown: make -n [llength [split [string trim $out] \n]] lines, exists"] }
    if {$target ne "" && [string first "No rule to make target '$target'." $out] >= 0} {
        return [list 0 "no such target"]
    }
    if {[regexp -line {No rule to make target '([^']*)', needed by '([^']*)'} $out -> p by]} {
        return [list 0 "$shown: prerequisite $p of $by has no rule"]
    }
    set first [lindex [regexp -all -inline -line {^.*(?:\*\*\*|rror).*$} $out] 0]
    return [list 0 "$shown: make -n failed: [expr {$first ne "" ? $first : [string range $out 0 200]}]"]
}
# check every mention in $ms in $dir; prints TARGETS lines unless quiet;
# returns the failed targets
proc run {dir ms {quiet 0}} {
    global inst
    set where [dict create]; set order {}
    foreach m $ms {
        foreach c [commands $m] {
            if {![dict exists $where $c]} { lappend order $c }
            dict lappend where $c "[lindex $m 0]:[lindex $m 1]"
        }
    }
    set failed {}
    foreach c $order {
        lassign $c t st
        set ws [dict get $where $c]
        set named "named in [lindex $ws 0][expr {[llength $ws] > 1 ? " and [expr {[llength $ws] - 1}] more" : ""}]"
        set tt [string map $inst $t]
        if {[regexp {<[^>]*>} $tt ph]} {
            set r [list 0 "placeholder $ph has no instance in checks/targets_test.tcl"]
        } else { set r [check $dir $tt $st] }
        lassign $r ok detail
        if {!$ok} { lappend failed $t }
        if {!$quiet} {
            puts "TARGETS [expr {$t eq "" ? "(default)" : $t}]: $named, $detail [expr {$ok ? "PASS" : "FAIL"}]"
        }
    }
    return [list [llength $order] $failed]
}

set ms [mentions $root]
if {[lindex $argv 0] eq "-list"} {
    foreach m $ms { puts "TARGET [lindex $m 2]: [lindex $m 0]:[lindex $m 1]" }
    exit 0
}
if {![llength $ms]} { stop "no make target named in README.md, docs/, Makefile, mk/ (the extraction found nothing)" }
if {[catch {exec make --version} v]} { stop "make not found: $v" }
foreach e {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES UGV_TIMELOG UGV_SIMLOG UGV_TARGET} { catch {unset ::env($e)} }
set t0 [clock milliseconds]
stubcopy [file join $work root]
lassign [run [file join $work root] $ms] ncmd failed
puts "TARGETS: $ncmd named targets in [llength $ms] places, [llength $failed] failed ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"

# --- planted: a comment naming a target that does not exist ---
set from "#   make badin "
set to   "#   make nokit-target "
set pdir [file join $work plant]
file mkdir [file join $root build fault]
set src [slurp [file join $root mk gate.mk]]
if {[string first $from $src] < 0} {
    set line "FAULT targets_missing NOT caught (the comment '$from' not found in mk/gate.mk: the planted copy could not be made)"
} else {
    stubcopy $pdir
    set fh [open [file join $pdir mk gate.mk] w]; puts -nonewline $fh [string map [list $from $to] $src]; close $fh
    lassign [run $pdir [comment_mentions mk/gate.mk [slurp [file join $pdir mk gate.mk]]] 1] pn pfailed
    set line [expr {"nokit-target" in $pfailed && [llength $pfailed] == 1
        ? "FAULT targets_missing caught by targets_test (mk/gate.mk copy naming make nokit-target: $pn targets checked, nokit-target FAIL)"
        : "FAULT targets_missing NOT caught (planted copy: $pn targets checked, failed: {$pfailed})"}]
}
set fh [open [file join $root build fault targets_missing.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {[llength $failed] > 0}]
