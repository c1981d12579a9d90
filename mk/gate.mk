# The CI gate's own checks (issue 8).
#   make badin   bad input stops with a message and counts as a failure
#                (checks/badin.tcl: unknown CORNER / VIEW / LEN, a malformed
#                setting, a deck that cannot converge, a figure not measured);
#                each case is a planted fault, FAULT badin_<case>; a few seconds
.PHONY: badin
badin:
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) checks/badin.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep ^FAULT $(B)/log/$@.log; exit $$rc
FAULT_TARGETS += badin

# the unmet list's rules (checks/unmet_test.tcl on tests/cases/unmet/): a FAIL
# not listed, a listed figure that passes, a listed fault caught, malformed
# entries, and make release with a row listed must each be caught; under 2 s
.PHONY: unmet-test
unmet-test:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/unmet_test.tcl
FAULT_TARGETS += unmet-test

# the brief held against spec/, spec/ against make and the benches
# (checks/spec_test.tcl: SPECTEST lines; ../shared/BRIEF.md must be beside the
# project), and the planted errors it must catch on copies (checks/spec_fault.tcl:
# 25 -> 52 dB, >= -> <=, the blocker 1 MHz below the LO, a CI corner dropped
# from a plan, a wrong LO supply, a Monte Carlo count); a few seconds each
.PHONY: spec-test spec-fault
spec-test:
	@$(TCLSH) checks/spec_test.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep -E "FAIL$$|^SPECTEST:" $(B)/log/$@.log; exit $$rc
spec-fault:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/spec_fault.tcl
TEST_TARGETS  += spec-test
FAULT_TARGETS += spec-fault

# every gate's edge cases (issue 14): the checker's (checks/gate_spec.tcl:
# each row and operator just inside / just past its limit, non-numbers, the
# worst of repeated records, and a planted min-for-max copy of the checker);
# GATE lines, under 5 s
# and the time-point budget, the receiver bench's operating-point ranges and
# the REGWRITE comparison (checks/gate_cases.tcl)
.PHONY: gate-test gate-spec gate-cases
gate-spec:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/gate_spec.tcl
gate-cases:
	@$(TCLSH) checks/gate_cases.tcl
gate-test: gate-spec gate-cases
TEST_TARGETS += gate-test
# the DRC gate's own check (checks/gate_drc.tcl on tests/cases/gate/): a layout
# with exactly one drc(full) violation (poly 0.045 um from a p-tap, poly.5)
# must count 1 with lay::drc_full, the count make layout-<cell> gates on, and
# the same two rectangles at legal spacing 0; each built in a fresh Magic into
# build/gate/; FAULT gate_drc_one; a few seconds
.PHONY: gate-drc
gate-drc:
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) checks/gate_drc.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep ^FAULT $(B)/log/$@.log; exit $$rc
FAULT_TARGETS += gate-drc
gate-test: gate-drc
# the LVS gate's reading of a netgen report (checks/gate_lvs.tcl on
# tests/cases/gate/): a subcircuit with port errors, one property error in a
# subcircuit, a subcircuit's pin lists not equivalent, each with the top clean,
# must fail (FAULT gate_lvs_<case>) while the clean copy passes; under 1 s
.PHONY: gate-lvs
gate-lvs:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/gate_lvs.tcl
FAULT_TARGETS += gate-lvs
gate-test: gate-lvs
# the deep n-well gate's own cases (checks/gate_dnw.tcl on copies of the built
# nis_gm layout in build/gate/dnw/<case>/, edited as .mag text): XMCGNP's box
# one 5 nm step outside its dnwell rect must fail naming it, the dnwell edge on
# the box edge and one step beyond must pass (the check asks for full cover,
# margin 0), and a one-step gap in its tap guard ring must fail; the unedited
# copy must pass or every case is void; GATE lines, about 4 s with the layout built
.PHONY: gate-dnw
gate-dnw: layout-nis_gm
	@$(TCLSH) checks/gate_dnw.tcl
gate-test: gate-dnw
# the settledness gate of the receiver's transients (checks/rx_settle.tcl,
# issue 24) on synthetic SIR sets (checks/gate_settle.tcl,
# tests/cases/gate/settle/): one run of three with the wanted (0.3 dB) or the
# blocker (0.2 dB) stepping just inside / just past the limit between parts of
# the window, both signs, linear and nonlinear; lin_0's wanted (no figure)
# not judged; the gain sets (LO 0.4 / 0.9 GHz), one run of two drifting;
# GATE lines, about 10 s
.PHONY: gate-settle
gate-settle:
	@$(TCLSH) checks/gate_settle.tcl
gate-test: gate-settle
# the warm start of the receiver's transients (checks/rx_warm.tcl, issue 24)
# against stale fingerprints (word, LO, supply, mode, a cell), a missing file,
# malformed, non-finite and out-of-range values, no .ic line, bad WARM and
# WARMNETS (checks/gate_warm.tcl, tests/cases/gate/warm/); GATE lines, about 2 s
.PHONY: gate-warm
gate-warm:
	@$(TCLSH) checks/gate_warm.tcl
gate-test: gate-warm
