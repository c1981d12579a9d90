* tb_nis_gm_vcsweep: nonlinear-mode DC transfers of nis_gm for a list of Vc
* codes (and one linear-mode transfer), source EMF swept with the 100 ohm
* differential source in the loop. For the code search (analysis/nis_tune.tcl).
.lib @PDKLIB@ @LIB@
.temp @TEMP@
@CELL:nis_gm@
VDDA vdda 0 @VDD@
VSSA vssa 0 0
VBN  vbn_rf 0 0
VBP  vbp_rf vdda 0
IID  vdda iref_id @IREFID@
ICG  vdda iref_cg 100u
ILS  vdda iref_ls 100u
IVN  vdda ivc_nl 0
IVL  vdda ivc_lin @IVCLIN@
VEP  ep ct dc 0
EEN  en ct ep ct -1
RCT  ct 0 1e9
RSP  ep rfp 50
RSN  en rfn 50
* outputs: each through a static mixer switch (the planned mixer4 switch, on)
* into the TIA virtual ground at VOCM
XSWP outp vdda tiap vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
XSWN outn vdda tian vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
VOP  tiap 0 @VOCM@
VON  tian 0 @VOCM@
X1 rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin nis_gm
.control
set wr_singlescale
dc VEP -0.9 0.9 @STEP@
let iout = i(VOP) - i(VON)
wrdata @OUT@/dc_lin.tsv iout
alter IVL dc = 0
foreach ivc @IVCLIST@
  alter IVN dc = $ivc
  dc VEP -0.9 0.9 @STEP@
  let iout = i(VOP) - i(VON)
  wrdata @OUT@/dc_nl_{$ivc}.tsv iout
end
.endc
.end
