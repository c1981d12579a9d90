#!/usr/bin/env tclsh
# tia_noise.tcl: where the TIA's input-referred noise (row tia_noise) comes
# from. The TIA block bench's deck (bench/tia/tb_tia.spice, its source and
# load, the source resistors noiseless) with its .noise at one frequency and
# ngspice's per-element contributions (print all), summed per schematic
# device of cells/tia.spice (a MOS device's total entry; a resistor's body
# and heads), each as a share of the differential output's noise power, and
# the input-referred density at that frequency (the output density over the
# transimpedance the same run gives).
#
# usage: tclsh analysis/tia_noise.tcl CORNER=tt TEMP=27 [F=0.7e6] [TOP=12]
#   The schematic only (the extracted netlist's fingers are not grouped back
#   into devices here). Prints TIANOISE lines; writes build/run/tia_noise_*/.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT bench tia tia_bench.tcl]

set f 0.7e6; set top 12; set words {}
foreach w $argv {
    if {[regexp {^F=(.*)$} $w -> f]} { conv::check_number F $f; continue }
    if {[regexp {^TOP=(\d+)$} $w -> top]} continue
    lappend words $w
}
set d [bench::settings $words {SEED 1}]
if {[dict get $d VIEW] ne "sch"} { error "tia_noise: the schematic only (VIEW=sch)" }
set dd [tia::deck $d 0]
set fh [open [file join $::ROOT bench tia tb_tia.spice]]; set t [read $fh]; close $fh
set old "noise v(outp,outn) IIN dec @NDEC@ 1e4 1e7\nsetplot noise1\nwrdata @OUT@/noise.tsv inoise_spectrum onoise_spectrum\n"
if {[string first $old $t] < 0} { error "bench/tia/tb_tia.spice: its noise lines changed; update analysis/tia_noise.tcl" }
# the deck up to its control block, then the noise at f alone
set t [string range $t 0 [expr {[string first ".control" $t] - 1}]]
append t ".control\nnoise v(outp,outn) IIN lin 1 $f $f 1\nsetplot noise1\nprint all > @OUT@/noise_all.txt\n.endc\n.end\n"
set dir [file join $::ROOT build run "tia_noise_[dict get $d CORNER]_[dict get $d TEMP]"]
file delete -force $dir; file mkdir $dir
dict set dd OUT $dir; dict set dd PDKLIB $bench::lib
set t [string map [list "@CELL:tia@" ".include [bench::cell_path tia $dd]"] $t]
dict for {k v} $dd { set t [string map [list "@$k@" $v] $t] }
if {[regexp {@[A-Z_0-9:a-z]+@} $t missing]} { error "tia_noise: setting $missing not given" }
set fh [open [file join $dir deck.spice] w]; puts $fh $t; close $fh
set fh [open [file join $dir .spiceinit] w]; puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $fh
if {[catch {exec sh -c "cd '$dir' && ngspice -b deck.spice > ngspice.log 2>&1"} m]} { error "tia_noise: ngspice failed: $m (see $dir/ngspice.log)" }
set nf [file join $dir noise_all.txt]
if {![file exists $nf]} { error "tia_noise: $nf not written (see $dir/ngspice.log)" }
set fh [open $nf]; set lines [split [read $fh] \n]; close $fh
array set nv {}
foreach l $lines { if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $l -> n x] && [string is double -strict $x]} { set nv($n) $x } }
foreach k {onoise_spectrum inoise_spectrum} { if {![info exists nv($k)]} { error "tia_noise: $k not in $nf" } }
# per device: a MOS device's total entry (onoise.m.x1.<inst>.<model>), a
# resistor's rbody + rhead (each the sum of its thermal and 1/f parts)
array set g {}
foreach n [array names nv] {
    if {[regexp {^onoise\.m\.x1\.([^.]+)\.[^.]+$} $n -> inst]} {
        set g($inst) [expr {[expr {[info exists g($inst)] ? $g($inst) : 0.0}] + $nv($n) ** 2}]
    } elseif {[regexp {^onoise_r\.x1\.([^.]+)\.x0\.(rbody|rhead)$} $n -> inst]} {
        set g($inst) [expr {[expr {[info exists g($inst)] ? $g($inst) : 0.0}] + $nv($n) ** 2}]
    }
}
set tot [expr {$nv(onoise_spectrum) ** 2}]
set zt [expr {$nv(onoise_spectrum) / $nv(inoise_spectrum)}]
puts [format "TIANOISE %s %s f=%.3g Hz: output %.4g nV/rtHz, input-referred %.4g pA/rtHz (over |Zt| %.4g kohm)" \
    [dict get $d CORNER] [dict get $d TEMP] $f [expr {$nv(onoise_spectrum) * 1e9}] [expr {$nv(inoise_spectrum) * 1e12}] [expr {$zt / 1e3}]]
set sum 0.0
set k 0
foreach {inst p} [lsort -real -decreasing -stride 2 -index 1 [array get g]] {
    set sum [expr {$sum + $p}]
    if {[incr k] > $top} continue
    puts [format "TIANOISE %-6s %5.1f %% of the output noise power, %.3g pA/rtHz input-referred" $inst [expr {100.0 * $p / $tot}] [expr {sqrt($p) / $zt * 1e12}]]
}
puts [format "TIANOISE the devices and resistors add up to %.1f %% of the total (the rest: the drive's and the bench's elements)" [expr {100.0 * $sum / $tot}]]
