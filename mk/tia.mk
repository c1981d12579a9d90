# TIA (issue 31): the input common-mode loop's step response, cells/tia.spice
# alone (bench/tb_tia_cm.spice, analysis/tia_cm_step.tcl): at the 15 corners
# (each at its supply) and DC loads of -300, 0, +300, +500 uA per input, a
# 50 uA common-mode current step; TIACM lines (the input CM against vref, the
# peak deviation, the settling time to 1 % of it), build/tia/cm_step.txt.
# Analysis, not in make test (the TIA's own specification and bench are issue
# 33); 60 runs of about 2 s.
.PHONY: tia-cm-step
tia-cm-step:
	@$(TCLSH) analysis/tia_cm_step.tcl
