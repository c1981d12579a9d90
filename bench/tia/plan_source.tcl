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
#   10 % on |Z| and the drive: the bench's figures are the receiver's own
#     (rounded to 3-4 digits), so a rerun on the same cells agrees within
#     0.1 %; the fit itself moves by up to 4 % with the fitted tone set
#     (docs/tia.md "The block bench"); past 10 % the cells (nis_gm, the mixer,
#     the TIA, the codes) have moved and the bench's source is stale. 10 % of
#     the source moves the TIA's share of the mixer's current by 10 % of
#     Zin / (Z_src + Zin), under 0.2 dB at every CI corner, and the blocker's
#     current into the TIA by under 1 dB.
#   10 deg on the phase: the same staleness; where the measured Z_m has no
#     capacitive part (a phase >= 0) the bench takes R alone (0 deg), and
#     within 10 deg of it the R // C fit stays within 1.5 % in |Z|.
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {tia_zin_if tia_zin_blk} {
        xcheck $id $c $t sch src_zmag tol 10%
        xcheck $id $c $t sch src_zdeg tol 10
    }
    xcheck tia_swing $c $t sch src_drive tol 10%
}
