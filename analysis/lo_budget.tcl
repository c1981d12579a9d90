#!/usr/bin/env tclsh
# lo_budget.tcl: hand estimate of the LO path's supply current at LO 0.9 GHz
# (i_lo_ctrl <= 4 mA, spec/table.tcl), node by node, I = C * V * f for every
# node that swings rail to rail, plus the input stages' static current.
#
# Numbers it leans on (sky130 01v8 devices, L = 0.15 um, 1.8 V):
#   gate C 1.6 fF per um of width switched rail to rail (oxide plus the two
#   overlaps, Miller-doubled on the one that moves against the gate), drain
#   junction plus overlap 1.0 fF per um of width: the schematic carries no
#   junction C at all (ad/as/pd/ps default 0), the extracted view does.
#   Wiring C from docs/lo.md (measured 2026-12-16): 46-57 fF on each latch output in
#   lo_div2 plus 17-32 fF in lo_and4, ck/ckb 57-60 fF.
#   Switch load per phase: two nfet_01v8_lvt W=60 with the channel at the
#   0.9 V TIA input common mode: 0.837-0.871 mA for the four phases at sch tt
#   (measured, docs/lo.md), i.e. about 135 fF per phase.
# usage: tclsh analysis/lo_budget.tcl   (prints the tables; no simulation)
#
# lobud::estimate (below, also sourced by bench/lo/lo_bench.tcl): the same
# C*V*f at the schematic, node by node from the netlists the run simulates
# (cells/lo_div2.spice, lo_and4.spice and the mixer4 switches the bench loads
# the phases with), the independent route of the i_lo_ctrl cross-check
# (XCHECK). No number in it comes from a transient: gate 1.6 fF/um as above;
# drain and source at the schematic only the gate overlap (no junction:
# ad/as 0), Miller-doubled, 2 x cgdo of the kit's L = 0.15 um cards (nshort
# 0.245 fF/um, pshort 0.0525 fF/um); the lvt switch gates (channel held at
# vch = 0.9 V by the bench) their two overlaps (2 x 0.239 fF/um) over the whole
# swing plus the channel charge Cox * (L - 2 dlc) * W (8.33 fF/um^2 x 0.126 um)
# above the inversion point vch + 0.4 V (the bench's header: ~1.3 V). Nets at
# the clock rate (2 x LO): bp bn cp cn ck ckb; ap, an are charged by the
# generator through the MIM caps, not by vddlo. No crowbar, no static current.
# Against the transient average (sch, LO 0.9 GHz, 2026-12-16; 3.290 /
# 3.065 / 3.512 mA at tt 27 1.8 V / ss 85 1.71 V / ff -40 1.89 V): rail-to-rail
# swings (the table this prints) 3.200 / 3.010 / 3.389 mA, -2.7 / -1.8 /
# -3.5 %; with the swings each run measured on lo0-3, i, q, ib, qb (they
# overshoot both rails by 26-90 mV; what the cross-check uses) 3.312 / 3.117 /
# 3.498 mA, +0.7 / +1.7 / -0.4 %.

namespace eval lobud {
    variable cg  1.6e-15                         ;# F per um of gate width (01v8 n and p)
    variable cd  {n 0.49e-15 p 0.105e-15}        ;# F per um of drain/source width, schematic
    variable sw  {cov 0.239e-15 cox 8.33e-15 lcv 0.126 vinv 0.4}  ;# lvt switch gate
    variable fast  {bp bn cp cn ck ckb}
    variable fixed {vddlo vsslo 0 gnd ap an}
    # fets of a netlist: {name d g s b n|p|lvt W} (W total width, um)
    proc devices {file} {
        set f [open $file]; set txt [read $f]; close $f
        set out {}
        foreach l [split $txt \n] {
            if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8(_lvt)?\s.*\mW=([0-9.eE+-]+)} $l -> nm d g s b t lvt w]} continue
            lappend out [list $nm $d $g $s $b [expr {$lvt ne "" ? "lvt" : $t}] $w]
        }
        return $out
    }
    # supply current (A) at LO flo (Hz), supply vdd (V):
    #   logic  netlists of the LO path (every 01v8 fet)
    #   load   netlist of the switch cell (its lvt fets: gate on a phase,
    #          channel at vch)
    #   swing  dict net -> {vlo vhi} for the nets a run measured (others 0..vdd)
    # returns a dict: i (A), i_logic, i_load, c_eff (F per LO period at vdd),
    # nets (list of {net C rate})
    proc estimate {logic load vdd flo vch {swing {}}} {
        variable cg; variable cd; variable sw; variable fast; variable fixed
        array set C {}
        foreach file $logic {
            foreach dv [devices $file] {
                lassign $dv nm d g s b t w
                if {$t eq "lvt"} { error "lo_budget: lvt fet $nm in the logic netlist $file" }
                if {[string tolower $g] ni $fixed} { set C($g) [expr {([info exists C($g)] ? $C($g) : 0.0) + $w * $cg}] }
                foreach x [list $d $s] {
                    if {[string tolower $x] ni $fixed} { set C($x) [expr {([info exists C($x)] ? $C($x) : 0.0) + $w * [dict get $cd $t]}] }
                }
            }
        }
        set il 0.0; set nets {}
        foreach n [lsort [array names C]] {
            lassign [expr {[dict exists $swing $n] ? [dict get $swing $n] : [list 0.0 $vdd]}] vl vh
            set m [expr {$n in $fast ? 2 : 1}]
            set il [expr {$il + $m * $C($n) * ($vh - $vl) * $flo}]
            lappend nets [list $n $C($n) $m]
        }
        set iw 0.0
        foreach file $load {
            foreach dv [devices $file] {
                lassign $dv nm d g s b t w
                if {$t ne "lvt"} continue
                lassign [expr {[dict exists $swing $g] ? [dict get $swing $g] : [list 0.0 $vdd]}] vl vh
                set q [expr {$w * (2.0 * [dict get $sw cov] * ($vh - $vl) + [dict get $sw cox] * [dict get $sw lcv] * max(0.0, $vh - $vch - [dict get $sw vinv]))}]
                set iw [expr {$iw + $q * $flo}]
            }
        }
        set i [expr {$il + $iw}]
        return [dict create i $i i_logic $il i_load $iw c_eff [expr {$i / $flo / $vdd}] nets $nets]
    }
}

# the tables below print only when this file is run, not when sourced
if {[info exists ::argv0] && [file normalize $::argv0] ne [file normalize [info script]]} return

set cg 1.6e-15   ;# F per um of gate width
set cd 1.0e-15   ;# F per um of drain width
set vdd 1.8
set flo 0.9e9

# node {name count f_multiplier gate_um drain_um wire_fF}
#   f_multiplier: 2 for the clock (2 x LO), 1 for LO-rate nodes
# committed: the design as committed on 2026-12-16 (wiring C from its pex);
# candidate_e3: C2MOS latches (stack p 10 / n 5) with one-sided clocked keepers,
#   NAND + one driver (docs/notes/2026-12-16-lo-pex-current.md), wiring C from its pex;
# floor: what is left with one 16 um clock device per latch and clock line,
#   20 um of gate and 30 fF of wire on each latch output (a guess of the least
#   a two-latch divider with these cells' layout style can have)
set designs {
    committed {
        {ck/ckb            2 2 42 44 60}
        {cp/cn->drivers    2 2 32 8 20}
        {latch_outputs     4 1 65 33 75}
        {latch_stack_nodes 8 1 0 21 8}
        {NOR_outputs       4 1 15 30 10}
        {inverter_outputs  4 1 42 15 10}
        {lo_lines          4 1 0 42 30}
    }
    candidate_e3 {
        {ck/ckb            2 2 37 21 57}
        {cp/cn->drivers    2 2 16 4 20}
        {latch_outputs     4 1 41 18 51}
        {latch_stack_nodes 8 1 0 20 5}
        {NAND_outputs      4 1 30 20 17}
        {lo_lines          4 1 0 30 20}
    }
    floor {
        {ck/ckb            2 2 16 10 30}
        {latch_outputs     4 1 20 10 30}
        {NAND_outputs      4 1 20 12 10}
        {lo_lines          4 1 0 30 20}
    }
}
# static current of the self-biased input stages at their trip point (sch tt, measured 0.449 mA
# for the committed stages at 0.9 GHz, docs/lo.md), and the switch load
set i_in 0.45e-3
set c_sw 135e-15

foreach {name nodes} $designs {
    puts "== $name, LO [expr {$flo/1e9}] GHz, $vdd V"
    set tot 0.0
    foreach n $nodes {
        lassign $n nm cnt fm g d w
        set c [expr {$g*$cg + $d*$cd + $w*1e-15}]
        set i [expr {$cnt * $c * $vdd * $fm * $flo}]
        set tot [expr {$tot + $i}]
        puts [format "  %-18s %d x %5.1f fF at %d x LO: %5.3f mA" $nm $cnt [expr {$c*1e15}] $fm [expr {$i*1e3}]]
    }
    set isw [expr {4 * $c_sw * $vdd * $flo}]
    puts [format "  %-18s 4 x %5.1f fF:           %5.3f mA" "switch gates" [expr {$c_sw*1e15}] [expr {$isw*1e3}]]
    puts [format "  %-18s                        %5.3f mA" "input stages" [expr {$i_in*1e3}]]
    set tot [expr {$tot + $isw + $i_in}]
    puts [format "  total (no crowbar, no keeper fight) %5.3f mA; ff -40 1.89 V about x1.08: %5.3f mA (limit 4)" \
        [expr {$tot*1e3}] [expr {$tot*1.08e3}]]
}

puts "measured (docs/lo.md): committed pex tt 27 0.8 GHz 5.32 mA (0.9: does not divide), ff -40 1.89 V 0.9 GHz 6.5 mA;"
puts "  candidate_e3 sch tt 0.9 GHz 2.23 mA, pex tt 0.8 GHz 3.32 mA, pex ff -40 1.89 V 0.9 GHz 4.07 mA"
puts "The switch gates and the input stages alone take [format %.2f [expr {(4*$c_sw*$vdd*$flo + $i_in)*1e3}]] mA of the 4 mA."

# the schematic, from the netlists (the i_lo_ctrl cross-check's route)
set here [file normalize [file join [file dirname [info script]] ..]]
set logic [list [file join $here cells lo_div2.spice] [file join $here cells lo_and4.spice]]
set load  [list [file join $here cells mixer4.spice]]
foreach {c v} {tt 1.8 ss 1.71 ff 1.89} {
    set E [lobud::estimate $logic $load $v $flo 0.9]
    puts [format "sch from the netlists, %s %.2f V, LO %.1f GHz: logic %.3f mA + switch gates %.3f mA = %.3f mA (%.0f fF per LO period at %.2f V)" \
        $c $v [expr {$flo/1e9}] [expr {1e3*[dict get $E i_logic]}] [expr {1e3*[dict get $E i_load]}] [expr {1e3*[dict get $E i]}] [expr {1e15*[dict get $E c_eff]}] $v]
}
