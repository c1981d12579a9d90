# Settling: the steady state of the transients (revision A of the TIA)

Date: 2026-12-17. Served issue 24 (the SIR bench measures the steady state).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

Until issue 24 the SIR and gain figures came from a cold start read after
0.3 us over 1 us. The receiver takes tens of microseconds to settle once the
blocker and the LO switching are there, so those figures were read off a
transient (ss 85: supp_blk 25.8 dB printed, 15.9 dB at the steady state).
From issue 24 every RF transient runs through the real LO path (lo_div2 + lo_and4
from the 2 x LO clock), the short form started warm (until issue 31; since
then every run starts cold, [docs/rx.md](../rx.md#settling)), and every SIR and gain
run must pass a settledness gate.

## The 20 us references

One cold start of 20 us per case at each CI corner (then the target rx-warm.<c>.<t>, retired in issue 31 for `make rx-ref.<c>.<t>`,
the long form: XSPICE register view, real LO path, each corner at its
supply), fitted over the last 5.714 us (four periods of the 0.7 MHz wanted
IF), the gate over two parts of two periods. Measured once, 13 runs sharing
8 cores (the wall time of each under that load: ss 85 4523-4786 s, tt 27 5295-10387 s, ff -40 7014-11486 s; with 8 runs on the 8 cores, ss 85 ran at 3.2-3.4 min of wall time per simulated microsecond; each run took 4.2-7.7 M iterations and 1.0-1.7 M time points 4.2-7.7 M iterations and 1.0-1.7 M time points each). The figures
(the files `ref20_<c>_<t>_sch.tcl` in the bench's warm folder, the table the
short form's XCHECK read; deleted in issue 31):

| corner (supply), code | lin0 wanted | lin_0 blocker | nl_0 wanted / blocker | supp_blk (>= 20) | gss_drop (<= 6) | gain_lin (>= 25), LO 0.9 GHz |
|---|---|---|---|---|---|---|
| tt 27 (1.8 V), vc 36 id 11 | -26.65 | -0.83 | -33.29 / -21.32 | 20.49 | 6.64 | 28.09 (28.93 at 0.4 GHz) |
| ss 85 (1.71 V), vc 38 id 10 | -26.87 | -1.98 | -36.42 / -17.90 | 15.92 | 9.55 | 27.91 |
| ff -40 (1.89 V), vc 34 id 13 | -26.03 | +1.10 | -30.79 / -15.91 | 17.01 | 4.76 | 28.76 |

(levels in dBV at the I output; gain_lin also at LO 0.8 GHz from lin0: tt
28.32, ss 28.09, ff 28.94 dB.) Where each run stood at 20 us: the
blocker's two-period parts within 0.12 dB (tt 27 lin_0, still falling
slowly; 0.04 dB or less in the others), the wanted's within 0.23 dB (tt 27
nl_0) and 0.05 dB elsewhere, except lin_0's (not judged, below).

## How the runs settle (analysis/rx_settle.tcl, `make rx-settle.<c>.<t>`)

The I output fitted in 1.43 us windows stepped by 0.71 us along the
nonlinear runs (dBV; wanted / blocker):

| window (us) | ss 85 | tt 27 | ff -40 |
|---|---|---|---|
| 0-1.43 | -28.03 / -19.05 | -30.13 / -15.46 | -41.55 / -15.95 |
| 0.71-2.14 | -34.83 / -18.34 | -32.26 / -15.71 | -30.03 / -16.27 |
| 2.14-3.57 | -35.18 / -17.22 | -32.23 / -16.95 | -30.43 / -16.48 |
| 4.29-5.71 | -35.66 / -16.53 | -32.96 / -18.86 | -30.40 / -16.21 |
| 6.43-7.86 | -36.02 / -16.68 | -32.76 / -20.10 | -30.83 / -16.05 |
| 8.57-10.0 | -36.19 / -17.09 | -33.74 / -20.75 | -30.70 / -15.96 |
| 10.71-12.14 | -36.14 / -17.45 | -33.02 / -21.08 | -30.61 / -15.93 |
| 14.29-15.71 | -36.28 / -17.81 | -33.01 / -21.26 | -30.72 / -15.91 |
| 17.86-19.29 | -36.52 / -17.96 | -33.41 / -21.32 | -30.73 / -15.91 |

At ss 85 the nonlinear blocker rises 2.5 dB over the first 5 us and falls
back 1.4 dB by 20 us (the null passing by as the TIA inputs' common mode
rises); at tt 27 it falls 5.9 dB over 20 us, most of it in the first 10 us;
at ff -40 it is within 0.4 dB from 1 us on. The cold short form (0.3 + 1 us,
ideal LO phases, all at 1.8 V; table in
[the landed-cells note](2026-12-16-rx-landed-cells.md)) had read the nonlinear blocker at
-38.19 (ss 85), -22.44 (tt 27) and -17.87 dBV (ff -40).

The nets that move after the short form's window (analysis/rx_settle.tcl:
the average over 0.36-1.43 us of the cold start against the last 20 % of
the 20 us run, ss 85 nonlinear):

| net | 0.36-1.43 us | steady | moved |
|---|---|---|---|
| TIA input CM (x1.bip/bin/bqp/bqn, xti.vicm) | 0.643 V | 0.845 V | +0.20 V |
| CM loop OTA output, sink gates (xti/xtq.vsink) | 0.999 V | 0.860 V | -0.14 V |
| sink degeneration (ds1, ds2) | 0.199 V | 0.122 V | -0.08 V |
| nis_gm outputs (x1.gop, gon) | 0.598 V | 0.757 / 0.763 V | +0.16 V |
| TIA first-stage tail, output CMFB (tail, vcmfb, vcms, cdr, edia) | | | 0.07-0.23 V |
| nis_gm top tails and level shifters (stp/stn, sbp/sbn, pap..nbn) | | | 0.01-0.06 V |
| TIA bias filters (nbias, nbab, pbias, vref, nbr, pbr) | | | under 1 mV (nbab 7 mV) |
| bias pins (iref_*, ivc_*) | | | under 4 mV |

So the slow state is the TIAs' input common-mode loop: the 5-transistor OTA
with its 2.5 uA tail drives the sink gates (vsink) and, through the 18 pF
feed-forward caps, the charge on the TIA inputs; with the LO switching and
the blocker the inputs settle 0.2 V above where the cold operating point
starts them (at tt 27: 0.76 V at 0.7 us, 0.895 V settled, time constant
about 4 us). The bias filters that issue 24 named as candidates are not slow.

Which of them moves the null: short runs (0.7 + 0.6 us) of ss 85
nonlinear with one group of nets started at its steady state and the rest
cold (analysis/rx_hold.tcl; reference -36.42 / -17.90 dBV):

| started warm | wanted dBV | blocker dBV | gate: wanted / blocker drift between 0.7-1.0 and 1.0-1.3 us |
|---|---|---|---|
| none (cold) | -34.79 | -18.79 | 0.44 / 0.32 dB: refused |
| all 81 candidates | -36.70 | -18.03 | 0.13 / 0.18 dB: passes |
| CM loop and TIA inputs (vsink, inputs, vicm, ds1/ds2) | -36.60 | -17.97 | 0.33 / 0.09 dB: refused, just |
| vsink only | -52.75 | -39.85 | 0.88 / 0.08 dB: refused |
| TIA output CMFB nets only | -57.45 | -40.50 | 1.70 / 0.12 dB: refused |
| nis_gm nets (outputs, tails, shifters) | -34.93 | -18.77 | 0.24 / 0.21 dB: refused |
| TIA bias filters | -34.88 | -18.78 | 0.29 / 0.32 dB: refused |

The TIA input common mode moves the null: started there alone, the short
run lands on the reference within 0.2 dB (its wanted still moves 0.33 dB
between the halves: the rest of the loop, the output CMFB, settles after
it); the bias filters and nis_gm's own nets change nothing. Started with
only vsink or only the output CMFB warm, the inputs pass through a common
mode at which the null is 22 dB deeper (blocker -40 dBV, supp_blk about 38
dB) and the wanted 20 dB lower: the null depends on the CM the TIAs hold
nis_gm's outputs at (vref = vdda/2). That is where the old short form's
25.8 dB at ss 85 came from, and a lead for issue 15. The gate refuses every
partial start; only the full warm start passes it.

## The short form

Warm start (bench/rx/rx_warm.tcl): all 81 candidate nets (rx::slownets) at
their average over the last 2.857 us of the case's 20 us run,
one .ic file per corner, temperature and case in the bench's warm folder
(deleted in issue 31), with a fingerprint (md5 of the cell
netlists the run simulates and the settings that set the steady state:
corner, temperature, view, supply, LO, tones, mode, LO path, word); a run
whose fingerprint differs stops and names the target that remade it (then the target rx-warm.<c>.<t>, since retired)
(`make gate-warm`: 20 cases of stale, missing, malformed and good files;
it found that the fingerprint's %g rounded two code words to one).

Then 0.7 us for the tones' start-up and a 0.6 us window (1.3 us as before).
With 0.3 us the warm runs' first half still held the start-up of the tones
through the TIAs (ss 85 nonlinear wanted -29.1 dBV over 0.3-0.8 us, -36.6
over 0.8-1.3 us; lin0 -27.9 / -26.9); over 0.7-1.0 / 1.0-1.3 us the same
runs read -36.02 / -36.15 and -26.91 / -26.89.

The fit: first order in the wanted (m = -1..1 in m fw + n fb). With
m = -2..2 the 0.6 us window's 2 fw term is nearly collinear with DC and fw:
the ss 85 nonlinear wanted read 0.68 dB under the reference, with m = -1..1
0.28 dB.

The gate (bench/rx/rx_settle.tcl): the wanted within 0.3 dB and the blocker
within 0.2 dB between consecutive parts, two in each form, for the tones a
part can measure:

- the blocker in every run that has one. A part fits the wanted, the blocker
  and its harmonics; the blocker's products with the wanted (fb +- fw, 36-38
  dB under the wanted) only in parts of a wanted period or more: in the short
  form's 0.3 us parts they cannot be told from the blocker, and with them in
  the fit the blocker's halves disagreed by up to 1.3 dB at the 20 us runs'
  steady state; without them, within 0.1 dB (0.002-0.008 dB in the short runs);
- the wanted in the runs without the blocker (lin0, gain; halves within 0.02
  dB at ss 85);
- the nonlinear run's wanted in the long form only (parts of two periods). At
  the output it stands 26 dB over what the fit does not explain (sub-MHz
  content about -64 dBV at tt 27), and in parts shorter than its period the
  fit cannot tell it from DC: on the 20 us runs at their steady state, halves
  of 0.3 us disagreed by 1 to 6 dB and halves of 0.71 us by up to 1.1 dB (tt
  27). In parts of one period it wandered +-0.3 dB at tt 27 with I and Q
  apart (I -33.01 / -33.32 / -33.56 / -33.25, Q -33.41 / -32.87 / -32.82 /
  -32.91 dBV): not a settling (no slow net moves more than 2 mV about its
  trend there); in parts of two periods I 0.23 dB, Q 0.28 dB. In the short
  form it is held to the 20 us reference instead (gss_drop's XCHECK route=ref20);
- not lin_0's wanted: it sits 36 dB under a blocker that clips the TIA, no
  row reads it, and over 14-20 us of the 20 us run it wandered -38.1 to -39.1
  dBV with no trend (printed, not judged; the SIR improvement line built on
  it says so).

The same noise sets the nonlinear run's window: its wanted fitted over 0.6 us
windows started along the 20 us runs spread -32.55 to -34.30 dBV at tt 27
(reference -33.29), over 1.0 us windows -32.97 to -33.62 (ss 85 and ff -40
within 0.36 dB of their references). The nonlinear runs take 0.7 + 1.0 us,
the others 0.7 + 0.6 us.

The short form against the 20 us reference (2026-12-17, the runs make test
runs, each started alone or a few at a time on the shared machine; XCHECK
route=ref20, tol 0.5 dB):

| corner | supp_blk short / 20 us | gss_drop short / 20 us | gain_lin 0.9 GHz short / 20 us | verdicts at the steady state |
|---|---|---|---|---|
| tt 27 | 20.41 / 20.49 | 6.81 / 6.64 | 28.11 / 28.09 (0.4 GHz 28.91 / 28.93) | supp_blk PASS (0.4 dB margin), gss_drop FAIL, gain PASS |
| ss 85 | 15.95 / 15.92 | 9.92 / 9.55 | 27.91 / 27.91 | supp_blk FAIL, gss_drop FAIL, gain PASS |
| ff -40 | 16.96 / 17.01 | 4.44 / 4.77 | 28.77 / 28.76 | supp_blk FAIL, gss_drop PASS, gain PASS |

Every figure within 0.37 dB of its reference. Against the cold short form
make test printed before (22.22 / 25.82 / 16.58 dB supp_blk, 5.46 / 7.92 /
3.96 dB gss_drop, 28.72 / 26.42 / 28.81 dB gain at tt / ss / ff): ss 85 read
9.9 dB too much suppression and 2.0 dB too little drop, tt 27 1.8 dB and 1.4
dB; ss 85's gain was 1.5 dB low. Each short run took 236-432 s of wall time
with 2-4 runs on the machine (the nonlinear ones, 1.7 us, 711-832 s with 13
runs sharing 8 cores).

## gss_drop's second route

At the steady state the drop after nis_gm grew: ss 85 9.83 dB at the IF
against 5.95 dB at nis_gm's output (SIRRF), past the 3 dB the old RF
route allowed, and that route measures nis_gm's share only. The XCHECK is
now the Q output's fit in the same transients (tol 1.5 dB): tt 27 6.81
against 6.24 dB, ss 85 9.92 against 9.35, ff -40 4.44 against 4.93. The RF
ratio still prints (SIRRF).

## The other transient benches

- LO path (bench/lo/lo_meas.tcl, helper run 2026-12-17): the I-to-Q error and
  I(vddlo) in consecutive parts of whole LO periods must agree within 0.05
  deg and 1 %. Largest steps at the CI corners 0.0185 deg and 0.032 %: settled.
  ss -40 at 1.71 V, slow edge (0.4 GHz, -10 dBm): the divider starts two
  periods late and is not settled (0.093 deg between parts in the long form,
  0.073 in the short); it stays on the unmet list (issue 18).
- Supply rejection while receiving (`make rx-xasup.tt.27`: two cold
  transients, ideal LO phases, 0.3 + 0.5 us, tt_mm 27 seed 5): the 1 MHz
  tone of their difference moved I 1.373 -> 1.426 mV (+0.33 dB) and Q 0.235
  -> 0.104 mV (-7.0 dB) between the halves: not settled, and the verb stops
  (limit 0.3 dB, the wanted's). Its figure (17.0 dB from I) is not a steady
  state; issue 26 redoes this bench while receiving and must give it a warm
  start and a window that settles.
- nis_gm's own transient benches (the Fourier cross-checks of the DC
  transfer) are not gated yet.

## Open items as they stood (2026-12-17)

- At the steady state (this note) supp_blk fails at ss 85 and ff -40 and
  gss_drop at tt 27 and ss 85 (the list has the figures): issue 15. Its
  second part ([2026-12-17-lo-handover.md](2026-12-17-lo-handover.md),
  [2026-12-17-nis-gain-loss.md](2026-12-17-nis-gain-loss.md)) names the cells to change next. lo_and4's handover comes
  first, with the LO bench's overlap check moved to the switches' turn-on
  level. Then the TIA input network and nis_gm's tails at ss 85. Each cell
  change needs new 20 us references at the three corners (make rx-warm, 13
  runs of 80-120 min) before make test can run it.
- asup_rej fails at every CI corner (worst 7.3 / 7.3 / 4.9 dB): the budget
  ([2026-12-16-rx-asup.md](2026-12-16-rx-asup.md))
  (every vdda group over the limit on its own; the CM at the shared TIA inputs
  and the TIAs' own output stages convert it).
- The long form's agreement with the short one (an open item here until
  2026-12-17) is now measured and held in make test: this note.
- Receiver codes exist for the CI corners only (spec/codes.tcl rx_table).
