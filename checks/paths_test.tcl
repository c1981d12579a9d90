#!/usr/bin/env tclsh
# paths_test.tcl: every project path the project's text names resolves (issue
# 32, make paths-test, part of gate-test). Static: nothing is built.
#
# usage: tclsh checks/paths_test.tcl ?-list?
#   -list   print every path named (PATH <path>: <file>:<line>) and stop
#
# Where a path counts as named: README.md, every docs/**/*.md (current
# reports and dated notes), the Makefile and mk/*.mk, the plans (spec/plan_*.tcl
# and the role folders' plan_*.tcl), spec/*.tcl, cells/*.spice and
# layout/*.tcl (in those, their comment lines): a word that starts with one of the project's folders
# (analysis bench cells checks docs faults flow layout mk report spec tests)
# and a slash, not inside another path (../shared/..., the kit under $PDK_ROOT, build/...
# are not the project's). Trailing punctuation and a #section are cut;
# <placeholder> and * match any name, {a,b} either; a path resolves when at
# least one file or folder matches it.
# Prints "PATHS <path>: named in <file>:<line> ..., <n> match(es) PASS|FAIL" for
# each path that does not resolve (PASS lines only with -all), then
# "PATHS: N paths named in M places, K failed"; exit 1 if any failed, 2 on bad
# input (a source file missing or nothing found at all).
#
# Planted (FAULT paths_missing): a copy of README.md's text with one path
# changed to a made-up one (bench/nokit/tb_nokit.spice) must FAIL naming it
# alone; the extraction run on a text without paths must find none (so
# that an extraction broken into finding nothing stops, never passes); and
# the check run on a tree without README.md must stop with exit 2.
set root [file normalize [file join [file dirname [info script]] ..]]
# -root DIR: read another tree (the planted case below: one without README.md)
if {[lindex $argv 0] eq "-root"} { set root [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
proc stop {m} { puts stderr "paths_test: $m"; exit 2 }
proc slurp {f} {
    if {[catch {open $f} fh]} { stop "cannot read $f: $fh" }
    set t [read $fh]; close $fh; return $t
}
set dirs {analysis bench cells checks docs faults flow layout mk report spec tests}

# the files whose text is read
proc sources {root} {
    set out [list README.md Makefile]
    foreach pat {mk/*.mk spec/*.tcl cells/*.spice layout/*.tcl bench/*/plan_*.tcl flow/plan_*.tcl checks/plan_*.tcl} {
        foreach f [lsort [glob -nocomplain -directory $root -types f $pat]] {
            lappend out [string range $f [expr {[string length $root] + 1}] end]
        }
    }
    # docs/ and every folder under it
    set stack [list docs]
    while {[llength $stack]} {
        set d [lindex $stack 0]; set stack [lrange $stack 1 end]
        foreach f [lsort [glob -nocomplain -directory [file join $root $d] -types f *.md]] { lappend out $d/[file tail $f] }
        foreach s [lsort [glob -nocomplain -directory [file join $root $d] -types d *]] { lappend stack $d/[file tail $s] }
    }
    return $out
}

# {path line} of each path named in text
proc extract {text} {
    global dirs
    set re "(?:^|\[^A-Za-z0-9_./\$-\])((?:[join $dirs |])/\[A-Za-z0-9_./<>*{},+-\]*)"
    set out {}
    foreach {all p} [regexp -all -inline -indices $re $text] {
        set s [string range $text {*}$p]
        # a #section and trailing punctuation are not part of the path
        regsub {#.*$} $s {} s
        regsub {[.,:;)]+$} $s {} s
        # "{a,b}" only where it opens in this word
        if {[string first "\{" $s] < 0} { regsub {[{},]+$} $s {} s }
        set line [expr {[regexp -all {\n} [string range $text 0 [lindex $p 0]]] + 1}]
        lappend out [list $s $line]
    }
    return $out
}
# how many files or folders the path matches
proc matches {root p} {
    set g [regsub -all {<[^>]*>} $p *]
    set g [string trimright $g /]
    if {$g eq ""} { return 0 }
    return [llength [glob -nocomplain -directory $root $g]]
}
# check the named paths: returns {npaths nplaces failed}; prints FAIL lines
proc check {root named {quiet 0}} {
    set where [dict create]
    foreach n $named {
        lassign $n p f l
        dict lappend where $p "$f:$l"
    }
    set failed {}
    dict for {p w} $where {
        set k [matches $root $p]
        set ok [expr {$k > 0}]
        if {!$ok} { lappend failed $p }
        if {!$quiet && (!$ok || $::all)} {
            set shown [lrange $w 0 3]
            if {[llength $w] > 4} { lappend shown "and [expr {[llength $w] - 4}] more" }
            puts "PATHS $p: named in [join $shown {, }], $k match[expr {$k == 1 ? "" : "es"}] [expr {$ok ? "PASS" : "FAIL"}]"
        }
    }
    return [list [dict size $where] [llength $named] $failed]
}

set ::all [expr {"-all" in $argv}]
set named {}
foreach rel [sources $root] {
    set p [file join $root $rel]
    if {![file exists $p]} { stop "$rel missing" }
    set text [slurp $p]
    # in the Makefile, mk/, spec/, the plans, cells/ and layout/ the comments
    # are the text (a recipe or code line builds its paths from variables);
    # the other lines are blanked, so that line numbers stay
    if {[file extension $rel] ne ".md"} {
        set text [join [lmap l [split $text \n] { expr {[regexp {^\s*[#*]} $l] ? $l : ""} }] \n]
    }
    foreach x [extract $text] { lappend named [list {*}$x $rel] }
}
set named [lmap n $named { lassign $n p l f; list $p $f $l }]
if {[lindex $argv 0] eq "-list"} {
    foreach n $named { lassign $n p f l; puts "PATH $p: $f:$l" }
    exit 0
}
if {![llength $named]} { stop "no project path named in README.md, docs/, Makefile, mk/, the plans, spec/, cells/, layout/ (the extraction found nothing)" }
lassign [check $root $named] np nn failed
puts "PATHS: $np paths named in $nn places, [llength $failed] failed"

# --- planted: a made-up path in a copy of README.md's text; a text without paths ---
file mkdir [file join $root build fault]
set readme [slurp [file join $root README.md]]
set first [lindex [extract $readme] 0 0]
if {$first eq "" || [matches $root $first] == 0} {
    set line "FAULT paths_missing NOT caught (README.md names no resolving path to change: the planted copy could not be made)"
} else {
    set idx [string first $first $readme]
    set planted [string replace $readme $idx [expr {$idx + [string length $first] - 1}] bench/nokit/tb_nokit.spice]
    set pn [lmap x [extract $planted] { list {*}$x README.md }]
    set pn [lmap n $pn { lassign $n p l f; list $p $f $l }]
    lassign [check $root $pn 1] pnp pnn pfailed
    set none [extract "a text that names no path: bench alone, checks, docs and ../shared/BRIEF.md, build/meas/test"]
    # a tree without README.md: the check cannot run and must stop (exit 2)
    set nodir [file join $root build paths_test noreadme]
    file delete -force $nodir; file mkdir $nodir
    set mrc [catch {exec tclsh [info script] -root $nodir 2>@1} mout]
    set mcode [expr {$mrc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}]
    set line [expr {$pfailed eq {bench/nokit/tb_nokit.spice} && [llength $none] == 0 && $mcode == 2 && [string match "*README.md missing*" $mout]
        ? "FAULT paths_missing caught by paths_test (README.md copy naming bench/nokit/tb_nokit.spice for $first: $pnp paths checked, that one FAIL; a text without paths: none found; a tree without README.md: exit 2, README.md missing)"
        : "FAULT paths_missing NOT caught (planted copy: $pnp paths checked, failed: {$pfailed}; a text without paths found: {$none}; a tree without README.md: exit $mcode, [lindex [split $mout \n] 0])"}]
}
set fh [open [file join $root build fault paths_missing.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {[llength $failed] > 0}]
