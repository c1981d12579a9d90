# The TIA's own specification (issue 33), in the form of spec/table.tcl and
# read with it (spec/table.tcl sources this file): one row per figure of the
# block, measured on cells/tia.spice alone and on its extracted netlist by
# bench/tia/tia_bench.tcl. The statement of work has no figure for the TIA: each limit is
# derived from the receiver's rows, and `derive` says how (the figures it
# uses name the run that made them). Fields as in spec/table.tcl, and:
#   block   tia (the receiver's rows are block rx)
#   from    the receiver's rows the limit is derived from
#   derive  the derivation, written beside the limit
# Common to every row (the bench, bench/tia/tb_tia.spice): each TIA input is
# driven by the mixer's source as the I TIA's pins see it in the receiver
# (issue 45: Z_src and I_blk below, per input R to vdda/2 in parallel with C
# to ground), 300 uA DC drawn out of it (nis_gm's net draw); 1 pF on each
# output. "Current" is the current into inp and out of inn (the mixer's
# balanced drive); the transimpedance is the differential output over it.
# Numbers the derivations share, at tt 27 C:
#   G_front = 1.90 mS: the receiver's conversion from the generator's EMF to
#     the TIA's input current at the wanted IF, gain_lin over this bench's
#     transimpedance: 28.09 dB (gain_lin at tt 27, the worst LO, make test of
#     237e701's tree, clean clone, 2026-12-18) less 20 log10(13.36 kohm)
#     (tia_bench tt 27 sch, 2026-12-18; the cells unchanged since 32fd697).
#     The transimpedance is the output over the current into the pin, which
#     the source does not set (13.36 kohm on the 2 kohm // 2 pF source of
#     then, 13.36 kohm on today's at tt 27: docs/tia.md "Figures").
#   Z_src and I_blk (issue 45): the mixer's differential source at the I
#     TIA's pins in the receiver's cold short-form decks, linear mode, the
#     corner's code (analysis/tia_source.tcl, make tia-source.<c>.<t>,
#     2026-12-20, the runs rx_tsrc_{open,load}_short_<c>_<t>_sch_<case>):
#     Z_m with a weak (-30 dBm) blocker at the wanted IF (the small-signal
#     rows' source), Z_m and the short-circuit current I_sc with the 0 dBm
#     blocker at its IF (the blocker's source and drive of tia_swing); the
#     numbers live in bench/tia/tia_bench.tcl tia::rx_source, which
#     checks/spec_test.tcl holds these lines to:
#     Z_src tt 27: 954 ohm / -7.2 deg at 0.7 MHz (small signal); 1035 ohm / -7.4 deg at 10 MHz (the 0 dBm blocker); I_blk 1.288 mA peak
#     Z_src ss 85: 4022 ohm / -2.5 deg at 0.7 MHz (small signal); 1080 ohm / +0.7 deg at 10 MHz (the 0 dBm blocker); I_blk 1.133 mA peak
#     Z_src ff -40: 2219 ohm / 0 deg at 0.7 MHz (small signal); 786 ohm / -15.2 deg at 10 MHz (the 0 dBm blocker); I_blk 1.795 mA peak
#     ff -40's 0.7 MHz figure is not resolved by these runs (the fit gave
#     -78.4 deg; other fit models of the same runs 0.28-3.1 kohm, -128 to
#     +68 deg; docs/tia.md): the bench takes |Z_m| as R alone (0 deg).
#     sf and fs take tt 27's (no receiver code there), every other
#     temperature its process's CI corner's, tt_mm tt 27's.
#   Until issue 45 the source was 2 kohm // 2 pF per input (4.0 kohm
#     differential at 0.7 MHz, 3.88 kohm at 10 MHz: nis_gm's output
#     resistance with the switches held static) and I_blk 0.55 mA peak (the
#     linear SIR run with the 0 dBm blocker put 0.886 V peak on the I output,
#     over that bench's 1.68 kohm at 10 MHz: the landed TIA's output, which
#     compresses). The limits below were derived with those and stay.

spec::row tia_cm_settle block tia from {supp_blk gss_drop} \
    limit {<= 300} unit ns \
    def {Settling time of the input common mode after a step of 50 uA more drawn out of each input: the last time after the step at which it is further than 1 % of its peak deviation from its final value (the mean of the last 0.2 us of 1.5 us); the worst of the DC loads 0 and 300 uA per input.} \
    derive {The SIR runs start cold and fit from 0.7 us (spec/conventions.tcl short_tset), and the current nis_gm draws from the TIA inputs moves with the blocker (about 140 uA more in the linear run with the 0 dBm blocker than in the nonlinear one at tt 27, docs/tia.md). The 0.3 us limit (first set for issue 31), under half of the 0.7 us, leaves the rest to the IF pole before the fit.}

spec::row tia_zt block tia from {gain_lin} \
    limit {>= 9.4} unit kohm \
    def {Differential transimpedance at the wanted IF, 0.7 MHz: the differential output over the current into inp (.ac).} \
    derive {gain_lin >= 25 dB with G_front = 1.90 mS (above) needs 10^(25/20) / 1.90 mS = 9.36 kohm at the wanted IF.}

spec::row tia_bw block tia from {gain_lin} \
    limit {>= 0.7} unit MHz \
    def {-3 dB frequency of the differential transimpedance, against its value at 1 kHz (.ac, log-interpolated).} \
    derive {The wanted IF is 0.7 MHz (the statement of work's LO+0.7 MHz); it must lie inside the TIA's -3 dB band, where gain_lin is measured.}

spec::row tia_zin_if block tia from {gain_lin} \
    limit {<= 237} unit ohm \
    def {Magnitude of the differential input impedance at the wanted IF, 0.7 MHz: the differential input voltage over the current into inp (.ac).} \
    derive {The mixer's current divides between the TIA and the source's impedance (Z_src, 4.0 kohm differential at 0.7 MHz); at most 0.5 dB of it may be lost: Zin <= (10^(0.5/20) - 1) x 4.0 kohm = 237 ohm. With the source measured in the receiver (issue 45, the header: the weak blocker's Z_m at 0.7 MHz, 954 ohm at tt 27, 4.02 kohm at ss 85, 2.22 kohm at ff -40, the last not resolved by the fit) the same 0.5 dB would derive 57, 238 and 131 ohm; the limit stays as derived from 4.0 kohm.}

spec::row tia_zin_blk block tia from {supp_blk} \
    limit {<= 230} unit ohm \
    def {Magnitude of the differential input impedance at the blocker's IF, 10 MHz (.ac).} \
    derive {The blocker's IF current times Zin is the blocker voltage the on switches put back across nis_gm's outputs, where nis_gm's output resistance takes its share of the current; the same 0.5 dB as at the wanted IF, against Z_src = 3.88 kohm at 10 MHz: 230 ohm. Against the 0 dBm blocker's Z_m at 10 MHz measured in the receiver (issue 45: 1035, 1080 and 786 ohm at tt 27, ss 85 and ff -40) the same 0.5 dB would derive 61, 64 and 47 ohm; the limit stays as derived from 3.88 kohm.}

spec::row tia_swing block tia from {supp_blk gss_drop} \
    limit {<= 0.5} unit dB \
    def {Change of the wanted's transimpedance (5 uA peak at 0.7 MHz) when the 0 dBm blocker's IF current (I_blk at 10 MHz: tt 27 1.288 mA, ss 85 1.133 mA, ff -40 1.795 mA, the Norton drive of the bench's blocker source, which the other corners take by process letter; mA peak at 10 MHz) is applied at the same time, a drop or a rise: the magnitude of 20 log10 of the wanted's transimpedance without over with it, each a least-squares fit over one wanted period from 0.9 us after the tones begin (they rise over 0.3 us); with the blocker read from the difference of the runs with the wanted and with it reversed.} \
    derive {supp_blk is the blocker's gain in linear mode over that in nonlinear mode: a TIA that compresses the linear-mode blocker's current lowers supp_blk by as much, and the wanted under it loses the same (gss_drop's alternative). The same 0.5 dB share of a receiver row as the input impedance's. Since issue 45 the drive is the short-circuit current measured in the receiver (1.13-1.80 mA), about twice the 0.55 mA the limit was set with; the limit stays.}

spec::row tia_noise block tia from {nf_gm gain_lin} \
    limit {<= 4.35} unit pA/rtHz \
    def {Input-referred noise current density of the TIA (the source resistors noiseless), referred to the bench's drive (the source's current into the inp node and out of the inn node, of which the share |Zin / (Z_src + Zin)| returns through the source: at 0.7 MHz with revision B about 12 % at tt 27 and 4 % at ss 85), power average over the IF band 0.35-1.4 MHz (the wanted IF 0.7 MHz, an octave either side; the band's edges interpolated), .noise.} \
    derive {The generator's noise (4 k T0 100 ohm, 1.27 nV/rtHz EMF) reaches the TIA input as 1.27 nV x G_front = 2.41 pA/rtHz; nis_gm at its 8 dB limit and both sidebands folding into the I channel make it 2.41 x sqrt(6.31 x 2) = 8.55 pA/rtHz. The TIA may add at most 1 dB to that: sqrt(10^0.1 - 1) x 8.55 = 4.35 pA/rtHz.}

spec::row tia_psr block tia from {asup_rej} \
    limit {>= 36} unit dB \
    def {Rejection of a tone on vdda at 1 MHz at the differential output, absolute: 20 log10(V_vdda / V_out,diff) (.ac; the inputs driven by the source, no signal).} \
    derive {asup_rej >= 30 dB allows 0.32 mV at the IF output per 10 mV on vdda; the TIA may take half of it (6 dB), nis_gm and the mixer the other half: 36 dB.}

spec::row tia_iq block tia from {i_rf} \
    limit {<= 1.25} unit mA \
    def {Current of one TIA from vdda at the bench's DC point (300 uA drawn out of each input by the source, no signal), .op.} \
    derive {i_rf <= 10 mA holds nis_gm and the two TIAs; nis_gm alone takes 7.49 mA at ff -40 (the most of the CI corners: nis-ac's operating point, clean-clone make test of 32fd697, 2026-12-18), leaving (10 - 7.49) / 2 = 1.25 mA per TIA, the current it passes on to nis_gm's outputs included.}
