# Receiver (issue 5): end-to-end transient benches of rx_top / the receiver core.
#   make rx-run.<corner>.<temp>.<case>   one transient + tone fit (build/rx/<len>/*.res)
#   make rx-sir.<corner>.<temp>          SIR lines and supp_blk / gss_drop (source=sir), i_rf, asup_rej
# Cases of the SIR bench (ideal bench LO phases, LOPATH=ideal, see README):
#   lin0  linear, no blocker, 10 mV 1 MHz on vdda (G_lin,0 and asup_rej)
#   lin_0 nl_0   linear / nonlinear with the 0 dBm blocker 10 MHz below the LO
# NOT yet in TEST_TARGETS: the chain is a first cut (issue 5 work in progress);
# each short run costs ~5 min of one core.
RX_TCL := $(TCLSH) checks/rx_bench.tcl
rx_c = $(word 1,$(subst ., ,$(1)))
rx_t = $(word 2,$(subst ., ,$(1)))
rx_k = $(word 3,$(subst ., ,$(1)))
rx_case_args = $(if $(filter lin0,$(1)),MODE=lin BLK=0 SUPA=0.01,$(if $(filter nl_%,$(1)),MODE=nl PB=$(patsubst nl_%,%,$(1)),MODE=lin PB=$(patsubst lin_%,%,$(1))))

.PHONY: rx-sir-test
rx-run.%:
	@mkdir -p $(B)/log
	@$(RX_TCL) run $(call rx_k,$*) CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(or $(RXLEN),short) $(call rx_case_args,$(call rx_k,$*)) > $(B)/log/rx-run.$*.log 2>&1 || { cat $(B)/log/rx-run.$*.log; exit 1; }

rx-sir.%: rx-run.%.lin0 rx-run.%.lin_0 rx-run.%.nl_0
	@mkdir -p $(B)/meas/test
	@$(RX_TCL) sir CORNER=$(call rx_c,$*) TEMP=$(call rx_t,$*) LEN=$(or $(RXLEN),short) PB=0 SUPA=0.01 MEAS=$(B)/meas/test/rx_sir_$*.meas

rx-sir-test: rx-sir.tt.27 rx-sir.ss.85 rx-sir.ff.-40
