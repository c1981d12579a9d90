# The TIA's input common-mode loop, revision B (issue 31, 2026-12-18)

## Why it was redrawn

nis_gm's DC output currents are not balanced: each TIA input has to source a
net current into the mixer, and that current depends on the corner and on the
blocker (revision A's notes: about +240 uA at tt 27, -90 uA at fs 27, more
than +370 uA at sf 27; the linear run with the 0 dBm blocker asks about
140 uA more than the nonlinear one). Revision A held the inputs with a fixed
PMOS source (~370 uA, W=96 L=2 from pbias) and NMOS sinks set by a
5-transistor OTA with a 2.5 uA tail, through 18 pF feed-forward caps. That loop
slewed and integrated slowly (time constant about 4 us in the receiver,
docs/receiver.md, Settling) and at ss 85 with the blocker it ran out of range
(sinks off, inputs at 0.77 V instead of 0.855). Every SIR and gain figure then
needed a committed warm start made by a 20 us cold run.

What changed (cells/tia.spice, "input common-mode current loop (rev B)"):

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

## Why a fast loop, not a balanced nis_gm

The current each TIA input must source is nis_gm's DC imbalance between its
top (PMOS) and bottom (NMOS) tail sources, and it is not a fixed number: it
moves with the process corner (the two mirrors' ratio), with the temperature
and supply, and with the blocker (the linear run with the 0 dBm blocker asks
about 140 uA more than the nonlinear one: the clipped common-gate currents
rectify). A balance drawn into nis_gm would hold one of these points; the
rest would still need a loop, and nis_gm's tail currents set the null that
its own revision (issue 36) is about. So the loop stays in the TIA, where it
only holds the inputs, and was made fast and wide instead.

## Small-signal model

Both inputs together (common mode); numbers at tt 27, operating point of the
block bench with no load (`make tia-cm-step`, the op of run tiacm_tt_27_300em6):

```
            i_load (step)
               |
   v_c o-------+-------+------------+-----------------+
       |       |       |            |                 |
      C_g   g_a*v_s   C_s (36 pF)  R_sense (to vicm)   |
       |       |       |            |                 |
      ===     ===      +---- v_s (vsink) ----+        |
                       |                     |        |
                      C_v (2.5 pF)   gm_e*(v_c - vref) <- OTA (XME1/2, XMED/XMEM)
                       |
                      ===
   C_g  = capacitance from the inputs to AC ground: XCIP/XCIM 2 x 5.6 pF, Cf
          2 x 20 pF to the outputs (held by the output CMFB), the mixer side
          (2 x 2 pF in the bench), devices: about 57 pF
   C_s  = XCS1 + XCS2 = 2 x 18 pF (input to vsink: the proportional path)
   C_v  = XCE 1.9 pF + the sink and XMQ gates: about 2.5 pF
   g_a  = actuator transconductance from vsink to the net current into the
          inputs: sinks 2 x 2.07 mS + sources 2 x 12.4 x g_q (XMQ 0.214 mS) =
          about 9.4 mS
   gm_e = 0.63 mS (each pair device at 47 uA)
```

Node equations (the OTA's output resistance left out): vsink =
v_c (s C_s + gm_e) / (s (C_s + C_v)), and at the inputs
i = v_c [ s C + K_p + K_i / s ] with

- C   = C_g + C_s C_v / (C_s + C_v) = about 60 pF,
- K_p = (g_a - gm_e) C_s / (C_s + C_v) = about 8.2 mS (proportional),
- K_i = g_a gm_e / (C_s + C_v) = about 1.5e5 S/s (integral).

The closed loop is s^2 C + K_p s + K_i: natural frequency sqrt(K_i / C) =
5.1e7 rad/s, damping K_p / (2 sqrt(K_i C)) = 1.35 (overdamped, no ringing),
poles at -2.2e7 and -1.15e8 rad/s. The slow pole, 45 ns, sets the settling:
1 % after about 4.6 x 45 = 210 ns. A load step of delta_i first moves the
inputs by about delta_i / K_p before the integral path takes over; the mirror
pole of the PMOS path (XQD into the two sources' gates, about 1e8 rad/s) and
the output CMFB on the far side of Cf slow that first response, so the
measured peak (25 mV for 50 uA) is larger than the model's 6 mV.

Revision A in the same model: gm_e about 40 uS and C_v + C_s about 38 pF give
K_i / C about 20 times smaller, a slow pole near 1e6 rad/s (1 us), and its
2.5 uA tail slewed vsink at 0.07 V/us.

## Measured step (make tia-cm-step, 2026-12-18)

bench/tb_tia_cm.spice, analysis/tia_cm_step.tcl: the TIA alone, each corner at
its supply, a DC load per input ramped in over 0.3 us (positive: drawn out of
the input, what nis_gm's outputs take), then a 50 uA common-mode step at
1.5 us. Settling time to 1 % of the peak deviation, and the peak:

| corner (supply) | load -300 uA | 0 | +300 uA | +500 uA |
|---|---|---|---|---|
| tt -40 | 346 ns (38.6 mV) | 107 ns (22.6 mV) | 184 ns (22.9 mV) | 694 ns (41.6 mV) |
| tt 27 | 360 ns (39.7 mV) | 153 ns (24.3 mV) | 190 ns (25.0 mV) | 573 ns (42.1 mV) |
| tt 85 | 353 ns (40.9 mV) | 194 ns (25.6 mV) | 159 ns (26.5 mV) | 469 ns (42.4 mV) |
| ss -40 (1.71 V) | 403 ns (43.1 mV) | 207 ns (30.9 mV) | 200 ns (25.9 mV) | out of range (402 mV) |
| ss 27 (1.71 V) | 409 ns (44.2 mV) | 159 ns (30.9 mV) | 154 ns (27.9 mV) | out of range (254 mV) |
| ss 85 (1.71 V) | 328 ns (45.4 mV) | 209 ns (31.2 mV) | 187 ns (29.5 mV) | out of range (132 mV) |
| ff -40 (1.89 V) | 435 ns (42.2 mV) | 124 ns (19.9 mV) | 173 ns (21.3 mV) | 327 ns (30.2 mV) |
| ff 27 (1.89 V) | 293 ns (37.0 mV) | 130 ns (21.8 mV) | 185 ns (23.3 mV) | 350 ns (31.8 mV) |
| ff 85 (1.89 V) | 305 ns (37.3 mV) | 172 ns (23.2 mV) | 141 ns (24.7 mV) | 351 ns (32.9 mV) |
| sf -40 | 460 ns (39.7 mV) | 183 ns (25.5 mV) | 186 ns (22.2 mV) | 712 ns (41.7 mV) |
| sf 27 | 399 ns (40.8 mV) | 181 ns (26.8 mV) | 196 ns (24.3 mV) | 562 ns (40.9 mV) |
| sf 85 | 403 ns (41.9 mV) | 156 ns (27.9 mV) | 154 ns (25.9 mV) | 458 ns (40.7 mV) |
| fs -40 | 384 ns (39.9 mV) | 116 ns (21.3 mV) | 182 ns (23.2 mV) | 691 ns (42.6 mV) |
| fs 27 | 317 ns (40.0 mV) | 178 ns (23.2 mV) | 138 ns (25.5 mV) | 592 ns (44.3 mV) |
| fs 85 | 308 ns (40.9 mV) | 208 ns (24.7 mV) | 166 ns (27.1 mV) | 483 ns (45.1 mV) |

The output common mode (the output CMFB, on the far side of Cf) moves by
12-15 mV on the same step and settles to 1 % of that in 103-359 ns for loads
of -300 .. +300 uA at every corner (up to 530 ns at +500 uA; it rests at
0.874-0.963 V, 18-25 mV above vref). The same run (make tia-cm-step,
2026-12-18) printed both.

Before the step the input common mode sits within 12 mV of vref at every
corner and load of the table (the range: -300 .. +500 uA per input everywhere;
at ss the +500 uA load holds and the 50 uA step past it does not).

What this meets and what it does not:

- Loads 0 .. +300 uA per input (where the receiver works at the CI corners:
  about +130 uA nonlinear and +270 uA linear with the blocker at tt 27, up to
  about +350 uA at ss 85 linear): 107-209 ns, within the issue's 0.3 us at
  all 15 corners.
- Loads of -300 uA (the inputs sinking, beyond fs 27's -90 uA): 293-460 ns.
  The PMOS sources are nearly off there, so the class-AB path adds little;
  over 0.3 us at 13 of 15 corners.
- Near the top of the range (+500 uA): 327-712 ns, and at the three ss
  corners the step past +500 uA runs out of range. The sources then carry
  most of 12 I_r.

- Loads of -100 and +400 uA (run separately, `tclsh analysis/tia_cm_step.tcl
  LOADS="-100e-6 400e-6"`, 2026-12-18): 113-296 ns at 14 corners; ss -40
  (1.71 V) 325 ns at -100 uA and 342 ns at +400 uA.

So the 0.3 us holds where the receiver operates (0 .. +300 uA at every
corner), not over the whole range: ss -40 at 1.71 V is 8-14 % over it at
-100 and +400 uA, and the range's ends are slower still.
The receiver's own check is the settledness gate on its cold short runs
(docs/receiver.md, issue 31), which every SIR and gain run of make test
passes.

## Cost

Supply current of the receiver's vdda (i_rf, the worst of the SIR runs,
the linear run with the 0 dBm blocker; make rx-tune's table-code runs,
2026-12-18) against revision A (make test of 8987a7c): tt 27 9.21 against
8.96 mA, ss 85 8.54 against 8.11 mA, ff -40 10.44 against 10.33 mA. The
class-AB split puts (12 I_r + the net need) / 2 on each source, so the
standing current grows with the current the inputs must source (the linear
run with the blocker asks the most); revision A's pbias branch (2 x 40 uA) is
gone, the error amplifiers' tails (2 x 95 uA) and XQR/XMQ (2 x about 95 uA)
are new. Area: layout/tia.tcl adds six small devices and the wider OTA and
drops one MiM unit, the pbias filter's eight gate-cap units and its l=200
resistor (rx_top's area: docs/receiver.md).
