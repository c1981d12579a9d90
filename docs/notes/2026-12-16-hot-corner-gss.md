# The hot-corner G_SS of nis_gm: cause and a partial fix (milestone 1 addendum)

Date: 2026-12-16. Issue: 2 (NIS transconductor at transistor level, the specification table, and the first milestone).

This is a dated note: its figures may be superseded; the current report is docs/nis_gm.md.

## Addendum (second session, 2026-12-16): the hot-corner G_SS, cause and a partial fix

No limit changes here: the specification (`spec/table.tcl`) stays as this
milestone fixed it (every limit equal to the statement of work's figure). What changed is the circuit.

**Cause.** Node voltages of the source-in-the-loop `.dc` at ss 85 C (first
cell, its code) showed where the hot-corner G_SS went. A switched offset
pair's source follows its ON gate, and the gates are copies of the pins,
which swing about +-0.3 V per side in nonlinear mode at 0 dBm. At the blocker
peak stn fell to 0.56 V and sbp rose to 0.83 V, on the wrong side of the
outputs (0.8 V), and the bottom tail sinks MBS had 0.13 V of drain-source
voltage at rest. The outer branch of the zig-zag, whose steep negative slope
near the blocker peak holds |G_SS| up, clipped early (-2.4 mA against -3.4 mA
with an ideal load). Hence the sensitivity to the mixer-switch resistance
this milestone measured (ss 85: 6.73 dB with W=60, 5.17 with W=240, 4.78 with
W=1200), and why wider offset pairs or more CG gm did not help (measured,
both worse).

**Change** (`cells/nis_gm.spice`): the bottom tail degeneration halved
(generic poly l 30 -> 15, the reference likewise so Id = 40 Iref holds).

**Judged at the band, not only at DC.** About 30 variants were measured
(code search at the hot corners with `analysis/nis_tune.tcl CELLDIR=...`,
NF with `bench/nis_gm/nis_ac.tcl`, and the 0.79 GHz transient of
`bench/nis_gm/nis_tran.tcl`; scratch netlists outside the tree, not kept). The
variant that also drops the PMOS-pair shift dp and halves dn met gss_drop at
14 of 15 corners at DC (fs 85 6.32 dB) and was committed for an hour, but at
0.79 GHz with the table's codes it suppressed only 20.4 (tt 27), 19.5 (ss 85),
16.0 (ff -40), 19.7 (ff 85) and 15.0 dB (fs 85), against 24.5-25.6 dB for the
first cell and this one; dp was the cause (tt 27: dp alone 20.4 dB, the bottom
resistor alone 24.5 dB). A fix that holds only in the DC prediction is no fix
for a receiver, so it was reverted. Wider PMOS pairs or a shorter top
resistor fixed fs 85 at DC too, but cost NF (8.26-8.36 dB at 85 C) and
suppression at the band (17.6 dB at tt).

**This cell, per corner** (0 dBm, source in the loop, mixer-switch load; code
search over Id 2.5/3.0/3.5 mA, `spec/codes.tcl`; 0.79 GHz transient where run):

| corner | Vc (V) | Id (mA) | supp_blk (dB) | gss_drop (dB) | supp at 0.79 GHz (dB) |
|---|---|---|---|---|---|
| tt -40 | 0.215 | 3.0 | 31.0 | 2.12 | |
| tt 27 | 0.200 | 3.0 | 32.3 | 4.27 | 24.5 (30.8 one code lower) |
| tt 85 | 0.200 | 3.0 | 28.1 | **6.86** | |
| ss -40 | 0.215 | 3.5 | 32.6 | 0.90 | |
| ss 27 | 0.205 | 3.5 | 29.8 | 2.91 | |
| ss 85 | 0.200 | 3.0 | 27.8 | 5.19 | 24.7 at Id 2.5 (30.1 one code lower) |
| ff -40 | 0.190 | 3.5 | 27.8 | 2.47 | 22.4 (27.1 one code lower) |
| ff 27 | 0.200 | 3.5 | 30.1 | 5.20 | |
| ff 85 | 0.215 | 3.0 | 31.1 | **8.46** | |
| sf -40 | 0.220 | 3.5 | 34.2 | -0.10 | |
| sf 27 | 0.210 | 3.5 | 32.1 | 1.03 | |
| sf 85 | 0.205 | 3.5 | 28.6 | 3.19 | |
| fs -40 | 0.215 | 3.0 | 27.2 | 2.77 | |
| fs 27 | 0.205 | 3.0 | 30.2 | 4.19 | |
| fs 85 | 0.215 | 2.5 | 26.6 | **6.07** | |

**Where this leaves the rows.** gss_drop meets 6 dB at 12 of 15 corners
(first cell: 10 of 15); it misses at tt 85 (6.86), ff 85 (8.46, was 9.99) and
fs 85 (6.07, was 7.25). The RF null sits one Vc code (5 mV) below the DC null
at every corner run: a code table found at the band would gain 5-6 dB of
suppression. **NF got worse**: the halved bottom resistor degenerates the sinks less, and
their noise reaches the output. `bench/nis_gm/nis_ac.tcl LEN=long`, linear mode,
0.8 GHz, this cell: tt -40/27/85 7.66/7.90/**8.04**, ss 7.73/7.78/7.97,
ff 7.77/7.91/**8.45**, sf 7.93/**8.08**/**8.19**, fs 7.47/7.62/**8.58** dB
(first cell: 6.30-7.98 dB, all met). S11 -15.1 to -17.5 dB. So this cell
trades NF at five corners (by 0.04-0.58 dB) for G_SS at two (ss 85 and ff 27
now met; tt 85, ff 85 and fs 85 closer but still over); neither cell signs off the table at all 15
corners, and the CI corners (tt 27, ss 85, ff -40) meet every row with NF
margins of 0.03-0.23 dB. The next step is to recover the sink noise without
the headroom, e.g. longer sinks at the same Vdsat (wider) with the resistor
back at l = 20 (measured with dp = 0: NF 7.72/7.78 dB at sf 27/85).
Open work on issue 2: the hot fast corners (more headroom without dp, e.g. a
per-corner dn code, or a lower-resistance mixer switch), and the code search
at the band instead of at DC.
