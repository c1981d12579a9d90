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
#   Wiring C from docs/pex.md (2026-12-16): 46-57 fF on each latch output in
#   lo_div2 plus 17-32 fF in lo_and4, ck/ckb 57-60 fF.
#   Switch load per phase: two nfet_01v8_lvt W=60 with the channel at the
#   0.9 V TIA input common mode: 0.837-0.871 mA for the four phases at sch tt
#   (measured, docs/pex.md), i.e. about 135 fF per phase.
# usage: tclsh analysis/lo_budget.tcl   (prints the table; no simulation)

set cg 1.6e-15   ;# F per um of gate width
set cd 1.0e-15   ;# F per um of drain width
set vdd 1.8
set flo 0.9e9

# node {name count f_multiplier gate_um drain_um wire_fF}
#   f_multiplier: 2 for the clock (2 x LO), 1 for LO-rate nodes
# committed: the design as committed on 2026-12-16 (wiring C from its pex);
# candidate_e3: C2MOS latches (stack p 10 / n 5) with one-sided clocked keepers,
#   NAND + one driver (docs/pex.md, 2026-12-16 late), wiring C from its pex;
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
# for the committed stages at 0.9 GHz, docs/pex.md), and the switch load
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

puts "measured (docs/pex.md): committed pex tt 27 0.8 GHz 5.32 mA (0.9: does not divide), ff -40 1.89 V 0.9 GHz 6.5 mA;"
puts "  candidate_e3 sch tt 0.9 GHz 2.23 mA, pex tt 0.8 GHz 3.32 mA, pex ff -40 1.89 V 0.9 GHz 4.07 mA"
puts "The switch gates and the input stages alone take [format %.2f [expr {(4*$c_sw*$vdd*$flo + $i_in)*1e3}]] mA of the 4 mA."
