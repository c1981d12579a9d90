#!/usr/bin/env tclsh
# gate_cases.tcl: the edge cases of two more gates with a limit (issue 14):
#   budget   the time-point gate (checks/sim_budget.tcl) on the ledgers of
#            tests/cases/gate/budget/cases.tcl: at its limits it passes, one
#            iteration or one time point past fails, a stage with no limit
#            fails, a malformed ledger stops it (exit 2)
#   opcheck  the receiver small-signal bench's operating-point ranges
#            (checks/rx_bench.tcl rx::opcheck) on the receiving point of
#            tests/cases/rx_op_good.tsv with one column moved just inside and
#            just past each bound (I_vdda 1-20 mA, nis_gm outputs 0.5-1.3 V,
#            TIA outputs 0.4-1.4 V): inside accepted, past refused
#   regwrite the REGWRITE comparison (rx::wordcheck): one bit off refused
# Prints "GATE <case> ... PASS|FAIL"; exit 1 if one fails.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build gate cases]
file delete -force $work; file mkdir $work
set nbad 0
proc gate {name ok detail} {
    if {!$ok} { incr ::nbad }
    puts "GATE $name: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
# --- budget ---
set bdir [file join $root tests cases gate budget]
namespace eval bc [list source [file join $bdir cases.tcl]]
foreach {name want lines} $bc::cases {
    set led [file join $work ledger_$name.log]
    set fh [open $led w]; foreach l $lines { puts $fh $l }; close $fh
    set rc [catch {exec tclsh [file join $root checks sim_budget.tcl] $led [file join $bdir budget.tcl] 2>@1} out]
    set code [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}]
    gate budget_$name [expr {$code == $want}] "sim_budget exit $code (want $want)"
}
# --- opcheck ---
set ::argv {}
source [file join $root checks rx_bench.tcl]
set good [lindex [bench::table [file join $root tests cases rx_op_good.tsv]] 0]
set ok [expr {![catch {rx::opcheck [list $good] good}]}]
gate opcheck_good $ok "the receiving point of tests/cases/rx_op_good.tsv accepted"
# column, low, high, scale of the figure in the file (idda is in A, the range in mA)
foreach {name col lo hi sc} {idda 1 1 20 1e-3 gop 3 0.5 1.3 1 gon 5 0.5 1.3 1 ifip 7 0.4 1.4 1 ifin 9 0.4 1.4 1 ifqp 11 0.4 1.4 1 ifqn 13 0.4 1.4 1} {
    set wrong {}
    foreach {bound sgn} [list $lo 1 $hi -1] {
        set e [expr {0.001 * $bound}]
        foreach {what v expect} [list inside [expr {$bound + $sgn * $e}] 1 past [expr {$bound - $sgn * $e}] 0] {
            set r [lreplace $good $col $col [expr {$v * $sc}]]
            set acc [expr {![catch {rx::opcheck [list $r] gate} m]}]
            if {$acc != $expect} { lappend wrong "$what $bound: [expr {$acc ? "accepted" : "refused"}]" }
        }
    }
    gate opcheck_$name [expr {$ok && ![llength $wrong]}] "$name $lo..$hi: 0.1 % inside each bound accepted, 0.1 % past refused[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"
}
# --- the REGWRITE comparison: one bit off, in either read-back, or one level
# undetermined, is refused; the word itself accepted ---
set sent 11011100100
set cases [list same $sent $sent 1 reg_lsb 11011100101 $sent 0 reg_msb 01011100100 $sent 0 \
    dac_bit $sent 11011110100 0 reg_x 1101110x100 $sent 0 dac_short [string range $sent 1 end] $sent 0]
set wrong {}
foreach {name reg dac want} $cases {
    set got [rx::wordcheck $sent $reg $dac]
    if {$got != $want} { lappend wrong "$name: [expr {$got ? "accepted" : "refused"}]" }
}
gate regwrite [expr {![llength $wrong]}] "word $sent: the same read back accepted; one bit off (LSB, MSB, in ctrl_dac), an undetermined level, a short word refused[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"
exit [expr {$nbad > 0}]
