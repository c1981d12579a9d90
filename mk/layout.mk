# Layout (issue 6): each cell built from layout/<cell>.tcl into build/layout/<cell>/,
# Magic DRC with the full deck, extraction, netgen LVS against cells/<cell>.spice.
#   make layout              every laid-out cell
#   make layout-<cell>       one cell: build + DRC + LVS (checks/layout_check.tcl)
#   make layout-fault        planted layout faults, each on a copy in build/fault/:
#                            lo0 opened in lo_and4 (LVS), a latch nfet of lo_div2 at
#                            half width (LVS property error), an n-well gap in lo_and4
#                            cut below 1.27 um (DRC); the nl bit pin of ctrl_dac
#                            strapped to vdda (LVS); checks/layout_fault.tcl
#   make layout-fault-nis_gm the deep n-well of nis_gm erased (deep n-well check,
#                            checks/layout_dnw.tcl), two n-tap guard rings of its
#                            PMOS pocket 0.21 um apart (DRC diff/tap.3)
# layout-<cell> also runs the deep n-well check (checks/layout_dnw.tcl) for a cell
# with RF devices listed there (nis_gm: the CG devices, CG replicas and offset
# pairs, read from the built .mag: instance boxes against the dnwell rects, and
# each device's tap guard ring closed around it); about 1 s.
# Measured on 2 cores: make layout -j2 about 7 s for the two LO cells;
# layout-ctrl_dac about 25 s alone (build+drc 17 s, extract 6-7 s, netgen 0.1 s);
# layout-ctrl_reg about 12 s (kit sc_hd cells placed from the kit, netgen against
# the kit's cell netlists); layout-fault 70-95 s (two ctrl_dac runs, about 50 s).
# layout-nis_gm about 14 s alone (build+drc 7-10 s with the eight 64 x 64 um
# MiMs, extract 3-4 s, netgen 0.1 s); with the dnw check about 17 s (2026-12-16).
# layout-mixer4 about 4.5 s alone (build+drc 2.8 s, extract 1.3 s, netgen 0.0 s;
# 2026-12-16, 8 cores); no dnw check: the switches sit in the substrate (vbn).
# layout-tia about 11 s alone (build+drc 7 s, extract 3 s, netgen 0.1 s; 2026-12-16);
# no dnw check: no RF devices.
# layout-fault-nis_gm about 80 s (good nis_gm once, two faulty copies).
# layout-rx_top about 86 s alone, one core (build of all seven leaf cells + top
# drc(full) 51 s, extract 33 s, netgen 0.8 s; 2026-12-16); LVS hierarchical against
# cells/rx_top.spice with the cells it instantiates appended by layout_check.tcl.
# layout-fault-rx_top: vddd rail strapped to vdda rail (LVS); ctrl_reg's pocket
# dnwell erased (dnw check: rx_top's pockets, the LO cells and ctrl_reg, must sit
# in deep n-well inside the n-tap ring drawn around them; about 5 s); three rx_top runs.
# Generated files (.mag, .gds, .ext, extracted netlists) stay in build/.

LAYOUT_CELLS := lo_and4 lo_div2 ctrl_dac nis_gm ctrl_reg mixer4 tia rx_top
LAYOUT_TCL   := $(TCLSH) checks/layout_check.tcl

LAYOUT_TARGETS := $(addprefix layout-,$(LAYOUT_CELLS))
.PHONY: layout layout-fault layout-fault-nis_gm layout-fault-rx_top $(LAYOUT_TARGETS)

$(LAYOUT_TARGETS): layout-%:
	@mkdir -p $(B)/log
	@$(LAYOUT_TCL) $* > $(B)/log/$@.log 2>&1 || { cat $(B)/log/$@.log; exit 1; }; grep ^LAYOUT $(B)/log/$@.log

layout: $(LAYOUT_TARGETS)

layout-fault:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) checks/layout_fault.tcl and4_open div2_missize and4_spacing dac_dig_short > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

# nis_gm faults, a target of their own so that make -j2 runs them beside layout-fault
layout-fault-nis_gm:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) checks/layout_fault.tcl nis_dnw_deleted nis_ring_spacing > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

# rx_top: vddd strapped to vdda, and ctrl_reg's pocket without its deep n-well
# (three rx_top runs, about 4.5 min of one core: its own target, so that make -j
# runs it beside the others)
layout-fault-rx_top:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) checks/layout_fault.tcl dig_ana_short rx_pocket_deleted > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

TEST_TARGETS  += layout-lo_and4 layout-lo_div2 layout-ctrl_dac layout-nis_gm layout-ctrl_reg layout-mixer4 layout-tia layout-rx_top
FAULT_TARGETS += layout-fault layout-fault-nis_gm layout-fault-rx_top
