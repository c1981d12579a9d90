# The LO path's own specification (issue 35), in the form of spec/table.tcl
# and read with it (spec/table.tcl sources this file): the handover of the
# four 25% phases at the mixer switches, measured on cells/lo_div2.spice +
# cells/lo_and4.spice with mixer4 as their load (bench/lo/tb_lo_tran.spice)
# and on their extracted netlists, by bench/lo/lo_bench.tcl (sweep: LO 0.4,
# 0.65, 0.9 GHz and the slow edge; mc: the Monte Carlo at LO 0.9 GHz). The
# statement of work has no figure for them: each limit is derived from the
# receiver's rows, and `derive` says how. Fields as in spec/table.tcl.
# Common to both rows (docs/definitions.md, "LO handover"): a switch conducts
# while its gate is above the conduction level, the TIA input common mode
# (0.9 V: the bench's channel voltage, lob::vch) plus the switch's threshold at
# the run's corner and temperature as the kit's model gives it (BSIM4 vth of
# nfet_01v8_lvt W=60 nf=12 with source and drain at 0.9 V, body at 0:
# bench/lo/tb_lo_vth.spice; 0.714 / 0.697 / 0.731 V at tt 27 / ss 85 / ff -40,
# where the channel conducts 2.7 / 1.5 / 5.1 mS of the 18.7 / 6.4 / 42.0 mS
# it has with the gate at the corner's supply, 1.8 / 1.71 / 1.89 V; the
# project's ngspice settings, ngbehavior=hsa). A handover is lo_k's fall through that level and
# lo_k+1's rise through it; d = fall - rise.

spec::row lo_overlap block lo from {gain_lin supp_blk} \
    limit {<= 0} unit ps \
    def {Largest time two adjacent mixer switches conduct at once: the largest d = (lo_k's fall through the conduction level) - (lo_k+1's rise through it) over every handover of the window, the four pairs, the sweep's runs and the Monte Carlo samples (negative: every handover leaves a gap at least that long).} \
    derive {While two adjacent switches conduct, nis_gm's output is tied to an I and a Q TIA input at once: the I and Q paths are shorted and nis_gm's current is shared between them, which the 25% mixer exists to avoid (Ying's thesis, 5.3.2 Clock Generation and Harmonic Rejection: non-overlapping phases made by ANDing 50% phases). None is allowed: 0 ps, the limit the vdd/2 check held until issue 35.}

spec::row lo_gap block lo from {gss_drop} \
    limit {<= 50} unit ps \
    def {Largest time no mixer switch conducts: the largest -d over every handover of the window, the four pairs, the sweep's runs and the Monte Carlo samples (negative: every handover overlaps).} \
    derive {While no switch conducts, nis_gm's outputs have no path: they dip and its offset pairs leave saturation at the blocker's peaks, which costs the wanted's gain in nonlinear mode (gss_drop). gss_drop against the gap, measured with ideal LO pulses of a set gap at the conduction level (bench/rx/rx_bench.tcl LOPATH=ideal LOGAP; the SIR bench's short form at the table code, 2026-12-19, docs/notes/2026-12-19-lo-handover-level.md): tt 27 5.35 / 5.43 / 5.62 / 6.01 / 6.27 dB at 0 / 20 / 40 / 60 / 80 ps, ss 85 7.21 / 7.33 / 7.53 / 7.83 dB at 0 / 20 / 40 / 60 ps. The gap may cost at most 0.5 dB of gss_drop against none, the share of a receiver row the TIA's rows take (spec/table_tia.tcl): 51.8 ps at tt 27 and 52.0 ps at ss 85 (linear between the points), rounded down to 50 ps.}
