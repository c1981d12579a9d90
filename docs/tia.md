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
source's 2 kohm // 2 pF per input. Since issue 45 the bench's source and
blocker drive are the ones measured in the receiver (below, "The source,
measured in the receiver"): the header of `spec/table_tia.tcl` gives them per
corner, and the derivations say what they would derive (tia_zin_if 57 / 238 /
131 ohm at tt 27 / ss 85 / ff -40, tia_zin_blk 61 / 64 / 47 ohm); **no limit
changed**: the limits below are still those derived from 2 kohm // 2 pF and
0.55 mA.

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

The source and load at the pins, as the receiver sees them (issue 45; the
driver's header and its `tia::rx_source`, the one place the numbers live):

- the mixer's source at the I TIA's pins, measured in the receiver at each
  CI corner (below): the small-signal runs (.noise, .op, the .ac of the
  differential drive and of vdda, the small tones: every row but
  tia_cm_settle and tia_swing) on the weak blocker's Z_m at 0.7 MHz; the
  blocker's runs (tia_swing) and the common-mode runs (tia_cm_settle) on the
  0 dBm blocker's Z_m at 10 MHz, the blocker's drive its Norton current
  I_sc. Each is R per input to vdda/2 in parallel with C per input to
  ground, fitted to |Z_m| and its phase (R = the differential R / 2, C = the
  differential C x 2; a phase >= 0 takes R alone); the deck alters the four
  elements between its analyses;
- 300 uA drawn out of each input: nis_gm's net DC draw, the top of the
  range the receiver works in at the CI corners;
- 1 pF per output: the receiver's benches leave the IF outputs open.

Until issue 45 the source was 2 kohm // 2 pF per input (nis_gm's output
resistance with the switches held static, docs/notes/2026-12-18-tia-block.md)
and the blocker's drive 0.55 mA peak (read from the landed TIA's output in
the receiver, which compresses); docs/notes/2026-12-20-tia-revc-start.md
showed both were off by 2-5 times.

### The source, measured in the receiver (issue 45)

`make tia-source.<corner>.<temp>` (`analysis/tia_source.tcl`, mk/tia.mk):
the receiver's own cold short-form RF transient (`bench/rx/rx_bench.tcl
run`, linear mode, the corner's code read back by `make rx-write`, the real
LO path, 0.7 + 0.6 us), on a diagnostic copy of rx_core written under
build/tia_source/ with 0 V sources in series with the I TIA's inp and inn,
run twice: as it is, and with 200 ohm + 10 nF in series across the I TIA's
pins. The pin voltage and the differential current are each averaged over
one LO period and fitted (the receiver bench's own tone model) at 0.7 and
10 MHz; from the two loads come the mixer's Thevenin impedance Z_m and its
short-circuit current I_sc. Two cases: a -30 dBm blocker (standing for none)
and the 0 dBm blocker. The settledness gate is not enforced on these
diagnostic runs; every one of the twelve passed it anyway.

Runs: `tclsh analysis/tia_source.tcl run <case> <load> CORNER=.. TEMP=..`
(the make target's recipe; runs rx_tsrc_open_short_<corner>_<temp>_sch_<case>
and rx_tsrc_load_...) and `tclsh analysis/tia_source.tcl fit`, in a clone of
5b37ace on branch issue45-src, 2026-12-20, three at a time on a shared
8-core machine: 19-32 min of one core a run; then `make tia-source.<corner>.<temp>`
with each of its four runs marked old by -o (as in `make -o
tia-source-run.tt.27.lin_0.open tia-source.tt.27`, the three others too: the
fit and the XCHECK only). The whole target, runs included, has not been
run through make. Differential, peak:

| corner, case | f | Z_m | I_sc | into the landed TIA | the TIA in circuit |
|---|---|---|---|---|---|
| tt 27, -30 dBm | 0.7 MHz | 954 ohm / -7.2 deg | 3.71 uA | 3.32 uA | 131 ohm / +26 deg |
| tt 27, -30 dBm | 10 MHz | 597 ohm / +9.4 deg | 61.6 uA | 44.4 uA | 271 ohm / -28 deg |
| tt 27, 0 dBm | 10 MHz | 1035 ohm / -7.4 deg | 1.288 mA | 1.091 mA | 284 ohm / -62 deg |
| ss 85, -30 dBm | 0.7 MHz | 4022 ohm / -2.5 deg | 3.42 uA | 3.30 uA | 164 ohm / +27 deg |
| ss 85, -30 dBm | 10 MHz | 3058 ohm / -1.6 deg | 56.2 uA | 52.5 uA | 259 ohm / -38 deg |
| ss 85, 0 dBm | 10 MHz | 1080 ohm / +0.7 deg | 1.133 mA | 1.017 mA | 260 ohm / -67 deg |
| ff -40, -30 dBm | 0.7 MHz | 2219 ohm / -78.4 deg (not resolved) | 3.85 uA | 3.88 uA | 91 ohm / +27 deg |
| ff -40, -30 dBm | 10 MHz | 3702 ohm / +21.9 deg (not resolved) | 61.0 uA | 58.7 uA | 172 ohm / -8 deg |
| ff -40, 0 dBm | 10 MHz | 786 ohm / -15.2 deg | 1.795 mA | 1.409 mA | 263 ohm / -56 deg |

Against the figures of docs/notes/2026-12-20-tia-revc-start.md (the same
method, scratch scripts then): tt 27 within 0.6 % (weak, 0.7 MHz), 0.1 %
(weak, 10 MHz), -2.0 % and 1.6 deg (0 dBm, 10 MHz; I_sc -0.2 %); ss 85
-0.3 % and -0.2 % (weak), -4.8 % in Z_m and +0.3 % in I_sc (0 dBm); ff -40
(0 dBm only then) +1.2 % and 3.8 deg, I_sc -0.3 %, the current into the TIA
+0.9 %. The weak-blocker case at ff -40 was not run before.
Under the 0 dBm blocker the 0.7 MHz figures are not resolved (the wanted
lies about 50 dB under the blocker; tia_source's fit prints them, they are
not used).

How far the fit model moves them (the same runs refitted, tt 27 and ss 85):
without the intermodulation tones (m fw + n fb with m = 0, 1 only), with a
drift term beside DC, or with fewer blocker harmonics, the weak blocker's
Z_m at 0.7 MHz ranged 883-3665 ohm at tt 27 (phase -35 to +62 deg) and
3715-4782 ohm at ss 85; at 10 MHz within 0.3 % and 4 deg (weak) and 3.5 %
and 2 deg (0 dBm); I_sc within 0.6 %. At ff -40 the weak blocker's figures
are not resolved: 279-3063 ohm and -128 to +68 deg at 0.7 MHz, 3643-4616
ohm and +22 to +31 deg at 10 MHz; there the mixer's Z_m is over 20 times the
TIA's input impedance, the current into the TIA is within 1 % of I_sc with
either load, and the two loads hardly tell Z_m apart. Under the 0 dBm
blocker ff -40 holds within 5.3 % and 1.2 deg, I_sc 0.9 %. The 0.6 us window holds 0.42 of the
wanted's period, and the two loads change the TIA's share of the 0.7 MHz
current by about 10 %, so a 1 % error of a fitted current is a 10 % error of
Z_m there. **The small-signal source at 0.7 MHz is therefore known to a
factor of about 2 at tt 27**, the blocker's source and drive to a few %.
The table above is the receiver bench's own model (rx::tones), which is the
one that reproduces the earlier figures.

The bench's source per input (`tia::source`, from the figures above; the
XCHECK below holds the bench to them):

| corner | small signal (0.7 MHz) | the 0 dBm blocker (10 MHz) | drive IB |
|---|---|---|---|
| tt 27 | 481 ohm // 59.7 pF | 522 ohm // 4.0 pF | 1.288 mA |
| ss 85 | 2013 ohm // 4.9 pF | 540 ohm | 1.133 mA |
| ff -40 | 1110 ohm (R alone: the phase not resolved) | 407 ohm // 10.6 pF | 1.795 mA |

At ff -40 the procedure (R // C fitted to |Z_m| and its phase) gave 5.5 kohm
// 201 pF per input from the unresolved -78.4 deg. On it the TIA's loops
slowed so far that a point's transients did not settle (ff -40 pex, make
tia-pex.ff.-40 in this clone, 2026-12-20: the output common mode 0.87 V at
the end of the tones' run against 0.96 V on the schematic, the tones' second
routes 2-57 % off the .ac's, five XCHECKs FAILed). The bench therefore takes
|Z_m| as R alone at ff -40, and the XCHECK of that phase against the
receiver FAILs (0 against -78.4 deg) until a longer fit window (one whole
wanted period, as the nonlinear runs use: each run about 1.6 times as long)
resolves the 0.7 MHz figures; that was not run.

The corners of make that were not measured take a CI corner's source by
process letter: tt, ss and ff at every temperature their CI corner's, sf and
fs tt 27's (the receiver has no code there, spec/codes.tcl, so its decks do
not run), tt_mm tt 27's. Not measured: the common-mode impedance at the pins
(the common-mode runs use the blocker's network), the nonlinear mode, VIEW=pex,
the I and Q TIAs loaded together.

The XCHECK of the bench's source against the receiver (make tia-source at
the CI corners, in make's plan: `bench/tia/plan_source.tcl`, not in make test,
whose budget twelve RF transients exceed): |Z| at 0.7 MHz (small signal) and
at 10 MHz (the blocker's), within 10 %; their phases within 10 deg; the drive
against I_sc within 10 %. The bench's numbers are the receiver's own, so a
rerun on the same cells agrees; the tolerance says when the cells (nis_gm,
the mixer, the TIA, the codes) have moved the source and the bench is stale.
In that run 14 of the 15 records passed; tia_zin_if ff -40 src_zdeg FAILs
as the section above says. `make gate-tia` (case src_x) holds the check to synthetic measurement files:
a figure 1.001 x the tolerance past FAILs, 0.999 x inside PASSes, and a
missing or garbled file writes no record, so the planned XCHECK FAILs.

## Figures

Make test's points: the three CI corners and 10 seeds at tt_mm 27, on the
schematic and at VIEW=pex, on the bench's source of issue 45 (above). Run:
make tia-test's 26 targets (`make tia-sch.tt.27` and the others of
TIA_TEST_T, one at a time, three at once) in a clone of 5b37ace on branch
issue45-src, 2026-12-20, revision B of cells/tia.spice (the landed TIA); ff
-40 (sch and pex) again after its small-signal source became R alone (the
section above). A schematic point 30-60 s of one core, a pex point 60-150 s,
on a shared 8-core machine. The worst record of each; FAIL (bold) where the
limit is not met.

| row | tt 27 sch / pex | ss 85 sch / pex | ff -40 sch / pex | tt_mm 27 (10 seeds) sch / pex | limit |
|---|---|---|---|---|---|
| tia_cm_settle (ns) | **472** / **434** | **632** / **584** | **380** / **372** | **498** / **440** | <= 300 |
| tia_zt (kohm) | 13.36 / 13.15 | 13.54 / 13.62 | 13.22 / 13.23 | 13.34 / 13.06 | >= 9.4 |
| tia_bw (MHz) | 1.058 / 0.959 | 1.058 / 0.968 | 1.055 / 0.960 | 1.046 / 0.952 | >= 0.7 |
| tia_zin_if (ohm) | 121.8 / 196.4 | 159.2 / **241.6** | 91.7 / 167.0 | 123.8 / 198.3 | <= 237 |
| tia_zin_blk (ohm) | 229.5 / **351.7** | **262.7** / **317.2** | 181.9 / **282.4** | **236.0** / **355.7** | <= 230 |
| tia_swing (dB) | **0.705** / 0.086 | **0.810** / **4.573** | **0.670** / **1.077** | **0.745** / **5.967** | <= 0.5 |
| tia_noise (pA/rtHz) | **15.02** / **15.68** | **10.05** / **10.39** | **8.86** / **9.19** | **15.16** / **15.90** | <= 4.35 |
| tia_psr (dB) | 259 / **35.98** | 269 / 45.5 | 281 / 52.0 | **27.0** / **24.1** | >= 36 |
| tia_iq (mA) | **1.415** / **1.383** | **1.357** / **1.346** | **1.472** / **1.460** | **1.435** / **1.395** | <= 1.25 |

The same points on the 2 kohm // 2 pF source with 0.55 mA (make tia-test,
2026-12-18; the table of this section until issue 45): cm_settle 172-340 ns,
zin_blk 182-311 ohm, swing 0.107-0.383 dB, noise 8.22-10.3 pA/rtHz, psr
30.9-33.4 dB over the seeds and 45.5-52.6 dB at pex, iq 1.35-1.47 mA; zt,
bw and zin_if within 1 % of today's except at pex (zt -2 %, zin_blk at pex
+14 %). What the measured source changed:

- Noise: at tt 27 the wanted's source is 954 ohm differential, not 4.0
  kohm, and the op-amp's input voltage noise becomes input current noise
  over it: 15.0 pA/rtHz against 9.06 (the note of 2026-12-20 had 14.46 with
  475 ohm per input alone). ss 85 (4.0 kohm) is unchanged at 10.05; ff -40
  (R alone, 2.2 kohm) 8.86.
- Swing: the blocker's drive is the measured 1.29 / 1.13 / 1.80 mA, not
  0.55, and the landed TIA compresses: 0.68 / 0.81 / 0.44 dB on the
  schematic. At pex its output reaches 1.5 V peak differential and clips:
  0.80 dB at tt 27 (a rise of the wanted), 6.08 dB at ss 85, and over the
  seeds at pex 7.48 dB (seed 5; seeds 5 and 9 over 6 dB, four of the ten
  read the wanted higher under the blocker).
- Common-mode settling: the common-mode runs are on the blocker's source
  (about 0.5 kohm per input, not 2 kohm), and the loop settles to 1 % in
  372-632 ns everywhere (248-340 before). On the weak blocker's source at
  tt 27 (481 ohm // 60 pF) a trial gave 450 ns: the lower resistance, not
  the capacitance, is what slows it. The common-mode impedance at the pins
  was not measured.
- Supply rejection: 35.98 dB at tt 27 pex (50.0 before), 27.0 / 24.1 dB at
  the worst seed (33.4 / 30.9).
- Input impedance at 10 MHz at pex: 282-356 ohm (279-311).

tia_swing's row: the figures above are of `make -j4 tia-test` in a clone of
main with this change (2026-12-20, 15:2x UTC, shared machine), where the bench
reads the wanted's current under the blocker from the same difference of runs
as its output (docs/notes/2026-12-20-tia-revc.md: fitted on the run with the
1.1-1.8 mA blocker alone it moved the figure by up to 0.8 dB between copies
whose outputs agreed to four digits). The other rows of that run are the
table's to the digits shown. Before that change the same points read
0.676 / 0.796, 0.815 / 6.077, 0.437 / 0.994 and 0.718 / 7.484 dB.

XCHECK: every second route of that run passed (checks/spec_check.tcl on
bench/tia/plan_test.tcl's points). tia_swing's tolerance is 0.1 dB absolute
since issue 45: the figure can be near 0 dB and of either sign, and where the
output clips (pex) the two routes were up to 0.055 dB apart (tt 27 pex -0.086
against -0.130 dB; seed 3 1.301 against 1.246). tia_bw's tolerance is 10 % since issue 45
(bench/tia/plan_xcheck.tcl): its largest gap in this run 1.8 % (tt 27 pex).

tia_psr over 200 dB at the schematic's nominal corners is the solver's floor:
without mismatch the two halves are the same and the differential output does
not move (the record says floor=solver). The failing figures (bold) are on the
unmet list under issue 26 (the TIA's redesign) or, where they fail only since
the source changed (cm_settle but ss 85 sch, swing, psr at tt 27 pex), issue
45. Why they fail, beyond the above:

- Noise: `make tia-noise.tt.27` (analysis/tia_noise.tcl, 2026-12-18, on the
  2 kohm bench) at 0.7 MHz: the input CM loop's class-AB sources XMSP1/2 39 %
  of the output noise power, the op-amp's input pair XM1/2 24 %, the loop's
  sinks XMS1/2 22 % (mostly 1/f), the first-stage loads 8 %, the sinks'
  degeneration 5 %, Rf 1.4 %. Not re-run on the new source.
- Supply current, 0.1-0.2 mA over the share: 0.6 mA of it is what the inputs
  pass on to nis_gm at the bench's 300 uA per input; the rest the op-amp's
  class-AB output stages and the loop.
- Input impedance at 10 MHz: the op-amp's loop gain there is small and Cin
  holds the inputs; the extraction adds resistance in series with Cin and
  the feedback nets. At the wanted IF the same at ss 85 pex.
- Supply rejection over mismatch: the halves' mismatch turns vdda's common-mode
  path into a differential output; at pex the layout's own asymmetry.

### make (long)

On the bench's source of issue 45: make tia-long's 24 points at the twelve
corners that are not CI corners (`make tia-long-sch.tt.-40` and the others,
schematic and pex, one at a time, three at once), in a clone of 5b37ace on
branch issue45-src, 2026-12-20, the CI corners from the make test points
above. **tia-long's 50 tt_mm seeds were not run on the new source** (the
worst of 10 is above). sf and fs run on tt 27's source, the other
temperatures on their process's CI corner's. Per row, the range over the 15
corners, the worst corner and how many of the 15 fail:

| row | sch: 15 corners (worst) | fails | pex: 15 corners (worst) | fails |
|---|---|---|---|---|
| tia_cm_settle (ns) | 376-632 (ss 85) | 15 | 290-584 (ss 85) | 14 (not sf -40) |
| tia_zt (kohm) | 12.74-13.81 (sf -40) | none | 12.50-13.77 (sf -40) | none |
| tia_bw (MHz) | 1.007-1.105 (ff 85) | none | 0.920-1.006 (ff 85) | none |
| tia_zin_if (ohm) | 91.7-254.3 (sf -40) | sf -40 | 166.3-354.2 (sf -40) | ss 85, sf -40, sf 27, sf 85 |
| tia_zin_blk (ohm) | 181.9-262.7 (ss 85) | 8 | 281.4-367.8 (ff 27) | 15 |
| tia_swing (dB) | 0.359-0.938 (sf 85) | 12 (not ff -40, fs -40, fs 27) | 0.053-11.66 (ff 27) | 14 (not fs -40) |
| tia_noise (pA/rtHz) | 8.25-17.37 (sf 85) | 15 | 8.48-18.10 (sf 85) | 15 |
| tia_psr (dB) | 243-281 (the solver's floor) | none | 12.4-52.2 (sf -40) | tt 27, tt -40, sf -40, sf 27, sf 85 |
| tia_iq (mA) | 1.325-1.518 (ff 85) | 15 | 1.313-1.506 (ff 85) | 15 |

The figures that fail are on the unmet list (spec/unmet.tcl; the make test
keys above, the other corners in one block). On the 2 kohm // 2 pF source
(make tia-long, 2026-12-18, 130 points in 14 min on 6 cores; every XCHECK
passed then) the same corners gave cm_settle 172-340 ns, swing up to 0.50
dB, noise 8.20-10.33 pA/rtHz and psr at pex down to 26.6 dB; the rest
within a few %. The XCHECKs of make's CI corners and seeds were not run
again beyond make test's points.

## Second routes

Every figure has a second route, judged with the tolerance in
`bench/tia/plan_xcheck.tcl`, which both plans read (the plan, where it lives). The largest gaps over
the 26 points of the run above, and what the tolerance still catches:

| row | second route | largest gap | tolerance |
|---|---|---|---|
| tia_zt | small tones in a transient | 0.04 % | 0.5 % |
| tia_zin_if, tia_zin_blk | the same tones | 0.15 %, 0.14 % | 1 % |
| tia_bw | 0.35 / the 10-90 % rise of a small step (one pole) | 2.6 % (1.8 % on the source of issue 45; 7.1 % at tt 27 sch in a trial of that bench with the 5 % then) | 10 % since issue 45 (bench/tia/plan_xcheck.tcl) |
| tia_iq | the mean supply current of the tones' transient | 0.001 % | 0.5 % |
| tia_noise | the output density over \|Zt\| of the .ac run | 0.003 % | 1 % |
| tia_swing | the run with the wanted less the blocker alone, over the .ac's Zt (each route's wanted current from its own difference of runs) | 0.7 % at the schematic; 0.055 dB where the output clips (pex) | 0.1 dB (5 % until issue 45) |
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

- The failing rows above (issue 26, the TIA's redesign, and issue 45's
  revision C): noise, supply current, the input impedance at 10 MHz (and at
  0.7 MHz at ss 85 pex), the common-mode settling, the drop under the
  measured blocker current, the supply rejection over mismatch and at tt 27
  pex.
- The source (issue 45): the 0.7 MHz small-signal Z_m is known to a factor
  of about 2 at tt 27 and not resolved at ff -40 (the bench takes R alone
  there, and make's XCHECK of that phase FAILs); a fit over one whole wanted
  period would resolve it (not run). The common-mode impedance at the pins,
  the nonlinear mode, pex, and the I and Q TIAs loaded together were not
  measured.
- tia_swing's second route where the output clips (pex): 0.055 dB apart at
  most, inside its 0.1 dB.
- The limits' shared numbers (G_front, the blocker's current, nis_gm's
  current) are of the cells as they are: a redesign of nis_gm or the mixer
  moves them, and the derivation then says what the TIA must do.
- Settling past 0.3 us on the 2 pF bench (tb_tia_cm.spice) at the load range's edges (-300 uA,
  +500 uA): the receiver does not work there at the CI corners.
- The model of the loop leaves out the PMOS path's mirror pole and the output
  CMFB: it gives a 6 mV peak where 25 mV is measured.
