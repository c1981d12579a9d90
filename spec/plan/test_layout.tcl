# make test, layout (mk/layout.mk): the planted layout faults, each on a copy
# (checks/layout_fault.tcl); the layouts' own DRC / LVS / deep n-well results
# stop their targets (layout-<cell>), the area row is in spec/plan/test_rx.tcl
foreach f {and4_open div2_missize and4_spacing dac_dig_short nis_dnw_deleted nis_ring_spacing dig_ana_short rx_pocket_deleted} {
    fault layout_$f
}
