# Ugvane: sub-GHz NIS receiver front end on SKY130

A receiver front end that keeps a weak wanted signal alive next to a strong
blocker a few MHz away: a nonlinear-interference-suppression (NIS)
transconductor with a 50 ohm common-gate input (`cells/nis_gm.spice`), a
4-phase 25% passive mixer with TIA, a divide-by-2 quadrature LO path with AND
gates, and a serial control register from sky130_fd_sc_hd cells. Everything is
hand-written SPICE on sky130A (`sky130_fd_pr`), ngspice control scripts, Magic
Tcl layout and tclsh checks. The customer's statement of work is
`../shared/BRIEF.md`; the specification table is `spec/table.tcl`.

## On a fresh machine

Main job (every bench long, all corners, the datasheet `docs/datasheet.md`):

    make

Tests (short benches, CI corners, fixed-seed Monte Carlo, planted faults):

    make test

Needs ngspice (45), tclsh 8.6 with tcllib, Magic, Netgen, GNU make, GNU
patch, git and the sky130A kit under `$PDK_ROOT`; `make tools` says what is
missing. `.ci/run` first runs apt-get update and installs from Debian's
packages what make test uses (tcl8.6, tcllib, make, patch, git, sed, grep,
coreutils, bash; ngspice and netgen-lvs only where missing: this machine's
own builds, ngspice 45 and netgen 1.5.321, come first on PATH), then calls
`make test`. Magic has no Debian package: without it `.ci/run` stops naming
it.
`make release` cuts a release (a `git archive` of HEAD into `build/release/`)
and refuses while the unmet list `spec/unmet.tcl` holds a row not shown out of
reach (every cell or bench not built, every entry without analysis and three
recorded attempts) or does not pass the checker, the tree is dirty, or the last `make test` / `make` reports are missing or failed.

## Where things are

One folder, one role (issue 32): a file's folder says what it does and what it
may touch.

    spec/        the specification table (spec/table.tcl), conventions, codes,
                 the unmet list, the simulation budget; spec/plan_test.tcl and
                 spec/plan_long.tcl list the plans below (what each run measures)
    cells/       netlists, one .subckt per file
    layout/      Magic Tcl of each laid-out cell (one cell per file)
    bench/       bench/bench.tcl, the deck runner every driver uses, and one folder
                 per block: its ngspice decks (tb_*.spice, @KEY@ settings from the
                 command line), its driver, its measurements and its plan
                 (plan_test.tcl, plan_long.tcl):
                   bench/nis_gm/  the transconductor (nis_dc, nis_ac, nis_tran, nis_xcheck)
                   bench/lo/      the LO path (lo_bench, lo_meas)
                   bench/ctrl/    the register and the DACs (ctrl_reg_check, ctrl_dac_check, ctrl_supp)
                   bench/tia/     the TIA as a block (tia_bench, tb_tia: its own rows) and its
                                  common-mode loop's step (tia_cm_step)
                   bench/rx/      the receiver end to end (rx_bench, rx_fit, rx_settle, rx_warm;
                                  ref/: the 10 us references)
    flow/        the steps from sources to views: netlists from the word format
                 (ctrl_gen), layout build with DRC and LVS (layout_check, lvs_read),
                 the deep n-well check (layout_dnw), extraction (pex), area; its plan
    checks/      verdicts and gates only: the spec checker (spec_check), the
                 cross-check tolerances (xtol), the unmet list's rules (unmet_test),
                 release, the simulation budget (sim_budget), spec-test,
                 targets-test, paths-test, the gate_* files; the gates' plan
    faults/      what plants faults: patched copies of cells, layouts and code,
                 and bad inputs, and their drivers (*_fault, *_xfault, badin);
                 plant.tcl applies the planted bugs: patch files under
                 tests/cases/patches/<group>/, each headed "# deliberate test
                 bug: ...", to copies under build/ (and, for a gate that calls
                 the procs itself, loads the copy's procs while the case runs)
    analysis/    hand analysis and investigations (Fourier G_LS / G_SS, budgets,
                 probes, code searches, the notch, settling)
    report/      document generators: the datasheet, its plots, ctrl_results
    mk/          the make fragments of each area, and make's own helpers (the
                 recipe shell timed_sh, the time report, the tool check)
    docs/        one current report per block (nis_gm.md, lo.md, ctrl.md, tia.md,
                 rx.md; pex.md for the extraction flow; definitions.md), the
                 generated datasheet, and dated notes (docs/notes/<date>-<topic>.md):
                 the way there, the variants tried, superseded figures
    tests/cases  inputs the project writes itself
    build/       generated (git-ignored)

Bench settings: CORNER (tt ss ff sf fs), TEMP, VIEW (sch, pex), LEN (short,
long), VDD (default: the corner's supply, `spec/conventions.tcl`: 1.71 V at
ss, 1.89 V at ff, 1.8 V at tt, sf, fs; every supply of the bench), and for RF
benches LO, FW, FB, PW, PB, MODE (lin, nl), VC, ID. An unknown value stops
the bench with a message. Conventions (the 100 ohm
differential source, dBm as available power, the mixer-switch load every cell
bench puts on nis_gm) are in `spec/conventions.tcl`; the per-corner control
codes in `spec/codes.tcl`.

## NIS transconductor (milestone 1)

`cells/nis_gm.spice`: complementary folded Gilbert NIS transconductor with a
50 ohm common-gate input (header: pins, topology, modes). `make nis-dc.tt.27`
(DC transfer both ways, Fourier G_LS/G_SS, supp_blk, gss_drop, i_rf),
`make nis-ac.tt.27` (S11, NF), `make nis-mc` (mismatch Monte Carlo),
`make nis-xcheck` (transient cross-check at 90 MHz and 0.79 GHz),
`make nis-xcheck-ac.tt.27` (S11 and NF of nis-ac by second routes, XCHECK
records: a transient at 0.65 GHz and at the worst-S11 frequency; NF as the
output noise over the source resistors' part of it, the source at 290 K;
`bench/nis_gm/nis_xcheck.tcl`, at the three CI corners in `make test`),
`make nis-xfault` (errors planted in the reported S11 and NF that those
records must catch: seven patches under `tests/cases/patches/nis_xcheck/`,
each applied by `faults/nis_xfault.tcl` to a copy of `nis_xcheck.tcl` under
`build/fault/nis_xcheck/`; the records recomputed from the saved
`build/xcheck/*.data`, no ngspice run; the unpatched file's records are the
baseline that must pass), `make nis-fault` (planted fault), `make tune` (code
search at every corner). The NF XCHECK found the NF bench's source resistors
(`temp=16.85`) at 317 K, not 290 K (ngspice 45 takes a resistor's `temp=` as
an offset from TNOM, 27 C, for its noise): the bench now sets them with
`dtemp={16.85-TEMP}`, and nf_gm fell 0.05-0.08 dB (tt 27 8.17 -> 8.11 dB).
nis_gm's current report is `docs/nis_gm.md`; the milestone report as it stood, with every row's decision, is the dated note `docs/notes/2026-12-16-milestone1.md`.

## Plots

`make datasheet` writes `docs/datasheet.md` and draws its plots as SVG from
Tcl (`report/plot.tcl`), then turns them into PNG with ImageMagick's
`convert`, which is on this machine (the brief names no plotting tool; gnuplot
and matplotlib are not installed, and the project's language is Tcl). Without
ImageMagick the SVG stays and the datasheet links it.

## Control block (serial register and bias DACs)

`cells/ctrl_reg.spice` (sky130_fd_sc_hd cells), its XSPICE view
`cells/sc_hd_xspice.spice`, and `cells/ctrl_dac.spice`; word format and
design in `docs/ctrl.md`, measured ranges in `docs/ctrl_results.md`. Code
widths live in `spec/ctrl_word.tcl` (`make ctrl_gen` after a change). Checks:
`make ctrl_reg_test ctrl_dac_test ctrl_fault` (part of `make test`),
`make ctrl_reg_long ctrl_dac_long ctrl_doc` for every case and corner.

## Quadrature LO path (divide-by-2, 25% phases, switch drivers)

`cells/lo_div2.spice` (clock input, two-latch divide-by-2) and
`cells/lo_and4.spice` (four 25% phases and the drivers of the mixer switch
gates), transistor level on sky130_fd_pr, on their own supply `vddlo`/`vsslo`.
The bench loads the four phases with `cells/mixer4.spice` itself (its
extracted netlist at VIEW=pex), channels at the 0.9 V TIA input common mode.
Bench `bench/lo/tb_lo_tran.spice`, driver `bench/lo/lo_bench.tcl`, measurements
`bench/lo/lo_meas.tcl`. `make lo-test` (part of `make test`) runs the CI corners
and 30 Monte Carlo samples, `make lo-long` (part of `make`) every corner,
temperature and supply with 200 samples, `make lo-fault` the planted circuit
faults (patches in `tests/cases/patches/lo_fault/` applied to copies of the cell
netlists, `faults/lo_fault.tcl`),
`make lo-badin` the bad-input cases; per-phase figures land in
`build/lo/report_<short|long>.txt`. The LO runs load a model library trimmed
from the kit's own files (`build/lo/sky130_lo.lib.spice`, 0.1 s to load instead
of 5 s); `make lo-long` compares it against the full library.
Start-up: each run settles 3 LO periods and every signal must have both its
edges in every period of the measured window (valid quadrature within 3 LO
periods); each run goes on one period after its window, so that every cycle
of the window is whole. The handover (issue 35; the LO path's own rows
lo_overlap and lo_gap in `spec/table_lo.tcl`, defined in
`docs/definitions.md`): at the mixer switches' conduction level (the 0.9 V
TIA input common mode plus the switch threshold the kit's model gives at the
corner, `bench/lo/tb_lo_vth.spice`), no two adjacent switches conduct at once
(0 ps) and none conducts for at most 50 ps. At VIEW=sch `make lo-test` also writes cross-checks (`*.xcheck`,
judged by the checker): quad_phase from the 50% crossings against the phase of the
fitted fundamental of the differential drives (LO 0.9 GHz and the Monte
Carlo's worst, tol 0.1 deg; measured apart by at most 0.048 deg), i_lo_ctrl's
transient average against C*V*f from the netlists
(`analysis/lo_budget.tcl`, tol 15%; measured apart by -0.4 to +1.7%),
lo_overlap and lo_gap against ngspice's own `meas` of the level crossings in
the same run (tol 0.4 ps).
`make lo-xfault` (after lo-test, no simulation) plants errors each cross-check
must catch (phase halved, I and Q swapped, rising edges for falling, best
sample for worst; current halved, its sign, the band's least for its most;
the handover halved, overlap for gap, the least pair or sample for the worst):
patches in `tests/cases/patches/lo_xcheck/` applied to copies of
`bench/lo/lo_bench.tcl` by `faults/lo_xfault.tcl`, whose records are
recomputed from the data lo-test stored;
`make gate-lo` holds the handover (lo_overlap, lo_gap, the threshold read
at the run's corner), the window's whole cycles, start-up, settledness and
clock-range checks just inside and just past their limits on synthetic
waveforms (`checks/gate_lo.tcl`, `tests/cases/gate/lo/`); its planted copies
(one aggregator's max taken as min, FAULT gate_lo_minmax) are patches in
`tests/cases/patches/gate_lo/`.
Settledness (issue 24): after the start-up check, `lo::analyse` cuts each
run's window into consecutive parts of whole LO periods (3 x 1 in the sweep,
2 x 1 in the Monte Carlo, 4 x 2 in the long form) and computes in each the
I-to-Q error (pulse centres, the reported figure's route) and the mean
I(vddlo); consecutive parts must agree within 0.05 deg and 1 %, or the run
stops as not settled, naming the run, the quantity, the parts and the drift,
and its figures are recorded as missing. It reuses the same window: no added
simulation. Largest steps at the CI corners 0.0185 deg and 0.032 %
(docs/rx.md, Settling); the tolerances' reasons are in
`bench/lo/lo_meas.tcl`.

## Layout (Magic Tcl, one cell per file)

`layout/<cell>.tcl` builds each cell from the kit's device generators into
`build/layout/<cell>/` (generated views are never committed); `layout/route.tcl`
holds the placement and routing procs the cells share. `make layout-<cell>`
builds one cell, runs Magic DRC with `drc(full)` (zero errors required,
counted by Magic's own total, `drc list count total`, with the `drc listall
why` reasons beside it: the larger counts if they disagree; `make gate-drc`
checks that a layout with one violation counts exactly one), extracts it in
a fresh Magic and compares it with `cells/<cell>.spice` in netgen with the
kit's `sky130A_setup.tcl`. The LVS verdict reads every cell
pair netgen compares in `lvs.rpt`, not only the top's (`flow/lvs_read.tcl`,
also `tclsh flow/lvs_read.tcl <lvs.rpt>` on a saved report): each pair must
match uniquely without port or property errors with its pin lists equivalent,
and the final result must be a unique match with no cell listed with property
errors; the lvs line names each pair that is not. A port Magic gives a subcell
without a port label there and that no instance connects to anything (it does
so for an isolated p-well: nis_gm's rr inside rx_top) is taken out of the
extraction before netgen and named in the lvs line. `make gate-lvs` checks
that reading on edited copies of a clean report (`tests/cases/gate/`).
`make layout-lvs-edge` (`faults/lvs_edge.tcl`, issue 34, in make test) holds
LVS to its edges, netgen only, on the extractions the layout-<cell> targets
wrote (`flow/lvs_run.tcl` holds the LVS step that `flow/layout_check.tcl`
also calls): for each laid-out leaf cell, one FET's W, and in another pair of
cases its L, raised in a copy of the schematic by 1.5 times netgen's
tolerance, which LVS must fail, and by 0.5 times, which it must still match.
The tolerance is read from the kit's netgen setup (1 % for the FETs), never
retyped; netgen compares |a-b| with tol (a+b)/2 (found by trying netgen
1.5.321: written in the driver's header). The FET is one with no parallel
twin (netgen adds parallel widths, which would dilute the change); for
ctrl_reg it is the nfet of the kit cell sky130_fd_sc_hd__inv_1 inside the
compared copy of the assembled schematic, never the kit. Two port swaps in
a leaf cell's .subckt line, patches in `tests/cases/patches/lvs_edge/`
(nis_gm rfp/rfn, lo_and4 lo0/lo1: the I and Q switch phases), pass the
leaf's own LVS and must fail rx_top's hierarchical LVS; a copy of the setup
without its tolerance lines must stop the check. `LVSEDGE` lines and the
faults lvs_edge_<cell>_w|l, lvs_edge_swap_nis_gm, lvs_edge_swap_lo_and4,
lvs_edge_notol; about 10 s once the layouts exist.
`make layout-fault` plants the layout faults, each a patch
(`tests/cases/patches/layout_fault/<fault>.patch`) applied by `plant::patch`
to a copy of `layout/<cell>.tcl` in `build/fault/`; a patch that no longer
applies makes its fault NOT caught, naming it. The design faults
offset_half, halfpair (nis_gm) and vc_bit_flip (ctrl_reg) are patches in
`tests/cases/patches/nis_fault/` and `tests/cases/patches/ctrl_fault/`
applied to copies of the cell netlists; rx-fault applies the same
offset_half patch and reads ctrl_fault's copy. Laid out and in `make test` so far: nis_gm (RF devices in deep n-well),
lo_and4, lo_div2, ctrl_dac, ctrl_reg (the kit's sky130_fd_sc_hd cells placed
from `$PDK_ROOT`, read-only: nothing is written back into the kit), mixer4,
tia and rx_top (`layout/rx_top.tcl`: the seven leaf cells built in one Magic
session and placed as subcells, no separate rx_core layout; LVS hierarchical
against `cells/rx_top.spice`, to which `flow/layout_check.tcl` appends every
`cells/<sub>.spice` it instantiates; the LO cells and ctrl_reg sit in deep
n-well pockets so that vsslo and vssd are not the substrate, which is vssa;
the n-tap rings of all deep n-well pockets have contacts on all four sides,
nwell.4; 1833 x 935 um = 1.713 mm2 with the TIA of revision B, 47-68 s on one core).

## The TIA as a block (issue 33)

The TIA has its own specification, `spec/table_tia.tcl` (read with
`spec/table.tcl`, in the same form): nine rows, each limit derived from the
receiver's rows with the derivation written beside it (the statement of
work has no figure for the TIA). `bench/tia/tia_bench.tcl` measures them on
`cells/tia.spice` alone or on its extracted netlist (VIEW=pex), one deck a
point (`bench/tia/tb_tia.spice`: .noise, .op, three .ac, the transients), with
the mixer and nis_gm as a TIA input sees them at its inputs (derived in the
driver's header) and a second route for every figure. `make tia-test` (in
make test) runs the CI corners and 10 tt_mm seeds on both views;
`make tia-long` (in make) every corner and 50 seeds. `make gate-tia` holds the
measurement to a synthetic TIA whose figures are known and to cases just past
each limit; `make tia-xfault` plants errors in the reported figures that the
second routes must catch (patches in `tests/cases/patches/tia_xfault/`
applied to copies of `bench/tia/tia_bench.tcl`); `make tia-noise.tt.27` splits the noise per device.
What passes and what fails, and why: `docs/tia.md`; the failing rows are on
the unmet list.

## The receiver end to end

`cells/rx_top.spice` (register, DACs, LO path and `cells/rx_core.spice`:
nis_gm, mixer4, two tia), driver `bench/rx/rx_bench.tcl`, targets in
`mk/rx.mk`. `make rx-write.<corner>.<temp>.<mode>` writes the corner's word
(`spec/codes.tcl`, receiver table) through rx_top's register and reads it
back; `make rx-sir.<c>.<t>` (SIR lines, supp_blk, gss_drop),
`rx-gain.<c>.<t>`, `rx-ac.<c>.<t>` (S11, supply coupling over mismatch seeds),
`rx-fault` (planted faults end to end); `make rx-test` runs all of them at the
CI corners. `rx-gate` is the part in `make test`, at the three CI corners:
the words written through rx_top's register and read back, the SIR bench end
to end (short form: supp_blk, gss_drop, SIRSUM lines), gain_lin through the
real LO path (LO 0.9 GHz, the band's worst, at tt 27; 0.8 GHz at ss 85 and
ff -40 from the SIR bench's lin0, no run of its own; issue 31: the three LOs
at every corner run in `make`), the small-signal bench over 5 mismatch seeds (S11, asup_rej,
dsup_coup, I_vdda; the three ports share one operating point per seed, found
by source stepping and refused unless the supply current, nis_gm's outputs,
the TIA inputs and outputs sit in their ranges: `make rx-opcheck`) and the
area of the rx_top layout. The thesis comparison at 5.3 dBm and the
end-to-end faults run in `rx-test`; what fails end to end and why is in
`docs/rx.md`.

Steady state (issues 24, 31). Every RF transient runs through the real LO
path (lo_div2 + lo_and4 from the 2 x LO clock) and starts cold (operating
point, no `.ic`). Until issue 31 the receiver's slow state was the TIAs'
input common-mode loop (time constant about 4 us) and the short form started
warm from committed 20 us runs; revision B of that loop (cells/tia.spice,
docs/tia.md: a faster error amplifier and class-AB sources and sinks)
settles a 50 uA common-mode step to 1 % in 107-209 ns at the 15 corners
where the receiver works (`make tia-cm-step`; its settling measure held to
synthetic traces with two planted copies, `tests/cases/patches/tia_cm/`,
`make tia-cm-selftest`, in make test), so the short form now waits
0.7 us for the start-up and fits 0.6 us (the nonlinear runs: one whole
period of the 0.7 MHz wanted, 1.4286 us). No warm file is committed or read
by make test, make, rx-tune or rx-notch (`make spec-test` checks it:
"settle cold"). Every run passes the settledness gate (`bench/rx/rx_settle.tcl`):
the tones fitted in the two halves of its window must agree, the wanted
within 0.3 dB and the blocker within 0.2 dB (in the linear run with the
blocker only the blocker: its wanted is no figure), or the run stops as not
settled, naming the run, the tone and the drift; the sir and gain verbs refuse
any run without that verdict. `make gate-settle` holds the gate to synthetic
cases just inside and past its limits. The short form's supp_blk, gss_drop and
gain_lin are held to a 10 us cold reference within 0.5 dB (XCHECK
route=ref10): `make rx-ref.<c>.<t>` runs the long form (`RXLEN=long`: a 10 us
cold start fitted over its last 5.714 us, 35-60 min of one core a run) of
the cases make test runs and writes `bench/rx/ref/ref10_<c>_<t>_sch.tcl` (commit
it) with each run's fingerprint (md5 of the simulated cells' circuits, their
netlists without comment lines, and the run's settings): against a reference of other cells or another code the
XCHECK records `stale` and FAILs. `analysis/rx_fitmodel.tcl` refits make
test's own waveforms with and without a drift term (and 2 fw).
The warm-start machinery (`bench/rx/rx_warm.tcl`, WARM=1, `make gate-warm`)
stays as an analysis tool for `analysis/rx_hold.tcl`.
`make rx-settle.<c>.<t>` prints how the
long runs settle (stepped tone fits and every slow-net candidate).
`make rx-tune.<c>.<t>` (not in make test, 8-11 min of one core per code)
searches the receiver code with the SIR bench: the
nonlinear run of each Vc code of `TUNE_VCS` (default: the table's code -3 ..
+4), started cold, gated, held against
the table's linear runs; it prints each code's supp_blk and gss_drop and the
best code's spec/codes.tcl entry (build/tune/). `bench/nis_gm/nis_dc.tcl` takes
`VOCM=` and `RLOAD=` for the DC proxy at the receiver's common mode and with a
load at its outputs (docs/notes/2026-12-17-rx-dc-proxy.md).
`make rx-notch.<c>.<t>` (in `make`, not in make test: 22 runs of 260-600 s
of one core at the defaults, and make test's three 0 dBm runs again) measures the notch's width over blocker level: at
each level of `NOTCH_PBS` (default -5 .. 6 dBm) the linear run and the
nonlinear run of each Vc code of `NOTCH_VCS` (default the receiver table's),
started cold, gated; it prints
supp_blk and gss_drop per level and code, the range of levels over which
supp_blk meets its limit beside the thesis's, the code that holds each level,
and a plot (build/notch/; `make gate-notch` holds the width to planted cases).

## Parasitic extraction (VIEW=pex)

`make pex` extracts every laid-out cell with Magic into `build/pex/<cell>.spice`
(`flow/pex.tcl`; never committed): the layout `make layout-<cell>` built and
LVS-matched, flattened, capacitance everywhere (`ext2spice cthresh 0`) and
resistance (extresist) on the nets where it matters: nis_gm's RF input and
offset-pair source nodes, the LO lines (lo_and4 outputs, mixer4 gates) and the
mixer channels, the TIA feedback nets. The extracted `.subckt` keeps the cell's
name and port order, so `VIEW=pex` on any bench swaps it in (rx_core and
rx_top stay their schematic connectivity around the extracted leaf cells).
`make pex-test` (part of `make test`) runs S11, NF, I_RF, the LO Monte Carlo and
the receiver's small-signal bench at pex at the CI corners; the SIR and gain
transients at pex are in `make` (tt 27 only: hours per run). `make pex-fault`
plants a lost pin. What was extracted and the schematic-vs-extracted figures:
`docs/pex.md`; side by side in `docs/datasheet.md`.

## The CI gate

### The unmet list

`spec/unmet.tcl` is the one list of figures not yet met: one entry per
figure (row, corner, temperature, view, the value last measured, the reason
in one line, the issue that carries it) or planted fault NOT caught. Every
figure stays in its plan (`spec/plan_test.tcl, spec/plan_long.tcl`) and prints its `SPEC` line; a
FAIL stays FAIL. The checker then prints the list, one `UNMET` line per entry
with this run's value, and `UNMET: <k> rows`. A FAIL not on the list fails the
run; a listed figure that now PASSes fails it too (take it off: the list only
shrinks); a malformed entry stops the checker with a message. A listed figure
counts in neither `passed` nor `failed`. The plans also name the source that
stands for a row where more than one bench measures it (supp_blk and gss_drop:
the receiver's SIR bench, `source=sir`); other records of it print as
`PREDICT` lines. The list also holds every cell and bench of the brief not
built yet (`cell <name>` / `bench <name> value {not built} reason .. issue <n|none yet>`:
phase 2's envelope detector, the 2:3:2 harmonic-rejection transconductor with
its 8-phase LO and mixer, their benches); every run prints them as
`UNMET cell=<name> value=not_built limit=built ...`, counts them, never passes
them, and stops once the cell (`cells/<name>.spice`, `layout/<name>.tcl`) or
bench (`bench/<block>/<name>.spice`) exists. A figure or fault that analysis and three
recorded attempts show out of reach carries `attempts {{change figure record}
x3}` (record: a commit, or a dated note `docs/<file>.md#<section> YYYY-MM-DD`)
and `analysis docs/<file>.md#<section>`; it prints as `UNMET ... out_of_reach
best=<figure>` (the best of the attempts and this run, by the row's direction)
with its attempts, and stays on the list. An entry listed twice, a value that is
no number (`12,3`, `nan`), an unknown field, malformed attempts (not three, no
figure, a commit not in the history, an attempt that met the limit) or an
analysis section that does not exist stop the checker naming the entry.
`make unmet-test` (in make test) plants each rule's breach.
`make` (the main job) ends with the same checker on the long plan and exits
non-zero on a FAIL that is not on the list.

### Checks that cannot lie

- `make gate-test` (in make test): every gate's case just past its limit,
  and, for every check over several items, one item just past while the rest
  pass, each side of the limit and each term of the verdict (issue 25), as
  `GATE` lines; a planted copy of each aggregator with min for max (a patch
  under `tests/cases/patches/<gate>/` applied to a copy of the file) must get
  a case wrong (`FAULT gate_*_minmax` and kin):
  - the checker (`checks/gate_spec.tcl`): every row and operator just inside
    and just past, non-numbers, the worst of repeated records, supp_blk and
    gss_drop with one corner of three past and another source's record on the
    other side (printed as PREDICT, not judged), and every XCHECK declaration
    of the plans at its tolerance's edge;
  - the benches' aggregators (`checks/gate_agg.tcl`, `tests/cases/gate/agg/`):
    S11 and NF over nis_gm's frequencies and modes, S11 / asup_rej /
    dsup_coup / i_rf over the seeds and the I and Q outputs, supp_blk /
    gss_drop / i_rf over the SIR runs (the bench's own `sir` on synthetic
    runs), gain_lin over the LOs; a nan in a table stops the bench naming the
    file and line;
  - the time-point budget over stages and the total alone, the operating-point
    ranges, REGWRITE with each bit flipped alone (`checks/gate_cases.tcl`);
  - the LO checks (`checks/gate_lo.tcl`): the handover's overlap and gap at
    the conduction level in the first, a middle and the last period (one pair
    of four past), a phase that never reaches the level, the threshold read
    at another corner, whole cycles, period, order, a divider that stops, quad_phase over
    phases and Monte Carlo samples, non-finite table entries;
  - DRC (`gate-drc`): an error flat, in a subcell, in a subcell placed twice,
    at the parent between clean subcells, in one of four cells, on one layer
    of several; LVS (`gate-lvs`): one cell pair with a net, device, pin or
    class mismatch, each term of netgen's final result, and reports netgen
    wrote; deep n-well (`gate-dnw`, copies of the built nis_gm and rx_top
    layouts): each side of three devices' dnwell, shared dnwell rects, ring
    gaps, the rx_top pockets;
  - the named targets (`targets-test`): every make target that README.md,
    docs/ (reports and dated notes) or a Makefile comment names exists;
  - the named paths (`paths-test`, `checks/paths_test.tcl`): every project
    path that README.md, docs/, the comments of the Makefile, mk/, spec/, the
    plans, cells/ and layout/ name resolves to a file or folder; a copy of
    README.md's text with one path made up must fail naming it alone;
  - the planted test bugs (`patches-test`, `checks/patches_test.tcl`, issue
    34): a planted bug in our code is never a switch in the product but a
    patch file, `tests/cases/patches/<group>/<name>.patch`, whose first line
    says it is a deliberate test bug, applied by the test that needs it to a
    copy under build/ (`faults/plant.tcl`: GNU patch, no fuzz; a patch that
    no longer applies makes its fault NOT caught). Every patch must carry
    that header, name one project file, apply to it as it is now and change
    it, and be named by a driver; a copy without its header, one that no
    longer applies, one naming two files and one for a missing file must
    each be refused.
- `make spec-test` (in make test): `../shared/BRIEF.md` held against
  `spec/table.tcl` and the bench defaults (each figure's number, operator and
  unit; the SIR stimulus; the band; the supply tones), and `spec/` against
  make (CI corners, each corner's supply, Monte Carlo counts and seeds, the
  plans, the extraction each device corner runs on, the one extracted
  netlist of nis_gm at every corner, which it builds first with pex-nis_gm,
  about 12 s on a fresh clone): `SPECTEST` lines
  (`checks/spec_test.tcl`); `make spec-fault` plants fourteen errors on copies of the project
  (`build/spec_fault/<case>/`): thirteen as patches
  (`tests/cases/patches/spec_fault/`, applied to the copied file by
  `plant::patch`), among them the short form and the end-to-end faults
  started warm again and the nonlinear window just under one wanted period,
  and one added file, a warm file back in the tree.
- `XCHECK` lines: each figure measured a second way (`*.xcheck` records
  with a and b; the tolerance is declared in the plan beside the `xcheck`
  line, `tol <x>` or `tol <n>%` of b (`checks/xtol.tcl`), never in the
  record, and a record that brings one FAILs): S11 by a transient, NF by the
  source resistors' share of the output noise, supp_blk and gss_drop by the Q
  output and by the 10 us cold reference (which also catches lin0 and nl_0
  exchanged in the bench, `xcheck_rx_gss_drop_swap`), gain_lin at every LO by
  the chain with the switches held times 2 sqrt2/pi and by the reference,
  i_rf of each SIR run against its own operating point and the worst run
  against the largest operating point, area against the placed cells'
  extent, and the LO figures (see the LO section). Not yet: asup_rej and dsup_coup
  (the transient difference while receiving, `make rx-xasup.tt.27`, differs
  from the small-signal bench by 10.5 dB at the worst seed: docs/notes/2026-12-16-rx-crosschecks.md). Each has
  planted errors (`xcheck_*` faults: a figure halved, a sense swapped, min for
  max) that must make it FAIL. The receiver's (`make rx-xfault`,
  `faults/rx_xfault.tcl`) are patches (`tests/cases/patches/rx_xcheck/`) to
  copies of `bench/rx/rx_bench.tcl` (its sir and gain verbs) and
  `flow/area.tcl`, rerun on make test's own runs and rx_top build with no new
  simulation; the same reruns of the unmodified files must reproduce make
  test's records. gain_lin's switches-held route takes its b from make
  test's `rx_xgain` record.

- `docs/definitions.md`: each row's definition against what the field
  expects (reference, output, EMF or pin, spot or band, static or while
  receiving), and what is still open.

### Time and the simulation budget

Every ngspice run appends its counts (time points, Newton iterations, wall
seconds) to a ledger (`bench/bench.tcl`, `build/log/sim_counts_test.log`);
at the end of make test `checks/sim_budget.tcl` prints them per stage with
the seconds per iteration beside them and fails past the per-stage limits of
`spec/budget.tcl`, set from a measured run. make test starts the long
transients first (`TEST_FIRST`, mk/rx.mk).

### What .ci/run does

`.ci/run` checks for ngspice, tclsh, make and `$PDK_ROOT/sky130A`, then runs
`make test`. `make test` runs every test and fault target with `-j$(nproc)`,
holds each record against `spec/table.tcl` (`checks/spec_check.tcl`: one `SPEC`
line per figure, a planned figure with no record is `value=missing` and FAILs,
every row of the brief printed with our limit beside it, the `FAULT` lines,
`N passed, M failed`) and prints the time budget per stage at the end
(`TIME <stage> start= end= busy=` and the total: `mk/timed_sh`, the recipe
shell, logs each recipe's start and end; `mk/time_report.tcl` sums them per
area). `make badin` (in `make test`) plants bad input: an unknown CORNER, VIEW
or LEN, a malformed setting, a deck whose operating point cannot converge
(`tests/cases/badin/`), a figure not measured; each must stop with a message
naming its cause (`FAULT badin_<case> caught by ...`).
