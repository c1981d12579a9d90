# a budget for the time-point gate's cases (checks/gate_cases.tcl): three
# stages and a total below the sum of their limits, so that the total can be
# past while every stage is within its own
variable limits { receiver {1000 500} nis_gm {250 300} lo_path {250 200} }
variable total_limit 1400
variable ref_s_per_iter 1e-3
variable ref_note "gate case"
