# The receiver with the landed cells: first end-to-end figures

Date: 2026-12-16. Served issue 5 (the receiver end to end: mixer4, tia, rx_core, rx_top and the SIR bench).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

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
78.5 dB (Interference Suppression Techniques for RF Receivers, section
5.4.4, Fig. 5.13; printed for comparison only; at 5.3 dBm the code is still the 0 dBm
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
in [the asup_rej note of the same day](2026-12-16-rx-asup.md)). An ideal TIA (input CM clamped) gave 14.0 / 23.3 / 16.0 dB at tt_mm
seeds 1-3; nis_gm puts 0.88-1.0 mA/V of common-mode current into each output
at 1 MHz, and with the CM held the TIAs' own supply paths take over (same note).
vddd -> IF: -151 to -167 dB (the register outputs reach the
analog domain only through ctrl_dac's RC filters and vdda inverters): meets
-40 dB with a wide margin. S11 of the receiver with the mixer attached:
-17.6 to -19.7 dB worst over 0.4-0.9 GHz (limit -10). One ff_mm seed (2) found
a wrong operating point (I_vdda -32 mA) in the small-signal bench; its figure
is not a measurement (the operating-point check now refuses such points, and
with the .nodeset described in that note that seed gives 11.8 dB).
