* tb_ctrl_dac: ctrl_dac over every code into kit-device dummy loads, at a corner.
* Loads as the nis_gm pins see them: iref_id into an nfet_01v8 diode W=4 L=0.25
* (the nis_gm Id reference diode), ivc_nl and ivc_lin into nfet_01v8 diodes
* W=2 L=1; zero-volt sources measure the currents. The code bits are ideal
* sources at the register's levels (0 / 1.8 V); each carries ac 1, so the .ac
* at 1 MHz gives the transfer from a digital-supply ripple to the pin currents.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
@CELL:ctrl_dac@
VDDA vdda 0 1.8
VSSA vssa 0 0
IB   vdda ibias @IBIAS@
@BITS@
VMI iref_id lid 0
VMN ivc_nl  lnl 0
VML ivc_lin llin 0
XLI lid lid vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=0.25
XLN lnl lnl vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=1
XLL llin llin vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=1
X1 @PORTS@ ibias iref_id ivc_nl ivc_lin vdda vssa ctrl_dac
.control
@CODES@
.endc
.end
