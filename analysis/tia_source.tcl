#!/usr/bin/env tclsh
# tia_source.tcl: what the mixer presents at the I TIA's pins in the receiver
# (issue 45): its differential Thevenin / Norton source as the TIA sees it,
# Z_m (magnitude, phase) and the short-circuit current I_sc, at the wanted IF
# (0.7 MHz) and at the blocker's IF (10 MHz).
#
# usage:
#   tclsh analysis/tia_source.tcl run CASE LOAD CORNER=<c> TEMP=<t>
#       one of the receiver's cold short-form RF transients (bench/rx/rx_bench.tcl
#       run, bench/rx/tb_rx_core_tran.spice, the real LO path, the corner's
#       linear word as make rx-write.<c>.<t>.lin read it back) on a diagnostic
#       copy of rx_core (below). CASE: lin_m30 (linear, a -30 dBm blocker: it
#       stands for none, and gives the 10 MHz figures of the small-signal
#       source) or lin_0 (linear, the 0 dBm blocker). LOAD: open or load.
#   tclsh analysis/tia_source.tcl fit CORNER=<c> TEMP=<t> [OUT=<file>]
#       the phasors of the four runs (two cases, two loads), Z_m and I_sc;
#       TIASRC lines; the measurement file OUT (default
#       build/tia_source/src_<c>_<t>_sch.tcl: a Tcl dict)
#   tclsh analysis/tia_source.tcl xcheck CORNER=<c> TEMP=<t> SRC=<file> XMEAS=<file>
#       the block bench's source (bench/tia/tia_bench.tcl tia::source) against
#       the measurement file SRC: the XCHECK records of the TIA rows whose
#       derivation uses the source (bench/tia/plan_xcheck.tcl holds the
#       tolerances), written to XMEAS. A missing or garbled SRC stops with the
#       cause and writes no record (the checker then FAILs the planned XCHECK).
#
# The diagnostic rx_core (build/tia_source/cells_<load>/rx_core.spice, made
# from cells/rx_core.spice by this script, never committed): 0 V sources VMIP,
# VMIN in series with the I TIA's inp and inn (the mixer's side bip, bin; the
# TIA's tip, tin), current-controlled sources HIP, HIN that copy their
# currents onto nets the transient writes; LOAD=load adds 200 ohm + 10 nF in
# series across tip and tin (the current through VMIP, VMIN is then the TIA's
# and the load's: what the mixer delivers). The Q TIA is as in rx_core.
#
# The settledness gate (bench/rx/rx_settle.tcl) is NOT enforced on these runs
# (GATE=0): they are diagnostic, not a row's figure; each run's verdict is
# printed (SETTLE lines) and kept in its .res file.
#
# The fit: the pin voltage v(tip) - v(tin) and the differential current
# (i(VMIP) - i(VMIN)) / 2 (into inp, out of inn), over the run's fit window
# (TSET + TWIN of the short form: 0.7 + 0.6 us), each first averaged over one
# LO period (a running mean of 16 samples of the 1/16-period grid), then a
# least-squares fit of DC and the receiver bench's own tone set (rx::tones:
# |m fw + n fb|, m = -1..1, n = 0..3; bench/rx/rx_fit.tcl; the phasors share
# the window's start). The 0.7 MHz figures depend on that model: in the 0.6 us
# window (0.42 of the wanted's period) the same runs fitted without the
# intermodulation tones (m = 0, 1) gave 2.2 times the weak-blocker Z_m at
# tt 27, with a drift term beside DC 2.1 times (docs/tia.md "The block
# bench"); the 10 MHz figures moved by under 1 % and 4 deg. From the
# two loads: Z_m = (V2 - V1) / (I1 - I2), I_sc = I1 + V1 / Z_m (the mixer as a
# Norton source: the current into the load is I_sc - V / Z_m). A missing or
# non-finite measurement stops the script with a message naming it.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT bench rx rx_bench.tcl]

namespace eval tsrc {
    variable cases {lin_m30 {MODE=lin BLK=1 PB=-30} lin_0 {MODE=lin BLK=1 PB=0}}
    variable loads {open load}
    # the extra differential load of the second run (ohm, F in series)
    variable rl 200.0
    variable cl 10e-9
    # the nets the diagnostic runs write (rx::slownets is replaced by these)
    variable nets {x1.tip x1.tin x1.hip x1.hin}

    proc finite {x what} {
        if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} {
            error "measurement missing or not finite: $what is '$x'"
        }
        return $x
    }
    # the diagnostic rx_core of a load
    proc cell {load} {
        variable rl; variable cl
        set src [file join $::ROOT cells rx_core.spice]
        set fh [open $src]; set t [read $fh]; close $fh
        set old "XTI  bip bin ifip ifin vdda vssa tia\n"
        if {[string first $old $t] < 0} { error "cells/rx_core.spice: the I TIA's line '[string trim $old]' not found (the diagnostic copy cannot be made)" }
        set new "XTI  tip tin ifip ifin vdda vssa tia\nVMIP bip tip 0\nVMIN bin tin 0\nHIP  hip 0 VMIP 1\nHIN  hin 0 VMIN 1\n"
        if {$load eq "load"} { append new "RXL  tip txl $rl\nCXL  txl tin $cl\n" }
        set t [string map [list $old $new] $t]
        set t "* DIAGNOSTIC COPY made by analysis/tia_source.tcl (LOAD=$load): not a cell of the project\n$t"
        set dir [file join $::ROOT build tia_source cells_$load]
        file mkdir $dir
        set fh [open [file join $dir rx_core.spice] w]; puts -nonewline $fh $t; close $fh
        return $dir
    }
    # the settings of a run, as rx_bench.tcl run takes them
    proc settings {case load words} {
        variable cases
        if {![dict exists $cases $case]} { error "case '$case' unknown (one of [dict keys $cases])" }
        if {$load ni {open load}} { error "load '$load' unknown (open or load)" }
        set d [rx::settings [concat $words [dict get $cases $case] LEN=short RXNAME=tsrc_${load}_ GATE=0 NETS=1 WARM=0]]
        if {[dict get $d VIEW] ne "sch"} { error "VIEW=[dict get $d VIEW]: the diagnostic copy is of the schematic only" }
        # the corner's linear word as make rx-write.<c>.<t>.lin read it back
        set w [rx::readword [dict replace [dict remove $d WORD] RXNAME ""]]
        dict set d WORD [dict get $w WORD]
        return $d
    }
    proc rundir {d case} {
        file join $::ROOT build run "rx_[dict get $d RXNAME][dict get $d LEN]_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_$case"
    }
    # the phasors {fw {re im} fb {re im}} of the pin voltage and current of a
    # run; ms, ns: the fitted tones m fw + n fb (rxfit::tones), ramp: a drift
    # term (rxfit::fit) beside DC (other sets: the fit's sensitivity)
    proc phasors {d case {ms {-1 0 1}} {ns {0 1 2 3}} {ramp 0}} {
        set dir [rundir $d $case]
        set f [file join $dir nets.tsv]
        if {![file exists $f]} { error "measurement missing: $f (run 'tia_source.tcl run $case' first)" }
        set rows [bench::table $f]
        set tset [dict get $d TSET]; set tstop [dict get $d TSTOP]
        if {[lindex $rows end 0] < 0.999 * $tstop} { error "measurement $f: the run stopped at [lindex $rows end 0] s, before $tstop s" }
        if {[llength [lindex $rows 0]] != 1 + [llength $tsrc::nets]} { error "measurement $f: [llength [lindex $rows 0]] columns, not [expr {1 + [llength $tsrc::nets]}]" }
        set dt [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
        set lo [dict get $d LO]
        set n [expr {round(1.0 / $lo / $dt)}]
        if {$n < 4 || abs($n * $dt * $lo - 1.0) > 1e-3} { error "measurement $f: the time grid ($dt s) is not a whole fraction of the LO period" }
        # running mean over one LO period, the first full period from TSET - 1/LO
        set v {}; set i {}
        set sv 0.0; set si 0.0; set buf {}
        foreach r $rows {
            lassign $r t tp tn hp hn
            if {$t < $tset - 1.0 / $lo - 0.5 * $dt} continue
            set x [expr {$tp - $tn}]; set y [expr {($hp - $hn) / 2.0}]
            lappend buf [list $x $y]
            set sv [expr {$sv + $x}]; set si [expr {$si + $y}]
            if {[llength $buf] > $n} {
                lassign [lindex $buf 0] x0 y0
                set sv [expr {$sv - $x0}]; set si [expr {$si - $y0}]
                set buf [lrange $buf 1 end]
            }
            if {[llength $buf] == $n && $t >= $tset - 0.5 * $dt} {
                # the mean's time: the middle of its period
                set tm [expr {$t - 0.5 * ($n - 1) * $dt}]
                lappend v [list $tm [expr {$sv / $n}]]; lappend i [list $tm [expr {$si / $n}]]
            }
        }
        lassign [rx::tones $d] fw fb
        set fl [rxfit::tones $fw $fb $ms $ns]
        set out [dict create fw $fw fb $fb n [llength $v]]
        foreach nm {v i} rs [list $v $i] {
            set ft [rxfit::fit $rs $fl $ramp]
            foreach fk {fw fb} f [list $fw $fb] {
                lassign [dict get $ft cs $f] c s
                dict set out $nm $fk [list [finite $c "the $nm phasor's cosine at $f Hz in $f"] [finite [expr {-$s}] "the $nm phasor's sine at $f Hz in $f"]]
            }
            dict set out ${nm}_res [dict get $ft rms_res]
            dict set out ${nm}_rms [dict get $ft rms]
        }
        return $out
    }
    # complex arithmetic on {re im}
    proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
    proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
    proc cdiv {a b} {
        lassign $a ar ai; lassign $b br bi
        set m [expr {$br * $br + $bi * $bi}]
        if {!($m > 0)} { error "measurement: division by a zero phasor" }
        list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]
    }
    proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
    proc cdeg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1.0)} }
}

proc tsrc_main {argv} {
    set verb [lindex $argv 0]
    switch -- $verb {
        run {
            lassign $argv - case load
            set d [tsrc::settings $case $load [lrange $argv 3 end]]
            dict set d CELLDIR [tsrc::cell $load]
            # the nets this run writes (rx_bench.tcl run saves and writes rx::slownets when NETS=1)
            proc ::rx::slownets {} { return $::tsrc::nets }
            set r [rx::run $case $d]
            puts [format "TIASRCRUN %s %s %s %s: settled=%s wall %.0f s (the gate not enforced: diagnostic run)" \
                [dict get $d LIB] [dict get $d TEMP] $case $load [dict get $r settle ok] [dict get $r wall]]
        }
        fit {
            set words [lrange $argv 1 end]
            set out ""
            set w2 {}
            foreach w $words { if {[regexp {^OUT=(.*)$} $w -> out]} continue; lappend w2 $w }
            set res [dict create]
            set d0 ""
            foreach case [dict keys $tsrc::cases] {
                foreach load $tsrc::loads {
                    set d [tsrc::settings $case $load $w2]
                    if {$d0 eq ""} { set d0 $d }
                    set p($case,$load) [tsrc::phasors $d $case]
                    set rf [rx::resfile $d $case]
                    set settled "?"
                    if {[file exists $rf]} { set fh [open $rf]; set rr [read $fh]; close $fh; if {[dict exists $rr settle ok]} { set settled [dict get $rr settle ok] } }
                    set st($case,$load) $settled
                }
                set fw [dict get $p($case,open) fw]; set fb [dict get $p($case,open) fb]
                foreach fk {fw fb} f [list $fw $fb] {
                    set v1 [dict get $p($case,open) v $fk]; set i1 [dict get $p($case,open) i $fk]
                    set v2 [dict get $p($case,load) v $fk]; set i2 [dict get $p($case,load) i $fk]
                    set zm [tsrc::cdiv [tsrc::csub $v2 $v1] [tsrc::csub $i1 $i2]]
                    set isc [tsrc::cadd $i1 [tsrc::cdiv $v1 $zm]]
                    set zt [tsrc::cdiv $v1 $i1]
                    set e [dict create f $f zm [tsrc::cabs $zm] zm_deg [tsrc::cdeg $zm] isc [tsrc::cabs $isc] \
                        itia [tsrc::cabs $i1] ztia [tsrc::cabs $zt] ztia_deg [tsrc::cdeg $zt] \
                        v_open [tsrc::cabs $v1] v_load [tsrc::cabs $v2] i_load [tsrc::cabs $i2]]
                    dict for {k x} $e { tsrc::finite $x "$k of $case at $f Hz ([dict get $d LIB] [dict get $d TEMP])" }
                    dict set res $case $fk $e
                    puts [format "TIASRC %s %s %s f=%.3g MHz: Z_m %.0f ohm / %+.1f deg, I_sc %.4g uA pk; into the TIA %.4g uA, the TIA in circuit %.0f ohm / %+.1f deg (settled: open %s, load %s)" \
                        [dict get $d LIB] [dict get $d TEMP] $case [expr {$f / 1e6}] [dict get $e zm] [dict get $e zm_deg] \
                        [expr {1e6 * [dict get $e isc]}] [expr {1e6 * [dict get $e itia]}] [dict get $e ztia] [dict get $e ztia_deg] \
                        $st($case,open) $st($case,load)]
                }
                foreach load $tsrc::loads {
                    puts [format "TIASRCFIT %s %s %s %s: fit residual v %.1f dB, i %.1f dB under the record (%d means)" [dict get $d LIB] [dict get $d TEMP] $case $load \
                        [expr {20 * log10([dict get $p($case,$load) v_res] / [dict get $p($case,$load) v_rms])}] \
                        [expr {20 * log10([dict get $p($case,$load) i_res] / [dict get $p($case,$load) i_rms])}] [dict get $p($case,$load) n]]
                }
            }
            if {$out eq ""} { set out [file join $::ROOT build tia_source "src_[dict get $d0 LIB]_[dict get $d0 TEMP]_sch.tcl"] }
            file mkdir [file dirname $out]
            set fh [open $out.tmp w]
            puts $fh "# the mixer's source at the I TIA's pins in the receiver, [dict get $d0 LIB] [dict get $d0 TEMP] C sch, differential, peak: analysis/tia_source.tcl fit"
            puts $fh "# (runs [file tail [tsrc::rundir [tsrc::settings lin_0 open $w2] lin_0]] and the other three of the corner; [clock format [clock seconds] -format %Y-%m-%d -gmt 1])"
            puts $fh [list set src [dict create corner [dict get $d0 LIB] temp [dict get $d0 TEMP] view sch res $res]]
            close $fh
            file rename -force $out.tmp $out
            puts "TIASRCFILE $out"
        }
        xcheck {
            source [file join $::ROOT bench tia tia_bench.tcl]
            set d [bench::settings [lrange $argv 1 end]]
            foreach k {SRC XMEAS} { if {![dict exists $d $k]} { error "xcheck: $k not given" } }
            set m [tsrc_xcheck::load [dict get $d SRC] [dict get $d CORNER] [dict get $d TEMP]]
            set lines [tsrc_xcheck::records $m [dict get $d CORNER] [dict get $d TEMP]]
            set fh [open [dict get $d XMEAS].tmp w]
            foreach l $lines { puts $fh $l; puts "TIASRCX $l" }
            close $fh
            file rename -force [dict get $d XMEAS].tmp [dict get $d XMEAS]
        }
        default { error "usage: tia_source.tcl run CASE LOAD|fit|xcheck KEY=VAL ..." }
    }
}

# the XCHECK of the block bench's source against the receiver (item of issue
# 45): reads the measurement file, refuses a missing, garbled or non-finite
# one, and gives the records (checks/gate_tia.tcl holds it to cases)
namespace eval tsrc_xcheck {
    variable need {lin_m30 {fw fb} lin_0 {fb}}
    proc load {file corner temp} {
        if {![file exists $file]} { error "the receiver's source measurement $file is missing (make tia-source.$corner.$temp)" }
        set fh [open $file]; set t [read $fh]; close $fh
        if {[catch {set m [namespace eval ::tsrc_xcheck::ld [list eval $t]]; namespace eval ::tsrc_xcheck::ld {set src}} m]} {
            catch {namespace delete ::tsrc_xcheck::ld}
            error "the receiver's source measurement $file is garbled: $m"
        }
        catch {namespace delete ::tsrc_xcheck::ld}
        if {[catch {dict size $m}] || ![dict exists $m res] || ![dict exists $m corner] || ![dict exists $m temp]} {
            error "the receiver's source measurement $file is garbled: no dict with corner, temp and res"
        }
        if {[dict get $m corner] ne $corner || [dict get $m temp] != $temp} {
            error "the receiver's source measurement $file is of [dict get $m corner] [dict get $m temp], not $corner $temp"
        }
        variable need
        foreach {case fks} $need {
            foreach fk $fks {
                foreach k {f zm zm_deg isc} {
                    if {![dict exists $m res $case $fk $k]} { error "the receiver's source measurement $file has no $k of $case at $fk" }
                    tsrc::finite [dict get $m res $case $fk $k] "$k of $case at $fk in $file"
                }
            }
        }
        return $m
    }
    # the records: a the block bench's value, b the receiver's
    proc records {m corner temp} {
        set s [tia::source $corner $temp]
        set out {}
        set how {}
        # the small-signal source (tia_zin_if's Z_src) at the wanted IF against
        # the weak-blocker Z_m; the blocker's source (tia_zin_blk's and
        # tia_swing's) at the blocker's IF against the 0 dBm blocker's Z_m; its
        # drive against I_sc
        foreach {id route f rkey ckey what} {
            tia_zin_if src_zmag fw small lin_m30 mag
            tia_zin_if src_zdeg fw small lin_m30 deg
            tia_zin_blk src_zmag fb blk lin_0 mag
            tia_zin_blk src_zdeg fb blk lin_0 deg
            tia_swing src_drive fb blk lin_0 drive
        } {
            set r [dict get $m res $ckey $f]
            set fr [dict get $r f]
            lassign [tia::zsrc [dict get $s $rkey] $fr] zmag zdeg
            switch $what {
                mag   { set a $zmag; set b [dict get $r zm]; set h "the_bench's_${rkey}_source_|Z|_differential_at_[format %g [expr {$fr / 1e6}]]_MHz_against_the_receiver's_Z_m_(${ckey},_analysis/tia_source.tcl)" }
                deg   { set a $zdeg; set b [dict get $r zm_deg]; set h "the_bench's_${rkey}_source's_phase_(deg)_at_[format %g [expr {$fr / 1e6}]]_MHz_against_the_receiver's_Z_m_(${ckey})" }
                drive { set a [lindex [dict get $s blk] 2]; set b [dict get $r isc]; set h "the_bench's_blocker_drive_(A_peak)_against_the_receiver's_I_sc_at_[format %g [expr {$fr / 1e6}]]_MHz_(${ckey})" }
            }
            lappend out [format "%s corner=%s temp=%s view=sch route=%s a=%.6g b=%.6g how=%s" $id $corner $temp $route $a $b $h]
        }
        return $out
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tsrc_main $argv} msg]} { puts stderr "tia_source: $msg"; exit 1 }
}
