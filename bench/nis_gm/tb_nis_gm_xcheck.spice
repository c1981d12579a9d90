* tb_nis_gm_xcheck: second routes to the S11 and NF of bench/nis_gm/tb_nis_gm_ac.spice
* (bench/nis_gm/nis_xcheck.tcl). The circuit is that bench's, line for line, but
* for the source VEP, which also carries a small sine (AE V peak differential
* EMF, +-AE/2 per side), and the temperature of the source resistors RSP/RSN:
* here dtemp=DTSRC = 16.85 - TEMP, which puts their noise at T0 = 290 K.
* (ngspice 45 takes a resistor's temp= as an offset from TNOM, 27 C, for its
* noise: temp=16.85 is 43.85 C = 317 K at every simulation temperature,
* measured 2026-12-16 on a lone resistor; dtemp is relative to the simulation
* temperature, as documented.) bench/nis_gm/nis_xcheck.tcl refuses to run if the
* other lines differ, and checks from the data that the source's noise here is
* that of 290 K. Linear mode unless the settings give the nonlinear Vc current.
*  - NF by the source's share: .noise over the NF bench's grid (NFPTS points,
*    0.4-0.9 GHz) with the per-element spectra (pts_per_summary 1): writes the
*    output noise and the source resistors' parts of it (noise.tsv), and the
*    .ac transfer from the 1 V differential EMF to the output (h.tsv).
*  - S11 by a transient at FRF1, then at FRF2 (alter): the port voltage
*    v(rfp,rfn) and the source current -i(VEP) (out of ep into RSP, as the .ac
*    bench reads it) from TSTARTk to TSTOPk, resampled every TSTEPk
*    (linearize), in tran1.tsv and tran2.tsv.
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
VEP  ep ct dc 0 ac 0.5 sin(0 {@AE@/2} @FRF1@ 0 0 0)
EEN  en ct ep ct -1
RCT  ct 0 1e9 noisy=0
RSP  ep rfp 50 dtemp=@DTSRC@
RSN  en rfn 50 dtemp=@DTSRC@
XSWP outp vdda tiap vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
XSWN outn vdda tian vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
VOP  tiap 0 @VOCM@
VON  tian 0 @VOCM@
HD   nd 0 poly(2) VOP VON 0 1 -1
X1 rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin nis_gm
.control
set wr_singlescale
noise v(nd) VEP lin @NFPTS@ 0.4e9 0.9e9 1
setplot noise1
wrdata @OUT@/noise.tsv onoise_spectrum onoise_rsp onoise_rsn
ac lin @NFPTS@ 0.4e9 0.9e9
let h = abs(v(nd))
wrdata @OUT@/h.tsv h
tran @TSTEP1@ @TSTOP1@ @TSTART1@ @TSTEP1@
let vport = v(rfp) - v(rfn)
let isrc = -i(VEP)
linearize vport isrc
wrdata @OUT@/tran1.tsv vport isrc
alter @VEP[sin] = [ 0 @AEH@ @FRF2@ 0 0 0 ]
tran @TSTEP2@ @TSTOP2@ @TSTART2@ @TSTEP2@
let vport = v(rfp) - v(rfn)
let isrc = -i(VEP)
linearize vport isrc
wrdata @OUT@/tran2.tsv vport isrc
.endc
.end
