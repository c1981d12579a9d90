#!/usr/bin/env tclsh
# lvs_read.tcl: read a netgen LVS report (lvs.rpt, `netgen -batch lvs ...`)
# cell pair by cell pair, not only its last lines.
#
# Netgen compares a hierarchical netlist bottom-up: each cell pair in turn
# (the kit's devices as black boxes, the kit's sc_hd cells, each project
# subcircuit, the top last), then writes "Final result:". A subcircuit can
# match "with port errors" (an extra pin on one side; netgen adds a proxy pin
# and goes on), with property errors, or with its pin lists "altered to
# match", while the final result still reads "Circuits match uniquely." and
# the top's pin lists are equivalent (seen on rx_top: nis_gm with port errors;
# a property error in a subcircuit is only listed after the final result as
# "The following cells had property errors:", without "Property errors were
# found."). So every pair is read:
#   - its result line: "Netlists match uniquely." is clean; "... with port
#     errors", "... with property errors", "... with port and property
#     errors", "Netlists match with N symmetries", "Netlists do not match."
#     are not; a black-box pair ("Circuit 1 cell A and Circuit 2 cell B are
#     black boxes.") has no result line and is judged by its pins;
#   - its pins: "Cell pin lists are equivalent." or "Cells have no pins" is
#     clean; "altered to match", "do not match", an empty cell against a
#     non-empty one, "cannot match pins" are not;
#   - property errors (in its result line or listed after the final result),
#     "Flattening non-matched subcircuits" (netgen gave up on the pair and
#     compares its contents one level up), a black box on one side only,
#     "Unable to equate device classes", "match locally but not globally";
#   - and the final result must say "Circuits match uniquely." with no
#     property errors, failed pin matching or failed subcells.
#
# usage as a proc:   source flow/lvs_read.tcl; set r [lvs::read lvs.rpt]
#   returns a dict: ok 0|1, pairs {name {result .. pins .. problems {..}} ...}
#   (name: the layout cell, "A/B" if the two names differ; in report order,
#   the top last), bad {name {problem ..} ...} (the pairs that are not clean,
#   "final" for the final result), final <final result text>, npairs <n>.
#   lvs::summary $r gives one line for the LAYOUT <cell> lvs: verdict.
# usage on a saved report:   tclsh flow/lvs_read.tcl build/layout/rx_top/lvs.rpt
#   prints one line per pair and the summary; exit 0 clean, 1 not, 2 unreadable.

namespace eval lvs {}

proc lvs::read {path} {
    set fh [open $path]; set text [::read $fh]; close $fh
    return [lvs::parse $text]
}

proc lvs::parse {text} {
    set order {}              ;# pair names in report order
    array set P {}            ;# name -> dict
    set cur ""
    set final ""; set infinal 0; set inprop 0; set infail 0
    set propcells {}; set failcells {}
    set lines [split $text \n]
    foreach line $lines {
        if {$infinal} {
            # everything after "Final result:" belongs to the final result,
            # with the lists of cells that had property errors / failed
            if {[regexp {^The following cells had property errors:} $line]} { set inprop 1; set infail 0; append final " " [string trim $line]; continue }
            if {[regexp {^The following subcells failed to match:} $line]} { set infail 1; set inprop 0; append final " " [string trim $line]; continue }
            if {($inprop || $infail) && [regexp {^\s+(\S.*)$} $line -> c]} {
                foreach c [split [string trim $c]] {
                    # matcherr entries read name(file)
                    regsub {\(\d+\)$} $c "" c
                    if {$c eq ""} continue
                    if {$inprop} { lappend propcells $c } else { lappend failcells $c }
                }
                append final " " [string trim $line]
                continue
            }
            set inprop 0; set infail 0
            if {[string trim $line] ne "" && [string trim $line] ne "."} { append final " " [string trim $line] }
            continue
        }
        if {[regexp {^Final result:(.*)$} $line -> rest]} {
            set infinal 1; set final [string trim $rest]; continue
        }
        # a pair starts (or is named again) by its table header
        if {[regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)} $line -> a b]} {
            set cur [lvs::pair P order $a $b]; continue
        }
        if {[regexp {^Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes\.} $line -> a b]} {
            set cur [lvs::pair P order $a $b]
            dict set P($cur) result "black boxes"
            continue
        }
        if {[regexp {^Circuit ([12]) cell (\S+) is a black box; will not flatten} $line -> k c]} {
            set n [lvs::pair P order $c $c]
            dict lappend P($n) problems "a black box in circuit $k only"
            continue
        }
        if {[regexp {^Netlists (match uniquely|match with \d+ symmetr\S*|do not match)(.*?)\.?\s*$} $line -> what more]} {
            if {$cur eq ""} { set cur [lvs::pair P order ? ?] }
            set res "$what[string trimright $more .]"
            dict set P($cur) result $res
            if {[string first "property errors" $res] >= 0} { dict set P($cur) prop 1 }
            continue
        }
        if {[regexp {^\s*\S.* circuit1: .* circuit2: } $line] && $cur ne ""} {
            # a property difference under the result line
            dict set P($cur) prop 1
            dict lappend P($cur) propdiff [string trim $line]
            continue
        }
        if {[regexp {^Cell pin lists are equivalent\.} $line]} {
            if {$cur eq ""} { set cur [lvs::pair P order ? ?] }
            dict set P($cur) pins equivalent; continue
        }
        if {[regexp {^Cells have no pins;} $line]} {
            if {$cur eq ""} { set cur [lvs::pair P order ? ?] }
            dict set P($cur) pins "no pins"; continue
        }
        if {[regexp {^Cell pin lists for (\S+) and (\S+) (altered to match|do not match)\.} $line -> a b how]} {
            set n [lvs::pair P order $a $b]
            dict set P($n) pins $how; continue
        }
        if {[regexp {^(Attempt to match empty cell to non-empty cell|Pin lists are different length, cannot match pins|Device classes are different, cannot match pins)} $line -> how]} {
            if {$cur eq ""} { set cur [lvs::pair P order ? ?] }
            dict set P($cur) pins [string tolower $how 0 0]; continue
        }
        if {[regexp {^Unable to equate device classes (\S+) and (\S+)} $line -> a b]} {
            # netgen ends the line with a period ("... classes A and B."):
            # not part of the name, else a new pair "A/B." is made
            set n [lvs::pair P order $a [string trimright $b .]]
            dict lappend P($n) problems "device classes not equated"; continue
        }
        if {[regexp {^\s*Flattening non-matched subcircuits (\S+)} $line -> a]} {
            set n [expr {[info exists P($a)] ? $a : $cur}]
            if {$n eq ""} { set n [lvs::pair P order $a $a] }
            dict lappend P($n) problems "flattened after not matching"; continue
        }
        if {[regexp {^\s*Continuing with black-boxed subcircuits (\S+)} $line -> a]} {
            set n [lvs::pair P order $a $a]
            dict lappend P($n) problems "black-boxed after not matching"; continue
        }
        if {[regexp {Networks match locally but not globally} $line] && $cur ne ""} {
            dict lappend P($cur) problems "matches locally but not globally"; continue
        }
    }
    # property errors listed after the final result
    foreach c $propcells {
        if {![info exists P($c)]} { lvs::pair P order $c $c }
        if {![dict get $P($c) prop]} { dict set P($c) prop 1 }
        dict lappend P($c) problems "listed with property errors after the final result"
    }
    foreach c $failcells {
        if {![info exists P($c)]} { lvs::pair P order $c $c }
        dict lappend P($c) problems "listed as failed to match after the final result"
    }
    # judge each pair
    set pairs {}; set bad {}
    foreach n $order {
        set d $P($n)
        set why [dict get $d problems]
        set res [dict get $d result]
        set pins [dict get $d pins]
        if {$res eq ""} {
            set why [linsert $why 0 "no result line"]
        } elseif {$res ni {"match uniquely" "black boxes"}} {
            set why [linsert $why 0 "Netlists $res"]
        } elseif {[dict get $d prop]} {
            set why [linsert $why 0 "property errors"]
        }
        if {$pins eq ""} {
            lappend why "no pin comparison"
        } elseif {$pins ni {equivalent "no pins"}} {
            lappend why "pin lists $pins"
        }
        if {[dict get $d prop] && [llength [dict get $d propdiff]]} {
            lappend why "[llength [dict get $d propdiff]] property difference(s), first: [lindex [dict get $d propdiff] 0]"
        }
        dict set d problems $why
        lappend pairs $n $d
        if {[llength $why]} { lappend bad $n $why }
    }
    # the final result
    set fwhy {}
    if {$final eq ""} {
        lappend fwhy "no final result"
    } else {
        if {![regexp {Circuits match uniquely\.} $final]} { lappend fwhy "not \"Circuits match uniquely.\"" }
        foreach {re what} {
            {Property errors were found} "property errors were found"
            {port errors} "port errors"
            {The following cells had property errors} "cells listed with property errors"
            {The following subcells failed to match} "subcells listed as failed to match"
        } {
            if {[regexp $re $final]} { lappend fwhy $what }
        }
    }
    if {[llength $fwhy]} { lappend bad final $fwhy }
    if {![llength $order]} { lappend bad report [list "no cell comparison found"] }
    return [dict create ok [expr {[llength $bad] == 0}] pairs $pairs bad $bad \
        final $final npairs [llength $order]]
}

# name of the pair a b (created on first sight): the layout cell's name, or
# "a/b" if the two differ
proc lvs::pair {Pvar ordervar a b} {
    upvar 1 $Pvar P $ordervar order
    set n [expr {$a eq $b ? $a : "$a/$b"}]
    if {![info exists P($n)]} {
        set P($n) [dict create result "" pins "" prop 0 propdiff {} problems {}]
        lappend order $n
    }
    return $n
}

# one line for the LAYOUT <cell> lvs: verdict
proc lvs::summary {r} {
    set n [dict get $r npairs]
    set final [dict get $r final]
    if {$final eq ""} { set final "none" }
    if {[dict get $r ok]} {
        return "$n of $n cell pairs match uniquely, no property errors, pins equivalent; final: $final"
    }
    set names {}; set parts {}
    foreach {c why} [dict get $r bad] {
        if {$c in {final report}} continue
        lappend names $c
        lappend parts "$c ([join $why {; }])"
    }
    set s ""
    if {[llength $names]} {
        set s "[llength $names] of $n cell pairs not clean: [join $parts {, }]; "
    }
    append s "final: $final"
    if {[dict exists [dict get $r bad] final]} { append s " ([join [dict get [dict get $r bad] final] {; }])" }
    if {[dict exists [dict get $r bad] report]} { append s " ([join [dict get [dict get $r bad] report] {; }])" }
    return $s
}

# run on a saved report
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} { puts stderr "usage: tclsh flow/lvs_read.tcl lvs.rpt"; exit 2 }
    if {[catch {lvs::read [lindex $::argv 0]} r]} { puts "LVS: cannot read: $r"; exit 2 }
    foreach {n d} [dict get $r pairs] {
        set why [dict get $d problems]
        puts [format "%-34s %-40s pins %-18s %s" $n \
            [expr {[dict get $d result] eq "" ? "-" : [dict get $d result]}] \
            [expr {[dict get $d pins] eq "" ? "-" : [dict get $d pins]}] \
            [expr {[llength $why] ? "NOT CLEAN: [join $why {; }]" : "clean"}]]
    }
    puts "LVS [expr {[dict get $r ok] ? "PASS" : "FAIL"}]: [lvs::summary $r]"
    exit [expr {[dict get $r ok] ? 0 : 1}]
}
