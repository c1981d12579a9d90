#!/usr/bin/env tclsh
# nis_pex_sd.tcl: is the source/drain resistance of a FET counted twice in the
# extracted view (the model's own plus Magic's extresist)? The evidence behind
# the S/D correction in flow/pex.tcl (docs/notes/2026-12-16-nf-pex-sd.md).
#
# One finger of each RF device type as the kit's generator draws it (w 5 um,
# one licon column per source/drain strip, as every finger of nis_gm's CG and
# pair devices): sky130_fd_pr__nfet_01v8_lvt l 0.15 and pfet_01v8_lvt l 0.35.
# Each is extracted with resistance on S and D (extresist, as flow/pex.tcl)
# three ways:
#   kit        the kit's tech file as it is
#   nocont     the kit's, with the S/D licon contacts at 0 ohm: what is left is
#              the diffusion piece (gate edge to contact middle) + li/mcon
#   sdmodel    the copy flow/pex.tcl now uses: S/D diffusion sheet at
#              1 mohm/sq, contacts and metals the kit's
# and the R from the metal1 strip (label in its middle) to the device terminal
# is printed beside the hand figures (kit deck per cut / number of cuts, sheet
# x squares) and beside what the model itself holds: rsh x nrs (BSIM4 adds
# rsh*nrs at the source and rsh*nrd at the drain; the kit's subckts default
# nrs = nrd = 0.14/w, "distance of the contact middle to the gate", and set
# rsh = swx_nrds). Then each extracted device and the schematic device are
# run in ngspice in deep triode (Vgs 1.8 V, |Vds| 20 mV): Ron of each view.
#
# usage: tclsh analysis/nis_pex_sd.tcl        (make nis-pex-sd; about 15 s)
# Writes build/pex_sd/ only.

set root [file normalize [file join [file dirname [info script]] ..]]
proc stop {msg} { puts stderr "nis_pex_sd: $msg"; exit 1 }
if {![info exists ::env(PDK_ROOT)]} { stop "PDK_ROOT is not set" }
set kit [file join $::env(PDK_ROOT) sky130A libs.tech]
set magicrc [file join $kit magic sky130A.magicrc]
set ktech [file join $kit magic sky130A.tech]
set models [file join $kit combined continuous models_fet.spice]
foreach f [list $magicrc $ktech $models] { if {![file exists $f]} { stop "kit file $f not found" } }
foreach t {magic ngspice} { if {[auto_execok $t] eq ""} { stop "tool '$t' not on PATH" } }

set work [file join $root build pex_sd]
file delete -force $work
file mkdir $work
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# --- the three tech files ---
set tt [slurp $ktech]
proc retech {text pat val} {
    set out {}; set n 0
    foreach line [split $text \n] {
        if {[regexp "^(\\s*$pat\\s+)(\\d+)\\s*$" $line -> pre v]} { set line "$pre$val"; incr n }
        lappend out $line
    }
    if {!$n} { stop "tech: no line matches '$pat'" }
    return [join $out \n]
}
set t_nocont $tt
foreach p {{contact ndc,nsc} {contact ndic,ndilvtc,nndic} {contact pdc,psc} {contact pdic,pdilvtc,pdihvtc}} {
    set t_nocont [retech $t_nocont $p 0]
}
set t_sd [retech $tt {resist \(\*ndiff,nsd\)/active} 1]
set t_sd [retech $t_sd {resist \(\*pdiff,\*psd\)/active} 1]
spit [file join $work nocont.tech] $t_nocont
spit [file join $work sdmodel.tech] $t_sd

# --- draw the two test devices ---
set devs {
    tn sky130_fd_pr__nfet_01v8_lvt 5 0.15 0.22 -0.79 2.78
    tp sky130_fd_pr__pfet_01v8_lvt 5 0.35 0.32 -0.89 2.82
}
set draw "proc mk {cell gen w l} {\n load \$cell\n box 0 0 0 0\n magic::gencell sky130::\$gen XT w \$w l \$l nf 1 guard 1\n select cell XT\n writeall force \[instance list celldef XT\]\n save \$cell\n}\n"
foreach {c gen w l sx bx gy} $devs { append draw "mk $c $gen $w $l\n" }
append draw "quit -noprompt\n"
spit [file join $work draw.tcl] $draw
cd $work
# as bench/bench.tcl: the kit's models need ngspice's hsa compatibility
spit [file join $work .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc draw.tcl > draw.log 2>@1} e] && ![file exists tn.mag]} {
    stop "magic could not draw the test devices (see $work/draw.log)"
}

# --- extract: labels S D G B on the flattened cell (strip middles, gate pad, guard ring) ---
proc extract {cell sx bx gy way} {
    global magicrc work
    set techline [expr {$way eq "kit" ? "" : "tech load [file join $work $way.tech] -noprompt"}]
    set s [string map [list @T@ $techline @C@ $cell @SX@ $sx @BX@ $bx @GY@ $gy @W@ $way] {
@T@
load @C@
select top cell
flatten @C@_@W@
load @C@_@W@
select top cell
lassign [box values] x1 y1 x2 y2
set ox [expr {($x1 + $x2) * 0.0025}]; set oy [expr {($y1 + $y2) * 0.0025}]
foreach {lab x y layer} {S -@SX@ 0 metal1 D @SX@ 0 metal1 G 0 @GY@ metal1 B @BX@ 0 locali} {
    set x [expr {$x + $ox}]; set y [expr {$y + $oy}]
    box [expr {$x - 0.005}]um [expr {$y - 0.005}]um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
    label $lab c $layer
    port make
}
save @C@_@W@
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist include S
extresist include D
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @C@_@W@.spice
quit -noprompt
}]
    spit [file join $work ext_${cell}_$way.tcl] $s
    catch {exec magic -dnull -noconsole -rcfile $magicrc ext_${cell}_$way.tcl > ext_${cell}_$way.log 2>@1}
    set f [file join $work ${cell}_$way.spice]
    if {![file exists $f]} { stop "no extraction $f (see $work/ext_${cell}_$way.log)" }
    set rs {}; set dev ""
    foreach line [split [regsub -all {\n\+} [slurp $f] " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[regexp {^R} [lindex $w 0]] && [lindex $w 1] eq "S"} { lappend rs [lindex $w 3] }
        if {[regexp {^X} [lindex $w 0]]} { set dev $line }
    }
    if {[llength $rs] != 1} { stop "$cell $way: expected one R from S to the device terminal, found [llength $rs] ($f)" }
    return [list [lindex $rs 0] $f]
}

# the model's own S/D resistance: rsh (swx_nrds) x nrs (0.14/w), from the kit's subckt
proc model_rs {gen w nf} {
    global models
    # the subckt's .param lines (the first 6 lines after its .subckt line)
    set fh [open $models]
    set on 0; set hdr ""
    while {[gets $fh line] >= 0} {
        if {!$on && [regexp "^\\.subckt\\s+$gen\\s" $line]} { set on 1; continue }
        if {$on} { append hdr $line "\n"; if {[incr k] > 6} break }
    }
    close $fh
    if {![regexp {swx_nrds\s*=\s*\{([^\}]+)\}} $hdr -> ex]} { stop "no swx_nrds for $gen in $models" }
    if {![regexp {\mnrs\s*=\s*\{([^\}]+)\}} $hdr -> nx]} { stop "no nrs default for $gen in $models" }
    set rsh [expr [string map [list nf $nf w $w] $ex]]
    set nrs [expr [string map [list w $w] $nx]]
    return [list $rsh $nrs [expr {$rsh * $nrs}] $ex $nx]
}

# Ron in deep triode of a netlist's device (sch: the kit device itself)
proc ron {cell gen w l nl} {
    global work
    set p [string match *pfet* $gen]
    set vg [expr {$p ? -1.8 : 1.8}]; set vd [expr {$p ? -0.02 : 0.02}]
    set deck "* Ron $cell\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    if {$nl eq "sch"} {
        append deck "X1 d g 0 0 $gen W=$w L=$l nf=1\n"
    } else {
        append deck ".include $nl\nX1 0 d g 0 ${cell}_[file rootname [lindex [split [file tail $nl] _] end]]\n"
    }
    append deck "VG g 0 $vg\nVD d 0 $vd\n.control\nop\nlet r = abs(v(d) / i(VD))\necho \"RON \$&r\"\n.endc\n.end\n"
    set f [file join $work ron_${cell}_[expr {$nl eq "sch" ? "sch" : [file rootname [file tail $nl]]}].spice]
    spit $f $deck
    catch {exec ngspice -b $f} out
    if {![regexp {RON (\S+)} $out -> r]} { stop "ngspice Ron of $cell failed: $f" }
    return $r
}

# hand figures from the kit deck: per-cut contact R / cuts, diffusion sheet x squares
set cont [dict create tn 185.0 tp 585.0]
set sheet [dict create tn 120.0 tp 197.0]
puts "nis_pex_sd: one w 5 finger, R from the middle of a source/drain metal1 strip to the device terminal (ohm)"
puts [format "%-4s %-28s %8s %8s %8s | %9s %9s | %9s %9s | %9s %9s %9s" dev model kit nocont sdmodel "licon" "diff" "model" "rsh" "Ron sch" "Ron kit" "Ron sdmod"]
foreach {c gen w l sx bx gy} $devs {
    set r {}
    foreach way {kit nocont sdmodel} {
        lassign [extract $c $sx $bx $gy $way] rr f
        dict set r $way $rr; dict set nl $way $f
    }
    # 4.88 um contact strip: licon 0.17 at 0.34 pitch -> 14 cuts; diffusion
    # from the gate edge to the contact middle 0.06 + 0.085 um over 4.88 um
    set licon [expr {[dict get $cont $c] / 14.0}]
    set diff [expr {[dict get $sheet $c] * 0.145 / 4.88}]
    lassign [model_rs $gen $w 1] rsh nrs rm
    set rsch [ron $c $gen $w $l sch]
    set rkit [ron $c $gen $w $l [dict get $nl kit]]
    set rsd  [ron $c $gen $w $l [dict get $nl sdmodel]]
    puts [format "%-4s %-28s %8.2f %8.2f %8.2f | %9.2f %9.2f | %9.2f %9.1f | %9.1f %9.1f %9.1f" $c $gen \
        [dict get $r kit] [dict get $r nocont] [dict get $r sdmodel] $licon $diff $rm $rsh $rsch $rkit $rsd]
}
puts "kit: extresist with the kit deck; nocont: licon at 0 (left: diffusion + li/mcon); sdmodel: S/D diffusion"
puts "sheet at 1 mohm/sq (flow/pex.tcl). licon = deck R per cut / 14 cuts; diff = sheet x 0.145/4.88 sq"
puts "(gate edge to contact middle); model = the model's own rsh x nrs per side (nrs = 0.14/w)."
puts "Ron: deep triode, |Vgs| 1.8 V, |Vds| 20 mV, tt 27: the model alone (sch) and the extracted cells."
