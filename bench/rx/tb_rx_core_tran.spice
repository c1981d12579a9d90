* tb_rx_core_tran: RF transient of the receiver for the SIR, gain and supply
* benches: rx_core (ctrl_dac, nis_gm, mixer4, two tia) with the LO phases either
* ideal bench pulses (LOPATH=ideal) or made by lo_div2 + lo_and4 from a clock at
* 2 x LO (LOPATH=real), wired as in rx_top.
* Bias (BIAS=law): nis_gm's five reference currents, set from the word read
* back after writing it through the register of rx_top (bench/rx/rx_bench.tcl
* write) by the DAC law of spec/ctrl_word.tcl (ctrl_dac's currents against that
* law are the DAC check's business); BIAS=dac: ctrl_dac itself on vdda, its
* bit pins tied to vddd / vssd as the static register holds them (the supply
* benches: the DAC's own path from vdda counts). Word @WORDBITS@.
* SEED: the mismatch seed for LIB=<corner>_mm.
* RF: 100 ohm differential generator (50 ohm per side, centre tap floating),
*   wanted tone (EMF EW V peak differential, at FW Hz) plus blocker (EMF EB,
*   at FB Hz); both start at t=0 from the operating point.
* Supplies: vdda, vddlo, vddd 1.8 V; a tone of SUPA (V peak) at 1 MHz on vdda
*   and SUPD on vddd (0 for none).
* Writes tran_raw.tsv: time, v(ifip)-v(ifin), v(ifqp)-v(ifqn), i(vdda), i(vddlo),
*   igd on a uniform grid of TSAVE (4 x TMAX, 1/16 of the LO period; the step
*   is at most TMAX = 1/64 of the LO period, the stored points interpolated
*   onto the TSAVE grid: .options interp keeps a 20 us run's memory small).
*   NETWR: the nets of bench/rx/rx_bench.tcl slownets written to nets.tsv (long
*   and reference runs: which nets are still moving). ICS: .ic lines of the
*   warm start (spec/warm/*.tcl: the slow nets' settled values). igd is nis_gm's
*   differential output at RF, v(gop) - v(gon) across the mixer's input (the
*   RF save and let lines come from bench/rx/rx_bench.tcl rfprobe), for the
*   cross-check of supp_blk and gss_drop at RF.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
.option seed=@SEED@
.options interp
@CELL:nis_gm@
@CELL:mixer4@
@CELL:tia@
@CELL:rx_core@
@LOCELLS@



VDDA  vdda 0 dc @VDD@ sin(@VDD@ @SUPA@ 1meg 0 0 0)
VSSA  vssa 0 0
VBN   vbn_rf 0 0
VBP   vbp_rf vdda 0
VDDLO vddlo 0 @VDD@
VSSLO vsslo 0 0
VDDD  vddd 0 dc @VDD@ sin(@VDD@ @SUPD@ 1meg 0 0 0)
VSSD  vssd 0 0
@BIASSRC@
* RF generator: half of each tone on each side, antiphase
VWP  ep  w1 dc 0 sin(0 {@EW@/2} @FW@ 0 0 0)
VBLP w1  ct dc 0 sin(0 {@EB@/2} @FB@ 0 0 0)
VWN  en  w2 dc 0 sin(0 {@EW@/2} @FW@ 0 0 180)
VBLN w2  ct dc 0 sin(0 {@EB@/2} @FB@ 0 0 180)
RCT  ct 0 1e9
RSP  ep rfp 50
RSN  en rfn 50
@LOPHASES@
@ICS@
X1 rfp rfn ifip ifin ifqp ifqn lo0 lo1 lo2 lo3
+ iref_id iref_cg iref_ls ivc_nl ivc_lin vdda vssa vbn_rf vbp_rf rx_core
.control
set wr_singlescale
save @SAVES@
tran @TSAVE@ @TSTOP@ 0 @TMAX@
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let idda = -i(VDDA)
let idlo = -i(VDDLO)
@RFLET@
wrdata @OUT@/tran_raw.tsv vi vq idda idlo igd
@NETWR@
.endc
.end
