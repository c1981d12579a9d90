# nf_gm after extraction: the S/D resistance and where the NF goes

Date: 2026-12-16. Issue: 7 (Parasitic extraction and post-layout sign-off).

This is a dated note: its figures may be superseded; the current report is docs/nis_gm.md (and docs/pex.md for the extraction).

## nf_gm after extraction: is the S/D resistance counted twice, and where the NF goes (2026-12-16, evening)

Measured on this machine (8 cores shared; the clone /tmp/nf_clone for the
make targets), nis_gm's layout unchanged (layout/nis_gm.tcl as in 3333b74).

### The extraction: the diffusion piece was counted twice, the contacts were not

`make nis-pex-sd` (analysis/nis_pex_sd.tcl) draws one w 5 um finger of each
RF device type with the kit's generator (one licon column per strip, as every
finger of nis_gm), extracts it with extresist on S and D as flow/pex.tcl
does, three ways, and runs each in ngspice (R per side, metal1 strip middle to
the device terminal, ohm; Ron in deep triode, |Vgs| 1.8 V, |Vds| 20 mV, tt 27):

| device | kit deck | licon at 0 | S/D diffusion at 0 | licon by hand (deck / 14 cuts) | diffusion by hand (gate edge to contact middle) | model's own rsh x nrs | Ron sch | Ron kit deck | Ron corrected |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt l 0.15 | 17.36 | 4.14 | 13.88 | 13.21 | 3.57 | 12.92 (rsh 461.3) | 146.1 | 180.6 | 173.7 |
| pfet_01v8_lvt l 0.35 | 48.16 | 6.38 | 42.45 | 41.79 | 5.85 | 43.71 (rsh 1561) | 826.9 | 934.6 | 922.3 |

- The kit's Magic deck (sky130A.tech, extract section) uses the kit's
  documented values (the skywater-pdk documentation, rules/rcx, resistance-values.tsv):
  licon 185 (n diff), 585 (p diff), 152 (poly) ohm per cut, mcon 9.3, via
  4.5, via2 3.41, via3 3.41, via4 0.38 ohm; sheets 120 / 197 (n / p diff),
  48.2 (poly), 12.8 (li), 125 / 125 / 47 / 47 / 29 mohm (m1-m5). Identical.
- The model holds a source/drain resistance of its own: BSIM4 (rdsmod 0,
  rsh > 0, nrs given) puts rsh x nrs outside the channel at each side; the
  kit's subckts default nrd = nrs = 0.14/w ("distance of the contact middle
  to the gate", models_fet.spice) and set rsh = swx_nrds (89.1 nf/w + 443.5
  for the nfets, 361 nf/w + 1489 for the pfets). ext2spice writes no nrd/nrs,
  so sch and pex devices both carry it.
- The foundry's extraction table (the skywater-pdk documentation, rules/rcx, rcx-all.tsv,
  "All Periphery FETs") says what the model holds: modeled RX contacts none,
  sheets diff(min); CAD RX licon/mcon/vias and diff(ext)/poly/li/m1-m3. The
  licon is the extraction's to add; the diffusion from the gate to the
  contact (diff(min)) is the model's.
- Magic's extresist splits the S/D diffusion from the gate edge to the
  contact middle too: 3.48 ohm (n) / 5.71 ohm (p) per 5 um column side
  (kit deck minus "diffusion at 0"), the 0.145 um that nrs = 0.14/w
  describes. That piece was counted twice. flow/pex.tcl now extracts the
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
(tt) / 8.05 (ss 85) / 7.77 dB (ff -40) (docs/notes/2026-12-16-pex-layouts-mended.md), and ss 85 fails even
there. The bottom sinks at their floor for today's headroom take about 1.5
source units off at pex ss 85 (to about 8.9 dB). Both together would not be
enough with margin; what is left is a bias decision: more headroom for the
bottom sinks (sbp sits at 0.43 V and swings +-0.3 V with the blocker, the
NMOS pairs drain into the 0.9 V TIA virtual ground) or less tail current
(Id, the codes), either of which moves the DC transfer and so the control
codes, including the receiver's end-to-end codes in spec/codes.tcl. Left to
issue 2 to decide (now issue 16); nothing in cells/nis_gm.spice was changed.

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

