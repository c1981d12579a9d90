# mixer4: layout of cells/mixer4.spice (4-phase passive current-mode mixer:
# eight nfet_01v8_lvt switches W=60 L=0.15 nf=12). Run inside Magic with the
# sky130A tech; sources layout/route.tcl (one row, metal3 channel tracks above
# and below).
#
# State (2026-12-16): drc(full) 0 errors; LVS against cells/mixer4.spice:
# circuits match uniquely, no property errors, pins equivalent (make
# layout-mixer4, about 4.5 s on 8 cores); bounding box 73.2 x 45.5 um =
# 3330 um2 (0.0033 mm2), most of it the eleven 3 um channel tracks.
#
# Body: plain p-substrate. The switches sit in the substrate, each in its own
# p-tap guard ring, and the pin vbn is those rings, i.e. the substrate (tie it
# to vssa at the top level, not to nis_gm's vbn_rf). Not a deep n-well pocket
# because mixer4 has no pin to bias a pocket's n-well ring: the n-well and the
# deep n-well would float, which LVS does not see (shared notes, TOOLS.md).
#
# Floorplan, left to right: S0P S1P S2P S3P | S3N S2N S1N S0N.
#  - each phase's two switches sit mirrored about the centre (positions k and
#    7-k), so all four phases have the same centroid along the row (a process
#    gradient shifts the four phases' Ron and gate delay alike) and the same
#    sum of distances from the LO pins;
#  - the rfp switches fill the left half, the rfn switches the right half,
#    mirror images; the rfp pin is at the left end of its track, the rfn pin at
#    the right end, so rfp -> S_kP and rfn -> S_kN are mirror images along
#    the tracks (rfn's track sits one pitch higher, see below);
#  - even source/drain columns (7 of 13, the outer ones) on rfp/rfn, up to the
#    top channel; odd columns on ip in qp qn, down to the bottom channel; gates
#    up to the LO tracks; guard rings (vbn) down. No net needs both channels,
#    so there is no route.tcl feedthrough (0.3 um metal2 and one via2 at
#    each end, too thin for the 3 mA of an rf or output net);
#  - the LO tracks and the four output tracks run the full width of the row
#    whatever the taps, so the four phases (and the four TIA inputs) see the
#    same track length and capacitance.
# Wide metal: every channel track is 3 um of metal3 (rfp/rfn carry ~3 mA DC,
# each output ~1.5 mA mean, up to 3 mA during its phase), at a 3.6 um pitch;
# one via1/via2 per source/drain column, 6-7 columns per device in parallel.
# What is not equal: the stacked tracks give the four phases' gate risers
# (metal1, 0.3 um) lengths one track pitch apart (lo3's 10.8 um longer than
# lo0's: ~4.5 ohm in series with 60 um of gate, ~0.3 ps, 0.1 deg at 0.9 GHz),
# and the rfn stubs are one pitch longer than the rfp stubs, the in stubs three
# pitches longer than the ip stubs (6-7 stubs in parallel: 0.2 and 0.75 ohm
# against Ron ~12 ohm; in current mode this series R barely moves the current
# split, but the loop per phase is equal, see the track order below).
# LO phase matching, estimate: an LO track is 3 um x ~70 um of metal3 (about
# 1 ohm end to end) driving ~0.15 pF of gate per phase: < 0.2 ps between the
# phases from tap position, < 0.1 deg at 0.9 GHz against the 1 deg budget.

source [file join [file dirname [info script]] route.tcl]

# the netlist's pin order (port numbers follow it)
set pins {rfp rfn ip in qp qn lo0 lo1 lo2 lo3 vbn}
# {name rf-net gate out-net}, in row order
set row {
    {XS0P rfp lo0 ip}
    {XS1P rfp lo1 qp}
    {XS2P rfp lo2 in}
    {XS3P rfp lo3 qn}
    {XS3N rfn lo3 qp}
    {XS2N rfn lo2 ip}
    {XS1N rfn lo1 qn}
    {XS0N rfn lo0 in}
}
# pins at the right end of their track (the mirror of the left half)
set rightpins {rfn}

set lay::tw 3.0
set lay::tp 3.6

lay::begin mixer4
foreach d $row {
    lassign $d X rf g out
    lay::fet $X nlvt 60 12 $rf $out $g vbn up down 0.15
}
# track order (the order of first use in the requests decides it): top, from
# the row up: rfp rfn lo0 lo1 lo2 lo3; bottom, from the row down: ip qp qn in
# vbn. Each phase's two switches then reach tracks whose levels add up to the
# same sum (rfp+rfn on one side; ip+in = qp+qn = 0+3 = 1+2 on the other), so
# the loop rfp -> out -> ... -> rfn has the same metal2 stub length in all four
# phases; vbn (no current) is the farthest.
set first {}
foreach {dir nets} {up {rfp rfn lo0 lo1 lo2 lo3} down {ip qp qn in vbn}} {
    foreach n $nets {
        foreach r $lay::req { if {[lindex $r 0] eq $dir && [lindex $r 1] eq $n} { lappend first $r; break } }
    }
}
set rest [lmap r $lay::req {expr {$r in $first ? [continue] : $r}}]
set lay::req [concat $first $rest]
lay::route {}

# the track of each net (route.tcl keeps the top ones in lay::ytop; the bottom
# channel is laid out the same way: one track per net, in order of first use)
set bn {}
foreach r $lay::req {
    lassign $r dir net
    if {$dir eq "down" && $net ni $bn} { lappend bn $net }
}
set i 0
foreach n $bn { set ybot($n) [expr {$lay::bot - 1.5 - $i * $lay::tp}]; incr i }
# the row's right end (the last device box; no feedthroughs here)
set xr [expr {$lay::cursor - $lay::gap}]
set h [expr {$lay::tw / 2.0}]
proc ytrack {n} {
    if {[info exists ::lay::ytop($n)]} { return $::lay::ytop($n) }
    return $::ybot($n)
}
# full-width tracks: LO phases, outputs and vbn from -1 to the right end; rfp
# from its left pin to the centre of the row (its switches fill the left half),
# rfn, the mirror, from the centre to its right pin
foreach n {lo0 lo1 lo2 lo3 ip in qp qn vbn} {
    lay::rect metal3 -1.3 [expr {[ytrack $n] - $h}] [expr {$xr + 0.3}] [expr {[ytrack $n] + $h}]
}
lay::rect metal3 -1.3 [expr {[ytrack rfp] - $h}] [expr {$xr / 2.0}] [expr {[ytrack rfp] + $h}]
lay::rect metal3 [expr {$xr / 2.0}] [expr {[ytrack rfn] - $h}] [expr {$xr + 1.3}] [expr {[ytrack rfn] + $h}]
# pins, in the netlist's order, at the end of their track
set idx 1
foreach p $pins {
    set y [ytrack $p]
    if {$p in $rightpins} {
        lay::setbox [expr {$xr + 0.7}] [expr {$y - $h}] [expr {$xr + 1.3}] [expr {$y + $h}]
    } else {
        lay::setbox -1.3 [expr {$y - $h}] -0.7 [expr {$y + $h}]
    }
    label $p c metal3
    port make $idx
    incr idx
}
