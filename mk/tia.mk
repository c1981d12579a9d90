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
# way); each copy's first line says it is a deliberate test bug. GATE and
# FAULT lines, under 1 s; in gate-test.
TIACM_FDIR := $(B)/fault/tiacm
.PHONY: tia-cm-selftest
tia-cm-selftest:
	@$(TCLSH) bench/tia/tia_cm_step.tcl SELFTEST
	@rm -rf $(TIACM_FDIR); mkdir -p $(TIACM_FDIR)/bench/tia; ln -s $(CURDIR)/bench/bench.tcl $(TIACM_FDIR)/bench/bench.tcl; ln -s $(CURDIR)/spec $(TIACM_FDIR)/spec
	@sed -e '1i # deliberate test bug (tia-cm-selftest): the settling time taken at the first sample past 1 %, not the last' \
	  -e 's/> 0.01 \* $$pk} { set ts $$t }/> 0.01 * $$pk \&\& $$ts == $$t0} { set ts $$t }/' bench/tia/tia_cm_step.tcl > $(TIACM_FDIR)/bench/tia/settle_first.tcl
	@sed -e '1i # deliberate test bug (tia-cm-selftest): the peak taken as the largest positive deviation, not the largest either way' \
	  -e 's/set pk \[expr {max($$pk, abs($$v - $$v0))}\]/set pk [expr {max($$pk, $$v - $$v0)}]/' bench/tia/tia_cm_step.tcl > $(TIACM_FDIR)/bench/tia/peak_signed.tcl
	@for b in settle_first peak_signed; do \
	   if cmp -s bench/tia/tia_cm_step.tcl <(tail -n +2 $(TIACM_FDIR)/bench/tia/$$b.tcl); then echo "FAULT tia_cm_$$b NOT caught (the patch no longer applies)" | tee $(B)/fault/tia_cm_$$b.fault; continue; fi; \
	   n=$$($(TCLSH) $(TIACM_FDIR)/bench/tia/$$b.tcl SELFTEST | grep -c 'FAIL$$'); \
	   if [ "$$n" -gt 0 ]; then echo "FAULT tia_cm_$$b caught by tia_cm_selftest ($$n cases wrong)"; else echo "FAULT tia_cm_$$b NOT caught"; fi | tee $(B)/fault/tia_cm_$$b.fault; done
FAULT_TARGETS += tia-cm-selftest
