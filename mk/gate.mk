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
