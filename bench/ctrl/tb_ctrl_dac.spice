* tb_ctrl_dac: ctrl_dac driving nis_gm itself (its five reference pins), at a corner.
* nis_gm's RF pins are terminated as in tb_nis_gm_dc: 50 ohm per side to a
* zero differential source, centre tap floating; outputs held at 0.9 V.
* Zero-volt sources VM* between each DAC output and its nis_gm pin measure the
* currents; the check sets one of them to +HR volts (DAC side above the pin)
* to test the headroom margin. The code bits are ideal sources at the
* register's levels (0 / 1.8 V); each carries ac 1, so the .ac at 1 MHz gives
* the transfer from a digital-supply ripple to the pin currents.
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
RCT  ct 0 1e9
RSP  ct rfp 50
RSN  ct rfn 50
VOP  outp 0 0.9
VON  outn 0 0.9
XG rfp rfn outp outn vdda vssa vbn_rf vbp_rf pid pcg pls pnl plin nis_gm
.control
@CODES@
.endc
.end
