#!/usr/bin/env tclsh
# gate_agg.tcl: the benches' aggregators fed one item just past its limit
# (issue 25), on synthetic tables and runs written to build/gate/agg/ from the
# cases of tests/cases/gate/agg/cases.tcl, through the benches' own code:
#   nis_ac   S11 and NF over the frequencies of nis_gm's .ac and .noise tables
#            and over the two modes, i_rf over the modes (bench/nis_gm/nis_ac.tcl
#            nisac::worst_s11, worst_nf, records); a nan entry must stop the
#            measurement naming the file and the line
#   rx_ac    S11, asup_rej, dsup_coup, i_rf over 5 mismatch seeds and the I and
#            Q outputs (bench/rx/rx_bench.tcl rx::ac_worst, asup_db, dsup_db,
#            ac_records); a nan must stop it
#   rx_sir   supp_blk, gss_drop and i_rf over the three SIR runs (rx_bench.tcl
#            sir on synthetic .res files: the bench as make test runs it)
#   rx_gain  gain_lin over the LOs (rx_bench.tcl gain, one record per LO)
# Each case's records are held against spec/table.tcl by the checker
# (checks/spec_check.tcl): a case 'past' must FAIL its row, 'inside' PASS.
# The item is 1e-3 of the row's unit (dB, mA) off the limit; the records print
# 4 decimals, so the rounding cannot carry it across.
# Planted (each must get a case wrong, FAULT gate_agg_<name>; the patch
# tests/cases/patches/gate_agg/<name>.patch applied to a copy of the bench's
# file under build/gate/agg/, whose patched procs replace the real ones while
# the parts run again):
#   nis_minmax   the best frequency and mode taken for the worst (min for max
#                in nisac::worst_s11, worst_nf, records)
#   seed_minmax  min for max over the seeds (rx::ac_worst)
#   iq_minmax    the better of I and Q taken (rx::asup_db, dsup_db)
#   run_minmax   the smallest run's current for i_rf (rx::irf_worst)
# Prints "GATE agg_<part>: ... PASS|FAIL"; exit 1 if one fails.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build gate agg]
file delete -force $work
file mkdir $work [file join $root build fault]
namespace eval c [list source [file join $root tests cases gate agg cases.tcl]]
namespace eval tbl [list source [file join $root spec table.tcl]]
set ::argv {}
source [file join $root bench nis_gm nis_ac.tcl]
source [file join $root bench rx rx_bench.tcl]
source [file join $root faults plant.tcl]
set nbad 0
proc gate {name ok detail} {
    if {!$ok} { incr ::nbad }
    puts "GATE agg_$name: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
set EPS 1e-3
# the value of row id on side past|inside of its limit
proc edge {id side} {
    lassign [tbl::spec::bound $id] op lim
    set s [expr {$op in {< <=} ? 1 : -1}]
    if {$side eq "inside"} { set s [expr {-$s}] }
    return [expr {$lim + $s * $::EPS}]
}
# hold a folder of records against the table: the verdict of each {id corner}
# (corner = the case's name) from the checker's SPEC lines
proc verdicts {dir keys} {
    global root
    set pf [open [file join $dir plan.tcl] w]
    foreach k $keys { puts $pf "need [lindex $k 0] [lindex $k 1] 27 sch" }
    close $pf
    catch {exec tclsh [file join $root checks spec_check.tcl] -unmet [file join $root tests cases gate spec unmet_empty.tcl] \
        [file join $dir plan.tcl] [file join $dir meas] 2>@1} out
    set v [dict create]
    foreach k $keys {
        lassign $k id c
        if {[regexp -line "^SPEC $id corner=$c temp=27 view=sch value=(\\S+) .* (PASS|FAIL)" $out -> val vd]} {
            dict set v $k [list $vd $val]
        } else { dict set v $k {none none} }
    }
    return $v
}
# the records of a case go to <dir>/meas/<case>.meas with corner=<case>
proc recfile {dir case} {
    file mkdir [file join $dir meas]
    return [file join $dir meas $case.meas]
}
proc dset {case} { dict create CORNER $case TEMP 27 VIEW sch }
proc expect {side} { expr {$side eq "past" ? "FAIL" : "PASS"} }

# ---------------------------------------------------------------- nis_ac ---
proc table {file rows} {
    set fh [open $file w]
    foreach r $rows { puts $fh " [join $r {  }] " }
    close $fh
}
proc run_nis {} {
    global work
    set dir [file join $work nis]
    file delete -force $dir
    set keys {}; set want {}; set stops {}
    foreach {case tab pt mode side} $c::nis_ac {
        set cd [file join $dir $case]; file mkdir $cd
        # base tables, both modes: S11 -20 dB over 51 points, NF 6 dB over 11
        foreach m {lin nl} {
            set s11 {}; set nf {}
            for {set k 0} {$k <= 50} {incr k} { lappend s11 [list [expr {4e8 + $k * 1e7}] -20.0 [expr {4e8 + $k * 1e7}] 0.0099] }
            for {set k 0} {$k <= 10} {incr k} { lappend nf [list [expr {4e8 + $k * 5e7}] 6.0] }
            if {$m eq $mode} {
                set n [expr {$pt eq "end" ? ($tab eq "s11" ? 50 : 10) : $pt}]
                if {$side eq "nan"} { set v nan } else { set v [edge [expr {$tab eq "s11" ? "s11" : "nf_gm"}] $side] }
                if {$tab eq "s11"} { lset s11 $n 1 $v } else { lset nf $n 1 $v }
            }
            table [file join $cd ${m}_s11.tsv] $s11
            table [file join $cd ${m}_nf.tsv] $nf
        }
        set r [catch {
            lassign [nisac::worst_s11 [file join $cd lin_s11.tsv]] s11 - -
            lassign [nisac::worst_nf [file join $cd lin_nf.tsv]] nf fnf
            lassign [nisac::worst_s11 [file join $cd nl_s11.tsv]] s11n - -
            lassign [nisac::worst_nf [file join $cd nl_nf.tsv]] nfn -
        } msg]
        if {$side eq "nan"} {
            lappend stops [list $case [expr {$r && [string match "*${mode}_$tab.tsv*line *" $msg] && [string match "*finite*" $msg]}] "a nan entry did not stop it naming the file and line ($msg)"]
            continue
        }
        if {$r} { lappend stops [list $case 0 "stopped: $msg"]; continue }
        set fh [open [recfile $dir $case] w]
        nisac::records $fh [dset $case] $s11 $s11n $nf $fnf $nfn 6.0 6.0
        close $fh
        set id [expr {$tab eq "s11" ? "s11" : "nf_gm"}]
        lappend keys [list $id $case]; lappend want [list $id $case [expect $side]]
    }
    # i_rf over the modes
    foreach {case mode side} $c::nis_irf {
        set irf [expr {$mode eq "lin" ? [edge i_rf $side] : 6.0}]
        set irfn [expr {$mode eq "nl" ? [edge i_rf $side] : 6.0}]
        set fh [open [recfile $dir $case] w]
        nisac::records $fh [dset $case] -20.0 -20.0 6.0 4e8 6.0 $irf $irfn
        close $fh
        lappend keys [list i_rf $case]; lappend want [list i_rf $case [expect $side]]
    }
    return [judge $dir $keys $want $stops]
}
# compare the verdicts with the wanted ones; returns the list of wrong cases
proc judge {dir keys want stops} {
    set v [verdicts $dir $keys]
    set wrong {}
    foreach w $want {
        lassign $w id case exp
        lassign [dict get $v [list $id $case]] vd val
        if {$vd ne $exp} { lappend wrong "$case: $id $vd at $val (want $exp)" }
    }
    foreach s $stops {
        lassign $s case ok msg
        if {!$ok} { lappend wrong "$case: $msg" }
    }
    return [list [expr {[llength $want] + [llength $stops]}] $wrong]
}

# ----------------------------------------------------------------- rx_ac ---
# amplitude (V/V) of a supply path whose dB figure is x
proc amp {fig x} { expr {$fig eq "asup" ? pow(10.0, -$x / 20.0) : pow(10.0, $x / 20.0)} }
proc run_rxac {} {
    global work
    set dir [file join $work rx_ac]
    file delete -force $dir
    set keys {}; set want {}; set stops {}
    set rowof {s11 s11 asup asup_rej dsup dsup_coup idda i_rf}
    foreach {case fig seed out side} $c::rx_ac {
        set seeds {}
        for {set sd 1} {$sd <= 5} {incr sd} {
            # well inside: S11 -15 dB, 40 dB rejection, -50 dB coupling, 9 mA
            set v [dict create s11 -15.0 asup_i [amp asup 40.0] asup_q [amp asup 41.0] dsup_i [amp dsup -50.0] dsup_q [amp dsup -51.0] idda 9.0]
            if {$sd == $seed} {
                if {$side eq "nan"} {
                    dict set v ${fig}_$out nan
                } elseif {$out eq "-"} {
                    dict set v $fig [edge [dict get $rowof $fig] $side]
                } else {
                    dict set v ${fig}_$out [amp $fig [edge [dict get $rowof $fig] $side]]
                }
            }
            set x [dict create s11 [dict get $v s11] idda [dict get $v idda]]
            if {[catch {
                dict set x asup [rx::asup_db [dict get $v asup_i] [dict get $v asup_q]]
                dict set x dsup [rx::dsup_db [dict get $v dsup_i] [dict get $v dsup_q]]
            }]} { dict set x asup nan }
            lappend seeds $sd $x
        }
        set r [catch {rx::ac_worst $seeds} w]
        if {$side eq "nan"} { lappend stops [list $case [expr {$r && [string match "*not finite*seed $seed*" $w]}] "a nan did not stop it naming the seed ($w)"]; continue }
        if {$r} { lappend stops [list $case 0 "stopped: $w"]; continue }
        set fh [open [recfile $dir $case] w]
        rx::ac_records $fh [dset $case] $w "source=gate"
        close $fh
        foreach id {s11 asup_rej dsup_coup i_rf} {
            lappend keys [list $id $case]
            lappend want [list $id $case [expr {$id eq [dict get $rowof $fig] ? [expect $side] : "PASS"}]]
        }
    }
    return [judge $dir $keys $want $stops]
}

# ---------------------------------------------------------------- rx_sir ---
# synthetic runs: .res files of the bench's own form in build/rx/short/ under
# the prefix gagg<k>_ (RXNAME), read by rx_bench.tcl sir and gain as make test's
proc resfile {pfx case} { file join $::root build rx short "${pfx}tt_27_sch_$case.res" }
proc writeres {pfx case r} {
    file mkdir [file dirname [resfile $pfx $case]]
    set fh [open [resfile $pfx $case] w]; puts $fh $r; close $fh
    lappend ::resfiles [resfile $pfx $case]
}
proc run {settings r} {
    dict set r settings $settings
    dict set r settle {ok 1 msg {} judged wanted}
    dict set r fingerprint gate
    return $r
}
# the bench's own command, its printed lines kept out of the gate's output
proc quiet {script} {
    set ch [open /dev/null w]
    rename ::puts ::gate_puts
    proc ::puts {args} [string map [list @CH@ $ch] {
        if {[llength $args] == 1} { ::gate_puts @CH@ [lindex $args 0]; return }
        if {[llength $args] == 2 && [lindex $args 0] eq "-nonewline"} { ::gate_puts -nonewline @CH@ [lindex $args 1]; return }
        ::gate_puts {*}$args
    }]
    set rc [catch {uplevel #0 $script} msg]
    rename ::puts {}; rename ::gate_puts ::puts
    close $ch
    if {$rc} { error $msg }
}
proc run_sir {} {
    global work
    set dir [file join $work rx_sir]
    file delete -force $dir
    set keys {}; set want {}; set stops {}
    set k 0
    foreach {case fig run side} $c::rx_sir {
        set pfx gagg[incr k]_
        set s {CORNER tt TEMP 27 VIEW sch LEN short LO 8e8 PW -54 PB 0 LOPATH real LIB tt}
        # well inside: 26 dB suppression, 3 dB drop, 9 mA in each run
        set w0 0.05
        set supp 26.0; set drop 3.0
        set irf {lin0 9.0 lin_0 9.1 nl_0 9.2}
        switch $fig {
            supp_blk { set supp [edge supp_blk $side] }
            gss_drop { set drop [edge gss_drop $side] }
            i_rf     { dict set irf $run [edge i_rf $side] }
        }
        set bl 1.0
        set bn [expr {$bl * pow(10.0, -$supp / 20.0)}]
        set wn [expr {$w0 * pow(10.0, -$drop / 20.0)}]
        writeres $pfx lin0  [run [dict merge $s {MODE lin BLK 0}] [dict create wanted_i $w0 wanted_q $w0 idda_ma [dict get $irf lin0] idda_op_ma 9.0]]
        writeres $pfx lin_0 [run [dict merge $s {MODE lin BLK 1}] [dict create wanted_i $w0 wanted_q $w0 blocker_i $bl blocker_q $bl idda_ma [dict get $irf lin_0] idda_op_ma 9.0]]
        writeres $pfx nl_0  [run [dict merge $s {MODE nl BLK 1}] [dict create wanted_i $wn wanted_q $wn blocker_i $bn blocker_q $bn idda_ma [dict get $irf nl_0] idda_op_ma 9.0]]
        set m [recfile $dir $case]
        if {[catch {quiet [list rx_main [list sir CORNER=tt TEMP=27 LEN=short PB=0 RXNAME=$pfx MEAS=$m]]} msg]} {
            lappend stops [list $case 0 "the bench stopped: $msg"]; continue
        }
        # the record's corner: the case
        set fh [open $m]; set t [read $fh]; close $fh
        set fh [open $m w]; puts -nonewline $fh [string map [list "corner=tt " "corner=$case "] $t]; close $fh
        foreach id {supp_blk gss_drop i_rf} {
            lappend keys [list $id $case]
            lappend want [list $id $case [expr {$id eq $fig ? [expect $side] : "PASS"}]]
        }
    }
    return [judge $dir $keys $want $stops]
}

# --------------------------------------------------------------- rx_gain ---
proc run_gain {} {
    global work
    set dir [file join $work rx_gain]
    file delete -force $dir
    set keys {}; set want {}; set stops {}
    set k 100
    foreach {case lo side} $c::rx_gain {
        set pfx gagg[incr k]_
        set ew [conv::dbm_to_emf -54]
        foreach mhz {400 650 900} {
            set g [expr {$mhz == $lo ? [edge gain_lin $side] : 28.0}]
            set a [expr {$ew * pow(10.0, $g / 20.0)}]
            writeres $pfx g$mhz [run [dict create CORNER tt TEMP 27 VIEW sch LEN short LO ${mhz}e6 PW -54 PB 0 BLK 0 MODE lin LOPATH real LIB tt] [dict create wanted_i $a wanted_q $a idda_ma 9.0 idda_op_ma 9.0]]
        }
        set m [recfile $dir $case]
        if {[catch {quiet [list rx_main [list gain CORNER=tt TEMP=27 LEN=short RXNAME=$pfx LOS=400e6\ 650e6\ 900e6 MEAS=$m]]} msg]} {
            lappend stops [list $case 0 "the bench stopped: $msg"]; continue
        }
        set fh [open $m]; set t [read $fh]; close $fh
        set fh [open $m w]; puts -nonewline $fh [string map [list "corner=tt " "corner=$case "] $t]; close $fh
        lappend keys [list gain_lin $case]; lappend want [list gain_lin $case [expect $side]]
    }
    return [judge $dir $keys $want $stops]
}

# ----------------------------------------------------------------- run -----
set resfiles {}
set parts {nis_ac run_nis rx_ac run_rxac rx_sir run_sir rx_gain run_gain}
foreach {part cmd} $parts {
    lassign [$cmd] n wrong
    set honest($part) [expr {![llength $wrong]}]
    gate $part $honest($part) "$n cases, one item just past (FAIL) or just inside (PASS) its limit, the rest inside[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"
}

# ---------------------------------------------------- planted min for max ---
# the patch applied to a copy of file src, its procs loaded in place of the
# real ones (faults/plant.tcl plant::loaded), the parts run again, the real
# procs back
proc plant {name src procs parts} {
    global root work
    set nwrong 0; set det {}
    set mut [file join $work [file rootname [file tail $src]]_$name.tcl]
    set applied [expr {![catch {
        plant::patch [file join $root tests cases patches gate_agg $name.patch] [file join $root $src] $mut 1
        plant::loaded $mut $procs {
            foreach {part cmd} $parts {
                lassign [$cmd] n wrong
                incr nwrong [llength $wrong]
                if {[llength $wrong]} { lappend det "$part: [llength $wrong] of $n wrong" }
            }
        }
    } why]}]
    set fh [open [file join $::root build fault gate_agg_$name.fault] w]
    set honest 1
    foreach {part cmd} $parts { if {!$::honest($part)} { set honest 0 } }
    if {!$applied} {
        set line "FAULT gate_agg_$name NOT caught (the planted copy could not be made or loaded: $why)"
    } elseif {!$honest} {
        set line "FAULT gate_agg_$name NOT caught (the honest cases fail already)"
    } elseif {$nwrong} {
        set line "FAULT gate_agg_$name caught by gate_agg ([join $det {; }])"
    } else {
        set line "FAULT gate_agg_$name NOT caught (every case judged as before)"
    }
    puts $fh $line; close $fh
    puts $line
}
plant nis_minmax  bench/nis_gm/nis_ac.tcl {nisac::worst_s11 nisac::worst_nf nisac::records} {nis_ac run_nis}
plant seed_minmax bench/rx/rx_bench.tcl  {rx::ac_worst}                 {rx_ac run_rxac}
plant iq_minmax   bench/rx/rx_bench.tcl  {rx::asup_db rx::dsup_db}      {rx_ac run_rxac}
plant run_minmax  bench/rx/rx_bench.tcl  {rx::irf_worst}                {rx_sir run_sir}
foreach f $resfiles { file delete -force $f }
exit [expr {$nbad > 0}]
