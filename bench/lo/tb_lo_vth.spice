* tb_lo_vth: the threshold of one mixer switch (cells/mixer4.spice: nfet_01v8_lvt
* W=60 L=0.15 nf=12, body on the substrate) with its source and drain at the TIA
* input common mode VCH, as the kit's model gives it at the corner and
* temperature (BSIM4's vth at the operating point, body effect included).
* The LO handover check (bench/lo/lo_meas.tcl lo::handover) counts a switch as
* conducting while its gate is above VCH + vth (issue 35; docs/definitions.md).
* The gate at VCH + 0.4 V: vth does not depend on it (checked: 1.0-1.9 V move it
* by 0.01 mV at tt 27).
.lib @PDKLIB@ @LIB@
.temp @TEMP@
XS d g s 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
VD d 0 @VCH@
VS s 0 @VCH@
VG g 0 {@VCH@ + 0.4}
.control
op
let vth = @m.xs.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata @OUT@/vth.tsv vth
.endc
.end
