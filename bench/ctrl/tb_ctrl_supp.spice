* tb_ctrl_supp: ctrl_dac drives nis_gm (all five reference pins) and the
* static transfer of nis_gm is swept as in tb_nis_gm_dc (source in the loop:
* differential EMF through 50 ohm per side, balun centre tap floating, outputs
* held at 0.9 V), once per control word. The words are ideal sources at the
* register's levels (0 / 1.8 V), set by bench/ctrl/ctrl_supp.tcl; each sweep
* writes op_<name>.txt (DAC currents) and dc_<name>_emf.tsv (VEP = EMF/2,
* differential output current).
.lib @PDKLIB@ @LIB@
.temp @TEMP@
@CELL:ctrl_dac@
@CELL:nis_gm@
VDDA vdda 0 @VDD@
VSSA vssa 0 0
IB   vdda ibias @IBIAS@
@BITS@
VMI iref_id pid 0
VMN ivc_nl  pnl 0
VML ivc_lin plin 0
VMC iref_cg pcg 0
VMS iref_ls pls 0
X1 @PORTS@ ibias iref_id ivc_nl ivc_lin iref_cg iref_ls vdda vssa ctrl_dac
VBN  vbn_rf 0 0
VBP  vbp_rf vdda 0
VEP  ep ct dc 0
EEN  en ct ep ct -1
RCT  ct 0 1e9
RSP  ep rfp 50
RSN  en rfn 50
VOP  outp 0 0.9
VON  outn 0 0.9
XG rfp rfn outp outn vdda vssa vbn_rf vbp_rf pid pcg pls pnl plin nis_gm
.control
set wr_singlescale
@SWEEPS@
.endc
.end
