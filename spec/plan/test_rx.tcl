# make test, receiver (mk/rx.mk, rx-gate): the small-signal bench of rx_core with
# ctrl_dac at the CI corners, 3 fixed mismatch seeds each (the worst counts)
foreach {c t} {tt 27 ss 85 ff -40} {
    need dsup_coup $c $t sch
}
