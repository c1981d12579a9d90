# lvs_run.tcl: the LVS step of flow/layout_check.tcl, as procs that also run
# on an existing extraction with a given schematic and a given folder of cell
# netlists (faults/lvs_edge.tcl: damaged copies of the schematic compared with
# the layout build/layout/<cell>/ already extracted, netgen only).
# layout_check.tcl sources this file and calls the same procs: one copy of the
# code.
#
#   source flow/lvs_run.tcl
#   lvsrun::assemble CELL SCH CELLDIR     the schematic text netgen compares:
#       the file SCH, each project cell it instantiates that CELLDIR holds
#       (CELLDIR/<name>.spice, and theirs in turn), the kit's sky130_fd_sc_hd
#       cell netlists it uses, fixed-width resistors rewritten
#       (fixed_width_res); returns the text
#   lvsrun::compare CELL EXTDIR SCHTEXT OUT SETUP
#       EXTDIR/CELL_lay.spice (Magic's ext2spice; the subcells' .ext files in
#       EXTDIR) with fixed_width_res and drop_unconnected_ports applied is
#       written to OUT/CELL_lvs.spice, SCHTEXT to OUT/CELL_sch.spice; netgen
#       -batch lvs with the netgen setup file SETUP writes OUT/lvs.rpt
#       (OUT/netgen.log), read by flow/lvs_read.tcl (lvs::read); returns a dict
#       ok 0|1, what <lvs::summary, or why there is no readable report>,
#       tm <netgen s>, dropped <ports taken out>, report <lvs::read's dict or
#       "">, rpt <OUT/lvs.rpt>
# A missing file, kit netlist or tool is an error with the errorcode
# {LVSRUN STOP} and a message naming it (layout_check.tcl prints it as
# "LAYOUT: cannot run: ..." and exits 2); netgen's own failure is no error
# here: the report is then missing or unreadable and ok is 0.

source [file join [file dirname [info script]] lvs_read.tcl]

namespace eval lvsrun {}

proc lvsrun::stop {msg} { return -code error -level 2 -errorcode {LVSRUN STOP} $msg }

# The kit's generator draws a poly resistor of a fixed width as its own device,
# e.g. sky130_fd_pr__res_xhigh_po_0p35 (no w), which the kit's model library
# defines as sky130_fd_pr__res_xhigh_po with w=0.35. Most of our netlists name
# the base device with its w, so the extraction is written the same way (into
# CELL_lvs.spice), and netgen then compares w and l like any other size. A
# netlist that names the fixed-width device (ctrl_dac: res_xhigh_po_0p35 l=..)
# is rewritten the same way into CELL_sch.spice: both sides in one form.
proc lvsrun::fixed_width_res {text} {
    foreach {suffix w} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        foreach base {sky130_fd_pr__res_xhigh_po sky130_fd_pr__res_high_po} {
            set text [regsub -all "${base}_$suffix\\M" $text "$base w=$w"]
        }
    }
    return $text
}
# A netlist of project cells (rx_top, rx_core): each cell it instantiates that
# cells/ holds (cells/<name>.spice) follows it in CELL_sch.spice, and theirs in
# turn, so netgen gets the whole hierarchy. Subcircuit names are the last
# token (without '=') of X lines; a leaf cell's kit devices have no file here.
proc lvsrun::used_subckts {text} {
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
# A netlist of sky130_fd_sc_hd cells (ctrl_reg): the kit's own transistor
# netlists of the cells it uses follow it in CELL_sch.spice, so netgen compares
# each kit cell's extracted layout (the kit's mag view) with the kit's netlist
# and then the instances, hierarchically: no cell is a black box.
proc lvsrun::assemble {cell sch celldir} {
    if {![file exists $sch]} { stop "$sch not found" }
    set fh [open $sch]; set stext [read $fh]; close $fh
    set more 1
    while {$more} {
        set more 0
        foreach c [used_subckts $stext] {
            set f [file join $celldir $c.spice]
            if {[regexp -nocase "\n\\.subckt\\s+$c\\s" "\n$stext"] || ![file exists $f]} continue
            set fh [open $f]; append stext "\n* from $f\n" [read $fh]; close $fh
            set more 1
        }
    }
    set used [lsort -unique [regexp -all -inline {\msky130_fd_sc_hd__\w+} $stext]]
    if {[llength $used]} {
        if {![info exists ::env(PDK_ROOT)]} { stop "PDK_ROOT is not set (the sky130A kit)" }
        set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        if {![file exists $kit]} { stop "kit netlist $kit not found" }
        set fh [open $kit]; set ktext [read $fh]; close $fh
        foreach c $used {
            set re [format {\n(\.subckt %s .*?\n\.ends\M[^\n]*)} $c]
            if {![regexp $re $ktext -> sub]} { stop "$c not in $kit" }
            append stext "\n* from the kit: $kit\n$sub\n"
        }
    }
    return [fixed_width_res $stext]
}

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
proc lvsrun::ext_ports {file} {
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
proc lvsrun::drop_unconnected_ports {text compared extdir} {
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
proc lvsrun::compare {cell extdir schtext out setup} {
    set lay [file join $extdir ${cell}_lay.spice]
    if {![file exists $lay]} { stop "no extracted netlist $lay" }
    if {![file exists $setup]} { stop "netgen setup $setup not found" }
    if {[auto_execok netgen] eq ""} { stop "tool 'netgen' not on PATH" }
    file mkdir $out
    set fh [open $lay]; set ltext [fixed_width_res [read $fh]]; close $fh
    set sch [file join $out ${cell}_sch.spice]
    set fh [open $sch w]; puts -nonewline $fh $schtext; close $fh
    # the subcells netgen compares: every .subckt of the schematic but the top
    set compared {}
    foreach {- n} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $schtext] {
        if {$n ne $cell} { lappend compared $n }
    }
    lassign [drop_unconnected_ports $ltext $compared $extdir] ltext dropped
    set lay [file join $out ${cell}_lvs.spice]
    set fh [open $lay w]; puts -nonewline $fh $ltext; close $fh
    set rpt [file join $out lvs.rpt]
    file delete -force $rpt
    set here [pwd]
    cd $out
    set t0 [clock milliseconds]
    catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup lvs.rpt > netgen.log 2>@1}
    set tm [expr {([clock milliseconds] - $t0) / 1000.0}]
    cd $here
    # every cell pair netgen compared, not only the top's (flow/lvs_read.tcl)
    if {[catch {lvs::read $rpt} r]} {
        return [dict create ok 0 what "no readable report ($r; see $out/netgen.log)" \
            tm $tm dropped $dropped report "" rpt $rpt]
    }
    return [dict create ok [dict get $r ok] what [lvs::summary $r] tm $tm \
        dropped $dropped report $r rpt $rpt]
}
