* lo_and4: four 25% duty-cycle, non-overlapping LO phases from the 50%
* quadrature phases, with drivers for the mixer switch gates (own design).
*
* Supplies: runs from the LO supply vddlo / vsslo only (apart from the RF
* analog supply vdda and from the digital supply). nfet bodies on vsslo, pfet
* bodies on vddlo.
*
* Ports
*   i q ib qb            50% phases at 0, 90, 180, 270 degrees (from lo_div2)
*   lo0 lo1 lo2 lo3      25% phases, high over 0-90, 90-180, 180-270, 270-360
*                        degrees; each drives the gates of one set of mixer
*                        switches
*   vddlo vsslo          LO supply (1.8 V +-5%)
*
* lo_k = phase_k AND phase_k+270deg, built as NOR of the two complements:
*   lo0 = NOR(ib, q)   lo1 = NOR(qb, ib)   lo2 = NOR(i, qb)   lo3 = NOR(q, i)
* then two inverters (the driver, tapered about x3 per stage). All devices are
* 3x the first cut: their delay mismatch is half of the I/Q error budget.
* lo_k rises when its "rise" input falls, through the NOR's series pfets (slow),
* and falls when its "fall" input rises, through one NOR nfet (fast); the fall
* of lo_k and the rise of lo_k+1 come from the two complementary outputs of
* one latch that cross together, so each phase ends before the next begins:
* the 25% phases do not overlap by construction (an overlap would connect the I
* and Q paths of the mixer through two conducting switches).
* The four gates are identical and each latch output drives one "rise" input
* and one "fall" input, so the four paths see the same loads.
* The rise input sits at the pfet next to the output node of the NOR.
*
* Load: bench/lo/tb_lo_tran.spice puts mixer4 itself on the four phases (two
* nfet_01v8_lvt W=60 switches per phase, channels at the 0.9 V TIA input CM).
* Sizes: W, L in um (the kit sets scale=1u); W is total width.
.subckt lo_and4 i q ib qb lo0 lo1 lo2 lo3 vddlo vsslo

* --- lo0 = NOR(ib, q): rise input ib, fall input q ---
XR0P2 m0 q   vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR0P1 n0 ib  m0    vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR0N1 n0 ib  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XR0N2 n0 q   vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XB0P  p0 n0  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB0N  p0 n0  vsslo vsslo sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=3
XD0P  lo0 p0 vddlo vddlo sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XD0N  lo0 p0 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6

* --- lo1 = NOR(qb, ib): rise input qb, fall input ib ---
XR1P2 m1 ib  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR1P1 n1 qb  m1    vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR1N1 n1 qb  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XR1N2 n1 ib  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XB1P  p1 n1  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB1N  p1 n1  vsslo vsslo sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=3
XD1P  lo1 p1 vddlo vddlo sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XD1N  lo1 p1 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6

* --- lo2 = NOR(i, qb): rise input i, fall input qb ---
XR2P2 m2 qb  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR2P1 n2 i   m2    vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR2N1 n2 i   vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XR2N2 n2 qb  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XB2P  p2 n2  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB2N  p2 n2  vsslo vsslo sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=3
XD2P  lo2 p2 vddlo vddlo sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XD2N  lo2 p2 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6

* --- lo3 = NOR(q, i): rise input q, fall input i ---
XR3P2 m3 i   vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR3P1 n3 q   m3    vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR3N1 n3 q   vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XR3N2 n3 i   vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XB3P  p3 n3  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB3N  p3 n3  vsslo vsslo sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=3
XD3P  lo3 p3 vddlo vddlo sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XD3N  lo3 p3 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6
.ends lo_and4
