# Parasitic extraction: the flow and the extracted view (current report)

`flow/pex.tcl` extracts one laid-out cell with Magic into
`build/pex/<cell>.spice`. Its header gives what is extracted and why, in full.
`VIEW=pex` on any bench swaps that netlist in for the cell's schematic in
`cells/`, through `cell_path` in `bench/bench.tcl`. Targets are in
`mk/pex.mk`, the plans of what runs at pex in `flow/plan_test.tcl` (make
test) and `flow/plan_long.tcl` (make).

The schematic-vs-extracted figures below come from the clean-clone
`make test` of 749134a (2026-12-18, `docs/datasheet.md`). The first
extraction, the layout fixes and the S/D correction were all made on
2026-12-16; their figures are in the dated notes
docs/notes/2026-12-16-pex-first-extraction.md,
docs/notes/2026-12-16-pex-layouts-mended.md,
docs/notes/2026-12-16-nf-pex-sd.md, docs/notes/2026-12-16-lo-pex-current.md
and docs/notes/2026-12-16-lo-divider-candidates.md.

What the layout costs each block: docs/nis_gm.md, docs/lo.md, docs/rx.md,
docs/tia.md.

## What is extracted, and why

`make pex-<cell>` first runs `make layout-<cell>` (build, drc(full), LVS,
`flow/layout_check.tcl`). Only a layout that matched its schematic uniquely,
with no property errors, is extracted. `flow/pex.tcl <cell>` then copies the
built `.mag` files to `build/pex/<cell>/`. In a fresh Magic it:

1. flattens the cell (the kit's generators put every device in a subcell, and
   extresist follows a net only inside one cell);
2. runs `extract all`, with `extract do resistance` when the cell has R nets;
3. runs `ext2sim`, `extresist tolerance 10`, one `extresist include <net>`
   per listed net (a quoted list is not understood: it extracted nothing),
   then `extresist all`;
4. in a second Magic, writes `ext2spice lvs; ext2spice cthresh 0; ext2spice
   merge conservative; ext2spice extresist on`.

The top `.subckt` is renamed to the cell, with its ports in the schematic's
order, so every bench takes it unchanged. Extracted netlists stay in
`build/`; they are never committed.

Capacitance is extracted everywhere, down to 0 fF. Resistance is extracted
only where it matters; everywhere else a net is one node with all its
capacitance:

| cell | nets with R | why |
|---|---|---|
| nis_gm | rfp rfn | the 50 ohm common-gate input: series R adds to Rin (S11) and noise (NF) |
| nis_gm | stp stn sbp sbn | offset-pair source (tail) nodes: mA of tail current; R shifts the pairs' operating point and offsets |
| mixer4 | lo0..lo3 | switch gates: gate RC slows the edges and skews the phases |
| mixer4 | rfp rfn ip in qp qn | switch channels: in series with the ~12 ohm switches |
| lo_and4 | lo0..lo3 | the driver outputs running to the mixer gates |
| tia | inp inn outp outn | the nets of the Rf/Cf feedback network |
| lo_div2, ctrl_dac, ctrl_reg | none | short internal nodes / static while receiving |

R on every net would multiply the node count and the run time (all nets of
nis_gm: 7000 resistors).

`flow/pex.tcl` makes three corrections to what Magic 8.3.629 writes. The
first two come from the first extraction (2026-12-16), the third from later
the same day.

- **Substrate capacitance of an R-split net.** extresist recomputes it per
  R-node, and ext2spice adds that to the net's own substrate cap from the
  `.ext`. The recomputed sum was 4 to 18 times the `.ext` figure (nis_gm rfp
  1.86 pF against 0.106 pF; a single 10 um pfet test cell 3.5 fF against
  0.54 fF). It counts the plates over device diffusion and ignores shielding.
  The `.ext` total is kept; only its distribution over the R-nodes is taken
  from extresist (`build/pex/<cell>/rnode_caps.txt` lists both per net). The
  first pex nis_gm went from 17.0 pF of parasitic C to 11.76 pF, the same as
  the C-only extraction.
- **Parallel fingers.** Merged fingers (`merge conservative`) come out as one
  device with `M=k`. The kit's mismatch reads `mult`, so `mult=k` is added:
  k fingers get the mismatch of one device of k times the area, as the
  schematic's nf device has. lo_div2 went from 203 to 51 devices (its
  schematic has 51).
- **S/D diffusion counted once.** The kit's FET models hold the diffusion
  from the gate to the contact middle themselves (nrs = 0.14/w times the
  model's rsh). The foundry's extraction table (skywater-pdk documentation,
  rules/rcx, "All Periphery FETs") leaves that piece to the model and the
  contacts to the extraction. Magic's extresist split it as well: 3.48 ohm
  (n) / 5.71 ohm (p) per 5 um column side, measured by `make nis-pex-sd`
  (`analysis/nis_pex_sd.tcl`). The R nets are therefore extracted with the
  1.8 V S/D diffusion sheet at 1 mohm/sq in a copy of the kit's tech file
  (`build/pex/<cell>/sky130A_sdmodel.tech`). Contacts, li, metals, vias and
  every capacitance keep the kit's values. Effect on nis_gm (nis-ac-pex,
  2026-12-16): NF 9.32 -> 9.31 dB at tt 27, S11 -12.71 -> -12.69 dB. Details:
  docs/notes/2026-12-16-nf-pex-sd.md.

Checks, each of which stops the extraction with its cause:

- the layout passed LVS;
- the ports equal the schematic's (none missing, none extra);
- there is at least one device, and at least as many as the schematic's
  instances;
- every listed net got resistors;
- no R or C is negative, zero or unreadable;
- no cap sits on an unlabelled substrate (VSUBS);
- no node has only capacitors on it. A test cell with an untied n-well was
  refused as a floating node (2026-12-16).

The planted fault is `make pex-fault` (`faults/pex_fault.tcl`). It removes
mixer4's lo3 pin label from a copy of the built layout, and the extraction
must fail with "ports missing from the extraction: lo3". It did in about
5 s on 2026-12-16, and it is caught in the make test of 749134a.

**Glue cells.** rx_core and rx_top have no layout in the benches. Their pex
netlist is their schematic connectivity, which instantiates the extracted
leaf cells (`make pex-rx_core`, `make pex-rx_top`).

## Schematic and extracted (make test of 749134a)

The CI corners, each at its supply, as tt 27 / ss 85 / ff -40. Worst record
of each view; the difference is pex minus sch.

| row | sch | pex | difference | limit | pex verdict | benches at pex |
|---|---|---|---|---|---|---|
| s11 (dB) | -16.91 / -16.63 / -16.84 | -12.49 / -12.06 / -12.62 | +4.42 / +4.57 / +4.22 dB | < -10 | PASS | nis-ac-pex, rx-ac-pex |
| nf_gm (dB) | 8.11 / 8.808 / 7.058 | 9.74 / 10.99 / 8.278 | +1.63 / +2.18 / +1.22 dB | <= 8 | FAIL | nis-ac-pex |
| i_rf (mA) | 9.206 / 8.536 / 10.44 | 8.943 / 8.339 / 9.868 | -0.263 / -0.197 / -0.573 mA | <= 10 | PASS | nis-ac-pex, rx-ac-pex |
| i_lo_ctrl (mA) | 3.29 / 3.066 / 3.512 | missing / missing / 6.392 | - / - / +2.88 mA | <= 4 | FAIL | lo-pex-sweep |
| quad_phase (deg) | 0.3789 / 0.543 / 0.2725 | missing / missing / 1.002 | - / - / +0.729 deg | <= 1 | FAIL | lo-pex-sweep, lo-pex-mc |
| dsup_coup (dB) | -162.3 / -154.2 / -165.2 | -82.17 / -82.51 / -83.87 | +80.15 / +71.72 / +81.31 dB | <= -40 | PASS | rx-ac-pex |
| asup_rej (dB) | 2.694 / 1.923 / 4.439 | 11.44 / 12.1 / 10.97 | +8.74 / +10.18 / +6.53 dB | >= 30 | FAIL | rx-ac-pex |

supp_blk, gss_drop and gain_lin have no pex figure. They are value=missing
on the unmet list (issue 21).

The TIA's own rows (issue 33) run at pex too, at the CI corners and over 10
mismatch seeds (`make tia-test`: tia-pex.<c>.<t> and tia-pex-mc.<k> in
`mk/tia.mk`); their figures beside the schematic's are in `docs/tia.md`
("Figures") and the datasheet's TIA section. The extraction costs the TIA's
input impedance most: +48 to +97 ohm at 10 MHz, +76 to +82 ohm at 0.7 MHz.

What the layout costs, row by row:

- **s11** (+4.2-4.6 dB; still 2 dB inside the limit). The extracted
  capacitance costs it. On nis_gm alone at tt 27 (2026-12-16): full
  extraction -12.69 dB, R only (no C) -18.60, devices only -16.57. The first layout's 177 ohm, 0.5 um metal3 input track (S11
  -4.5 dB) is gone since 3333b74.
- **nf_gm** (+1.2-2.2 dB). The source's Gm is lost to the extracted input
  wiring, while the bottom sinks' noise reaches the outputs undiminished.
  Layout alone cannot bring it under 8 dB (docs/nis_gm.md; issue 16).
- **i_lo_ctrl, quad_phase.** The extracted divider does not divide at LO
  0.9 GHz at tt and ss 85. Where it divides (ff -40), the wiring C doubles
  the latch and clock-driver current (docs/lo.md; issue 37; the unmet list
  carries these under issue 18, which issue 37 replaced).
- **dsup_coup** moves from -154..-165 to -82..-84 dB and stays 42 dB inside
  the limit. The path has not been traced: capacitance between vddd-tied bit
  nets and analog nets in the extracted ctrl_dac, or elsewhere.
- **asup_rej** is better at pex than at sch, and both fail (issue 26,
  docs/rx.md). The unmet list names the schematic's supply paths for both
  views. Why pex is the better one was not analysed.
- **i_rf** is slightly lower at pex. The cause was not traced for the
  current layout. In the first extraction the tail-node R moved the operating
  point (I(vdda) 6.48 -> 5.64 mA at tt;
  docs/notes/2026-12-16-pex-first-extraction.md).

## Run times

- The make test of 749134a, pex benches included, took 2797 s on 2 cores
  (the datasheet's header). Per-target times of that run are not in docs/.
- Measured 2026-12-16 (8 cores shared with other jobs, so upper bounds):
  - extraction 1.9-3.6 s per cell (first extraction);
  - the pex additions of make test as committed, `make -j2 pex-test
    pex-fault`, 374 s; after the S/D correction, `make -j2 pex-test
    pex-fault pex-lo_and4 pex-lo_div2 pex-tia`, 306 s wall on 2 jobs,
    including the layouts and the three register writes;
  - nis-ac-pex 28-36 s per corner, including layout-nis_gm and pex-nis_gm
    (about 15 s);
  - nis-dc-pex 177-182 s at tt 27 and ss 85 (analysis only) and 312 s at
    ff -40 (with layout and extraction), against 10-11 s for nis-dc at sch;
  - lo-pex-mc, 5 samples, 27-32 s (about 6 s a sample);
  - rx_bench ac 40-49 s per port and seed at pex, against 17-19 s at sch.
- The SIR transient (1.3 us) at pex advanced 22.5-25.7 ns in its first 8.8 min
  at tt 27, about 7-8 h a run if that rate held. It was stopped, not
  finished. At sch the same runs took 1812-1910 s. This is why supp_blk,
  gss_drop and gain_lin have no pex figure (issue 21).

## What is not done

- **The routing between the cells inside rx_top is not extracted.** rx_core
  and rx_top are glue netlists in the pex view. A hierarchical extraction of
  rx_top (subcells as subcircuits, top-level routing as parasitics) would add
  it.
- **The end-to-end transients at pex** (SIR: supp_blk, gss_drop; gain_lin
  through the real LO path) are in make only (`rx-sir-pex.tt.27`,
  `rx-gain-pex.tt.27`, cold start). None has been run to the end.
  - Reducing the extracted netlists so that they fit make test is issue 21.
  - No warm start of the extracted view exists yet: its slow nets are not
    named in the extraction.
- **The dsup_coup path at pex is not traced.**
- **Resistance checked by hand only twice** (first extraction):
  - a test pfet: 58-65 ohm extracted, about 48 ohm by hand for a 5 um
    p-diffusion strip;
  - the old RF track: 177 ohm extracted, 94-101 ohm by hand for the metal3
    alone.

  The difference was not chased further.
- **The licon.** If the model's fitted diffusion also held the contacts, the
  licon would be counted twice. The foundry table says it does not. The
  bound, measured: with every in-device R removed, nis_gm NF moves 0.1 dB
  (docs/notes/2026-12-16-nf-pex-sd.md).
- **Per-cell counts of the current layouts** (devices, C, R, time) are not
  in docs/: each `make pex-<cell>` prints them on its PEX line (the first
  extraction's table is in its note).
