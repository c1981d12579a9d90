#!/usr/bin/env tclsh
# lvs_edge.tcl: LVS at its edges (issue 34). Damaged copies of the schematic
# are compared with the layouts make's layout-<cell> targets already
# extracted (build/layout/<cell>/), netgen only (flow/lvs_run.tcl, the LVS
# step of flow/layout_check.tcl: no Magic run here). Copies and reports go to
# build/fault/lvs_edge/<case>/.
#
# Cases, for each laid-out leaf cell (lo_and4 lo_div2 ctrl_dac nis_gm ctrl_reg
# mixer4 tia), on the one FET named in the table "pick" below:
#   <cell> w  its W times 1 + 1.5 tol (just past netgen's tolerance): LVS must
#             fail with a property error on that cell pair naming w; times
#             1 + 0.5 tol (just inside): LVS must still match
#   <cell> l  the same for its L
# tol is read from the kit's netgen setup ($PDK_ROOT/sky130A/libs.tech/netgen/
# sky130A_setup.tcl): the "property -circuit1|-circuit2 <model> tolerance
# {w ..} {l ..}" that the setup applies to the device's model (proc tolerance:
# the setup is run with netgen's commands recorded, never retyped here).
# netgen's comparison rule (netgen 1.5.321, found by trying: one nfet W=1 in
# one circuit against W=b in the other, with the kit's setup): a property
# error when |a - b| > tol * (a + b) / 2, a and b the two circuits' values
# (parallel devices added first): relative to the MEAN of the two, symmetric
# in them. b = 1.010049 matched, 1.010051 failed (the rule's edge is
# 1.005 / 0.995 = 1.0100503); b = 0.99005 matched, 0.98995 failed; its report
# prints delta = |a - b| / mean. So a change of +1.5 tol is 1.489 tol off the
# mean (fails, 0.49 tol clear of the edge) and +0.5 tol is 0.499 tol (matches,
# 0.5 tol clear), provided the layout's value equals the schematic's: the
# case requires that, read from the just-past report (netgen's circuit1
# value against the schematic's unchanged value, within 1e-4 relative).
# Parallel devices would dilute the change (the setup adds W of devices in
# parallel, "parallel {w add}"): the damaged FET must be the only device of
# its model on its nets in its subcircuit (gate, bulk, and drain/source in
# either order), else the case stops with an error. ctrl_reg has no FET of
# its own: its devices are in the kit's sky130_fd_sc_hd cells, which the LVS
# appends to the schematic (lvsrun::assemble); the damage goes into the
# appended kit cell sky130_fd_sc_hd__inv_1 (device X0, its nfet) in the
# compared copy of the assembled schematic, never into the kit.
#
#   swap_nis_gm   rfp and rfn swapped in the .subckt line of a copy of
#                 cells/nis_gm.spice
#   swap_lo_and4  lo0 and lo1 swapped in the .subckt line of a copy of
#                 cells/lo_and4.spice (the I and Q switches of mixer4 would be
#                 driven by each other's phase)
#                 A leaf cell's own LVS matches pins by name, so it cannot see
#                 a swap (its result is printed for information); rx_top's
#                 hierarchical LVS, run on rx_top's extraction against
#                 cells/rx_top.spice assembled with the damaged copy, must
#                 fail. The swaps are patch files,
#                 tests/cases/patches/lvs_edge/<name>.patch, applied to the
#                 copy with plant::patch (faults/plant.tcl); a patch that no
#                 longer applies makes its case NOT caught, naming the patch.
#   notol         a copy of the kit's netgen setup with every "property ...
#                 tolerance" line taken out: the w case of lo_and4 run with it
#                 must stop with a message before any netgen run
# The unmodified copy of each cell (and of rx_top for the swaps) is compared
# in the same run: a case counts only if it matches, else the case is void
# (NOT caught).
#
# usage: tclsh faults/lvs_edge.tcl
# Prints one line per case:
#   LVSEDGE <cell> unmodified: match | FAIL (<lvs_read's summary>)
#   LVSEDGE <cell> w|l <device> +1.50 % (<old> -> <new>; setup tol 1 %): FAIL (netgen: <property line>) | match
#   LVSEDGE swap <cell> <a><-><b>: leaf LVS <verdict>; rx_top: FAIL (<summary>) | match
#   LVSEDGE notol: stopped (<message>) | ran
# and writes build/fault/<name>.fault, one line each:
#   FAULT <name> caught by lvs (...) | FAULT <name> NOT caught (...)
# for lvs_edge_<cell>_w, lvs_edge_<cell>_l (caught only when just past fails
# AND just inside matches), lvs_edge_swap_nis_gm, lvs_edge_swap_lo_and4,
# lvs_edge_notol. Exit status 1 if a case could not run (its fault is then NOT
# caught, with the reason), else 0: a case that ran and was not caught is
# judged by checks/spec_check.tcl.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lvs_run.tcl]
source [file join $root faults plant.tcl]

set cells {lo_and4 lo_div2 ctrl_dac nis_gm ctrl_reg mixer4 tia}
# cell -> {subcircuit device}: the FET damaged (the subcircuit is the cell's
# own, or the kit cell appended for ctrl_reg)
set pick [dict create \
    lo_and4  {lo_and4 XD0N} \
    lo_div2  {lo_div2 XM7N} \
    ctrl_dac {ctrl_dac XSLN} \
    nis_gm   {nis_gm XMCGNP} \
    ctrl_reg {sky130_fd_sc_hd__inv_1 X0} \
    mixer4   {mixer4 XS0P} \
    tia      {tia XM1}]
# swap case -> {leaf cell, the two ports}
set swaps [dict create swap_nis_gm {nis_gm rfp rfn} swap_lo_and4 {lo_and4 lo0 lo1}]
# the two sides of the edge, in units of the tolerance
set PAST 1.5; set INSIDE 0.5

set work [file join $root build fault lvs_edge]
set faultdir [file join $root build fault]
set nruns 0
set t0 [clock milliseconds]
set status 0
set faults [dict create]   ;# name -> FAULT line

# --- the tolerance the setup applies to MODEL: the setup run in a child
# interpreter with netgen's commands it calls recorded (cells: every cell list
# holds MODEL; property: recorded; permute, ignore, equate: nothing; model:
# no black box). A command it uses that is none of these stops the reading.
# Returns a dict w <tol> l <tol>; an error if the setup sets no tolerance with
# both w and l for MODEL, or different ones for circuit 1 and 2.
proc tolerance {setup model} {
    if {![file exists $setup]} { error "netgen setup $setup not found" }
    set i [interp create]
    $i eval [list set ::model $model]
    $i eval {
        set ::rec {}
        proc cells args { return [list $::model] }
        proc property args { lappend ::rec $args; return }
        proc permute args {}
        proc ignore args {}
        proc equate args {}
        proc model args { return 0 }
        proc unknown args { error "the tolerance reader does not know the command '[lindex $args 0]' that the setup calls" }
    }
    if {[catch {$i eval [list source $setup]} msg]} {
        interp delete $i
        error "reading $setup: $msg"
    }
    set rec [$i eval {set ::rec}]
    interp delete $i
    set tol [dict create]
    foreach c {1 2} {
        foreach r $rec {
            if {[lindex $r 0] ne "-circuit$c $model" || [lindex $r 1] ne "tolerance"} continue
            foreach kv [lrange $r 2 end] { dict set tol $c [lindex $kv 0] [lindex $kv 1] }
        }
    }
    foreach c {1 2} {
        foreach k {w l} {
            if {![dict exists $tol $c $k] || ![string is double -strict [dict get $tol $c $k]]} {
                error "no tolerance {$k ..} for $model (circuit $c) in $setup"
            }
        }
    }
    foreach k {w l} {
        if {[dict get $tol 1 $k] != [dict get $tol 2 $k]} {
            error "$setup gives $model different $k tolerances in circuit 1 and 2 ([dict get $tol 1 $k], [dict get $tol 2 $k])"
        }
    }
    return [dict create w [dict get $tol 1 w] l [dict get $tol 1 l]]
}

# --- the device lines of subcircuit SUB in TEXT: a list of {name nodes model
# params first last}, first/last the physical line indexes (a '+' line
# continues the line before); an error if SUB is not defined once
proc devices {text sub} {
    set lines [split $text \n]
    set found 0; set in 0; set devs {}
    set n [llength $lines]
    for {set k 0} {$k < $n} {incr k} {
        set l [lindex $lines $k]
        set last $k
        while {$last + 1 < $n && [string index [lindex $lines [expr {$last + 1}]] 0] eq "+"} {
            incr last
            append l " " [string range [lindex $lines $last] 1 end]
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> s]} {
            if {$s eq $sub} { incr found; set in 1 }
        } elseif {[regexp -nocase {^\.ends} $l]} {
            set in 0
        } elseif {$in && [regexp {^[xXmM]\S*\s} $l]} {
            set tok [regexp -all -inline {\S+} $l]
            set params {}; set rest {}
            foreach t [lrange $tok 1 end] {
                if {[string first = $t] >= 0} { lappend params $t } else { lappend rest $t }
            }
            lappend devs [list [lindex $tok 0] [lrange $rest 0 end-1] [lindex $rest end] $params $k $last]
        }
        set k $last
    }
    if {$found != 1} { error "subcircuit $sub is defined $found times in the schematic, not once" }
    return $devs
}

# --- the FET DEV of SUB: checked to be a FET with no parallel twin; returns
# its {name nodes model params first last}
proc the_fet {text sub dev} {
    set devs [devices $text $sub]
    set me [lsearch -inline -index 0 -exact $devs $dev]
    if {$me eq ""} { error "device $dev not found in subcircuit $sub" }
    lassign $me - nodes model
    if {![regexp {^sky130_fd_pr__[np]fet_} $model] || [llength $nodes] != 4} {
        error "$sub/$dev is not a four-terminal FET ($model)"
    }
    lassign $nodes d g s b
    foreach o $devs {
        lassign $o on onodes omodel
        if {$on eq $dev || $omodel ne $model || [llength $onodes] != 4} continue
        lassign $onodes od og os ob
        if {$og eq $g && $ob eq $b && [lsort [list $od $os]] eq [lsort [list $d $s]]} {
            error "$sub/$dev has a parallel twin $on ($model on the same nets): netgen would add their W and dilute the change"
        }
    }
    return $me
}

# --- TEXT with KEY (w or l, either case) of DEV in SUB times FACTOR; returns
# {text old new} (old, new as written, SPICE suffix kept)
proc scale {text sub dev key factor} {
    lassign [the_fet $text $sub $dev] - - - params first last
    set lines [split $text \n]
    set hits 0
    for {set k $first} {$k <= $last} {incr k} {
        set l [lindex $lines $k]
        set re "(?i)(\\s)($key)=(\[-+0-9.eE\]+)(\[a-zA-Z\]*)(?=\\s|\$)"
        set m [regexp -all -inline -indices $re $l]
        if {![llength $m]} continue
        incr hits [expr {[llength $m] / 5}]
        lassign $m all sp kk num suf
        set old [string range $l [lindex $num 0] [lindex $suf 1]]
        set v [string range $l {*}$num]
        set new "[format %.10g [expr {$v * $factor}]][string range $l {*}$suf]"
        lset lines $k "[string range $l 0 [lindex $num 0]-1]$new[string range $l [lindex $suf 1]+1 end]"
    }
    if {$hits != 1} { error "$sub/$dev: $hits '$key=' values, not one" }
    return [list [join $lines \n] $old $new]
}

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# a copy of cells/ for one case; returns its folder
proc cells_copy {dir} {
    set d [file join $dir cells]
    file delete -force $d; file mkdir $d
    foreach f [glob -directory [file join $::root cells] *.spice] { file copy $f $d }
    return $d
}

# the extraction of CELL made by make layout-CELL
proc extdir {cell} {
    set d [file join $::root build layout $cell]
    set f [file join $d ${cell}_lay.spice]
    if {![file exists $f] || [file size $f] == 0 || ![regexp {\.ends} [slurp $f]]} {
        error "no complete extraction $f (make layout-$cell writes it)"
    }
    return $d
}

# one netgen run; returns lvsrun::compare's dict
proc lvs {cell schtext out} {
    set ext [extdir $cell]
    file delete -force $out
    incr ::nruns
    return [lvsrun::compare $cell $ext $schtext $out $::setup]
}

# the property difference lines of pair SUB in a compare result
proc propdiff {res sub} {
    set r [dict get $res report]
    if {$r eq ""} { return {} }
    foreach {n d} [dict get $r pairs] {
        if {$n eq $sub || [string match "*/$sub" $n]} { return [dict get $d propdiff] }
    }
    return {}
}

# the FAULT line of NAME (one line: a tool's message may hold newlines)
proc fault {name line} {
    dict set ::faults $name [regsub -all {\s+} "FAULT $name $line" " "]
}

# --- one cell: the unmodified copy, then w and l each on both sides; the
# copies and reports in DIR, netgen with the kit's setup, the tolerance read
# from SETUP (the kit's, or the notol case's copy) ---
proc edge_cell {cell qs setup dir} {
    lassign [dict get $::pick $cell] sub dev
    # the schematic text compared: for the cell's own device, from a copy of
    # cells/ with the copy of the cell's netlist damaged; for a kit cell's,
    # the assembled copy damaged in the appended kit cell
    set good [lvsrun::assemble $cell [file join [cells_copy $dir/good] $cell.spice] $dir/good/cells]
    set fet [the_fet $good $sub $dev]
    set tol [tolerance $setup [lindex $fet 2]]
    set g [lvs $cell $good $dir/good/out]
    puts "LVSEDGE $cell unmodified: [expr {[dict get $g ok] ? "match" : "FAIL"}] ([dict get $g what])"
    set where [expr {$sub eq $cell ? $dev : "$sub/$dev (kit cell, appended to the schematic)"}]
    foreach q $qs {
        set t [dict get $tol $q]
        set v {}
        foreach side {past inside} k [list $::PAST $::INSIDE] {
            set f [expr {1.0 + $k * $t}]
            set cdir [file join $dir ${q}_$side]
            set cd [cells_copy $cdir]
            if {$sub eq $cell} {
                set cf [file join $cd $cell.spice]
                lassign [scale [slurp $cf] $sub $dev $q $f] txt old new
                spit $cf $txt
                set txt [lvsrun::assemble $cell $cf $cd]
            } else {
                lassign [scale $good $sub $dev $q $f] txt old new
            }
            set r [lvs $cell $txt $cdir/out]
            set pd [propdiff $r $sub]
            set mine [lsearch -inline -regexp $pd "^$q circuit1: "]
            set words [expr {$mine ne "" ? "netgen: [regsub -all {\s+} $mine { }]" : [dict get $r what]}]
            set verdict [expr {[dict get $r ok] ? "match" : "FAIL ($words)"}]
            puts [format "LVSEDGE %s %s %s +%.2f %% (%s -> %s; setup tol %g %%): %s" \
                $cell $q $where [expr {100.0 * $k * $t}] $old $new [expr {100.0 * $t}] $verdict]
            dict set v $side [list $r $mine $f]
        }
        # judged: the unmodified copy matches, just past fails with a
        # property error of this quantity on this cell pair, with the
        # layout's value equal to the schematic's unchanged one; just inside
        # matches
        lassign [dict get $v past] rp mine f
        set ri [lindex [dict get $v inside] 0]
        set name lvs_edge_${cell}_$q
        set lay ""; set ok 1; set why {}
        if {![dict get $g ok]} { set ok 0; lappend why "the unmodified $cell does not match: [dict get $g what]" }
        if {[dict get $rp ok]} {
            set ok 0; lappend why [format "just past (+%.2f %%) matches" [expr {100.0 * $::PAST * $t}]]
        } elseif {![regexp "^$q circuit1: (\\S+)\\s+circuit2: (\\S+)" $mine -> lay sch]} {
            set ok 0; lappend why "just past fails, but not with a $q property error on $sub: [dict get $rp what]"
        } elseif {abs($lay - $sch / $f) > 1e-4 * abs($lay)} {
            set ok 0; lappend why "the layout's $q ($lay) is not the schematic's ([expr {$sch / $f}]): the edge is not where the case puts it"
        }
        if {![dict get $ri ok]} { set ok 0; lappend why [format "just inside (+%.2f %%) fails: %s" [expr {100.0 * $::INSIDE * $t}] [dict get $ri what]] }
        if {$ok} {
            fault $name [format "caught by lvs (%s %s +%.2f %% fails, +%.2f %% matches; setup tol %g %%)" \
                $where $q [expr {100.0 * $::PAST * $t}] [expr {100.0 * $::INSIDE * $t}] [expr {100.0 * $t}]]
        } else {
            fault $name "NOT caught ([join $why {; }])"
        }
    }
}

set setup ""
if {![info exists ::env(PDK_ROOT)]} {
    puts "LVSEDGE: cannot run: PDK_ROOT is not set (the sky130A kit)"
    set status 1
} else {
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
}
# no copy, report or verdict of an earlier run is read or left standing
file delete -force $work
foreach f [glob -nocomplain -directory $faultdir lvs_edge_*.fault] { file delete $f }
file mkdir $work

# --- the leaf cells ---
foreach cell $cells {
    if {$setup eq ""} { foreach q {w l} { fault lvs_edge_${cell}_$q "NOT caught (the case could not run: PDK_ROOT is not set)" }; continue }
    if {[catch {edge_cell $cell {w l} $setup [file join $work $cell]} msg]} {
        puts "LVSEDGE $cell: cannot run: [regsub -all {\s+} $msg { }]"
        set status 1
        foreach q {w l} {
            if {![dict exists $faults lvs_edge_${cell}_$q]} { fault lvs_edge_${cell}_$q "NOT caught (the case could not run: $msg)" }
        }
    }
}

# --- the swapped ports: rx_top's hierarchical LVS ---
set gtop ""
foreach name [dict keys $swaps] {
    lassign [dict get $swaps $name] leaf a b
    if {[catch {
        if {$setup eq ""} { error "PDK_ROOT is not set" }
        if {$gtop eq ""} {
            set d [file join $work rx_top good]
            set gtxt [lvsrun::assemble rx_top [file join [cells_copy $d] rx_top.spice] $d/cells]
            set gtop [lvs rx_top $gtxt $d/out]
            puts "LVSEDGE rx_top unmodified: [expr {[dict get $gtop ok] ? "match" : "FAIL"}] ([dict get $gtop what])"
        }
        set d [file join $work $name]
        set cd [cells_copy $d]
        set patch [file join $root tests cases patches lvs_edge $name.patch]
        plant::patch $patch [file join $root cells $leaf.spice] [file join $cd $leaf.spice]
        # the leaf's own LVS on the swapped copy (pins by name: for information)
        set rl [lvs $leaf [lvsrun::assemble $leaf [file join $cd $leaf.spice] $cd] $d/leaf]
        set rt [lvs rx_top [lvsrun::assemble rx_top [file join $cd rx_top.spice] $cd] $d/out]
        puts "LVSEDGE swap $leaf $a<->$b: leaf LVS of $leaf [expr {[dict get $rl ok] ? "match" : "FAIL ([dict get $rl what])"}]; rx_top: [expr {[dict get $rt ok] ? "match" : "FAIL ([dict get $rt what])"}]"
        if {![dict get $gtop ok]} {
            fault lvs_edge_$name "NOT caught (the unmodified rx_top does not match: [dict get $gtop what])"
        } elseif {[dict get $rt ok]} {
            fault lvs_edge_$name "NOT caught (rx_top matches with $a and $b of $leaf swapped: [dict get $rt what])"
        } else {
            fault lvs_edge_$name "caught by lvs (rx_top with $a and $b of $leaf swapped: [dict get $rt what])"
        }
    } msg]} {
        puts "LVSEDGE swap $leaf $a<->$b: cannot run: [regsub -all {\s+} $msg { }]"
        set status 1
        fault lvs_edge_$name "NOT caught (the case could not run: $msg)"
    }
}

# --- a setup without tolerance: the check must stop before netgen ---
if {[catch {
    if {$setup eq ""} { error "PDK_ROOT is not set" }
    set d [file join $work notol]
    set txt [slurp $setup]
    set n [regsub -all -line {^[ \t]*property\s[^\n]*\stolerance\s[^\n]*\n} $txt "" cut]
    if {$n == 0} { error "no 'property ... tolerance' line in $setup to take out" }
    set copy [file join $d sky130A_setup.tcl]
    spit $copy "# a copy of $setup with its $n 'property ... tolerance' lines taken out (faults/lvs_edge.tcl, case notol)\n$cut"
    set before $nruns
    set st [catch {edge_cell lo_and4 w $copy [file join $d lo_and4]} msg]
    if {$st && $nruns == $before && [regexp {^no tolerance } $msg]} {
        puts "LVSEDGE notol: stopped ($msg)"
        fault lvs_edge_notol "caught by lvs (a setup without tolerance stops the check: $msg)"
    } else {
        set how [expr {$st ? "stopped for another reason or after netgen ran ($nruns - $before runs): $msg" : "ran"}]
        puts "LVSEDGE notol: $how"
        fault lvs_edge_notol "NOT caught (the w case of lo_and4 with a setup without tolerance $how)"
    }
} msg]} {
    puts "LVSEDGE notol: cannot run: [regsub -all {\s+} $msg { }]"
    set status 1
    fault lvs_edge_notol "NOT caught (the case could not run: $msg)"
}

set names {}
foreach cell $cells { lappend names lvs_edge_${cell}_w lvs_edge_${cell}_l }
lappend names {*}[lmap n [dict keys $swaps] {string cat lvs_edge_ $n}] lvs_edge_notol
file mkdir $faultdir
foreach name $names {
    if {![dict exists $faults $name]} { fault $name "NOT caught (the case did not run)"; set status 1 }
    set line [dict get $faults $name]
    spit [file join $faultdir $name.fault] "$line\n"
    puts $line
}
puts [format "LVSEDGE: %d netgen runs, %.1f s" $nruns [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit $status
