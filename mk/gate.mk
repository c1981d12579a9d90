# The CI gate's own checks (issue 8).
#   make badin   bad input stops with a message and counts as a failure
#                (faults/badin.tcl: unknown CORNER / VIEW / LEN, a malformed
#                setting, a deck that cannot converge, a figure not measured);
#                each case is a planted fault, FAULT badin_<case>; a few seconds
.PHONY: badin
badin:
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) faults/badin.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep ^FAULT $(B)/log/$@.log; exit $$rc
FAULT_TARGETS += badin

# the unmet list's rules (checks/unmet_test.tcl on tests/cases/unmet/): a FAIL
# not listed, a listed figure that passes, a listed fault caught, malformed
# entries (listed twice, a bad value, an unknown field, a cell or bench that
# exists, malformed attempts or analysis), cells and benches not built and
# out-of-reach rows printed, and make release refusing a row without analysis
# and attempts (not one out of reach alone) must each be caught; under 2 s
.PHONY: unmet-test
unmet-test:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/unmet_test.tcl
FAULT_TARGETS += unmet-test

# the brief held against spec/, spec/ against make and the benches
# (checks/spec_test.tcl: SPECTEST lines; ../shared/BRIEF.md must be beside the
# project), and the planted errors it must catch on copies of the project in
# build/spec_fault/<case>/ (faults/spec_fault.tcl: each a patch under
# tests/cases/patches/spec_fault/ applied to the copied file: 25 -> 52 dB,
# >= -> <=, the blocker 1 MHz below the LO, a CI corner dropped from a plan, a
# wrong LO supply, a Monte Carlo count, the short form and the end-to-end
# faults started warm again, the nonlinear window just under one wanted
# period, the TIA bench's blocker, noise band, seed count and extracted view;
# and one added file, a warm file in the tree); a few seconds each.
# Both need nis_gm's extracted netlist (the pex comparison: the same file at
# every corner), pex-nis_gm (mk/pex.mk; about 12 s on a fresh clone, built in
# make test anyway)
.PHONY: spec-test spec-fault
spec-test: pex-nis_gm
	@mkdir -p $(B)/log
	@$(TCLSH) checks/spec_test.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep -E "FAIL$$|^SPECTEST:" $(B)/log/$@.log; exit $$rc
spec-fault: pex-nis_gm
	@mkdir -p $(B)/fault
	@$(TCLSH) faults/spec_fault.tcl
TEST_TARGETS  += spec-test
FAULT_TARGETS += spec-fault

# every gate's edge cases (issue 14): the checker's (checks/gate_spec.tcl:
# each row and operator just inside / just past its limit, non-numbers, the
# worst of repeated records, and planted copies of the checker, min for max
# and every source judged, tests/cases/patches/gate_spec/);
# GATE lines, under 5 s
# and the time-point budget, the receiver bench's operating-point ranges and
# the REGWRITE comparison (checks/gate_cases.tcl; planted copies, the total
# as the largest stage and the read-backs combined by 'or',
# tests/cases/patches/gate_cases/)
.PHONY: gate-test gate-spec gate-cases
gate-spec:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/gate_spec.tcl
gate-cases:
	@$(TCLSH) checks/gate_cases.tcl
gate-test: gate-spec gate-cases
TEST_TARGETS += gate-test
# the DRC gate's own cases (checks/gate_drc.tcl on tests/cases/gate/drc_*.tcl
# and tests/cases/gate/drc/, issue 25), each counted with lay::drc_full (the
# count make layout-<cell> gates on) in a fresh Magic into build/gate/drc/:
# one drc(full) error just past its rule while the rest are at theirs, flat
# (poly 0.045 um from a p-tap, poly.5: 1), inside a subcell (1), that subcell
# twice (2), between two clean subcells at the parent (1), in one of four
# subcells (1), on one layer of five (li.3, 0.165 um: 2), a lone metal1 bar
# 0.135 um wide (met1.1: Magic total 1, listall why 0: 1); each with its twin
# at the rule counting 0 (FAULT gate_drc_<case>); and lay::drc_full with min
# for max (tests/cases/patches/gate_drc/minmax.patch on a copy of
# layout/route.tcl; FAULT gate_drc_minmax: m1w_one counts 0); 28 Magic runs two at a
# time, about 15 s
.PHONY: gate-drc
gate-drc:
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) checks/gate_drc.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep -E '^(GATE|FAULT)' $(B)/log/$@.log; exit $$rc
FAULT_TARGETS += gate-drc
gate-test: gate-drc
# the LVS gate's reading of a netgen report (checks/gate_lvs.tcl on
# tests/cases/gate/lvs_*.rpt and tests/cases/gate/lvs/, issue 25): copies of
# the clean rx_top report with one cell pair or one final-result term not
# clean while the rest are (a subcircuit with port errors, a property error,
# pins altered / not matching / missing / an empty cell, a net mismatch, a
# device-count mismatch, local-not-global, symmetries, no result line, device
# classes not equated, a one-sided black box, the top with port errors; the
# final result missing, "Netlists do not match.", "Top level cell failed pin
# matching.", "Subcell(s) failed matching.", symmetries, "Property errors were
# found.", port errors, the property and failed-subcell lists; no pair at
# all) and reports netgen wrote on small netlists (lvs/netgen/) must fail
# naming exactly those items (FAULT gate_lvs_<case>) while the clean copies
# pass; the verdict read as "any item clean" for "all" must get cases wrong
# (FAULT gate_lvs_minmax); under 1 s
.PHONY: gate-lvs
gate-lvs:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/gate_lvs.tcl
FAULT_TARGETS += gate-lvs
gate-test: gate-lvs
# the deep n-well gate's own cases (checks/gate_dnw.tcl on copies of the built
# nis_gm and rx_top layouts in build/gate/dnw/<case>/, edited as .mag text,
# issue 25): the box of XMCGNP, XMCGNN or XMRCN one 5 nm step outside its
# dnwell rect on each side must fail naming it alone, the edge on the box edge
# must pass; a one-step slit in a shared rect just inside / just outside
# XMPA2_1's and XMNA2_2's box; a one-step gap in a tap guard ring (four
# devices, each side) fails, the rect split without a gap passes; a diffusion
# shape on / one step inside the ring's outline; a cell without taps or
# without diffusion; a device not found; rx_top's pockets (XREG, XAND): dnwell
# side past the box and past the n-tap ring's outline, a gap in the ring, no
# ring, the box on / inside the ring, the pocket in two dnwell rects, XDIV not
# found; the unedited copies must pass or every case is void; GATE lines; the
# verdict read as "any device fine" (tests/cases/patches/gate_dnw/minmax.patch
# on a copy of flow/layout_dnw.tcl) must pass a failing case (FAULT
# gate_dnw_minmax); about 10 s with the layouts built
.PHONY: gate-dnw
gate-dnw: layout-nis_gm layout-rx_top
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/gate_dnw.tcl
gate-test: gate-dnw
# the settledness gate of the receiver's transients (bench/rx/rx_settle.tcl,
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
# the warm start of the receiver's transients (bench/rx/rx_warm.tcl, issue 24)
# against stale fingerprints (word, LO, supply, mode, a cell), a missing file,
# malformed, non-finite and out-of-range values, no .ic line, bad WARM and
# WARMNETS, and another blocker level (WARM=level: accepted with the cells
# held, refused with another cell or LO) (checks/gate_warm.tcl,
# tests/cases/gate/warm/); planted copies of warm::circuit that read comment
# lines or no line (tests/cases/patches/gate_warm/; FAULT gate_warm_comments,
# gate_warm_circuit); GATE lines, about 2 s
.PHONY: gate-warm
gate-warm:
	@$(TCLSH) checks/gate_warm.tcl
gate-test: gate-warm
# the notch width over blocker level (analysis/rx_notch.tcl, issue 15) on
# planted verdicts: edges, gaps, unjudged levels, 0 dBm failing
# (tests/cases/notch/cases.tcl); GATE lines, no ngspice
.PHONY: gate-notch
gate-notch:
	@$(TCLSH) analysis/rx_notch.tcl selftest
gate-test: gate-notch
# the benches' aggregators fed one item just past its limit (issue 25,
# checks/gate_agg.tcl on tests/cases/gate/agg/cases.tcl): S11 and NF over
# nis_gm's frequencies and modes (a nan entry must stop it naming the file and
# line), S11 / asup_rej / dsup_coup / i_rf over 5 seeds and the I and Q
# outputs, supp_blk / gss_drop / i_rf over the three SIR runs (the bench's own
# sir command on synthetic runs), gain_lin over the LOs; each through the
# checker. Planted min for max in each aggregator (tests/cases/patches/gate_agg/
# on copies of the benches' files, FAULT gate_agg_*_minmax);
# GATE lines, about 1 s
.PHONY: gate-agg
gate-agg:
	@mkdir -p $(B)/fault
	@$(TCLSH) checks/gate_agg.tcl
gate-test: gate-agg
# every target named in README.md, in the Makefile's and mk/*.mk's comments and
# in .ci/run exists (issue 25, checks/targets_test.tcl): each dry-run (-n) in a
# copy of the Makefile and mk/ under build/targets_test/ (other files empty,
# nothing built); a planted comment naming a made-up target must FAIL
# (FAULT targets_missing); TARGETS lines, about 2 s
.PHONY: targets-test
targets-test:
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) checks/targets_test.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep -E "FAIL$$|^TARGETS:|^FAULT" $(B)/log/$@.log; exit $$rc
gate-test: targets-test
# every project path named in README.md, docs/ (reports and dated notes), the
# comments of the Makefile, mk/, spec/, the plans, cells/ and layout/ resolves
# to a file or folder (issue 32, checks/paths_test.tcl: <placeholder> and *
# match any name); a copy of README.md's text with one path made up
# (a deck in a made-up folder nokit of bench) must FAIL naming it alone
# (FAULT paths_missing);
# PATHS lines, under 1 s
.PHONY: paths-test
paths-test:
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) checks/paths_test.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep -E "FAIL$$|^PATHS:|^FAULT" $(B)/log/$@.log; exit $$rc
gate-test: paths-test

# the planted test bugs as files (issue 34, checks/patches_test.tcl): every
# patch under tests/cases/patches/<group>/ begins "# deliberate test bug: ...",
# names one project file, applies to it as it is now with no fuzz and changes
# it, and its group is named by a driver in faults/, checks/ or mk/; a copy of
# the first patch without its header, one that no longer applies, one naming
# two files and one for a file that does not exist must each be refused
# (FAULT patches_<case>); PATCHES lines, under 2 s
.PHONY: patches-test
patches-test:
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) checks/patches_test.tcl > $(B)/log/$@.log 2>&1; rc=$$?; grep -E "FAIL|^PATCHES:|^FAULT" $(B)/log/$@.log; exit $$rc
gate-test: patches-test
