# tia: layout of cells/tia.spice (differential transimpedance amplifier, one IF
# channel), analog supply vdda/vssa only. Run inside Magic with the sky130A
# tech; sources layout/route.tcl (one row, metal3 channel tracks above and below).
#
# State (2026-12-16): drc(full) 0 errors; LVS against cells/tia.spice (the
# 60-device class-AB netlist): circuits match uniquely, no property errors, pins
# equivalent (make layout-tia, about 11 s: build+drc 7 s, extract 3 s);
# bounding box 999.5 x 253.3 um = 0.253 mm2. The 84 MiM units (30 x 30) take
# about 60 % of the row; the rest is the two 24 um channels and the devices.
#
# Row height: the bias filters' xhigh_po l=200 resistors stand ~205 um tall, so
# the MiM arrays are columns of up to 6 x (30 x 30 um) (one generator call with
# ny, plates joined by the generator), and the gate-cap stacks (W=10 L=10 m=)
# are rows of one generator call (lay::fetm), up to 16 per stack. The wide
# devices (XMSP W=96 nf=16, XMS W=48, XMOP W=40, XMON W=20) are folded the same
# way: m rows of nf = 2..4 in one guard ring (e.g. XMSP1 = 4 x W=24 nf=4), which
# netgen merges into the netlist's single device (W summed); one row of 16
# fingers would cost ~35 um of row length per device. A netlist
# MiM of m = k is ceil(k/6) columns, each with ny units: k parallel 30 x 30
# devices in the extraction, which netgen merges back into m = k.
#
# Floorplan, left to right (the two halves of the differential circuit are
# mirror images about the input pair; a "half" is one feedback loop: inp, outn
# and x1p on the left, inn, outp and x1n on the right):
#   bias: XRB XMNB, the nbias / nbab filters, vref divider + its cap;
#   left half, outside in: CIN (15 of its 30 units), CIP, CS1, XRI1, XMS1, XRD1,
#     XMSP1, CF1, XRF1, XRS2, XMOP, XMON, XRAB1, XCAB1, XRZ1, XCC1, XMP2;
#   centre: the input pair split into halves (W=10 nf=2 each) and placed
#     XM1a XM2a XMT XM2b XM1b: both devices have the same centroid (1-D common
#     centroid about the tail), netgen merges the halves (W summed);
#   right half, the mirror: XMP1, XCC2, XRZ2 ... CIM, CIN (the other 15);
#   shared, at the right end: output CMFB, the input CM OTA and its cap CE.
# Rf/Cf, the output stages and the CM sources/sinks of the two halves are
# the same devices at mirrored positions, so both loops see the same geometry.

source [file join [file dirname [info script]] route.tcl]

set pins {inp inn outp outn vdda vssa}

# MiM: m units of 30 x 30 as columns of up to 6 (name_1, name_2 ...);
# order 1 or -1 gives the columns' order (the mirror half reverses them)
set mimmax 6
proc mims {name m ntop nbot {w 30}} {
    set cols {}
    set k 0
    while {$m > 0} {
        set n [expr {min($::mimmax, $m)}]
        lappend cols [list ${name}_[incr k] $n]
        incr m -$n
    }
    return $cols
}
proc mimcols {cols ntop nbot {w 30}} {
    foreach c $cols {
        lassign $c X n
        lay::mim $X $w $w $ntop $nbot ny $n
    }
}
# gate caps W=10 L=10 m units: stacks of up to 16 rows (one generator call each)
proc gcap {name type m g body} {
    set k 0
    while {$m > 0} {
        set n [expr {min(16, $m)}]
        lay::fetm ${name}_[incr k] $type 10 1 $n $body $body $g $body up down 10
        incr m -$n
    }
}
proc xres {X l t b} { lay::res $X sky130_fd_pr__res_xhigh_po_0p69 [list l $l] $t $b vssa }
proc hres {X l t b} { lay::res $X sky130_fd_pr__res_high_po_0p69 [list l $l] $t $b vssa }

lay::begin tia

# --- bias ---
xres XRB 19 vdda nbr
lay::fet XMNB n 2 1 nbr vssa nbr vssa up down 1
xres XRNF 200 nbr nbias
gcap XCNF n 8 nbias vssa
xres XRNF2 200 nbr nbab
gcap XCNF2 n 4 nbab vssa
xres XRV1 150 vdda vref
xres XRV2 150 vref vssa
gcap XCV n 20 vref vssa

# --- left half (inp, outn, x1p), outside in ---
set cinA [mims XCIN_a 15 inp inn]
mimcols $cinA inp inn
mimcols [mims XCIP 3 inp vssa] inp vssa
mimcols [mims XCS1 10 inp vsink] inp vsink
xres XRI1 30 inp vicm
lay::fetm XMS1 n 12 2 4 ds1 inp vsink vssa down up 1
hres XRD1 0.6 ds1 vssa
lay::fetm XMSP1 p 24 4 4 vdda inp psrc vdda down up 1
mimcols [mims XCF1 11 inp outn] inp outn
hres XRF1 16 inp outn
xres XRS2 30 outn vcms
lay::fetm XMOP p 10 2 4 vdda outn x1p vdda down up 1
lay::fetm XMON n 10 2 2 vssa outn ngn vssa down up 1
xres XRAB1 60 ngn nbab
mimcols [mims XCAB1 2 x1p ngn] x1p ngn
hres XRZ1 2 x1p cz1
lay::mim XCC1 22 22 cz1 outn
lay::fet XMP2 p 10 2 vdda x1p vcmfb vdda down up 1

# --- centre: input pair, common centroid about the tail ---
lay::fet XM1a nlvt 10 2 tail x1n inp vssa down up 0.5
lay::fet XM2a nlvt 10 2 tail x1p inn vssa down up 0.5
lay::fet XMT n 10 1 tail vssa nbias vssa down down 1
lay::fet XM2b nlvt 10 2 tail x1p inn vssa down up 0.5
lay::fet XM1b nlvt 10 2 tail x1n inp vssa down up 0.5

# --- right half (inn, outp, x1n), the mirror ---
lay::fet XMP1 p 10 2 vdda x1n vcmfb vdda down up 1
lay::mim XCC2 22 22 cz2 outp
hres XRZ2 2 x1n cz2
mimcols [lreverse [mims XCAB2 2 x1n ngp]] x1n ngp
xres XRAB2 60 ngp nbab
lay::fetm XMON2 n 10 2 2 vssa outp ngp vssa down up 1
lay::fetm XMOP2 p 10 2 4 vdda outp x1n vdda down up 1
xres XRS1 30 outp vcms
hres XRF2 16 inn outp
mimcols [lreverse [mims XCF2 11 inn outp]] inn outp
lay::fetm XMSP2 p 24 4 4 vdda inn psrc vdda down up 1
hres XRD2 0.6 ds2 vssa
lay::fetm XMS2 n 12 2 4 ds2 inn vsink vssa down up 1
xres XRI2 30 inn vicm
mimcols [lreverse [mims XCS2 10 inn vsink]] inn vsink
mimcols [mims XCIM 3 inn vssa] inn vssa
mimcols [lreverse [mims XCIN_b 15 inp inn]] inp inn

# --- shared: output CMFB, input CM OTA ---
lay::fet XMCT n 4 1 ctail vssa nbias vssa up down 1
lay::fet XMC1 nlvt 4 1 vcmfb ctail vcms vssa up down 0.5
lay::fet XMC2 nlvt 4 1 cdr ctail vref vssa up down 0.5
lay::fet XMCD p 4 1 vcmfb vdda vcmfb vdda up down 1
lay::fet XMCD2 p 4 1 cdr vdda cdr vdda up down 1
lay::fetm XMET n 6 1 2 etail vssa nbias vssa up down 1
lay::fet XME1 nlvt 20 4 edia etail vicm vssa up down 1
lay::fet XME2 nlvt 20 4 vsink etail vref vssa up down 1
lay::fet XMED plvt 20 4 edia vdda edia vdda up down 1
lay::fet XMEM plvt 20 4 vsink vdda edia vdda up down 1
mimcols [mims XCE 1 vsink vssa] vsink vssa
# class AB: vsink -> XMQ -> XQP1/XQP2 -> the sources' diode XQD (psrc), I_r from XQR
lay::fet XMQ n 4 1 pq dq vsink vssa up down 1
hres XRQ 3 dq vssa
lay::fet XQP1 p 4 1 pq vdda pq vdda up down 1
lay::fet XQP2 p 4 1 psrc vdda pq vdda up down 1
lay::fet XQR n 6 1 psrc vssa nbias vssa up down 1
lay::fet XQD p 8 1 psrc vdda psrc vdda up down 1

lay::route $pins
