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
