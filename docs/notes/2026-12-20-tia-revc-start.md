# 2026-12-20: TIA revision C, what the receiver asks of it (issue 45, started)

Issue 45 asks for a TIA that meets its own specification (spec/table_tia.tcl),
a block bench whose source and blocker drive stand for what the mixer
presents, and the TIA's current range. This note records what was measured
on copies on 2026-12-20. **No cell changed in this session**: cells/tia.spice
is still revision B, and every figure of docs/tia.md and docs/rx.md still
stands. Nothing here is a make target's record; each figure names the run
that made it. None of these runs is in make or make test. The scratch decks
and scripts were not committed.

One change landed: tia_swing is judged either way (below, commit 6ad9f8b).

## What the mixer presents at the TIA's pins

The I TIA's input pins were measured in the receiver's own short-form decks
(`make rx-write.tt.27.lin` and the other corners' writes in a clone of
52974d6, then rx_bench.tcl's cold short-form run with CELLDIR set to a
diagnostic rx_core: 0 V sources in series with both TIAs' pins, and in a
second run an extra differential load of 200 ohm + 10 nF across the I pins;
the settledness gate not enforced). Phasors were fitted at the wanted IF
(0.7 MHz) and at the blocker's (10 MHz), after averaging over one LO period.
From the two loads come the mixer's Thevenin impedance Z_m, its
short-circuit current I_sc, and the current the landed TIA takes.
Differential; peak amplitudes; "-30 dBm" is a weak blocker standing for none:

| corner, case | f | Z_m | I_sc | into the landed TIA | the TIA in circuit |
|---|---|---|---|---|---|
| tt 27 lin, -30 dBm | 0.7 MHz | 948 ohm / -7 deg | 3.72 uA | 3.32 uA | 131 ohm / +26 deg |
| tt 27 lin, -30 dBm | 10 MHz | 597 ohm / +9 deg | 61.7 uA | 44.4 uA | 271 ohm / -28 deg |
| tt 27 nl, -30 dBm | 0.7 MHz | 755 ohm / -1 deg | 2.02 uA | 1.75 uA | 128 ohm / +28 deg |
| tt 27 nl, -30 dBm | 10 MHz | 549 ohm / +9 deg | 33.2 uA | 23.5 uA | 268 ohm / -30 deg |
| tt 27 lin_0 | 10 MHz | 1056 ohm / -9 deg | 1.29 mA | 1.092 mA | 284 ohm / -62 deg |
| tt 27 nl_0 | 10 MHz | 814 ohm / +31 deg | 27.0 uA | 21.8 uA | 369 ohm / -38 deg |
| ss 85 lin, -30 dBm | 0.7 MHz | 4034 ohm / -3 deg | 3.41 uA | 3.30 uA | 165 ohm / +27 deg |
| ss 85 lin, -30 dBm | 10 MHz | 3059 ohm / -2 deg | 56.2 uA | 52.6 uA | 259 ohm / -38 deg |
| ss 85 lin_0 | 10 MHz | 1134 ohm / 0 deg | 1.13 mA | 1.018 mA | 260 ohm / -67 deg |
| ff -40 lin_0 | 10 MHz | 777 ohm / -19 deg | 1.80 mA | 1.396 mA | 266 ohm / -56 deg |

The block bench's .ac impedance of the same TIA, for comparison: 122 ohm /
+33 deg (tt 27) and 159 ohm / +31 deg (ss 85) at 0.7 MHz; 230 / 263 / 182 ohm
at 10 MHz (tt 27 / ss 85 / ff -40).

Checks and gaps:
- **A third load confirms the model at 10 MHz.** At tt 27 lin_0, 100 ohm +
  10 nF: the two-load model predicted 1199 uA and the TIA took 1205 uA. At
  the blocker's IF the mixer acts as a linear Norton source even under the
  0 dBm blocker.
- **Under the 0 dBm blocker, 0.7 MHz was not resolved.** The wanted's current
  there is 50 dB under the blocker and the fit residual 16-42 uA rms.
- **Not run:** nonlinear mode at ss 85 and ff -40, the weak-blocker case at
  ff -40, loading I and Q together, pex.
- **Not found:** why the small-signal Z_m is 0.95 kohm at tt 27 and
  4.0 kohm at ss 85.

What follows from it:
- **The blocker current is twice the bench's.** The landed TIA takes
  1.0-1.4 mA peak at 10 MHz, not the 0.55 mA of the bench (I_blk in
  spec/table_tia.tcl's header). I_blk was read from the landed TIA's output,
  and that TIA compresses:
  - In the receiver, its 10 MHz transimpedance (output over the current it
    takes) is 840 ohm at 0 dBm against 2006 ohm at -30 dBm (tt 27; .ac 1676
    ohm). It is 719 ohm at ss 85 (.ac 1495) and 835 ohm at ff -40 (.ac 1748).
  - Its pins carry 0.27-0.37 V peak differential at 10 MHz, so its op-amp
    loses the virtual ground.
  - On the block bench at 0.55 mA, its output blocker is 0.543 V peak, where
    .ac predicts 0.87 V.

  Halving the TIA's input impedance against this Z_m raises the current it
  takes by 0.8-1.2 dB only. Most of the 4-6 dB that variant 5 showed in the
  receiver (../shared/notes/MEASURED.md) is the landed TIA's compression,
  which variant 5 does not have.
- **The source impedance.** The bench's source, 2 kohm // 2 pF per input
  (3.88 kohm differential at 10 MHz), is 3-5 times Z_m under the 0 dBm
  blocker. That source came from nis_gm's output impedance with the switches
  held static (docs/notes/2026-12-18-tia-block.md).
  - At 10 MHz, 500 ohm // 4 pF per input comes within -0.5 / -1.2 / +2.1 dB
    of the lin_0 Z_m at tt 27 / ss 85 / ff -40. Each corner takes its own
    Norton drive, I_sc: 1.29 / 1.13 / 1.80 mA peak.
  - At 0.7 MHz no single network fits both tt 27 (0.95 kohm) and ss 85 (4.0
    kohm).
- **The noise.** Where the wanted's source is about 1 kohm (tt 27), the
  op-amp's input voltage noise becomes input current noise about 4 times as
  large as with 4 kohm. The same block bench at tt 27 with 475 ohm per input
  and a 1.29 mA drive (a copy's wrapper that sets only tia::src and tia::ib)
  gives:

  | TIA | noise | cm_settle | swing |
  |---|---|---|---|
  | landed | 14.46 pA/rtHz (9.06 on today's bench) | 502 ns | 0.70 dB |
  | variant 7 | 7.83 pA/rtHz (3.70) | 394 ns | 0.30 dB |

  Variant 7 on the same wrapper elsewhere:
  - ss 85 (567 ohm, 1.13 mA): 8.25 pA/rtHz, 548 ns, 0.31 dB. The wrapper's
    one resistor is the 10 MHz lin_0 figure. ss 85's small-signal Z_m at
    0.7 MHz is 4.0 kohm, so this noise is pessimistic there.
  - ff -40 (389 ohm, 1.80 mA): 7.23 pA/rtHz, 290 ns, 1.30 dB.

  Revision C's op-amp noise must be sized against that source, not today's.
- **The common-mode source was not measured.** The bench's RSRC also sets
  the common-mode impedance the input loop sees (hence cm_settle above).

## tia_swing judged either way (landed, 6ad9f8b)

The row's figure was the signed drop, 20 log10 of the wanted's
transimpedance without the blocker over with it, against `<= 0.5`. A TIA
whose output clips can read the wanted higher under the blocker: variant 5
below, at 1.1 mA and tt 27, gave -9.9 dB, and that passed. The bench now
records the magnitude, prints the signed drop beside it, and its second
route still compares the signed values, so a reversed sense stays caught.
The row's definition says so; the limit is unchanged.

checks/gate_tia.tcl judges a drop and a rise, each 0.005 dB past the limit
(both FAIL) and 0.05 dB inside (both PASS). A planted copy that records the
signed drop again (tests/cases/patches/gate_tia/swing_signed.patch, FAULT
gate_tia_swing_signed) gets the rise case wrong.

The landed TIA's figure does not move: 0.296 dB at tt 27 (make tia-sch.tt.27
in a clone of 6ad9f8b).

## Variants on the block bench (today's bench: 2 kohm // 2 pF, 0.55 mA)

All runs are schematic only, in a clone of 52974d6:
`tclsh bench/tia/tia_bench.tcl CORNER=.. TEMP=.. VIEW=sch CELLDIR=<copy>`,
plus a wrapper that sweeps the blocker current (tia::ib).

**Variant 5 rebuilt.** It was rebuilt from MEASURED.md's descriptions.
Resistors are res_high_po_0p69: 1.5 kohm l=2.07, 5 kohm l=9.5, 36 kohm
l=75.3. The MOS caps are W=10 L=10 (input shunts m=6, XCE m=2). The output
NMOS is W=14 nf=2. At tt 27 it reproduces the study within about 2 %:
- this rebuild: cm_settle 206 ns, zt 13.12 kohm, bw 0.991 MHz, zin_if 55.4
  ohm, zin_blk 113.7 ohm, swing 0.005 dB, noise 3.59 pA/rtHz, iq 1.163 mA;
- the study: 214 / 13.12 / 0.991 / 55.3 / 113.2 / 0.007 / 3.55 / 1.163.

The exception is cm_settle at ss 85: 180 ns against the study's 218. That
figure is the last crossing of a 1 % band on a ringing step, and it moves
20-40 ns with XCE alone.

**Blocker current (swing in dB; output range per side in V):**

| drive, mA peak | landed tt 27 | landed ss 85 | variant 5 tt 27 | variant 5 ss 85 |
|---|---|---|---|---|
| 0.55 | 0.296 (0.61-1.23) | 0.383 | 0.005 (0.44-1.41) | 0.043 |
| 0.8 | 0.457 | 0.572 | 0.061 | -1.06 (0.15-1.64) |
| 1.0 | 0.575 | 0.710 | -4.35 (0.02-1.85) | -2.23 |
| 1.3 | 0.737 | 0.900 | -1.71 | -0.12 |

Variant 5 fails in two ways:
- **Too little output swing.** Its |Zt(10 MHz)| of 1.64 kohm needs about
  0.9 V per side for 1.1 mA.
- **Its stages give out before the output reaches the rails.** The output
  devices reach only about 0.85-0.90 mA, with their gates within about 0.3 V
  of the rails. The first stage then steers its whole tail (1-156 uA of 156),
  and the loop lets go.

The input common-mode loop is not the limit: vsink moves 27 mV.

**Variant 7** (the candidate). It is cells/tia.spice on branch `issue45-tia-revc`, with variants 5-9 beside it (that branch's notes folder, tia_variants). It starts from variant 5
and changes:
- Cf: 11 -> 16 MIM units per side.
- Rf: l=16 -> 13.15 (8.06 -> 6.72 kohm).
- Output PMOS: lvt W=50 L=0.5.
- Output NMOS: W=25 L=0.5, with its own bias diode (W=4 L=0.5, about 16 uA),
  so each output stage still stands at about 120 uA.
- XCS: 3 -> 5 units. The larger Cf slows the common-mode loop: with 4 units,
  fs 85 gave 326 ns.

Every row of the TIA's table passes on the schematic at all 15 corners. The
tightest figures are:
- cm_settle 296 ns (fs 85);
- zt 9.92 kohm (ss -40);
- bw 0.782 MHz (ff 85);
- zin_blk 103.1 ohm (fs 85);
- noise 4.18 pA/rtHz (ss 85);
- iq 1.228 mA (ff 85).

Over tt_mm 27 seeds 1-10: psr 56.2-67.7 dB, noise up to 3.75 pA/rtHz, iq up
to 1.188 mA.

Swing at 1.1 mA: -0.001 dB at tt 27, 0.178 at ss 85, -0.045 at ff -40, and
at most 0.319 elsewhere (fs 85). MIM: 0.0406 mm2 per TIA (revision B 0.0757).

Its costs:
- zt is 2.2 dB under variant 5's.
- cm_settle has 4 ns of margin at fs 85.
- Its rows were taken on today's bench, whose source the section above shows
  to be wrong. The noise in particular was not taken with a 0.75-0.95 kohm
  source.

**Variant 7 in the receiver**, tt 27: short form, cold, the table's code,
`make -j2 rx-sir.tt.27` in a clone of 6ad9f8b with variant 7 as
cells/tia.spice.
- lin0: the wanted is -28.70 dBV. Revision B's is -26.50 dBV (make test) and
  -26.53 dBV (10 us reference). So gain_lin falls by about 2.2 dB, to about
  26.1 dB at LO 0.8 GHz against the 25 dB limit.
- lin_0, 0 dBm blocker: the blocker is +3.31 dBV at the I output
  (revision B: -0.79 dBV in the 10 us reference), and the gate passes it
  (0.008 dB between halves). Its wanted is not judged there: its halves
  read -25.66 and -32.95 dBV, so the fit does not resolve it under that
  blocker.
- nl_0: not finished when this note was written (see the issue's closing
  note).

## lin0's settledness over one whole period (branch issue45-lin0-window)

lin0's short window is 0.7 + 0.6 us, judged in halves of 0.3 us (0.21 of a
wanted period). A drift of the output's DC over a half moves the wanted's
fit there.

The branch `issue45-lin0-window` fits the runs without a blocker (lin0, the
gain runs) over one whole period (0.7 + 1.4286 us, spec/conventions.tcl
short_twin_w), as the nonlinear run is fitted. It also adds
a script, rx_window.tcl in that branch's analysis folder, which judges
both windows on one run.

On tt_mm 27 seeds that make test does not use (6, 7, 9), cold lin0 runs in a
clone of 9382d92 gave:

| seed | halves apart, 0.6 us window | halves apart, 1.4286 us window | wanted over each window |
|---|---|---|---|
| 6 | 0.171 dB | 0.046 dB | -26.556 / -26.555 dBV |
| 7 | 0.220 dB | 0.070 dB | -26.483 / -26.487 dBV |
| 9 | 0.068 dB | 0.060 dB | -26.509 / -26.529 dBV |

None of the three was refused with the short window. The issue's seed that
was refused (0.303 dB) is not named, and was not found here.

The cost is 627-630 k iterations a lin0 run against 379 k. Over make test's
four such runs (lin0 at the three CI corners and g900), that is about +1.0 M.
That is past the receiver stage's budget (5.393 M) and the total (8.823 M)
of spec/budget.tcl, so **it is not landed**. It lands with revision C,
paid for in the same change.
