# The LO handover leaves nis_gm's outputs floating

Date: 2026-12-17. Served issue 15, second part (issue 15 has ended; the handover is carried by issue 35).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

## In the receiver: the LO handover leaves nis_gm's outputs floating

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
  0.8 GHz. And as the knobs of nis_gm show
  ([2026-12-17-nis-gain-loss.md](2026-12-17-nis-gain-loss.md)), the proxy's direction for the pairs is wrong. The
  Monte Carlo lines of supp_blk and gss_drop therefore stay on the DC
  transfer of nis_gm alone, printed as that. The end-to-end Monte Carlo (make,
  tt_mm, 5 seeds) is what the issue asks for in their place, once the rows
  are met at the nominal corner.
