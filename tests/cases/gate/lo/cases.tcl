# Gate cases of the LO path's checks, each just inside or just past its limit
# (checks/gate_lo.tcl; no ngspice). One case per entry:
#   <name> {check overlap|startup|clock|settle|valid|quad|mc|nonfinite ... want accepted|refused}
# Every run's table ends 2 ps short of whole LO periods (its last point is
# the window's end: no edge falls on either end of the window) unless tend
# gives the end.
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
#          the other parts hold; tolerances 0.05 deg and 1% (bench/lo/lo_meas.tcl)
# (issue 25: one item just past a limit while the rest pass, and its twin
# just inside; lengths as <x>T (LO periods), <x>ps or <x>deg of the LO)
# valid    the startup cases' waveform (gaps of 30 ps, or base overlap ov),
#          periodic from the start, through lo::analyse and
#          lob::overlap_check, with edits: {shift SIG AT DR DF} the pulses of
#          SIG due to rise at AT LO periods (* every one) rise DR and fall DF
#          later (DF never: high to the end), {drop SIG FROM} SIG's pulses
#          from FROM periods on gone (stuck low); nset settling and nmeas
#          measured periods (3 and 3 unless given; 2 and 2 the Monte Carlo's
#          window), or the window ending at tend LO periods (a time point
#          there). A refusal must match why (the message of the check the
#          case targets), else it is "refused for another reason".
#          The window of 3 periods runs from 3 to 6 LO periods (less 2 ps),
#          the Monte Carlo's from 2 to 4.
#          ovl      base gap 0.3 ps, one pulse's fall 0.4 ps (past: +0.1 ps)
#                   or 0.2 ps (inside: -0.1 ps) later: in the window's last
#                   period (the 2-period window: lo2-lo3 and lo0-lo1 pairs;
#                   3 periods: lo1-lo2), its first (lo3's pulse before the
#                   window with lo0's first rise) and a middle one; end_open:
#                   lo3 high to the end of the long runs' window (8 periods,
#                   4 parts of 2) and lo0 risen 1 ps before the end (both
#                   high: at least 1 ps, refused) or due 1 ps after it
#          period   one edge moved so that one period of one signal is
#                   1.021 / 0.979 LO periods (past: limit +-2%) or 1.019 /
#                   0.981 (inside), the pulse's other edge moved the other
#                   way (centre held within 0.001 period) for the 25% phases:
#                   lo2's last rising period, lo1's first falling period, q's
#                   last rising period, i's first falling period
#          stop     a phase that stops: lo2 stuck low after its rise at 4.5
#                   periods, qb stuck high from its rise at 4.75; the window
#                   ends 1.021 (past: limit 1.02) or 1.019 periods after the
#                   last edge of that kind (lo2's rise due at 5.5 inside is
#                   then 0.02 periods before the end: within the order's
#                   1/8, not judged)
#          order    every pulse of one phase rising 0.126 (past: limit 0.125)
#                   or 0.124 LO periods late or early (the phase before
#                   falling as much earlier for the early ones, no overlap)
# quad     quad_phase of one run (spec/table.tcl limit): the valid cases'
#          waveform with one phase (both edges of every pulse) 2.002 deg
#          late (I-to-Q error +-1.001 deg: lo1 and lo3 +, lo0 and lo2 -) or
#          1.998 (+-0.999); se: the single-ended worst spacing it must give
# mc       lob::mc_aggregate over samples (cases above, analysed: {case
#          count ...}, seeds 1.. in order): quad_phase (the worst |I-to-Q
#          error| against the spec row) and the overlap check (the largest
#          overlap) judge; seed: the worst's, se: the single-ended worst,
#          sw / si {step seed}: the largest settledness steps (phase deg,
#          current fraction) it must report
# nonfinite  the valid cases' waveform with the cell of column col in the
#          row nearest at LO periods (or the last row) set to val: lo::analyse
#          must stop naming the file, the line and the column (bench::table:
#          the same for every table a measurement reads)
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
    valid_ovl_mc_last_23_past    {check valid nset 2 nmeas 2 ov -0.3ps edits {{shift lo2 3.5 0T +0.4ps}} why {overlap 0.1 ps exceeds the limit*} want refused}
    valid_ovl_mc_last_23_inside  {check valid nset 2 nmeas 2 ov -0.3ps edits {{shift lo2 3.5 0T +0.2ps}} want accepted}
    valid_ovl_mc_last_01_past    {check valid nset 2 nmeas 2 ov -0.3ps edits {{shift lo0 3 0T +0.4ps}} why {overlap 0.1 ps exceeds the limit*} want refused}
    valid_ovl_mc_last_01_inside  {check valid nset 2 nmeas 2 ov -0.3ps edits {{shift lo0 3 0T +0.2ps}} want accepted}
    valid_ovl_last_12_past       {check valid ov -0.3ps edits {{shift lo1 5.25 0T +0.4ps}} why {overlap 0.1 ps exceeds the limit*} want refused}
    valid_ovl_last_12_inside     {check valid ov -0.3ps edits {{shift lo1 5.25 0T +0.2ps}} want accepted}
    valid_ovl_first_30_past      {check valid ov -0.3ps edits {{shift lo3 2.75 0T +0.4ps}} why {overlap 0.1 ps exceeds the limit*} want refused}
    valid_ovl_first_30_inside    {check valid ov -0.3ps edits {{shift lo3 2.75 0T +0.2ps}} want accepted}
    valid_ovl_mid_23_past        {check valid ov -0.3ps edits {{shift lo2 4.5 0T +0.4ps}} why {overlap 0.1 ps exceeds the limit*} want refused}
    valid_ovl_mid_23_inside      {check valid ov -0.3ps edits {{shift lo2 4.5 0T +0.2ps}} want accepted}
    valid_ovl_end_open_past      {check valid nmeas 8 tend 11.0009 ov -0.3ps edits {{shift lo3 10.75 0T never}} why {overlap 1.0 ps exceeds the limit*} want refused}
    valid_ovl_end_open_inside    {check valid nmeas 8 tend 10.9991 ov -0.3ps edits {{shift lo3 10.75 0T never}} want accepted}
    valid_period_lo2_last_long_past    {check valid edits {{shift lo2 5.5 +0.021T -0.019T}} why {no valid LO on lo2: period 1134.4 ps*} want refused}
    valid_period_lo2_last_long_inside  {check valid edits {{shift lo2 5.5 +0.019T -0.019T}} want accepted}
    valid_period_lo2_last_short_past   {check valid edits {{shift lo2 5.5 -0.021T +0.019T}} why {no valid LO on lo2: period 1087.8 ps*} want refused}
    valid_period_lo2_last_short_inside {check valid edits {{shift lo2 5.5 -0.019T +0.019T}} want accepted}
    valid_period_lo1_first_long_past   {check valid edits {{shift lo1 3.25 +0.019T -0.021T}} why {no valid LO on lo1: period 1134.4 ps*} want refused}
    valid_period_lo1_first_long_inside {check valid edits {{shift lo1 3.25 +0.019T -0.019T}} want accepted}
    valid_period_lo1_first_short_past   {check valid edits {{shift lo1 3.25 -0.019T +0.021T}} why {no valid LO on lo1: period 1087.8 ps*} want refused}
    valid_period_lo1_first_short_inside {check valid edits {{shift lo1 3.25 -0.019T +0.019T}} want accepted}
    valid_period_q_last_long_past      {check valid edits {{shift q 5.25 +0.021T 0T}} why {no valid LO on q: period 1134.4 ps*} want refused}
    valid_period_q_last_long_inside    {check valid edits {{shift q 5.25 +0.019T 0T}} want accepted}
    valid_period_q_last_short_past     {check valid edits {{shift q 5.25 -0.021T 0T}} why {no valid LO on q: period 1087.8 ps*} want refused}
    valid_period_q_last_short_inside   {check valid edits {{shift q 5.25 -0.019T 0T}} want accepted}
    valid_period_i_first_long_past     {check valid edits {{shift i 3 0T -0.021T}} why {no valid LO on i: period 1134.4 ps*} want refused}
    valid_period_i_first_long_inside   {check valid edits {{shift i 3 0T -0.019T}} want accepted}
    valid_period_i_first_short_past    {check valid edits {{shift i 3 0T +0.021T}} why {no valid LO on i: period 1087.8 ps*} want refused}
    valid_period_i_first_short_inside  {check valid edits {{shift i 3 0T +0.019T}} want accepted}
    valid_stop_lo2_low_past      {check valid tend 5.521 edits {{drop lo2 5}} why {no valid LO on lo2: no rising edge in the last 1134 ps*stopped dividing*} want refused}
    valid_stop_lo2_low_inside    {check valid tend 5.519 edits {{drop lo2 5}} want accepted}
    valid_stop_qb_high_past      {check valid tend 5.271 edits {{shift qb 4.75 0T never} {drop qb 5.5}} why {no valid LO on qb: no falling edge in the last 1134 ps*stopped dividing*} want refused}
    valid_stop_qb_high_inside    {check valid tend 5.269 edits {{shift qb 4.75 0T never} {drop qb 5.5}} want accepted}
    valid_order_lo2_late_past    {check valid edits {{shift lo2 * +0.126T 0T}} why {LO phases out of order: lo2 rises 0.626 periods*} want refused}
    valid_order_lo2_late_inside  {check valid edits {{shift lo2 * +0.124T 0T}} want accepted}
    valid_order_lo2_early_past   {check valid edits {{shift lo2 * -0.126T 0T} {shift lo1 * 0T -0.126T}} why {LO phases out of order: lo2 rises 0.374 periods*} want refused}
    valid_order_lo2_early_inside {check valid edits {{shift lo2 * -0.124T 0T} {shift lo1 * 0T -0.124T}} want accepted}
    valid_order_lo3_late_past    {check valid edits {{shift lo3 * +0.126T 0T}} why {LO phases out of order: lo3 rises 0.876 periods*} want refused}
    valid_order_lo3_late_inside  {check valid edits {{shift lo3 * +0.124T 0T}} want accepted}
    valid_order_lo1_early_past   {check valid edits {{shift lo1 * -0.126T 0T} {shift lo0 * 0T -0.126T}} why {LO phases out of order: lo1 rises 0.124 periods*} want refused}
    valid_order_lo1_early_inside {check valid edits {{shift lo1 * -0.124T 0T} {shift lo0 * 0T -0.124T}} want accepted}
    quad_nominal          {check quad edits {} se 0.0 want accepted}
    quad_lo0_late_past    {check quad edits {{shift lo0 * +2.002deg +2.002deg}} se 2.002 want refused}
    quad_lo0_late_inside  {check quad edits {{shift lo0 * +1.998deg +1.998deg}} se 1.998 want accepted}
    quad_lo1_late_past    {check quad edits {{shift lo1 * +2.002deg +2.002deg}} se 2.002 want refused}
    quad_lo1_late_inside  {check quad edits {{shift lo1 * +1.998deg +1.998deg}} se 1.998 want accepted}
    quad_lo2_late_past    {check quad edits {{shift lo2 * +2.002deg +2.002deg}} se 2.002 want refused}
    quad_lo2_late_inside  {check quad edits {{shift lo2 * +1.998deg +1.998deg}} se 1.998 want accepted}
    quad_lo3_late_past    {check quad edits {{shift lo3 * +2.002deg +2.002deg}} se 2.002 want refused}
    quad_lo3_late_inside  {check quad edits {{shift lo3 * +1.998deg +1.998deg}} se 1.998 want accepted}
    mc_worst_last_past        {check mc samples {quad_nominal 29 quad_lo1_late_past 1} seed 30 se 2.002 want refused}
    mc_worst_last_inside      {check mc samples {quad_nominal 29 quad_lo1_late_inside 1} seed 30 se 1.998 want accepted}
    mc_worst_first_neg_past   {check mc samples {quad_lo2_late_past 1 quad_nominal 29} seed 1 se 2.002 want refused}
    mc_worst_first_neg_inside {check mc samples {quad_lo2_late_inside 1 quad_nominal 29} seed 1 se 1.998 want accepted}
    mc_worst_mid_neg_past     {check mc samples {quad_lo1_late_inside 15 quad_lo0_late_past 1 quad_lo1_late_inside 14} seed 16 se 2.002 want refused}
    mc_worst_mid_neg_inside   {check mc samples {quad_nominal 15 quad_lo0_late_inside 1 quad_nominal 14} seed 16 se 1.998 want accepted}
    mc_ovl_last_past          {check mc samples {quad_nominal 29 valid_ovl_mc_last_23_past 1} want refused}
    mc_ovl_last_inside        {check mc samples {quad_nominal 29 valid_ovl_mc_last_23_inside 1} want accepted}
    mc_ovl_first_past         {check mc samples {valid_ovl_mc_last_01_past 1 quad_nominal 29} want refused}
    mc_settle_steps           {check mc samples {quad_nominal 10 settle_phase_inside 1 quad_nominal 9 settle_idd_inside 1 quad_nominal 9} sw {0.049 11} si {0.0099 21} want accepted}
    nonfinite_nan_lo2         {check nonfinite col v(lo2) at 4.5 val nan want refused}
    nonfinite_inf_idd         {check nonfinite col idd at last val inf want refused}
    nonfinite_negnan_time     {check nonfinite col time at 1.0 val -nan want refused}
    nonfinite_inf_q           {check nonfinite col v(q) at 5.9 val -Inf want refused}
}
