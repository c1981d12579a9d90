# LVS at its edges, and every planted bug a patch (issue 34)

Date: 2026-12-18. Issue served: 34. No circuit, layout or limit changed. A
dated note: the current description is in README.md ("Layout", "Checks that
cannot lie").

## LVS at its edges (make layout-lvs-edge)

`faults/lvs_edge.tcl` runs netgen only, on the extractions that make's
`layout-<cell>` targets wrote, against damaged copies of the schematic. The
LVS step itself (assembling the schematic with its hierarchy and the kit's
sc_hd cells, the fixed-width resistor form, the unconnected-port rule,
netgen, `flow/lvs_read.tcl`'s verdict) moved from `flow/layout_check.tcl` into
`flow/lvs_run.tcl`, which both call: one copy of the code. layout_check's
intermediate files for seven of the eight cells were compared byte for byte
with those of the code before the move (identical; rx_top's schematic differs
only by the root folder in its `* from` lines; nis_gm's was not compared,
its build folder being in use at the time).

**The tolerance** is read from the kit's netgen setup
(`$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`): the setup is run in
a child interpreter with netgen's `property` command recorded, and the
`tolerance {w ..} {l ..}` applied to the damaged device's model is taken (1 %
for the FETs). A copy of the setup with its 14 tolerance lines taken out must
stop the check before any netgen run (FAULT lvs_edge_notol).

**netgen's rule**, found by trying netgen 1.5.321 with the kit's setup on one
nfet of W = 1 against W = b: a property error when |a - b| > tol (a + b) / 2,
relative to the mean of the two values. b = 1.010049 matched, 1.010051 failed
(the rule's edge is 1.005 / 0.995 = 1.0100503); b = 0.99005 matched, 0.98995
failed. A change of +1.5 tol is then 1.489 tol off the mean (fails, 0.49 tol
clear of the edge) and +0.5 tol is 0.499 tol off (matches, 0.5 tol clear).

**The damaged devices**: one FET per leaf cell that has no parallel twin
(same model, gate, bulk and drain/source either way round: netgen adds the
widths of parallel devices, which would dilute a change of one), checked by
the driver:

| cell | device | W (um) | L (um) |
|---|---|---|---|
| lo_and4 | XD0N | 18 | 0.15 |
| lo_div2 | XM7N | 8 | 0.15 |
| ctrl_dac | XSLN | 24 | 0.35 |
| nis_gm | XMCGNP | 80 | 0.15 |
| mixer4 | XS0P | 60 | 0.15 |
| tia | XM1 | 20 | 0.5 |
| ctrl_reg | X0, the nfet of the kit cell sky130_fd_sc_hd__inv_1, in the compared copy of the assembled schematic (never the kit) | 0.65 | 0.15 |

Each cell's W, then its L, at 1 + 1.5 tol must fail with a property error on
that cell naming the quantity, and at 1 + 0.5 tol must match (FAULT
lvs_edge_<cell>_w, lvs_edge_<cell>_l: caught only when both hold, and only if
the unmodified copy matches in the same run).

**Two ports swapped** in a leaf cell's `.subckt` line, as patches
(`tests/cases/patches/lvs_edge/`): nis_gm's rfp and rfn, and lo_and4's lo0 and
lo1 (the I and Q switch phases). The leaf cell's own LVS matches pins by
name and still matches (printed); rx_top's hierarchical LVS, on rx_top's
extraction against `cells/rx_top.spice` assembled with the damaged copy,
must fail. Run on the working tree (make -j2 layout-lvs-edge, with its eight
layout-<cell> prerequisites, 147 s; the driver alone 8.6-11.4 s): nis_gm
rfp/rfn gave "Top level cell failed pin matching" (rfn | rfp **Mismatch**),
lo_and4 lo0/lo1 "Netlists do not match". All 17 faults caught.

## Every planted bug a patch

Before this issue three of the product's scripts held fault switches
(`bench/nis_gm/nis_xcheck.tcl -fault`, `bench/lo/lo_bench.tcl` jobs `xfault`
and `fault`, and the bad-input job `badin`), and the gates and fault drivers
planted their bugs by string maps, sed lines or in-memory proc redefinitions.
Now:

- no product script keeps a fault switch or a test job: nis_xcheck's records
  are the honest ones only, lo_bench keeps sweep, mc, one, libcheck and
  report; the drivers are `faults/nis_xfault.tcl`, `faults/lo_xfault.tcl`,
  `faults/lo_fault.tcl`, `faults/lo_badin.tcl`;
- every planted bug of our code is a unified diff under
  `tests/cases/patches/<group>/`, whose first line reads "# deliberate test
  bug: <what it plants>", applied by `faults/plant.tcl` (`plant::patch`: GNU
  patch, no fuzz) to a copy under build/, the copy's first line saying the
  same; a gate that calls procs itself loads them from the patched copy for
  the case (`plant::loaded`). plant::copy, plant::procs and the sed of
  tia-cm-selftest are gone. 84 patches in 20 groups: code errors of the
  checks and benches (gate_agg 4, gate_cases 2, gate_dnw 1, gate_drc 1,
  gate_lo 8, gate_lvs 1, gate_spec 2, gate_tia 1, gate_warm 2, lo_xcheck 7,
  nis_xcheck 7, rx_xcheck 9, tia_cm 2, tia_xfault 8, spec_fault 13) and the
  design faults (layout_fault 8, nis_fault 2, ctrl_fault 1, lo_fault 3) and
  the LVS swaps (lvs_edge 2);
- `make patches-test` (`checks/patches_test.tcl`, in gate-test) holds every
  patch to its header, one existing target file, a clean apply that changes
  it, and a driver that names its group; a copy without the header, one that
  no longer applies, one naming two files and one for a missing file must
  each be refused.

How each conversion was shown to plant the same bug (on this machine,
2026-12-18, before and after each change, on the same inputs):
- the copies the old code wrote against the ones plant::patch writes,
  identical but the header line: the 8 layout faults, the 3 LO faults,
  offset_half, halfpair, rx_offset_half, vc_bit_flip, and the 23 gate and
  tia-xfault copies;
- the FAULT and GATE lines of the old and new code on the same data,
  identical: nis-xfault (7 of 7 caught at 3 corners), lo-xfault (7), gate-lo
  (91 cases, gate_lo_minmax), gate-test (276 GATE lines), tia-xfault (8),
  tia-cm-selftest (2), spec-fault (14), layout-fault, layout-fault-nis_gm,
  layout-fault-rx_top, lo-fault, rx-xfault (9 of 9, in a scratch copy on the
  records that a make test of ceb24ea's tree wrote before it was stopped). nis-fault's, ctrl_fault's and
  rx-fault's simulations were not rerun for the change: their copies are
  byte-identical to the old ones but the header line.

rx-xfault changed in one respect: its half and sense cases used to change the
recorded figures arithmetically in the driver; they are now patches to copies
of `bench/rx/rx_bench.tcl` (sir, gain) and `flow/area.tcl`, rerun on make
test's own runs (no new simulation), and the unmodified files rerun the same
way must reproduce make test's records. gain_lin's switches-held route takes
its b from make test's rx_xgain record (its b needs a simulation). i_rf_half
now halves the figure where rx::irf_worst picks it, so only the record against
the largest operating point moves and fails; each run's own line still
passes (the old driver halved a on all four lines).

Not patches, and why: the bad inputs (faults/badin.tcl, lo-badin, the
rx-opcheck tables, a warm file added by spec-fault, which says in its first
line that it is a deliberate test fault), pex_fault's edit of a generated
.mag in build/ (extraction input, not a source), and the text copies of
targets-test (a comment naming a made-up target) and paths-test (README.md's
text with one made-up path), which are inputs to those checks rather than
changes to code.

## .ci/run

`.ci/run` now runs apt-get update and installs the Debian packages make test
uses (tcl8.6, tcllib, make, patch, git, sed, grep, coreutils, bash; ngspice
and netgen-lvs only where the machine's own builds are missing) as root or
through sudo, then checks every tool, tcllib's md5 and the kit, naming what is
missing. Magic has no Debian package: without it the run stops. `make tools`
(mk/need_tools.tcl) also checks patch, git and tcllib. apt-get took 12.6 s
here.
