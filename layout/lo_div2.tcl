# lo_div2: layout of cells/lo_div2.spice (clock input with termination, AC
# coupling and self-biased stages; two static differential latches in a ring),
# LO supply vddlo/vsslo only. Run inside Magic with the sky130A tech; sources
# layout/route.tcl (placement in one row, metal3 channel tracks above and below).
#
# Order in the row, left to right:
#   MiM coupling caps, termination, bias resistors (the large passives at the
#   clock pins' end, away from the latches);
#   clock path: the ckp side and the ckn side as mirror images about the middle
#   of the clock block, so both sides see the same neighbours;
#   latch A, then latch B: each latch is mirror-symmetric about its keeper,
#   true side (i / q) left, complement (ib / qb) right, keepers in the middle;
#   the two start-up leakers, a matched pair.

source [file join [file dirname [info script]] route.tcl]

set pins {ckp ckn i q ib qb vddlo vsslo}

lay::begin lo_div2

# --- passives: {name}, nets as in the netlist ---
# the termination's ends are the two clock pins; the MiM top plate is on the pin
lay::mim XCP 20 20 ckp ap
lay::mim XCN 20 20 ckn an
lay::res XRT  sky130_fd_pr__res_generic_po {w 4 l 8.3} ckp ckn vsslo
lay::res XRFP sky130_fd_pr__res_xhigh_po_0p35 {l 7} ap bp vsslo
lay::res XRFN sky130_fd_pr__res_xhigh_po_0p35 {l 7} an bn vsslo

# --- clock path: {name type W nf out in}; every stage is out = inverter(in),
# the p device with its source on vddlo, the n device on vsslo ---
set ckp_side {
    {XM1P p 6 2 bp ap}   {XM1N n 2 1 bp ap}
    {XM3P p 6 2 cp bp}   {XM3N n 2 1 cp bp}
    {XM6P p 1.5 1 cp cn} {XM6N n 0.5 1 cp cn}
    {XM8P p 24 8 ckb cp} {XM8N n 8 4 ckb cp}
    {XM9P p 9 4 ckb ck}  {XM9N n 3 2 ckb ck}
}
set ckn_side {
    {XM2P p 6 2 bn an}   {XM2N n 2 1 bn an}
    {XM4P p 6 2 cn bn}   {XM4N n 2 1 cn bn}
    {XM5P p 1.5 1 cn cp} {XM5N n 0.5 1 cn cp}
    {XM7P p 24 8 ck cn}  {XM7N n 8 4 ck cn}
    {XM10P p 9 4 ck ckb} {XM10N n 3 2 ck ckb}
}
proc inv {d} {
    lassign $d name type w nf out in
    set rail [expr {$type eq "p" ? "vddlo" : "vsslo"}]
    # nf odd: the outer columns are the output; nf even: the outer columns are the rail
    if {$nf % 2} {
        lay::fet $name $type $w $nf $out $rail $in $rail up down
    } else {
        lay::fet $name $type $w $nf $rail $out $in $rail down up
    }
}
foreach d $ckp_side { inv $d }
foreach d [lreverse $ckn_side] { inv $d }

# --- latches: clocked inverter stacks {p_rail p_clk n_clk n_rail} per side ---
# stack: rail device (gate = data, drain = mid node), clock device (source =
# mid node, drain = out); the mid node goes down, the outputs go up
proc stack {name type w nf mid out d rail} {
    # rail device: even columns rail (down) ... the mid node on odd columns goes down too
    lay::fet $name $type $w $nf $mid $rail $d $rail down down
}
proc latch {X ck ckb dn dp o ob} {
    # true side: out o from data dn
    set m [string tolower $X]
    lay::fet ${X}P1 p 15 6 vddlo ${m}p1 $dn vddlo down down
    lay::fet ${X}P2 p 15 6 ${m}p1 $o $ckb vddlo down up
    lay::fet ${X}N2 n 6 3 $o ${m}n1 $ck vsslo up down
    lay::fet ${X}N1 n 6 3 vsslo ${m}n1 $dn vsslo down down
    # keepers of the true side (drive o from ob), then of the complement side
    lay::fet ${X}K3 p 4.5 9 $o vddlo $ob vddlo up down
    lay::fet ${X}K4 n 3.78 9 $o vsslo $ob vsslo up down
    lay::fet ${X}K2 n 3.78 9 $ob vsslo $o vsslo up down
    lay::fet ${X}K1 p 4.5 9 $ob vddlo $o vddlo up down
    # complement side: out ob from data dp, mirror order
    lay::fet ${X}N3 n 6 3 vsslo ${m}n3 $dp vsslo down down
    lay::fet ${X}N4 n 6 3 $ob ${m}n3 $ck vsslo up down
    lay::fet ${X}P4 p 15 6 ${m}p3 $ob $ckb vddlo down up
    lay::fet ${X}P3 p 15 6 vddlo ${m}p3 $dp vddlo down down
}
# latch A: transparent while ck high, data q (true side) / qb; outputs i / ib
latch XA ck ckb q qb i ib
# latch B: transparent while ckb high, data ib / i; outputs q / qb
latch XB ckb ck ib i q qb

# --- start-up leakers: same device, same junctions on i and ib ---
lay::fet XLKI n 0.42 1 i vsslo vsslo vsslo up down
lay::fet XLKB n 0.42 1 ib vddlo vsslo vsslo up down

lay::route $pins
