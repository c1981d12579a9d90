#!/usr/bin/env tclsh
# nis_xcheck.tcl: the S11 and NF of nis_gm (bench/nis_gm/nis_ac.tcl) by second
# routes, as XCHECK records for checks/spec_check.tcl.
#
# The figures (a=) come from the tables nis_ac.tcl copies to build/ac/ (linear
# mode, the same run that wrote the records); the second routes (b=) from one
# ngspice run of bench/nis_gm/tb_nis_gm_xcheck.spice, the NF bench's circuit line for
# line (checked here) with a small sine on the source as well:
#   s11    a transient at 0.65 GHz and at the frequency where the .ac S11 is
#          worst: the port voltage v(rfp,rfn) and the source current -i(VEP)
#          fitted at that frequency by least squares (DC, drift, cos, sin) over
#          NPER whole periods after NSET periods of settling, Zin = V / I,
#          S11 = (Zin - 100) / (Zin + 100). Two records: the worst .ac S11 over
#          the band (the reported figure) against the worse of the transient's
#          two points, and the .ac S11 at 0.65 GHz against the transient's there.
#   nf_gm  F = the output noise power over the part of it from the source
#          resistors, ngspice's per-element .noise on the NF bench's grid, worst
#          over the grid: no k T0 R, no EMF convention, no transfer, none of the
#          reported computation (input-referred noise over k T0 100 ohm). The
#          source resistors here are at T0 = 290 K by dtemp (ngspice 45 takes a
#          resistor's temp= as an offset from TNOM for its noise: the NF
#          bench's temp=16.85 was 317 K at every simulation temperature, until
#          it took dtemp as well); their
#          noise temperature, (rsp^2 + rsn^2) / (4 k 100 |H|^2) with H the .ac
#          transfer from the 1 V differential EMF, must come out 290 K or the
#          run stops. The output noise over |H|^2 4 k T0 100 ohm is printed
#          beside it, and the record names the source temperature a - b
#          implies in the NF bench, T0 (1 + Fa - Fb).
# Tolerances (row units, dB; declared in bench/nis_gm/plan_test.tcl, read through
# checks/xtol.tcl): s11 0.05, nf_gm 0.005. Measured 2026-12-16 at
# tt 27, ss 85, ff -40 (sch, short): the transient against the .ac 0.0035 to
# 0.0060 dB (the 64-point time step: 0.0002-0.0004 dB at 128 points, tt 27;
# 8 periods of settling instead of 4 change nothing; 5 or 80 mV EMF instead
# of 20 move it 0.001 and 0.016 dB); NF by the source's share against the
# reported figure, with the NF bench's source put at 290 K by dtemp (a local
# test, not committed), 0.000002 dB at most over the grid. The planted errors
# (faults/nis_xfault.tcl) land 4.6 dB or more from b for s11 and 0.023 dB or
# more for nf_gm (nf_tsrc at tt 27; 0.13 and 0.17 dB at ss 85 and ff -40).
#
# usage:
#   tclsh bench/nis_gm/nis_xcheck.tcl CORNER=tt TEMP=27 [VIEW=sch LEN=short] [ACMEAS=nis_ac.meas] [XCHECK=file]
#       runs the second routes; writes XCHECK (records), and the data to
#       build/xcheck/nis_<lib>_<temp>_<view>_<len>.data, from which
#       xc::records recomputes the records without ngspice
# Sourced by another script (faults/nis_xfault.tcl, make nis-xfault), it only
# defines the procs: the main part at the end runs when this file is the
# script tclsh was started with. The planted errors in the reported
# computation are patches to a copy of this file
# (tests/cases/patches/nis_xcheck/), applied by faults/nis_xfault.tcl; this
# file holds none of them.

source [file join [file dirname [info script]] nis_dc.tcl]
source [file join [file dirname [info script]] .. .. checks xtol.tcl]

namespace eval xc {
    # transient: EMF (V peak, differential), fixed frequency, samples per
    # period, settling and fitted periods
    variable ae     0.02
    variable frf    0.65e9
    variable spp    64
    variable nset   4
    variable nper   4
    variable T0     290.0

    proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

    # the circuit lines of a bench (before .control, no comments), VEP aside
    # and the source resistors without their temperature
    proc circuit {name} {
        set out {}
        foreach l [split [slurp [file join $::ROOT bench nis_gm $name.spice]] \n] {
            set l [string trim $l]
            if {[string match -nocase .control* $l]} break
            if {$l eq "" || [string index $l 0] eq "*" || [string match -nocase {VEP *} $l]} continue
            if {[regexp -nocase {^RS[PN] } $l]} { set l [join [lsearch -all -inline -not -regexp [split $l] {^d?temp=}]] }
            lappend out $l
        }
        return $out
    }
    proc same_circuit {} {
        set a [circuit tb_nis_gm_ac]; set b [circuit tb_nis_gm_xcheck]
        if {$a ne $b} {
            foreach x $a y $b { if {$x ne $y} { error "bench/nis_gm/tb_nis_gm_xcheck.spice is not the circuit of bench/nis_gm/tb_nis_gm_ac.spice: '$y' where the NF bench has '$x'" } }
        }
    }

    # least squares x(t) = c0 + c1 (t - tm) + p cos(wt) + q sin(wt) over the
    # samples; returns the phasor {re im} of x = Re{X exp(jwt)}, X = p - jq
    proc lsfit {ts xs f} {
        set w [expr {2.0 * acos(-1) * $f}]
        set tm [expr {([lindex $ts 0] + [lindex $ts end]) / 2.0}]
        for {set i 0} {$i < 4} {incr i} { for {set j 0} {$j < 5} {incr j} { set M($i,$j) 0.0 } }
        foreach t $ts x $xs {
            set r [list 1.0 [expr {($t - $tm) * $f}] [expr {cos($w * $t)}] [expr {sin($w * $t)}]]
            for {set i 0} {$i < 4} {incr i} {
                set ri [lindex $r $i]
                for {set j 0} {$j < 4} {incr j} { set M($i,$j) [expr {$M($i,$j) + $ri * [lindex $r $j]}] }
                set M($i,4) [expr {$M($i,4) + $ri * $x}]
            }
        }
        for {set k 0} {$k < 4} {incr k} {
            set p $k
            for {set i [expr {$k + 1}]} {$i < 4} {incr i} { if {abs($M($i,$k)) > abs($M($p,$k))} { set p $i } }
            for {set j 0} {$j < 5} {incr j} { set tmp $M($k,$j); set M($k,$j) $M($p,$j); set M($p,$j) $tmp }
            for {set i [expr {$k + 1}]} {$i < 4} {incr i} {
                set m [expr {$M($i,$k) / $M($k,$k)}]
                for {set j $k} {$j < 5} {incr j} { set M($i,$j) [expr {$M($i,$j) - $m * $M($k,$j)}] }
            }
        }
        for {set i 3} {$i >= 0} {incr i -1} {
            set s $M($i,4)
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} { set s [expr {$s - $M($i,$j) * $c($j)}] }
            set c($i) [expr {$s / $M($i,$i)}]
        }
        return [list $c(2) [expr {-$c(3)}]]
    }

    # S11 (dB), Zin from one transient at f: {s11 zr zi}
    proc tran_s11 {file f} {
        variable spp; variable nset; variable nper
        set t0 [expr {$nset / $f}]
        set ts {}; set vs {}; set is {}
        foreach r [bench::table $file] {
            lassign $r t v i
            if {$t < $t0 - 0.25 / $f / $spp} continue
            if {[llength $ts] == $nper * $spp} break
            lappend ts $t; lappend vs $v; lappend is $i
        }
        if {[llength $ts] != $nper * $spp} { error "measurement missing: $file holds [llength $ts] samples after settling, not [expr {$nper * $spp}]" }
        lassign [lsfit $ts $vs $f] vr vi
        lassign [lsfit $ts $is $f] ir ii
        set den [expr {$ir * $ir + $ii * $ii}]
        set zr [expr {($vr * $ir + $vi * $ii) / $den}]
        set zi [expr {($vi * $ir - $vr * $ii) / $den}]
        set g [expr {sqrt((pow($zr - 100.0, 2) + $zi * $zi) / (pow($zr + 100.0, 2) + $zi * $zi))}]
        return [list [expr {20.0 * log10($g)}] $zr $zi]
    }

    # {f v} pairs of a two-column table (the first value column)
    proc pairs {file {col 1}} {
        set out {}
        foreach r [bench::table $file] { lappend out [list [lindex $r 0] [lindex $r $col]] }
        return $out
    }
    # the {f v} pair of the largest v (the first of equal ones)
    proc worst {tab} {
        set w [lindex $tab 0]
        foreach p $tab {
            if {[lindex $p 1] > [lindex $w 1]} { set w $p }
        }
        return $w
    }
    proc at {tab f} {
        foreach p $tab { if {abs([lindex $p 0] - $f) < 1e3} { return [lindex $p 1] } }
        error "no point at [expr {$f / 1e9}] GHz in the table"
    }

    # run the second routes; returns the data dict
    proc measure {d} {
        variable ae; variable frf; variable spp; variable nset; variable nper; variable T0
        same_circuit
        set stem [file join $::ROOT build ac "nis_ac_lin_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_[dict get $d LEN]"]
        foreach x {s11 nf} {
            if {![file exists ${stem}_$x.tsv]} { error "measurement missing: ${stem}_$x.tsv (run make nis-ac.[dict get $d CORNER].[dict get $d TEMP] first)" }
        }
        set s11ac [pairs ${stem}_s11.tsv]
        set nfac  [pairs ${stem}_nf.tsv]
        set fw [lindex [worst $s11ac] 0]
        set freqs [list $frf $fw]
        set dd $d
        dict set dd IVN 0; dict set dd IVL [dict get $d IVCLIN]
        dict set dd NFPTS [llength $nfac]
        dict set dd AE $ae; dict set dd AEH [expr {$ae / 2.0}]
        dict set dd DTSRC [expr {$T0 - 273.15 - [dict get $d TEMP]}]
        set k 0
        foreach f $freqs {
            incr k
            dict set dd FRF$k $f
            dict set dd TSTEP$k [expr {1.0 / $f / $spp}]
            dict set dd TSTART$k [expr {$nset / $f}]
            dict set dd TSTOP$k [expr {($nset + $nper) / $f}]
        }
        set tag "nis_xcheck_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_p[pid]"
        set dir [bench::run tb_nis_gm_xcheck $dd $tag]
        # NF: the source's share of the output noise (per element), and
        # onoise^2 / (|H|^2 4 k T0 100) with H from the 1 V differential EMF
        # and the source's noise temperature here, (rsp^2 + rsn^2) / (4 k 100 |H|^2),
        # which must be T0 (the floating centre tap makes a noise EMF in either
        # source resistor a differential EMF)
        set nfsrc {}; set nfh {}; set tsrc {}
        set h [pairs $dir/h.tsv]
        foreach r [bench::table $dir/noise.tsv] hp $h {
            lassign $r f on rp rn
            if {abs($f - [lindex $hp 0]) > 1e3} { error "noise and .ac grids differ in $dir" }
            set h2 [expr {pow([lindex $hp 1], 2)}]
            lappend nfsrc [list $f [expr {10.0 * log10($on * $on / ($rp * $rp + $rn * $rn))}]]
            lappend nfh [list $f [expr {10.0 * log10($on * $on / ($h2 * 4.0 * 1.380649e-23 * $T0 * 100.0))}]]
            set ts [expr {($rp * $rp + $rn * $rn) / (4.0 * 1.380649e-23 * 100.0 * $h2)}]
            if {abs($ts - $T0) > 0.5} { error [format "the source's noise in $dir is that of %.2f K at %.3g GHz, not T0 = %.0f K (ngspice's resistor temperature?)" $ts [expr {$f / 1e9}] $T0] }
            lappend tsrc [list $f $ts]
        }
        foreach p $nfsrc q $nfac {
            if {abs([lindex $p 0] - [lindex $q 0]) > 1e3} { error "the NF grid of $dir is not the NF bench's" }
        }
        set tran {}
        set k 0
        foreach f $freqs {
            incr k
            lappend tran [concat $f [tran_s11 $dir/tran$k.tsv $f]]
        }
        return [dict create corner [dict get $d CORNER] temp [dict get $d TEMP] view [dict get $d VIEW] len [dict get $d LEN] \
            s11ac $s11ac nfac $nfac tran $tran nfsrc $nfsrc nfh $nfh tsrc $tsrc run $dir]
    }

    proc g {f} { format %.3g [expr {$f / 1e9}] }

    # the records from the data (measure's dict): {id a b tol how} each, a
    # the reported figure (nis_ac.tcl's tables), b the second route
    proc records {data} {
        variable frf; variable T0; variable ae; variable nset; variable nper; variable spp
        # the reported tables, {f dB} pairs: S11 and NF of the .ac
        set s11ac [dict get $data s11ac]
        set nfac [dict get $data nfac]
        set out {}
        # s11: the reported figure (worst over the band) against the worse of
        # the transient's points; then the .ac at 0.65 GHz against the transient there
        lassign [worst $s11ac] fa a
        set tw [lindex [dict get $data tran] 0]
        foreach t [dict get $data tran] { if {[lindex $t 1] > [lindex $tw 1]} { set tw $t } }
        lassign $tw fb b zr zi
        set fl [join [lmap t [dict get $data tran] {g [lindex $t 0]}] ,]
        lappend out [list s11 $a $b [xtol::abs s11 [dict get $data corner] [dict get $data temp] [dict get $data view] - $b] \
            [format "a=.ac_S11_worst_over_0.4-0.9GHz_(lin,_the_reported_figure)_at_%sGHz;_b=transient_S11_worse_of_%sGHz_(%.0fmV_EMF,_LS_fit_of_v(rfp,rfn)_and_-i(VEP)_over_%d_periods_after_%d,_%d_samples_per_period)_at_%sGHz,_Zin_%.2f%+.2fj_ohm" \
                [g $fa] $fl [expr {$ae * 1e3}] $nper $nset $spp [g $fb] $zr $zi]]
        foreach t [dict get $data tran] {
            lassign $t f b zr zi
            if {abs($f - $frf) > 1e3} continue
            lappend out [list s11 [at $s11ac $f] $b [xtol::abs s11 [dict get $data corner] [dict get $data temp] [dict get $data view] - $b] \
                [format "a=.ac_S11_at_%sGHz_(not_the_worst);_b=transient_S11_at_%sGHz,_Zin_%.2f%+.2fj_ohm" [g $f] [g $f] $zr $zi]]
        }
        # nf_gm: the reported figure against the source's share of the output noise
        lassign [worst $nfac] fa a
        lassign [worst [dict get $data nfsrc]] fb b
        # the source temperature a - b implies in the NF bench, T0 (1 + Fa - Fb)
        set Fa [expr {pow(10.0, $a / 10.0)}]
        set Fb [expr {pow(10.0, [at [dict get $data nfsrc] $fa] / 10.0)}]
        lappend out [list nf_gm $a $b [xtol::abs nf_gm [dict get $data corner] [dict get $data temp] [dict get $data view] - $b] \
            [format "a=reported_NF_(input_noise_over_kT0_100ohm,_.noise)_worst_at_%sGHz;_b=output_noise_over_its_part_from_the_source_resistors_at_290K_(per-element_.noise,_no_kT0R,_no_EMF_convention)_worst_at_%sGHz;_a-b_implies_the_NF_bench_source_at_%.1fK" \
                [g $fa] [g $fb] [expr {$T0 * (1.0 + $Fa - $Fb)}]]]
        return $out
    }

    proc line {data r} {
        lassign $r id a b tol how
        format "%s corner=%s temp=%s view=%s a=%.4f b=%.4f how=%s" $id [dict get $data corner] [dict get $data temp] [dict get $data view] $a $b $how
    }
    proc ok {r} { lassign $r id a b tol; expr {abs($a - $b) <= $tol} }
}

# the main part: only when tclsh was started with this file (not when
# faults/nis_xfault.tcl sources it, or a patched copy of it, for the procs)
if {[info script] eq $::argv0 && [catch {
    set d [nis::settings [lsearch -all -inline -not -regexp $argv {^(ACMEAS|XCHECK)=}]]
    set acmeas ""; set xfile ""
    foreach a $argv { regexp {^ACMEAS=(.*)$} $a -> acmeas; regexp {^XCHECK=(.*)$} $a -> xfile }
    set t0 [clock milliseconds]
    set data [xc::measure $d]
    set recs [xc::records $data]
    # the a= figures are the records' own (the s11 record is the worse of the
    # two modes; this cross-check is linear mode's)
    if {$acmeas ne ""} {
        foreach l [split [xc::slurp $acmeas] \n] {
            if {![regexp {^(s11|nf_gm) .*value=(\S+)} $l -> id v]} continue
            set a [lindex [lsearch -inline -index 0 $recs $id] 1]
            if {abs($a - $v) > 0.0006} {
                if {$id eq "nf_gm"} { error "$acmeas: nf_gm $v is not the NF table's worst [format %.4f $a]" }
                puts "nis_xcheck: the s11 record $v is the nonlinear mode's (linear mode [format %.3f $a] dB, cross-checked here)"
            }
        }
    }
    set df [file join $::ROOT build xcheck "nis_[dict get $d LIB]_[dict get $d TEMP]_[dict get $d VIEW]_[dict get $d LEN].data"]
    file mkdir [file dirname $df]
    set fh [open $df w]; puts $fh $data; close $fh
    set lines [lmap r $recs {xc::line $data $r}]
    foreach r $recs l $lines {
        puts "[lindex $l 0] [lindex $l 1] [lindex $l 2] a=[format %.4f [lindex $r 1]] b=[format %.4f [lindex $r 2]] |a-b| [format %.4f [expr {abs([lindex $r 1] - [lindex $r 2])}]] tol [lindex $r 3] [expr {[xc::ok $r] ? "PASS" : "FAIL"}]"
    }
    foreach p [dict get $data tran] { puts [format "  transient %.3g GHz: S11 %.4f dB, Zin %.3f%+.3fj ohm; .ac %.4f dB" [expr {[lindex $p 0] / 1e9}] [lindex $p 1] [lindex $p 2] [lindex $p 3] [xc::at [dict get $data s11ac] [lindex $p 0]]] }
    foreach p [dict get $data nfac] q [dict get $data nfsrc] h [dict get $data nfh] ts [dict get $data tsrc] {
        puts [format "  NF %.3g GHz: reported %.5f dB, by the source's share %.5f dB (its noise that of %.3f K), onoise/(|H|^2 4kT0R) %.5f dB" [expr {[lindex $p 0] / 1e9}] [lindex $p 1] [lindex $q 1] [lindex $ts 1] [lindex $h 1]]
    }
    puts [format "nis_xcheck %s %sC %s: %.1f s (data %s)" [dict get $d LIB] [dict get $d TEMP] [dict get $d VIEW] [expr {([clock milliseconds] - $t0) / 1000.0}] [file tail $df]]
    if {$xfile ne ""} {
        set fh [open $xfile w]; puts $fh [join $lines \n]; close $fh
    }
} msg]} {
    puts stderr "nis_xcheck: $msg"
    exit 1
}
