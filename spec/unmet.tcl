# The one list of figures not yet met (issue 13), read by checks/spec_check.tcl
# (make test, make) and checks/release.tcl (make release refuses while it holds
# a row). Nothing else may be skipped anywhere: every figure stays in its plan
# (spec/plan_test.tcl, spec/plan_long.tcl) and prints its SPEC line, a FAIL stays FAIL; a FAIL that is
# listed here counts as neither passed nor failed, a FAIL that is not fails the
# run, and a listed figure that PASSes fails the run too (take it off: the
# list only shrinks). The same for a planted fault NOT caught.
#
#   figure <row id> corner <c> temp <t> view <sch|pex|layout> value <last measured> \
#          reason <one line> issue <n> ?attempts {...}? ?analysis <doc section>?
#   fault  <name> value {NOT caught} reason <one line> issue <n> ?attempts ..? ?analysis ..?
#   cell   <name> value {not built} reason <one line> issue <n|none yet>
#   bench  <name> value {not built} reason <one line> issue <n|none yet>
#
# value: the figure as last measured (make test, 2026-12-16, unless said), or
# 'missing' where no figure could be taken. issue: the open issue that carries it.
# cell, bench: a cell (cells/<name>.spice, layout/<name>.tcl) or bench
# (bench/<block>/<name>.spice) of the brief not built yet; every run prints it, none
# passes it, and the checker stops once it exists (built: take it off).
# Out of reach: a figure or fault that analysis and three recorded attempts
# show out of reach carries
#   attempts {{<change tried> <figure it gave> <record>} {..} {..}}
#            record: a commit (7-40 hex) or a dated note
#            (docs/<file>.md#<section> YYYY-MM-DD)
#   analysis docs/<file>.md#<section>   the section that shows it out of reach
# and prints as "UNMET ... out_of_reach best=<figure>" with the attempts; it
# stays on the list, but make release no longer refuses for it alone. An entry
# without both (and every cell and bench) refuses make release.

# --- analog-supply rejection: fails at every corner (issue 26) ---
# (2026-12-18, the TIA of revision B, issue 31: the static bench's worst of 5
# seeds fell by 2-5 dB at tt and ss: the fast input CM loop now answers the
# common-mode current vdda injects at 1 MHz, and the TIA's own supply paths
# dominate, 631 of 651 mV/V at tt_mm 27 seed 3 (make rx-asup-budget.tt.27
# ASUPSEED=3), where nis_gm's tails did before; docs/notes/2026-12-18-rx-cold-starts.md)
figure asup_rej corner tt temp 27 view sch value 2.7 issue 26 \
    reason {vdda reaches the IF as common-mode current (nis_gm's tails, the TIA's own sources) that the TIA's fast input CM loop and mismatch turn differential (make rx-asup-budget: the TIA's vdda group 631 mV/V of 651 at seed 3); worst of 5 seeds (seed 4)}
figure asup_rej corner ss temp 85 view sch value 1.9 issue 26 \
    reason {as at tt; worst of 5 seeds (seed 4)}
figure asup_rej corner ff temp -40 view sch value 4.4 issue 26 \
    reason {as at tt; worst of 5 seeds (seed 4)}
figure asup_rej corner tt temp 27 view pex value 11.4 issue 26 \
    reason {the schematic's supply paths, extracted; worst of 5 seeds}
figure asup_rej corner ss temp 85 view pex value 12.1 issue 26 \
    reason {the schematic's supply paths, extracted; worst of 5 seeds}
figure asup_rej corner ff temp -40 view pex value 11.0 issue 26 \
    reason {the schematic's supply paths, extracted; worst of 5 seeds}

# --- blocker suppression end to end, and what the corner supply does (issues 35, 36) ---
# (2026-12-19: every run cold on the TIA of revision B and lo_and4 revision B,
# issue 35; the codes re-searched with the SIR bench's nonlinear runs,
# spec/codes.tcl; docs/notes/2026-12-19-lo-handover-level.md)
figure supp_blk corner ff temp -40 view sch value 16.51 issue 36 \
    reason {cold short form, lo_and4 revision B, 1.89 V, code vc 34 id 13: the search (vc 32-35) peaks there, 16.51 dB (make test; 16.52 in the search); nis_gm alone at RF gives 24.4 dB at this code (../shared/notes/MEASURED.md): the null is nis_gm's to deepen (issue 36)}
figure gss_drop corner ss temp 85 view sch value 7.36 issue 36 \
    reason {cold short form, lo_and4 revision B, code vc 40 id 10 at 1.71 V (the search, vc 38-45, gives 7.32-8.19 dB): the LO handover's gap is within its limit (lo_gap 44.2 ps at the MC worst); with ideal pulses and no gap the same bench gives 7.21 dB: nis_gm's tails' headroom at 1.71 V (issues 36, 44)}
figure i_rf corner ff temp -40 view sch value 10.18 issue 36 \
    reason {linear mode with the 0 dBm blocker at 1.89 V (rx_tran average, cold short form): Id 3.5 mA of the ff -40 code plus the TIAs, whose class-AB sources carry more in the linear run with the blocker (lo_and4 revision A: 10.44 mA)}
fault halfpair value {NOT caught} issue 36 \
    reason {one offset pair's transistors at half width keep their offset (set by the level shifters): supp_blk does not move (docs/nis_gm.md)}

# --- transconductor noise, the source at T0 = 290 K, worst over the band (issue 16) ---
figure nf_gm corner tt temp 27 view sch value 8.11 issue 16 \
    reason {worst at 0.9 GHz with the source at 290 K (7.90 at 0.8 GHz with the source at 27 C): the bottom tail sinks give half the output noise}
figure nf_gm corner ss temp 85 view sch value 8.81 issue 16 \
    reason {as at tt, hot and at 1.71 V: the hot corners are the worst}
figure nf_gm corner tt temp 27 view pex value 9.74 issue 16 \
    reason {bottom tail sinks' noise and the source Gm lost to the extracted input wiring (9.91 -> 9.15 mS, docs/nis_gm.md)}
figure nf_gm corner ss temp 85 view pex value 10.99 issue 16 \
    reason {as at tt, at 1.71 V}
figure nf_gm corner ff temp -40 view pex value 8.28 issue 16 \
    reason {as at tt, at 1.89 V}

# --- the LO path after extraction (issue 37, which replaced issue 18) ---
# (2026-12-19, lo_and4 revision B, issue 35: make lo-pex-sweep / lo-pex-mc)
foreach {c t why} {tt 27 {} ss 85 { at 1.71 V}} {
    figure quad_phase corner $c temp $t view pex value missing issue 37 \
        reason "the extracted divider does not divide at LO 0.9 GHz$why (wiring capacitance doubles the latch and driver loads, docs/lo.md)"
    foreach id {i_lo_ctrl lo_overlap lo_gap} {
        figure $id corner $c temp $t view pex value missing issue 37 \
            reason {no valid LO at 0.9 GHz at pex, so no figure (lo_check_failed)}
    }
}
figure i_lo_ctrl corner ff temp -40 view pex value 6.663 issue 37 \
    reason {latches and clock drivers draw about twice their schematic current into the extracted wiring capacitance}
figure lo_overlap corner ff temp -40 view pex value 5.6 issue 37 \
    reason {worst of 5 mismatch samples (+2.4 ps nominal, one pair of four): the extracted divider's 50 % phases are skewed (i high 161.6 deg of 360), which moves the AND gates' edges apart; on the schematic the four pairs agree within 0.05 ps (docs/lo.md)}

# --- end-to-end transients at pex: not run in make test yet (issue 21) ---
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {supp_blk gss_drop} {
        figure $id corner $c temp $t view pex value missing issue 21 \
            reason {the SIR transients at pex take 7-8 h each (docs/pex.md); not yet reduced to fit make test}
    }
    figure gain_lin corner $c temp $t view pex value missing issue 21 \
        reason {the real-LO gain transients at pex take hours each (docs/pex.md); not yet reduced to fit make test}
}

# --- area (issue 20) ---
figure area corner tt temp 27 view layout value 1.713 issue 20 \
    reason {every cell drawn as one long row; the TIAs' 0.16 mm2 of MIM and ctrl_dac's 0.24 mm2 (docs/notes/2026-12-16-rx-area.md)}

# --- figures only make (the main job) measures: its corners beyond the CI three ---
# (make, 2026-12-16: nis-long, nis-ac-pex-long, lo-long; the receiver's long
# transients were not run: their CI-corner figures are the entries above)
# nf_gm, the source at 290 K, worst over the band (nis-ac-long / nis-ac-pex-long)
foreach {ct v} {{tt 85} 8.96 {ff 27} 8.13 {ff 85} 9.286 {sf 27} 8.291 {sf 85} 9.084 {fs 85} 9.594} {
    figure nf_gm corner [lindex $ct 0] temp [lindex $ct 1] view sch value $v issue 16 \
        reason {the hot and skewed corners: the bottom tail sinks' noise (make, nis-ac-long)}
}
foreach {ct v} {{tt -40} 8.321 {tt 85} 10.994 {ss -40} 8.726 {ss 27} 9.89 {ff 27} 9.824 {ff 85} 11.493 {sf -40} 8.762 {sf 27} 10.021 {sf 85} 11.006 {fs -40} 8.177 {fs 27} 10.051 {fs 85} 12.059} {
    figure nf_gm corner [lindex $ct 0] temp [lindex $ct 1] view pex value $v issue 16 \
        reason {extracted nis_gm: the sinks' noise and the source Gm lost to the input wiring (make, nis-ac-pex-long)}
}
# the schematic divider at 1.71 V, cold (lo-long): no valid LO, no figure
foreach {c t} {ss -40 sf -40} {
    foreach id {quad_phase i_lo_ctrl lo_overlap lo_gap} {
        figure $id corner $c temp $t view sch value missing issue 37 \
            reason {the schematic divider stops dividing at 1.71 V, cold and slow, at LO 0.65-0.9 GHz (make, lo-long); at ss -40 the slow edge (0.4 GHz, -10 dBm) starts 2 periods late and is not settled (0.093 deg between parts, limit 0.05), and the switches' conduction level (1.709 V) sits at the supply}
    }
}
# lo_and4 revision B at make's corners (issue 35's cell; lo-long's nominal
# sweeps at 1.71 / 1.8 / 1.89 V, the worst supply kept, 2026-12-19, a clone of
# 1098bb1; its 200-sample Monte Carlo at five corners passes every sample)
figure lo_gap corner fs temp -40 view sch value 586.6 issue 37 \
    reason {the switches' conduction level, 0.9 V plus the kit's threshold at fs -40 (0.827 V), is 1.727 V, above the 1.71 V supply: at that supply no LO phase turns a switch fully on, and the gap is most of each period (docs/notes/2026-12-19-lo-handover-level.md)}
figure lo_gap corner fs temp 27 view sch value 53.17 issue 37 \
    reason {at 1.71 V: the conduction level is 1.668 V (the kit's threshold at fs 27, 0.768 V, the highest at 27 C) and the slow pfet drivers reach it late (3.2 ps over 50)}
figure lo_gap corner ss temp 27 view sch value 50.23 issue 37 \
    reason {at 1.71 V: slow drivers and a conduction level of 1.649 V (threshold 0.749 V at ss 27); 0.23 ps over 50 (ss 85, the CI corner, gives 39.9 ps nominal)}
figure i_lo_ctrl corner ff temp 85 view sch value 4.114 issue 37 \
    reason {at 1.89 V: revision B's larger driver pfet (W 40, was 24) and first-inverter nfet (W 6, was 3); revision A drew 3.95 mA there}
# no receiver code (spec/codes.tcl rx_table holds the CI corners): no SIR figure
foreach {c t} {tt -40 tt 85 ss -40 ss 27 ff 27 ff 85 sf -40 sf 27 sf 85 fs -40 fs 27 fs 85} {
    foreach id {supp_blk gss_drop} {
        figure $id corner $c temp $t view sch value missing issue 36 \
            reason {no receiver code at this corner: the SIR bench cannot run}
    }
}

# --- phase 2 of the brief: not built yet ---
# ("What later": the thesis's envelope detector closing Vc against the blocker,
# and the second paper's 2:3:2 scaled 8-phase harmonic-rejection transconductor)
cell env_det value {not built} issue {none yet} \
    reason {the thesis's envelope detector: a full-wave rectifier with second-harmonic cancellation (quadrature generation, sin^2 + cos^2), closing Vc automatically against the blocker; Vc is set through the serial register today}
cell hr_gm value {not built} issue {none yet} \
    reason {the second paper's harmonic-rejection transconductor: common-gate V-I blocks scaled 2:3:2 (1 : sqrt2 : 1) for 3rd and 5th harmonic rejection; nis_gm is the only transconductor today}
cell lo_8ph value {not built} issue {none yet} \
    reason {the eight 12.5 % LO phases over 0.4-0.9 GHz that an 8-phase harmonic-rejection transconductor is switched by; the LO path today (lo_div2, lo_and4) gives four 25 % phases}
cell mixer8 value {not built} issue {none yet} \
    reason {the 8-phase switching mixer the 2:3:2 blocks drive (the second paper); mixer4 is 4-phase 25 % today}
bench tb_rx_env_loop value {not built} issue {none yet} \
    reason {closed-loop suppression over blocker level: env_det closing Vc, supp_blk and gss_drop (SIR bench stimulus) swept over the blocker level}
bench tb_rx_hr_mc value {not built} issue {none yet} \
    reason {HR3 and HR5 of the hr_gm path (tones at 3 and 5 times the LO against the wanted) over Monte Carlo, the 2:3:2 ratio's mismatch}

# --- the TIA's own rows (issue 33: spec/table_tia.tcl, bench/tia/tia_bench.tcl);
# measured on the bench's source of issue 45 (the mixer's source measured in
# the receiver, per corner: docs/tia.md "The source, measured in the
# receiver") by make tia-test's 26 points (its targets one by one) in a clone
# of 5b37ace on branch issue45-src, 2026-12-20 (docs/tia.md, "Figures"). The
# TIA's redesign is issue 26's ("the TIA as a fully differential amplifier
# ... a class-AB quiescent current referenced ...", its input shunts
# redrawn) and issue 45's revision C; the rows that fail only since the
# source changed carry issue 45 ---
figure tia_noise corner tt temp 27 view sch value 15.02 issue 26 \
    reason {on the source measured in the receiver (954 ohm differential at tt 27; 4.0 kohm before) the op-amp's input voltage noise becomes input current noise: 9.06 pA/rtHz on 2 kohm // 2 pF; and the CM loop's class-AB sources XMSP and sinks XMS put their drain noise straight into the inputs (make tia-noise.tt.27 on the earlier bench: 39 % and 22 % of the output noise power, the input pair 24 %); 3.5 times the 4.35 pA/rtHz the receiver allows}
foreach {c tp v x why} {
    ss 85 sch 10.05 {as at tt; the source 4.0 kohm there}   ff -40 sch 8.858 {as at tt; the source 2.2 kohm there}   tt_mm 27 sch 15.16 {as at tt; worst of 10 seeds}
    tt 27 pex 15.68 {as at the schematic}   ss 85 pex 10.39 {as at the schematic}   ff -40 pex 9.195 {as at the schematic}
    tt_mm 27 pex 15.9 {as at the schematic; worst of 10 seeds}
} { figure tia_noise corner $c temp $tp view $v value $x issue 26 reason $why }
figure tia_iq corner tt temp 27 view sch value 1.415 issue 26 \
    reason {at the bench's 300 uA per input: the 0.6 mA the inputs pass on to nis_gm, the op-amp's class-AB output stages and the input CM loop's tails and class-AB path; 0.17 mA over the 1.25 mA share i_rf leaves beside nis_gm}
foreach {c tp v x why} {
    ss 85 sch 1.357 {as at tt}   ff -40 sch 1.472 {as at tt}   tt_mm 27 sch 1.435 {as at tt; worst of 10 seeds}
    tt 27 pex 1.383 {as at the schematic}   ss 85 pex 1.346 {as at the schematic}   ff -40 pex 1.46 {as at the schematic}
    tt_mm 27 pex 1.395 {as at the schematic; worst of 10 seeds}
} { figure tia_iq corner $c temp $tp view $v value $x issue 26 reason $why }
figure tia_zin_blk corner ss temp 85 view sch value 262.7 issue 26 \
    reason {at 10 MHz the op-amp's loop gain is small and the inputs are held by Cin (~63 pF differential) and the CM caps; slow devices and 1.71 V lower the loop gain further}
figure tia_zin_blk corner tt_mm temp 27 view sch value 236 issue 26 reason {229.5 ohm at tt nominal, 236.0 at the worst of 10 seeds}
figure tia_zin_blk corner tt temp 27 view pex value 351.7 issue 26 \
    reason {the extracted wiring adds resistance in series with Cin and the feedback network (the TIA's feedback nets carry R in the extraction, flow/pex.tcl); 308.5 ohm on the 2 kohm // 2 pF source, more with the measured source's lower impedance}
figure tia_zin_blk corner ss temp 85 view pex value 317.2 issue 26 reason {as at tt pex}
figure tia_zin_blk corner ff temp -40 view pex value 282.4 issue 26 reason {as at tt pex}
figure tia_zin_blk corner tt_mm temp 27 view pex value 355.7 issue 26 reason {as at tt pex; worst of 10 seeds}
figure tia_zin_if corner ss temp 85 view pex value 241.6 issue 26 \
    reason {the loop gain at 0.7 MHz at ss 85 and 1.71 V with the extracted feedback nets' resistance; 159 ohm on the schematic}
figure tia_cm_settle corner ss temp 85 view sch value 632 issue 45 \
    reason {the common-mode runs on the blocker's source measured in the receiver (540 ohm per input to vdda/2 at ss 85, 522 ohm // 4 pF at tt 27; 2 kohm // 2 pF before: 340 ns here, 248 at tt): the input CM loop settles to 1 % in 372-632 ns; the common-mode impedance at the pins was not measured (docs/tia.md)}
foreach {c tp v x why} {
    tt 27 sch 472 {as at ss 85}   ff -40 sch 380 {as at ss 85}   tt_mm 27 sch 498 {as at ss 85; worst of 10 seeds}
    tt 27 pex 434 {as at the schematic}   ss 85 pex 584 {as at the schematic}   ff -40 pex 372 {as at the schematic}
    tt_mm 27 pex 440 {as at the schematic; worst of 10 seeds}
} { figure tia_cm_settle corner $c temp $tp view $v value $x issue 45 reason $why }
figure tia_swing corner tt temp 27 view sch value 0.7045 issue 45 \
    reason {the blocker's drive is the short-circuit current measured in the receiver, 1.29 mA at tt 27 (0.55 mA before: 0.296 dB), and the landed TIA compresses there (docs/notes/2026-12-20-tia-revc-start.md: its 10 MHz transimpedance in the receiver 840 ohm at 0 dBm against 2006 at -30 dBm); the wanted's current under the blocker read from the difference of the runs (docs/notes/2026-12-20-tia-revc.md)}
foreach {c tp v x why} {
    ss 85 sch 0.8096 {as at tt, 1.13 mA}   ff -40 sch 0.6697 {as at tt, 1.80 mA}   tt_mm 27 sch 0.7454 {as at tt; worst of 10 seeds}
    ss 85 pex 4.573 {as at the schematic; the output clips}   ff -40 pex 1.077 {as at the schematic}
    tt_mm 27 pex 5.967 {as at ss 85 pex; worst of 10 seeds (tt 27 pex itself passes: 0.086 dB)}
} { figure tia_swing corner $c temp $tp view $v value $x issue 45 reason $why }
figure tia_psr corner tt_mm temp 27 view sch value 27.02 issue 26 \
    reason {vdda reaches the differential output through the mismatch of the two halves (the class-AB sources' gate psrc and the bias currents follow vdda at DC); worst of 10 seeds, 259-281 dB at the nominal corners (33.4 dB on the 2 kohm // 2 pF source)}
figure tia_psr corner tt_mm temp 27 view pex value 24.13 issue 26 reason {as at the schematic, and the layout's own asymmetry; worst of 10 seeds}
figure tia_psr corner tt temp 27 view pex value 35.98 issue 45 \
    reason {the layout's own asymmetry turns vdda's common-mode path differential; 35.98 dB on the source measured in the receiver (954 ohm differential), 50.0 dB on the 2 kohm // 2 pF source before; ss 85 and ff -40 pex 45.5 and 52.0 dB}

# --- the TIA's rows at make's other corners (bench/tia/plan_long.tcl: every
# corner and temperature, both views; its 50 tt_mm seeds are make test's keys,
# listed above): make tia-long's 24 points at the twelve corners that are not
# CI corners (make tia-long-sch.<c>.<t> and tia-long-pex.<c>.<t>, one at a
# time) on the bench's source of issue 45 (sf and fs take tt 27's, the
# other temperatures their process's), in a clone of 5b37ace on branch
# issue45-src, 2026-12-20 (docs/tia.md, "make (long)"); tia-long's 50 seeds
# were not run on it. The same causes as at the CI corners. The tia_swing
# values below were read with the wanted's current under the blocker fitted on
# the run with the blocker alone; the bench now takes it from the difference of
# the runs (docs/notes/2026-12-20-tia-revc.md), which moved make test's points
# by -0.71 to +0.23 dB; these were not re-run. Each line: row corner temp view
# value ---
foreach {row c t v x} {
    tia_cm_settle ff 27 pex 422
    tia_cm_settle ff 27 sch 478
    tia_cm_settle ff 85 pex 516
    tia_cm_settle ff 85 sch 552
    tia_cm_settle fs -40 pex 388
    tia_cm_settle fs -40 sch 380
    tia_cm_settle fs 27 pex 494
    tia_cm_settle fs 27 sch 480
    tia_cm_settle fs 85 pex 542
    tia_cm_settle fs 85 sch 556
    tia_cm_settle sf -40 sch 386
    tia_cm_settle sf 27 pex 398
    tia_cm_settle sf 27 sch 474
    tia_cm_settle sf 85 pex 454
    tia_cm_settle sf 85 sch 540
    tia_cm_settle ss -40 pex 424
    tia_cm_settle ss -40 sch 462
    tia_cm_settle ss 27 pex 482
    tia_cm_settle ss 27 sch 554
    tia_cm_settle tt -40 pex 338
    tia_cm_settle tt -40 sch 376
    tia_cm_settle tt 85 pex 482
    tia_cm_settle tt 85 sch 544
    tia_iq ff 27 pex 1.503
    tia_iq ff 27 sch 1.496
    tia_iq ff 85 pex 1.506
    tia_iq ff 85 sch 1.518
    tia_iq fs -40 pex 1.357
    tia_iq fs -40 sch 1.393
    tia_iq fs 27 pex 1.367
    tia_iq fs 27 sch 1.402
    tia_iq fs 85 pex 1.378
    tia_iq fs 85 sch 1.412
    tia_iq sf -40 pex 1.374
    tia_iq sf -40 sch 1.405
    tia_iq sf 27 pex 1.397
    tia_iq sf 27 sch 1.427
    tia_iq sf 85 pex 1.418
    tia_iq sf 85 sch 1.447
    tia_iq ss -40 pex 1.313
    tia_iq ss -40 sch 1.325
    tia_iq ss 27 pex 1.33
    tia_iq ss 27 sch 1.342
    tia_iq tt -40 pex 1.366
    tia_iq tt -40 sch 1.4
    tia_iq tt 85 pex 1.399
    tia_iq tt 85 sch 1.431
    tia_noise ff 27 pex 12.99
    tia_noise ff 27 sch 9.933
    tia_noise ff 85 pex 11.36
    tia_noise ff 85 sch 10.93
    tia_noise fs -40 pex 13.29
    tia_noise fs -40 sch 12.67
    tia_noise fs 27 pex 15.77
    tia_noise fs 27 sch 15.1
    tia_noise fs 85 pex 18.01
    tia_noise fs 85 sch 17.31
    tia_noise sf -40 pex 14.48
    tia_noise sf -40 sch 13.68
    tia_noise sf 27 pex 16.29
    tia_noise sf 27 sch 15.55
    tia_noise sf 85 pex 18.1
    tia_noise sf 85 sch 17.37
    tia_noise ss -40 pex 8.483
    tia_noise ss -40 sch 8.248
    tia_noise ss 27 pex 9.463
    tia_noise ss 27 sch 9.173
    tia_noise tt -40 pex 13.25
    tia_noise tt -40 sch 12.64
    tia_noise tt 85 pex 17.87
    tia_noise tt 85 sch 17.17
    tia_psr sf -40 pex 12.44
    tia_psr sf 27 pex 15.91
    tia_psr sf 85 pex 20
    tia_psr tt -40 pex 33.92
    tia_swing ff 27 pex 11.66
    tia_swing ff 27 sch 0.6109
    tia_swing ff 85 pex 10.17
    tia_swing ff 85 sch 0.7276
    tia_swing fs 27 pex 1.752
    tia_swing fs 85 pex 9.293
    tia_swing fs 85 sch 0.5
    tia_swing sf -40 pex 2.196
    tia_swing sf -40 sch 0.8773
    tia_swing sf 27 pex 3.47
    tia_swing sf 27 sch 0.932
    tia_swing sf 85 pex 5.905
    tia_swing sf 85 sch 0.9378
    tia_swing ss -40 pex 1.949
    tia_swing ss -40 sch 0.8806
    tia_swing ss 27 pex 3.365
    tia_swing ss 27 sch 0.8552
    tia_swing tt -40 pex 1.067
    tia_swing tt -40 sch 0.6206
    tia_swing tt 85 pex 8.505
    tia_swing tt 85 sch 0.6914
    tia_zin_blk ff 27 pex 367.8
    tia_zin_blk ff 85 pex 312.1
    tia_zin_blk ff 85 sch 236.8
    tia_zin_blk fs -40 pex 341.2
    tia_zin_blk fs 27 pex 363.5
    tia_zin_blk fs 27 sch 230.7
    tia_zin_blk fs 85 pex 362.6
    tia_zin_blk fs 85 sch 254.6
    tia_zin_blk sf -40 pex 281.4
    tia_zin_blk sf 27 pex 299.8
    tia_zin_blk sf 27 sch 231.6
    tia_zin_blk sf 85 pex 314.6
    tia_zin_blk sf 85 sch 244.5
    tia_zin_blk ss -40 pex 296.2
    tia_zin_blk ss 27 pex 311.8
    tia_zin_blk ss 27 sch 244.2
    tia_zin_blk tt -40 pex 332.3
    tia_zin_blk tt 85 pex 353.5
    tia_zin_blk tt 85 sch 250.9
    tia_zin_if sf -40 pex 354.2
    tia_zin_if sf -40 sch 254.3
    tia_zin_if sf 27 pex 304.2
    tia_zin_if sf 85 pex 274.3
} {
    figure $row corner $c temp $t view $v value $x issue 26 \
        reason {make's corners (make tia-long's non-CI corners on the source of issue 45): as at the CI corners, docs/tia.md "make (long)"}
}
