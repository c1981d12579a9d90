#!/usr/bin/env tclsh
# gate_tia.tcl: the TIA bench's own gate cases (issue 33), on a synthetic run
# folder written to build/gate/tia/ (no simulation): tables of a TIA whose
# figures are known, read by the bench's own code (bench/tia/tia_bench.tcl
# tia::figures), then records held against spec/table_tia.tcl by the checker.
#   known     every figure of the synthetic point against its known value
#             (one-pole transimpedance 16 kohm at 1.000 MHz, 150 ohm input,
#             -40 dB supply transfer, 5 pA/rtHz, 1.2 mA, a 5 % drop of the
#             wanted under the blocker with a slow drift the blocker's onset
#             leaves, common-mode steps of 50 and 40 ns time constants): within 0.2 % (the settling time within one 2 ns sample)
#   cm_worst  the worst of the two loads' settling times (tia::cm_worst) on
#             unequal items, in both orders: the longer counts; and the
#             output's peak (tia::peak, printed beside tia_swing): the
#             largest magnitude of either sign, in both orders
#   cm_past   the synthetic point with one load's step slowed just past the
#             limit (each load in turn, the other inside): the bench's record
#             FAILs tia_cm_settle; both inside: PASS
#   agg       every TIA row over the CI corners and 10 tt_mm seeds, both views:
#             one item (a corner, or one seed) 1e-3 of the row's unit past the
#             limit while the rest are inside: that figure FAILs and no other;
#             all inside: every figure PASSes (the checker's worst-of, <= and
#             >= rows)
#   table_form  malformed rows of a block (spec/table.tcl spec::row): each
#             stops the table naming the row
#   bad       the synthetic folder with ac_sig.tsv removed, a nan in it,
#             noise.tsv without a point in the band, op.txt without the
#             current, a transient cut before its window: tia::figures stops
#             naming the cause, never a figure
#   swing_sign  the wanted's transimpedance under the blocker 0.005 dB past
#             the tia_swing limit lower (a drop) or higher (a rise): FAIL;
#             0.05 dB inside either way: PASS (issue 45: the record is the
#             change's magnitude)
#   src_x     the XCHECK of the bench's source against the receiver (issue
#             45; analysis/tia_source.tcl xcheck, bench/tia/plan_source.tcl's
#             tolerances, through the checker): measurement files equal to
#             the bench's tia::rx_source at the three CI corners: every record
#             PASSes; one figure (each of |Z| at 0.7 and 10 MHz, a phase, the
#             drive) 1.001 x its tolerance past: that XCHECK FAILs, 0.999 x
#             inside PASSes; a missing file, a garbled one (unbalanced text,
#             a nan, no 10 MHz figure of the 0 dBm blocker, another corner's)
#             writes no record and the planned XCHECK FAILs
# Planted (must get a case wrong): a copy of tia_bench.tcl whose cm_worst
# keeps the shorter time (tests/cases/patches/gate_tia/cm_minmax.patch):
# FAULT gate_tia_cm_minmax; a copy that records the signed drop again
# (tests/cases/patches/gate_tia/swing_signed.patch): FAULT gate_tia_swing_signed.
# Prints "GATE tia_<case> ... PASS|FAIL"; exit 1 if one fails.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build gate tia]
file delete -force $work
file mkdir $work [file join $root build fault]
source [file join $root faults plant.tcl]
set ::argv0 gate_tia
source [file join $root bench tia tia_bench.tcl]
namespace eval tbl [list source [file join $root spec table.tcl]]
set nbad 0
proc gate {name ok detail} {
    if {!$ok} { incr ::nbad }
    puts "GATE tia_$name: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
proc wr {file rows} {
    set fh [open $file w]
    foreach r $rows { puts $fh " [join [lmap x $r { format %.12e $x }] {  }] " }
    close $fh
}
# --- the synthetic point ---
# taus: the common-mode step's time constants at the bench's load and with none
proc synth {dir {taus {50e-9 40e-9}} {drop 0.95}} {
    file mkdir $dir
    set pi [expr {acos(-1.0)}]
    set z0 16000.0; set fp 1.0e6; set rin 150.0
    # .ac: the differential output, input voltage, the currents into inp and inn
    set rows {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 40.0)}]
        set x [expr {$f / $fp}]; set dd [expr {1.0 + $x * $x}]
        lappend rows [list $f [expr {$z0 / $dd}] [expr {-$z0 * $x / $dd}] $f $rin 0.0 $f 1.0 0.0 $f -1.0 0.0]
    }
    wr [file join $dir ac_sig.tsv] $rows
    set rows {}
    for {set k 0} {$k <= 20} {incr k} { set f [expr {1e5 * pow(10.0, $k / 10.0)}]; lappend rows [list $f 0.01 0.0] }
    wr [file join $dir ac_sup.tsv] $rows
    set rows {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e4 * pow(10.0, $k / 20.0)}]
        set x [expr {$f / $fp}]
        lappend rows [list $f 5e-12 $f [expr {5e-12 * $z0 / sqrt(1.0 + $x * $x)}]]
    }
    wr [file join $dir noise.tsv] $rows
    set fh [open [file join $dir op.txt] w]; puts $fh "iq 1.2e-3"; close $fh
    # transients on the 2 ns grid: {t vdo vdi vci vco ip idd}
    foreach {run tau} [list cmhi [lindex $taus 0] cm0 [lindex $taus 1]] {
        set rows {}
        for {set i 0} {$i <= 850} {incr i} {
            set t [expr {$i * 2e-9}]
            set v [expr {0.9 + ($t > $tia::tcm ? 0.02 * exp(-($t - $tia::tcm) / $tau) : 0.0)}]
            lappend rows [list $t 0.0 0.0 $v 0.9 0.0 1.2e-3]
        }
        wr [file join $dir tr_$run.tsv] $rows
    }
    set zw [expr {$z0 / sqrt(1.0 + pow($tia::fw / $fp, 2))}]
    set zb [expr {$z0 / sqrt(1.0 + pow($tia::fb / $fp, 2))}]
    # the blocker's runs: the wanted, then reversed; the blocker's own
    # output and a slow drift its onset leaves (the same in both runs)
    # the blocker's drive of the point figs reads (tt 27's source, tia::deck)
    set ib [dict get [tia::deck {CORNER tt TEMP 27 VIEW sch LIB tt SEED 1 VDD 1.8} 0] IB]
    foreach {run ab g sg} [list tones $tia::aw 1.0 1 blk $ib $drop 1 blkm $ib $drop -1] {
        set rows {}
        for {set i 0} {$i <= 1220} {incr i} {
            set t [expr {$i * 2e-9}]
            set sw [expr {$sg * sin(2 * $pi * $tia::fw * $t)}]; set sb [expr {sin(2 * $pi * $tia::fb * $t)}]
            set ip [expr {$tia::aw * $sw + $ab * $sb}]
            set drift [expr {$run eq "tones" ? 0.0 : 2e-3 * exp(-$t / 0.5e-6)}]
            lappend rows [list $t [expr {$g * $zw * $tia::aw * $sw + $zb * $ab * $sb + $drift}] [expr {$rin * $ip}] 0.9 0.9 $ip 1.2e-3]
        }
        wr [file join $dir tr_$run.tsv] $rows
    }
}
proc figs {dir} {
    set d [tia::deck {CORNER tt TEMP 27 VIEW sch LIB tt SEED 1 VDD 1.8} 0]
    lassign [tia::figures $dir $d 0] out
    return $out
}
# --- known ---
set sd [file join $work known]
synth $sd
set out [figs $sd]
set want [dict create tia_zt [expr {16.0 / sqrt(1.49)}] tia_bw 1.0 tia_zin_if 150.0 tia_zin_blk 150.0 \
    tia_swing [expr {-20 * log10(0.95)}] tia_noise 5.0 tia_psr 40.0 tia_iq 1.2 tia_cm_settle 230.0]
set wrong {}
dict for {id w} $want {
    set v [lindex [dict get $out $id] 0]
    set tol [expr {$id eq "tia_cm_settle" ? 2.0 : 0.002 * abs($w)}]
    if {![string is double -strict $v] || abs($v - $w) > $tol} { lappend wrong "$id [format %.6g $v] (want [format %.6g $w])" }
}
gate known [expr {![llength $wrong]}] "9 figures of a synthetic TIA against their known values[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# --- the worst of the loads, both orders ---
proc cmw_cases {} {
    set wrong {}
    foreach {items w} {
        {{cmhi 300e-6 250e-9} {cm0 0 310e-9}} 310e-9
        {{cm0 0 310e-9} {cmhi 300e-6 250e-9}} 310e-9
        {{cmhi 300e-6 320e-9} {cm0 0 200e-9}} 320e-9
        {{cm0 0 200e-9} {cmhi 300e-6 320e-9}} 320e-9
    } {
        set v [tia::cm_worst $items]
        if {$v != $w} { lappend wrong "{$items}: $v (want $w)" }
    }
    return $wrong
}
set wrong [cmw_cases]
# the output's peak (printed in the tia_swing record as out_pk): the largest
# magnitude whichever sign, in both orders
foreach {rows w} {
    {{0 0.1} {1 -0.7} {2 0.5}} 0.7
    {{0 0.5} {1 -0.7} {2 0.1}} 0.7
    {{0 -0.2} {1 0.6} {2 -0.3}} 0.6
    {{0 -0.3} {1 0.6} {2 -0.2}} 0.6
} {
    set v [tia::peak $rows]
    if {$v != $w} { lappend wrong "peak of {$rows}: $v (want $w)" }
}
gate cm_worst [expr {![llength $wrong]}] "the longer of two loads' settling times kept, and the output's largest magnitude, in both orders[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# judged {id dir points}: synthetic points {case value expected} of row id
# written as a plan and records in dir, held against spec/table_tia.tcl by
# the checker; returns the cases whose verdict is not the expected one
proc judged {id dir points} {
    global root
    file mkdir [file join $dir meas]
    set pf [open [file join $dir plan.tcl] w]; set mf [open [file join $dir meas case.meas] w]
    foreach p $points {
        lassign $p case v exp
        puts $pf "need $id $case 27 sch"
        puts $mf "$id corner=$case temp=27 view=sch value=$v source=gate"
    }
    close $pf; close $mf
    catch {exec tclsh [file join $root checks spec_check.tcl] -unmet [file join $root tests cases gate spec unmet_empty.tcl] [file join $dir plan.tcl] [file join $dir meas] 2>@1} out
    set wrong {}
    foreach p $points {
        lassign $p case v exp
        if {![regexp -line "^SPEC $id corner=$case temp=27 view=sch value=\\S+ \\S+ limit=\\S+ brief=\\S+ (PASS|FAIL)" $out -> vd]} { set vd none }
        if {$vd ne $exp} { lappend wrong "$case ($v): $vd (want $exp)" }
    }
    return $wrong
}

# --- one load just past the limit, the other inside (through the checker) ---
lassign [tbl::spec::bound tia_cm_settle] op lim
# the settling time is the last 2 ns sample past 1 %: tau = ts / ln(100), ts
# one sample past the limit or one inside
set tpast [expr {($lim + 3.0) * 1e-9 / log(100.0)}]
set tin [expr {($lim - 3.0) * 1e-9 / log(100.0)}]
set pts {}
foreach {case taus exp} [list hi_past [list $tpast $tin] FAIL lo_past [list $tin $tpast] FAIL both_in [list $tin $tin] PASS] {
    synth [file join $work cm_$case] $taus
    lappend pts [list $case [lindex [dict get [figs [file join $work cm_$case]] tia_cm_settle] 0] $exp]
}
set wrong [judged tia_cm_settle [file join $work cm_past] $pts]
gate cm_past [expr {![llength $wrong]}] "one load's step just past [set lim] ns (at the bench's load; with none), the other inside: FAIL; both inside: PASS[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# --- the blocker's change of the wanted either way (issue 45): a rise as
# far past the limit as a drop FAILs tia_swing; both inside PASS (a copy of
# the TIA whose output clipped read the wanted 9.9 dB higher under the
# blocker, and a signed drop passed it) ---
# swing_cases {dir}: the four synthetic points through tia::figures and the
# checker, in folder dir; returns the cases judged wrong
proc swing_cases {dir} {
    lassign [tbl::spec::bound tia_swing] op lim
    set gpast [expr {pow(10.0, -($lim + 0.005) / 20.0)}]
    set gin [expr {pow(10.0, -($lim - 0.05) / 20.0)}]
    file delete -force $dir
    set pts {}
    foreach {case g exp} [list drop_past $gpast FAIL rise_past [expr {1.0 / $gpast}] FAIL drop_in $gin PASS rise_in [expr {1.0 / $gin}] PASS] {
        synth [file join $dir sw_$case] {50e-9 40e-9} $g
        lappend pts [list $case [lindex [dict get [figs [file join $dir sw_$case]] tia_swing] 0] $exp]
    }
    return [judged tia_swing $dir $pts]
}
lassign [tbl::spec::bound tia_swing] op lim
set wrong [swing_cases [file join $work swing_sign]]
gate swing_sign [expr {![llength $wrong]}] "the wanted's transimpedance under the blocker 0.005 dB past [set lim] dB lower or higher: FAIL; 0.05 dB inside either way: PASS[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# --- every row over corners and seeds, one item past each side ---
set adir [file join $work agg]
file mkdir [file join $adir meas]
set pf [open [file join $adir plan.tcl] w]; set mf [open [file join $adir meas case.meas] w]
set want {}
foreach id [tbl::spec::block_rows tia] {
    lassign [tbl::spec::bound $id] op lim
    set s [expr {$op in {< <=} ? 1 : -1}]
    foreach v {sch pex} {
        # the item past: a corner, or one seed; and a set all inside
        foreach {case where} {c_ss ss s_7 7 none -} {
            foreach side [expr {$case eq "none" ? {inside} : {past inside}}] {
                set tag ${case}_$side
                foreach {c t} {tt 27 ss 85 ff -40} {
                    set past [expr {$side eq "past" && $where eq $c}]
                    set x [expr {$past ? $lim + $s * 1e-3 : $lim - $s * (1e-3 + 0.01 * abs($lim))}]
                    puts $pf "need $id ${tag}_$c $t $v"
                    puts $mf "$id corner=${tag}_$c temp=$t view=$v value=$x source=gate"
                    lappend want [list $id ${tag}_$c $t $v [expr {$past ? "FAIL" : "PASS"}]]
                }
                puts $pf "need $id ${tag}_mm 27 $v"
                for {set k 1} {$k <= 10} {incr k} {
                    set past [expr {$side eq "past" && $where eq $k}]
                    set x [expr {$past ? $lim + $s * 1e-3 : $lim - $s * (1e-3 + 0.001 * $k * abs($lim))}]
                    puts $mf "$id corner=${tag}_mm temp=27 view=$v value=$x source=gate seed=$k"
                }
                lappend want [list $id ${tag}_mm 27 $v [expr {$side eq "past" && [string is integer $where] ? "FAIL" : "PASS"}]]
            }
        }
    }
}
close $pf; close $mf
proc agg_run {checker} {
    global adir root want
    catch {exec tclsh $checker -unmet [file join $root tests cases gate spec unmet_empty.tcl] [file join $adir plan.tcl] [file join $adir meas] 2>@1} out
    set wrong {}
    foreach w $want {
        lassign $w id c t v exp
        if {![regexp -line "^SPEC $id corner=$c temp=$t view=$v value=\\S+ \\S+ limit=\\S+ brief=\\S+ (PASS|FAIL)" $out -> vd]} { set vd none }
        if {$vd ne $exp} { lappend wrong "$id $c $v: $vd (want $exp)" }
    }
    return $wrong
}
set wrong [agg_run [file join $root checks spec_check.tcl]]
gate agg [expr {![llength $wrong]}] "[llength $want] figures: each TIA row at 3 corners and 10 seeds, sch and pex; one corner or one seed 1e-3 past FAILs its figure alone, all inside PASS[expr {[llength $wrong] ? ": [join [lrange $wrong 0 5] {; }]" : ""}]"

# --- bad input: each stops naming its cause ---
set cases {
    no_ac_sig  {file delete [file join $d ac_sig.tsv]}                      {ac_sig.tsv was not written}
    nan_ac_sig {set fh [open [file join $d ac_sig.tsv] a]; puts $fh " 2e9 nan 0 2e9 1 0 2e9 1 0 2e9 -1 0"; close $fh} {not a finite number}
    no_band    {set fh [open [file join $d noise.tsv] w]; puts $fh " 1e4 5e-12 1e4 8e-8"; close $fh} {no noise points}
    no_iq      {set fh [open [file join $d op.txt] w]; puts $fh "idd 1e-3"; close $fh}  {supply current not in}
    short_tran {set fh [open [file join $d tr_blk.tsv] w]; puts $fh " 0 0 0 0.9 0.9 0 1e-3"; puts $fh " 2e-9 0 0 0.9 0.9 0 1e-3"; close $fh} {not the window}
}
set wrong {}
foreach {name plant cause} $cases {
    set d [file join $work bad_$name]
    synth $d
    eval $plant
    if {![catch {figs $d} m]} { lappend wrong "$name: measured, no stop"; continue }
    if {[string first $cause $m] < 0} { lappend wrong "$name: stopped with '$m' (want '$cause')" }
}
gate bad [expr {![llength $wrong]}] "[expr {[llength $cases] / 3}] garbled run folders each stop tia::figures naming the cause[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# --- the table's form for a block's row (spec/table.tcl spec::row): each
# malformed row must stop the table, naming the row ---
set wrong {}
foreach {name args cause} {
    brief_given   {block tia brief {<= 1} limit {<= 1} unit dB def d from {gain_lin} derive x}  {has no brief}
    no_derive     {block tia limit {<= 1} unit dB def d from {gain_lin}}                       {field 'derive' is empty}
    no_from       {block tia limit {<= 1} unit dB def d derive x}                              {field 'from' is empty}
    from_block    {block tia limit {<= 1} unit dB def d from {tia_zt} derive x}                {is not a receiver row}
    from_unknown  {block tia limit {<= 1} unit dB def d from {gain_x} derive x}                {is not a receiver row}
    bad_limit     {block tia limit {about 1} unit dB def d from {gain_lin} derive x}           {is not <op> <number>}
    rx_derive     {brief {<= 1} limit {<= 1} unit dB def d derive x}                           {a receiver row has no derive}
    twice_changed {block tia limit {<= 1} unit ns def d from {supp_blk} derive x}              {given twice, differently}
} {
    set id [expr {$name eq "twice_changed" ? "tia_cm_settle" : "gate_$name"}]
    if {![catch {tbl::spec::row $id {*}$args} m]} { lappend wrong "$name: accepted"; continue }
    if {[string first $cause $m] < 0 || [string first $id $m] < 0} { lappend wrong "$name: '$m' (want '$cause', naming $id)" }
}
gate table_form [expr {![llength $wrong]}] "8 malformed rows of a block (a brief figure, no derivation, no source row, a source that is not a receiver row, a limit that is no bound, a receiver row with a derivation, a row given again differently) each stop the table naming the row[expr {[llength $wrong] ? ": [join $wrong {; }]" : ""}]"

# --- the bench's source against the receiver (issue 45): the xcheck verb of
# analysis/tia_source.tcl on synthetic measurement files, its records judged
# by the checker with bench/tia/plan_source.tcl's tolerances ---
# srcfile {file corner temp scale}: a measurement file whose figures are the
# bench's tia::rx_source at the corner, each multiplied (|Z|, the drive) or
# shifted (a phase, deg) by scale's entry {case fk key factor_or_shift}
proc srcfile {file c t {mods {}}} {
    set m ""
    foreach {k v} $tia::rx_source { if {[lindex $k 0] eq $c && [lindex $k 1] == $t} { set m $v } }
    lassign [dict get $m small] f1 z1 p1
    lassign [dict get $m blk] f2 z2 p2
    set isc [dict get $m isc]
    set res [dict create lin_m30 [dict create fw [dict create f $f1 zm $z1 zm_deg $p1 isc 1e-6] fb [dict create f $f2 zm 600 zm_deg 9 isc 6e-5]] \
                         lin_0 [dict create fb [dict create f $f2 zm $z2 zm_deg $p2 isc $isc]]]
    foreach md $mods {
        lassign $md case fk key x
        set v [dict get $res $case $fk $key]
        dict set res $case $fk $key [expr {$x eq "nan" ? "nan" : ($key eq "zm_deg" ? $v + $x : $v * $x)}]
    }
    set fh [open $file w]
    puts $fh "# synthetic (checks/gate_tia.tcl)"
    puts $fh [list set src [dict create corner $c temp $t view sch res $res]]
    close $fh
}
# srcx {dir files}: the xcheck verb on each corner's file (files: {c t file});
# the checker on the records with a plan that sources plan_source.tcl;
# returns {verdicts out}: verdicts a dict {id c route} -> PASS/FAIL (a missing
# record: the checker's FAIL), out the xcheck verbs' messages
proc srcx {dir files} {
    global root
    file delete -force $dir; file mkdir [file join $dir meas]
    set msgs {}
    foreach f $files {
        lassign $f c t sf
        if {[catch {exec tclsh [file join $root analysis tia_source.tcl] xcheck CORNER=$c TEMP=$t SRC=$sf XMEAS=[file join $dir meas tia_source_$c.$t.xcheck] 2>@1} m]} { lappend msgs $m }
    }
    set pf [open [file join $dir plan.tcl] w]
    puts $pf [list set ::plan_root $root]
    puts $pf {source [file join $::plan_root bench tia plan_source.tcl]}
    close $pf
    catch {exec tclsh [file join $root checks spec_check.tcl] -unmet [file join $root tests cases gate spec unmet_empty.tcl] [file join $dir plan.tcl] [file join $dir meas] 2>@1} out
    set v [dict create]
    foreach l [split $out \n] {
        if {[regexp {^XCHECK (\S+) corner=(\S+) temp=(\S+) view=sch route=(\S+) .* (PASS|FAIL)} $l -> id c t rt vd]} { dict set v [list $id $c $t $rt] $vd }
    }
    return [list $v $msgs $out]
}
set sdir [file join $work src_x]
file mkdir $sdir
set wrong {}
set n 0
# every corner as the bench: all PASS
set files {}
foreach {c t} {tt 27 ss 85 ff -40} { srcfile [file join $sdir $c.tcl] $c $t; lappend files [list $c $t [file join $sdir $c.tcl]] }
lassign [srcx [file join $sdir same] $files] v msgs
if {[dict size $v] != 15} { lappend wrong "same: [dict size $v] XCHECK verdicts, not 15 ([join $msgs {; }])" }
dict for {k vd} $v { incr n; if {$vd ne "PASS"} { lappend wrong "same: $k $vd (want PASS)" } }
# one figure past (1.001 x the tolerance) and inside (0.999 x) at tt 27
foreach {name case fk key id route} {
    z07 lin_m30 fw zm tia_zin_if src_zmag
    p07 lin_m30 fw zm_deg tia_zin_if src_zdeg
    z10 lin_0 fb zm tia_zin_blk src_zmag
    p10 lin_0 fb zm_deg tia_zin_blk src_zdeg
    isc lin_0 fb isc tia_swing src_drive
} {
    foreach {side k exp} {past 1.001 FAIL in 0.999 PASS} {
        # the receiver's b such that |a - b| = k x tol: tol 10 % of b for a
        # magnitude (b = a / (1 + 0.1 k)), 10 deg for a phase
        set x [expr {$key eq "zm_deg" ? -10.0 * $k : 1.0 / (1.0 + 0.1 * $k)}]
        srcfile [file join $sdir tt_$name.tcl] tt 27 [list [list $case $fk $key $x]]
        lassign [srcx [file join $sdir ${name}_$side] [lreplace $files 0 0 [list tt 27 [file join $sdir tt_$name.tcl]]]] v msgs
        set got [expr {[dict exists $v [list $id tt 27 $route]] ? [dict get $v [list $id tt 27 $route]] : "none"}]
        incr n
        if {$got ne $exp} { lappend wrong "$name $side: $id $route $got (want $exp)" }
        dict for {kk vd} $v { if {$kk ne [list $id tt 27 $route] && $vd ne "PASS"} { lappend wrong "$name $side: $kk $vd (want PASS)" } }
    }
}
# a missing file, garbled ones: no record, the planned XCHECK FAILs
set gfile [file join $sdir tt_garbled.tcl]
foreach {name plant cause} {
    missing  {file delete $gfile}                                                                 {is missing}
    unbalanced {set fh [open $gfile w]; puts $fh "set src \{corner tt temp 27 view sch res \{lin_0"; close $fh} {garbled}
    nan      {srcfile $gfile tt 27 {{lin_0 fb zm nan}}}                                           {not finite}
    no_blk   {srcfile $gfile tt 27; set fh [open $gfile]; set tx [read $fh]; close $fh; regsub {lin_0 \{fb \{[^\}]*\}\}} $tx {} tx; set fh [open $gfile w]; puts $fh $tx; close $fh} {has no}
    corner   {srcfile $gfile ss 85}                                                                {not tt 27}
} {
    srcfile $gfile tt 27
    eval $plant
    lassign [srcx [file join $sdir g_$name] [lreplace $files 0 0 [list tt 27 $gfile]]] v msgs
    incr n
    if {[string first $cause [join $msgs]] < 0} { lappend wrong "$name: the xcheck verb said '[join $msgs {; }]' (want '$cause')" }
    foreach {id route} {tia_zin_if src_zmag tia_zin_if src_zdeg tia_zin_blk src_zmag tia_zin_blk src_zdeg tia_swing src_drive} {
        set got [expr {[dict exists $v [list $id tt 27 $route]] ? [dict get $v [list $id tt 27 $route]] : "none"}]
        if {$got ne "FAIL"} { lappend wrong "$name: $id $route $got (want FAIL)" }
    }
}
gate src_x [expr {![llength $wrong]}] "the bench's source against the receiver: $n cases (as the bench: 15 PASS; |Z| at 0.7 and 10 MHz, a phase, the drive 1.001 x the tolerance past FAIL and 0.999 x inside PASS; a missing or garbled measurement file FAILs every planned XCHECK of its corner)[expr {[llength $wrong] ? ": [join [lrange $wrong 0 5] {; }]" : ""}]"

# --- planted (tests/cases/patches/gate_tia/cm_minmax.patch): cm_worst keeps
# the shorter time; the copy's tia::cm_worst taken for the cases of cm_worst ---
set mut [file join $work tia_bench_cm_minmax.tcl]
if {[catch {plant::patch [file join $root tests cases patches gate_tia cm_minmax.patch] [file join $root bench tia tia_bench.tcl] $mut 1} m]} {
    set line "FAULT gate_tia_cm_minmax NOT caught (the planted copy could not be made: $m)"
} elseif {[catch {plant::loaded $mut tia::cm_worst { cmw_cases }} mw]} {
    set line "FAULT gate_tia_cm_minmax NOT caught (the planted copy could not be loaded: $mw)"
} else {
    set line [expr {[llength $mw] ? "FAULT gate_tia_cm_minmax caught by gate_tia_cm_worst ([llength $mw] of 4 cases wrong)" : "FAULT gate_tia_cm_minmax NOT caught"}]
}
set fh [open [file join $root build fault gate_tia_cm_minmax.fault] w]; puts $fh $line; close $fh
puts $line
# --- planted (tests/cases/patches/gate_tia/swing_signed.patch): the record
# the signed drop again; the copy's tia::figures taken for the swing cases ---
set mut [file join $work tia_bench_swing_signed.tcl]
if {[catch {plant::patch [file join $root tests cases patches gate_tia swing_signed.patch] [file join $root bench tia tia_bench.tcl] $mut 1} m]} {
    set line "FAULT gate_tia_swing_signed NOT caught (the planted copy could not be made: $m)"
} elseif {[catch {plant::loaded $mut tia::figures { swing_cases [file join $work swing_signed] }} mw]} {
    set line "FAULT gate_tia_swing_signed NOT caught (the planted copy could not be loaded: $mw)"
} else {
    set line [expr {[llength $mw] ? "FAULT gate_tia_swing_signed caught by gate_tia_swing_sign ([llength $mw] of 4 cases wrong)" : "FAULT gate_tia_swing_signed NOT caught"}]
}
set fh [open [file join $root build fault gate_tia_swing_signed.fault] w]; puts $fh $line; close $fh
puts $line
exit [expr {$nbad ? 1 : 0}]
