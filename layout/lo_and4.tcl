# lo_and4: layout of cells/lo_and4.spice (four NOR gates with two-inverter
# drivers, 25% LO phases), LO supply vddlo/vsslo only.
# Run inside Magic with the sky130A tech; sources layout/route.tcl.
#
# The four gates are laid out as four identical slices in one row, in the
# order lo0 lo1 lo2 lo3: each slice sees the same neighbours, wiring pattern
# and track lengths up to its position, so the four paths stay alike (their
# delay mismatch is half of the I/Q error budget).

source [file join [file dirname [info script]] route.tcl]

# --- parameters: the netlist's devices, slice by slice ---
#   {name type W nf evencols oddcols gate body}
# the series pfets put their shared node (m_k) on the odd columns, which go
# down on both pfets: m_k stays in the bottom channel (when one pfet sent it up
# it got a feedthrough at the far end of the row: 27-75 fF of wiring per m_k at
# pex, 8-9 fF now)
set pins {i q ib qb lo0 lo1 lo2 lo3 vddlo vsslo}
# device sizes {W nf} as in cells/lo_and4.spice (W total, um); the driver nfet
# XD<k>N is drawn literally at 18 6: the planted layout fault and4_open
# (faults/layout_fault.tcl) edits that text
array set sz {
    norp {12 6}
    norn {4 2}
    bufp {12 6}
    bufn {6 3}
    drvp {40 20}
}
set slices {
    {0 ib q}
    {1 qb ib}
    {2 i qb}
    {3 q i}
}

lay::begin lo_and4
foreach s $slices {
    lassign $s k rise fall
    # NOR: series pfets vddlo - m_k - n_k, parallel nfets n_k - vsslo
    lay::fet XR${k}P2 p {*}$sz(norp) vddlo m$k $fall vddlo up down
    lay::fet XR${k}P1 p {*}$sz(norp) n$k   m$k $rise vddlo up   down
    lay::fet XR${k}N1 n {*}$sz(norn) n$k   vsslo $rise vsslo up down
    lay::fet XR${k}N2 n {*}$sz(norn) n$k   vsslo $fall vsslo up down
    # driver: two inverters
    lay::fet XB${k}P  p {*}$sz(bufp) p$k   vddlo n$k vddlo up down
    lay::fet XB${k}N  n {*}$sz(bufn) p$k   vsslo n$k vsslo up down
    lay::fet XD${k}P  p {*}$sz(drvp) lo$k vddlo p$k vddlo up down
    lay::fet XD${k}N  n 18 6  lo$k vsslo p$k vsslo up down
}
lay::route $pins
