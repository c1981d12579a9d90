# NIS transconductor (issue 2): DC transfer + Fourier analysis, S11/NF, mismatch
# Monte Carlo of the suppression, the halved-offset-pair fault, the code search.
#   make nis-dc.ss.85        one corner: transfer, G_LS/G_SS, supp_blk, gss_drop, i_rf
#   make nis-ac.ss.85        S11 and NF at one corner
#   make nis-mc              fixed-seed mismatch Monte Carlo (tt_mm), short: 20 samples
#   make nis-fault           planted fault: the offset devices of one offset pair at half width
#   make nis-halfpair        the pair transistors of one offset pair at half width (also in nis-fault)
#   make tune                code search at every corner (prints the lines of spec/codes.tcl)
#   make nis-noise.tt.27     where the NF comes from: per-device shares of the output noise
#                            (analysis/nis_noise.tcl; nis-noise-pex.<c>.<t> in mk/pex.mk), ~5 s
#   make nis-pex-sd          S/D resistance of a test FET: the model's own against Magic's
#                            extresist, three ways (analysis/nis_pex_sd.tcl; the evidence for
#                            the S/D correction in flow/pex.tcl), ~30 s
#   make nis-xcheck-ac.tt.27 S11 and NF of nis-ac.tt.27 by second routes (transient at 0.65 GHz
#                            and the worst-S11 frequency; NF from the source resistors' share
#                            of the output noise), XCHECK records, ~4 s of one core after nis-ac
#   make nis-xfault          planted errors in the reported S11 / NF (patches to a copy of
#                            nis_xcheck.tcl, faults/nis_xfault.tcl), on the same data
# Records: build/meas/<test|long>/nis_*.meas (nis_xcheck_*.xcheck); transfers: build/dc/*.tsv,
# the .ac / NF tables build/ac/*.tsv

NIS_TEST_PVT := tt.27 ss.85 ff.-40
NIS_LONG_PVT := $(foreach c,tt ss ff sf fs,$(foreach t,-40 27 85,$(c).$(t)))
NIS_TEST_MC  := $(shell seq 1 20)
NIS_LONG_MC  := $(shell seq 1 200)
nis_c = $(word 1,$(subst ., ,$(1)))
nis_t = $(word 2,$(subst ., ,$(1)))

define nis_pvt
nis-dc.$(1):
	@mkdir -p $(B)/meas/test $(B)/log
	@$(TCLSH) bench/nis_gm/nis_dc.tcl CORNER=$(call nis_c,$(1)) TEMP=$(call nis_t,$(1)) LEN=short MEAS=$(B)/meas/test/nis_dc_$(1).meas
nis-ac.$(1):
	@mkdir -p $(B)/meas/test
	@$(TCLSH) bench/nis_gm/nis_ac.tcl CORNER=$(call nis_c,$(1)) TEMP=$(call nis_t,$(1)) LEN=short MEAS=$(B)/meas/test/nis_ac_$(1).meas
nis-dc-long.$(1):
	@mkdir -p $(B)/meas/long
	@$(TCLSH) bench/nis_gm/nis_dc.tcl CORNER=$(call nis_c,$(1)) TEMP=$(call nis_t,$(1)) LEN=long MEAS=$(B)/meas/long/nis_dc_$(1).meas
nis-ac-long.$(1):
	@mkdir -p $(B)/meas/long
	@$(TCLSH) bench/nis_gm/nis_ac.tcl CORNER=$(call nis_c,$(1)) TEMP=$(call nis_t,$(1)) LEN=long MEAS=$(B)/meas/long/nis_ac_$(1).meas
nis-noise.$(1):
	@$(TCLSH) analysis/nis_noise.tcl CORNER=$(call nis_c,$(1)) TEMP=$(call nis_t,$(1)) VIEW=sch
tune.$(1):
	@$(TCLSH) analysis/nis_tune.tcl CORNER=$(call nis_c,$(1)) TEMP=$(call nis_t,$(1)) VCMIN=0.15 VCMAX=0.30 | tail -2
endef
$(foreach p,$(NIS_LONG_PVT),$(eval $(call nis_pvt,$(p))))

nis-mc.%:
	@mkdir -p $(B)/meas/test
	@$(TCLSH) bench/nis_gm/nis_dc.tcl CORNER=tt TEMP=27 LIB=tt_mm SEED=$* LEN=short MEAS=$(B)/meas/test/nis_mc_$*.meas
nis-mc-long.%:
	@mkdir -p $(B)/meas/long
	@$(TCLSH) bench/nis_gm/nis_dc.tcl CORNER=tt TEMP=27 LIB=tt_mm SEED=$* LEN=long MEAS=$(B)/meas/long/nis_mc_$*.meas

# both planted faults of nis_gm in one run (the good cell once): offset_half
# (the Vc devices of one offset pair at half width) and halfpair (the
# customer's wording, the pair transistors at half width: NOT caught in this
# topology, docs/nis_gm.md; on the unmet list, spec/unmet.tcl)
nis-fault:
	@mkdir -p $(B)/fault
	@$(TCLSH) faults/nis_fault.tcl offset_half halfpair
nis-halfpair:
	@mkdir -p $(B)/fault
	@$(TCLSH) faults/nis_fault.tcl halfpair

.PHONY: nis-test nis-long nis-mc tune nis-fault nis-halfpair nis-pex-sd
nis-pex-sd:
	@$(TCLSH) analysis/nis_pex_sd.tcl
nis-mc: $(addprefix nis-mc.,$(NIS_TEST_MC))
nis-test: $(addprefix nis-dc.,$(NIS_TEST_PVT)) $(addprefix nis-ac.,$(NIS_TEST_PVT)) nis-mc
nis-long: $(addprefix nis-dc-long.,$(NIS_LONG_PVT)) $(addprefix nis-ac-long.,$(NIS_LONG_PVT)) $(addprefix nis-mc-long.,$(NIS_LONG_MC))
tune: $(addprefix tune.,$(NIS_LONG_PVT))

TEST_TARGETS  += $(addprefix nis-dc.,$(NIS_TEST_PVT)) $(addprefix nis-ac.,$(NIS_TEST_PVT)) $(addprefix nis-mc.,$(NIS_TEST_MC))
LONG_TARGETS  += nis-long
FAULT_TARGETS += nis-fault

# the Fourier analysis on transfers with known answers (tests/cases/fourier_*.tsv)
.PHONY: fourier-selftest
fourier-selftest:
	@$(TCLSH) checks/fourier_selftest.tcl | tail -1
TEST_TARGETS += fourier-selftest

# transient cross-check of the Fourier prediction at tt (nis_gm alone, loaded by
# the mixer switch): quasi-static (90 MHz blocker) and at the band (0.79 GHz)
.PHONY: nis-xcheck nis-xcheck-qs nis-xcheck-rf
nis-xcheck-qs:
	@$(TCLSH) bench/nis_gm/nis_tran.tcl CORNER=tt TEMP=27 FB=90e6 FW=100e6 CHECK=1 | tail -2
nis-xcheck-rf:
	@$(TCLSH) bench/nis_gm/nis_tran.tcl CORNER=tt TEMP=27 FB=790e6 FW=800e6 CHECK=1 | tail -2
nis-xcheck: nis-xcheck-qs nis-xcheck-rf
TEST_TARGETS += nis-xcheck-qs nis-xcheck-rf

# second routes to nis-ac's S11 and NF (bench/nis_gm/nis_xcheck.tcl, one run of
# bench/nis_gm/tb_nis_gm_xcheck.spice per corner, 1040 time points and ~3200
# iterations, about 4 s of one core, 2026-12-16): s11 against a transient at
# 0.65 GHz and at the worst-S11 frequency, nf_gm against the source
# resistors' share of the output noise (its source at 290 K by dtemp). Each
# reads the tables of nis-ac at the same corner (build/ac/), hence the
# prerequisite. tol: s11 0.05 dB (measured transient vs .ac 0.0035-0.0060 dB),
# nf_gm 0.005 dB (0.000002 dB with the NF bench's source put at 290 K in a
# local test). The NF
# bench's source is at 317 K, not 290 K (ngspice 45 takes temp=16.85 as an
# offset from TNOM): the reported nf_gm is 0.05-0.08 dB high and its XCHECK
# FAILs until bench/nis_gm/tb_nis_gm_ac.spice puts RSP/RSN at 290 K.
# nis-xfault (faults/nis_xfault.tcl) applies each planted error, a patch
# under tests/cases/patches/nis_xcheck/, to a copy of nis_xcheck.tcl under
# build/fault/nis_xcheck/ and recomputes the records from the saved data
# (build/xcheck/*.data, no ngspice), the unpatched file's as the honest
# baseline: caught only if the honest record passes and the planted one
# fails at every corner.
NIS_XCHECK_PVT := $(NIS_TEST_PVT)
define nis_xpvt
nis-xcheck-ac.$(1): nis-ac.$(1)
	@mkdir -p $(B)/meas/test
	@rm -f $(B)/meas/test/nis_xcheck_$(1).xcheck
	@$(TCLSH) bench/nis_gm/nis_xcheck.tcl CORNER=$(call nis_c,$(1)) TEMP=$(call nis_t,$(1)) LEN=short ACMEAS=$(B)/meas/test/nis_ac_$(1).meas XCHECK=$(B)/meas/test/nis_xcheck_$(1).xcheck | grep -v '^  '
endef
$(foreach p,$(NIS_XCHECK_PVT),$(eval $(call nis_xpvt,$(p))))
.PHONY: nis-xfault $(addprefix nis-xcheck-ac.,$(NIS_XCHECK_PVT))
nis-xfault: $(addprefix nis-xcheck-ac.,$(NIS_XCHECK_PVT))
	@mkdir -p $(B)/fault
	@rm -f $(B)/fault/xcheck_nis_*.fault
	@$(TCLSH) faults/nis_xfault.tcl $(B)/fault $(foreach p,$(NIS_XCHECK_PVT),$(B)/xcheck/nis_$(call nis_c,$(p))_$(call nis_t,$(p))_sch_short.data)
TEST_TARGETS  += $(addprefix nis-xcheck-ac.,$(NIS_XCHECK_PVT))
FAULT_TARGETS += nis-xfault
