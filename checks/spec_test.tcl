#!/usr/bin/env tclsh
# spec_test.tcl: the customer's brief held against spec/, and spec/ against
# what make and the benches use (issue 14, make spec-test).
#
# usage: tclsh checks/spec_test.tcl ?ROOT? ?BRIEF?
#   ROOT   the project (default: this one); spec-fault runs it on planted copies
#   BRIEF  the customer's statement of work (default ROOT/../shared/BRIEF.md,
#          the text beside the project in CI, unchanged)
# Prints one "SPECTEST <what> ... PASS|FAIL" line per comparison and
# "SPECTEST: N compared, M failed"; exit 1 if any failed, 2 if it could not
# read its inputs.
#
# What it compares:
#   brief      each figure of the brief's table (number, operator, unit) with
#              the row's brief field in spec/table.tcl; the limit equals it
#              unless revised with a reason, by a factor of 2 at most
#   sir        the SIR stimulus of the brief (LO 0.8 GHz, wanted -54 dBm at
#              LO + 0.7 MHz, blocker 10 MHz below at 0 dBm, 5.3 dBm compared)
#              with the receiver bench's defaults (bench/rx/rx_bench.tcl
#              rx::settings) and make's rx-sir53
#   band       0.4-0.9 GHz: the receiver bench refuses outside it and takes its
#              edges, the LO bench's range, the S11 sweeps
#   tones      the 10 mV 1 MHz supply tones of the supply benches
#   tia        the TIA bench's stimulus (wanted and blocker IF, the supply
#              tone) with the brief's, its CM loads, its rows with spec's, and
#              every number a TIA row's definition names (step, loads, tones,
#              the blocker's current, the noise band) with the bench's
#   corners    spec's CI corners (conv::ci_pvt) with make's NIS_TEST_PVT,
#              LO_TEST_PVT, PEX_CI, RX_TEST_PVT, TIA_TEST_PVT; each corner's supply
#              (conv::vdd) with LO_TEST_PVT and bench::settings' default
#   mc         spec's Monte Carlo counts and first seeds (conv::mc) with make's
#   plans      every row at every CI corner in make test's plan (sch; the pex
#              rows of conv::pex_rows at pex; area at tt 27 layout), and in
#              make's plan every row at its corners; the TIA's rows at the CI
#              corners (make test) or every corner (make) and tt_mm 27, sch
#              and pex
#   pex        every device corner paired with Magic's nominal RC extraction
#              (conv::pex_rc), flow/pex.tcl choosing no other extract style,
#              and the extracted netlist the same file at every corner

set here [file normalize [file dirname [info script]]]
set ROOT [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here ..]}]]
set BRIEF [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $ROOT .. shared BRIEF.md]}]
proc stop {m} { puts stderr "spec_test: $m"; exit 2 }
if {![file exists $BRIEF]} { stop "the brief $BRIEF is missing (../shared/BRIEF.md beside the project)" }
set fh [open $BRIEF]; set brief [read $fh]; close $fh
regsub -all {\s+} $brief { } brief

set n 0; set nbad 0
proc res {what ok detail} {
    incr ::n
    if {!$ok} { incr ::nbad }
    puts "SPECTEST $what: $detail [expr {$ok ? "PASS" : "FAIL"}]"
}
proc near {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 1e-9 * max(1.0, abs($a), abs($b))} }

# the project's own files (of ROOT)
if {[catch {
    source [file join $ROOT spec table.tcl]
    set ::argv {}
    source [file join $ROOT bench rx rx_bench.tcl]
} m]} { stop "cannot load $ROOT's spec/table.tcl or bench/rx/rx_bench.tcl: $m" }
proc makevar {v} {
    if {[catch {exec make -s -C $::ROOT --no-print-directory print-$v 2>@1} out]} { stop "make print-$v in $::ROOT: $out" }
    return [string trim $out]
}
proc slurp {f} {
    if {![file exists $f]} { stop "$f missing" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

# --- 1. the brief's table ---
# row -> {regexp over the brief's text, giving the number and the operator words; unit}
set B {
    s11        {{S11 below (-?[0-9.]+) (dB)}                                        below}
    gain_lin   {{conversion gain of at least (-?[0-9.]+) (dB)}                      atleast}
    supp_blk   {{Blocker suppression of at least (-?[0-9.]+) (dB)}                  atleast}
    gss_drop   {{G_SS no more than (-?[0-9.]+) (dB) below}                          nomore}
    nf_gm      {{NF of (-?[0-9.]+) (dB) or less}                                    orless}
    i_rf       {{RF current of (-?[0-9.]+) (mA) or less}                            orless}
    i_lo_ctrl  {{control current of (-?[0-9.]+) (mA) or less}                       orless}
    quad_phase {{phase error of (-?[0-9.]+) (degree) or less}                       orless}
    dsup_coup  {{IF output of (-?[0-9.]+) (dB) or lower}                            orless}
    asup_rej   {{rejection at IF of at least (-?[0-9.]+) (dB)}                      atleast}
    area       {{Area of (-?[0-9.]+) (mm2) or less}                                 orless}
}
set opof {below < atleast >= nomore <= orless <=}
set unitof {dB dB mA mA degree deg mm2 mm2}
foreach {id spec} $B {
    lassign $spec re kind
    if {![regexp $re $brief -> num unit]} { res "brief $id" 0 "the brief's figure ('$re') not found in $BRIEF"; continue }
    set op [dict get $opof $kind]; set u [dict get $unitof $unit]
    if {![info exists ::spec::R($id)]} { res "brief $id" 0 "no row $id in spec/table.tcl"; continue }
    lassign [spec::bound $id brief] bop bn
    set tu [dict get $::spec::R($id) unit]
    res "brief $id" [expr {$bop eq $op && [near $bn $num] && $tu eq $u}] \
        "brief says $op $num $u, spec/table.tcl brief field $bop $bn $tu"
    lassign [spec::bound $id limit] lop ln
    set reason [dict get $::spec::R($id) reason]
    if {$lop eq $bop && [near $ln $bn]} {
        res "limit $id" [expr {$reason eq ""}] "limit $lop $ln equals the statement of work's figure[expr {$reason eq "" ? "" : ", but a revision reason is given"}]"
    } else {
        set f [expr {$bn != 0 ? abs($ln / double($bn)) : 1e9}]
        res "limit $id" [expr {$lop eq $bop && $reason ne "" && $f >= 0.5 && $f <= 2.0}] \
            "limit $lop $ln revised from $bop $bn (factor [format %.3g $f], reason '[string range $reason 0 60]')"
    }
}
# no row of the table without a figure of the brief
foreach id [spec::block_rows rx] { if {![dict exists $B $id]} { res "brief $id" 0 "row $id has no figure in the brief" } }

# --- 2. the SIR stimulus ---
set d [rx::settings {}]
foreach {what re key val} {
    LO     {LO at ([0-9.]+) GHz, a wanted tone}      LO  {expr {$x * 1e9}}
    wanted {wanted tone of (-?[0-9.]+) dBm}          PW  {set x}
    blocker {held at (-?[0-9.]+) dBm as the pass mark} PB {set x}
} {
    if {![regexp $re $brief -> x]} { res "sir $what" 0 "'$re' not in the brief"; continue }
    set want [eval $val]
    res "sir $what" [near [dict get $d $key] $want] "brief $x, bench default $key=[dict get $d $key]"
}
if {[regexp {at LO\+([0-9.]+) MHz} $brief -> x]} {
    set off [expr {[dict get $d FW] - [dict get $d LO]}]
    res "sir wanted offset" [near $off [expr {$x * 1e6}]] "brief LO+$x MHz, bench FW-LO=[format %.6g $off] Hz"
} else { res "sir wanted offset" 0 "'at LO+x MHz' not in the brief" }
if {[regexp {a blocker ([0-9.]+) MHz below the LO} $brief -> x]} {
    set off [expr {[dict get $d LO] - [dict get $d FB]}]
    res "sir blocker offset" [near $off [expr {$x * 1e6}]] "brief $x MHz below, bench LO-FB=[format %.6g $off] Hz"
} else { res "sir blocker offset" 0 "'a blocker x MHz below the LO' not in the brief" }
set rxmk [slurp [file join $ROOT mk rx.mk]]
if {[regexp {At ([0-9.]+) dBm the result is only compared} $brief -> x]} {
    set p [string map {. p} $x]
    res "sir comparison level" [regexp "rx-sir53\\.%:.*lin_$p.*nl_$p\[^\\n\]*\\n\[^\\n\]*PB=$x" $rxmk] "brief $x dBm, mk/rx.mk rx-sir53 runs lin_$p nl_$p at PB=$x"
} else { res "sir comparison level" 0 "the comparison level not in the brief" }

# --- 2b. the steady state of the receiver's transients (issue 24) ---
set cs $conv::settle
res "settle tol wanted" [near $settle::tol_w [dict get $cs tol_w]] "spec [dict get $cs tol_w] dB, bench/rx/rx_settle.tcl $settle::tol_w dB"
res "settle tol blocker" [near $settle::tol_b [dict get $cs tol_b]] "spec [dict get $cs tol_b] dB, bench/rx/rx_settle.tcl $settle::tol_b dB"
# the reference route's tolerance lives in the plans (xcheck ... ref10 tol x,
# checks/xtol.tcl): every ref10 declaration must carry the convention's
source [file join $ROOT checks xtol.tcl]
xtol::load
set rt {}
dict for {k tol} $xtol::T { if {[lindex $k 4] eq "ref10"} { lappend rt $tol } }
res "settle ref tol" [expr {[llength $rt] > 0 && [llength [lsearch -all -not -exact $rt [dict get $cs ref_tol]]] == 0}] "spec [dict get $cs ref_tol] dB, the plans' ref10 xcheck tolerances: [lsort -unique $rt] ([llength $rt] declarations)"
set dl [rx::settings {LEN=long}]
set tl [expr {[dict get $dl TSET] + [dict get $dl TWIN]}]
res "settle ref length" [expr {$tl >= [dict get $cs ref_us] * 1e-6 * 0.9999 && [dict get $dl WARM] eq "0"}] "spec >= [dict get $cs ref_us] us cold, long form [format %.4g [expr {$tl * 1e6}]] us WARM=[dict get $dl WARM]"
set dn [rx::settings {LEN=short MODE=nl}]
res "settle short window nl" [expr {[near [dict get $dn TSET] [expr {[dict get $cs short_tset] * 1e-6}]] && [near [dict get $dn TWIN] [expr {[dict get $cs short_twin_nl] * 1e-6}]] && [dict get $dn TWIN] >= 0.9999 / ([dict get $dn FW] - [dict get $dn LO]) && [dict get $dn WARM] eq "0"}] "spec [dict get $cs short_tset] + [dict get $cs short_twin_nl] us, short form nonlinear [format %.4g [expr {[dict get $dn TSET] * 1e6}]] + [format %.4g [expr {[dict get $dn TWIN] * 1e6}]] us"
set ds [rx::settings {LEN=short}]
res "settle short window" [expr {[near [dict get $ds TSET] [expr {[dict get $cs short_tset] * 1e-6}]] && [near [dict get $ds TWIN] [expr {[dict get $cs short_twin] * 1e-6}]] && [dict get $ds WARM] eq "0" && [dict get $ds NPARTS] == 2}] "spec [dict get $cs short_tset] + [dict get $cs short_twin] us cold in 2 parts, short form [format %.4g [expr {[dict get $ds TSET] * 1e6}]] + [format %.4g [expr {[dict get $ds TWIN] * 1e6}]] us WARM=[dict get $ds WARM] NPARTS=[dict get $ds NPARTS]"
# issue 31: every receiver run of make test, make, rx-tune, rx-notch and the
# end-to-end faults starts cold: no warm setting other than 0 where they are
# given, and no warm file in the tree
set warmed {}
foreach f [concat [glob -nocomplain [file join $ROOT mk *.mk]] [list [file join $ROOT faults rx_fault.tcl] [file join $ROOT analysis rx_tune.tcl] [file join $ROOT analysis rx_notch.tcl]]] {
    set fh [open $f]; set t [read $fh]; close $fh
    foreach l [split $t \n] {
        if {[regexp {^\s*#} $l]} continue
        foreach m [regexp -all -inline {WARM=[^0\s\]"]\S*} $l] { lappend warmed "[file tail $f]:$m" }
    }
}
set wfiles [glob -nocomplain [file join $ROOT bench rx warm *.ic]]
res "settle cold" [expr {[llength $warmed] == 0 && [llength $wfiles] == 0}] "spec: every run cold; warm settings given: [expr {[llength $warmed] ? $warmed : "none"}], warm files: [llength $wfiles]"
foreach len {short long} {
    set dd [rx::settings [list LEN=$len]]
    res "settle lopath $len" [expr {[dict get $dd LOPATH] eq [dict get $cs lopath]}] "spec [dict get $cs lopath], $len form LOPATH=[dict get $dd LOPATH]"
}

# --- 3. the band ---
if {![regexp {The LO covers ([0-9.]+) to ([0-9.]+) GHz} $brief -> b0 b1]} { res band 0 "the LO band not in the brief" } else {
    set lo0 [expr {$b0 * 1e9}]; set lo1 [expr {$b1 * 1e9}]
    set in [expr {![catch {rx::settings [list LO=$lo0]}] && ![catch {rx::settings [list LO=$lo1]}]}]
    set out [expr {[catch {rx::settings [list LO=[expr {$lo0 * 0.99}]]}] && [catch {rx::settings [list LO=[expr {$lo1 * 1.01}]]}]}]
    res "band receiver" [expr {$in && $out}] "brief $b0-$b1 GHz: the receiver bench takes the edges ($in) and refuses 1 % outside ($out)"
    set lob [slurp [file join $ROOT bench lo lo_bench.tcl]]
    res "band lo" [regexp "variable lorange \\{$b0 $b1\\}" $lob] "brief $b0-$b1 GHz, bench/lo/lo_bench.tcl lorange"
    foreach f {bench/nis_gm/tb_nis_gm_ac.spice bench/rx/rx_bench.tcl} {
        res "band s11 $f" [regexp "ac lin \[0-9\]+ ${b0}e9 ${b1}e9" [slurp [file join $ROOT $f]]] "S11 swept over ${b0}e9-${b1}e9 Hz in $f"
    }
}

# --- 4. the supply tones ---
if {![regexp {a ([0-9.]+) mV, ([0-9.]+) MHz tone on the digital supply} $brief -> mv mhz]} { res tones 0 "the supply tone not in the brief" } else {
    set rxb [slurp [file join $ROOT bench rx rx_bench.tcl]]
    set amp [expr {$mv * 1e-3}]
    res "tone amplitude ac" [regexp "set tone [format %g $amp]\\M" $rxb] "brief $mv mV, rx_bench ac tone"
    res "tone amplitude asup" [regexp "SUPAMP\\\] : [format %g $amp]\\M" $rxb] "brief $mv mV, rx_bench asup SUPAMP default"
    set fa [expr {[regexp {"ac lin 1 ([0-9.eE+-]+) ([0-9.eE+-]+)"} $rxb -> f1 f2] ? $f1 : "none"}]
    res "tone frequency ac" [expr {[near $fa [expr {$mhz * 1e6}]] && [near $f2 $fa]}] "brief $mhz MHz, rx_bench ac at $fa Hz"
    set tb [slurp [file join $ROOT bench rx tb_rx_core_tran.spice]]
    set nsup [regexp -all "sin\\(@VDD@ @SUP\[AD\]@ ${mhz}meg " $tb]
    res "tone frequency tran" [expr {$nsup == 2}] "brief $mhz MHz, tb_rx_core_tran: $nsup of 2 supply tones at ${mhz}meg"
}

# --- 4b. the TIA's bench (issue 33): its stimulus is the brief's (the
# wanted at LO+0.7 MHz, the blocker 10 MHz from the LO, the 10 mV 1 MHz supply
# tone) and its loads the receiver's CM range (0 and the bench's load) ---
if {[catch {
    source [file join $ROOT bench tia tia_bench.tcl]
} m]} { res "tia bench" 0 "cannot load bench/tia/tia_bench.tcl: $m" } else {
    if {[regexp {at LO\+([0-9.]+) MHz} $brief -> x]} { res "tia wanted IF" [near $tia::fw [expr {$x * 1e6}]] "brief LO+$x MHz, tia_bench fw $tia::fw Hz" } else { res "tia wanted IF" 0 "'at LO+x MHz' not in the brief" }
    if {[regexp {a blocker ([0-9.]+) MHz below the LO} $brief -> x]} { res "tia blocker IF" [near $tia::fb [expr {$x * 1e6}]] "brief $x MHz, tia_bench fb $tia::fb Hz" } else { res "tia blocker IF" 0 "the blocker offset not in the brief" }
    if {[regexp {a ([0-9.]+) mV, ([0-9.]+) MHz tone on the digital supply} $brief -> mv mhz]} {
        res "tia supply tone" [expr {[near $tia::fs [expr {$mhz * 1e6}]] && [near $tia::as [expr {$mv * 1e-3}]]}] "brief $mv mV $mhz MHz, tia_bench $tia::as V $tia::fs Hz"
    } else { res "tia supply tone" 0 "the supply tone not in the brief" }
    res "tia cm loads" [expr {[llength $tia::cmloads] == 2 && [lindex $tia::cmloads 0] == 0 && [near [lindex $tia::cmloads 1] [dict get $tia::src LOAD]]}] "tia_bench cmloads {$tia::cmloads}, the bench's LOAD [dict get $tia::src LOAD]"
    res "tia rows" [expr {[lsort $tia::rows] eq [lsort [spec::block_rows tia]]}] "tia_bench measures {$tia::rows}, spec/table_tia.tcl has {[spec::block_rows tia]}"
    # the numbers each row's definition names, against the bench's
    proc tdef {id} { dict get $::spec::R($id) def }
    foreach {what id re scale want} [list \
        "step"           tia_cm_settle {a step of ([0-9.]+) uA}                  1e-6 $tia::step \
        "cm load"        tia_cm_settle {the DC loads 0 and ([0-9.]+) uA}         1e-6 [lindex $tia::cmloads end] \
        "zt frequency"   tia_zt        {at the wanted IF, ([0-9.]+) MHz}          1e6  $tia::fw \
        "zin frequency"  tia_zin_if    {at the wanted IF, ([0-9.]+) MHz}          1e6  $tia::fw \
        "zin blocker"    tia_zin_blk   {at the blocker's IF, ([0-9.]+) MHz}       1e6  $tia::fb \
        "swing wanted"   tia_swing     {\(([0-9.]+) uA peak at [0-9.]+ MHz\)}     1e-6 $tia::aw \
        "swing blocker f" tia_swing    {mA peak at ([0-9.]+) MHz}                1e6  $tia::fb \
        "noise band low"  tia_noise    {IF band ([0-9.]+)-[0-9.]+ MHz}           1e6  [lindex $tia::band 0] \
        "noise band high" tia_noise    {IF band [0-9.]+-([0-9.]+) MHz}           1e6  [lindex $tia::band 1] \
        "psr frequency"  tia_psr       {a tone on vdda at ([0-9.]+) MHz}          1e6  $tia::fs \
        "iq load"        tia_iq        {\(([0-9.]+) uA drawn out of each input}  1e-6 [dict get $tia::src LOAD]] {
        if {![regexp $re [tdef $id] -> x]} { res "tia def $what" 0 "'$re' not in $id's definition"; continue }
        res "tia def $what" [near [expr {$x * $scale}] $want] "$id's definition $x, tia_bench [format %g $want]"
    }
    # the source and the blocker's drive (issue 45): one place, the bench's
    # tia::rx_source; spec/table_tia.tcl's header (Z_src, I_blk) and
    # tia_swing's definition name them per CI corner (as printed: ohm and deg
    # to the unit, mA to 0.01), the deck takes them (tia::deck), and every
    # corner of make has a source
    set ttext [slurp [file join $ROOT spec table_tia.tcl]]
    foreach {k m} $tia::rx_source {
        lassign $k c t
        lassign [dict get $m small] f1 z1 p1
        lassign [dict get $m blk] f2 z2 p2
        set isc [dict get $m isc]
        set re "#\\s+Z_src $c $t: (\\S+) ohm / (\\S+) deg at (\\S+) MHz \\(small signal\\); (\\S+) ohm / (\\S+) deg at (\\S+) MHz \\(the 0 dBm blocker\\); I_blk (\\S+) mA peak"
        if {![regexp $re $ttext -> a1 b1 g1 a2 b2 g2 ib]} {
            res "tia source header $c $t" 0 "spec/table_tia.tcl's header has no line 'Z_src $c $t: <ohm> ohm / <deg> deg at <f> MHz (small signal); ... (the 0 dBm blocker); I_blk <mA> mA peak'"
        } else {
            set ok [expr {[string is double -strict $a1] && abs($a1 - $z1) <= 0.5 && abs($b1 - $p1) <= 0.5 && [near [expr {$g1 * 1e6}] $f1]
                       && abs($a2 - $z2) <= 0.5 && abs($b2 - $p2) <= 0.5 && [near [expr {$g2 * 1e6}] $f2] && abs($ib * 1e-3 - $isc) <= 0.5e-5}]
            res "tia source header $c $t" $ok "spec/table_tia.tcl: $a1 ohm / $b1 deg at $g1 MHz, $a2 ohm / $b2 deg at $g2 MHz, I_blk $ib mA; tia_bench rx_source: $z1 / $p1 at [expr {$f1 / 1e6}], $z2 / $p2 at [expr {$f2 / 1e6}], [expr {$isc * 1e3}] mA"
        }
        if {[regexp "I_blk at 10 MHz: \[^)\]*\\m$c $t (\[0-9.\]+) mA" [tdef tia_swing] -> x]} {
            res "tia def swing blocker $c $t" [expr {abs($x * 1e-3 - $isc) <= 0.5e-5}] "tia_swing's definition $x mA, tia_bench rx_source [expr {$isc * 1e3}] mA"
        } else { res "tia def swing blocker $c $t" 0 "'I_blk at 10 MHz: ... $c $t <mA> mA' not in tia_swing's definition" }
        set dd [tia::deck [bench::settings [list CORNER=$c TEMP=$t]] 0]
        lassign [tia::zsrc [list [dict get $dd RSRC] [dict get $dd CSRC]] $f1] zz1 pp1
        lassign [tia::zsrc [list [dict get $dd RSRCB] [dict get $dd CSRCB]] $f2] zz2 pp2
        set ok [expr {abs($zz1 - $z1) <= 1e-4 * $z1 && abs($pp1 - min($p1, 0)) <= 0.01 && abs($zz2 - $z2) <= 1e-4 * $z2 && abs($pp2 - min($p2, 0)) <= 0.01 && [near [dict get $dd IB] $isc]}]
        res "tia source deck $c $t" $ok "the deck's source [format %.1f $zz1] ohm / [format %.2f $pp1] deg, [format %.1f $zz2] ohm / [format %.2f $pp2] deg, IB [dict get $dd IB]; rx_source $z1 / $p1, $z2 / $p2, $isc"
    }
    set miss {}
    foreach p [makevar TIA_LONG_PVT] {
        lassign [split $p .] c t
        if {[catch {tia::source $c $t}]} { lappend miss $p }
    }
    if {[catch {tia::source tt_mm 27}]} { lappend miss tt_mm.27 }
    res "tia source corners" [expr {![llength $miss]}] [expr {[llength $miss] ? "no bench source at [join $miss {, }]" : "every corner of make (TIA_LONG_PVT) and tt_mm 27 has a bench source"}]
}

# --- 5. corners and supplies ---
set ci {}
foreach ct $conv::ci_pvt { lappend ci [join $ct .] }
foreach v {NIS_TEST_PVT PEX_CI RX_TEST_PVT TIA_TEST_PVT} {
    set m [makevar $v]
    res "corners $v" [expr {[lsort $m] eq [lsort $ci]}] "spec ci_pvt {$ci}, make $v {$m}"
}
set lo [makevar LO_TEST_PVT]
set loc {}
foreach p $lo {
    lassign [split $p :] c t v
    lappend loc $c.$t
    res "supply lo $c $t" [near $v [conv::vdd $c]] "make LO_TEST_PVT $v V, spec conv::vdd $c [conv::vdd $c] V"
}
res "corners LO_TEST_PVT" [expr {[lsort $loc] eq [lsort $ci]}] "spec ci_pvt {$ci}, make LO_TEST_PVT {$loc}"
foreach c $conv::corners {
    set dd [bench::settings [list CORNER=$c]]
    res "supply bench $c" [near [dict get $dd VDD] [conv::vdd $c]] "bench::settings CORNER=$c gives VDD [dict get $dd VDD], spec [conv::vdd $c]"
}

# --- 6. Monte Carlo counts and seeds ---
proc seqof {v} { set l [makevar $v]; list [llength $l] [lindex $l 0] }
set lseed [makevar LO_SEED0]
foreach {k got} [list \
    nis_test [seqof NIS_TEST_MC] nis_long [seqof NIS_LONG_MC] \
    lo_test [list [makevar LO_TEST_NMC] $lseed] lo_long [list [makevar LO_LONG_NMC] $lseed] \
    rx_test [list [makevar RXSEEDS] 1] rx_long [list [makevar RXSEEDS] 1] \
    pex_rx_test [list [makevar PEXSEEDS] 1] pex_rx_long [list [makevar PEXSEEDS_LONG] 1] \
    pex_lo_test [list [makevar PEXLO_NMC] $lseed] pex_lo_long [list [makevar PEXLO_NMC_LONG] $lseed] \
    tia_test [seqof TIA_TEST_MC] tia_long [seqof TIA_LONG_MC]] {
    set want [dict get $conv::mc $k]
    res "mc $k" [expr {[lindex $got 0] == [lindex $want 0] && [lindex $got 1] == [lindex $want 1]}] "spec {samples first_seed} {$want}, make {$got}"
}

# --- 7. the plans ---
proc planof {file} {
    set ::PL {}
    namespace eval planx {}
    proc planx::need {id corners temps views {src *}} {
        foreach c $corners { foreach t $temps { foreach v $views { lappend ::PL [list $id $c $t $v] } } }
    }
    proc planx::fault {name} {}
    proc planx::xcheck {args} {}
    namespace eval planx [list source $file]
    return $::PL
}
set pt [planof [file join $ROOT spec plan_test.tcl]]
set pl [planof [file join $ROOT spec plan_long.tcl]]
# the TIA's rows (issue 33): make test at the CI corners and tt_mm 27, make at
# every corner and tt_mm 27, each on both views
foreach id [spec::block_rows tia] {
    foreach {pl what pvts} [list $pt test $conv::ci_pvt $pl long $conv::long_pvt] {
        set miss {}
        foreach ct [concat $pvts {{tt_mm 27}}] { lassign $ct c t; foreach v {sch pex} { if {[lsearch -exact $pl [list $id $c $t $v]] < 0} { lappend miss "$c $t $v" } } }
        res "plan $what $id" [expr {![llength $miss]}] [expr {[llength $miss] ? "make [expr {$what eq "test" ? "test's" : "'s"}] plan lacks [join $miss {, }]" : "at [llength $pvts] corners and tt_mm 27, sch and pex"}]
    }
}
# the LO path's own rows (issue 35): make test at the CI corners on both views
# (the sweep and the Monte Carlo, bench/lo/plan_test.tcl and flow/plan_test.tcl),
# make at every corner on the schematic (bench/lo/plan_long.tcl)
foreach id [spec::block_rows lo] {
    set miss {}
    foreach ct $conv::ci_pvt { lassign $ct c t; foreach v {sch pex} { if {[lsearch -exact $pt [list $id $c $t $v]] < 0} { lappend miss "$c $t $v" } } }
    res "plan test $id" [expr {![llength $miss]}] [expr {[llength $miss] ? "make test's plan lacks [join $miss {, }]" : "at every CI corner, sch and pex"}]
    set miss {}
    foreach ct $conv::long_pvt { lassign $ct c t; if {[lsearch -exact $pl [list $id $c $t sch]] < 0} { lappend miss "$c $t" } }
    res "plan long $id" [expr {![llength $miss]}] [expr {[llength $miss] ? "make's plan lacks [join $miss {, }]" : "at its [llength $conv::long_pvt] corners"}]
}
# the rows the LO bench records are the block's rows, and its conduction level
# rests on the channel voltage the bench deck holds the switches at
set lobsrc [slurp [file join $ROOT bench lo lo_bench.tcl]]
set lorec {}
foreach id [spec::block_rows lo] { if {[string first "foreach {id k} {lo_overlap hov_overlap lo_gap hov_gap}" $lobsrc] >= 0 && [string first $id $lobsrc] >= 0} { lappend lorec $id } }
res "lo rows" [expr {[lsort [spec::block_rows lo]] eq {lo_gap lo_overlap} && [lsort $lorec] eq {lo_gap lo_overlap}}] "spec/table_lo.tcl has {[spec::block_rows lo]}, bench/lo/lo_bench.tcl records {$lorec}"
set tbsrc [slurp [file join $ROOT bench lo tb_lo_tran.spice]]
res "lo channel voltage" [expr {[regexp {\mvch=@VCH@} $tbsrc] && [regexp {variable vch 0\.9\M} $lobsrc]}] "tb_lo_tran.spice holds the switch channels at vch=@VCH@, lob::vch 0.9 V (the TIA input common mode the receiver benches start from)"

foreach id [spec::block_rows rx] {
    if {$id eq "area"} {
        res "plan test area" [expr {[lsearch -exact $pt {area tt 27 layout}] >= 0}] "area tt 27 layout in make test's plan"
        res "plan long area" [expr {[lsearch -exact $pl {area tt 27 layout}] >= 0}] "area tt 27 layout in make's plan"
        continue
    }
    set miss {}
    foreach ct $conv::ci_pvt { lassign $ct c t; if {[lsearch -exact $pt [list $id $c $t sch]] < 0} { lappend miss "$c $t sch" } }
    if {$id in $conv::pex_rows} {
        foreach ct $conv::ci_pvt { lassign $ct c t; if {[lsearch -exact $pt [list $id $c $t pex]] < 0} { lappend miss "$c $t pex" } }
    }
    res "plan test $id" [expr {![llength $miss]}] [expr {[llength $miss] ? "make test's plan lacks [join $miss {, }]" : "at every CI corner[expr {$id in $conv::pex_rows ? ", sch and pex" : ""}]"}]
    # make: the rows of nis_gm and the LO path at every corner, the receiver's at the CI corners
    set corners [expr {$id in {s11 nf_gm i_rf supp_blk gss_drop quad_phase i_lo_ctrl} ? $conv::long_pvt : $conv::ci_pvt}]
    set miss {}
    foreach ct $corners { lassign $ct c t; if {[lsearch -exact $pl [list $id $c $t sch]] < 0} { lappend miss "$c $t" } }
    res "plan long $id" [expr {![llength $miss]}] [expr {[llength $miss] ? "make's plan lacks [join $miss {, }]" : "at its [llength $corners] corners"}]
}

# --- 8. the extraction each device corner runs on ---
set pexsrc [slurp [file join $ROOT flow pex.tcl]]
res "pex style" [expr {![regexp {extract style} $pexsrc]}] "flow/pex.tcl selects no extract style (Magic's default, the kit's nominal RC)"
foreach c $conv::corners {
    set rc [expr {[dict exists $conv::pex_rc $c] ? [dict get $conv::pex_rc $c] : "none"}]
    res "pex corner $c" [expr {$rc eq "nominal"}] "device corner $c paired with extraction '$rc'"
}
# (the netlist must exist: make spec-test builds it first, make pex-nis_gm;
# a missing one is a FAIL naming it, not two equal error messages)
set e1 [catch {bench::cell_path nis_gm [dict create VIEW pex CORNER tt LIB tt]} p1]
set e2 [catch {bench::cell_path nis_gm [dict create VIEW pex CORNER ff LIB ff]} p2]
if {$e1 || $e2} {
    res "pex netlist" 0 "[expr {$e1 ? $p1 : $p2}]: cannot compare (run make pex-nis_gm; make spec-test runs it)"
} else {
    res "pex netlist" [expr {$p1 eq $p2}] "VIEW=pex takes the same extracted netlist at tt and ff ([file tail $p1], [file tail $p2])"
}

puts "SPECTEST: $n compared, $nbad failed"
exit [expr {$nbad > 0}]
