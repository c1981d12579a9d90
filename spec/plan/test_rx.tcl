# make test, receiver (mk/rx.mk, rx-gate): the small-signal bench of rx_core with
# ctrl_dac at the CI corners, 3 fixed mismatch seeds each (the worst counts)
foreach {c t} {tt 27 ss 85 ff -40} {
    need dsup_coup $c $t sch
}
# gain_lin end to end (rx-gate: rx-gain49.tt.27, rx-gain900.ss.85 / .ff.-40),
# real LO path, short window; worst LO of those run
foreach {c t} {tt 27 ss 85 ff -40} {
    need gain_lin $c $t sch
}
