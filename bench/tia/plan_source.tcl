# The block bench's source against the receiver (issue 45): the XCHECK of
# bench/tia/tia_bench.tcl's source (tia::source, from tia::rx_source) against
# the mixer's source measured in the receiver by analysis/tia_source.tcl
# (make tia-source.<corner>.<temp>, records tia_source_<c>.<t>.xcheck), at the
# CI corners, on the schematic; make's plan only (bench/tia/plan_long.tcl: the
# twelve RF transients are past make test's budget). Each record: a the
# bench's value, b the receiver's.
#   tia_zin_if  route src_zmag, src_zdeg: the small-signal source's |Z| and
#               phase at the wanted IF (0.7 MHz) against the weak-blocker
#               (-30 dBm) Z_m (tia_zin_if's derivation divides the mixer's
#               current between this source and the TIA)
#   tia_zin_blk route src_zmag, src_zdeg: the blocker's source at the
#               blocker's IF (10 MHz) against the 0 dBm blocker's Z_m
#   tia_swing   route src_drive: the blocker's Norton drive IB against the
#               0 dBm blocker's short-circuit current I_sc at 10 MHz
# Tolerances and why:
#   10 % on |Z| and the drive, 10 deg on the phase: the bench's figures are
#     the receiver's own, taken with the same fit (analysis/tia_source.tcl:
#     the receiver bench's tone model over the short form's window), and a
#     rerun on the same cells repeats it to the digits kept (3-4). Past the
#     tolerance the cells (nis_gm, the mixer, the TIA, the codes) have moved
#     the source and the bench is stale. The tolerance is not the
#     measurement's accuracy: other fit models of the same runs moved the
#     10 MHz figures by up to 3.5 % and 4 deg (the blocker's, tt 27 and
#     ss 85), the 0.7 MHz small-signal Z_m by a factor of 2 and more, and at
#     ff -40 both weak-blocker figures far more (docs/tia.md "The source,
#     measured in the receiver"). 10 % of a source of 1 kohm moves the TIA's
#     share of the mixer's current by 10 % of Zin / (Z_src + Zin), about
#     0.1 dB at tt 27, and the blocker's current into the TIA by under 1 dB.
# Known to FAIL: tia_zin_if ff -40 src_zdeg (the bench 0 deg, the receiver
#   -78.4 deg): the phase is not resolved there and the bench takes |Z_m| as
#   R alone (bench/tia/tia_bench.tcl tia::rx_source); an XCHECK is never
#   listed as unmet, so make fails on it until a longer window resolves it.
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {tia_zin_if tia_zin_blk} {
        xcheck $id $c $t sch src_zmag tol 10%
        xcheck $id $c $t sch src_zdeg tol 10
    }
    xcheck tia_swing $c $t sch src_drive tol 10%
}
