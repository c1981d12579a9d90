* tb_rx_top_write: the control word written through the register of the whole
* receiver. rx_top (ctrl_reg, lo_div2, lo_and4, ctrl_dac, nis_gm, mixer4, tia)
* with the RF port at rest (100 ohm differential termination, no tone) and the
* clock held (the LO path static); a reset and one write on sdi/sclk/csn, then
* the run continues until ctrl_dac's input filters (0.46 us) have settled.
* The register view is the library line @DLIB@ (kit transistor netlists of the
* sc_hd cells, or our XSPICE views), the only difference between the views.
* Writes write.tsv at the end of the run: the register outputs (vddd levels)
* and ctrl_dac's regenerated bits (vdda levels), MSB first, and the supply
* currents of vdda and vddd.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
* gmin 1e-10 S (100x the default, 10 Gohm per node): at ff -40 C the operating
* point of the whole chip (register, DACs, LO path, rx_core) failed every
* stepping method at the default and completes with dynamic gmin stepping here
.options gmin=1e-10
@DLIB@
@CELL:ctrl_reg@
@CELL:ctrl_dac@
@CELL:nis_gm@
@CELL:mixer4@
@CELL:tia@
@CELL:lo_div2@
@CELL:lo_and4@
@CELL:rx_core@
@CELL:rx_top@
VDDA  vdda 0 @VDD@
VSSA  vssa 0 0
VBN   vbn_rf 0 0
VBP   vbp_rf vdda 0
VDDLO vddlo 0 @VDD@
VSSLO vsslo 0 0
VDDD  vddd 0 @VDD@
VSSD  vssd 0 0
IB    vdda ibias @IBIAS@
RSP   rfp ct 50
RSN   rfn ct 50
RCT   ct 0 1e9
RGP   ckp 0 50
RGN   ckn 0 50
@STIM@
X1 rfp rfn ckp ckn ifip ifin ifqp ifqn sdi sclk csn rst_n ibias
+ vdda vssa vbn_rf vbp_rf vddlo vsslo vddd vssd rx_top
.control
tran @TSTEP@ @TSTOP@ 0 @TMAXW@
let idda = -i(VDDA)
let iddd = -i(VDDD)
wrdata @OUT@/write.tsv @VREG@ @VDAC@ idda iddd
.endc
.end
