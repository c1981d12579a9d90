# The LO handover at the switches' conduction level, and lo_and4 revision B

Date: 2026-12-19. Served issue 35. A dated note: its figures may be superseded;
the current reports are [docs/lo.md](../lo.md) and [docs/rx.md](../rx.md), the
definition is in [docs/definitions.md](../definitions.md) ("LO handover").

## The level

A mixer switch (nfet_01v8_lvt W=60 nf=12) with source and drain at the TIA input
common mode, 0.9 V, body at 0: BSIM4's `vth` at that operating point
(`bench/lo/tb_lo_vth.spice`, the project's ngspice settings, ngbehavior=hsa):

| corner | vth (V) | level (V) | level / supply | channel at the level / at the supply (mS) |
|---|---|---|---|---|
| tt 27, 1.8 V | 0.714 | 1.614 | 0.90 | 2.7 / 18.7 |
| ss 85, 1.71 V | 0.697 | 1.597 | 0.93 | 1.5 / 6.4 |
| ff -40, 1.89 V | 0.731 | 1.631 | 0.86 | 5.1 / 42.0 |
| ss -40, 1.71 V (make only) | 0.809 | 1.709 | 1.00 | - |

(Without ngbehavior=hsa the same model reports vth 0.670 V at tt 27; the
benches all run with hsa, and the conductance the table gives is the same
either way.) At ss -40 with 1.71 V the level sits at the supply: the switches
barely conduct at all there, whatever the LO path does. That corner's divider
does not divide either (make, lo-long; issue 37 on the unmet list).

## Revision A at the level

The landed lo_and4 (make lo-test's sweep, LO 0.9 GHz, this tree with the old
cell): no two switches ever conduct at once, but the gap is 94.1 / 141.8 /
65.0 ps (tt 27 / ss 85 / ff -40). At vdd/2 the same runs show -34.5 / -54.0 /
-21.3 ps, the "overlap" the old check held to 0.

## How much gap gss_drop tolerates

The SIR bench's short form at the table code with ideal LO pulses
(`rx_bench.tcl run ... LOPATH=ideal LOGAP=<s>`: 40 ps edges, each phase
high LOGAP less, so that the gap at the level is LOGAP - 2 (1 - level/vdd)
40 ps: 10.2 ps of LOGAP is a handover at the level at tt 27, 5.3 ps at ss
85). One clone per point (/work/xg), 2026-12-19; lin0, lin_0 and nl_0 each:

| gap at the level (ps) | tt 27 supp_blk / gss_drop (dB) | ss 85 supp_blk / gss_drop (dB) |
|---|---|---|
| -10 (overlap) | 23.06 / 5.37 | - |
| 0 | 23.19 / 5.35 | 22.40 / 7.21 |
| 20 | 23.62 / 5.43 | 22.45 / 7.33 |
| 40 | 24.31 / 5.62 | 22.69 / 7.53 |
| 60 | 25.25 / 6.01 | 22.57 / 7.83 |
| 80 | 26.40 / 6.27 | - |

gss_drop rises slowly for the first 20 ps and then by 0.015-0.02 dB a ps.
0.5 dB over no gap (the share of a receiver row the TIA's rows take) is
reached at 51.8 ps at tt 27 and 52.0 ps at ss 85: lo_gap's limit is 50 ps
(`spec/table_lo.tcl`). The suppression rises with the gap at tt (the blocker
loses more of its nonlinear gain than the wanted), which is no reason for a
gap: gss_drop is the row that fails.

## Sizing (`/work/xs/explore.tcl`, sch, LO 0.9 GHz, nominal)

The knobs, each tried alone and together (W total in um, nf): NOR pfets
(norp), NOR nfets (norn), first inverter (bufp, bufn), driver (drvp, drvn).
Revision A: 12:6 6:3 12:6 3:3 24:12 18:6. The worst overlap is at ff -40 1.89
V, the worst gap at ss 85 1.71 V; their distance (the corner spread) is what a
sizing has to fit inside 0..50 ps:

| sizing (norp norn bufp bufn drvp drvn) | overlap ff -40 | gap ss 85 | gap tt 27 | I(vddlo) ff -40 (mA) |
|---|---|---|---|---|
| revision A | -65.0 | 141.8 | 94.1 | 3.512 |
| 12:6 3:3 6:3 6:3 36:12 9:3 | +48.6 | -39.1 | -46.5 | 3.382 |
| 16:8 3:3 6:3 8:4 40:20 24:8 | +65.6 | -67.9 | -68.3 | 3.761 |
| 12:6 4:2 8:4 6:3 36:12 12:6 | +17.6 | 9.3 | -8.2 | 3.481 |
| 12:6 4:2 12:6 6:3 48:16 24:8 | -2.8 | 37.7 | 16.0 | 3.822 |
| **12:6 4:2 12:6 6:3 40:20 18:6 (revision B)** | **-5.2** | **39.7** | **17.7** | **3.659** |

A heavy skew in the first stages (weak NOR nfets, weak first-inverter pfet)
lines the three corners up (spread 3 ps) but overlaps by 65 ps; at a handover
near 0 the spread is 35-45 ps, because the level sits at 93 % of the supply
at ss and 86 % at ff, and the rising edge's rounded top takes that much
longer to reach it at ss. A stronger driver pfet shrinks it, at the cost of
current (each 8 um of drvp about 0.08 mA at ff). Revision B keeps the
current 0.34 mA under 4 mA at ff -40 and leaves 3.6 ps for the Monte Carlo's
overlap and 5.8 ps for its gap.

Beyond the CI corners (nominal, LO 0.9 GHz; make's lo-long judges them):
sf 85 1.89 V overlaps -0.2 ps (the fast pfet and slow nfet corner), and ff 85
1.89 V draws 4.11 mA (revision A 3.95 mA, already within 0.05 mA of the
limit there).

## Revision B in the receiver

make rx-sir at the CI corners on the real LO path, table codes, one clone
(/work/xr), 2026-12-19; before it, revision A's figures from the clean-clone
make test of b779688 (docs/datasheet.md, 2026-12-18):

| corner | supp_blk (dB) | gss_drop (dB) |
|---|---|---|
| tt 27 | 23.65 (was 27.21) | 5.53 (was 6.48) |
| ss 85 | 22.78 (was 19.44) | 7.46 (was 9.48) |
| ff -40 | 16.51 (was 17.02) | 4.18 (was 4.72) |

gain_lin at tt 27, LO 0.9 GHz: 28.31 dB (was 28.09).
(ss 85 here at revision A's code, vc 41; the code it has now is below.)
i_rf, worst run, ff -40: 10.18 mA (was 10.44), still over 10 mA (issue 36).

## The codes searched again

The nonlinear 0 dBm run of each code, cold short form, gated, against the
table code's linear runs of the section above (`make
rx-tunerun.tt.27.11.37` and the like, one a code: ss 85 in the clone /work/xr, tt 27 and ff -40
in main at 1098bb1, 2026-12-19; the runs 1300-2400 s each on a loaded
8-core machine, 620 k iterations at tt, 720 k at ff). The full table with
revision A's search beside it is in [docs/rx.md](../rx.md) ("Codes"):

| corner | deepest null (code: supp_blk / gss_drop dB) | its neighbours |
|---|---|---|
| tt 27 (id 11) | vc 37: 23.64 / 5.53 | 36: 20.94 / 5.64, 38: 19.62 / 6.03 |
| ss 85 (id 10) | vc 40: 24.77 / 7.36 | 39: 20.92 / 7.32, 41: 22.77 / 7.46 |
| ff -40 (id 13) | vc 34: 16.52 / 4.18 | 33: 15.25 / 3.84, 35: 15.60 / 4.03 |

The null moved one code down at ss 85 (spec/codes.tcl, vc 41 -> 40) and
stayed at tt 27 and ff -40. The span searched was cut to the codes around
revision A's null (tt 34-39, ss 38-45, ff 32-35): revision A's search falls
off on both sides of its null at every corner, and every code measured here
lies on the same slopes.

## make's corners (lo-long)

lo-long's 45 nominal sweeps (15 corners x 1.71 / 1.8 / 1.89 V; LO 0.4, 0.65,
0.9 GHz, the slow edge and the start-ups), in a clone of 1098bb1 on
2026-12-19 (`make lo-l-sweep-tt_27_1.8` and its 44 siblings, then `lo_bench.tcl
report LEN=long`; 20-28 s of ngspice a run), the worst over supplies and
runs of each corner; the checker (`spec_check.tcl bench/lo/plan_long.tcl`)
judged the same records:

| corner | quad_phase (deg) | i_lo_ctrl (mA) | lo_overlap (ps) | lo_gap (ps) |
|---|---|---|---|---|
| tt -40 / 27 / 85 | 0.006 / 0.008 / 0.010 | 3.51 / 3.70 / 3.89 | -10.0 / -8.4 / -6.8 | 49.4 / 34.4 / 27.7 |
| ss -40 / 27 / 85 | no LO at 1.71 V / 0.006 / 0.010 | - / 3.56 / 3.72 | - / -13.7 / -12.4 | - / **50.2** / 39.9 |
| ff -40 / 27 / 85 | 0.006 / 0.008 / 0.009 | 3.66 / 3.89 / **4.11** | -5.2 / -3.5 / -1.7 | 30.8 / 22.7 / 17.8 |
| sf -40 / 27 / 85 | no LO at 1.71 V / 0.009 / 0.009 | - / 3.66 / 3.85 | - / -1.3 / -0.2 | - / 22.3 / 17.7 |
| fs -40 / 27 / 85 | 0.009 / 0.007 / 0.008 | 3.54 / 3.73 / 3.93 | -18.0 / -15.4 / -12.6 | **586.6** / **53.2** / 40.9 |

(bold: over the limit; "no LO": the divider stops at 1.71 V cold, as on
revision A.) No two switches conduct at once at any corner where the divider
divides. The gap fails at
fs -40, where the conduction level (0.9 V plus the kit's threshold there,
0.827 V) is 1.727 V, above the 1.71 V supply, and just fails at fs 27 and ss
27 at 1.71 V; i_lo_ctrl fails at ff 85 at 1.89 V (revision A 3.95 mA). All
of these are on spec/unmet.tcl (issue 37, the LO path at every corner).

lo-long's Monte Carlo (200 samples, seeds 1-200, LO 0.9 GHz; `make
lo-l-mc-tt_27_1.8` and the four others in the same clone, 2026-12-20, 1176-1452 s each) and its
library check (`make lo-l-libcheck`: trimmed against the kit's full library,
I/Q 0.0039 / 0.0039 deg, I(vddlo) 3.4373 / 3.4373 mA):

| corner | quad_phase worst (deg) | overlap worst (ps) | gap worst (ps) |
|---|---|---|---|
| tt 27, 1.8 V | 0.417 (seed 88) | -14.5 (seed 156) | 21.1 (seed 22) |
| ss 85, 1.71 V | 0.570 | -35.1 | 44.2 |
| ff -40, 1.89 V | 0.309 | -3.1 | 7.9 |
| sf 27, 1.8 V | 0.438 | -5.6 | 12.5 |
| fs 27, 1.8 V | 0.406 | -24.3 | 31.1 |

Every sample passes; the checker on lo-long's plan (`spec_check.tcl
bench/lo/plan_long.tcl` over the sweeps' and the Monte Carlo's records): 48
passed, 0 failed, the failures above all on the unmet list.
