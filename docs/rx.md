# The receiver (block rx): rx_core and rx_top end to end

The receiver's current report: how it is simulated, what make test and make
run, the latest figures with the run that made them, what fails and why, the
codes, the layout and what is open. The way here (variants, revision A of the
TIA, superseded figures) is in dated notes (end of page). Blocks inside:
[docs/nis_gm.md](nis_gm.md), [docs/lo.md](lo.md), [docs/tia.md](tia.md),
[docs/ctrl.md](ctrl.md); extraction: [docs/pex.md](pex.md); every row:
[docs/datasheet.md](datasheet.md). Limits are those of spec/table.tcl.

## What is simulated

- **rx_top** (cells/rx_top.spice) is the whole receiver: ctrl_reg
  (sky130_fd_sc_hd cells, vddd), ctrl_dac, lo_div2 + lo_and4 (vddlo), and
  rx_core (cells/rx_core.spice: nis_gm, mixer4, two tia; vdda). Kit devices
  only; the bench supplies the 10 uA reference. Each corner runs at its own
  supply (spec/conventions.tcl): tt 27 at 1.8 V, ss 85 at 1.71 V, ff -40 at
  1.89 V.
- **Write** (`bench/rx/rx_bench.tcl write`, bench/rx/tb_rx_top_write.spice):
  rx_top whole, RF port terminated, clock held; a reset and one frame clocked
  in on sdi/sclk/csn (200 MHz), then 3 us for ctrl_dac's 0.46 us bit filters.
  The register outputs and ctrl_dac's regenerated bits are read back and must
  equal the word sent (REGWRITE line). Transistor view of the register for the
  nonlinear word in the short form, XSPICE for the linear word and in the long
  form. About 60-110 s at tt. Every run below uses a word written this way.
- **RF transient** (`bench/rx/rx_bench.tcl run`,
  bench/rx/tb_rx_core_tran.spice): rx_core with nis_gm's five bias currents
  set from the read-back word by the DAC law (the register and DACs are static
  while receiving; carrying them through every 20 ps step measured 3.5x the
  run time: 78 s against 22 s for 0.1 us at tt). Every run takes its LO phases
  from lo_div2 + lo_and4 driven by the 2 x LO clock (LOPATH=real; until issue
  24 the SIR runs used ideal pulses, which the supply-rejection transients
  still do) and starts cold: operating point, no .ic (Settling). Cases: `lin0`
  (linear, no blocker), `lin_<pb>` and `nl_<pb>` (linear / nonlinear, blocker
  at `<pb>` dBm 10 MHz below the LO), `g<MHz>` (linear, no blocker, LO at
  `<MHz>` MHz). The SIR stimulus is the brief's: LO 0.8 GHz, the wanted -54
  dBm at LO + 0.7 MHz, the blocker 0 dBm at LO - 10 MHz. supp_blk is lin_0's
  blocker over nl_0's, gss_drop lin0's wanted over nl_0's, both at the
  differential I output.
- **Tone fit** (bench/rx/rx_fit.tcl): least squares of the known IF tones (the
  wanted, the blocker, its harmonics and their first-order products with the
  wanted) to the differential I output, sampled at 1/8 LO period. Short form
  (make test): TSET = 0.7 us of start-up, then a window of TWIN = 0.6 us, or
  one whole period of the 0.7 MHz wanted (1.4286 us) in the nonlinear runs.
  Long form (`RXLEN=long`, make and the references): a 10 us cold start fitted
  after 4.29 us over its last 5.714 us (four wanted periods). Until issue 31
  the window was 1.0 us and the long form 20 us. Why not a spectrum: a
  coherent window for the 0.7 MHz wanted needs whole periods (1.43 us each),
  and at 3-5 minutes per simulated microsecond on one core the short form has
  to stay near 1-2 us.
- **Small signal** (`bench/rx/rx_bench.tcl ac`, bench/rx/tb_rx_ac.spice):
  ctrl_dac with its bit pins tied to vddd/vssd per the read-back word, driving
  rx_core, with lo0 and lo1 held on (each TIA input then takes the share of
  nis_gm's output it takes on average under 25 % switching, and no switch pair
  shorts a TIA's inputs; with all four phases on the TIA ran open loop
  differentially and vdda->IF read +5 to +10 dB). S11 over 0.4-0.9 GHz, vdda
  and vddd to the differential IF at 1 MHz, over 5 fixed mismatch seeds
  (`<corner>_mm`; with a symmetric netlist the differential coupling is -150
  to -200 dB, so only mismatch gives a figure), the three ports in one run per
  seed on one operating point. That point is found by source stepping
  (`.options gminsteps=0`, the supplies and references ramped as at power-up)
  from guesses taken at tt_mm 27 seed 1, and refused unless the supply
  current, nis_gm's outputs, the TIA outputs and the four TIA inputs (0.5-1.3
  V) sit in their ranges (`make rx-opcheck` holds that check to planted points
  in tests/cases, the rx_op files). (gmin stepping found points that are no
  state of the circuit: [2026-12-18
  note](notes/2026-12-18-rx-cold-starts.md)).

## What make test and make run

make test (mk/rx.mk `rx-gate`, plan bench/rx/plan_test.tcl), at tt 27, ss 85
and ff -40, each at its supply:

- both words written through rx_top's register and read back (REGWRITE);
- the SIR bench, short form: lin0, lin_0 and nl_0 at 0 dBm (supp_blk,
  gss_drop, i_rf; SIRSUM lines); nis_gm's DC prediction prints beside them as
  PREDICT lines and does not stand for the row;
- gain_lin through the real LO path: LO 0.9 GHz at tt 27 (the g900 run), 0.8
  GHz at ss 85 and ff -40 from the SIR bench's lin0;
- the small-signal bench over 5 seeds (S11, asup_rej, dsup_coup, i_rf), and
  the same at VIEW=pex in `make pex-test` ([docs/pex.md](pex.md));
- the area of the rx_top layout make test builds (flow/area.tcl);
- the XCHECKs (Cross-checks) with their planted errors (`make rx-xfault`), and
  the operating-point check's planted points (`make rx-opcheck`: rx_wrong_op,
  rx_op_inputs_high, rx_op_input_low, rx_op_input_high).

That is 10 transients (9 SIR runs and g900), started first; their ngspice
counts are held by spec/budget.tcl (receiver limits: the clean-clone make test
of a33473b plus 10 %). make (`rx-long`, `rx-area`, `rx-notch-long`) adds the
long form at the three corners with a code, gain at LO 0.4 / 0.65 / 0.9 GHz
and the notch over blocker level; it has not been run at the state of 749134a
(docs/datasheet.md says so). `make rx-test` adds the SIR lines at 5.3 dBm for
comparison with the thesis (Interference Suppression Techniques for RF
Receivers, section 5.4.4), asup_rej's transient route (rx-xasup) and the
end-to-end planted faults rx_offset_half and rx_vc_bit_flip
(faults/rx_fault.tcl); this report holds no figure of those on the TIA of
revision B. Tools: `make rx-ref`, `rx-settle` (analysis/rx_settle.tcl),
`rx-tune` (analysis/rx_tune.tcl), `rx-notch` (analysis/rx_notch.tcl),
`rx-asup-budget` (analysis/asup_budget.tcl, analysis/asup_probe.tcl);
analysis/rx_fitmodel.tcl and analysis/rx_lowres.tcl refit a run's own
waveforms; analysis/rx_hold.tcl starts chosen nets warm (analysis only).

## Figures

lo_and4 revision B (issue 35, [the handover note](notes/2026-12-19-lo-handover-level.md))
moved every receiver figure. Short form, cold, at the codes of spec/codes.tcl,
I output, dB unless marked: make test of a clean clone of 9eb69c9 on 2
cores (`.ci/run`, 2026-12-20; its ten receiver transients 624-1177 s each);
beside them the 10 us cold references (`make rx-ref.<c>.<t>`: ss 85 and ff
-40 in clones of 1098bb1, 2026-12-19/20; tt 27 in a clone of 52974d6,
2026-12-20; XCHECK route ref10, tol 0.5 dB). The code search's
runs (below) gave the same short figures within 0.01 dB:

| corner (supply), code | supp_blk (>= 20) short / 10 us | gss_drop (<= 6) short / 10 us | gain_lin (>= 25) short / 10 us (LO) | i_rf (<= 10 mA), worst run |
|---|---|---|---|---|
| tt 27 (1.8 V), vc 37 id 11 | 23.65 / 23.64 PASS | 5.53 / 5.38 PASS | 28.31 / 28.27 (0.9 GHz) PASS | 9.17 (lin_0) PASS |
| ss 85 (1.71 V), vc 40 id 10 | 24.77 / 24.77 PASS | 7.36 / 7.30 FAIL | 28.13 / 28.08 (0.8 GHz) PASS | 8.51 (lin_0) PASS |
| ff -40 (1.89 V), vc 34 id 13 | 16.51 / 16.47 FAIL | 4.18 / 4.23 PASS | 29.09 / 29.08 (0.8 GHz) PASS | 10.18 (lin_0) FAIL |

Revision A's figures at the same codes (tt, ff; ss 85 then at vc 41) from the
clean-clone make test of a33473b: supp_blk 27.21 / 19.44 / 17.02 dB,
gss_drop 6.48 / 9.48 / 4.72 dB. The gap at every handover took 1-2 dB of
gss_drop where the supply has headroom, and with it the suppression's depth
at tt 27 moved (23.6 dB at the deepest code, where revision A's was 27.2):
the null is nis_gm's and its load's, issue 36. make test prints every one of
these rows with its verdict and the Q output beside (tol 1.5 dB).

The references of ss 85 and ff -40 on lo_and4 revision B (`make
rx-ref.ss.85`, `make rx-ref.ff.-40`, clones of 1098bb1, 2026-12-19/20; 9700-10300
s of wall a run, 11-16 runs sharing 8 cores) agree with the short form within
0.06 dB. tt 27's five runs (lin0, lin_0, nl_0, g900, g400; `make -j5
rx-ref.tt.27` in a clone of 52974d6, 2026-12-20, 4237-6712 s of wall a run
with 8 runs sharing 8 cores) give supp_blk 23.64, gss_drop 5.38 and gain_lin
28.44 / 28.27 / 28.95 dB at LO 0.8 / 0.9 / 0.4 GHz
(bench/rx/ref/ref10_tt_27_sch.tcl): within 0.15 dB of the short form (the
nonlinear wanted's, 5.53 against 5.38, the largest).

The small-signal bench, from the clean-clone make test of a33473b (revision A
of lo_and4; this bench holds lo0 and lo1 on through the LO path, so the
handover does not enter it; worst of 5 seeds; sch / pex):

| corner | S11 (< -10 dB) | asup_rej (>= 30 dB) | dsup_coup (<= -40 dB) |
|---|---|---|---|
| tt 27 | -16.91 / -12.49 PASS | 2.69 / 11.44 FAIL | -162.3 / -82.17 PASS |
| ss 85 | -16.63 / -12.06 PASS | 1.92 / 12.10 FAIL | -154.2 / -82.51 PASS |
| ff -40 | -16.84 / -12.62 PASS | 4.44 / 10.97 FAIL | -165.2 / -83.87 PASS |

i_rf at pex: 8.94 / 8.34 / 9.87 mA, PASS at all three. asup_rej's worst
schematic seed is seed 4 at every corner. Area: 1.713 mm2 (Layout).
docs/datasheet.md also prints supp_blk 22.39 and gss_drop 5.464 dB at tt_mm 27
over 20 samples: those are nis_gm alone's DC-transfer Monte Carlo
(source=analysis, bench/nis_gm/plan_test.tcl), not the receiver; the
receiver's own Monte Carlo is not run (issue 36).

Two points make test does not use, run cold and gated on 2026-12-18 at tt 27
with the table's words, on lo_and4 revision A (not rerun on revision B): the LO at 0.5 GHz gave supp_blk 18.14 dB and gss_drop
6.10 dB (the null moves with the RF frequency: issue 19), and the mismatch
library tt_mm at seed 3 gave 27.69 and 5.82 dB ([2026-12-18
note](notes/2026-12-18-rx-cold-starts.md)).

Superseded figures: lo_and4 revision A's in the table above and in the
[2026-12-18 note](notes/2026-12-18-rx-cold-starts.md); the TIA's revision A's in the [2026-12-17 settling
note](notes/2026-12-17-rx-settling.md); the cold 0.3 us reads of 2026-12-16 in
the [make test note](notes/2026-12-16-rx-make-test.md).

## Settling

Since issue 31 every RF transient starts cold, in make test, make, rx-tune and
rx-notch; no warm file is committed or read (`make spec-test` checks it:
"settle cold"). Until then the slow state was the TIAs' input common-mode loop
of revision A (the settling note); revision B of that loop settles a 50 uA
common-mode step to 1 % in 107-209 ns at the 15 corners (`make tia-cm-step`,
2026-12-18, [docs/tia.md](tia.md)), within the short form's 0.7 us start-up.

**The gate** (bench/rx/rx_settle.tcl): the tones fitted in the two halves of a
run's window must agree, the wanted within 0.3 dB and the blocker within 0.2
dB, or the run stops as not settled, naming the run, the tone and the drift;
the sir and gain verbs refuse a run without that verdict, and `make
gate-settle` holds the gate to synthetic cases just inside and past its
limits. A part judges the blocker in every run that has one (fitting the
wanted, the blocker and its harmonics; the blocker's products with the wanted
only in parts of a wanted period or more); the wanted in the runs without a
blocker (lin0, gain); the nonlinear run's wanted in the long form only (parts
of two periods: the short form's halves are half periods, where the fit cannot
tell it from DC, so its whole-window figure is held to the 10 us reference,
XCHECK route ref10); never lin_0's wanted (36 dB under a blocker that clips
the TIA; no row reads it). Drift between the halves in make test's runs
(a33473b, 2026-12-18), dB:

| corner, code | lin0 (wanted) | lin_0 (blocker) | nl_0 (blocker; wanted printed, not judged) |
|---|---|---|---|
| tt 27, vc 37 | +0.067 | -0.001 | +0.048 (wanted +0.154) |
| ss 85, vc 41 | +0.024 | +0.001 | +0.029 (wanted +0.507) |
| ff -40, vc 34 | +0.073 | -0.001 | +0.012 (wanted +0.210) |

**The 10 us references** (bench/rx/ref/, one file `ref10_<c>_<t>_sch.tcl` a
corner, written by `make rx-ref.<c>.<t>` on 2026-12-18, committed in a33473b):
the long form's cold runs of the cases make test runs at that corner (lin0,
lin_0, nl_0; g900 and g400 at tt 27), each gated over two parts of two wanted
periods, with their figures and each run's fingerprint (md5 of the simulated
cells' circuits, their netlists without comment lines, and the run's
settings; bench/rx/rx_warm.tcl; since issue 32 a comment-only edit of a
cell keeps its references, and the stored fingerprints were re-written
once, checked against the netlists the runs simulated). Against a
reference of other cells or another code the XCHECK records `stale` and FAILs,
naming the target: a new code or a changed cell needs new references (35-60
min of one core a run, 2026-12-18, 8 runs on 8 cores). In the tt 27 lin_0
reference the blocker's two parts (4.29-7.14 and 7.14-10 us) read -1.078 and
-1.094 dBV, 0.016 dB apart.

**The nonlinear window** is one whole wanted period. Refitting the code
search's runs at the table codes (analysis/rx_fitmodel.tcl) with a drift term
beside DC moves gss_drop by 0.01-0.14 dB, with 2 fw as well by 0.21 dB at
most, supp_blk by 0.04 dB at most. What the fit leaves at the I output in
nonlinear mode (about 26 dB under the wanted) lies mostly above 3 MHz (LO-rate
ripple and the blocker's higher products), not in a loop of ours; left as it
is ([2026-12-18 note](notes/2026-12-18-rx-cold-starts.md)).

Not settled: asup_rej's transient route (`make rx-xasup`, ideal LO phases,
0.3 + 0.5 us) did not settle in its last recorded run (2026-12-17, revision
A); no run on revision B is recorded, and issue 26 redoes that bench. The
warm-start code (bench/rx/rx_warm.tcl, `make gate-warm`) stays for
analysis/rx_hold.tcl only. The way here: revision A's warm starts, slow nets
and hold runs in the [2026-12-17 settling
note](notes/2026-12-17-rx-settling.md), the move to cold starts in the
[2026-12-18 note](notes/2026-12-18-rx-cold-starts.md).

## Cross-checks

Each make test figure of the receiver has a second route, an XCHECK line
judged by checks/spec_check.tcl with the tolerance declared in
bench/rx/plan_test.tcl (checks/xtol.tcl), and planted errors that must make it
FAIL (faults/rx_xfault.tcl: the figure halved, the sense swapped, and lin0 and
nl_0 exchanged in the SIR bench, which only the ref10 route sees):

| row | second route | tol | apart in the a33473b run |
|---|---|---|---|
| supp_blk, gss_drop | the Q output's fit in the same transients | 1.5 dB | supp_blk 0.01-0.05 dB, gss_drop 0.23-0.36 dB |
| supp_blk, gss_drop, gain_lin | the 10 us cold reference of the same cells, code and stimulus (ref10) | 0.5 dB | 0.01-0.12 dB |
| i_rf | each run's transient average against its own operating point, and the worst run against the largest operating point | 10 % | 3.3-8.3 % (the class-AB sources carry more while the blocker is received) |
| gain_lin | the chain with the switches held (lo0, lo1 on) at the wanted IF, x 2 sqrt2/pi, at every LO the gain bench ran | 3 dB | not quoted in this report |
| area | the extent of the eight placed leaf cells | 5 % | not quoted in this report |

supp_blk has no route at RF (in linear mode the blocker clips the TIA and
changes the mixer's input impedance, so the RF ratio is another one), and
gss_drop's RF route was retired when the mixer and TIA took a share of the
drop. S11, asup_rej and dsup_coup have no XCHECK in make test. History and the
figures at issue 14: [cross-checks note](notes/2026-12-16-rx-crosschecks.md).

## Codes

The receiver's words (spec/codes.tcl `rx_table`; Vc = 5 mV a code, Id = 40 x
Iref_id, linear mode at the fixed Vc of -0.30 V):

| corner | Vc code | Vc (V) | Id code | Id (mA) | nis_gm alone's DC-transfer code (Vc, Id) |
|---|---|---|---|---|---|
| tt 27 | 37 | 0.185 | 11 | 3.0 | 0.200 V, 3.0 mA |
| ss 85 | 40 | 0.200 | 10 | 2.75 | 0.200 V, 3.0 mA |
| ff -40 | 34 | 0.170 | 13 | 3.5 | 0.190 V, 3.5 mA |

At tt 27 and ff -40 the receiver's null sits 15 and 20 mV of Vc below nis_gm
alone's DC-transfer code at the same Id (ss 85 runs at a lower Id): the mixer
and the TIA inputs load nis_gm's outputs at RF and at the blocker's IF.

**Searched again on lo_and4 revision B** (issue 35): the nonlinear 0 dBm run
of each code, cold short form, gated (one `make rx-tunerun.tt.27.11.37` a code: corner, temperature, Id code, Vc code;
2026-12-19: tt 27 and ff -40 in main at 1098bb1, ss 85 in a working clone of
511fe0a), against the table code's linear runs (`make rx-sir`, the same
cells); supp_blk / gss_drop in dB:

| corner (Id code) | 32 | 33 | 34 | 35 | 36 | 37 | 38 | 39 | 40 | 41 | 42 | 43 | 44 | 45 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 (11) | | | 13.41 / 5.40 | 16.52 / 5.45 | 20.94 / 5.64 | **23.64 / 5.53** | 19.62 / 6.03 | 15.60 / 5.78 | | | | | | |
| ss 85 (10) | | | | | | | 17.08 / 7.32 | 20.92 / 7.32 | **24.77 / 7.36** | 22.77 / 7.46 | 18.72 / 7.53 | 15.71 / 7.74 | 13.52 / 7.92 | 11.88 / 8.19 |
| ff -40 (13) | 13.04 / 4.15 | 15.25 / 3.84 | **16.52 / 4.18** | 15.60 / 4.03 | | | | | | | | | | |

(bold: the table's code.) The null moved one code down at ss 85 (41 -> 40,
spec/codes.tcl) and stayed at tt 27 and ff -40. No code meets both rows at ss
85 (gss_drop) or ff -40 (supp_blk); the table takes the deepest null of each
search. At tt 27 vc 36 and 37 both meet both rows. The search's span was cut
to the codes around the null that revision A's search found (tt 34-39, ss
38-45, ff 32-35) for the session's time: the search of revision A (below)
falls off monotonically beyond them at every corner.

Revision A's search (2026-12-18, TIA revision B, lo_and4 revision A; `make
rx-tune`):

| corner (Id code) | 31 | 32 | 33 | 34 | 35 | 36 | 37 | 38 | 39 | 40 | 41 | 42 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 (11) | | | 11.15 / 6.87 | 13.16 / 7.27 | 16.02 / 8.10 | 20.34 / 6.43 | **27.21 / 6.48** | 24.63 / 6.53 | 18.71 / 6.84 | 15.07 / 6.99 | | |
| ss 85 (10) | | | | | 10.47 / 9.93 | 11.71 / 9.95 | 13.19 / 9.92 | 14.94 / 9.59 | 16.89 / 9.47 | 18.70 / 9.23 | **19.44 / 9.48** | 18.51 / 9.19 |
| ff -40 (13) | 11.02 / 4.30 | 13.07 / 4.36 | 15.37 / 4.18 | **17.02 / 4.72** | 16.48 / 4.64 | 14.35 / 5.07 | 12.10 / 5.43 | 10.21 / 5.91 | | | | |

The notch is narrow in blocker level as well as in Vc (measured on revision
A of the TIA: [notch note](notes/2026-12-17-rx-notch.md)). Only the three CI
corners have a receiver code. Earlier searches: [2026-12-17 code
search](notes/2026-12-17-rx-code-search.md).

## What fails and why

The rows of spec/unmet.tcl that concern the receiver, with the value the list
holds and the issue that carries each:

| row | corner, view | value | limit | issue |
|---|---|---|---|---|
| gss_drop | ss 85, sch | 7.36 dB | <= 6 | 36 |
| supp_blk | ff -40, sch | 16.51 dB | >= 20 | 36 |
| i_rf | ff -40, sch | 10.18 mA | <= 10 | 36 |
| asup_rej | tt 27 / ss 85 / ff -40, sch | 2.7 / 1.9 / 4.4 dB | >= 30 | 26 |
| asup_rej | tt 27 / ss 85 / ff -40, pex | 11.4 / 12.1 / 11.0 dB | >= 30 | 26 |
| supp_blk, gss_drop, gain_lin | tt 27 / ss 85 / ff -40, pex | missing | | 21 |
| area | tt 27, layout | 1.713 mm2 | <= 0.3 | 20 |
| supp_blk, gss_drop | the 12 other corners of make, sch | missing | | 36 |
| fault halfpair | | NOT caught | caught | 36 |

- **gss_drop** at ss 85 (issue 36): lo_and4 revision B closed most of the
  handover's cost (9.48 -> 7.36 dB; lo_gap 44.2 ps at the Monte Carlo's
  worst, within its 50 ps). With ideal LO pulses and no gap the same bench
  gives 7.21 dB ([the handover note](notes/2026-12-19-lo-handover-level.md)):
  what is left is nis_gm's, the tails' headroom at 1.71 V (issues 36, 44).
  Every code searched gives 7.32-8.19 dB.
- **supp_blk at ff -40** (issue 36): the search peaks at 16.52 dB at vc 34,
  while the unmet list's reason gives nis_gm alone at RF 24.4 dB at that code:
  the null is nis_gm's to deepen.
- **i_rf at ff -40** (issue 36): linear mode with the 0 dBm blocker at 1.89 V:
  Id 3.5 mA of the ff -40 code plus the TIAs, whose class-AB sources carry
  more in that run (10.18 mA; 10.44 on lo_and4 revision A). At pex it passes
  (9.87 mA, revision A's run).
- **asup_rej** (issue 26): vdda reaches the IF as common-mode current that the
  TIAs' fast input CM loop and mismatch turn differential. `make
  rx-asup-budget.tt.27 ASUPSEED=3` (2026-12-18): the I TIA's own vdda
  terminals give 631 of the 651 mV/V at the IF, nis_gm's tails 185 mV/V; the
  class-AB sources carry 435 uA/V of 1 MHz current each. The static bench
  (lo0, lo1 held on) is what make test judges; issue 26 judges the row with
  the LO running and keeps the static bench as the budget tool. The budget of
  revision A: [2026-12-16 asup note](notes/2026-12-16-rx-asup.md).
- The extracted SIR and gain transients (issue 21) take hours each at pex
  ([docs/pex.md](pex.md)) and are not yet reduced to fit make test. The area
  (issue 20): Layout, below. The other 12 corners of make (issue 36) have no
  receiver code, so the SIR bench cannot run there. halfpair (issue 36): one
  offset pair at half width keeps its offset (set by the level shifters) and
  supp_blk does not move ([docs/nis_gm.md](nis_gm.md)).

nf_gm is nis_gm's row ([docs/nis_gm.md](nis_gm.md)); quad_phase and i_lo_ctrl
are the LO path's ([docs/lo.md](lo.md)).

## Layout and area of rx_top

![rx_top](img/rx_top.png)

(rx_top as built at 4316d9b, 2026-12-16, before the TIA's revision B; drawn
outside make: `gds write` in Magic, KLayout's `save_image` in batch.) `make
layout-rx_top` (layout/rx_top.tcl) places the seven leaf cells as subcells:
top to bottom TIA_I (flipped), nis_gm, TIA_Q, ctrl_dac; on the left the spine,
mixer4 between the TIA inputs, lo_and4 / lo_div2 in a deep n-well pocket
(vsslo), ctrl_reg bottom left in its own pocket (vssd). make test requires
drc(full) 0 and a hierarchical LVS match against cells/rx_top.spice
(flow/layout_check.tcl).

Area in make test of 749134a: 1832.7 x 934.9 um = 1.713 mm2 against 0.3 mm2
(FAIL, issue 20). The leaf-cell boxes were last read on 2026-12-16 (4b09f7d,
before the TIA's redraw): 1.016 of 1.710 mm2, the two TIAs 0.506, ctrl_dac
0.239, nis_gm 0.207 ([area note](notes/2026-12-16-rx-area.md)); the rest comes
from every cell being one row as long as nis_gm (1.36 mm) with the left column
beside them. The TIA of revision B has 83 MIM capacitors of 30 x 30 um and two
of 22 x 22 um (cells/tia.spice), about 0.076 mm2 of MIM per TIA. 0.3 mm2 takes
less TIA capacitance or more per area (stacked MIM, MOS capacitors where
linearity does not matter), ctrl_dac and nis_gm drawn in two dimensions, and a
floorplan in which the cells tile. None of it is attempted yet.

## Open

- gss_drop at ss 85, supp_blk at ff -40, i_rf at ff -40, the receiver's own
  Monte Carlo, the halfpair fault and codes at the other 12 corners (issue
  36); nis_gm's tails' headroom (issue 44); the TIA of revision C (issue 45).
- asup_rej, schematic and extracted, judged while receiving (issue 26).
- One code table across the band (issue 19): at LO 0.5 GHz the tt 27 code
  gives 18.14 dB. The extracted SIR and gain transients in make test (issue
  21). rx_top within 0.3 mm2 (issue 20). The TIA as a block with its own
  specification and bench (issue 33, [docs/tia.md](tia.md)).
- Not measured on the TIA of revision B: the 5.3 dBm comparison, the
  end-to-end planted faults of `make rx-test`, asup_rej's transient route,
  gain at 0.65 GHz and at 0.9 GHz at ss 85 and ff -40, the full make. No
  XCHECK for S11, asup_rej or dsup_coup in make test.
- Phase 2 of the brief is not built: the envelope detector closing Vc, the
  8-phase harmonic-rejection path and their benches (tb_rx_env_loop,
  tb_rx_hr_mc), in spec/unmet.tcl with no issue yet.

## Notes (the way here)

Dated notes; their figures may be superseded by the above.

- 2026-12-16: [landed cells](notes/2026-12-16-rx-landed-cells.md), [asup_rej
  budget](notes/2026-12-16-rx-asup.md), [make test at the CI
  corners](notes/2026-12-16-rx-make-test.md),
  [cross-checks](notes/2026-12-16-rx-crosschecks.md),
  [area](notes/2026-12-16-rx-area.md).
- 2026-12-17: [settling, revision A](notes/2026-12-17-rx-settling.md), [code
  search](notes/2026-12-17-rx-code-search.md), [DC
  proxy](notes/2026-12-17-rx-dc-proxy.md), [nis_gm's gain
  loss](notes/2026-12-17-nis-gain-loss.md), [LO
  handover](notes/2026-12-17-lo-handover.md), [notch over blocker
  level](notes/2026-12-17-rx-notch.md).
- 2026-12-18: [cold starts on revision B](notes/2026-12-18-rx-cold-starts.md).
- 2026-12-19: [the LO handover at the switches' conduction level, lo_and4
  revision B](notes/2026-12-19-lo-handover-level.md).
