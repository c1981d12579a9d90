* tb_ctrl_reg_iddq: the control register's current from vddd while the
* receiver receives: the frame is written and the serial inputs are held
* (sclk low, csn high, rst_n high, sdi low), nothing is clocked. ctrl_reg at
* transistor level (the kit's sky130_fd_sc_hd cell netlists), .op;
* the flops settle in whatever state .op finds (their leakage hardly depends
* on it). Written for the i_lo_ctrl row (LO path + register), read by
* bench/lo/lo_bench.tcl.
@DLIB@
@CELL:ctrl_reg@
.temp @TEMP@
VDDD vddd 0 @VDD@
VSSD vssd 0 0
VSDI sdi 0 0
VSCK sclk 0 0
VCSN csn 0 @VDD@
VRST rst_n 0 @VDD@
X1 sdi sclk csn rst_n @PORTS@ vddd vssd ctrl_reg
.control
op
let iddd = -i(VDDD)
wrdata @OUT@/iddq.tsv iddd
.endc
.end
