#!/usr/bin/env tclsh
# nis_ac.tcl: input match and noise figure of nis_gm (.ac, .noise).
#   s11   worst differential S11 over 0.4-0.9 GHz (100 ohm reference), linear mode
#         (also printed for nonlinear mode with no blocker)
#   nf_gm NF, worst over 0.4-0.9 GHz, source at T0 = 290 K, linear mode, no blocker,
#         outputs at the TIA virtual ground
#   i_rf  vdda current at the bench's operating point, worse of the two modes
# usage: tclsh bench/nis_gm/nis_ac.tcl CORNER=tt TEMP=27 VIEW=sch LEN=short [VC= ID=] [MEAS=file]
# Also copies each mode's tables (S11 and Gm over 0.4-0.9 GHz, NF over the NF
# grid) to build/ac/nis_ac_<mode>_<lib>_<temp>_<view>_<len>_{s11,nf}.tsv, the
# data the cross-checks of bench/nis_gm/nis_xcheck.tcl hold the figures against.

source [file join [file dirname [info script]] nis_dc.tcl]

# the aggregators over frequency (issue 25: each fed one point just past its
# limit by checks/gate_agg.tcl, and a copy with min for max must be caught).
# A point whose value is not a finite number (nan, inf, text) stops the
# measurement naming the file and the point: a dropped point would leave the
# worst of the others.
namespace eval nisac {
    proc finite {x file line what} {
        if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} {
            error "measurement not finite: $what '$x' in $file, line $line"
        }
    }
    # worst S11 over the table's frequencies (the largest: S11 <= limit);
    # returns {s11 f gm_first}
    proc worst_s11 {file} {
        set s11 ""; set fw ""; set gm ""; set n 0
        foreach r [bench::table $file] {
            incr n
            lassign $r f s f2 g
            finite $f $file $n frequency; finite $s $file $n "S11 at [format %.4g $f] Hz"; finite $g $file $n "Gm at [format %.4g $f] Hz"
            if {$gm eq ""} { set gm $g }
            if {$s11 eq "" || $s > $s11} { set s11 $s; set fw $f }
        }
        return [list $s11 $fw $gm]
    }
    # worst NF over the table's frequencies (the largest); returns {nf f}
    proc worst_nf {file} {
        set nf ""; set fnf ""; set n 0
        foreach r [bench::table $file] {
            incr n
            lassign $r f v
            finite $f $file $n frequency; finite $v $file $n "NF at [format %.4g $f] Hz"
            if {$nf eq "" || $v > $nf} { set nf $v; set fnf $f }
        }
        return [list $nf $fnf]
    }
    # the records: S11 the worse of the two modes, NF of linear mode, i_rf
    # the larger of the two modes' operating points
    proc records {fh d s11 s11n nf fnf nfn irf irfn} {
        bench::record $fh s11 $d [format %.4f [expr {max($s11, $s11n)}]] "lin=[format %.2f $s11] nl=[format %.2f $s11n]"
        bench::record $fh nf_gm $d [format %.4f $nf] "mode=lin worst_at=[format %.3g $fnf] t0=290K nl_noblocker=[format %.2f $nfn]"
        bench::record $fh i_rf $d [format %.4f [expr {max($irf, $irfn)}]] "source=nis_ac_op lin=[format %.3f $irf] nl=[format %.3f $irfn]"
    }
}

proc run_ac {d mode} {
    set dd $d
    if {$mode eq "nl"} {
        dict set dd IVN [dict get $d IVCNL]; dict set dd IVL 0
    } else {
        dict set dd IVN 0; dict set dd IVL [dict get $d IVCLIN]
    }
    dict set dd NFPTS [expr {[dict get $d LEN] eq "long" ? 26 : 11}]
    set dir [bench::run tb_nis_gm_ac $dd "nis_ac_${mode}_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_p[pid]"]
    # worst S11 and NF over the band (the NF with the source at 290 K)
    lassign [nisac::worst_s11 $dir/s11.tsv] s11 fs11 gm
    lassign [nisac::worst_nf $dir/nf.tsv] nf fnf
    set fh [open $dir/op.txt]; set l [read $fh]; close $fh
    if {![regexp {idd\s+(\S+)} $l -> idd] || ![string is double -strict $idd]} {
        error "measurement missing: supply current not in $dir/op.txt"
    }
    # the tables the figures came from, for the second routes of
    # bench/nis_gm/nis_xcheck.tcl (make nis-xcheck-ac.<c>.<t>): build/ac/
    set xd [file join $::ROOT build ac]
    file mkdir $xd
    set stem [file join $xd "nis_ac_${mode}_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_[dict get $d LEN]"]
    file copy -force $dir/s11.tsv ${stem}_s11.tsv
    file copy -force $dir/nf.tsv ${stem}_nf.tsv
    return [list $s11 $nf $gm [expr {1e3 * $idd}] $fnf]
}

# run as a script (checks/gate_agg.tcl sources it for its aggregators)
if {[file normalize $::argv0] eq [file normalize [info script]] && [catch {
    set d [nis::settings $argv]
    lassign [run_ac $d lin] s11 nf gm irf fnf
    lassign [run_ac $d nl] s11n nfn gmn irfn fnfn
    puts [format "nis_ac %s %sC %s: linear mode S11 worst %.2f dB, NF %.2f dB (worst, at %.2f GHz; source at 290 K), Gm %.2f mS (EMF-referred); nonlinear mode (no blocker) S11 %.2f dB, NF %.2f dB" \
        [dict get $d LIB] [dict get $d TEMP] [dict get $d VIEW] $s11 $nf [expr {$fnf/1e9}] [expr {$gm*1e3}] $s11n $nfn]
    if {[dict exists $d MEAS]} {
        set fh [open [dict get $d MEAS] w]
        nisac::records $fh $d $s11 $s11n $nf $fnf $nfn $irf $irfn
        close $fh
    }
} msg]} {
    puts stderr "nis_ac: $msg"
    exit 1
}
