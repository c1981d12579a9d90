# Control block: measured results

Written by `make ctrl_doc` from build/ctrl/ (report/ctrl_doc.tcl); regenerate, do not edit.

## DAC ranges per corner (ctrl_dac driving nis_gm, bench/ctrl/tb_ctrl_dac.spice, ibias 10 uA ideal)

Vc = Ivc x 4000 ohm and Id = 40 x Iref, as the analysis assumes; worst = largest deviation from the nominal over all codes.

| corner | temp | iref_id code 0..15 (uA) | Id (mA) | worst Id | ivc_nl code 0..63 (uA) | Vc (V) | worst Vc (mV) | ivc_lin (uA) | iref_cg (uA) @ pin (V) | iref_ls (uA) | corner word | its Vc, Id |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | -40 | 31.36..124.20 | 1.254..4.968 | -0.64% | 0.00..78.86 | 0.0000..0.3155 | +0.49 | 75.12 | 99.64 @ 1.33 | 100.30 | nl id=5 vc=46 | 0.2305 V (+0.49 mV), 2.501 mA (+0.06%) |
| fs | -40 | 31.32..123.80 | 1.253..4.952 | -0.96% | 0.00..78.79 | 0.0000..0.3151 | +0.30 | 75.04 | 99.39 @ 1.40 | 100.20 | nl id=5 vc=47 | 0.2353 V (+0.27 mV), 2.498 mA (-0.09%) |
| sf | -40 | 31.46..124.50 | 1.259..4.980 | +0.68% | 0.00..79.09 | 0.0000..0.3164 | +1.37 | 75.34 | 99.24 @ 1.54 | 100.65 | nl id=5 vc=48 | 0.2411 V (+1.15 mV), 2.509 mA (+0.36%) |
| ss | -40 | 31.43..124.03 | 1.257..4.961 | -0.78% | 0.00..79.02 | 0.0000..0.3161 | +1.10 | 75.27 | 98.72 @ 1.61 | 100.54 | nl id=5 vc=46 | 0.2310 V (+0.95 mV), 2.505 mA (+0.21%) |
| tt | -40 | 31.39..124.15 | 1.256..4.966 | -0.68% | 0.00..78.94 | 0.0000..0.3158 | +0.75 | 75.19 | 99.35 @ 1.47 | 100.41 | nl id=5 vc=46 | 0.2307 V (+0.70 mV), 2.503 mA (+0.13%) |
| ff | 27 | 31.38..124.20 | 1.255..4.968 | -0.64% | 0.00..78.87 | 0.0000..0.3155 | +0.54 | 75.13 | 99.99 @ 1.23 | 100.33 | nl id=5 vc=45 | 0.2255 V (+0.53 mV), 2.503 mA (+0.11%) |
| fs | 27 | 31.35..123.75 | 1.254..4.950 | -1.00% | 0.00..78.79 | 0.0000..0.3151 | +0.35 | 75.05 | 99.79 @ 1.30 | 100.23 | nl id=5 vc=45 | 0.2253 V (+0.32 mV), 2.499 mA (-0.03%) |
| sf | 27 | 31.48..124.46 | 1.259..4.978 | +0.74% | 0.00..79.10 | 0.0000..0.3164 | +1.40 | 75.35 | 99.81 @ 1.43 | 100.66 | nl id=5 vc=45 | 0.2262 V (+1.18 mV), 2.510 mA (+0.41%) |
| ss | 27 | 31.44..123.90 | 1.258..4.956 | -0.88% | 0.00..79.02 | 0.0000..0.3161 | +1.09 | 75.28 | 99.51 @ 1.50 | 100.56 | nl id=5 vc=45 | 0.2260 V (+0.99 mV), 2.507 mA (+0.26%) |
| tt | 27 | 31.41..124.10 | 1.256..4.964 | -0.72% | 0.00..78.94 | 0.0000..0.3158 | +0.77 | 75.20 | 99.80 @ 1.37 | 100.43 | nl id=5 vc=45 | 0.2257 V (+0.74 mV), 2.505 mA (+0.18%) |
| ff | 85 | 31.40..124.14 | 1.256..4.966 | -0.69% | 0.00..78.88 | 0.0000..0.3155 | +0.60 | 75.15 | 100.25 @ 1.14 | 100.37 | nl id=5 vc=46 | 0.2306 V (+0.60 mV), 2.504 mA (+0.16%) |
| fs | 85 | 31.37..123.60 | 1.255..4.944 | -1.12% | 0.00..78.79 | 0.0000..0.3152 | +0.41 | 75.07 | 100.06 @ 1.21 | 100.27 | nl id=5 vc=45 | 0.2254 V (+0.38 mV), 2.501 mA (+0.02%) |
| sf | 85 | 31.50..124.37 | 1.260..4.975 | +0.80% | 0.00..79.11 | 0.0000..0.3165 | +1.46 | 75.38 | 100.17 @ 1.35 | 100.70 | nl id=5 vc=42 | 0.2112 V (+1.21 mV), 2.511 mA (+0.46%) |
| ss | 85 | 31.47..123.66 | 1.259..4.946 | -1.07% | 0.00..79.03 | 0.0000..0.3161 | +1.12 | 75.30 | 99.92 @ 1.41 | 100.60 | nl id=5 vc=42 | 0.2110 V (+1.02 mV), 2.508 mA (+0.31%) |
| tt | 85 | 31.43..123.99 | 1.257..4.960 | -0.81% | 0.00..78.94 | 0.0000..0.3158 | +0.82 | 75.22 | 100.11 @ 1.28 | 100.47 | nl id=5 vc=43 | 0.2158 V (+0.79 mV), 2.506 mA (+0.23%) |

## Register check runs (same write sequence, both views)

| run | result |
|---|---|
| ctrl_ctrl_bad_tr | case=ctrl_bad view=tr writes=7 tsim=3.95e-07 wall_s=74.539 iddd_avg_ua=57.34 tck=5e-9 PASS |
| ctrl_ctrl_bad_xs | case=ctrl_bad view=xs writes=7 tsim=3.95e-07 wall_s=0.994 iddd_avg_ua=0.00 tck=5e-9 PASS |
| ctrl_ctrl_corners_tr | case=ctrl_corners view=tr writes=8 tsim=5.25e-07 wall_s=92.506 iddd_avg_ua=64.66 tck=5e-9 PASS |
| ctrl_ctrl_corners_xs | case=ctrl_corners view=xs writes=8 tsim=5.25e-07 wall_s=1.178 iddd_avg_ua=0.00 tck=5e-9 PASS |
| ctrl_ctrl_short_tr | case=ctrl_short view=tr writes=7 tsim=3.95e-07 wall_s=78.721 iddd_avg_ua=58.97 tck=5e-9 PASS |
| ctrl_ctrl_short_xs | case=ctrl_short view=xs writes=7 tsim=3.95e-07 wall_s=0.408 iddd_avg_ua=0.00 tck=5e-9 PASS |
| ctrl_ctrl_words_tr | case=ctrl_words view=tr writes=7 tsim=4.05e-07 wall_s=80.472 iddd_avg_ua=56.93 tck=5e-9 PASS |
| ctrl_ctrl_words_xs | case=ctrl_words view=xs writes=7 tsim=4.05e-07 wall_s=0.701 iddd_avg_ua=0.00 tck=5e-9 PASS |
| fault_vc_bit_flip_tr | case=ctrl_fault view=tr writes=2 tsim=1.05e-07 wall_s=19.551 iddd_avg_ua=45.49 tck=5e-9 FAIL (planted fault: must FAIL) |
| fault_vc_bit_flip_xs | case=ctrl_short view=xs writes=7 tsim=3.95e-07 wall_s=0.313 iddd_avg_ua=0.00 tck=5e-9 FAIL (planted fault: must FAIL) |
