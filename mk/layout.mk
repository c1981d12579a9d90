# Layout (issue 6): each cell built from layout/<cell>.tcl into build/layout/<cell>/,
# Magic DRC with the full deck, extraction, netgen LVS against cells/<cell>.spice.
#   make layout              every laid-out cell
#   make layout-<cell>       one cell: build + DRC + LVS (checks/layout_check.tcl)
#   make layout-fault        planted layout faults, each on a copy in build/fault/:
#                            lo0 opened in lo_and4 (LVS), a latch nfet of lo_div2 at
#                            half width (LVS property error), an n-well gap in lo_and4
#                            cut below 1.27 um (DRC); the nl bit pin of ctrl_dac
#                            strapped to vdda (LVS); checks/layout_fault.tcl
# Measured on 2 cores: make layout -j2 about 7 s for the two LO cells;
# layout-ctrl_dac about 25 s alone (build+drc 17 s, extract 6-7 s, netgen 0.1 s);
# layout-ctrl_reg about 12 s (kit sc_hd cells placed from the kit, netgen against
# the kit's cell netlists); layout-fault 70-95 s (two ctrl_dac runs, about 50 s).
# layout-nis_gm about 14 s alone (build+drc 7-10 s with the eight 64 x 64 um
# MiMs, extract 3-4 s, netgen 0.1 s).
# Generated files (.mag, .gds, .ext, extracted netlists) stay in build/.

LAYOUT_CELLS := lo_and4 lo_div2 ctrl_dac nis_gm ctrl_reg
LAYOUT_TCL   := $(TCLSH) checks/layout_check.tcl

LAYOUT_TARGETS := $(addprefix layout-,$(LAYOUT_CELLS))
.PHONY: layout layout-fault $(LAYOUT_TARGETS)

$(LAYOUT_TARGETS): layout-%:
	@mkdir -p $(B)/log
	@$(LAYOUT_TCL) $* > $(B)/log/$@.log 2>&1 || { cat $(B)/log/$@.log; exit 1; }; grep ^LAYOUT $(B)/log/$@.log

layout: $(LAYOUT_TARGETS)

layout-fault:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) checks/layout_fault.tcl > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

TEST_TARGETS  += layout-lo_and4 layout-lo_div2 layout-ctrl_dac layout-nis_gm layout-ctrl_reg
FAULT_TARGETS += layout-fault
