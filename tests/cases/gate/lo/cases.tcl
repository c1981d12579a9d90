# Gate cases of the LO path's checks, each just inside or just past its limit
# (checks/gate_lo.tcl; no ngspice). One case per entry:
#   <name> {check handover|valid|level|startup|clock|settle|quad|mc|nonfinite ... want accepted|refused}
# Every run is analysed at the switches' conduction level of a synthetic
# threshold record (tt 27C: 1.614 V at vdd 1.8 V, lo::level) and judged by
# lob::handover_check (rows lo_overlap, lo_gap of spec/table_lo.tcl) besides
# its own check. Every run's table ends 2 ps short of whole LO periods (its
# last point is the window's end, or the tail's: no edge falls on either
# end of the window) unless tend or cut gives the end.
# Lengths: a sum of terms <x>T (LO periods), <x>ps, <x>deg (of the LO),
# <x>gap, <x>ovl (x times lo_gap's, lo_overlap's limit, spec::bound: never
# retyped; x 1 if omitted), each after the first signed: "-1gap+0.3ps".
# hov      the handover d of every pair of adjacent 25% phases at the
#          conduction level (fall of lo_k minus rise of lo_k+1; positive:
#          both switches conduct, negative: a gap), -0.5gap (a gap of half
#          lo_gap's limit, inside both rows) unless given; the tables' edges
#          are straight, 20 ps wide, centred on the vdd/2 crossing, so the
#          overlap at vdd/2 is d + 15.87 ps
# hov_overlap, hov_gap, ncycles: figures lo::analyse must give where the run
#          is analysed (the largest d, the largest -d: lengths within 1 fs;
#          the number of whole cycles in the window)
# handover the valid cases' waveform with every handover at hov, through
#          lo::analyse and lob::handover_check: lo_overlap's limit +0.1 ps
#          (refused, by lo_overlap alone) / -0.1 ps, a gap of lo_gap's
#          limit +0.1 ps (refused, by lo_gap alone) / -0.1 ps
# startup  the same waveforms, every signal stuck low until
#          valid_from LO periods, the periodic waveform from there on (a
#          signal high at that time rises then); whole_from: stuck low,
#          then only the pulses that begin after whole_from LO periods (a
#          divider that starts late on a clock edge; the waveform is the
#          periodic one from the end of the last pulse it missed: from 3.5,
#          3.25, 2.5 and 3.0 periods for the four cases, printed by the
#          gate); a run of lob::nset settling plus 3 measured
#          periods (the sweep's start-up runs) through lo::analyse and
#          lob::handover_check: valid quadrature within 3 LO periods.
#          Valid from 2.95 periods, lo3's pulse is cut to a runt that rises
#          at 2.95 periods: its handovers are a gap of 20 ps (hov), so that
#          the runt ends 6 ps before the window opens (at vdd/2; later, the
#          settledness gate would see its centre in the first part) and
#          still reaches the conduction level (a narrower one, from a gap
#          of 46 ps on, does not: lo::handover stops at lo0's first rise);
#          the twin inside needs lo_gap's limit above 20 ps
# clock    lob::check_clock at LO lo GHz, level dbm per side (band 0.4-0.9
#          GHz, levels -10..0 dBm)
# level    lo::level on a threshold record (vch lob::vch, vth 0.714 V) read at
#          rec's corner and temperature, for a run at run {corner temp}: a
#          record of another corner or temperature refused (why), the
#          matching one accepted, its level vch + vth
# settle   the settledness gate (lo::parts, lo::settle_check): the startup
#          cases' waveform, periodic from the start, in a run of lob::nset
#          settling plus nmeas measured periods (3 unless given: the sweep;
#          2 the Monte Carlo, 8 the long runs), cut as lo::nparts cuts it
#          (3 x 1, 2 x 1, 4 x 2 periods); in part `part` alone the Q pulses
#          (lo1, lo3) move by dphase deg of the LO (the part's I-to-Q error
#          moves by that) or the supply current (3 mA) by the fraction didd,
#          the other parts hold; tolerances 0.05 deg and 1% (bench/lo/lo_meas.tcl)
# (issue 25: one item just past a limit while the rest pass, and its twin
# just inside)
# valid    the startup cases' waveform, periodic from the start, through
#          lo::analyse and lob::handover_check, with edits: {shift SIG AT DR
#          DF} the pulses of SIG due to rise at AT LO periods (* every one)
#          rise DR and fall DF later (DF never: high to the end), {drop SIG
#          FROM} SIG's pulses from FROM periods on gone (stuck low), {amp SIG
#          AT DV} SIG's pulses due at AT top out at the conduction level + DV
#          volts; nset settling and nmeas measured periods (3 and 3 unless
#          given; 2 and 2 the Monte Carlo's window) and tail periods after
#          the window (0 unless given; the benches run 1, lob::ntail), or
#          the table ending at tend LO periods (a time point there), or cut
#          after the vdd/2 fall of lo3 due at nset+nmeas+tail periods. A
#          refusal must match why (the message of the check the case
#          targets), else it is "refused for another reason".
#          The window of 3 periods runs from 3 to 6 LO periods (less 2 ps),
#          the Monte Carlo's from 2 to 4.
#          hov_ovl  handovers 0.3 ps inside lo_overlap's limit, one pulse's
#                   fall 0.4 ps (past: +0.1 ps) or 0.2 ps (inside: -0.1 ps)
#                   later; hov_gap: a gap 0.3 ps inside lo_gap's limit, one
#                   fall 0.4 / 0.2 ps earlier (a gap 0.1 ps past / inside).
#                   The handover of that fall: in the window's last period
#                   (the 2-period window: lo2-lo3 and lo0-lo1; 3 periods:
#                   lo1-lo2, and lo2-lo3 with the tail), its first (lo3's
#                   pulse before the window with lo0's first rise) and a
#                   middle one; gap_tail_end: with the tail, lo3's fall just
#                   before the window closes and lo0's rise after it (a
#                   handover the window's end splits, judged: its partner
#                   lies in the tail). The other three pairs' handovers
#                   stay 0.3 ps inside: the largest overlap and gap must be
#                   the planted one and the others'
#          hov_amp  one pulse of a phase topping out 1 mV below the
#                   conduction level (it never conducts: lo::handover stops,
#                   naming the pair) or 1 mV above it (accepted): lo0's in
#                   the window's first period, lo2's in a middle one, lo1's
#                   in the last
#          tail     the window's cycles (lo::analyse tail): with a tail of one
#                   period every cycle that begins in the window is whole
#                   (ncycles = nmeas: 3 the sweep's, 2 the Monte Carlo's);
#                   handovers a gap of 0.5 ps (lo3's last fall 15.4 ps after
#                   the period at vdd/2) and the table cut 0.1 ps after that
#                   fall (whole, accepted) or 0.1 ps before it (the last
#                   cycle is not whole: refused with the "whole" message);
#                   without a tail that cycle is not counted (ncycles 2)
#          period   one edge moved so that one period of one signal is
#                   1.021 / 0.979 LO periods (past: limit +-2%) or 1.019 /
#                   0.981 (inside), the pulse's other edge moved the other
#                   way (centre held within 0.001 period) for the 25% phases:
#                   lo2's last rising period, lo1's first falling period, q's
#                   last rising period, i's first falling period. A 25%
#                   pulse made longer widens its handovers' gaps by up to
#                   0.021 T (23.3 ps), one made shorter narrows them as
#                   much: those cases' handovers are a gap of 0.5 ps
#                   (longer) or 0.5 ps inside lo_gap's limit (shorter), so
#                   that the twins inside pass both rows while lo_gap's limit
#                   is 0.019 T + 0.5 ps (21.6 ps) or more (below it they are
#                   "refused for another reason", naming the row)
#          stop     a phase that stops: lo2 stuck low after its rise at 4.5
#                   periods, qb stuck high from its rise at 4.75; the window
#                   ends 1.021 (past: limit 1.02) or 1.019 periods after the
#                   last edge of that kind (lo2's rise due at 5.5 inside is
#                   then 0.02 periods before the end: within the order's
#                   1/8, not judged)
#          order    every pulse of one phase rising 0.126 (past: limit 0.125)
#                   or 0.124 LO periods late or early, the phase before
#                   falling as much later or earlier (its handover with it
#                   held: no overlap, no wider gap)
# quad     quad_phase of one run (spec/table.tcl limit): the valid cases'
#          waveform with one phase (both edges of every pulse) 2.002 deg
#          late (I-to-Q error +-1.001 deg: lo1 and lo3 +, lo0 and lo2 -) or
#          1.998 (+-0.999); se: the single-ended worst spacing it must give
# mc       lob::mc_aggregate over samples (cases above, analysed: {case
#          count ...}, seeds 1.. in order): quad_phase (the worst |I-to-Q
#          error| against the spec row) and lob::handover_check on the
#          largest overlap and gap (why: its message) judge; seed, hovseed,
#          gapseed: the worst's seeds, hov / gap: the largest overlap and gap
#          (lengths), se: the single-ended worst, sw / si {step seed}: the
#          largest settledness steps (phase deg, current fraction) it must
#          report
# nonfinite  the valid cases' waveform with the cell of column col in the
#          row nearest at LO periods (or the last row) set to val: lo::analyse
#          must stop naming the file, the line and the column (bench::table:
#          the same for every table a measurement reads)
variable cases {
    hov_overlap_past   {check handover hov {+1ovl+0.1ps} hov_overlap {+1ovl+0.1ps} hov_gap {-1ovl-0.1ps} why {lo_overlap * ps past its limit *are shorted)} want refused}
    hov_overlap_inside {check handover hov {+1ovl-0.1ps} hov_overlap {+1ovl-0.1ps} hov_gap {-1ovl+0.1ps} want accepted}
    hov_gap_past       {check handover hov {-1gap-0.1ps} hov_overlap {-1gap-0.1ps} hov_gap {+1gap+0.1ps} why {lo_gap * ps past its limit *have no path)} want refused}
    hov_gap_inside     {check handover hov {-1gap+0.1ps} hov_overlap {-1gap+0.1ps} hov_gap {+1gap-0.1ps} want accepted}
    startup_4th        {check startup valid_from 3.5 want refused}
    startup_4th_early  {check startup valid_from 3.2 want refused}
    startup_3rd        {check startup valid_from 2.5 want accepted}
    startup_3rd_late   {check startup valid_from 2.95 hov -20ps want accepted}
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
    vth_match_tt27     {check level rec {corner tt temp 27} run {tt 27} want accepted}
    vth_match_ff_m40   {check level rec {corner ff temp -40} run {ff -40} want accepted}
    vth_ss85_for_tt27  {check level rec {corner ss temp 85} run {tt 27} why {LO conduction level: the switch threshold was read at ss 85C, the run is at tt 27C} want refused}
    vth_ss27_for_tt27  {check level rec {corner ss temp 27} run {tt 27} why {LO conduction level: the switch threshold was read at ss 27C, the run is at tt 27C} want refused}
    vth_tt85_for_tt27  {check level rec {corner tt temp 85} run {tt 27} why {LO conduction level: the switch threshold was read at tt 85C, the run is at tt 27C} want refused}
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
    valid_hov_ovl_mc_last_23_past    {check valid nset 2 nmeas 2 hov {+1ovl-0.3ps} edits {{shift lo2 3.5 0T +0.4ps}} hov_overlap {+1ovl+0.1ps} hov_gap {+0.3ps-1ovl} why {lo_overlap * ps past its limit *are shorted)} want refused}
    valid_hov_ovl_mc_last_23_inside  {check valid nset 2 nmeas 2 hov {+1ovl-0.3ps} edits {{shift lo2 3.5 0T +0.2ps}} hov_overlap {+1ovl-0.1ps} hov_gap {+0.3ps-1ovl} want accepted}
    valid_hov_ovl_mc_last_01_past    {check valid nset 2 nmeas 2 hov {+1ovl-0.3ps} edits {{shift lo0 3 0T +0.4ps}} hov_overlap {+1ovl+0.1ps} hov_gap {+0.3ps-1ovl} why {lo_overlap * ps past its limit *are shorted)} want refused}
    valid_hov_ovl_mc_last_01_inside  {check valid nset 2 nmeas 2 hov {+1ovl-0.3ps} edits {{shift lo0 3 0T +0.2ps}} hov_overlap {+1ovl-0.1ps} hov_gap {+0.3ps-1ovl} want accepted}
    valid_hov_ovl_last_12_past       {check valid hov {+1ovl-0.3ps} edits {{shift lo1 5.25 0T +0.4ps}} hov_overlap {+1ovl+0.1ps} hov_gap {+0.3ps-1ovl} why {lo_overlap * ps past its limit *are shorted)} want refused}
    valid_hov_ovl_last_12_inside     {check valid hov {+1ovl-0.3ps} edits {{shift lo1 5.25 0T +0.2ps}} hov_overlap {+1ovl-0.1ps} hov_gap {+0.3ps-1ovl} want accepted}
    valid_hov_ovl_tail_last_23_past  {check valid tail 1 hov {+1ovl-0.3ps} edits {{shift lo2 5.5 0T +0.4ps}} hov_overlap {+1ovl+0.1ps} hov_gap {+0.3ps-1ovl} ncycles 3 why {lo_overlap * ps past its limit *are shorted)} want refused}
    valid_hov_ovl_tail_last_23_inside {check valid tail 1 hov {+1ovl-0.3ps} edits {{shift lo2 5.5 0T +0.2ps}} hov_overlap {+1ovl-0.1ps} hov_gap {+0.3ps-1ovl} ncycles 3 want accepted}
    valid_hov_ovl_first_30_past      {check valid hov {+1ovl-0.3ps} edits {{shift lo3 2.75 0T +0.4ps}} hov_overlap {+1ovl+0.1ps} hov_gap {+0.3ps-1ovl} why {lo_overlap * ps past its limit *are shorted)} want refused}
    valid_hov_ovl_first_30_inside    {check valid hov {+1ovl-0.3ps} edits {{shift lo3 2.75 0T +0.2ps}} hov_overlap {+1ovl-0.1ps} hov_gap {+0.3ps-1ovl} want accepted}
    valid_hov_ovl_mid_23_past        {check valid hov {+1ovl-0.3ps} edits {{shift lo2 4.5 0T +0.4ps}} hov_overlap {+1ovl+0.1ps} hov_gap {+0.3ps-1ovl} why {lo_overlap * ps past its limit *are shorted)} want refused}
    valid_hov_ovl_mid_23_inside      {check valid hov {+1ovl-0.3ps} edits {{shift lo2 4.5 0T +0.2ps}} hov_overlap {+1ovl-0.1ps} hov_gap {+0.3ps-1ovl} want accepted}
    valid_hov_gap_mc_last_23_past    {check valid nset 2 nmeas 2 hov {-1gap+0.3ps} edits {{shift lo2 3.5 0T -0.4ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap+0.1ps} why {lo_gap * ps past its limit *have no path)} want refused}
    valid_hov_gap_mc_last_23_inside  {check valid nset 2 nmeas 2 hov {-1gap+0.3ps} edits {{shift lo2 3.5 0T -0.2ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap-0.1ps} want accepted}
    valid_hov_gap_mc_last_01_past    {check valid nset 2 nmeas 2 hov {-1gap+0.3ps} edits {{shift lo0 3 0T -0.4ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap+0.1ps} why {lo_gap * ps past its limit *have no path)} want refused}
    valid_hov_gap_mc_last_01_inside  {check valid nset 2 nmeas 2 hov {-1gap+0.3ps} edits {{shift lo0 3 0T -0.2ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap-0.1ps} want accepted}
    valid_hov_gap_last_12_past       {check valid hov {-1gap+0.3ps} edits {{shift lo1 5.25 0T -0.4ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap+0.1ps} why {lo_gap * ps past its limit *have no path)} want refused}
    valid_hov_gap_last_12_inside     {check valid hov {-1gap+0.3ps} edits {{shift lo1 5.25 0T -0.2ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap-0.1ps} want accepted}
    valid_hov_gap_tail_end_30_past   {check valid tail 1 hov {-1gap+0.3ps} edits {{shift lo3 5.75 0T -0.4ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap+0.1ps} ncycles 3 why {lo_gap * ps past its limit *have no path)} want refused}
    valid_hov_gap_tail_end_30_inside {check valid tail 1 hov {-1gap+0.3ps} edits {{shift lo3 5.75 0T -0.2ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap-0.1ps} ncycles 3 want accepted}
    valid_hov_gap_first_30_past      {check valid hov {-1gap+0.3ps} edits {{shift lo3 2.75 0T -0.4ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap+0.1ps} why {lo_gap * ps past its limit *have no path)} want refused}
    valid_hov_gap_first_30_inside    {check valid hov {-1gap+0.3ps} edits {{shift lo3 2.75 0T -0.2ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap-0.1ps} want accepted}
    valid_hov_gap_mid_23_past        {check valid hov {-1gap+0.3ps} edits {{shift lo2 4.5 0T -0.4ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap+0.1ps} why {lo_gap * ps past its limit *have no path)} want refused}
    valid_hov_gap_mid_23_inside      {check valid hov {-1gap+0.3ps} edits {{shift lo2 4.5 0T -0.2ps}} hov_overlap {-1gap+0.3ps} hov_gap {+1gap-0.1ps} want accepted}
    valid_hov_amp_lo0_first_below    {check valid edits {{amp lo0 3 -0.001}} why {LO handover lo0 -> lo1: lo0 does not fall through the conduction level * V within a quarter period of lo1's rise*(it never reaches the level, or has not left it)} want refused}
    valid_hov_amp_lo0_first_above    {check valid edits {{amp lo0 3 +0.001}} want accepted}
    valid_hov_amp_lo2_mid_below      {check valid edits {{amp lo2 4.5 -0.001}} why {LO handover lo1 -> lo2: lo2 does not rise through the conduction level * V within a quarter period of lo1's fall*(it never reaches the level, or has not left it)} want refused}
    valid_hov_amp_lo2_mid_above      {check valid edits {{amp lo2 4.5 +0.001}} want accepted}
    valid_hov_amp_lo1_last_below     {check valid edits {{amp lo1 5.25 -0.001}} why {LO handover lo0 -> lo1: lo1 does not rise through the conduction level * V within a quarter period of lo0's fall*(it never reaches the level, or has not left it)} want refused}
    valid_hov_amp_lo1_last_above     {check valid edits {{amp lo1 5.25 +0.001}} want accepted}
    valid_tail_whole             {check valid tail 1 ncycles 3 want accepted}
    valid_tail_mc_whole          {check valid nset 2 nmeas 2 tail 1 ncycles 2 want accepted}
    valid_tail_none              {check valid hov -0.5ps ncycles 2 want accepted}
    valid_tail_cut_inside        {check valid tail 1 hov -0.5ps cut +0.1ps ncycles 3 want accepted}
    valid_tail_cut_past          {check valid tail 1 hov -0.5ps cut -0.1ps why {LO phases: 2 of the 3 cycles that begin in the window are whole*} want refused}
    valid_tail_mc_cut_inside     {check valid nset 2 nmeas 2 tail 1 hov -0.5ps cut +0.1ps ncycles 2 want accepted}
    valid_tail_mc_cut_past       {check valid nset 2 nmeas 2 tail 1 hov -0.5ps cut -0.1ps why {LO phases: 1 of the 2 cycles that begin in the window are whole*} want refused}
    valid_period_lo2_last_long_past    {check valid hov -0.5ps edits {{shift lo2 5.5 +0.021T -0.019T}} why {no valid LO on lo2: period 1134.4 ps*} want refused}
    valid_period_lo2_last_long_inside  {check valid hov -0.5ps edits {{shift lo2 5.5 +0.019T -0.019T}} want accepted}
    valid_period_lo2_last_short_past   {check valid hov {-1gap+0.5ps} edits {{shift lo2 5.5 -0.021T +0.019T}} why {no valid LO on lo2: period 1087.8 ps*} want refused}
    valid_period_lo2_last_short_inside {check valid hov {-1gap+0.5ps} edits {{shift lo2 5.5 -0.019T +0.019T}} want accepted}
    valid_period_lo1_first_long_past   {check valid hov -0.5ps edits {{shift lo1 3.25 +0.019T -0.021T}} why {no valid LO on lo1: period 1134.4 ps*} want refused}
    valid_period_lo1_first_long_inside {check valid hov -0.5ps edits {{shift lo1 3.25 +0.019T -0.019T}} want accepted}
    valid_period_lo1_first_short_past   {check valid hov {-1gap+0.5ps} edits {{shift lo1 3.25 -0.019T +0.021T}} why {no valid LO on lo1: period 1087.8 ps*} want refused}
    valid_period_lo1_first_short_inside {check valid hov {-1gap+0.5ps} edits {{shift lo1 3.25 -0.019T +0.019T}} want accepted}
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
    valid_order_lo2_late_past    {check valid edits {{shift lo2 * +0.126T 0T} {shift lo1 * 0T +0.126T}} why {LO phases out of order: lo2 rises 0.626 periods*} want refused}
    valid_order_lo2_late_inside  {check valid edits {{shift lo2 * +0.124T 0T} {shift lo1 * 0T +0.124T}} want accepted}
    valid_order_lo2_early_past   {check valid edits {{shift lo2 * -0.126T 0T} {shift lo1 * 0T -0.126T}} why {LO phases out of order: lo2 rises 0.374 periods*} want refused}
    valid_order_lo2_early_inside {check valid edits {{shift lo2 * -0.124T 0T} {shift lo1 * 0T -0.124T}} want accepted}
    valid_order_lo3_late_past    {check valid edits {{shift lo3 * +0.126T 0T} {shift lo2 * 0T +0.126T}} why {LO phases out of order: lo3 rises 0.876 periods*} want refused}
    valid_order_lo3_late_inside  {check valid edits {{shift lo3 * +0.124T 0T} {shift lo2 * 0T +0.124T}} want accepted}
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
    mc_hov_last_past          {check mc samples {quad_nominal 29 valid_hov_ovl_mc_last_23_past 1} hovseed 30 hov {+1ovl+0.1ps} gapseed 29 gap 0.5gap why {lo_overlap * ps past its limit *are shorted)} want refused}
    mc_hov_last_inside        {check mc samples {quad_nominal 29 valid_hov_ovl_mc_last_23_inside 1} hovseed 30 hov {+1ovl-0.1ps} gapseed 29 gap 0.5gap want accepted}
    mc_hov_first_past         {check mc samples {valid_hov_ovl_mc_last_01_past 1 quad_nominal 29} hovseed 1 hov {+1ovl+0.1ps} gapseed 30 gap 0.5gap why {lo_overlap * ps past its limit *are shorted)} want refused}
    mc_hov_first_inside       {check mc samples {valid_hov_ovl_mc_last_01_inside 1 quad_nominal 29} hovseed 1 hov {+1ovl-0.1ps} gapseed 30 gap 0.5gap want accepted}
    mc_gap_last_past          {check mc samples {quad_nominal 29 valid_hov_gap_mc_last_23_past 1} gapseed 30 gap {+1gap+0.1ps} hovseed 29 hov -0.5gap why {lo_gap * ps past its limit *have no path)} want refused}
    mc_gap_last_inside        {check mc samples {quad_nominal 29 valid_hov_gap_mc_last_23_inside 1} gapseed 30 gap {+1gap-0.1ps} hovseed 29 hov -0.5gap want accepted}
    mc_gap_first_past         {check mc samples {valid_hov_gap_mc_last_01_past 1 quad_nominal 29} gapseed 1 gap {+1gap+0.1ps} hovseed 30 hov -0.5gap why {lo_gap * ps past its limit *have no path)} want refused}
    mc_gap_first_inside       {check mc samples {valid_hov_gap_mc_last_01_inside 1 quad_nominal 29} gapseed 1 gap {+1gap-0.1ps} hovseed 30 hov -0.5gap want accepted}
    mc_settle_steps           {check mc samples {quad_nominal 10 settle_phase_inside 1 quad_nominal 9 settle_idd_inside 1 quad_nominal 9} sw {0.049 11} si {0.0099 21} want accepted}
    nonfinite_nan_lo2         {check nonfinite col v(lo2) at 4.5 val nan want refused}
    nonfinite_inf_idd         {check nonfinite col idd at last val inf want refused}
    nonfinite_negnan_time     {check nonfinite col time at 1.0 val -nan want refused}
    nonfinite_inf_q           {check nonfinite col v(q) at 5.9 val -Inf want refused}
}
