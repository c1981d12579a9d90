.subckt sym a b c d vss
XM1 a m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 m1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM3 c m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM4 m2 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top a b c d vss
X1 a b c d vss sym
.ends
