#!/usr/bin/env tclsh
# rx_bench.tcl: end-to-end benches of the receiver (issue 5).
#
# usage: tclsh checks/rx_bench.tcl run  CASE KEY=VAL ...   one transient, fit, result file
#        tclsh checks/rx_bench.tcl sir  KEY=VAL ...        combine the SIR cases of a corner
#        tclsh checks/rx_bench.tcl gain KEY=VAL ...        combine the gain cases of a corner
# Keys: CORNER TEMP VIEW LEN (bench.tcl), LO (Hz), FW FB (Hz), PW PB (dBm),
#       MODE lin|nl, LOPATH real|ideal, SUPA SUPD (V peak, 1 MHz tone), MEAS file.
# Cases (CASE names the result file build/rx/<LEN>/<corner>_<temp>_<CASE>.res):
#   any name; the keys say what runs.
# The IF levels are least-squares fits of the known tones (checks/rx_fit.tcl)
# to the differential I output over a window after settling: short form
# TSET + TWIN = 0.5 + 1.5 us, long form 2 + 8 us. The long window holds
# 5.6 periods of the 0.7 MHz wanted tone; the short one 1.05, which a fit of
# known frequencies resolves (no leakage: the model is exact up to noise-free
# simulator error); make rx-agree compares the two at tt.

source [file join [file dirname [info script]] bench.tcl]
source [file join $::ROOT checks rx_fit.tcl]
source [file join $::ROOT spec codes.tcl]

namespace eval rx {
    variable rls 4000.0
    variable thesis_sir_imp 78.5
    variable thesis_supp 38.5

    proc settings {argv} {
        set d [bench::settings $argv {LO 0.8e9 PW -54 PB 0 BLK 1 MODE lin LOPATH ideal SUPA 0 SUPD 0}]
        set lo [dict get $d LO]
        if {![dict exists $d FW]} { dict set d FW [expr {$lo + 0.7e6}] }
        if {![dict exists $d FB]} { dict set d FB [expr {$lo - 10e6}] }
        foreach k {SUPA SUPD} { conv::check_number $k [dict get $d $k] }
        conv::check_value LOPATH [dict get $d LOPATH] {real ideal}
        if {$lo < 0.4e9 || $lo > 0.9e9} { error "LO $lo Hz outside the band 0.4-0.9 GHz" }
        lassign [codes::lookup [dict get $d LIB] [dict get $d TEMP]] vc id
        if {[dict exists $d VC]} { set vc [dict get $d VC] }
        if {[dict exists $d ID]} { set id [dict get $d ID] }
        dict set d IREFID [expr {$id * 1e-3 / 40.0}]
        if {[dict get $d MODE] eq "nl"} {
            dict set d IVCNL [expr {$vc / $rx::rls}]; dict set d IVCLIN 0
        } else {
            dict set d IVCNL 0; dict set d IVCLIN [expr {$codes::vc_lin / $rx::rls}]
        }
        dict set d EW [conv::dbm_to_emf [dict get $d PW]]
        conv::check_value BLK [dict get $d BLK] {0 1}
        dict set d EB [expr {[dict get $d BLK] ? [conv::dbm_to_emf [dict get $d PB]] : 0}]
        # clock 0 dBm per side from 50 ohm: the level the LO checks verify
        dict set d CKEMF [expr {sqrt(8.0 * 50.0 * 1e-3)}]
        dict set d TEDGE 40p
        set long [expr {[dict get $d LEN] eq "long"}]
        if {![dict exists $d TSET]} { dict set d TSET [expr {$long ? 2e-6 : 0.5e-6}] }
        if {![dict exists $d TWIN]} { dict set d TWIN [expr {$long ? 8e-6 : 1.5e-6}] }
        dict set d TSTOP [expr {[dict get $d TSET] + [dict get $d TWIN]}]
        # max step and the linearize grid: 1/64 of the LO period
        dict set d TMAX [format %.6g [expr {1.0 / $lo / 64.0}]]
        return $d
    }

    # the tone set of a run: IF tones m*fw + n*fb and the supply tone
    proc tones {d} {
        set lo [dict get $d LO]
        set fw [expr {abs([dict get $d FW] - $lo)}]
        set fb [expr {abs([dict get $d FB] - $lo)}]
        set f {}
        set mw [expr {[dict get $d EB] > 0 ? 2 : 1}]
        set nb [expr {[dict get $d EB] > 0 ? 3 : 0}]
        for {set m -$mw} {$m <= $mw} {incr m} {
            for {set n 0} {$n <= $nb} {incr n} {
                if {[dict get $d EW] == 0 && $m != 0} continue
                set x [expr {abs($m * $fw + $n * $fb)}]
                if {$x < 1e3 || $x > 45e6} continue
                set dup 0
                foreach y $f { if {abs($x - $y) < 1e3} { set dup 1 } }
                if {!$dup} { lappend f $x }
            }
        }
        if {[dict get $d SUPA] != 0 || [dict get $d SUPD] != 0} {
            set dup 0
            foreach y $f { if {abs(1e6 - $y) < 1e3} { set dup 1 } }
            if {!$dup} { lappend f 1e6 }
        }
        return [list $fw $fb [lsort -real $f]]
    }

    proc resfile {d case} {
        file join $::ROOT build rx [dict get $d LEN] "[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_$case.res"
    }

    # one transient + fit; writes the result file and returns its dict
    proc run {case d} {
        set tb [expr {[dict get $d LOPATH] eq "real" ? "tb_rx_top_tran" : "tb_rx_core_tran"}]
        set tag "rx_[dict get $d LEN]_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_$case"
        set t0 [clock milliseconds]
        set dir [bench::run $tb $d $tag]
        set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
        set rows [bench::table [file join $dir tran_raw.tsv]]
        set tset [dict get $d TSET]
        set tstop [dict get $d TSTOP]
        if {[lindex $rows end 0] < 0.999 * $tstop} { error "run $tag stopped at [lindex $rows end 0] s before $tstop s" }
        # decimate to 1/8 of the LO period (every 8th point of the 1/64 grid):
        # the LO ripple then aliases onto DC and multiples of the LO only
        set wi {}; set wq {}; set k 0; set idda 0.0; set idlo 0.0; set nn 0
        foreach r $rows {
            lassign $r t vi vq ia il
            if {$t < $tset} continue
            set idda [expr {$idda + $ia}]; set idlo [expr {$idlo + $il}]; incr nn
            if {$k % 8 == 0} { lappend wi [list $t $vi]; lappend wq [list $t $vq] }
            incr k
        }
        lassign [tones $d] fw fb fl
        set fi [rxfit::fit $wi $fl]
        set fq [rxfit::fit $wq $fl]
        set res [dict create case $case wall $wall fw $fw fb $fb \
            idda_ma [expr {1e3 * $idda / $nn}] idlo_ma [expr {1e3 * $idlo / $nn}] \
            dc_i [dict get $fi dc] res_i [dict get $fi rms_res] rms_i [dict get $fi rms] \
            wanted_i [dict get $fi amp $fw] wanted_q [dict get $fq amp $fw] \
            settings [dict filter $d key CORNER TEMP LIB VIEW LEN LO FW FB PW PB MODE LOPATH SUPA SUPD TSET TWIN TMAX]]
        if {[dict get $d EB] > 0} {
            dict set res blocker_i [dict get $fi amp $fb]
        }
        if {[lsearch -real $fl 1e6] >= 0} { dict set res sup_i [dict get $fi amp 1e6] }
        set f [resfile $d $case]
        file mkdir [file dirname $f]
        set fh [open $f w]; puts $fh $res; close $fh
        puts [format "RXRUN %s %s %s: wanted %.2f dBV blocker %s dBV residual %.1f dBV (rms %.1f dBV) I_vdda %.2f mA, wall %.0f s" \
            $tag [dict get $d MODE] [dict get $d PB] [rxfit::db [dict get $res wanted_i]] \
            [expr {[dict exists $res blocker_i] ? [format %.2f [rxfit::db [dict get $res blocker_i]]] : "-"}] \
            [rxfit::db [dict get $res res_i]] [rxfit::db [dict get $res rms_i]] [dict get $res idda_ma] $wall]
        return $res
    }

    proc load {d case} {
        set f [resfile $d $case]
        if {![file exists $f]} { error "measurement missing: $f (case $case did not run or failed)" }
        set fh [open $f]; set r [read $fh]; close $fh
        return $r
    }
    proc sirline {d r} {
        set s [dict get $r settings]
        set w [rxfit::db [dict get $r wanted_i]]
        set b [rxfit::db [dict get $r blocker_i]]
        puts [format "SIR lo=%.6g pb=%s mode=%s wanted_db=%.2f blocker_db=%.2f sir_db=%.2f" \
            [dict get $s LO] [dict get $s PB] [dict get $s MODE] $w $b [expr {$w - $b}]]
        return [expr {$w - $b}]
    }
}

proc rx_main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        run {
            set case [lindex $argv 1]
            set d [rx::settings [lrange $argv 2 end]]
            rx::run $case $d
        }
        sir {
            # cases lin0 (linear, no blocker), lin_<pb>, nl_<pb> at PB
            set d [rx::settings [lrange $argv 1 end]]
            set pb [dict get $d PB]
            set r0 [rx::load $d lin0]
            set rl [rx::load $d lin_$pb]
            set rn [rx::load $d nl_$pb]
            set g0 [rxfit::db [dict get $r0 wanted_i]]
            set sl [rx::sirline $d $rl]
            set sn [rx::sirline $d $rn]
            set supp [expr {[rxfit::db [dict get $rl blocker_i]] - [rxfit::db [dict get $rn blocker_i]]}]
            set drop [expr {$g0 - [rxfit::db [dict get $rn wanted_i]]}]
            set imp [expr {$sn - $sl}]
            puts [format "SIRSUM %s %sC pb=%s: blocker suppression %.2f dB (thesis %.1f at 5.3 dBm), wanted drop %.2f dB, SIR improvement %.2f dB (thesis %.1f at 5.3 dBm)" \
                [dict get $d LIB] [dict get $d TEMP] $pb $supp $rx::thesis_supp $drop $imp $rx::thesis_sir_imp]
            if {[dict exists $d MEAS] && $pb == 0} {
                set fh [open [dict get $d MEAS] a]
                set x "source=sir len=[dict get $d LEN] lopath=[dict get $d LOPATH] sir_imp=[format %.2f $imp]"
                bench::record $fh supp_blk $d [format %.3f $supp] $x
                bench::record $fh gss_drop $d [format %.3f $drop] $x
                set irf 0
                foreach r [list $r0 $rl $rn] { set irf [expr {max($irf, [dict get $r idda_ma])}] }
                bench::record $fh i_rf $d [format %.3f $irf] "source=rx_top_tran"
                if {[dict exists $r0 sup_i] && [dict get $d SUPA] != 0} {
                    set rej [expr {20.0 * log10([dict get $d SUPA] / [dict get $r0 sup_i])}]
                    bench::record $fh asup_rej $d [format %.2f $rej] "source=rx_tran tone=1MHz"
                }
                close $fh
            }
        }
        gain {
            # cases g<LO in MHz>: linear, no blocker, real LO path; worst LO counts
            set d [rx::settings [lrange $argv 1 end]]
            set worst 1e9
            foreach lo [dict get $d LOS] {
                set r [rx::load $d g[expr {int($lo / 1e6)}]]
                set ew [conv::dbm_to_emf [dict get $r settings PW]]
                set g [expr {20.0 * log10([dict get $r wanted_i] / $ew)}]
                puts [format "GAIN %s %sC LO %.0f MHz: %.2f dB (I), Q %.2f dB" [dict get $d LIB] [dict get $d TEMP] \
                    [expr {$lo / 1e6}] $g [expr {20.0 * log10([dict get $r wanted_q] / $ew)}]]
                set worst [expr {min($worst, $g)}]
                if {[dict exists $d MEAS]} {
                    set fh [open [dict get $d MEAS] a]
                    bench::record $fh gain_lin $d [format %.3f $g] "lo=$lo source=rx_top_tran"
                    close $fh
                }
            }
        }
        default { error "usage: rx_bench.tcl run CASE ... | sir ... | gain ..." }
    }
}
if {[catch {rx_main $argv} msg]} { puts stderr "rx_bench: $msg"; exit 1 }
