# Ugvane receiver: one target per question a designer asks.
#   make        every bench long, all corners, the datasheet (sign-off)
#   make test   short benches, CI corners, fixed-seed Monte Carlo, planted faults
# A bench's corner is part of its name (make nis-dc.ss.85); other settings come
# from the command line, e.g. make ctrl_reg.xs.ctrl_words CORNER=ss TEMP=85
# Each area adds its targets in mk/<area>.mk to TEST_TARGETS, LONG_TARGETS and
# FAULT_TARGETS; the checker then holds every record against spec/table.tcl.

# recipes run in bash (mk/timed_sh, which also logs each recipe's time
# while make test runs, for the time budget per stage printed at its end)
SHELL    = $(CURDIR)/mk/timed_sh @$@
# a check piped into tail or tee must still fail its target
.SHELLFLAGS := -o pipefail -c
JOBS    ?= $(shell nproc)
TCLSH   ?= tclsh
B       := build
TEST_TARGETS  :=
LONG_TARGETS  :=
FAULT_TARGETS :=
# goals make test starts first (the long transients: mk/rx.mk), so that the
# short ones fill the cores at the end
TEST_FIRST    :=

.PHONY: all test long long-check datasheet clean tools release
# the main job: every bench long, all corners, the datasheet, then the checker
all: long

include $(sort $(wildcard mk/*.mk))

tools:
	@$(TCLSH) mk/need_tools.tcl

# short form: every figure at the CI corners, then the checker, the time per
# stage and the simulation budget (counts: checks/sim_budget.tcl, spec/budget.tcl)
test: tools
	@mkdir -p $(B)/meas/test $(B)/fault $(B)/log
	@rm -f $(B)/meas/test/*.meas $(B)/meas/test/*.xcheck $(B)/fault/*.fault $(B)/log/test_time.log $(B)/log/sim_counts_test.log
	@st=0; start=$$(date +%s); \
	 UGV_TIMELOG=$(CURDIR)/$(B)/log/test_time.log UGV_SIMLOG=$(CURDIR)/$(B)/log/sim_counts_test.log \
	   $(MAKE) --no-print-directory -k -j$(JOBS) $(TEST_FIRST) $(TEST_TARGETS) $(FAULT_TARGETS) || st=1; \
	 echo "make test: benches and faults took $$(( $$(date +%s) - start )) s"; \
	 $(TCLSH) checks/spec_check.tcl spec/plan_test.tcl $(B)/meas/test $(B)/fault | tee $(B)/test_report.txt; ck=$${PIPESTATUS[0]}; \
	 $(TCLSH) mk/time_report.tcl $(B)/log/test_time.log $$start | tee $(B)/test_time.txt || st=1; \
	 $(TCLSH) checks/sim_budget.tcl $(B)/log/sim_counts_test.log | tee -a $(B)/test_time.txt; [ $${PIPESTATUS[0]} = 0 ] || { st=1; echo "make test: FAIL: the simulation budget (spec/budget.tcl) is exceeded"; }; \
	 if [ $$st != 0 ]; then echo "make test: FAIL: a bench or check target failed (see the messages above)"; fi; \
	 exit $$(( st || ck ))

# the main job: every long bench (a failing bench does not stop the others),
# the datasheet from what they measured, then the checker on the long plan:
# make exits non-zero on any FAIL that is not on the unmet list (spec/unmet.tcl)
long: tools
	@mkdir -p $(B)/meas/long $(B)/log
	@rm -f $(B)/log/sim_counts_long.log
	-@UGV_SIMLOG=$(CURDIR)/$(B)/log/sim_counts_long.log $(MAKE) --no-print-directory -k -j$(JOBS) $(LONG_TARGETS)
	-@$(TCLSH) report/datasheet.tcl $(B)/meas/long docs/datasheet.md
	@$(MAKE) --no-print-directory long-check

long-check:
	@mkdir -p $(B)
	@$(TCLSH) checks/spec_check.tcl spec/plan_long.tcl $(B)/meas/long | tee $(B)/long_report.txt; exit $${PIPESTATUS[0]}

# a release is cut only from a clean tree whose make test and make (long) reports
# both passed and whose unmet list holds no row except rows shown out of reach
# (three recorded attempts and an analysis section each; a cell or bench not
# built always refuses) (checks/release.tcl)
release:
	@$(TCLSH) checks/release.tcl

datasheet:
	@$(TCLSH) report/datasheet.tcl $(B)/meas/long docs/datasheet.md

clean:
	rm -rf $(B)

# the value of a make variable, for checks/spec_test.tcl: make -s print-NIS_TEST_PVT
print-%:
	@echo '$($*)'
