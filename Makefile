# Ugvane receiver: one target per question a designer asks.
#   make        every bench long, all corners, the datasheet (sign-off)
#   make test   short benches, CI corners, fixed-seed Monte Carlo, planted faults
# Settings come from the command line, e.g. make dc CORNER=ss TEMP=85 VC=0.24 ID=3.5
# Each area adds its targets in mk/<area>.mk to TEST_TARGETS, LONG_TARGETS and
# FAULT_TARGETS; the checker then holds every record against spec/table.tcl.

# recipes run in bash (checks/timed_sh, which also logs each recipe's time
# while make test runs, for the time budget per stage printed at its end)
SHELL    = $(CURDIR)/checks/timed_sh @$@
# a check piped into tail or tee must still fail its target
.SHELLFLAGS := -o pipefail -c
JOBS    ?= $(shell nproc)
TCLSH   ?= tclsh
B       := build
TEST_TARGETS  :=
LONG_TARGETS  :=
FAULT_TARGETS :=

.PHONY: all test long datasheet clean tools
all: long datasheet

include $(sort $(wildcard mk/*.mk))

tools:
	@$(TCLSH) checks/need_tools.tcl

# short form: every figure at the CI corners, then the checker
test: tools
	@mkdir -p $(B)/meas/test $(B)/fault $(B)/log
	@rm -f $(B)/meas/test/*.meas $(B)/fault/*.fault $(B)/log/test_time.log
	@st=0; start=$$(date +%s); \
	 UGV_TIMELOG=$(CURDIR)/$(B)/log/test_time.log $(MAKE) --no-print-directory -k -j$(JOBS) $(TEST_TARGETS) $(FAULT_TARGETS) || st=1; \
	 echo "make test: benches and faults took $$(( $$(date +%s) - start )) s"; \
	 $(TCLSH) checks/spec_check.tcl spec/plan_test.tcl $(B)/meas/test $(B)/fault | tee $(B)/test_report.txt; ck=$${PIPESTATUS[0]}; \
	 $(TCLSH) checks/time_report.tcl $(B)/log/test_time.log $$start | tee $(B)/test_time.txt || st=1; \
	 if [ $$st != 0 ]; then echo "make test: FAIL: a bench or check target failed (see the messages above)"; fi; \
	 exit $$(( st || ck ))

long: tools
	@mkdir -p $(B)/meas/long $(B)/log
	-@$(MAKE) --no-print-directory -k -j$(JOBS) $(LONG_TARGETS)
	@$(TCLSH) checks/spec_check.tcl spec/plan_long.tcl $(B)/meas/long | tee $(B)/long_report.txt; true

datasheet:
	@$(TCLSH) checks/datasheet.tcl $(B)/meas/long docs/datasheet.md

clean:
	rm -rf $(B)
