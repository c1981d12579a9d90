#!/usr/bin/env tclsh
# rx_bench.tcl: end-to-end benches of the receiver (issue 5).
#
# usage: tclsh bench/rx/rx_bench.tcl write KEY=VAL ...      write the corner's word through rx_top's
#                                                         register, read it back (REGWRITE)
#        tclsh bench/rx/rx_bench.tcl run CASE KEY=VAL ...   one RF transient of rx_core, tone fit, .res file
#        tclsh bench/rx/rx_bench.tcl sir  KEY=VAL ...       SIR lines and supp_blk / gss_drop / i_rf
#        tclsh bench/rx/rx_bench.tcl gain KEY=VAL ...       gain_lin over LOS
#        tclsh bench/rx/rx_bench.tcl ac   KEY=VAL ...       s11, asup_rej, dsup_coup, i_rf (small signal,
#                                                         rx_core with ctrl_dac, SEEDS mismatch seeds)
# Keys: CORNER TEMP VIEW LEN LIB (bench.tcl), LO (Hz), FW FB (Hz), PW PB (dBm), RXNAME
#       (prefix of the word, result and run names: planted-fault runs),
#       BLK 0|1, MODE lin|nl, LOPATH real|ideal, DVIEW tr|xs (register view of
#       'write'; default tr in the short form, xs in the long), WORD=<bits> (run
#       with this word instead of the read-back one), TSET TWIN TMAX, MEAS file.
#
# The flow of a corner: 'write' runs rx_top whole (register, DACs, LO path at
# rest, rx_core) while a reset and one frame are clocked in, and reads back the
# register outputs and ctrl_dac's regenerated bits; the word ctrl_dac holds is
# what the receiver receives with. 'run' then drives rx_core's bias pins with
# that word's currents (DAC law of spec/ctrl_word.tcl) and runs the RF
# transient; the register and the DACs are static while receiving and would
# only triple the run time (see cells/rx_core.spice).
#
# The IF levels are least-squares fits of the known tones (bench/rx/rx_fit.tcl)
# to the differential I output over a window after settling: short form
# TSET + TWIN = 0.3 + 1.0 us, long form 2 + 8 us. The long window holds 5.6
# periods of the 0.7 MHz wanted tone, the short one 0.7; a fit of known
# frequencies resolves it as long as the model holds every tone present, and
# the fit residual is printed to show how far it does. The short form's
# agreement with the long one is measured at tt (docs/rx.md).

source [file join [file dirname [info script]] .. bench.tcl]
source [file join $::ROOT bench rx rx_fit.tcl]
source [file join $::ROOT spec codes.tcl]
source [file join $::ROOT spec ctrl_word.tcl]
source [file join $::ROOT bench ctrl ctrl_reg_check.tcl]
source [file join $::ROOT bench rx rx_warm.tcl]
source [file join $::ROOT bench rx rx_settle.tcl]

namespace eval rx {
    variable rls 4000.0
    variable thesis_sir_imp 78.5
    variable thesis_supp 38.5
    # the cross-checks' tolerances are declared in bench/rx/plan_test.tcl
    # beside their xcheck lines (checks/xtol.tcl), not here: the records
    # carry a and b, the checker judges them

    # a value an aggregator takes: a finite number, or the bench stops
    proc finite {x what} {
        if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} { error "measurement not finite: $what is '$x'" }
    }
    # the aggregators (issue 25: each fed one item just past its limit by
    # checks/gate_rx.tcl, and a copy with min for max must be caught):
    # i_rf over the runs of a bench: the largest transient average counts;
    # returns {irf op case} with op the operating point of that run
    proc irf_worst {runs} {
        set irf ""; set op ""; set cw ""
        foreach {case r} $runs {
            set x [dict get $r idda_ma]
            rx::finite $x "i_rf of run $case"
            if {$irf eq "" || $x > $irf} { set irf $x; set op [dict get $r idda_op_ma]; set cw $case }
        }
        return [list $irf $op $cw]
    }
    # rejection and coupling of one seed, worst of the I and Q outputs
    # (V/V of the 10 mV tone at the IF): asup_rej the smaller rejection,
    # dsup_coup the larger coupling
    proc asup_db {ai aq} { expr {-20.0 * log10(max($ai, $aq))} }
    proc dsup_db {di dq} { expr {20.0 * log10(max($di, $dq))} }
    # worst over the seeds of the small-signal bench: the largest S11,
    # coupling and current, the smallest rejection; seeds: list of
    # {seed dict} with keys s11 asup dsup idda (each optional but idda);
    # returns a dict of the worst values and asup_seed
    proc ac_worst {seeds} {
        set w [dict create]
        foreach {sd v} $seeds {
            dict for {k x} $v {
                rx::finite $x "$k of seed $sd"
                if {$k eq "asup" && (![dict exists $w $k] || $x < [dict get $w $k])} { dict set w asup_seed $sd }
                if {![dict exists $w $k]} { dict set w $k $x; continue }
                dict set w $k [expr {$k eq "asup" ? min([dict get $w $k], $x) : max([dict get $w $k], $x)}]
            }
        }
        return $w
    }
    # the records of the small-signal bench from its worst dict
    proc ac_records {fh d w x} {
        if {[dict exists $w s11]}  { bench::record $fh s11 $d [format %.4f [dict get $w s11]] $x }
        if {[dict exists $w asup]} { bench::record $fh asup_rej $d [format %.4f [dict get $w asup]] "$x tone=1MHz worst_seed=[dict get $w asup_seed]" }
        if {[dict exists $w dsup]} { bench::record $fh dsup_coup $d [format %.4f [dict get $w dsup]] "$x tone=1MHz" }
        bench::record $fh i_rf $d [format %.4f [dict get $w idda]] $x
    }

    proc settings {argv} {
        set d [bench::settings $argv {LO 0.8e9 PW -54 PB 0 BLK 1 MODE lin LOPATH real SUPA 0 SUPD 0 RXNAME {} BIAS law SEED 1}]
        conv::check_value BIAS [dict get $d BIAS] {law dac}
        conv::check_number SEED [dict get $d SEED]
        if {![regexp {^[a-z0-9_]*$} [dict get $d RXNAME]]} { error "RXNAME '[dict get $d RXNAME]': lower-case letters, digits, _ only" }
        set lo [dict get $d LO]
        if {![dict exists $d FW]} { dict set d FW [expr {$lo + 0.7e6}] }
        if {![dict exists $d FB]} { dict set d FB [expr {$lo - 10e6}] }
        foreach k {SUPA SUPD} { conv::check_number $k [dict get $d $k] }
        conv::check_value LOPATH [dict get $d LOPATH] {real ideal}
        if {$lo < 0.4e9 || $lo > 0.9e9} { error "LO $lo Hz outside the band 0.4-0.9 GHz" }
        dict set d IBIAS [expr {$ctrlword::ibias_ua * 1e-6}]
        dict set d EW [conv::dbm_to_emf [dict get $d PW]]
        conv::check_value BLK [dict get $d BLK] {0 1}
        dict set d EB [expr {[dict get $d BLK] ? [conv::dbm_to_emf [dict get $d PB]] : 0}]
        # clock 0 dBm per side from 50 ohm: the level the LO checks verify
        dict set d CKEMF [expr {sqrt(8.0 * 50.0 * 1e-3)}]
        dict set d TEDGE 40p
        # LOGAP (s, LOPATH=ideal only): each ideal phase high that much less,
        # its rise that much later, so the handover at the switches'
        # conduction level has a gap of LOGAP - 2 (1 - x) TEDGE, x the level
        # over vdd (analysis/lo_gap_sens.tcl: gss_drop against the gap)
        if {![dict exists $d LOGAP]} { dict set d LOGAP 0 }
        conv::check_number LOGAP [dict get $d LOGAP]
        if {[dict get $d LOGAP] != 0 && [dict get $d LOPATH] ne "ideal"} { error "LOGAP=[dict get $d LOGAP]: only with LOPATH=ideal" }
        # short form (issue 31): a cold start (operating point, no .ic), 0.7 us
        # for the receiver's start-up (the TIAs' input common-mode loop of
        # revision B settles a 50 uA step to 1 % in 0.11-0.46 us in its block
        # bench, docs/tia.md) and the start-up of the tones through the
        # TIAs (the IF pole), then the fit window in 2 parts for the
        # settledness gate: 0.6 us, and in the nonlinear runs one whole period
        # of the 0.7 MHz wanted (1.4286 us), where a shorter window let DC, a
        # drift and the wanted trade places in the fit (analysis/rx_fitmodel.tcl
        # on the code search's runs: over 1.0 us a drift term moved gss_drop by
        # 0.3-0.55 dB, tt 27 6.59 / 6.91; over 1.4286 us by 0.01-0.14 dB).
        # Long form, the reference: a cold start of ref_us (10 us), fitted
        # over its last 4 periods of the wanted IF (5.714 us) in 2 parts of 2
        # periods (in parts of one period the nonlinear wanted's fit wandered
        # +-0.3 dB at tt 27 in the 20 us runs of revision A: the fit residual,
        # 22 dB under it, not a settling), the slow nets written (NETS) for
        # the settling analysis
        set long [expr {[dict get $d LEN] eq "long"}]
        if {![dict exists $d TSET]} { dict set d TSET [expr {$long ? ([dict get $conv::settle ref_us] - 5.7143) * 1e-6 : [dict get $conv::settle short_tset] * 1e-6}] }
        if {![dict exists $d TWIN]} { dict set d TWIN [expr {$long ? 5.7143e-6 : [dict get $conv::settle [expr {[dict get $d MODE] eq "nl" ? "short_twin_nl" : "short_twin"}]] * 1e-6}] }
        if {![dict exists $d NPARTS]} { dict set d NPARTS 2 }
        if {![dict exists $d WARM]} { dict set d WARM 0 }
        if {![dict exists $d NETS]} { dict set d NETS $long }
        dict set d TSTOP [expr {[dict get $d TSET] + [dict get $d TWIN]}]
        # max step and the linearize grid: 1/64 of the LO period
        if {![dict exists $d TMAX]} { dict set d TMAX [format %.6g [expr {1.0 / $lo / 64.0}]] }
        return $d
    }

    # the tone set of a run: IF tones m*fw + n*fb and the supply tone
    proc tones {d} {
        set lo [dict get $d LO]
        set fw [expr {abs([dict get $d FW] - $lo)}]
        set fb [expr {abs([dict get $d FB] - $lo)}]
        # first order in the wanted (m = -1..1): the wanted is -54 dBm and its
        # own products lie under the fit residual, while 2 fw (1.4 MHz) in the
        # short form's 0.6 us window is nearly collinear with DC and fw (with
        # m = -2..2 the ss 85 nonlinear wanted read 0.68 dB below the 20 us
        # reference, with m = -1..1 0.28 dB); n fb up to n = 3 with a blocker
        set ms [expr {[dict get $d EW] == 0 ? {0} : {-1 0 1}}]
        set ns [expr {[dict get $d EB] > 0 ? {0 1 2 3} : {0}}]
        # the 1 MHz supply tone where a supply carries one
        set extra {}
        if {[dict get $d SUPA] != 0 || [dict get $d SUPD] != 0} { set extra {1e6} }
        return [list $fw $fb [rxfit::tones $fw $fb $ms $ns $extra]]
    }


    # the register word for a corner's code (spec/codes.tcl) in mode MODE:
    # Iref_id = id_base + id x id_lsb = Id / id_gain; Vc = vc x vc_lsb x vc_ohm
    proc word {d} {
        lassign [codes::rx_lookup [dict get $d CORNER] [dict get $d TEMP]] vc id
        if {[dict exists $d VC]} { set vc [dict get $d VC] }
        if {[dict exists $d ID]} { set id [dict get $d ID] }
        set idc [expr {round(($id * 1e3 / $ctrlword::id_gain - $ctrlword::id_base) / $ctrlword::id_lsb)}]
        set vcc [expr {round($vc / ($ctrlword::vc_lsb * 1e-6 * $ctrlword::vc_ohm))}]
        return [ctrlword::pack [expr {[dict get $d MODE] eq "nl"}] $idc $vcc]
    }
    proc wordfile {d} {
        file join $::ROOT build rx [dict get $d LEN] "[dict get $d RXNAME][dict get $d CORNER]_[dict get $d TEMP]_[dict get $d VIEW]_word_[dict get $d MODE].txt"
    }
    # write the corner's word through the register of rx_top (DVIEW tr: kit
    # transistor cells, xs: XSPICE views), read back the register outputs and
    # ctrl_dac's regenerated bits at the end of the run. The word the DAC holds
    # is written to the word file whatever it is (the RF runs receive with the
    # word the chip holds); exit 1 if it is not the word that was sent.
    proc write {d} {
        set N [ctrlword::nbits]
        set want [word $d]
        set bits [format %0${N}b $want]
        set ops [list [list reset reset {} 0 reset] [list write w $bits 0 [ctrlword::tostr $want]]]
        set tck 5e-9
        lassign [stimulus $ops $tck [dict get $d VDD]] stim tend
        set view [dict get $d DVIEW]
        if {$view eq "tr"} {
            set sc "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
            if {![file exists $sc]} { error "kit cell netlists $sc missing" }
            dict set d DLIB ".include $sc"
        } else {
            dict set d DLIB ".include [file join $::ROOT cells sc_hd_xspice.spice]"
        }
        set vreg {}; set vdac {}
        for {set i [expr {$N - 1}]} {$i >= 0} {incr i -1} {
            set b [ctrlword::bitname $i]
            lappend vreg v(x1.$b); lappend vdac v(x1.xdac.${b}_p)
        }
        dict set d STIM $stim
        dict set d VREG [join $vreg]
        dict set d VDAC [join $vdac]
        dict set d IBIAS [expr {$ctrlword::ibias_ua * 1e-6}]
        # 3 us after the frame: 6.5 time constants of ctrl_dac's bit filters
        dict set d TSTOP [expr {$tend + 3e-6}]
        dict set d TSTEP [expr {$tck / 20.0}]
        dict set d TMAXW 10e-9
        set tag "rxw_[dict get $d RXNAME][dict get $d LEN]_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_[dict get $d MODE]_$view"
        set t0 [clock milliseconds]
        set dir [bench::run tb_rx_top_write $d $tag]
        set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
        set rows [bench::table [file join $dir write.tsv]]
        set last [lindex $rows end]
        if {[lindex $last 0] < 0.999 * [dict get $d TSTOP]} { error "write run $tag stopped at [lindex $last 0] s" }
        # columns: t v pairs: N register outputs, N DAC bits, idda, iddd
        set got(reg) ""; set got(dac) ""
        for {set k 0} {$k < 2 * $N} {incr k} {
            set v [lindex $last [expr {2 * $k + 1}]]
            set b [expr {$v > 1.2 ? 1 : ($v < 0.6 ? 0 : "x")}]
            append got([expr {$k < $N ? "reg" : "dac"}]) $b
        }
        set idda [lindex $last [expr {4 * $N + 1}]]
        set f [wordfile $d]; file mkdir [file dirname $f]
        set fh [open $f w]; puts $fh "$got(dac) sent=$bits reg=$got(reg) view=$view"; close $fh
        set ok [wordcheck $bits $got(reg) $got(dac)]
        puts [format "REGWRITE %s %sC mode=%s view=%s: sent %s (%s), register %s, ctrl_dac %s: %s (I_vdda %.2f mA at rest, sim %.2g s in %.0f s wall)" \
            [dict get $d LIB] [dict get $d TEMP] [dict get $d MODE] $view $bits [ctrlword::tostr $want] \
            $got(reg) $got(dac) [expr {$ok ? "read back" : "DIFFERS"}] [expr {1e3 * $idda}] [dict get $d TSTOP] $wall]
        if {!$ok} { error "the word read back from rx_top is not the word sent ($bits): register $got(reg), ctrl_dac $got(dac)" }
    }

    # the REGWRITE comparison: the register outputs and ctrl_dac's regenerated
    # bits must both equal the word sent, bit for bit (a level between the
    # thresholds reads 'x' and differs)
    proc wordcheck {sent reg dac} {
        if {![regexp {^[01]+$} $sent]} { error "wordcheck: sent word '$sent' is not bits" }
        expr {$reg eq $sent && $dac eq $sent}
    }

    # the word of a run: WORD=<bits> given, or the one read back by 'write'
    proc readword {d} {
        if {[dict exists $d WORD]} {
            set bits [dict get $d WORD]
        } else {
            set f [wordfile $d]
            if {![file exists $f]} { error "no word read back for this corner and mode: $f missing (run 'rx_bench.tcl write' first)" }
            set fh [open $f]; set bits [lindex [read $fh] 0]; close $fh
        }
        set N [ctrlword::nbits]
        if {![regexp "^\[01\]{$N}\$" $bits]} { error "control word '$bits' is not $N bits of 0/1" }
        scan $bits %b w
        dict set d WORD $bits
        dict set d WORDBITS "$bits ([ctrlword::tostr $w])"
        return $d
    }
    # nis_gm's five bias currents for the word, by the DAC law (spec/ctrl_word.tcl)
    proc biases {d} {
        scan [dict get $d WORD] %b w
        lassign [ctrlword::unpack $w] nl idc vcc
        if {[dict get $d BIAS] eq "dac"} {
            set pins {}
            for {set i [expr {[ctrlword::nbits] - 1}]} {$i >= 0} {incr i -1} { lappend pins [ctrlword::bitname $i] }
            dict set d BIASSRC ".include [bench::cell_path ctrl_dac $d]\nIB vdda ibias [dict get $d IBIAS]\n[bitties $d]\nXDAC $pins ibias iref_id ivc_nl ivc_lin iref_cg iref_ls vdda vssa ctrl_dac"
            return $d
        }
        set src {}
        foreach {n pin v} [list IID iref_id [expr {($ctrlword::id_base + $idc * $ctrlword::id_lsb) * 1e-6}] \
                                IVN ivc_nl [expr {$nl ? $vcc * $ctrlword::vc_lsb * 1e-6 : 0}] \
                                IVL ivc_lin [expr {$nl ? 0 : $ctrlword::lin_ua * 1e-6}] \
                                ICG iref_cg [expr {$ctrlword::cg_ua * 1e-6}] \
                                ILS iref_ls [expr {$ctrlword::ls_ua * 1e-6}]] {
            lappend src "$n vdda $pin $v"
        }
        dict set d BIASSRC [join $src \n]
        return $d
    }
    # the bit pins of ctrl_dac tied as the static register outputs hold them
    proc bitties {d} {
        set N [ctrlword::nbits]
        set bits [dict get $d WORD]
        set bl {}
        for {set i [expr {$N - 1}]} {$i >= 0} {incr i -1} {
            lappend bl "VW_[ctrlword::bitname $i] [ctrlword::bitname $i] [expr {[string index $bits [expr {$N - 1 - $i}]] ? "vddd" : "vssd"}] 0"
        }
        return [join $bl \n]
    }
    # small-signal benches with the bias chain (bench/rx/tb_rx_ac.spice): returns
    # dict s11 (worst over 0.4-0.9 GHz), asup_i/asup_q, dsup_i/dsup_q (V/V at
    # 1 MHz per V on the supply), idda (mA, rx_core + ctrl_dac)
    # the small-signal figures mean something only at the receiving operating
    # point: .op with mismatch has found a second solution (ff_mm -40 seed 2,
    # 2026-12-16: -32 mA from vdda). Refuse anything outside the ranges below:
    # supply current 1-20 mA, nis_gm outputs (the TIA input CM, held near
    # vref) 0.5-1.3 V, TIA outputs 0.4-1.4 V, TIA inputs 0.5-1.3 V.
    proc opcheck {rows tag} {
        if {[llength $rows] == 0 || [llength [lindex $rows 0]] < 22} {
            error "rx ac $tag: operating point not written (op.tsv incomplete)"
        }
        set r [lindex $rows 0]
        set idda [expr {1e3 * [lindex $r 1]}]
        set bad {}
        if {$idda < 1 || $idda > 20} { lappend bad "I_vdda [format %.2f $idda] mA" }
        # the TIA inputs (mixer side) too: at ff_mm -40 seed 3 a point with the
        # I inputs at 2.08 V passed the other terms (issue 31)
        foreach {k col lo hi} {gop 3 0.5 1.3 gon 5 0.5 1.3 ifip 7 0.4 1.4 ifin 9 0.4 1.4 ifqp 11 0.4 1.4 ifqn 13 0.4 1.4 bip 15 0.5 1.3 bin 17 0.5 1.3 bqp 19 0.5 1.3 bqn 21 0.5 1.3} {
            set v [lindex $r $col]
            if {$v < $lo || $v > $hi} { lappend bad "$k [format %.3f $v] V" }
        }
        if {[llength $bad]} {
            error "rx ac $tag: not the receiving operating point ([join $bad {, }]); no figure taken"
        }
    }

    proc ac {d} {
        set d [readword $d]
        dict set d BITS [bitties $d]
        dict set d IBIAS [expr {$ctrlword::ibias_ua * 1e-6}]
        if {![dict exists $d SEED]} { dict set d SEED 1 }
        set out [dict create]
        # PORTS: which AC sources to run (default all three: rf vdda vddd)
        set ports [expr {[dict exists $d PORTS] ? [split [dict get $d PORTS] ,] : {rf vdda vddd}}]
        foreach p $ports {
            if {$p ni {rf vdda vddd bb}} { error "PORTS: unknown port '$p' (rf, vdda, vddd, bb)" }
        }
        # one ngspice run per seed: the operating point once, then one .ac per
        # port with only that port's source carrying AC (alter), each written
        # to ac_<port>.tsv (the ports share the receiving point)
        set tel [dict create rf {0.5 0 0} vdda {0 1 0} vddd {0 0 1} bb {0.5 0 0}]
        lassign [dict get $tel [lindex $ports 0]] r0 a0 d0
        dict set d ACR $r0; dict set d ACA $a0; dict set d ACD $d0
        set cmd {}
        foreach port $ports {
            lassign [dict get $tel $port] r a dd
            if {[llength $ports] > 1} {
                lappend cmd "alter @VEP\[acmag\] = $r" "alter @VDDA\[acmag\] = $a" "alter @VDDD\[acmag\] = $dd"
            }
            if {$port eq "bb"} {
                # the chain at the wanted IF with the switches held (lo0, lo1 on):
                # EMF 1 V differential at FW - LO, the differential I output
                set fif [expr {[dict get $d FW] - [dict get $d LO]}]
                lappend cmd "ac lin 1 $fif $fif" "let hi = abs(v(ifip) - v(ifin))" "let hq = abs(v(ifqp) - v(ifqn))" "wrdata [file join @OUT@ ac_bb.tsv] hi hq"
            } elseif {$port eq "rf"} {
                lappend cmd "ac lin 51 0.4e9 0.9e9" "let zin = v(rfp,rfn) / (-i(VEP))" "let s11 = db(abs((zin - 100) / (zin + 100)))" "wrdata [file join @OUT@ ac_rf.tsv] s11"
            } else {
                lappend cmd "ac lin 1 1e6 1e6" "let hi = abs(v(ifip) - v(ifin))" "let hq = abs(v(ifqp) - v(ifqn))" "wrdata [file join @OUT@ ac_$port.tsv] hi hq"
            }
        }
        dict set d ACCMD [join $cmd \n]
        set tag "rxac_[dict get $d RXNAME][dict get $d LEN]_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_[dict get $d MODE]_s[dict get $d SEED]_[join $ports _]"
        set dir [bench::run tb_rx_ac $d $tag]
        set op [bench::table [file join $dir op.tsv]]
        opcheck $op $tag
        dict set out idda [expr {1e3 * [lindex $op 0 1]}]
        foreach port $ports {
            set rows [bench::table [file join $dir ac_$port.tsv]]
            if {$port eq "bb"} {
                dict set out bb_i [lindex $rows 0 1]
            } elseif {$port eq "rf"} {
                set w -999
                foreach r $rows { set w [expr {max($w, [lindex $r 1])}] }
                dict set out s11 $w
            } else {
                set k [expr {$port eq "vdda" ? "asup" : "dsup"}]
                dict set out ${k}_i [lindex $rows 0 1]
                dict set out ${k}_q [lindex $rows 0 3]
            }
        }
        return $out
    }

    proc resfile {d case} {
        file join $::ROOT build rx [dict get $d LEN] "[dict get $d RXNAME][dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_$case.res"
    }

    # one transient + fit; writes the result file and returns its dict
    proc run {case d} {
        set tb tb_rx_core_tran
        set d [biases [readword $d]]
        # ideal phases: the complement of a 75% low pulse, so all four are high
        # at t=0: the operating point has every switch on, each nis_gm output
        # shared by the four TIA inputs, which is the DC average of 25%
        # switching; the transient then starts near its periodic steady state
        # (with every switch off at t=0 the TIA sat 0.2 V off and took ~1 us).
        # Non-overlapping from the end of the first LO period.
        if {[dict get $d LOPATH] eq "ideal"} {
            dict set d LOCELLS ""
            set ph {}
            for {set k 0} {$k < 4} {incr k} {
                lappend ph "VLO$k lo$k 0 pulse(@VDD@ 0 {[expr {$k + 1}]/(4*@LO@)} @TEDGE@ @TEDGE@ {3/(4*@LO@)-2*@TEDGE@+@LOGAP@} {1/@LO@})"
            }
            dict set d LOPHASES [string map [list @LO@ [dict get $d LO] @TEDGE@ [dict get $d TEDGE] @LOGAP@ [dict get $d LOGAP] @VDD@ [dict get $d VDD]] [join $ph \n]]
        } else {
            dict set d LOCELLS ".include [bench::cell_path lo_div2 $d]\n.include [bench::cell_path lo_and4 $d]"
            dict set d LOPHASES [string map [list @LO@ [dict get $d LO] @CK@ [dict get $d CKEMF]] {VGP gp 0 dc 0 sin(0 @CK@ {2*@LO@} 0 0 0)
VGN gn 0 dc 0 sin(0 @CK@ {2*@LO@} 0 0 180)
RGP gp ckp 50
RGN gn ckn 50
XDIV ckp ckn li lq lib lqb vddlo vsslo lo_div2
XAND li lq lib lqb lo0 lo1 lo2 lo3 vddlo vsslo lo_and4}]
        }
        lassign [rfprobe $d] rfsave rflet
        dict set d RFLET $rflet
        # stored grid: TSAVE = 4 x TMAX (interpolated, .options interp); the
        # IF is sampled every 8 x TMAX (1/8 of the LO period: the LO ripple
        # aliases onto DC and multiples of the LO only), nis_gm's RF output
        # every 4 x TMAX (16 points per LO period)
        dict set d TSAVE [format %.6g [expr {4.0 * [dict get $d TMAX]}]]
        set saves {v(ifip) v(ifin) v(ifqp) v(ifqn) i(VDDA) i(VDDLO) v(x1.gop) v(x1.gon)}
        set nets {}
        if {[dict exists $d NETS] && [dict get $d NETS]} { set nets [slownets] }
        foreach n $nets { lappend saves "v($n)" }
        dict set d SAVES [join [concat $saves $rfsave]]
        dict set d NETWR [expr {[llength $nets] ? "wrdata @OUT@/nets.tsv [join [lmap n $nets {set x v($n)}]]" : ""}]
        dict set d NETWR [string map [list @OUT@ [file join $::ROOT build run "rx_[dict get $d RXNAME][dict get $d LEN]_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_$case"]] [dict get $d NETWR]]
        dict set d ICS [warm::ics $d $case]
        set tag "rx_[dict get $d RXNAME][dict get $d LEN]_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_$case"
        set t0 [clock milliseconds]
        set dir [bench::run $tb $d $tag]
        set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
        return [analyse $case $d $dir $tag $wall]
    }

    # the fits, the settledness gate and the .res file of a run folder (also
    # 'rx_bench.tcl analyse CASE RUNDIR=...': the same on a folder a run left)
    proc analyse {case d dir tag wall} {
        if {![dict exists $d RFLET]} { dict set d RFLET [lindex [rfprobe $d] 1] }
        set rows [bench::table [file join $dir tran_raw.tsv]]
        set tset [dict get $d TSET]
        set tstop [dict get $d TSTOP]
        if {[lindex $rows end 0] < 0.999 * $tstop} { error "run $tag stopped at [lindex $rows end 0] s before $tstop s" }
        # decimate to 1/8 of the LO period (every 8th point of the 1/64 grid):
        # the LO ripple then aliases onto DC and multiples of the LO only
        set wi {}; set wq {}; set wg {}; set k 0; set idda 0.0; set idlo 0.0; set nn 0
        foreach r $rows {
            lassign $r t vi vq ia il ig
            if {$t < $tset} continue
            set idda [expr {$idda + $ia}]; set idlo [expr {$idlo + $il}]; incr nn
            if {$k % 2 == 0} { lappend wi [list $t $vi]; lappend wq [list $t $vq] }
            # nis_gm's RF output current, 16 points per LO period (Nyquist 8 x LO:
            # 8 x LO itself folds onto DC, the tones fitted lie below)
            lappend wg [list $t $ig]
            incr k
        }
        # the operating point: the first sample (every switch on at t = 0)
        set idda_op [lindex $rows 0 3]
        lassign [tones $d] fw fb fl
        set fi [rxfit::fit $wi $fl]
        set fq [rxfit::fit $wq $fl]
        set res [dict create case $case wall $wall fw $fw fb $fb \
            idda_ma [expr {1e3 * $idda / $nn}] idlo_ma [expr {1e3 * $idlo / $nn}] \
            dc_i [dict get $fi dc] res_i [dict get $fi rms_res] rms_i [dict get $fi rms] \
            wanted_i [dict get $fi amp $fw] wanted_q [dict get $fq amp $fw] \
            settings [dict filter $d key CORNER TEMP LIB VIEW LEN LO FW FB PW PB BLK MODE LOPATH LOGAP SUPA SUPD TSET TWIN TMAX WORDBITS WORD WARM VDD]]
        dict set res idda_op_ma [expr {1e3 * $idda_op}]
        # what the run depends on (bench/rx/rx_warm.tcl): the 10 us reference
        # (and a warm start, where one is used) is held to the same fingerprint
        dict set res fingerprint [warm::fingerprint $d]
        dict set res rundir $dir
        if {[dict get $d EB] > 0} {
            dict set res blocker_i [dict get $fi amp $fb]
            dict set res blocker_q [dict get $fq amp $fb]
        }
        # nis_gm's output at the RF blocker and wanted frequencies, in the same
        # transient (the cross-check of supp_blk and gss_drop at RF)
        if {[dict get $d RFLET] ne ""} {
            set fr [rxfit::fit $wg [rftones $d]]
            dict set res rf_wanted [dict get $fr amp [dict get $d FW]]
            dict set res rf_res [dict get $fr rms_res]
            dict set res rf_rms [dict get $fr rms]
            if {[dict get $d EB] > 0} { dict set res rf_blocker [dict get $fr amp [dict get $d FB]] }

        }
        if {[lsearch -real $fl 1e6] >= 0} { dict set res sup_i [dict get $fi amp 1e6] }
        # the settledness gate (bench/rx/rx_settle.tcl): the tones fitted in
        # NPARTS consecutive parts of the window must agree; GATE=0 only for
        # runs whose transient itself is the question (the reference runs
        # report their stepped windows instead)
        set np [expr {[dict exists $d NPARTS] ? [dict get $d NPARTS] : 2}]
        conv::check_number NPARTS $np
        set pl [settle::parts $wi $fw $fb [expr {[dict get $d EB] > 0}] $np]
        set judge [settle::judged [dict get $d MODE] [expr {[dict get $d EB] > 0}] [expr {[dict get $d TWIN] / $np}] $fw]
        lassign [settle::verdict $tag $pl {} {} $judge] sok sw sb smsg
        dict set res settle [dict create parts $pl ok $sok drift_w $sw drift_b $sb msg $smsg judged $judge]
        puts [settle::line $tag $pl]
        set f [resfile $d $case]
        file mkdir [file dirname $f]
        set fh [open $f w]; puts $fh $res; close $fh
        if {!$sok && (![dict exists $d GATE] || [dict get $d GATE])} { error $smsg }
        puts [format "RXRUN %s %s %s: wanted %.2f dBV blocker %s dBV residual %.1f dBV (rms %.1f dBV) I_vdda %.2f mA, wall %.0f s" \
            $tag [dict get $d MODE] [dict get $d PB] [rxfit::db [dict get $res wanted_i]] \
            [expr {[dict exists $res blocker_i] ? [format %.2f [rxfit::db [dict get $res blocker_i]]] : "-"}] \
            [rxfit::db [dict get $res res_i]] [rxfit::db [dict get $res rms_i]] [dict get $res idda_ma] $wall]
        return $res
    }

    # the nets a long run writes (NETS=1) to see which are still moving: every
    # internal net of both TIAs (bias filters, CMFB, input CM loop, class-AB
    # gates), the mixer/TIA inputs, and nis_gm's bias, tail and offset-gate nets
    proc slownets {} {
        set n {}
        foreach t {xti xtq} {
            foreach k {nbr nbias nbab vref tail x1n x1p ngn ngp cz1 cz2 vcmfb vcms ctail cdr vicm etail edia vsink ds1 ds2 psrc pq dq} {
                lappend n x1.$t.$k
            }
        }
        foreach k {bip bin bqp bqn gop gon} { lappend n x1.$k }
        foreach k {rib rib2 pbias rit stp stn tsp tsn sbp sbn bsp bsn rr pap pbp nap nbp pan pbn nan nbn vpls vpnl vplin} {
            lappend n x1.xgm.$k
        }
        foreach k {iref_id iref_cg iref_ls ivc_nl ivc_lin} { lappend n $k }
        return $n
    }

    # the probe of nis_gm's differential RF output: its output voltage across
    # the mixer's input, v(gop) - v(gon) in rx_core. The mixer and TIA load is
    # the same in linear and nonlinear mode, so this voltage's ratios between
    # the modes are those of the current nis_gm delivers into the mixer.
    # (The offset-pair devices' channel currents, @m...[id], were tried first:
    # at 0.8 GHz about half of the channel current goes into the output node's
    # capacitance, so their ratios are not the delivered current's: 17.2 /
    # 1.8 dB at tt 27 against 22.2 / 5.5 dB at the IF.)
    proc rfprobe {d} {
        return [list "" "let igd = v(x1.gop) - v(x1.gon)"]
    }
    # the tones of nis_gm's RF output current: the blocker, the wanted, the LO
    # (feedthrough), intermodulation, odd harmonics of the blocker (the zig-zag),
    # and the products of the commutated load at 4 x LO
    proc rftones {d} {
        set lo [dict get $d LO]; set fw [dict get $d FW]; set fb [dict get $d FB]
        set t [list $fw $lo [expr {2 * $lo}] [expr {4 * $lo}]]
        if {[dict get $d EB] > 0} {
            lappend t $fb [expr {2 * $fb - $fw}] [expr {2 * $fw - $fb}] [expr {2 * $fb}] [expr {3 * $fb}] [expr {5 * $fb}] \
                [expr {4 * $lo - $fb}] [expr {4 * $lo + $fb}] [expr {4 * $lo - 3 * $fb}] [expr {8 * $lo - $fb}] [expr {2 * $lo - $fb}]
        }
        set out {}
        foreach f $t { set dup 0; foreach g $out { if {abs($f - $g) < 1e3} { set dup 1 } }; if {!$dup} { lappend out $f } }
        return $out
    }

    # a run's figures count only if its settledness gate passed (the sir and
    # gain verbs hold every run they read to it, checks/gate_settle.tcl)
    proc settled {r name} {
        if {![dict exists $r settle]} { error "run $name has no settledness verdict (made before the gate, or by another bench): run it again" }
        set s [dict get $r settle]
        if {![dict get $s ok]} { error [expr {[dict exists $s msg] && [dict get $s msg] ne "" ? [dict get $s msg] : "run $name not settled"}] }
        return 1
    }
    # the 10 us reference value of figure id (key: the LO in MHz for
    # gain_lin) from bench/rx/ref/ref10_<lib>_<temp>_<view>.tcl, held only if
    # every run it came from has the fingerprint of the short run standing for
    # it (runs: {case res} pairs); returns {value why}: value 'missing' or
    # 'stale' (the checker FAILs a non-number) with the reason
    proc refx {d id key runs} {
        set f [file join $::ROOT bench rx ref "ref10_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW].tcl"]
        if {![file exists $f]} { return [list missing "no_reference_[file tail $f]:_make_rx-ref.[dict get $d CORNER].[dict get $d TEMP]"] }
        set ref [namespace eval refload [list source $f]]
        namespace delete refload
        set ref [dict get $ref]
        set rk [expr {$key eq "" ? [list $id] : [list $id $key]}]
        if {![dict exists $ref {*}$rk]} { return [list missing "reference_[file tail $f]_has_no_[join $rk _]"] }
        set v [dict get $ref {*}$rk]
        foreach cr $runs {
            lassign $cr c r
            if {![dict exists $ref fp $c]} { return [list stale "reference_has_no_run_$c"] }
            if {![dict exists $r fingerprint] || [dict get $r fingerprint] ne [dict get $ref fp $c]} {
                return [list stale "reference_run_${c}_made_for_other_cells,_code_or_stimulus:_make_rx-ref.[dict get $d CORNER].[dict get $d TEMP]"]
            }
        }
        return [list $v "reference_[file tail $f]"]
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
        analyse {
            # analyse CASE RUNDIR=<folder> KEY=VAL ...: the fits, the gate and
            # the .res of CASE from a folder a run of the same settings left
            # (the long runs of make rx-long, refitted without rerunning them)
            set case [lindex $argv 1]
            set d [rx::settings [lrange $argv 2 end]]
            if {![dict exists $d RUNDIR]} { error "analyse: RUNDIR not given" }
            set dir [file normalize [dict get $d RUNDIR]]
            if {![file isdirectory $dir]} { error "analyse: no run folder $dir" }
            set d [rx::readword $d]
            set d [dict merge $d [dict create EB [dict get $d EB]]]
            rx::analyse $case $d $dir [file tail $dir] 0
        }
        warm {
            # warm CASE KEY=VAL ...: the warm start of CASE (bench/rx/warm/,
            # bench/rx/rx_warm.tcl) from the long run of the same settings: the
            # slow nets averaged over the last WARMWIN (default 2.857 us: two
            # periods of the wanted IF, 28.6 of the blocker's) of the long run;
            # REFPFX: the long run's case-name prefix, if any
            set case [lindex $argv 1]
            set d [rx::settings [concat [lrange $argv 2 end] LEN=long]]
            set pfx [expr {[dict exists $d REFPFX] ? [dict get $d REFPFX] : ""}]
            set r [rx::load $d $pfx$case]
            rx::settled $r $pfx$case
            set s [dict get $r settings]
            set tw [expr {[dict exists $d WARMWIN] ? [dict get $d WARMWIN] : 2.857e-6}]
            set t1 [expr {[dict get $s TSET] + [dict get $s TWIN]}]
            set nf [file join [dict get $r rundir] nets.tsv]
            if {![file exists $nf]} { error "warm: $nf missing (the long run writes it with NETS=1)" }
            # the warm file is keyed by the short run's settings: the long
            # run's, whose fingerprint it carries (LEN is not part of it)
            set f [warm::make $s $case $nf [expr {$t1 - $tw}] $t1 [file tail [dict get $r rundir]] [dict get $r fingerprint]]
            puts "RXWARM $f: [llength [warm::netlist]] nets from [file tail [dict get $r rundir]], [format %.3f [expr {1e6 * ($t1 - $tw)}]]-[format %.3f [expr {1e6 * $t1}]] us"
        }
        ref {
            # ref KEY=VAL CASES="lin0 lin_0 nl_0 g900 ...": the 10 us reference
            # figures of a corner from its long runs (bench/rx/ref/ref10_<c>_<t>.tcl):
            # supp_blk, gss_drop, gain_lin at each LO, each with the
            # fingerprints of the runs it came from; the short form's XCHECK
            # (sir, gain) holds its figures to these within the ref10 tolerance of bench/rx/plan_test.tcl
            set d [rx::settings [concat [lrange $argv 1 end] LEN=long]]
            set pfx [expr {[dict exists $d REFPFX] ? [dict get $d REFPFX] : ""}]
            set out [dict create]
            foreach case [dict get $d CASES] {
                set r [rx::load $d $pfx$case]
                rx::settled $r $pfx$case
                set run($case) $r
                dict set out fp $case [dict get $r fingerprint]
                dict set out run $case [file tail [dict get $r rundir]]
            }
            if {[info exists run(lin0)] && [info exists run(lin_0)] && [info exists run(nl_0)]} {
                dict set out supp_blk [format %.3f [expr {[rxfit::db [dict get $run(lin_0) blocker_i]] - [rxfit::db [dict get $run(nl_0) blocker_i]]}]]
                dict set out gss_drop [format %.3f [expr {[rxfit::db [dict get $run(lin0) wanted_i]] - [rxfit::db [dict get $run(nl_0) wanted_i]]}]]
            }
            foreach case [dict get $d CASES] {
                if {[regexp {^g(\d+)$} $case -> mhz] || $case eq "lin0"} {
                    set s [dict get $run($case) settings]
                    set g [expr {20.0 * log10([dict get $run($case) wanted_i] / [conv::dbm_to_emf [dict get $s PW]])}]
                    dict set out gain_lin [format %.0f [expr {[dict get $s LO] / 1e6}]] [format %.3f $g]
                }
            }
            set f [file join $::ROOT bench rx ref "ref10_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW].tcl"]
            file mkdir [file dirname $f]
            set fh [open $f w]
            puts $fh "# [dict get $conv::settle ref_us] us reference figures of the receiver at [dict get $d LIB] [dict get $d TEMP] C [dict get $d VIEW]: cold start, real LO path,"
            puts $fh "# fitted over the last 5.714 us (4 periods of the wanted IF) of each run and settled there by the"
            puts $fh "# gate in 2 parts. Written by make rx-ref.[dict get $d CORNER].[dict get $d TEMP] (bench/rx/rx_bench.tcl ref) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
            puts $fh "# The short form's XCHECK compares with these; fp: the fingerprint of each run (cells, word, stimulus; bench/rx/rx_warm.tcl)."
            puts $fh [list set ref $out]
            close $fh
            puts "RXREF $f: [dict filter $out key supp_blk gss_drop gain_lin]"
        }
        sir {
            # cases lin0 (linear, no blocker), lin_<pb>, nl_<pb> at PB
            set d [rx::settings [lrange $argv 1 end]]
            set pb [dict get $d PB]
            set pn [string map {. p} $pb]
            set r0 [rx::load $d lin0]
            set rl [rx::load $d lin_$pn]
            set rn [rx::load $d nl_$pn]
            foreach r [list $r0 $rl $rn] k [list lin0 lin_$pn nl_$pn] { rx::settled $r $k }
            set g0 [rxfit::db [dict get $r0 wanted_i]]
            set sl [rx::sirline $d $rl]
            set sn [rx::sirline $d $rn]
            set supp [expr {[rxfit::db [dict get $rl blocker_i]] - [rxfit::db [dict get $rn blocker_i]]}]
            set drop [expr {$g0 - [rxfit::db [dict get $rn wanted_i]]}]
            set imp [expr {$sn - $sl}]
            puts [format "SIRSUM %s %sC pb=%s: blocker suppression %.2f dB (thesis %.1f at 5.3 dBm), wanted drop %.2f dB, SIR improvement %.2f dB (thesis %.1f at 5.3 dBm; from lin_0's wanted beside the clipping blocker, which the settledness gate does not judge: no row reads it)" \
                [dict get $d LIB] [dict get $d TEMP] $pb $supp $rx::thesis_supp $drop $imp $rx::thesis_sir_imp]
            # the same ratios at RF, from nis_gm's output into the mixer in the
            # same three transients (rx::rfprobe)
            set rfx [expr {[dict exists $rl rf_blocker] && [dict exists $rn rf_blocker] && [dict exists $r0 rf_wanted]}]
            if {$rfx} {
                set rsupp [expr {20.0 * log10([dict get $rl rf_blocker] / [dict get $rn rf_blocker])}]
                set rdrop [expr {20.0 * log10([dict get $r0 rf_wanted] / [dict get $rn rf_wanted])}]
                puts [format "SIRRF %s %sC pb=%s: at RF (nis_gm's output into the mixer): blocker %.1f mV linear, %.1f mV nonlinear (suppression %.2f dB); wanted %.3f mV linear no blocker, %.3f mV nonlinear (drop %.2f dB); fit residual %.1f / %.1f / %.1f dB below the signal" \
                    [dict get $d LIB] [dict get $d TEMP] $pb [expr {1e3 * [dict get $rl rf_blocker]}] [expr {1e3 * [dict get $rn rf_blocker]}] $rsupp \
                    [expr {1e3 * [dict get $r0 rf_wanted]}] [expr {1e3 * [dict get $rn rf_wanted]}] $rdrop \
                    [expr {20.0 * log10([dict get $r0 rf_rms] / [dict get $r0 rf_res])}] [expr {20.0 * log10([dict get $rl rf_rms] / [dict get $rl rf_res])}] [expr {20.0 * log10([dict get $rn rf_rms] / [dict get $rn rf_res])}]]
            }
            if {[dict exists $d MEAS] && $pb == 0} {
                set fh [open [dict get $d MEAS] a]
                set x "source=sir len=[dict get $d LEN] lopath=[dict get $d LOPATH] sir_imp=[format %.2f $imp]"
                bench::record $fh supp_blk $d [format %.4f $supp] $x
                bench::record $fh gss_drop $d [format %.4f $drop] $x
                set runs [list lin0 $r0 lin_$pn $rl nl_$pn $rn]
                lassign [rx::irf_worst $runs] irf irfop irfcase
                bench::record $fh i_rf $d [format %.4f $irf] "source=rx_tran worst_run=$irfcase"
                close $fh
                # independent second measurements (*.xcheck beside the record):
                #   gss_drop: the I output's fit against the Q output's in the
                #     same transients, tol 1.5 dB (a halved figure is 3 dB or
                #     more off). Until issue 24 the route was nis_gm's output at
                #     RF (SIRRF line, still printed), tol 3 dB; at the steady
                #     state the drop after nis_gm grew (ss 85: 9.83 dB at the IF,
                #     5.95 at RF), and that route measures only nis_gm's share.
                #     The Q fit was no route in the cold 0.3 + 1 us window (7.16 /
                #     6.99 / 8.27 dB against I's 5.46 / 7.92 / 3.96); warm, in
                #     the 0.7 + 0.6 us window, ss 85 gave I 9.83, Q 10.05 dB.
                #   supp_blk: the I output's fit against the Q output's in the
                #     same transients, tol 1.5 dB. At RF the ratio is not the
                #     IF's: in linear mode the blocker clips the TIA and raises
                #     the mixer's input impedance, so the output voltage at RF
                #     gave 31.1 dB and the switches' channel current 16.8 dB
                #     against 22.2 dB at the IF (tt 27, 2026-12-16): no
                #     tolerance holds that and still catches a factor of 2.
                #   i_rf: each run's transient average against the operating
                #     point the same run starts from, and the worst run's (the
                #     record) against the largest operating point of the three,
                #     found by its own loop: tol 10 % of b (a factor 2 is 100 %)
                # (the tolerances: bench/rx/plan_test.tcl)
                set fh [open "[file rootname [dict get $d MEAS]].xcheck" w]
                if {[dict exists $rl blocker_q] && [dict exists $rn blocker_q]} {
                    set qsupp [expr {[rxfit::db [dict get $rl blocker_q]] - [rxfit::db [dict get $rn blocker_q]]}]
                    puts $fh [format "supp_blk corner=%s temp=%s view=%s a=%.3f b=%.3f how=I_output_fit_against_the_Q_output_fit_same_transients_(the_RF_ratio_differs_by_the_TIA_clipping_in_linear_mode,_docs/notes/2026-12-16-rx-crosschecks.md)" [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $supp $qsupp]
                }
                if {[dict exists $r0 wanted_q] && [dict exists $rn wanted_q]} {
                    set qdrop [expr {[rxfit::db [dict get $r0 wanted_q]] - [rxfit::db [dict get $rn wanted_q]]}]
                    puts $fh [format "gss_drop corner=%s temp=%s view=%s a=%.3f b=%.3f how=I_output_fit_against_the_Q_output_fit_same_transients_(nis_gm's_share_at_RF_is_the_SIRRF_line)" [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $drop $qdrop]
                }
                set opmax ""
                foreach {c r} $runs {
                    puts $fh [format "i_rf corner=%s temp=%s view=%s a=%.3f b=%.3f how=run_%s:_transient_average_against_the_operating_point_of_the_same_run" [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] [dict get $r idda_ma] [dict get $r idda_op_ma] $c]
                    if {$opmax eq "" || [dict get $r idda_op_ma] > $opmax} { set opmax [dict get $r idda_op_ma] }
                }
                puts $fh [format "i_rf corner=%s temp=%s view=%s a=%.3f b=%.3f how=the_record_(worst_run_%s)_against_the_largest_operating_point_of_the_%d_runs" [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $irf $opmax $irfcase [expr {[llength $runs] / 2}]]
                #   supp_blk, gss_drop: against the 10 us reference of the same
                #     cells, code and stimulus (rx::refx); a swap of the runs
                #     (lin0 for nl_0) is caught here: the reference holds each
                #     run's fingerprint
                foreach {id a cases} [list supp_blk $supp {lin_0 nl_0} gss_drop $drop {lin0 nl_0}] {
                    set runs [dict create lin0 $r0 lin_0 $rl nl_0 $rn]
                    lassign [rx::refx $d $id {} [lmap c $cases {list $c [dict get $runs $c]}]] b why
                    puts $fh [format "%s corner=%s temp=%s view=%s route=ref10 a=%.3f b=%s how=short_form_against_the_10_us_cold_start_with_the_real_LO_path_(%s)" \
                        $id [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $a $b $why]
                }
                close $fh
            }
        }
        ac {
            # s11, asup_rej, dsup_coup, i_rf of the receiver with its bias chain;
            # SEEDS=n: n fixed mismatch seeds (LIB=<corner>_mm), the worst counts
            set d [rx::settings [lrange $argv 1 end]]
            set seeds [expr {[dict exists $d SEEDS] ? [dict get $d SEEDS] : 1}]
            conv::check_number SEEDS $seeds
            set tone 0.01
            set perseed {}
            # SEEDFROM=k: start at seed k (one seed of interest: SEEDFROM=k SEEDS=k)
            set sd0 [expr {[dict exists $d SEEDFROM] ? [dict get $d SEEDFROM] : 1}]
            conv::check_number SEEDFROM $sd0
            for {set sd $sd0} {$sd <= $seeds} {incr sd} {
                dict set d SEED $sd
                set r [rx::ac $d]
                set line [format "RXAC %s %sC mode=%s seed=%d:" [dict get $d LIB] [dict get $d TEMP] [dict get $d MODE] $sd]
                set v [dict create idda [dict get $r idda]]
                if {[dict exists $r s11]} {
                    dict set v s11 [dict get $r s11]
                    append line [format " S11 worst %.2f dB," [dict get $r s11]]
                }
                if {[dict exists $r asup_i]} {
                    dict set v asup [rx::asup_db [dict get $r asup_i] [dict get $r asup_q]]
                    append line [format " vdda->IF %.1f dB (asup_rej %.1f dB)," [expr {-[dict get $v asup]}] [dict get $v asup]]
                }
                if {[dict exists $r dsup_i]} {
                    dict set v dsup [rx::dsup_db [dict get $r dsup_i] [dict get $r dsup_q]]
                    append line [format " vddd->IF %.1f dB," [dict get $v dsup]]
                }
                puts [format "%s I_vdda %.2f mA" $line [dict get $r idda]]
                lappend perseed $sd $v
            }
            # worst over the seeds (rx::ac_worst)
            set w [rx::ac_worst $perseed]
            if {[dict exists $d MEAS]} {
                set fh [open [dict get $d MEAS] a]
                rx::ac_records $fh $d $w "mode=[dict get $d MODE] seeds=[expr {$sd0 == 1 ? $seeds : "$sd0-$seeds"}] source=rx_ac"
                close $fh
            }
        }
        write {
            set d [rx::settings [lrange $argv 1 end]]
            if {![dict exists $d DVIEW]} { dict set d DVIEW [expr {[dict get $d LEN] eq "long" ? "xs" : "tr"}] }
            conv::check_value DVIEW [dict get $d DVIEW] {tr xs}
            rx::write $d
        }
        gain {
            # cases g<LO in MHz>: linear, no blocker, real LO path; one record
            # per LO, the checker takes the worst (checks/spec_check.tcl). At
            # LO 0.8 GHz the SIR bench's lin0 is that run (the same word and
            # stimulus), and it stands for g800
            set d [rx::settings [lrange $argv 1 end]]
            foreach lo [dict get $d LOS] {
                set gcase [expr {abs($lo - 800e6) < 1e3 ? "lin0" : "g[expr {int($lo / 1e6)}]"}]
                set r [rx::load $d $gcase]
                rx::settled $r $gcase
                set ew [conv::dbm_to_emf [dict get $r settings PW]]
                set g [expr {20.0 * log10([dict get $r wanted_i] / $ew)}]
                puts [format "GAIN %s %sC LO %.0f MHz: %.2f dB (I), Q %.2f dB" [dict get $d LIB] [dict get $d TEMP] \
                    [expr {$lo / 1e6}] $g [expr {20.0 * log10([dict get $r wanted_q] / $ew)}]]
                set s [dict get $r settings]
                if {[dict exists $d MEAS]} {
                    set fh [open [dict get $d MEAS] a]
                    bench::record $fh gain_lin $d [format %.4f $g] "lo=$lo lopath=[dict get $s LOPATH] source=rx_tran"
                    close $fh
                    # against the 10 us reference at the same LO (every LO run)
                    if {[dict get $d LEN] eq "short"} {
                        set mhz [format %.0f [expr {$lo / 1e6}]]
                        lassign [rx::refx $d gain_lin $mhz [list [list $gcase $r]]] b why
                        set fh [open "[file rootname [dict get $d MEAS]]_ref.xcheck" a]
                        puts $fh [format "gain_lin corner=%s temp=%s view=%s route=ref10 a=%.3f b=%s how=short_form_at_LO_%s_MHz_against_the_10_us_cold_start_(%s)" \
                            [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $g $b $mhz $why]
                        close $fh
                    }
                }
            }
        }
        gainx {
            # gain_lin by another route (XCHECK): the chain with the switches
            # held (tb_rx_ac, lo0 and lo1 on, linear word, no mismatch) at the
            # wanted IF, times the conversion of the 25 % 4-phase current
            # commutation against that static split: the I channel takes
            # sqrt(2)/pi of nis_gm's RF output current amplitude switched, 1/2 of
            # it held, so 2 sqrt(2)/pi = 0.900 (-0.91 dB). Against the transient
            # gain at every LO the gain bench ran (each gain_lin record in
            # GAINMEAS; XLO=<Hz>: that LO only). Tolerance (bench/rx/plan_test.tcl)
            # 3 dB: a factor 2 is 6 dB; the routes differ by nis_gm's Gm at RF
            # against at the IF and the real LO phases' shape: measured 0.42 /
            # 2.38 / 0.81 dB at tt 27 / ss 85 (1.71 V) / ff -40 at 0.9 GHz
            # (2026-12-16).
            set d [rx::settings [concat [lrange $argv 1 end] MODE=lin BLK=0]]
            if {![dict exists $d GAINMEAS]} { error "gainx: GAINMEAS not given" }
            set gm [dict get $d GAINMEAS]
            if {![file exists $gm]} { error "gainx: the gain record $gm is missing (run the gain bench first)" }
            set recs {}
            set fh [open $gm]
            foreach l [split [read $fh] \n] {
                if {[lindex $l 0] ne "gain_lin"} continue
                if {![regexp {lo=(\S+)} $l -> lo] || ![regexp {value=(\S+)} $l -> a]} { error "gainx: gain_lin record without lo= or value= in $gm: $l" }
                rx::finite $a "gain_lin at LO $lo in $gm"
                if {[dict exists $d XLO] && abs($lo - [dict get $d XLO]) >= 1e3} continue
                lappend recs $lo $a
            }
            close $fh
            if {![llength $recs]} { error "gainx: no gain_lin record[expr {[dict exists $d XLO] ? " at LO [dict get $d XLO]" : ""}] in $gm" }
            set conv [expr {2.0 * sqrt(2.0) / acos(-1.0)}]
            set lines {}
            foreach {lo a} $recs {
                set dd $d
                dict set dd LO $lo
                dict set dd FW [expr {$lo + 0.7e6}]
                dict set dd PORTS bb
                dict set dd SEED 1
                set r [rx::ac $dd]
                set b [expr {20.0 * log10([dict get $r bb_i] * $conv)}]
                puts [format "GAINX %s %sC LO %.0f MHz: transient %.2f dB; switches held %.2f dB + 20log(2 sqrt2/pi) %.2f dB = %.2f dB" \
                    [dict get $d LIB] [dict get $d TEMP] [expr {$lo / 1e6}] $a [expr {20.0 * log10([dict get $r bb_i])}] [expr {20.0 * log10($conv)}] $b]
                lappend lines [format "gain_lin corner=%s temp=%s view=%s a=%s b=%.3f how=transient_gain_at_LO_%.0f_MHz_against_the_chain_with_switches_held_times_2sqrt2/pi" \
                    [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $a $b [expr {$lo / 1e6}]]
            }
            if {[dict exists $d XMEAS]} {
                set fh [open [dict get $d XMEAS] w]
                foreach l $lines { puts $fh $l }
                close $fh
            }
        }
        asup {
            # asup_rej while receiving: the LO switching (ideal phases unless
            # LOPATH=real), nonlinear word, the wanted tone on, ctrl_dac on vdda
            # (BIAS=dac), a tone of SUPA (default 10 mV) at 1 MHz on vdda. Two
            # transients per seed, with and without the tone; their difference
            # is fitted at 1 MHz. Why the difference: with mismatch the TIA
            # outputs start from the all-switches-on point and settle by 0.1-0.3 V
            # over the first ~1 us (tt_mm seed 1: -0.16 V -> +0.16 V), and a fit
            # of one run puts part of that settling on the 1 MHz term (it read
            # 26 mV for the 10 mV tone); the settling is the same in both runs.
            # The static bench (ac, lo0 lo1 held on) passes nis_gm's baseband
            # current straight to the IF, which the commutating mixer does not.
            # cold starts (no warm start exists per mismatch seed), each run's
            # own gate off: the difference of the two runs is what is fitted,
            # and its 1 MHz tone is gated over two halves of the window below
            set d [rx::settings [concat WARM=0 GATE=0 LOPATH=ideal [lrange $argv 1 end] BIAS=dac MODE=nl BLK=0]]
            set seeds [expr {[dict exists $d SEEDS] ? [dict get $d SEEDS] : 1}]
            conv::check_number SEEDS $seeds
            set supa [expr {[dict exists $d SUPAMP] ? [dict get $d SUPAMP] : 0.01}]
            conv::check_number SUPAMP $supa
            if {$supa <= 0} { error "SUPAMP must be > 0" }
            set irf 0; set perseed {}
            # SEEDFROM=k: start at seed k (one seed of interest: SEEDFROM=k SEEDS=k)
            set sd0 [expr {[dict exists $d SEEDFROM] ? [dict get $d SEEDFROM] : 1}]
            conv::check_number SEEDFROM $sd0
            for {set sd $sd0} {$sd <= $seeds} {incr sd} {
                set w {}
                foreach a [list 0 $supa] k {0 1} {
                    set dd $d
                    dict set dd SEED $sd
                    dict set dd SUPA $a
                    set r [rx::run sup${k}_s$sd $dd]
                    set irf [expr {max($irf, [dict get $r idda_ma])}]
                    set tag "rx_[dict get $d RXNAME][dict get $d LEN]_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_sup${k}_s$sd"
                    lappend w [bench::table [file join $::ROOT build run $tag tran_raw.tsv]]
                }
                lassign $w r0 r1
                if {[llength $r0] != [llength $r1]} { error "asup seed $sd: the two runs have different time grids ([llength $r0] / [llength $r1] points)" }
                set tset [dict get $d TSET]
                set di {}; set dq {}; set k 0
                foreach a $r0 b $r1 {
                    set t [lindex $a 0]
                    if {abs($t - [lindex $b 0]) > 1e-13} { error "asup seed $sd: time grids differ at $t s" }
                    if {$t < $tset} continue
                    if {$k % 8 == 0} {
                        lappend di [list $t [expr {[lindex $b 1] - [lindex $a 1]}]]
                        lappend dq [list $t [expr {[lindex $b 2] - [lindex $a 2]}]]
                    }
                    incr k
                }
                set fi [rxfit::fit $di {1e6}]
                set fq [rxfit::fit $dq {1e6}]
                set ai [dict get $fi amp 1e6]; set aq [dict get $fq amp 1e6]
                # settledness of the difference (issue 24): the 1 MHz tone of I
                # and Q fitted in the two halves of the window must agree
                # within 0.3 dB (the wanted tone's limit of the SIR gate)
                set bad {}
                foreach nm {I Q} dl [list $di $dq] {
                    set h [expr {[llength $dl] / 2}]
                    set a1 [dict get [rxfit::fit [lrange $dl 0 [expr {$h - 1}]] {1e6}] amp 1e6]
                    set a2 [dict get [rxfit::fit [lrange $dl $h end] {1e6}] amp 1e6]
                    set dd [expr {20.0 * log10($a2 / $a1)}]
                    puts [format "SETTLE asup seed %d %s: 1 MHz %.4f mV then %.4f mV (%+.3f dB, limit 0.3)" $sd $nm [expr {1e3 * $a1}] [expr {1e3 * $a2}] $dd]
                    if {abs($dd) > $settle::tol_w} { lappend bad [format "%s moves %+.3f dB between the halves" $nm $dd] }
                }
                if {[llength $bad] && (![dict exists $d XGATE] || [dict get $d XGATE])} {
                    error "asup seed $sd not settled: [join $bad {; }] (the 1 MHz tone of the difference, limit $settle::tol_w dB)"
                }
                # the worse of I and Q (rx::asup_db, gated by checks/gate_agg.tcl)
                set rej [rx::asup_db [expr {$ai / $supa}] [expr {$aq / $supa}]]
                puts [format "RXASUP %s %sC seed=%d lopath=%s: %.2f mV tone on vdda -> I %.4f mV, Q %.4f mV at 1 MHz (residual %.1f dBV): asup_rej %.1f dB" \
                    [dict get $d LIB] [dict get $d TEMP] $sd [dict get $d LOPATH] [expr {1e3 * $supa}] [expr {1e3 * $ai}] [expr {1e3 * $aq}] \
                    [rxfit::db [dict get $fi rms_res]] $rej]
                lappend perseed $sd [dict create asup $rej]
            }
            # the worst over the seeds (rx::ac_worst, gated by checks/gate_agg.tcl)
            set worst [dict get [rx::ac_worst $perseed] asup]
            if {[dict exists $d MEAS]} {
                set fh [open [dict get $d MEAS] a]
                bench::record $fh asup_rej $d [format %.4f $worst] "mode=nl seeds=[expr {$sd0 == 1 ? $seeds : "$sd0-$seeds"}] lopath=[dict get $d LOPATH] tone=1MHz source=rx_tran"
                close $fh
            }
            # XMEAS: the cross-check of asup_rej (XCHECK): the small-signal
            # bench (ac, the figure the row reports) at the same seeds against
            # this transient difference while receiving. Run by make
            # rx-xasup (rx-test) only, which no plan checks yet, so no plan
            # declares its tolerance: the checker FAILs the record until one
            # does (issue 26); 3 dB was meant (a factor 2
            # is 6 dB; measured 10.1 against 11.4 dB at tt_mm 27 seed 4,
            # docs/notes/2026-12-16-rx-asup.md: the static bench passes nis_gm's baseband
            # current to the IF, the commutating mixer does not)
            if {[dict exists $d XMEAS]} {
                set sworst 1e9
                for {set sd $sd0} {$sd <= $seeds} {incr sd} {
                    set dd $d
                    dict set dd SEED $sd; dict set dd PORTS vdda; dict set dd MODE nl
                    set r [rx::ac $dd]
                    set sworst [expr {min($sworst, -20.0 * log10(max([dict get $r asup_i], [dict get $r asup_q])))}]
                }
                puts [format "RXASUPX %s %sC seeds %s: small-signal bench %.2f dB, transient difference while receiving %.2f dB" \
                    [dict get $d LIB] [dict get $d TEMP] "$sd0-$seeds" $sworst $worst]
                set fh [open [dict get $d XMEAS] w]
                puts $fh [format "asup_rej corner=%s temp=%s view=%s a=%.3f b=%.3f how=small-signal_bench_against_the_transient_difference_while_receiving_(seeds_%s_of_%s)" \
                    [dict get $d CORNER] [dict get $d TEMP] [dict get $d VIEW] $sworst $worst "$sd0-$seeds" [dict get $d LIB]]
                close $fh
            }
        }
        opcheck {
            # opcheck FILE: the operating-point check of 'ac' on a written op.tsv
            # (tests/cases/rx_op_*.tsv: one receiving point, one wrong one)
            set f [lindex $argv 1]
            if {$f eq "" || ![file exists $f]} { error "opcheck: no op file '$f'" }
            rx::opcheck [bench::table $f] [file tail $f]
            puts "RXOP [file tail $f]: receiving operating point"
        }
        default { error "usage: rx_bench.tcl write|run CASE|sir|gain|ac|opcheck KEY=VAL ..." }
    }
}
# run as a script (checks/spec_test.tcl sources this file for the bench defaults)
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rx_main $argv} msg]} { puts stderr "rx_bench: $msg"; exit 1 }
}
