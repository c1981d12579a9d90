# Control block (issue 4): serial register ctrl_reg (sky130_fd_sc_hd cells) in two
# views, its register check, the code-to-bias DACs ctrl_dac, the vc-bit fault.
#   make ctrl_gen        rewrite cells/ctrl_reg.spice, cells/ctrl_dac.spice from spec/ctrl_word.tcl
#   make ctrl_reg_test   register check, short form: ctrl_short at transistor level
#                        (tt) and all cases in the XSPICE view; the views must agree
#   make ctrl_dac_test   DAC check at the CI corners
#   make ctrl_fault      planted fault: one Vc bit of the register flipped
#   make ctrl_reg_long / ctrl_dac_long   every case / corner
# One case in one view:  make ctrl_reg.tr.ctrl_words CORNER=ss TEMP=85
# Each check prints one REGCHECK / DACCHECK line and exits non-zero with the
# write and bit (or the code) that differ.

CTRL_REG   := $(TCLSH) bench/ctrl/ctrl_reg_check.tcl
CTRL_DAC   := $(TCLSH) bench/ctrl/ctrl_dac_check.tcl
CTRL_CASES := ctrl_short ctrl_words ctrl_bad ctrl_corners
CORNER ?= tt
TEMP   ?= 27

.PHONY: ctrl_gen ctrl_gen_check ctrl_reg_test ctrl_reg_long ctrl_dac_test ctrl_dac_long ctrl_fault

ctrl_gen:
	@$(TCLSH) flow/ctrl_gen.tcl

ctrl_gen_check:
	@$(TCLSH) flow/ctrl_gen.tcl -check

# one case, one view (tr: kit transistor netlists; xs: XSPICE). A failed run
# does not stop make: it leaves no build/ctrl/<tag>.pass, and ctrl_reg_test
# (agree) and ctrl_fault fail on that, so both always get to report.
ctrl_reg.tr.%: ctrl_gen_check
	-@$(CTRL_REG) run $* DVIEW=tr CORNER=$(CORNER) TEMP=$(TEMP) TCK=5e-9
ctrl_reg.xs.%: ctrl_gen_check
	-@$(CTRL_REG) run $* DVIEW=xs CORNER=$(CORNER) TEMP=$(TEMP) TCK=5e-9

ctrl_reg_test: ctrl_reg.tr.ctrl_short $(addprefix ctrl_reg.xs.,$(CTRL_CASES))
	@$(CTRL_REG) agree ctrl_short

ctrl_reg_long: $(addprefix ctrl_reg.tr.,$(CTRL_CASES)) $(addprefix ctrl_reg.xs.,$(CTRL_CASES))
	@$(CTRL_REG) agree $(CTRL_CASES)

# DAC at one corner: make ctrl_dac.ss.85
ctrl_dac.%: ctrl_gen_check
	@$(CTRL_DAC) CORNER=$(word 1,$(subst ., ,$*)) TEMP=$(word 2,$(subst ., ,$*))

ctrl_dac_test: ctrl_dac.tt.27 ctrl_dac.ss.85 ctrl_dac.ff.-40
ctrl_dac_long: $(foreach c,tt ss ff sf fs,$(foreach t,-40 27 85,ctrl_dac.$(c).$(t)))

# planted fault: Q and Q_N of the vc3 holding flop swapped (the bit leaves
# inverted). Caught only if the register check passes on the good netlist
# (build/ctrl/*.pass of ctrl_short) and fails on the faulty one in both views,
# naming vc3, AND supp_blk (ctrl_dac into nis_gm, tb_ctrl_supp) misses its limit
# with the word the faulty register leaves for the tt 27 word, while the good
# word meets it. Writes build/fault/vc_bit_flip.fault.
ctrl_fault: ctrl_reg.tr.ctrl_short ctrl_reg.xs.ctrl_short
	@$(TCLSH) faults/ctrl_fault.tcl

TEST_TARGETS  += ctrl_reg_test ctrl_dac_test
LONG_TARGETS  += ctrl_reg_long ctrl_dac_long
FAULT_TARGETS += ctrl_fault

# docs/ctrl_results.md from build/ctrl/ (after ctrl_dac_long, ctrl_reg_long)
.PHONY: ctrl_doc
ctrl_doc:
	@$(TCLSH) report/ctrl_doc.tcl
