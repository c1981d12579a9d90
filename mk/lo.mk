# Quadrature LO path (lo_div2 + lo_and4): benches, Monte Carlo, planted fault.
#   make lo-test    short form: CI corners, 30-sample Monte Carlo (make test runs it)
#   make lo-long    sign-off: all corners x temperatures x supplies, 200 samples
#   make lo-fault   planted faults (a latch device at 1/4 width; keepers at 1/3; NOR nfets at 1/4;
#                   caught by the start-up, handover or quad_phase checks),
#                   patches (tests/cases/patches/lo_fault/) applied to copies of
#                   the cell netlists (faults/lo_fault.tcl)
#   make lo-badin   bad input (clock out of range, clock missing; faults/lo_badin.tcl)
#   make lo-xfault  planted errors in the cross-checks (XCHECK) of quad_phase,
#                   i_lo_ctrl, lo_overlap and lo_gap: patches
#                   (tests/cases/patches/lo_xcheck/) to copies of
#                   bench/lo/lo_bench.tcl, their records recomputed from the
#                   data lo-test wrote (its prerequisite; no ngspice) by
#                   faults/lo_xfault.tcl: build/fault/xcheck_lo_<error>.fault
#   make gate-lo    the LO checks just inside / just past their limits on
#                   synthetic waveforms (checks/gate_lo.tcl,
#                   tests/cases/gate/lo/; no ngspice, seconds): the handover at
#                   the switches' conduction level (issue 35: lo_overlap and
#                   lo_gap just inside and past, one handover of four past
#                   while the others pass, in the window's first, a middle
#                   and the last period, a phase that never reaches the
#                   level, the threshold read at another corner), the window's
#                   tail (every cycle whole), start-up within 3 LO periods,
#                   settledness (0.05 deg and 1 % between parts), LO 0.4-0.9
#                   GHz and -10..0 dBm, each edge's period (+-2 %), a divider
#                   that stops, the order of the phases (+-1/8 period),
#                   quad_phase of a run and over Monte Carlo samples
#                   (lob::mc_aggregate: one sample past, first or last), nan /
#                   inf in one cell of a table; planted copies with min for
#                   max in each aggregator (patches in
#                   tests/cases/patches/gate_lo/): FAULT gate_lo_minmax;
#                   part of make gate-test
# Each CI corner runs at the supply that makes it worst: ss 85C at 1.71 V
# (slowest), ff -40C at 1.89 V (most current), tt at 1.8 V.
# Figures: build/lo/report_<short|long>.txt; records: build/meas/<test|long>/.
# i_lo_ctrl is the LO path's vddlo current at LO 0.9 GHz plus the control
# register's vddd current at rest (bench/lo/lo_bench.tcl regiddq).
# lo_bench exits 3 when a check failed and its figures were recorded as
# missing (the spec checker then judges them); the pieces accept that.
# At VIEW=sch LEN=short sweep and mc also write the cross-checks,
# build/meas/test/<tag>.xcheck (quad_phase: crossings vs the fitted
# fundamental; i_lo_ctrl: transient average vs C*V*f from the netlists), from
# the data they keep in build/lo/xdata_short/ (bench/lo/lo_bench.tcl header);
# lo-test clears both first, so no record of an earlier run is judged.

LO_TCL       := $(TCLSH) bench/lo/lo_bench.tcl
LO_TEST_PVT  := tt:27:1.8 ss:85:1.71 ff:-40:1.89
LO_LONG_PVT  := $(foreach c,tt ss ff sf fs,$(foreach t,-40 27 85,$(foreach v,1.71 1.8 1.89,$(c):$(t):$(v))))
LO_LONG_MC   := tt:27:1.8 ss:85:1.71 ff:-40:1.89 sf:27:1.8 fs:27:1.8
# Monte Carlo samples per corner and the first seed (spec/conventions.tcl mc)
LO_TEST_NMC  := 30
LO_LONG_NMC  := 200
LO_SEED0     := 1
lo_args = CORNER=$(word 1,$(subst :, ,$(1))) TEMP=$(word 2,$(subst :, ,$(1))) VDD=$(word 3,$(subst :, ,$(1)))
lo_name = $(subst :,_,$(1))

LO_TEST_PIECES := $(foreach p,$(LO_TEST_PVT),lo-s-sweep-$(call lo_name,$(p)) lo-s-mc-$(call lo_name,$(p)))
LO_LONG_PIECES := $(foreach p,$(LO_LONG_PVT),lo-l-sweep-$(call lo_name,$(p))) \
                  $(foreach p,$(LO_LONG_MC),lo-l-mc-$(call lo_name,$(p))) lo-l-libcheck

define lo_piece
lo-s-sweep-$(call lo_name,$(1)):
	@$(LO_TCL) sweep $(call lo_args,$(1)) LEN=short > $(B)/log/$$@.log 2>&1; rc=$$$$?; [ $$$$rc = 0 ] || { cat $(B)/log/$$@.log; [ $$$$rc = 3 ]; }
lo-s-mc-$(call lo_name,$(1)):
	@$(LO_TCL) mc $(call lo_args,$(1)) LEN=short NMC=$(LO_TEST_NMC) SEED0=$(LO_SEED0) > $(B)/log/$$@.log 2>&1; rc=$$$$?; [ $$$$rc = 0 ] || { cat $(B)/log/$$@.log; [ $$$$rc = 3 ]; }
lo-l-sweep-$(call lo_name,$(1)):
	@$(LO_TCL) sweep $(call lo_args,$(1)) LEN=long > $(B)/log/$$@.log 2>&1; rc=$$$$?; [ $$$$rc = 0 ] || { cat $(B)/log/$$@.log; [ $$$$rc = 3 ]; }
lo-l-mc-$(call lo_name,$(1)):
	@$(LO_TCL) mc $(call lo_args,$(1)) LEN=long NMC=$(LO_LONG_NMC) SEED0=$(LO_SEED0) > $(B)/log/$$@.log 2>&1; rc=$$$$?; [ $$$$rc = 0 ] || { cat $(B)/log/$$@.log; [ $$$$rc = 3 ]; }
endef
$(foreach p,$(sort $(LO_TEST_PVT) $(LO_LONG_PVT)),$(eval $(call lo_piece,$(p))))

lo-l-libcheck:
	@$(LO_TCL) libcheck LEN=long > $(B)/log/$@.log 2>&1 || { cat $(B)/log/$@.log; exit 1; }

.PHONY: lo-test lo-long lo-fault lo-badin lo-xfault gate-lo $(LO_TEST_PIECES) $(LO_LONG_PIECES)
# the pieces run in parallel; the report is printed even when one fails, and
# the target then fails
lo-test:
	@mkdir -p $(B)/log $(B)/meas/test; rm -rf $(B)/lo/short $(B)/lo/xdata_short; rm -f $(B)/meas/test/lo_*.xcheck $(B)/meas/test/lomc_*.xcheck
	@st=0; $(MAKE) --no-print-directory -k $(LO_TEST_PIECES) || st=1; \
	 $(LO_TCL) report LEN=short; \
	 if [ $$st != 0 ]; then echo "lo-test: LO checks FAILED (see above and $(B)/log/lo-s-*.log)"; fi; exit $$st

lo-long:
	@mkdir -p $(B)/log $(B)/meas/long; rm -rf $(B)/lo/long
	@st=0; $(MAKE) --no-print-directory -k $(LO_LONG_PIECES) || st=1; \
	 $(LO_TCL) report LEN=long; \
	 if [ $$st != 0 ]; then echo "lo-long: LO checks FAILED (see above and $(B)/log/lo-l-*.log)"; fi; exit $$st

lo-fault:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) faults/lo_fault.tcl > $(B)/log/$@.log 2>&1; grep ^FAULT $(B)/log/$@.log

lo-badin:
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) faults/lo_badin.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep ^FAULT $(B)/log/$@.log; exit $$rc

# the cross-checks' planted errors need lo-test's data: it runs after it
lo-xfault: lo-test
	@mkdir -p $(B)/log $(B)/fault
	@$(TCLSH) faults/lo_xfault.tcl $(B)/lo/xdata_short > $(B)/log/$@.log 2>&1; rc=$$?; grep ^FAULT $(B)/log/$@.log; exit $$rc

gate-lo:
	@$(TCLSH) checks/gate_lo.tcl
gate-test: gate-lo

TEST_TARGETS  += lo-test gate-lo
LONG_TARGETS  += lo-long
FAULT_TARGETS += lo-fault lo-badin lo-xfault
