# Cold starts on the TIA of revision B

Date: 2026-12-18. Served issue 31 (a receiver that settles within a microsecond).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

The TIAs' input common-mode loop is redrawn (docs/tia.md: a faster error
amplifier, class-AB sources and sinks; revision A is what
[the settling note of 2026-12-17](2026-12-17-rx-settling.md) describes). The receiver now settles within the short form's
0.7 us start-up, and every run of make test, make, rx-tune and rx-notch
starts cold. The warm files (the .ic files of the bench's warm folder) and the 20 us
references are deleted from the tree; the XCHECK route is a 10 us cold reference (ref10,
bench/rx/ref/, `make rx-ref.<c>.<t>`). The warm-start code stays as an analysis
tool (analysis/rx_hold.tcl; `make gate-warm` still holds it).

## Cold short runs pass the gate

The SIR runs of make test at the table's codes (the clean-clone CI of
a33473b, 2026-12-18; the code search's runs at the same codes gave the same
lines to the last digit), cold, 0.7 us and the window, the gate over the
window's two halves; drift between the halves in dB (limits: wanted 0.3,
blocker 0.2):

| corner, code | lin0 (wanted) | lin_0 (blocker) | nl_0 (blocker; wanted printed, not judged in the short form) |
|---|---|---|---|
| tt 27, vc 37 | +0.067 | -0.001 | +0.048 (wanted +0.154) |
| ss 85, vc 41 | +0.024 | +0.001 | +0.029 (wanted +0.507) |
| ff -40, vc 34 | +0.073 | -0.001 | +0.012 (wanted +0.210) |

In revision A the cold tt 27 nl_0 run was refused (blocker -0.32 dB). The
nonlinear wanted's halves are half periods of the wanted, where its fit
cannot tell it from DC (bench/rx/rx_settle.tcl); the whole-window figure is
held to the 10 us reference instead (below).

## Figures (make test, clean clone of a33473b on 2 cores, 2026-12-18)

Short form (cold) against the 10 us cold reference (bench/rx/ref/, XCHECK
route=ref10, tol 0.5 dB) and the Q output (tol 1.5 dB), in dB:

| corner, code | supp_blk short / 10 us / Q | gss_drop short / 10 us / Q | gain_lin short / 10 us (LO) | i_rf (mA, worst run) |
|---|---|---|---|---|
| tt 27, vc 37 id 11 | 27.21 / 27.16 / 27.16 PASS | 6.48 / 6.47 / 6.17 FAIL | 28.09 / 28.06 (0.9 GHz) PASS | 9.21 PASS |
| ss 85, vc 41 id 10 | 19.44 / 19.41 / 19.45 FAIL | 9.48 / 9.36 / 9.12 FAIL | 28.04 / 28.00 (0.8 GHz) PASS | 8.54 PASS |
| ff -40, vc 34 id 13 | 17.02 / 16.98 / 17.01 FAIL | 4.72 / 4.69 / 4.49 PASS | 28.95 / 28.94 (0.8 GHz) PASS | 10.44 FAIL |

Every short figure is within 0.12 dB of its 10 us reference. Revision A's
make test (8987a7c, warm short form) gave supp_blk 20.41 / 15.95 / 16.96 and
gss_drop 6.81 / 9.92 / 4.44 dB at tt / ss / ff with the old codes: tt 27's
suppression now passes with 7 dB of margin (code vc 37, the search's
deepest), ss 85 is 0.56 dB short, ff -40 is where it was. The 10 us
references also give gain_lin at tt 27 at 0.4 and 0.8 GHz: 28.91 and 28.29
dB (0.9 GHz, 28.06 dB, is the band's worst).

i_rf's XCHECK (each run's transient average against its own operating
point): 3.3-8.3 % apart (revision A: 0.5-4.4 %), the class-AB sources
carrying more while the blocker is received; tol 10 %.

The small-signal bench (5 seeds): S11 -16.91 / -16.63 / -16.84 dB (sch),
-12.49 / -12.06 / -12.62 dB (pex); dsup_coup -162 / -154 / -165 dB (sch),
-82 / -83 / -84 dB (pex); asup_rej 2.69 / 1.92 / 4.44 dB (sch), 11.44 /
12.10 / 10.97 dB (pex), see "The small-signal bench with the new loop"
below; i_rf at pex 8.94 / 8.34 / 9.87 mA (ff -40
at pex passes now: 10.01 mA before).

make test took 2893 s on 2 cores (revision A's 8987a7c: 3751 s), the
receiver's 10 transients 4.90 M iterations (13 transients, 5.68 M before):
the nonlinear windows grew to one wanted period (+0.43 us each), gain_lin
runs at ss 85 and ff -40 came from the SIR bench's lin0, and tt 27's 0.4 GHz
gain run moved to make (the band's worst LO, 0.9 GHz, stays).

## Two stimulus points make test does not use (2026-12-18)

The SIR bench cold, gated, at points no warm file could have served before:
the LO at 0.5 GHz (wanted 0.7 MHz above, blocker 10 MHz below, 0 dBm), and
the mismatch library tt_mm at seed 3 (the SIR bench's own seed setting), both
at tt 27 with the table's words (`tclsh bench/rx/rx_bench.tcl run <case>
CORNER=tt TEMP=27 ... LO=0.5e9` or `LIB=tt_mm SEED=3`, RXNAME lo500 / seed3):

| point | lin0 drift (wanted) | lin_0 drift (blocker) | nl_0 drift (blocker) | gate | supp_blk | gss_drop |
|---|---|---|---|---|---|---|
| LO 0.5 GHz | +0.101 dB | 0.000 | +0.002 | all three pass | 18.14 dB | 6.10 dB |
| tt_mm seed 3 | +0.121 dB | -0.006 | +0.050 | all three pass | 27.69 dB | 5.82 dB |

(supp_blk = the lin_0 blocker over the nl_0 blocker, -0.74 / -18.88 and
-1.20 / -28.89 dBV; gss_drop = lin0's wanted over nl_0's, -26.18 / -32.28 and
-26.85 / -32.67 dBV.) At 0.5 GHz the table's code misses 20 dB: the null
moves with the RF frequency (issue 19).

## The wanted's fit over one whole period

The nonlinear runs' window is now one period of the 0.7 MHz wanted
(1.4286 us, was 1.0 us). analysis/rx_fitmodel.tcl refits the runs' own
waveforms (build/run/.../tran_raw.tsv, independently of the bench's fit
call) with the bench's tone set, with a drift term beside DC, and with 2 fw
as well; gss_drop in dB from the code search's runs (tt vc 37, ss vc 41, ff
vc 34; lin0 over 0.6 us in every column):

| window of the nonlinear run | corner | tones | + drift | + drift + 2 fw |
|---|---|---|---|---|
| 1.0 us (first 1.0 us of the same runs) | tt 27 | 6.59 | 6.91 | 11.59 |
| | ss 85 | 9.75 | 9.20 | 6.02 |
| | ff -40 | 4.69 | 5.19 | 4.59 |
| 1.4286 us | tt 27 | 6.48 | 6.34 | 6.27 |
| | ss 85 | 9.48 | 9.47 | 9.45 |
| | ff -40 | 4.72 | 4.67 | 4.71 |

Over 1.0 us the drift term moves gss_drop by 0.3-0.55 dB and 2 fw by up to
5 dB: DC, a drift and the wanted trade places. Over the whole period the
drift term moves it by 0.01-0.14 dB and 2 fw by 0.21 dB at most (tt 27).
supp_blk moves by 0.04 dB at most in every case. The refit with the bench's
own tone set reproduces the bench's figures within 0.02 dB.

## The two loose ends of the settling work

- The sub-MHz content at the I output in nonlinear mode. It is still there
  with the fast loop: the code search's tt 27 vc 37 run leaves a residual of
  -59.4 dBV rms beside a -33.1 dBV wanted (revision A: about 26 dB under
  the wanted as well), and the 100 ns block averages of the window
  (which remove the blocker and everything at the LO rate) leave -62.1 dBV
  that DC, a drift, fw and 2 fw do not explain. More tones do not explain
  it either: blocker products up to |m| <= 3, n <= 4 (31 tones) take the
  residual from -59.4 to -61.4 dBV only. So it is not the input CM loop (it
  did not move when the loop became 20 times faster) and not a low-order
  product of the two tones. On the 10 us reference's 5.714 us window (tt 27
  nl_0, `tclsh analysis/rx_lowres.tcl build/run/rx_long_tt_27_sch_nl_0 nl_0
  CORNER=tt TEMP=27 LEN=long MODE=nl PB=0`), a grid of lines every 175 kHz
  from 175 kHz to 3 MHz beside the tone set explains 2.5 dB of the residual
  (-58.9 to -61.4 dBV): the lines below 1 MHz stand 37-44 dB under the
  wanted (175 / 350 / 525 / 875 kHz: -77.0 / -74.4 / -70.3 / -74.6 dBV), the
  largest of all at 1.225 MHz 32 dB under it. What the revision-A note
  called sub-MHz content is mostly not sub-MHz: the residual lies above
  3 MHz, where the IF record (sampled at 1/8 of the LO period) keeps the
  LO-rate ripple and the blocker's higher products. Its source is the
  switching mixer and the tone model's order, not a loop of ours; the
  wanted's fit over one whole period (above) is what keeps it out of the
  figures. Left as it is.
- The tt 27 lin_0 blocker, which still drifted at 20 us with revision A
  (0.12 dB between the last two-period parts): in the 10 us cold reference
  the two parts (4.29-7.14 and 7.14-10 us) read -1.078 and -1.094 dBV, 0.016
  dB apart. It was the slow input CM loop.

## The small-signal bench with the new loop

- Its operating point. With revision B, `.op` of tb_rx_ac went, through gmin
  stepping, to points that are no state of the circuit: at ff_mm -40 seed 3
  the I TIA's inputs at 2.08 V (above vdda), its sense node at -2e15 V and
  I_vdda 5.8 mA, which the operating-point check did not look at (it held the
  supply current, nis_gm's outputs and the TIA outputs); with guesses for the
  new nodes added, tt_mm 27 seed 4 went to a point with the I outputs at 4.2
  and -2.0 V. The bench now finds the operating point by source stepping
  (`.options gminsteps=0`, the supplies and references ramped as at power-up)
  from guesses taken at tt_mm 27 seed 1, and the check judges the four TIA
  inputs too (0.5-1.3 V; `make rx-opcheck` plants the 2.08 V point and one
  input at 0.499 V). All 15 seeds of make test then sit at the receiving
  point (I_vdda 7.90-9.97 mA).
- asup_rej (the static bench, lo0 and lo1 held on; issue 26 replaces it by
  the transfer while receiving) fell: worst of 5 seeds tt 27 2.7 dB (was
  7.25), ss 85 1.9 (7.33), ff -40 4.4 (4.53), 2026-12-18. `make
  rx-asup-budget.tt.27 ASUPSEED=3` (vdda moved one group of terminals at a
  time): the I TIA's own vdda terminals give 631 mV/V of the 651 mV/V
  differential IF per V (nis_gm's tails 185 mV/V); the class-AB sources carry
  435 uA/V of 1 MHz current each. The fast loop now answers the common-mode
  current vdda injects at 1 MHz (revision A's 4 us loop let it into the
  capacitors), and the mismatch of the sources, sinks and the loop turns part
  of it differential. Left to issue 26 (the supply row's definition and its
  circuit), stated here because revision B moved it.
