# make test, the gate's own checks (mk/gate.mk): bad input, each case a planted
# fault (faults/badin.tcl)
foreach f {corner view len setting nonconv missing} { fault badin_$f }
# the unmet list's own rules (checks/unmet_test.tcl)
foreach f {fail_unlisted listed_passes fault_caught bad_row no_field no_plan no_fault listed_twice bad_value unknown_field cell_printed cell_built out_of_reach attempts_bad analysis_bad release release_oor release_cell release_bad} { fault unmet_$f }
# spec/ held against the brief and make: the planted errors (faults/spec_fault.tcl)
foreach f {gain_52 gain_op blocker_1mhz plan_corner lo_supply mc_count warm_short warm_fault warm_file nl_window tia_blocker tia_band tia_mc tia_pex} { fault spec_$f }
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
# the TIA loop step's settling measure, two planted copies (mk/tia.mk tia-cm-selftest)
foreach f {settle_first peak_signed} { fault tia_cm_$f }
# make test, the layout gates' own cases (mk/gate.mk: gate-drc, gate-lvs,
# gate-dnw; issue 25): each case one item just past its limit while the rest
# pass, and a planted min-for-max copy of each aggregator.
# DRC (checks/gate_drc.tcl): one drc(full) error, flat; inside a subcell; that
# subcell twice; between two clean subcells at the parent; in one of four
# cells; on one layer of five; a met1.1 width error Magic's listing misses;
# each with its twin at the rule counting 0; lay::drc_full with min for max
foreach f {one sub_one sub_two parent_one cells_one layers_one m1w_one minmax} { fault gate_drc_$f }
# LVS (checks/gate_lvs.tcl): the reading of a netgen report, one cell pair or
# one term of the final result not clean while the rest are; reports netgen
# wrote on small netlists; the verdict over the items read as "any" for "all"
foreach f {sub_port sub_prop pins sub_net sub_dev sub_local sub_sym sub_nores
           pins_nomatch pins_none pins_empty classes bbox_one top_port
           final_none final_nomatch final_toppins final_subfail final_sym
           final_prop final_port final_proplist final_faillist nopairs
           real_net real_dev real_local real_topport real_toppins real_prop
           real_tprop minmax} { fault gate_lvs_$f }
# deep n-well (checks/gate_dnw.tcl, GATE lines per case): the verdict over
# devices and pockets read as "any device fine" for "all"
fault gate_dnw_minmax
# every project path the text names resolves (checks/paths_test.tcl, issue 32)
fault paths_missing
# the planted test bugs as files (checks/patches_test.tcl, issue 34): a patch
# without its header, one that no longer applies, one naming two files, one
# for a file that does not exist must each be refused
foreach f {noheader stale twofiles nofile} { fault patches_$f }
# the references' fingerprint reads each cell's circuit: planted copies of
# warm::circuit keeping comments / dropping every line (checks/gate_warm.tcl)
foreach f {comments circuit} { fault gate_warm_$f }
