* tia: differential transimpedance amplifier for one IF channel (I or Q), kit devices only
*
* Two-stage Miller op-amp with class-AB output stages and output common-mode
* feedback, RC feedback from kit high-resistance poly and MIM caps, and an
* input common-mode current loop (PI: OTA + capacitive feed-forward, class-AB
* sources and sinks; revision B).
* Every bias gate sits behind an RC low-pass, so at 1 MHz the bias currents do
* not follow vdda.
*
*  - Transimpedance: Rf = res_high_po_0p69 l=16 (8.3 kohm) per side, Cf = MIM
*    30x30 x11 per side (~20 pF): one IF pole at ~1 MHz. A current i into inp
*    and out of inn gives V(outp) - V(outn) = +2 i Rf at low frequency.
*  - Cin: MIM 30x30 x30 across the inputs (~54 pF) and x3 from each input to
*    vssa; the 18 pF CM feed-forward caps (below) add ~9 pF across the inputs.
*    The RF-rate mixer current and part of the 10 MHz blocker return there
*    instead of through the op-amp.
*  - Its own specification (spec/table_tia.tcl) and block bench
*    (bench/tia/tia_bench.tcl, make tia-test, issue 33): the figures per
*    corner, seed and view are in docs/tia.md and docs/datasheet.md, each
*    with its run. The gain, blocker and supply-rejection figures this header
*    gave until then were of revision A's input loop and are gone; the
*    receiver's own figures are in docs/rx.md.
*  - Op-amp: NMOS lvt input pair (inputs at 0.9 V), PMOS loads set by the
*    CMFB, PMOS common-source output stages (~180 uA each at tt). The NMOS sink
*    of each output stage is driven from the same first-stage node as its PMOS,
*    through a 2 x MIM 30x30 coupling cap, with its DC gate bias (nbab) through
*    xhigh_po l=60: push-pull at IF, so the ~0.35 mA blocker current does not
*    slew a class-A sink (the wanted's drop under the blocker's current is
*    the row tia_swing). Miller caps with nulling resistors.
*  - Output CMFB: outputs averaged by two xhigh-po resistors, compared with
*    vref by an NMOS pair whose diode mirrors onto the first-stage loads.
*  - Input CM loop (revision B, issue 31): nis_gm's DC output currents are
*    not balanced; each TIA input has to source a net current into the mixer
*    that differs by corner and by blocker (about +130 uA at tt 27 nonlinear,
*    +270 uA linear with the 0 dBm blocker, about -90 uA at fs 27 and more
*    than +370 uA at sf 27). Revision A held the inputs with a fixed PMOS
*    source (~370 uA) and NMOS sinks set by a 5-transistor OTA with a 2.5 uA
*    tail: the loop took ~4 us (time constant) to settle and ran out of range
*    at ss 85 with the blocker (inputs at 0.77 V). Revision B:
*    - a faster error amplifier: the same 5-transistor OTA (vicm against vref,
*      output vsink) with a 120 uA tail (XMET W=12 from nbias) and W=20 L=1
*      devices, so that neither slewing nor its integration rate is slow;
*    - class AB: vsink sets the NMOS sinks (XMS, W=48 L=1, 0.6 um of high-po
*      degeneration) and, through XMQ -> XQP1/XQP2 -> the diode XQD, which
*      carries I_r - I_q (I_r = 60 uA from XQR), the PMOS sources (XMSP,
*      W=96 L=1, x12 of XQD) the other way: the net current into each input
*      spans about -600 to +550 uA at every corner (+500 uA at ss -40 at
*      1.71 V), where the fixed source allowed -90 .. +370;
*    - the 18 pF MIM from each input to vsink (XCS) kept: the proportional
*      path (the sinks and sources follow the input CM directly at IF); the
*      OTA's integration onto vsink is the integral path; XCE 1 unit.
*    The loop's step at the 15 corners and four loads: docs/tia.md (make
*    tia-cm-step); its settling is a row of the TIA's own specification
*    (tia_cm_settle).
*  - Bias: 20 uA from vdda through an xhigh-po resistor into an NMOS diode
*    (nbr). nbias (first-stage tail, CMFB tail, OTA tail) and nbab (class-AB
*    gates) are copies of nbr through xhigh_po l=200 and NMOS gate caps to vssa;
*    (revision A's pbias branch, 40 uA, for the fixed CM sources, is gone: the
*    sources' gate is now the loop's psrc); vref = vdda/2 from an xhigh_po l=150 divider with an
*    NMOS gate cap. The currents still follow vdda at DC (~1:1), not at 1 MHz.
*    (A beta multiplier was tried first: with these sizes its PMOS gate-source
*    voltage moved 0.5 V per V of vdda even at DC, so it was dropped.)
*
* Pins
*   inp inn      current inputs (virtual grounds, 0.9 V)
*   outp outn    differential voltage output (CM 0.9 V); Rf/Cf from outn to inp
*                and from outp to inn
*   vdda vssa    analog supply
.subckt tia inp inn outp outn vdda vssa

* --- bias ---
XRB   vdda nbr vssa sky130_fd_pr__res_xhigh_po_0p69 l=19
XMNB  nbr nbr vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=1
XRNF  nbr nbias vssa sky130_fd_pr__res_xhigh_po_0p69 l=200
XCNF  vssa nbias vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=8
XRNF2 nbr nbab vssa sky130_fd_pr__res_xhigh_po_0p69 l=200
XCNF2 vssa nbab vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=4
* vref = vdda / 2, filtered
XRV1  vdda vref vssa sky130_fd_pr__res_xhigh_po_0p69 l=150
XRV2  vref vssa vssa sky130_fd_pr__res_xhigh_po_0p69 l=150
XCV   vssa vref vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 m=20

* --- first stage ---
XMT   tail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=1
XM1   x1n inp tail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4
XM2   x1p inn tail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4
XMP1  x1n vcmfb vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2
XMP2  x1p vcmfb vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2

* --- output stages: x1p drives outn (fed back to inp), x1n drives outp ---
XMOP  outn x1p vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=1 nf=8
XMON  outn ngn vssa vssa sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
XCAB1 x1p ngn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2
XRAB1 ngn nbab vssa sky130_fd_pr__res_xhigh_po_0p69 l=60
XMOP2 outp x1n vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=1 nf=8
XMON2 outp ngp vssa vssa sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
XCAB2 x1n ngp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2
XRAB2 ngp nbab vssa sky130_fd_pr__res_xhigh_po_0p69 l=60
XRZ1  x1p cz1 vssa sky130_fd_pr__res_high_po_0p69 l=2
XCC1  cz1 outn sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRZ2  x1n cz2 vssa sky130_fd_pr__res_high_po_0p69 l=2
XCC2  cz2 outp sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* --- output CMFB ---
XRS1  outp vcms vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XRS2  outn vcms vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XMCT  ctail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=1
XMC1  vcmfb vcms ctail vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMC2  cdr   vref ctail vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMCD  vcmfb vcmfb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
XMCD2 cdr   cdr   vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1

* --- transimpedance feedback ---
XRF1  inp outn vssa sky130_fd_pr__res_high_po_0p69 l=16
XCF1  inp outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
XRF2  inn outp vssa sky130_fd_pr__res_high_po_0p69 l=16
XCF2  inn outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
XCIN  inp inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=30
XCIP  inp vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3
XCIM  inn vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3

* --- input common-mode current loop (rev B) ---
XMSP1 inp psrc vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=16
XMSP2 inn psrc vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=16
XRI1  inp vicm vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XRI2  inn vicm vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XMET  etail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2
XME1  edia vicm etail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4
XME2  vsink vref etail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4
XMED  edia edia vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4
XMEM  vsink edia vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4
XCE   vsink vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCS1  inp vsink sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10
XCS2  inn vsink sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10
XMS1  inp vsink ds1 vssa sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8
XRD1  ds1 vssa vssa sky130_fd_pr__res_high_po_0p69 l=0.6
XMS2  inn vsink ds2 vssa sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8
XRD2  ds2 vssa vssa sky130_fd_pr__res_high_po_0p69 l=0.6
* class AB: the sources follow vsink the other way
XMQ   pq vsink dq vssa sky130_fd_pr__nfet_01v8 W=4 L=1
XRQ   dq vssa vssa sky130_fd_pr__res_high_po_0p69 l=3
XQP1  pq pq vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
XQP2  psrc pq vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1
XQR   psrc nbias vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=1
XQD   psrc psrc vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1
.ends tia
