#!/usr/bin/env tclsh
# ctrl_supp.tcl: predicted blocker suppression with the bias made by ctrl_dac.
# bench/ctrl/tb_ctrl_supp.spice: ctrl_dac drives nis_gm; for each control word the
# static transfer is swept (source in the loop) and supp_blk is computed as
# bench/nis_gm/nis_dc.tcl does it (nis::analyse, emf sweep): 20 log10 of G_LS in
# linear mode over G_LS in nonlinear mode at the 0 dBm blocker EMF, with the
# same zig-zag shape check (3 zero crossings inside +-A0, else no suppression
# figure: 'missing', which fails the limit).
# The linear-mode reference is the first word with its mode bit cleared.
#
#   tclsh bench/ctrl/ctrl_supp.tcl CORNER=tt TEMP=27 WORDS=name:bits[,name:bits...] [TAG=...]
#     bits: the register word, MSB first (as in build/ctrl/*.words), nl=1
# Prints one SUPP line per word; exit 1 on bad input or a failed run.

source [file join [file dirname [info script]] .. nis_gm nis_dc.tcl]
source [file join $::ROOT spec ctrl_word.tcl]

namespace eval ctrlsupp {
    # words: list of {name bits}; returns dict name -> {supp zc vc_dac id_dac code}
    proc run {d words} {
        set N [ctrlword::nbits]
        if {![llength $words]} { error "no control word given" }
        set ports {}
        for {set i [expr {$N-1}]} {$i >= 0} {incr i -1} { lappend ports [ctrlword::bitname $i] }
        set todo {}
        foreach w $words {
            lassign $w name bits
            if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "word name '$name': letters, digits, _ only" }
            if {![regexp {^[01]+$} $bits] || [string length $bits] != $N} {
                error "word '$name': '$bits' is not a $N-bit word of 0/1 (MSB first)"
            }
            set v [scan $bits %b]
            if {![lindex [ctrlword::unpack $v] 0]} { error "word '$name' ([ctrlword::tostr $v]) is not in nonlinear mode" }
            if {$name eq "lin"} { error "word name 'lin' is reserved for the linear-mode reference" }
            lappend todo [list $name $v]
        }
        lassign [ctrlword::unpack [lindex $todo 0 1]] - id0 vc0
        set todo [linsert $todo 0 [list lin [ctrlword::pack 0 $id0 $vc0]]]
        set bsrc ""
        foreach p $ports { append bsrc "V_$p $p 0 dc 0\n" }
        set out [file join $::ROOT build run [dict get $d TAG]]
        set s ""
        foreach t $todo {
            lassign $t name v
            for {set i 0} {$i < $N} {incr i} {
                append s "alter V_[ctrlword::bitname $i] dc=[expr {(($v >> $i) & 1) * [dict get $d VDD]}]\n"
            }
            append s "op\nlet a1 = i(VMI)\nlet a2 = i(VMN)\nlet a3 = i(VML)\n"
            append s "echo \"\$&a1 \$&a2 \$&a3\" > $out/op_$name.txt\n"
            append s "dc VEP -0.9 0.9 [dict get $d STEP]\nlet iout = i(VOP) - i(VON)\n"
            append s "wrdata $out/dc_${name}_emf.tsv iout\n"
        }
        dict set d BITS $bsrc
        dict set d PORTS [join $ports]
        dict set d SWEEPS $s
        dict set d IBIAS [expr {$ctrlword::ibias_ua * 1e-6}]
        set dir [bench::run tb_ctrl_supp $d [dict get $d TAG]]
        set A [conv::dbm_to_emf 0]
        set L [fourier::prepare [nis::transfer $dir lin emf]]
        set g0 [expr {abs([fourier::g0 $L])}]
        set glsl [expr {abs([fourier::gls $L $A])}]
        set r [dict create]
        foreach t [lrange $todo 1 end] {
            lassign $t name v
            set nl [nis::transfer $dir $name emf]
            set Nn [fourier::prepare $nl]
            set glsn [expr {abs([fourier::gls $Nn $A])}]
            set zc [nis::zero_crossings $nl $A [expr {0.02 * $g0 * $A}]]
            set supp [expr {$zc == 3 ? [format %.2f [nis::db [expr {$glsl / max($glsn, 1e-12)}]]] : "missing"}]
            set f [open [file join $dir op_$name.txt]]; lassign [read $f] i1 i2; close $f
            dict set r $name [dict create supp $supp zc $zc code [ctrlword::tostr $v] \
                vc_dac [expr {$i2 * $ctrlword::vc_ohm}] id_dac [expr {$i1 * 1e3 * $ctrlword::id_gain}] \
                vc_nom [ctrlword::vc_of [lindex [ctrlword::unpack $v] 2]]]
        }
        return $r
    }
    proc line {name x} {
        format "SUPP %s %s: Vc nominal %.3f V, from the DAC %.4f V, Id %.3f mA: supp_blk %s dB (zero crossings %d)" \
            $name [dict get $x code] [dict get $x vc_nom] [dict get $x vc_dac] [dict get $x id_dac] [dict get $x supp] [dict get $x zc]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {
        set d [bench::settings $argv {WORDS ""}]
        if {[dict exists $d STEP]} { conv::check_number STEP [dict get $d STEP] }
        if {![dict exists $d TAG]} { dict set d TAG "ctrl_supp_[dict get $d LIB]_[dict get $d TEMP]" }
        dict set d STEP [expr {[dict exists $d STEP] ? [dict get $d STEP] : [dict get $d LEN] eq "short" ? 0.005 : 0.0025}]
        set words {}
        foreach w [split [dict get $d WORDS] ,] {
            if {![regexp {^([^:]+):(.*)$} $w -> n b]} { error "WORDS entry '$w': want name:bits" }
            lappend words [list $n $b]
        }
        set r [ctrlsupp::run $d $words]
        dict for {n x} $r { puts [ctrlsupp::line $n $x] }
    } msg]} {
        puts stderr "ctrl_supp: $msg"
        exit 1
    }
}
