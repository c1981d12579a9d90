# The DC proxy at the receiver's common mode and with a load

Date: 2026-12-17. Served issue 15, first and second parts (blocker suppression that holds at every corner; ended, replaced by issue 36).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

The proxy held against the receiver at the table
codes (issue 15, second part) closes [2026-12-17-lo-handover.md](2026-12-17-lo-handover.md).

`bench/nis_gm/nis_dc.tcl` now takes `VOCM` and `RLOAD`. VOCM is the TIA virtual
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
