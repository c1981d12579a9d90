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
* then two inverters (the driver). The delay mismatch of the devices is half
* of the I/Q error budget.
* lo_k rises when its "rise" input falls, through the NOR's series pfets, and
* falls when its "fall" input rises, through one NOR nfet; the fall of lo_k and
* the rise of lo_k+1 come from the two complementary outputs of one latch that
* cross together, so the handover between them is set by the two paths'
* delays and edges alone.
* The handover (issue 35, revision B of this cell): a mixer switch conducts
* once its gate is a threshold above the TIA input common mode, about
* 1.6 V, the top 10-15 % of the swing (spec/table_lo.tcl). Two adjacent
* switches must never conduct at once (lo_overlap <= 0 ps: that shorts the I
* and Q paths), and the time neither does leaves nis_gm's outputs with no
* path (lo_gap). Revision A made each phase fall before the next rose at
* vdd/2: at the conduction level that left 94 / 141 / 65 ps with no switch on
* (tt 27 / ss 85 / ff -40, LO 0.9 GHz). Revision B skews the two paths and
* sharpens the rise so that the handover sits just below the conduction level:
*   NOR nfets W 6 -> 4 (the fall path's first stage slower),
*   first inverter nfet W 3 -> 6 (the rise path's second stage faster),
*   driver pfet W 24 -> 40 (the rise faster, its top less rounded: the corner
*     spread of the handover, set by how far below vdd the level sits, 93 % at
*     ss 1.71 V and 86 % at ff 1.89 V, shrinks with it).
* Measured (sch, lo_bench sweep and 30-sample Monte Carlo at LO 0.9 GHz,
* 2026-12-19, docs/lo.md): largest overlap -17.7 / -39.6 / -5.2 ps nominal and
* -15.5 / -36.8 / -3.6 ps over the samples; largest gap 17.7 / 39.7 / 5.4 ps
* nominal, 21.0 / 44.2 / 7.8 ps over the samples (tt 27 / ss 85 / ff -40).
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
XR0N1 n0 ib  vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XR0N2 n0 q   vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XB0P  p0 n0  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB0N  p0 n0  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XD0P  lo0 p0 vddlo vddlo sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=20
XD0N  lo0 p0 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6

* --- lo1 = NOR(qb, ib): rise input qb, fall input ib ---
XR1P2 m1 ib  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR1P1 n1 qb  m1    vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR1N1 n1 qb  vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XR1N2 n1 ib  vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XB1P  p1 n1  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB1N  p1 n1  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XD1P  lo1 p1 vddlo vddlo sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=20
XD1N  lo1 p1 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6

* --- lo2 = NOR(i, qb): rise input i, fall input qb ---
XR2P2 m2 qb  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR2P1 n2 i   m2    vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR2N1 n2 i   vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XR2N2 n2 qb  vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XB2P  p2 n2  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB2N  p2 n2  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XD2P  lo2 p2 vddlo vddlo sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=20
XD2N  lo2 p2 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6

* --- lo3 = NOR(q, i): rise input q, fall input i ---
XR3P2 m3 i   vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR3P1 n3 q   m3    vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XR3N1 n3 q   vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XR3N2 n3 i   vsslo vsslo sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XB3P  p3 n3  vddlo vddlo sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XB3N  p3 n3  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XD3P  lo3 p3 vddlo vddlo sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=20
XD3N  lo3 p3 vsslo vsslo sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6
.ends lo_and4
