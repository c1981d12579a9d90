#!/usr/bin/env tclsh
# gate_cases.tcl: the edge cases of two more gates with a limit (issue 14):
#   budget   the time-point gate (checks/sim_budget.tcl) on the ledgers of
#            tests/cases/gate/budget/cases.tcl: at its limits it passes, one
#            iteration or one time point past fails, a stage with no limit
#            fails, a malformed ledger stops it (exit 2)
#   opcheck  the receiver small-signal bench's operating-point ranges
#            (bench/rx/rx_bench.tcl rx::opcheck) on the receiving point of
#            tests/cases/rx_op_good.tsv with one column moved just inside and
#            just past each bound (I_vdda 1-20 mA, nis_gm outputs 0.5-1.3 V,
#            TIA outputs 0.4-1.4 V): inside accepted, past refused
#   regwrite the REGWRITE comparison (rx::wordcheck): one bit off refused
# Prints "GATE <case> ... PASS|FAIL"; exit 1 if one fails.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build gate cases]
source [file join $root faults plant.tcl]
file delete -force $work; file mkdir $work
set nbad 0
proc gate {name ok detail} {
    if {!$ok} { incr ::nbad }
    puts "GATE $name: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
# --- budget ---
set bdir [file join $root tests cases gate budget]
namespace eval bc [list source [file join $bdir cases.tcl]]
proc budget_cases {checker {report 1}} {
    global work bdir root
    set nwrong 0
    foreach {name want lines} $bc::cases {
        set led [file join $work ledger_$name.log]
        set fh [open $led w]; foreach l $lines { puts $fh $l }; close $fh
        set rc [catch {exec tclsh $checker $led [file join $bdir budget.tcl] 2>@1} out]
        set code [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}]
        if {$code != $want} { incr nwrong }
        if {$report} { gate budget_$name [expr {$code == $want}] "sim_budget exit $code (want $want)" }
    }
    return $nwrong
}
set bwrong [budget_cases [file join $root checks sim_budget.tcl]]
# planted (tests/cases/patches/gate_cases/budget_total.patch): the total
# taken as the largest stage instead of the sum of the stages (the total's
# aggregator, max for sum) must get total_only wrong
set pdir [file join $root tests cases patches gate_cases]
set mut [file join $work sim_budget_max.tcl]
if {[catch {plant::patch [file join $pdir budget_total.patch] [file join $root checks sim_budget.tcl] $mut 1} m]} {
    set line "FAULT gate_budget_total NOT caught (the planted copy could not be made: $m)"
} else {
    set mw [budget_cases $mut 0]
    set line [expr {$mw && !$bwrong ? "FAULT gate_budget_total caught by gate_cases ($mw case(s) judged wrong with the total as the largest stage)" : "FAULT gate_budget_total NOT caught"}]
}
file mkdir [file join $root build fault]
set fh [open [file join $root build fault gate_budget_total.fault] w]; puts $fh $line; close $fh
puts $line
# --- opcheck ---
set ::argv {}
source [file join $root bench rx rx_bench.tcl]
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
# --- the REGWRITE comparison over the bits: each bit of the word flipped
# alone (0 -> 1 and 1 -> 0: the words of the CI corners hold both at each
# position between them) in the register's read-back and in ctrl_dac's, or
# one level undetermined, or a word one bit short or long, is refused; the
# word itself accepted ---
set wrong {}; set n 0
foreach sent {11011100100 01011100110 00100011011} {
    set cases [list same $sent $sent 1 reg_x "[string range $sent 0 4]x[string range $sent 6 end]" $sent 0 \
        dac_x $sent "x[string range $sent 1 end]" 0 dac_short [string range $sent 1 end] $sent 0 reg_long $sent$sent $sent 0 \
        reg_long1 ${sent}0 $sent 0]
    for {set k 0} {$k < [string length $sent]} {incr k} {
        set flip [string replace $sent $k $k [expr {[string index $sent $k] eq "1" ? 0 : 1}]]
        lappend cases reg_bit$k $flip $sent 0 dac_bit$k $sent $flip 0
    }
    foreach {name reg dac want} $cases {
        incr n
        set got [rx::wordcheck $sent $reg $dac]
        if {$got != $want} { lappend wrong "$sent $name: [expr {$got ? "accepted" : "refused"}]" }
    }
}
gate regwrite [expr {![llength $wrong]}] "$n cases over 3 words: the same read back accepted; each bit flipped alone in the register's or ctrl_dac's read-back, an undetermined level, a short or long word refused[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"
# planted (tests/cases/patches/gate_cases/regwrite_any.patch): the two
# read-backs' verdicts combined with 'or' (one read-back that holds the word
# passes the other's flipped bit) must get a case wrong; rx::wordcheck taken
# from the patched copy of bench/rx/rx_bench.tcl for the case alone
set mut [file join $work rx_bench_any.tcl]
if {[catch {plant::patch [file join $pdir regwrite_any.patch] [file join $root bench rx rx_bench.tcl] $mut 1} m]} {
    set line "FAULT gate_regwrite_any NOT caught (the planted copy could not be made: $m)"
} elseif {[catch {plant::loaded $mut rx::wordcheck {
    set mw 0
    foreach sent {11011100100} {
        for {set k 0} {$k < [string length $sent]} {incr k} {
            set flip [string replace $sent $k $k [expr {[string index $sent $k] eq "1" ? 0 : 1}]]
            if {[rx::wordcheck $sent $flip $sent] || [rx::wordcheck $sent $sent $flip]} { incr mw }
        }
    }
}} m]} {
    set line "FAULT gate_regwrite_any NOT caught (the planted copy could not be loaded: $m)"
} else {
    set line [expr {$mw && ![llength $wrong] ? "FAULT gate_regwrite_any caught by gate_cases_regwrite ($mw flipped bits accepted with the read-backs combined by 'or')" : "FAULT gate_regwrite_any NOT caught"}]
}
set fh [open [file join $root build fault gate_regwrite_any.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {$nbad > 0}]
