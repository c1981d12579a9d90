* bad input for faults/badin.tcl: a test deck (not a cell) whose operating point
* has no solution: a current that reverses when the node crosses 0.5 V drives a
* 1 kohm resistor (+1 mA gives +1 V, above 0.5 V, where it is -1 mA). Newton,
* gmin and source stepping and the transient op all fail; the bench runner must
* stop with ngspice's message and return no data.
R1 a 0 1k
B1 0 a I = v(a) > 0.5 ? -1m : 1m
.control
op
wrdata @OUT@/op.tsv v(a)
quit
.endc
.end
