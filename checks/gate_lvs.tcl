#!/usr/bin/env tclsh
# gate_lvs.tcl: the LVS gate's own cases, just past its limit. The reading
# of a netgen report (flow/lvs_read.tcl, lvs::read, used by
# flow/layout_check.tcl) runs on netgen 1.5 reports; a case passes the gate
# only if every cell pair matches uniquely (no port or property errors, pins
# equivalent) and every term of the final result is clean.
#
# tests/cases/gate/lvs_*.rpt and lvs/<case>.rpt (no prefix): minimal copies
# of the clean rx_top report (build/layout/rx_top/lvs.rpt of a clean run,
# 2026-12: two kit black boxes, one sc_hd cell, nis_gm, mixer4, the top, the
# final result; lines kept verbatim), each with ONE item edited while every
# other pair and term stays clean; every edited block has the shape netgen
# 1.5.321 wrote on this project or on the small netlists of lvs/netgen/ (its
# strings checked in tclnetgen.so). The case wants exactly the items named
# below not clean, each for the reason given (a pattern on lvs_read's why):
#   lvs_clean      the clean copy: must pass (else every case is void)
#   lvs_sub_port   nis_gm "with port errors", pins "altered to match"
#   lvs_sub_prop   one property error in nis_gm, listed after the final result
#   lvs_pins       mixer4's pin lists "altered to match"
#   sub_net        mixer4 "Netlists do not match.": a net mismatch (NET
#                  fragments ip/in, equal device and net counts), flattened
#   sub_dev        nis_gm one nfet more in the layout ("Number of devices: 88
#                  **Mismatch**", NET and DEVICE fragments), flattened
#   sub_local      mixer4 "Networks match locally but not globally."
#                  (connections swapped, the block of lvs/real_local.rpt)
#   sub_sym        mixer4 "Netlists match with 2 symmetries."
#   sub_nores      mixer4 without a result line
#   pins_nomatch   mixer4 "Cell pin lists for mixer4 and mixer4 do not match."
#   pins_none      mixer4 without a pin comparison line
#   pins_empty     the sc_hd pair (second): "Attempt to match empty cell to
#                  non-empty cell."
#   classes        mixer4 "Unable to equate device classes mixer4 and mixer4."
#   bbox_one       the kit black box (first pair) a black box in circuit 2 only
#   top_port       the top (last pair) "with port errors" (a layout pin with
#                  "(no matching pin)") while netgen's final result reads
#                  "Circuits match uniquely." (as lvs/real_topport.rpt)
#   the final result's terms, every pair clean:
#   final_none     no "Final result:" (the report cut short)
#   final_nomatch  "Netlists do not match."
#   final_toppins  "Top level cell failed pin matching."
#   final_subfail  "Subcell(s) failed matching."
#   final_sym      "Circuits match with 2 symmetries."
#   final_prop     "Circuits match uniquely." + "Property errors were found."
#   final_port     "Circuits match uniquely with port errors." (also not
#                  "uniquely.": netgen writes no line with the one term alone)
#   final_proplist "The following cells had property errors: mixer4" (mixer4
#                  too)
#   final_faillist "Subcell(s) failed matching." + "The following subcells
#                  failed to match: mixer4(0) mixer4(1)" (mixer4 too)
#   nopairs        a final result and no cell comparison
# lvs/real_<case>.rpt: reports netgen wrote on the netlists of lvs/netgen/
# (`netgen -batch lvs "lay_X.spice top" "sch.spice top" sky130A_setup.tcl`):
#   real_clean, real_nopins (a subcell with no pins both sides): must pass;
#   real_net (nd2, a net), real_dev (inv, a device more), real_local (sym,
#   two nets swapped), real_topport (an extra top pin: the top "with port
#   errors", the final clean), real_toppins (a top pin renamed), real_prop
#   (inv, w), real_tprop (a top device's w): fail naming the pairs and terms.
# One line per case that must pass (GATE lvs_<case>: ... PASS|FAIL) and one
# planted fault per case that must fail, build/fault/gate_lvs_<case>.fault:
#   FAULT gate_lvs_<case> caught by lvs_read (<what failed>)   exactly the
#       items wanted are not clean, each for its reason, and lvs_clean passes
#   FAULT gate_lvs_<case> NOT caught (...)                      otherwise
# The planted min-for-max: a copy of lvs_read.tcl whose verdict passes a
# report if ANY item (cell pair or final result) is clean instead of all
# (build/gate/lvs/lvs_read_minmax.tcl: ok when the bad items are fewer than
# the pairs + 1; the patch tests/cases/patches/gate_lvs/minmax.patch applied
# by faults/plant.tcl), read in a child interpreter on the same cases, must
# get at least one case wrong -> FAULT gate_lvs_minmax caught; a patch that no
# longer applies -> NOT caught.
# Exit status 1 if a case is wrong or a fault not caught. Well under a second.
set root [file normalize [file join [file dirname [info script]] ..]]
set reader [file join $root flow lvs_read.tcl]
source $reader
set cases [file join $root tests cases gate]
set fdir [file join $root build fault]
set work [file join $root build gate lvs]
file mkdir $fdir $work

# case file want: want is {} (must pass) or a list {item pattern ...}: the
# items (cell pairs, "final", "report") that must be the only ones not clean
set table {
    clean          lvs_clean.rpt          {}
    sub_port       lvs_sub_port.rpt       {nis_gm {with port errors.*pin lists altered to match}}
    sub_prop       lvs_sub_prop.rpt       {nis_gm {with property errors} final {cells listed with property errors}}
    pins           lvs_pins.rpt           {mixer4 {^pin lists altered to match$}}
    sub_net        lvs/sub_net.rpt        {mixer4 {^Netlists do not match; flattened after not matching}}
    sub_dev        lvs/sub_dev.rpt        {nis_gm {^Netlists do not match; flattened after not matching}}
    sub_local      lvs/sub_local.rpt      {mixer4 {matches locally but not globally}}
    sub_sym        lvs/sub_sym.rpt        {mixer4 {^Netlists match with 2 symmetr}}
    sub_nores      lvs/sub_nores.rpt      {mixer4 {^no result line$}}
    pins_nomatch   lvs/pins_nomatch.rpt   {mixer4 {^pin lists do not match$}}
    pins_none      lvs/pins_none.rpt      {mixer4 {^no pin comparison$}}
    pins_empty     lvs/pins_empty.rpt     {sky130_fd_sc_hd__dfxtp_1 {^pin lists attempt to match empty cell}}
    classes        lvs/classes.rpt        {mixer4 {^device classes not equated$}}
    bbox_one       lvs/bbox_one.rpt       {sky130_fd_pr__cap_mim_m3_1 {a black box in circuit 2 only}}
    top_port       lvs/top_port.rpt       {rx_top {^Netlists match uniquely with port errors$}}
    final_none     lvs/final_none.rpt     {final {^no final result$}}
    final_nomatch  lvs/final_nomatch.rpt  {final {^not "Circuits match uniquely."$}}
    final_toppins  lvs/final_toppins.rpt  {final {^not "Circuits match uniquely."$}}
    final_subfail  lvs/final_subfail.rpt  {final {^not "Circuits match uniquely."$}}
    final_sym      lvs/final_sym.rpt      {final {^not "Circuits match uniquely."$}}
    final_prop     lvs/final_prop.rpt     {final {^property errors were found$}}
    final_port     lvs/final_port.rpt     {final {port errors$}}
    final_proplist lvs/final_proplist.rpt {mixer4 {listed with property errors after the final result} final {^cells listed with property errors$}}
    final_faillist lvs/final_faillist.rpt {mixer4 {listed as failed to match after the final result} final {subcells listed as failed to match$}}
    nopairs        lvs/nopairs.rpt        {report {^no cell comparison found$}}
    real_clean     lvs/real_clean.rpt     {}
    real_nopins    lvs/real_nopins.rpt    {}
    real_net       lvs/real_net.rpt       {nd2 {^Netlists do not match} top {^Netlists do not match} final {^not "Circuits}}
    real_dev       lvs/real_dev.rpt       {inv {^Netlists do not match} top {^Netlists do not match} final {^not "Circuits}}
    real_local     lvs/real_local.rpt     {sym {matches locally but not globally} top {matches locally but not globally} final {^not "Circuits}}
    real_topport   lvs/real_topport.rpt   {top {^Netlists match uniquely with port errors$}}
    real_toppins   lvs/real_toppins.rpt   {top {^pin lists altered to match$} final {^not "Circuits}}
    real_prop      lvs/real_prop.rpt      {inv {with property errors} final {^cells listed with property errors$}}
    real_tprop     lvs/real_tprop.rpt     {top {with property errors} final {property errors were found}}
}

# read a case with the reader loaded in interpreter $in ({} = this one)
proc reading {in file} {
    set path [file join $::cases $file]
    if {![file exists $path]} { return [list error "$path not found"] }
    if {$in eq ""} {
        set rc [catch {lvs::read $path} r]
    } else {
        set rc [catch {$in eval [list lvs::read $path]} r]
    }
    return [list [expr {$rc ? "error" : "ok"}] $r]
}
# judge a reading against want: {1 detail} if the case behaves, {0 detail} if not
proc judge {st r want} {
    if {$st ne "ok"} { return [list 0 "the report could not be read: $r"] }
    set bad [dict get $r bad]
    if {![llength $want]} {
        if {[dict get $r ok]} { return [list 1 [lvs::summary $r]] }
        return [list 0 "does not pass: [lvs::summary $r]"]
    }
    if {[dict get $r ok]} { return [list 0 "passes: [lvs::summary $r]"] }
    set got [lsort [dict keys $bad]]
    set exp [lsort [dict keys $want]]
    set parts {}
    foreach k $got { lappend parts "[expr {$k eq "final" ? "final result" : $k}]: [join [dict get $bad $k] {; }]" }
    set what [join $parts " | "]
    if {$got ne $exp} { return [list 0 "not clean: {$got}, want exactly {$exp}: $what"] }
    foreach {k pat} $want {
        if {![regexp -- $pat [join [dict get $bad $k] "; "]]} { return [list 0 "$k not for the wanted reason (/$pat/): $what"] }
    }
    return [list 1 $what]
}

set nbad 0
lassign [reading {} lvs_clean.rpt] cst cr
set good [expr {$cst eq "ok" && [dict get $cr ok]}]
foreach {c file want} $table {
    lassign [reading {} $file] st r
    lassign [judge $st $r $want] ok what
    set OK($c) $ok
    if {![llength $want]} {
        puts "GATE lvs_$c: [file tail $file] must pass: $what [expr {$ok ? "PASS" : "FAIL"}]"
        if {!$ok} { incr nbad }
        continue
    }
    if {$ok && $good} {
        set line "FAULT gate_lvs_$c caught by lvs_read ([file tail $file]: $what)"
    } elseif {!$good} {
        set line "FAULT gate_lvs_$c NOT caught (lvs_clean.rpt does not pass: the case is void)"
    } else {
        set line "FAULT gate_lvs_$c NOT caught ([file tail $file]: $what)"
    }
    if {![string match "*caught by*" $line]} { incr nbad }
    set fh [open [file join $fdir gate_lvs_$c.fault] w]; puts $fh $line; close $fh
    puts $line
}

# --- planted: any item clean passes the report (min for max over the items) ---
source [file join $root faults plant.tcl]
set mut [file join $work lvs_read_minmax.tcl]
if {[catch {plant::patch [file join $root tests cases patches gate_lvs minmax.patch] $reader $mut 1} m]} {
    set line "FAULT gate_lvs_minmax NOT caught (the planted copy could not be made: $m)"
} else {
    set in [interp create]
    $in eval [list source $mut]
    set wrong {}
    foreach {c file want} $table {
        lassign [reading $in $file] st r
        if {![lindex [judge $st $r $want] 0]} { lappend wrong $c }
    }
    interp delete $in
    set nreal [llength [lmap {c f w} $table {expr {$OK($c) ? [continue] : $c}}]]
    if {[llength $wrong] && !$nreal} {
        set line "FAULT gate_lvs_minmax caught by lvs_read (any item clean for all: [llength $wrong] of [expr {[llength $table] / 3}] cases wrong, e.g. [lrange $wrong 0 3])"
    } else {
        set line "FAULT gate_lvs_minmax NOT caught ([expr {$nreal ? "$nreal case(s) wrong with the real reader" : "the planted copy gets every case right"}])"
    }
}
if {![string match "*caught by*" $line]} { incr nbad }
set fh [open [file join $fdir gate_lvs_minmax.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {$nbad > 0}]
