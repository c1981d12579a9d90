* tb_ctrl_reg: a write sequence into ctrl_reg; the outputs are written out and
* sampled after each frame by bench/ctrl/ctrl_reg_check.tcl.
* The library line above the cell is the one view switch: the kit cell netlists (DVIEW=tr) or our
* XSPICE cell views (DVIEW=xs); then the PWL sources of the sequence.
@DLIB@
@CELL:ctrl_reg@
.temp @TEMP@
VDDD vddd 0 @VDD@
VSSD vssd 0 0
@STIM@
X1 sdi sclk csn rst_n @PORTS@ vddd vssd ctrl_reg
.control
tran @TSTEP@ @TSTOP@
let iddd = -i(VDDD)
wrdata @OUT@/reg.tsv @VPORTS@ iddd
.endc
.end
