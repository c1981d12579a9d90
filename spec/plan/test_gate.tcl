# make test, the gate's own checks (mk/gate.mk): bad input, each case a planted
# fault (checks/badin.tcl)
foreach f {corner view len setting nonconv missing} { fault badin_$f }
# the unmet list's own rules (checks/unmet_test.tcl)
foreach f {fail_unlisted listed_passes fault_caught bad_row no_field no_plan no_fault listed_twice bad_value unknown_field cell_printed cell_built out_of_reach attempts_bad analysis_bad release release_oor release_cell release_bad} { fault unmet_$f }
# spec/ held against the brief and make: the planted errors (checks/spec_fault.tcl)
foreach f {gain_52 gain_op blocker_1mhz plan_corner lo_supply mc_count warm_short warm_fault warm_file nl_window} { fault spec_$f }
fault gate_spec_minmax
# a comment naming a make target that does not exist (checks/targets_test.tcl)
fault targets_missing
# the checker's source filter dropped (checks/gate_spec.tcl corners_sources)
fault gate_spec_source
# the benches' aggregators with min for max (checks/gate_agg.tcl) and the
# budget's total taken as its largest stage (checks/gate_cases.tcl)
foreach f {nis_minmax seed_minmax iq_minmax run_minmax} { fault gate_agg_$f }
fault gate_budget_total
# REGWRITE's two read-backs combined by 'or' (checks/gate_cases.tcl)
fault gate_regwrite_any
foreach f {nokit} { fault badin_$f }
# the DRC, LVS and deep n-well gates' own cases: spec/plan/test_glayout.tcl
foreach f {settle_first peak_signed} { fault tia_cm_$f }
