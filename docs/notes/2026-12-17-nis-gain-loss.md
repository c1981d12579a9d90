# Where the wanted gain goes: nis_gm's common-gate currents and its knobs

Date: 2026-12-17. Served issue 15, second part (issue 15 has ended; nis_gm's part is carried by issue 36).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

## Issue 15, second part: where the wanted gain goes

Still not done: no circuit or code changed in this part. These are the
measurements that say which change comes next (this note and
[2026-12-17-lo-handover.md](2026-12-17-lo-handover.md)), and the notch over blocker
level, with a make target of its own ([2026-12-17-rx-notch.md](2026-12-17-rx-notch.md)). All runs below are on the landed cells
unless a row names a change. A change was tried in a copy of the cells
outside the repository, run by the SIR bench with CELLDIR and the
good receiver's warm files (WARM=fault), and held to the settledness gate like
every run (a run that did not settle is reported as such). Figures are at the
I output as the SIR bench prints them, supp_blk / gss_drop in dB, against the
same variant's own linear runs.

## nis_gm alone: the common-gate currents clip at the tail current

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

## Knobs of nis_gm, DC proxy and RF transient

The DC proxy is bench/nis_gm/nis_dc.tcl at the receiver's Id, VOCM at the
receiver's TIA input CM, RLOAD 50 ohm. The RF transient is
bench/nis_gm/nis_tran.tcl: nis_gm alone, static switch, 0 dBm blocker at 790 MHz,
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
