# Cases of the notch width (analysis/rx_notch.tcl notch::width), run by
# `tclsh analysis/rx_notch.tcl selftest` (make gate-notch, part of make
# gate-test). Each case: name, the levels (dBm, ascending), the verdict per
# level (1 meets supp_blk, 0 does not, - not judged), and the range wanted
# ({} for none): the contiguous run of meeting levels that holds the level
# nearest 0 dBm among those that meet (of two as near, the lower).
variable cases {
    all_meet        {-2 -1 0 1 2}     {1 1 1 1 1}     {-2 2}
    none_meets      {-2 -1 0 1 2}     {0 0 0 0 0}     {}
    only_0          {-2 -1 0 1 2}     {0 0 1 0 0}     {0 0}
    low_edge_fails  {-2 -1 0 1 2}     {0 1 1 1 1}     {-1 2}
    high_edge_fails {-2 -1 0 1 2}     {1 1 1 1 0}     {-2 1}
    gap_below       {-3 -2 -1 0 1}    {1 0 1 1 1}     {-1 1}
    gap_above       {-1 0 1 2 3}      {1 1 0 1 1}     {-1 0}
    unjudged_breaks {-2 -1 0 1 2}     {1 - 1 1 1}     {0 2}
    zero_fails_near {-2 -1 0 1 2}     {0 0 0 1 1}     {1 2}
    zero_fails_tie  {-2 -1 0 1 2}     {1 1 0 1 1}     {-2 -1}
    half_steps      {-1 -0.5 0 0.5 1} {0 1 1 1 0}     {-0.5 0.5}
}
# The verdict at the limit (supp_blk >= 20 dB, spec/table.tcl): supp_blk
# values at the levels -2 .. 2 dBm through notch::meets, then the width.
variable verdicts {
    at_limit        {20.0 20.0 20.0 20.0 20.0}  {-2 2}
    zero_just_below {25 25 19.99 25 25}         {-2 -1}
    low_just_below  {19.99 25 25 25 25}         {-1 2}
    high_just_below {25 25 25 25 19.99}         {-2 1}
    all_just_below  {19.99 19.99 19.99 19.99 19.99} {}
}
