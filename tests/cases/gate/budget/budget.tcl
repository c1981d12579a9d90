# a budget for the time-point gate's cases (checks/gate_cases.tcl): one stage
variable limits { receiver {1000 500} }
variable total_limit 1000
variable ref_s_per_iter 1e-3
variable ref_note "gate case"
