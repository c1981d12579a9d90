#!/usr/bin/env tclsh
# ctrl_fault.tcl: planted fault "vc_bit_flip": one Vc code bit of the control
# logic flipped. A copy of cells/ctrl_reg.spice in build/fault/vc_bit_flip/
# has the holding flop of vc<FB> with Q and Q_N swapped, so the register
# drives the inverted bit: the patch tests/cases/patches/ctrl_fault/vc_bit_flip.patch
# applied by plant::patch (faults/plant.tcl; issue 34). A patch that no longer
# applies makes the fault NOT caught, naming the patch. Caught only if BOTH
#   1. the register check fails on it in both views, naming that bit (the good
#      netlist must pass: build/ctrl/ctrl_ctrl_short_{tr,xs}.pass, make
#      prerequisites), and
#   2. the suppression check fails: the word the faulty register leaves for
#      the tt 27 word of spec/codes.tcl (write f1 of tests/cases/ctrl_fault.seq,
#      transistor level) drives ctrl_dac into nis_gm (bench/ctrl/tb_ctrl_supp.spice,
#      bench/ctrl/ctrl_supp.tcl), and supp_blk must miss its limit in spec/table.tcl,
#      while the word the good register leaves (write g1 of ctrl_short, the
#      same tt 27 word) meets it in the same bench.
# Writes build/fault/vc_bit_flip.fault:
#   FAULT vc_bit_flip caught by register_check+supp_blk | FAULT vc_bit_flip NOT caught (...)
#
# Which bit: the tt 27 word is vc=40 (0.200 V, 101000), id=11. Inverting vc3
# (weight 8 LSB = 40 mV) gives vc=32 (0.160 V), where the code search at tt 27
# predicts about 13 dB (build/tune/nis_tt_27.txt): a fault the suppression
# check must see. vc2 is 0 in this word; flipping it (+20 mV, 0.220 V) leaves
# about 20 dB, at the limit: not a meaningful fault.
# The sweep step is 0.01 V of EMF/2 (STEP, make-test cost); at tt 27 it moved
# supp_blk by < 0.05 dB against the 0.005 V step.

source [file join [file dirname [info script]] .. bench ctrl ctrl_supp.tcl]
source [file join $::ROOT spec table.tcl]
source [file join $::ROOT faults plant.tcl]
set fb 3   ;# the bit tests/cases/patches/ctrl_fault/vc_bit_flip.patch flips
set bit vc$fb
set corner tt; set temp 27
set fdir [file join $::ROOT build fault vc_bit_flip]
file mkdir $fdir
set out [file join $::ROOT build fault vc_bit_flip.fault]

proc verdict {ok why} {
    global out
    set f [open $out w]
    puts $f [expr {$ok ? "FAULT vc_bit_flip caught by register_check+supp_blk" : "FAULT vc_bit_flip NOT caught ($why)"}]
    close $f
    puts "FAULTCHECK vc_bit_flip: [expr {$ok ? "caught" : "NOT caught"}] ($why)"
    exit 0
}
proc words_of {tag} {
    set p [file join $::ROOT build ctrl $tag.words]
    if {![file exists $p]} { verdict 0 "no register result $p" }
    set f [open $p]; set w [split [string trim [read $f]] \n]; close $f
    set r {}
    foreach l $w { dict set r [lindex $l 0] [lindex $l 1] }
    return $r
}
proc limit_ok {value} { spec::meets supp_blk $value }

if {[catch {
    # the good netlist must have passed the register check in both views
    foreach v {tr xs} {
        if {![file exists [file join $::ROOT build ctrl ctrl_ctrl_short_$v.pass]]} {
            verdict 0 "the register check did not pass on the good netlist in view $v"
        }
    }
    lassign [codes::lookup $corner $temp] cvc cid
    set want [format %0[ctrlword::nbits]b [ctrlword::pack 1 [ctrlword::code_of id $cid] [ctrlword::code_of vc $cvc]]]
    set good [dict get [words_of ctrl_ctrl_short_tr] g1]
    if {$good ne $want} { verdict 0 "write g1 of ctrl_short left $good, not the $corner $temp word $want" }
    if {[string index $want [expr {[ctrlword::nbits] - 1 - $fb}]] ne "1"} {
        verdict 0 "the $corner $temp word $want has $bit = 0: the flip would raise Vc; re-pick the bit"
    }

    # the planted copy (the patch swaps Q and Q_N of XH3, the holding flop of vc3)
    if {[catch {plant::patch [file join $::ROOT tests cases patches ctrl_fault vc_bit_flip.patch] \
                    [file join $::ROOT cells ctrl_reg.spice] [file join $fdir ctrl_reg.spice]} msg]} {
        verdict 0 "could not plant: $msg"
    }
    # the patch is written for one bit: it must be $bit's flop that it swapped
    set f [open [file join $fdir ctrl_reg.spice]]; set t [read $f]; close $f
    if {![regexp -line "^XH\\d+ \[^\n\]* ${bit}_b $bit sky130_fd_sc_hd__dfrbp_1\$" $t]} {
        verdict 0 "could not plant: the patch vc_bit_flip.patch does not swap the holding flop of $bit"
    }

    set caught {}
    foreach {v case} {xs ctrl_short tr ctrl_fault} {
        set rc [catch {exec [info nameofexecutable] [file join $::ROOT bench ctrl ctrl_reg_check.tcl] run $case DVIEW=$v \
            CELLDIR=$fdir TAG=fault_vc_bit_flip_$v TCK=5e-9 2>@1} msg]
        if {!$rc} { verdict 0 "register check passed with $bit flipped (view $v)" }
        if {![regexp "bit $bit " $msg]} { verdict 0 "register check failed in view $v but not on $bit: [lindex [split $msg \n] 0]" }
        lappend caught "$v: [lindex [regexp -inline -line "^.*bit $bit .*\$" $msg] 0]"
    }
    puts "register check: [join $caught "; "]"
    # the word the faulty register left for the tt 27 word
    set bad [dict get [words_of fault_vc_bit_flip_tr] f1]
    set badxs [dict get [words_of fault_vc_bit_flip_xs] g1]
    if {$bad ne $badxs} { verdict 0 "faulty register: views differ for the $corner $temp word: tr $bad, xs $badxs" }
    if {![regexp {^[01]+$} $bad]} { verdict 0 "faulty register left an undefined word '$bad'" }

    set d [bench::settings [list CORNER=$corner TEMP=$temp TAG=fault_vc_bit_flip_supp]]
    dict set d STEP 0.01
    set r [ctrlsupp::run $d [list [list good $good] [list faulty $bad]]]
    foreach w {good faulty} { puts [ctrlsupp::line $w [dict get $r $w]] }
    set sg [dict get $r good supp]; set sb [dict get $r faulty supp]
    set lim [dict get $::spec::R(supp_blk) limit]
    set nums [format "good %s: %s dB, faulty %s (Vc %.4f V from the DAC): %s dB, limit %s" \
        [dict get $r good code] $sg [dict get $r faulty code] [dict get $r faulty vc_dac] $sb $lim]
    if {![limit_ok $sg]} { verdict 0 "the good word fails supp_blk too: $nums" }
    if {[limit_ok $sb]} { verdict 0 "supp_blk meets its limit with the flipped bit: $nums" }
    verdict 1 "register check names $bit in tr and xs; supp_blk $nums"
} msg]} {
    verdict 0 "the fault run failed: $msg"
}
