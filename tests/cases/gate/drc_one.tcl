# drc_one: a layout with exactly one drc(full) violation, for the DRC gate's
# own check (checks/gate_drc.tcl). Run inside Magic (sky130A tech) after
# layout/route.tcl (lay::begin, lay::rect).
#
# Two rectangles, a poly one and a p-tap (psubdiff) one, 0.045 um apart: under
# the poly-to-tap spacing, 0.055 um (poly.5). Magic counts this as one error
# (drc list count total 1) and drc listall why lists one box (seen 2026-12).
# Not two metal1 rectangles: Magic counts a metal1 spacing error twice, one
# error tile on each rectangle's facing edge (total 2, listall 2), so that
# case cannot count exactly one.
# drc_zero.tcl is the same two rectangles at the legal 0.055 um.
lay::begin drc_one
lay::rect poly     0.0   0.0 1.0   1.0
lay::rect psubdiff 1.045 0.0 2.045 1.0
