#!/usr/bin/env tclsh
# layout_check.tcl: build one cell's layout from its Magic Tcl, then DRC and LVS.
#
# usage: tclsh flow/layout_check.tcl CELL ?SRC=layout/CELL.tcl? ?OUT=build/layout/CELL?
#                                         ?SCH=cells/CELL.spice?
#   One Magic run builds the cell (OUT/CELL.mag and the device cells, OUT/CELL.gds),
#   runs DRC with the kit's full deck (drc style drc(full); OUT/drc.txt); a
#   second, fresh Magic extracts it (ext2spice lvs; OUT/CELL_lay.spice). Netgen then compares the
#   extraction with the schematic using the kit's sky130A_setup.tcl (OUT/lvs.rpt).
#   A schematic that instantiates other project cells (rx_top) gets their
#   cells/<sub>.spice appended (OUT/CELL_sch.spice): a hierarchical LVS.
# Prints one verdict line per check:
#   LAYOUT <cell> drc: <n> errors (drc(full), <how counted>, <s> s) PASS|FAIL
#     n is Magic's own total (drc list count total after drc check and drc
#     catchup, lay::drc_full in layout/route.tcl); the reasons (drc listall
#     why) are counted beside it and listed in OUT/drc.txt; if the two counts
#     disagree the larger is n and the line gives both. One error fails.
#   LAYOUT <cell> lvs: <what netgen said, per cell pair> (<s> s) PASS|FAIL
#   LAYOUT <cell> dnw: <RF devices in deep n-well and guard ring> (<s> s) PASS|FAIL
#     (only for a cell with RF devices listed in flow/layout_dnw.tcl)
# LVS reads every cell pair netgen compares in lvs.rpt, not only the top's
# (flow/lvs_read.tcl, lvs::read): it passes only if each pair matches
# uniquely without port or property errors with its pin lists equivalent (a
# black-box pair: pins equivalent), and the final result is "Circuits match
# uniquely." with no cell listed with property errors or as failed; the lvs
# line names each pair that is not clean. A subcircuit's pins are
# matched by netgen too: a port the extraction gives a subcell and the
# schematic does not ("with port errors", "altered to match") fails. One kind
# of such port carries no connection and is taken out of the extraction before
# netgen (named in the lvs line): one with no port label in the subcell that no
# instance connects to anything; Magic makes these of a subcell's isolated
# p-wells (nis_gm's rr inside rx_top; see drop_unconnected_ports below).
# Exit status 1 if a check fails, 2 if a tool, the kit or a file is missing
# (the message names it).
# No record goes to build/meas/: spec/table.tcl has no DRC or LVS row (yet);
# the make target's exit status carries the verdict into make test.

set root [file normalize [file join [file dirname [info script]] ..]]

proc stop {msg} { puts "LAYOUT: cannot run: $msg"; exit 2 }
source [file join $root flow lvs_read.tcl]

set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: layout_check.tcl CELL ?SRC=..? ?OUT=..? ?SCH=..?"; exit 2 }
set opt [dict create SRC [file join $root layout $cell.tcl] \
                     OUT [file join $root build layout $cell] \
                     SCH [file join $root cells $cell.spice]]
foreach a [lrange $argv 1 end] {
    if {![regexp {^([A-Z]+)=(.*)$} $a -> k v] || ![dict exists $opt $k]} { stop "unknown argument '$a'" }
    dict set opt $k [file normalize $v]
}
set src [dict get $opt SRC]; set out [dict get $opt OUT]; set sch [dict get $opt SCH]

# --- tools and kit ---
if {![info exists ::env(PDK_ROOT)]} { stop "PDK_ROOT is not set (the sky130A kit)" }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set nsetup  [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
foreach f [list $magicrc $nsetup] { if {![file exists $f]} { stop "kit file $f not found" } }
foreach t {magic netgen} { if {[auto_execok $t] eq ""} { stop "tool '$t' not on PATH" } }
foreach f [list $src $sch] { if {![file exists $f]} { stop "$f not found" } }

# --- build, DRC, extraction in one Magic run ---
file delete -force $out
file mkdir $out
set script [file join $out run.tcl]
set fh [open $script w]
puts $fh [string map [list @SRC@ $src @CELL@ $cell] {
source @SRC@
writeall force
gds write @CELL@.gds
set n [lay::drc_full]
set r $lay::drcres
set f [open drc.txt w]
puts $f "drc(full) errors: $n (Magic total [dict get $r total], listall why [dict get $r listall])"
puts $f "per cell (drc list count): [dict get $r cells]"
foreach {why k} [dict get $r why] { puts $f "$why: $k" }
close $f
puts "DRCCOUNT $n TOTAL [dict get $r total] LISTALL [dict get $r listall]"
quit -noprompt
}]
close $fh
# extraction in a fresh Magic: extracted in the session that generated the
# cells, the xhigh_po resistors came out without their device (seen 2026-12)
set escript [file join $out ext.tcl]
set fh [open $escript w]
puts $fh [string map [list @CELL@ $cell] {
load @CELL@
select top cell
# every .ext here, also those of the kit's cells (never into the kit)
extract path .
extract all
ext2spice lvs
ext2spice -o @CELL@_lay.spice
quit -noprompt
}]
close $fh

set t0 [clock milliseconds]
cd $out
set st [catch {exec magic -dnull -noconsole -rcfile $magicrc $script > magic.log 2>@1} msg]
set tm [expr {([clock milliseconds] - $t0) / 1000.0}]
set t0 [clock milliseconds]
catch {exec magic -dnull -noconsole -rcfile $magicrc $escript > extract.log 2>@1}
set tx [expr {([clock milliseconds] - $t0) / 1000.0}]
set fh [open magic.log]; set mlog [read $fh]; close $fh
set fail 0
if {![regexp {DRCCOUNT (\d+) TOTAL (\d+) LISTALL (\d+)} $mlog -> ndrc ntot nwhy]} {
    set last [lindex [regexp -all -inline {[^\n]*(?:rror|ERROR)[^\n]*} $mlog] 0]
    puts "LAYOUT $cell drc: no result, the Magic build failed ($last; see $out/magic.log) FAIL"
    exit 1
}
# the count is Magic's own total; the listed reasons beside it; if the two
# disagree the larger counts (lay::drc_full) and the line says both
if {$ntot == $nwhy} {
    set how "Magic total, listall why agrees"
} else {
    set how "Magic total $ntot, listall why $nwhy: they disagree, the larger counts"
}
puts [format "LAYOUT %s drc: %d errors (drc(full), %s, build+drc %.1f s) %s" $cell $ndrc $how $tm \
    [expr {$ndrc == 0 ? "PASS" : "FAIL"}]]
if {$ndrc != 0} {
    set fh [open drc.txt]; puts -nonewline [read $fh]; close $fh
    set fail 1
}

# --- LVS ---
set lay [file join $out ${cell}_lay.spice]
if {![file exists $lay]} {
    puts "LAYOUT $cell lvs: no extracted netlist (see $out/extract.log) FAIL"
    exit 1
}
# The kit's generator draws a poly resistor of a fixed width as its own device,
# e.g. sky130_fd_pr__res_xhigh_po_0p35 (no w), which the kit's model library
# defines as sky130_fd_pr__res_xhigh_po with w=0.35. Most of our netlists name
# the base device with its w, so the extraction is written the same way (into
# CELL_lvs.spice), and netgen then compares w and l like any other size. A
# netlist that names the fixed-width device (ctrl_dac: res_xhigh_po_0p35 l=..)
# is rewritten the same way into CELL_sch.spice: both sides in one form.
proc fixed_width_res {text} {
    foreach {suffix w} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        foreach base {sky130_fd_pr__res_xhigh_po sky130_fd_pr__res_high_po} {
            set text [regsub -all "${base}_$suffix\\M" $text "$base w=$w"]
        }
    }
    return $text
}
set fh [open $lay]; set ltext [fixed_width_res [read $fh]]; close $fh
set fh [open $sch]; set stext [read $fh]; close $fh
# A netlist of project cells (rx_top, rx_core): each cell it instantiates that
# cells/ holds (cells/<name>.spice) follows it in CELL_sch.spice, and theirs in
# turn, so netgen gets the whole hierarchy. Subcircuit names are the last
# token (without '=') of X lines; a leaf cell's kit devices have no file here.
proc used_subckts {text} {
    set names {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {![regexp {^[xX]\S*\s} $line]} continue
        # not expr: a net named nan or inf would come back as a number
        set last ""
        foreach t [regexp -all -inline {\S+} $line] { if {[string first = $t] < 0} { set last $t } }
        lappend names $last
    }
    return [lsort -unique $names]
}
set more 1
while {$more} {
    set more 0
    foreach c [used_subckts $stext] {
        set f [file join $root cells $c.spice]
        if {[regexp -nocase "\n\\.subckt\\s+$c\\s" "\n$stext"] || ![file exists $f]} continue
        set fh [open $f]; append stext "\n* from $f\n" [read $fh]; close $fh
        set more 1
    }
}
# A netlist of sky130_fd_sc_hd cells (ctrl_reg): the kit's own transistor
# netlists of the cells it uses follow it in CELL_sch.spice, so netgen compares
# each kit cell's extracted layout (the kit's mag view) with the kit's netlist
# and then the instances, hierarchically: no cell is a black box.
set used [lsort -unique [regexp -all -inline {\msky130_fd_sc_hd__\w+} $stext]]
if {[llength $used]} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $kit]} { stop "kit netlist $kit not found" }
    set fh [open $kit]; set ktext [read $fh]; close $fh
    foreach c $used {
        set re [format {\n(\.subckt %s .*?\n\.ends\M[^\n]*)} $c]
        if {![regexp $re $ktext -> sub]} { stop "$c not in $kit" }
        append stext "\n* from the kit: $kit\n$sub\n"
    }
}
set sch [file join $out ${cell}_sch.spice]
set fh [open $sch w]; puts -nonewline $fh [fixed_width_res $stext]; close $fh

# Ports Magic gives a subcell from a parent "merge" alone (no port label in
# the subcell) that connect to nothing in the parent. Cause, found on rx_top
# (2026-12): Magic's hierarchical extraction copies every isolated p-well
# (p-well inside deep n-well) of the whole hierarchy into each parent's
# substrate plane and merges it with the subcell's p-well node; ext2spice then
# makes every subcell net a parent merge reaches a port. nis_gm's CG replica
# NMOS XMRCN sits in a p-well pocket of its own whose net is rr (body = source,
# cells/nis_gm.spice), not a pin: nis_gm placed in an empty parent already
# extracts with a port rr, tied in the parent to a net XGM/rr that nothing else
# touches. The other pockets' nets (rfp, rfn, vbn_rf) are pins anyway. No
# layout of that pocket avoids it (the p-well is the device's body) and the
# schematic is right. Such a port carries no connection: it is taken out of
# the subcell's port list and of its instance lines (CELL_lvs.spice), only for
# a subcell the schematic defines too and only if every instance leaves it
# unconnected; a labelled port or one the parent wires stays, and netgen still
# compares all remaining pins strictly. The lvs line names what was taken out.
proc ext_ports {file} {
    set ports {}
    if {[file exists $file]} {
        set fh [open $file]
        foreach l [split [read $fh] \n] {
            if {[regexp {^port "([^"]+)"} $l -> p]} { lappend ports $p }
        }
        close $fh
    }
    return $ports
}
proc drop_unconnected_ports {text compared extdir} {
    # logical lines: {text {physical lines}}
    set L {}
    foreach pl [split $text \n] {
        if {[string index $pl 0] eq "+" && [llength $L]} {
            lassign [lindex $L end] t ps
            lset L end [list "$t [string range $pl 1 end]" [concat $ps [list $pl]]]
        } else {
            lappend L [list $pl [list $pl]]
        }
    }
    # subcircuits: name -> ports, blocks: parent -> logical line indexes
    set sub [dict create]; set blk [dict create]; set cur ""
    for {set i 0} {$i < [llength $L]} {incr i} {
        set t [lindex $L $i 0]
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $t -> n ps]} {
            set cur $n; dict set sub $n [list $i [regexp -all -inline {\S+} $ps]]; dict set blk $n {}
        } elseif {[regexp -nocase {^\.ends} $t]} {
            set cur ""
        } elseif {$cur ne ""} {
            dict lappend blk $cur $i
        }
    }
    # node uses per parent (instance terminals; parent ports count as used)
    # and instances per subcircuit: {parent line nodes}
    set inst [dict create]; set use [dict create]
    dict for {p idxs} $blk {
        foreach n [lindex [dict get $sub $p] 1] { dict incr use "$p\0$n" 2 }
        foreach i $idxs {
            set tok [regexp -all -inline {\S+} [lindex $L $i 0]]
            if {![llength $tok] || [string index [lindex $tok 0] 0] eq "*"} continue
            set m [llength $tok]
            while {$m > 1 && [string first = [lindex $tok [expr {$m - 1}]]] >= 0} { incr m -1 }
            set m [expr {$m - 1}]
            if {[string match -nocase x* [lindex $tok 0]]} {
                set nodes [lrange $tok 1 [expr {$m - 1}]]
                dict lappend inst [lindex $tok $m] [list $p $i $nodes]
            } else {
                set nodes [lrange $tok 1 end]
            }
            foreach n $nodes { dict incr use "$p\0$n" }
        }
    }
    set dropped {}
    set edit [dict create]   ;# logical line -> positions (in its node list) to drop
    foreach s $compared {
        if {![dict exists $sub $s] || ![dict exists $inst $s]} continue
        set declared [ext_ports [file join $extdir $s.ext]]
        if {![llength $declared]} continue
        lassign [dict get $sub $s] hi ports
        set drop {}
        for {set k 0} {$k < [llength $ports]} {incr k} {
            if {[lindex $ports $k] in $declared} continue
            set alone 1
            foreach in [dict get $inst $s] {
                lassign $in p i nodes
                if {[llength $nodes] != [llength $ports]} { set alone 0; break }
                if {[dict get $use "$p\0[lindex $nodes $k]"] != 1} { set alone 0; break }
            }
            if {$alone} { lappend drop $k; lappend dropped "$s/[lindex $ports $k]" }
        }
        if {![llength $drop]} continue
        dict set edit $hi [list header $drop]
        foreach in [dict get $inst $s] { dict set edit [lindex $in 1] [list inst $drop] }
    }
    set out {}
    for {set i 0} {$i < [llength $L]} {incr i} {
        lassign [lindex $L $i] t ps
        if {![dict exists $edit $i]} { lappend out {*}$ps; continue }
        lassign [dict get $edit $i] kind drop
        set tok [regexp -all -inline {\S+} $t]
        # header: .subckt name ports...; instance: Xname nodes... subckt: the
        # nodes start at token 2 resp. 1
        set off [expr {$kind eq "header" ? 2 : 1}]
        foreach k [lsort -integer -decreasing $drop] { set tok [lreplace $tok [expr {$k + $off}] [expr {$k + $off}]] }
        lappend out [join $tok " "]
    }
    return [list [join $out \n] $dropped]
}
set compared {}
foreach {- n} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $stext] {
    if {$n ne $cell} { lappend compared $n }
}
lassign [drop_unconnected_ports $ltext $compared $out] ltext dropped
if {[llength $dropped]} {
    puts "layout_check: took out of the extraction, as connected to nothing in every instance and not a port label of the subcell (Magic makes such ports of isolated p-wells): [join $dropped {, }]"
}
set lay [file join $out ${cell}_lvs.spice]
set fh [open $lay w]; puts -nonewline $fh $ltext; close $fh

set t0 [clock milliseconds]
catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $nsetup lvs.rpt > netgen.log 2>@1}
set tm [expr {([clock milliseconds] - $t0) / 1000.0}]
# every cell pair netgen compared, not only the top's (flow/lvs_read.tcl)
if {[catch {lvs::read lvs.rpt} r]} {
    set what "no readable report ($r; see $out/netgen.log)"
    set ok 0
} else {
    set what [lvs::summary $r]
    set ok [dict get $r ok]
}
set note [expr {[llength $dropped] ? ", unconnected extracted port taken out: [join $dropped {, }]" : ""}]
puts [format "LAYOUT %s lvs: %s (extract %.1f s, netgen %.1f s%s, %s) %s" $cell $what $tx $tm $note $out/lvs.rpt [expr {$ok ? "PASS" : "FAIL"}]]
if {!$ok} { set fail 1 }

# --- deep n-well: the RF devices in deep n-well and their guard rings, read
# from the layout just built (flow/layout_dnw.tcl; a cell without RF devices
# listed there is not checked and prints no dnw line) ---
set t0 [clock milliseconds]
set st [catch {exec tclsh [file join $root flow layout_dnw.tcl] $cell OUT=$out 2>@1} dout opts]
set code [expr {$st ? [lindex [dict get $opts -errorcode] end] : 0}]
if {$code != 3} {
    set td [expr {([clock milliseconds] - $t0) / 1000.0}]
    set lines [split $dout \n]
    puts [regsub { (PASS|FAIL)$} [lindex $lines 0] [format " (%.1f s) \\1" $td]]
    foreach l [lrange $lines 1 end] { puts $l }
    if {$code != 0} { set fail 1 }
}
exit $fail
