# One folder, one role: the reorganization of issue 32

Date: 2026-12-18. Issue served: 32 (one folder, one role: benches by block,
checks that only check). A dated note: it records how the tree was moved and
how the move was checked; the current layout is in README.md ("Where things
are").

## What moved where

| was | is | why |
|---|---|---|
| bench.tcl, in checks | bench/bench.tcl | the deck runner every block's driver uses; it finds a deck in the one block folder that holds it (bench::deck) |
| rx_bench, rx_fit, rx_settle, rx_warm, in checks; the tb_rx decks and the ref10 files, in bench | bench/rx/ (ref/ beside) | the receiver's decks, driver, measurements, gate measure and references together |
| lo_bench, lo_meas, in checks; the tb_lo_tran deck | bench/lo/ | the LO path's bench |
| nis_dc, nis_ac, nis_tran, nis_xcheck (were in analysis); the tb_nis_gm decks | bench/nis_gm/ | these are nis_gm's bench drivers and measurements, not hand analysis |
| ctrl_reg_check, ctrl_dac_check, ctrl_supp, in checks; the tb_ctrl decks | bench/ctrl/ | the control block's bench |
| tia_cm_step (was in analysis); the tb_tia_cm deck | bench/tia/ | the TIA's loop bench, where issue 33's block bench will land |
| ctrl_gen, layout_check, lvs_read, layout_dnw, pex, area, in checks | flow/ | steps from sources to views; not "layout/", which holds the cells' Magic Tcl |
| the *_fault files and badin, in checks | faults/ | what plants faults; faults/plant.tcl is the gates' shared planted-copy writer |
| datasheet, plot, ctrl_doc, in checks | report/ | document generators, so that docs/ holds documents only |
| timed_sh, stages, time_report, need_tools, in checks | mk/ | make's own helpers beside the make fragments |
| the plan files of each area (were in a plan folder under spec/) | bench/<block>/plan_test.tcl, plan_long.tcl; flow/plan_*.tcl; checks/plan_test.tcl | a run's plan beside what runs it; spec/plan_test.tcl and spec/plan_long.tcl list them by name |
| the receiver report (receiver.md), the milestone 1 report (milestone1.md), the TIA loop report (tia_cm.md), most of the old pex.md | docs/rx.md, nis_gm.md, lo.md, tia.md, pex.md and docs/notes/ | one current report per block; the way there in dated notes |

The make targets kept their names and recipes; only the paths inside changed.

## Code written twice, merged

- rx::tones (the bench's tone set) and settle::tones (the gate's part fits)
  are both bench/rx/rx_fit.tcl's rxfit::tones now. On 3120 settings (LO 0.4,
  0.65, 0.8, 0.9 GHz; 5 wanted and 6 blocker offsets; with and without each
  tone and each supply tone; 5 part lengths) the merged sets were
  string-identical to the old procs' (a comparison script run once on
  2026-12-18, not kept).
- The planted copies of gate_spec, gate_cases, gate_drc and gate_dnw are
  written by plant::copy, gate_agg's in-memory ones by plant::procs
  (faults/plant.tcl). A copy now starts with a line saying it is a
  deliberate test bug, and its [file dirname [info script]] points at the
  original's folder, whatever depth the original sits at. (Superseded by
  issue 34: plant::copy and plant::procs are gone; every planted bug is now a
  patch file under tests/cases/patches/ applied by plant::patch.)

## The references' fingerprint

Moving files changed comment lines of six netlists (their headers name the
benches), and the 10 us references' fingerprint read every byte: a make test
of the moved tree (in a copy outside git, 2026-12-18) recorded every ref10
XCHECK as stale. The fingerprint now reads the circuit (comment and blank
lines dropped, bench/rx/rx_warm.tcl). The stored fingerprints were re-written
once: each of the 11 reference runs' settings rebuilt and hashed the old way
over the netlists of 59fa2a0 gave the stored value (11 of 11), the circuits
of 59fa2a0 and of the moved tree are equal (6 of 6 cells), and the new values
equal what that make test's short runs hash the new way (10 of 10; g400 is
not a make test run). No reference run was repeated. make gate-warm holds
the new definition from both sides (a device 1 % wider refused, comment
lines only accepted) and plants two copies of warm::circuit that must get a
case wrong: one keeping the comment lines (FAULT gate_warm_comments), one
dropping every line (FAULT gate_warm_circuit).

## Before and after

Two clean-clone runs of `.ci/run` (make test), each on 2 cores
(`taskset -c`), on the same machine and partly at the same time: 59fa2a0
(before, in /work/base) and 2791c44 (after). Both exit 0: 212 and 213
passed, 0 failed, 39 UNMET rows. Their sorted SPEC, XCHECK, FAULT, GATE,
UNMET and PREDICT lines, the old paths of the "before" run mapped to the new
ones and the run folders and seconds masked, are 697 and 700 lines; all 63
SPEC lines are equal, and every figure in every line is equal. What differs
(45 diff lines):

- FAULT paths_missing (new, twice: when planted and in the checker's list)
  and GATE warm_comment_cell (new case); the added passed count is
  paths_missing;
- the fingerprint hashes printed in 12 GATE warm lines (the fingerprint now
  reads circuits); each line's verdict is the same;
- texts that name a moved file or a document section: FAULT badin_nonconv
  names its deck as tests/cases/badin/nonconv.spice, without the extension (the runner's new way to name
  a deck outside bench/), five UNMET reasons and three XCHECK notes name the
  report or dated note that now holds what they cite.

Both runs took far more than a lone run: 6566 s and 6817 s of wall time,
the two running together with a third make test on five more cores for
part of the time. The simulation budget's counts are unchanged (7.22 M
iterations against the limit of 7.94 M; spec/budget.tcl); a lone run of the
final tree is timed in the closing note of issue 32.
