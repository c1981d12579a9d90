* tb_nis_gm_ac: input match (S11, 100 ohm differential) and noise figure of nis_gm
* Linear mode unless the settings give the nonlinear Vc current (MODE=nl).
* Outputs held at the TIA common mode by ideal sources (the TIA virtual
* ground); their differential current is read as a voltage by a bench CCVS.
* NF: the source resistors at T0 = 290 K, worst over 0.4-0.9 GHz (issue 14).
.lib @PDKLIB@ @LIB@
.temp @TEMP@
@CELL:nis_gm@
.option seed=@SEED@
.param vdd=@VDD@ vocm=0.9
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VBN  vbn_rf 0 0
VBP  vbp_rf vdda 0
IID  vdda iref_id @IREFID@
ICG  vdda iref_cg 100u
ILS  vdda iref_ls 100u
IVN  vdda ivc_nl @IVN@
IVL  vdda ivc_lin @IVL@
VEP  ep ct dc 0 ac 0.5
EEN  en ct ep ct -1
RCT  ct 0 1e9 noisy=0
* the source resistors at T0 = 290 K (16.85 C), whatever the simulation
* temperature (dtemp: relative to .temp; ngspice 45 reads an instance temp=
* as an offset from TNOM, measured: temp=16.85 gave 317 K at every .temp)
* temperature: NF is referred to a source at the standard temperature
RSP  ep rfp 50 dtemp={16.85-@TEMP@}
RSN  en rfn 50 dtemp={16.85-@TEMP@}
* outputs: each through a static mixer switch (the planned mixer4 switch, on)
* into the TIA virtual ground at VOCM
XSWP outp vdda tiap vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
XSWN outn vdda tian vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
VOP  tiap 0 @VOCM@
VON  tian 0 @VOCM@
HD   nd 0 poly(2) VOP VON 0 1 -1
X1 rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin nis_gm
.control
* the supply current at this operating point (i_rf, the same figure the DC
* bench records; here it also comes out for VIEW=pex, where the DC sweeps are slow)
op
let idd = -i(VDDA)
echo "idd $&idd" > @OUT@/op.txt
ac lin 51 0.4e9 0.9e9
* source EMF is 1 V differential (0.5 per side): input current i(VEP) flows out of ep
let zin = v(rfp,rfn) / (-i(VEP))
let s11 = db(abs((zin - 100) / (zin + 100)))
let gm = abs(v(nd))
wrdata @OUT@/s11.tsv s11 gm
* NF over the band (NFPTS points, 0.4-0.9 GHz), the source at T0 = 290 K:
* F = input-referred noise of the 1 V differential EMF (2 x VEP) over the
* source's own 4 k T0 100 ohm
noise v(nd) VEP lin @NFPTS@ 0.4e9 0.9e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2 / (1.380649e-23 * 290 * 100))
wrdata @OUT@/nf.tsv nf
.endc
.end
