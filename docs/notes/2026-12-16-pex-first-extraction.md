# Parasitic extraction: the first extraction and what the layout cost

Date: 2026-12-16. Issue: 7 (Parasitic extraction and post-layout sign-off).

This is a dated note: its figures may be superseded; the current report is docs/pex.md (the flow and the extracted view), with docs/nis_gm.md and docs/lo.md for the blocks.

Measured 2026-12-16 on this machine (8 cores shared with other jobs, so run
times are upper bounds), layouts as `make layout-<cell>` built them from the
committed files in `layout/` at that time (all DRC 0 and LVS-clean). Every number
below comes from a run named beside it; nothing is estimated unless it says so.

The flow as it stood that day (Magic's steps, the nets with resistance and
why, the first two corrections to Magic's output, the checks and the planted
fault) is kept, current and with the S/D correction made later that day, in
docs/pex.md (What is extracted, and why).

## Extraction (make test run, 2026-12-16)

| cell | devices | parasitic C | resistors | extract |
|---|---|---|---|---|
| nis_gm | 583 | 2138 caps, 11.76 pF | 1378 (rfp:177 rfn:177 stp:224 stn:224 sbp:288 sbn:288) | 3.6 s |
| mixer4 | 96 | 621 caps, 0.29 pF | 568 (lo0:47 lo1:47 lo2:47 lo3:47 rfp:95 rfn:97 ip:47 in:47 qp:47 qn:47) | 3.0 s |
| tia | 204 | 773 caps, 12.74 pF | 452 (inp:175 inn:175 outp:51 outn:51) | 3.2 s |
| lo_div2 | 51 | 181 caps, 1.07 pF | 0 | 1.9 s |
| lo_and4 | 96 | 297 caps, 0.57 pF | 140 (lo0:35 lo1:35 lo2:35 lo3:35) | 2.3 s |
| ctrl_dac | 152 | 2567 caps, 11.99 pF | 0 | 3.6 s |
| ctrl_reg | 976 | 7469 caps, 2.89 pF | 0 | 3.6 s (make pex only; no pex bench uses it) |

R counts per net are resistors touching that net's R-nodes. Extraction of all six cells of make test together: under 20 s of one core (two Magic runs each).

## Schematic and extracted

`make test` at the CI corners (records `build/meas/test`, the run of
2026-12-16; the same table was in `docs/datasheet.md` of that run). S11 is the worse of the
two modes, NF linear mode; S11 (pex) is the worse of the nis_gm cell bench and
the receiver's small-signal bench (-4.5 and -4.6 dB).

| id | corner | temp (C) | sch | pex | difference | unit | ours | pex verdict |
|---|---|---|---|---|---|---|---|---|
| s11 | ff | -40 | -16.6 | -4.5 | +12.05 dB | dB | <-10 | FAIL |
| s11 | ss | 85 | -16.9 | -4.52 | +12.37 dB | dB | <-10 | FAIL |
| s11 | tt | 27 | -16.9 | -4.5 | +12.41 dB | dB | <-10 | FAIL |
| nf_gm | ff | -40 | 7.77 | 13.5 | +5.77 dB | dB | <=8 | FAIL |
| nf_gm | ss | 85 | 7.97 | 14.2 | +6.26 dB | dB | <=8 | FAIL |
| nf_gm | tt | 27 | 7.9 | 14 | +6.11 dB | dB | <=8 | FAIL |
| i_rf | ff | -40 | 7.21 | 8.29 | +1.09 mA (+1.22 dB) | mA | <=10 | PASS |
| i_rf | ss | 85 | 8.56 | 7.78 | -0.786 mA (-0.84 dB) | mA | <=10 | PASS |
| i_rf | tt | 27 | 8.73 | 7.99 | -0.739 mA (-0.77 dB) | mA | <=10 | PASS |
| quad_phase | ff | -40 | 0.277 | missing |  | deg | <=1 | FAIL |
| quad_phase | ss | 85 | 0.581 | missing |  | deg | <=1 | FAIL |
| quad_phase | tt | 27 | 0.389 | missing |  | deg | <=1 | FAIL |
| dsup_coup | ff | -40 | no record | -80.3 |  | dB | <=-40 | PASS |
| dsup_coup | ss | 85 | -152 | -79.3 | +72.33 dB | dB | <=-40 | PASS |
| dsup_coup | tt | 27 | -155 | -81.9 | +73.06 dB | dB | <=-40 | PASS |
| asup_rej | ff | -40 | no record | 9.72 |  | dB | >=30 | FAIL |
| asup_rej | ss | 85 | no record | 12.7 |  | dB | >=30 | FAIL |
| asup_rej | tt | 27 | no record | 12 |  | dB | >=30 | FAIL |

i_rf at sch is the worse of the nis_gm bench and the receiver bench, at ff -40
the nis_gm bench only: the receiver bench's ff -40 run stopped on its
operating-point check in that run (seed 2, the -32 mA point the receiver report of that
day named; now docs/rx.md and its dated notes), which is also why dsup_coup at sch has no ff -40 record.
asup_rej at sch is not in make test (rx-test: 4.9-17.3 dB over seeds,
the receiver report of that day; it failed at sch and was open under another issue), so the
pex figures stand alone. quad_phase at pex is missing because the extracted
divider does not divide at LO 0.9 GHz (below).

## What the layout costs, and where (tt 27 C)

### nis_gm: S11, NF, Gm, suppression

`bench/nis_gm/nis_ac.tcl` with nis_gm extracted in parts (`flow/pex.tcl nis_gm
RNETS=...`, and the C lines of the C-only netlist filtered), tt 27 C, linear mode:

| nis_gm netlist | S11 (dB) | NF (dB) | Gm (mS) |
|---|---|---|---|
| schematic | -16.91 | 7.90 | 9.91 |
| C-only extraction, caps on rfp/rfn only | -13.76 | 8.03 | 9.90 |
| C-only extraction, all caps except those on rfp/rfn | -9.94 | 9.20 | 9.50 |
| C-only extraction (no R) | -8.87 | 9.36 | 9.45 |
| C-only extraction without its C lines (devices only) | -16.56 | 7.94 | 9.92 |
| C + R on stp stn | -8.89 | 10.61 | 8.05 |
| C + R on sbp sbn | -8.78 | 8.44 | 8.73 |
| C + R on rfp rfn | -4.77 | 15.23 | 4.34 |
| full pex (R on all six) | -4.75 | 14.01 | 4.21 |

- The RF input track: from the rfp pin at the left edge of nis_gm to its
  common-gate devices (XMCGNP at x = 1004 um, XMCGPP at 1074 um in the 1385 um
  long cell) the extracted network has about 177 ohm (147 + 30 ohm segments
  plus vias) between the pin and each CG terminal; the resistance from the pin
  to the CG terminals all tied together is at least 5.7 ohm (only the shared
  part). A 0.5 um metal3 track (layout/route.tcl `tw`) of 1000-1075 um is
  2000-2150 squares, 94-101 ohm at the kit's 47 mohm/sq by hand. In series with
  the 50 ohm input this halves Gm and takes S11 to -4.8 dB: the largest single
  cost. The fix is in layout/nis_gm.tcl (a wide, short RF input: the pin next
  to the CG devices, or a 10-20 um metal4/5 strap), which was open under
  another issue at the time; not changed here.
- Capacitance: the devices alone (ad/as/pd/ps junctions) cost nothing
  (-16.56 dB); the wiring caps on rfp/rfn cost 3 dB of S11, the caps elsewhere
  (tail and offset nodes) 7 dB, together -8.9 dB.
- Tail nodes: with R on stp/sbp the operating point moves. Op of the tb_nis_gm_ac
  deck, tt 27: v(stp) 1.121 -> 1.291 V, v(sbp) 0.429 -> 0.229 V at the label on
  the track, I(vdda) 6.48 -> 5.64 mA. The extracted source-diffusion contacts
  (585 ohm per p-diffusion licon in the kit's extraction deck; a test pfet
  strip of 5 um gave 58-65 ohm, by hand ~48 ohm) and the 0.5 um tail tracks
  carry the tail current.
- DC transfer at pex (`bench/nis_gm/nis_dc.tcl VIEW=pex`, tt 27, 395 s against
  ~20 s at sch): G_lin 4.30 mS (sch 9.80), supp_blk 0.1 dB (sch 32.3), gss_drop
  -2.12 dB, i_rf 5.64 mA; the nonlinear-mode transfer has 1 zero crossing
  inside +-A0 (the zig-zag needs 3): the NIS function is gone in the extracted
  cell. These are not in make test (the DC sweeps are slow at pex); the SIR
  bench at pex (in make) is where supp_blk is judged end to end.

### LO path: the divider stops dividing

`bench/lo/lo_bench.tcl one`, tt 27 C, 1.8 V, 0 dBm clock:

| lo_div2 / lo_and4 | LO 0.4 GHz | LO 0.9 GHz |
|---|---|---|
| sch / sch | I/Q 0.012 deg, duty 23.3-23.7 %, 1.65 mA | I/Q 0.005 deg, duty 21.5-21.9 %, 3.61 mA |
| sch / pex | I/Q 0.178 deg, single-ended 2.65 deg, 2.15 mA | I/Q 0.421 deg, single-ended 5.52 deg, duty 17.3-22.0 %, 4.66 mA |
| pex / sch | I/Q 0.166 deg, single-ended 9.50 deg, duty 13.4-30.0 %, 2.91 mA | no LO (divider stuck; also at 0.5 and 0.65 GHz) |
| pex / pex | I/Q 0.553 deg, single-ended 10.3 deg, duty 14.3-28.4 %, 3.41 mA | no LO |
| pex without its C lines / sch | | I/Q 0.013 deg, 3.75 mA |

The extracted divider fails because of its wiring capacitance (without the C
lines it works): about 100 fF on each latch output (i 101, ib 104, q 87, qb 99
fF), 139 fF on ckn, and 44 fF of coupling between latch node an and the clock
ckn, from channel-routed metal3 tracks along one long row. The fix is in
layout/lo_div2.tcl (short latch-to-latch wiring, the clock away from the latch
nodes); not changed here. The extracted lo_and4 alone also costs: 0.42 deg
I/Q and 5.5 deg single-ended at 0.9 GHz and 4.66 mA, which would fail
i_lo_ctrl (4 mA) with the divider's share included.

### Receiver small-signal bench (rx_bench ac, pex)

S11 -4.60 dB (sch -18.96 at tt), the nis_gm cost above. dsup_coup -79 to -82
dB against -152 to -155 dB at sch: still 39 dB inside the -40 dB limit; the
path (capacitance between vddd-tied bit nets and analog nets in the extracted
ctrl_dac, or elsewhere) was not traced. asup_rej 9.7-20.8 dB over the seeds at
pex.

## Run times

Measured on cores 6,7 (`taskset -c 6,7`), 2026-12-16, with other jobs on the machine:

| what | time |
|---|---|
| `make test` whole, first pex settings (2 supply seeds at every corner, 10 LO samples) | 2227 s (37 min); it was about 23 min before this issue and the receiver's rx-acd, added the same day |
| the pex additions alone, first settings (`make -j2 pex-test pex-fault`, layouts and register writes taken as made) | 894 s |
| the pex additions alone, as committed (2 supply seeds at tt, 1 at ss/ff, 5 LO samples) | 374 s |
| extraction, six cells | 1.9-3.6 s each |
| nis_ac (S11, NF, i_rf), one corner, two modes | 30-35 s pex, 24 s sch |
| rx_bench ac, one port and seed | 40-49 s pex, 17-19 s sch |
| lo_bench mc, 5 samples | 27-32 s pex (about 6 s a sample); sch 30 samples 78-104 s |
| nis_dc (DC transfer, Fourier), tt 27 | 395 s pex, 20 s sch (not in make test) |
| rx_bench run (SIR transient, 1.3 us, ideal LO), tt 27 | 22.5-25.7 ns simulated in the first 8.8 min at pex, i.e. about 7-8 h a run if the rate holds (stopped, not finished); 1812-1910 s at sch |

So the SIR and gain transients at pex are in `make` only (mk/pex.mk
`rx-sir-pex.tt.27`, `rx-gain-pex.tt.27`), at tt 27; none has been run to the
end yet, and `make` will take many hours with them. supp_blk, gss_drop and
gain_lin therefore have no pex figure yet.

## Not done / left alone

- No layout was changed: the three causes above (the 1 mm, 0.5 um wide RF input
  and tail tracks of nis_gm, the latch and clock wiring of lo_div2, lo_and4's
  loading) are for layout/nis_gm.tcl and layout/lo_div2.tcl,
  layout/lo_and4.tcl, under their own issues. "Fix the layout, not the limit": every pex row above that
  fails is a layout fault, not a limit to revise.
- The routing between the cells inside rx_top is not extracted (rx_core and
  rx_top are glue netlists in the pex view); a hierarchical extraction of
  rx_top (subcells as subcircuits, top-level routing as parasitics) would add it.
- i_rf at sch is the worse of the nis_gm bench and the receiver bench, at ff -40
the nis_gm bench only: the receiver bench's ff -40 run stopped on its
operating-point check in that run (seed 2, the -32 mA point the receiver report of that
day named), which is also why dsup_coup at sch has no ff -40 record.
asup_rej at sch is not in make test (it fails there; open under another issue).
- dsup_coup moved from -155 to -82 dB at pex: the path is not traced.
- extresist's resistances were checked by hand on one test pfet (58-65 ohm
  extracted, about 48 ohm by hand for a 5 um p-diffusion strip) and on the RF
  track (177 ohm extracted, 94-101 ohm by hand for the metal3 alone); the
  difference was not chased further.
