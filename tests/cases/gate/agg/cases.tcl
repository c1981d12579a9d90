# Cases of the benches' aggregators (checks/gate_agg.tcl, issue 25): one item
# just past its row's limit while the rest pass (must FAIL), the same item just
# inside (must PASS), for each side of the limit and each term of the verdict.
# 'past' and 'inside' are 1e-4 of the limit's unit off the limit (in the
# figure's own unit: dB, mA); the other items sit well inside.
#
# nis_ac (bench/nis_gm/nis_ac.tcl nisac::worst_s11, worst_nf, records): over the
# frequencies of the .ac and .noise tables (51 and 11 points) and over the two
# modes. {case table point mode side}: table s11|nf, point the row index
# (0 first, end last), mode the mode whose table holds the item, side
# past|inside|nan (nan: the entry written as nan must stop the measurement
# with a message naming the file and the line)
variable nis_ac {
    s11_first   s11 0   lin past
    s11_mid     s11 25  lin past
    s11_last    s11 end lin past
    s11_inside  s11 25  lin inside
    s11_nlmode  s11 40  nl  past
    s11_nl_in   s11 40  nl  inside
    s11_nan     s11 30  lin nan
    nf_first    nf  0   lin past
    nf_last     nf  end lin past
    nf_inside   nf  5   lin inside
    nf_nan      nf  5   lin nan
}
# i_rf of nis_ac over the two modes: {case mode side}
variable nis_irf {
    irf_lin    lin past
    irf_nl     nl  past
    irf_inside nl  inside
}
# rx ac (bench/rx/rx_bench.tcl rx::ac_worst, asup_db, dsup_db, ac_records):
# over 5 mismatch seeds and the I and Q outputs. {case figure seed output side}
# figure s11|asup|dsup|idda (rows s11, asup_rej, dsup_coup, i_rf); output i|q
# for the supply paths, - otherwise
variable rx_ac {
    s11_seed1    s11  1 - past
    s11_seed5    s11  5 - past
    s11_inside   s11  3 - inside
    asup_i_seed2 asup 2 i past
    asup_q_seed4 asup 4 q past
    asup_q_in    asup 4 q inside
    asup_i_in    asup 1 i inside
    dsup_i_seed3 dsup 3 i past
    dsup_q_seed5 dsup 5 q past
    dsup_q_in    dsup 5 q inside
    idda_seed1   idda 1 - past
    idda_seed4   idda 4 - past
    idda_inside  idda 2 - inside
    asup_nan     asup 3 i nan
}
# rx sir (bench/rx/rx_bench.tcl sir on synthetic .res files of lin0, lin_0,
# nl_0, no simulation): supp_blk and gss_drop from the three runs, i_rf over
# them. {case figure run side}
variable rx_sir {
    supp_past    supp_blk - past
    supp_inside  supp_blk - inside
    drop_past    gss_drop - past
    drop_inside  gss_drop - inside
    irf_lin0     i_rf lin0  past
    irf_lin_0    i_rf lin_0 past
    irf_nl_0     i_rf nl_0  past
    irf_inside   i_rf nl_0  inside
}
# rx gain (bench/rx/rx_bench.tcl gain on synthetic g<MHz> runs): one record per
# LO, the checker takes the worst. {case lo side}
variable rx_gain {
    g400_past   400 past
    g650_past   650 past
    g900_past   900 past
    g900_inside 900 inside
}
