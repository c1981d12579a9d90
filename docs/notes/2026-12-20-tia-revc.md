# 2026-12-20 (second session): a TIA revision C candidate, not signed off (issue 45, continued)

**Nothing here is in cells/ or layout/: main still holds revision B.** The candidate and its layout are
kept beside this note so that the next step starts from them:
- docs/notes/tia_revc/tia.spice: the candidate netlist (header: each change and its reason);
- docs/notes/tia_revc/tia_layout.tcl and docs/notes/tia_revc/rx_top_layout.diff: its layout, and rx_top
  around it as a diff against layout/rx_top.tcl (`patch layout/rx_top.tcl < ...`; they replace
  layout/tia.tcl and change layout/rx_top.tcl when the candidate lands; the layout is of
  the netlist without the two 15 x 15 um XCI MIMs, added after it was drawn), described in
  docs/notes/2026-12-20-tia-revc-layout.md. layout/route.tcl's new opt-in options, which it uses, landed:
  every other cell's layout is unchanged by them (revision B's tia.mag included, rebuilt and compared).

Why it is not signed off (each below): at three of the fifteen corners its op-amp has no gain left (the
first stage's output level), its input CM loop fails tia_cm_settle on the bench's source of issue 45 and
after extraction, its bandwidth fails after extraction, and in the receiver at ss 85 its linear run
without a blocker did not settle.

The first session of the day (docs/notes/2026-12-20-tia-revc-start.md) measured what the mixer presents at
the TIA's pins and found variant 7 (an NMOS pair with PMOS loads) at 7.83 pA/rtHz on that source. Its
branches (variants 5-22, the lin0 window) did not survive into this session's checkout; variant 22's idea
(a complementary input pair) was redrawn here from its description, not from its netlist.

## The bench the design was sized on

`tclsh bench/tia/tia_bench.tcl`'s procs from a scratch wrapper that set only `tia::src` and `tia::ib`
(not committed; the bench's own source and drive are changed by the branch `issue45-src`):

| corner | RSRC per input | CSRC per input | blocker drive (10 MHz, peak) | LOAD |
|---|---|---|---|---|
| tt 27 (and sf, fs) | 475 ohm | 4 pF | 1.29 mA | 300 uA |
| ss 85 (ss -40 / 27) | 567 ohm | 4 pF | 1.13 mA | 300 uA |
| ff -40 (ff 27 / 85) | 389 ohm | 4 pF | 1.80 mA | 300 uA |

The resistances are the lin_0 Z_m at 10 MHz over two (tt 27's small-signal 0.7 MHz Z_m, 948 ohm, is
the same within 1 %; ss 85's small-signal 4.0 kohm is not: see the noise at 2 kohm below).

## The way there (schematic, one point each; figures in the order of the table's rows)

cm_settle ns / zt kohm / bw MHz / zin_if ohm / zin_blk ohm / swing dB / noise pA/rtHz / iq mA. psr at the
nominal corners is the solver's floor (over 200 dB) and is left out.

| step | change | tt 27 | ss 85 | ff -40 |
|---|---|---|---|---|
| c1 | from revision B: complementary lvt input pair (NMOS W=400 L=0.5, PMOS W=800 L=0.5, ~170 uA tail), the PMOS tail on the output CMFB, PMOS followers to the output PMOS gates, output PMOS lvt W=50 / NMOS W=25 (AC-coupled, own bias diode), Cf 18 units, Rf l=13.15, Cin removed, input shunts as gate caps, the CM loop of MEASURED.md's variant 5 | 368 / 9.60 / 0.731 / 53 / 61 / 3.00 / 4.67 / 1.152 | | |
| c2 | output PMOS W=150, NMOS W=75 (x3), followers 27 uA with body tied to source, XCAB 2 units | 366 / 9.62 / 0.729 / 39 / 48 / 0.05 / 4.64 / 1.180 | 496 / ... / 0.09 / 4.83 / 1.140 | 276 / ... / 0.70 / 4.28 / 1.210 |
| c3 | input NMOS: regular-Vt (5.96), L=1 (4.77), W=800 (4.57 pA/rtHz at tt 27): the lvt NMOS's channel noise per gm is about 2.4 times the PMOS's in this model; none kept | | | |
| c4 | tail 252 uA (W=30), NMOS pair W=600, output standing 56 uA, followers 20 uA | 414 / ... / 0.30 / 4.21 / 1.175 | 670 / ... / 0.24 / 4.39 / 1.134 | 274 / ... / 0.04 / 3.88 / 1.204 |
| c5-c6 | cm_settle: XCS 3, the error amplifier's tail x2, its pair x1.5, XCE 1 unit, XCMF x4, a cap on vcmfb, XCS 1. The input-CM impedance (.ac) showed a 2.4 kohm peak at 29 MHz, moved by the vcmfb cap and not by XCMF: the output CM loop rang | best 358 | best 566 | |
| c7 | 70 % of the PMOS tail fixed (XMPTF from pbias), 30 % on the CMFB: the 29 MHz peak gone (288 ohm at 5 MHz) | 376 / ... / 0.13 / 4.21 / 1.178 | 492 / ... / 0.18 / 4.39 / 1.140 | 286 / ... / 0.40 / 3.88 / 1.206 |
| c8-c9 | XCS 2 + XCE 1 (330 ns at ss 85), XCS 1 (348), wider error pair (402), error tail +50 % (372), a cap on psrc (716), smaller sources (310), XCS 3 + XCE 1 (282) | 222 (c9d) | 282 (c9d) | 180 / 0.76 swing (c9d) |
| c10 | tail 294 uA | 210 / 4.09 / 1.219 | 264 / 4.26 / 1.177 | iq 1.250, swing 0.85 |
| c11 | c9d with the PMOS tail's fixed part re-ratioed (the output CM sat 85-140 mV above vdda/2) | 188 / 9.61 / 0.730 / 49 / 54 / 0.07 / 4.21 / 1.175 | 264 / 9.68 / 0.719 / 56 / 65 / 0.10 / 4.39 / 1.136 | 164 / 9.56 / 0.738 / 41 / 43 / 0.29 / 3.88 / 1.204 |
| | tt_mm 27 seeds 1-5 | noise up to 4.49, psr 37.3-55.6 dB | | |
| c12 | pbias behind an RC low-pass (XRPF l=200, XCPF 4 PMOS gate-cap units): under mismatch pbias's noise (XMPB 3.6 %) and supply ripple reached the output through the PMOS tail | seeds 1-2: noise 4.26 / 4.27, psr 41.7 / 46.9 | | |
| c13-c14 | input NMOS L=0.25 (4.16 at tt 27; L=0.35 4.17), sinks' degeneration 5 -> 10 kohm | 194 / 9.60 / 0.731 / 55 / 59 / 0.07 / 4.00 / 1.163 | 264 / ... / 0.11 / 4.20 / 1.125 | 174 / ... / 0.54 / 3.68 / 1.191 |
| c15 | output NMOS W=100 (its diode W=27), XMPT W=25 (the CMFB pair balanced) | 184 / 9.60 / 0.732 / 56 / 60 / 0.04 / 4.00 / 1.163 | 270 / 9.67 / 0.721 / 64 / 72 / 0.12 / 4.20 / 1.124 | 158 / 9.55 / 0.740 / 49 / 50 / 0.12 / 3.67 / 1.191 |
| c16 | c15 with every MIM of more than one unit split into two stacked layers (cap_mim_m3_1 + cap_mim_m3_2): the same figures to the last digit | same | same | same |

c16 plus the XCI caps (below) is docs/notes/tia_revc/tia.spice.

- **ff -40's swing looked near a cliff** (mostly a measurement artefact: see "tia_swing's denominator" below). The outputs reach 0.094 and 1.859 V on a 1.89 V supply under the 1.80 mA
  blocker (c12a, c14); the row read 0.04-0.54 dB as small changes moved the output CM by 10-20 mV. The
  output NMOS at W=100 (c15) gave 0.12 dB. With Cf of about 32 pF per side, 1.8 mA at 10 MHz needs about
  0.88 V peak per side: the swing is set by the blocker current and Cf, which zt and bw fix.
- **ss 85 with its small-signal source.** With 2017 ohm per input (the weak-blocker Z_m at 0.7 MHz), c11
  gave noise 3.27 pA/rtHz but cm_settle 358 ns (264 on 567 ohm): the input CM loop is slower on a
  higher source resistance. Which source the CM step is taken on is the bench's choice (branch
  issue45-src); revision C has to pass on it.

## tia_swing's denominator under a 1-2 mA blocker

The row's figure is the wanted's transimpedance without the blocker over with it. Under the blocker, its
numerator (the wanted's output) is fitted on the difference of the runs with the wanted and with it
reversed, which cancels the blocker; its denominator (the wanted's current into inp) was fitted on the run
with the blocker alone, where the 10 MHz current is 51-55 dB above the wanted's 5 uA and its harmonics
beyond the fit's model leak into the 0.7 MHz term. At the old 0.55 mA this was small; at 1.3-1.8 mA it
moved the figure by up to 0.8 dB between circuits whose outputs were the same to four digits:

| run (wrapper bench, schematic) | wanted out (differenced) | current, differenced | current, single run | swing, differenced / single |
|---|---|---|---|---|
| c16 ff 27 | 40.93 mV | 4.304 uA | 4.488 uA | 0.146 / 0.511 dB |
| c16 + XCI ff 27 | 40.97 mV | 4.137 uA | 4.283 uA | -0.206 / 0.097 dB |
| c16 + XCI ff -40 | 44.38 mV | 4.677 uA | 4.863 uA | 0.065 / 0.403 dB |
| c16 + XCI tt 27 | 46.37 mV | 4.824 uA | 4.848 uA | -0.004 / 0.039 dB |

bench/tia/tia_bench.tcl now fits the denominator on the same difference as the numerator, and the second
route on its own difference (the run with the wanted less the blocker alone). The "cliff" at ff the table
above describes was mostly this. Not covered by a planted fault: a copy that goes back to the single-run
denominator is not among tia-xfault's patches (no case was found here that the second route would catch).

## Revision C candidate at the other corners: the first stage's output level

The candidate (c16 + XCI, "d2") at the other twelve corners on the same wrapper bench (sf and fs on tt 27's
source, the ss and ff temperatures on their CI corner's), schematic:

| corner | cm_settle | zt | bw | zin_if | zin_blk | swing (single-run denominator) | noise | iq |
|---|---|---|---|---|---|---|---|---|
| tt -40 | 168 | 9.475 | 0.751 | 46 | 50 | 0.12 | 3.39 | 1.155 |
| tt 85 | 318 | 9.724 | 0.715 | 84 | 86 | 0.24 | 4.52 | 1.166 |
| ss -40 | 478 | 9.376 | 0.764 | 64 | 65 | 0.50 | 3.22 | 1.112 |
| ss 27 | 232 | 9.524 | 0.743 | 55 | 62 | 0.29 | 3.75 | 1.119 |
| ff 27 | 274 | 9.661 | 0.724 | 73 | 71 | 0.51 | 4.40 | 1.197 |
| ff 85 | 816 | 7.598 | 1.278 | 2057 | 1370 | 2.40 | 31.5 | 1.195 |
| sf -40 | 572 | 8.176 | 0.962 | 1202 | 913 | 1.07 | 13.8 | 1.168 |
| sf 27 | 204 | 9.599 | 0.732 | 58 | 61 | 1.13 | 3.98 | 1.178 |
| sf 85 | 234 | 9.751 | 0.710 | 61 | 66 | 0.29 | 4.47 | 1.184 |
| fs -40 | 176 | 9.471 | 0.751 | 50 | 53 | 0.03 | 3.39 | 1.141 |
| fs 27 | 314 | 9.450 | 0.758 | 189 | 170 | 0.57 | 4.43 | 1.144 |
| fs 85 | 958 | 4.108 | 13.3 | 5676 | 1920 | 6.36 | 120 | 1.138 |

(These runs were of c16, before XCI; XCI moves only the CM loop's figures.) At ff 85, fs 85 and sf -40 the
op-amp has no gain left. The operating points (`.op`, every corner, schematic) show why: the first
stage's output x1 sits at vdda less the output PMOS's and the follower's source-gate voltages, two lvt PMOS
in weak inversion, and moves with them:

| corner | x1 | PMOS input tail | x1 - NMOS tail | PMOS tail - x1 |
|---|---|---|---|---|
| tt -40 / 27 / 85 | 0.614 / 0.864 / 1.073 | 1.478 / 1.376 / 1.298 | 0.31 / 0.51 / 0.68 | 0.86 / 0.51 / 0.23 |
| ss -40 / 27 / 85 | 0.335 / 0.592 / 0.800 | | 0.10 / 0.30 / 0.47 | 1.16 / 0.80 / 0.51 |
| ff -40 / 27 / 85 | 0.886 / 1.136 / 1.353 | | 0.52 / 0.72 / 0.89 | 0.58 / 0.23 / 0.02 |
| sf -40 / 27 / 85 | 0.314 / 0.572 / 0.780 | | 0.01 / 0.19 / 0.35 | 1.28 / 0.91 / 0.62 |
| fs -40 / 27 / 85 | 0.914 / 1.165 / 1.389 | | 0.64 / 0.84 / 1.03 | 0.45 / 0.11 / 0.01 |

x1 spans 0.31-1.39 V (about 3.6 mV/K and the PMOS corner); the complementary pair needs it near vdda/2.
**The candidate is not signed off: its level shift must change.** Tried here:
- the followers' body to vdda, or regular-Vt followers (x1 lower by 0.1-0.2 V at every corner: the swing
  at ss 85 and tt 27 got worse; regular-Vt followers left no gain);
- a PMOS-only input pair with NMOS loads and the output NMOS DC-coupled (x1 = the output NMOS's gate,
  0.55-0.69 V at all 15 corners, "e2"): its loads gave 75 % of the noise, 9.4 pA/rtHz at tt 27.
The direction for the next step: keep the complementary pair, hold x1's common mode at a reference with its
own loop on the PMOS tail, and let the output CMFB set the level shift (a follower with a series resistor
whose current the CMFB sets: the shift then spans about 0.4-0.9 V) instead of the first stage's level.

A first sketch of that direction ("e3": the PMOS tail's controlled part on a first-stage CMFB that holds
x1 at vrx = 0.417 vdda; the followers with 5 kohm in series and their current 30 % fixed, 70 % on the
output CMFB) held x1 within 0.64-0.80 V at tt, sf and ff and at 27-85 C elsewhere, but not at ss 27 / ss -40
/ fs -40 (0.14-0.23 V), and the outputs' common mode was 0.54-1.77 V: the two loops' ranges are not sized
yet. Not taken further in this session.

## The candidate in the receiver (short form, cold, schematic, the table's codes)

`make -j3 rx-sir.tt.27` (c16 as cells/tia.spice) and `rx-sir.ss.85` (c16 with XCI, the candidate) in a
clone of main (5b37ace), the bench's own settledness gate enforced:

| run | wanted | blocker | halves | I_vdda | wall |
|---|---|---|---|---|---|
| tt 27 lin0 | -29.36 dBV (revision B -26.50) | | -29.50 / -29.38 | 8.47 mA | 2122 s |
| tt 27 lin_0 | (not resolved beside the blocker) | +2.59 dBV (revision B's 10 us reference -0.79) | b 2.581 / 2.581 | 10.16 mA | 2168 s |
| tt 27 nl_0 | -34.12 dBV | -28.78 dBV | w -34.29 / -34.10, b -28.79 / -28.76 | 8.19 mA | 3653 s |
| ss 85 lin0 | refused: -40.21 / -38.12 dBV between halves (+2.09 dB) | | | | |

- tt 27: supp_blk 31.37 dB (revision B 23.65 in make test), gss_drop 4.76 dB (5.53). The TIA no longer
  compresses the linear run's blocker. gain_lin falls with zt (13.36 -> 9.60 kohm, -2.86 dB): about 25.4 dB
  against >= 25 (the wanted at lin0 2.86 dB lower; the g900 run was not made).
- ss 85: lin0 was refused by the gate and its wanted was 9-11 dB under tt's; the make stopped there
  (lin_0 and nl_0 were left running and are not reported). Not diagnosed: the TIA's operating point in
  the receiver at ss 85 (its inputs carry nis_gm's draw, 550-680 uA per nis_gm output at ss 85 in
  MEASURED.md's table, against the block bench's 300 uA).
- ff -40: started, not finished within this session.

## lin0 over one whole period: the branch kept as patches, not landed

The issue's lin0 deliverable was redone on a branch (`issue45-lin0`, four commits on 5b37ace) and did not
land in this session: its full make test, needed to show the simulation budget paid, had not finished when
this session's CI had to start. The branch is kept in docs/notes/lin0_window/ as `git format-patch` files
(0001-0004, to apply with `git am` on 5b37ace's tree), its uncommitted edit of docs/rx.md as a diff, and its
note as a text file. What it holds:
- 0001: lin0 and the gain runs fitted over 0.7 + 1.4286 us (spec/conventions.tcl short_twin_w), the spec
  test and a planted copy (FAULT spec_w_window), gate_settle's synthetic runs, a script
  (one run judged over both windows, rx_window.tcl in the analysis folder: in the patch, not in the tree).
- 0002: nis-fault reads the good cell's supp_blk from make's nis-dc records of the same run instead of
  simulating the same three decks again (paying part of the +1.0 M iterations).
- 0003 and 0004: a coarser step for the runs without a blocker, tried and reverted (at tt_mm 27 seeds 6
  and 7 the cold lin0 still took 660-670 k iterations).
- Its seeds 6 / 7 / 9 over one whole period: halves 0.055 / 0.075 / 0.061 dB apart (0.142 / 0.222 /
  0.069 over 0.6 us), the wanted within 0.03 dB between the windows (the text file has the table).
- Not shown: that make test stays within spec/budget.tcl's receiver (5.393 M) and total (8.823 M)
  iterations with it.
