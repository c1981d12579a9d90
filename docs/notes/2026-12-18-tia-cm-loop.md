# The TIA's input common-mode loop: revision A and the redraw to revision B

Date: 2026-12-18. Issue served: 31 (a receiver that settles within a
microsecond).

A dated note: its figures may be superseded. The TIA's current report is
`docs/tia.md`.

## Why revision A was redrawn

nis_gm's DC output currents are not balanced: each TIA input has to source a
net current into the mixer, and that current depends on the corner and on the
blocker (revision A's notes: about +240 uA at tt 27, -90 uA at fs 27, more
than +370 uA at sf 27; the linear run with the 0 dBm blocker asks about
140 uA more than the nonlinear one). Revision A held the inputs with a fixed
PMOS source (~370 uA, W=96 L=2 from pbias) and NMOS sinks set by a
5-transistor OTA with a 2.5 uA tail, through 18 pF feed-forward caps. That loop
slewed and integrated slowly (time constant about 4 us in the receiver; the
receiver's settling is in `docs/rx.md`) and at ss 85 with the blocker it ran
out of range (sinks off, inputs at 0.77 V instead of 0.855). Every SIR and
gain figure then needed a committed warm start made by a 20 us cold run.

## What changed, revision A to revision B

(`cells/tia.spice`, "input common-mode current loop (rev B)")

| part | revision A | revision B | why |
|---|---|---|---|
| error amplifier tail XMET | W=1 L=4 (2.5 uA) | W=12 L=1 nf=2 (about 95 uA at tt 27) | neither slewing (tail / 38 pF at vsink) nor the integral rate gm_e / (C_s + C_v) slow |
| pair XME1/2, loads XMED/XMEM | W=2 L=1 | W=20 L=1 nf=4 | gm_e 0.63 mS at tt; the tail out of triode |
| PMOS sources XMSP1/2 | W=96 L=2, gate pbias (fixed) | W=96 L=1, gate psrc (the loop's) | class AB: the sources move against the sinks |
| class-AB path | none | XMQ (W=4, 3 um high-po) -> XQP1/XQP2 -> diode XQD (W=8) fed I_r - I_q, I_r = 60 uA from XQR (W=6) | sources = 12 (I_r - I_q), sinks follow vsink: range both ways |
| sink degeneration XRD1/2 | high-po l=1 | high-po l=0.6 | more sink gm, less headroom used |
| XCE (vsink to vssa) | 2 units | 1 unit | vsink's own capacitance down |
| XCS (input to vsink) | 10 units each | unchanged | the proportional path |
| pbias branch (XMNP, XMPB, XRPF, XCPF) | 40 uA | removed | no fixed source left to bias |

## Revision A in the same small-signal model

In the model of `docs/tia.md` (Small-signal model): gm_e about 40 uS and
C_v + C_s about 38 pF give K_i / C about 20 times smaller, a slow pole near
1e6 rad/s (1 us), and its 2.5 uA tail slewed vsink at 0.07 V/us.

## Cost against revision A

Supply current of the receiver's vdda (i_rf, the worst of the SIR runs, the
linear run with the 0 dBm blocker; make rx-tune's table-code runs,
2026-12-18) against revision A (make test of 8987a7c): tt 27 9.21 against
8.96 mA, ss 85 8.54 against 8.11 mA, ff -40 10.44 against 10.33 mA.
Revision A's pbias branch (2 x 40 uA) is gone, the error amplifiers' tails
(2 x 95 uA) and XQR/XMQ (2 x about 95 uA) are new.

Area: `layout/tia.tcl` adds six small devices and the wider OTA and drops one
MiM unit, the pbias filter's eight gate-cap units and its l=200 resistor
(rx_top's area: `docs/datasheet.md`, `docs/rx.md`).
