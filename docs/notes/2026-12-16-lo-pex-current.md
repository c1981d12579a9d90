# LO path at pex: where the current and the speed go

Date: 2026-12-16. Issue: 7 (Parasitic extraction and post-layout sign-off).

This is a dated note: its figures may be superseded; the current report is docs/lo.md.

## LO path at pex, 2026-12-16 (evening): where the current and the speed go; not fixed yet

Measured with `bench/lo/lo_bench.tcl one` (0 dBm clock) on the committed cells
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

Constraint on sizing these cells: faults/layout_fault.tcl plants its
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
  changed; whether it should carry mixer4's real bias was left open (it was
  changed later the same day: docs/notes/2026-12-16-lo-divider-candidates.md).

