#!/usr/bin/env tclsh
# ctrl_dac_check.tcl: the DAC check at one corner.
#   tclsh checks/ctrl_dac_check.tcl [CORNER=tt TEMP=27 ...]
# Steps ctrl_dac through every Vc code (mode nl), every Id code, and both
# modes, into the kit-device dummy loads of bench/tb_ctrl_dac.spice. Fails
# (exit 1, naming the code) unless
#   - ivc_nl rises with every Vc code step and iref_id with every Id code step
#     (monotonic: every step > 0),
#   - the pin that the mode bit deselects carries < 1 uA,
#   - code 0 lies within 10% of full scale of its nominal, full scale within 15%
#     (15%: at ss 85C the Vc dummy load sits at 1.68 V and starves the source).
# Writes build/ctrl/dac_<corner>_<temp>.txt (every code) and prints a summary line.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks bench.tcl]
source [file join $root spec ctrl_word.tcl]

proc fail {msg} { puts stderr "DACCHECK FAIL: $msg"; exit 1 }

set N [ctrlword::nbits]
set VC $ctrlword::vc_bits
set ID $ctrlword::id_bits
set ports {}
for {set i [expr {$N-1}]} {$i >= 0} {incr i -1} { lappend ports [ctrlword::bitname $i] }

# control lines: set the bits of word w, op, append one line to dac.txt
proc setword {w} {
    global N
    set s ""
    for {set i 0} {$i < $N} {incr i} {
        append s "alter V_[ctrlword::bitname $i] dc=[expr {(($w >> $i) & 1) * 1.8}]\n"
    }
    return $s
}
proc point {tag code w out} {
    return "[setword $w]op\nlet a1 = i(VMI)\nlet a2 = i(VMN)\nlet a3 = i(VML)\nlet a4 = v(iref_id)\nlet a5 = v(ivc_nl)\nlet a6 = v(ivc_lin)\nlet a7 = -i(VDDA)\necho \"$tag $code \$&a1 \$&a2 \$&a3 \$&a4 \$&a5 \$&a6 \$&a7\" >> $out/dac.txt\n"
}

if {[catch {
    set d [bench::settings $argv]
    set out [file join $root build run ctrl_dac_[dict get $d CORNER]_[dict get $d TEMP]]
    set bits ""
    foreach p $ports { append bits "V_$p $p 0 dc 0 ac 1\n" }
    set c ""
    for {set v 0} {$v < (1 << $VC)} {incr v} { append c [point vc $v [ctrlword::pack 1 0 $v] $out] }
    for {set k 0} {$k < (1 << $ID)} {incr k} { append c [point id $k [ctrlword::pack 1 $k 0] $out] }
    append c [point lin 0 [ctrlword::pack 0 0 [expr {(1 << $VC) - 1}]] $out]
    # ripple transfer at the all-ones word (nl, full-scale Vc and Id)
    append c [setword [ctrlword::pack 1 [expr {(1 << $ID) - 1}] [expr {(1 << $VC) - 1}]]]
    append c "ac lin 1 1e6 1e6\nlet r1 = mag(i(VMI))\nlet r2 = mag(i(VMN))\necho \"ripple 0 \$&r1 \$&r2\" >> $out/dac.txt\n"
    dict set d BITS $bits
    dict set d PORTS [join $ports]
    dict set d CODES $c
    dict set d IBIAS [expr {$ctrlword::ibias_ua * 1e-6}]
    set tag [file tail $out]
    set dir [bench::run tb_ctrl_dac $d $tag]
} msg]} { fail $msg }

set f [open [file join $dir dac.txt]]; set lines [split [string trim [read $f]] \n]; close $f
foreach l $lines {
    lassign $l tag code a1 a2 a3 a4 a5 a6 a7
    if {$tag eq "ripple"} { set R(ripple,0) [list $a1 $a2]; continue }
    # currents into the loads are the zero-volt source currents (uA)
    set R($tag,$code) [list [expr {$a1*1e6}] [expr {$a2*1e6}] [expr {$a3*1e6}] $a4 $a5 $a6 [expr {$a7*1e6}]]
}
set cs "[dict get $d CORNER] [dict get $d TEMP]C"
set errs {}
proc need {cond msg} { if {!$cond} { lappend ::errs $msg } }
foreach {tag nmax col nom0 lsb pin} [list vc [expr {(1<<$VC)-1}] 1 0.0 $ctrlword::vc_lsb ivc_nl \
                                          id [expr {(1<<$ID)-1}] 0 $ctrlword::id_base $ctrlword::id_lsb iref_id] {
    if {![info exists R($tag,$nmax)]} { fail "$cs: ngspice left no result for $tag code $nmax (see $dir)" }
    set prev {}; set dmin 1e9; set dmax -1e9
    for {set k 0} {$k <= $nmax} {incr k} {
        set i [lindex $R($tag,$k) $col]
        if {$prev ne ""} {
            set st [expr {($i - $prev) / $lsb}]
            need [expr {$st > 0}] "$cs: $pin not monotonic: code $k gives [format %.3f $i] uA, code [expr {$k-1}] [format %.3f $prev] uA"
            set dmin [expr {min($dmin, $st - 1)}]; set dmax [expr {max($dmax, $st - 1)}]
        }
        set prev $i
    }
    set i0 [lindex $R($tag,0) $col]; set i1 [lindex $R($tag,$nmax) $col]
    set n1 [expr {$nom0 + $nmax * $lsb}]
    need [expr {abs($i1 - $n1) < 0.15 * $n1}] "$cs: $pin at code $nmax is [format %.1f $i1] uA, nominal [format %.1f $n1] uA (more than 15% off: headroom?)"
    need [expr {abs($i0 - $nom0) < 0.1 * $n1}] "$cs: $pin at code 0 is [format %.2f $i0] uA, nominal $nom0 uA"
    set S($tag) [format "%s %.2f..%.2f uA (pin %.2f..%.2f V, DNL %+.2f/%+.2f LSB)" $pin $i0 $i1 \
        [lindex $R($tag,0) [expr {$col+3}]] [lindex $R($tag,$nmax) [expr {$col+3}]] $dmin $dmax]
}
# mode bit: nl -> ivc_lin off; lin -> ivc_nl off (with Vc code full scale), ivc_lin on
lassign $R(lin,0) - inl ilin - - vlin idd
need [expr {abs($inl) < 1}] "$cs: linear mode (vc=[expr {(1<<$VC)-1}]) leaves [format %.3f $inl] uA on ivc_nl"
set nlin [lindex $R(vc,[expr {(1<<$VC)-1}]) 2]
need [expr {abs($nlin) < 1}] "$cs: nonlinear mode leaves [format %.3f $nlin] uA on ivc_lin"
need [expr {abs($ilin - $ctrlword::lin_ua) < 0.1 * $ctrlword::lin_ua}] "$cs: ivc_lin in linear mode is [format %.1f $ilin] uA, nominal $ctrlword::lin_ua uA"
set rip ""
if {[info exists R(ripple,0)]} {
    lassign $R(ripple,0) r1 r2
    # per volt of vddd ripple -> Vc ripple through nis_gm's 2 kohm (r2 in A/V)
    set rip [format " vddd->Vc %.2g V/V (ac, 1 MHz, all-ones word)" [expr {$r2 * 2000}]]
}
file mkdir [file join $root build ctrl]
set f [open [file join $root build ctrl dac_[dict get $d CORNER]_[dict get $d TEMP].txt] w]
puts $f "# tag code iref_id_uA ivc_nl_uA ivc_lin_uA v_iref_id v_ivc_nl v_ivc_lin iddA_uA"
foreach l $lines { lassign $l tag code; if {$tag ne "ripple"} { puts $f "$tag $code $R($tag,$code)" } }
close $f
if {[llength $errs]} { foreach e $errs { puts stderr "DACCHECK FAIL $e" }; exit 1 }
puts "DACCHECK $cs: monotonic; $S(vc); $S(id); ivc_lin [format %.1f $ilin] uA (pin [format %.2f $vlin] V); vdda [format %.0f $idd] uA;$rip"
