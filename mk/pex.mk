# Parasitic extraction (issue 7): VIEW=pex, the extracted netlists every bench
# takes instead of cells/<cell>.spice (bench/bench.tcl cell_path).
#   make pex                 every cell: build/pex/<cell>.spice
#   make pex-<cell>          one cell: its layout built and LVS-checked (layout-<cell>),
#                            then extracted by flow/pex.tcl; fails with the cause
#                            (layout not LVS-clean, ports missing or extra, no devices,
#                            a net without its resistance, negative or zero R/C,
#                            caps on an unlabelled substrate, a floating node)
#   make pex-test            the pex benches of make test (below)
#   make pex-long            the pex benches of make (the main job)
# What is extracted and why: the header of flow/pex.tcl. In short: C everywhere
# (ext2spice cthresh 0, the cell flattened), R only on the RF input of nis_gm
# (rfp rfn), its offset-pair source nodes (stp stn sbp sbn), the LO lines
# (lo_and4 outputs, mixer4 gates) and the mixer's channels, and the TIA's feedback
# nets. rx_core and rx_top have no layout of their own in the benches: their pex
# netlist is their schematic (connectivity), which instantiates the extracted
# leaf cells; the routing between the leaf cells in rx_top is not in the view.
# The extraction reads build/layout/<cell>/ (made by layout-<cell>, which make
# test runs anyway) and writes build/pex/<cell>/ and build/pex/<cell>.spice only.
#
# Benches at VIEW=pex in make test, CI corners tt 27, ss 85, ff -40 (records
# build/meas/test/*_pex_*.meas, plan flow/plan_test.tcl):
#   nis-ac-pex.<c>.<t>   s11, nf_gm, i_rf of nis_gm (bench tb_nis_gm_ac; i_rf at
#                        its operating point: the DC sweeps of nis-dc took 460 s
#                        at pex, tt, on a loaded machine, against ~20 s for this)
#   lo-pex-mc.<c>.<t>    quad_phase, short Monte Carlo of PEXLO_NMC samples at
#                        LO 0.9 GHz (lo_bench mc; ~7 s a sample at pex, 0.3 s at sch)
#   rx-ac-pex.<c>.<t>    s11, asup_rej, dsup_coup, i_rf of the receiver with its
#                        bias chain (rx_bench ac; one target per seed,
#                        rx-ac-pex-seed.<c>.<t>.<k>): S11 at seed 1 (the match hardly
#                        moves with mismatch), the two supply ports over PEXSEEDS
#                        mismatch seeds at tt, one at ss 85 and ff -40 (about 50 s a port and seed at pex; rx-acd
#                        at sch: 2.5 min for 3 seeds x 2 ports), with the nonlinear word rx-write.<c>.<t>.nl
#                        (make test runs it for rx-gate anyway) wrote through
#                        rx_top's register at sch
#   tia-pex.<c>.<t>      the TIA's own rows at pex (mk/tia.mk, issue 33), and
#                        tia-pex-mc.<k> over TIA_TEST_MC mismatch seeds at tt_mm 27
# Measured on this machine (2026-12-16, 8 cores shared with other jobs, so
# upper bounds for the 2-core CI): see docs/pex.md for the table.
#
# In make (LONG_TARGETS, the main job):
#   nis-dc-pex.<c>.<t>   the DC transfer of nis_gm at pex (bench/nis_gm/nis_dc.tcl: shape,
#                        supp_blk, gss_drop, i_rf); about 8 min a corner on a loaded
#                        machine against ~20 s at sch, hence not in make test; in make
#                        at the CI corners. Measured 2026-12-16 (machine shared):
#                        tt 27 supp_blk 35.2 dB, gss_drop 4.33 dB (475 s); ss 85
#                        27.1 / 5.37 dB (485 s); ff -40 30.6 / 2.48 dB (691 s);
#                        3 zero crossings each (sch: 32.3/4.27, 27.8/5.19, 27.8/2.47)
#   rx-sir-pex.tt.27     SIR bench at pex (lin0, lin_0, nl_0 transients of rx_core,
#                        ideal LO phases): supp_blk, gss_drop, i_rf
#   rx-gain-pex.tt.27    gain_lin at LO 0.4/0.65/0.9 GHz through the real LO path
#                        Measured (2026-12-16, tt 27, one core each, machine shared):
#                        the three SIR transients at pex advanced 22.5-25.7 ns of their
#                        1.3 us in the first 8.8 min (op included), i.e. about 7-8 h
#                        each; at sch the same runs took 1812-1910 s. That is why they
#                        are not in make test, and why make runs them at tt 27 only.
#   nis-ac-pex-long.*    s11 / nf_gm / i_rf at all 15 corners, lo-pex-mc-long.* 30
#                        samples, rx-ac-pex-long.* 5 seeds, at the CI corners.

PEX_TCL    := $(TCLSH) flow/pex.tcl
PEX_LEAF   := nis_gm mixer4 tia lo_div2 lo_and4 ctrl_dac ctrl_reg
PEX_LEAF_T := $(addprefix pex-,$(PEX_LEAF))
PEXLO_NMC  ?= 5
PEXLO_NMC_LONG ?= 30
PEXSEEDS   ?= 5
PEXSEEDS_LONG ?= 5
PEX_CI     := tt.27 ss.85 ff.-40
pex_c = $(word 1,$(subst ., ,$(1)))
pex_t = $(word 2,$(subst ., ,$(1)))
pex_k = $(word 3,$(subst ., ,$(1)))
# every bench runs at its corner's supply (spec/conventions.tcl conv::vdd)

.PHONY: pex pex-test pex-long pex-rx_core pex-rx_top $(PEX_LEAF_T)

$(PEX_LEAF_T): pex-%: layout-%
	@mkdir -p $(B)/log $(B)/pex
	@$(PEX_TCL) $* > $(B)/log/$@.log 2>&1 || { cat $(B)/log/$@.log; exit 1; }; grep ^PEX $(B)/log/$@.log

# glue netlists: the schematic connectivity of the extracted leaf cells
pex-rx_core: pex-nis_gm pex-mixer4 pex-tia
	@$(PEX_TCL) rx_core
pex-rx_top: pex-rx_core $(PEX_LEAF_T)
	@$(PEX_TCL) rx_top

pex: $(PEX_LEAF_T) pex-rx_core pex-rx_top

# --- make test ---
define pex_pvt
nis-ac-pex.$(1): pex-nis_gm
	@mkdir -p $(B)/meas/test
	@$(TCLSH) bench/nis_gm/nis_ac.tcl CORNER=$(call pex_c,$(1)) TEMP=$(call pex_t,$(1)) VIEW=pex LEN=short MEAS=$(B)/meas/test/nis_ac_pex_$(1).meas
nis-noise-pex.$(1): pex-nis_gm
	@$(TCLSH) analysis/nis_noise.tcl CORNER=$(call pex_c,$(1)) TEMP=$(call pex_t,$(1)) VIEW=pex
nis-dc-pex.$(1): pex-nis_gm
	@mkdir -p $(B)/meas/long
	@$(TCLSH) bench/nis_gm/nis_dc.tcl CORNER=$(call pex_c,$(1)) TEMP=$(call pex_t,$(1)) VIEW=pex LEN=short MEAS=$(B)/meas/long/nis_dc_pex_$(1).meas
nis-ac-pex-long.$(1): pex-nis_gm
	@mkdir -p $(B)/meas/long
	@$(TCLSH) bench/nis_gm/nis_ac.tcl CORNER=$(call pex_c,$(1)) TEMP=$(call pex_t,$(1)) VIEW=pex LEN=long MEAS=$(B)/meas/long/nis_ac_pex_$(1).meas
endef
$(foreach p,$(NIS_LONG_PVT),$(eval $(call pex_pvt,$(p))))

# the LO path at pex: exit 3 from lo_bench is a check that failed with its
# figures recorded as missing (the divider not dividing at a corner): the
# spec checker judges those; any other non-zero exit fails the target
lo-pex-sweep.%: pex-lo_div2 pex-lo_and4 pex-mixer4 pex-ctrl_reg
	@mkdir -p $(B)/log $(B)/meas/test
	@$(TCLSH) bench/lo/lo_bench.tcl sweep CORNER=$(call pex_c,$*) TEMP=$(call pex_t,$*) VIEW=pex LEN=short > $(B)/log/$@.log 2>&1; rc=$$?; cat $(B)/log/$@.log; [ $$rc = 0 ] || [ $$rc = 3 ]
lo-pex-mc.%: pex-lo_div2 pex-lo_and4 pex-mixer4
	@mkdir -p $(B)/log $(B)/meas/test
	@$(TCLSH) bench/lo/lo_bench.tcl mc CORNER=$(call pex_c,$*) TEMP=$(call pex_t,$*) VIEW=pex LEN=short NMC=$(PEXLO_NMC) SEED0=$(LO_SEED0) > $(B)/log/$@.log 2>&1; rc=$$?; cat $(B)/log/$@.log; [ $$rc = 0 ] || [ $$rc = 3 ]
lo-pex-mc-long.%: pex-lo_div2 pex-lo_and4 pex-mixer4
	@mkdir -p $(B)/log $(B)/meas/long
	@$(TCLSH) bench/lo/lo_bench.tcl mc CORNER=$(call pex_c,$*) TEMP=$(call pex_t,$*) VIEW=pex LEN=long NMC=$(PEXLO_NMC_LONG) SEED0=$(LO_SEED0) > $(B)/log/$@.log 2>&1; rc=$$?; cat $(B)/log/$@.log; [ $$rc = 0 ] || [ $$rc = 3 ]
lo-pex-sweep-long.%: pex-lo_div2 pex-lo_and4 pex-mixer4 pex-ctrl_reg
	@mkdir -p $(B)/log $(B)/meas/long
	@$(TCLSH) bench/lo/lo_bench.tcl sweep CORNER=$(call pex_c,$*) TEMP=$(call pex_t,$*) VIEW=pex LEN=long > $(B)/log/$@.log 2>&1; rc=$$?; cat $(B)/log/$@.log; [ $$rc = 0 ] || [ $$rc = 3 ]

# the corner's word for <mode>: the one rx-write.<c>.<t>.<mode> (mk/rx.mk) wrote
# through rx_top's register at sch and read back; the register and its write are
# digital and not what the extraction is about, so the pex benches receive with it
pex_word = $$(cut -d' ' -f1 $(B)/rx/short/$(call pex_c,$(1))_$(call pex_t,$(1))_sch_word_$(2).txt)

rx-ac-pex-long.%: rx-write.%.nl pex-rx_core pex-ctrl_dac
	@mkdir -p $(B)/meas/long $(B)/log
	@rm -f $(B)/meas/long/rx_ac_pex_$*.meas
	@$(TCLSH) bench/rx/rx_bench.tcl ac CORNER=$(call pex_c,$*) LIB=$(call pex_c,$*)_mm TEMP=$(call pex_t,$*) VIEW=pex LEN=short MODE=nl SEEDS=$(PEXSEEDS_LONG) WORD=$(call pex_word,$*,nl) MEAS=$(B)/meas/long/rx_ac_pex_$*.meas

# In make test at the CI corners (flow/plan_test.tcl): nis_gm's S11, NF and
# I_RF (nis-ac-pex), the LO path's sweep and a short Monte Carlo (quad_phase,
# i_lo_ctrl with the extracted register's vddd current), and the receiver's
# small-signal bench over PEXSEEDS seeds (S11, asup_rej, dsup_coup, I_vdda).
# What fails there is on the unmet list (spec/unmet.tcl), not left out.
PEX_TEST := $(addprefix nis-ac-pex.,$(PEX_CI)) $(addprefix lo-pex-sweep.,$(PEX_CI)) \
            $(addprefix lo-pex-mc.,$(PEX_CI)) $(addprefix rx-ac-pex.,$(PEX_CI))
pex-test: $(PEX_TEST)

# --- make (the main job): the slow transient receiver benches at pex ---
# ($$ in the prerequisites of rx-run-pex: mk/rx.mk's .SECONDEXPANSION comes after
# this file, and secondary expansion applies to the rules that follow it)
.SECONDEXPANSION:
# one RF transient of rx_core at pex (the real LO path), with the word read
# back at sch (rx-write); a cold start (WARM=0): no warm start of the
# extracted view exists yet (its slow nets are not named in the extraction;
# issue 21), so the settledness gate will refuse what has not settled in 1.3 us
rx-run-pex.%: pex-rx_core pex-lo_div2 pex-lo_and4 rx-write.$$(call pex_c,$$*).$$(call pex_t,$$*).$$(call rx_mode,$$(call pex_k,$$*))
	@mkdir -p $(B)/log
	@$(RX_TCL) run $(call pex_k,$*) CORNER=$(call pex_c,$*) TEMP=$(call pex_t,$*) LEN=short VIEW=pex WARM=0 $(call rx_case_args,$(call pex_k,$*)) WORD=$(call pex_word,$*,$(call rx_mode,$(call pex_k,$*))) > $(B)/log/$@.log 2>&1; rc=$$?; cat $(B)/log/$@.log; exit $$rc
# the receiver's small-signal bench at pex in make test, one target per
# mismatch seed (15-55 s of one core each at the CI corners), so that make -j
# spreads the seeds instead of one target running five in a row: in the CI of
# 4548392 the last corner's five seeds ran alone for 222 s at the end while
# the other core idled. Each seed writes its own records; the checker takes
# the worst over them (checks/spec_check.tcl), as over the seeds of one file.
rx-ac-pex.%: $$(foreach k,$$(shell seq 1 $(PEXSEEDS)),rx-ac-pex-seed.$$*.$$(k))
	@echo "rx-ac-pex.$*: $(PEXSEEDS) seeds ($(B)/meas/test/rx_ac_pex_$*.<seed>.meas)"
rx-ac-pex-seed.%: rx-write.$$(call pex_c,$$*).$$(call pex_t,$$*).nl pex-rx_core pex-ctrl_dac
	@mkdir -p $(B)/meas/test $(B)/log
	@rm -f $(B)/meas/test/rx_ac_pex_$*.meas
	@$(TCLSH) bench/rx/rx_bench.tcl ac CORNER=$(call pex_c,$*) LIB=$(call pex_c,$*)_mm TEMP=$(call pex_t,$*) VIEW=pex LEN=short MODE=nl SEEDFROM=$(word 3,$(subst ., ,$*)) SEEDS=$(word 3,$(subst ., ,$*)) WORD=$(call pex_word,$*,nl) MEAS=$(B)/meas/test/rx_ac_pex_$*.meas
rx-sir-pex.%: rx-run-pex.%.lin0 rx-run-pex.%.lin_0 rx-run-pex.%.nl_0
	@mkdir -p $(B)/meas/long
	@rm -f $(B)/meas/long/rx_sir_pex_$*.meas
	@$(RX_TCL) sir CORNER=$(call pex_c,$*) TEMP=$(call pex_t,$*) LEN=short VIEW=pex PB=0 MEAS=$(B)/meas/long/rx_sir_pex_$*.meas
rx-gain-pex.%: rx-run-pex.%.g400 rx-run-pex.%.g650 rx-run-pex.%.g900
	@mkdir -p $(B)/meas/long
	@rm -f $(B)/meas/long/rx_gain_pex_$*.meas
	@$(RX_TCL) gain CORNER=$(call pex_c,$*) TEMP=$(call pex_t,$*) LEN=short VIEW=pex LOS="400e6 650e6 900e6" MEAS=$(B)/meas/long/rx_gain_pex_$*.meas

pex-long: $(addprefix nis-ac-pex-long.,$(NIS_LONG_PVT)) $(addprefix nis-dc-pex.,$(PEX_CI)) $(addprefix lo-pex-mc-long.,$(PEX_CI)) $(addprefix lo-pex-sweep-long.,$(PEX_CI)) \
          $(addprefix rx-ac-pex-long.,$(PEX_CI)) rx-sir-pex.tt.27 rx-gain-pex.tt.27

TEST_TARGETS += $(PEX_TEST)
LONG_TARGETS += pex-long

# planted fault: mixer4's layout copy without the lo3 port label must fail the
# extraction's port check (faults/pex_fault.tcl, ~5 s)
.PHONY: pex-fault
pex-fault: layout-mixer4
	@mkdir -p $(B)/fault $(B)/log
	@$(TCLSH) faults/pex_fault.tcl > $(B)/log/$@.log 2>&1; rc=$$?; cat $(B)/log/$@.log; exit $$rc
FAULT_TARGETS += pex-fault
