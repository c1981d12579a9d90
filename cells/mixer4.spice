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
* Switch size: nfet_01v8_lvt W=60 L=0.15 nf=12 (Ron about 12 ohm with the
* source at the 0.8 V TIA virtual ground). The nis_gm transfer is judged with
* this switch in series with its output (spec/conventions.tcl): a 150 ohm
* switch (the first cut, W=10) let the output swing push the offset pairs out
* of saturation, and the G_SS drop at tt grew from 6 to more than 9 dB
* (analysis/nis_tune.tcl with WSW). Each phase drives two switches, 120 um of
* gate; the LO path is checked with that load (bench/lo/tb_lo_tran.spice).
*
* Pins
*   rfp rfn          RF current in (nis_gm outp/outn), DC at the TIA virtual ground ~0.9 V
*   ip in qp qn      to the I and Q TIA inputs (virtual grounds)
*   lo0 lo1 lo2 lo3  25% LO phases from lo_and4 (vsslo..vddlo)
*   vbn              body of the switches: the substrate (p-tap rings of layout/mixer4.tcl,
*                    no deep n-well pocket); vssa at the top level
.subckt mixer4 rfp rfn ip in qp qn lo0 lo1 lo2 lo3 vbn
XS0P rfp lo0 ip vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
XS0N rfn lo0 in vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
XS1P rfp lo1 qp vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
XS1N rfn lo1 qn vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
XS2P rfp lo2 in vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
XS2N rfn lo2 ip vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
XS3P rfp lo3 qn vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
XS3N rfn lo3 qp vbn sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12
.ends mixer4
