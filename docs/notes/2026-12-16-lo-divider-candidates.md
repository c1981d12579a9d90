# LO path: the real mixer load on the bench, and two divider topologies tried

Date: 2026-12-16. Issue: 7 (Parasitic extraction and post-layout sign-off).

This is a dated note: its figures may be superseded; the current report is docs/lo.md.

## LO path, 2026-12-16 (late): the real mixer load on the bench; two divider topologies tried, neither committed

Measured with `bench/lo/lo_bench.tcl` (`one`, `sweep`, `mc`), LO 0.9 GHz and
0 dBm unless said; mA is I(vddlo).

### Bench correction (committed): mixer4 itself is the load

`bench/lo/tb_lo_tran.spice` now loads the four phases with an instance of
`cells/mixer4.spice` (`@CELL:mixer4@`, so VIEW=pex takes
`build/pex/mixer4.spice`, with its extracted LO lines), all six channel nodes
on one ideal source at 0.9 V (the TIA input common mode: tia holds its inputs
at vref, and the receiver benches start from 0.9 V), switch bodies at 0 V
(vssa). Before, each phase drove one nfet_01v8 W=120 with source and drain on
vsslo. `lo-pex-mc.*` now also depend on `pex-mixer4` (mk/pex.mk). No limit
changed; the load is what the receiver has.

Committed cells with the corrected bench:

| view | corner | highest LO tried that divides | I/Q at that LO (deg) | I at 0.9 GHz (mA) |
|---|---|---|---|---|
| sch | tt 27 1.8 V | 0.9 | 0.003 | 3.290 (was 3.609 with the old load) |
| sch | ss 85 1.71 V | 0.9 | 0.012 | 3.065 |
| sch | ff -40 1.89 V | 0.9 | 0.003 | 3.512 |
| pex | tt 27 1.8 V | 0.875 (0.9: no; was 0.8 with the old load) | 1.448 (0.85: 1.321, 0.8: 1.042; 5.32 mA at 0.8) | - |
| pex | ss 85 1.71 V | 0.7 (0.75: no; was 0.65) | 0.752 (4.29 mA at 0.7) | - |
| pex | ff -40 1.89 V | 0.9 | 0.910 | 6.392 (was 6.489) |

lo-test (sch, make -j2): passes, 139 s; MC 30 worst 0.379 / 0.543 / 0.273
deg (tt / ss 85 / ff -40). lo-fault (15 s): lo_div_w4, lo_keeper_weak,
lo_nor_weak caught; lo-badin 2 of 2. lo-pex-mc at the three CI corners
(make -j2, layouts and extraction included, 103 s): tt 27 and ss 85 fail
(divider stuck at 0.9 GHz, every sample), ff -40 5 samples worst 1.002 deg
(seed 5, mean +0.741): over the 1 deg limit, where the old load gave 0.844.
Layouts unchanged by this (rebuilt and checked with the corrected bench in
place): lo_div2 and lo_and4 drc(full) 0, LVS unique match with no property
errors; rx_top DRC 0, LVS unique, deep n-well check PASS; layout faults
and4_open, div2_missize (LVS) and and4_spacing (DRC) caught (the three LO
layouts, rx_top and the three faults: 123 s).
So `need quad_phase <c> <t> pex` is met at none of the three CI corners, and
i_lo_ctrl at pex (no `need` line records it; measured by hand above) is
over 4 mA wherever the divider works at 0.9 GHz.

### Hand estimate (analysis/lo_budget.tcl)

I = C V f per rail-to-rail node (gate 1.6 fF/um, drain 1.0 fF/um, wiring C
from the extractions), plus the input stages' static 0.45 mA:

| design | estimate at pex, tt 0.9 GHz | measured |
|---|---|---|
| committed | 6.18 mA | ~6.0 at tt (5.32 at 0.8 GHz), 6.39 at ff -40 |
| candidate e3 below | 4.61 mA | 4.07 at ff -40 1.89 V |
| "floor": one 16 um clock device per latch and clock line, 20 um of gate and 30 fF of wire per latch output | 2.89 mA | - |

The switch gates (4 x 135 fF, 0.875 mA) and the self-biased input stages
(0.45 mA) take 1.32 mA of the 4 mA whatever the divider is. The estimate
runs 10-15 % above the measured figures (the 1.6 fF/um gate figure is high).

### Candidates tried (cells, layouts, DRC 0 and LVS clean each; none committed)

e3: the committed C2MOS stacks at p 10 / n 5 (nf 2, was 15 / 6), the keeper
made one-sided and clocked: a pfet (3 um) holds i high and an nfet (2 um)
holds ib low, each through its own clocked device (4 / 3 um), on only while
the latch holds, so nothing fights the stack; the one-sided keeper is also
the start-up: a symmetric keeper (always on or clocked) left the ring in the
common-mode state (i = ib) from the operating point at sch tt, this one
leaves it in one hold phase (start-up from op, mid, all low, all high all
pass at the three corners at sch). Start-up leakers removed. lo_and4: NAND
(p 8 / n 4) and one driver (p 20 / n 10) instead of NOR and two inverters.
Clock drivers 12 / 4, cross pair 4 / 1.4.
- sch: I/Q 0.017 / 0.008 / 0.016 deg, 2.228 / 2.049 / 2.398 mA (tt / ss 85 /
  ff -40), LO 0.4-0.9 GHz and -10 dBm valid everywhere, overlap -30 to -53 ps.
- pex wiring: latch outputs 27-33 fF in lo_div2 plus 16-26 fF in lo_and4
  (was ~75 fF in total), ck 57 fF.
- pex: tt 0.9 no (lo3 below 90 %), 0.8 GHz 0.057 deg 3.317 mA, 0.7 GHz
  0.461 deg 3.035 mA; ss 85 no at 0.65-0.9; ff -40 0.512 deg 4.066 mA.
- with lo_and4 NAND p 4 / n 5, driver p 22 / n 12: pex tt 0.9 divides,
  0.407 deg, 3.743 mA, but overlap +2.4 ps; ss 85 divides to 0.65 only
  (0.190 deg, 2.647 mA); ff -40 0.341 deg 4.159 mA, overlap +40 ps. NAND
  p 6 / n 4, driver p 20 / n 12: tt phases below 90 %, ff 0.653 deg
  4.095 mA. Between "overlap" and "phase too narrow" there is no room at pex:
  the complement outputs (no keeper pull-up) rise 25 ps later than the true
  ones (single-ended error 6-8 deg at pex against 0.4-0.9 at sch).
- stack p 14 with keepers 5 / 4 (tails 6 / 6): pex tt 0.963 deg 3.988 mA,
  ss no, ff 0.995 deg 4.385 mA. With keepers 3 / 2 at stack p 14 the ff pex
  divider started in a common-mode pattern and never left it.
- Shared clocked tails (one clock device per rail and latch, data devices at
  the outputs): sch I/Q 0.72 deg systematic at tt; per-side tails with the
  data device at the output 0.23 deg; clock device at the output (as
  committed) 0.017 deg. The data-side charge sharing makes latch A and B
  differ; keep the clock device next to the output.

e5: an nfet-clocked latch (data nfets 10 um on a shared clocked tail 16 um,
cross-coupled pfets 5 / 5.5 um: the 10 % larger pfet on the true side is the
start-up asymmetry), no keeper, each clock line on one 16 um nfet. sch tt
0.9 GHz 0.031 deg 2.494 mA, ss 0.137 deg 2.303 mA (with the NAND p 4 / n 5,
driver p 22 / n 12; duty 21.8-23.2 % at tt, overlap -24.6 ps). The rise is
sequential (the pfet turns on only after the other side has fallen), 80 ps
after the fall at sch. pex: wiring 15-18.5 fF per latch output, ck 32.5 fF;
the divider divides at tt 0.9 GHz but lo2 never reaches vdd/2 (the AND of a
late rise and an early fall); ss no; ff 1.583 deg 4.150 mA. Of the ff 4.15 mA,
putting back one schematic cell at a time: sch mixer4 3.98, sch lo_and4 3.71,
sch lo_div2 3.42 (all sch: ~2.65): the extracted junctions and wiring of
lo_div2 cost 0.73 mA, of lo_and4 0.44, mixer4's extracted gates and lines
0.17. Bigger (n 14, tail 20, p 8 / 8.8): tt and ss no, ff 1.422 deg 4.649 mA.

Where this leaves the LO path: at pex the latch outputs carry 100-130 fF
(gates of the next latch and of lo_and4, junctions, 30-50 fF of wire); a
2-series pfet stack of 10 um needs ~150 ps to lift that at tt, against the
278 ps half clock at 0.9 GHz, and ss 85 1.71 V is 1.3-1.4x slower. Making the
stack strong enough loads the clock lines (2 x LO) in proportion, and the
estimate above goes back over 4 mA. What has not been tried: putting the
lo_and4 gates next to the latch they read (no separate input tracks), and
the latch output tracks only over their own latch; junction C in the
schematic (ad/as/pd/ps) so that sch sizing sees it; an input stage that is not
class A at its trip point (0.45 mA of static current).
