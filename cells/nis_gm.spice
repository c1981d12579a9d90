* nis_gm: nonlinear-interference-suppression (NIS) transconductor, sky130A, 1.8 V
*
* Topology (our own, after the thesis's Fig. 5.1/5.2 idea): a differential,
* complementary, folded Gilbert cell.
*  - Common-gate input: a complementary CG stack per side, NMOS MCGN (gate = replica
*    bias iref_cg) above and PMOS MCGP (gate at vssa) below the input pin; the same DC current
*    flows through both, the RF current of the source splits between them, and
*    the input resistance is 1/(gm_n+gm_p) = 50 ohm per side (current reuse).
*  - Folding: the CG drains are the tails of the offset pairs. Top PMOS current
*    sources MTS (Id each) feed nodes stp/stn; whatever the NMOS CG does not take
*    flows through the PMOS offset pairs on stp/stn. Bottom NMOS sources MBS (Id)
*    sink nodes sbp/sbn, fed by the PMOS CG and the NMOS offset pairs. The CG pair
*    thus steers the shared tail current Id between the two halves of each
*    Gilbert quad, as the bottom pair of a Gilbert cell does.
*  - Offsets: the offset-pair gates are DC- and RF-coupled copies of the
*    inputs shifted by +-Vc: ap = rfp - Vc, bp = rfp + Vc, an = rfn - Vc,
*    bn = rfn + Vc. Each shift is a kit poly resistor RLS (2 kohm) from the
*    input with a mirrored current Ivc through it, bypassed by a MIM cap CLS
*    so the shift copies the RF too. DC coupling keeps the static transfer the
*    same transfer the RF sees, so it can be swept with .dc.
*    Pair on stp: outp<-ap, outn<-bn (a 2Vc - x drive); pair on stn:
*    outp<-bp, outn<-an (2Vc + x); the NMOS pairs on sbn/sbp mirror them.
*    Result: f(x) rises with the CG gm around 0, falls steeply through zero
*    near +-2Vc (offset pairs switch), saturates beyond: the zig-zag.
*  - C_M: MIM caps across stp-stn and sbp-sbn (the current-source drains).
*  - Linear mode: Vc negative. The mode is chosen by which reference carries
*    the Vc current: ivc_nl gives +Vc (sinks on ap/an, sources on bp/bn);
*    ivc_lin gives -Vc (the same mirrors swapped). With Vc = -Vlin every pair
*    stays fully switched over the input range, the out-of-phase branches are
*    off and the cell is the plain CG amplifier (output = CG current
*    difference). No switch sits in the RF path.
*
* Pins
*   rfp rfn      RF input, differential, 50 ohm per side, DC set by the cell
*                (about 0.9 V); the off-chip balun's centre tap floats
*   outp outn    differential output current, into the mixer / TIA virtual
*                ground held near VDDA/2
*   vdda vssa    RF analog supply 1.8 V and its ground
*   vbn_rf       body of the RF NMOS (CG, offset pairs): p-well in deep n-well later
*   vbp_rf       body of the RF PMOS (CG, offset pairs): their n-well
*   iref_id      Id reference, current into the pin: Id = 40 x Iref per half-side
*   iref_cg      CG bias reference, current into the pin, 100 uA -> 1 mA per CG stack (x10)
*   ivc_nl       Vc reference (nonlinear mode), current into the pin: Vc = Ivc * 2 kohm
*   ivc_lin      Vc reference (linear mode), current into the pin: Vc = -Ivc * 2 kohm
* Supply current: 2*Id from vdda (the CG stacks and pairs return it through
* the bottom sources), plus the references.

.subckt nis_gm rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg ivc_nl ivc_lin

* --- Id reference and tail current sources (x40) ---
XMRI   iref_id iref_id vssa vssa  sky130_fd_pr__nfet_01v8 W=4   L=0.25 nf=1
XMRIP  pbias   iref_id vssa vssa  sky130_fd_pr__nfet_01v8 W=4   L=0.25 nf=1
XMPD   pbias   pbias   vdda vdda  sky130_fd_pr__pfet_01v8 W=10  L=0.25 nf=2
XMTSP  stp     pbias   vdda vdda  sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=80
XMTSN  stn     pbias   vdda vdda  sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=80
XMBSP  sbp     iref_id vssa vssa  sky130_fd_pr__nfet_01v8 W=160 L=0.25 nf=32
XMBSN  sbn     iref_id vssa vssa  sky130_fd_pr__nfet_01v8 W=160 L=0.25 nf=32

* --- CG bias replica (1:10 of each CG device); the NMOS CG gate is iref_cg ---
XMRCN  iref_cg iref_cg rr   vbn_rf  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 nf=2
XMRCP  vssa    vssa    rr   vbp_rf  sky130_fd_pr__pfet_01v8     W=16 L=0.15 nf=4

* --- complementary CG stacks ---
XMCGNP stp iref_cg rfp vbn_rf  sky130_fd_pr__nfet_01v8_lvt W=80  L=0.15 nf=16
XMCGNN stn iref_cg rfn vbn_rf  sky130_fd_pr__nfet_01v8_lvt W=80  L=0.15 nf=16
XMCGPP sbp vssa    rfp vbp_rf  sky130_fd_pr__pfet_01v8     W=160 L=0.15 nf=32
XMCGPN sbn vssa    rfn vbp_rf  sky130_fd_pr__pfet_01v8     W=160 L=0.15 nf=32

* --- PMOS offset pairs (sources on stp / stn) ---
XMPA1  outp ap stp vbp_rf  sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=32
XMPA2  outn bn stp vbp_rf  sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=32
XMPB1  outp bp stn vbp_rf  sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=32
XMPB2  outn an stn vbp_rf  sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=32
* --- NMOS offset pairs (sources on sbp / sbn) ---
XMNA1  outp bp sbp vbn_rf  sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8
XMNA2  outn an sbp vbn_rf  sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8
XMNB1  outp ap sbn vbn_rf  sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8
XMNB2  outn bn sbn vbn_rf  sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8

* --- compensation caps C_M at the current-source drains ---
XCMT   stp stn  sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCMB   sbp sbn  sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* --- offset level shifters: 2 kohm poly + MIM bypass per shifted copy ---
XRAP   rfp ap vssa  sky130_fd_pr__res_high_po_0p69 l=4.25
XRBP   rfp bp vssa  sky130_fd_pr__res_high_po_0p69 l=4.25
XRAN   rfn an vssa  sky130_fd_pr__res_high_po_0p69 l=4.25
XRBN   rfn bn vssa  sky130_fd_pr__res_high_po_0p69 l=4.25
XCAP   rfp ap  sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCBP   rfp bp  sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCAN   rfn an  sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCBN   rfn bn  sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* --- Vc current mirrors (1:1) ---
* nonlinear: sink Ivc from ap/an (shift down), source Ivc into bp/bn (shift up)
XMVN0  ivc_nl  ivc_nl  vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMVNA  ap      ivc_nl  vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMVNC  an      ivc_nl  vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMVNQ  vpnl    ivc_nl  vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMVP0  vpnl    vpnl    vdda vdda  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMVPB  bp      vpnl    vdda vdda  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMVPD  bn      vpnl    vdda vdda  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
* linear: the same, swapped (Vc negative)
XMLN0  ivc_lin ivc_lin vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMLNB  bp      ivc_lin vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMLND  bn      ivc_lin vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMLNQ  vplin   ivc_lin vssa vssa  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMLP0  vplin   vplin   vdda vdda  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMLPA  ap      vplin   vdda vdda  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMLPC  an      vplin   vdda vdda  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
.ends nis_gm
