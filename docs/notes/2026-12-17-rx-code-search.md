# The receiver codes searched at the steady state, and make rx-tune

Date: 2026-12-17. Served issue 24 (the codes at the steady state) and 15, first part (the code search with the SIR bench).

A dated note: its figures may be superseded; the current report of the receiver is [docs/rx.md](../rx.md).

The search on the TIA of revision B
(issue 31, 2026-12-18) and the codes the table holds now are in docs/rx.md, Codes.

## The codes at the steady state (issue 24)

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

(bold: the table's code on 2026-12-17.) The null moved up at ss 85 (from vc 38 to 40-42,
where it gives 19.6-19.8 dB: no code of this Id meets 20 dB, and the wanted
drops about 10 dB at every one) and at tt 27 (vc 37 is 7 dB deeper than the
table's vc 36); at ff -40 it stayed at vc 34, 17 dB. The table is not
changed here: each change of a code needs new 20 us references at that
corner (about two hours of the machine for its five runs), ss 85 fails
with every code of this Id, and issue 15 (the circuit work on the common
mode the null depends on, and a code search with this bench, planned as a
target rx-tune that is not written yet) searches them.

## Toward issue 15: the code search (first part)

Issue 15 is not done; these are its first measurements, with the tools it
asked for (the DC proxy with a load: [2026-12-17-rx-dc-proxy.md](2026-12-17-rx-dc-proxy.md)).

## The code search with the SIR bench (`make rx-tune.<c>.<t>`)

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

(For ss 85, vc 40 and 42 of the earlier search are in "The codes at the steady state" above.)

- No code of the table's Id meets both rows at tt 27 or ss 85.
- At tt 27, vc 37 is 6.9 dB deeper than the table's code and costs the wanted
  no more. gss_drop stays at 6.7-6.8 dB across the codes.
- At ss 85 the null lies between vc 40 and 42 and reaches 20.4 dB at vc 41.
  The wanted drops 9.5-10 dB at every code.
- So the drop, not the null, needs the circuit change.
- The nonlinear short form does not gate the wanted; it is held to the 20 us
  reference instead ([the settling note](2026-12-17-rx-settling.md)). At tt vc 37 the wanted moved 0.83 dB between
  the two parts of the window. The gss_drop figures of codes other than the
  table's are therefore known to about 1 dB, until a 20 us run of that code
  exists.
