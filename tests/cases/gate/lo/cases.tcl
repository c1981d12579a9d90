# Gate cases of the LO path's checks, each just inside or just past its limit
# (checks/gate_lo.tcl; no ngspice). One case per entry:
#   <name> {check overlap|startup|clock ... want accepted|refused}
# overlap  synthetic LO 0.9 GHz run, four 25% phases whose adjacent mid-swing
#          crossings overlap by ov_ps (positive: both phases above vdd/2),
#          through lo::analyse and lob::overlap_check (limit 0.0 ps)
# startup  the same waveforms (gaps of 30 ps), every signal stuck low until
#          valid_from LO periods, the periodic waveform from there on (a
#          signal high at that time rises then); whole_from: stuck low,
#          then only the pulses that begin after whole_from LO periods (a
#          divider that starts late on a clock edge; the waveform is the
#          periodic one from the end of the last pulse it missed: from 3.5,
#          3.25, 2.5 and 3.0 periods for the four cases, printed by the
#          gate); a run of lob::nset settling plus 3 measured
#          periods (the sweep's start-up runs) through lo::analyse: valid
#          quadrature within 3 LO periods
# clock    lob::check_clock at LO lo GHz, level dbm per side (band 0.4-0.9
#          GHz, levels -10..0 dBm)
# settle   the settledness gate (lo::parts, lo::settle_check): the startup
#          cases' waveform, periodic from the start, in a run of lob::nset
#          settling plus nmeas measured periods (3 unless given: the sweep;
#          2 the Monte Carlo, 8 the long runs), cut as lo::nparts cuts it
#          (3 x 1, 2 x 1, 4 x 2 periods); in part `part` alone the Q pulses
#          (lo1, lo3) move by dphase deg of the LO (the part's I-to-Q error
#          moves by that) or the supply current (3 mA) by the fraction didd,
#          the other parts hold; tolerances 0.05 deg and 1% (checks/lo_meas.tcl)
variable cases {
    overlap_past       {check overlap ov_ps +0.1 want refused}
    overlap_inside     {check overlap ov_ps -0.1 want accepted}
    startup_4th        {check startup valid_from 3.5 want refused}
    startup_4th_early  {check startup valid_from 3.2 want refused}
    startup_3rd        {check startup valid_from 2.5 want accepted}
    startup_3rd_late   {check startup valid_from 2.95 want accepted}
    startup_4th_whole       {check startup whole_from 3.0 want refused}
    startup_4th_whole_early {check startup whole_from 2.8 want refused}
    startup_3rd_whole       {check startup whole_from 2.0 want accepted}
    startup_3rd_whole_late  {check startup whole_from 2.7 want accepted}
    clock_below        {check clock lo 0.399 dbm 0 want refused}
    clock_low_edge     {check clock lo 0.4 dbm 0 want accepted}
    clock_high_edge    {check clock lo 0.9 dbm 0 want accepted}
    clock_above        {check clock lo 0.901 dbm 0 want refused}
    level_below        {check clock lo 0.9 dbm -10.1 want refused}
    level_low_edge     {check clock lo 0.9 dbm -10 want accepted}
    level_high_edge    {check clock lo 0.9 dbm 0 want accepted}
    level_above        {check clock lo 0.9 dbm 0.1 want refused}
    settle_phase_inside      {check settle part 3 dphase +0.049 want accepted}
    settle_phase_past        {check settle part 3 dphase +0.051 want refused}
    settle_phase_first_past  {check settle part 1 dphase -0.051 want refused}
    settle_phase_mc_inside   {check settle nmeas 2 part 2 dphase -0.049 want accepted}
    settle_phase_mc_past     {check settle nmeas 2 part 2 dphase -0.051 want refused}
    settle_idd_inside        {check settle part 2 didd +0.0099 want accepted}
    settle_idd_past          {check settle part 2 didd +0.0101 want refused}
    settle_idd_low_past      {check settle part 3 didd -0.0101 want refused}
    settle_idd_long_inside   {check settle nmeas 8 part 4 didd -0.0099 want accepted}
    settle_idd_long_past     {check settle nmeas 8 part 4 didd +0.0101 want refused}
}
