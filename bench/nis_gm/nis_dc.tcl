#!/usr/bin/env tclsh
# nis_dc.tcl: DC transfer of nis_gm in both modes, Fourier G_LS / G_SS
# (thesis eqs. 3.1, 3.2), the predicted supp_blk and gss_drop, i_rf, and the
# shape checks (zig-zag in nonlinear mode, monotonic in linear mode).
#
# usage: tclsh bench/nis_gm/nis_dc.tcl CORNER=tt TEMP=27 VIEW=sch LEN=short \
#            [VC=<V>] [ID=<mA>] [LIB=tt_mm SEED=n] [CELLDIR=dir] [TAG=name] [MEAS=file]
#            [VOCM=<V>] [RLOAD=<ohm>]
# VC and ID default to the code table spec/codes.tcl for the corner.
# VC is the nominal Vc of the code (Ivc x 4 kohm); linear mode uses VC_LIN.
# Writes build/dc/nis_gm_<corner>_<temp>_vc<VC>_id<ID>_<emf|v>.tsv (x, i) per
# mode (linear as vc-<VC_LIN>), the G_LS / G_SS curves, and records to MEAS.

source [file join [file dirname [info script]] .. bench.tcl]
source [file join $::ROOT analysis fourier.tcl]
source [file join $::ROOT spec codes.tcl]

namespace eval nis {
    variable rls 4000.0
    # amplitude grid of the G_LS / G_SS curves, dBm of available blocker power
    variable curve_dbm {}
    for {set p -20.0} {$p <= 5.31} {set p [expr {$p + 0.25}]} { lappend curve_dbm $p }

    proc settings {argv} {
        # RLOAD: ohm in series with each output's switch (the load proxy of
        # issue 15; 1 mohm, none, by default); VOCM (conventions) the TIA
        # virtual ground's common mode
        set d [bench::settings $argv {SEED 1 RLOAD 0.001}]
        conv::check_number RLOAD [dict get $d RLOAD]
        if {[dict get $d RLOAD] <= 0} { error "RLOAD [dict get $d RLOAD] ohm must be > 0" }
        conv::check_number VOCM [dict get $d VOCM]
        set key [list [dict get $d CORNER] [dict get $d TEMP]]
        if {![dict exists $d VC] || ![dict exists $d ID]} {
            lassign [codes::lookup [dict get $d CORNER] [dict get $d TEMP]] vc id
            if {![dict exists $d VC]} { dict set d VC $vc }
            if {![dict exists $d ID]} { dict set d ID $id }
        }
        conv::check_number VC [dict get $d VC]
        conv::check_number ID [dict get $d ID]
        if {[dict get $d ID] <= 0 || [dict get $d ID] > 5} { error "ID [dict get $d ID] mA outside 0..5 mA" }
        if {[dict get $d VC] < 0 || [dict get $d VC] > 0.6} { error "VC [dict get $d VC] V outside 0..0.6 V" }
        if {![dict exists $d TAG]} {
            dict set d TAG "nis_dc_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_s[dict get $d SEED]_p[pid]"
        }
        dict set d IREFID [expr {[dict get $d ID] * 1e-3 / 40.0}]
        dict set d IVCNL  [expr {[dict get $d VC] / $nis::rls}]
        dict set d IVCLIN [expr {$codes::vc_lin / $nis::rls}]
        dict set d STEP [expr {[dict get $d LEN] eq "short" ? 0.005 : 0.0025}]
        return $d
    }

    # transfer table {emf i} from a run
    proc transfer {dir mode src} {
        set tab {}
        foreach r [bench::table [file join $dir dc_${mode}_${src}.tsv]] {
            lappend tab [list [expr {2.0 * [lindex $r 0]}] [lindex $r 1]]
        }
        return $tab
    }

    proc write_tsv {file tab header} {
        file mkdir [file dirname $file]
        set f [open $file w]
        puts $f "# $header"
        foreach p $tab { puts $f [format "%.6g\t%.6g" {*}$p] }
        close $f
    }

    # sign changes of y inside (-A, A), ignoring |y| below a noise floor
    proc zero_crossings {tab A floor} {
        set n 0; set last 0
        foreach p $tab {
            lassign $p x y
            if {abs($x) >= $A} continue
            if {abs($y) < $floor} continue
            set s [expr {$y > 0 ? 1 : -1}]
            if {$last != 0 && $s != $last} { incr n }
            set last $s
        }
        return $n
    }

    proc monotonic {tab A tol} {
        set prev {}; set dir 0
        foreach p $tab {
            lassign $p x y
            if {abs($x) > $A} continue
            if {$prev ne ""} {
                set dy [expr {$y - $prev}]
                if {abs($dy) > $tol} {
                    set s [expr {$dy > 0 ? 1 : -1}]
                    if {$dir == 0} { set dir $s } elseif {$s != $dir} { return 0 }
                }
            }
            set prev $y
        }
        return 1
    }

    proc idd {dir mode src} {
        set f [file join $dir op_${mode}_${src}.txt]
        if {![file exists $f]} { error "measurement missing: $f" }
        set fh [open $f]; set l [read $fh]; close $fh
        if {![regexp {idd\s+(\S+)} $l -> v] || ![string is double -strict $v]} {
            error "measurement missing: no supply current in $f"
        }
        return $v
    }

    proc db {x} {
        if {$x <= 0} { error "log of non-positive gain ratio $x" }
        return [expr {20.0 * log10($x)}]
    }

    # the whole analysis; returns a dict of figures
    proc analyse {d} {
        set dir [bench::run tb_nis_gm_dc $d [dict get $d TAG]]
        set c [dict get $d CORNER]; set t [dict get $d TEMP]
        set vc [dict get $d VC]; set id [dict get $d ID]
        set A0 [conv::dbm_to_emf 0]
        set r [dict create]
        set stem [file join $::ROOT build dc "nis_gm_[dict get $d LIB]_${t}_s[dict get $d SEED]"]
        if {[dict get $d LIB] eq $c} { set stem [file join $::ROOT build dc "nis_gm_${c}_${t}"] }
        # one run, one name: the extracted view and planted-fault copies
        # (CELLDIR) write under their own names, never the nominal schematic's
        if {[dict get $d VIEW] ne "sch"} { append stem "_[dict get $d VIEW]" }
        if {[dict exists $d CELLDIR]} { append stem "_[dict get $d TAG]" }
        foreach src {emf v} {
            set lin [transfer $dir lin $src]
            set nl  [transfer $dir nl $src]
            write_tsv "${stem}_vc-${codes::vc_lin}_id${id}_${src}.tsv" $lin \
                "linear mode, [expr {$src eq "emf" ? "differential source EMF" : "differential input voltage"}] (V), differential output current (A)"
            write_tsv "${stem}_vc${vc}_id${id}_${src}.tsv" $nl \
                "nonlinear mode, [expr {$src eq "emf" ? "differential source EMF" : "differential input voltage"}] (V), differential output current (A)"
            set L [fourier::prepare $lin]; set N [fourier::prepare $nl]
            set g0 [expr {abs([fourier::g0 $L])}]
            # the pins see about half the EMF at match: judge the v sweep at A0/2
            set A [expr {$src eq "emf" ? $A0 : $A0 / 2.0}]
            set glsl [expr {abs([fourier::gls $L $A])}]
            set glsn [expr {abs([fourier::gls $N $A])}]
            set gssn [expr {abs([fourier::gss $N $A])}]
            set gssl [expr {abs([fourier::gss $L $A])}]
            dict set r $src g0 $g0
            dict set r $src supp [db [expr {$glsl / max($glsn, 1e-12)}]]
            dict set r $src supp_alt [db [expr {$g0 / max($glsn, 1e-12)}]]
            dict set r $src drop [db [expr {$g0 / $gssn}]]
            dict set r $src drop_alt [db [expr {$gssl / $gssn}]]
            dict set r $src gls_nl $glsn
            dict set r $src gss_nl $gssn
            # curves vs blocker level (for the plots; coarser integration)
            set keepN $fourier::N; set fourier::N 400
            set f [open "${stem}_vc${vc}_id${id}_${src}_gain.tsv" w]
            puts $f "# dBm\tA(V)\tGLS_lin(S)\tGSS_lin(S)\tGLS_nl(S)\tGSS_nl(S)"
            foreach p $nis::curve_dbm {
                set a [conv::dbm_to_emf $p]
                if {$src eq "v"} { set a [expr {$a / 2.0}] }
                puts $f [format "%.2f\t%.4f\t%.5g\t%.5g\t%.5g\t%.5g" $p $a \
                    [fourier::gls $L $a] [fourier::gss $L $a] [fourier::gls $N $a] [fourier::gss $N $a]]
            }
            close $f
            set fourier::N $keepN
            # shape: zig-zag has zero crossings at 0 and near +-2Vc inside +-A
            set floor [expr {0.02 * $g0 * $A}]
            dict set r $src zc_nl [zero_crossings $nl $A $floor]
            dict set r $src mono_lin [monotonic $lin $A [expr {1e-3 * $g0 * $A}]]
        }
        set i [expr {1e3 * max([idd $dir lin emf], [idd $dir nl emf])}]
        dict set r i_rf $i
        return $r
    }
}

if {[info script] eq $::argv0} {
    if {[catch {
        set d [nis::settings $argv]
        set r [nis::analyse $d]
        set meas [expr {[dict exists $d MEAS] ? [dict get $d MEAS] : ""}]
        set e [dict get $r emf]; set v [dict get $r v]
        puts [format "nis_dc %s %sC %s seed=%s VC=%s ID=%s: G_lin=%.2f mS  supp_blk=%.1f dB (alt vs G_lin %.1f)  gss_drop=%.2f dB (alt vs lin G_SS %.2f)  i_rf=%.2f mA" \
            [dict get $d LIB] [dict get $d TEMP] [dict get $d VIEW] [dict get $d SEED] [dict get $d VC] [dict get $d ID] \
            [expr {1e3*[dict get $e g0]}] [dict get $e supp] [dict get $e supp_alt] [dict get $e drop] [dict get $e drop_alt] [dict get $r i_rf]]
        puts [format "   voltage-driven at the pins (A=A0/2): supp_blk=%.1f dB gss_drop=%.2f dB  (the source-in-the-loop figures above are the ones judged)" \
            [dict get $v supp] [dict get $v drop]]
        set ok 1
        if {[dict get $e zc_nl] != 3} {
            puts stderr "shape: nonlinear-mode transfer has [dict get $e zc_nl] zero crossings inside +-A0 (zig-zag needs 3)"
            set ok 0
        }
        if {![dict get $e mono_lin]} {
            puts stderr "shape: linear-mode transfer is not monotonic inside +-A0"
            set ok 0
        }
        if {$meas ne ""} {
            file mkdir [file dirname $meas]
            set fh [open $meas w]
            set corner [dict get $d LIB]
            set dd [dict replace $d CORNER $corner]
            if {$ok} {
                bench::record $fh supp_blk $dd [format %.3f [dict get $e supp]] "source=analysis alt_vs_Glin=[format %.2f [dict get $e supp_alt]] seed=[dict get $d SEED]"
                bench::record $fh gss_drop $dd [format %.3f [dict get $e drop]] "source=analysis alt_vs_linGSS=[format %.2f [dict get $e drop_alt]] seed=[dict get $d SEED]"
            } else {
                # a transfer without the right shape has no meaningful suppression
                bench::record $fh supp_blk $dd missing "source=analysis shape_check_failed"
                bench::record $fh gss_drop $dd missing "source=analysis shape_check_failed"
            }
            if {$corner eq [dict get $d CORNER]} {
                bench::record $fh i_rf $dd [format %.3f [dict get $r i_rf]]
            }
            close $fh
        }
        if {!$ok} { exit 1 }
    } msg]} {
        puts stderr "nis_dc: $msg"
        exit 1
    }
}
