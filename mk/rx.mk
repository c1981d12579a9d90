# Receiver (issue 5): end-to-end benches of the whole receiver.
#   make rx-write.<corner>.<temp>.<mode>  the corner's word written through the
#                                         register of rx_top and read back (REGWRITE)
#   make rx-run.<corner>.<temp>.<case>    one RF transient + tone fit (build/rx/<len>/*.res)
#   make rx-sir.<corner>.<temp>           SIR lines at 0 dBm; supp_blk, gss_drop,
#                                         i_rf (source=sir)
#   make rx-ac.<corner>.<temp>            s11, asup_rej, dsup_coup, i_rf of rx_core with
#                                         ctrl_dac (small signal, RXSEEDS mismatch seeds)
#   make rx-sir53.<corner>.<temp>         SIR lines at 5.3 dBm (thesis comparison, no limit)
#   make rx-gain.<corner>.<temp>          gain_lin at LO 0.4/0.65/0.9 GHz
#   make rx-ref.<corner>.<temp>           the 10 us cold starts of the corner's cases
#                                         and their reference figures (bench/rx/ref/ref10_*.tcl)
# Cases (bench/rx/rx_bench.tcl; every case through the real LO path, lo_div2 +
# lo_and4 from the 2 x LO clock):
#   lin0          linear, no blocker (G_lin,0)
#   lin_<pb> nl_<pb>  linear / nonlinear, blocker <pb> dBm 10 MHz below the LO (p for the
#                 decimal point: nl_5p3 is 5.3 dBm; a dot would split the target name)
#   g<MHz>        linear, no blocker, LO <MHz>
# Short form (make test): cold start (issue 31), 0.7 + 0.6 us (nonlinear 0.7 + 1.4286 us), the
# settledness gate over 2 parts of the window (bench/rx/rx_settle.tcl).
# RXLEN=long gives the long form: a cold start of 10 us, fitted over the last
# 5.714 us in 2 parts, the slow nets written (XSPICE register view).
RX_TCL := $(TCLSH) bench/rx/rx_bench.tcl
RXLEN  ?= short
# where the figures go: make test reads build/meas/test, make (long) build/meas/long
RXMEAS ?= $(B)/meas/test
rx_c = $(word 1,$(subst ., ,$(1)))
rx_t = $(word 2,$(subst ., ,$(1)))
rx_k = $(word 3,$(subst ., ,$(1)))
rx_mode = $(if $(filter nl_%,$(1)),nl,lin)
rx_case_args = $(strip \
  $(if $(filter lin0,$(1)),MODE=lin BLK=0, \
  $(if $(filter g%,$(1)),MODE=lin BLK=0 LO=$(patsubst g%,%,$(1))e6, \
  $(if $(filter nl_%,$(1)),MODE=nl PB=$(subst p,.,$(patsubst nl_%,%,$(1))),MODE=lin PB=$(subst p,.,$(patsubst lin_%,%,$(1)))))))

.PHONY: rx-test
# register view of the write: transistor for the nonlinear word, XSPICE for the
# linear one in the short form (RXDVIEW_lin), both XSPICE in the long form
RXDVIEW_nl  ?= $(if $(filter long,$(RXLEN)),xs,tr)
RXDVIEW_lin ?= xs
rx-write.%:
	@mkdir -p $(B)/log
	@$(RX_TCL) write CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) MODE=$(call rx_k,$*) DVIEW=$(RXDVIEW_$(call rx_k,$*)) > $(B)/log/rx-write.$*.log 2>&1; rc=$$?; cat $(B)/log/rx-write.$*.log; exit $$rc

# a run needs the word of its mode written first (rx-write); the .res file it
# leaves is what rx-sir / rx-gain read, and they fail if it is missing
.SECONDEXPANSION:
rx-run.%: rx-write.$$(call rx_c,$$*).$$(call rx_t,$$*).$$(call rx_mode,$$(call rx_k,$$*))
	@mkdir -p $(B)/log
	@$(RX_TCL) run $(call rx_k,$*) CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) $(call rx_case_args,$(call rx_k,$*)) > $(B)/log/rx-run.$*.log 2>&1; rc=$$?; cat $(B)/log/rx-run.$*.log; exit $$rc

rx-sir.%: rx-run.%.lin0 rx-run.%.lin_0 rx-run.%.nl_0
	@mkdir -p $(RXMEAS)
	@rm -f $(RXMEAS)/rx_sir_$*.meas
	@$(RX_TCL) sir CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) PB=0 MEAS=$(RXMEAS)/rx_sir_$*.meas

rx-sir53.%: rx-run.%.lin0 rx-run.%.lin_5p3 rx-run.%.nl_5p3
	@$(RX_TCL) sir CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) PB=5.3

rx-gain.%: rx-run.%.g400 rx-run.%.g650 rx-run.%.g900
	@mkdir -p $(RXMEAS)
	@rm -f $(RXMEAS)/rx_gain_$*.meas $(RXMEAS)/rx_gain_$*_ref.xcheck
	@$(RX_TCL) gain CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) LOS="400e6 650e6 900e6" MEAS=$(RXMEAS)/rx_gain_$*.meas

# gain at the band edges only (make test until issue 31; by hand now): at
# tt 27 the three LOs gave 29.24 / 29.19 / 29.15 dB (docs/notes/2026-12-16-rx-landed-cells.md)
rx-gain49.%: rx-run.%.g400 rx-run.%.g900
	@mkdir -p $(RXMEAS)
	@rm -f $(RXMEAS)/rx_gain_$*.meas $(RXMEAS)/rx_gain_$*_ref.xcheck
	@$(RX_TCL) gain CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) LOS="400e6 900e6" MEAS=$(RXMEAS)/rx_gain_$*.meas

# gain at LO 0.8 GHz from the SIR bench's lin0 (the same linear word and
# stimulus without a blocker: no run of its own), make test at ss 85 and ff -40
# (issue 31; at tt 27 make test runs the band's worst LO, 0.9 GHz)
rx-gain800.%: rx-run.%.lin0
	@mkdir -p $(RXMEAS)
	@rm -f $(RXMEAS)/rx_gain_$*.meas $(RXMEAS)/rx_gain_$*_ref.xcheck
	@$(RX_TCL) gain CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) LOS="800e6" MEAS=$(RXMEAS)/rx_gain_$*.meas

rx-gain900.%: rx-run.%.g900
	@mkdir -p $(RXMEAS)
	@rm -f $(RXMEAS)/rx_gain_$*.meas $(RXMEAS)/rx_gain_$*_ref.xcheck
	@$(RX_TCL) gain CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) LOS="900e6" MEAS=$(RXMEAS)/rx_gain_$*.meas

# small-signal bench over RXSEEDS fixed mismatch seeds, all three ports in one
# run per seed (S11, vdda -> IF, vddd -> IF; about 7 s a seed at sch, tt)
RXSEEDS ?= 5
rx-ac.%: rx-write.%.nl
	@mkdir -p $(RXMEAS) $(B)/log
	@rm -f $(RXMEAS)/rx_ac_$*.meas
	@$(RX_TCL) ac CORNER=$(call rx_c,$*) LIB=$(call rx_c,$*)_mm TEMP=$(call rx_t,$*) LEN=$(RXLEN) MODE=nl SEEDS=$(RXSEEDS) MEAS=$(RXMEAS)/rx_ac_$*.meas

# the whole receiver at the CI corners, with the thesis comparison at 5.3 dBm,
# gain at three LOs and the end-to-end faults (make rx-test; not all in make test)
rx-test: rx-xasup.tt.27 rx-sir.tt.27 rx-sir.ss.85 rx-sir.ff.-40 rx-sir53.tt.27 rx-gain.tt.27 rx-gain900.ss.85 rx-gain900.ff.-40 rx-ac.tt.27 rx-ac.ss.85 rx-ac.ff.-40 rx-fault

# the area row from the rx_top layout make test builds
.PHONY: rx-area-test
rx-area-test: layout-rx_top
	@mkdir -p $(B)/meas/test
	@rm -f $(B)/meas/test/area.meas
	@$(TCLSH) flow/area.tcl $(B)/meas/test/area.meas

# the receiver in make test (issue 13: every row measured at the CI corners):
#   the nonlinear and linear words written through rx_top's register and read
#   back (transistor view for nl, XSPICE for lin), at each corner's supply;
#   the SIR bench end to end, short form (lin0, lin_0, nl_0 at 0 dBm; supp_blk,
#   gss_drop, i_rf; SIRSUM lines), at tt 27, ss 85 and ff -40;
#   gain_lin through the real LO path at LO 0.9 GHz at tt 27 (the band's
#   worst LO: 28.09 dB there against 28.32 at 0.8 and 28.93 at 0.4 GHz in the
#   20 us references of revision A; the three LOs in make, rx-long) and at
#   0.8 GHz at ss 85 and ff -40 from the SIR bench's lin0 (issue 31: no run of
#   its own);
#   the small-signal bench over 5 mismatch seeds (s11, asup_rej, dsup_coup,
#   i_rf) and the area of the rx_top layout.
# The transients are the cost (about 5-9 min of one core each for the SIR
# and gain runs, cold): they are put first in make test's goals, so
# that make -j starts them first (the Makefile's test target).
# the CI corners of the receiver (spec/conventions.tcl ci_pvt; checks/spec_test.tcl compares)
RX_TEST_PVT := tt.27 ss.85 ff.-40
RX_GATE_LONGRUNS := rx-run.tt.27.g900 \
                    $(foreach p,$(RX_TEST_PVT),rx-run.$(p).nl_0 rx-run.$(p).lin_0 rx-run.$(p).lin0)
# gain_lin by another route at the CI corners (bench/rx/rx_bench.tcl gainx: the
# chain with the switches held x 2 sqrt2/pi against the transient at every LO
# the gain bench ran: 0.9 GHz at tt 27, 0.8 GHz at ss 85 and ff -40;
# XCHECK records rx_xgain_<c>.<t>.xcheck); about 10 s per LO
rx-xgain.tt.27: rx-gain900.tt.27
rx-xgain.ss.85: rx-gain800.ss.85
rx-xgain.ff.-40: rx-gain800.ff.-40
rx-xgain.%:
	@$(RX_TCL) gainx CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(RXLEN) GAINMEAS=$(RXMEAS)/rx_gain_$*.meas XMEAS=$(RXMEAS)/rx_xgain_$*.xcheck
# asup_rej by another route (bench/rx/rx_bench.tcl asup XMEAS): the transient
# difference while receiving (two transients, ideal LO phases, ctrl_dac on
# vdda, 0.3 + 0.5 us) at the seed the small-signal bench found worst, against
# that bench at the same seed; XCHECK rx_xasup_<c>.<t>.xcheck. Not in make
# test yet: at tt_mm 27 seed 5 the two routes differ by 10.5 dB (7.25 static,
# 17.79 while receiving, 2026-12-16; docs/notes/2026-12-16-rx-crosschecks.md), and the two transients
# with ctrl_dac in them took 312-369 s each. In rx-test.
rx-xasup.%: rx-ac.%
	@sd=$$(sed -n 's/^asup_rej .*worst_seed=\([0-9]*\).*/\1/p' $(RXMEAS)/rx_ac_$*.meas); [ -n "$$sd" ] || { echo "rx-xasup: no worst seed in $(RXMEAS)/rx_ac_$*.meas"; exit 1; }; \
	 $(RX_TCL) asup CORNER=$(call rx_c,$*) LIB=$(call rx_c,$*)_mm TEMP=$(call rx_t,$*) LEN=$(RXLEN) SEEDFROM=$$sd SEEDS=$$sd TWIN=0.5e-6 XMEAS=$(RXMEAS)/rx_xasup_$*.xcheck
# planted errors the receiver's XCHECKs must catch (faults/rx_xfault.tcl):
# patches under tests/cases/patches/rx_xcheck/ applied to copies of
# bench/rx/rx_bench.tcl (its sir and gain verbs) and flow/area.tcl, rerun on
# what these prerequisites left (no new simulation or layout run)
.PHONY: rx-xfault
rx-xfault: $(addprefix rx-sir.,$(RX_TEST_PVT)) $(addprefix rx-xgain.,$(RX_TEST_PVT)) rx-area-test
	@$(TCLSH) faults/rx_xfault.tcl
FAULT_TARGETS += rx-xfault

.PHONY: rx-gate
rx-gate: $(addprefix rx-xgain.,$(RX_TEST_PVT)) \
 $(addprefix rx-write.,$(addsuffix .nl,$(RX_TEST_PVT))) $(addprefix rx-sir.,$(RX_TEST_PVT)) $(addprefix rx-ac.,$(RX_TEST_PVT)) \
         rx-gain900.tt.27 rx-gain800.ss.85 rx-gain800.ff.-40 rx-area-test
TEST_FIRST   += $(RX_GATE_LONGRUNS)
TEST_TARGETS += rx-gate

# planted faults caught end to end (faults/rx_fault.tcl), at tt 27 C:
#   rx_offset_half  one offset pair's offset devices at half width -> supp_blk (SIR bench)
#   rx_vc_bit_flip  vc3 of the register inverted -> REGWRITE read-back and supp_blk (SIR bench)
.PHONY: rx-fault
rx-fault-offset_half: rx-sir.tt.27
	@mkdir -p $(B)/fault
	@$(TCLSH) faults/rx_fault.tcl offset_half
rx-fault-vc_bit_flip: rx-sir.tt.27 ctrl_fault
	@mkdir -p $(B)/fault
	@$(TCLSH) faults/rx_fault.tcl vc_bit_flip
rx-fault: rx-fault-offset_half rx-fault-vc_bit_flip

# the small-signal bench's operating-point check (bench/rx/rx_bench.tcl opcheck):
# a receiving point it must accept and the wrong one .op once found at
# ff_mm -40 seed 2 (-32 mA from vdda, nis_gm output at 0.21 V), which it must
# refuse; tests/cases/rx_op_good.tsv, rx_op_wrong.tsv. And (issue 31) the
# point .op found at ff_mm -40 seed 3 with the I TIA's inputs at 2.08 V, every
# other term in range (rx_op_inputs_high.tsv), and the good point with one TIA
# input alone just past the range, 0.499 V (rx_op_input_low.tsv) or 1.301 V
# (rx_op_input_high.tsv): all refused; the good point with every input just
# inside, 0.501 / 1.299 V (rx_op_inputs_edge.tsv), accepted. Under 1 s.
.PHONY: rx-opcheck
rx-opcheck:
	@mkdir -p $(B)/fault
	@$(RX_TCL) opcheck tests/cases/rx_op_good.tsv
	@$(RX_TCL) opcheck tests/cases/rx_op_inputs_edge.tsv
	@for k in wrong:rx_wrong_op inputs_high:rx_op_inputs_high input_low:rx_op_input_low input_high:rx_op_input_high; do f=$${k%%:*}; n=$${k#*:}; \
	 if $(RX_TCL) opcheck tests/cases/rx_op_$$f.tsv 2>$(B)/fault/$$n.msg; then \
	   echo "FAULT $$n NOT caught" | tee $(B)/fault/$$n.fault; \
	 else cat $(B)/fault/$$n.msg; echo "FAULT $$n caught by rx_opcheck" | tee $(B)/fault/$$n.fault; fi; done
FAULT_TARGETS += rx-opcheck

# make (the main job): the receiver in the long form (10 us cold starts fitted
# over the last 5.714 us, XSPICE register view) at the corners that have a
# receiver code (tt 27, ss 85, ff -40; spec/codes.tcl rx_table), gain at LO
# 0.4/0.65/0.9 GHz, every run through the real LO path, the small-signal bench
# over 5 seeds, and the area of the rx_top layout. Each 10 us run takes 35-60
# min of one core (estimated from the 20 us runs of revision A, 75-120 min).
.PHONY: rx-long rx-area
rx-long:
	@mkdir -p $(B)/meas/long
	@$(MAKE) --no-print-directory -k RXLEN=long RXMEAS=$(B)/meas/long \
	  rx-sir.tt.27 rx-sir.ss.85 rx-sir.ff.-40 rx-gain.tt.27 rx-gain.ss.85 rx-gain.ff.-40 \
	  rx-ac.tt.27 rx-ac.ss.85 rx-ac.ff.-40
rx-area: layout-rx_top
	@mkdir -p $(B)/meas/long
	@rm -f $(B)/meas/long/area.meas
	@$(TCLSH) flow/area.tcl $(B)/meas/long/area.meas
LONG_TARGETS += rx-long rx-area
# and the notch over blocker level at the CI corners (the rx-notch target
# below; the datasheet plots it): 22 short runs a corner, each started cold,
# independent of rx-long's own runs
.PHONY: rx-notch-long
rx-notch-long: rx-notch.tt.27 rx-notch.ss.85 rx-notch.ff.-40
LONG_TARGETS += rx-notch-long

# where a vdda ripple enters the IF (row asup_rej), by superposition: the
# small-signal bench at mismatch seed ASUPSEED (that seed only), then
# analysis/asup_budget.tcl moves one group of vdda terminals at a time onto a
# second supply (nis_gm tails, level shifts, Vc mirrors, RF PMOS bodies,
# ctrl_dac, TIA I, TIA Q) and prints each group's share of the differential IF
# and their sum; analysis/asup_probe.tcl prints every branch current per V of
# vdda and the p/n differences (docs/notes/2026-12-16-rx-asup.md). About 11 s for
# the bench plus 9 runs of ~8 s (and the write, ~1.5 min).
ASUPSEED ?= 1
rx-asup-budget.%: rx-write.%.nl
	@mkdir -p $(B)/asup
	@$(RX_TCL) ac CORNER=$(call rx_c,$*) LIB=$(call rx_c,$*)_mm TEMP=$(call rx_t,$*) LEN=$(RXLEN) MODE=nl SEEDFROM=$(ASUPSEED) SEEDS=$(ASUPSEED) PORTS=vdda RXNAME=asupbud \
	  WORD=$$(cut -d' ' -f1 $(B)/rx/$(RXLEN)/$(call rx_c,$*)_$(call rx_t,$*)_sch_word_nl.txt)
	@$(TCLSH) analysis/asup_budget.tcl $(B)/run/rxac_asupbud$(RXLEN)_$(call rx_c,$*)_mm_$(call rx_t,$*)_sch_nl_s$(ASUPSEED)_vdda/deck.spice $(B)/asup/budget_$*_s$(ASUPSEED)
	@NTOP=30 $(TCLSH) analysis/asup_probe.tcl $(B)/run/rxac_asupbud$(RXLEN)_$(call rx_c,$*)_mm_$(call rx_t,$*)_sch_nl_s$(ASUPSEED)_vdda/deck.spice $(B)/asup/probe_$*_s$(ASUPSEED)

# the 10 us references of a corner (issues 24, 31): the long form's cold runs
# (10 us, fitted over the last 5.714 us in 2 parts of 2 wanted periods, gated)
# of the cases make test runs there (RX_REF_CASES), and their figures
# (supp_blk, gss_drop, gain_lin at each LO) into bench/rx/ref/ref10_<c>_<t>_sch.tcl
# with the fingerprint of the cells, word and stimulus of each run
# (bench/rx/rx_warm.tcl): the short form's XCHECK (route ref10) against a
# reference made for other cells or another code records 'stale' and FAILs,
# naming this target. Commit what it writes. About 35-60 min of one core a
# run (2026-12-18, 8 runs on 8 cores); on lo_and4 revision B 2.7-2.9 h of wall a
# run at ss 85 and ff -40 with 11-16 runs on 8 CPUs, tt 27 about half that
# rate (2026-12-19): start them first. No warm start is written or read:
# since issue 31 every run starts cold.
RX_REF_CASES = lin0 lin_0 nl_0 $(if $(filter tt.27,$(1)),g900 g400)
rx-ref.%:
	@$(MAKE) --no-print-directory RXLEN=long RXMEAS=$(B)/meas/long $(foreach k,$(call RX_REF_CASES,$*),rx-run.$*.$(k))
	@$(RX_TCL) ref CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) CASES="$(call RX_REF_CASES,$*)"

# how the long runs settle (analysis/rx_settle.tcl, issue 24): the I output's
# wanted and blocker fitted in 1.43 us windows stepped by 0.71 us along each
# 10 us cold start, and every slow-net candidate's average in the short form's
# window against its steady state; build/settle/<c>_<t>_<case>.txt, the
# tables of docs/notes/2026-12-17-rx-settling.md. No simulation: run after rx-ref
# (or RXLEN=long rx-run.<c>.<t>.<case>).
rx-settle.%:
	@mkdir -p $(B)/settle
	@for k in $(call RX_REF_CASES,$*); do d=$(B)/run/rx_$(RXSETTLEPFX)long_$(call rx_c,$*)_$(call rx_t,$*)_sch_$(RXSETTLECASEPFX)$$k; \
	   [ -d $$d ] || { echo "rx-settle: no long run $$d"; exit 1; }; \
	   $(TCLSH) analysis/rx_settle.tcl $$d > $(B)/settle/$*_$$k.txt || exit 1; echo "rx-settle: $(B)/settle/$*_$$k.txt"; done

# the receiver code of a corner searched with the SIR bench itself, at the
# steady state (issue 15; analysis/rx_tune.tcl): the nonlinear 0 dBm run of
# each Vc code of TUNE_VCS (default: the table's code -3 .. +4) at the table's
# Id, started cold, gated; supp_blk and
# gss_drop against the table's linear runs; the best code and its
# spec/codes.tcl line (build/tune/rx_tune_<c>_<t>.txt). Not in make test:
# 5-10 min of one core a code. A new table code needs new 10 us references
# (make rx-ref.<c>.<t>) before make test's XCHECK (route ref10) passes.
#   e.g. make rx-tune.ss.85 TUNE_VCS=40
TUNE_VCS ?=
TUNE_IDS ?=
# (the codes' runs are prerequisites, listed by the script when the goal is
# asked for; a run that fails leaves no .res, and the report names it)
rx-tune.%: rx-run.%.lin0 rx-run.%.lin_0 $$(shell $(TCLSH) analysis/rx_tune.tcl list CORNER=$$(call rx_c,$$*) TEMP=$$(call rx_t,$$*) VCS="$(TUNE_VCS)" IDS="$(TUNE_IDS)")
	@mkdir -p $(B)/tune
	@$(TCLSH) analysis/rx_tune.tcl report CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) VCS="$(TUNE_VCS)" IDS="$(TUNE_IDS)"
rx-tunerun.%:
	@mkdir -p $(B)/log
	@$(TCLSH) analysis/rx_tune.tcl run CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) ID=$(word 3,$(subst ., ,$*)) VC=$(word 4,$(subst ., ,$*)) > $(B)/log/rx-tunerun.$*.log 2>&1 || echo "rx-tunerun.$*: the run failed ($(B)/log/rx-tunerun.$*.log)"; tail -2 $(B)/log/rx-tunerun.$*.log

# the width of the suppression notch over blocker level (issue 15;
# analysis/rx_notch.tcl): at each level of NOTCH_PBS (default -5 .. 6 dBm) the
# linear run and the nonlinear run of each Vc code of NOTCH_VCS (default the
# receiver table's), short form started cold, gated; supp_blk per level and code, the range of levels that
# meets its limit, the thesis's beside, and the code that holds each level
# (build/notch/rx_notch_<c>_<t>.txt, .svg). Not in make test: 22 runs of
# 260-600 s of one core at the defaults (2026-12-17, 8 runs on 8 cores), and
# make test's three 0 dBm runs again (they stand for the table code at 0 dBm).
#   e.g. make -j6 rx-notch.tt.27 NOTCH_VCS=37
NOTCH_PBS ?=
NOTCH_VCS ?=
rx-notch.%: rx-run.%.lin0 rx-run.%.lin_0 rx-run.%.nl_0 $$(shell $(TCLSH) analysis/rx_notch.tcl list CORNER=$$(call rx_c,$$*) TEMP=$$(call rx_t,$$*) PBS="$(NOTCH_PBS)" VCS="$(NOTCH_VCS)")
	@mkdir -p $(B)/notch
	@$(TCLSH) analysis/rx_notch.tcl report CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) PBS="$(NOTCH_PBS)" VCS="$(NOTCH_VCS)"
# rx-notchrun.<c>.<t>.<mode>.<vc>.<level tag> (- as m, . as p); the linear
# word must have been written (rx-write.<c>.<t>.lin, also a prerequisite of lin0)
rx-notchrun.%: rx-write.$$(word 1,$$(subst ., ,$$*)).$$(word 2,$$(subst ., ,$$*)).lin
	@mkdir -p $(B)/log
	@$(TCLSH) analysis/rx_notch.tcl run CORNER=$(word 1,$(subst ., ,$*)) TEMP=$(word 2,$(subst ., ,$*)) MODE=$(word 3,$(subst ., ,$*)) VC=$(word 4,$(subst ., ,$*)) PB=$(subst p,.,$(subst m,-,$(word 5,$(subst ., ,$*)))) > $(B)/log/rx-notchrun.$*.log 2>&1 || echo "rx-notchrun.$*: the run failed ($(B)/log/rx-notchrun.$*.log)"; tail -2 $(B)/log/rx-notchrun.$*.log
