#!/usr/bin/env tclsh
# rx_fault.tcl: planted faults caught end to end, in the receiver's SIR bench
# (bench/rx/rx_bench.tcl), at tt 27 C. Each fault runs on a copy of one cell in
# build/fault/rx_<name>/, under its own run names (RXNAME=f<name>_), and counts
# as caught only if the good receiver passed the same check in the same make
# run (build/meas/test/rx_sir_tt.27.meas, a prerequisite).
#
#   offset_half  nis_gm with the devices that set the offset of one offset pair
#                (XMVNA, XMVPC: its Vc sink and source) at half width, the
#                cell-level fault of faults/nis_fault.tcl: the same patch,
#                tests/cases/patches/nis_fault/offset_half.patch, applied by
#                plant::patch (faults/plant.tcl) to a copy of
#                cells/nis_gm.spice (a patch that no longer applies: NOT
#                caught, naming it). The linear and the
#                nonlinear run with the blocker are repeated on the copy, and
#                supp_blk (blocker level linear minus nonlinear) must FAIL.
#   vc_bit_flip  ctrl_reg with the holding flop of vc3 driving the inverted bit
#                (the copy faults/ctrl_fault.tcl plants with the patch
#                tests/cases/patches/ctrl_fault/vc_bit_flip.patch): the word written
#                through rx_top's register must read back wrong (the register
#                check, REGWRITE), and the nonlinear run with the word the
#                faulty register holds must FAIL supp_blk against the good
#                linear run.
# The faulty runs start cold, as the good ones do (issue 31: the receiver
# settles within the short form's start-up), and must pass the same
# settledness gate as the good ones.
# Writes build/fault/rx_<name>.fault with one line:
#   FAULT rx_<name> caught by <checks> | FAULT rx_<name> NOT caught (<why>)

set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT spec table.tcl]
source [file join $::ROOT bench rx rx_fit.tcl]
source [file join $::ROOT faults plant.tcl]
source [file join $::ROOT spec conventions.tcl]
# the faulty runs are read for the blocker only (supp_blk): the nonlinear one
# takes the short form's 0.6 us window, not the 1.0 us the good nonlinear run
# needs for its wanted tone (bench/rx/rx_bench.tcl settings)
set twin_blk TWIN=[expr {[dict get $conv::settle short_twin] * 1e-6}]

set name [lindex $argv 0]
set out [file join $::ROOT build fault rx_$name.fault]
file mkdir [file dirname $out]
set tcl [info nameofexecutable]
set rxb [file join $::ROOT bench rx rx_bench.tcl]
set at {CORNER=tt TEMP=27 LEN=short}

proc verdict {ok why} {
    global out name
    set line [expr {$ok ? "FAULT rx_$name caught by $why" : "FAULT rx_$name NOT caught ($why)"}]
    set f [open $out w]; puts $f $line; close $f
    puts $line
    exit 0
}
# the dict a run left (build/rx/short/<prefix>tt_27_sch_<case>.res)
proc res {prefix case} {
    set p [file join $::ROOT build rx short ${prefix}tt_27_sch_$case.res]
    if {![file exists $p]} { verdict 0 "measurement missing: $p" }
    set f [open $p]; set r [read $f]; close $f
    return $r
}
proc blk {r} { rxfit::db [dict get $r blocker_i] }
# run rx_bench.tcl; returns {rc output}
proc rxrun {args} {
    global tcl rxb
    set rc [catch {exec $tcl $rxb {*}$args 2>@1} msg]
    puts $msg
    return [list $rc $msg]
}

if {[catch {
    # the good receiver must have met supp_blk at tt 27 in this run
    set gm [file join $::ROOT build meas test rx_sir_tt.27.meas]
    if {![file exists $gm]} { verdict 0 "no good-receiver SIR result $gm" }
    set f [open $gm]; set gl [read $f]; close $f
    if {![regexp -line {^supp_blk .* value=(\S+)} $gl -> gsupp]} { verdict 0 "no supp_blk in $gm" }
    if {![spec::meets supp_blk $gsupp]} { verdict 0 "the good receiver fails supp_blk too ($gsupp dB)" }
    set lim [dict get $::spec::R(supp_blk) limit]
    switch -- $name {
        offset_half {
            set dir [file join $::ROOT build fault rx_$name]
            file mkdir $dir
            plant::patch [file join $::ROOT tests cases patches nis_fault offset_half.patch] \
                [file join $::ROOT cells nis_gm.spice] [file join $dir nis_gm.spice]
            set p f${name}_
            # the register is not faulted: the words the good run read back
            foreach m {lin nl} {
                set wf [file join $::ROOT build rx short tt_27_sch_word_$m.txt]
                if {![file exists $wf]} { verdict 0 "no word read back for the good receiver: $wf" }
                set f [open $wf]; set word($m) [lindex [read $f] 0]; close $f
            }
            foreach {case args} [list lin_0 "MODE=lin PB=0 WORD=$word(lin)" nl_0 "MODE=nl PB=0 WORD=$word(nl) $twin_blk"] {
                lassign [rxrun run $case {*}$at {*}$args CELLDIR=$dir RXNAME=$p WARM=0] rc msg
                if {$rc} { verdict 0 "the faulty $case run failed: [lindex [split $msg \n] end]" }
            }
            set s [expr {[blk [res $p lin_0]] - [blk [res $p nl_0]]}]
            set nums [format "supp_blk %.2f dB with the fault, %.2f dB good, limit %s" $s $gsupp $lim]
            if {[spec::meets supp_blk $s]} { verdict 0 "supp_blk meets its limit with the fault: $nums" }
            verdict 1 "supp_blk (SIR bench, $nums)"
        }
        vc_bit_flip {
            set dir [file join $::ROOT build fault vc_bit_flip]
            if {![file exists [file join $dir ctrl_reg.spice]]} { verdict 0 "no planted register $dir/ctrl_reg.spice (make ctrl_fault plants it)" }
            set p f${name}_
            lassign [rxrun write {*}$at MODE=nl CELLDIR=$dir RXNAME=$p] rc msg
            if {!$rc} { verdict 0 "the register check passed with vc3 flipped: $msg" }
            if {![regexp {REGWRITE [^\n]*DIFFERS} $msg hit]} { verdict 0 "the write failed without a read-back: [lindex [split $msg \n] end]" }
            lassign [rxrun run nl_0 {*}$at MODE=nl PB=0 RXNAME=$p WARM=0 $twin_blk] rc msg
            if {$rc} { verdict 0 "the nonlinear run with the faulty word failed: [lindex [split $msg \n] end]" }
            set s [expr {[blk [res "" lin_0]] - [blk [res $p nl_0]]}]
            set nums [format "supp_blk %.2f dB with the word the faulty register holds, %.2f dB good, limit %s" $s $gsupp $lim]
            if {[spec::meets supp_blk $s]} { verdict 0 "supp_blk meets its limit with the flipped bit: $nums" }
            verdict 1 "register_check+supp_blk (REGWRITE read back a different word; SIR bench: $nums)"
        }
        default { error "unknown fault '$name' (offset_half, vc_bit_flip)" }
    }
} msg]} {
    verdict 0 "the fault run failed: $msg"
}
