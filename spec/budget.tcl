# The CI gate's simulation budget (issue 13), in counts: Newton iterations and
# transient time points summed over every ngspice run of make test, per stage
# (checks/stages.tcl), from the ledger checks/bench.tcl writes. Checked by
# checks/sim_budget.tcl at the end of make test; a stage past its limit fails
# the run. The counts of a deck do not depend on the machine or its load (one
# thread per run, fixed seeds), the seconds do: the limits are counts, the
# seconds per iteration are printed beside them.
#
# Measured run (2026-12-16, make test, working tree at the issue-13 change,
# 6 jobs on 8 cores), counts per stage {iterations time_points}:
#   control   154831   32671      lo_path   228832   73093
#   nis_gm   1720474  168048      pex       200640   62265
#   receiver 5629760 1642646      gate           0       0
#   total    7934537 1978723      (5283 s of ngspice, 0.666 ms per iteration)
# Limits: the measured counts plus 10 %. The receiver's 13 transients (9 SIR
# runs, 4 real-LO gain runs) are 71 % of the iterations.
#
# limits: stage {iterations time_points}
variable limits {
    control  {170000   36000}
    gate     {10000    10000}
    layout   {10000    10000}
    lo_path  {252000   81000}
    nis_gm   {1893000  185000}
    pex      {221000   69000}
    receiver {6193000  1807000}
    other    {10000    10000}
}
variable total_limit 8728000
# seconds per iteration of the reference run and what it was
variable ref_s_per_iter 0.666e-3
variable ref_note "make test, 6 jobs on 8 cores, 2026-12-16"
