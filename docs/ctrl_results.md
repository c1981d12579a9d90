# Control block: measured results

Written by `make ctrl_doc` from build/ctrl/ (checks/ctrl_doc.tcl); regenerate, do not edit.

## DAC ranges per corner (dummy loads of bench/tb_ctrl_dac.spice, ibias 10 uA ideal)

| corner | temp | iref_id code 0..max (uA) | ivc_nl code 0..max, nl (uA) | Vc = Ivc x 2k (V) | worst Vc step DNL (LSB) | ivc_lin, lin (uA) | ivc_nl pin at full scale (V) |
|---|---|---|---|---|---|---|---|
| ff | -40 | 48.5..120.5 | 0.00..190.2 | 0.000..0.380 | -0.06 | 119.2 | 1.42 |
| ss | 85 | 50.5..125.2 | 0.00..177.5 | 0.000..0.355 | -0.66 | 121.7 | 1.68 |
| tt | -40 | 48.3..119.9 | 0.00..188.3 | 0.000..0.377 | -0.08 | 118.7 | 1.45 |
| tt | 27 | 49.7..123.4 | 185.59..191.1 | 0.371..0.382 | -62.16 | 121.3 | 1.58 |
| tt | 85 | 50.6..125.8 | 0.00..184.8 | 0.000..0.370 | -0.52 | 122.6 | 1.67 |

## Register check runs (same write sequence, both views)

| run | result |
|---|---|
| ctrl_ctrl_bad_xs | case=ctrl_bad view=xs writes=7 tsim=3.95e-07 wall_s=0.357 iddd_avg_ua=0.00 tck=5e-9 PASS |
| ctrl_ctrl_short_tr | case=ctrl_short view=tr writes=7 tsim=3.95e-07 wall_s=71.979 iddd_avg_ua=59.07 tck=5e-9 PASS |
| ctrl_ctrl_short_xs | case=ctrl_short view=xs writes=7 tsim=3.95e-07 wall_s=0.417 iddd_avg_ua=0.00 tck=5e-9 PASS |
| ctrl_ctrl_words_xs | case=ctrl_words view=xs writes=7 tsim=4.05e-07 wall_s=0.381 iddd_avg_ua=0.00 tck=5e-9 PASS |
| fault_vc_bit_flip_tr | case=ctrl_fault view=tr writes=2 tsim=1.05e-07 wall_s=22.471 iddd_avg_ua=45.43 tck=5e-9 FAIL (planted fault: must FAIL) |
| fault_vc_bit_flip_xs | case=ctrl_short view=xs writes=7 tsim=3.95e-07 wall_s=0.409 iddd_avg_ua=0.00 tck=5e-9 FAIL (planted fault: must FAIL) |
