* lo_div2: divide-by-2 quadrature divider of the Ugvane LO path (own design).
*
* Supplies: the whole cell (clock input buffers and both latches) runs from the
* LO supply vddlo / vsslo, apart from the RF analog supply vdda (nis_gm, mixer,
* TIA) and from the digital supply of the control register. Every nfet body is
* on vsslo, every pfet body on vddlo.
*
* Ports
*   ckp ckn   differential clock at twice the LO (0.8 to 1.8 GHz), sine from a
*             50 ohm generator per side; terminated on chip (100 ohm
*             differential) and AC coupled, so the generator needs no DC bias
*   i q ib qb 50% quadrature phases at 0, 90, 180 and 270 degrees
*   vddlo vsslo  LO supply (1.8 V +-5%)
*
* Clock input: MIM coupling caps into self-biased inverters (poly feedback
* resistor): each first stage sits at its own trip point, so its offset does not
* turn into clock duty-cycle error (a 1% clock duty error is a 1.8 degree I/Q
* error in a divide-by-2). Weak cross-coupled inverters after the second stage
* pull the two sides to complementary crossings.
*
* Divider: two static differential latches in a ring with one inversion (the
* crossed wires B->A). Latch A is transparent while ck is high, latch B while
* ckb is high, so B follows A by half a clock period = 90 degrees of LO.
* Each side of a latch is a clocked (C2MOS) inverter from the opposite input;
* weak cross-coupled inverters hold the state while the clocked stages are off
* and force the two outputs to be complementary.
*
* Start-up: the latch pair is symmetric, so its differential state has an
* equilibrium at mid-rail that a noiseless simulator could sit in for ever.
* XLKI and XLKB, two identical minimum nfets held off (gate at vsslo), hang on
* i and ib: the same junction and overlap capacitance on both nodes, but XLKI
* leaks i towards vsslo and XLKB leaks ib towards vddlo. That off-state leakage
* (pA) decides the state without loading one side more than the other. A
* first try with an always-on weak pull-down (W=0.42 L=8) on i alone skewed the
* rise of i by 18 ps (3.4 degrees): do not go back to it.
* The start-up check (bench/lo/lo_bench.tcl) forces i, ib, q, qb to mid-rail, all
* low and all high, and requires clean quadrature after a few LO periods.
*
* Sizing: the quadrature error across Monte Carlo is set by delay mismatch in
* the latches and in lo_and4 about equally; the latch devices are 3x the first
* cut (sigma of the I/Q error went from 0.4 to 0.16 degree at tt, 12 samples),
* pfets about 2.5x nfets in the latches and 3x in the clock path, where a
* rise/fall imbalance turns into clock duty error.
*
* Sizes: W, L in um (the kit sets scale=1u); W is total width.
.subckt lo_div2 ckp ckn i q ib qb vddlo vsslo

* --- clock input: 100 ohm differential termination, AC coupling ---
XRT  ckp ckn sky130_fd_pr__res_generic_po w=4 l=8.3
XCP  ckp ap sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCN  ckn an sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* self-biased first stages (feedback ~51 kohm, xhigh_po; with the 0.8 pF
* coupling cap the bias corner is ~4 MHz, far below the 0.8 GHz clock)
XRFP ap bp vsslo sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRFN an bn vsslo sky130_fd_pr__res_xhigh_po w=0.35 l=7
XM1P bp ap vddlo vddlo sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2
XM1N bp ap vsslo vsslo sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XM2P bn an vddlo vddlo sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2
XM2N bn an vsslo vsslo sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
* second stages
XM3P cp bp vddlo vddlo sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2
XM3N cp bp vsslo vsslo sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XM4P cn bn vddlo vddlo sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2
XM4N cn bn vsslo vsslo sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
* weak cross-coupling cp <-> cn (about 1/4 of the second stage)
XM5P cn cp vddlo vddlo sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XM5N cn cp vsslo vsslo sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XM6P cp cn vddlo vddlo sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
XM6N cp cn vsslo vsslo sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
* clock drivers: ck in phase with ckp, ckb in phase with ckn
XM7P ck  cn vddlo vddlo sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=8
XM7N ck  cn vsslo vsslo sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4
XM8P ckb cp vddlo vddlo sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=8
XM8N ckb cp vsslo vsslo sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4
* cross-coupling ck <-> ckb (about 1/3 of the drivers): makes ck and ckb
* complementary, so their duty errors cancel (measured 0.5 -> 0.3 degree)
XM9P ckb ck vddlo vddlo sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=4
XM9N ckb ck vsslo vsslo sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2
XM10P ck ckb vddlo vddlo sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=4
XM10N ck ckb vsslo vsslo sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2

* --- latch A: transparent while ck high; in: qb (dp), q (dn); out: i, ib ---
* i = clocked inverter of dn = q ... so i follows qb (the ring's inversion)
XAP1 ap1 q   vddlo vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XAP2 i   ckb ap1   vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XAN2 i   ck  an1   vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XAN1 an1 q   vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XAP3 ap3 qb  vddlo vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XAP4 ib  ckb ap3   vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XAN4 ib  ck  an3   vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XAN3 an3 qb  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
* keeper: cross-coupled inverters i <-> ib, about half the strength of the
* clocked stack. It must be this strong: both latches invert the common mode,
* so the ring is a bistable latch for a common-mode state (i=ib low, q=qb
* high) that a weak keeper cannot leave; with keepers 1/3 of this size the
* divider stuck in it at ss 85C 1.71 V.
XAK1 ib i  vddlo vddlo sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=9
XAK2 ib i  vsslo vsslo sky130_fd_pr__nfet_01v8 W=3.78 L=0.15 nf=9
XAK3 i  ib vddlo vddlo sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=9
XAK4 i  ib vsslo vsslo sky130_fd_pr__nfet_01v8 W=3.78 L=0.15 nf=9

* --- latch B: transparent while ckb high; in: i (dp), ib (dn); out: q, qb ---
XBP1 bp1 ib  vddlo vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XBP2 q   ck  bp1   vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XBN2 q   ckb bn1   vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XBN1 bn1 ib  vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XBP3 bp3 i   vddlo vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XBP4 qb  ck  bp3   vddlo sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=6
XBN4 qb  ckb bn3   vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XBN3 bn3 i   vsslo vsslo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3
XBK1 qb q  vddlo vddlo sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=9
XBK2 qb q  vsslo vsslo sky130_fd_pr__nfet_01v8 W=3.78 L=0.15 nf=9
XBK3 q  qb vddlo vddlo sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=9
XBK4 q  qb vsslo vsslo sky130_fd_pr__nfet_01v8 W=3.78 L=0.15 nf=9

* --- start-up: equal capacitance, unequal leakage on i and ib (see header) ---
XLKI i vsslo vsslo vsslo sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XLKB ib vsslo vddlo vsslo sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends lo_div2
