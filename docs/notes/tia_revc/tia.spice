* tia: differential transimpedance amplifier for one IF channel (I or Q), kit devices only
*
* Revision C (issue 45). A two-stage op-amp (complementary input pair, PMOS
* level shifters, class-AB output stages), RC feedback, an output CMFB and an
* input common-mode current loop (OTA + capacitive feed-forward, degenerated
* class-AB sources and sinks). Its own specification is spec/table_tia.tcl;
* the block bench bench/tia/tia_bench.tcl; its figures per corner, seed and
* view, each with its run, are in docs/tia.md.
*
* What changed from revision B, and why (figures: the block bench with the
* mixer's source as the receiver presents it, about 0.5 kohm per input, and
* the blocker's Norton drive per corner; docs/notes/2026-12-20-tia-revc.md):
*  - Input pair complementary: NMOS lvt W=600 L=0.25 and PMOS lvt W=800
*    L=0.5 share one ~250 uA tail per side pair, so both give gm for the same
*    current and no load device adds noise. With a ~1 kohm differential source
*    the op-amp's input voltage noise, not its current noise, set tia_noise
*    (revision B 14.5 pA/rtHz on that source, an NMOS pair with PMOS loads 7.8).
*    The PMOS tail is 70 % fixed (XMPTF, from the filtered pbias) and 30 %
*    set by the output CMFB (XMPT): with the whole tail under the CMFB the
*    output common-mode loop rang at 29 MHz (2.4 kohm input-CM peak).
*  - The first-stage outputs sit near 0.85 V, where both input devices stay
*    saturated, so the output PMOS gates are driven through lvt PMOS source
*    followers (XMF, ~20 uA, body tied to source): the DC path of the op-amp.
*    The output NMOS are AC-coupled from the first stage (XCAB, class AB) with
*    their DC bias from their own diode (XMNB2, ~57 uA standing per side).
*  - Output devices W=150 (PMOS lvt) and W=100 (NMOS), L=0.5: the receiver's
*    0 dBm blocker reaches the TIA as 1.1-1.8 mA peak at 10 MHz (not 0.55), and
*    the outputs must swing nearly rail to rail at ff -40 without compressing
*    the wanted (tia_swing).
*  - Rf l=13.15 (6.7 kohm), Cf 18 MIM units per side (two stacked layers of 9:
*    cap_mim_m3_1 under cap_mim_m3_2), the IF pole at about 0.73 MHz; Cin
*    removed (the 10 MHz input impedance comes from the loop gain with Cf, not
*    from Cin), input shunts as NMOS gate caps.
*  - Input CM loop: the sources lvt W=96 L=0.5 with 1.5 kohm of degeneration
*    and a x24 mirror (diode 36 kohm), the sinks W=16 L=1 with 10 kohm, the
*    error amplifier's tail 48 uA, XCS 3 units, XCE one gate-cap unit:
*    degeneration for noise, and with a ~0.5 kohm source the loop's
*    integration (XCE, XCS at vsink) sets tia_cm_settle.
*  - The input CM sense resistors (XRI) bypassed by small MIMs (XCI): without
*    them the loop rang at about 6 MHz on a 2 kohm source (ss 85: 356 ns,
*    290 ns with them).
*  - The output CMFB's averaging resistors bypassed by small MIMs (XCMF).
*  - Every bias gate behind an RC low-pass: nbias, nbab and pbias (XRPF/XCPF,
*    added: under mismatch pbias's noise and supply ripple reached the output
*    through the PMOS tail).
*
* Pins
*   inp inn      current inputs (virtual grounds, about vdda/2)
*   outp outn    differential voltage output (CM about vdda/2); Rf/Cf from outn
*                to inp and from outp to inn: a current i into inp and out of
*                inn gives V(outp) - V(outn) = +2 i Rf at low frequency
*   vdda vssa    analog supply
.subckt tia inp inn outp outn vdda vssa
* --- bias ---
XRB   vdda nbr vssa sky130_fd_pr__res_xhigh_po_0p69 l=19
XMNB  nbr nbr vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=1
XRNF  nbr nbias vssa sky130_fd_pr__res_xhigh_po_0p69 l=200
XCNF  vssa nbias vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=8
XRB2  vdda nbo vssa sky130_fd_pr__res_xhigh_po_0p69 l=24
XMNB2 nbo nbo vssa vssa sky130_fd_pr__nfet_01v8 W=27 L=0.5 nf=3
XRNF2 nbo nbab vssa sky130_fd_pr__res_xhigh_po_0p69 l=200
XCNF2 vssa nbab vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=4
XMPB  pdi nbias vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=1
XMPD  pdi pdi vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
XRPF  pdi pbr vssa sky130_fd_pr__res_xhigh_po_0p69 l=200
XCPF  vdda pbr vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 m=4
XRV1  vdda vref vssa sky130_fd_pr__res_xhigh_po_0p69 l=150
XRV2  vref vssa vssa sky130_fd_pr__res_xhigh_po_0p69 l=150
XCV   vssa vref vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=20
* --- first stage: complementary input pair ---
XMT   tail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=30 L=1 nf=3
XM1   x1n inp tail vssa sky130_fd_pr__nfet_01v8_lvt W=600 L=0.25 nf=60
XM2   x1p inn tail vssa sky130_fd_pr__nfet_01v8_lvt W=600 L=0.25 nf=60
XMPT  ptail vcmfb vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1
XMPTF ptail pbr vdda vdda sky130_fd_pr__pfet_01v8 W=52 L=1 nf=4
XMP1  x1n inp ptail vdda sky130_fd_pr__pfet_01v8_lvt W=800 L=0.5 nf=80
XMP2  x1p inn ptail vdda sky130_fd_pr__pfet_01v8_lvt W=800 L=0.5 nf=80
* --- level shift (PMOS followers) ---
XMF1  vssa x1p gpn gpn sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2
XMFS1 gpn pbr vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=1
XMF2  vssa x1n gpp gpp sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2
XMFS2 gpp pbr vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=1
* --- output stages ---
XMOP  outn gpn vdda vdda sky130_fd_pr__pfet_01v8_lvt W=150 L=0.5 nf=30
XMON  outn ngn vssa vssa sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20
XCAB1 x1p ngn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCAB1B ngn x1p sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=1
XRAB1 ngn nbab vssa sky130_fd_pr__res_xhigh_po_0p69 l=60
XMOP2 outp gpp vdda vdda sky130_fd_pr__pfet_01v8_lvt W=150 L=0.5 nf=30
XMON2 outp ngp vssa vssa sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20
XCAB2 x1n ngp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCAB2B ngp x1n sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=1
XRAB2 ngp nbab vssa sky130_fd_pr__res_xhigh_po_0p69 l=60
XRZ1  x1p cz1 vssa sky130_fd_pr__res_high_po_0p69 l=2
XCC1  cz1 outn sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRZ2  x1n cz2 vssa sky130_fd_pr__res_high_po_0p69 l=2
XCC2  cz2 outp sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* --- output CMFB ---
XRS1  outp vcms vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XRS2  outn vcms vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XCMF1 outp vcms sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCMF2 outn vcms sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XMCT  ctail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=1
XMC1  vcmfb vcms ctail vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMC2  cdr   vref ctail vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMCD  vcmfb vcmfb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
XMCD2 cdr   cdr   vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
* --- transimpedance feedback ---
XRF1  inp outn vssa sky130_fd_pr__res_high_po_0p69 l=13.15
XCF1  inp outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=9
XCF1B outn inp sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=9
XRF2  inn outp vssa sky130_fd_pr__res_high_po_0p69 l=13.15
XCF2  inn outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=9
XCF2B outp inn sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=9
XCIP  vssa inp vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=6
XCIM  vssa inn vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=6
* --- input common-mode current loop ---
XMSP1 inp psrc sp1 vdda sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=16
XRSP1 vdda sp1 vssa sky130_fd_pr__res_high_po_0p69 l=2.07
XMSP2 inn psrc sp2 vdda sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=16
XRSP2 vdda sp2 vssa sky130_fd_pr__res_high_po_0p69 l=2.07
XRI1  inp vicm vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XRI2  inn vicm vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XCI1  inp vicm sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCI2  inn vicm sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XMET  etail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=1
XME1  edia vicm etail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4
XME2  vsink vref etail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4
XMED  edia edia vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4
XMEM  vsink edia vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4
XCE   vssa vsink vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=1
XCS1  inp vsink sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2
XCS1B vsink inp sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=1
XCS2  inn vsink sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2
XCS2B vsink inn sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=1
XMS1  inp vsink ds1 vssa sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2
XRD1  ds1 vssa vssa sky130_fd_pr__res_high_po_0p69 l=19
XMS2  inn vsink ds2 vssa sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2
XRD2  ds2 vssa vssa sky130_fd_pr__res_high_po_0p69 l=19
XMQ   pq vsink dq vssa sky130_fd_pr__nfet_01v8 W=4 L=1
XRQ   dq vssa vssa sky130_fd_pr__res_high_po_0p69 l=3
XQP1  pq pq vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
XQP2  psrc pq vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
XQR   psrc nbias vssa vssa sky130_fd_pr__nfet_01v8 W=3 L=1
XQD   psrc psrc qd vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XRQD  vdda qd vssa sky130_fd_pr__res_high_po_0p69 l=75.3
.ends tia
