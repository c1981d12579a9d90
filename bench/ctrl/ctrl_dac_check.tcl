#!/usr/bin/env tclsh
# ctrl_dac_check.tcl: the DAC check at one corner, ctrl_dac driving nis_gm.
#   tclsh bench/ctrl/ctrl_dac_check.tcl [CORNER=tt TEMP=27 HR=0.05 ...]
# bench/ctrl/tb_ctrl_dac.spice: ctrl_dac feeds all five reference pins of nis_gm
# (RF pins terminated as in tb_nis_gm_dc). Steps every Vc code (mode nl, the
# corner's Id code), every Id code (mode nl, the corner's Vc code), linear
# mode, and the corner's word of spec/codes.tcl. Fails (exit 1, naming the
# code) unless
#   - ivc_nl rises with every Vc code step and iref_id with every Id code step
#     (monotonic: every step > 0), and no step is off by more than DNLMAX LSB;
#   - every Vc code gives Ivc x vc_ohm within VCTOL (2.5 mV) of its nominal
#     Vc, every Id code gives Iref x id_gain within IDTOL (2%) of its Id;
#   - the pin the mode bit deselects carries < 0.1 LSB of the Vc DAC;
#   - ivc_lin (linear mode), iref_cg and iref_ls lie within FIXTOL (3%) of nominal;
#   - headroom: with each output HR (50 mV) above its nis_gm pin (a series
#     source), at the top code of the coded outputs, the current moves < 1%;
#   - the corner's word (spec/codes.tcl) gives its Vc within VCTOL and its Id
#     within IDTOL, and the word is one of the writes of tests/cases/ctrl_corners.seq.
# Writes build/ctrl/dac_<corner>_<temp>.txt (every point) and prints a summary line.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench bench.tcl]
source [file join $root spec ctrl_word.tcl]
source [file join $root spec codes.tcl]

proc fail {msg} { puts stderr "DACCHECK FAIL: $msg"; exit 1 }

set N [ctrlword::nbits]
set VC $ctrlword::vc_bits
set ID $ctrlword::id_bits
set ports {}
for {set i [expr {$N-1}]} {$i >= 0} {incr i -1} { lappend ports [ctrlword::bitname $i] }
set outs {VMI VMN VML VMC VMS}
set pins {iref_id ivc_nl ivc_lin iref_cg iref_ls}

proc setword {w} {
    global N
    set s ""
    for {set i 0} {$i < $N} {incr i} {
        append s "alter V_[ctrlword::bitname $i] dc=[expr {(($w >> $i) & 1) * $::VDDBIT}]\n"
    }
    return $s
}
# one operating point: word w, optional series source src at hr volts
proc point {tag code w out {src ""} {hr 0}} {
    global outs pins
    set s [setword $w]
    if {$src ne ""} { append s "alter $src dc=$hr\n" }
    append s "op\n"
    set e "echo \"$tag $code"
    set k 0
    foreach o $outs { append s "let a[incr k] = i($o)\n"; append e " \$&a$k" }
    foreach p $pins { append s "let a[incr k] = v($p)\n"; append e " \$&a$k" }
    append s "let a[incr k] = -i(VDDA)\n"; append e " \$&a$k"
    append s "$e\" >> $out/dac.txt\n"
    if {$src ne ""} { append s "alter $src dc=0\n" }
    return $s
}

if {[catch {
    set d [bench::settings $argv {HR 0.05 VCTOL 0.0025 IDTOL 0.02 FIXTOL 0.03 DNLMAX 0.5}]
    # a 1 bit is the register output at the corner's supply
    set ::VDDBIT [dict get $d VDD]
    foreach k {HR VCTOL IDTOL FIXTOL DNLMAX} {
        conv::check_number $k [dict get $d $k]
        if {[dict get $d $k] <= 0} { error "$k must be > 0, got [dict get $d $k]" }
    }
    set cs "[dict get $d CORNER] [dict get $d TEMP]C"
    # the corner's word (the analysis's Vc and Id) must be on the code grid
    lassign [codes::lookup [dict get $d CORNER] [dict get $d TEMP]] cvc cid
    set kvc [ctrlword::code_of vc $cvc]
    set kid [ctrlword::code_of id $cid]
    set cword [ctrlword::pack 1 $kid $kvc]
    set vmax [expr {(1 << $VC) - 1}]; set imax [expr {(1 << $ID) - 1}]
    set out [file join $root build run ctrl_dac_[dict get $d CORNER]_[dict get $d TEMP]]
    set bits ""
    foreach p $ports { append bits "V_$p $p 0 dc 0 ac 1\n" }
    set hr [dict get $d HR]
    set c ""
    append c [point corner 0 $cword $out]
    for {set v 0} {$v <= $vmax} {incr v} { append c [point vc $v [ctrlword::pack 1 $kid $v] $out] }
    for {set k 0} {$k <= $imax} {incr k} { append c [point id $k [ctrlword::pack 1 $k $kvc] $out] }
    append c [point lin 0 [ctrlword::pack 0 $kid $vmax] $out]
    # headroom: top codes, each output raised by HR above its pin
    append c [point hr_id 0 [ctrlword::pack 1 $imax $kvc] $out VMI $hr]
    append c [point hr_vc 0 [ctrlword::pack 1 $kid $vmax] $out VMN $hr]
    append c [point hr_lin 0 [ctrlword::pack 0 $kid $vmax] $out VML $hr]
    append c [point hr_cg 0 $cword $out VMC $hr]
    append c [point hr_ls 0 $cword $out VMS $hr]
    # ripple transfer at the all-ones word (nl, full-scale Vc and Id)
    append c [setword [ctrlword::pack 1 $imax $vmax]]
    append c "ac lin 1 1e6 1e6\nlet r1 = mag(i(VMI))\nlet r2 = mag(i(VMN))\necho \"ripple 0 \$&r1 \$&r2\" >> $out/dac.txt\n"
    dict set d BITS $bits
    dict set d PORTS [join $ports]
    dict set d CODES $c
    dict set d IBIAS [expr {$ctrlword::ibias_ua * 1e-6}]
    set dir [bench::run tb_ctrl_dac $d [file tail $out]]
} msg]} { fail $msg }

# R(tag,code): iid inl ilin icg ils (uA)  vid vnl vlin vcg vls (V)  idd (uA)
set f [open [file join $dir dac.txt]]; set lines [split [string trim [read $f]] \n]; close $f
foreach l $lines {
    set tag [lindex $l 0]; set code [lindex $l 1]
    if {$tag eq "ripple"} { set R(ripple,0) [lrange $l 2 end]; continue }
    set v {}
    foreach x [lrange $l 2 6] { lappend v [expr {$x * 1e6}] }
    lappend v {*}[lrange $l 7 11] [expr {[lindex $l 12] * 1e6}]
    set R($tag,$code) $v
}
foreach k [list corner,0 vc,$vmax id,$imax lin,0 hr_id,0 hr_vc,0 hr_lin,0 hr_cg,0 hr_ls,0 ripple,0] {
    if {![info exists R($k)]} { fail "$cs: ngspice left no result for point $k (see $dir)" }
}
set errs {}
proc need {cond msg} { if {!$cond} { lappend ::errs $msg } }
set vcohm $ctrlword::vc_ohm; set idg $ctrlword::id_gain
set vctol [dict get $d VCTOL]; set idtol [dict get $d IDTOL]; set fixtol [dict get $d FIXTOL]
set dnlmax [dict get $d DNLMAX]
# coded outputs: monotonic, DNL, every code against its nominal bias
foreach {tag nmax col lsb pin} [list vc $vmax 1 $ctrlword::vc_lsb ivc_nl id $imax 0 $ctrlword::id_lsb iref_id] {
    set prev {}; set dmin 1e9; set dmax -1e9; set emax 0.0
    for {set k 0} {$k <= $nmax} {incr k} {
        set i [lindex $R($tag,$k) $col]
        if {$prev ne ""} {
            set st [expr {($i - $prev) / $lsb}]
            need [expr {$st > 0}] "$cs: $pin not monotonic: code $k gives [format %.3f $i] uA, code [expr {$k-1}] [format %.3f $prev] uA"
            need [expr {abs($st - 1) <= $dnlmax}] "$cs: $pin step to code $k is [format %.2f $st] LSB (DNL beyond $dnlmax)"
            set dmin [expr {min($dmin, $st - 1)}]; set dmax [expr {max($dmax, $st - 1)}]
        }
        set prev $i
        if {$tag eq "vc"} {
            set e [expr {$i * 1e-6 * $vcohm - [ctrlword::vc_of $k]}]
            need [expr {abs($e) <= $vctol}] "$cs: Vc code $k: Ivc [format %.3f $i] uA x [format %g $vcohm] = [format %.4f [expr {$i*1e-6*$vcohm}]] V, nominal [format %.4f [ctrlword::vc_of $k]] V (off by more than $vctol V)"
            if {abs($e) > abs($emax)} { set emax $e }
        } else {
            set e [expr {$i * 1e-3 * $idg / [ctrlword::id_of $k] - 1}]
            need [expr {abs($e) <= $idtol}] "$cs: Id code $k: Iref [format %.2f $i] uA x [format %g $idg] = [format %.3f [expr {$i*1e-3*$idg}]] mA, nominal [format %.3f [ctrlword::id_of $k]] mA (off by more than [expr {100*$idtol}]%)"
            if {abs($e) > abs($emax)} { set emax $e }
        }
    }
    set i0 [lindex $R($tag,0) $col]; set i1 [lindex $R($tag,$nmax) $col]
    set S($tag) [format "%s %.2f..%.2f uA (pin %.2f..%.2f V, DNL %+.2f/%+.2f LSB, worst %s)" $pin $i0 $i1 \
        [lindex $R($tag,0) [expr {$col+5}]] [lindex $R($tag,$nmax) [expr {$col+5}]] $dmin $dmax \
        [expr {$tag eq "vc" ? [format "%+.2f mV" [expr {$emax*1e3}]] : [format "%+.2f%%" [expr {$emax*100}]]}]]
}
# mode bit
set leak [expr {0.1 * $ctrlword::vc_lsb}]
set inl [lindex $R(lin,0) 1]
need [expr {abs($inl) < $leak}] "$cs: linear mode (vc=$vmax) leaves [format %.3f $inl] uA on ivc_nl (limit $leak uA)"
set nlin [lindex $R(vc,$vmax) 2]
need [expr {abs($nlin) < $leak}] "$cs: nonlinear mode leaves [format %.3f $nlin] uA on ivc_lin (limit $leak uA)"
# fixed outputs
foreach {name val nom} [list ivc_lin [lindex $R(lin,0) 2] $ctrlword::lin_ua \
                             iref_cg [lindex $R(corner,0) 3] $ctrlword::cg_ua \
                             iref_ls [lindex $R(corner,0) 4] $ctrlword::ls_ua] {
    need [expr {abs($val / $nom - 1) <= $fixtol}] "$cs: $name is [format %.2f $val] uA, nominal [format %g $nom] uA (off by more than [expr {100*$fixtol}]%)"
}
# headroom
set H ""
foreach {tag ref col pin} [list hr_id id,$imax 0 iref_id hr_vc vc,$vmax 1 ivc_nl hr_lin lin,0 2 ivc_lin \
                               hr_cg corner,0 3 iref_cg hr_ls corner,0 4 iref_ls] {
    set i0 [lindex $R($ref) $col]; set i1 [lindex $R($tag,0) $col]
    set dv [expr {100 * ($i1 / $i0 - 1)}]
    need [expr {abs($dv) < 1}] "$cs: headroom: $pin at [format %.2f [lindex $R($ref) [expr {$col+5}]]] V: [format %.2f $i0] uA, with the DAC output [format %g $hr] V higher [format %.2f $i1] uA ([format %+.2f $dv]%, limit 1%)"
    append H [format " %s %.2fV %+.2f%%" $pin [lindex $R($ref) [expr {$col+5}]] $dv]
}
# the corner's word
lassign $R(corner,0) iid inl - icg ils
set evc [expr {$inl * 1e-6 * $vcohm - $cvc}]
set eid [expr {$iid * 1e-3 * $idg / $cid - 1}]
need [expr {abs($evc) <= $vctol}] "$cs: corner word [ctrlword::tostr $cword] gives Vc [format %.4f [expr {$inl*1e-6*$vcohm}]] V, spec/codes.tcl $cvc V (tolerance $vctol V)"
need [expr {abs($eid) <= $idtol}] "$cs: corner word [ctrlword::tostr $cword] gives Id [format %.3f [expr {$iid*1e-3*$idg}]] mA, spec/codes.tcl $cid mA (tolerance [expr {100*$idtol}]%)"
set seq [file join $root tests cases ctrl_corners.seq]
set inseq 0
if {[file exists $seq]} {
    set fh [open $seq]
    foreach l [split [read $fh] \n] {
        if {[regexp {^\s*write\s+\S+\s+nl\s+id=(\d+)\s+vc=(\d+)} $l -> a b] && $a == $kid && $b == $kvc} { set inseq 1 }
    }
    close $fh
}
need $inseq "$cs: the corner word [ctrlword::tostr $cword] is not written in tests/cases/ctrl_corners.seq (the register check must carry it)"
lassign $R(ripple,0) r1 r2
set rip [format "vddd->Vc %.2g V/V (ac 1 MHz, all-ones word)" [expr {$r2 * $vcohm}]]
file mkdir [file join $root build ctrl]
set f [open [file join $root build ctrl dac_[dict get $d CORNER]_[dict get $d TEMP].txt] w]
puts $f "# tag code iref_id_uA ivc_nl_uA ivc_lin_uA iref_cg_uA iref_ls_uA v_iref_id v_ivc_nl v_ivc_lin v_iref_cg v_iref_ls iddA_uA"
foreach l $lines { set t [lindex $l 0]; set k [lindex $l 1]; if {$t ne "ripple"} { puts $f "$t $k $R($t,$k)" } }
close $f
set cw [format "corner word %s: Vc %.4f V (%+.2f mV), Id %.3f mA (%+.2f%%)" [ctrlword::tostr $cword] \
    [expr {$inl*1e-6*$vcohm}] [expr {$evc*1e3}] [expr {$iid*1e-3*$idg}] [expr {$eid*100}]]
if {[llength $errs]} { foreach e $errs { puts stderr "DACCHECK FAIL $e" }; exit 1 }
puts "DACCHECK $cs: monotonic; $S(vc); $S(id); ivc_lin [format %.2f [lindex $R(lin,0) 2]] uA; iref_cg [format %.2f $icg] uA (pin [format %.2f [lindex $R(corner,0) 8]] V); iref_ls [format %.2f $ils] uA (pin [format %.2f [lindex $R(corner,0) 9]] V); $cw; headroom +[format %g $hr] V:$H; vdda [format %.0f [lindex $R(corner,0) 10]] uA; $rip"
