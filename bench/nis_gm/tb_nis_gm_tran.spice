* tb_nis_gm_tran: nis_gm alone at RF with a blocker and a weak wanted tone,
* loaded as the mixer will load it: each output through a kit nfet switch
* (W=WSW nf=NFSW, the planned mixer switch) held on, into the TIA virtual
* ground (bench source at 0.9 V). Tones on a 10 MHz grid, so a window of a
* whole number of 100 ns periods is coherent for both.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
.option seed=@SEED@
@CELL:nis_gm@
VDDA vdda 0 @VDD@
VSSA vssa 0 0
VBN  vbn_rf 0 0
VBP  vbp_rf vdda 0
IID  vdda iref_id @IREFID@
ICG  vdda iref_cg 100u
ILS  vdda iref_ls 100u
IVN  vdda ivc_nl @IVN@
IVL  vdda ivc_lin @IVL@
* source EMF: blocker amplitude AB and wanted AW (V peak, differential EMF), split +-1/2
VEP  ep ct dc 0 sin(0 {@AB@/2} @FB@ 0 0 0)
VWP  ep2 ep dc 0 sin(0 {@AW@/2} @FW@ 0 0 0)
EEN  en ct ep2 ct -1
RCT  ct 0 1e9
RSP  ep2 rfp 50
RSN  en rfn 50
X1 rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin nis_gm
XSWP outp vdda tiap vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
XSWN outn vdda tian vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
VOP  tiap 0 @VOCM@
VON  tian 0 @VOCM@
.control
set wr_singlescale
tran @TSTEP@ @TSTOP@ @TSTART@ @TSTEP@
let iout = i(VOP) - i(VON)
linearize iout
wrdata @OUT@/tran.tsv iout
.endc
.end
