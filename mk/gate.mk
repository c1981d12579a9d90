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
