# Control block: serial register, its XSPICE view, the code-to-bias DACs

Issue 4. Measured figures are in `docs/ctrl_results.md`, written by
`make ctrl_doc` (`report/ctrl_doc.tcl`) after `make ctrl_dac_long
ctrl_reg_long`. The benches, drivers and measurements are in `bench/ctrl/`,
the make targets in `mk/ctrl.mk`, the planted fault in `faults/ctrl_fault.tcl`.

`docs/ctrl_results.md` has not been regenerated since 2026-12-16 04:34
(commit 4bb6d8c), before the Id range change of 2026-12-16 05:13 (commit
6e5e1be): its Id columns are of the first encoding (iref_id 31.25 uA +
code x 6.25 uA, id 0..15 = 1.25..5 mA) and its corner words are the first
ones (id=5 = 2.5 mA, vc 42..48). Both are in the dated note
`docs/notes/2026-12-16-ctrl-first-word.md`. Its register-check table is of
the same date. The current word's DAC figures need `make ctrl_dac_long
ctrl_reg_long ctrl_doc`, not run for this report.

## Word format

Defined once, in `spec/ctrl_word.tcl` (widths, LSBs, fixed currents, the
nis_gm conversions); `make ctrl_gen` (`flow/ctrl_gen.tcl`) rewrites
`cells/ctrl_reg.spice` and `cells/ctrl_dac.spice` from it, and `make test` fails while the committed
netlists differ from the generator. 11 bits, sent MSB first on `sdi`, one bit
per rising `sclk` edge while `csn` is low; the rising edge of `csn` loads the word.

| word bit | 10 | 9..6 | 5..0 |
|---|---|---|---|
| field | nl (1 nonlinear, 0 linear) | id3..id0 | vc5..vc0 |
| DAC current | nl: Vc current to ivc_nl; lin: 75 uA to ivc_lin (Vc = -0.30 V) | Iref_id = 6.25 uA + code x 6.25 uA | Ivc_nl = code x 1.25 uA (nl only) |
| bias in nis_gm | | Id = 40 x Iref = 0.25 + code x 0.25 mA (0.25..4.00 mA) | Vc = Ivc x 4 kohm = code x 5 mV (0..0.315 V) |

- Milestone 1 asks for Id 1.5..5 mA in 0.25 mA and Vc 0..0.315 V in 5 mV.
  id 0 (0.25 mA) is the reset value. The range stops at 4 mA: above about
  4.25 mA nis_gm alone breaks the 10 mA i_rf budget, and the iref_id pin of
  nis_gm (1.60 V at 5 mA, ss 85 C) leaves the DAC no headroom.
- Fixed outputs, no code: iref_cg 100 uA, iref_ls 100 uA.
- The per-corner words are those of `spec/codes.tcl` (its first table, the
  DC-transfer codes): all nl, Id 2.5/3.0/3.5 mA = id 9/11/13, Vc
  0.190..0.220 V = vc 38..44; the tt 27 word is nl id=11 vc=40. Each distinct
  word is written once in `tests/cases/ctrl_corners.seq`, whose write names
  list the corners it serves. (The receiver's own words, `spec/codes.tcl`'s
  rx_table, are searched end to end: `docs/rx.md`.)
- Reset (`rst_n` low): linear mode, id 0, vc 0. A frame sent while `rst_n`
  is low is lost.
- A frame with other than exactly 11 `sclk` edges is refused in hardware: a
  4-bit frame counter (cleared while `csn` is high, saturating at 15, so no
  wrap-around) enables the load only at count 11; otherwise the holding
  register reloads its own word.
- Undriven / X data cannot be told from a level by silicon. The driver
  (`bench/ctrl/ctrl_reg_check.tcl`, the only driver so far) refuses a word holding
  x/z bits with a message naming the write and does not send it; the register
  keeps its word. A bad sequence line (unknown keyword, code out of range)
  stops with the file, line and write name.

## Circuits

- `cells/ctrl_reg.spice`: sky130_fd_sc_hd cells by instance (dfxtp_1 shift
  register, dfrbp_1 holding register and counter, mux2_1, xor2_1, and2/and4,
  nand4, inv, clkbuf_4, dlygate4sd3_1), generated (see above). Supplies
  vddd/vssd only.
- `cells/sc_hd_xspice.spice`: our XSPICE view of those cells (same names and pin
  order; adc_bridge in, d_ models, dac_bridge out). The register bench includes
  either it or the kit netlists (`DVIEW=xs|tr`): the one switch.
- `cells/ctrl_dac.spice`, on vdda/vssa only:
  - per bit: xhigh_po resistor (~0.57 Mohm) + 0.8 pF MIM to vssa, then two
    vdda inverters (static bits; the switches see vdda rails only);
  - reference 10 uA into pin `ibias` (ideal in the benches; a bandgap is not
    part of this issue) into a cascoded NMOS mirror: nfet_01v8 W=2 L=2 units
    under nfet_01v8_lvt W=16 L=1 cascodes whose gates are also at `ibias`;
    the reference has the same stack, so the mirror devices all sit at the
    same Vds whatever the PMOS diodes do (the uncascoded mirror's error:
    `docs/notes/2026-12-16-ctrl-first-word.md`);
  - three PMOS diodes (Id domain 6.25 uA units W=16 L=2, Vc domain 1.25 uA
    units W=2 L=2, CG domain 6.25 uA units W=100 L=2 in weak inversion). Each
    diode is its unit device under a pfet_01v8_lvt diode, which puts the unit's
    drain near where the nis_gm pins hold the output units' drains (Vsd
    matched within ~0.1 V);
  - every source is m= copies of one unit device, not units merged as nf=
    fingers, which the models mismatch (finger-count stress effects; the
    figure: `docs/notes/2026-12-16-ctrl-first-word.md`);
  - binary current steering with pfet_01v8_lvt switches (to the pin or to
    vssa); the Vc bits are ANDed with the mode in vdda NANDs, so no second
    switch sits in series; the linear-mode 75 uA (12 Id units) is steered by
    the mode bit; iref_cg (16 CG units) and iref_ls (16 Id units) have no switch.
- The DAC outputs drive nis_gm's reference pins directly: iref_id, ivc_nl,
  ivc_lin, iref_cg, iref_ls.

## Checks (mk/ctrl.mk)

- `ctrl_reg_test` (make test): `ctrl_short` at transistor level (tt), and
  ctrl_short, ctrl_words, ctrl_bad, ctrl_corners in the XSPICE view; each
  write's word is compared bit for bit with the expected word, then the two
  views' words write for write. `ctrl_reg_long`: every case in both views.
  `ctrl_short` writes the tt 27 word (nl id=11 vc=40).
- `ctrl_dac_test` (tt 27, ss 85, ff -40) / `ctrl_dac_long` (5 corners x -40,
  27, 85 C): `bench/ctrl/ctrl_dac_check.tcl` with
  `bench/ctrl/tb_ctrl_dac.spice`, ctrl_dac driving nis_gm itself (RF pins
  terminated as in `bench/nis_gm/tb_nis_gm_dc.spice`). Fails, naming the code, unless:
  every Vc and Id step rises and no step is off by more than 0.5 LSB; every
  Vc code gives Ivc x 4 kohm within 2.5 mV of code x 5 mV and every Id code
  gives 40 x Iref within 2% of its Id; the deselected mode pin carries
  < 0.125 uA; ivc_lin, iref_cg, iref_ls are within 3% of nominal; with each
  output 50 mV above its pin (a series source; top codes) the current moves
  < 1% (headroom); the corner's word of `spec/codes.tcl` gives its Vc within
  2.5 mV and its Id within 2%, and is one of the writes of
  `tests/cases/ctrl_corners.seq`. Tolerances are settings (VCTOL, IDTOL,
  FIXTOL, DNLMAX, HR). Also prints the 1 MHz ac transfer from the bit inputs
  (standing for vddd ripple on the register outputs) to Vc.
- `ctrl_fault` (make test): planted `vc_bit_flip`, `faults/ctrl_fault.tcl`.
  vc3's holding flop has Q/Q_N swapped in a copy in build/fault/vc_bit_flip/.
  Caught only if (1) the register check fails in both views naming vc3 and
  (2) the word the faulty register leaves for the tt 27 word (write f1 of
  `tests/cases/ctrl_fault.seq`, transistor level; the XSPICE run must leave
  the same word) drives ctrl_dac into nis_gm (`bench/ctrl/tb_ctrl_supp.spice`,
  `bench/ctrl/ctrl_supp.tcl`: supp_blk computed as `bench/nis_gm/nis_dc.tcl` does,
  source-in-the-loop sweep, with its zig-zag shape check) and misses the
  supp_blk limit of spec/table.tcl, while the good register's word for the
  same corner meets it in the same bench. Writes
  `build/fault/vc_bit_flip.fault`.
  - Why vc3: the tt 27 word is vc=40 = 101000. vc3 has weight 8 LSB = 40 mV:
    inverted, vc=32 (0.160 V), where the code search at tt 27 predicts about
    13 dB (`build/tune/nis_tt_27.txt`, make tune), under supp_blk's 20 dB
    limit of `spec/table.tcl`: a fault the suppression check must see. vc2 is
    0 in this word; flipping it (+20 mV, 0.220 V) leaves about 20 dB, at the
    limit: not a meaningful fault (the reasoning of `faults/ctrl_fault.tcl`).
    The choice made for the first tt 27 word (vc=45) and its figures are in
    `docs/notes/2026-12-16-ctrl-first-word.md`.
  - The sweep step there is 0.01 V of EMF/2 (make-test cost; the DAC makes
    each DC point ~3x more expensive); against 0.005 V it moved supp_blk by
    < 0.05 dB at tt 27.
- `tclsh bench/ctrl/ctrl_supp.tcl CORNER=.. TEMP=.. WORDS=name:bits,...`: supp_blk
  of any nl words through the DAC (the linear reference is the first word
  with nl cleared).

## Known limits

- Vc = Ivc x R uses nis_gm's poly resistor and an external current: Vc follows
  the resistor corner unless the reference current is made as V/R with the
  same resistor type. The checks hold the DAC current to the analysis's
  assumption (Ivc x 4 kohm), not the offset actually built inside nis_gm.
- The Id DAC's headroom is smallest at the top id code at ss 85 C, where
  nis_gm's iref_id pin is highest, and iref_cg's at ss -40 C. The figures
  measured there are of the first encoding (id 15 = 5 mA):
  `docs/notes/2026-12-16-ctrl-first-word.md`. With the present encoding
  (id 15 = 4 mA) they have not been measured again (see above).
- The digital-supply current in the XSPICE view is zero (ideal models); at
  transistor level it is printed per run (REGCHECK line); it belongs in
  i_lo_ctrl once the LO path measures that row.
- ibias is an ideal 10 uA in every bench; its own accuracy and noise are
  outside this block.
