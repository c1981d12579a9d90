# The LO path: lo_div2 and lo_and4 (current report)

Cells `cells/lo_div2.spice` and `cells/lo_and4.spice` (headers: ports,
topology, why each size), layouts `layout/lo_div2.tcl` and
`layout/lo_and4.tcl`. lo_div2's circuit is that of dc82fc0 (2026-12-16);
lo_and4 is revision B (issue 35, 2026-12-19: its NOR nfets, first-inverter
nfet and driver pfet resized for the handover at the switches' conduction
level, layout regenerated from the same `sz` array). The layouts are those of
3f4b86b (each net in one routing channel, stages in clock order) with fcff13f
(sizes in an `sz` array). The sch figures of lo_and4 revision B below come
from `make lo-test` on this tree (2026-12-19); the pex ones from `make
lo-pex-sweep.<c>.<t>` and `lo-pex-mc.<c>.<t>` on it. The way here (per-block
currents, resizings and two divider topologies that were not kept) is in
docs/notes/2026-12-16-lo-pex-current.md,
docs/notes/2026-12-16-lo-divider-candidates.md and, for the handover,
docs/notes/2026-12-19-lo-handover-level.md. The extraction itself:
docs/pex.md. What the LO does to the receiver: docs/rx.md.

## The circuit in short

The whole path runs from its own supply, vddlo / vsslo (1.8 V +-5 %).

- **Clock input (lo_div2).** The clock arrives at twice the LO (0.8-1.8 GHz)
  as a differential sine, terminated on chip (100 ohm) and AC-coupled through
  MIM caps into self-biased inverters. Each first stage sits at its own trip
  point, so its offset does not become clock duty error: 1 % of clock duty is
  1.8 deg of I/Q. Weak cross-coupled inverters after the second stage pull the
  two sides to complementary crossings.
- **Divider (lo_div2).** Two static differential latches form a ring with one
  inversion. Each side is a clocked (C2MOS) inverter, held by weak
  cross-coupled keepers. B follows A by half a clock period: 90 deg of LO.
- **Start-up (lo_div2).** Two identical minimum nfets held off (XLKI,
  XLKB) leak i down and ib up. This breaks the symmetric mid-rail equilibrium
  without loading one side more than the other.
- **Phases (lo_and4).** lo_k = NOR of two complements, then two inverters
  (the switch driver). The fall of lo_k and the rise of lo_k+1 come from the
  two outputs of one latch that cross together, so the handover is set by
  the two paths' delays and edges alone. Revision B (issue 35) skews them so
  that lo_k+1 reaches the switches' conduction level (about 1.6 V, 86-93 %
  of the supply) just after lo_k has left it: no two switches conduct at
  once, and the time neither does stays under lo_gap's 50 ps.
- **Load.** The bench loads the four phases with `cells/mixer4.spice` itself
  (two nfet_01v8_lvt W=60 per phase), channels at the 0.9 V TIA input common
  mode. At VIEW=pex the load is mixer4's extracted netlist.

## Benches, targets and checks

Driver `bench/lo/lo_bench.tcl`, measurements `bench/lo/lo_meas.tcl`, deck
`bench/lo/tb_lo_tran.spice`, plans `bench/lo/plan_test.tcl` and
`bench/lo/plan_long.tcl` (pex rows: `flow/plan_test.tcl`,
`flow/plan_long.tcl`), targets `mk/lo.mk` and `mk/pex.mk`.

| target | what |
|---|---|
| `make lo-test` (make test) | per CI corner (tt 27 1.8 V, ss 85 1.71 V, ff -40 1.89 V): the sweep (LO 0.4 / 0.65 / 0.9 GHz at 0 dBm, the slow edge at -10 dBm, start-up from forced states) and 30 Monte Carlo samples at LO 0.9 GHz |
| `make lo-long` (make) | 5 corners x 3 temperatures x 1.71 / 1.8 / 1.89 V, 200 samples at five corners, the trimmed model library against the kit's full one |
| `make lo-fault`, `make lo-badin` | planted faults lo_div_w4, lo_keeper_weak, lo_nor_weak (`faults/lo_fault.tcl`: patches in `tests/cases/patches/lo_fault/` applied to copies of the cell netlists); a clock out of range and a missing clock must stop the bench |
| `make lo-xfault` | planted errors the cross-checks must catch (phase halved, I/Q swapped, rise for fall, best sample for worst; current halved, its sign, the band's least for its most): patches in `tests/cases/patches/lo_xcheck/` applied to copies of the bench by `faults/lo_xfault.tcl` |
| `make gate-lo` | the checks below just inside and just past their limits on synthetic waveforms (`checks/gate_lo.tcl`, `tests/cases/gate/lo/`) |
| `make lo-pex-sweep.<c>.<t>`, `lo-pex-mc.<c>.<t>` (make test); `-long` (make) | the same at VIEW=pex, 5 Monte Carlo samples (30 in make) |
| `make layout-lo_div2`, `layout-lo_and4`, `pex-lo_div2`, `pex-lo_and4` | DRC, LVS; extraction (capacitance only in lo_div2; R on lo0-lo3 in lo_and4) |

The checks, each of which stops a run (its figures then record as missing;
lo_bench exits 3):

- **Start-up.** Every signal must have both edges in every LO period of the
  measured window after 3 LO periods of settling. The sweep also starts from
  i, ib, q, qb forced to mid-rail, all low and all high.
- **Settledness** (issue 24). The window is cut into parts of whole LO
  periods. Consecutive parts must agree within 0.05 deg of I-to-Q error and
  1 % of I(vddlo). The README gives the largest steps at the CI corners as
  0.0185 deg and 0.032 %.
- **Handover** (issue 35; the rows lo_overlap and lo_gap, `spec/table_lo.tcl`,
  judged by the checker from the records; docs/definitions.md). At the
  switches' conduction level (0.9 V plus the switch threshold at the corner:
  1.614 / 1.597 / 1.631 V at tt 27 / ss 85 / ff -40), every handover of the
  window: no two adjacent switches conduct at once (0 ps), and no switch
  conducts for at most 50 ps. A phase that never reaches the level stops
  the run. The overlap at vdd/2, which this check held to 0 ps until issue
  35, is reported only. Also checked: each edge's period within 2 % and the
  phase order within 1/8 period; every cycle that begins in the window is
  whole (each run goes on one period after its window).
- **Clock range.** LO 0.4-0.9 GHz, -10 to 0 dBm.
- **Cross-checks** (XCHECK, sch). quad_phase is checked against the phase of
  the fitted fundamental (tol 0.1 deg). i_lo_ctrl is checked against C·V·f
  from the netlists, `analysis/lo_budget.tcl` (tol 15 %). Honest differences
  (sch, 2026-12-16, `bench/lo/lo_bench.tcl` header): quad_phase 0.009 /
  0.040 / 0.001 deg nominal and 0.009 / 0.048 / 0.011 deg on the Monte Carlo
  worst; i_lo_ctrl +0.7 / +1.7 / -0.4 % (tt / ss 85 / ff -40).

## Current figures

`make lo-test` and the `lo-pex-*` targets on this tree (lo_and4 revision B,
2026-12-19). quad_phase is the worst over the sweep and the Monte Carlo.
i_lo_ctrl is I(vddlo) at LO 0.9 GHz plus the register's vddd current (1e-6 to
6e-4 mA). lo_overlap and lo_gap are the worst over the sweep's runs (LO 0.4,
0.65, 0.9 GHz, the slow edge) and the 30 Monte Carlo samples (5 at pex).

| row | corner | sch | pex | limit | verdict sch / pex |
|---|---|---|---|---|---|
| quad_phase (deg) | tt 27 1.8 V | 0.359 | missing (divider does not divide at 0.9 GHz) | <= 1 | PASS / FAIL |
| quad_phase (deg) | ss 85 1.71 V | 0.499 | missing (as at tt) | <= 1 | PASS / FAIL |
| quad_phase (deg) | ff -40 1.89 V | 0.265 | 0.676 | <= 1 | PASS / PASS |
| i_lo_ctrl (mA) | tt 27 | 3.438 | missing (lo_check_failed) | <= 4 | PASS / FAIL |
| i_lo_ctrl (mA) | ss 85 | 3.215 | missing (lo_check_failed) | <= 4 | PASS / FAIL |
| i_lo_ctrl (mA) | ff -40 | 3.659 | 6.663 | <= 4 | PASS / FAIL |
| lo_overlap (ps) | tt 27 | -15.5 | missing | <= 0 | PASS / FAIL |
| lo_overlap (ps) | ss 85 | -36.8 | missing | <= 0 | PASS / FAIL |
| lo_overlap (ps) | ff -40 | -3.6 | +5.6 | <= 0 | PASS / FAIL |
| lo_gap (ps) | tt 27 | 21.0 | missing | <= 50 | PASS / FAIL |
| lo_gap (ps) | ss 85 | 44.2 | missing | <= 50 | PASS / FAIL |
| lo_gap (ps) | ff -40 | 7.8 | 26.3 | <= 50 | PASS / PASS |

Nominal runs at LO 0.9 GHz (sch): handover overlap -17.7 / -39.6 / -5.2 ps,
gap 17.7 / 39.7 / 5.4 ps (tt 27 / ss 85 / ff -40); at LO 0.4 GHz -18.0 /
-39.6 / -5.8 ps and 18.3 / 39.9 / 6.4 ps. At vdd/2 the same phases now
overlap by 28 ps (reported only). Rise / fall 46.7 / 33.9 ps at tt (revision
A: 71.8 / 30.8).

At pex (ff -40 1.89 V, LO 0.9 GHz) the four handovers differ: d = -8.4,
-23.2, -17.5 and +2.4 ps (lo0->lo1 .. lo3->lo0). The extracted divider's 50 %
phases are not 50 %: i is high for 161.6 deg of 360 and q rises 1.7 deg early
(the same run), which moves the AND gates' edges apart. That is the extracted
divider (issue 37), not the gates' sizing: on the schematic the four pairs
agree within 0.05 ps.

Monte Carlo at LO 0.9 GHz, same runs, signed I-to-Q error (mean / 3 sigma):
sch, 30 samples each, tt -0.047 / 0.423 deg, ss 85 -0.065 / 0.596, ff -40
-0.031 / 0.303; pex ff -40, 5 samples, -0.016 / 1.404 deg.

The faults lo_div_w4 (now caught by the handover check: lo_gap 63.7 ps),
lo_keeper_weak, lo_nor_weak (lo_overlap 98.9 ps), the bad inputs, the 14
XCHECK planted errors and the gate's cases (128 of 128, FAULT gate_lo_minmax
caught) were run on this tree with `make lo-fault lo-badin lo-xfault
gate-lo`: every one caught.

Other figures of these cells, each with its run:

- **Highest LO that divides at pex** (`lo_bench.tcl one`, 29f0bc7,
  2026-12-16, mixer4 as load): tt 27 0.875 GHz (I/Q 1.448 deg; at 0.8 GHz
  1.042 deg, 5.32 mA); ss 85 1.71 V 0.7 GHz (0.752 deg, 4.29 mA); ff -40
  1.89 V 0.9 GHz (0.910 deg, 6.392 mA). The schematic divides at 0.9 GHz at
  all three: I/Q 0.003 / 0.012 / 0.003 deg, 3.290 / 3.065 / 3.512 mA.
- **Handover of revision A** (the lo_and4 of dc82fc0, make lo-test on this
  tree with that cell, 2026-12-19): gap at the conduction level 94.1 / 141.8
  / 65.0 ps (tt 27 / ss 85 / ff -40, LO 0.9 GHz), no overlap; at vdd/2 the
  same phases crossed 34.5 / 54.0 / 21.3 ps apart, which the old check
  passed. docs/notes/2026-12-19-lo-handover-level.md has the sizings tried.

## What fails, and why

| row | view, corner | value | issue |
|---|---|---|---|
| quad_phase, i_lo_ctrl, lo_overlap, lo_gap | pex tt 27, ss 85 | missing: the extracted divider does not divide at LO 0.9 GHz | 37 |
| i_lo_ctrl | pex ff -40 | 6.663 mA | 37 |
| lo_overlap | pex ff -40 | +5.6 ps (Monte Carlo worst; +2.4 nominal): the extracted divider's skewed 50 % phases (above) | 37 |
| quad_phase, i_lo_ctrl, lo_overlap, lo_gap | sch ss -40, sf -40 (make, lo-long) | missing: no valid LO cold at 1.71 V (at ss -40 the conduction level, 1.709 V, sits at the supply) | 37 |
| lo_gap | sch fs -40, fs 27, ss 27 (make, lo-long's sweeps) | 586.6 / 53.2 / 50.2 ps at 1.71 V (at fs -40 the conduction level, 1.727 V, is above the supply) | 37 |
| i_lo_ctrl | sch ff 85 (make, lo-long's sweeps) | 4.114 mA at 1.89 V (revision A 3.95) | 37 |

lo-long's sweeps on revision B (2026-12-19, a clone of 1098bb1; every corner
in [the handover note](notes/2026-12-19-lo-handover-level.md), "make's
corners"): no overlap at any corner; its 200-sample Monte Carlo at tt 27, ss
85, ff -40, sf 27 and fs 27 passes every sample (worst gap 44.2 ps at ss 85,
worst overlap -3.1 ps at ff -40).

quad_phase at pex ff -40, on the unmet list until now (1.0018 deg, lo_and4
revision A), passes with revision B: 0.676 deg, worst of 5 samples.

**After extraction the divider stops at 0.9 GHz** at tt and ss 85 (issue 37).

- The cause is wiring capacitance on the latch outputs and clock lines, not
  the devices. The extraction without its C lines divides at 0.9 GHz
  (first extraction, docs/notes/2026-12-16-pex-first-extraction.md).
- At pex tt (2026-12-16, evening) ck and ckb are rail to rail. The latch
  output i takes about 190 ps from 0.1 to 1.0 V, against the 278 ps half
  clock period, so the ring falls behind.
- Each latch output carries about 75 fF of wiring: 46.5-56.5 fF inside
  lo_div2 plus 17.2-31.5 fF inside lo_and4, against about 60 fF of gates.
- ss 85 at 1.71 V is 1.3-1.4 times slower again.

**i_lo_ctrl at pex is over 4 mA wherever the divider divides.** The
extracted wiring C and device junctions double the switching current:

- At tt 0.8 GHz (old bench load, 2026-12-16): latches 0.664 -> 1.473 mA and
  clock drivers 0.512 -> 1.064 mA, sch -> pex; total 3.22 -> 5.41 mA.
- The schematic FETs carry no ad/as/pd/ps: the schematic has no junction C.
- Even with every wiring C removed, the extraction drew 3.85 mA at tt and
  4.08 mA at ff -40 (docs/notes/2026-12-16-pex-layouts-mended.md).

**quad_phase at pex ff -40** was 1.002 deg worst of 5 samples with revision
A (mean +0.741 deg, mostly systematic); with revision B it is 0.676 deg
(mean -0.016, 3 sigma 1.404 deg).

An error of this kind was traced on the buffered variants at pex tt
(2026-12-16): ck was high 259.5-262 ps against ckb 272-273 ps, from the input
stages' wiring C (with those C lines taken out: 271.6 / 273.6 ps). Whether
the same cause holds for the committed cells at ff -40 was not measured.

**On the schematic, cold at 1.71 V** (issue 37, the main job's first run on a
clean clone):

ss -40 gives no valid LO at 0.65 and 0.9 GHz and no start-up from the mid,
low or high state; sf -40 at 0.9 GHz has a period of 1164.5 ps (not dividing
by 2); tt -40 at 0.9 GHz does not settle (0.07 deg between parts). make
test's corners never reach cold at low supply, where the latches are slowest.

Tried and not kept (2026-12-16; figures in the two LO notes):

- everything at half size; clocked keepers (i = ib then stays stable at sch);
- a buffered latch and finger compaction (best pex tt 0.566-0.710 deg at
  5.6-5.8 mA; ss 85 never four valid phases);
- a C2MOS divider with one-sided clocked keepers and a NAND/driver lo_and4,
  "e3" (pex tt 0.9 GHz 0.407 deg 3.74 mA, but +2.4 ps overlap; ss 85 only to
  0.65 GHz);
- an nfet-clocked latch, "e5".

None divides with four valid phases at pex tt and ss 85 within 4 mA. Between
"overlap" and "phase too narrow" there was no room at pex.

Not tried yet: lo_and4's gates next to the latch they read; latch output
tracks only over their own latch; junction C in the schematic (ad/as/pd/ps),
so that sizing at sch sees it; an input stage that is not class A at its trip
point (0.45 mA static).

## The hand budget (analysis/lo_budget.tcl)

I = C·V·f for every node that swings rail to rail (gate 1.6 fF/um, drain
1.0 fF/um, wiring C from the 2026-12-16 extractions, switch gates 135 fF per
phase at the 0.9 V channel), plus the input stages' static 0.45 mA.

`tclsh analysis/lo_budget.tcl` prints the following, computed without
simulation (LO 0.9 GHz, 1.8 V):

| design | ck/ckb | latch outputs | switch gates | input stages | total | ff -40 1.89 V (x1.08) |
|---|---|---|---|---|---|---|
| committed, pex wiring | 2 x 171.2 fF, 1.109 mA | 4 x 212.0 fF, 1.374 mA | 0.875 mA | 0.450 mA | 6.176 mA | 6.670 mA |
| candidate e3 | 2 x 137.2 fF, 0.889 mA | 4 x 134.6 fF, 0.872 mA | 0.875 mA | 0.450 mA | 4.606 mA | 4.975 mA |
| floor: one 16 um clock device per latch and line, 20 um gate + 30 fF wire per latch output | 2 x 65.6 fF, 0.425 mA | 4 x 72.0 fF, 0.467 mA | 0.875 mA | 0.450 mA | 2.890 mA | 3.122 mA |

The switch gates and the input stages take 1.32 mA of the 4 mA whatever
the divider is. The estimate ran 10-15 % above the measured pex figures
(~6.0 mA at tt, 6.39 mA at ff -40; e3 4.07 mA at ff -40): the 1.6 fF/um gate
figure is high. At the schematic the same script, from the netlists, gives
3.200 / 3.010 / 3.389 mA at tt / ss / ff: the independent route of the
i_lo_ctrl cross-check. Issue 37 asks for this budget per node before the
next drawing, compared with the extraction after.
