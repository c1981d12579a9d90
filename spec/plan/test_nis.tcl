# make test, NIS transconductor (mk/nis.mk): CI corners, and the mismatch Monte
# Carlo (tt_mm, 20 fixed seeds; the worst sample counts)
foreach {c t} {tt 27 ss 85 ff -40} {
    foreach id {supp_blk gss_drop i_rf s11 nf_gm} { need $id $c $t sch }
}
need supp_blk tt_mm 27 sch
need gss_drop tt_mm 27 sch
