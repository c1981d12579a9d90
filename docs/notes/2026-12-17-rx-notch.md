# The notch over blocker level (make rx-notch)

Date: 2026-12-17. Served issue 15, second part (issue 15 has ended; issues 35 and 36 carry its rows).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

Since issue 31 every notch run starts cold (no
WARM=level); the figures below are of the TIA of revision A and the codes of 2026-12-17.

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
| thesis (Interference Suppression Techniques for RF Receivers: 40 nm, LO 1.5 GHz, measured with Vc and Id set per blocker level; section 5.4.1, Fig. 5.9(d), and section 5.4.5, Table 5.1) | -4.4 to 9.6 dBm; >= 38 dB over 0 to 9.6 dBm | |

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
  is too narrow a notch to tabulate in 1 dB steps. The circuit changes of
  [the LO handover note](2026-12-17-lo-handover.md) come first.

![notch tt 27](../img/rx_notch_tt_27.png)
![notch ss 85](../img/rx_notch_ss_85.png)
![notch ff -40](../img/rx_notch_ff_-40.png)

(Drawn for this page from the runs above. `make` redraws them into the
datasheet from its own runs, into the same picture files: once the datasheet
is generated after a notch run, these pictures show that run, not the runs of
this note; the tables above stay the record of 2026-12-17.)
