# Each figure as the field defines it (issue 14)

What each row of `spec/table.tcl` measures, against what an RF designer
signing off a receiver front end would expect: reference impedance, which
output, peak or rms, EMF or pin voltage, spot or band, static or while
receiving. Where they differ, what we do and what is still open. Written
2026-12-16 from the benches as they are; the measured figures are in
`docs/rx.md` and the CI log.

| row | ours | the field | status |
|---|---|---|---|
| s11 | differential reflection at the RF pins, 100 ohm differential reference (two 50 ohm ports, a balun with a floating centre tap), worst over 0.4-0.9 GHz, .ac, linear and nonlinear mode; cell bench (nis_gm with the switch load) and receiver bench (rx_core with mixer and TIAs) | mixed-mode Sdd11 referred to 2 x 50 ohm, worst over the band | as the field. The common mode is not terminated (floating centre tap): Scc11 is not a row |
| gain_lin | differential I output (V peak) over the available-power EMF of the generator (V peak, differential), linear mode, no blocker, worst of LO 0.4 / 0.65 / 0.9 GHz through the real LO path | voltage conversion gain is usually referred to the voltage at the matched input (6 dB higher: printed as the alternative) or given as power gain into a stated load; the worst of I and Q | EMF-referred is the stricter of the two and stays. Open: the record takes the I output; at tt 27 Q reads 0.34 dB higher at 0.9 GHz, so I is the worse there, but the row should take the worse of I and Q by rule |
| supp_blk | 20log of the blocker's IF amplitude in linear mode over nonlinear mode, same 0 dBm blocker and code, end to end (SIR bench, I output) | the thesis's G_LS ratio; measured end to end it includes whatever the linear chain already loses to the blocker | as the thesis. The linear-mode reference is compressed (the TIA clips the 0 dBm blocker at about 1 V peak), which lowers the figure: the conservative side |
| gss_drop | 20log of the linear-mode small-signal gain with no blocker over the nonlinear-mode wanted gain with the 0 dBm blocker | the same (the alternative, against the compressed linear mode with the blocker, is printed) | as the field |
| nf_gm | .noise of nis_gm with the mixer switches held on, into an ideal TIA virtual ground, 100 ohm differential source at T0 = 290 K, worst over 0.4-0.9 GHz, linear mode | IEEE noise factor: the source at 290 K; a figure over the band, not a spot | corrected by issue 14 (was: source at the simulation temperature, 0.8 GHz only; and the source resistors had sat at 317 K through an instance temp=, found by the NF cross-check). The receiver's own NF (through the switching mixer, DSB/SSB) is not a row of the brief |
| i_rf | DC current from vdda: nis_gm (cell benches), rx_core with its bias references (transients), rx_core with ctrl_dac (small-signal bench); worst of modes, records and seeds | the average supply current of the analog domain while receiving, the worst case | as the field |
| i_lo_ctrl | average vddlo current of the LO path at LO 0.9 GHz (transient) plus the control register's vddd current at rest (.op, clock held) | the same at the top of the band; a register that is not clocked while receiving draws leakage only | as the field. The register's current while a frame is written (milliseconds, once) is not counted |
| quad_phase | I-to-Q phase error from the 50 % crossings of the differential switch-gate drives (pulse centres), worst over Monte Carlo samples | I/Q phase error is what sets image rejection: the field measures it at the IF outputs (LO path, mixer and TIA mismatch together) or states it at the LO | ours is the LO path's part. Open: the IF-side I/Q error over mismatch (the mixer and TIA mismatch add to it) |
| dsup_coup | differential IF output (V/V at 1 MHz) per volt on vddd, absolute, small-signal bench with the switches held | a tone on the supply referred to the output, while receiving, often input-referred (minus the gain: printed as the alternative) | as the brief words it. Open: while receiving (the transient difference), see asup_rej |
| asup_rej | 20log(10 mV / V_IF at 1 MHz) from the small-signal bench with lo0 and lo1 held on, worst of 5 mismatch seeds | PSRR while receiving: the LO switching chops nis_gm's baseband current before the TIA, which the static bench does not | **open (issue 17)**: at tt_mm 27 seed 5 the transient difference while receiving gives 17.79 dB against 7.25 dB static; seed 4 11.4 against 10.1 dB. The static bench is the pessimistic one; which the row is judged by must be settled before the circuit is changed for it |
| area | bounding box of the rx_top layout | the block's bounding box (a die adds pads and seal ring, not this block's) | as the field |

## LO handover (issue 35): lo_overlap and lo_gap

The LO path's own rows (`spec/table_lo.tcl`, block lo), measured by
`bench/lo/lo_bench.tcl` (`lo::handover` in `bench/lo/lo_meas.tcl`).

**Where a switch conducts.** Each mixer switch (nfet_01v8_lvt W=60 nf=12) has
its source and drain at the TIA input common mode, 0.9 V (`lob::vch`; the bench
holds the channels there, the receiver's TIAs hold their inputs at
0.85-0.9 V). It conducts once its gate is a threshold above that. The
threshold is read from the kit's model at the run's corner and temperature:
BSIM4's `vth` of that device at its operating point with source and drain at
0.9 V and the body at 0 (body effect included), one `.op` of
`bench/lo/tb_lo_vth.spice` with the corner's plain library (no mismatch: the
level is the corner's). It gives 0.714 / 0.697 / 0.731 V at tt 27 / ss 85 /
ff -40, so the conduction level is 1.614 / 1.597 / 1.631 V: 90 / 93 / 86 % of
the corner's supply (1.8 / 1.71 / 1.89 V). The level is not the switch's
full-on point: there its channel conducts 2.7 / 1.5 / 5.1 mS of the 18.7 / 6.4
/ 42.0 mS it has with the gate at the supply, about 370 / 670 / 200 ohm
against nis_gm's kilo-ohm output. Taking the channel conductance instead
(say, half the full-on value) would move the level up to within 0.05-0.15 V
of the supply; the threshold is the point where the switch starts to give
nis_gm's output a path, which is what the gap is about, and the kit's model
gives it without a choice of fraction.

**The handover.** lo_k's fall through the level and lo_k+1's rise through it
(linear interpolation between simulated points); d = fall - rise.

- lo_overlap: the largest d over every handover that touches the window (its
  first and last periods included), the four pairs, the sweep's runs and the
  Monte Carlo samples. Positive: two adjacent switches conduct at once for
  that long, tying an I and a Q TIA input to the same nis_gm output. Limit
  0 ps (the same limit the vdd/2 check held; no simultaneous conduction).
- lo_gap: the largest -d over the same items. Positive: no switch conducts
  for that long, and nis_gm's outputs have no path. Limit 50 ps, derived from
  gss_drop's measured sensitivity (`spec/table_lo.tcl`, the derivation with
  its runs).

A phase that never reaches the level, or a handover whose partner edge is
missing, stops the run naming the pair. The duty cycle is reported, not
judged: it is judged through the gap. The overlap at vdd/2 and vdd/4, which
the LO bench held to 0 ps until issue 35, is reported only: at vdd/2 it
forbade exactly the drive the mixer needs (each phase must still be high at
the top of its swing when the next reaches the level).

**The field.** A 25 % mixer is held to no two switches conducting at once
(Ying's thesis, 5.3.2 Clock Generation and Harmonic Rejection: the
non-overlapping phases are ANDs of 50 % phases), which is what lo_overlap
holds, at the level where the switches conduct rather than at mid-swing.

**Second route** (XCHECK, `bench/lo/plan_test.tcl`): ngspice's own `meas
... when v(lo_k)=<level>` on the same run (the last fall and rise of each
pair), against the recorded figure; tolerance and measured differences beside
the xcheck lines.
