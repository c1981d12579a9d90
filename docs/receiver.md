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

## Measured (tt 27, ss 85, ff -40; TIA with Cf 20 pF, Cin 55 pF, doubled output stages)

Levels are of the differential I output in dBV; the wanted tone -54 dBm at
LO + 0.7 MHz, the blocker 0 dBm at LO - 10 MHz, LO 0.8 GHz. Wall times are
with 7-9 runs sharing 8 cores.

| corner | code (nl) | G_lin,0 wanted | lin blocker | nl blocker | nl wanted | supp_blk | gss_drop | I_vdda | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 | vc 36 id 11 | -26.67 | -1.20 | -21.43 | -32.34 | 20.2 | 5.67 | 9.0-9.3 mA | meets both by 0.2 / 0.3 dB |
| ss 85 | vc 38 id 11 | -26.30 | -0.69 | -29.02 | -35.46 | 28.3 | 9.16 | 8.8-9.3 mA | gss_drop FAILS |
| ss 85 | vc 40 id 11 | -26.30 | -0.69 | -19.73 | -33.47 | 19.0 | 7.17 | | both FAIL |
| ff -40 | vc 34 id 13 | -26.24 | -0.87 | -17.44 | -31.80 | 16.6 | 5.56 | 9.6-9.9 mA | supp_blk FAILS, i_rf 0.1 mA from its limit |

With the DC-transfer codes of spec/codes.tcl (vc 40 at tt) the chain gives
supp_blk 10.7 dB and gss_drop 6.9 dB at tt: the null sits 20 mV lower in the
receiver than in the source-in-the-loop DC transfer of nis_gm alone.

Where the loss is, at tt (runs with 0 V sources between nis_gm and the mixer):
nis_gm's blocker current at 790 MHz is 3.45 mA peak linear, 0.39 mA nonlinear
(19 dB); its output swings 0.65 V peak (linear) and 75 mV (nonlinear)
differentially at the blocker, from about 190 ohm differential at LO - 10 MHz
(switch on-resistance plus the TIA input at 10 MHz). A TIA with an ideal
op-amp (the helper's reference run) still gave a 5.5 dB drop at tt, so most of
the drop is nis_gm under that load, not the TIA.

Gain (linear, no blocker, real LO path, tt 27): 26.7 / 26.9 / 27.0 / 27.0 dB
at LO 0.4 / 0.65 / 0.8 / 0.9 GHz (limit 25); the ideal phases give 28.3 dB at
0.8 GHz, so the real LO path costs 1.3 dB. The real-path runs leave a
component near 2-3 MHz in the fit residual (-40 dBV against a -28 dBV tone);
not yet explained.

Supply: vdda -> differential IF at 1 MHz, tt_mm seeds 1-2: -3.1 and -4.4 dB
(asup_rej 3-4 dB, limit 30: FAILS). The TIA's input common mode moves 2.7 V per
V of vdda at 1 MHz: its input-CM current sources follow vdda and its CM loop
is a 10 kHz loop. vddd -> IF: -147 to -157 dB (the register outputs reach the
analog domain only through ctrl_dac's RC filters and vdda inverters).
S11 of the receiver with the mixer attached: -19.1 to -19.4 dB worst over
0.4-0.9 GHz (limit -10).

## Open

- gss_drop at ss 85 and supp_blk at ff -40 fail end to end. The cause is in
  nis_gm under the mixer's load (headroom of the offset pairs, issue 2), not in
  the TIA alone.
- asup_rej fails: the TIA's bias and input-CM loop (being redesigned).
- The long-form agreement (2 + 8 us) at tt is not yet run on this circuit.
- Receiver codes exist for the CI corners only (spec/codes.tcl rx_table).
