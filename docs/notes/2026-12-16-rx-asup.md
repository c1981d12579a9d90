# asup_rej: where vdda enters and where it turns differential

Date: 2026-12-16. Served issue 5 (its open asup_rej row, carried since by issue 17 and now by issue 26).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

## The budget (make rx-asup-budget)

Measured with `make rx-asup-budget.<c>.<t> ASUPSEED=n` (analysis/asup_probe.tcl:
every branch current per V of vdda at 1 MHz through 0 V probes in copies of
the cells; analysis/asup_budget.tcl: the differential IF split by
superposition over groups of vdda terminals, which add up to the full
transfer to 0.01 mV/V; the script stops when its plain run does not reproduce
the bench's figure, as at tt_mm 27 seed 5, where that run found another .op). The small-signal bench now guesses the TIA CM loops
and nis_gm's bottom tails too (.nodeset): without that, .op at tt_mm 27 seed 1
found a second solution on this machine (TIA CM loops off, vsink 0 V, TIA
inputs at 0.1 V), and ff_mm -40 seed 2 now gives a figure.

asup_rej on 2026-12-16 (bench/rx/rx_bench.tcl ac, 5 seeds, nonlinear word, 11 s per seed):

| corner | seed 1 | 2 | 3 | 4 | 5 | worst (limit 30) |
|---|---|---|---|---|---|---|
| tt_mm 27 | 17.2 | 15.9 | 9.7 | 10.1 | 7.3 | 7.3 FAIL |
| ss_mm 85 | 15.8 | 17.2 | 10.4 | 10.2 | 7.3 | 7.3 FAIL |
| ff_mm -40 | 16.0 | 11.8 | 7.1 | 5.4 | 4.9 | 4.9 FAIL |

Branch currents, tt_mm 27 (seeds 1, 4, 5; uA per V of vdda, |AC| at 1 MHz):

- nis_gm top tails MTSP/MTSN: 1640-1780 each (DC 2.56-2.63 mA). They sit in
  triode: Vsg 0.93 V, Vsd 0.27 V (tsp 1.44 V, stp 1.17 V), so each is a
  resistor of about 330 ohm from vdda to stp: tsp moves 0.79 V/V, stp 0.45,
  pbias 0.84 (the pbias diode's current moves 21 uA/V through XMRIP's gds,
  x40 at the tails).
- nis_gm bottom tails MBSP/MBSN: 890-1010 each (sbp moves 0.28 V/V, MBS at
  Vds 0.24 V; the gate iref_id moves 0.068 V/V with ctrl_dac's output).
- CG stacks 170-200; PMOS pairs deliver 1540-1640 per output, NMOS pairs take
  700-820: nis_gm's output carries 880-1010 uA/V of common mode, and
  10-34 uA/V differential (p - n of the tails: top 5-24, bottom 10-38).
- The TIA inputs do not hold that CM: bip/bin move 0.73-0.85 V/V (the CM
  loop's OTA is slow; at 1 MHz only the 18 pF feed-forward caps act, about
  1.3 kohm of CM impedance). The sinks XMS1/2 absorb 350-500 uA/V with p - n
  of 1-27 uA/V. Every class-AB output device carries 420-580 uA/V
  (x1p/x1n follow vdda only 0.47 V/V, the NMOS gates 0.41 V/V).
- ctrl_dac's outputs move 23-28 %/V: iref_id 18.6 of 77.5 uA, iref_cg 28.8
  of 103, iref_ls 24.2 of 103 (the unit PMOS gates pdi/pdc track vdda 0.992,
  and ibias picks up 0.008 V/V through the cascodes' Cgd from the PMOS diodes).

Budget by group (differential IF, mV per V on that group's vdda; I / Q):

| group | tt s1 | tt s4 | ss 85 s5 | ff -40 s5 |
|---|---|---|---|---|
| nis_gm tails + reference | 106 / 149 | 569 / 561 | 734 / 657 | 1317 / 1370 |
| nis_gm level shifts | 17 / 25 | 11 / 20 | 14 / 20 | 23 / 29 |
| nis_gm Vc mirrors | 9 / 14 | 13 / 16 | 9 / 27 | 11 / 40 |
| RF PMOS bodies (vbp_rf) | 58 / 102 | 80 / 117 | 106 / 148 | 152 / 237 |
| ctrl_dac | 12 / 58 | 97 / 121 | 117 / 142 | 215 / 279 |
| TIA I | 36 / 33 | 33 / 29 | 21 / 18 | 134 / 118 |
| TIA Q | 72 / 82 | 85 / 96 | 106 / 120 | 382 / 426 |
| total (vector sum) | 138 / 106 | 311 / 273 | 430 / 311 | 570 / 525 |
| asup_rej | 17.2 | 10.1 | 7.3 | 4.9 |

The limit asks for 31.6 mV/V. Every group but the level shifts and Vc
mirrors is over it on its own, and they partly cancel: taking out the
ctrl_dac and both TIA shares leaves 15.2 / 6.6 / 4.3 / -1.2 dB (worse), taking
out the tails alone 12.6 / 8.9 / 7.3 / -0.1 dB. The injections all land on the
same node, nis_gm's output and the TIA inputs, and are converted to
differential there; the conversion, not one source, sets the figure.

Experiments on copies (build/asup/, not in cells/; tt_mm 27 seeds 1-5):

| change | asup_rej seeds 1-5 (dB) | effect measured |
|---|---|---|
| none | 17.2 15.9 9.7 10.1 7.3 | |
| nis_gm: tail gates through xhigh_po l=100 + 3.3 pF PMOS cap to vdda | 14.2 - - - 11.8 | top tail 1.43 mA/V (gate 0.93 V/V) |
| nis_gm: tails W=320, degeneration l=15 (reference scaled) + gate filter | 15.3 15.5 23.4 2.8 12.2 | saturated (Vsd 0.55 V), still 0.88 mA/V: the L=0.35 lvt gds |
| nis_gm: tails W=640, l=30 + gate filter | 13.6 15.0 23.6 5.7 13.8 | 1.28 mA/V (Vsd 0.30 V at Vov ~0.25) |
| same, gate filter 1.2 Mohm / 13 pF | 12.6 15.3 22.5 5.4 13.8 | gate 0.97 V/V; 1.07 mA/V |
| ctrl_dac: cascode gates on an RC copy of ibias, PMOS diode gates capped to vdda | 29.7 7.7 21.4 4.6 4.1 | bottom tails 0.62 mA/V, top unchanged |
| diagnostic only: ideal matched CM clamp at each TIA's inputs (B sources) | 13.3 13.9 9.0 14.5 10.0 | see below |

With the ideal CM clamp (seed 3) the nis_gm tails fall to 30 / 66 mV/V, bodies
53 / 48, ctrl_dac 50 / 45, and the TIAs' own supply takes over: TIA I
328 / 291, TIA Q 108 / 125 mV/V. In that run TIA I sits with 0.42 V of
differential DC offset at its output (nis_gm's mismatch DC current, about
50 uA, straight into Rf with lo0/lo1 held on), its two class-AB halves at
133 and 194 uA, and their 450-530 uA/V of supply current no longer cancel.
So two things must both change for 30 dB: the CM at the TIA inputs must be
held (a CM loop with gain at 1 MHz, absorbing into well-matched, strongly
degenerated sinks), and the TIA's own differential PSRR (class-AB output
stage current moving with vdda) must drop by about 20 dB. Neither the
nis_gm tail resizing nor the ctrl_dac filtering moves the worst seed on its
own; none of these changes is in cells/.

The static bench passes nis_gm's baseband differential current straight to
the IF (lo0 and lo1 held on); under 25 % switching that current is chopped to
the LO and only the common mode reaches the TIAs at 1 MHz. The transient
bench (`rx_bench.tcl asup`, both runs, BIAS=dac) at tt_mm 27 seed 4:
10 mV on vdda gives 0.325 mV at the I output and 2.69 mV at Q (fit residual
-86 dBV): asup_rej 11.4 dB (static bench, same seed: 10.1 dB). Switching does
not rescue the row; the Q channel is the worse one while receiving. Each of the
two transients took 1346 s of wall time (two at once on a loaded machine).

Still to do, in this order: (1) a TIA input CM loop with gain at 1 MHz into
degenerated, matched sinks (and one CM loop per shared nis_gm output, not two
integrators on one node: the I and Q loops share gop/gon in the bench and split
the sink current 58 / 260 uA at tt_mm 27 seed 5, the source of the multiple
.op solutions above); (2) the TIA's class-AB output stage referenced so that
its quiescent current does not move with vdda; (3) nis_gm's top tails out of
triode (owner of nis_gm: the tails are resistors from vdda today). The
budget target shows the effect of each.
