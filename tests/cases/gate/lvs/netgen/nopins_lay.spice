.subckt fill
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt top in out vss
XF1 fill
XM3 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
