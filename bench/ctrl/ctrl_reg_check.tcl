#!/usr/bin/env tclsh
# ctrl_reg_check.tcl: the register check.
#
#   tclsh bench/ctrl/ctrl_reg_check.tcl run CASE DVIEW=tr|xs [KEY=VALUE ...]
#       run tests/cases/CASE.seq through ctrl_reg in one view, sample the
#       outputs after every write, compare bit for bit with the word the
#       sequence must leave; write build/ctrl/TAG.words (TAG ctrl_CASE_DVIEW)
#   tclsh bench/ctrl/ctrl_reg_check.tcl agree CASE [CASE ...]
#       compare the words the two views left, write for write
# Exit 1 with a message naming the write and the bit on any difference.
# Extra settings: TCK (clock period, s), CELLDIR (planted-fault netlists),
# TAG (run folder name), plus the common CORNER/TEMP of bench.tcl.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench bench.tcl]
source [file join $root spec ctrl_word.tcl]

proc fail {msg} { puts stderr "REGCHECK FAIL: $msg"; exit 1 }

# --- sequence file -> list of writes {kind name bits during_reset text}
proc read_seq {file} {
    if {![file exists $file]} { fail "sequence $file missing" }
    set N [ctrlword::nbits]
    set ops {}
    set f [open $file]; set ln 0
    while {[gets $f line] >= 0} {
        incr ln
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set w [lindex $line 0]
        set where "[file tail $file]:$ln"
        switch -- $w {
            reset { lappend ops [list reset reset {} 0 reset] }
            write - write_rst {
                if {[llength $line] != 5} { fail "$where: want '$w NAME lin|nl id=N vc=N': $line" }
                lassign $line - name mode idw vcw
                if {$mode ni {lin nl}} { fail "$where: write '$name': mode '$mode' is not lin or nl" }
                if {![regexp {^id=(\d+)$} $idw -> id] || ![regexp {^vc=(\d+)$} $vcw -> vc]} {
                    fail "$where: write '$name': want id=N vc=N, got '$idw $vcw'"
                }
                if {[catch {ctrlword::pack [expr {$mode eq "nl"}] $id $vc} word]} {
                    fail "$where: write '$name': $word"
                }
                set bits ""
                for {set i [expr {$N-1}]} {$i >= 0} {incr i -1} { append bits [expr {($word >> $i) & 1}] }
                lappend ops [list write $name $bits [expr {$w eq "write_rst"}] "$mode id=$id vc=$vc"]
            }
            raw {
                if {[llength $line] != 3} { fail "$where: want 'raw NAME BITS': $line" }
                lassign $line - name bits
                if {![regexp {^[01xXzZ]+$} $bits]} { fail "$where: write '$name': bits '$bits' not of 0 1 x z" }
                lappend ops [list write $name [string tolower $bits] 0 "raw $bits"]
            }
            default { fail "$where: unknown line '$w' (reset, write, write_rst, raw)" }
        }
    }
    close $f
    return $ops
}

# --- expected word after each op (what the hardware must do); -1 = unknown
proc expect {ops} {
    set N [ctrlword::nbits]
    set prev -1; set out {}
    foreach op $ops {
        lassign $op kind name bits rst text
        set note ""
        if {$kind eq "reset"} {
            set prev 0
        } elseif {[regexp {[xz]} $bits]} {
            # undriven data: the silicon cannot tell it from a level, so the
            # driver refuses the write; it is not sent
            set note "write '$name': undriven/X data '$bits': refused, not sent; register keeps its word"
        } elseif {$rst} {
            set prev 0
            set note "write '$name': sent during reset: lost, register holds the reset word"
        } elseif {[string length $bits] != $N} {
            set note "write '$name': [string length $bits] clocks for a $N-bit word: hardware must refuse it and keep its word"
        } else {
            scan $bits %b prev
        }
        lappend out [list $prev $note]
    }
    return $out
}

# --- PWL stimulus
proc stimulus {ops tck {h 1.8}} {
    set N [ctrlword::nbits]
    set tr [expr {$tck / 20.0}]
    set t [expr {2 * $tck}]
    set ev(sdi) {0 0}; set ev(sclk) {0 0}; set ev(csn) [list 0 $h]; set ev(rst_n) [list 0 $h]
    proc step {var t v} { upvar ev ev; lassign [lrange $ev($var) end-1 end] t0 v0
        if {$v == $v0} return
        lappend ev($var) [format %.6g $t] $v0 [format %.6g [expr {$t + [uplevel set tr]}]] $v }
    set samples {}
    foreach op $ops {
        lassign $op kind name bits rst
        if {$kind eq "reset"} {
            step rst_n $t 0; step rst_n [expr {$t + 2*$tck}] $h
            set t [expr {$t + 4*$tck}]
        } elseif {[regexp {[xz]} $bits]} {
            # refused by the driver: nothing is sent
        } else {
            if {$rst} { step rst_n $t 0; set t [expr {$t + $tck}] }
            step csn $t 0
            set t [expr {$t + $tck}]
            foreach b [split $bits ""] {
                step sdi $t [expr {$b * $h}]
                step sclk [expr {$t + $tck/2.0}] $h
                step sclk [expr {$t + $tck}] 0
                set t [expr {$t + $tck}]
            }
            step csn [expr {$t + $tck/2.0}] $h
            set t [expr {$t + 2*$tck}]
            if {$rst} { step rst_n $t $h; set t [expr {$t + $tck}] }
        }
        lappend samples [expr {$t - $tck/4.0}]
    }
    set s ""
    foreach v {sdi sclk csn rst_n} {
        append s "V_$v $v 0 PWL([join $ev($v) { }])\n"
    }
    return [list $s [expr {$t + $tck}] $samples]
}

# outputs, MSB first as in the word
proc ports {} {
    set N [ctrlword::nbits]; set p {}
    for {set i [expr {$N-1}]} {$i >= 0} {incr i -1} { lappend p [ctrlword::bitname $i] }
    return $p
}

proc run_case {case args} {
    global root
    set d [bench::settings $args {DVIEW tr TCK 10e-9}]
    conv::check_value DVIEW [dict get $d DVIEW] {tr xs}
    conv::check_number TCK [dict get $d TCK]
    set view [dict get $d DVIEW]
    set ops [read_seq [file join $root tests cases $case.seq]]
    set exp [expect $ops]
    lassign [stimulus $ops [dict get $d TCK] [dict get $d VDD]] stim tstop samples
    if {$view eq "tr"} {
        set sc "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        set lib ".lib $bench::lib [dict get $d LIB]\n.include $sc"
    } else {
        set lib ".include [file join $root cells sc_hd_xspice.spice]"
    }
    set vp {}; foreach p [ports] { lappend vp v($p) }
    dict set d DLIB $lib
    dict set d STIM $stim
    dict set d PORTS [join [ports]]
    dict set d VPORTS [join $vp]
    dict set d TSTOP $tstop
    dict set d TSTEP [expr {[dict get $d TCK] / 20.0}]
    set tag [expr {[dict exists $d TAG] ? [dict get $d TAG] : "ctrl_${case}_$view"}]
    foreach x {words pass time} { file delete [file join $root build ctrl $tag.$x] }
    set t0 [clock milliseconds]
    set dir [bench::run tb_ctrl_reg $d $tag]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rows [bench::table [file join $dir reg.tsv]]
    # columns: t v t v ... ; outputs then iddd
    set np [llength [ports]]
    set words {}; set errs {}
    set N [ctrlword::nbits]
    foreach op $ops e $exp ts $samples {
        lassign $op kind name bits rst text
        lassign $e want note
        if {$note ne ""} { puts "  note: $note" }
        set got 0; set gs ""
        set row [sample $rows $ts]
        for {set k 0} {$k < $np} {incr k} {
            set v [lindex $row [expr {2*$k + 1}]]
            set i [expr {$N - 1 - $k}]
            if {$v > 1.2} { set b 1 } elseif {$v < 0.6} { set b 0 } else { set b x }
            append gs $b
            if {$b eq "x"} {
                lappend errs "write '$name' ($text): output [ctrlword::bitname $i] (word bit $i) is undefined, [format %.3f $v] V"
                continue
            }
            set got [expr {$got | ($b << $i)}]
            if {$want >= 0 && $b != (($want >> $i) & 1)} {
                lappend errs "write '$name' ($text): bit [ctrlword::bitname $i] (word bit $i) is $b, expected [expr {($want >> $i) & 1}] (got $gs..., want [format %0${N}b $want] = [ctrlword::tostr $want])"
            }
        }
        lappend words [list $name $gs]
    }
    # digital supply current: average over the run, and at rest (last sample)
    set iavg 0.0; set tprev 0; set iprev 0
    foreach r $rows {
        set t [lindex $r end-1]; set i [lindex $r end]
        set iavg [expr {$iavg + ($t - $tprev) * ($i + $iprev) / 2.0}]
        set tprev $t; set iprev $i
    }
    set iavg [expr {$iavg / $tprev}]
    file mkdir [file join $root build ctrl]
    set f [open [file join $root build ctrl $tag.words] w]
    foreach w $words { puts $f $w }
    close $f
    set f [open [file join $root build ctrl $tag.time] w]
    puts $f "case=$case view=$view writes=[llength $ops] tsim=[format %.3g $tstop] wall_s=$wall iddd_avg_ua=[format %.2f [expr {$iavg*1e6}]] tck=[dict get $d TCK]"
    close $f
    if {[llength $errs]} {
        foreach e $errs { puts stderr "REGCHECK FAIL case=$case view=$view: $e" }
        exit 1
    }
    close [open [file join $root build ctrl $tag.pass] w]
    puts "REGCHECK case=$case view=$view corner=[dict get $d CORNER]: [llength $ops] writes, every bit as expected (sim [format %.3g $tstop] s in $wall s wall, vddd avg [format %.1f [expr {$iavg*1e6}]] uA, sclk [format %.3g [expr {1/[dict get $d TCK]}]] Hz)"
}

# row of the wrdata table at time ts (the last row at or before ts)
proc sample {rows ts} {
    set lo 0; set hi [expr {[llength $rows] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $rows $mid 0] <= $ts} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return [lindex $rows $lo]
}

proc agree {cases} {
    global root
    set bad 0
    foreach case $cases {
        foreach v {tr xs} {
            if {![file exists [file join $root build ctrl ctrl_${case}_$v.pass]]} { fail "case $case: the register check did not pass in view $v (see its REGCHECK FAIL lines)" }
            set p [file join $root build ctrl ctrl_${case}_$v.words]
            if {![file exists $p]} { fail "case $case: no result of view $v ($p)" }
            set f [open $p]; set W($v) [split [string trim [read $f]] \n]; close $f
        }
        foreach a $W(tr) b $W(xs) {
            lassign $a name ga; lassign $b - gb
            if {$ga ne $gb} {
                for {set k 0} {$k < [string length $ga]} {incr k} {
                    if {[string index $ga $k] ne [string index $gb $k]} {
                        set i [expr {[string length $ga] - 1 - $k}]
                        puts stderr "REGCHECK FAIL case=$case: write '$name': views differ at bit [ctrlword::bitname $i]: tr=[string index $ga $k] xs=[string index $gb $k]"
                    }
                }
                set bad 1
            }
        }
        if {!$bad} { puts "REGCHECK case=$case: views tr and xs left the same [llength $W(tr)] words, bit for bit" }
    }
    exit $bad
}

# run as a script (rx_bench.tcl sources this file for its stimulus procs)
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {$cmd eq "run" && [llength $argv] >= 2} {
        if {[catch {run_case {*}[lrange $argv 1 end]} msg]} { fail $msg }
    } elseif {$cmd eq "agree"} {
        agree [lrange $argv 1 end]
    } else {
        puts stderr "usage: ctrl_reg_check.tcl run CASE DVIEW=tr|xs ... | agree CASE ..."; exit 2
    }
}
