# make test, the gate's own checks (mk/gate.mk): bad input, each case a planted
# fault (checks/badin.tcl)
foreach f {corner view len setting nonconv missing} { fault badin_$f }
# the unmet list's own rules (checks/unmet_test.tcl)
foreach f {fail_unlisted listed_passes fault_caught bad_row no_field no_plan no_fault release} { fault unmet_$f }
# spec/ held against the brief and make: the planted errors (checks/spec_fault.tcl)
foreach f {gain_52 gain_op blocker_1mhz plan_corner lo_supply mc_count} { fault spec_$f }
fault gate_spec_minmax
foreach f {nokit} { fault badin_$f }
# the DRC gate's own check, one error past its limit (checks/gate_drc.tcl)
fault gate_drc_one
# the LVS gate reads every subcircuit's result (checks/gate_lvs.tcl)
foreach f {sub_port sub_prop pins} { fault gate_lvs_$f }
