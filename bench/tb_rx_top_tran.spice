* tb_rx_top_tran: transient of the whole receiver rx_top (nis_gm, mixer4, two
* tia, lo_div2 + lo_and4) for the SIR, gain and supply-coupling benches.
* RF: 100 ohm differential generator (50 ohm per side, centre tap floating),
*   wanted tone (EMF EW V peak differential, at FW Hz) plus blocker (EMF EB,
*   at FB Hz); both start at t=0 from the operating point.
* Clock: differential sine at 2 x LO, 50 ohm per side, EMF CKEMF per side.
* Supplies: vdda, vddlo, vddd 1.8 V; a tone of SUPA (V peak) at 1 MHz on vdda
*   and SUPD on vddd (0 for none).
* nis_gm biases: bench currents (IREFID, IVCNL, IVCLIN), as analysis/nis_dc.tcl.
* Writes tran.tsv: time, v(ifip)-v(ifin), v(ifqp)-v(ifqn), i(vdda), i(vddlo),
*   resampled on a uniform grid of TLIN (an integer fraction of the LO period, so
*   LO ripple aliases onto multiples of the LO and not onto the IF tones),
*   from TSTART to TSTOP.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
@CELL:nis_gm@
@CELL:mixer4@
@CELL:tia@
@CELL:lo_div2@
@CELL:lo_and4@
@CELL:rx_top@
VDDA  vdda 0 dc 1.8 sin(1.8 @SUPA@ 1meg 0 0 0)
VSSA  vssa 0 0
VBN   vbn_rf 0 0
VBP   vbp_rf vdda 0
VDDLO vddlo 0 1.8
VSSLO vsslo 0 0
VDDD  vddd 0 dc 1.8 sin(1.8 @SUPD@ 1meg 0 0 0)
VSSD  vssd 0 0
IID   vdda iref_id @IREFID@
ICG   vdda iref_cg 100u
ILS   vdda iref_ls 100u
IVN   vdda ivc_nl @IVCNL@
IVL   vdda ivc_lin @IVCLIN@
* RF generator: half of each tone on each side, antiphase
VWP  ep  w1 dc 0 sin(0 {@EW@/2} @FW@ 0 0 0)
VBLP w1  ct dc 0 sin(0 {@EB@/2} @FB@ 0 0 0)
VWN  en  w2 dc 0 sin(0 {@EW@/2} @FW@ 0 0 180)
VBLN w2  ct dc 0 sin(0 {@EB@/2} @FB@ 0 0 180)
RCT  ct 0 1e9
RSP  ep rfp 50
RSN  en rfn 50
* clock
VGP gp 0 dc 0 sin(0 @CKEMF@ {2*@LO@} 0 0 0)
VGN gn 0 dc 0 sin(0 @CKEMF@ {2*@LO@} 0 0 180)
RGP gp ckp 50
RGN gn ckn 50
X1 rfp rfn ckp ckn ifip ifin ifqp ifqn vdda vssa vbn_rf vbp_rf vddlo vsslo vddd vssd
+ iref_id iref_cg iref_ls ivc_nl ivc_lin rx_top
.control
set wr_singlescale
tran @TMAX@ @TSTOP@ 0 @TMAX@
linearize
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let idda = -i(VDDA)
let idlo = -i(VDDLO)
wrdata @OUT@/tran_raw.tsv vi vq idda idlo
.endc
.end
