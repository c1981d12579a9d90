# nis_gm: layout of cells/nis_gm.spice (the NIS transconductor), analog supply
# vdda/vssa only. Run inside Magic with the sky130A tech; sources
# layout/route.tcl (placement in one row, metal3 channel tracks above and below).
#
# State (2026-12-17): drc(full) 0 errors; LVS against cells/nis_gm.spice:
# circuits match uniquely, no property errors, pins equivalent; deep n-well
# check PASS (make layout-nis_gm, about 20 s). The floorplan is still one row
# (with the 64 um MiMs in it), but laid out for the RF paths (below), after
# docs/notes/2026-12-16-pex-first-extraction.md found the first one-row layout losing S11 (-16.9 -> -4.5 dB), NF
# and the zig-zag to ~177 ohm of 0.5 um metal3 between the rfp pin and the CG
# devices, R on the tail nodes and long parallel channel tracks.
#
# Order in the row, left to right (the pins are at the left edge):
#   RF, each group in its own deep n-well pocket (lay::dnw_begin/dnw_end):
#     the CG replica NMOS (body = its source rr), the two NMOS CG devices (body =
#     source rfp / rfn, so each needs an isolated p-well of its own), the PMOS
#     pocket (the two CG PMOS, replica PMOS, PMOS offset pairs; n-well =
#     vbp_rf) and the NMOS pocket (NMOS offset pairs; p-well = vbn_rf). The
#     n-well rings of the NMOS pockets are tied to vbp_rf (the RF n-well bias).
#   the gate delay resistors (next to the pairs: the pair-gate nets stay
#     short), the level-shift high_po resistors, the feedthroughs of the eight
#     gate-copy nets, the tail sources (drains on the tail bars);
#   the tail degeneration resistors and C_M, the level-shift and Vc mirrors,
#     the eight 64 x 64 um level-shift MiM bypasses (p and n side
#     alternating), the Id reference.
# RF routing (layout/route.tcl options, unused by the other cells):
#   rfp rfn stp stn (above the row) and sbp sbn (below) are 2 um metal3 bars
#   close to the devices (lay::strap), reached by short stubs with via1 along
#   every source/drain strip (lay::v1long) and via2 along the bar width; 4 um
#   (RF) and 2 um (tails) metal4 risers (lay::riser) join the bars to the
#   channel tracks. rfp and rfn take the innermost top tracks (lay::tfirst),
#   2 um wide from the pin to the riser, and keep 1 um clear either side; the
#   gate-copy tracks 0.5 um (lay::tpad).
# Offset pairs: each pair (two devices sharing a source, e.g. XMPA1/XMPA2 on stp)
# is split into halves of nf = 16 and placed A B B A, so both devices of the pair
# have the same centroid along the row (1-D common centroid) and see the same
# neighbours; netgen merges the parallel halves (W summed, nf ignored) back into
# the netlist's W = 160 nf = 32 device. Finger-level interdigitation would need
# drawing the devices by hand instead of the kit's generator.

source [file join [file dirname [info script]] route.tcl]

set pins {rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin}

lay::begin nis_gm

# --- RF group first, next to the pins (rfp/rfn enter at the left edge) ---
# Straps (layout/route.tcl lay::strap): the RF input and tail nets do not run
# in the channel across the row on 0.5 um tracks (that cost ~177 ohm between
# the rfp pin and the CG devices, docs/notes/2026-12-16-pex-first-extraction.md); their stubs end on 3 um metal3
# bars just above (rfp rfn stp stn) and below (sbp sbn) the devices, and
# 4 um metal4 risers tie the bars to the channel tracks (the pins, the MiMs,
# the C_M). The bar centres are 4 um apart; the devices stand 3.6 um high.
set xrf0 $lay::cursor
# via1 along every source/drain strip of the RF devices (one cut per strip
# otherwise): less series R at the CG terminals and on the tail nodes
set lay::v1long 1
# CG replica NMOS: body = source rr. Its pocket's isolated p-well is net rr,
# not a pin: placed in a parent (rx_top), Magic's hierarchical extraction
# merges every isolated p-well of a subcell with a copy in the parent and so
# gives nis_gm a port rr that nothing in the parent touches (nis_gm alone in
# an empty parent does the same); flow/layout_check.tcl takes such an
# unconnected, unlabelled port out before netgen. The rfp, rfn and vbn_rf
# pockets' p-wells are pins anyway.
lay::dnw_begin
lay::fet XMRCN nlvt 8 2 iref_cg rr iref_cg rr up down 0.15
lay::dnw_end n vbp_rf
set xr(rfp) [expr {$lay::cursor - 0.5}]
# NMOS CG devices: body = source (rfp / rfn), one pocket each; source and drain
# both up, onto the rfp/rfn and stp/stn bars
foreach {X d s} {XMCGNP stp rfp  XMCGNN stn rfn} {
    lay::dnw_begin
    lay::fet $X nlvt 80 16 $s $d iref_cg $s up up 0.15
    lay::dnw_end n vbp_rf
}
# PMOS pocket: n-well = vbp_rf; the two CG PMOS first (source up to the rfp /
# rfn bar, drain down to the sbp / sbn bar), then the replica and the pairs
lay::dnw_begin
lay::fet XMCGPP plvt 240 48 rfp sbp vssa vbp_rf up down 0.35
lay::fet XMCGPN plvt 240 48 rfn sbn vssa vbp_rf up down 0.35
set xrfn1 $lay::cursor
lay::fet XMRCP plvt 24 6 rr vssa vssa vbp_rf up down 0.35
# PMOS offset pairs, A B B A: {A drain A gate, B drain B gate, source}
foreach {X1 d1 g1 X2 d2 g2 s} {
    XMPA1 outp pap_xmpa1 XMPA2 outn pbn_xmpa2 stp
    XMPB1 outp pbp_xmpb1 XMPB2 outn pan_xmpb2 stn
} {
    lay::fet ${X1}_1 plvt 80 16 $d1 $s $g1 vbp_rf up up 0.35
    lay::fet ${X2}_1 plvt 80 16 $d2 $s $g2 vbp_rf up up 0.35
    lay::fet ${X2}_2 plvt 80 16 $d2 $s $g2 vbp_rf up up 0.35
    lay::fet ${X1}_2 plvt 80 16 $d1 $s $g1 vbp_rf up up 0.35
}
lay::dnw_end p
# NMOS pocket: p-well = vbn_rf
lay::dnw_begin
foreach {X1 d1 g1 X2 d2 g2 s} {
    XMNA1 outp nbp_xmna1 XMNA2 outn nan_xmna2 sbp
    XMNB1 outp nap_xmnb1 XMNB2 outn nbn_xmnb2 sbn
} {
    lay::fet ${X1}_1 nlvt 80 16 $d1 $s $g1 vbn_rf up down 0.15
    lay::fet ${X2}_1 nlvt 80 16 $d2 $s $g2 vbn_rf up down 0.15
    lay::fet ${X2}_2 nlvt 80 16 $d2 $s $g2 vbn_rf up down 0.15
    lay::fet ${X1}_2 nlvt 80 16 $d1 $s $g1 vbn_rf up down 0.15
}
lay::dnw_end n vbp_rf
# gate delay resistors (generic poly w 2 l 12) right after the pairs: their
# outputs, the pair gates, stay short
foreach {X t b} {XRGPA1 pap pap_xmpa1  XRGPA2 pbn pbn_xmpa2  XRGPB1 pbp pbp_xmpb1
                 XRGPB2 pan pan_xmpb2  XRGNA1 nbp nbp_xmna1  XRGNA2 nan nan_xmna2
                 XRGNB1 nap nap_xmnb1  XRGNB2 nbn nbn_xmnb2} {
    # the pair-gate end up (the gates leave upward), the input end down
    lay::res $X sky130_fd_pr__res_generic_po {w 2 l 12} $b $t vssa
}

# level-shift resistors: 4 kohm high_po 0.69 um, body vssa
foreach {X t b} {XRPAP rfp pap  XRPBP rfp pbp  XRNAP rfp nap  XRNBP rfp nbp
                 XRPAN rfn pan  XRPBN rfn pbn  XRNAN rfn nan  XRNBN rfn nbn} {
    lay::res $X sky130_fd_pr__res_high_po_0p69 {l 8.5} $t $b vssa
}
# the eight gate-copy nets reach the bottom channel only here (delay and
# level-shift resistors): their feedthroughs to the top (mirrors, MiMs) right
# here, not at the row's far end
foreach n {pap pbp nap nbp pan pbn nan nbn} x [lay::feedgap 8] { set lay::feedx($n) $x }
# tail sources (drains on the bars); their degeneration resistors (51 um
# tall) after them, outside the bars
set xt0 $lay::cursor
foreach {X d s} {XMTSP stp tsp  XMTSN stn tsn} {
    # nf even: the outer columns are the source (degeneration) side
    lay::fet $X plvt 160 32 $s $d pbias vdda down up 0.35
}
foreach {X d s} {XMBSP sbp bsp  XMBSN sbn bsn} {
    lay::fet $X n 160 32 $s $d iref_id vssa up down 0.25
}
set xrf1 $lay::cursor
set lay::v1long 0
foreach {R s} {XRTSP tsp  XRTSN tsn} {
    lay::res $R sky130_fd_pr__res_generic_po {w 16 l 45} vdda $s vssa
}
foreach {R s} {XRBSP bsp  XRBSN bsn} {
    lay::res $R sky130_fd_pr__res_generic_po {w 16 l 15} $s vssa vssa
}
lay::mim XCMT 5 5 stp stn
lay::mim XCMB 5 5 sbp sbn

set wb 2.0
lay::strap rfp up    6.5 $wb $xrf0 $xrf1
lay::strap rfn up   10.5 $wb $xrf0 $xrf1
lay::strap stp up   14.5 $wb $xrf0 $xrf1
lay::strap stn up   18.5 $wb $xrf0 $xrf1
lay::strap sbp down -6.5 $wb $xrf0 $xrf1
lay::strap sbn down -10.5 $wb $xrf0 $xrf1
# the RF input: 4 um risers at the left end of the bars, the innermost
# tracks with room around them for the 2 um stretch from the pin to the
# riser (drawn after the routing); beyond the risers the tracks only feed the
# MiM bypasses. The gate-copy nets get the same room: their tracks run side
# by side over the MiMs, and their coupling is what the copies lose
foreach n {rfp rfn} { set lay::tpad($n) 1.0 }
foreach n {pap pbp nap nbp pan pbn nan nbn} { set lay::tpad($n) 0.5 }
lay::riser rfp [expr {$xr(rfp) + 3.0}] 4.0 up
lay::riser rfn [expr {$xr(rfp) + 8.0}] 4.0 up
# the tail bars to their tracks (C_M, the tail sources' far side), by the tail sources
foreach {n k} {stp 0 stn 1 sbp 2 sbn 3} {
    lay::riser $n [expr {$xt0 - 4.0 - 4.0 * $k}] 2.0 up
}

# --- the mirrors, then the MiM bypasses; the 64 um MiMs last, they are the
# longest stretch of the row ---
# --- level-shift and Vc mirrors: {name type W nf d g s/body}, L = 1 ---
foreach {X type w nf d g s} {
    XMLS0 n 8 2 iref_ls iref_ls vssa   XMLSQ n 8 2 vpls iref_ls vssa
    XMLSP p 16 2 vpls vpls vdda        XMLSE p 8 1 nap vpls vdda
    XMLSF p 8 1 nbp vpls vdda          XMLSG p 8 1 nan vpls vdda
    XMLSH p 8 1 nbn vpls vdda
    XMLSA n 3 1 pap iref_ls vssa       XMLSB n 3 1 pbp iref_ls vssa
    XMLSC n 3 1 pan iref_ls vssa       XMLSD n 3 1 pbn iref_ls vssa
    XMVN0 n 4 1 ivc_nl ivc_nl vssa     XMVNA n 4 1 pap ivc_nl vssa
    XMVNB n 4 1 nap ivc_nl vssa        XMVNC n 4 1 pan ivc_nl vssa
    XMVND n 4 1 nan ivc_nl vssa        XMVNQ n 4 1 vpnl ivc_nl vssa
    XMVP0 p 8 1 vpnl vpnl vdda         XMVPA p 8 1 pbp vpnl vdda
    XMVPB p 8 1 nbp vpnl vdda          XMVPC p 8 1 pbn vpnl vdda
    XMVPD p 8 1 nbn vpnl vdda
    XMLN0 n 4 1 ivc_lin ivc_lin vssa   XMLNA n 4 1 pbp ivc_lin vssa
    XMLNB n 4 1 nbp ivc_lin vssa       XMLNC n 4 1 pbn ivc_lin vssa
    XMLND n 4 1 nbn ivc_lin vssa       XMLNQ n 4 1 vplin ivc_lin vssa
    XMLP0 p 8 1 vplin vplin vdda       XMLPA p 8 1 pap vplin vdda
    XMLPB p 8 1 nap vplin vdda         XMLPC p 8 1 pan vplin vdda
    XMLPD p 8 1 nan vplin vdda
} {
    # l as "1.000": with l "1" the kit generator names w 4 nf 1 and w 8 nf 2
    # alike (the same cell, pfet_01v8_94PS3T), and the second device is lost
    lay::fet $X $type $w $nf $d $s $g $s up down 1.000
}

# --- passives: level-shift MiM bypasses (top plate on the input) ---
# p and n side alternate, so the rfp and rfn tracks are alike
foreach {X t b} {XCPAP rfp pap  XCPAN rfn pan  XCPBP rfp pbp  XCPBN rfn pbn
                 XCNAP rfp nap  XCNAN rfn nan  XCNBP rfp nbp  XCNBN rfn nbn} {
    # the kit's generator stops at 30 x 30 um unless told (wmax/lmax); there is
    # no DRC limit on the MiM size, so the netlist's single 64 x 64 device is drawn
    lay::mim $X 64 64 $t $b wmax 64 lmax 64
}
# --- Id reference, degenerated by kit poly ---
lay::fet XMRI  n 4 1 iref_id rib  iref_id vssa up down 0.25
lay::res XRRI  sky130_fd_pr__res_generic_po {w 0.4 l 15} rib vssa vssa
lay::fet XMRIP n 4 1 pbias rib2 iref_id vssa up down 0.25
lay::res XRRIP sky130_fd_pr__res_generic_po {w 0.4 l 15} rib2 vssa vssa
lay::fet XMPD  plvt 4 1 pbias rit pbias vdda up down 0.35
lay::res XRRT  sky130_fd_pr__res_generic_po {w 0.4 l 45} vdda rit vssa

set lay::tfirst {rfp rfn}
lay::route $pins
foreach {n x} [list rfp [expr {$xr(rfp) + 5.0}] rfn [expr {$xr(rfp) + 10.0}]] {
    lay::rect metal3 -1.3 [expr {$lay::ytop($n) - 1.0}] $x [expr {$lay::ytop($n) + 1.0}]
}
