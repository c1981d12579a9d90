# Parasitic extraction (issue 7): what was extracted and what the layout costs

Measured 2026-12-16 on this machine (8 cores shared with other jobs, so run
times are upper bounds), layouts as `make layout-<cell>` built them from the
committed `layout/*.tcl` at that time (all DRC 0 and LVS-clean). Every number
below comes from a run named beside it; nothing is estimated unless it says so.

## Update, later on 2026-12-16: layouts mended (the tables further down are the first extraction)

- nis_gm (layout/nis_gm.tcl, commit 3333b74): RF devices next to the pins,
  rfp/rfn/stp/stn/sbp/sbn on 2 um metal3 bars with via1 along every
  source/drain strip, gate-copy feedthroughs in the row. nis-ac-pex and
  nis-dc-pex (linear-mode S11 and NF; DC-transfer predictions), sch / pex:

  | corner | S11 (dB) | NF (dB) | supp_blk pred. (dB) | gss_drop pred. (dB) |
  |---|---|---|---|---|
  | tt 27 | -16.91 / -12.71 | 7.90 / 9.32 | 32.3 / 35.2 | 4.27 / 4.33 |
  | ss 85 | -16.89 / -12.67 | 7.97 / 9.68 | 27.8 / 27.1 | 5.19 / 5.37 |
  | ff -40 | -16.55 / -12.65 | 7.77 / 8.98 | 27.8 / 30.6 | 2.47 / 2.48 |

  The zig-zag is back (3 zero crossings at every corner), Gm 9.13 mS at tt
  (sch 9.91). NF still fails at pex. What is left is not wiring that the
  layout can shorten: the extraction with its wiring C and R stripped (devices
  only) already gives 7.94 / 8.05 / 7.77 dB, R only 8.36 / 8.51 / 8.21 dB (the
  kit deck's contact resistance in the device strips: ~27 ohm per
  source/drain column; whether the device model already holds it, i.e. whether
  it is counted twice, is not checked). NF at pex needs noise margin at the
  schematic (0.03-0.23 dB today): a circuit change, open (issue 2).
  rx_top 1.702 -> 1.710 mm2.
- lo_div2 / lo_and4 (commit 3f4b86b): each net in one routing channel
  (before, a net with pins in both channels ran the full 305 um row), stages
  in clock order, no stage's input beside its output. Wiring C per net fell
  (i/ib/q/qb 87-104 -> 51-61 fF, bp/bn 102-109 -> 14-17 fF, lo_and4 m0-m3 27-75
  -> 8-9 fF). Extracted LO path now divides at tt 27 for LO 0.4-0.8 GHz
  (I/Q 0.32-0.89 deg, 2.78-5.41 mA), ss 85 0.4-0.65 GHz, ff -40 0.4-0.9 GHz
  (0.29-0.75 deg, 6.5 mA at 0.9 GHz); LO 0.9 GHz still fails at tt and ss.
  i_lo_ctrl cannot be met by layout: the extraction with every wiring C
  removed draws 3.85 mA at tt and 4.08 mA at ff -40 (limit 4); each fF
  switching at the clock costs about 3.4 uA. A circuit decision (smaller
  clock drivers and latches), open.
- make test at pex now holds what the extracted view meets: the receiver's
  S11, I_vdda and vddd->IF (rx-ac-pex at the CI corners). nf_gm, quad_phase,
  asup_rej, supp_blk, gss_drop and gain_lin at pex run in make
  (spec/plan/long_pex.tcl).

## The flow

`make pex-<cell>` = `make layout-<cell>` (build, drc(full), LVS) and then
`checks/pex.tcl <cell>`, which copies the built `.mag` files to
`build/pex/<cell>/` and, in a fresh Magic:

1. flattens the cell (the kit's generators put every device in a subcell, and
   extresist follows a net only inside one cell);
2. `extract all` with `extract do resistance` when the cell has R nets;
3. `ext2sim`, `extresist tolerance 10`, one `extresist include <net>` per net
   listed below (a quoted list is not understood: it extracted nothing),
   `extresist all`;
4. in a second Magic: `ext2spice lvs; ext2spice cthresh 0; ext2spice merge
   conservative; ext2spice extresist on`.

The top `.subckt` is renamed to the cell and its ports written in the order of
`cells/<cell>.spice`, so `VIEW=pex` (`checks/bench.tcl` `cell_path`) drops it
into every bench unchanged. `rx_core` and `rx_top` have no layout in the
benches: their pex netlist is their schematic connectivity around the
extracted leaf cells (the routing between the leaf cells in rx_top's layout is
not in this view).

What carries resistance, and why (everything else is one node per net, with
all its capacitance):

| cell | nets with R | why |
|---|---|---|
| nis_gm | rfp rfn | the 50 ohm common-gate input: series R adds to Rin (S11) and noise (NF) |
| nis_gm | stp stn sbp sbn | offset-pair source (tail) nodes: mA of tail current; R shifts the pairs' operating point |
| mixer4 | lo0..lo3 | switch gates: gate RC slows the edges and skews the phases |
| mixer4 | rfp rfn ip in qp qn | switch channels: in series with the ~12 ohm switches |
| lo_and4 | lo0..lo3 | the driver outputs running to the mixer gates |
| tia | inp inn outp outn | the nets of the Rf/Cf feedback network |
| lo_div2, ctrl_dac, ctrl_reg | none | short internal nodes / static while receiving |

Two corrections to what Magic 8.3.629 writes, both in `checks/pex.tcl`:

- Substrate capacitance of an R-split net: extresist recomputes it per R-node
  and ext2spice adds that to the net's own substrate cap from the `.ext`. The
  recomputed sum was 4 to 18 times the `.ext` figure (nis_gm rfp 1.86 pF
  against 0.106 pF; a single 10 um pfet test cell 3.5 fF against 0.54 fF),
  i.e. it counts the plates over device diffusion and ignores shielding. The
  `.ext` total is kept; only its distribution over the R-nodes is taken from
  extresist (`build/pex/<cell>/rnode_caps.txt` lists both per net). Before
  this, the pex nis_gm had 17.0 pF of parasitic C; after, 11.76 pF, the same
  as the C-only extraction.
- Parallel fingers (`merge conservative`, on nets without R) come out as one
  device with `M=k`; the kit's mismatch is sigma/sqrt(l*w*mult) and reads
  `mult`, so `mult=k` is added: k fingers get the mismatch of one device of k
  times the area, as the schematic's nf device has. lo_div2 went from 203 to 51
  devices (its schematic has 51).

Checks (each stops with the cause): the layout passed LVS; ports equal to the
schematic's (none missing, none extra); at least one device and at least as
many as the schematic's instances; resistors on every listed net; no
negative, zero or unreadable R or C; no caps on an unlabelled substrate
(VSUBS); no node with only capacitors on it. Planted: `make pex-fault` removes
mixer4's lo3 pin label from a copy of the built layout; pex.tcl must fail with
"ports missing from the extraction: lo3" (it does, about 5 s). A test cell
with an untied n-well was refused as a floating node.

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
2026-12-16; the same table is in `docs/datasheet.md`). S11 is the worse of the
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
operating-point check in that run (seed 2, the -32 mA point docs/receiver.md
names), which is also why dsup_coup at sch has no ff -40 record.
asup_rej at sch is not in make test (rx-test: 4.9-17.3 dB over seeds,
docs/receiver.md; it fails at sch and is being worked on elsewhere), so the
pex figures stand alone. quad_phase at pex is missing because the extracted
divider does not divide at LO 0.9 GHz (below).

## What the layout costs, and where (tt 27 C)

### nis_gm: S11, NF, Gm, suppression

`analysis/nis_ac.tcl` with nis_gm extracted in parts (`checks/pex.tcl nis_gm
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
  to the CG devices, or a 10-20 um metal4/5 strap), which another designer owns
  at present; not changed here.
- Capacitance: the devices alone (ad/as/pd/ps junctions) cost nothing
  (-16.56 dB); the wiring caps on rfp/rfn cost 3 dB of S11, the caps elsewhere
  (tail and offset nodes) 7 dB, together -8.9 dB.
- Tail nodes: with R on stp/sbp the operating point moves. Op of the tb_nis_gm_ac
  deck, tt 27: v(stp) 1.121 -> 1.291 V, v(sbp) 0.429 -> 0.229 V at the label on
  the track, I(vdda) 6.48 -> 5.64 mA. The extracted source-diffusion contacts
  (585 ohm per p-diffusion licon in the kit's extraction deck; a test pfet
  strip of 5 um gave 58-65 ohm, by hand ~48 ohm) and the 0.5 um tail tracks
  carry the tail current.
- DC transfer at pex (`analysis/nis_dc.tcl VIEW=pex`, tt 27, 395 s against
  ~20 s at sch): G_lin 4.30 mS (sch 9.80), supp_blk 0.1 dB (sch 32.3), gss_drop
  -2.12 dB, i_rf 5.64 mA; the nonlinear-mode transfer has 1 zero crossing
  inside +-A0 (the zig-zag needs 3): the NIS function is gone in the extracted
  cell. These are not in make test (the DC sweeps are slow at pex); the SIR
  bench at pex (in make) is where supp_blk is judged end to end.

### LO path: the divider stops dividing

`checks/lo_bench.tcl one`, tt 27 C, 1.8 V, 0 dBm clock:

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
| `make test` whole, first pex settings (2 supply seeds at every corner, 10 LO samples) | 2227 s (37 min); it was about 23 min before this issue and the receiver's rx-acd, added the same day by another designer |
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
  loading) are for the owners of layout/nis_gm.tcl and layout/lo_div2.tcl,
  layout/lo_and4.tcl. "Fix the layout, not the limit": every pex row above that
  fails is a layout fault, not a limit to revise.
- The routing between the cells inside rx_top is not extracted (rx_core and
  rx_top are glue netlists in the pex view); a hierarchical extraction of
  rx_top (subcells as subcircuits, top-level routing as parasitics) would add it.
- i_rf at sch is the worse of the nis_gm bench and the receiver bench, at ff -40
the nis_gm bench only: the receiver bench's ff -40 run stopped on its
operating-point check in that run (seed 2, the -32 mA point docs/receiver.md
names), which is also why dsup_coup at sch has no ff -40 record.
asup_rej at sch is not in make test (it fails there; another designer's work).
- dsup_coup moved from -155 to -82 dB at pex: the path is not traced.
- extresist's resistances were checked by hand on one test pfet (58-65 ohm
  extracted, about 48 ohm by hand for a 5 um p-diffusion strip) and on the RF
  track (177 ohm extracted, 94-101 ohm by hand for the metal3 alone); the
  difference was not chased further.

## LO path at pex, 2026-12-16 (evening): where the current and the speed go; not fixed yet

Measured with `checks/lo_bench.tcl one` (0 dBm clock) on the committed cells
and layouts, and with a throw-away deck that gives each block of the two
cells its own supply (so the split below is measured, not estimated).

Committed design (unchanged tonight), LO 0.9 GHz unless said:

| view | corner | divides at 0.9 GHz | I/Q (deg) | I(vddlo) (mA) |
|---|---|---|---|---|
| sch | tt 27 1.8 V | yes | 0.005 | 3.609 |
| sch | ss 85 1.71 V | yes | 0.029 | 3.363 |
| pex | tt 27 1.8 V | no (0.8 GHz: yes, 0.891 deg, 5.413 mA) | | |
| pex | ss 85 1.71 V | no | | |
| pex | ff -40 1.89 V | yes | 0.750 (MC 5 samples: worst 0.844, mean +0.581) | 6.489 |

lo-test (sch, make -j2, 2026-12-16): passes in 130 s; MC 30 samples worst
0.389 / 0.581 / 0.277 deg (tt / ss 85 / ff -40). lo-pex-mc.tt.27 and
lo-pex-mc.ss.85 fail (divider stuck, 37 s and 28 s); lo-pex-mc.ff.-40 passes
(31 s including the extraction).

Supply current per block, tt 27 C 1.8 V (mA):

| block | sch 0.9 GHz | sch 0.8 GHz | pex 0.8 GHz |
|---|---|---|---|
| clock input stages XM1-XM6 (self-biased, class A near the trip point) | 0.449 | 0.406 | 0.652 |
| clock drivers XM7-XM10 (ck, ckb at 2xLO) | 0.576 | 0.512 | 1.064 |
| latches (stacks + always-on keepers) | 0.746 | 0.664 | 1.473 |
| lo_and4 NORs | 0.273 | 0.244 | 0.427 |
| lo_and4 first inverters | 0.407 | 0.362 | 0.532 |
| lo_and4 drivers (the four switch-gate loads) | 1.157 | 1.030 | 1.265 |
| total | 3.61 | 3.22 | 5.41 |

The drivers' share is the load itself (1.157 mA = 178 fF per phase at
1.8 V, 0.9 GHz); the extraction adds most in the latches and the clock
drivers (x2.2 and x2.1). The schematic FETs carry no ad/as/pd/ps (the kit's
defaults are 0), so the schematic has no junction capacitance at all; the
extracted devices do.

Why the extracted divider stops (waveforms at pex tt 0.9 GHz): ck and ckb
are rail to rail; the latch output i takes about 190 ps from 0.1 to 1.0 V
against a half clock period of 278 ps, so the ring falls behind. Extracted
wiring C per latch output: 46.5 / 56.5 / 50.8 / 55.5 fF (i ib q qb) inside
lo_div2 plus 28.3 / 17.2 / 31.5 / 22.5 fF inside lo_and4, about 75 fF a node
(the tracks run over the whole latch block of one 24-device row), against
about 60 fF of gates. ck 60.1 fF, ckb 57.3 fF.

Tried tonight and reverted (pex tt 27 0.9 GHz unless said; none committed):

- Everything about half size (latch pfets 15 -> 8, keeper p 4.5 -> 2.4,
  clock drivers 24/8 -> 14/5 and cross pair 9/3 -> 4.5/1.5, input stage 1
  6/2 -> 3/1, stage 2 -> 4/1.4, NOR 12/6 -> 6/3, inverter 12/3 -> 8/2,
  driver p 24 -> 16): sch 2.68 mA, I/Q 0.036 deg; pex: the clock chain
  itself broke at tt and ss (cp swung 0.9-1.7 V); ff -40: 4.94 mA, overlap
  +15 ps. Two lessons: stage 2 must have stage 1's trip point (same
  geometry per finger, since stage 1's self-bias sets stage 2's input DC),
  and the weak cross pair XM5/XM6 must stay at about 1/4 of stage 2 (at
  1/0.42 against 3/1 it latched cp/cn).
- The same with the clock input as committed: clock fine, latches too slow,
  tt and ss do not divide; ff -40 5.06 mA.
- Clocked (C2MOS) keepers, off while the latch is transparent, to remove the
  keeper-versus-stack fight: even the schematic stays in the common-mode
  state (i = ib, q = qb) from the operating point, as the netlist header
  warns; not usable without a separate start-up asymmetry.
- lo_and4 alone smaller (NOR 6/3 and 3/3, inverter 8/2, driver p 16): sch
  3.20 mA but duty 18.4-18.8 % at tt, 15.6-16.1 % at ss 85 (committed 21.5-21.9
  / 19.7-20.1 %); pex still does not divide; ff -40 5.84 mA.

So shrinking alone does not get there: the latch outputs' load is mostly
wiring, which does not shrink with the devices. What is left to try: a
shorter latch block (two rows, the four outputs short and equal), the latch
outputs buffered before lo_and4 (the NOR inputs and lo_and4's input tracks
off the latch nodes), keepers narrower relative to the stack with an
explicit start-up asymmetry, and only then the clock drivers and the input
stages sized down to what ck/ckb then carry.

Constraint for whoever sizes these cells: checks/layout_fault.tcl plants its
faults by text substitution on literal lines of the layout files
(`lay::fet ${X}N2 n 6 3` in layout/lo_div2.tcl, `lay::fet XD${k}N  n 18 6  lo$k`
and `    lay::fet XR${k}P2` / `P1` in layout/lo_and4.tcl). Changing the size of
the clocked latch nfets or the driver nfets needs that file changed too.
layout/lo_div2.tcl and layout/lo_and4.tcl now take every other size from an
`sz` array at the top (geometry identical to before: the .mag files match
the previous ones apart from timestamps).

### Second round, same evening: a buffered latch, compaction, the real load (none committed)

Each row: cells and layouts changed together, `make pex-lo_div2
pex-lo_and4` (DRC 0 and LVS clean each time), `lo_bench.tcl one` at LO
0.9 GHz, 0 dBm; mA is I(vddlo). "no" = the extracted path does not give
four valid phases.

| variant | pex tt 27 | pex ss 85 1.71 V | pex ff -40 1.89 V | sch tt 27 |
|---|---|---|---|---|
| committed sizes, fewer and wider fingers (last lo_div2 device at x 302 -> 255 um, wiring C 0.79 -> 0.68 pF) | 1.090 deg, 5.80 mA | no (divider stuck) | 0.702 deg, 6.22 mA | 0.006 deg, 3.62 mA |
| + output inverter after each latch node (latch nodes light, lo_and4 and the output wiring on the inverters), lo_and4 smaller | no (phases below 90 % of vdd) | no (divider divides, phases do not) | 0.223 deg, 5.87 mA | 0.010 deg, 3.37 mA |
| buffered latch, stack p 8 / n 6, keeper p 4 / n 1.3, lo_and4 as committed | 0.710 deg, 5.62 mA | no (periods 1163 ps) | 0.142 deg, 6.08 mA | 0.017 deg, 3.48 mA |
| the same, stack p 12 | 0.566 deg, 5.78 mA | no (a phase below 90 %) | 0.253 deg, 6.19 mA | 0.009 deg, 3.56 mA (ss 85: start-up too slow) |

Per block in the third row (pex tt, mA): input stages 0.69, clock drivers
1.09, latches with their output inverters 1.21, keepers 0.24, NOR 0.48,
first inverters 0.58, drivers 1.32. ff -40 1.89 V drew 7-8 % more than tt in
every row. By hand from these figures: every block but the drivers at half
its current gives 3.5 mA at tt and 3.75 mA at ff, with no margin. Meeting the
4 mA row at pex means less wiring as well as smaller devices.

- Clock duty at pex: in the three buffered variants timed at tt, ck was high
  259.5-262 ps and ckb 272-273 ps of the 555.6 ps clock period. That
  difference is where the systematic I/Q error (1.26-2.09 deg) comes from. With the C lines of the input-stage
  nets (ap an bp bn cp cn ckp ckn) taken out of the extracted netlist, 271.6 /
  273.6 ps; with only those of bp bn taken out, 269.5 / 271.5 ps. Putting
  each pair in neighbouring track rows made it worse (2.09 deg). The input
  stages' wiring has to be made symmetric before the latches are shrunk.
- Always-on keepers against the stack: at ss 85 pex the latch node rises
  only after the other side has fallen and released the keeper. Clocked
  keepers remove the fight but leave the common-mode state (i = ib) stable
  even at sch. A weak nfet keeper with a strong pfet keeper (one latch
  leaving each common-mode state is enough) started from the operating
  point at sch tt and ss 85; the forced start-up states were not run.
  The planted fault lo_keeper_weak (keepers at 1/3 must stick at ss 85)
  assumes that the design depends on keeper strength; a design without the
  fight will not fail it.
- The switch load. The bench puts one nfet_01v8 W=120 nf=24 on each phase,
  with source and drain at vsslo. mixer4 has two nfet_01v8_lvt W=60 nf=12,
  with source and drain at the TIA virtual ground (0.8-0.9 V, mixer4.spice).
  Committed cells, sch tt 27, drivers' current: 1.158 mA with the bench's
  load, 1.158 mA with the two lvt switches at 0 V, 0.871 mA at 0.8 V and
  0.837 mA at 0.9 V. Total: 3.609, 3.323 and 3.290 mA. The bench was not
  changed; whether it should carry mixer4's real bias is the lead's call.

## nf_gm after extraction: is the S/D resistance counted twice, and where the NF goes (2026-12-16, evening)

Measured on this machine (8 cores shared; the clone /tmp/nf_clone for the
make targets), nis_gm's layout unchanged (layout/nis_gm.tcl as in 3333b74).

### The extraction: the diffusion piece was counted twice, the contacts were not

`make nis-pex-sd` (analysis/nis_pex_sd.tcl) draws one w 5 um finger of each
RF device type with the kit's generator (one licon column per strip, as every
finger of nis_gm), extracts it with extresist on S and D as checks/pex.tcl
does, three ways, and runs each in ngspice (R per side, metal1 strip middle to
the device terminal, ohm; Ron in deep triode, |Vgs| 1.8 V, |Vds| 20 mV, tt 27):

| device | kit deck | licon at 0 | S/D diffusion at 0 | licon by hand (deck / 14 cuts) | diffusion by hand (gate edge to contact middle) | model's own rsh x nrs | Ron sch | Ron kit deck | Ron corrected |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt l 0.15 | 17.36 | 4.14 | 13.88 | 13.21 | 3.57 | 12.92 (rsh 461.3) | 146.1 | 180.6 | 173.7 |
| pfet_01v8_lvt l 0.35 | 48.16 | 6.38 | 42.45 | 41.79 | 5.85 | 43.71 (rsh 1561) | 826.9 | 934.6 | 922.3 |

- The kit's Magic deck (sky130A.tech, extract section) uses the kit's
  documented values (skywater-pdk docs/rules/rcx/resistance-values.tsv):
  licon 185 (n diff), 585 (p diff), 152 (poly) ohm per cut, mcon 9.3, via
  4.5, via2 3.41, via3 3.41, via4 0.38 ohm; sheets 120 / 197 (n / p diff),
  48.2 (poly), 12.8 (li), 125 / 125 / 47 / 47 / 29 mohm (m1-m5). Identical.
- The model holds a source/drain resistance of its own: BSIM4 (rdsmod 0,
  rsh > 0, nrs given) puts rsh x nrs outside the channel at each side; the
  kit's subckts default nrd = nrs = 0.14/w ("distance of the contact middle
  to the gate", models_fet.spice) and set rsh = swx_nrds (89.1 nf/w + 443.5
  for the nfets, 361 nf/w + 1489 for the pfets). ext2spice writes no nrd/nrs,
  so sch and pex devices both carry it.
- The foundry's extraction table (skywater-pdk docs/rules/rcx/rcx-all.tsv,
  "All Periphery FETs") says what the model holds: modeled RX contacts none,
  sheets diff(min); CAD RX licon/mcon/vias and diff(ext)/poly/li/m1-m3. The
  licon is the extraction's to add; the diffusion from the gate to the
  contact (diff(min)) is the model's.
- Magic's extresist splits the S/D diffusion from the gate edge to the
  contact middle too: 3.48 ohm (n) / 5.71 ohm (p) per 5 um column side
  (kit deck minus "diffusion at 0"), the 0.145 um that nrs = 0.14/w
  describes. That piece was counted twice. checks/pex.tcl now extracts the
  R nets with the 1.8 V S/D diffusion sheet at 1 mohm/sq in a copy of the
  kit's tech file (build/pex/<cell>/sky130A_sdmodel.tech; four lines changed,
  counted; contacts, li, metals, vias and every capacitance as the kit's).
  Interface unchanged (same arguments, outputs and checks).
- Open, and why it does not matter here: the model's rsh x 0.14 um is 64.6
  (n) / 218.5 (p) ohm um, close to the licon's 185 x 0.34 = 63 / 585 x 0.34
  = 199 ohm um per column, far above the diffusion sheet's 16.8 / 27.6 ohm
  um. If the fitted "diff(min)" held the contacts as well (the foundry table
  says it does not), the licon would be counted twice too. Bound, nis_gm tt
  27 linear mode: extraction with licon and diffusion both at 0 (every
  in-device R gone, R from the rfp pin to the CG terminals 2.04 / 3.06 ohm
  instead of 3.51 / 4.78): NF 9.21 dB against 9.31. Either way the devices'
  own contacts are worth at most 0.1 dB of nf_gm.

Effect of the correction (nis-ac-pex, pex.tcl before / after): tt 27 NF
9.32 / 9.31 dB, S11 -12.71 / -12.69 dB; ss 85 9.68 / 9.67, -12.67 / -12.65;
ff -40 8.98 / 8.96, -12.65 / -12.63. R from the rfp pin to the CG NMOS /
PMOS source terminals (all tied) 3.77 / 4.90 -> 3.51 / 4.78 ohm. Other
cells: make -j2 pex-test pex-fault pex-lo_and4 pex-lo_div2 pex-tia in the
clone, all PASS: receiver S11 at pex -12.51 / -12.14 / -12.72 dB, vddd->IF
-79.1 (-85.8 seed 2) / -80.3 / -76.2 dB, I_vdda 8.68 / 8.31 / 9.25 mA
(tt / ss 85 / ff -40); FAULT pex_port_lost caught; 306 s wall on 2 jobs
including the layouts and the three register writes.

### Where nf_gm goes (tt 27, linear mode, 0.8 GHz)

`make nis-noise.<c>.<t>` / `nis-noise-pex.<c>.<t>` (analysis/nis_noise.tcl):
ngspice's per-element noise at the NF bench, summed per schematic device
(extracted fingers found by model, gate and source/drain nets), as a share of
the output noise and in units of the source's (F = 1 / source share):

| contributor (x source) | sch tt 27 | pex tt 27 | pex ss 85 |
|---|---|---|---|
| bottom tail sinks XMBSP/N (device) | 0.81 + 0.81 | 0.98 + 0.98 | 1.01 + 1.01 |
| their degeneration XRBSP/N (45 ohm) | 0.79 + 0.79 | 0.97 + 0.97 | 0.95 + 0.95 |
| top tails XRTSP/N + XMTSP/N | 0.45 + 0.16 | 0.47 + 0.18 | 0.41 + 0.16 |
| CG devices (4) | 0.66 | 0.79 | 0.79 |
| gate delay resistors of the 4 ON pair devices | 0.42 | 0.77 | 1.11 |
| PMOS / NMOS pair devices (ON) | 0.20 / 0.07 | 0.48 / 0.26 | 0.65 / 0.39 |
| parasitic R (rfp + rfn, tails) | - | 0.11 + 0.04 | 0.13 + 0.04 |
| NF | 7.90 dB | 9.31 dB | 9.67 dB |

- At the schematic the two bottom sinks are 52 % of the output noise. Hand
  check (printed by nis-noise at sch): a degenerated sink delivers
  i^2 = 4kT [(1/R)(gmR/(1+gmR))^2 + gamma gm/(1+gmR)^2]; with the op (Id 3.12
  mA, gm 27.7 mS, R 45.2 ohm, gmR 1.25, gamma 1.29 from the two shares) that is
  4kT x 0.0139 S per sink, 2.77 x the source's current into a matched input
  (4kT / (4 x 50 ohm) per side) by hand, 3.19 simulated. The floor for a sink
  at the same headroom (v(sbp) 0.429 V, all of it in R) is 4kT Id/H = 4kT x
  0.0073 S: with both sinks at that floor NF would be 6.67 dB at sch tt 27,
  7.05 at ss 85, 6.52 at ff -40.
- At pex the source's signal is what is lost: Gm 9.91 -> 9.15 mS (the input
  current partly into the extracted C, partly through the rfp wiring), while
  the sinks' noise reaches the outputs undiminished: relative to the source
  they rise by about (9.91/9.15)^2 = 1.17 (1.21-1.23). The ON pairs' gate
  resistors and devices rise most (x 1.8, PMOS pairs x 2.4, NMOS pairs x 3.7
  at tt; more at ss 85): their noise reaches the
  output through the extracted tail-node capacitance (stp 361 fF, sbp 329 fF;
  76 fF of stp to each output).
- Removing parts of the extraction (tt 27, NF / S11 / Gm): full 9.31 dB /
  -12.69 / 9.15 mS; no C (R only) 8.35 / -18.60 / 9.50; C only 8.73 / -9.56 /
  9.76; devices only 7.94 / -16.57 / 9.92; C only + R on rfp rfn 9.28 /
  -12.69; without the C on the gate copies 8.85 (of which to vssa, the MiM
  bottom plates, 9.15); on outp/outn 9.06; stp/stn 9.13; sbp/sbn 9.15; rfp/rfn
  9.22 (these on the extraction before the correction, 9.317 dB full).
- Layout tried and not kept: rfp/rfn channel tracks 4 um wide (route.tcl
  twn): NF 9.12 dB, Gm 9.33 mS, but S11 -9.19 dB (fails); 2 um: 9.12 dB,
  S11 -10.23 dB (no margin); offset pairs without via1 along their strips:
  9.27 dB. The one-row floorplan puts the eight 64 um MiM bypasses at the
  far end of rfp/rfn (R from the pin to each top plate 79-117 ohm) and every
  wider track adds C at the input.

### What it would take (not done)

nf_gm <= 8 dB at pex at ss 85 needs F 9.27 -> 6.31, i.e. about 3 source
units less excess noise. Layout alone: at most the "devices only" view, 7.94
(tt) / 8.05 (ss 85) / 7.77 dB (ff -40) (docs above), and ss 85 fails even
there. The bottom sinks at their floor for today's headroom take about 1.5
source units off at pex ss 85 (to about 8.9 dB). Both together would not be
enough with margin; what is left is a bias decision: more headroom for the
bottom sinks (sbp sits at 0.43 V and swings +-0.3 V with the blocker, the
NMOS pairs drain into the 0.9 V TIA virtual ground) or less tail current
(Id, the codes), either of which moves the DC transfer and so the control
codes, including the receiver's end-to-end codes in spec/codes.tcl. Left for
the owner of issue 2 to decide; nothing in cells/nis_gm.spice was changed.

Measured for that decision (copies in /tmp, not committed):
- Bottom degeneration doubled (XRBSP/N and the Id reference XRRI/XRRIP l 15
  -> 30, Id = 40 Iref kept): sch NF 6.54 dB (tt 27), 6.72 dB (ss 85), Gm
  10.30 / 10.09 mS; pex (the extracted netlist with the same four resistors
  changed) 8.31 / 8.89 / 7.89 dB at tt 27 / ss 85 / ff -40. Still over 8 at
  tt and ss 85, and the schematic fails gss_drop at ss 85: 7.19 dB at the
  present code (Vc 0.200, Id 3.0; supp_blk 25.2 dB), 6.73 dB at the best code
  analysis/nis_tune.tcl finds with Id 2.5 mA (Vc 0.205, supp_blk 28.5 dB) and
  7.26 dB with Id 3.0 (the headroom problem the netlist header describes).
- Id alone (linear mode, pex, ID=2.5 instead of 3.0): NF 9.31 / 9.69 dB at
  tt 27 / ss 85, no change: the sinks' noise at fixed R hardly moves with Id.
- Schematic as committed: make nis-mc (20 tt_mm seeds) worst supp_blk 22.39
  dB, worst gss_drop 5.46 dB, 272 s on one core.

The DC transfer at pex with the corrected extraction (nis-dc-pex, source in
the loop, codes of spec/codes.tcl): tt 27 supp_blk 36.2 dB, gss_drop 4.32 dB,
i_rf 6.38 mA, G_lin 9.34 mS; ss 85 27.5 / 5.36 dB, 6.14 mA; ff -40 31.4 /
2.46 dB, 7.11 mA (sch: 32.3 / 4.27, 27.8 / 5.19, 27.8 / 2.47).

Run times (clone, 8 cores shared, at most 3 jobs): nis-ac-pex.tt.27 28 s,
ss.85 29 s, ff.-40 36 s (each with layout-nis_gm and pex-nis_gm, about 15 s);
nis-ac.tt.27 14 s, ss.85 13 s, ff.-40 13 s; nis-dc.tt.27 10 s, ss.85 10 s,
ff.-40 11 s; nis-dc-pex.ff.-40 312 s (with layout and pex), tt 27 182 s
(analysis only), ss 85 177 s (analysis only); nis-noise 5 s (sch), 10 s (pex); nis-pex-sd 32 s;
layout-rx_top 68 s; nis-fault 76 s; layout-fault-nis_gm 41 s.

## LO path, 2026-12-16 (late): the real mixer load on the bench; two divider topologies tried, neither committed

Measured with `checks/lo_bench.tcl` (`one`, `sweep`, `mc`), LO 0.9 GHz and
0 dBm unless said; mA is I(vddlo).

### Bench correction (committed): mixer4 itself is the load

`bench/tb_lo_tran.spice` now loads the four phases with an instance of
`cells/mixer4.spice` (`@CELL:mixer4@`, so VIEW=pex takes
`build/pex/mixer4.spice`, with its extracted LO lines), all six channel nodes
on one ideal source at 0.9 V (the TIA input common mode: tia holds its inputs
at vref, and the receiver benches start from 0.9 V), switch bodies at 0 V
(vssa). Before, each phase drove one nfet_01v8 W=120 with source and drain on
vsslo. `lo-pex-mc.*` now also depend on `pex-mixer4` (mk/pex.mk). No limit
changed; the load is what the receiver has.

Committed cells with the corrected bench:

| view | corner | highest LO tried that divides | I/Q at that LO (deg) | I at 0.9 GHz (mA) |
|---|---|---|---|---|
| sch | tt 27 1.8 V | 0.9 | 0.003 | 3.290 (was 3.609 with the old load) |
| sch | ss 85 1.71 V | 0.9 | 0.012 | 3.065 |
| sch | ff -40 1.89 V | 0.9 | 0.003 | 3.512 |
| pex | tt 27 1.8 V | 0.875 (0.9: no; was 0.8 with the old load) | 1.448 (0.85: 1.321, 0.8: 1.042; 5.32 mA at 0.8) | - |
| pex | ss 85 1.71 V | 0.7 (0.75: no; was 0.65) | 0.752 (4.29 mA at 0.7) | - |
| pex | ff -40 1.89 V | 0.9 | 0.910 | 6.392 (was 6.489) |

lo-test (sch, make -j2): passes, 139 s; MC 30 worst 0.379 / 0.543 / 0.273
deg (tt / ss 85 / ff -40). lo-fault (15 s): lo_div_w4, lo_keeper_weak,
lo_nor_weak caught; lo-badin 2 of 2. lo-pex-mc at the three CI corners
(make -j2, layouts and extraction included, 103 s): tt 27 and ss 85 fail
(divider stuck at 0.9 GHz, every sample), ff -40 5 samples worst 1.002 deg
(seed 5, mean +0.741): over the 1 deg limit, where the old load gave 0.844.
Layouts unchanged by this (rebuilt and checked with the corrected bench in
place): lo_div2 and lo_and4 drc(full) 0, LVS unique match with no property
errors; rx_top DRC 0, LVS unique, deep n-well check PASS; layout faults
and4_open, div2_missize (LVS) and and4_spacing (DRC) caught (the three LO
layouts, rx_top and the three faults: 123 s).
So `need quad_phase <c> <t> pex` is met at none of the three CI corners, and
i_lo_ctrl at pex (no `need` line records it; measured by hand above) is
over 4 mA wherever the divider works at 0.9 GHz.

### Hand estimate (analysis/lo_budget.tcl)

I = C V f per rail-to-rail node (gate 1.6 fF/um, drain 1.0 fF/um, wiring C
from the extractions), plus the input stages' static 0.45 mA:

| design | estimate at pex, tt 0.9 GHz | measured |
|---|---|---|
| committed | 6.18 mA | ~6.0 at tt (5.32 at 0.8 GHz), 6.39 at ff -40 |
| candidate e3 below | 4.61 mA | 4.07 at ff -40 1.89 V |
| "floor": one 16 um clock device per latch and clock line, 20 um of gate and 30 fF of wire per latch output | 2.89 mA | - |

The switch gates (4 x 135 fF, 0.875 mA) and the self-biased input stages
(0.45 mA) take 1.32 mA of the 4 mA whatever the divider is. The estimate
runs 10-15 % above the measured figures (the 1.6 fF/um gate figure is high).

### Candidates tried (cells, layouts, DRC 0 and LVS clean each; none committed)

e3: the committed C2MOS stacks at p 10 / n 5 (nf 2, was 15 / 6), the keeper
made one-sided and clocked: a pfet (3 um) holds i high and an nfet (2 um)
holds ib low, each through its own clocked device (4 / 3 um), on only while
the latch holds, so nothing fights the stack; the one-sided keeper is also
the start-up: a symmetric keeper (always on or clocked) left the ring in the
common-mode state (i = ib) from the operating point at sch tt, this one
leaves it in one hold phase (start-up from op, mid, all low, all high all
pass at the three corners at sch). Start-up leakers removed. lo_and4: NAND
(p 8 / n 4) and one driver (p 20 / n 10) instead of NOR and two inverters.
Clock drivers 12 / 4, cross pair 4 / 1.4.
- sch: I/Q 0.017 / 0.008 / 0.016 deg, 2.228 / 2.049 / 2.398 mA (tt / ss 85 /
  ff -40), LO 0.4-0.9 GHz and -10 dBm valid everywhere, overlap -30 to -53 ps.
- pex wiring: latch outputs 27-33 fF in lo_div2 plus 16-26 fF in lo_and4
  (was ~75 fF in total), ck 57 fF.
- pex: tt 0.9 no (lo3 below 90 %), 0.8 GHz 0.057 deg 3.317 mA, 0.7 GHz
  0.461 deg 3.035 mA; ss 85 no at 0.65-0.9; ff -40 0.512 deg 4.066 mA.
- with lo_and4 NAND p 4 / n 5, driver p 22 / n 12: pex tt 0.9 divides,
  0.407 deg, 3.743 mA, but overlap +2.4 ps; ss 85 divides to 0.65 only
  (0.190 deg, 2.647 mA); ff -40 0.341 deg 4.159 mA, overlap +40 ps. NAND
  p 6 / n 4, driver p 20 / n 12: tt phases below 90 %, ff 0.653 deg
  4.095 mA. Between "overlap" and "phase too narrow" there is no room at pex:
  the complement outputs (no keeper pull-up) rise 25 ps later than the true
  ones (single-ended error 6-8 deg at pex against 0.4-0.9 at sch).
- stack p 14 with keepers 5 / 4 (tails 6 / 6): pex tt 0.963 deg 3.988 mA,
  ss no, ff 0.995 deg 4.385 mA. With keepers 3 / 2 at stack p 14 the ff pex
  divider started in a common-mode pattern and never left it.
- Shared clocked tails (one clock device per rail and latch, data devices at
  the outputs): sch I/Q 0.72 deg systematic at tt; per-side tails with the
  data device at the output 0.23 deg; clock device at the output (as
  committed) 0.017 deg. The data-side charge sharing makes latch A and B
  differ; keep the clock device next to the output.

e5: an nfet-clocked latch (data nfets 10 um on a shared clocked tail 16 um,
cross-coupled pfets 5 / 5.5 um: the 10 % larger pfet on the true side is the
start-up asymmetry), no keeper, each clock line on one 16 um nfet. sch tt
0.9 GHz 0.031 deg 2.494 mA, ss 0.137 deg 2.303 mA (with the NAND p 4 / n 5,
driver p 22 / n 12; duty 21.8-23.2 % at tt, overlap -24.6 ps). The rise is
sequential (the pfet turns on only after the other side has fallen), 80 ps
after the fall at sch. pex: wiring 15-18.5 fF per latch output, ck 32.5 fF;
the divider divides at tt 0.9 GHz but lo2 never reaches vdd/2 (the AND of a
late rise and an early fall); ss no; ff 1.583 deg 4.150 mA. Of the ff 4.15 mA,
putting back one schematic cell at a time: sch mixer4 3.98, sch lo_and4 3.71,
sch lo_div2 3.42 (all sch: ~2.65): the extracted junctions and wiring of
lo_div2 cost 0.73 mA, of lo_and4 0.44, mixer4's extracted gates and lines
0.17. Bigger (n 14, tail 20, p 8 / 8.8): tt and ss no, ff 1.422 deg 4.649 mA.

Where this leaves the LO path: at pex the latch outputs carry 100-130 fF
(gates of the next latch and of lo_and4, junctions, 30-50 fF of wire); a
2-series pfet stack of 10 um needs ~150 ps to lift that at tt, against the
278 ps half clock at 0.9 GHz, and ss 85 1.71 V is 1.3-1.4x slower. Making the
stack strong enough loads the clock lines (2 x LO) in proportion, and the
estimate above goes back over 4 mA. What has not been tried: putting the
lo_and4 gates next to the latch they read (no separate input tracks), and
the latch output tracks only over their own latch; junction C in the
schematic (ad/as/pd/ps) so that sch sizing sees it; an input stage that is not
class A at its trip point (0.45 mA of static current).
