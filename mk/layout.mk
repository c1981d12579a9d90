# Layout (issue 6): each cell built from layout/<cell>.tcl into build/layout/<cell>/,
# Magic DRC with the full deck, extraction, netgen LVS against cells/<cell>.spice.
# DRC counts what Magic counts (lay::drc_full in layout/route.tcl): Magic's own
# total (drc list count total after drc check and drc catchup, drc(full)), with
# the reasons (drc listall why) counted beside it; if the two disagree the
# larger counts and the drc line gives both; one error fails. (Summing the
# listall boxes alone had missed rx_top's 4 nwell.4 errors; make gate-drc,
# mk/gate.mk, checks the count on a one-error case.)
#   make layout              every laid-out cell
#   make layout-<cell>       one cell: build + DRC + LVS (flow/layout_check.tcl)
#   make layout-fault        planted layout faults, each a patch (tests/cases/patches/
#                            layout_fault/<fault>.patch) applied to a copy in build/fault/:
#                            lo0 opened in lo_and4 (LVS), a latch nfet of lo_div2 at
#                            half width (LVS property error), an n-well gap in lo_and4
#                            cut below 1.27 um (DRC: Magic total 2, listall why 3,
#                            nwell.2a and hvi.5); the nl bit pin of ctrl_dac
#                            strapped to vdda (LVS); faults/layout_fault.tcl
#   make layout-fault-nis_gm the deep n-well of nis_gm erased (deep n-well check,
#                            flow/layout_dnw.tcl), two n-tap guard rings of its
#                            PMOS pocket 0.21 um apart (DRC: Magic total 3,
#                            listall why 21, diff/tap.3 and met1.2)
#   make layout-fault-rx_top vddd rail strapped to vdda rail (LVS); ctrl_reg's
#                            pocket dnwell erased (dnw check: rx_top's pockets,
#                            the LO cells and ctrl_reg, must sit in deep n-well
#                            inside the n-tap ring drawn around them)
# layout-<cell> also runs the deep n-well check (flow/layout_dnw.tcl) for a cell
# with RF devices listed there (nis_gm: the CG devices, CG replicas and offset
# pairs, read from the built .mag: instance boxes against the dnwell rects, and
# each device's tap guard ring closed around it; rx_top: its pockets); about 1-3 s.
# No dnw check for mixer4 (the switches sit in the substrate, vbn) and tia (no
# RF devices).
# Measured 2026-12-16, each target alone pinned to one core (taskset -c 7),
# wall time: layout-lo_and4 4.2 s, layout-lo_div2 4.8 s; layout-ctrl_dac 16.7 s
# (build+drc 11.1 s, extract 5.5 s, netgen 0.1 s); layout-nis_gm 15.3 s
# (build+drc 9.3 s with the eight 64 x 64 um MiMs, extract 4.6 s, dnw 1.2 s);
# layout-ctrl_reg 9.0 s (kit sc_hd cells placed from the kit, netgen against the
# kit's cell netlists); layout-mixer4 3.6 s; layout-tia 8.4 s (build+drc 5.4 s,
# extract 2.7 s); layout-rx_top 47-68 s (build of all seven leaf cells + top
# drc(full) 27-38 s, extract 19-27 s, netgen 0.3-0.7 s; LVS hierarchical
# against cells/rx_top.spice with the cells it instantiates appended by
# layout_check.tcl). layout-fault 47 s (two ctrl_dac runs), layout-fault-nis_gm
# 34 s (good nis_gm once, two faulty copies), layout-fault-rx_top 142 s (three
# rx_top runs). Other jobs shared the core: a run took up to 1.5 x as long.
#   make layout-lvs-edge     LVS at its edges (issue 34, faults/lvs_edge.tcl),
#                            netgen only, on the extractions the layout-<cell>
#                            targets wrote (flow/lvs_run.tcl, the LVS step of
#                            layout_check.tcl): per leaf cell one FET's W, then
#                            its L, times 1 + 1.5 tol in a copy of the schematic
#                            (must fail) and 1 + 0.5 tol (must match), tol read
#                            from the kit's netgen setup; ports swapped in a copy
#                            of nis_gm (rfp, rfn) and of lo_and4 (lo0, lo1):
#                            rx_top's hierarchical LVS must fail (patches in
#                            tests/cases/patches/lvs_edge/); a setup copy without
#                            tolerance must stop the check. Each cell's and
#                            rx_top's unmodified copy must match in the same run.
#                            Exit 1 if a case could not run.
#                            Measured 2026-12-18: faults/lvs_edge.tcl 8.6-11.4 s
#                            wall (40 netgen runs; 9.7 s pinned to one core,
#                            taskset -c 7, other jobs sharing it) once the
#                            extractions exist; make -j2 layout-lvs-edge with
#                            its eight layout-<cell> prerequisites 147 s.
# Generated files (.mag, .gds, .ext, extracted netlists) stay in build/.

LAYOUT_CELLS := lo_and4 lo_div2 ctrl_dac nis_gm ctrl_reg mixer4 tia rx_top
LAYOUT_TCL   := $(TCLSH) flow/layout_check.tcl

LAYOUT_TARGETS := $(addprefix layout-,$(LAYOUT_CELLS))
.PHONY: layout layout-fault layout-fault-nis_gm layout-fault-rx_top layout-lvs-edge $(LAYOUT_TARGETS)

$(LAYOUT_TARGETS): layout-%:
	@mkdir -p $(B)/log
	@$(LAYOUT_TCL) $* > $(B)/log/$@.log 2>&1 || { cat $(B)/log/$@.log; exit 1; }; grep ^LAYOUT $(B)/log/$@.log

layout: $(LAYOUT_TARGETS)

layout-fault:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) faults/layout_fault.tcl and4_open div2_missize and4_spacing dac_dig_short > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

# nis_gm faults, a target of their own so that make -j2 runs them beside layout-fault
layout-fault-nis_gm:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) faults/layout_fault.tcl nis_dnw_deleted nis_ring_spacing > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

# rx_top: vddd strapped to vdda, and ctrl_reg's pocket without its deep n-well
# (three rx_top runs, about 4.5 min of one core: its own target, so that make -j
# runs it beside the others)
layout-fault-rx_top:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) faults/layout_fault.tcl dig_ana_short rx_pocket_deleted > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

# LVS at its edges: reads build/layout/<cell>/ of every laid-out cell, so it
# comes after their targets (make -j orders it)
layout-lvs-edge: $(LAYOUT_TARGETS)
	@mkdir -p $(B)/log $(B)/fault
	@st=0; $(TCLSH) faults/lvs_edge.tcl > $(B)/log/$@.log 2>&1 || st=1; grep -E '^(LVSEDGE|FAULT)' $(B)/log/$@.log; exit $$st

TEST_TARGETS  += layout-lo_and4 layout-lo_div2 layout-ctrl_dac layout-nis_gm layout-ctrl_reg layout-mixer4 layout-tia layout-rx_top
FAULT_TARGETS += layout-fault layout-fault-nis_gm layout-fault-rx_top layout-lvs-edge
