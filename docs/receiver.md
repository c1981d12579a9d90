# The receiver end to end (issue 5): how it is measured, and where it stands

## What is simulated

- **rx_top** (cells/rx_top.spice) is the whole receiver: ctrl_reg (sky130_fd_sc_hd
  cells, vddd), ctrl_dac, lo_div2 + lo_and4 (vddlo), and rx_core (nis_gm, mixer4,
  two tia; vdda). Kit devices only; the bench supplies the 10 uA reference.
- **Write** (`rx_bench.tcl write`, bench/tb_rx_top_write.spice): rx_top whole,
  RF port terminated, clock held; a reset and one frame clocked in on
  sdi/sclk/csn (200 MHz), then 3 us for ctrl_dac's 0.46 us bit filters. The
  register outputs and ctrl_dac's regenerated bits are read back and must
  equal the word sent (REGWRITE line). Transistor view of the register in the
  short form, XSPICE in the long. About 60-110 s at tt.
- **RF transient** (`rx_bench.tcl run`, bench/tb_rx_core_tran.spice): rx_core
  with nis_gm's five bias currents set from the read-back word by the DAC law.
  The register and DACs are static while receiving; carrying them through
  every 20 ps step measured 3.5x the run time (78 s against 22 s for 0.1 us at tt).
  LO phases are ideal pulses (LOPATH=ideal, 40 ps edges) for the SIR runs and
  lo_div2 + lo_and4 from the 2 x LO clock (LOPATH=real) for the gain runs.
  The ideal phases start all on, so the operating point is the DC average of
  25% switching; with every switch off at t=0 the TIA output started 0.2 V off
  and the fit residual of a 1.5 us window was -34 dBV against a -31 dBV wanted
  tone; with the all-on start it is -68 to -76 dBV.
- **Tone fit**: least squares of the known IF tones to the differential I
  output, sampled at 1/8 LO period, after TSET = 0.3 us over TWIN = 1.0 us
  (short) or 2 + 8 us (long). Why not a spectrum: a coherent window for the
  0.7 MHz wanted tone needs whole periods (1.43 us each), and at about 4-5
  minutes per simulated microsecond on one core the short form has to stay near
  1 us. With the wanted tone alone the estimate moved 0.15 dB between windows
  of 0.8 and 1.0 us; in nonlinear mode with the blocker it moved 1.5 dB
  between 0.8 and 1.0 us, so the short window is not yet shown to agree with
  the long one within 0.5 dB (the long runs are the open item below).
- **Small signal** (`rx_bench.tcl ac`, bench/tb_rx_ac.spice): ctrl_dac with its
  bit pins tied to vddd/vssd per the read-back word, driving rx_core, with lo0
  and lo1 held on (each TIA input then takes the share of nis_gm's output it
  takes on average under 25% switching, and no switch pair shorts a TIA's
  inputs; with all four phases on the TIA ran open loop differentially and
  vdda->IF read +5 to +10 dB). S11 over 0.4-0.9 GHz, vdda and vddd to the
  differential IF at 1 MHz, over fixed mismatch seeds (<corner>_mm): with a
  symmetric netlist the differential coupling is -150 to -200 dB, so only
  mismatch gives a figure.

## Measured with the landed cells (make rx-test, TIA of b0325b2)

Levels are of the differential I output in dBV; the wanted tone -54 dBm at
LO + 0.7 MHz, the blocker 0 dBm at LO - 10 MHz, LO 0.8 GHz, short form
(0.3 + 1.0 us). Each run took 18-32 min of wall time with 9-12 runs sharing
the 8 cores (about 4-5 min alone).

| corner | word (nl) | G_lin,0 wanted | lin blocker | nl blocker | nl wanted | supp_blk (>= 20) | gss_drop (<= 6) | I_vdda (<= 10) |
|---|---|---|---|---|---|---|---|---|
| tt 27 | vc 36 id 11 | -26.54 | -0.22 | -22.44 | -32.00 | 22.2 PASS | 5.46 PASS | 8.6-9.1 mA; 9.20 rx_top at rest |
| ss 85 | vc 38 id 11 | -26.76 | -0.45 | -38.19 | -33.60 | 37.7 PASS | 6.84 FAIL | 8.5-8.9 mA |
| ff -40 | vc 34 id 13 | -26.09 | +0.33 | -17.87 | -30.97 | 18.2 FAIL | 4.88 PASS | 9.6-9.9 mA; 9.86 rx_top at rest (lin) |

Every word above was first written through rx_top's register (transistor
view) and read back (REGWRITE) before its runs.

SIR lines (tt 27, 0 dBm): linear wanted -20.45 blocker -0.22 (SIR -20.2 dB),
nonlinear wanted -32.00 blocker -22.44 (SIR -9.6 dB), improvement 10.7 dB.
At 5.3 dBm: linear -20.66 / +0.13, nonlinear -25.24 / -5.29: blocker
suppression 5.4 dB, SIR improvement 5.2 dB, against the thesis's 38.5 and
78.5 dB (printed for comparison only; at 5.3 dBm the code is still the 0 dBm
one). The linear-mode wanted level with the blocker is not a clean tone
measurement: the TIA output is clipped by the blocker (0 dBV, 1 V peak) and
the fit residual is only 20 dB below it; it reads higher than with no
blocker. The SIR improvement inherits that; supp_blk and gss_drop do not use it.

With the DC-transfer codes (vc 40 at tt) the chain gave 10.7 dB of
suppression: in the receiver the null sits about 20 mV lower than in the
source-in-the-loop DC transfer of nis_gm alone, at all three CI corners
(spec/codes.tcl, receiver table, lists the searched codes; that search used
an intermediate TIA).

Where the loss is, at tt (runs with 0 V sources between nis_gm and the mixer,
earlier TIA): nis_gm's blocker current at 790 MHz is 3.45 mA peak linear,
0.39 mA nonlinear (19 dB); its output swings 0.65 V peak (linear) and 75 mV
(nonlinear) differentially at the blocker, from about 190 ohm differential at
LO - 10 MHz. A TIA with an ideal op-amp gave a 5.46 dB drop at tt, the same
as the landed TIA: the drop is nis_gm's under that load, not the TIA's. At
ss 85 nis_gm alone (DC transfer) already drops 5.19 dB.

Gain (linear, no blocker, real LO path lo_div2 + lo_and4): tt 27 29.24 /
29.19 / 29.15 dB at LO 0.4 / 0.65 / 0.9 GHz, ss 85 28.05 dB and ff -40
29.41 dB at 0.9 GHz (limit 25). Fit residual -57 to -61 dBV against -26 dBV
tones.

Supply (small signal, 5 mismatch seeds per corner, nonlinear word):
vdda -> differential IF at 1 MHz gives asup_rej 7.3-17.3 dB at tt_mm, 6.6-13.8
dB at ss_mm 85, 4.9-16.1 dB at ff_mm -40 (limit 30: FAILS). The TIA alone
is not what limits it: with an ideal TIA (input CM clamped) the same bench
gave 14.0 / 23.3 / 16.0 dB at tt_mm seeds 1-3; nis_gm injects about 0.7 mA/V
of common-mode current per output at 1 MHz, and its mismatch turns it
differential. vddd -> IF: -151 to -167 dB (the register outputs reach the
analog domain only through ctrl_dac's RC filters and vdda inverters): meets
-40 dB with a wide margin. S11 of the receiver with the mixer attached:
-17.6 to -19.7 dB worst over 0.4-0.9 GHz (limit -10). One ff_mm seed (2) found
a wrong operating point (I_vdda -32 mA) in the small-signal bench; its figure
is not a measurement and the bench does not yet refuse it.

## What is in make test

- The write of the tt 27 nonlinear word through rx_top's register (transistor
  view, read back: about 2 min of one core).
- The small-signal bench without the vdda tone (`make rx-acd.<c>.<t>`,
  PORTS=rf,vddd, 3 mismatch seeds) at tt 27, ss 85 and ff -40, each after the
  corner's word is written and read back: receiver S11, dsup_coup and I_vdda.
  tt 27 (2026-12-16): S11 -18.96 dB, vddd->IF -154.9 dB, I_vdda 8.73 mA
  worst of 3 seeds; about 2.5 min of one core per corner plus the write.
- The operating-point check of that bench (`make rx-opcheck`): every .op is
  refused unless I_vdda is 1-20 mA, nis_gm's outputs 0.5-1.3 V and the TIA
  outputs 0.4-1.4 V; the planted wrong point (the -32 mA solution found once
  at ff_mm -40 seed 2, tests/cases/rx_op_wrong.tsv) must be refused
  (FAULT rx_wrong_op).

Everything else above runs in `make rx-test` (about 60 min of wall time on 8
cores, mostly loaded): the end-to-end figures that fail cannot be in the gate
(asup_rej is therefore measured only there), and the real-LO-path
gain runs took 15 min (LO 0.4 GHz) to 27 min (0.9 GHz) of one core per
microsecond on the 2-core CI machine, which the 60 min budget does not hold
next to the rest. Planted faults end to end (make rx-fault, tt 27):
rx_vc_bit_flip caught by register_check+supp_blk (REGWRITE read back vc 44 for
vc 36; supp_blk 8.18 dB against 22.22 good); rx_offset_half caught by
supp_blk (14.34 dB against 22.22 good).

## Open

- gss_drop at ss 85 and supp_blk at ff -40 fail end to end. The cause is in
  nis_gm under the mixer's load (headroom of the offset pairs, issue 2), not in
  the TIA alone.
- asup_rej fails at every CI corner: nis_gm's supply injection (see above).
- The long-form agreement (2 + 8 us) at tt is not yet run on this circuit.
- Receiver codes exist for the CI corners only (spec/codes.tcl rx_table).

## Layout of rx_top

![rx_top](img/rx_top.png)

rx_top as built by `make layout-rx_top` (layout/rx_top.tcl): 1844 x 923 um =
1.70 mm2 (limit 0.3 mm2: not met; the leaf cells alone are 1.01 mm2, of which
the two TIAs are 0.51 and ctrl_dac 0.24). drc(full) 0, LVS hierarchical
unique match. Drawn for this page by hand, not by make: `gds write` of the
built rx_top in Magic, then KLayout's LayoutView `save_image` in batch (-zz).
Top to bottom: TIA_I (flipped), nis_gm, TIA_Q, ctrl_dac; left: the spine,
mixer4 between the TIA inputs, lo_and4 / lo_div2 in a deep n-well pocket
(vsslo), ctrl_reg bottom left in its own pocket (vssd).

### Area: where the 1.71 mm2 is, and what 0.3 mm2 would take

Leaf-cell bounding boxes, read in Magic from the cells `make layout-rx_top`
built (clean clone of 4b09f7d, 2026-12-16; `box values` of each cell):

| cell | bbox (um) | mm2 | of which MIM (drawn area, from the netlist) |
|---|---|---|---|
| tia (x2) | 999.5 x 253.3 | 0.253 each, 0.506 | 86 caps of 30 x 30 (+2 of 22 x 22) per TIA: 0.078 each |
| ctrl_dac | 1050.7 x 227.3 | 0.239 | 11 x 20 x 20: 0.004 |
| nis_gm | 1360.7 x 151.9 | 0.207 | 8 x 64 x 64 + 2 x 5 x 5: 0.033 |
| ctrl_reg | 378.6 x 113.8 | 0.043 | none |
| lo_div2 | 309.4 x 37.7 | 0.012 | none |
| lo_and4 | 193.5 x 30.6 | 0.006 | none |
| mixer4 | 73.2 x 45.5 | 0.003 | none |
| sum | | 1.016 | 0.19 |

rx_top itself is 1832.7 x 932.9 um = 1.710 mm2: 0.69 mm2 more than its
cells, because every cell is one long row (the rows are as long as nis_gm,
1.36 mm) and the left column (LO pocket, ctrl_reg) stands beside them.

The area row (0.3 mm2, confirmed at milestone 1) is not met and is not
revised. What the numbers say it takes: the capacitors alone are 0.19 mm2 of
drawn MIM, so the TIAs' 75 pF per channel (Cin 54 pF, Cf 2 x 20 pF, the CM
feed-forward 2 x 18 pF) have to come down or be stacked (a second MIM,
cap_mim_m4_2, over cap_mim_m3_1 doubles the capacitance per area); ctrl_dac
(0.24 mm2 for eleven bits of static bias) and nis_gm (a 1.36 mm row) need
two-dimensional floorplans instead of one row with channel tracks; and rx_top
needs a floorplan in which the cells tile rather than share a row length.
None of that was attempted on 2026-12-16: the
receiver's figures (NF and the LO path at pex, the vdda rejection) came
first.
