# TIA (issue 31): the input common-mode loop's step response, cells/tia.spice
# alone (bench/tia/tb_tia_cm.spice, bench/tia/tia_cm_step.tcl): at the 15 corners
# (each at its supply) and DC loads of -300, 0, +300, +500 uA per input, a
# 50 uA common-mode current step; TIACM lines (the input CM against vref, the
# peak deviation, the settling time to 1 % of it), build/tia/cm_step.txt.
# Analysis, not in make test (the TIA's own specification and bench are issue
# 33); 60 runs of about 2 s.
.PHONY: tia-cm-step
tia-cm-step:
	@$(TCLSH) bench/tia/tia_cm_step.tcl

# the settling measure of tia_cm_step.tcl on synthetic traces (its SELFTEST:
# the peak is the largest deviation on either side, the settling time the
# last sample past 1 % of it), and two planted copies that must get cases
# wrong: settle_first (the first sample past 1 % kept instead of the last) and
# peak_signed (the largest positive deviation instead of the largest either
# way), the patches tests/cases/patches/tia_cm/<name>.patch applied to copies
# of bench/tia/tia_cm_step.tcl in $(B)/fault/tiacm/ (faults/plant.tcl, whose
# copy's first line says it is a deliberate test bug); a patch that no longer
# applies is NOT caught. GATE and FAULT lines, under 1 s; one of make test's
# fault targets.
TIACM_FDIR := $(B)/fault/tiacm
.PHONY: tia-cm-selftest
tia-cm-selftest:
	@$(TCLSH) bench/tia/tia_cm_step.tcl SELFTEST
	@rm -rf $(TIACM_FDIR); mkdir -p $(TIACM_FDIR)
	@for b in settle_first peak_signed; do \
	   if ! $(TCLSH) faults/plant.tcl tests/cases/patches/tia_cm/$$b.patch bench/tia/tia_cm_step.tcl $(TIACM_FDIR)/$$b.tcl 1 > $(TIACM_FDIR)/$$b.log 2>&1; then \
	     echo "FAULT tia_cm_$$b NOT caught (the planted copy could not be made: $$(tr '\n' ' ' < $(TIACM_FDIR)/$$b.log))" | tee $(B)/fault/tia_cm_$$b.fault; continue; fi; \
	   n=$$($(TCLSH) $(TIACM_FDIR)/$$b.tcl SELFTEST | grep -c 'FAIL$$'); \
	   if [ "$$n" -gt 0 ]; then echo "FAULT tia_cm_$$b caught by tia_cm_selftest ($$n cases wrong)"; else echo "FAULT tia_cm_$$b NOT caught"; fi | tee $(B)/fault/tia_cm_$$b.fault; done
FAULT_TARGETS += tia-cm-selftest

# --- the TIA as a block (issue 33): its own rows (spec/table_tia.tcl) on
# cells/tia.spice alone and on its extracted netlist, bench/tia/tia_bench.tcl
# with bench/tia/tb_tia.spice (one ngspice run a point: .noise, .op, three
# .ac, five transients, up to three more for the second routes). Records
# $(B)/meas/<test|long>/tia_*.meas and their .xcheck; plans bench/tia/plan_test.tcl
# and plan_long.tcl.
#   make tia-test      the CI corners and TIA_TEST_MC mismatch seeds at tt_mm 27,
#                      schematic and VIEW=pex, every second route (make test)
#   make tia-long      every corner and TIA_LONG_MC seeds, both views; the
#                      second routes at the CI corners and the seeds (make)
# Measured on this machine (make tia-test, 2026-12-18, 3 jobs): 12-18 s of
# one core a point at the schematic, 50-58 s at pex, second routes included;
# make tia-long (130 points) took 14 min on 6 cores.
TIA_TEST_PVT := tt.27 ss.85 ff.-40
TIA_LONG_PVT := $(foreach c,tt ss ff sf fs,$(foreach t,-40 27 85,$(c).$(t)))
TIA_TEST_MC  := $(shell seq 1 10)
TIA_LONG_MC  := $(shell seq 1 50)
tia_c = $(word 1,$(subst ., ,$(1)))
tia_t = $(word 2,$(subst ., ,$(1)))
# the second routes where the plan declares them: the CI corners and the seeds
tia_x = XCHECK=$(if $(filter $(1),$(TIA_TEST_PVT)),1,0)
TIA_BENCH := $(TCLSH) bench/tia/tia_bench.tcl

.PHONY: tia-test tia-long
tia-sch.%:
	@mkdir -p $(B)/meas/test
	@$(TIA_BENCH) CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*) VIEW=sch XCHECK=1 MEAS=$(B)/meas/test/tia_sch_$*.meas
tia-pex.%: pex-tia
	@mkdir -p $(B)/meas/test
	@$(TIA_BENCH) CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*) VIEW=pex XCHECK=1 MEAS=$(B)/meas/test/tia_pex_$*.meas
tia-mc.%:
	@mkdir -p $(B)/meas/test
	@$(TIA_BENCH) CORNER=tt TEMP=27 VIEW=sch LIB=tt_mm SEED=$* XCHECK=1 MEAS=$(B)/meas/test/tia_mc_sch_$*.meas
tia-pex-mc.%: pex-tia
	@mkdir -p $(B)/meas/test
	@$(TIA_BENCH) CORNER=tt TEMP=27 VIEW=pex LIB=tt_mm SEED=$* XCHECK=1 MEAS=$(B)/meas/test/tia_mc_pex_$*.meas
tia-long-sch.%:
	@mkdir -p $(B)/meas/long
	@$(TIA_BENCH) CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*) VIEW=sch $(call tia_x,$*) MEAS=$(B)/meas/long/tia_sch_$*.meas
tia-long-pex.%: pex-tia
	@mkdir -p $(B)/meas/long
	@$(TIA_BENCH) CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*) VIEW=pex $(call tia_x,$*) MEAS=$(B)/meas/long/tia_pex_$*.meas
tia-long-mc.%:
	@mkdir -p $(B)/meas/long
	@$(TIA_BENCH) CORNER=tt TEMP=27 VIEW=sch LIB=tt_mm SEED=$* XCHECK=1 MEAS=$(B)/meas/long/tia_mc_sch_$*.meas
tia-long-pex-mc.%: pex-tia
	@mkdir -p $(B)/meas/long
	@$(TIA_BENCH) CORNER=tt TEMP=27 VIEW=pex LIB=tt_mm SEED=$* XCHECK=1 MEAS=$(B)/meas/long/tia_mc_pex_$*.meas
TIA_TEST_T := $(addprefix tia-sch.,$(TIA_TEST_PVT)) $(addprefix tia-pex.,$(TIA_TEST_PVT)) \
              $(addprefix tia-mc.,$(TIA_TEST_MC)) $(addprefix tia-pex-mc.,$(TIA_TEST_MC))
tia-test: $(TIA_TEST_T)
tia-long: $(addprefix tia-long-sch.,$(TIA_LONG_PVT)) $(addprefix tia-long-pex.,$(TIA_LONG_PVT)) \
          $(addprefix tia-long-mc.,$(TIA_LONG_MC)) $(addprefix tia-long-pex-mc.,$(TIA_LONG_MC))
TEST_TARGETS += $(TIA_TEST_T)
LONG_TARGETS += tia-long
# the TIA bench's own gate cases (checks/gate_tia.tcl): every figure of a
# synthetic run folder against its known value, the worst of the two loads'
# settling times in both orders and one load just past the limit, every TIA
# row over corners and seeds with one item just past each side, garbled run
# folders that must stop the measurement, the blocker's change of the wanted
# just past the limit as a drop and as a rise; planted cm_worst keeping the
# shorter time (FAULT gate_tia_cm_minmax) and the signed drop recorded again
# (FAULT gate_tia_swing_signed); the XCHECK of the bench's source against the
# receiver on synthetic measurement files (case src_x, issue 45). GATE lines,
# no ngspice, 27-37 s on a loaded 8-core machine (2026-12-20)
.PHONY: gate-tia
gate-tia:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/gate_tia.tcl
gate-test: gate-tia
# planted errors in the TIA bench's reported figures (faults/tia_xfault.tcl):
# copies of bench/tia/tia_bench.tcl re-measure make test's tt 27 schematic
# point and its first mismatch seed; each error must fail the XCHECK of its
# row (FAULT xcheck_tia_*); no ngspice, about 30 s
.PHONY: tia-xfault
tia-xfault: tia-sch.tt.27 tia-mc.1
	@mkdir -p $(B)/fault
	@$(TCLSH) faults/tia_xfault.tcl $(B)/run/tia_tt_27_sch_s1 $(B)/run/tia_tt_mm_27_sch_s1
FAULT_TARGETS += tia-xfault
# where the TIA's noise comes from (analysis/tia_noise.tcl): the block bench's
# deck with its .noise at 0.7 MHz alone and every element's contribution,
# summed per device of cells/tia.spice (TIANOISE lines); schematic only,
# about 10 s; analysis, not in make test
tia-noise.%:
	@$(TCLSH) analysis/tia_noise.tcl CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*)
# --- the block bench's source as the receiver sees it (issue 45):
# analysis/tia_source.tcl on the receiver's own cold short-form RF transients
# (bench/rx/rx_bench.tcl run, the corner's linear word from rx-write) with a
# diagnostic copy of rx_core under build/tia_source/ (0 V sources in series
# with the I TIA's pins; a second run with 200 ohm + 10 nF across them): the
# mixer's differential Z_m and I_sc at 0.7 and 10 MHz, with a -30 dBm and with
# the 0 dBm blocker (linear mode), the settledness gate not enforced
# (diagnostic runs). Then the XCHECK of the bench's source (tia::source)
# against it, tolerances in bench/tia/plan_source.tcl (make's plan only):
# records $(B)/meas/long/tia_source_<c>.<t>.xcheck.
#   make tia-source.<corner>.<temp>        the four runs, the fit and the XCHECK
#   make tia-source-run.tt.27.lin_0.open   one run: tia-source-run.<c>.<t>.CASE.LOAD,
#                                          CASE lin_m30 or lin_0, LOAD open or load
# Measured on this machine (2026-12-20, 3 jobs on a shared 8-core machine):
# 19-32 min of one core a run, four runs a corner. In make (LONG_TARGETS) at
# the CI corners; not in make test (the twelve runs are past its budget).
TSRC_TCL := $(TCLSH) analysis/tia_source.tcl
TSRC_PVT := $(TIA_TEST_PVT)
tsrc_k = $(word 3,$(subst ., ,$(1)))
tsrc_l = $(word 4,$(subst ., ,$(1)))
# the short form's word (the receiver's cold short-form decks), whatever RXLEN is set to
tia-source.% tia-source-run.%: RXLEN = short
.SECONDEXPANSION:
tia-source-run.%: rx-write.$$(call tia_c,$$*).$$(call tia_t,$$*).lin
	@mkdir -p $(B)/log
	@$(TSRC_TCL) run $(call tsrc_k,$*) $(call tsrc_l,$*) CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*) > $(B)/log/tia-source-run.$*.log 2>&1; rc=$$?; cat $(B)/log/tia-source-run.$*.log; exit $$rc
tia-source.%: $$(foreach k,lin_m30 lin_0,$$(foreach l,open load,tia-source-run.$$*.$$(k).$$(l)))
	@mkdir -p $(B)/meas/long $(B)/tia_source
	@rm -f $(B)/meas/long/tia_source_$*.xcheck
	@$(TSRC_TCL) fit CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*) OUT=$(B)/tia_source/src_$*.tcl
	@$(TSRC_TCL) xcheck CORNER=$(call tia_c,$*) TEMP=$(call tia_t,$*) SRC=$(B)/tia_source/src_$*.tcl XMEAS=$(B)/meas/long/tia_source_$*.xcheck
LONG_TARGETS += $(addprefix tia-source.,$(TSRC_PVT))
