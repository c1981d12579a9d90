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
