* mixer4: 4-phase, 25% duty-cycle passive current-mode mixer (kit nfets only)
*
* The differential RF current of nis_gm (rfp, rfn) is steered in turn into the
* four TIA virtual grounds by the four non-overlapping 25% LO phases of lo_and4:
*   lo0 (0-90 deg):    rfp -> ip, rfn -> in        lo2 (180-270): rfp -> in, rfn -> ip
*   lo1 (90-180 deg):  rfp -> qp, rfn -> qn        lo3 (270-360): rfp -> qn, rfn -> qp
* Each RF node is connected to exactly one I or Q input at a time (25% duty,
* no overlap), so the I and Q TIAs do not load each other (no 50% mixer's
* I/Q crosstalk) and the conversion gain of the current is 2*sqrt(2)/pi per
* channel.
*
* Switch size: each phase drives two switches of W=10 L=0.15 nf=2, i.e. the
* same gate area as the single W=20 L=0.15 nf=4 dummy the LO path was checked
* with (bench/tb_lo_tran.spice), so the lo_and4 drivers see the load they were
* verified with. Ron ~ 150 ohm at Vgs = 0.9 V (source at the 0.9 V TIA
* virtual ground): small against the TIA input impedance at IF, and the RF
* side is a current (nis_gm output impedance >> Ron). Minimum L for the
* lowest Ron x C (gate charge that the LO must move).
*
* Pins
*   rfp rfn          RF current in (nis_gm outp/outn), DC at the TIA virtual ground ~0.9 V
*   ip in qp qn      to the I and Q TIA inputs (virtual grounds)
*   lo0 lo1 lo2 lo3  25% LO phases from lo_and4 (vsslo..vddlo)
*   vbn              body of the switches (p-well; vssa now, the RF deep-n-well p-well in layout)
.subckt mixer4 rfp rfn ip in qp qn lo0 lo1 lo2 lo3 vbn
XS0P rfp lo0 ip vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XS0N rfn lo0 in vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XS1P rfp lo1 qp vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XS1N rfn lo1 qn vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XS2P rfp lo2 in vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XS2N rfn lo2 ip vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XS3P rfp lo3 qn vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XS3N rfn lo3 qp vbn sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
.ends mixer4
