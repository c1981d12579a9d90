#!/usr/bin/env tclsh
# lo_fault.tcl: planted circuit faults of the quadrature LO path (make
# lo-fault, one of make test's fault targets). Moved out of
# bench/lo/lo_bench.tcl (issue 34: no fault job in the product); it runs the
# bench's own procs (lob::run, lob::analyse, lob::handover_check) on copies.
#
# usage: tclsh faults/lo_fault.tcl ?KEY=VALUE ...?
#   settings as lo_bench.tcl reads them (VIEW, LEN, ...); each fault sets its
#   own corner, temperature and supply
# Each fault is a copy of one cell netlist (cells/<cell>.spice) at
# build/fault/<name>/<cell>.spice with some devices' W scaled (fewer fingers
# where a finger would fall below the 0.42 um minimum): the patch
# tests/cases/patches/lo_fault/<name>.patch applied by plant::patch
# (faults/plant.tcl; issue 34), its header saying what it plants; the bench runs with
# CELLDIR pointing there, at LO 0.9 GHz and 0 dBm, with the sweep's checks:
# start-up from the operating point and from mid-rail, settledness, the
# handover check at the switches' conduction level (lo_overlap, lo_gap), then
# the I/Q error against the quad_phase limit.
#   lo_div_w4        latch A's data nfet on the i side (XAN1) at a quarter width
#                    (the issue's fault), at tt 27C 1.8 V
#   lo_keeper_weak   all latch keepers at 1/3 width (the first cut of the design),
#                    at ss 85C 1.71 V: the start-up check must see it stick
#   lo_nor_weak      the NOR nfets of lo_and4 at a quarter width: each phase
#                    falls late, the handover check must see it
# Writes build/fault/<name>.fault: FAULT <name> caught by <check> (...) | NOT
# caught (a run that does not simulate, or a patch that no longer applies,
# named in the line, is NOT caught).
set root [file normalize [file join [file dirname [info script]] ..]]
set words $argv
set argv {}
source [file join $root bench lo lo_bench.tcl]
source [file join $root faults plant.tcl]
if {[catch {bench::settings $words {CKDBM 0}} d]} { puts stderr "lo_fault: $d"; exit 1 }

# name, the cell its patch (tests/cases/patches/lo_fault/<name>.patch) plants
# it in, the corner it runs at
foreach {name cell pvt} {
    lo_div_w4      lo_div2 {CORNER tt TEMP 27 VDD 1.8 LIB tt}
    lo_keeper_weak lo_div2 {CORNER ss TEMP 85 VDD 1.71 LIB ss}
    lo_nor_weak    lo_and4 {CORNER tt TEMP 27 VDD 1.8 LIB tt}
} {
    set dir [file join $root build fault $name]
    file mkdir $dir
    if {[catch {plant::patch [file join $root tests cases patches lo_fault $name.patch] \
                    [file join $root cells $cell.spice] [file join $dir $cell.spice]} msg]} {
        lob::writefault $name "FAULT $name NOT caught (not planted: $msg)"; continue
    }
    set dd [dict merge $d $pvt [list CELLDIR $dir LO 0.9 CKDBM 0]]
    set lim [lob::limit quad_phase]
    set how ""
    set h [expr {[dict get $dd VDD]/2.0}]
    foreach {st ic} [list op {} mid [list i $h q $h ib $h qb $h]] {
        if {[catch {lob::run $dd ${name}_$st $ic} res]} {
            # a run that does not simulate proves nothing about the checks
            set how ""; puts "fault $name: $res"; break
        }
        lassign $res files nmeas dt
        if {[catch {lob::analyse [lindex $files 0] $dd $nmeas} R]} {
            set how "[expr {[string match "*not settled*" $R] ? "settle_check" : "startup_check"}] ($st start: $R)"; break
        }
        puts "fault $name, start $st: [lob::fmt $R]"
        if {[set hm [lob::handover_check $R]] ne ""} {
            set how "handover_check ($hm)"; break
        }
        if {[dict get $R phase_err] > $lim} {
            set how [format "quad_phase (%.3f deg > %s deg)" [dict get $R phase_err] $lim]; break
        }
    }
    if {$how ne ""} {
        lob::writefault $name "FAULT $name caught by $how"
    } else {
        lob::writefault $name "FAULT $name NOT caught"
    }
}
