# The receiver end to end (issue 5): how it is measured, and where it stands

## What is simulated

- **rx_top** (cells/rx_top.spice) is the whole receiver: ctrl_reg (sky130_fd_sc_hd
  cells, vddd), ctrl_dac, lo_div2 + lo_and4 (vddlo), and rx_core (nis_gm, mixer4,
  two tia; vdda). Kit devices only; the bench supplies the 10 uA reference.
- **Write** (`rx_bench.tcl write`, bench/tb_rx_top_write.spice): rx_top whole,
  RF port terminated, clock held; a reset and one frame clocked in on
  sdi/sclk/csn (200 MHz), then 3 us for ctrl_dac's 0.46 us bit filters. The
  register outputs and ctrl_dac's regenerated bits are read back and must
  equal the word sent (REGWRITE line). Transistor view of the register in the
  short form, XSPICE in the long. About 60-110 s at tt.
- **RF transient** (`rx_bench.tcl run`, bench/tb_rx_core_tran.spice): rx_core
  with nis_gm's five bias currents set from the read-back word by the DAC law.
  The register and DACs are static while receiving; carrying them through
  every 20 ps step measured 3.5x the run time (78 s against 22 s for 0.1 us at tt).
  Every run takes its LO phases from lo_div2 + lo_and4 driven by the 2 x LO
  clock (LOPATH=real; until issue 24 the SIR runs used ideal pulses, which
  the supply-rejection transients still do), and starts cold (operating
  point, no .ic) since issue 31: the TIA's input common-mode loop of
  revision B settles within the start-up (docs/tia_cm.md; from issue 24 to
  issue 31 the short form started warm from a 20 us cold start, Settling).
- **Tone fit**: least squares of the known IF tones (the wanted, the blocker,
  its harmonics and their first-order products with the wanted) to the
  differential I output, sampled at 1/8 LO period, after TSET = 0.7 us over
  TWIN = 0.6 us (one wanted period, 1.4286 us, in nonlinear mode) in the
  short form, or after 4.29 us over 5.71 us of a 10 us cold start in the
  long form (until issue 31: 1.0 us and a 20 us long form); each run
  passes the settledness gate over two parts of its window (Settling). Why
  not a spectrum: a coherent window for the 0.7 MHz wanted tone needs whole
  periods (1.43 us each), and at 3-5 minutes per simulated microsecond on
  one core the short form has to stay near 1 us.
- **Small signal** (`rx_bench.tcl ac`, bench/tb_rx_ac.spice): ctrl_dac with its
  bit pins tied to vddd/vssd per the read-back word, driving rx_core, with lo0
  and lo1 held on (each TIA input then takes the share of nis_gm's output it
  takes on average under 25% switching, and no switch pair shorts a TIA's
  inputs; with all four phases on the TIA ran open loop differentially and
  vdda->IF read +5 to +10 dB). S11 over 0.4-0.9 GHz, vdda and vddd to the
  differential IF at 1 MHz, over fixed mismatch seeds (<corner>_mm): with a
  symmetric netlist the differential coupling is -150 to -200 dB, so only
  mismatch gives a figure.

## Measured with the landed cells (make rx-test, TIA of b0325b2)

Levels are of the differential I output in dBV; the wanted tone -54 dBm at
LO + 0.7 MHz, the blocker 0 dBm at LO - 10 MHz, LO 0.8 GHz, short form
(0.3 + 1.0 us). Each run took 18-32 min of wall time with 9-12 runs sharing
the 8 cores (about 4-5 min alone).

| corner | word (nl) | G_lin,0 wanted | lin blocker | nl blocker | nl wanted | supp_blk (>= 20) | gss_drop (<= 6) | I_vdda (<= 10) |
|---|---|---|---|---|---|---|---|---|
| tt 27 | vc 36 id 11 | -26.54 | -0.22 | -22.44 | -32.00 | 22.2 PASS | 5.46 PASS | 8.6-9.1 mA; 9.20 rx_top at rest |
| ss 85 | vc 38 id 11 | -26.76 | -0.45 | -38.19 | -33.60 | 37.7 PASS | 6.84 FAIL | 8.5-8.9 mA |
| ff -40 | vc 34 id 13 | -26.09 | +0.33 | -17.87 | -30.97 | 18.2 FAIL | 4.88 PASS | 9.6-9.9 mA; 9.86 rx_top at rest (lin) |

Every word above was first written through rx_top's register (transistor
view) and read back (REGWRITE) before its runs.

SIR lines (tt 27, 0 dBm): linear wanted -20.45 blocker -0.22 (SIR -20.2 dB),
nonlinear wanted -32.00 blocker -22.44 (SIR -9.6 dB), improvement 10.7 dB.
At 5.3 dBm: linear -20.66 / +0.13, nonlinear -25.24 / -5.29: blocker
suppression 5.4 dB, SIR improvement 5.2 dB, against the thesis's 38.5 and
78.5 dB (printed for comparison only; at 5.3 dBm the code is still the 0 dBm
one). The linear-mode wanted level with the blocker is not a clean tone
measurement: the TIA output is clipped by the blocker (0 dBV, 1 V peak) and
the fit residual is only 20 dB below it; it reads higher than with no
blocker. The SIR improvement inherits that; supp_blk and gss_drop do not use it.

With the DC-transfer codes (vc 40 at tt) the chain gave 10.7 dB of
suppression: in the receiver the null sits about 20 mV lower than in the
source-in-the-loop DC transfer of nis_gm alone, at all three CI corners
(spec/codes.tcl, receiver table, lists the searched codes; that search used
an intermediate TIA).

Where the loss is, at tt (runs with 0 V sources between nis_gm and the mixer,
earlier TIA): nis_gm's blocker current at 790 MHz is 3.45 mA peak linear,
0.39 mA nonlinear (19 dB); its output swings 0.65 V peak (linear) and 75 mV
(nonlinear) differentially at the blocker, from about 190 ohm differential at
LO - 10 MHz. A TIA with an ideal op-amp gave a 5.46 dB drop at tt, the same
as the landed TIA: the drop is nis_gm's under that load, not the TIA's. At
ss 85 nis_gm alone (DC transfer) already drops 5.19 dB.

Gain (linear, no blocker, real LO path lo_div2 + lo_and4): tt 27 29.24 /
29.19 / 29.15 dB at LO 0.4 / 0.65 / 0.9 GHz, ss 85 28.05 dB and ff -40
29.41 dB at 0.9 GHz (limit 25). Fit residual -57 to -61 dBV against -26 dBV
tones.

Supply (small signal, 5 mismatch seeds per corner, nonlinear word):
vdda -> differential IF at 1 MHz gives asup_rej 7.3-17.2 dB at tt_mm, 7.3-17.2
dB at ss_mm 85, 4.9-16.0 dB at ff_mm -40 (limit 30: FAILS; table and budget
below). An ideal TIA (input CM clamped) gave 14.0 / 23.3 / 16.0 dB at tt_mm
seeds 1-3; nis_gm puts 0.88-1.0 mA/V of common-mode current into each output
at 1 MHz, and with the CM held the TIAs' own supply paths take over (below).
vddd -> IF: -151 to -167 dB (the register outputs reach the
analog domain only through ctrl_dac's RC filters and vdda inverters): meets
-40 dB with a wide margin. S11 of the receiver with the mixer attached:
-17.6 to -19.7 dB worst over 0.4-0.9 GHz (limit -10). One ff_mm seed (2) found
a wrong operating point (I_vdda -32 mA) in the small-signal bench; its figure
is not a measurement (the operating-point check now refuses such points, and
with the .nodeset below that seed gives 11.8 dB).

### asup_rej: where vdda enters and where it turns differential (2026-12-16)

Measured with `make rx-asup-budget.<c>.<t> ASUPSEED=n` (analysis/asup_probe.tcl:
every branch current per V of vdda at 1 MHz through 0 V probes in copies of
the cells; analysis/asup_budget.tcl: the differential IF split by
superposition over groups of vdda terminals, which add up to the full
transfer to 0.01 mV/V; the script stops when its plain run does not reproduce
the bench's figure, as at tt_mm 27 seed 5, where that run found another .op). The small-signal bench now guesses the TIA CM loops
and nis_gm's bottom tails too (.nodeset): without that, .op at tt_mm 27 seed 1
found a second solution on this machine (TIA CM loops off, vsink 0 V, TIA
inputs at 0.1 V), and ff_mm -40 seed 2 now gives a figure.

asup_rej today (rx_bench ac, 5 seeds, nonlinear word, 11 s per seed):

| corner | seed 1 | 2 | 3 | 4 | 5 | worst (limit 30) |
|---|---|---|---|---|---|---|
| tt_mm 27 | 17.2 | 15.9 | 9.7 | 10.1 | 7.3 | 7.3 FAIL |
| ss_mm 85 | 15.8 | 17.2 | 10.4 | 10.2 | 7.3 | 7.3 FAIL |
| ff_mm -40 | 16.0 | 11.8 | 7.1 | 5.4 | 4.9 | 4.9 FAIL |

Branch currents, tt_mm 27 (seeds 1, 4, 5; uA per V of vdda, |AC| at 1 MHz):

- nis_gm top tails MTSP/MTSN: 1640-1780 each (DC 2.56-2.63 mA). They sit in
  triode: Vsg 0.93 V, Vsd 0.27 V (tsp 1.44 V, stp 1.17 V), so each is a
  resistor of about 330 ohm from vdda to stp: tsp moves 0.79 V/V, stp 0.45,
  pbias 0.84 (the pbias diode's current moves 21 uA/V through XMRIP's gds,
  x40 at the tails).
- nis_gm bottom tails MBSP/MBSN: 890-1010 each (sbp moves 0.28 V/V, MBS at
  Vds 0.24 V; the gate iref_id moves 0.068 V/V with ctrl_dac's output).
- CG stacks 170-200; PMOS pairs deliver 1540-1640 per output, NMOS pairs take
  700-820: nis_gm's output carries 880-1010 uA/V of common mode, and
  10-34 uA/V differential (p - n of the tails: top 5-24, bottom 10-38).
- The TIA inputs do not hold that CM: bip/bin move 0.73-0.85 V/V (the CM
  loop's OTA is slow; at 1 MHz only the 18 pF feed-forward caps act, about
  1.3 kohm of CM impedance). The sinks XMS1/2 absorb 350-500 uA/V with p - n
  of 1-27 uA/V. Every class-AB output device carries 420-580 uA/V
  (x1p/x1n follow vdda only 0.47 V/V, the NMOS gates 0.41 V/V).
- ctrl_dac's outputs move 23-28 %/V: iref_id 18.6 of 77.5 uA, iref_cg 28.8
  of 103, iref_ls 24.2 of 103 (the unit PMOS gates pdi/pdc track vdda 0.992,
  and ibias picks up 0.008 V/V through the cascodes' Cgd from the PMOS diodes).

Budget by group (differential IF, mV per V on that group's vdda; I / Q):

| group | tt s1 | tt s4 | ss 85 s5 | ff -40 s5 |
|---|---|---|---|---|
| nis_gm tails + reference | 106 / 149 | 569 / 561 | 734 / 657 | 1317 / 1370 |
| nis_gm level shifts | 17 / 25 | 11 / 20 | 14 / 20 | 23 / 29 |
| nis_gm Vc mirrors | 9 / 14 | 13 / 16 | 9 / 27 | 11 / 40 |
| RF PMOS bodies (vbp_rf) | 58 / 102 | 80 / 117 | 106 / 148 | 152 / 237 |
| ctrl_dac | 12 / 58 | 97 / 121 | 117 / 142 | 215 / 279 |
| TIA I | 36 / 33 | 33 / 29 | 21 / 18 | 134 / 118 |
| TIA Q | 72 / 82 | 85 / 96 | 106 / 120 | 382 / 426 |
| total (vector sum) | 138 / 106 | 311 / 273 | 430 / 311 | 570 / 525 |
| asup_rej | 17.2 | 10.1 | 7.3 | 4.9 |

The limit asks for 31.6 mV/V. Every group but the level shifts and Vc
mirrors is over it on its own, and they partly cancel: taking out the
ctrl_dac and both TIA shares leaves 15.2 / 6.6 / 4.3 / -1.2 dB (worse), taking
out the tails alone 12.6 / 8.9 / 7.3 / -0.1 dB. The injections all land on the
same node, nis_gm's output and the TIA inputs, and are converted to
differential there; the conversion, not one source, sets the figure.

Experiments on copies (build/asup/, not in cells/; tt_mm 27 seeds 1-5):

| change | asup_rej seeds 1-5 (dB) | effect measured |
|---|---|---|
| none | 17.2 15.9 9.7 10.1 7.3 | |
| nis_gm: tail gates through xhigh_po l=100 + 3.3 pF PMOS cap to vdda | 14.2 - - - 11.8 | top tail 1.43 mA/V (gate 0.93 V/V) |
| nis_gm: tails W=320, degeneration l=15 (reference scaled) + gate filter | 15.3 15.5 23.4 2.8 12.2 | saturated (Vsd 0.55 V), still 0.88 mA/V: the L=0.35 lvt gds |
| nis_gm: tails W=640, l=30 + gate filter | 13.6 15.0 23.6 5.7 13.8 | 1.28 mA/V (Vsd 0.30 V at Vov ~0.25) |
| same, gate filter 1.2 Mohm / 13 pF | 12.6 15.3 22.5 5.4 13.8 | gate 0.97 V/V; 1.07 mA/V |
| ctrl_dac: cascode gates on an RC copy of ibias, PMOS diode gates capped to vdda | 29.7 7.7 21.4 4.6 4.1 | bottom tails 0.62 mA/V, top unchanged |
| diagnostic only: ideal matched CM clamp at each TIA's inputs (B sources) | 13.3 13.9 9.0 14.5 10.0 | see below |

With the ideal CM clamp (seed 3) the nis_gm tails fall to 30 / 66 mV/V, bodies
53 / 48, ctrl_dac 50 / 45, and the TIAs' own supply takes over: TIA I
328 / 291, TIA Q 108 / 125 mV/V. In that run TIA I sits with 0.42 V of
differential DC offset at its output (nis_gm's mismatch DC current, about
50 uA, straight into Rf with lo0/lo1 held on), its two class-AB halves at
133 and 194 uA, and their 450-530 uA/V of supply current no longer cancel.
So two things must both change for 30 dB: the CM at the TIA inputs must be
held (a CM loop with gain at 1 MHz, absorbing into well-matched, strongly
degenerated sinks), and the TIA's own differential PSRR (class-AB output
stage current moving with vdda) must drop by about 20 dB. Neither the
nis_gm tail resizing nor the ctrl_dac filtering moves the worst seed on its
own; none of these changes is in cells/.

The static bench passes nis_gm's baseband differential current straight to
the IF (lo0 and lo1 held on); under 25 % switching that current is chopped to
the LO and only the common mode reaches the TIAs at 1 MHz. The transient
bench (`rx_bench.tcl asup`, both runs, BIAS=dac) at tt_mm 27 seed 4:
10 mV on vdda gives 0.325 mV at the I output and 2.69 mV at Q (fit residual
-86 dBV): asup_rej 11.4 dB (static bench, same seed: 10.1 dB). Switching does
not rescue the row; the Q channel is the worse one while receiving. Each of the
two transients took 1346 s of wall time (two at once on a loaded machine).

Still to do, in this order: (1) a TIA input CM loop with gain at 1 MHz into
degenerated, matched sinks (and one CM loop per shared nis_gm output, not two
integrators on one node: the I and Q loops share gop/gon in the bench and split
the sink current 58 / 260 uA at tt_mm 27 seed 5, the source of the multiple
.op solutions above); (2) the TIA's class-AB output stage referenced so that
its quiescent current does not move with vdda; (3) nis_gm's top tails out of
triode (owner of nis_gm: the tails are resistors from vdda today). The
budget target shows the effect of each.


## What is in make test (issue 13: every row at the CI corners)

Each corner at its own supply (spec/conventions.tcl: tt 27 at 1.8 V, ss 85 at
1.71 V, ff -40 at 1.89 V; before 2026-12-16 every receiver bench ran at 1.8 V),
with its words written through rx_top's register and read back:

- the SIR bench end to end, short form (lin0, lin_0, nl_0 at 0 dBm; SIRSUM
  lines): supp_blk, gss_drop, i_rf; nis_gm's DC prediction prints beside them
  as PREDICT lines and no longer stands for the row;
- gain_lin through the real LO path: LO 0.4 and 0.9 GHz at tt 27, 0.9 GHz at
  ss 85 and ff -40;
- the small-signal bench over 5 mismatch seeds, the three ports (rf, vdda,
  vddd) in one run per seed on one operating point: S11, asup_rej,
  dsup_coup, I_vdda;
- the area of the rx_top layout make test builds;
- the operating-point check's planted wrong point (FAULT rx_wrong_op).

Measured in make test (2026-12-16, working tree, 6 jobs on 8 cores; each SIR
transient 281-344 s of wall time, each real-LO gain run 190-290 s):

| corner (supply) | supp_blk (>= 20) | gss_drop (<= 6) | gain_lin (>= 25) | asup_rej (>= 30), 5 seeds | dsup_coup (<= -40) | i_rf (<= 10) |
|---|---|---|---|---|---|---|
| tt 27 (1.8 V) | 22.22 PASS | 5.46 PASS | 28.72 (0.9 GHz; 28.99 at 0.4) | 7.25 FAIL | -154.9 | 9.12 |
| ss 85 (1.71 V) | 25.82 PASS | **7.92 FAIL** | 26.42 | 7.33 FAIL | -148.5 | 8.14 |
| ff -40 (1.89 V) | **16.58 FAIL** | 3.96 PASS | 28.81 | 4.53 FAIL | -158.3 | **10.45 FAIL** |

Those SIR and gain figures came from cold starts read after 0.3 us and are
superseded: the steady-state figures make test now prints are in Settling
(below), with the list updated to them.

At 1.8 V the same words gave 22.2 / 5.67 (issue 15's figures) and 18.2 / 4.88
dB at ss 85 and ff -40: the slow corner's lower supply costs the wanted signal
2.3 dB more, the fast corner's higher one 1.6 dB of suppression (the codes were
searched at 1.8 V), and at 1.89 V the receiver draws 10.45 mA in linear mode
with the blocker. Every FAIL is on the unmet list (spec/unmet.tcl) with the
issue that carries it.

## Issue 31: cold starts on the TIA of revision B (2026-12-18)

The TIAs' input common-mode loop is redrawn (docs/tia_cm.md: a faster error
amplifier, class-AB sources and sinks; revision A is what the Settling
section below describes). The receiver now settles within the short form's
0.7 us start-up, and every run of make test, make, rx-tune and rx-notch
starts cold. The warm files (bench/warm/*.ic) and the 20 us references are
gone from the tree; the XCHECK route is a 10 us cold reference (ref10,
bench/ref/, `make rx-ref.<c>.<t>`). The warm-start code stays as an analysis
tool (analysis/rx_hold.tcl; `make gate-warm` still holds it).

### Cold short runs pass the gate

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
cannot tell it from DC (checks/rx_settle.tcl); the whole-window figure is
held to the 10 us reference instead (below).

### Figures (make test, clean clone of a33473b on 2 cores, 2026-12-18)

Short form (cold) against the 10 us cold reference (bench/ref/, XCHECK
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
12.10 / 10.97 dB (pex), see above; i_rf at pex 8.94 / 8.34 / 9.87 mA (ff -40
at pex passes now: 10.01 mA before).

make test took 2893 s on 2 cores (revision A's 8987a7c: 3751 s), the
receiver's 10 transients 4.90 M iterations (13 transients, 5.68 M before):
the nonlinear windows grew to one wanted period (+0.43 us each), gain_lin
runs at ss 85 and ff -40 came from the SIR bench's lin0, and tt 27's 0.4 GHz
gain run moved to make (the band's worst LO, 0.9 GHz, stays).

### Two stimulus points make test does not use (2026-12-18)

The SIR bench cold, gated, at points no warm file could have served before:
the LO at 0.5 GHz (wanted 0.7 MHz above, blocker 10 MHz below, 0 dBm), and
the mismatch library tt_mm at seed 3 (the SIR bench's own seed setting), both
at tt 27 with the table's words (`tclsh checks/rx_bench.tcl run <case>
CORNER=tt TEMP=27 ... LO=0.5e9` or `LIB=tt_mm SEED=3`, RXNAME lo500 / seed3):

| point | lin0 drift (wanted) | lin_0 drift (blocker) | nl_0 drift (blocker) | gate | supp_blk | gss_drop |
|---|---|---|---|---|---|---|
| LO 0.5 GHz | +0.101 dB | 0.000 | +0.002 | all three pass | 18.14 dB | 6.10 dB |
| tt_mm seed 3 | +0.121 dB | -0.006 | +0.050 | all three pass | 27.69 dB | 5.82 dB |

(supp_blk = the lin_0 blocker over the nl_0 blocker, -0.74 / -18.88 and
-1.20 / -28.89 dBV; gss_drop = lin0's wanted over nl_0's, -26.18 / -32.28 and
-26.85 / -32.67 dBV.) At 0.5 GHz the table's code misses 20 dB: the null
moves with the RF frequency (issue 19).

### The wanted's fit over one whole period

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

### The two loose ends of the settling work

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

### The small-signal bench with the new loop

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

## Settling: the steady state of the transients (issue 24, 2026-12-17)

Until issue 24 the SIR and gain figures came from a cold start read after
0.3 us over 1 us. The receiver takes tens of microseconds to settle once the
blocker and the LO switching are there, so those figures were read off a
transient (ss 85: supp_blk 25.8 dB printed, 15.9 dB at the steady state).
Now every RF transient runs through the real LO path (lo_div2 + lo_and4
from the 2 x LO clock), the short form starts warm, and every SIR and gain
run must pass a settledness gate.

### The 20 us references

One cold start of 20 us per case at each CI corner (then make rx-warm.<c>.<t>, a target retired in issue 31 for `make rx-ref.<c>.<t>`,
the long form: XSPICE register view, real LO path, each corner at its
supply), fitted over the last 5.714 us (four periods of the 0.7 MHz wanted
IF), the gate over two parts of two periods. Measured once, 13 runs sharing
8 cores (the wall time of each under that load: ss 85 4523-4786 s, tt 27 5295-10387 s, ff -40 7014-11486 s; with 8 runs on the 8 cores, ss 85 ran at 3.2-3.4 min of wall time per simulated microsecond; each run took 4.2-7.7 M iterations and 1.0-1.7 M time points 4.2-7.7 M iterations and 1.0-1.7 M time points each). The figures
(bench/warm/ref20_<c>_<t>_sch.tcl, the table the short form's XCHECK reads):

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

### How the runs settle (analysis/rx_settle.tcl, `make rx-settle.<c>.<t>`)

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
ideal LO phases, all at 1.8 V; table above) had read the nonlinear blocker at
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

### The short form

Warm start (checks/rx_warm.tcl): all 81 candidate nets (rx::slownets) at
their average over the last 2.857 us of the case's 20 us run,
`bench/warm/rx_<c>_<t>_sch_<case>.ic`, with a fingerprint (md5 of the cell
netlists the run simulates and the settings that set the steady state:
corner, temperature, view, supply, LO, tones, mode, LO path, word); a run
whose fingerprint differs stops and names the target that remade it (then make rx-warm.<c>.<t>)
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

The gate (checks/rx_settle.tcl): the wanted within 0.3 dB and the blocker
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

### gss_drop's second route

At the steady state the drop after nis_gm grew: ss 85 9.83 dB at the IF
against 5.95 dB at nis_gm's output (SIRRF), past the 3 dB the old RF
route allowed, and that route measures nis_gm's share only. The XCHECK is
now the Q output's fit in the same transients (tol 1.5 dB): tt 27 6.81
against 6.24 dB, ss 85 9.92 against 9.35, ff -40 4.44 against 4.93. The RF
ratio still prints (SIRRF).

### The codes

The codes were searched with the cold short form, so the null they were
chosen for was a transient's. Searched again at the steady state
(2026-12-17): the nonlinear run of neighbouring Vc codes, started warm from
the table code's 20 us run (WARM=near: the word differs, the cells and
stimulus are held by the fingerprint), each passing the gate (blocker halves
within 0.01 dB), 0.7 + 0.6 us; the nonlinear blocker at the I output, dBV
(spec/codes.tcl keeps the list):

| corner (Id code) | vc 33 | 34 | 35 | 36 | 37 | 38 | 40 | 42 | linear |
|---|---|---|---|---|---|---|---|---|---|
| ss 85 (10) | | -12.55 | | -14.81 | | **-18.03** | -21.80 | -21.63 | -2.05 |
| tt 27 (11) | | | -17.05 | **-21.35** | -28.23 | | | | -0.94 |
| ff -40 (13) | -14.35 | **-15.85** | -15.31 | | | | | | +1.07 |

(bold: the table's code.) The null moved up at ss 85 (from vc 38 to 40-42,
where it gives 19.6-19.8 dB: no code of this Id meets 20 dB, and the wanted
drops about 10 dB at every one) and at tt 27 (vc 37 is 7 dB deeper than the
table's vc 36); at ff -40 it stayed at vc 34, 17 dB. The table is not
changed here: each change of a code needs new 20 us references at that
corner (about two hours of the machine for its five runs), ss 85 fails
with every code of this Id, and issue 15 (the circuit work on the common
mode the null depends on, and a code search with this bench, planned as a
target rx-tune that is not written yet) searches them.

### The other transient benches

- LO path (checks/lo_meas.tcl, helper run 2026-12-17): the I-to-Q error and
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

## Toward issue 15: the code search and the DC proxy (2026-12-17)

Issue 15 is not done; these are its first measurements, with the tools it
asked for.

### The code search with the SIR bench (`make rx-tune.<c>.<t>`)

`analysis/rx_tune.tcl` runs the nonlinear 0 dBm case of each Vc code of
`TUNE_VCS` at the table's Id. Each run is the short form, warm from the table
code's 20 us run (WARM=near) and passed by the settledness gate. It holds
each code against the table's own linear runs, as the SIR bench does, and
writes `build/tune/rx_tune_<c>_<t>.txt`. The table code's row is make test's
own run; it reproduces the make test figures. Runs took 375-417 s of one core
each.

| corner (Id) | vc | Vc (V) | supp_blk (dB) | gss_drop (dB) | verdict |
|---|---|---|---|---|---|
| tt 27 (11, 3.0 mA) | 36 (table) | 0.180 | 20.41 | 6.81 | gss_drop fails |
| | 37 | 0.185 | 27.34 | 6.73 | gss_drop fails |
| | 38 | 0.190 | 25.06 | 6.84 | gss_drop fails |
| ss 85 (10, 2.75 mA) | 38 (table) | 0.190 | 15.95 | 9.92 | both fail |
| | 41 | 0.205 | 20.43 | 10.01 | gss_drop fails |
| | 43 | 0.215 | 17.82 | 9.53 | both fail |

(For ss 85, vc 40 and 42 of the earlier search are in "The codes" above.)

- No code of the table's Id meets both rows at tt 27 or ss 85.
- At tt 27, vc 37 is 6.9 dB deeper than the table's code and costs the wanted
  no more. gss_drop stays at 6.7-6.8 dB across the codes.
- At ss 85 the null lies between vc 40 and 42 and reaches 20.4 dB at vc 41.
  The wanted drops 9.5-10 dB at every code.
- So the drop, not the null, needs the circuit change.
- The nonlinear short form does not gate the wanted; it is held to the 20 us
  reference instead (Settling). At tt vc 37 the wanted moved 0.83 dB between
  the two parts of the window. The gss_drop figures of codes other than the
  table's are therefore known to about 1 dB, until a 20 us run of that code
  exists.

### The DC proxy at the receiver's common mode and with a load

`analysis/nis_dc.tcl` now takes `VOCM` and `RLOAD`. VOCM is the TIA virtual
ground the outputs are held at (the convention's 0.8 V unless set). RLOAD is
a resistance in series with each output's switch, a first proxy for what the
mixer and the TIA inputs present at the blocker's IF; the default 1 mohm
means none.

The receiver's TIA input common mode at the steady state, from the 20 us runs'
warm files (`vicm`, nonlinear 0 dBm): tt 27 0.895 V, ss 85 0.846 V, ff -40
0.942 V. The linear runs match within 65 mV.

Proxy at each corner's receiver Id, `supp_blk/gss_drop` in dB:

| corner | VOCM (V) | RLOAD (ohm; - none) | Vc 0.17 | 0.18 | 0.19 | 0.20 | 0.21 |
|---|---|---|---|---|---|---|---|
| tt 27 | 0.8 | - | 13.0/4.63 | 16.0/4.43 | 20.7/4.30 | 32.3/4.27 | 27.3/4.37 |
| tt 27 | 0.895 | - | 13.2/4.42 | 16.2/4.15 | 21.0/3.95 | 33.1/3.84 | 26.8/3.86 |
| tt 27 | 0.895 | 50 | 13.3/7.02 | 16.8/6.74 | 22.7/6.51 | 56.2/6.36 | 23.1/6.28 |
| ss 85 | 0.8 | - | 12.4/6.24 | 14.7/6.07 | 17.9/5.95 | 23.1/5.88 | 37.6/5.89 |
| ss 85 | 0.846 | - | 12.2/6.41 | 14.7/6.18 | 18.2/6.00 | 24.1/5.88 | 56.6/5.84 |
| ss 85 | 0.846 | 50 | 12.6/8.56 | 15.2/8.26 | 19.0/8.00 | 26.0/7.79 | 39.3/7.63 |
| ff -40 | 0.8 | - | 14.6/2.48 | 19.2/2.30 | 30.7/2.25 | 25.7/2.41 | 17.5/2.79 |
| ff -40 | 0.942 | - | 15.0/1.58 | 19.4/1.24 | 29.7/1.02 | 27.3/0.98 | 18.5/1.15 |
| ff -40 | 0.942 | 50 | 14.8/3.70 | 19.6/3.42 | 31.9/3.22 | 25.3/3.14 | 17.5/3.20 |

Against the receiver at its table code, at RF (nis_gm's output into the
mixer, the SIRRF line):
- **The drop at RF:** the receiver's is 7.99 / 7.66 / 5.68 dB at tt / ss / ff.
  The proxy at the receiver's common mode with 50 ohm gives 6.74 / 8.00 / 3.70
  dB, and without the load 4.15 / 6.00 / 1.24 dB. A load at the outputs is
  most of what the plain proxy misses.
- **The drop at the IF:** the receiver's is 6.81 / 9.92 / 4.44 dB. At ss 85 the
  mixer and TIA add 2.3 dB to nis_gm's share; at tt and ff they take 1.2 dB
  off it.
- **The null:** the receiver's sits 10-20 mV of Vc below the proxy's, whatever
  the load or common mode: tt vc 37 (0.185 V) against 0.20 V, ss 0.205 V
  against 0.21 V, ff 0.17 V against 0.19 V. It is also far shallower (20-27 dB
  against 30-56 dB).
- So a resistive load and the right common mode do not yet make the proxy a
  predictor of supp_blk. The load at the blocker's IF is complex and differs
  at the blocker's harmonics, and the mixer is time-varying. The next step of
  issue 15 is the load as it is: the mixer switches and the TIA input network
  at the IF, kit devices, in a bench of its own.

At ss 85 (Id 2.75 mA, 50 ohm) a lower common mode lowers the proxy's drop but
moves its null down with it: VOCM 0.55 V gives 16.3/5.88, 20.0/5.73,
26.3/5.61 at Vc 0.19/0.20/0.21, and 0.65 V gives 17.3/7.18, 21.3/7.02,
28.9/6.90. This is a lead for the TIA input common-mode loop (issues 15 and
26), not a result in the receiver.

## Issue 15, second part: where the wanted gain goes (2026-12-17)

Still not done: no circuit or code changed in this part. These are the
measurements that say which change comes next, and the notch over blocker
level, with a make target of its own. All runs below are on the landed cells
unless a row names a change. A change was tried in a copy of the cells under
/work/x15 (outside the repository), run by the SIR bench with CELLDIR and the
good receiver's warm files (WARM=fault), and held to the settledness gate like
every run (a run that did not settle is reported as such). Figures are at the
I output as the SIR bench prints them, supp_blk / gss_drop in dB, against the
same variant's own linear runs.

### nis_gm alone: the common-gate currents clip at the tail current

The DC transfer (tb_nis_gm_dc, linear mode, tt 27, Id 3.0 mA, outputs through
the static switch and 50 ohm into 0.895 V), with the device currents saved:

- At rest each CG device carries 0.68-0.70 mA and the top tail sources 2.71
  mA (its nominal 3.0 mA less what its 135 ohm poly degeneration and the lvt
  pfet leave at stp = 1.14 V).
- At the 0 dBm blocker's peak (EMF/2 = 0.447 V) the source asks about 4.5 mA
  of each side. The CG device that takes it stops at 3.3-3.4 mA, where the
  other tail runs dry. The top tail itself falls to 1.98 mA where stp rises to
  1.40 V.
- The input pins then swing almost the whole EMF: rfp reaches 1.13 V from 0.69.
- The linear mode's G_SS with the blocker is 7.7 dB below G_lin,0 (the
  proxy's "alt" column). The nonlinear mode loses its wanted gain in the same
  clipped region, at the blocker's peaks.

### Knobs of nis_gm, DC proxy and RF transient

The DC proxy is analysis/nis_dc.tcl at the receiver's Id, VOCM at the
receiver's TIA input CM, RLOAD 50 ohm. The RF transient is
analysis/nis_tran.tcl: nis_gm alone, static switch, 0 dBm blocker at 790 MHz,
the wanted at 800 MHz, VOCM the receiver's mean output level (tt 0.845 V, ss
0.749 V). Each cell gives supp_blk / gss_drop at the Vc (V) of deepest
suppression among those tried: Vc 0.17-0.25 V in 5-10 mV steps.

| variant | DC tt 27 | DC ss 85 | RF tt 27 | RF ss 85 |
|---|---|---|---|---|
| as built (pairs W 160, dp 0.15, dn 0.2 V) | 56.2 / 6.36 (0.20) | 39.3 / 7.63 (0.21) | 32.4 / 3.83 (0.19) | 30.2 / 4.87 (0.21) |
| Id 3.5 mA | 29.0 / 5.76 (0.20) | - | - | - |
| Id 4.0 / 4.5 mA | 31.4 / 7.77, 36.6 / 8.69 (0.20) | - | - | - |
| Id 2.0 / 2.25 / 2.5 mA (ss) | - | 36.1 / 10.08, 35.2 / 8.84, 39.7 / 8.14 | - | - |
| top tails' degeneration halved (l 45 to 22.5) | - | 29.8 / 7.66 (0.21) | - | - |
| both tails' degeneration halved | - | 29.7 / 7.42 (0.20) | - | - |
| offset pairs W 80 | 27.2 / 5.82 (0.21) | 35.4 / 7.17 (0.21) | 22.6 / 4.81 (0.20) | 19.2 / 5.75 (0.21) |
| pairs W 80, dp 0.25 V | 25.5 / 5.62 (0.21) | 41.3 / 7.16 (0.21) | 25.1 / 4.89 (0.20) | 19.3 / 5.89 (0.21) |
| pairs W 80, dn 0.3 V | 28.8 / 7.15 (0.21) | 32.1 / 7.23 (0.21) | - | - |
| pairs W 40 | 33.1 / 6.13 (0.21) | 30.7 / 8.03 (0.21) | 18.0 / 6.19 (0.20) | 16.3 / 7.05 (0.21) |
| pairs W 320 | 23.4 / 7.11 (0.19) | 26.0 / 8.70 (0.21) | - | - |

(ss 85 at Id 2.75 mA, tt 27 at 3.0 mA unless the row says otherwise.)

- **A higher Id does not buy the drop back.** At tt the proxy's drop is
  lowest at 3.5 mA and grows above it. At ss it grows for Id below 2.75 mA
  and for Id above 3.0 mA, even with the degeneration halved. The tails'
  headroom eats the extra current: i_rf of nis_gm rises 6.42, 6.91, 7.21,
  7.37 mA for Id 3.0, 3.5, 4.0, 4.5 mA.
- **The DC proxy points the wrong way for the pairs.** Narrower offset pairs
  lower the proxy's drop by 0.5 dB at both corners. At RF they raise it by
  0.9-2.4 dB and make the null shallower. The gate-delay resistors are sized
  for the W 160 pairs. So the DC proxy is no guide to nis_gm at 0.8 GHz.
  Cell changes are judged on the RF transient and the receiver.
- **nis_gm alone at RF drops 3.6-3.8 dB at tt and 4.6-4.9 dB at ss.** The
  receiver at the same codes drops 6.81 and 9.92 dB. So 3-5 dB of gss_drop
  arises where nis_gm meets the mixer and the TIAs, not inside nis_gm.

### In the receiver: the LO handover leaves nis_gm's outputs floating

Node voltages of the receiver's own nonlinear 0 dBm run (the short form,
window 0.7-1.7 us, the deck of make test with the nets written):

| | gop mean (min-max) | TIA inputs mean (min-max) | stp (min-max) | sbp (min-max) |
|---|---|---|---|---|
| tt 27, lin0 (no blocker) | 0.831 (0.759-0.873) | 0.894 (0.888-0.901) | 1.118-1.146 | 0.406-0.445 |
| tt 27, nl_0 | 0.845 (0.643-0.965) | 0.895 (0.873-0.910) | 0.645-1.319 | 0.203-0.775 |
| ss 85, nl_0 | 0.749 (0.496-0.878) | 0.847 (0.825-0.871) | 0.586-1.291 | 0.195-0.743 |

- nis_gm's outputs (gop) dip by about 0.2 V for less than 0.1 ns once or
  twice per LO period, while the TIA inputs behind the switches hold within
  20 mV.
- At ss 85 the dips pull the outputs' mean 0.1 V below the TIA inputs'.
- The bottom pair sources (sbp) reach 0.74-0.78 V while gop is down at
  0.5-0.65 V. The NMOS offset pairs then leave saturation, or conduct
  backwards, at the blocker's peaks.

The LO bench on the landed lo_and4 (tt 27, 1.8 V, mixer4 as load):
- duty 21.7-22.1 % at vdd/2;
- the handover leaves a gap of 34.5 ps at vdd/2 and 11.1 ps at vdd/4;
- rise 71.8 ps, fall 30.8 ps.

The switches' sources sit at the TIA inputs, 0.85-0.9 V, so a switch conducts
only once its gate is about a threshold above that: roughly 1.3 V, 0.72 vdd.
There the gap is wider than at vdd/2. At every handover, nis_gm's outputs
see no path for the gap's length.

The receiver with one thing changed (table codes; tt 27 / ss 85 / ff -40):

| change (exploration copy) | tt 27 | ss 85 | ff -40 | linear gain (lin0 wanted) |
|---|---|---|---|---|
| none (make test) | 20.41 / 6.81 | 15.95 / 9.92 | 16.96 / 4.44 | -26.64 / -26.87 dBV |
| ideal LO pulses (LOPATH=ideal: 40 ps edges, each phase at full swing when the next starts to fall) | 20.45 / 5.20 | 17.02 / 7.32 | 16.30 / 4.58 | -26.49 / -26.68 |
| lo_and4 drivers resized (pfet 36, nfet 6: overlap +18 ps at vdd/2, +48 ps at vdd/4; real LO path) | 20.61 / 5.69 | 16.54 / 8.32 | 16.62 / 4.34 | -26.47 / -26.69 |
| lo_and4 drivers pfet 36, nfet 9 (overlap at vdd/2 at 0.9 GHz: tt -0.6 ps, ss -12.0, ff +6.9) | 20.48 / 5.86 | 16.40 / 8.69 | - | -26.48 / - |
| lo_and4 drivers pfet 36, nfet 12 (overlap at vdd/2 at 0.9 GHz: tt -11.6 ps, ss -25.9, ff -1.8: the present check passes; I/Q 0.002-0.009 deg, I(vddlo) 3.11-3.55 mA) | 20.42 / 5.47 | 16.28 / 9.00 | - | - |
| lo_and4 drivers pfet 48, nfet 6 (overlap +24.8 ps at vdd/2) | - | 16.60 / 8.08 | - | - |
| 2 pF MIM from each nis_gm output to vssa | 19.00 / 5.05 | 14.04 / 7.07 | - | -28.68 / -29.91 |
| 100 pF (ideal, exploration only) across each TIA's inputs | 22.15 / 6.11 | 18.88 / 9.69 | - | -26.43 / -26.62 |
| ideal LO pulses and the 100 pF | - | 19.43 / 6.74 | - | - |
| mixer switches twice as wide (W 120) | 19.81 / 6.94 | - | - | -26.64 / - |

- **The LO handover is the largest single term.** With ideal pulses, the
  nonlinear wanted rises 1.8 dB at tt and 2.6 dB at ss. The linear gain does
  not move. gss_drop at tt then meets its limit (5.20 dB).
- **lo_and4's drivers, resized so that adjacent phases cross above vdd/2,
  take most of that on the real LO path:** tt 5.69 dB (both rows met at the
  table code), ss 8.32 dB. The I/Q error stays 0.002-0.003 deg and I(vddlo)
  3.25 mA at 0.9 GHz. But the LO bench's overlap check holds the phases at
  vdd/2 to 0 ps (lob::overlap_check, "overlapping phases short the I and Q
  paths"), and these drivers fail it by design.
  - What the field holds a 25 % mixer to is that no two switches conduct at
    once. With the switches' sources at the TIA inputs' common mode, that
    level is the switch's turn-on voltage, not vdd/2.
  - Correcting the check toward that (the limit stays 0 ps of simultaneous
    conduction) belongs with the LO path's redesign after extraction
    (issue 18). That issue redraws lo_and4 anyway.
- **A capacitor at nis_gm's outputs is no cure.** 2 pF each costs 2-3 dB of
  linear gain. The nonlinear wanted does not move (-33.73 against -33.45
  dBV), so the drop falls only by the gain lost.
- **More TIA input capacitance helps little:** 0.7 dB at tt, 0.2 dB at ss.
  Wider mixer switches do not help.
- **ss 85 stays 1.3-2.3 dB over the drop's limit with ideal pulses alone.**
  Ideal pulses plus 100 pF more across the TIA inputs give 19.43 / 6.74:
  within 0.8 dB of the drop's limit, with supp_blk short of 20 at the table's
  code.
- **ff -40's null stays at 16-17 dB whatever the LO.**
- Those last steps take nis_gm itself: the tails' headroom at 1.71 V and the
  null at cold fast, judged at RF, not in the DC proxy. The next cells to
  change are lo_and4 (the handover) and the TIA input network (issue 20's
  MOS capacitors give the capacitance without the area).
- **The issue's DC proxy cannot hold supp_blk within 1.5 dB (the XCHECK it
  asks for).** With the 50 ohm load at the receiver's common mode, at the
  table codes, the proxy gives:

  | corner | proxy supp_blk / gss_drop | receiver | supp_blk gap |
  |---|---|---|---|
  | tt 27 | 16.8 / 6.74 | 20.41 / 6.81 | 3.6 dB |
  | ss 85 | 19.0 / 8.00 | 15.95 / 9.92 | 3.1 dB (gss_drop 1.9 dB) |
  | ff -40 | 14.8 / 3.70 | 16.96 / 4.44 | 2.2 dB |

  The null is an RF quantity: the gate-delay resistors and C_M set it at
  0.8 GHz. And as above, the proxy's direction for the pairs is wrong. The
  Monte Carlo lines of supp_blk and gss_drop therefore stay on the DC
  transfer of nis_gm alone, printed as that. The end-to-end Monte Carlo (make,
  tt_mm, 5 seeds) is what the issue asks for in their place, once the rows
  are met at the nominal corner.

### The notch over blocker level (`make rx-notch.<c>.<t>`)

analysis/rx_notch.tcl runs, at each level of NOTCH_PBS and each Vc code of
NOTCH_VCS, the linear and nonlinear short forms. Each starts warm from the
same mode's 0 dBm 20 us run: WARM=level, which holds the cells and the rest
of the stimulus and lets the blocker level and the word differ (make
gate-warm has the cases). Every run is gated.

Runs at each corner's receiver code (the table's), -5 to +6 dBm in 1 dB
steps. make -j6 rx-notch.ss.85 rx-notch.ff.-40 and make -j2 rx-notch.tt.27,
2026-12-17. Every run passed the gate. Each took 260-516 s of one core, with
8 runs sharing 8 cores. 25 runs a corner: the 22 of the levels and codes,
and make test's three 0 dBm runs, which the target runs again.

| blocker (dBm) | tt 27 (vc 36): linear blocker dBV, supp_blk / gss_drop | ss 85 (vc 38) | ff -40 (vc 34) |
|---|---|---|---|
| -5 | -3.74: 3.30 / 15.73 | -4.17: 4.31 / 21.08 | -1.82: 3.26 / 13.00 |
| -4 | -3.02: 4.23 / 23.26 | -3.53: 5.34 / 23.32 | -1.16: 3.95 / 17.77 |
| -3 | -2.38: 5.54 / 30.69 | -3.02: 6.82 / 21.20 | -0.52: 4.98 / 28.32 |
| -2 | -1.79: 7.70 / 14.34 | -2.62: 9.57 / 12.71 | 0.08: 6.66 / 15.82 |
| -1 | -1.31: 13.16 / 8.67 | -2.30: 16.65 / 9.57 | 0.63: 10.37 / 8.74 |
| 0 | -0.94: **20.41** / 6.81 | -2.05: 15.95 / 9.92 | 1.07: 16.96 / 4.44 |
| 1 | -0.66: 8.96 / 9.83 | -1.88: 9.94 / 13.03 | 1.37: 8.63 / 5.31 |
| 2 | -0.45: 6.08 / 13.20 | -1.78: 7.75 / 17.16 | 1.57: 5.21 / 9.92 |
| 3 | -0.37: 5.05 / 17.68 | -1.77: 6.81 / 22.47 | 1.72: 4.10 / 17.50 |
| 4 | -0.32: 4.82 / 19.73 | -1.86: 6.44 / 26.34 | 1.80: 3.88 / 24.72 |
| 5 | -0.39: 5.03 / 21.30 | -2.09: 6.38 / 21.32 | 1.83: 4.18 / 20.43 |
| 6 | -0.63: 5.60 / 18.86 | -2.55: 6.51 / 20.84 | 1.75: 4.93 / 24.82 |

| corner | supp_blk >= 20 dB over | deepest |
|---|---|---|
| tt 27 (vc 36) | 0 dBm only | 20.41 dB at 0 dBm |
| ss 85 (vc 38) | no level | 16.65 dB at -1 dBm |
| ff -40 (vc 34) | no level | 16.96 dB at 0 dBm |
| thesis (40 nm, LO 1.5 GHz, measured with Vc and Id set per blocker level: its Fig. 5.9(d), Table 5.1) | -4.4 to 9.6 dBm; >= 38 dB over 0 to 9.6 dBm | |

- One dB of level on either side of the null costs 7-11 dB of suppression
  at tt. The notch is as narrow as the issue found it.
- Away from the null the nonlinear mode suppresses only 3-10 dB. Its wanted
  falls 8.7-30 dB, because at other levels the zig-zag puts the wanted on
  the steep branch or in the clipped region.
- ss 85's null sits at -1 dBm at the table code.
- A level table needs a code per level (analysis/rx_notch.tcl run, tt 27):
  - at -1 dBm: vc 35 16.2 dB, vc 36 13.2, vc 37 11.1;
  - at +1 dBm: vc 35 8.0 dB, vc 36 9.0, vc 37 10.1.

  The null moves down in Vc as the level falls, and up as it rises. The thesis's range is such a table, not one code. Ours
  is too narrow a notch to tabulate in 1 dB steps. The circuit changes above
  come first.

![notch tt 27](img/rx_notch_tt_27.png)
![notch ss 85](img/rx_notch_ss_85.png)
![notch ff -40](img/rx_notch_ff_-40.png)

(Drawn for this page from the runs above. `make` redraws them into the
datasheet from its own runs.)

## Open

- At the steady state (Settling) supp_blk fails at ss 85 and ff -40 and
  gss_drop at tt 27 and ss 85 (the list has the figures): issue 15. Its
  second part above names the cells to change next. lo_and4's handover comes
  first, with the LO bench's overlap check moved to the switches' turn-on
  level. Then the TIA input network and nis_gm's tails at ss 85. Each cell
  change needs new 20 us references at the three corners (make rx-warm, 13
  runs of 80-120 min) before make test can run it.
- asup_rej fails at every CI corner (worst 7.3 / 7.3 / 4.9 dB): the budget above
  (every vdda group over the limit on its own; the CM at the shared TIA inputs
  and the TIAs' own output stages convert it).
- The long form's agreement with the short one (an open item here until
  2026-12-17) is now measured and held in make test: Settling, above.
- Receiver codes exist for the CI corners only (spec/codes.tcl rx_table).

## Layout of rx_top

![rx_top](img/rx_top.png)

rx_top as built by `make layout-rx_top` (layout/rx_top.tcl): 1844 x 923 um =
1.70 mm2 (limit 0.3 mm2: not met; the leaf cells alone are 1.01 mm2, of which
the two TIAs are 0.51 and ctrl_dac 0.24). drc(full) 0, LVS hierarchical
unique match. Drawn for this page by hand, not by make: `gds write` of the
built rx_top in Magic, then KLayout's LayoutView `save_image` in batch (-zz).
Top to bottom: TIA_I (flipped), nis_gm, TIA_Q, ctrl_dac; left: the spine,
mixer4 between the TIA inputs, lo_and4 / lo_div2 in a deep n-well pocket
(vsslo), ctrl_reg bottom left in its own pocket (vssd).

### Area: where the 1.71 mm2 is, and what 0.3 mm2 would take

Leaf-cell bounding boxes, read in Magic from the cells `make layout-rx_top`
built (clean clone of 4b09f7d, 2026-12-16; `box values` of each cell):

| cell | bbox (um) | mm2 | of which MIM (drawn area, from the netlist) |
|---|---|---|---|
| tia (x2) | 999.5 x 253.3 | 0.253 each, 0.506 | 86 caps of 30 x 30 (+2 of 22 x 22) per TIA: 0.078 each |
| ctrl_dac | 1050.7 x 227.3 | 0.239 | 11 x 20 x 20: 0.004 |
| nis_gm | 1360.7 x 151.9 | 0.207 | 8 x 64 x 64 + 2 x 5 x 5: 0.033 |
| ctrl_reg | 378.6 x 113.8 | 0.043 | none |
| lo_div2 | 309.4 x 37.7 | 0.012 | none |
| lo_and4 | 193.5 x 30.6 | 0.006 | none |
| mixer4 | 73.2 x 45.5 | 0.003 | none |
| sum | | 1.016 | 0.19 |

rx_top itself is 1832.7 x 932.9 um = 1.710 mm2: 0.69 mm2 more than its
cells, because every cell is one long row (the rows are as long as nis_gm,
1.36 mm) and the left column (LO pocket, ctrl_reg) stands beside them.

The area row (0.3 mm2, confirmed at milestone 1) is not met and is not
revised. What the numbers say it takes: the capacitors alone are 0.19 mm2 of
drawn MIM, so the TIAs' 75 pF per channel (Cin 54 pF, Cf 2 x 20 pF, the CM
feed-forward 2 x 18 pF) have to come down or be stacked (a second MIM,
cap_mim_m4_2, over cap_mim_m3_1 doubles the capacitance per area); ctrl_dac
(0.24 mm2 for eleven bits of static bias) and nis_gm (a 1.36 mm row) need
two-dimensional floorplans instead of one row with channel tracks; and rx_top
needs a floorplan in which the cells tile rather than share a row length.
None of that was attempted on 2026-12-16: the
receiver's figures (NF and the LO path at pex, the vdda rejection) came
first.

## Cross-checks: every figure measured a second way (issue 14, 2026-12-16)

Each make test figure of the receiver has an XCHECK line (`*.xcheck` beside
its record, judged by checks/spec_check.tcl; since issue 25 with the
tolerance declared in spec/plan/test_rx.tcl beside the `xcheck` line, no
longer the one the record wrote) and planted errors that must make it FAIL
(checks/rx_xfault.tcl: the figure halved, the sense swapped, and lin0 and
nl_0 exchanged where the bench forms gss_drop, which only the 20 us reference
route sees). Since issue 25 i_rf is compared run by run (each SIR run's
average against its own operating point, and the worst run against the
largest operating point) and gain_lin's switches-held route at every LO the
gain bench ran. Measured at tt 27 (schematic), at issue 14:

| row | reported (a) | second route (b) | tol | route |
|---|---|---|---|---|
| gss_drop | 5.46 dB | 4.85 dB | 3 dB | nis_gm's output into the mixer at RF, v(gop) - v(gon), in the same three SIR transients; ss 85 7.92 against 4.95 dB (2.97 apart: at 1.71 V 3 dB of the drop is in the mixer and TIA, and a halved figure is caught by 0.05 dB only), ff -40 3.96 against 4.97 |
| supp_blk | 22.22 dB (I output) | 22.39 dB (Q output) | 1.5 dB | the Q output's fit in the same transients; ss 85 25.82 / 26.00, ff -40 16.58 / 16.74 |
| i_rf | 9.12 mA | 8.87 mA | 10 % | the operating point the same transient starts from |
| gain_lin | 28.72 dB (LO 0.9 GHz, real LO path) | 29.15 dB | 3 dB | the chain with the switches held (lo0, lo1 on) at the wanted IF, x 2 sqrt2/pi (-0.91 dB): the 25 % commutation against the static split; ss 85 26.42 against 28.80 dB (2.38 apart: the real LO path at 1.71 V), ff -40 28.80 against 29.61 |
| area | 1.710 mm2 | 1.677 mm2 | 5 % | the extent of the eight placed leaf cells (their own areas sum to 1.016 mm2) |

supp_blk at RF does not give the IF's ratio, and that is a finding, not a
tolerance: in linear mode the 0 dBm blocker clips the TIA (about 1 V peak at
its output) and raises the mixer's input impedance, so nis_gm's output
voltage at RF reads 640.7 mV linear against 17.9 mV nonlinear (31.1 dB), and
the mixer switches' channel currents 2.46 against 0.36 mA (16.8 dB), against
22.2 dB at the IF. No tolerance holds a 9 dB honest difference and still
catches a factor of 2 (6 dB), so the row's second route is the Q channel.
The first probe tried, the offset-pair devices' channel currents inside
nis_gm, gave 17.2 / 1.8 dB: at 0.8 GHz about half of their current goes into
the output node's capacitance. For gss_drop the Q output is no second route:
its wanted-tone fit in the 1 us window gave 7.16 / 6.99 / 8.27 dB against the
I output's 5.46 / 7.92 / 3.96 dB (the short window holds 0.7 period of the
0.7 MHz tone; the long form's agreement with the short one is measured for I).

asup_rej has no XCHECK in make test yet. The transient difference while
receiving (`make rx-xasup.tt.27`: two transients with and without 10 mV at
1 MHz on vdda, ctrl_dac on vdda, ideal LO phases, 0.3 + 0.5 us) at the seed
the small-signal bench finds worst, tt_mm 27 seed 5, gave 17.79 dB (I 1.290 mV,
Q 0.103 mV for 10 mV, fit residual -86 dBV) against 7.25 dB from the
small-signal bench: 10.5 dB apart, where seed 4 was 1.3 dB apart (11.4 against
10.1 dB, above). The static bench holds lo0 and lo1 on and passes nis_gm's
baseband differential current straight into the TIAs; switching chops it to
the LO, and at seed 5 that current is what sets the static figure. Both fail
the 30 dB row; which one the row should be judged by is issue 17's first
question. The two transients took 369 and 312 s of one core (ctrl_dac in the
transient), too much for make test beside what it holds.
