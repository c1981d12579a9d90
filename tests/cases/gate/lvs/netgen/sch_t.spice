.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt nd2 a b y vdd vss
XM1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM3 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM4 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt top in1 in2 out vdd vss
XN1 in1 in2 m vdd vss nd2
XM9 out in1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XI1 m out vdd vss inv
.ends
