* tb_nis_gm_dc: static V-I transfer of nis_gm, swept in differential source EMF
* RSRC = 50 ohm per side: the 100 ohm differential source in the loop (_emf);
* RSRC = 1 mohm: voltage-driven at the pins (_v). The balun centre tap floats.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
@CELL:nis_gm@
.param vdd=1.8 vocm=0.9 idma=@ID@ vc=@VC@ vclin=0.25 nl=@NL@ rsrc=@RSRC@
.param ivc_nl={nl*vc/2000} ivc_lin={(1-nl)*vclin/2000}
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VBN  vbn_rf 0 0
VBP  vbp_rf vdda 0
IID  vdda iref_id {idma*1e-3/40}
ICG  vdda iref_cg 100u
IVN  vdda ivc_nl {ivc_nl}
IVL  vdda ivc_lin {ivc_lin}
* balun: floating centre tap ct, EMF e split +-e/2
VEP  ep ct dc 0
EEN  en ct ep ct -1
RCT  ct 0 1e9
RSP  ep rfp {rsrc}
RSN  en rfn {rsrc}
* outputs held at the TIA common mode
VOP  outp 0 {vocm}
VON  outn 0 {vocm}
X1 rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg ivc_nl ivc_lin nis_gm
.control
op
let idd = -i(VDDA)
echo "op idd_ma=$&idd" > @OUT@/op.txt
print v(rfp) v(x1.stp) v(x1.sbp) v(x1.ap) v(x1.bp) v(iref_cg) v(x1.rr) v(iref_id) v(x1.pbias) i(VOP) i(VON) idd
dc VEP -0.9 0.9 0.0025

let iout = i(VOP) - i(VON)
let idd = -i(VDDA)
wrdata @OUT@/dc.tsv iout idd
.endc
.end
