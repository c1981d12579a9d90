* tia: differential transimpedance amplifier for one IF channel (I or Q), kit devices only
*
* Two-stage Miller op-amp with output common-mode feedback, RC feedback from kit
* high-resistance poly and MIM caps, and an input common-mode current loop.
*
*  - Transimpedance: Rf = res_high_po_0p69 l=16 (8.3 kohm) per side, Cf = 12.7 pF
*    (MIM 30x30 x7) per side: one IF pole at ~1.5 MHz (Rf raised from 5.2k: the
*    first chain run gave 22.7 dB conversion gain at tt, below the 25 dB limit). The wanted tone at
*    0.7 MHz loses ~0.4 dB; the 10 MHz blocker sits ~16 dB down the response.
*    Differential input current i (into inp, out of inn) gives
*    V(outp) - V(outn) = +i * Rf at low frequency.
*  - Cin: 11 pF across the inputs and 5.5 pF from each to vssa: the RF-rate
*    current of the passive mixer (LO harmonics, the sum products) returns
*    there instead of through the op-amp.
*  - Op-amp: NMOS lvt input pair (the inputs sit at 0.9 V; lvt leaves the tail
*    0.3-0.4 V), PMOS loads set by the CMFB, PMOS common-source output stages
*    (200 uA each) with NMOS sinks, Miller caps with nulling resistors.
*  - Output CMFB: outputs averaged by two xhigh-po resistors, compared with
*    vref = vdda/2 (poly divider) by an NMOS pair whose diode mirrors onto the
*    first-stage loads.
*  - Input CM loop: nis_gm's DC output currents are not balanced (top and
*    bottom tails differ by up to ~0.9 mA at sf/fs). That common-mode current
*    would flow through Rf and move the input (or output) CM by up to 1 V.
*    Here each input gets a fixed PMOS source (~250 uA) and an NMOS sink set by
*    a slow 5-transistor OTA that holds the input CM at vref: range about
*    -250..+250 uA per input, i.e. +-1 mA over the 4 inputs of I and Q.
*    The sinks are degenerated (poly) to keep their noise and the loop gain
*    low; 20 pF on the OTA output makes it the dominant pole (~10 kHz).
*  - Bias: 20 uA from vdda through an xhigh-po resistor into an NMOS diode
*    (nbias); everything is mirrored from it. The bias follows vdda (about
*    1:1 in current), which moves only the common mode.
*
* Pins
*   inp inn      current inputs (virtual grounds, 0.9 V)
*   outp outn    differential voltage output (CM 0.9 V); Rf/Cf from outn to inp
*                and from outp to inn
*   vdda vssa    analog supply
.subckt tia inp inn outp outn vdda vssa

* --- bias ---
XRB   vdda nbias vssa sky130_fd_pr__res_xhigh_po_0p69 l=19
XMNB  nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=1
* vref = vdda / 2
XRV1  vdda vref vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XRV2  vref vssa vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XCV   vref vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2

* --- first stage ---
XMT   tail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=1
XM1   x1n inp tail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4
XM2   x1p inn tail vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4
XMP1  x1n vcmfb vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2
XMP2  x1p vcmfb vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2

* --- output stages: x1p drives outn (fed back to inp), x1n drives outp ---
XMOP  outn x1p vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=1 nf=8
XMON  outn nbias vssa vssa sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
XMOP2 outp x1n vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=1 nf=8
XMON2 outp nbias vssa vssa sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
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
XCF1  inp outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=7
XRF2  inn outp vssa sky130_fd_pr__res_high_po_0p69 l=16
XCF2  inn outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=7
XCIN  inp inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCIP  inp vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3
XCIM  inn vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3

* --- input common-mode current loop ---
XMPB  pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=1
XMNP  pbias nbias vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=1
XMSP1 inp pbias vdda vdda sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9
XMSP2 inn pbias vdda vdda sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9
XRI1  inp vicm vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XRI2  inn vicm vssa sky130_fd_pr__res_xhigh_po_0p69 l=30
XMET  etail nbias vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1
XME1  edia vicm etail vssa sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XME2  vsink vref etail vssa sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XMED  edia edia vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2
XMEM  vsink edia vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2
XCE   vsink vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
XMS1  inp vsink ds1 vssa sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8
XRD1  ds1 vssa vssa sky130_fd_pr__res_high_po_0p69 l=1
XMS2  inn vsink ds2 vssa sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8
XRD2  ds2 vssa vssa sky130_fd_pr__res_high_po_0p69 l=1
.ends tia
