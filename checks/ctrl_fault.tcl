#!/usr/bin/env tclsh
# ctrl_fault.tcl: planted fault "vc_bit_flip": one Vc code bit of the control
# logic flipped. A copy of cells/ctrl_reg.spice in build/fault/vc_bit_flip/
# has the holding flop of vc<FB> with Q and Q_N swapped, so the register
# drives the inverted bit. The register check must fail on it in both views,
# naming that bit; the good netlist must pass (the make prerequisite
# ctrl_reg_test; its result files are read here).
# Writes build/fault/vc_bit_flip_register.fault:
#   FAULT vc_bit_flip caught by register_check | FAULT vc_bit_flip NOT caught
#
# For the suppression half (needs nis_gm, not wired yet): with FB=2 the
# ivc_nl current is off by 4 LSB = 12.5 uA (Vc off by 25 mV through the
# 2 kohm of nis_gm): +12.5 uA when the word has vc2=0, -12.5 uA when vc2=1,
# in nonlinear mode only (in linear mode ivc_nl is gated off). Wire it as
# ctrl_reg (CELLDIR=build/fault/vc_bit_flip) -> ctrl_dac -> nis_gm with the
# corner's Vc code and require the suppression bench to fail.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec ctrl_word.tcl]
set fb 2
set bit vc$fb
set fdir [file join $root build fault vc_bit_flip]
file mkdir $fdir
set out [file join $root build fault vc_bit_flip_register.fault]

proc verdict {ok why} {
    global out
    set f [open $out w]
    puts $f [expr {$ok ? "FAULT vc_bit_flip caught by register_check" : "FAULT vc_bit_flip NOT caught"}]
    close $f
    puts "FAULTCHECK vc_bit_flip: [expr {$ok ? "caught" : "NOT caught"}] ($why)"
    exit 0
}

# the good netlist must have passed the register check in both views
foreach v {tr xs} {
    if {![file exists [file join $root build ctrl ctrl_ctrl_short_$v.pass]]} {
        verdict 0 "the register check did not pass on the good netlist in view $v"
    }
}

set f [open [file join $root cells ctrl_reg.spice]]; set t [read $f]; close $f
set n [regsub -line "^(XH\\d+ \[^\n\]* )$bit ${bit}_b (sky130_fd_sc_hd__dfrbp_1)\$" $t "\\1${bit}_b $bit \\2" t]
if {$n != 1} { verdict 0 "could not plant: holding flop of $bit not found in cells/ctrl_reg.spice" }
set f [open [file join $fdir ctrl_reg.spice] w]; puts -nonewline $f $t; close $f

set caught {}
foreach {v case} {xs ctrl_short tr ctrl_fault} {
    set rc [catch {exec [info nameofexecutable] [file join $root checks ctrl_reg_check.tcl] run $case DVIEW=$v \
        CELLDIR=$fdir TAG=fault_vc_bit_flip_$v TCK=5e-9 2>@1} msg]
    if {!$rc} { verdict 0 "register check passed with $bit flipped (view $v)" }
    if {![regexp "bit $bit " $msg]} { verdict 0 "register check failed in view $v but not on $bit: [lindex [split $msg \n] 0]" }
    lappend caught "$v: [lindex [regexp -inline -line "^.*bit $bit .*\$" $msg] 0]"
}
verdict 1 [join $caught "; "]
