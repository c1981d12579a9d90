# Control block: serial register, its XSPICE view, the code-to-bias DACs

Issue 4. Measured figures are in `docs/ctrl_results.md` (`make ctrl_doc`).

## Word format

Defined once, in `spec/ctrl_word.tcl` (`vc_bits`, `id_bits`); `make ctrl_gen`
rewrites `cells/ctrl_reg.spice` and `cells/ctrl_dac.spice` from it, and
`make test` fails while the committed netlists differ from the generator.
Now: 11 bits, sent MSB first on `sdi`, one bit per rising `sclk` edge while
`csn` is low; the rising edge of `csn` loads the word.

| word bit | 10 | 9..6 | 5..0 |
|---|---|---|---|
| field | nl (1 nonlinear, 0 linear) | id3..id0 | vc5..vc0 |
| DAC | nl: Vc current to ivc_nl, else 125 uA to ivc_lin | Iref_id = 50 uA + code x 5 uA (Id = 40 x: 2.0..5.0 mA) | Ivc_nl = code x 3.125 uA (Vc = 0..0.394 V, 6.25 mV/step through 2 kohm) |

- Reset (`rst_n` low): linear mode, id 0, vc 0 (lowest Id, no offset). A frame
  sent while `rst_n` is low is lost.
- A frame with other than exactly 11 `sclk` edges is refused in hardware: a
  4-bit frame counter (cleared while `csn` is high, saturating at 15, so no
  wrap-around) enables the load only at count 11; otherwise the holding
  register reloads its own word.
- Undriven / X data cannot be told from a level by silicon. The driver
  (`checks/ctrl_reg_check.tcl`, the only driver so far) refuses a word holding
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
- `cells/ctrl_dac.spice`: on vdda/vssa only. Per bit: xhigh_po resistor
  (~0.57 Mohm) + 0.8 pF MIM to vssa, then two vdda inverters (the bits are
  static; the switches see vdda rails only). Current-steering binary DACs from
  PMOS unit sources (L=1) mirrored from a 10 uA reference into pin `ibias`
  (ideal in the bench; a bandgap/reference is not part of this issue). The Vc
  bits are ANDed with the mode in vdda NANDs, so no second switch sits in
  series with the Vc current (the ivc_nl pin sits up to 1.68 V).
- `iref_cg` is not supplied: nis_gm holds that pin at 1.71 V (tt), which leaves
  no room for a PMOS source from 1.8 V.

## Checks (mk/ctrl.mk)

- `ctrl_reg_test` (make test): `tests/cases/ctrl_short.seq` at transistor level
  (tt), and ctrl_short, ctrl_words, ctrl_bad in the XSPICE view; each write's
  resulting word is compared bit for bit with the expected word; then the two
  views' words are compared write for write. `ctrl_reg_long`: every case in
  both views.
- `ctrl_dac_test` (tt 27, ss 85, ff -40) / `ctrl_dac_long` (5 corners x 3
  temperatures): every code into kit dummy loads (iref_id: nfet W=4 L=0.25
  diode; Vc pins: nfet W=2 L=1 diodes). Fails unless every code step rises,
  the deselected mode pin carries < 1 uA, code 0 is within 10% and full scale
  within 15% of nominal. Also prints the 1 MHz ac transfer from the bit
  inputs (standing for vddd ripple on the register outputs) to Vc.
- `ctrl_fault` (make test): vc2's holding flop with Q/Q_N swapped in a copy in
  build/fault/vc_bit_flip/; writes build/fault/vc_bit_flip_register.fault.
  Suppression half, to be wired when nis_gm is ready: the flip moves ivc_nl by
  4 LSB = 12.5 uA (Vc by 25 mV) in nonlinear mode: +12.5 uA for words with
  vc2=0, -12.5 uA for vc2=1; nothing in linear mode (ivc_nl gated off).

## Known limits

- The Vc dummy load (nfet W=2 L=1 diode) needs 1.58 V at 190 uA (tt) and
  1.68 V at ss/fs 85C; the PMOS sources then have ~0.1 V and full scale drops
  to 178 uA (-10%). A wider Vc reference diode in nis_gm would fix it.
- Vc = Ivc x R uses nis_gm's poly resistor and an external current: Vc follows
  the resistor corner unless the reference current is made as V/R with the
  same resistor type.
- The digital-supply current in the XSPICE view is zero (ideal models); at
  transistor level it is printed per run (REGCHECK line); it belongs in
  i_lo_ctrl once the LO path measures that row.
