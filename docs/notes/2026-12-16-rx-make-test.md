# The receiver in make test: every row at the CI corners

Date: 2026-12-16. Served issue 13 (one list of unmet figures, and every row measured by make test).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

## What make test held of the receiver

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
superseded: the steady-state figures of issue 24 are in
[the settling note](2026-12-17-rx-settling.md), with the list updated to them
then; the current figures are in [docs/rx.md](../rx.md).

At 1.8 V the same words gave 22.2 / 5.67 (issue 15's figures) and 18.2 / 4.88
dB at ss 85 and ff -40: the slow corner's lower supply costs the wanted signal
2.3 dB more, the fast corner's higher one 1.6 dB of suppression (the codes were
searched at 1.8 V), and at 1.89 V the receiver draws 10.45 mA in linear mode
with the blocker. Every FAIL is on the unmet list (spec/unmet.tcl) with the
issue that carries it.
