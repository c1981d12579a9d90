# TIA: the differential transimpedance amplifier (cells/tia.spice)

One TIA per IF channel (I and Q) in rx_core, between mixer4 and the IF
outputs; kit devices only, analog supply vdda/vssa. This is the current
report: the circuit as it is in `cells/tia.spice` (input common-mode loop
revision B, issue 31), the loop's model and its measured step, its cost, and
what is open. The way there (revision A of the loop, the comparison with it)
is in the dated note `docs/notes/2026-12-18-tia-cm-loop.md`.

Since issue 33 the TIA has its own specification (`spec/table_tia.tcl`) and
block bench (`bench/tia/tia_bench.tcl`): below, "Its own specification".

## Circuit

- Transimpedance: Rf = res_high_po_0p69 l=16 (8.3 kohm) per side, Cf = MIM
  30x30 x11 per side (~20 pF): one IF pole at ~1 MHz. A differential input
  current i (into inp, out of inn) gives V(outp) - V(outn) = +2 i Rf at low
  frequency (16.0 kohm at tt 27: the block bench's tia_zt record, zt_lowf). Rf/Cf run from outn to inp and from outp to inn.
- Input capacitance: MIM 30x30 x30 across the inputs (~54 pF) and x3 from each
  input to vssa; the 18 pF common-mode caps of the input loop (XCS, below) add
  ~9 pF across the inputs. The RF-rate mixer current and part of the 10 MHz
  blocker return there instead of through the op-amp.
- Op-amp, two-stage Miller: an NMOS lvt input pair (inputs at 0.9 V), PMOS
  loads set by the output CMFB, PMOS common-source output stages (~180 uA
  each at tt). The NMOS sink of each output stage is driven from the same
  first-stage node as its PMOS, through a 2 x MIM 30x30 coupling cap, with its
  DC gate bias (nbab) through xhigh_po l=60: push-pull at IF, so the ~0.35 mA
  blocker current does not slew a class-A sink. Miller caps with nulling
  resistors.
- Output CMFB: the outputs averaged by two xhigh_po resistors, compared with
  vref by an NMOS pair whose diode mirrors onto the first-stage loads.
- Input common-mode loop (revision B): below.
- Bias: 20 uA from vdda through an xhigh_po resistor into an NMOS diode (nbr).
  nbias (first-stage tail, CMFB tail, the loop's error-amplifier tail and
  XQR) and nbab (the class-AB gates of the output stages) are copies of nbr
  through xhigh_po l=200 and NMOS gate caps to vssa; vref = vdda/2 from an
  xhigh_po l=150 divider with an NMOS gate cap. Every bias gate sits behind an
  RC low-pass, so the bias currents do not follow vdda at 1 MHz; at DC they
  follow it about 1:1.
- Pins: inp, inn current inputs (virtual grounds, 0.9 V); outp, outn
  differential voltage output (CM 0.9 V); vdda, vssa.

Until issue 33 the header of `cells/tia.spice` also gave the linear-mode
gain, blocker figures and the supply rejection of revision A's loop
(measured 2026-12-16); issue 33 took them out. The receiver's figures with
revision B are in `docs/datasheet.md` and `docs/rx.md`, the TIA's own below.

## The input common-mode loop

nis_gm's DC output currents are not balanced: each TIA input has to source a
net current into the mixer, and that current depends on the corner and on the
blocker. The loop holds both inputs at vref over a range of that current
and settles after a change of it.

### Why a fast loop, not a balanced nis_gm

The current each TIA input must source is nis_gm's DC imbalance between its
top (PMOS) and bottom (NMOS) tail sources, and it is not a fixed number: it
moves with the process corner (the two mirrors' ratio), with the temperature
and supply, and with the blocker (the linear run with the 0 dBm blocker asks
about 140 uA more than the nonlinear one: the clipped common-gate currents
rectify). A balance drawn into nis_gm would hold one of these points; the
rest would still need a loop, and nis_gm's tail currents set the null that
its own revision (issue 36) is about. So the loop stays in the TIA, where it
only holds the inputs, and is fast and wide instead.

### The loop as drawn (revision B)

| part | in cells/tia.spice | why |
|---|---|---|
| input sense XRI1/2 | xhigh_po l=30 from each input to vicm | vicm is the inputs' common mode |
| error amplifier XME1/2 (pair, vicm against vref), loads XMED/XMEM | lvt W=20 L=1 nf=4, output vsink | gm_e 0.63 mS at tt; the tail out of triode |
| error amplifier tail XMET | W=12 L=1 nf=2 from nbias (about 95 uA at tt 27) | neither slewing (tail / the capacitance at vsink) nor the integral rate gm_e / (C_s + C_v) slow |
| NMOS sinks XMS1/2 | W=48 L=1 nf=8, gate vsink, degeneration XRD1/2 high_po l=0.6 | sink gm with little headroom used |
| PMOS sources XMSP1/2 | W=96 L=1 nf=16, gate psrc (the loop's) | class AB: the sources move against the sinks |
| class-AB path | XMQ (W=4, 3 um high_po degeneration XRQ) -> mirror XQP1/XQP2 -> diode XQD (W=8), fed I_r - I_q, I_r = 60 uA from XQR (W=6, nbias) | sources = 12 (I_r - I_q), sinks follow vsink: range both ways |
| XCS1/2 (input to vsink) | MIM 30x30 x10 each (~18 pF) | the proportional path: sinks and sources follow the input CM directly at IF |
| XCE (vsink to vssa) | MIM 30x30 x1 | vsink's own capacitance small |

The OTA's integration onto vsink is the integral path. The header of
`cells/tia.spice` states that the net current into each input spans about
-600 to +550 uA at every corner (+500 uA at ss -40 at 1.71 V); it names no
run for that span. The block bench below covers -300 .. +500 uA per input.

### Small-signal model

Both inputs together (common mode); numbers at tt 27, operating point of the
block bench with no load (`make tia-cm-step`, the op of run
tiacm_tt_27_300em6, as the source text gives it; by the run naming of
`bench/tia/tia_cm_step.tcl` that tag is the +300 uA load, so which load the
numbers were taken at is not recorded beyond this):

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
measured peak (25 mV for 50 uA) is larger than the model's 6 mV. The model
leaves both out.

### Measured step (make tia-cm-step, 2026-12-18)

`bench/tia/tb_tia_cm.spice`, `bench/tia/tia_cm_step.tcl` (make target in
`mk/tia.mk`; TIACM lines, `build/tia/cm_step.txt`): the TIA alone, each
corner at its supply, a DC load per input ramped in over 0.3 us (positive:
drawn out of the input, what nis_gm's outputs take), then a 50 uA
common-mode step at 1.5 us. Settling time to 1 % of the peak deviation, and
the peak:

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

Loads of -100 and +400 uA (run separately, `tclsh bench/tia/tia_cm_step.tcl
LOADS="-100e-6 400e-6"`, 2026-12-18): 113-296 ns at 14 corners; ss -40
(1.71 V) 325 ns at -100 uA and 342 ns at +400 uA.

The settling measure itself (the peak the largest deviation on either side,
the settling time the last sample past 1 % of it) is checked on synthetic
traces by `make tia-cm-selftest`, with two planted copies of the measure
that must get cases wrong (`mk/tia.mk`; one of make test's fault targets).

### Against issue 31's 0.3 us

The 0.3 us to 1 % was issue 31's target; since issue 33 it is the row
tia_cm_settle of the TIA's own specification, measured by the block bench
with the source's 2 kohm at each input (below), which this bench (2 pF only)
leaves out. Against the target, on this bench:

- Loads 0 .. +300 uA per input (where the receiver works at the CI corners:
  about +130 uA nonlinear and +270 uA linear with the blocker at tt 27, up to
  about +350 uA at ss 85 linear): 107-209 ns, within 0.3 us at all 15
  corners.
- Loads of -300 uA (the inputs sinking, beyond fs 27's -90 uA): 293-460 ns,
  over 0.3 us at 14 of 15 corners (all but ff 27, 293 ns). The PMOS sources
  are nearly off there, so the class-AB path adds little.
- Near the top of the range (+500 uA): 327-712 ns, over 0.3 us at each of
  the 12 corners where it settles; at the three ss corners the step past
  +500 uA runs out of range. The sources then carry most of 12 I_r.
- At -100 and +400 uA: within 0.3 us except ss -40 at 1.71 V, 8-14 % over it.

So the 0.3 us holds where the receiver operates (0 .. +300 uA at every
corner), not over the whole range. The receiver's own check is the
settledness gate on its cold short runs (`bench/rx/rx_settle.tcl`, itself
tested on synthetic cases by `checks/gate_settle.tcl`; `docs/rx.md`), which
every SIR and gain run of make test passes.

## Cost

Supply current of the receiver's vdda (i_rf, the worst of the SIR runs, the
linear run with the 0 dBm blocker; make rx-tune's table-code runs,
2026-12-18): tt 27 9.21 mA, ss 85 8.54 mA, ff -40 10.44 mA. ff -40 is over
i_rf's limit of 10 mA (`spec/table.tcl`) on the schematic; `docs/datasheet.md`
lists it as a failure. The class-AB split puts (12 I_r + the net need) / 2 on
each source, so the standing current grows with the current the inputs must
source (the linear run with the blocker asks the most); the error
amplifiers' tails (2 x 95 uA) and XQR/XMQ (2 x about 95 uA) are part of it.
The comparison with revision A is in `docs/notes/2026-12-18-tia-cm-loop.md`.

Area: `layout/tia.tcl`; rx_top's bounding box is the area row of
`docs/datasheet.md` (and `docs/rx.md`).


## Its own specification (issue 33)

`spec/table_tia.tcl` holds nine rows in the form of `spec/table.tcl` (read
with it: `block tia`, no brief figure, `from` the receiver's rows and
`derive` the derivation). The numbers the derivations share, at tt 27:
G_front = 1.90 mS, the receiver's conversion from the generator's EMF to the
TIA's input current at the wanted IF (gain_lin 28.09 dB of the clean-clone
make test of 32fd697 less 20 log10 of this bench's 13.36 kohm); the 0 dBm
blocker's IF current 0.55 mA peak (0.886 V peak of blocker at the I output in
that run's linear SIR run with the blocker, over 1.68 kohm at 10 MHz); the
source's 2 kohm // 2 pF per input.

| row | limit | from | why (spec/table_tia.tcl says it whole) |
|---|---|---|---|
| tia_cm_settle | <= 300 ns | supp_blk, gss_drop | the SIR runs fit from 0.7 us after a cold start; the loop settles the change of nis_gm's draw within half of it |
| tia_zt | >= 9.4 kohm | gain_lin | 25 dB over G_front |
| tia_bw | >= 0.7 MHz | gain_lin | the wanted IF inside the -3 dB band |
| tia_zin_if | <= 237 ohm | gain_lin | at most 0.5 dB of the mixer's current lost to the source's 4.0 kohm |
| tia_zin_blk | <= 230 ohm | supp_blk | the same at 10 MHz (3.88 kohm): the blocker's voltage across nis_gm's outputs |
| tia_swing | <= 0.5 dB | supp_blk, gss_drop | the wanted's drop under the blocker's IF current, the same 0.5 dB share |
| tia_noise | <= 4.35 pA/rtHz | nf_gm, gain_lin | adds at most 1 dB to nis_gm's noise at its 8 dB limit, both sidebands folded |
| tia_psr | >= 36 dB | asup_rej | half of the 30 dB's output amplitude |
| tia_iq | <= 1.25 mA | i_rf | (10 mA - nis_gm's 7.49 mA at ff -40) / 2 |

## The block bench

`bench/tia/tb_tia.spice`, driver `bench/tia/tia_bench.tcl` (make targets in
`mk/tia.mk`): one ngspice run a point, so that the small-signal and the
transient routes see the same mismatch sample and the kit is read once:
.noise (the source resistors noiseless), .op, .ac of the differential drive,
of vdda and of the common mode, then the transients (the common-mode step at
the bench's load and with none; small tones at 0.7 and 10 MHz; the blocker's
current with the wanted and with it reversed; at the cross-check points the
blocker alone, a small differential step and the supply tone). Tones rise
over 0.3 us (a raised cosine): a tone switched on at once left a transient
through the IF pole in the fit window, which read as 0.02-0.05 dB of drop.

The source and load at the pins, as the receiver sees them (the driver's
header gives the runs):

- 2 kohm per input to vdda/2: nis_gm's output resistance is 0.99 kohm per side
  at tt 27 (an AC current into its outputs through the static mixer switches,
  on the nis-ac deck, 2026-12-18), and under 25 % 4-phase switching each TIA
  input is connected to a nis_gm output half of the time;
- 2 pF per input: nis_gm's output capacitance (0.6 pF per side, same run)
  and the switches';
- 300 uA drawn out of each input: nis_gm's net DC draw, the top of the
  range the receiver works in at the CI corners;
- 1 pF per output: the receiver's benches leave the IF outputs open.

## Figures

Make test's points: the three CI corners and 10 seeds at tt_mm 27, on the
schematic and at VIEW=pex. Run: `make tia-test` in a working clone of this
issue's tree, 2026-12-18 (3 jobs; a schematic point 12-18 s of one core, a
pex point 50-58 s); the clean-clone make test of b779688 (2026-12-18, 2
cores, exit 0) gave the same 72 figures, and `docs/datasheet.md` is made from
it. The worst record of each; FAIL (bold) where the limit is not met.

| row | tt 27 sch / pex | ss 85 sch / pex | ff -40 sch / pex | tt_mm 27 (10 seeds) sch / pex | limit |
|---|---|---|---|---|---|
| tia_cm_settle (ns) | 248 / 270 | **340** / 282 | 172 / 230 | 262 / 274 | <= 300 |
| tia_zt (kohm) | 13.36 / 13.45 | 13.54 / 13.62 | 13.22 / 13.31 | 13.33 / 13.36 | >= 9.4 |
| tia_bw (MHz) | 1.058 / 0.966 | 1.058 / 0.968 | 1.055 / 0.963 | 1.045 / 0.963 | >= 0.7 |
| tia_zin_if (ohm) | 121.7 / 200.9 | 159.2 / **241.6** | 91.7 / 168.1 | 123.6 / 203.0 | <= 237 |
| tia_zin_blk (ohm) | 229.5 / **308.5** | **262.7** / **311.1** | 181.9 / **278.6** | **235.7** / **310.5** | <= 230 |
| tia_swing (dB) | 0.296 / 0.152 | 0.383 / 0.207 | 0.182 / 0.107 | 0.308 / 0.164 | <= 0.5 |
| tia_noise (pA/rtHz) | **9.06** / **9.35** | **10.0** / **10.3** | **8.22** / **8.46** | **9.21** / **9.60** | <= 4.35 |
| tia_psr (dB) | 264 / 50.0 | 282 / 45.5 | 293 / 52.6 | **33.4** / **30.9** | >= 36 |
| tia_iq (mA) | **1.43** / **1.42** | **1.36** / **1.35** | **1.47** / **1.47** | **1.44** / **1.43** | <= 1.25 |

tia_psr over 200 dB at the schematic's nominal corners is the solver's floor:
without mismatch the two halves are the same and the differential output does
not move (the record says floor=solver). The failing figures (bold) are on the
unmet list under issue 26, which redesigns the TIA. Why they fail:

- Noise, about twice the limit everywhere. `make tia-noise.tt.27`
  (analysis/tia_noise.tcl, 2026-12-18) at 0.7 MHz: the input CM loop's
  class-AB sources XMSP1/2 39 % of the output noise power, the op-amp's input
  pair XM1/2 24 %, the loop's sinks XMS1/2 22 % (mostly 1/f), the first-stage
  loads 8 %, the sinks' degeneration 5 %, Rf 1.4 %. The loop's sources and
  sinks put their drain noise straight into the inputs.
- Supply current, 0.1-0.2 mA over the share: 0.6 mA of it is what the inputs
  pass on to nis_gm at the bench's 300 uA per input; the rest the op-amp's
  class-AB output stages and the loop.
- Input impedance at 10 MHz: the op-amp's loop gain there is small and Cin
  holds the inputs; the extraction adds resistance in series with Cin and
  the feedback nets (+48 to +97 ohm at pex). At the wanted IF the same at ss 85 pex.
- Common-mode settling at ss 85 (schematic): with the source's 2 kohm the
  loop's response rings near the 1 % level and settles in 340 ns.
- Supply rejection over mismatch: the halves' mismatch turns vdda's common-mode
  path into a differential output (33.4 dB at the worst of 10 seeds); at pex
  the layout's own asymmetry gives 45-53 dB without mismatch.

### make (long)

`make tia-long`, the plan of make (every corner and temperature, each at its
corner's supply, and 50 tt_mm seeds, on both views; the second routes at the
CI corners and the seeds), run alone in a working clone of this issue's tree
on 2026-12-18: 130 points in 14 min on 6 cores. The rest of make was not
run. Per row, the range over the 15 corners, the worst corner, the corners
that fail, and the worst of the 50 seeds:

| row | sch: 15 corners (worst) | fails at | pex: 15 corners (worst) | fails at | tt_mm 50 seeds sch / pex |
|---|---|---|---|---|---|
| tia_cm_settle (ns) | 172-340 (ss 85) | ss 85 | 208-292 (ss 27) | none | 262 / 274 |
| tia_zt (kohm) | 13.81-12.74 (sf -40) | none | 13.86-12.80 (sf -40) | none | 13.28 / 13.36 |
| tia_bw (MHz) | 1.105-1.007 (ff 85) | none | 1.006-0.921 (ff 85) | none | 1.042 / 0.952 |
| tia_zin_if (ohm) | 91.7-254.2 (sf -40) | sf -40 | 168.1-359.6 (sf -40) | ss 85, sf -40, sf 27, sf 85 | 124.7 / 205.2 |
| tia_zin_blk (ohm) | 181.9-262.7 (ss 85) | 8 of 15 | 263.2-323.2 (fs 85) | all 15 | **236.1** / **313.1** |
| tia_swing (dB) | 0.120-0.504 (sf 27) | sf -40, sf 27 | -0.001-0.402 (sf 27) | none | 0.335 / 0.182 |
| tia_noise (pA/rtHz) | 8.20-10.00 (ss 85) | all 15 | 8.43-10.33 (ss 85) | all 15 | **9.29** / **9.60** |
| tia_psr (dB) | 293-238 (sf -40, the solver's floor) | none | 52.6-26.6 (sf -40) | sf -40, sf 27, sf 85 | **33.4** / **31.0** |
| tia_iq (mA) | 1.325-1.523 (ff 85) | all 15 | 1.313-1.517 (ff 85) | all 15 | **1.49** / **1.45** |

Every XCHECK of that run passed (the 25 % of the common-mode step included,
over the 50 seeds at pex). The 76 figures that fail at make's other corners
are on the unmet list with the make test ones (issue 26).

## Second routes

Every figure has a second route, judged with the tolerance in
`bench/tia/plan_xcheck.tcl`, which both plans read (the plan, where it lives). The largest gaps over
the 26 points of the run above, and what the tolerance still catches:

| row | second route | largest gap | tolerance |
|---|---|---|---|
| tia_zt | small tones in a transient | 0.04 % | 0.5 % |
| tia_zin_if, tia_zin_blk | the same tones | 0.15 %, 0.14 % | 1 % |
| tia_bw | 0.35 / the 10-90 % rise of a small step (one pole) | 2.6 % | 5 % |
| tia_iq | the mean supply current of the tones' transient | 0.001 % | 0.5 % |
| tia_noise | the output density over \|Zt\| of the .ac run | 0.003 % | 1 % |
| tia_swing | the run with the wanted less the blocker alone, over the .ac's Zt | 3.3 % | 5 % |
| tia_cm_settle | the step response computed from the .ac of the input common mode (exact integration of Re Z(w) sin(wt)/w) | 21.6 %, 48 ns (pex seeds) | 25 % |
| tia_psr | a 10 mV supply tone in a transient (pex and tt_mm only) | 0.11 dB | 0.5 dB |

The common-mode step's gap: at pex with mismatch the response rings at about
15 MHz near the 1 % level, and the 50 uA step rings about 30 % more than the
small-signal response, so one route counts a lobe past 1 % that the other
does not (272 against 224 ns at seed 3, 270 against 222 at seed 8). A factor of 2 is still caught, and
the settling measure itself is held to synthetic traces (`make
tia-cm-selftest`, `make gate-tia`). The noise route shares .noise's output
spectrum, so it catches the gain and the band's handling, not the noise
sources; ngspice has no device noise in a transient.

`make tia-xfault` plants one error in each figure (the transimpedance
halved, the two input impedances swapped, the bandwidth doubled, the drop's
sense reversed, the noise doubled, the current halved, the settling doubled,
the supply rejection's sense reversed: copies of the driver, each saying so in
its first line), re-measures make test's tt 27 point and first seed with each
copy and must see the row's XCHECK fail: all eight caught in the run above.
`make gate-tia` holds the measurement to a synthetic TIA whose nine figures
are known (within 0.2 %), the worst of the two loads in both orders, one load
just past the limit, every row over 3 corners and 10 seeds with one item just
past each side, and five garbled run folders that must stop it.

## What is open

- The failing rows above (issue 26, the TIA's redesign): noise, supply
  current, the input impedance at 10 MHz (and at 0.7 MHz at ss 85 pex), the
  common-mode settling at ss 85, the supply rejection over mismatch.
- The limits' shared numbers (G_front, the blocker's current, nis_gm's
  current) are of the cells as they are: a redesign of nis_gm or the mixer
  moves them, and the derivation then says what the TIA must do.
- Settling past 0.3 us on the 2 pF bench at the load range's edges (-300 uA,
  +500 uA): the receiver does not work there at the CI corners.
- The model of the loop leaves out the PMOS path's mirror pole and the output
  CMFB: it gives a 6 mV peak where 25 mV is measured.
