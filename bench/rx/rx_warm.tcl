# rx_warm.tcl: the warm start of the receiver's RF transients (issue 24), and
# the fingerprint that the 10 us references carry (issue 31).
#
# Since issue 31 (the TIA's input common-mode loop of revision B) the receiver
# settles within the short form's 0.7 us start-up and every run of make test,
# make, rx-tune and rx-notch starts cold (WARM=0, the default). No warm file
# is committed or read by them. What is left here:
#  - warm::fingerprint: md5 over the circuits (comment lines dropped) of every cell in the transient
#    and the run's settings (word, supply, LO, tones, mode, LO path); the
#    reference files bench/rx/ref/ref10_*.tcl record it per run, and the short
#    form's XCHECK against a reference made for other cells or another code
#    records 'stale' (bench/rx/rx_bench.tcl refx);
#  - the warm start itself, kept as an analysis tool (analysis/rx_hold.tcl:
#    which nets a run depends on): the values the slow nets (warm::nets) hold,
#    averaged over the last window of a long cold-start run of the same cells,
#    corner, code and stimulus, applied as .ic (ngspice holds them while it
#    solves the operating point and releases them at t = 0). Files
#    bench/rx/warm/rx_<lib>_<temp>_<view>_<case>.ic, written by
#    `tclsh bench/rx/rx_bench.tcl warm <case> CORNER=.. TEMP=..` from a long run
#    (make RXLEN=long rx-run.<c>.<t>.<case>), not committed. A run whose
#    fingerprint differs from its file's stops: a warm start is never applied
#    to cells or a code it was not made from (make gate-warm).
#
# WARM setting of rx_bench.tcl run:
#   0      (default) cold start
#   1      the case's warm file, fingerprint checked
#   fault  planted-fault runs: the good receiver's warm file for this corner
#          and case, its fingerprint not held against the faulty cells or word
#          (the faulty chip starts where the good one would be; the settledness
#          gate then says whether the faulty run settled)
#   near   a code search's neighbour codes (another word of the same cells,
#          corner and stimulus): the table code's warm file, the word not held
#          against it; the run must still pass the settledness gate, and its
#          figure counts only then
#   level  another blocker level (the notch width, analysis/rx_notch.tcl): the
#          warm file of the same mode's 0 dBm case (lin_0 or nl_0), its blocker
#          level and word not held against the run (the cells and the rest of
#          the stimulus are); the settledness gate decides, as for near

namespace eval warm {
    # the nets started warm: "all" is every slow-net candidate a long run
    # writes (rx::slownets: the TIAs' bias filters, output CMFB and input CM
    # loop, the TIA inputs, nis_gm's outputs, tails and level shifters, the
    # bias pins). The 20 us runs (analysis/rx_settle.tcl, docs/notes/2026-12-17-rx-settling.md
    # "Settling") show which of them move: the TIAs' input common-mode loop
    # (vsink, the inputs, ds1/ds2) and what follows it (the output CMFB, nis_gm's
    # outputs and tails), 0.1-0.2 V over 20 us at ss 85; the bias filters hold
    # within 1 mV from the start. The others are started warm as well: a
    # candidate that holds costs nothing, and one list serves every corner.
    variable nets all
    proc netlist {} {
        variable nets
        return [expr {$nets eq "all" ? [rx::slownets] : $nets}]
    }
    # the cells of the RF transient (bench/rx/tb_rx_core_tran.spice)
    variable cells {nis_gm mixer4 tia rx_core lo_div2 lo_and4}
    variable keys {LIB TEMP VIEW VDD LO FW FB PW PB BLK MODE LOPATH WORD}

    # WARMDIR: another folder for the files (checks/gate_warm.tcl's scratch)
    proc file_of {d case} {
        set dir [expr {[dict exists $d WARMDIR] ? [dict get $d WARMDIR] : [file join $::ROOT bench rx warm]}]
        file join $dir "rx_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_$case.ic"
    }
    # a netlist's circuit: its lines without the comment lines (first
    # non-blank character '*') and blank lines, which ngspice ignores (issue
    # 32: a header naming a moved file changes no run)
    proc circuit {text} {
        set out {}
        foreach l [split $text \n] {
            if {[regexp {^\s*(\*|$)} $l]} continue
            lappend out $l
        }
        return [join $out \n]
    }
    # md5 over the circuits of the cells the run simulates (bench::cell_path:
    # cells/, CELLDIR for a planted fault, build/pex at VIEW=pex) and the
    # settings that set the steady state
    proc fingerprint {d} {
        variable cells; variable keys
        package require md5
        set s ""
        foreach c $cells {
            set p [bench::cell_path $c $d]
            set fh [open $p]; append s "== $c\n" [circuit [read $fh]]; close $fh
        }
        foreach k $keys {
            set v [expr {[dict exists $d $k] ? [dict get $d $k] : "-"}]
            # numbers in one spelling (0.8e9 and 800000000.0 are one LO), the
            # code word as its bits (a word is digits too, and %g would round
            # 11011100100 and 11011100101 to one number)
            if {$k ne "WORD" && [string is double -strict $v]} { set v [format %.9g $v] }
            append s "\n$k=$v"
        }
        return [string tolower [md5::md5 -hex $s]]
    }
    # the .ic lines for a run (empty for a cold start)
    proc ics {d case} {
        set w [expr {[dict exists $d WARM] ? [dict get $d WARM] : 0}]
        conv::check_value WARM $w {0 1 fault near level}
        if {$w eq "0"} { return "" }
        if {$w eq "level"} {
            if {[dict get $d MODE] ni {lin nl}} { error "WARM=level: MODE [dict get $d MODE] has no 0 dBm case" }
            set case "[dict get $d MODE]_0"
        }
        set f [file_of $d $case]
        if {![file exists $f]} {
            error "warm start missing: $f (rx_bench.tcl warm writes it from a long run)"
        }
        set fh [open $f]; set text [read $fh]; close $fh
        if {![regexp -line {^\* fingerprint (\S+)} $text -> fp]} { error "warm start $f: no fingerprint line" }
        if {$w eq "1"} {
            set now [fingerprint $d]
            if {$now ne $fp} {
                error "warm start $f is stale: made for other cells, code or stimulus (fingerprint $fp, this run $now); remake it with rx_bench.tcl warm from a long run"
            }
        } elseif {$w eq "near"} {
            # the cells and stimulus are held: the fingerprint with the file's word
            if {![regexp -line {^\* settings .*\mWORD=(\S+)} $text -> fw]} { error "warm start $f: no WORD in its settings line" }
            set now [fingerprint [dict replace $d WORD $fw]]
            if {$now ne $fp} {
                error "warm start $f (WARM=near) is stale: made for other cells or stimulus (fingerprint $fp, this run with the file's word $now); remake it with rx_bench.tcl warm from a long run"
            }
        } elseif {$w eq "level"} {
            # the cells and the rest of the stimulus are held: the fingerprint
            # with the file's word and blocker level
            if {![regexp -line {^\* settings .*\mWORD=(\S+)} $text -> fw]} { error "warm start $f: no WORD in its settings line" }
            if {![regexp -line {^\* settings .*\mPB=(\S+)} $text -> fpb]} { error "warm start $f: no PB in its settings line" }
            set now [fingerprint [dict replace $d WORD $fw PB $fpb]]
            if {$now ne $fp} {
                error "warm start $f (WARM=level) is stale: made for other cells or stimulus (fingerprint $fp, this run with the file's word and level $now); remake it with rx_bench.tcl warm from a long run"
            }
        }
        # WARMNETS: only these nets of the file (the runs that show which slow
        # net moves the figures: one net started warm at a time)
        set only [expr {[dict exists $d WARMNETS] ? [dict get $d WARMNETS] : "*"}]
        set ic {}; set seen {}
        foreach l [split $text \n] {
            if {[string match .ic* $l]} {
                if {![regexp {^\.ic v\(([a-z0-9_.]+)\)=([-+0-9.eE]+)$} $l -> net v]} { error "warm start $f: malformed line '$l'" }
                if {![string is double -strict $v] || !($v == $v) || abs($v) > 10} { error "warm start $f: value out of range in '$l'" }
                lappend seen $net
                if {$only ne "*" && $net ni $only} continue
                lappend ic $l
            }
        }
        if {$only ne "*"} {
            foreach n $only { if {$n ni $seen} { error "WARMNETS: net $n is not in the warm start $f" } }
            return "* warm start: [file tail $f], nets $only only\n[join $ic \n]"
        }
        if {![llength $ic]} { error "warm start $f holds no .ic line" }
        return "* warm start: [file tail $f]\n[join $ic \n]"
    }
    # write the warm file of one case from a cold run's nets.tsv (columns: time,
    # then rx::slownets): each net of warm::nets averaged over [t0, t1]
    proc make {d case netsfile t0 t1 src fp} {
        set nets [netlist]
        if {![llength $nets]} { error "warm::nets is empty: name the slow nets first (analysis/rx_settle.tcl)" }
        set all [rx::slownets]
        set idx {}
        foreach n $nets {
            set i [lsearch -exact $all $n]
            if {$i < 0} { error "warm net $n is not among the nets a long run writes (rx::slownets)" }
            lappend idx [expr {$i + 1}]
        }
        foreach i $idx { set sum($i) 0.0 }
        set cnt 0
        set fh [open $netsfile]
        while {[gets $fh line] >= 0} {
            set r [string trim $line]
            if {$r eq ""} continue
            set t [lindex $r 0]
            if {$t < $t0 || $t > $t1} continue
            foreach i $idx { set sum($i) [expr {$sum($i) + [lindex $r $i]}] }
            incr cnt
        }
        close $fh
        if {$cnt < 100} { error "warm start: $cnt samples of $netsfile in $t0-$t1 s (the run is shorter than its window?)" }
        set f [file_of $d $case]
        file mkdir [file dirname $f]
        set out [open $f w]
        puts $out "* warm start of the receiver's RF transient, case $case (bench/rx/rx_warm.tcl);"
        puts $out "* made by rx_bench.tcl warm from the run $src:"
        puts $out [format "* the nets averaged over %.3f-%.3f us of a cold start, %d samples" [expr {$t0 * 1e6}] [expr {$t1 * 1e6}] $cnt]
        puts $out "* settings [join [lmap k $warm::keys {expr {[dict exists $d $k] ? "$k=[dict get $d $k]" : "$k=-"}}]]"
        puts $out "* fingerprint $fp"
        foreach n $nets i $idx { puts $out [format ".ic v(%s)=%.6f" $n [expr {$sum($i) / $cnt}]] }
        close $out
        return $f
    }
}
