# Cross-checks of the receiver: every figure measured a second way

Date: 2026-12-16. Served issue 14 (checks that cannot lie: an independent measurement of every figure).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

## The routes and their figures at issue 14

Each make test figure of the receiver has an XCHECK line (`*.xcheck` beside
its record, judged by checks/spec_check.tcl; since issue 25 with the
tolerance declared in bench/rx/plan_test.tcl beside the `xcheck` line, no
longer the one the record wrote) and planted errors that must make it FAIL
(faults/rx_xfault.tcl: the figure halved, the sense swapped, and lin0 and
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
10.1 dB, in [the asup_rej note](2026-12-16-rx-asup.md)). The static bench holds lo0 and lo1 on and passes nis_gm's
baseband differential current straight into the TIAs; switching chops it to
the LO, and at seed 5 that current is what sets the static figure. Both fail
the 30 dB row; which one the row should be judged by is issue 17's first
question. The two transients took 369 and 312 s of one core (ctrl_dac in the
transient), too much for make test beside what it holds.
