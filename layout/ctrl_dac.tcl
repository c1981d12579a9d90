# ctrl_dac: layout of cells/ctrl_dac.spice (code-to-bias current DACs for
# nis_gm), analog supply vdda/vssa only. Run inside Magic with the sky130A
# tech; sources layout/route.tcl (one row, metal3 channel tracks above and below).
#
# Supplies: the netlist has no digital supply. The register's vddd levels enter
# only through the bit pins (nl id3..id0 vc5..vc0), each into its xhigh_po + MiM
# filter; everything here, wells and guard rings included, is on vdda/vssa, so
# the cell has no vddd metal at all. The bit pins are the only nets that come
# from the digital domain.
#
# Order in the row, left to right:
#   per bit: filter resistor, MiM cap, the two regenerating inverters (the
#   digital-domain inputs kept at the left end, away from the current sources);
#   the Vc NANDs (vc_i AND nl) with their inverters;
#   the NMOS reference and mirror stacks, the three PMOS diodes;
#   the unit current sources with their steering switches: Id DAC, Vc DAC,
#   linear-mode reference, fixed iref_ls and iref_cg.
# Every m= source of the netlist is m separate unit devices, not fingers of one
# device: the netlist's units are m= copies on purpose (merging them as nf
# fingers moved the current by ~0.7% in the models), and the extraction must
# give the post-layout benches the same devices. The units of one source are
# rows of one generator call (its m), stacked in y inside one guard ring: the
# row is ~100 um tall for the bit filters' resistors anyway, so the stacks cost
# no height, and the cell is about a third as long as with one ring per unit.

source [file join [file dirname [info script]] route.tcl]

set pins {nl id3 id2 id1 id0 vc5 vc4 vc3 vc2 vc1 vc0 ibias iref_id ivc_nl ivc_lin iref_cg iref_ls vdda vssa}
set bits {nl id3 id2 id1 id0 vc5 vc4 vc3 vc2 vc1 vc0}

# --- parameters: sizes from the netlist (W, L in um; W is total width) ---
set lgate 0.5        ;# logic devices: W 0.42 (n) / 1 (p), L 0.5
set rlen  100        ;# bit filter, xhigh_po 0.35 um wide: ~0.57 Mohm
set cmim  20         ;# bit filter MiM, 20 x 20 um (0.8 pF)
# Vc switch widths per bit (W nf), lvt, L 0.35
set vsw {0 {1 1} 1 {1 1} 2 {1.6 1} 3 {3.2 1} 4 {6.4 2} 5 {12.8 4}}

# m unit devices in parallel: the generator's m rows in one guard ring
# (lay::fetm), as many rows per instance (name_1, name_2 ...) as fit in the
# height the bit filters' 100 um resistors give the row anyway
set hmax 98.0
proc units {name m type w nf l a b g body} {
    set per [expr {max(1, int(($::hmax - 1.5) / ($w / double($nf) + 1.35)))}]
    set k 0
    while {$m > 0} {
        set n [expr {min($per, $m)}]
        lay::fetm ${name}_[incr k] $type $w $nf $n $a $b $g $body up down $l
        incr m -$n
    }
}

lay::begin ctrl_dac

# --- input isolation and level regeneration, per bit ---
foreach b $bits {
    lay::res XR_$b sky130_fd_pr__res_xhigh_po_0p35 [list l $rlen] $b ${b}_f vssa
    lay::mim XC_$b $cmim $cmim ${b}_f vssa
    lay::fet XN1_$b n 0.42 1 ${b}_n vssa ${b}_f vssa up down $lgate
    lay::fet XP1_$b p 1    1 ${b}_n vdda ${b}_f vdda up down $lgate
    lay::fet XN2_$b n 0.42 1 ${b}_p vssa ${b}_n vssa up down $lgate
    lay::fet XP2_$b p 1    1 ${b}_p vdda ${b}_n vdda up down $lgate
}

# --- Vc bit AND mode: a vdda NAND (g<i>_n) and its inverter (g<i>_p) ---
for {set i 0} {$i < 6} {incr i} {
    lay::fet XGN$i  n 0.42 1 g${i}_x vssa    vc${i}_p vssa up down $lgate
    lay::fet XGM$i  n 0.42 1 g${i}_n g${i}_x nl_p     vssa up down $lgate
    lay::fet XGP$i  p 1    1 g${i}_n vdda    vc${i}_p vdda up down $lgate
    lay::fet XGQ$i  p 1    1 g${i}_n vdda    nl_p     vdda up down $lgate
    lay::fet XGIN$i n 0.42 1 g${i}_p vssa    g${i}_n  vssa up down $lgate
    lay::fet XGIP$i p 1    1 g${i}_p vdda    g${i}_n  vdda up down $lgate
}

# --- reference and mirror: stacks of nfet_01v8 W=2 L=2 under nfet_01v8_lvt
# W=16 L=1 cascodes, gates all at ibias; {cascode drain, mid node, units} ---
foreach {X d mid m} {R ibias nr 16  I pdi nI 20  V pdv nV 10  C pdc nC 20} {
    units XMN${X}C $m nlvt 16 1 1 $d   $mid ibias vssa
    units XMN$X    $m n    2  1 2 $mid vssa ibias vssa
}
# PMOS diodes: unit pfet_01v8 (gate pd) under a pfet_01v8_lvt diode
units XMPDI  2 p    16  1  2    qi   vdda pdi vdda
units XMPDIL 2 plvt 4   1  0.35 pdi  qi   pdi vdda
units XMPDV  5 p    2   1  2    qv   vdda pdv vdda
units XMPDVL 1 plvt 4   1  0.35 pdv  qv   pdv vdda
units XMPDC  2 p    100 10 2    qc   vdda pdc vdda
units XMPDCL 2 plvt 4   1  0.35 pdc  qc   pdc vdda

# --- Id DAC: base unit always on; bit i steers 2^i units to iref_id or vssa ---
units XMIB 1 p 16 1 2 iref_id vdda pdi vdda
for {set i 0} {$i < 4} {incr i} {
    set m [expr {1 << $i}]
    set nf [expr {$i < 2 ? 1 : $m / 2}]
    units XMI$i $m p 16 1 2 ki$i vdda pdi vdda
    lay::fet XSI$i plvt [expr {2 * $m}] $nf ki$i iref_id id${i}_n vdda up down 0.35
    lay::fet XDI$i plvt [expr {2 * $m}] $nf ki$i vssa    id${i}_p vdda up down 0.35
}

# --- Vc DAC: bit i steers 2^i units to ivc_nl when vc_i AND nl, else vssa ---
for {set i 0} {$i < 6} {incr i} {
    lassign [dict get $vsw $i] w nf
    units XMV$i [expr {1 << $i}] p 2 1 2 kv$i vdda pdv vdda
    lay::fet XSV$i plvt $w $nf kv$i ivc_nl g${i}_n vdda up down 0.35
    lay::fet XDV$i plvt $w $nf kv$i vssa   g${i}_p vdda up down 0.35
}

# --- linear-mode reference: 12 Id units to ivc_lin in linear mode ---
units XMLN 12 p 16 1 2 kl vdda pdi vdda
lay::fet XSLN plvt 24 6 kl ivc_lin nl_p vdda up down 0.35
lay::fet XDLN plvt 24 6 kl vssa    nl_n vdda up down 0.35

# --- fixed outputs, no switch in series ---
units XMLS 16 p 16  1  2 iref_ls vdda pdi vdda
units XMCG 16 p 100 10 2 iref_cg vdda pdc vdda

lay::route $pins
