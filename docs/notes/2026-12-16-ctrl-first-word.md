# The control block's first word encoding, its corner words and the variants tried

Date: 2026-12-16 (the figures of docs/ctrl.md as written at 04:34, commit
4bb6d8c, before the Id range change at 05:13, commit 6e5e1be). Issue served:
4 (the control block).

A dated note: its figures may be superseded. The control block's current
report is `docs/ctrl.md`.

## The first Id encoding

Iref_id = 31.25 uA + code x 6.25 uA, Id = 40 x Iref = 1.25 + code x 0.25 mA
(id 0..15 = 1.25..5.00 mA); id 0 (1.25 mA) was the reset value, one step
below milestone 1's range. The present encoding (0.25..4.00 mA) and why it
stops at 4 mA are in `docs/ctrl.md`, Word format.

`docs/ctrl_results.md` (`make ctrl_doc`) still holds the DAC ranges and the
register-check runs of this encoding (iref_id 31.36..124.20 uA at ff -40,
Id 1.254..4.968 mA): it has not been regenerated since.

## The first corner words

The per-corner words of `spec/codes.tcl` at that time: all nl, id=5
(2.5 mA), vc 42..48 (0.210..0.240 V): tt 27 and every 27 C corner vc=45;
tt/ss/ff -40 and ff 85 vc=46; tt 85 vc=43; ss 85 and sf 85 vc=42; sf -40
vc=48; fs -40 vc=47; fs 85 vc=45. These are the corner words of the table in
`docs/ctrl_results.md`.

## Which Vc bit the planted fault flips, for the first tt 27 word

The tt 27 word was vc=45 = 101101. vc3 has weight 8 LSB = 40 mV: inverted,
vc=37 (0.185 V). vc2 (20 mV, the earlier choice) gives vc=41 (0.205 V),
measured 20.5 dB through the DAC (20.1 dB with ideal currents): it passes
supp_blk's 20 dB limit (`spec/table.tcl`), so that fault could not be caught by the suppression check. vc4
(80 mV) gives 0.305 V, where the zig-zag collapses. The choice for the
present tt 27 word (vc=40) is in `docs/ctrl.md`, Checks.

## DAC variants tried

- Without the cascoded stack (nfet_01v8 units under nfet_01v8_lvt cascodes,
  the same in the reference) the mirror lost 2.5 % at ss -40 C.
- Units merged as nf= fingers instead of m= copies of one unit device:
  mismatched by ~0.7 % in the models (finger-count stress effects).

## Headroom figures of the first encoding

The iref_id pin rose to ~1.5 V at id 15 (5 mA, ss 85 C); the Id DAC kept
within 1.1 % there, and this was where its headroom was smallest (-0.54 %
for +50 mV). iref_cg at ss -40 C (pin 1.61 V): -0.78 % for +50 mV.
