# nis_gm: the NIS transconductor (current report)

The cell is `cells/nis_gm.spice` (header: pins, topology, modes, why each
size), its layout `layout/nis_gm.tcl`. The circuit is the one of 6625b46
(2026-12-16: bottom tail degeneration halved, the level shifts dp and dn
kept); the layout is that of 3333b74 (RF devices next to the pins, the input
and tail nodes on 2 um metal3 bars) with d2dc2e1 (the replica's deep n-well
pocket, for rx_top's LVS). The table figures below come from the clean-clone
`make test` of 749134a (2026-12-18; `docs/datasheet.md`). Any other figure
names the run that made it. What fails is on the unmet list
(`spec/unmet.tcl`) with its issue; nothing is left out of a plan.

The way here (variants, figures of earlier cells) is in dated notes:
docs/notes/2026-12-16-milestone1.md (the milestone report as it stood),
docs/notes/2026-12-16-hot-corner-gss.md (the change to the current cell),
docs/notes/2026-12-16-pex-first-extraction.md,
docs/notes/2026-12-16-pex-layouts-mended.md and
docs/notes/2026-12-16-nf-pex-sd.md (the cell after extraction). The receiver
around it: docs/rx.md; the TIA it drives: docs/tia.md; the words that set Vc
and Id: docs/ctrl.md; the extraction: docs/pex.md.

## The circuit in short

A differential, complementary, folded Gilbert cell: our own drawing of the
idea of Fig. 5.2 of *Interference Suppression Techniques for RF Receivers*
(K. Ying, 2021, section 5.2.1).

- Input: per side a complementary common-gate stack (NMOS lvt above, PMOS lvt
  below the pin, one DC current of 1 mA through both). Rin = 1/(gm_n + gm_p)
  gives 50 ohm with current reuse.
- Folding: the CG drains are the tails of four offset pairs (PMOS on stp/stn,
  NMOS on sbp/sbn), fed by resistor-degenerated tail sources of Id each. The
  CG pair steers Id between the halves of each Gilbert quad.
- Offsets: each pair gate is a DC- and RF-coupled copy of an input, shifted
  by +-Vc and by a fixed headroom shift (dp down for the PMOS pairs, dn up for
  the NMOS pairs). Each shift is a 4 kohm kit poly resistor carrying a
  mirrored current, bypassed by a MIM cap. The static transfer that `.dc`
  sweeps is therefore the transfer the RF sees, up to the delays.
- Gate delay: a 290 ohm kit resistor in series with each pair gate delays
  the gate drive by about the delay of the CG current through the tail node.
  Without it the suppression at 0.79 GHz was 12.6 dB; with it, 22.6 dB (tt).
  The residual delay was about 47 ps (docs/notes/2026-12-16-milestone1.md).
- Linear mode: Vc = -0.30 V (the same mirrors, swapped). Every pair stays
  switched and the cell is the plain CG amplifier.
- Bottom tail degeneration: generic poly l 15 (it was 30 in the first cell).
  This gives the sinks headroom at the hot corners and costs NF (below).

Codes: `spec/codes.tcl` (Vc 5 mV per LSB, Id 0.25 mA per LSB; word format
`spec/ctrl_word.tcl`). The DC table there was found by `make tune` on this
cell. The receiver's own words (rx_table) were found end to end (docs/rx.md).

## Benches and targets

Drivers and decks in `bench/nis_gm/`, plans `bench/nis_gm/plan_test.tcl`
(make test) and `bench/nis_gm/plan_long.tcl` (make); the pex rows in
`flow/plan_test.tcl` and `flow/plan_long.tcl`; targets in `mk/nis.mk` and
`mk/pex.mk`. Each bench loads each output with the mixer4 switch in series
with the TIA virtual ground (`spec/conventions.tcl`).

| target | what | driver, deck |
|---|---|---|
| `make nis-dc.<c>.<t>` | DC transfer in both modes, source in the loop; Fourier G_LS / G_SS; predicted supp_blk, gss_drop (PREDICT lines); i_rf; shape checks (zig-zag with 3 zero crossings, monotonic linear mode) | `bench/nis_gm/nis_dc.tcl`, `bench/nis_gm/tb_nis_gm_dc.spice` |
| `make nis-ac.<c>.<t>` | s11 (worst 0.4-0.9 GHz, linear mode; nonlinear printed), nf_gm (worst over the band, source at 290 K), i_rf at the operating point | `bench/nis_gm/nis_ac.tcl`, `bench/nis_gm/tb_nis_gm_ac.spice` |
| `make nis-mc` | 20 fixed tt_mm seeds of the DC transfer (200 in make) | `bench/nis_gm/nis_dc.tcl` |
| `make nis-xcheck` (`-qs`, `-rf`) | transient at tt 27: quasi-static (90 MHz blocker) within 6 dB (supp) and 1.5 dB (gss_drop) of the prediction; at 0.79 GHz the 20 dB limit | `bench/nis_gm/nis_tran.tcl`, `bench/nis_gm/tb_nis_gm_tran.spice` |
| `make nis-xcheck-ac.<c>.<t>` | s11 by a transient at 0.65 GHz and at the worst-S11 frequency (tol 0.05 dB); nf_gm from the source resistors' share of the output noise (tol 0.005 dB) | `bench/nis_gm/nis_xcheck.tcl`, `bench/nis_gm/tb_nis_gm_xcheck.spice` |
| `make nis-xfault` | planted errors in the reported S11 and NF that the XCHECK records must catch: patches applied to a copy of `bench/nis_gm/nis_xcheck.tcl`, records recomputed from the saved data | `faults/nis_xfault.tcl`, `tests/cases/patches/nis_xcheck/` |
| `make nis-fault`, `make nis-halfpair` | planted faults offset_half and halfpair on a copy of the cell | `faults/nis_fault.tcl` |
| `make tune` | code search at every corner (prints the lines of `spec/codes.tcl`) | `analysis/nis_tune.tcl`, `bench/nis_gm/tb_nis_gm_vcsweep.spice` |
| `make nis-noise.<c>.<t>`, `nis-noise-pex.<c>.<t>` | per-device shares of the output noise, with a hand check | `analysis/nis_noise.tcl` |
| `make nis-pex-sd` | S/D resistance of a test finger: model against extraction | `analysis/nis_pex_sd.tcl` |
| `make nis-ac-pex.<c>.<t>`, `nis-dc-pex.<c>.<t>`, `nis-ac-pex-long.<c>.<t>` | the same benches at VIEW=pex (nis-dc-pex only in make: minutes a corner) | as above |
| `make fourier-selftest` | the Fourier analysis on transfers with known answers | `checks/fourier_selftest.tcl`, `analysis/fourier.tcl` |
| `make layout-nis_gm`, `make pex-nis_gm` | DRC, LVS, deep n-well; extraction | `flow/layout_check.tcl`, `flow/pex.tcl` |

make test runs nis-dc, nis-ac, nis-xcheck-ac and nis-ac-pex at tt 27, ss 85
and ff -40 (each at its corner's supply: 1.8, 1.71, 1.89 V), nis-mc,
nis-xcheck-qs/-rf at tt 27, fourier-selftest, nis-fault and nis-xfault.
make adds the 15 corners (nis-long, nis-ac-pex-long) and nis-dc-pex at the
CI corners. Records: `build/meas/<test|long>/nis_*.meas`, transfers in
`build/dc/`, .ac and NF tables in `build/ac/`.

## Current figures

### The table rows (make test of 749134a, 2026-12-18)

| row | corner | sch | pex | limit | verdict sch / pex | where the figure comes from |
|---|---|---|---|---|---|---|
| s11 (dB) | tt 27 | -16.91 | -12.49 | < -10 | PASS / PASS | worst of nis-ac and the receiver's small-signal bench (pex: nis-ac-pex and rx-ac-pex) |
| s11 (dB) | ss 85 | -16.63 | -12.06 | < -10 | PASS / PASS | as above |
| s11 (dB) | ff -40 | -16.84 | -12.62 | < -10 | PASS / PASS | as above |
| nf_gm (dB) | tt 27 | 8.11 | 9.74 | <= 8 | FAIL / FAIL | nis-ac / nis-ac-pex, linear mode, worst at 0.9 GHz |
| nf_gm (dB) | ss 85 | 8.808 | 10.99 | <= 8 | FAIL / FAIL | as above |
| nf_gm (dB) | ff -40 | 7.058 | 8.278 | <= 8 | PASS / FAIL | as above |
| i_rf (mA) | tt 27 | 9.206 | 8.943 | <= 10 | PASS / PASS | worst of nis_gm's benches and the receiver's (VDDA feeds nis_gm and the TIAs) |
| i_rf (mA) | ss 85 | 8.536 | 8.339 | <= 10 | PASS / PASS | as above |
| i_rf (mA) | ff -40 | 10.44 | 9.868 | <= 10 | FAIL / PASS | sch: the receiver's linear run with the blocker (spec/unmet.tcl) |
| supp_blk (dB) | tt_mm 27 | 22.39 worst of 20 (mean 31.2, sigma 6.72) | - | >= 20 | PASS | nis-mc: nis_gm's DC transfer (source=analysis) |
| gss_drop (dB) | tt_mm 27 | 5.464 worst of 20 (mean 4.4, sigma 0.318) | - | <= 6 | PASS | nis-mc, as above |

NF in nonlinear mode with no blocker, printed beside it in the same run:
12.93 / 16.36 / 11.20 dB (sch) and 15.22 / 18.70 / 13.26 dB (pex) at tt 27 /
ss 85 / ff -40.

The receiver's end-to-end rows at the CI corners come from the receiver's
SIR bench, not from nis_gm alone: supp_blk 27.21 / 19.44 / 17.02 dB and
gss_drop 6.482 / 9.477 / 4.718 dB at tt 27 / ss 85 / ff -40 in the same run
(lo_and4 revision A); on lo_and4 revision B (issue 35; the clean-clone make
test of 9eb69c9, 2026-12-20) 23.65 / 24.77 / 16.51 and 5.53 / 7.36 / 4.18 dB,
ss 85 at its new code (docs/rx.md, "Figures"). The tt_mm lines above are the DC transfer of nis_gm alone.
Issue 36 holds that they cannot stand for the receiver's rows, and wants
Monte Carlo lines from the end-to-end bench instead.

### Other figures of this cell, each with its run

- DC prediction at every corner (`make tune` on this cell, 2026-12-16; 0 dBm,
  source in the loop, mixer-switch load; the codes of `spec/codes.tcl`).
  gss_drop meets 6 dB at 12 of 15 corners: it misses at tt 85 (6.86), ff 85
  (8.46) and fs 85 (6.07 dB). supp_blk is 26.6-34.2 dB everywhere. At the CI
  corners: tt 27 32.3 / 4.27 dB, ss 85 27.8 / 5.19 dB, ff -40 27.8 / 2.47 dB.
  The full table is in docs/notes/2026-12-16-hot-corner-gss.md. In make,
  issue 36 reports that this cell's DC transfer fails at ss -40, ss 27 and
  four hot corners.
- DC prediction at pex, S/D-corrected extraction (`make nis-dc-pex.<c>.<t>`,
  2026-12-16). supp_blk / gss_drop / i_rf / G_lin: tt 27 36.2 dB / 4.32 dB /
  6.38 mA / 9.34 mS; ss 85 27.5 / 5.36 dB / 6.14 mA; ff -40 31.4 / 2.46 dB /
  7.11 mA. The extraction before the S/D correction had the zig-zag back
  with 3 zero crossings at every CI corner
  (docs/notes/2026-12-16-pex-layouts-mended.md).
- nis_gm alone at RF (bench/nis_gm/nis_tran.tcl, 0 dBm blocker at 790 MHz).
  - On this cell, 2026-12-16, at the DC codes: 24.5 dB at tt 27 (30.8 one
    code lower), 24.7 dB at ss 85 with Id 2.5 (30.1 one code lower), 22.4 dB
    at ff -40 (27.1 one code lower). The RF null sat one Vc code (5 mV) below
    the DC null at every corner run.
  - Issue 36 records nis_gm alone on the landed cells, swept over Vc with the
    static switch into VOCM 0.9 V (2026-12-17 at 8987a7c). The deepest null
    at ff -40 was 24.9 dB (Vc 0.1725 V, Id 3.5 mA, gss_drop 3.07 dB), with
    >= 20 dB over about 21 mV of Vc. At tt 27 it was 28.5 dB (Vc 0.180 V,
    gss_drop 3.96 dB). At the receiver's ff -40 code (Vc 0.170 V), 24.4 dB.
- nf_gm at the other corners (make, 2026-12-16, as `spec/unmet.tcl` records
  it; source at 290 K, worst over the band).
  - sch, over 8 dB at six corners: tt 85 8.96, ff 27 8.13, ff 85 9.286,
    sf 27 8.291, sf 85 9.084, fs 85 9.594 dB.
  - pex (nis-ac-pex-long), over 8 dB at every corner of the 12 beyond the CI
    three: 8.177 (fs -40) to 12.059 dB (fs 85).

## What fails, and why

Each row below is on `spec/unmet.tcl` with its issue.

| row | view, corners | value | why | issue |
|---|---|---|---|---|
| nf_gm | sch tt 27, ss 85 | 8.11, 8.81 dB | worst at 0.9 GHz with the source at 290 K; the bottom tail sinks give half the output noise; the hot corners are the worst | 16 |
| nf_gm | sch tt 85, ff 27, ff 85, sf 27, sf 85, fs 85 (make) | 8.13-9.59 dB | the same; also the cost of the halved bottom degeneration | 16 |
| nf_gm | pex tt 27, ss 85, ff -40 | 9.74, 10.99, 8.28 dB | the sinks' noise, plus the source Gm lost to the extracted input wiring (9.91 -> 9.15 mS at tt) | 16 |
| nf_gm | pex, the other 12 corners (make) | 8.18-12.06 dB | as above | 16 |
| fault halfpair | make test | NOT caught | the pair transistors at half width keep their offset (next section) | 36 |
| i_rf | sch ff -40 (1.89 V) | 10.18 mA (lo_and4 revision B; docs/rx.md) | linear mode with the 0 dBm blocker in the receiver: Id 3.5 mA of the ff -40 code plus the TIAs' class-AB sources | 36 |
| supp_blk | sch ff -40 (receiver) | 16.51 dB (lo_and4 revision B; docs/rx.md) | the receiver loses 5-12 dB of nis_gm's null; ff -40 is also the shallowest alone | 36 |
| gss_drop | sch ss 85 (receiver) | 7.36 dB (lo_and4 revision B; docs/rx.md) | with ideal LO pulses and no handover gap 7.21 dB: the tails' headroom at 1.71 V | 36 |
| supp_blk, gss_drop | sch, the 12 corners beyond the CI three (make) | missing | no receiver code there: the SIR bench cannot run | 36 |
| supp_blk, gss_drop | pex, CI corners | missing | the SIR transients at pex take 7-8 h each (docs/pex.md) | 21 |

asup_rej fails at every corner (issue 26, docs/rx.md). vdda reaches the IF
as common-mode current through nis_gm's tails and the TIA's own sources.
Since the TIA of revision B, the TIA's supply paths dominate (631 of 651 mV/V
at tt_mm 27 seed 3, `make rx-asup-budget.tt.27 ASUPSEED=3`, as
`spec/unmet.tcl` records).

### Why nf_gm fails (nis-noise on this cell, 2026-12-16)

These shares were taken at 0.8 GHz with the source at the simulation
temperature, before the 290 K definition. The shares stand. The NF figures
of that run (sch 7.90 / 7.97 / 7.77 dB, pex 9.31 / 9.67 / 8.96 dB at tt 27 /
ss 85 / ff -40) are not today's definition: compare the table above.

- At sch tt 27 the two bottom sinks (XMBSP/N with their 45 ohm degeneration
  XRBSP/N) are 52 % of the output noise: 0.81 + 0.79 source units per side.
  The top tails give 0.45 + 0.16, the four CG devices 0.66, and the gate
  delay resistors of the ON pair devices 0.42.
- At pex the source's Gm falls from 9.91 to 9.15 mS. Part of the input
  current goes into the extracted C and part through the rfp wiring. The
  sinks' noise reaches the outputs undiminished, so relative to the source it
  rises about (9.91/9.15)^2.
- The ON pairs' gate resistors and devices rise most (x1.8 to x3.7), through
  the extracted tail-node capacitance (stp 361 fF, sbp 329 fF).
- The device contacts are not where it goes: with every in-device R removed
  the extraction gives 9.21 dB against 9.31 (old definition).
- Layout alone cannot reach 8 dB at pex ss 85: the devices-only view gives
  7.94 / 8.05 / 7.77 dB (old definition).
- A doubled bottom degeneration gave pex 8.31 / 8.89 / 7.89 dB, but the
  schematic then fails gss_drop at ss 85 (6.73 dB at its best code).
- What is left is a bias decision: more headroom for the sinks or less tail
  current. Either moves the codes. Figures and the attempts:
  docs/notes/2026-12-16-nf-pex-sd.md.

## The half-pair fault: why it is not caught

The statement of work expects halving the width of one offset pair to break
the suppression. `make nis-fault` plants it (halfpair: XMPA1, XMPA2, XMNB1,
XMNB2 at half width, `faults/nis_fault.tcl`), and its FAULT line reads NOT
caught. That is on the unmet list (issue 36), not hidden.

In this topology the offset of a pair is applied by the level shifters, not
by the pair's geometry. Scaling both transistors of a pair by the same
factor leaves the offset unchanged. It moves their Vgs only as common mode,
which the tail node absorbs. Halving the devices that make the offset does
break the suppression, and that fault (offset_half) is caught in make test:
make test of 749134a exited 0 with only halfpair on the unmet list.

The figures:

- DC transfer, tt / ss 85 / ff -40, an earlier cell: halving the -2Vc pair's
  transistors gave 30.1 / 29.0 / 27.9 dB against 29.2 / 28.6 / 27.1 dB for
  the good cell. Halving just one device of a pair gave 33.0 dB at tt.
  offset_half took 30.9 dB to 17.0 dB at tt. (docs/notes/2026-12-16-milestone1.md)
- End to end (SIR bench short form on a copy of the cell, each corner at its
  supply and code; 2026-12-17 at 1547c8f). supp_blk good / half pair:
  tt 27 22.22 / 22.18 dB, ss 85 25.82 / 23.56, ff -40 16.58 / 23.56.
  gss_drop: 5.46 / 6.09, 7.92 / 9.97, 3.96 / 4.88 dB. The half pair leaves the
  suppression at tt where it was, and at ff -40 suppresses 7 dB more than the
  nominal cell (issue 36). gss_drop does move past 6 dB at tt.

So the suppression check cannot see this fault, because the circuit does not
suffer from it in suppression: the best pair ratio differs by corner.

- LVS property checking of the layout (`make layout-nis_gm`) catches a
  mis-sized pair transistor in the drawn cell.
- Issue 36 asks for the fault to be run end to end at the table codes. It is
  either caught there, or the reason it is not is given with figures. The
  design is not to be weakened to catch it.

## Hand analysis that still holds

- **Fourier analysis.** `analysis/fourier.tcl` computes G_LS (eq. 3.1) and
  G_SS (eq. 3.2, segment by segment of the piecewise-linear table), from the
  thesis named above, section 3.1.2. `checks/fourier_selftest.tcl` holds it
  to known answers in make test:
  - a straight line gives G_LS = G_SS;
  - the ideal zig-zag of eq. 3.3 (section 3.1.3) gives G_LS = 0 at
    A = 4 A_clip/(pi G_lin), and G_SS = G_lin/2 there (6.02 dB).

  So an ideal zig-zag sits on the 6 dB gss_drop row. Ours clears it only
  with a steep offset-pair transition near +-A, where the sine's PDF peaks:
  the transition, not the CG pair, sets G_SS.
- **Source in the loop, real load.** The CG input resistance changes along
  the zig-zag, so the 100 ohm source divides differently at every point.
  Every figure is judged on the source-in-the-loop transfer. The output swing
  through the mixer switch pushes the offset pairs towards triode, so every
  cell bench loads the outputs with the switch into the TIA virtual ground
  (`spec/conventions.tcl`).
- **Hot-corner G_SS is headroom.** A switched pair's source follows its ON
  gate, and the gates swing about +-0.3 V per pin at 0 dBm.
  - At ss 85 (first cell) sbp rose to 0.83 V, on the wrong side of the 0.8 V
    outputs, and the bottom sinks had 0.13 V at rest. The outer branch of the
    zig-zag clipped early.
  - Hence the halved bottom degeneration of this cell, and its NF cost
    (docs/notes/2026-12-16-hot-corner-gss.md).
  - Dropping the PMOS shift dp fixed more corners at DC but lost 4-10 dB of
    suppression at 0.79 GHz, so it was not kept.
- **Input match.** 50 ohm needs 20 mS per side at 1 mA: lvt CG devices in
  moderate inversion. The input capacitance (CG Cgs, the bypass chains of
  four pair gates per pin) limits the top of the band.
- **Noise of a degenerated sink.** i^2 = 4kT [(1/R)(gmR/(1+gmR))^2 +
  gamma gm/(1+gmR)^2]. At the sch tt 27 operating point (Id 3.12 mA, gm
  27.7 mS, R 45.2 ohm) that is 4kT x 0.0139 S per sink: 2.77 x the source's
  current by hand, 3.19 simulated. The floor at the same headroom is
  4kT Id/H = 4kT x 0.0073 S; with both sinks there, NF would be 6.67 dB at
  sch tt 27 (`make nis-noise.tt.27`, 2026-12-16, old definition; it prints
  this check).
- **Supply current.** i_rf of the cell is 2 Id + the level shifts + the
  references; the TIAs take the rest of the 10 mA.
- **Code steps.** Near the null the suppression moves about 1 dB per mV of
  Vc. This sets Vc at 6 bits of 5 mV and Id at 4 bits of 0.25 mA
  (`spec/ctrl_word.tcl`).
- **The DC transfer is not the RF null.**
  - The prediction from the DC transfer is an upper bound at RF.
  - The RF null sits a code below the DC null.
  - Issue 36 showed that the null is an RF quantity the DC transfer cannot
    predict within 1.5 dB. The receiver's codes are therefore searched end
    to end (`make rx-tune`, docs/rx.md).
